"""Supply pushing of the ring in every band, and at the two lock points of the frequency plan's ends.

`python3 benches/pushing.py --report RECORDS.toml PLOT.png DIR...` writes the records and the plot
from the pushing.json that runs left under each DIR, without simulating.
"""

import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun, vco, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402

SUPPLY_STEP = 0.05              # of the corner's vdd, each way
VCTRL_STEP = 0.010              # V, each way, for the local Kvco
RIPPLE_V = 1e-3                 # supply and vctrl ripple for the spur figures
RIPPLE_HZ = design.FREF_HZ
CYCLES = 12                     # cycles measured after vco.SETTLE in each pushing run
WORKERS = 3                     # ngspice runs at once
TARGETS = {"4g5": 4.5e9, "3g0": 3.0e9}

# runs at each point: supply (-1, 0, +1 steps), vbf from the op at that supply or held at nominal, vctrl offset
RUNS = {
    "nom": (0, False, 0.0),
    "low": (-1, False, 0.0),
    "high": (1, False, 0.0),
    "low_held": (-1, True, 0.0),
    "high_held": (1, True, 0.0),
    "vc_dn": (0, False, -VCTRL_STEP),
    "vc_up": (0, False, VCTRL_STEP),
}


def deck(head, ic, supply, band, vctrl, t_stop, ring="ring", ring_file=vco.RING, title="pushing"):
    """The vco bench's oscillator (V-to-I, ring, D2S and its loads) with every block on SUPPLY.

    The D2S and its loads keep their own source (vdd2) at the same voltage, so that the ring's and
    the V-to-I's current reads apart from theirs."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    loads = [f"Vdd2 vdd2 0 {supply:.6f}" if line.startswith("Vdd2 ") else line for line in vco.load_lines()]
    lines = [f"* {title}: band {band}, vctrl {vctrl:.5f} V, supply {supply:.5f} V", *head,
             f".include \"{ring_file}\"",
             f"Vdd vdd 0 {supply:.6f}",
             f"Vvc vcs 0 {vctrl:.5f}", "Rvc vcs vctrl {3.6k*rscale}", "Cvc vctrl 0 {1.9p*cscale}",
             *vco.sources(supply, **bits, en=1), *vco.sources(supply, **vtoi_start.trim_levels()),
             vtoi_start.trim_instance(),
             "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
             f"Xring vdd 0 vbn vbp {' '.join(vco.NODES)} {ring}",
             *vco.wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS), *loads, ic,
             f".ic v(vctrl)={vctrl:.5f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran 1p {t_stop:.4g} 0 1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata point.dat " + " ".join(f"v({n})" for n in vco.NODES) + " i(vdd) i(vdd2)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_figures(path, supply):
    """Frequency, smallest stage amplitude, and the power of ring and V-to-I (vdd) and of the D2S
    and its loads (vdd2), averaged over whole cycles after vco.SETTLE."""
    data = measure.read_wrdata(path)
    t = data["time"]
    diff = [data[f"v(o{k}p)"] - data[f"v(o{k}n)"] for k in range(4)]
    freq = measure.frequency(t, diff[2], 0.0, t_from=vco.SETTLE, min_cycles=vco.CYCLES)
    edges = measure.crossings(t, diff[2], 0.0, "rise")
    edges = edges[edges >= vco.SETTLE]
    span = (t >= edges[0]) & (t <= edges[-1])

    def mean_current(column):
        return -float(np.trapezoid(data[column][span], t[span]) / (edges[-1] - edges[0]))

    tail = t >= t[-1] - (t[-1] - vco.SETTLE) / 3
    amp_end = min(float(np.ptp(d[tail])) / 2 for d in diff)
    return {"f": freq, "amp": min(measure.peak_to_peak(t, d, vco.SETTLE) / 2 for d in diff), "amp_end": amp_end,
            "power_ring": mean_current("i(vdd)") * supply, "power_d2s": mean_current("i(vdd2)") * supply}


def pool_run(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def tuning_curves(head, ic, vdd, folder):
    """The vco bench's tuning curves at the corner, run as that bench runs them."""
    volts = vco.points(vdd)
    paths = {}
    for first in (True, False):
        guess = {b: vco.PLAN_F0 * vco.PLAN_RATIO ** b if first else
                 vco.point_figures(paths[f"b{b}_p0"], vco.SETTLE)["f"] for b in range(design.BANDS)}
        paths.update(pool_run({
            f"b{b}_p{i}": (vco.run_point, head, ic, vdd, b, volts[i], folder / f"curve_b{b}_p{i}",
                           f"curve_b{b}_p{i}", guess[b])
            for b in range(design.BANDS) for i in (range(1) if first else range(1, len(volts)))}))
    curves = {}
    for b in range(design.BANDS):
        pts = [vco.point_figures(paths[f"b{b}_p{i}"], vco.SETTLE) for i in range(len(volts))]
        curves[b] = {"f": [p["f"] for p in pts], "idd": [p["idd"] for p in pts]}
    return volts, curves


