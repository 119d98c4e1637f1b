"""klockring's closed loop on transistors, from gain calibration to a settled lock."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, ngrun, vco, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.pll import design_filter, phase_errors, pump_unit  # noqa: E402

BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vtoi", "ring", "d2s", "divider", "outbuf", "centre")
# the top's instances, each on its own supply source in the power bench
POWER_BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vtoi", "ring", "d2s", "div", "out", "trim", "centre")
OSCILLATOR = ("vtoi", "ring", "d2s", "divider", "centre")    # the behavioural blocks of the two-run form's settling run
# centre: its comparator's input gates on vctrl alone, since the settling run's logic holds the trim at
# its preset (benches/ctrl_loop_bench.sv ties centre_hi and centre_lo low)
TREF = 1 / design.FREF_HZ
T_PRESET = 12e-9          # the preset holds at least this long, pump off and PFD in reset
RELEASE_LEAD = 0.5e-9     # the release comes this long before the earlier edge of the first comparison
START_ERROR = 0.7e-9      # the whole-transistor form's start: magnitude of fb less ref at the first comparison
# The settling run starts from the hardest first comparison that the logic's release can give. The
# ring runs free through the preset wait, so fb can stand anywhere in the period at the release, and
# fb leads most when its first edge comes PFD_READY after cp_en reaches the top's pin. That lead is a
# reference period less the release's lag after its reference edge (50 to 95 ps, from the pre-run)
# and less PFD_READY. The PFD alone, its en on a 30 ps ramp, took an fb edge 60 ps after en's
# midpoint as later ones at every corner and lost one at 20 ps (one-off runs at commit b12cba3,
# schematic), so a run whose first fb edge comes under PFD_TAKES after cp_en fails.
PFD_READY = 100e-12
PFD_TAKES = 60e-12
TAIL_LIMIT = 5e-12        # hold_ps and spe_ps are printed only from a run with less than this still to move
# and whose tail's time constant fits inside half to twice the model's slowest pole
# Run length after the release. Above SETTLE_MAX a whole-transistor run would take over 30
# minutes on a loaded machine (about 2.7 s per ns at 2 ps), so the two-run form serves.
SETTLE_MIN, SETTLE_MAX = 200e-9, 560e-9
# The model that plans the run length runs this many reference cycles (2.8 us) and must have settled
# within the first half of them; a start from vdd settles in about 230.
MODEL_CYCLES = 700
HOLD_CYCLES = 10
START_BAND = 5            # band search walks from here; the bands rise monotonically
CAL_GUESS_PLAN, CAL_GUESS_STEP = 0.8, 0.9
POWER_CYCLES = 12
TEN_CYCLES = 10           # the two-run form's transistor run: cycles after a release in lock
TEN_CYCLE_ERROR = 0.2e-9  # its start error
START_PASSES = 3          # the model's start corrected this many times to the run's first error

# Runs started in lock (the ten cycles, the power bench) set their own start (plan_lines): fb's
# start-up edges come before 2.1 ns at tt, ss and ff, and its first edge after PLAN_WATCH begins a
# regular count of N.
PLAN_WATCH = 4e-9
PLAN_SPAN_CYCLES = 10     # clock cycles over which the run takes the clock's period
PLAN_TOLERANCE = 10e-12   # the planned fb edge against the one that came
PLAN_IDLE = 1.0           # s: the reference's and cp_en's first edge until the plan sets them
PLAN_TAIL = 0.3e-9        # run past the last fb edge that a figure reads

# At 2 ps ngspice stops the cold (ff, -40 C) loop with "timestep too small" at the first divider
# cell's p input: the models' gate-tunneling current (igcmod) on that gate; a copy of the FF cards
# with igcmod = 0 ran the same deck at 2 ps. So cold runs take 1.5 ps.
STEP_WARM, STEP_COLD = 2e-12, 1.5e-12
# The power bench averages supply current over ten cycles, where 55 steps of the ring's 4.5 GHz
# cycle serve: its total at tt read 5.511, 5.509, 5.505 and 5.499 mW at 1.5, 2, 3 and 4 ps.
STEP_POWER = 4e-12
# The settling run's largest step. Its oscillator carries phase, not a 4.5 GHz wave, so between edges
# only the filter moves; at each edge the step control shrinks the step, once CHARGE_TOL lets it
# see the femtofarad nodes (PFD, the pump's switches, the kit's inverters) and the divider
# stand-in's observer shows it fb's edges. Without them the step did not shrink before an fb edge:
# a step into the edge failed Newton at the PFD, which never recovered ("timestep too small" at
# 10 ps at tt, 5 ps at ff; at 30 ps with CHARGE_TOL alone).
STEP_STANDINS = 50e-12
STEP_PRERUN = STEP_STANDINS
CHARGE_TOL = 1e-16        # C; ngspice's 1e-14 is more than a 0.15 fF node's whole swing
# ngspice drops trtol from 7 to 1 in a deck with XSPICE devices unless xtrtol is set. At 2 the
# settling run takes a fifth fewer steps and its fb edges move by under 0.3 ps (tt, ss, ff); at 4
# it stopped at tt on an fb edge, at 3 it ran.
TRTOL_STANDINS = 2
PHASE_STANDINS = ("ring", "d2s", "divider")    # their phase-domain stand-ins in the settling run

# The logic in the settling run: klockring_ctrl in Icarus through d_cosim, loaded once after reset
LOGIC_SOURCES = ("reset_sync", "fb_edge_counter", "gray_sync", "edge_window", "lock_detector",
                 "gain_calibration", "ctrl_registers", "ctrl_sequencer", "centring", "klockring_ctrl")
LOGIC_BENCH = ROOT / "benches" / "ctrl_loop_bench.sv"
LOGIC_CONTROLS = ("cp_en", "pre_en", "s0", "s1", "b0", "b1", "b2", "c0", "c1", "c2", "n0", "n1", "n2", "n3", "n4")
LOGIC_FLAGS = ("lock", "lol")
SETTLE_CYCLES = 32        # klockring_ctrl's preset wait, as the sequencer loads it at the end of calibration
RELEASE_EDGE_LEAD = 5     # reference edges before the preset wait starts: the wrapper's reset (3) and its synchronizer (2)
PRERUN_EXTRA = 2          # the pre-run's logic holds the preset this many cycles longer
PRERUN_LEFT_OUT = ("Xpfd", "Xcp")
LOCK_MARGIN = 10          # reference cycles that the run goes on after the lock detector's four windows
# The kit's DFFHQNx1 (its liberty, 20 ps clock edge, 1.44 fF): clock to output, and the output's edge
LOGIC_TIMING = {"tt": (43.5e-12, 21e-12), "ss": (61.0e-12, 31.6e-12), "ff": (32.7e-12, 15.2e-12)}
GATE = "INVx1_ASAP7_75t_L"


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def step_for(temp, power=False):
    if temp <= 0:
        return STEP_COLD
    return STEP_POWER if power else STEP_WARM


def run_waves(text, folder, name, waves="loop.dat"):
    """Run the deck TEXT, which writes WAVES in FOLDER, and read that file. Any earlier file of that
    name is deleted first (the pre-run and the run write the same one), so a run that writes none
    fails rather than leave a stale record to be read. Returns (log, data)."""
    path = Path(folder) / waves
    path.unlink(missing_ok=True)
    log = ngrun.run(text, folder, name)
    return log, measure.read_wrdata(path)


@dataclass(frozen=True)
class Calibration:
    band: int
    code: int
    f_v1: float
    f_vmid: float
    f_v2: float
    kvco_hz_per_v: float       # V1..V2 secant
    lock_v: float              # on the secant, as the logic interpolates it
    tap: str                   # the preset tap nearest lock_v
    tap_v: float
    dcount: float


@dataclass
class LoopRun:
    figures: dict
    times: np.ndarray          # reference edges after the release, s from the release
    errors: np.ndarray         # fb less ref at each of them, s (positive: fb lags)
    band: int
    code: int
    kvco_hz_per_v: float
    icp_a: float
    tap: str
    tap_v: float
    lock_v: float
    start_error_s: float
    ndiv: int
    vdd: float
    rscale: float
    cscale: float
    filt: object
    tau_s: float
    form: str = "transistors"
    ten_cycles: dict = field(default_factory=dict)
    start_v: float = None      # vctrl at the release, as the preset left it


def top_text(standins, phase=()):
    """klockring.spice, with the named blocks replaced by their stand-ins; those in PHASE by their
    phase-domain stand-ins."""
    text = (ROOT / "analog/klockring.spice").read_text()
    for name in standins:
        if name not in BLOCKS:
            raise SystemExit(f"no block {name!r}; blocks are {', '.join(BLOCKS)}")
        suffix = "_phase_standin" if name in phase else "_standin"
        lines = [line + suffix if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1] == name
                 else line for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    return text


def oscillator_frequency(head, ic, vdd, band, vctrl, folder, name, guess=None):
    """The V-to-I, ring and D2S of the oscillator bench in BAND at VCTRL, run for the bench's cycles."""
    guess = guess or vco.PLAN_F0 * vco.PLAN_RATIO ** band
    path = vco.run_point(head, ic, vdd, band, vctrl, folder / name, name, guess)
    return vco.point_figures(path, vco.SETTLE)["f"]


