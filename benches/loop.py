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

--standins NAME,... (development only, outside signoff) swaps blocks for the behavioural stand-ins
in benches/standins.spice; --header and --netlist then name the header and cells to include.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import measure  # noqa: E402
from model.design import BANDS, CAL_K, CAL_M, FREF_HZ, PUMP_CODES, V1, V2, VMID  # noqa: E402

BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vtoi", "ring", "d2s", "divider", "outbuf")
TREF = 1 / FREF_HZ
T_RELEASE = 12e-9      # preset held until here, pump off
T_SETTLE = 310e-9      # settling after the release; the last ten reference cycles are judged
T_STEP = 1e-12         # largest time step (ASAP7's devices stop ngspice at longer steps)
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


def deck(includes, vdd, ndiv, band, code, ref_delay, standins=(), t_stop=None, step=T_STEP):
    sources = []
    for name, value in zip(("n0", "n1", "n2", "n3", "n4"), bits(ndiv, 5)):
        sources.append(f"V{name} {name}_s 0 {vdd * value}\nR{name} {name}_s {name} 1k")
    for prefix, value in (("b", band), ("c", code)):
        for i, bit in enumerate(bits(value, 3)):
            sources.append(f"V{prefix}{i} {prefix}{i}_s 0 {vdd * bit}\nR{prefix}{i} {prefix}{i}_s {prefix}{i} 1k")
    release = f"{T_RELEASE:.4g}"
    sources += [
        f"Vpre pre_s 0 PWL(0 {vdd} {release} {vdd} {T_RELEASE + 20e-12:.6g} 0)\nRpre pre_s pre_en 1k",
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
        # at zero but the filter's two capacitors, at the preset level, and one ring stage's kick.
        f".ic v(vctrl)={VMID:.4g} v(xdut.xlpf.z)={VMID:.4g} v(xdut.o0p)=0.30 v(xdut.o0n)=0.10",
        f".tran {step:.3g} {t_stop or T_RELEASE + T_SETTLE:.6g} 0 {step:.3g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.dat v(xdut.refi) v(fb) v(vctrl)",
        "echo RUN_COMPLETE",
        ".endc",
        ".end",
    ]) + "\n"


def ref_delay_for(data, vdd):
    """The reference's delay that puts the first comparison after the release START_ERROR off.

    The pre-run holds the preset with the pump off, so the divided clock's edges up to the release do
    not depend on the reference; the first fb edge after the release is where the error is set.
    """
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    after = fb[fb > T_RELEASE]
    if len(fb) < 2 or not len(after):
        raise measure.MeasurementError(f"the pre-run shows {len(fb)} fb edges, none after the release at {T_RELEASE:g} s")
    return (after[0] - START_ERROR) % TREF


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
    return band, code, (f2 - f1) / (V2 - V1)


def figures(data, vdd):
    t = data["time"]
    ref = measure.crossings(t, data["v(xdut.refi)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref > T_RELEASE]
    if len(ref) < 20:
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--standins", default="", help="development only: blocks to replace by stand-ins")
    parser.add_argument("--header", help="development only: the header to include (models, corner parameters)")
    parser.add_argument("--netlist", help="development only: the leaf cells to include")
    parser.add_argument("--folder", help="development only: where to run")
    parser.add_argument("--step", type=float, default=T_STEP, help="development only: largest time step")
    parser.add_argument("--ndiv", type=int, default=18)
    parser.add_argument("--band", type=int, help="development only: skip band search, use this band")
    parser.add_argument("--code", type=int, help="development only: skip calibration, use this pump code")
    args = parser.parse_args()
    standins = [name for name in args.standins.split(",") if name]
    if args.header:
        includes = [f'.include "{args.header}"'] + ([f'.include "{args.netlist}"'] if args.netlist else [])
        folder, vdd = Path(args.folder or "build/loop-standins"), 0.7
    else:
        includes, folder, vdd = ngrun.header_lines(), ngrun.work_folder(), ngrun.corner()["vdd"]
    if args.band is None or args.code is None:
        band, code, kvco = calibrate(includes, vdd, args.ndiv, folder)
        print(f"kvco_ghz_per_v = {kvco / 1e9:.6g}")
    else:
        band, code = args.band, args.code
    print(f"band = {band}\ncode = {code}")
    # Pre-run to the release (the reference plays no part before it), then the settling run.
    ngrun.run(deck(includes, vdd, args.ndiv, band, code, 1e-9, standins, T_RELEASE + 2 * TREF, args.step), folder, "prerun")
    delay = ref_delay_for(measure.read_wrdata(folder / "loop.dat"), vdd)
    ngrun.run(deck(includes, vdd, args.ndiv, band, code, delay, standins, step=args.step), folder, "loop")
    values, errors, ref = figures(measure.read_wrdata(folder / "loop.dat"), vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
