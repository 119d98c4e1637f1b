"""The oscillator bench: tuning curves of the ring and its V-to-I in every band, and the ring's start-up."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402

RING = ROOT / "analog" / "ring.spice"
NODES = ["o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
SETTLE = 1.5e-9                 # s: the ring and the V-to-I's outputs settle from the kick within this
SETTLE_CYCLES = 4               # or within this many of the ring's own cycles, where that is sooner
CYCLES = 7                      # cycles of the ring's own frequency measured after the settling time
RERUNS = 3                      # runs after the first, for a ring outside its first run's guess
STEP_CAP = 3e-12                # s: largest time step of a ring run
STEPS_CYCLE = 50                # time steps a ring cycle at the least, where STEP_CAP gives fewer
PLAN_F0, PLAN_RATIO = 1.9e9, 1.157   # band 0's lowest frequency at tt, the band step
FIRST_SPREAD = 2.0              # band 0's lowest frequency at any corner lies within this factor of PLAN_F0
START_LEVELS = {"hi": 0.45, "mid": 0.25, "lo": 0.05}
START_PATTERNS = {
    "equal": ["mid"] * 4,
    "zero": [None] * 4,
    "alternating": ["hi", "lo", "hi", "lo"],
    "cm90": ["hi", "mid", "lo", "mid"],
    "cm90sq": ["hi", "hi", "lo", "lo"],
}
START_BANDS = (0, 7)
START_SETTLE = 2.0e-9           # s: a start-up run is judged after this, over CYCLES cycles at the band's Vmid frequency


def points(vdd):
    """Control voltages of the tuning curves at supply VDD: bottom, V1, three between, V2, top."""
    bottom, top = design.window(vdd)
    v1, vmid, v2 = design.presets(vdd)
    return [bottom, v1, (v1 + vmid) / 2, vmid, (vmid + v2) / 2, v2, top]


def run_length(t_from, cycles, freq, margin=1.05):
    """Stop time for CYCLES whole cycles at FREQ after T_FROM, with MARGIN on the count."""
    if not (freq > 0 and np.isfinite(freq)) or cycles < 1:
        raise measure.MeasurementError(f"no run length for {cycles} cycles at {freq!r} Hz")
    return t_from + margin * (cycles + 1) / freq


def max_step(freq):
    """Largest time step of a run of a ring at FREQ."""
    if not (freq > 0 and np.isfinite(freq)):
        raise measure.MeasurementError(f"no time step for a ring at {freq!r} Hz")
    return min(STEP_CAP, 1.0 / (STEPS_CYCLE * freq))


def settle_time(freq):
    """Time from the kick after which a ring at FREQ is measured."""
    if not (freq > 0 and np.isfinite(freq)):
        raise measure.MeasurementError(f"no settling time for a ring at {freq!r} Hz")
    return min(SETTLE, SETTLE_CYCLES / freq)


def next_length(t, diff, t_from, cycles, t_stop):
    """None when DIFF shows CYCLES cycles after T_FROM; otherwise the stop time of the next run.

    From two or more rising edges the ring's own frequency sets it; from fewer, the span doubles."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= t_from]
    if len(edges) >= cycles + 1:
        return None
    if len(edges) >= 2:
        return max(run_length(t_from, cycles, (len(edges) - 1) / (edges[-1] - edges[0])), t_stop * 1.25)
    return t_from + 2 * (t_stop - t_from)


def wire(*nets):
    return [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]


def sources(vdd, **levels):
    """Static logic inputs: a bench source through 1 kohm for each, like a driving gate."""
    return [f"V{name} {name}_s 0 {vdd * level:.4g}\nR{name} {name}_s {name} 1k" for name, level in levels.items()]