def filter_start(head, folder, instances):
    """The .ic line that starts the V-to-I's filtered bias at its operating point (benches/vtoi_start.py)."""
    from benches import vtoi_start
    return vtoi_start.filter_ic(head, folder / "filter_op", instances)


def calibrate(head, vdd, ndiv, folder):
    """Band search at Vmid and gain calibration at V1 and V2, as the logic makes them, at this supply.

    The counts over CAL_M reference cycles are taken from the measured frequencies, without the
    count's quantisation.
    """
    target = ndiv * design.FREF_HZ
    v1, vmid, v2 = design.presets(vdd)
    ic = filter_start(head, folder, ("xvtoi",))
    at_mid = {}

    def run(band, volts, name, guess):
        return oscillator_frequency(head, ic, vdd, band, volts, folder, name, guess)

    def mid(band):
        # A run shorter than the ring's cycles is run again whole (benches/vco.py), so each guess
        # errs low: the plan's band at 0.8 (ss runs at 0.84 of it), a band from its measured
        # neighbour at 0.9 of the plan's step.
        if band not in at_mid:
            known = min(at_mid, key=lambda b: abs(b - band), default=None)
            guess = (CAL_GUESS_PLAN * vco.PLAN_F0 * vco.PLAN_RATIO ** band if known is None
                     else CAL_GUESS_STEP * at_mid[known] * vco.PLAN_RATIO ** (band - known))
            at_mid[band] = run(band, vmid, f"cal_b{band}_vmid", guess)
        return at_mid[band]

    band = START_BAND
    step = 1 if mid(band) < target else -1
    while 0 <= band + step < design.BANDS and (mid(band) - target) * step < 0:
        band += step
        mid(band)
    band = min(at_mid, key=lambda b: abs(at_mid[b] - target))
    f1 = run(band, v1, f"cal_b{band}_v1", at_mid[band] * 0.9)
    f2 = run(band, v2, f"cal_b{band}_v2", at_mid[band])
    if not f1 <= target <= f2:
        raise ngrun.SimulationFailed(f"band search: band {band} spans {f1 / 1e9:.3f} to {f2 / 1e9:.3f} GHz over "
                                     f"V1..V2, which does not hold {target / 1e9:.3f} GHz")
    dcount = design.CAL_M * (f2 - f1) / (ndiv * design.FREF_HZ)
    code = min(max(round(design.CAL_K / dcount) - 8, 0), design.PUMP_CODES - 1)
    kvco, lock = measure.secant_lock([v1, v2], [f1, f2], target)
    tap = design.nearest_tap(lock, vdd)
    return Calibration(band, code, f1, at_mid[band], f2, kvco, lock, tap, design.LADDER_FRACTIONS[tap] * vdd, dcount)


def pump_current(head, vdd, code, vctrl, folder):
    """Mean of the pump's up and down currents at CODE with vctrl held at VCTRL, A."""
    on = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}
    lines = ["* the pump's current at the loop's code", *head, "Vdd vdd 0 {vdd}", f"Vvc vctrl 0 {vctrl:.4f}",
             *(f"V{name} {name}_s 0 0\nR{name} {name}_s {name} 1k" for name in ("up", "upb", "dn", "dnb")),
             *(f"Vc{i} c{i} 0 {vdd * b:.4g}" for i, b in enumerate(bits(code, 3))), f"Ven en 0 {vdd:.4g}",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp",
             "* a first guess for the reference loop, as in the pump bench's leakage deck",
             ".nodeset v(xcp.x0)={vdd/2} v(xcp.half)={vdd/2}", ".control"]
    for side, levels in on.items():
        lines += [f"alter v{name} dc = {vdd * level:.4g}" for name, level in zip(("up", "dn", "upb", "dnb"), levels)]
        lines += ["op", f"let i_{side} = i(vvc)", f"print i_{side}"]
    lines += ["echo RUN_COMPLETE", ".endc", ".end"]
    log = ngrun.run("\n".join(lines) + "\n", folder, "pump_current")
    found = dict(re.findall(r"(?m)^i_(up|dn)\s*=\s*(\S+)", log))
    if set(found) != {"up", "dn"}:
        raise ngrun.SimulationFailed("the pump's current deck printed no up or down current")
    # current that the pump pushes into vctrl flows into the bench source's + terminal
    up, dn = float(found["up"]), -float(found["dn"])
    if not (up > 0 and dn > 0):
        raise measure.MeasurementError(f"the pump gives {up:g} A up and {dn:g} A down at code {code}")
    return (up + dn) / 2


def pump_bias(head, vdd, code, vctrl, folder):
    """The pump's internal node voltages at its operating point (enabled, idle, vctrl at VCTRL).

    The pump's bias loops slew their compensation capacitors for over 100 ns from a cold start; on the
    chip they have settled long before a release. The loop deck starts them here, by .ic.
    """
    text = Path(head[1].split('"')[1]).read_text()
    body = text[text.lower().index(".subckt cp "):]
    body = body[:body.lower().index(".ends")]
    ports = body.split("\n")[0].split()[2:]
    nodes = sorted({word for line in body.split("\n")[1:] if line[:1] in "NnRrCc"
                    for word in line.split()[1:5 if line[:1] in "Nn" else 3]} - set(ports) - {"0"})
    sources = [f"V{name} {name} 0 {vdd * level:.4g}" for name, level in
               (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("en", 1), *((f"c{i}", b) for i, b in enumerate(bits(code, 3))))]
    # Without a start at the Rla/Rlb midpoint, the first Newton step can meet a singular matrix at
    # half (ff, vctrl 0.399 V); gmin stepping then finds the same point, but ngrun refuses the warning.
    lines = ["* the pump's operating point", *head, "Vdd vdd 0 {vdd}", *sources, f"Vvc vctrl 0 {vctrl:.4g}",
             f".nodeset v(xcp.half)={vdd / 2:.4g}", "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", ".control", "op",
             *(f"print v(xcp.{node})" for node in nodes), "echo RUN_COMPLETE", ".endc", ".end"]
    # At ss, vctrl 0.4319 V, the first Newton steps met a singular matrix at x0 where 0.432 V did not:
    # gmin stepping from the start finds the same point within 2 nV
    try:
        log = ngrun.run("\n".join(lines) + "\n", folder, "pump_op")
    except ngrun.SimulationFailed:
        lines.insert(lines.index(".control"), ".option noopiter")
        log = ngrun.run("\n".join(lines) + "\n", folder, "pump_op_gmin")
    found = dict(re.findall(r"(?m)^v\(xcp\.(\w+)\)\s*=\s*(\S+)", log))
    if set(found) != set(nodes):
        raise ngrun.SimulationFailed(f"the pump's operating point lacks {sorted(set(nodes) - set(found))[:5]}")
    return {node: float(value) for node, value in found.items()}


def standin_tuning(cal, vdd):
    """The calibrated band's tuning as the stand-in oscillator takes it: the parabola through the
    frequencies at V1, Vmid and V2, as (f at Vmid, slope over f, curvature over f)."""
    v1, vmid, v2 = design.presets(vdd)
    half = v2 - vmid
    slope = (cal.f_v2 - cal.f_v1) / (v2 - v1)
    curvature = (cal.f_v2 + cal.f_v1 - 2 * cal.f_vmid) / (2 * half ** 2)
    return cal.f_vmid, slope / cal.f_vmid, curvature / cal.f_vmid