def lock_points(vdd, volts, curves):
    """Each band at Vmid, and the bands and control voltages of the plan's ends as the vco bench finds them."""
    v1, vmid, v2 = design.presets(vdd)
    points = {f"b{b}": (b, vmid) for b in range(design.BANDS)}
    for tag, target in TARGETS.items():
        band = vco.plan_band(curves, target, volts, (v1, vmid, v2))
        if band is None:
            raise measure.MeasurementError(f"no band's V1..V2 span holds {target / 1e9:g} GHz at this corner")
        points[tag] = (band, measure.voltage_at_frequency(volts, curves[band]["f"], target))
    return points


def simulate(corner, folder):
    vdd = corner["vdd"]
    head = ngrun.header_lines()
    supplies = {step: vdd * (1 + step * SUPPLY_STEP) for step in (-1, 0, 1)}
    ics = {step: vtoi_start.filter_ic(head, folder / f"filter_op_{step:+d}", supply=f"{supplies[step]:.6f}")
           for step in supplies}
    volts, curves = tuning_curves(head, ics[0], vdd, folder)
    points = lock_points(vdd, volts, curves)

    jobs = {}
    for tag, (band, vctrl) in points.items():
        guess = 0.8 * float(np.interp(vctrl, volts, curves[band]["f"]))
        for run, (step, held, offset) in RUNS.items():
            supply, ic = supplies[step], ics[0 if held else step]

            def make(t_stop, ic=ic, supply=supply, band=band, v=vctrl + offset, name=f"{tag}_{run}"):
                return deck(head, ic, supply, band, v, t_stop, title=f"pushing {name}")

            jobs[(tag, run)] = (vco.run_until, make, folder / f"{tag}_{run}", f"pushing_{tag}_{run}", guess, CYCLES)
    paths = pool_run(jobs)
    runs = {key: run_figures(path, supplies[RUNS[key[1]][0]]) for key, path in paths.items()}
    return supplies, volts, curves, points, runs


def point_report(supplies, volts, curves, band, vctrl, runs):
    """Pushing, gain and spur figures of one point from its runs (keyed by RUNS' names)."""
    v = [supplies[-1], supplies[0], supplies[1]]
    f = {run: runs[run]["f"] for run in RUNS}
    settled = measure.supply_pushing(v, [f["low"], f["nom"], f["high"]])
    held = measure.supply_pushing(v, [f["low_held"], f["nom"], f["high_held"]])
    kvco = (f["vc_up"] - f["vc_dn"]) / (2 * VCTRL_STEP)
    if not kvco > 0:
        raise measure.MeasurementError(f"the frequency does not rise with vctrl at band {band}, {vctrl:.4f} V")
    curve = curves[band]["f"]
    out = {"band": band, "vctrl_v": vctrl, "f_ghz": f["nom"] / 1e9,
           "f_low_ghz": f["low"] / 1e9, "f_high_ghz": f["high"] / 1e9,
           "f_low_held_ghz": f["low_held"] / 1e9, "f_high_held_ghz": f["high_held"] / 1e9,
           "power_ring_mw": runs["nom"]["power_ring"] * 1e3, "power_d2s_mw": runs["nom"]["power_d2s"] * 1e3,
           "swing_v": runs["nom"]["amp"]}
    for name, push in (("", settled), ("_held", held)):
        out[f"kvdd{name}_ghz_per_v"] = push["central"] / 1e9
        out[f"kvdd{name}_below_ghz_per_v"] = push["below"] / 1e9
        out[f"kvdd{name}_above_ghz_per_v"] = push["above"] / 1e9
        out[f"kvdd{name}_pct_per_v"] = push["pct_per_v"]
        out[f"kvdd{name}_over_kvco"] = push["central"] / kvco
        out[f"spur_vdd{name}_dbc"] = measure.pushing_spur_dbc(push["central"], RIPPLE_V, RIPPLE_HZ)
        # Where the pushing changes sign the central slope nears zero and its spur means little; the
        # steeper one-sided slope bounds it.
        steepest = max((push[k] for k in ("central", "below", "above")), key=abs)
        out[f"spur_vdd{name}_bound_dbc"] = measure.pushing_spur_dbc(steepest, RIPPLE_V, RIPPLE_HZ)
    out["kvco_ghz_per_v"] = kvco / 1e9
    out["kvco_pct_per_v"] = kvco / f["nom"] * 100
    out["kvco_curve_ghz_per_v"] = float(np.interp(vctrl, volts, np.gradient(curve, volts))) / 1e9
    out["spur_vctrl_dbc"] = measure.fm_spur_dbc(kvco, RIPPLE_V, RIPPLE_HZ)
    # slow supply drift after calibration that the loop can follow before vctrl leaves the window
    bottom, top = design.window(supplies[0])
    out["drift_to_window_mv"] = min(vctrl - bottom, top - vctrl) / abs(out["kvdd_over_kvco"]) * 1e3
    return out