def load_lines():
    """Stage 3's outputs into the D2S, as in the analog top, and the D2S into its real next stages' inputs."""
    return ["* stage 3 drives the output D2S on its own supply",
            "Vdd2 vdd2 0 {vdd}", "Xd2s vdd2 0 o3p o3n dout d2s",
            "* the output buffer's input inverter (8 + 8 fins) and its second stage's gates (32 + 32)",
            "Nlp1 dm dout vdd2 vdd2 pmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
            "Nln1 dm dout 0 0 nmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
            "Nlp2 dq dm vdd2 vdd2 pmos_lvt l=20n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}",
            "Nln2 dq dm 0 0 nmos_lvt l=20n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}",
            "Cw_dm dm 0 {cwire}", "Cw_dq dq 0 {cwire}",
            "* the divider's first cell: 5 PMOS and 6 NMOS fins of clock gates",
            "Nlp3 vdd2 dout vdd2 vdd2 pmos_lvt l=20n nfin=5 asej={ 5 *2.38e-16} adej={ 5 *2.38e-16} psej={ 5 *8.2e-8} pdej={ 5 *8.2e-8}",
            "Nln3 0 dout 0 0 nmos_lvt l=20n nfin=6 asej={ 6 *2.38e-16} adej={ 6 *2.38e-16} psej={ 6 *8.2e-8} pdej={ 6 *8.2e-8}",
            *wire("dout")]


def bench_lines(head, vdd, band, vctrl, ring_rail="vdd"):
    """RING_RAIL, when not vdd, puts the ring's supply pin on a source of its own at the same voltage."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    return [*head, f".include \"{RING}\"",
            "Vdd vdd 0 {vdd}", *([f"V{ring_rail} {ring_rail} 0 {{vdd}}"] if ring_rail != "vdd" else []),
            f"Vvc vcs 0 {vctrl:.4f}", "Rvc vcs vctrl {3.6k*rscale}", "Cvc vctrl 0 {1.9p*cscale}",
            *sources(vdd, **bits, en=1), *sources(vdd, **vtoi_start.trim_levels()),
            vtoi_start.trim_instance(),
            "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
            f"Xring {ring_rail} 0 vbn vbp " + " ".join(NODES) + " ring",
            *wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS), *load_lines()]


def tuning_deck(head, ic, vdd, band, vctrl, t_stop, step):
    # uic: ngspice finds no operating point of the ring at every corner, so it starts from a kick
    lines = [f"* vco: band {band}, vctrl {vctrl:.4f} V", *bench_lines(head, vdd, band, vctrl), ic,
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata point.dat " + " ".join(f"v({n})" for n in NODES) + " i(vdd)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(head, ic, vdd, band, vmid, pattern, t_stop, step):
    levels = START_PATTERNS[pattern]
    if levels[0] is None:
        start = " ".join(f"v({n})=0" for n in NODES)
    else:
        start = " ".join(f"v(o{k}{s})={START_LEVELS[levels[k]]}" for k in range(4) for s in "pn")
    start += f" v(vctrl)={vmid:.4f}"
    lines = [f"* vco: start-up of band {band} at Vmid from the pattern '{pattern}' (both outputs of each stage equal)",
             *bench_lines(head, vdd, band, vmid), ic, f".ic {start}", f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata start.dat " + " ".join(f"v({n})" for n in NODES), "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_until(make_deck, folder, name, guess, cycles=CYCLES, may_stop=False):
    """Run MAKE_DECK(t_stop) until it shows CYCLES cycles of its own frequency after SETTLE; the data
    file's path. GUESS is the frequency the first run assumes. A ring that shows too few after RERUNS
    longer runs has stopped: None when MAY_STOP, else an error."""
    t_stop = run_length(SETTLE, cycles, guess)
    for attempt in range(RERUNS + 1):
        sub = folder if attempt == 0 else folder.with_name(f"{folder.name}_r{attempt}")
        ngrun.run(make_deck(t_stop), sub, name if attempt == 0 else f"{name}_r{attempt}")
        data = measure.read_wrdata(sub / "point.dat")
        longer = next_length(data["time"], data["v(o2p)"] - data["v(o2n)"], SETTLE, cycles, t_stop)
        if longer is None:
            return sub / "point.dat"
        t_stop = longer
    if may_stop:
        return None
    raise ngrun.SimulationFailed(f"{name}: fewer than {cycles} cycles after {RERUNS + 1} runs up to {t_stop:.3g} s")


def run_tuning(head, ic, vdd, band, vctrl, folder, name, slow, fast, fixed_settle=True):
    """One tuning point of a ring expected between SLOW and FAST Hz; its data file and settling time.

    The run lasts CYCLES + 1 cycles at SLOW after the settling time, at the time step of FAST. A ring
    outside that span is run again from what it showed, so every point is measured over CYCLES of its
    own cycles at its own step. The settling time is SETTLE, or settle_time of the ring where
    FIXED_SETTLE is false."""
    for attempt in range(RERUNS + 1):
        settle = SETTLE if fixed_settle else settle_time(slow)
        t_stop = run_length(settle, CYCLES, slow, margin=1.0)
        step = max_step(fast)
        sub = folder if attempt == 0 else folder.with_name(f"{folder.name}_r{attempt}")
        ngrun.run(tuning_deck(head, ic, vdd, band, vctrl, t_stop, step), sub, name if attempt == 0 else f"{name}_r{attempt}")
        data = measure.read_wrdata(sub / "point.dat")
        edges = measure.crossings(data["time"], data["v(o2p)"] - data["v(o2n)"], 0.0, "rise")
        edges = edges[edges >= settle]
        if len(edges) < 2:
            slow = (CYCLES + 1) / (2 * (t_stop - settle))
            continue
        freq = (len(edges) - 1) / (edges[-1] - edges[0])
        enough = len(edges) >= CYCLES + 1
        settled = fixed_settle or settle * 1.05 >= settle_time(freq)
        fine = step <= max_step(freq)
        if enough and settled and fine:
            return sub / "point.dat", settle
        slow, fast = min(slow, freq / 1.02), max(fast, freq * 1.02)
    raise ngrun.SimulationFailed(f"{name}: no run of {CYCLES} cycles at its own step after {RERUNS + 1} runs")


def run_point(head, ic, vdd, band, vctrl, folder, name, guess):
    """One tuning point measured after SETTLE, for a ring whose frequency GUESS is the band's lowest; its data file."""
    return run_tuning(head, ic, vdd, band, vctrl, folder, name, guess / 1.05, 2 * guess)[0]