def standin_curve(cal, vdd, step=0.01):
    """The stand-in oscillator's tuning as the model takes it, (volts, hz), over the control window
    and 50 mV beyond each end, where it must rise."""
    f_mid, slope, curvature = standin_tuning(cal, vdd)
    vmid = design.presets(vdd)[1]
    bottom, top = design.window(vdd)
    volts = np.arange(bottom - 0.05, top + 0.05 + step / 2, step)
    hz = f_mid * (1 + slope * (volts - vmid) + curvature * (volts - vmid) ** 2)
    if np.any(np.diff(hz) <= 0) or np.any(hz <= 0):
        raise measure.MeasurementError("the parabola through the calibration's frequencies does not rise over the window")
    return volts.tolist(), hz.tolist()


def standin_params(cal, vdd, rscale, ndiv):
    """The behavioural oscillator fitted to calibration (the parabola through its three frequencies),
    and the other stand-ins' levels at this supply."""
    v1, vmid, v2 = design.presets(vdd)
    f_mid, slope, curvature = standin_tuning(cal, vdd)
    return (f".param sb_ndiv={ndiv} sb_f0={f_mid:.9g} sb_ratio=1 sb_kf={slope:.9g} sb_kq={curvature:.9g} "
            f"sb_vmid={vmid:.6g} sb_v1={v1:.5g} sb_v2={v2:.5g} sb_iu={pump_unit(vdd, rscale):.5g}")


def deck(includes, vdd, ndiv, band, code, start_v, ref_delay, t_stop, step, bias, release=None, select=None,
         standins=(), params="", save_pfd=True, save_clock=False, vtoi_ic="", split=False, left_out=(), plan=None):
    """The loop deck. SPLIT: each block on its own supply source Vdd_<instance> (the power bench). SELECT (s1, s0): the preset holds that tap until RELEASE (None: throughout);
    SELECT None: no preset, the filter starts at START_V and holds with the pump off until RELEASE.
    BIAS: the pump's internal nodes at its operating point, as .ic; VTOI_IC: the V-to-I's filtered bias.
    LEFT_OUT: instances of the top (Xpfd, Xcp) that a pre-run without a release leaves out.
    PLAN (start error, run after the release): no preset, and the reference and the release are set
    during the run itself (plan_lines); REF_DELAY and RELEASE are then unused."""
    sources = []
    for name, value in zip(("n0", "n1", "n2", "n3", "n4"), bits(ndiv, 5)):
        sources.append(f"V{name} {name}_s 0 {vdd * value}\nR{name} {name}_s {name} 1k")
    for prefix, value in (("b", band), ("c", code)):
        for i, bit in enumerate(bits(value, 3)):
            sources.append(f"V{prefix}{i} {prefix}{i}_s 0 {vdd * bit}\nR{prefix}{i} {prefix}{i}_s {prefix}{i} 1k")
    edge = 20e-12
    if plan is not None:
        if select is not None or release is not None:
            raise SystemExit("a planned release takes no preset and no release time")
        # both held idle until the run's own plan sets them (plan_lines)
        pre, cpen, ref_delay = "0", f"PULSE(0 {vdd} {PLAN_IDLE:g} {edge:.3g} {edge:.3g} {PLAN_IDLE:g} {2 * PLAN_IDLE:g})", PLAN_IDLE
    elif release is None:
        pre, cpen = (f"{vdd}" if select is not None else "0"), "0"
    else:
        pre = (f"PWL(0 {vdd} {release:.6g} {vdd} {release + edge:.6g} 0)" if select is not None else "0")
        cpen = f"PWL(0 0 {release:.6g} 0 {release + edge:.6g} {vdd})"
    s1, s0 = select if select is not None else (0, 0)
    sources += [
        f"Vpre pre_s 0 {pre}\nRpre pre_s pre_en 1k",
        f"Vcpen cpen_s 0 {cpen}\nRcpen cpen_s cp_en 1k",
        f"Vs0 s0_s 0 {vdd * s0}\nRs0 s0_s s0 1k\nVs1 s1_s 0 {vdd * s1}\nRs1 s1_s s1 1k",
        f"Vref ref_s 0 PULSE(0 {vdd} {ref_delay:.6g} {edge:.3g} {edge:.3g} {TREF / 2 - edge:.6g} {TREF:.6g})\nRref ref_s ref 100",
    ]
    saved = ["v(xdut.refi)", "v(fb)", "v(vctrl)", "i(Vdd)"]
    top = leave_out(top_text(standins).replace(".subckt klockring ", ".subckt klockring_top "), left_out)
    blocks = []
    if split:
        top, blocks = split_supplies(top)
        sources += [f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in blocks]
        saved += [f"i(Vdd_{name})" for name in blocks]
    if save_pfd:
        saved += ["v(xdut.up)", "v(xdut.dn)"]
    if save_clock or plan is not None:
        saved += ["v(xdut.ck)"]
    standin_text = [f'.include "{ROOT / "benches/standins.spice"}"', params] if standins else []
    ring_kick = (f"v(xdut.o0p)=0.30 v(xdut.o0n)=0.10" if "ring" not in standins else "")
    return "\n".join([
        "* klockring closed loop" + (f" with stand-ins for {', '.join(standins)}" if standins else ", every block in transistors"),
        *includes, *standin_text,
        # KLU: the same waveform as the default solver within 0.1 fs of fb edge time, 30 % faster
        ".option klu",
        f'.include "{ROOT / "analog/ring.spice"}"' if "ring" not in standins else "",
        f'.include "{ROOT / "analog/divider.spice"}"' if "divider" not in standins else "",
        top,
        "Vdd vdd 0 {vdd}",
        *sources,
        "Xdut vdd 0 ref clk_out n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 cp_en pre_en s0 s1 fb vctrl t0 t1 t2 t3 t4 t5 t6 hi lo "
        + "".join(f"vdd_{name} " for name in blocks) + "klockring_top", *vtoi_start.centring_lines(vdd),
        "Cload clk_out 0 20f",
        ".save " + " ".join(saved),
        # No operating point (a ring has none that holds): the supply is up at t = 0, every node starts
        # at zero but the supply, the filter's two capacitors at the start level, one ring stage's
        # kick, and the pump's bias nodes at their operating point.
        f".ic v(vdd)={vdd} v(vctrl)={start_v:.4g} v(xdut.xlpf.z)={start_v:.4g} {ring_kick}",
        # each block's own supply up at t = 0 too, as the shared one is
        ".ic " + " ".join(f"v(vdd_{name})={vdd}" for name in blocks) if blocks else "",
        *(f".ic v(xdut.xcp.{node})={value:.5g}" for node, value in (bias or {}).items()),
        vtoi_ic if "vtoi" not in standins else "",
        f".tran {step:.3g} {t_stop:.6g} 0 {step:.3g} uic",
        ".control",
        *(plan_lines(vdd, ndiv, *plan) if plan is not None else ["run"]),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat " + " ".join(saved),
        "echo RUN_COMPLETE",
        ".endc",
        ".end",
    ]) + "\n"


def plan_lines(vdd, ndiv, start_error, after):
    """The control lines of a run that sets its own start. With the reference idle and the PFD in
    reset, the run stops just after fb's first rising edge past PLAN_WATCH and puts the next fb edge
    N clock periods on, the period taken over the clock's last PLAN_SPAN_CYCLES cycles. The release
    comes RELEASE_LEAD before the earlier of that edge and the reference edge that START_ERROR (fb
    less ref) puts before it, the reference starts at that edge, and the run stops AFTER past the
    release. The plan is printed for read_plan."""
    half = vdd / 2
    ref_width, edge = TREF / 2 - 20e-12, 20e-12
    return [
        f"stop when time = {PLAN_WATCH:g}", "run", "delete all",
        f"stop when v(fb) < {0.2 * vdd:.4g}", "resume", "delete all",
        f"stop when v(fb) > {half:.4g}", "resume", "delete all",
        f"meas tran fb_last when v(fb)={half:.4g} rise=last",
        f"let span_from = fb_last - {PLAN_SPAN_CYCLES * 1.25 * TREF / ndiv:.6g}",
        f"meas tran ck_span trig v(xdut.ck) val={half:.4g} rise=1 td=$&span_from "
        f"targ v(xdut.ck) val={half:.4g} rise={PLAN_SPAN_CYCLES + 1} td=$&span_from",
        f"let fb_next = fb_last + {ndiv} * ck_span / {PLAN_SPAN_CYCLES}",
        f"let ref_first = fb_next - ({start_error:.6g})",
        f"let release = fb_next - {RELEASE_LEAD + max(start_error, 0.0):.6g}",
        f"let stop_at = release + {after:.6g}",
        "print fb_last ck_span fb_next ref_first release stop_at",
        f"alter @vref[pulse] = [ 0 {vdd:.4g} $&ref_first {edge:.3g} {edge:.3g} {ref_width:.6g} {TREF:.6g} ]",
        f"alter @vcpen[pulse] = [ 0 {vdd:.4g} $&release {edge:.3g} {edge:.3g} {PLAN_IDLE:g} {2 * PLAN_IDLE:g} ]",
        "stop when time = $&stop_at", "resume",
    ]