def summary(report):
    bands = [report[f"b{b}"] for b in range(design.BANDS)]
    out = {}
    for key in ("kvdd_ghz_per_v", "kvdd_pct_per_v", "kvdd_over_kvco", "spur_vdd_dbc", "spur_vdd_bound_dbc",
                "kvdd_held_ghz_per_v", "kvdd_held_pct_per_v", "kvdd_held_over_kvco", "spur_vdd_held_dbc",
                "spur_vdd_held_bound_dbc", "spur_vctrl_dbc", "drift_to_window_mv"):
        values = [b[key] for b in bands]
        out[f"{key}_min"], out[f"{key}_max"] = min(values), max(values)
    return out


def git_state():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no") == ""


def main_run():
    start = time.monotonic()
    corner, folder = ngrun.corner(), ngrun.work_folder()
    commit, clean = git_state()
    supplies, volts, curves, points, runs = simulate(corner, folder)
    report = {tag: point_report(supplies, volts, curves, band, vctrl,
                                {run: runs[(tag, run)] for run in RUNS})
              for tag, (band, vctrl) in points.items()}
    totals = summary(report)
    wall = time.monotonic() - start
    (folder / "pushing.json").write_text(json.dumps(
        {"corner": corner, "commit": commit, "tree_clean": clean, "wall_s": wall,
         "supplies": [supplies[-1], supplies[0], supplies[1]], "points": report, "summary": totals,
         "curves": {"volts": volts, "f": {str(b): c["f"] for b, c in curves.items()}}}, indent=1))
    for tag, figures in report.items():
        for name, value in figures.items():
            print(f"{tag}_{name} = {value:.6g}")
    for name, value in totals.items():
        print(f"{name} = {value:.6g}")
    print(f"tree_clean = {int(clean)}")
    print(f"wall_s = {wall:.1f}")
    return 0


# records and plot

def load_runs(folders):
    runs = {}
    for folder in folders:
        found = sorted(Path(folder).rglob("pushing.json"))
        if len(found) != 1:
            raise measure.MeasurementError(f"{folder} holds {len(found)} pushing.json files, not one")
        data = json.loads(found[0].read_text())
        for key in ("corner", "commit", "tree_clean", "wall_s", "supplies", "points", "summary"):
            if key not in data:
                raise measure.MeasurementError(f"{found[0]} lacks '{key}'")
        runs[data["corner"]["name"]] = data
    return runs


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    return json.dumps(value)


