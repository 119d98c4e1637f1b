"""The closed loop on transistors: klockring locks to a 250 MHz reference from a preset.

Signoff runs this as the `loop` bench at each corner. The deck instantiates the whole analog top
(analog/klockring.spice) with every leaf from $SIGNOFF_NETLIST. The reference comes from a pulse
source with 20 ps edges through 100 ohm into the reference buffer; codes come from sources through
1 kohm; clk_out drives 20 fF. The filter's preset holds vctrl at Vmid with the pump off, then the
preset is released and the pump enabled; the loop settles from the phase error it finds then (at
least 0.5 ns, printed), and the bench measures the last ten reference cycles.

Before the loop, band search and gain calibration run as the logic makes them, on this corner's
transistor oscillator (calibrate()); they give the preset band and pump code.

Figures: band, code, kvco_ghz_per_v, hold_ps (phase wander over the last ten reference cycles), spe_ps (magnitude of the mean
phase error over them), start_error_ns, fb_mhz, settle_ns (when the error last left a 10 ps band),
slips (cycles slipped after the release).

--power (the `power` bench): the same deck started near lock, its supply averaged over ten
reference cycles after the release: total_mw, with fb_mhz, hold_ps, spe_ps and slips of those cycles.

--standins NAME,... (development only, outside signoff) swaps blocks for the behavioural stand-ins
in benches/standins.spice; --header and --netlist then name the header and cells to include.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import measure  # noqa: E402
from model.design import BANDS, CAL_K, CAL_M, FREF_HZ, PUMP_CODES, V1, V2, VMID  # noqa: E402

BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vtoi", "ring", "d2s", "divider", "outbuf")
TREF = 1 / FREF_HZ
T_RELEASE = 12e-9      # preset held until here, pump off
T_SETTLE = 440e-9      # settling after the release; the last ten reference cycles are judged
T_STEP = 1.5e-12       # largest time step: at 2 ps the ff loop stopped ngspice ("timestep too small") 1.5 ns in
START_ERROR = -0.7e-9  # fb less ref at the first comparison after the release: fb leads by 0.7 ns


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def top_text(standins):
    """klockring.spice, with the named blocks replaced by their stand-ins."""
    text = (ROOT / "analog/klockring.spice").read_text()
    for name in standins:
        if name not in BLOCKS:
            raise SystemExit(f"no block {name!r}; blocks are {', '.join(BLOCKS)}")
        lines = [line + "_standin" if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1] == name
                 else line for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    return text


def pump_bias(head, vdd, code, folder):
    """The pump's internal node voltages at its operating point (enabled, idle, vctrl at Vmid).

    The pump's bias loops slew their compensation capacitors for over 100 ns from a cold start; on the
    chip they have settled long before a release. The loop deck starts them here, by .ic.
    """
    text = Path(head[1].split('"')[1]).read_text()      # HEAD: the header's and the cells' .include lines
    body = text[text.lower().index(".subckt cp "):]
    body = body[:body.lower().index(".ends")]
    ports = body.split("\n")[0].split()[2:]
    nodes = sorted({word for line in body.split("\n")[1:] if line[:1] in "NnRrCc"
                    for word in line.split()[1:5 if line[:1] in "Nn" else 3]} - set(ports) - {"0"})
    sources = [f"V{name} {name} 0 {vdd * level:.4g}" for name, level in
               (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("en", 1), *((f"c{i}", b) for i, b in enumerate(bits(code, 3))))]
    lines = ["* the pump's operating point", *head, "Vdd vdd 0 {vdd}", *sources, f"Vvc vctrl 0 {VMID:.4g}",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", ".control", "op",
             *(f"print v(xcp.{node})" for node in nodes), "echo RUN_COMPLETE", ".endc", ".end"]
    log = ngrun.run("\n".join(lines) + "\n", folder, "pump_op")
    found = dict(re.findall(r"(?m)^v\(xcp\.(\w+)\)\s*=\s*(\S+)", log))
    if set(found) != set(nodes):
        raise ngrun.SimulationFailed(f"the pump's operating point lacks {sorted(set(nodes) - set(found))[:5]}")
    return {node: float(value) for node, value in found.items()}


def deck(includes, vdd, ndiv, band, code, ref_delay, standins=(), t_stop=None, step=T_STEP, hold_at=None, bias=None):
    """The loop deck. HOLD_AT (volts): no preset; the filter starts there and holds with the pump off
    until the release (the power run's start in lock); otherwise the preset holds Vmid until then.
    BIAS: the pump's internal nodes at its operating point, as .ic."""
    sources = []
    for name, value in zip(("n0", "n1", "n2", "n3", "n4"), bits(ndiv, 5)):
        sources.append(f"V{name} {name}_s 0 {vdd * value}\nR{name} {name}_s {name} 1k")
    for prefix, value in (("b", band), ("c", code)):
        for i, bit in enumerate(bits(value, 3)):
            sources.append(f"V{prefix}{i} {prefix}{i}_s 0 {vdd * bit}\nR{prefix}{i} {prefix}{i}_s {prefix}{i} 1k")
    release = f"{T_RELEASE:.4g}"
    start = VMID if hold_at is None else hold_at
    sources += [
        (f"Vpre pre_s 0 PWL(0 {vdd} {release} {vdd} {T_RELEASE + 20e-12:.6g} 0)" if hold_at is None else "Vpre pre_s 0 0")
        + "\nRpre pre_s pre_en 1k",
        f"Vcpen cpen_s 0 PWL(0 0 {release} 0 {T_RELEASE + 20e-12:.6g} {vdd})\nRcpen cpen_s cp_en 1k",
        "Vs0 s0_s 0 0\nRs0 s0_s s0 1k\nVs1 s1_s 0 0\nRs1 s1_s s1 1k",
        f"Vref ref_s 0 PULSE(0 {vdd} {ref_delay:.6g} 20p 20p {TREF / 2 - 20e-12:.6g} {TREF:.6g})\nRref ref_s ref 100",
    ]
    standin_text = [f'.include "{ROOT / "benches/standins.spice"}"', f".param sb_ndiv={ndiv} sb_vmid={VMID:.4g} sb_v1={V1:.4g} sb_v2={V2:.4g}"] if standins else []
    return "\n".join([
        "* klockring closed loop" + (f" with stand-ins for {', '.join(standins)}" if standins else ", every block in transistors"),
        *includes, *standin_text,
        f'.include "{ROOT / "analog/ring.spice"}"' if "ring" not in standins else "",
        f'.include "{ROOT / "analog/divider.spice"}"' if "divider" not in standins else "",
        top_text(standins).replace(".subckt klockring ", ".subckt klockring_top "),
        "Vdd vdd 0 {vdd}",
        *sources,
        "Xdut vdd 0 ref clk_out n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 cp_en pre_en s0 s1 fb vctrl klockring_top",
        "Cload clk_out 0 20f",
        ".save v(xdut.refi) v(fb) v(vctrl) i(Vdd)",
        # No operating point (a ring has none that holds): the supply is up at t = 0, every node starts
        # at zero but the supply, the filter's two capacitors at the preset level, one ring stage's
        # kick, and the pump's bias nodes at their operating point.
        f".ic v(vdd)={vdd} v(vctrl)={start:.4g} v(xdut.xlpf.z)={start:.4g} v(xdut.o0p)=0.30 v(xdut.o0n)=0.10",
        *(f".ic v(xdut.xcp.{node})={value:.5g}" for node, value in (bias or {}).items()),
        f".tran {step:.3g} {t_stop or T_RELEASE + T_SETTLE:.6g} 0 {step:.3g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat v(xdut.refi) v(fb) v(vctrl) i(Vdd)",
        "echo RUN_COMPLETE",
        ".endc",
        ".end",
    ]) + "\n"


def ref_delay_for(data, vdd, start_error=START_ERROR):
    """The reference's delay that puts the first comparison after the release START_ERROR off.

    The pre-run holds the preset with the pump off, so the divided clock's edges up to the release do
    not depend on the reference; the first fb edge after the release is where the error is set.
    """
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    after = fb[fb > T_RELEASE]
    if len(fb) < 2 or not len(after):
        raise measure.MeasurementError(f"the pre-run shows {len(fb)} fb edges, none after the release at {T_RELEASE:g} s")
    return (after[0] - start_error) % TREF


def calibrate(head, vdd, ndiv, folder):
    """Band search and gain calibration as the logic makes them, on this corner's transistor oscillator.

    The V-to-I, ring and D2S of benches/vco.py run at Vmid in every band; the band whose frequency
    there is nearest N * fref is chosen, and must hold the target between V1 and V2. The difference of
    the counts at V1 and V2 over CAL_M reference cycles (here from the measured frequencies, without
    the count's quantisation) gives the pump code, code = round(CAL_K / dcount) - 8, clamped to 0..7.
    """
    from benches import vco
    target = ndiv * FREF_HZ
    index = {V1: vco.POINTS.index(V1), VMID: vco.POINTS.index(VMID), V2: vco.POINTS.index(V2)}

    def freq(band, volts):
        sub = folder / f"cal_b{band}_{volts:.3f}"
        ngrun.run(vco.tuning_deck(head, vdd, band, index[volts]), sub, "osc")
        return vco.point_figures(sub / "point.dat", vco.SETTLE)["f"]

    at_mid = {band: freq(band, VMID) for band in range(BANDS)}
    band = min(at_mid, key=lambda b: abs(at_mid[b] - target))
    f1, f2 = freq(band, V1), freq(band, V2)
    if not f1 <= target <= f2:
        raise ngrun.SimulationFailed(f"band search: band {band} spans {f1 / 1e9:.3f} to {f2 / 1e9:.3f} GHz over "
                                     f"V1..V2, which does not hold {target / 1e9:.3f} GHz")
    dcount = CAL_M * (f2 - f1) / (ndiv * FREF_HZ)
    code = min(max(round(CAL_K / dcount) - 8, 0), PUMP_CODES - 1)
    volts, freqs = [V1, VMID, V2], [f1, at_mid[band], f2]
    lock = float(np.interp(target, freqs, volts)) if freqs == sorted(freqs) else None
    return band, code, (f2 - f1) / (V2 - V1), lock


def figures(data, vdd, least=20):
    t = data["time"]
    ref = measure.crossings(t, data["v(xdut.refi)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > T_RELEASE]
    if len(ref) < least:
        raise measure.MeasurementError(f"only {len(ref)} reference edges after the release")
    errors = measure.phase_errors(ref, fb)
    slips = measure.cycle_slips(errors, TREF)
    settled = abs(errors - errors[-10:].mean()) > 10e-12
    last_out = ref[int(max(i for i, flag in enumerate(settled) if flag))] if settled.any() else ref[0]
    tail = fb[fb > ref[-11]]
    return {
        "hold_ps": measure.hold(errors) * 1e12,
        "spe_ps": measure.static_phase_error(errors) * 1e12,
        "start_error_ns": abs(errors[0]) * 1e9,
        "fb_mhz": (len(tail) - 1) / (tail[-1] - tail[0]) / 1e6,
        "settle_ns": (last_out - T_RELEASE) * 1e9,
        "slips": slips,
    }, errors, ref


def power(data, vdd, ref):
    """Mean supply power over the last ten reference cycles, in mW."""
    t = data["time"]
    span = (t >= ref[-11]) & (t <= ref[-1])
    if span.sum() < 100:
        raise measure.MeasurementError("too few points in the last ten reference cycles to average the supply")
    current = -np.trapezoid(data["i(Vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
    if not current > 0:
        raise measure.MeasurementError(f"the supply delivers {current:g} A: no power to report")
    return current * vdd * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--standins", default="", help="development only: blocks to replace by stand-ins")
    parser.add_argument("--header", help="development only: the header to include (models, corner parameters)")
    parser.add_argument("--netlist", help="development only: the leaf cells to include")
    parser.add_argument("--folder", help="development only: where to run")
    parser.add_argument("--step", type=float, default=T_STEP, help="development only: largest time step")
    parser.add_argument("--ndiv", type=int, default=18)
    parser.add_argument("--power", action="store_true", help="the power bench: start in lock, average ten cycles")
    parser.add_argument("--band", type=int, help="development only: skip band search, use this band")
    parser.add_argument("--code", type=int, help="development only: skip calibration, use this pump code")
    args = parser.parse_args()
    standins = [name for name in args.standins.split(",") if name]
    if args.header:
        includes = [f'.include "{args.header}"'] + ([f'.include "{args.netlist}"'] if args.netlist else [])
        folder, vdd = Path(args.folder or "build/loop-standins"), 0.7
    else:
        includes, folder, vdd = ngrun.header_lines(), ngrun.work_folder(), ngrun.corner()["vdd"]
    lock = None
    if args.band is None or args.code is None:
        band, code, kvco, lock = calibrate(includes, vdd, args.ndiv, folder)
        print(f"kvco_ghz_per_v = {kvco / 1e9:.6g}")
    else:
        band, code = args.band, args.code
    print(f"band = {band}\ncode = {code}")
    if args.power:
        # The power run: the filter starts at the calibration's lock voltage (interpolated between V1,
        # Vmid and V2) and the reference's phase at the divided clock's, so the loop starts near lock;
        # ten cycles are averaged, and their phase figures are printed beside the power.
        if lock is None:
            raise SystemExit("the power run needs the calibration's lock voltage")
        hold_at, start_error, t_stop = lock, 0.0, T_RELEASE + 12 * TREF
    else:
        hold_at, start_error, t_stop = None, START_ERROR, None
    bias = pump_bias(includes, vdd, code, folder) if "cp" not in standins else None
    # Pre-run to the release (the reference plays no part before it), then the run itself.
    ngrun.run(deck(includes, vdd, args.ndiv, band, code, 1e-9, standins, T_RELEASE + 2 * TREF, args.step, hold_at, bias),
              folder, "prerun")
    delay = ref_delay_for(measure.read_wrdata(folder / "loop.dat"), vdd, start_error)
    ngrun.run(deck(includes, vdd, args.ndiv, band, code, delay, standins, t_stop, args.step, hold_at, bias), folder, "loop")
    data = measure.read_wrdata(folder / "loop.dat")
    values, errors, ref = figures(data, vdd, 11 if args.power else 20)
    if args.power:
        values = {"total_mw": power(data, vdd, ref), "fb_mhz": values["fb_mhz"], "hold_ps": values["hold_ps"],
                  "spe_ps": values["spe_ps"], "slips": values["slips"], "lock_v": lock}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