def read_plan(log):
    """The start that a planned run printed (plan_lines): its fb edges, the reference's first edge and
    the release, in s."""
    names = ("fb_last", "ck_span", "fb_next", "ref_first", "release", "stop_at")
    found = dict(re.findall(r"(?m)^(" + "|".join(names) + r")\s*=\s*(\S+)\s*$", log))
    try:
        plan = {name: float(found[name]) for name in names}
    except (KeyError, ValueError):
        raise ngrun.SimulationFailed(f"the planned run printed no plan, or a garbled one: {sorted(found)}") from None
    if not (0 < plan["fb_last"] < plan["release"] < plan["fb_next"] < plan["stop_at"] and plan["ck_span"] > 0):
        raise measure.MeasurementError(f"the planned run's start is out of order: {plan}")
    return plan


def check_plan(data, vdd, plan, tolerance=None):
    """The plan held: fb rose once between the release and PLAN_TOLERANCE after the fb edge the plan
    put after it, within PLAN_TOLERANCE of that edge. Returns that edge's time."""
    tolerance = PLAN_TOLERANCE if tolerance is None else tolerance
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    after = fb[(fb > plan["release"]) & (fb < plan["fb_next"] + TREF / 2)]
    if len(after) != 1 or abs(after[0] - plan["fb_next"]) > tolerance:
        seen = ", ".join(f"{edge * 1e9:.4f}" for edge in after) or "none"
        raise measure.MeasurementError(f"fb rose at {seen} ns after the release, not within {tolerance * 1e12:.0f} ps "
                                       f"of {plan['fb_next'] * 1e9:.4f} ns as the run planned")
    return float(after[0])


def leave_out(top, instances):
    """The top's text with INSTANCES commented out."""
    for instance in instances:
        top, found = re.subn(rf"(?m)^{instance}\s.*$", f"* {instance} left out of this run", top)
        if not found:
            raise ngrun.SimulationFailed(f"the top has no instance {instance}")
    return top


def release_for(data, vdd, start_error, least=T_PRESET):
    """Release time and reference delay that make the first comparison START_ERROR (fb less ref).

    The pre-run holds the preset with the PFD in reset throughout, so its fb edges are the run's own
    up to the release. The first pair is an fb edge and the reference edge START_ERROR before it; the
    release comes RELEASE_LEAD before the earlier of the two, and at least LEAST after the start.
    """
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    lead = RELEASE_LEAD + max(start_error, 0.0)
    usable = fb[(fb - lead >= least)]
    if len(fb) < 2 or not len(usable):
        raise measure.MeasurementError(f"the pre-run shows {len(fb)} fb edges, none {lead * 1e9:.2f} ns after {least:g} s")
    t_fb = usable[0]
    if not abs(start_error) < TREF - RELEASE_LEAD:
        raise measure.MeasurementError("a start error that large pairs the release with another cycle's edge")
    earlier = fb[fb < t_fb]
    release = t_fb - lead
    if len(earlier) and earlier[-1] > release:
        raise measure.MeasurementError("an earlier fb edge falls after the release")
    return release, (t_fb - start_error) % TREF


def first_comparison(data, vdd, release):
    """fb less ref as the PFD's own outputs show it: the first dn rise less the first up rise after RELEASE."""
    t = data["time"]
    up = measure.crossings(t, data["v(xdut.up)"], vdd / 2, "rise")
    dn = measure.crossings(t, data["v(xdut.dn)"], vdd / 2, "rise")
    up, dn = up[up > release], dn[dn > release]
    if not len(up) or not len(dn):
        raise measure.MeasurementError("the PFD gave no up or no dn pulse after the release")
    return float(dn[0] - up[0])