def point_figures(path, t_from):
    """Frequency, smallest differential amplitude, common mode and supply current of one tuning point."""
    data = measure.read_wrdata(path)
    t = data["time"]
    diff = [data[f"v(o{k}p)"] - data[f"v(o{k}n)"] for k in range(4)]
    freq = measure.frequency(t, diff[2], 0.0, t_from=t_from, min_cycles=CYCLES)
    amp = min(measure.peak_to_peak(t, d, t_from) / 2 for d in diff)
    keep = t >= t_from
    cm = float(np.mean([(data[f"v(o{k}p)"][keep] + data[f"v(o{k}n)"][keep]) / 2 for k in range(4)]))
    low = float(min(data[f"v({n})"][keep].min() for n in NODES))
    high = float(max(data[f"v({n})"][keep].max() for n in NODES))
    edges = measure.crossings(t, diff[2], 0.0, "rise")
    edges = edges[edges >= t_from]
    span = (t >= edges[0]) & (t <= edges[-1])
    current = -float(np.trapezoid(data["i(vdd)"][span], t[span]) / (edges[-1] - edges[0]))
    return {"f": freq, "amp": amp, "cm": cm, "low": low, "high": high, "idd": current}


def start_ok(path, f_ref):
    data = measure.read_wrdata(path)
    t = data["time"]
    for k in range(4):
        diff = data[f"v(o{k}p)"] - data[f"v(o{k}n)"]
        try:
            freq = measure.frequency(t, diff, 0.0, t_from=START_SETTLE)
        except measure.MeasurementError:
            return False
        if abs(freq / f_ref - 1) > 0.05 or measure.peak_to_peak(t, diff, START_SETTLE) / 2 < 0.3:
            return False
    return True


def plan_band(curves, target, volts, presets):
    """The band that band search picks for TARGET: its V1..V2 span holds it, its Vmid frequency is nearest."""
    v1, vmid, v2 = presets
    held = [b for b, c in curves.items() if np.interp(v1, volts, c["f"]) <= target <= np.interp(v2, volts, c["f"])]
    if not held:
        return None
    return min(held, key=lambda b: abs(np.interp(vmid, volts, curves[b]["f"]) - target))


