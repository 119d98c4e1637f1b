"""The model bench: the loop's parameters measured on transistors at the corner, then the phase-domain model."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import centre, loop, ngrun, vco, vtoi_start  # noqa: E402
from model import design, drift, measure, pll  # noqa: E402
from model.loop import Centring  # noqa: E402

RATIOS = range(design.N_MIN, design.N_MAX + 1)
N_JITTER = design.N_MAX         # the jitter row is judged at 4.5 GHz
RING_NODES = vco.NODES
STAGE_DEVICES = ("nh", "npa", "npb", "nna", "nnb", "nt", "nca", "ncb", "nxa", "nxb")

# Impulse sensitivity
# 20 kicks 2 cycles apart, read a cycle on, against 32 kicks 4 cycles apart read 2.5 cycles on from
# 2.5 ns (tt, ss) and 48 kicks (ff, where the 32 missed Gamma's peak): Gamma rms within 1.7 %, its mean
# 1.4 %, the ring's jitter term 0.35 %, at about a third of the two runs' CPU. Reading a kick 1 to 2.5 cycles
# on moves Gamma rms and mean by under 0.15 %: the ring's amplitude is back within a cycle. Per
# nanosecond the runs cost least at 0.5 ps: 1.5 times as much at 0.35 ps, 1.15 at 0.7, 1.4 at 1.
# Kicks of 0.5 fC at ff gave the ring's jitter term within 0.2 % of these (1.684 against 1.682 ps,
# Gamma rms 0.551 against 0.547): the ring answers both linearly.
KICKS = 20                      # charge kicks in one transient, one into o0p each
KICK_SPACING = 2 + 1 / KICKS    # cycles from one kick to the next: the phase steps 1/KICKS of a cycle each time
KICK_CHARGE = 0.05e-15          # C: about 0.1 % of the node's charge swing (46 to 62 fC)
KICK_WIDTH = 4e-12              # s: base of the triangular kick, under 2 % of the cycle
KICK_SETTLE = 1.0               # cycles after a kick before its phase shift is read
ISF_START = 1.0e-9              # s: the ring and its bias settle from the start-up kick within this
ISF_STEP = 0.5e-12              # s: largest step of the kick runs, the same in both (0.25 ps moved Gamma by 0.5 %)
HARMONICS = 8                   # Fourier terms of the sensitivity fit, 17 coefficients from the kicks
KICK_OPTIONS = ".options reltol=1e-5 vntol=1e-7 abstol=1e-14"

# Bias points and noise
INSTANTS = 16                   # bias points over one cycle
F_FLICKER, F_WHITE = 1e3, 1e9   # Hz: where the flicker and the white levels are read
JITTER_BAND = (10e3, 100e6)     # Hz
NOISE_CEILING = 1e-8            # A/sqrt(Hz): no ring node's devices make this much; above it the model failed
# At ff one bias point of 16 read 3.6 nA/rtHz, 180 times the others' median: the drain resistance's
# noise of one cross-coupled device, whose Vds passed zero there. A point that far above the median
# is taken again with every point a little aside; the sixteen stay evenly spread over the cycle.
NOISE_OUTLIER = 10              # times the points' median white level
BIAS_OFFSETS = (0.0, 0.25 / INSTANTS, -0.25 / INSTANTS)   # cycles
# The pump's noise rolls off above about 20 MHz at ss (its bias nodes' poles), where the loop already
# suppresses it: its white level is fitted below PUMP_FIT_TOP and overstates it above.
PUMP_FIT_TOP = 10e6
# Against 16 cycles from 2 ns at 1 ps (tt): the gains from vbn -0.14 % and vbp +0.03 %, the V-to-I's
# jitter term -0.02 %, at 0.3 of the three runs' CPU; 5, 6 or 8 cycles read the same gains within
# 0.01 %. The two lines' difference from the run without injection holds within 0.4 % from the third
# cycle on. The kick runs' tolerances stay: at ngspice's own the gain from vbn moved by 8 %.
INJECTION = {"vbn": 2e-6, "vbp": 8e-6}   # A: bench current into each bias line, about 1 % of its diode's
INJECT_START = 1.0e-9           # s: frequency read after this
INJECT_CYCLES = 6
INJECT_STEP = 0.5e-12           # s: the kick runs' step, which costs them less CPU a nanosecond than 0.35 or 0.7 ps
DIVIDER_GATES = 5               # gates from the ring's clock edge to fb: the first cell's clock path and the fb buffer
DIVIDER_EDGE = 15e-12           # s: fb's edge (analog/divider.spice), over which each gate's noise adds charge
PFD_STEP = 2e-12                # s: against 1 ps (tt) the pulses' width +0.33 %, the pump's jitter term +0.17 %, at half the CPU
FILTER_SWEEP = (10e3, 3e9, 10)  # Hz, Hz, points a decade: two decades below the design's zero (1.5 MHz), two above its pole (25 MHz)
FILTER_CHOKE = 1e9              # H: holds vctrl's bias; 6e13 ohm at 10 kHz, 1e-4 of C1 + C2's admittance
# the V-to-I's load on vctrl, in the PFD and filter decks
VTOI_GATE = "Nload vdd vctrl 0 0 nmos_lvt l=40n nfin=2 asej={ 2 *2.38e-16} adej={ 2 *2.38e-16} psej={ 2 *8.2e-8} pdej={ 2 *8.2e-8}"

# Figure of merit of the ring's phase noise
FOM_OFFSET = 1e6                # Hz
RING_RAIL = "vdd_ring"          # the ring's supply pin on a source of its own in the kick and injection runs
POWER_CEILING = 0.1             # W: no block of the IP draws this much, so a power in mW read as W fails
BOLTZMANN = 1.380649e-23        # J/K
# The textbook bound for a ring oscillator at room temperature, L >= 7.33 kT/P (f0/df)^2, as a figure of merit
RING_FOM_BOUND = 10 * math.log10(7.33 * BOLTZMANN * 300.0 / 1e-3)


def ring_lines(head, vdd, band, vctrl):
    """The V-to-I in BAND at VCTRL driving the ring and its D2S load, as the vco bench builds them, the
    ring's supply pin on RING_RAIL."""
    return vco.bench_lines(head, vdd, band, vctrl, ring_rail=RING_RAIL)


def kick_times(period):
    first = ISF_START + 3 * period
    return first + np.arange(KICKS) * KICK_SPACING * period


def kick_source(period, charge, node="o0p"):
    """Triangular kicks into NODE; a CHARGE of 0 keeps the same breakpoints, so both runs take the same steps."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in kick_times(period):
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    return f"Ikick 0 {node} PWL(" + " ".join(points) + ")"


def kick_stop(period):
    """The run's end: the last kick's window as long as the others'."""
    return kick_times(period)[-1] + (KICK_SPACING + 0.25) * period