def write_records(runs, path):
    commits = sorted({r["commit"] for r in runs.values()})
    lines = ["# Supply pushing of the ring by band: make pushing (benches/pushing.py under",
             "# benches/datasheet_records.toml), one signoff sim a corner. Schematic: V-to-I, ring, D2S and its",
             "# loads in transistors on the stepped supply, vctrl held at its absolute value through the filter's R and C.",
             f"form = \"schematic\"", f"commit = {toml_value(', '.join(commits))}",
             f"tree_clean = {toml_value(all(r['tree_clean'] for r in runs.values()))}",
             f"supply_step = {SUPPLY_STEP}", f"vctrl_step_v = {VCTRL_STEP}",
             f"ripple_v = {RIPPLE_V}", f"ripple_hz = {RIPPLE_HZ:.4g}", ""]
    for name, run in runs.items():
        corner = run["corner"]
        lines += [f"[{name}]", f"vdd = {corner['vdd']}", f"temp = {corner['temp']}",
                  "supplies_v = [" + ", ".join(f"{v:.5f}" for v in run["supplies"]) + "]",
                  f"wall_s = {run['wall_s']:.0f}", ""]
        lines += [f"[{name}.summary]", *(f"{k} = {toml_value(v)}" for k, v in run["summary"].items()), ""]
        for tag, figures in run["points"].items():
            lines += [f"[{name}.{tag}]", *(f"{k} = {toml_value(v)}" for k, v in figures.items()), ""]
    Path(path).write_text("\n".join(lines))


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8.4, 3.4), sharex=True)
    bands = list(range(design.BANDS))
    styles = {"tt": "C0", "ss": "C3", "ff": "C2"}
    for name, run in runs.items():
        pts = [run["points"][f"b{b}"] for b in bands]
        color = styles.get(name, "k")
        for ax, key in zip(axes, ("kvdd_pct_per_v", "kvdd_held_pct_per_v")):
            ax.plot(bands, [p[key] for p in pts], "o-", ms=3, color=color, label=f"{name} Kvdd/f")
            ax.plot(bands, [p["kvco_pct_per_v"] for p in pts], ":", color=color, lw=0.9, label=f"{name} Kvco/f")
    axes[0].set_title("settled bias (slow supply change)", fontsize=9)
    axes[1].set_title("bias filter holding (ripple well above 8 kHz)", fontsize=9)
    for ax in axes:
        ax.set_xlabel("band at its Vmid")
        ax.grid(alpha=0.3)
        ax.axhline(0, color="0.5", lw=0.6)
    axes[0].set_ylabel("%/V")
    axes[1].legend(fontsize=6.5, ncol=2)
    commits = ", ".join(sorted({r["commit"] for r in runs.values()}))
    fig.suptitle(f"klockring ring supply pushing by band, schematic (commit {commits})", fontsize=9.5)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def tables(runs):
    """Markdown tables of the records, for the document."""
    rows = []
    for name, run in runs.items():
        rows += [f"\n{name} ({run['corner']['vdd']} V, {run['corner']['temp']:g} C), commit {run['commit']}, "
                 f"{run['wall_s'] / 60:.0f} min\n",
                 "| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) "
                 "| Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        for tag, p in run["points"].items():
            rows.append(f"| {tag} | {p['band']} | {p['vctrl_v']:.3f} | {p['f_ghz']:.3f} | {p['kvdd_ghz_per_v']:.2f} | "
                        f"{p['kvdd_below_ghz_per_v']:.2f} / {p['kvdd_above_ghz_per_v']:.2f} | {p['kvdd_pct_per_v']:.0f} | "
                        f"{p['kvco_ghz_per_v']:.2f} | {p['kvco_pct_per_v']:.0f} | {p['kvdd_over_kvco']:.2f} | "
                        f"{p['drift_to_window_mv']:.0f} |")
        rows += ["", "| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) "
                 "| spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for tag, p in run["points"].items():
            rows.append(f"| {tag} | {p['kvdd_held_ghz_per_v']:.2f} | {p['kvdd_held_below_ghz_per_v']:.2f} / "
                        f"{p['kvdd_held_above_ghz_per_v']:.2f} | {p['kvdd_held_pct_per_v']:.1f} | "
                        f"{p['kvdd_held_over_kvco']:.2f} | {p['spur_vdd_dbc']:.1f} | {p['spur_vdd_held_dbc']:.1f} | "
                        f"{p['spur_vdd_held_bound_dbc']:.1f} | {p['spur_vctrl_dbc']:.1f} |")
    return "\n".join(rows)


def main(argv):
    if argv and argv[0] == "--report":
        if len(argv) < 4:
            print("usage: pushing.py --report RECORDS.toml PLOT.png DIR...", file=sys.stderr)
            return 2
        try:
            runs = load_runs(argv[3:])
        except (measure.MeasurementError, json.JSONDecodeError) as error:
            print(f"pushing report failed: {error}", file=sys.stderr)
            return 1
        write_records(runs, argv[1])
        plot(runs, argv[2])
        print(tables(runs))
        return 0
    if argv:
        print("usage: pushing.py  (under signoff)  |  pushing.py --report RECORDS.toml PLOT.png DIR...", file=sys.stderr)
        return 2
    try:
        return main_run()
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