def plan_misses(curves, volts, presets):
    """How many ratios of the frequency plan have no band whose V1..V2 span holds their output."""
    if not curves:
        raise measure.MeasurementError("no tuning curves")
    if len(volts) < 2 or not np.all(np.diff(volts) > 0):
        raise measure.MeasurementError(f"tuning points must rise: {volts!r}")
    for band, c in curves.items():
        f = np.asarray(c["f"], dtype=float)
        if len(f) != len(volts) or not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise measure.MeasurementError(f"band {band}: {len(f)} points, or one that is not positive and finite")
    ratios = range(design.N_MIN, design.N_MAX + 1)
    return sum(plan_band(curves, n * design.FREF_HZ, volts, presets) is None for n in ratios)


def predict(freqs, volts, band, i):
    """First guess of the ring's frequency at point I of BAND, and the factor either way that holds it.

    From the same point of the band below, scaled by this band's own previous point; band 0 from its
    own points, extrapolated along the window."""
    if band == 0 and i == 0:
        return PLAN_F0, FIRST_SPREAD
    if i == 0:
        below = freqs[(band - 1, 0)]
        if band == 1:
            return below * PLAN_RATIO, 1.08
        return below * below / freqs[(band - 2, 0)], 1.04
    last = freqs[(band, i - 1)]
    if band > 0:
        return last * freqs[(band - 1, i)] / freqs[(band - 1, i - 1)], 1.03
    if i == 1:
        return last * 1.04, 1.08
    slope = (last - freqs[(band, i - 2)]) / (volts[i - 1] - volts[i - 2])
    return last + slope * (volts[i] - volts[i - 1]), 1.03


def simulate():
    corner = ngrun.corner()
    vdd, folder = corner["vdd"], ngrun.work_folder()
    head = ngrun.header_lines()
    ic = vtoi_start.filter_ic(head, folder / "filter_op")
    volts = points(vdd)
    vmid = design.presets(vdd)[1]

    # tuning points, band by band and up the window: each guess from the points already run
    freqs, curves = {}, {}
    for b in range(design.BANDS):
        pts = []
        for i, vctrl in enumerate(volts):
            guess, spread = predict(freqs, volts, b, i)
            path, settle = run_tuning(head, ic, vdd, b, vctrl, folder / f"b{b}_p{i}", f"vco_b{b}_p{i}",
                                      guess / spread, guess * spread, fixed_settle=False)
            pts.append(point_figures(path, settle))
            freqs[(b, i)] = pts[-1]["f"]
        curves[b] = {key: [p[key] for p in pts] for key in pts[0]}

    # start-up
    failures = 0
    for b in START_BANDS:
        f_mid = float(np.interp(vmid, volts, curves[b]["f"]))
        for pattern in START_PATTERNS:
            sub = folder / f"start_b{b}_{pattern}"
            deck = start_deck(head, ic, vdd, b, vmid, pattern, run_length(START_SETTLE, CYCLES, f_mid), max_step(f_mid))
            ngrun.run(deck, sub, f"vco_start_b{b}_{pattern}")
            ok = start_ok(sub / "start.dat", f_mid)
            print(f"start_b{b}_{pattern} = {int(ok)}")
            failures += not ok
    return corner, volts, curves, failures


