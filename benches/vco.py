"""The oscillator bench: tuning curves of the ring and its V-to-I in every band, and the ring's start-up.

Signoff runs this as the `vco` bench at each corner, with the cells ring_stage, vtoi and d2s (the ring
itself is analog/ring.spice, included by path). Plain ngspice decks, each written into $SIGNOFF_DIR:

- vco_bK_pI (K = 0..7, I = 0..6): the V-to-I in band K driving the ring; vctrl from a bench source
  through the loop filter's 3.6 kohm into 1.9 pF (its C2), the band bits and en from bench sources through 1 kohm, like
  a driving gate. Stage 3's outputs drive the D2S, as in the analog top. The D2S output carries 1 fF
  for the next stages' input and its wire. Seven control voltages over the window (bottom, V1, three between,
  V2, top), one deck and transient each. Every run starts with `uic` (no operating point: at ff the
  ring's operating point did not always converge), vctrl at its value and a differential kick on
  stage 0, so that the V-to-I and the ring settle from zero within 1.5 ns.
  Each point gives the frequency of stage 2's differential output, the smallest differential
  amplitude of the four stages, the ring nodes' common mode and the supply current of ring and V-to-I.
- vco_start_bK_PATTERN (K = 0 and 7, at Vmid): the ring started, with no kick, from outputs that are
  equal in each stage (`uic`, every other node at zero, vctrl at Vmid): all at one level, at zero
  (the supply just up), alternating high and low by stage, and the two 90-degree common-mode
  patterns (high, mid, low, mid and high, high, low, low).
  Each run lasts 2 ns plus 7 cycles at the plan's frequency; a start passes when, after 2 ns, every
  stage shows a differential oscillation within 5 % of the band's frequency at Vmid with at least
  0.3 V of differential amplitude.

Figures: fmin_ghz (lowest of band 0 over the window), fmax_ghz (highest of band 7), overlap_pct (worst
adjacent overlap over the window), span_overlap_pct (worst over V1..V2), kvco_linearity_pct (worst
band: local gain at V1, Vmid and V2 against the V1..V2 secant), per-band lines, the band and gain at
4.5 GHz and 3.0 GHz, the supply current and power of ring and V-to-I at 4.5 GHz, the swing and common
mode of the ring nodes, and cm_start_failures. The run exits non-zero when a simulation fails.

`python3 benches/vco.py --plot DATA.json OUT.png` draws the tuning curves that a run left in
$SIGNOFF_DIR/tuning.json, without simulating.
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402
from model import design, measure  # noqa: E402

RING = ROOT / "analog" / "ring.spice"
NODES = ["o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
BOTTOM, TOP = design.VCTRL_BOTTOM, design.VCTRL_TOP
V1, V2, VMID = design.V1, design.V2, design.VMID
POINTS = [BOTTOM, V1, (V1 + VMID) / 2, VMID, (VMID + V2) / 2, V2, TOP]
SETTLE = 1.5e-9                 # s: the ring and its bias settle from the kick within this
CYCLES = 7                      # cycles measured after SETTLE (at the plan's frequency, so more at a fast corner)
PLAN_F0, PLAN_RATIO = 2.1e9, 1.14
START_LEVELS = {"hi": 0.45, "mid": 0.25, "lo": 0.05}
START_PATTERNS = {
    "equal": ["mid"] * 4,
    "zero": [None] * 4,
    "alternating": ["hi", "lo", "hi", "lo"],
    "cm90": ["hi", "mid", "lo", "mid"],
    "cm90sq": ["hi", "hi", "lo", "lo"],
}
START_BANDS = (0, 7)
START_SETTLE = 2.0e-9           # s: a start-up run is judged after this, over 7 cycles at the plan frequency
WORKERS = 2                     # ngspice runs at once


def tstop(band):
    return SETTLE + CYCLES / (PLAN_F0 * PLAN_RATIO ** band)


def start_time(band):
    return START_SETTLE + 7 / (PLAN_F0 * PLAN_RATIO ** band)


def wire(*nets):
    return [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]


def sources(vdd, **levels):
    """Static logic inputs: a bench source through 1 kohm for each, like a driving gate."""
    return [f"V{name} {name}_s 0 {vdd * level:.4g}\nR{name} {name}_s {name} 1k" for name, level in levels.items()]


def load_lines():
    """Stage 3's outputs into the D2S, as in the analog top; its output carries the next stages' input."""
    return ["* stage 3 drives the output D2S; its output carries the output buffer's input and wire (1 fF)",
            "Vdd2 vdd2 0 {vdd}", "Xd2s vdd2 0 o3p o3n dout d2s", "Cdout dout 0 {1f*cscale}", *wire("dout")]


def bench_lines(head, vdd, band, vctrl):
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    return [*head, f".include \"{RING}\"",
            "Vdd vdd 0 {vdd}",
            f"Vvc vcs 0 {vctrl:.4f}", "Rvc vcs vctrl {3.6k*rscale}", "Cvc vctrl 0 {1.9p*cscale}",
            *sources(vdd, **bits, en=1),
            "Xvtoi vdd 0 vctrl b0 b1 b2 en vbn vbp vtoi",
            "Xring vdd 0 vbn vbp " + " ".join(NODES) + " ring",
            *wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp"), *load_lines()]


def tuning_deck(head, vdd, band, index):
    vctrl = POINTS[index]
    lines = [f"* vco: band {band}, tuning point {index} (vctrl {vctrl:.3f} V)", *bench_lines(head, vdd, band, vctrl),
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran 1p {tstop(band):.4g} 0 1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata point.dat " + " ".join(f"v({n})" for n in NODES) + " i(vdd)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(head, vdd, band, pattern):
    levels = START_PATTERNS[pattern]
    if levels[0] is None:
        ic = " ".join(f"v({n})=0" for n in NODES)
    else:
        ic = " ".join(f"v(o{k}{s})={START_LEVELS[levels[k]]}" for k in range(4) for s in "pn")
    ic += f" v(vctrl)={VMID:.4f}"
    lines = [f"* vco: start-up of band {band} at Vmid from the pattern '{pattern}' (both outputs of each stage equal)",
             *bench_lines(head, vdd, band, VMID), f".ic {ic}", f".tran 1p {start_time(band):.4g} 0 1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata start.dat " + " ".join(f"v({n})" for n in NODES), "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_figures(path, t_from):
    """Frequency, smallest differential amplitude, common mode and supply current of one tuning point."""
    data = measure.read_wrdata(path)
    t = data["time"]
    diff = [data[f"v(o{k}p)"] - data[f"v(o{k}n)"] for k in range(4)]
    freq = measure.frequency(t, diff[2], 0.0, t_from=t_from)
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
    t_from = START_SETTLE
    for k in range(4):
        diff = data[f"v(o{k}p)"] - data[f"v(o{k}n)"]
        try:
            freq = measure.frequency(t, diff, 0.0, t_from=t_from)
        except measure.MeasurementError:
            return False
        if abs(freq / f_ref - 1) > 0.05 or measure.peak_to_peak(t, diff, t_from) / 2 < 0.3:
            return False
    return True


def plan_band(curves, target):
    """The band that band search picks for TARGET: its V1..V2 span holds it, its Vmid frequency is nearest."""
    held = [b for b, c in curves.items() if np.interp(V1, POINTS, c["f"]) <= target <= np.interp(V2, POINTS, c["f"])]
    if not held:
        return None
    return min(held, key=lambda b: abs(np.interp(VMID, POINTS, curves[b]["f"]) - target))


def simulate():
    corner = ngrun.corner()
    vdd, folder = corner["vdd"], ngrun.work_folder()
    head = ngrun.header_lines()
    jobs = {f"vco_b{b}_p{i}": (folder / f"b{b}_p{i}", tuning_deck(head, vdd, b, i))
            for b in range(design.BANDS) for i in range(len(POINTS))}
    for b in START_BANDS:
        for pattern in START_PATTERNS:
            jobs[f"vco_start_b{b}_{pattern}"] = (folder / f"start_b{b}_{pattern}", start_deck(head, vdd, b, pattern))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(ngrun.run, deck, sub, name) for name, (sub, deck) in jobs.items()}
        for future in futures.values():
            future.result()

    curves = {}
    for b in range(design.BANDS):
        pts = [point_figures(folder / f"b{b}_p{i}" / "point.dat", SETTLE) for i in range(len(POINTS))]
        curves[b] = {key: [p[key] for p in pts] for key in pts[0]}
    failures = 0
    for b in START_BANDS:
        f_ref = float(np.interp(VMID, POINTS, curves[b]["f"]))
        for pattern in START_PATTERNS:
            ok = start_ok(folder / f"start_b{b}_{pattern}" / "start.dat", f_ref)
            print(f"start_b{b}_{pattern} = {int(ok)}")
            failures += not ok
    return corner, curves, failures


def report(corner, curves, failures):
    bands = range(design.BANDS)
    window = [(min(curves[b]["f"]), max(curves[b]["f"])) for b in bands]
    spans = [(float(np.interp(V1, POINTS, curves[b]["f"])), float(np.interp(V2, POINTS, curves[b]["f"]))) for b in bands]
    lin = [measure.kvco_linearity_pct(POINTS, curves[b]["f"], [V1, VMID, V2]) for b in bands]
    out = {"fmin_ghz": window[0][0] / 1e9, "fmax_ghz": window[-1][1] / 1e9,
           "overlap_pct": measure.worst_overlap_pct(window), "span_overlap_pct": measure.worst_overlap_pct(spans),
           "kvco_linearity_pct": max(lin)}
    for b in bands:
        f = curves[b]["f"]
        secant = (spans[b][1] - spans[b][0]) / (V2 - V1)
        out[f"f_b{b}_lo_ghz"] = window[b][0] / 1e9
        out[f"f_b{b}_v1_ghz"] = spans[b][0] / 1e9
        out[f"f_b{b}_vmid_ghz"] = float(np.interp(VMID, POINTS, f)) / 1e9
        out[f"f_b{b}_v2_ghz"] = spans[b][1] / 1e9
        out[f"f_b{b}_hi_ghz"] = window[b][1] / 1e9
        out[f"tune_b{b}_pct"] = (window[b][1] / window[b][0] - 1) * 100
        out[f"kvco_over_f_b{b}_per_v"] = secant / float(np.interp(VMID, POINTS, f))
        out[f"kvco_linearity_b{b}_pct"] = lin[b]
    for target, tag in ((4.5e9, "4g5"), (3.0e9, "3g0")):
        band = plan_band(curves, target)
        if band is None:
            out[f"band_{tag}_found"] = 0
            continue
        c = curves[band]
        v = measure.voltage_at_frequency(POINTS, c["f"], target)
        slope = float(np.interp(v, POINTS, np.gradient(c["f"], POINTS)))
        out[f"band_{tag}"] = band
        out[f"vctrl_{tag}_v"] = v
        out[f"kvco_{tag}_hz_per_v"] = slope
        out[f"kvco_{tag}_ghz_per_v"] = slope / 1e9
        out[f"kvco_over_f_{tag}_per_v"] = slope / target
        idd = float(np.interp(v, POINTS, c["idd"]))
        out[f"idd_{tag}_ua"] = idd * 1e6
        out[f"power_{tag}_mw"] = idd * corner["vdd"] * 1e3
    amps = [a for b in bands for a in curves[b]["amp"]]
    cms = [c for b in bands for c in curves[b]["cm"]]
    out["swing_min_v"] = min(amps)
    out["swing_max_v"] = max(amps)
    out["cm_min_v"] = min(cms)
    out["cm_max_v"] = max(cms)
    out["node_low_v"] = min(l for b in bands for l in curves[b]["low"])
    out["node_high_v"] = max(h for b in bands for h in curves[b]["high"])
    out["vctrl_bottom_v"], out["vctrl_top_v"] = BOTTOM, TOP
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
        corner, curves, failures = simulate()
        figures = report(corner, curves, failures)
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    (ngrun.work_folder() / "tuning.json").write_text(json.dumps(
        {"corner": corner["name"], "points": POINTS, "v1": V1, "v2": V2,
         "curves": {str(b): c for b, c in curves.items()}}))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