def kick_deck(head, ic, vdd, band, vctrl, period, charge, node="o0p"):
    title = f"{KICKS} kicks of {charge * 1e15:.3g} fC into {node}" if charge else "no kicks, the same breakpoints"
    lines = [f"* model: impulse sensitivity, band {band}, vctrl {vctrl:.4f} V, {title}", KICK_OPTIONS,
             *ring_lines(head, vdd, band, vctrl), ic, kick_source(period, charge, node),
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran {ISF_STEP:.3g} {kick_stop(period):.6g} 0 {ISF_STEP:.3g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata ring.dat " + " ".join(f"v({n})" for n in RING_NODES) + f" v(vbn) v(vbp) i(v{RING_RAIL})",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Gain and tuning

# First guesses of the tuning runs' frequencies: band 0's at Vmid over the plan's, each next band's
# over its estimate, V1's and V2's over the band's Vmid, a moved supply's or temperature's over the corner's
GUESS_BAND0 = 0.75
GUESS_MARGIN = 0.95
GUESS_TAPS = {0: 0.85, 2: 1.0}
GUESS_MOVED = 0.85


def tune(head, ic, vdd, band, volts, folder, guess=None):
    """Frequency and supply current of BAND at VOLTS, run until it shows the vco bench's count of its own
    cycles. GUESS (Hz) sets the first run's length, the plan's frequency of the band by default; a ring
    slower than its guess runs a second time, longer."""
    guess = guess if guess is not None else vco.PLAN_F0 * vco.PLAN_RATIO ** band
    path = vco.run_point(head, ic, vdd, band, volts, folder, "tune", guess)
    return vco.point_figures(path, vco.SETTLE)


def phase_noise_fom(l_dbc_hz, f0_hz, offset_hz, power_w):
    """Figure of merit of an oscillator's phase noise L at OFFSET_HZ from F0_HZ, drawing POWER_W."""
    values = (l_dbc_hz, f0_hz, offset_hz, power_w)
    if not (all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)
            and 0 < offset_hz < f0_hz and 0 < power_w < POWER_CEILING and l_dbc_hz < 0):
        raise measure.MeasurementError(f"no figure of merit from L {l_dbc_hz!r} dBc/Hz at {offset_hz!r} Hz "
                                       f"from {f0_hz!r} Hz and {power_w!r} W")
    return l_dbc_hz - 20 * math.log10(f0_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


def ring_supply_power(path, vdd):
    """The ring's own supply power (W) over whole cycles of a run from ISF_START on: its rail's mean
    current times VDD (V)."""
    if not (isinstance(vdd, (int, float)) and 0.5 <= vdd <= 1.0):
        raise measure.MeasurementError(f"the supply {vdd!r} is not a supply of this IP in volts")
    data = measure.read_wrdata(path)
    column = f"i(v{RING_RAIL})"
    if column not in data:
        raise measure.MeasurementError(f"{path} lacks the ring's supply current {column}")
    t = data["time"]
    rises = measure.crossings(t, data["v(o0p)"] - data["v(o0n)"], 0.0, "rise")
    rises = rises[rises >= ISF_START]
    if len(rises) < 3:
        raise measure.MeasurementError(f"{path}: under two whole cycles after {ISF_START:g} s")
    current = -measure.window_mean(t, data[column], rises[0], rises[-1])
    if not current > 0:
        raise measure.MeasurementError(f"the ring's rail delivers {current:.3g} A: no power to report")
    return current * vdd


# The ring's gain from each bias line

def inject_deck(head, ic, vdd, band, vctrl, period, node):
    """The oscillator at the lock point with INJECTION amperes from the bench into NODE (vbn or vbp), or none."""
    source = f"Iinj 0 {node} {INJECTION[node]:.4g}" if node else "* no injection"
    lines = [f"* model: ring frequency with {INJECTION[node] * 1e6:.3g} uA into {node}" if node else "* model: ring frequency, no injection",
             KICK_OPTIONS, *ring_lines(head, vdd, band, vctrl), ic, source,
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran {INJECT_STEP:.3g} {INJECT_START + INJECT_CYCLES * period:.6g} 0 {INJECT_STEP:.3g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata inject.dat v(o0p) v(o0n) v(vbn) v(vbp)", "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inject_figures(path):
    data = measure.read_wrdata(path)
    t = data["time"]
    diff = data["v(o0p)"] - data["v(o0n)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= INJECT_START]
    if len(edges) < 5:
        raise measure.MeasurementError(f"{path}: only {len(edges)} cycles after {INJECT_START:g} s")
    mean = {name: measure.window_mean(t, data[f"v({name})"], edges[0], edges[-1]) for name in ("vbn", "vbp")}
    return (len(edges) - 1) / (edges[-1] - edges[0]), mean["vbn"], mean["vbp"]


# Bias points and device noise

def bias_points(path, kicks, offset=0.0):
    """Node voltages at INSTANTS points of one cycle of the run without kicks, from a rising crossing of
    stage 0, each OFFSET of a cycle aside.

    The points fall between the stages' crossings: with both outputs of a stage held at one voltage
    the cross-coupled devices sit at Vds = 0, where the device model's noise fails (amperes per root hertz).
    """
    data = measure.read_wrdata(path)
    t = data["time"]
    rises = measure.crossings(t, data["v(o0p)"] - data["v(o0n)"], 0.0, "rise")
    rises = rises[(rises > ISF_START) & (rises < kicks[0])]
    if len(rises) < 2:
        raise measure.MeasurementError("the run without kicks shows no whole cycle before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    phases = ((np.arange(INSTANTS) + 0.5) / INSTANTS + offset) % 1.0
    times = start + phases * period
    names = [*RING_NODES, "vbn", "vbp"]
    return phases, [{n: float(np.interp(x, t, data[f"v({n})"])) for n in names} for x in times]


def held_lines(vdd, points):
    """The ring with every node and both bias lines held at the first bias point; sensed at o0p and o0n."""
    first = points[0]
    return [f"Vdd vdd 0 {vdd:.4g}",
            *(f"Vh{n} {n} 0 dc {first[n]:.6f}" + (" ac 1" if n == "vbn" else "") for n in [*RING_NODES, "vbn", "vbp"]),
            "Xring vdd 0 vbn vbp " + " ".join(RING_NODES) + " ring",
            "Hsp sp 0 Vho0p 1", "Hsn sn 0 Vho0n 1"]


def ring_noise_deck(head, vdd, points):
    flicker = " ".join(f"onoise_n.xring.xs0.{d}_1overf" for d in STAGE_DEVICES)
    lines = ["* model: noise currents into o0p and o0n at the cycle's bias points, every ring node held",
             *head, f'.include "{vco.RING}"', *held_lines(vdd, points), ".control", "set wr_singlescale", "set wr_vecnames"]
    plot = 1
    for i, point in enumerate(points):
        lines += [f"alter vh{n} dc = {point[n]:.6f}" for n in [*RING_NODES, "vbn", "vbp"]]
        for tag, output in (("p", "v(sp)"), ("n", "v(sn)"), ("d", "v(sp,sn)")):
            lines += [f"noise {output} vhvbn dec 1 {F_FLICKER:g} {F_WHITE:g} 1", f"setplot noise{plot}",
                      f"wrdata noise_{i}_{tag}.dat onoise_spectrum {flicker}"]
            plot += 2
    lines += ["echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_noise(freqs, density, name, top=None):
    keep = freqs <= top * (1 + 1e-9) if top else np.ones(len(freqs), dtype=bool)
    try:
        return measure.white_flicker(freqs[keep], density[keep])
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{name} noise: {error}") from None


def read_noise(path, columns):
    data = measure.read_wrdata(path)
    missing = [c for c in columns if c not in data]
    if missing:
        raise measure.MeasurementError(f"{path} lacks {missing[0]}")
    return data["time"], [data[c] for c in columns]


def noise_outliers(folder, count):
    """Bias points whose white noise into o0p, into o0n or between them lies NOISE_OUTLIER times
    over the points' median or more."""
    levels = np.array([[read_noise(folder / f"noise_{i}_{tag}.dat", ["onoise_spectrum"])[1][0][-1] for tag in "pnd"]
                       for i in range(count)])
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise measure.MeasurementError("a bias point's noise is not a positive number")
    return [i for i in range(count) if np.any(levels[i] >= NOISE_OUTLIER * np.median(levels, axis=0))]


def ring_noise(folder, phases, fit):
    """White and flicker phase-noise coefficients of the ring's devices: L(f) = white/f^2 + flicker/f^3.

    Each stage's nodes turn their noise currents into phase through their sensitivities, o0n's
    being o0p's half a cycle on; the four stages are alike and their noise independent.
    """
    gp, gn = measure.periodic_eval(fit, phases), measure.periodic_eval(fit, phases + 0.5)
    white, node_white, node_flicker = {}, [], []
    flick = {d: {} for d in STAGE_DEVICES}
    for tag in "pnd":
        levels, per_device = [], {d: [] for d in STAGE_DEVICES}
        for i in range(len(phases)):
            columns = ["onoise_spectrum", *(f"onoise_n.xring.xs0.{d}_1overf" for d in STAGE_DEVICES)]
            freqs, values = read_noise(folder / f"noise_{i}_{tag}.dat", columns)
            if np.max(values[0]) > NOISE_CEILING:
                raise measure.MeasurementError(f"bias point {i}: {np.max(values[0]):.3g} A/rtHz into the node, "
                                               "the device model's noise failed there")
            w, f = fit_noise(freqs, values[0], f"bias point {i}, {tag}")
            levels.append((w, f))
            at = int(np.argmin(np.abs(freqs - F_FLICKER)))
            for d, v in zip(STAGE_DEVICES, values[1:]):
                per_device[d].append(float(v[at]))
        white[tag] = np.array([w for w, _ in levels])
        if tag == "p":
            node_white = white[tag]
            node_flicker = np.array([f for _, f in levels])
        for d in STAGE_DEVICES:
            flick[d][tag] = np.array(per_device[d])
    weighted_white = measure.cyclostationary_white(gp, gn, white["p"], white["n"], white["d"])
    weighted_flicker = sum(measure.cyclostationary_flicker(gp, gn, flick[d]["p"], flick[d]["n"], flick[d]["d"])
                           for d in STAGE_DEVICES) * F_FLICKER
    return {"weighted_white": 4 * weighted_white, "weighted_flicker": 4 * weighted_flicker,
            "node_white": float(np.mean(node_white)), "node_flicker": float(np.mean(node_flicker))}


def isf_figures(clean_path, kicked_path, kicks, charge):
    """Impulse sensitivity of o0p from the runs without and with kicks: its fit, samples, charge swing and capacitance."""
    clean, kicked = measure.read_wrdata(clean_path), measure.read_wrdata(kicked_path)
    diffs = [[run[f"v(o{k}p)"] - run[f"v(o{k}n)"] for k in range(4)] for run in (clean, kicked)]
    tc, tk = clean["time"], kicked["time"]
    steady = tc >= ISF_START
    amplitude = (clean["v(o0p)"][steady].max() - clean["v(o0p)"][steady].min()) / 2
    rises = measure.crossings(tk, diffs[1][0], 0.0, "rise")
    period = float(np.median(np.diff(rises[rises > ISF_START])))
    lags = measure.edge_shifts(tc, diffs[0][0], tk, diffs[1][0], [(k - 1.25 * period, k - period / 4) for k in kicks])
    capacitance = measure.kick_capacitance(tc, clean["v(o0p)"], tk, kicked["v(o0p)"], kicks, charge, KICK_WIDTH, lags)
    q_max = capacitance * amplitude
    phases, gammas = measure.impulse_sensitivity(tc, diffs[0], tk, diffs[1], kicks, charge, q_max, KICK_SETTLE)
    fit = measure.periodic_fit(phases, gammas, HARMONICS)
    return {"fit": fit, "phases": phases, "gammas": gammas, "q_max": q_max, "capacitance": capacitance,
            "amplitude": amplitude}


# The V-to-I and its bias chain

def vtoi_noise_deck(head, vdd, band, vctrl, point, gains):
    """The V-to-I from an ideal vctrl, loaded by the ring held at a bias point; its output is the
    ring's frequency deviation (Hz) that vbn and vbp make, so .noise refers it to vctrl in V/sqrt(Hz)."""
    gain_n, gain_p = gains
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    lines = [f"* model: V-to-I noise in band {band} at vctrl {vctrl:.4f} V, driving the ring's heads and tails",
             *head, f'.include "{vco.RING}"', f"Vdd vdd 0 {vdd:.4g}", f"Vin vctrl 0 dc {vctrl:.5f} ac 1",
             *vco.sources(vdd, **bits, en=1), *vco.sources(vdd, **vtoi_start.trim_levels()),
             vtoi_start.trim_instance(),
             "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
             *(f"Vh{n} {n} 0 {point[n]:.6f}" for n in RING_NODES),
             "Xring vdd 0 vbn vbp " + " ".join(RING_NODES) + " ring",
             *vco.wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS),
             "* frequency deviation from each bias line, by the gains that the injection runs measured",
             f"Egn wn 0 vbn 0 {gain_n:.6e}", f"Egp wf wn vbp 0 {gain_p:.6e}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op", "print v(vbn) v(vbp)",
             "ac dec 1 1e3 1e3", "print vm(wf)",
             "noise v(wf) vin dec 10 1e3 1e8", "setplot noise1", "wrdata vtoi_noise.dat inoise_spectrum onoise_spectrum",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise measure.MeasurementError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


# The pump

def pump_deck(head, vdd, code, vctrl):
    """The pump at CODE with vctrl held at the lock voltage: both switches on for .noise, then up alone and down alone."""
    bits = {f"c{k}": (code >> k) & 1 for k in range(3)}
    lines = [f"* model: pump current and noise at code {code}, vctrl {vctrl:.4f} V", *head,
             f"Vdd vdd 0 {vdd:.4g}", f"Vc vctrl 0 dc {vctrl:.5f} ac 1",
             *vco.sources(vdd, up=1, upb=0, dn=1, dnb=0, en=1, **bits),
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", *vco.wire("up", "upb", "dn", "dnb", "vctrl"),
             "Hsense sense 0 Vc 1",
             ".control", "noise v(sense) vc dec 10 1e3 1e8", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
             "wrdata pump_noise.dat onoise_spectrum",
             "op", "let iboth = i(vc)", "print iboth",
             "alter vdn dc = 0", f"alter vdnb dc = {vdd:.4g}", "op", "let iup = i(vc)", "print iup",
             "alter vup dc = 0", f"alter vupb dc = {vdd:.4g}", f"alter vdn dc = {vdd:.4g}", "alter vdnb dc = 0",
             "op", "let idn = -i(vc)", "print idn",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_deck(head, vdd, code, vctrl, bias):
    """Reference and feedback in phase through their buffers into the PFD, pump and filter: the
    pulse width that both switches stay on each cycle in lock."""
    edge, start = 20e-12, 0.5e-9
    tref = 1 / design.FREF_HZ
    clock = f"PULSE(0 {vdd} {start} {edge} {edge} {tref / 2 - edge:.6g} {tref:.6g})"
    bits = {f"c{k}": (code >> k) & 1 for k in range(3)}
    lines = [f"* model: PFD pulses in lock, code {code}", *head, f"Vdd vdd 0 {vdd:.4g}",
             f"Vref ref_s 0 {clock}\nRref ref_s ref 100", f"Vfb fb_s 0 {clock}\nRfb fb_s fbd 100",
             *vco.sources(vdd, en=1, pre_en=0, s0=0, s1=0, **bits),
             "Xrefbuf vdd 0 ref refi refbuf", "Xfbbuf vdd 0 fbd fb refbuf", "Xpfd vdd 0 refi fb up upb dn dnb en pfd",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", "Xlpf vdd 0 vctrl pre_en s0 s1 lpf",
             VTOI_GATE,
             *vco.wire("ref", "fbd", "refi", "fb", "up", "upb", "dn", "dnb", "vctrl"),
             f".ic v(vdd)={vdd} v(vctrl)={vctrl:.4f} v(xlpf.z)={vctrl:.4f}",
             *(f".ic v(xcp.{node})={value:.5g}" for node, value in bias.items()),
             f".tran {PFD_STEP:.3g} {start + 2 * tref:.6g} 0 {PFD_STEP:.3g} uic",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata pfd.dat v(up) v(dn)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_on_time(path, vdd):
    """Both pulses' mean width over the run's last reference cycle. From the bias points' .ic the
    first cycle's pulses lie within 0.1 ps of the next's, and the third cycle's repeat the second's."""
    data = measure.read_wrdata(path)
    if "v(up)" not in data or "v(dn)" not in data:
        raise measure.MeasurementError(f"{path} lacks v(up) or v(dn)")
    t = data["time"]
    keep = t >= t[-1] - 1 / design.FREF_HZ
    widths = [measure.pulse_widths(t[keep], data[f"v({name})"][keep], vdd / 2) for name in ("up", "dn")]
    if not all(len(w) for w in widths):
        raise measure.MeasurementError(f"{path}: no up or no down pulse in the last reference cycle")
    return float(np.mean(np.concatenate(widths)))


# The loop filter

def filter_deck(head, vdd, code, vctrl):
    """The filter as the netlist gives it, preset off, with the idle pump at CODE and the V-to-I's gate
    stand-in on vctrl (as in the PFD deck), held at the lock voltage through a choke: vctrl's impedance."""
    bits = {f"c{k}": (code >> k) & 1 for k in range(3)}
    low, high, points = FILTER_SWEEP
    lines = [f"* model: loop filter impedance at vctrl {vctrl:.4f} V, preset off, pump idle at code {code}", *head,
             f"Vdd vdd 0 {vdd:.4g}", *vco.sources(vdd, up=0, upb=1, dn=0, dnb=1, en=1, pre_en=0, s0=0, s1=0, **bits),
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", "Xlpf vdd 0 vctrl pre_en s0 s1 lpf",
             VTOI_GATE, *vco.wire("vctrl"),
             f"Vbias bias 0 {vctrl:.5f}", f"Lbias bias vctrl {FILTER_CHOKE:.3g}", "Iac 0 vctrl dc 0 ac 1",
             ".control", f"ac dec {points} {low:g} {high:g}", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
             "set wr_singlescale", "set wr_vecnames", "wrdata filter.dat zr zi",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_figures(path):
    """R, C1 and C2 fitted to vctrl's impedance (model/measure.py: loop_filter), and the leakage beside them."""
    data = measure.read_wrdata(path)
    if "zr" not in data or "zi" not in data:
        raise measure.MeasurementError(f"{path} lacks the impedance's real or imaginary part")
    r, c1, c2, g = measure.loop_filter(data["time"], data["zr"] + 1j * data["zi"])
    return pll.Filter(r, c1, c2), g


# The divider

def divider_deck(head, vdd):
    """An inverter of the divider's fb output stage (4 + 4 fins) held at its switching point, then its
    drive at mid-rail with the input at either rail."""
    lines = ["* model: noise and drive of the divider's output stage at its switching point", *head,
             f"Vdd vdd 0 {vdd:.4g}", f"Vin in 0 dc {vdd / 2:.4f} ac 1", f"Vo out 0 dc {vdd / 2:.4f}",
             "Np out in vdd vdd pmos_lvt l=20n nfin=4 asej={ 4 *2.38e-16} adej={ 4 *2.38e-16} psej={ 4 *8.2e-8} pdej={ 4 *8.2e-8}",
             "Nn out in 0 0 nmos_lvt l=20n nfin=4 asej={ 4 *2.38e-16} adej={ 4 *2.38e-16} psej={ 4 *8.2e-8} pdej={ 4 *8.2e-8}",
             "Hsense sense 0 Vo 1",
             ".control", "noise v(sense) vin dec 10 1e3 1e8", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
             "wrdata divider_noise.dat onoise_spectrum",
             f"alter vin dc = {vdd:.4g}", "op", "let isink = -i(vo)", "print isink",
             "alter vin dc = 0", "op", "let isource = i(vo)", "print isource",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_jitter(folder, log):
    """Edge jitter of fb: each of DIVIDER_GATES gates on the edge's path taken as the output stage,
    whose white noise current at the switching point adds charge over the edge, sigma^2 = S*tau/(2*I^2)."""
    freqs, (density,) = read_noise(folder / "divider_noise.dat", ["onoise_spectrum"])
    white, _ = fit_noise(freqs, density, "divider")
    drive = min(printed(log, "isink"), printed(log, "isource"))
    if not drive > 0:
        raise measure.MeasurementError("the divider's output stage does not drive its output")
    return float(np.sqrt(DIVIDER_GATES * white * DIVIDER_EDGE / (2 * drive ** 2)))


# Tuning and calibration

def weighed_bands(vmid, spans, ratios=RATIOS, fref=design.FREF_HZ):
    """Bands whose V1 and V2 band search still needs: for each ratio it weighs the bands in order of
    their Vmid frequency's distance from the target and stops at the first whose V1..V2 span holds it.
    VMID is {band: f at Vmid} of every band, SPANS {band: (f at V1, f at V2)} of those measured so far."""
    wanted = set()
    for n in ratios:
        target = n * fref
        for band in sorted(vmid, key=lambda b: abs(vmid[b] - target)):
            if band not in spans:
                wanted.add(band)
                break
            low, high = spans[band]
            if low <= target <= high:
                break
    return wanted


def band_tuning(head, ic, vdd, folder):
    """Every band at Vmid, then V1 and V2 of each band that band search weighs for N = 12 to 18:
    ({band: [figures at V1, Vmid, V2]} of those bands, {band: f at Vmid} of every band)."""
    taps = design.presets(vdd)
    points = {}

    def run(band, k, guess):
        points[band, k] = tune(head, ic, vdd, band, taps[k], folder / f"tune_b{band}_t{k}", guess)

    # Each first run is as long as its guess asks; a guess under the frequency costs a little length,
    # one over it a second run. Band 0's guess covers ss, each next band's the last band step.
    vmid = {}
    for band in range(design.BANDS):
        step = vmid[band - 1] / vmid[band - 2] if band >= 2 else vco.PLAN_RATIO
        run(band, 1, GUESS_BAND0 * vco.PLAN_F0 if band == 0 else GUESS_MARGIN * vmid[band - 1] * step)
        vmid[band] = points[band, 1]["f"]
    while True:
        spans = {band: (points[band, 0]["f"], points[band, 2]["f"]) for band in vmid if (band, 0) in points}
        wanted = weighed_bands(vmid, spans)
        if not wanted:
            break
        for band in sorted(wanted):
            for k in (0, 2):
                run(band, k, GUESS_TAPS[k] * vmid[band])
    return {band: [points[band, k] for k in range(3)] for band in spans}, vmid


def loop_gain(head, corner, folder):
    """What bandwidth and margin take at the corner: the tuning that calibration needs, the filter at
    the lock point of N_JITTER and the pump's current at its code there."""
    vdd = corner["vdd"]
    taps = design.presets(vdd)
    ic = vtoi_start.filter_ic(head, folder / "filter_op")
    tuning, vmid = band_tuning(head, ic, vdd, folder)
    curves = {band: (list(taps), [p["f"] for p in figures]) for band, figures in tuning.items()}
    calibration = pll.calibrate(curves, N_JITTER, vdd)
    band, code = calibration.band, calibration.code
    v_lock, kvco = measure.parabola_crossing(*curves[band], N_JITTER * design.FREF_HZ)

    ngrun.run(filter_deck(head, vdd, code, v_lock), folder / "filter", "filter")
    filt, filter_leak = filter_figures(folder / "filter" / "filter.dat")
    pump = ngrun.run(pump_deck(head, vdd, code, v_lock), folder / "pump", "pump")
    icp_up, icp_dn = printed(pump, "iup"), printed(pump, "idn")
    if not (icp_up > 0 and icp_dn > 0):
        raise measure.MeasurementError(f"the pump's currents at code {code} are not both positive: "
                                       f"{icp_up:.3g} A up, {icp_dn:.3g} A down")
    # ring, V-to-I and trim supply current at the lock point, from the calibrated band's three taps
    idd = float(np.interp(v_lock, taps, [p["idd"] for p in tuning[band]]))
    return {"ic": ic, "curves": curves, "vmid": vmid, "band": band, "code": code, "v_lock": v_lock, "kvco": kvco,
            "ring_vtoi_power": idd * vdd, "filter": filt, "filter_leak": filter_leak,
            "icp": (icp_up + icp_dn) / 2, "icp_up": icp_up, "icp_dn": icp_dn}


def rail_tuning(head, ic, vdd, folder, curves):
    """Each band that calibration picks for N = 12 to 18 with vctrl at vdd, the start of design
    review R7, where the tuning leg's clamp holds: {band: Hz}."""
    out = {}
    for band in calibrated_bands(curves, vdd):
        out[band] = tune(head, ic, vdd, band, vdd, folder / f"tune_b{band}_vdd", curves[band][1][-1])["f"]
    return out


def lock_curves(curves, rail, vdd):
    """The tuning that the lock runs take: each band of RAIL ({band: Hz at vdd}) carried on from its
    last point to vdd by a straight line, every other band as CURVES give it. Calibration reads
    these at V1, Vmid and V2 exactly as it reads CURVES."""
    out = dict(curves)
    for band, hz in rail.items():
        if band not in curves:
            raise measure.MeasurementError(f"band {band} was measured at vdd but not tuned")
        volts, freqs = curves[band]
        if not (isinstance(hz, (int, float)) and math.isfinite(hz) and hz > 0):
            raise measure.MeasurementError(f"band {band} at vdd: {hz!r} is not a frequency")
        if not volts[-1] < vdd:
            raise measure.MeasurementError(f"band {band}'s tuning already reaches vdd ({vdd} V)")
        out[band] = ([*volts, vdd], [*freqs, float(hz)])
    return out


def gain_report(m, corner):
    """Bandwidth and margin after calibration at every ratio, on the measured tuning, pump and filter."""
    iu = m["icp"] / (8 + m["code"])
    points = pll.loop_figures(m["curves"], corner["vdd"], corner["rscale"], corner["cscale"], iu, ratios=RATIOS,
                              filt=m["filter"], centring=CENTRING)
    out = [("bw_mhz", points[n].bw_hz / 1e6) for n in RATIOS]
    out += [("pm_deg", points[n].pm_deg) for n in RATIOS]
    for n in RATIOS:
        point = points[n]
        out += [(f"band_n{n}", point.calibration.band), (f"code_n{n}", point.calibration.code),
                (f"kvco_n{n}_ghz_per_v", point.kvco / 1e9), (f"icp_n{n}_ua", point.icp * 1e6)]
    out += [("icp_ua", m["icp"] * 1e6), ("filter_r_kohm", m["filter"].r / 1e3), ("filter_c1_pf", m["filter"].c1 * 1e12),
            ("filter_c2_pf", m["filter"].c2 * 1e12), ("tuning_bands", len(m["curves"]))]
    return out


# The bench

def simulate(head, corner, folder):
    """The runs one at a time: tuning, calibration, filter and pump, then the kicks, the bias lines,
    the PFD and the divider."""
    vdd = corner["vdd"]
    state = loop_gain(head, corner, folder)
    ic, band, code, v_lock = state["ic"], state["band"], state["code"], state["v_lock"]
    state["rail"] = rail_tuning(head, ic, vdd, folder, state["curves"])
    period = 1 / (N_JITTER * design.FREF_HZ)
    for node in (None, "vbn", "vbp"):
        ngrun.run(inject_deck(head, ic, vdd, band, v_lock, period, node), folder / f"inject_{node or 'none'}", "inject")
    # The kicks step through the cycle by the ring's own period at the kick runs' step, which the run
    # without injection shows: at the lock voltage from the tuning runs the ring ran 0.1 % slow at ff,
    # enough over 129 cycles to leave a sixth of the cycle, Gamma's peak, without a kick.
    state["kick_period"] = 1 / inject_figures(folder / "inject_none" / "inject.dat")[0]
    for tag, charge in (("clean", 0.0), ("kicked", KICK_CHARGE)):
        ngrun.run(kick_deck(head, ic, vdd, band, v_lock, state["kick_period"], charge), folder / f"isf_{tag}", "isf")
    bias = loop.pump_bias(head, vdd, code, v_lock, folder / "pump_op")
    ngrun.run(pfd_deck(head, vdd, code, v_lock, bias), folder / "pfd", "pfd")
    ngrun.run(divider_deck(head, vdd), folder / "divider", "divider")
    centre.run_deck(trim_deck(head, vdd, calibrated_bands(state["curves"], vdd)), folder / "trim", "trim")
    return state


def analyse(head, corner, folder, state):
    """The short noise runs at the bias points, then every parameter the model takes."""
    vdd, band, code, v_lock = corner["vdd"], state["band"], state["code"], state["v_lock"]
    kicks = kick_times(state["kick_period"])
    isf = isf_figures(folder / "isf_clean" / "ring.dat", folder / "isf_kicked" / "ring.dat", kicks, KICK_CHARGE)
    f_lock = measure.frequency(*(lambda d: (d["time"], d["v(o0p)"] - d["v(o0n)"]))(measure.read_wrdata(folder / "isf_clean" / "ring.dat")),
                               0.0, t_from=ISF_START)
    base = inject_figures(folder / "inject_none" / "inject.dat")
    shifts = [np.subtract(inject_figures(folder / f"inject_{node}" / "inject.dat"), base) for node in ("vbn", "vbp")]
    gains = measure.bias_gains(*[(d[1], d[2], d[0]) for d in shifts])

    for offset in BIAS_OFFSETS:
        phases, points = bias_points(folder / "isf_clean" / "ring.dat", kicks, offset)
        ngrun.run(ring_noise_deck(head, vdd, points), folder / "ring_noise", "noise")
        failed = noise_outliers(folder / "ring_noise", len(points))
        if not failed:
            break
    else:
        raise measure.MeasurementError(f"bias points {failed} read noise {NOISE_OUTLIER} times the median at every offset")
    ring = ring_noise(folder / "ring_noise", phases, isf["fit"])
    ring["offset"] = offset
    log = ngrun.run(vtoi_noise_deck(head, vdd, band, v_lock, points[0], gains), folder / "vtoi_noise", "noise")
    freqs, (vtoi,) = read_noise(folder / "vtoi_noise" / "vtoi_noise.dat", ["inoise_spectrum"])
    # The fixed legs' 8 kHz filter shapes the reference's noise into a 1/f^3 slope at vctrl, which no
    # white plus flicker fit follows: the model takes the bound that lies on or above the table.
    vtoi_white, vtoi_flicker = measure.white_flicker_bound(freqs, vtoi, *JITTER_BAND)
    kvco_bias = printed(log, "vm(wf)")

    freqs, (pump_density,) = read_noise(folder / "pump" / "pump_noise.dat", ["onoise_spectrum"])
    pump_white, pump_flicker = fit_noise(freqs, pump_density, "pump", PUMP_FIT_TOP)
    on_time = pfd_on_time(folder / "pfd" / "pfd.dat", vdd)
    divider_sigma = divider_jitter(folder / "divider", (folder / "divider" / "divider.log").read_text())
    curves = state["curves"]
    trim = trim_figures((folder / "trim" / "trim.log").read_text(),
                        {band: curves[band] for band in calibrated_bands(curves, vdd)}, vdd)

    return {
        **state, "f_lock": f_lock, "ring_power": ring_supply_power(folder / "isf_clean" / "ring.dat", vdd),
        "isf": isf, "ring": ring, "gains": gains, "kvco_bias": kvco_bias,
        "vtoi_white": vtoi_white, "vtoi_flicker": vtoi_flicker, "vtoi_density": (freqs, vtoi),
        "pump_white": pump_white, "pump_flicker": pump_flicker, "on_time": on_time, "divider_sigma": divider_sigma,
        "trim": trim,
    }


def table_spectrum(loop_model, freqs, density, f):
    """The V-to-I's output phase noise (rad^2/Hz) from its own table, through the model's oscillator-side
    transfer (model/pll.py: vctrl to phase 2*pi*Kvco/s, then 1/(1 + L))."""
    s_v = np.exp(np.interp(np.log(f), np.log(freqs), np.log(density ** 2)))
    return s_v * np.abs(loop_model.kv / f / (1 + loop_model.open_loop(f))) ** 2


def noise_sources(m, corner):
    ring, isf = m["ring"], m["isf"]
    nodes = 2 * 4
    gamma_rms = float(np.sqrt(ring["weighted_white"] / (nodes * ring["node_white"])))
    gamma_dc = float(np.sqrt(ring["weighted_flicker"] / (nodes * ring["node_flicker"]))) if ring["node_flicker"] > 0 else 0.0
    node = pll.RingNode(gamma_rms, gamma_dc, isf["q_max"], ring["node_white"], ring["node_flicker"], nodes)
    return pll.NoiseSources(ring=(node,), vtoi_white=m["vtoi_white"], vtoi_flicker=m["vtoi_flicker"],
                            pump_white=m["pump_white"], pump_flicker=m["pump_flicker"], pump_on_time=m["on_time"],
                            divider_dbc=pll.edge_jitter_to_dbc(m["divider_sigma"]), temperature_c=corner["temp"]), node


def lock_report(starts, prefix, what):
    """Lock runs from every start at each ratio ({n: [LockRun]}), times from the end of calibration:
    the slowest lock, the slowest settling and the most dropped edges at each ratio, each under
    PREFIX, then the worst start of all. A run that never locks or never settles fails the bench."""
    out, worst = [], {}
    for n, runs in sorted(starts.items()):
        if not runs:
            raise measure.MeasurementError(f"no lock runs {what} at N = {n}")
        for run in runs:
            if run.lock_us is None:
                raise measure.MeasurementError(f"the model {what} does not lock, or loses lock, at N = {n} from a first "
                                               f"comparison of {run.start_error_s * 1e9:.3f} ns")
            if run.settle_us is None:
                raise measure.MeasurementError(f"the model {what} locks at N = {n} but its phase error does not stay "
                                               f"within 10 ps within its run ({run.start_error_s * 1e9:.3f} ns start)")
        worst[n] = pll.worst_start(runs)
        out += [(f"{prefix}lock_us", pll.slowest(runs).lock_us), (f"{prefix}settle_us", max(r.settle_us for r in runs)),
                (f"{prefix}start_slips", max(r.slips for r in runs))]
    for n, run in sorted(worst.items()):
        out += [(f"{prefix}lock_n{n}_us", run.lock_us), (f"{prefix}settle_n{n}_us", run.settle_us),
                (f"{prefix}slips_n{n}", run.slips), (f"{prefix}worst_start_n{n}_ns", run.start_error_s * 1e9)]
    overall = pll.worst_start(list(worst.values()))
    out += [(f"{prefix}starts", len(starts[overall.n])),
            (f"{prefix}settle_slowest_us", max(r.settle_us for runs in starts.values() for r in runs)),
            (f"{prefix}worst_start_n", overall.n),
            (f"{prefix}worst_start_ns", overall.start_error_s * 1e9), (f"{prefix}worst_start_lock_us", overall.lock_us),
            (f"{prefix}worst_start_settle_us", overall.settle_us), (f"{prefix}worst_start_slips", overall.slips)]
    return out


def report(m, corner):
    """The model at the corner on the measured parameters: (name, value) in print order, and the phase noise."""
    sources, node = noise_sources(m, corner)
    iu = m["icp"] / (8 + m["code"])
    figures = pll.corner_figures(m["curves"], sources, corner["vdd"], corner["rscale"], corner["cscale"], iu,
                                 filt=m["filter"], centring=CENTRING,
                                 lock_curves=lock_curves(m["curves"], m["rail"], corner["vdd"]))
    out = []
    for n in RATIOS:
        out.append(("bw_mhz", figures.loop[n].bw_hz / 1e6))
    for n in RATIOS:
        out.append(("pm_deg", figures.loop[n].pm_deg))

    # lock forced at V1 and V2
    ends = {n: pll.window_points(m["curves"], n, corner["vdd"], corner["rscale"], corner["cscale"], iu,
                                 filt=m["filter"], centring=CENTRING) for n in RATIOS}
    for end in ("low", "high"):
        out += [(f"bw_window_{end}_mhz", ends[n][end].bw_hz / 1e6) for n in RATIOS]
    for end in ("low", "high"):
        out += [(f"pm_window_{end}_deg", ends[n][end].pm_deg) for n in RATIOS]
    out += lock_report(figures.lock, "", "from the preset tap")
    out += lock_report(figures.rail_start, "vdd_", "from vctrl at vdd")
    # The V-to-I's white plus flicker bound lies above its table by up to 10 times between 10 kHz and
    # 1 MHz (the fixed legs' filter makes a 1/f^3 slope there): its spectrum is replaced by the table's own.
    noise = figures.noise
    bound = noise.jitter_s("vtoi")
    noise.s_phi["vtoi"] = table_spectrum(figures.loop[N_JITTER].loop, *m["vtoi_density"], noise.f)
    jitters = noise.jitters()
    out.append(("jitter_ps", noise.jitter_s() * 1e12))
    out += [(f"jitter_{name}_ps", jitters[name] * 1e12) for name in pll.SOURCES]
    out.append(("jitter_vtoi_bound_ps", bound * 1e12))
    for n in RATIOS:
        point = figures.loop[n]
        out += [(f"band_n{n}", point.calibration.band), (f"code_n{n}", point.calibration.code),
                (f"cal_fail_n{n}", int(point.calibration.cal_fail)),
                (f"kvco_n{n}_ghz_per_v", point.kvco / 1e9), (f"kvco_over_f_n{n}_per_v", point.kvco / (n * design.FREF_HZ)),
                (f"icp_n{n}_ua", point.icp * 1e6),
                (f"bw_n{n}_mhz", point.bw_hz / 1e6), (f"pm_n{n}_deg", point.pm_deg)]
    isf = m["isf"]
    fit = isf["fit"]
    gn, gp = m["gains"]
    ring_dbc = float(10 * np.log10(pll.ring_phase_noise(sources.ring, [FOM_OFFSET])[0] / 2))
    out += [("band", m["band"]), ("code", m["code"]), ("vctrl_lock_v", m["v_lock"]), ("f_lock_ghz", m["f_lock"] / 1e9),
            ("kvco_ghz_per_v", m["kvco"] / 1e9), ("kvco_bias_ghz_per_v", m["kvco_bias"] / 1e9),
            ("kvco_vbn_ghz_per_v", gn / 1e9), ("kvco_vbp_ghz_per_v", gp / 1e9),
            ("icp_ua", m["icp"] * 1e6), ("icp_up_ua", m["icp_up"] * 1e6), ("icp_dn_ua", m["icp_dn"] * 1e6),
            ("filter_r_kohm", m["filter"].r / 1e3), ("filter_c1_pf", m["filter"].c1 * 1e12),
            ("filter_c2_pf", m["filter"].c2 * 1e12), ("filter_leak_ns", m["filter_leak"] * 1e9),
            ("gamma_rms", measure.periodic_rms(fit)), ("gamma_dc", fit[0]), ("gamma_max", float(np.max(np.abs(isf["gammas"])))),
            ("gamma_rms_effective", node.gamma_rms), ("gamma_dc_effective", node.gamma_dc),
            ("q_max_fc", isf["q_max"] * 1e15), ("node_capacitance_ff", isf["capacitance"] * 1e15),
            ("node_amplitude_v", isf["amplitude"]), ("kicks", len(isf["gammas"])),
            ("bias_offset_cycles", m["ring"]["offset"]),
            ("ring_node_white_pa_rthz", np.sqrt(m["ring"]["node_white"]) * 1e12),
            ("ring_node_flicker_pa_rthz_1mhz", np.sqrt(m["ring"]["node_flicker"] / 1e6) * 1e12),
            ("ring_dbc_1mhz_free", ring_dbc),
            ("ring_vtoi_power_mw", m["ring_vtoi_power"] * 1e3), ("ring_power_mw", m["ring_power"] * 1e3),
            ("ring_fom_band", m["band"]),
            ("ring_fom_dbc_hz", phase_noise_fom(ring_dbc, m["f_lock"], FOM_OFFSET, m["ring_power"])),
            ("ring_fom_bound_dbc_hz", RING_FOM_BOUND),
            ("vtoi_white_nv_rthz", np.sqrt(m["vtoi_white"]) * 1e9),
            ("vtoi_flicker_nv_rthz_100khz", np.sqrt(m["vtoi_flicker"] / 1e5) * 1e9),
            ("vtoi_rms_uv", measure.band_rms(*m["vtoi_density"], 10e3, 100e6) * 1e6),
            ("pump_white_pa_rthz", np.sqrt(m["pump_white"]) * 1e12),
            ("pump_flicker_pa_rthz_100khz", np.sqrt(m["pump_flicker"] / 1e5) * 1e12),
            ("pump_on_ps", m["on_time"] * 1e12), ("divider_edge_jitter_fs", m["divider_sigma"] * 1e15),
            ("divider_dbc_hz", sources.divider_dbc), ("reference_dbc_hz", sources.reference_dbc)]
    out += [(f"f_b{band}_vmid_ghz", f / 1e9) for band, f in sorted(m["vmid"].items())]
    out += [(f"f_b{band}_vdd_ghz", f / 1e9) for band, f in sorted(m["rail"].items())]
    out.append(("tuning_bands", len(m["curves"])))
    return out, noise


# The centring path and the ramps after calibration

# The loop figures and the lock runs take from the path only the comparator's load on vctrl and the
# trim period. They hold the trim at its preset, where f is the band's own whatever the step, so the
# plan's 0.5 % of f a code given here enters none of their figures (a test runs them at three times
# it). The ramps and the trim step's disturbance take the steps that this run's trim deck measures.
CENTRING = Centring(0.005)
TEMPERATURE_FLOOR = 1e-4        # |ln f| moved at least this far by 65 K or more, or the deck's .temp did not take
SUPPLY_FLOOR = 1e-3             # |ln f| moved at least this far by 35 mV or more, or the deck's supply did not take
TRIM_TOP = 2 ** design.TRIM_BITS - 1
TRIM_SLOPE_DV = 5e-3            # V each side of Vmid for the band current's slope
REACH_PASSES = 6                # ramp passes until the codes reached lie inside those whose steps were taken
REACH_MARGIN = 2                # codes added at each end of a reach that grew, for a smaller step's next pass


def calibrated_bands(curves, vdd):
    return sorted({pll.calibrate(curves, n, vdd).band for n in RATIOS})


def moved_tuning(head, vdd, folder, curves, moves):
    """Each band that calibration picks for N = 12 to 18, at the corner's Vmid, under each of MOVES
    {key: (deck line, supply, folder suffix)}, the V-to-I's filtered bias at its operating point
    there: {band: {key: Hz}}."""
    vmid = design.presets(vdd)[1]
    out = {band: {} for band in calibrated_bands(curves, vdd)}
    for key, (line, supply, suffix) in moves.items():
        moved = [*head, line]
        ic = vtoi_start.filter_ic(moved, folder / f"filter_op_{suffix}")
        for band in out:
            f = curves[band][1][1]
            out[band][key] = tune(moved, ic, supply, band, vmid, folder / f"tune_b{band}_{suffix}", GUESS_MOVED * f)["f"]
    return out


def temperature_tuning(head, corner, folder, curves):
    """Each band that calibration picks for N = 12 to 18 at Vmid at the temperature range's ends,
    the corner's supply, with the corner's own Vmid point: {band: {C: Hz}}."""
    vdd, temp = corner["vdd"], corner["temp"]
    ends = [t for t in drift.TEMPERATURE_ENDS if t != temp]
    out = moved_tuning(head, vdd, folder, curves, {t: (f".temp {t:g}", vdd, f"{t:g}C") for t in ends})
    for band in out:
        out[band][temp] = curves[band][1][1]
    for t in ends:
        if all(abs(np.log(out[band][t] / out[band][temp])) < TEMPERATURE_FLOOR for band in out):
            raise measure.MeasurementError(f"no band moved at {t:g} C: the deck's temperature did not take")
    return out


def supply_tuning(head, corner, folder, curves):
    """The same bands at the corner's Vmid (vctrl held at its value) at the supply range's ends, the
    corner's temperature, with the corner's own Vmid point: {band: {V: Hz}}."""
    vdd = corner["vdd"]
    ends = [v for v in drift.SUPPLY_ENDS if v != vdd]
    out = moved_tuning(head, vdd, folder, curves, {v: (f".param vdd={v:.4g}", v, f"{v:g}V") for v in ends})
    for band in out:
        out[band][vdd] = curves[band][1][1]
    for v in ends:
        if all(abs(np.log(out[band][v] / out[band][vdd])) < SUPPLY_FLOOR for band in out):
            raise measure.MeasurementError(f"no band moved at {v:g} V: the deck's supply did not take")
    return out


# The trim's step

# Codes whose step to the next the trim deck measures. Every code measured once (tt, bands 3 to 5,
# schematic) showed the band current's step falling smoothly from 1.24 % of the preset's current at
# code 0 to 0.70 % at 126, none off a cubic through them by 2 %, so the steps between these codes are
# read by straight lines: within 0.9 % of every code's own over codes 16 to 111, 2.3 % below.
TRIM_STEP_CODES = (0, 16, 32, 48, 63, 64, 80, 96, 112, 126)


def trim_code_lines(code, vdd):
    return [f"alter v{net} dc = {vdd * level:.6g}" for net, level in vtoi_start.trim_levels(code).items()]


def trim_deck(head, vdd, bands):
    """The V-to-I and its trim DAC at Vmid in each of BANDS: the head diode's current, which the ring's
    bias lines copy, at each code of TRIM_STEP_CODES and the next, then at the preset with vctrl
    TRIM_SLOPE_DV each side of Vmid."""
    vmid = design.presets(vdd)[1]
    codes = sorted({c for k in TRIM_STEP_CODES for c in (k, k + 1)})
    control = []
    for band in bands:
        control += [f"alter vb{k} dc = {vdd * ((band >> k) & 1):.6g}" for k in range(3)]
        for code in codes:
            control += [*trim_code_lines(code, vdd), *centre.point_lines("@n.xvtoi.nbp[ids]", f"trim_{band} {code}")]
        control += trim_code_lines(design.TRIM_PRESET, vdd)
        for sign in (-1, 1):
            control += [f"alter vvc dc = {vmid + sign * TRIM_SLOPE_DV:.6g}",
                        *centre.point_lines("@n.xvtoi.nbp[ids]", f"slope_{band} {sign}")]
        control.append(f"alter vvc dc = {vmid:.6g}")
    return "\n".join([
        f"* model: band current at the trim's codes, bands {', '.join(map(str, bands))}, vctrl at Vmid", *head,
        f"Vdd vdd 0 {vdd:.6g}", f"Vvc vcs 0 {vmid:.6g}", "Rvc vcs vctrl {3.6k*rscale}",
        *centre.sources(vdd, en=1, b0=0, b1=0, b2=0, **vtoi_start.trim_levels()),
        vtoi_start.trim_instance(), "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
        *centre.wire("vctrl", "en", "b0", "b1", "b2", "vr", "vbn", "vbp", *vtoi_start.TRIM_NETS),
        "* Newton from the last point fails at every code here: gmin stepping from the start",
        ".nodeset v(xvtoi.enb)=0", ".option noopiter",
        ".control", *control, "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def trim_steps(currents, slope, dlnf_dv):
    """The steps of TRIM_STEP_CODES, each to the next code, as fractions of f at the preset at a fixed
    vctrl, and the exponent alpha.

    The ring sees the V-to-I only through the head diode's current I, so f follows I; about the
    preset it goes as I^alpha, alpha = (d ln f / d vctrl) / (d ln I / d vctrl) at Vmid. CURRENTS is
    {code: I} at those codes and the next, SLOPE I at the preset with vctrl TRIM_SLOPE_DV below and
    above Vmid, DLNF_DV the band's d ln f / d vctrl there (1/V)."""
    wanted = {c for k in TRIM_STEP_CODES for c in (k, k + 1)}
    if set(currents) != wanted:
        raise measure.MeasurementError(f"band currents at codes {sorted(currents)}, not {sorted(wanted)}")
    values = np.array([currents[c] for c in sorted(wanted)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasurementError("the band currents must be positive and finite")
    below, above = slope
    if not (math.isfinite(below) and math.isfinite(above) and above > below > 0):
        raise measure.MeasurementError("the band current does not rise with vctrl at the preset")
    if not (math.isfinite(dlnf_dv) and dlnf_dv > 0):
        raise measure.MeasurementError(f"the band's tuning does not rise at Vmid ({dlnf_dv!r} /V)")
    preset = currents[design.TRIM_PRESET]
    alpha = dlnf_dv / ((above - below) / (2 * TRIM_SLOPE_DV) / preset)
    steps = np.array([(currents[k + 1] / preset) ** alpha - (currents[k] / preset) ** alpha for k in TRIM_STEP_CODES])
    if np.any(steps <= 0):
        raise measure.MeasurementError(f"code {TRIM_STEP_CODES[int(np.argmin(steps))]} to the next does not raise "
                                       "the band current")
    return steps, alpha


def trim_figures(log, curves, vdd):
    """{band: (steps of TRIM_STEP_CODES, alpha)} from the trim deck's log, each band's d ln f / d vctrl
    from its tuning."""
    vmid = design.presets(vdd)[1]
    out = {}
    for band, curve in curves.items():
        rows = centre.dac_records(log, f"trim_{band}", 2)
        currents = {int(code): -current for code, current in rows}
        if len(currents) != len(rows):
            raise measure.MeasurementError(f"band {band}: a code's current is printed twice")
        slope = dict((int(sign), -current) for sign, current in centre.dac_records(log, f"slope_{band}", 2))
        if set(slope) != {-1, 1}:
            raise measure.MeasurementError(f"band {band}: the band current's slope lacks a point")
        dlnf_dv = pll.local_gain(curve, vmid) / pll.Curve(*curve)(vmid)
        out[band] = trim_steps(currents, (slope[-1], slope[1]), dlnf_dv)
    return out


def step_range(steps, low_code, high_code):
    """Least and greatest step into, within and out of codes LOW_CODE to HIGH_CODE, STEPS given at
    TRIM_STEP_CODES and read between them by straight lines."""
    if not 0 <= low_code <= high_code <= TRIM_TOP:
        raise measure.MeasurementError(f"codes {low_code} to {high_code} lie outside the trim's")
    first, last = max(low_code - 1, 0), min(high_code, TRIM_TOP - 1)
    codes = [first, *(k for k in TRIM_STEP_CODES if first < k < last), last]
    chosen = np.interp(codes, TRIM_STEP_CODES, steps)
    return float(np.min(chosen)), float(np.max(chosen))


def measured_paths(trim, reach):
    """The path at each band's least and at its greatest step over the codes REACH (low, high)."""
    ranges = {band: step_range(steps, *reach) for band, (steps, _) in trim.items()}
    return {"low": Centring({band: r[0] for band, r in ranges.items()}),
            "high": Centring({band: r[1] for band, r in ranges.items()})}


def centring_report(m, corner, moved, folder):
    """The trim's step in lock, its rate against the crossover, and both ramps with the path at each
    end of its measured step over the codes the ramps reach, and without it: (name, value) in print
    order. MOVED holds the calibrated bands' frequencies at the supply's and the temperature's ends."""
    vdd, temp = corner["vdd"], corner["temp"]
    iu = m["icp"] / (8 + m["code"])
    options = dict(rscale=corner["rscale"], cscale=corner["cscale"], iu=iu, filt=m["filter"])
    sensitivity = drift.Drift(drift.supply_table(moved["supply"], vdd), drift.temperature_table(moved["temperature"], temp))
    curves = {band: drift.window_curve(m["curves"][band], vdd) for band in calibrated_bands(m["curves"], vdd)}

    out, summary, worst = [], {}, {"losses": 0, "distance_v": math.inf}
    crossover = min(min(point.crossover_hz for point in pll.window_points(m["curves"], n, vdd, centring=CENTRING,
                                                                          **options).values())
                        for n in RATIOS)
    out.append(("centre_crossover_over_steps", crossover / CENTRING.steps_per_second()))

    # The steps are taken over the codes that the ramps reach, which the steps themselves set. The
    # smaller steps reach further, so the larger ones run once those have settled.
    reach = (design.TRIM_PRESET, design.TRIM_PRESET)
    for _ in range(REACH_PASSES):
        paths = measured_paths(m["trim"], reach)
        ramps = {}
        for name in ("low", "high"):
            ramps[name] = drift.ramp_figures(curves, sensitivity, vdd, temp, paths[name], RATIOS, **options)
            low = min(figures["trim_low"] for figures in ramps.values())
            high = max(figures["trim_high"] for figures in ramps.values())
            if not reach[0] <= low <= high <= reach[1]:
                break
        else:
            break
        reach = (max(min(reach[0], low) - REACH_MARGIN, 0), min(max(reach[1], high) + REACH_MARGIN, TRIM_TOP))
    else:
        raise measure.MeasurementError(f"the codes the ramps reach did not settle in {REACH_PASSES} passes")

    steps = [ramps["high"]["cases"]["supply", n].step for n in RATIOS]
    step = drift.worse_step(steps)
    dead_band = np.diff(design.centre_thresholds(vdd))[0]
    out += [("centre_step_phase_ps", step.phase_s * 1e12), ("centre_step_departure", step.departure),
            ("centre_step_vctrl_mv", max(s.excursion_v for s in steps) * 1e3),
            ("centre_step_over_dead_band", max(abs(s.settled_v) for s in steps) / dead_band)]

    ramps = {"without_path": drift.ramp_figures(curves, sensitivity, vdd, temp, None, RATIOS, **options), **ramps}
    for name, figures in ramps.items():
        summary[name] = {f"{ramp}_{n}": {"lost": case.lost, "lost_at": case.lost_at, "distance_v": case.distance_v,
                                          "trim": [case.trim_low, case.trim_high], "steps": case.steps}
                         for (ramp, n), case in figures["cases"].items()}
        if name == "without_path":
            out += [("ramp_losses_without_path", figures["losses"]),
                    ("ramp_supply_distance_without_path_mv", figures["supply_v"] * 1e3),
                    ("ramp_temperature_distance_without_path_mv", figures["temperature_v"] * 1e3)]
            continue
        worst["losses"] += figures["losses"]
        worst["distance_v"] = min(worst["distance_v"], figures["supply_v"], figures["temperature_v"])
        out += [(f"ramp_supply_distance_{name}_step_mv", figures["supply_v"] * 1e3),
                (f"ramp_temperature_distance_{name}_step_mv", figures["temperature_v"] * 1e3),
                (f"ramp_trim_lowest_{name}_step", figures["trim_low"]),
                (f"ramp_trim_highest_{name}_step", figures["trim_high"]),
                (f"ramp_drift_over_slew_{name}_step", figures["drift_over_slew"])]
    # the rows: losses over both ends of the measured step, and the nearer approach of either
    out += [("ramp_losses", worst["losses"]), ("ramp_distance_mv", worst["distance_v"] * 1e3),
            ("trim_reach_low", reach[0]), ("trim_reach_high", reach[1])]
    names = dict(zip(drift.TEMPERATURE_ENDS, ("cold", "hot")))
    for band in sorted(moved["temperature"]):
        moves, pushes = sensitivity.supply[band]
        low, high = paths["low"].step_for(band), paths["high"].step_for(band)
        out += [(f"dlnf_dvdd_b{band}_per_v", (pushes[-1] - pushes[0]) / (moves[-1] - moves[0])),
                *((f"f_b{band}_{names[t]}_over_corner", np.exp(value))
                  for t, value in zip(*sensitivity.temperature[band]) if t != temp),
                (f"trim_alpha_b{band}", m["trim"][band][1]),
                (f"trim_step_mid_b{band}_pct", m["trim"][band][0][TRIM_STEP_CODES.index(design.TRIM_PRESET - 1)] * 100),
                (f"trim_step_least_b{band}_pct", low * 100), (f"trim_step_greatest_b{band}_pct", high * 100)]
    (folder / "ramps.json").write_text(json.dumps(summary, indent=1))
    return out


LABELS = {"ring": "ring devices", "vtoi": "V-to-I and bias chain", "pump": "pump", "filter": "filter resistor",
          "reference": "reference (stated floor)", "divider": "divider (estimate)"}


def plot(data_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = json.loads(Path(data_path).read_text())
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for name, values in data["dbc_hz"].items():
        if name == "total":
            continue
        ax.semilogx(data["f_hz"], values, lw=1.2, label=f"{LABELS.get(name, name)} ({data['jitter_ps'][name]:.2f} ps)")
    ax.semilogx(data["f_hz"], data["dbc_hz"]["total"], "k", lw=2, label=f"total ({data['jitter_ps']['total']:.2f} ps)")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_ylim(-170, -60)
    ax.set_title(f"klockring at {data['f_out_hz'] / 1e9:.2f} GHz, corner {data['corner']}: phase noise by source\n"
                 "estimate from simulated sensitivities and device noise (model)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left", title="rms jitter 10 kHz to 100 MHz", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)


def compare_loop(corner, head, folder, form=None):
    """Band search and gain calibration on the oscillator at the corner, then the loop bench's runs
    and the model started as each was (benches/loop.py: transistor_loop): (name, value) in print
    order."""
    vdd = corner["vdd"]
    cal = loop.calibrate(head, vdd, N_JITTER, folder)
    run = loop.transistor_loop(head, vdd, corner["rscale"], corner["cscale"], folder, N_JITTER,
                               step=loop.step_for(corner["temp"]), calibration=cal, process=corner["process"],
                               form=form)
    out = [("two_run_form", int(run.form == "two runs")), ("band", run.band), ("code", run.code),
           ("loop_kvco_ghz_per_v", run.kvco_hz_per_v / 1e9), ("loop_icp_ua", run.icp_a * 1e6),
           ("lock_v", run.lock_v), ("tap_v", run.tap_v)]
    return out + list(run.figures.items()) + list(run.ten_cycles.items())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", nargs=2, metavar=("JSON", "PNG"), help="draw the phase noise that a run wrote")
    parser.add_argument("--loop", action="store_true", help="the loop bench: calibration, the loop runs, and the model against them")
    parser.add_argument("--form", choices=("transistors", "two runs"), help="with --loop: the loop run's form (default two runs)")
    args = parser.parse_args(argv)
    if args.plot:
        plot(*args.plot)
        return 0
    try:
        corner, folder, head = ngrun.corner(), ngrun.work_folder(), ngrun.header_lines()
        if args.loop:
            figures = compare_loop(corner, head, folder / "loop", args.form)
        else:
            measured = analyse(head, corner, folder, simulate(head, corner, folder))
            figures, noise = report(measured, corner)
            moved = {"supply": supply_tuning(head, corner, folder, measured["curves"]),
                     "temperature": temperature_tuning(head, corner, folder, measured["curves"])}
            figures += centring_report(measured, corner, moved, folder)
            (folder / "phase_noise.json").write_text(json.dumps(
                {"corner": corner["name"], "note": "estimate from simulated sensitivities and device noise (model)",
                 **noise.to_json()}))
    except (ngrun.SimulationFailed, measure.MeasurementError, ValueError) as error:
        print(f"{'loop' if args.loop else 'model'} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