def report(corner, volts, curves, failures):
    vdd = corner["vdd"]
    v1, vmid, v2 = design.presets(vdd)
    bands = range(design.BANDS)
    window = [(min(curves[b]["f"]), max(curves[b]["f"])) for b in bands]
    spans = [(float(np.interp(v1, volts, curves[b]["f"])), float(np.interp(v2, volts, curves[b]["f"]))) for b in bands]
    lin = [measure.kvco_linearity_pct(volts, curves[b]["f"], [v1, vmid, v2]) for b in bands]
    out = {"fmin_ghz": window[0][0] / 1e9, "fmax_ghz": window[-1][1] / 1e9,
           "overlap_pct": measure.worst_overlap_pct(window), "span_overlap_pct": measure.worst_overlap_pct(spans),
           "kvco_linearity_pct": max(lin)}
    for b in bands:
        f = curves[b]["f"]
        secant = (spans[b][1] - spans[b][0]) / (v2 - v1)
        out[f"f_b{b}_lo_ghz"] = window[b][0] / 1e9
        out[f"f_b{b}_v1_ghz"] = spans[b][0] / 1e9
        out[f"f_b{b}_vmid_ghz"] = float(np.interp(vmid, volts, f)) / 1e9
        out[f"f_b{b}_v2_ghz"] = spans[b][1] / 1e9
        out[f"f_b{b}_hi_ghz"] = window[b][1] / 1e9
        out[f"tune_b{b}_pct"] = (window[b][1] / window[b][0] - 1) * 100
        out[f"kvco_over_f_b{b}_per_v"] = secant / float(np.interp(vmid, volts, f))
        out[f"kvco_linearity_b{b}_pct"] = lin[b]
    out["plan_misses"] = plan_misses(curves, volts, (v1, vmid, v2))
    for n in range(design.N_MIN, design.N_MAX + 1):
        band = plan_band(curves, n * design.FREF_HZ, volts, (v1, vmid, v2))
        if band is not None:
            out[f"plan_band_n{n}"] = band
    for target, tag in ((4.5e9, "4g5"), (3.0e9, "3g0")):
        band = plan_band(curves, target, volts, (v1, vmid, v2))
        if band is None:
            out[f"band_{tag}_found"] = 0
            continue
        c = curves[band]
        v = measure.voltage_at_frequency(volts, c["f"], target)
        slope = float(np.interp(v, volts, np.gradient(c["f"], volts)))
        out[f"band_{tag}"] = band
        out[f"vctrl_{tag}_v"] = v
        out[f"kvco_{tag}_hz_per_v"] = slope
        out[f"kvco_{tag}_ghz_per_v"] = slope / 1e9
        out[f"kvco_over_f_{tag}_per_v"] = slope / target
        idd = float(np.interp(v, volts, c["idd"]))
        out[f"idd_{tag}_ua"] = idd * 1e6
        out[f"power_{tag}_mw"] = idd * vdd * 1e3
    amps = [a for b in bands for a in curves[b]["amp"]]
    cms = [c for b in bands for c in curves[b]["cm"]]
    out["swing_min_v"] = min(amps)
    out["swing_max_v"] = max(amps)
    out["cm_min_v"] = min(cms)
    out["cm_max_v"] = max(cms)
    out["node_low_v"] = min(low for b in bands for low in curves[b]["low"])
    out["node_high_v"] = max(high for b in bands for high in curves[b]["high"])
    out["vctrl_bottom_v"], out["vctrl_top_v"] = volts[0], volts[-1]
    out["v1_v"], out["v2_v"] = v1, v2
    out["cm_start_failures"] = failures
    return out


def plot(data_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = json.loads(Path(data_path).read_text())
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for b, c in sorted(data["curves"].items(), key=lambda kv: int(kv[0])):
        ax.plot(data["points"], np.asarray(c["f"]) / 1e9, "o-", ms=3, label=f"band {b}")
    for x in (data["v1"], data["v2"]):
        ax.axvline(x, color="0.6", lw=0.8, ls=":")
    for y in (3.0, 4.5):
        ax.axhline(y, color="0.4", lw=0.8, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"klockring ring + V-to-I tuning curves, corner {data['corner']} (schematic)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)


def main(argv):
    if len(argv) == 3 and argv[0] == "--plot":
        plot(argv[1], argv[2])
        return 0
    if argv:
        print("usage: vco.py  (under signoff)  |  vco.py --plot DATA.json OUT.png", file=sys.stderr)
        return 2
    try:
        corner, volts, curves, failures = simulate()
        figures = report(corner, volts, curves, failures)
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    v1, _, v2 = design.presets(corner["vdd"])
    (ngrun.work_folder() / "tuning.json").write_text(json.dumps(
        {"corner": corner["name"], "temp": corner["temp"], "vdd": corner["vdd"], "points": volts, "v1": v1, "v2": v2,
         "curves": {str(b): c for b, c in curves.items()}}))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