def phase_record(data, vdd, release, least=HOLD_CYCLES + 2):
    """The reference edges after RELEASE, fb's edges, fb less ref at each as the PFD pairs them, and
    the cycles it slipped."""
    t = data["time"]
    ref = measure.crossings(t, data["v(xdut.refi)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if len(ref[ref > release]) < least:
        raise measure.MeasurementError(f"only {len(ref[ref > release])} reference edges after the release")
    ref, errors, slips = measure.pfd_errors(ref, fb, release)
    if len(ref) < least:
        raise measure.MeasurementError(f"only {len(ref)} reference edges after the release have an fb edge to pair")
    return ref, fb, errors, slips


def figures(data, vdd, release, tau, least=HOLD_CYCLES + 10, fit_until=None):
    """The loop's figures. The one-pole fit of the settling tail takes the second half of the record
    up to FIT_UNTIL after the release (None: its end). The run has settled when that fit leaves
    under TAIL_LIMIT to move with its time constant inside its range, and the error has stayed within
    10 ps of its final mean over more than the record's last HOLD_CYCLES cycles; only then are
    hold_ps, spe_ps and settle_ns printed (settled = 1)."""
    ref, fb, errors, slips = phase_record(data, vdd, release, least)
    away = np.nonzero(np.abs(errors - errors[-HOLD_CYCLES:].mean()) > 10e-12)[0]
    tail_fb = fb[fb > ref[-HOLD_CYCLES - 1]]
    times = ref - release
    fit_until = times[-1] if fit_until is None else fit_until
    if not 0 < fit_until <= times[-1]:
        raise measure.MeasurementError(f"the tail's fit cannot end at {fit_until * 1e9:.1f} ns, outside the "
                                       f"record's {times[-1] * 1e9:.1f} ns")
    fitted = times <= fit_until
    fit = measure.settling_tail(times[fitted], errors[fitted], tau, fit_until / 2)
    held = not len(away) or away[-1] < len(errors) - HOLD_CYCLES
    settled = fit.tail < TAIL_LIMIT and not fit.at_bound and held
    values = {"tail_ps": fit.tail * 1e12, "tau_fit_ns": fit.tau * 1e9, "tau_model_ns": tau * 1e9,
              "tau_fit_at_bound": abs(fit.at_bound), "settled": int(settled)}
    if settled:
        values["hold_ps"] = measure.hold(errors, HOLD_CYCLES) * 1e12
        values["spe_ps"] = measure.static_phase_error(errors, HOLD_CYCLES) * 1e12
        values["settle_ns"] = ((ref[away[-1]] if len(away) else ref[0]) - release) * 1e9
    values.update({
        "start_error_ns": abs(errors[0]) * 1e9,
        "start_lead_ns": -errors[0] * 1e9,
        "fb_mhz": (len(tail_fb) - 1) / (tail_fb[-1] - tail_fb[0]) / 1e6,
        "slips": slips,
        "run_ns": (data["time"][-1] - release) * 1e9,
    })
    return values, errors, times


def power(data, vdd, ref, source="Vdd"):
    """Mean power that supply SOURCE delivers over the last ten reference cycles, in mW."""
    t = data["time"]
    span = (t >= ref[-HOLD_CYCLES - 1]) & (t <= ref[-1])
    if span.sum() < 100:
        raise measure.MeasurementError("too few points in the last ten reference cycles to average the supply")
    key = f"i({source})"
    if key not in data:
        raise measure.MeasurementError(f"the record has no current of {source}")
    current = -np.trapezoid(data[key][span], t[span]) / (t[span][-1] - t[span][0])
    if not current > 0:
        raise measure.MeasurementError(f"{source} delivers {current:g} A: no power to report")
    return current * vdd * 1e3


def split_supplies(text):
    """The top subcircuit TEXT with each block's supply pin on a port of its own, vdd_<instance>,
    so that the power bench can feed each block from its own source; the instances' names."""
    lines, names = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 2 and words[1] == "vdd":
            names.append(words[0][1:].lower())
            line = " ".join([words[0], f"vdd_{names[-1]}", *words[2:]])
        lines.append(line)
    head = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(head) != 1 or not names:
        raise SystemExit("the top has no single .subckt with blocks on vdd to split")
    lines[head[0]] += " " + " ".join(f"vdd_{name}" for name in names)
    return "\n".join(lines) + "\n", names


def settle_time(cal, icp, ndiv, vdd, rscale, cscale, start_error, start_v=None, release=None):
    """Run length after the release: the model's time for its own error to come within half the
    tail limit of its end, and ten cycles more; and that within SETTLE_MIN..SETTLE_MAX. The model
    starts at START_V (None: the tap) with START_ERROR, its PFD released RELEASE after a reference
    edge (None: RELEASE_LEAD before the earlier edge of the first comparison). A model that has not
    settled within the first half of its MODEL_CYCLES cannot plan a run, and fails."""
    if release is None:
        release = TREF + min(start_error, 0.0) - RELEASE_LEAD
    model = phase_errors(MODEL_CYCLES, ndiv, cal.code, cal.tap_v if start_v is None else start_v, start_error, vdd,
                         rscale, cscale, kvco=cal.kvco_hz_per_v, v_lock=cal.lock_v, iu=icp / (8 + cal.code),
                         release=release)
    needed = (settled_cycles(model) + HOLD_CYCLES) * TREF
    return needed, min(max(needed, SETTLE_MIN), SETTLE_MAX)


def settled_cycles(errors, tolerance=TAIL_LIMIT / 2):
    """Cycles until ERRORS stay within TOLERANCE of their last value. A record still moving in its
    second half has not settled, and fails."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a settling record needs two or more finite errors")
    away = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    cycles = int(away[-1]) + 1 if len(away) else 0
    if cycles > len(errors) // 2:
        raise measure.MeasurementError(f"the model moves more than {tolerance * 1e12:.1f} ps until cycle {cycles} of "
                                       f"{len(errors)}: it has not settled, so it cannot plan the run's length")
    return cycles


def plan_stop(after):
    """A planned run's .tran stop, a bound that its plan's own stop comes before: fb's first edge
    after PLAN_WATCH ends a count of at most 31 clock cycles, and the release comes within N more."""
    return PLAN_WATCH + 4 * TREF + after


def ten_cycles(includes, vdd, ndiv, cal, folder, step, bias, vtoi_ic):
    """The two-run form's transistor run: every block in transistors, released in lock (filter at the
    calibrated lock voltage, no preset) with a small phase error, for ten reference cycles. It must
    show N clock cycles in every fb cycle and a first correction of the right sign. The run sets its
    own start (plan_lines), so no pre-run repeats its first nanoseconds. Returns its figures, its
    record and the clock's frequency before the release."""
    after = TEN_CYCLES * TREF + TEN_CYCLE_ERROR + RELEASE_LEAD + PLAN_TAIL
    run = deck(includes, vdd, ndiv, cal.band, cal.code, cal.lock_v, None, plan_stop(after), step, bias,
               save_clock=True, vtoi_ic=vtoi_ic, plan=(TEN_CYCLE_ERROR, after))
    log, data = run_waves(run, folder, "ten_cycles")
    plan = read_plan(log)
    check_plan(data, vdd, plan)
    release = plan["release"]
    ref, fb, errors, _ = phase_record(data, vdd, release, TEN_CYCLES)
    clock = measure.crossings(data["time"], data["v(xdut.ck)"], vdd / 2, "rise")
    counts = measure.counts_after(clock, fb, release, 0, len(fb[fb > release]) - 1)
    # A lagging fb (positive error) must raise vctrl through the up pulse, and the error must shrink.
    t = data["time"]
    before = float(np.interp(release, t, data["v(vctrl)"]))
    after = float(np.interp(ref[1] - 0.1 * TREF, t, data["v(vctrl)"]))
    right_sign = (after - before) * errors[0] > 0 and abs(errors[-1]) < abs(errors[0])
    return ({"ten_count_errors": sum(c != ndiv for c in counts), "ten_counted_cycles": len(counts),
             "ten_start_error_ps": errors[0] * 1e12, "ten_end_error_ps": errors[-1] * 1e12,
             "ten_vctrl_step_mv": (after - before) * 1e3, "ten_correction_right": int(right_sign)},
            record_of(data, release, ref, errors), PLAN_SPAN_CYCLES / plan["ck_span"])


@dataclass
class Record:
    times: np.ndarray          # reference edges after the release, s from the release
    errors: np.ndarray         # fb less ref at each, as the PFD pairs them, s
    start_v: float             # vctrl at the release
    model_release: float       # the release after the reference edge a period before the first comparison's, s


def record_of(data, release, ref, errors):
    """A run's record from RELEASE: its errors at the reference edges REF, vctrl at the release, and
    the release as the model's PFD takes it, after the reference edge a period before REF[0]."""
    ref, errors = np.asarray(ref, dtype=float), np.asarray(errors, dtype=float)
    if not len(ref) or ref.shape != errors.shape or not 0 < ref[0] - release <= TREF:
        raise measure.MeasurementError("the record's first reference edge is not within a period after the release")
    start_v = float(np.interp(release, data["time"], data["v(vctrl)"]))
    return Record(ref - release, errors, start_v, TREF - (ref[0] - release))


def model_step(record, code, icp, ndiv, vdd, rscale, cscale, curve):
    """The model started as RECORD's run was (vctrl and the first comparison at the release, its PFD
    released as long after a reference edge as the run's) over the record's length, on the
    oscillator CURVE (volts, hz): its largest difference from the run in % of the start error, and
    its errors. An up pulse that opens the first comparison moves the fb edge that closes it, so the
    divider's start is corrected START_PASSES times until the model's first error is the run's."""
    target = float(record.errors[0])
    start = target
    try:
        for _ in range(START_PASSES):
            model = phase_errors(len(record.errors), ndiv, code, record.start_v, start, vdd, rscale, cscale,
                                 curve=curve, iu=icp / (8 + code), release=record.model_release)
            start += target - model[0]
    except measure.MeasurementError:
        raise
    except ValueError as error:
        raise measure.MeasurementError(f"the model cannot start as the run did: {error}") from None
    return measure.step_error_pct(model, record.errors, target), model


def calibration_curve(cal, vdd):
    """The calibrated band's tuning as measured: its frequencies at V1, Vmid and V2."""
    return list(design.presets(vdd)), [cal.f_v1, cal.f_vmid, cal.f_v2]


# The logic in the settling run

def kit_cell(name, path=None):
    """A standard cell's transistor netlist from the kit, with its parasitic subcircuits, as ngspice
    with the OSDI models takes it: devices renamed to start with N, the width (which BSIM-CMG does not
    take) and the extraction's coordinates dropped, junction areas and perimeters from nfin added."""
    if path is None:
        if not os.environ.get("PDK_ROOT"):
            raise ngrun.SimulationFailed("PDK_ROOT is not set: no standard cells for the logic's gates")
        path = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cell, parasitics = name.lower(), f"pm_{name.lower()}%"
    out, keep = [], False
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            keep = words[1].lower() == cell or words[1].lower().startswith(parasitics)
        if not keep:
            continue
        if words[0][:1] in "Mm":
            words = ["N" + words[0]] + [w for w in words[1:] if not w.lower().startswith("w=")]
            fins = [w.split("=")[1] for w in words if w.lower().startswith("nfin=")]
            if len(fins) != 1 or not fins[0].isdigit():
                raise ngrun.SimulationFailed(f"the kit's device line {line!r} has no nfin for its junction areas")
            # junction areas and perimeters a fin, as the device symbols give them
            words += [f"asej={{ {fins[0]} *2.38e-16}}", f"adej={{ {fins[0]} *2.38e-16}}",
                      f"psej={{ {fins[0]} *8.2e-8}}", f"pdej={{ {fins[0]} *8.2e-8}}"]
        out.append(" ".join(word.replace("%", "_") for word in words))
        if words[0].lower() == ".ends":
            keep = False
    if not any(line.lower().startswith(f".subckt {name.lower()} ") for line in out):
        raise ngrun.SimulationFailed(f"the kit's netlist {path} has no cell {name}")
    return "\n".join(out) + "\n"


def logic_load(cal, ndiv, settle=SETTLE_CYCLES):
    """The state that band search and gain calibration leave in klockring_ctrl, as the wrapper's
    parameters: N, band, pump code, release tap (pre_sel), the counts at V1 and V2, and the settle count."""
    counts = [round(design.CAL_M * f / (ndiv * design.FREF_HZ)) for f in (cal.f_v1, cal.f_v2)]
    if not counts[0] <= design.CAL_M <= counts[1]:
        raise measure.MeasurementError(f"counts {counts[0]} at V1 and {counts[1]} at V2 do not hold the target "
                                       f"{design.CAL_M}: band search would not have left band {cal.band}")
    s1, s0 = design.PRESET_SELECT[cal.tap]
    return {"NDIV": ndiv, "BAND": cal.band, "ICP": cal.code, "PRE_SEL": 2 * s1 + s0,
            "COUNT_V1": counts[0], "COUNT_V2": counts[1], "SETTLE": settle}


def build_logic(folder, name, load):
    """Compile the wrapper and klockring_ctrl for d_cosim with LOAD as the wrapper's parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", name, "-s", "ctrl_loop_bench",
               *(f"-Pctrl_loop_bench.{key}={value}" for key, value in load.items()),
               str(LOGIC_BENCH), *(str(ROOT / "logic" / f"{source}.sv") for source in LOGIC_SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / name).is_file():
        raise ngrun.SimulationFailed(f"iverilog failed on the logic's wrapper: {(done.stderr or done.stdout).strip()[:300]}")
    return name


def logic_deck(includes, vdd, ndiv, cal, ref_delay, t_stop, step, bias, params, program, process="tt", left_out=()):
    """The settling run: vtoi, ring, d2s and divider as stand-ins, the ring, d2s and divider in the
    phase domain, the output buffer left out (it is outside the loop, and the phase-domain D2S gives
    it no clock), the trim DAC left out (the V-to-I's stand-in takes no reference current from it),
    every other block in transistors, and klockring_ctrl (PROGRAM, compiled by build_logic) driving
    the top's control pins through the kit's inverters. Its clocks are the reference as the refbuf
    gives it and fb. LEFT_OUT: instances of the top (Xpfd, Xcp) that a pre-run leaves out."""
    delay, edge = LOGIC_TIMING[process]
    top = top_text(OSCILLATOR, PHASE_STANDINS).replace(".subckt klockring ", ".subckt klockring_top ")
    top = re.sub(r"(?m)^(\.subckt klockring_top .*)$", r"\1 refi", top)
    top = leave_out(top, ("Xout", "Xtrim", *left_out))
    gates = [f"Xg_{pin} 0 vdd {pin}_a {pin} {GATE}" for pin in LOGIC_CONTROLS]
    saved = ["v(refi)", "v(fb)", "v(vctrl)", "v(cp_en)", "v(pre_en)", "v(lock)", "v(lol)", "i(Vdd)"]
    if "Xpfd" not in left_out:
        saved += ["v(xdut.up)", "v(xdut.dn)"]
    ref_edge = 20e-12
    return "\n".join([
        f"* klockring settling run: klockring_ctrl in Icarus, stand-ins for {', '.join(OSCILLATOR)}",
        *includes, f'.include "{ROOT / "benches/standins.spice"}"', params,
        ".option klu",
        f".option chgtol={CHARGE_TOL:g}",
        top, kit_cell(GATE),
        "Vdd vdd 0 {vdd}",
        f"Vref ref_s 0 PULSE(0 {vdd} {ref_delay:.6g} {ref_edge:.3g} {ref_edge:.3g} {TREF / 2 - ref_edge:.6g} {TREF:.6g})",
        "Rref ref_s ref 100",
        "Xdut vdd 0 ref clk_out n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 cp_en pre_en s0 s1 fb vctrl t0 t1 t2 t3 t4 t5 t6 hi lo refi klockring_top",
        *vtoi_start.trim_sources(vdd),
        "Cload clk_out 0 20f",
        "* the logic: clocks in at half the supply, control pins out through the kit's inverters",
        "Aclocks [refi fb] [ref_d fb_d] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        "Actrl [ref_d fb_d] [" + " ".join(f"{pin}_d" for pin in (*LOGIC_CONTROLS, *LOGIC_FLAGS)) + "] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{program}"] delay={delay:.4g}',
        "Aout [" + " ".join(f"{pin}_d" for pin in LOGIC_CONTROLS) + "] [" + " ".join(f"{pin}_a" for pin in LOGIC_CONTROLS) + "] logic_out",
        "Aflags [" + " ".join(f"{pin}_d" for pin in LOGIC_FLAGS) + "] [" + " ".join(LOGIC_FLAGS) + "] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={edge:.4g} t_fall={edge:.4g})",
        *gates,
        ".save " + " ".join(saved),
        f".ic v(vdd)={vdd} v(vctrl)={cal.tap_v:.4g} v(xdut.xlpf.z)={cal.tap_v:.4g}",
        *(f".ic v(xdut.xcp.{node})={value:.5g}" for node, value in (bias or {}).items()),
        f".tran {step:.3g} {t_stop:.6g} 0 {step:.3g} uic",
        ".control", f"set xtrtol={TRTOL_STANDINS}", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata loop.dat " + " ".join(saved),
        "echo RUN_COMPLETE", ".endc", ".end",
    ]) + "\n"


def release_time(data, vdd):
    """When the logic enabled the pump: the rise of cp_en at the top's pin after which it stays up.

    cp_en is up for the logic's output delay at the very start, before reset reaches the pin, so
    an earlier rise is no release."""
    if "v(cp_en)" not in data:
        raise measure.MeasurementError("the run saved no cp_en")
    t, pin = data["time"], np.asarray(data["v(cp_en)"], dtype=float)
    if not len(t) or not np.all(np.isfinite(pin)):
        raise measure.MeasurementError("the cp_en record is empty or garbled")
    rises = measure.crossings(t, pin, vdd / 2, "rise")
    falls = measure.crossings(t, pin, vdd / 2, "fall")
    if not len(rises) or pin[-1] < vdd / 2 or (len(falls) and falls[-1] > rises[-1]):
        raise measure.MeasurementError("cp_en is not up at the end: the logic did not release the loop")
    if not len(falls):
        raise measure.MeasurementError("cp_en was never low: the logic's reset did not reach the pump")
    return float(rises[-1])


def release_edge(ref_edges, release):
    """Index, from the first, of the last reference edge before RELEASE: the edge at which the logic released."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not len(ref_edges) or not np.all(np.isfinite(ref_edges)) or np.any(np.diff(ref_edges) <= 0):
        raise measure.MeasurementError("no reference edges, or edges out of order")
    before = np.nonzero(ref_edges < release)[0]
    if not len(before):
        raise measure.MeasurementError("the release comes before the first reference edge")
    if release - ref_edges[before[-1]] > TREF / 2:
        raise measure.MeasurementError(f"the release comes {(release - ref_edges[before[-1]]) * 1e9:.2f} ns after its "
                                       "reference edge, not on it")
    return int(before[-1])


def logic_lock(data, vdd, release):
    """The lock flag: (1 when it rose after RELEASE and stayed up to the end of the run, else 0;
    its rise less RELEASE in s, or None when it never rose)."""
    if "v(lock)" not in data:
        raise measure.MeasurementError("the run saved no lock flag")
    t, flag = data["time"], np.asarray(data["v(lock)"], dtype=float)
    if not len(t) or not np.all(np.isfinite(flag)) or t[-1] <= release:
        raise measure.MeasurementError("the lock flag's record is empty, garbled or ends before the release")
    rises = measure.crossings(t, flag, vdd / 2, "rise")
    falls = measure.crossings(t, flag, vdd / 2, "fall")
    rises, falls = rises[rises > release], falls[falls > release]
    if not len(rises):
        return 0, None
    stayed = not len(falls[falls > rises[-1]]) and flag[-1] > vdd / 2 and len(rises) == 1
    return int(stayed), float(rises[0] - release)


@dataclass(frozen=True)
class LogicStart:
    edge: int                  # the reference edge, from the first, at which the run's logic releases
    delay: float               # the reference source's delay that gives the start, s
    through: float             # a reference edge's delay through the refbuf, s
    start_error: float         # fb less refi at the first comparison, as planned, s
    release_lag: float         # the logic's release after its reference edge (refi to cp_en at the pin), s


def logic_start(data, vdd, ref_delay, extra, start_error=None):
    """From the pre-run (its logic holding the preset EXTRA cycles longer): where the run's logic will
    release, and the reference delay that puts the first comparison at START_ERROR (fb less ref).

    The logic releases a little after a reference edge, with the PFD in reset on it, so the first
    comparison is the next reference edge against the first fb edge after the release. Every logic
    output changes at fixed times in reference cycles and the oscillator runs free until the
    release, so the pre-run's fb edges up to its own release are the run's, whatever the delay.
    START_ERROR None: the hardest start, fb leading by a reference period less the release's lag
    after its edge and less PFD_READY. A larger lead (an fb edge too soon after the release for the
    PFD), or a lag whose fb edge before it would come after the release, cannot be set."""
    ref = measure.crossings(data["time"], data["v(refi)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    pre_release = release_time(data, vdd)
    pre_edge = release_edge(ref, pre_release)
    lag = float(pre_release - ref[pre_edge])
    edge = pre_edge - extra
    through = float(np.median(ref - (ref_delay + TREF * np.arange(len(ref)))))
    hardest = -(TREF - lag - PFD_READY)
    start_error = hardest if start_error is None else start_error
    if start_error < hardest - 1e-15:
        raise measure.MeasurementError(f"the logic releases {lag * 1e12:.0f} ps after its reference edge, so fb can "
                                       f"lead by at most {-hardest * 1e9:.3f} ns at the first comparison, not "
                                       f"{-start_error * 1e9:.3f} ns")
    target = (edge + 1) * TREF + through + start_error
    usable = np.nonzero((fb >= target) & (fb < pre_release))[0]
    if edge < 1 or not len(usable) or usable[0] < 1:
        raise measure.MeasurementError("the pre-run shows no fb edge before its own release to pair with the "
                                       "first reference edge after the run's release")
    chosen = int(usable[0])
    delay = float(fb[chosen] - target)
    release = delay + edge * TREF + through + lag
    if fb[chosen - 1] >= release:
        raise measure.MeasurementError(f"a lag of {start_error * 1e9:.3f} ns puts the fb edge before it after the "
                                       "release, where the PFD would take it first")
    return LogicStart(edge, delay, through, start_error, lag)


def run_cycles(settling):
    """The settling run's reference cycles after the release: those that SETTLING (s) needs, then the
    lock detector's four windows and LOCK_MARGIN. The detector restarts its windows whenever its
    edge count moves by two, which a pull-in from a large start can do once it crosses a reference
    edge, so its windows must follow the settling."""
    if not (math.isfinite(settling) and settling > 0):
        raise measure.MeasurementError(f"the settling time {settling!r} is not a positive time")
    return math.ceil(settling / TREF - 1e-6) + design.LOCK_WINDOWS * design.LOCK_WINDOW_CYCLES + LOCK_MARGIN


def settling_run(includes, vdd, rscale, ndiv, cal, folder, step, run_length, start_error=None, process="tt"):
    """The two-run form's settling run with the logic: a pre-run to find the oscillator's phase at the
    logic's release, then the run, on past the lock detector's four windows. START_ERROR None: the
    hardest start that the release can give (logic_start). RUN_LENGTH(start error, release after its
    reference edge) is the time that the settling needs after the release. Returns (data, release,
    the logic's figures, the planned start)."""
    folder = Path(folder)
    params = standin_params(cal, vdd, rscale, ndiv)
    bias = pump_bias(includes, vdd, cal.code, cal.tap_v, folder)
    load = logic_load(cal, ndiv)
    pre_load = {**load, "SETTLE": SETTLE_CYCLES + PRERUN_EXTRA}
    pre_delay = 1e-9
    pre_stop = pre_delay + (RELEASE_EDGE_LEAD + SETTLE_CYCLES + PRERUN_EXTRA + 1) * TREF
    program = build_logic(folder, "ctrl_prerun", pre_load)
    # Before the release the PFD is held in reset and the pump is off, so the pre-run leaves them
    # out: 2.5 times faster, and its fb edges were within 3 ps of the whole deck's over 150 ns (tt,
    # scratch run with the wave stand-ins).
    _, pre = run_waves(logic_deck(includes, vdd, ndiv, cal, pre_delay, pre_stop, STEP_PRERUN, None, params, program,
                                  process, left_out=PRERUN_LEFT_OUT), folder, "prerun")
    start = logic_start(pre, vdd, pre_delay, PRERUN_EXTRA, start_error)

    cycles = run_cycles(run_length(start.start_error, start.release_lag))
    stop = start.delay + start.edge * TREF + cycles * TREF
    program = build_logic(folder, "ctrl", load)
    _, data = run_waves(logic_deck(includes, vdd, ndiv, cal, start.delay, stop, step, bias, params, program, process),
                        folder, "loop")
    data["v(xdut.refi)"] = data["v(refi)"]
    release = release_time(data, vdd)
    ref = measure.crossings(data["time"], data["v(refi)"], vdd / 2, "rise")
    if release_edge(ref, release) != start.edge:
        raise measure.MeasurementError(f"the logic released at reference edge {release_edge(ref, release)}, "
                                       f"not at edge {start.edge} as the pre-run showed")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    taken = fb[fb > release]
    if not len(taken) or taken[0] - release < PFD_TAKES:
        raise measure.MeasurementError("the first fb edge after the release comes under "
                                       f"{PFD_TAKES * 1e12:.0f} ps after cp_en, where the PFD may miss it")
    locked, lock_time = logic_lock(data, vdd, release)
    values = {"logic_lock": locked, "logic_release_edge": start.edge, "logic_release_ns": release * 1e9,
              "logic_release_lag_ps": (release - ref[start.edge]) * 1e12,
              "logic_lol": int(measure.crossings(data["time"], data["v(lol)"], vdd / 2, "rise").size > 0),
              "start_planned_ns": start.start_error * 1e9, "first_fb_after_release_ps": (taken[0] - release) * 1e12}
    if lock_time is not None:
        values["logic_lock_us"] = lock_time * 1e6
    return data, release, values, start


def transistor_loop(includes, vdd, rscale, cscale, folder, ndiv=18, start_error=None, step=STEP_WARM,
                    settle=None, calibration=None, standins=(), form=None, process="tt", start_rail=False):
    """Calibration, then the whole loop from the preset tap nearest the lock voltage, to a settled lock,
    and the model started as each run was.

    FORM None: the specification's two-run form ("two runs") unless STANDINS are named: the settling
    run with the oscillator and divider as behavioural stand-ins fitted to calibration and
    klockring_ctrl releasing the loop, then ten reference cycles on transistors alone, started in
    lock; the model's agreement (step_error_pct) is judged on those ten cycles, and the settling
    run's is printed as settling_step_error_pct. "transistors": one run with every block in
    transistors, its step_error_pct over its whole length. START_ERROR None: in the two-run form the
    hardest start that the logic's release can give (logic_start); in the other, START_ERROR in the
    direction of the drift that the tap's offset from the lock voltage gives (a tap below it runs
    slow, so fb lags). SETTLE None: the model's run length. START_RAIL: no preset; the filter starts
    at vdd (design review R7) and the run is every block in transistors for the model's whole run
    length from there.
    """
    folder = Path(folder)
    cal = calibration or calibrate(includes, vdd, ndiv, folder)
    icp = pump_current(includes, vdd, cal.code, cal.lock_v, folder)
    filt = design_filter(rscale, cscale)
    tau = Loop(icp, cal.kvco_hz_per_v, ndiv, filt).slow_time_constant()
    start_v = vdd if start_rail else cal.tap_v
    if start_rail:
        form = "transistors"
    if form is None:
        form = "two runs" if not standins else "transistors"
    ten, logic, steps = {}, {}, {}
    if form == "two runs":
        model_needs = {}

        def run_length(error, lag):
            model_needs["ns"] = settle_time(cal, icp, ndiv, vdd, rscale, cscale, error, release=lag)[0] * 1e9
            return settle or model_needs["ns"] * 1e-9

        data, release, logic, _ = settling_run(includes, vdd, rscale, ndiv, cal, folder, STEP_STANDINS, run_length,
                                               start_error, process)
        needed = model_needs["ns"] * 1e-9
        ten, ten_record, ten_ck_hz = ten_cycles(includes, vdd, ndiv, cal, folder / "ten", step,
                                                pump_bias(includes, vdd, cal.code, cal.lock_v, folder / "ten"),
                                                filter_start(includes, folder / "ten", ("xdut.xvtoi",)))
        curve = calibration_curve(cal, vdd)
        ten["step_error_pct"], ten_model = model_step(ten_record, cal.code, icp, ndiv, vdd, rscale, cscale, curve)
        ten["ten_model_f_offset_pct"] = (np.interp(ten_record.start_v, *curve) / (ten_ck_hz) - 1) * 100
        steps["ten"] = {"times_s": ten_record.times.tolist(), "transistors_s": ten_record.errors.tolist(),
                        "model_s": ten_model.tolist(), "curve": "calibration"}
    else:
        if start_error is None:
            start_error = math.copysign(START_ERROR, cal.lock_v - start_v)
        needed, planned = settle_time(cal, icp, ndiv, vdd, rscale, cscale, start_error, vdd if start_rail else None)
        settle = settle or (needed if start_rail else planned)
        params = standin_params(cal, vdd, rscale, ndiv) if standins else ""
        bias = pump_bias(includes, vdd, cal.code, start_v, folder) if "cp" not in standins else None
        select = None if start_rail else design.PRESET_SELECT[cal.tap]
        vtoi_ic = filter_start(includes, folder, ("xdut.xvtoi",))
        common = (includes, vdd, ndiv, cal.band, cal.code, start_v)
        _, pre = run_waves(deck(*common, 1e-9, T_PRESET + 2 * TREF, step, bias, select=select, standins=standins,
                                params=params, save_pfd=False, vtoi_ic=vtoi_ic), folder, "prerun")
        release, delay = release_for(pre, vdd, start_error)
        _, data = run_waves(deck(*common, delay, release + settle, step, bias, release=release, select=select,
                                 standins=standins, params=params, vtoi_ic=vtoi_ic), folder, "loop")
    # The settling run goes on past the settling for the lock detector's windows, where the tail is
    # too small for a fit of its time constant: there the fit ends where the model settles.
    fit_until = needed if form == "two runs" else None
    values, errors, times = figures(data, vdd, release, tau, fit_until=fit_until)
    fit_until = times[-1] if fit_until is None else fit_until
    compared = first_comparison(data, vdd, release)
    if abs(compared - errors[0]) > 20e-12:
        raise measure.MeasurementError(f"the PFD's first comparison ({compared * 1e9:.3f} ns) is not the start error "
                                       f"({errors[0] * 1e9:.3f} ns)")
    values["pfd_first_ns"] = compared * 1e9
    values["tail_fit_until_ns"] = fit_until * 1e9
    record = record_of(data, release, release + times, errors)
    values["release_vctrl_v"] = record.start_v
    values.update(logic)
    # The settling run's oscillator is the stand-in, so there the model takes the stand-in's tuning
    curve = standin_curve(cal, vdd) if form == "two runs" else calibration_curve(cal, vdd)
    agreement, model = model_step(record, cal.code, icp, ndiv, vdd, rscale, cscale, curve)
    values["settling_step_error_pct" if form == "two runs" else "step_error_pct"] = agreement
    steps["run"] = {"times_s": times.tolist(), "transistors_s": errors.tolist(), "model_s": model.tolist(),
                    "curve": "stand-in" if form == "two runs" else "calibration"}
    (folder / "loop.json").write_text(json.dumps({"release_s": release, "tau_s": tau, "fit_until_s": fit_until,
                                                  "form": form, "figures": values}))
    (folder / "step.json").write_text(json.dumps({"form": form, **steps}))
    values["settle_model_ns"] = needed * 1e9
    return LoopRun(values, times, errors, cal.band, cal.code, cal.kvco_hz_per_v, icp, cal.tap, cal.tap_v, cal.lock_v,
                   float(errors[0]), ndiv, vdd, rscale, cscale, filt, tau, form, ten, record.start_v)


def power_run(includes, vdd, ndiv, folder, step):
    """The whole IP near lock at N: filter at the calibrated lock voltage, reference in phase, the
    supply averaged over the last ten of POWER_CYCLES reference cycles."""
    cal = calibrate(includes, vdd, ndiv, folder)
    bias = pump_bias(includes, vdd, cal.code, cal.lock_v, folder)
    vtoi_ic = filter_start(includes, folder, ("xdut.xvtoi",))
    after = POWER_CYCLES * TREF
    run = deck(includes, vdd, ndiv, cal.band, cal.code, cal.lock_v, None, plan_stop(after), step, bias,
               save_pfd=False, vtoi_ic=vtoi_ic, split=True, plan=(0.0, after))
    log, data = run_waves(run, folder, "loop")
    plan = read_plan(log)
    check_plan(data, vdd, plan)
    release = plan["release"]
    ref, fb, errors, slips = phase_record(data, vdd, release, HOLD_CYCLES + 1)
    tail_fb = fb[fb > ref[-HOLD_CYCLES - 1]]
    blocks = {name: power(data, vdd, ref, f"Vdd_{name}") for name in POWER_BLOCKS}
    return cal, {"total_mw": sum(blocks.values()), **{f"{name}_mw": mw for name, mw in blocks.items()},
                 "fb_mhz": (len(tail_fb) - 1) / (tail_fb[-1] - tail_fb[0]) / 1e6,
                 "slips": slips, "lock_v": cal.lock_v}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="development only: blocks to replace by stand-ins")
    parser.add_argument("--header", help="development only: the header to include (models, corner parameters)")
    parser.add_argument("--netlist", help="development only: the leaf cells to include")
    parser.add_argument("--folder", help="development only: where to run")
    parser.add_argument("--corner", default="tt", help="development only, with --header: tt, ss or ff")
    parser.add_argument("--step", type=float, help="development only: largest time step")
    parser.add_argument("--settle", type=float, help="development only: run length after the release, s")
    parser.add_argument("--ndiv", type=int, default=18)
    parser.add_argument("--power", action="store_true", help="the power bench: start in lock, average ten cycles")
    parser.add_argument("--form", choices=("transistors", "two runs"),
                        help="'two runs' (the default): the settling run with the logic and stand-ins, then ten cycles "
                             "on transistors; 'transistors': one run with every block in transistors")
    parser.add_argument("--start-rail", action="store_true", help="no preset: the filter starts at vdd (design review R7)")
    parser.add_argument("--pump-seed", type=int, help="the pump's devices at this mismatch seed's threshold offsets")
    args = parser.parse_args()
    standins = tuple(name for name in args.standins.split(",") if name)
    if args.header:
        includes = [f'.include "{args.header}"'] + ([f'.include "{args.netlist}"'] if args.netlist else [])
        vdd, rscale, cscale, temp = {"tt": (0.70, 1.0, 1.0, 25), "ss": (0.665, 1.15, 1.10, 125),
                                     "ff": (0.735, 0.85, 0.90, -40)}[args.corner]
        folder, process = Path(args.folder or "build/loop-dev"), args.corner
    else:
        corner = ngrun.corner()
        includes, folder = ngrun.header_lines(), ngrun.work_folder()
        vdd, rscale, cscale, temp = corner["vdd"], corner["rscale"], corner["cscale"], corner["temp"]
        process = corner["process"]
    step = args.step or step_for(temp, args.power)
    if args.pump_seed is not None:
        folder.mkdir(parents=True, exist_ok=True)
        includes = mismatch.includes_with_offsets(includes, "cp", args.pump_seed, folder)
    try:
        if args.power:
            cal, values = power_run(includes, vdd, args.ndiv, folder, step)
            values = {"band": cal.band, "code": cal.code, **values}
        else:
            run = transistor_loop(includes, vdd, rscale, cscale, folder, args.ndiv, step=step, settle=args.settle,
                                  standins=standins, form=args.form, process=process,
                                  start_rail=args.start_rail)
            values = {"band": run.band, "code": run.code, "kvco_ghz_per_v": run.kvco_hz_per_v / 1e9,
                      "icp_ua": run.icp_a * 1e6, "lock_v": run.lock_v, "tap_v": run.tap_v, "start_v": run.start_v,
                      "two_run_form": int(run.form == "two runs"), **run.figures, **run.ten_cycles}
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
