"""The ring with its negative-skewed PMOS loads against the same ring with unskewed loads.

`python3 benches/dual_delay.py --report RECORDS.toml DIR` writes the records from the
dual_delay.json that a run left under DIR and prints its tables, without simulating.
"""

import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, ngrun, pushing, vco, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402

RINGS = {"skewed": ("ring", vco.RING),
         "conventional": ("ring_noskew", ROOT / "benches" / "variants" / "ring_noskew.spice")}
CYCLES = 10
MIN_SWING = 0.1                 # V, smallest stage amplitude over a run's last third that counts as oscillating
PUBLISHED = {"f_skewed_ghz": 2.8, "f_conventional_ghz": 1.9}   # 0.25 um, 2.5 V, highest frequencies
POLARITY_BAND = 4
_PRINTED = re.compile(r"(?im)^v\((outp|outn)\)\s*=\s*(\S+)")


def control_points(vdd):
    bottom, top = design.window(vdd)
    points = {(b, "mid"): design.presets(vdd)[1] for b in range(design.BANDS)}
    points.update({(b, "top"): top for b in range(design.BANDS)})
    points[(design.BANDS - 1, "clamp")] = vdd
    return points


def polarity_deck(head, vdd, vctrl, high, low, crossed, start=()):
    """One ring_stage biased by the V-to-I, its inputs held at a ring node's high and low levels, its
    PMOS loads on the inputs with the same polarity (the conventional stage) or crossed. START: lines
    that set Newton's first guess, in place of the V-to-I's own hint."""
    skp, skn = ("inn", "inp") if crossed else ("inp", "inn")
    bits = {f"b{k}": (POLARITY_BAND >> k) & 1 for k in range(3)}
    return "\n".join([
        f"* dual_delay: polarity of the unskewed loads ({'crossed' if crossed else 'same as the inputs'})",
        *head, f"Vdd vdd 0 {vdd:.6f}", f"Vvc vctrl 0 {vctrl:.5f}", *vco.sources(vdd, **bits, en=1),
        *vco.sources(vdd, **vtoi_start.trim_levels()), vtoi_start.trim_instance(),
        "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
        f"Vip inp 0 {high:.4f}", f"Vin inn 0 {low:.4f}",
        f"Xst vdd 0 vbn vbp inp inn {skp} {skn} outp outn ring_stage",
        *(start or ["* the V-to-I's enable hint, as in its own operating-point deck",
                    ".nodeset v(xvtoi.enb)=0", ".option itl1=500"]),
        ".control", "op", "print v(outp) v(outn)", "set wr_singlescale", "set wr_vecnames", "wrdata nodes.txt all",
        "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def polarity(head, vdd, vctrl, high, low, folder):
    """Differential output (outp - outn) of the lone stage for each wiring of its loads."""
    out, start = {}, ()
    for crossed in (False, True):
        name = "crossed" if crossed else "same"
        log = ngrun.run(polarity_deck(head, vdd, vctrl, high, low, crossed, start), folder / f"polarity_{name}",
                        f"polarity_{name}")
        if not crossed:
            # The crossed stage met a singular matrix at the V-to-I's enable from the hint alone; the
            # V-to-I is the same in both, so its nodes from the first run start the second.
            table = (folder / f"polarity_{name}" / "nodes.txt").read_text()
            start = ["* first guess: the V-to-I's nodes from the stage with the loads on its inputs",
                     mismatch.nodeset_line(mismatch.last_voltages(table, "xvtoi", ("vbn", "vbp"))), ".option noopiter"]
        volts = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
        if set(volts) != {"outp", "outn"}:
            raise ngrun.SimulationFailed(f"the polarity run '{name}' printed no outp and outn")
        out[name] = volts["outp"] - volts["outn"]
    return out


def simulate(corner, folder):
    vdd = corner["vdd"]
    head = ngrun.header_lines()
    ic = vtoi_start.filter_ic(head, folder / "filter_op")
    points = control_points(vdd)
    jobs = {}
    for ring, (subckt, ring_file) in RINGS.items():
        for (band, where), vctrl in points.items():
            guess = vco.PLAN_F0 * vco.PLAN_RATIO ** band * (1.0 if ring == "skewed" else 0.7)
            name = f"{ring}_b{band}_{where}"

            def make(t_stop, band=band, vctrl=vctrl, subckt=subckt, ring_file=ring_file, name=name):
                return pushing.deck(head, ic, vdd, band, vctrl, t_stop, ring=subckt, ring_file=ring_file,
                                    title=f"dual_delay {name}")

            jobs[(ring, band, where)] = (vco.run_until, make, folder / name, f"dual_delay_{name}", guess,
                                         CYCLES, ring == "conventional")
    paths = pushing.pool_run(jobs)
    runs = {}
    for key, path in paths.items():
        figures = pushing.run_figures(path, vdd) if path is not None else None
        runs[key] = figures if figures is not None and figures["amp_end"] >= MIN_SWING else None
        if runs[key] is None and key[0] == "skewed":
            raise measure.MeasurementError(f"the ring does not oscillate at band {key[1]}, {key[2]}")

    data = measure.read_wrdata(paths[("skewed", POLARITY_BAND, "mid")])
    node = data["v(o2p)"][data["time"] >= vco.SETTLE]
    checks = polarity(head, vdd, points[(POLARITY_BAND, "mid")], float(node.max()), float(node.min()), folder)
    return points, runs, checks, (float(node.max()), float(node.min()))


def report(points, runs):
    out = {}
    for (band, where), vctrl in points.items():
        tag = f"b{band}_{where}"
        skewed, conventional = runs[("skewed", band, where)], runs[("conventional", band, where)]
        out[f"{tag}_vctrl_v"] = vctrl
        out[f"{tag}_f_skewed_ghz"] = skewed["f"] / 1e9
        out[f"{tag}_power_skewed_mw"] = skewed["power_ring"] * 1e3
        out[f"{tag}_swing_skewed_v"] = skewed["amp"]
        out[f"{tag}_conventional_oscillates"] = int(conventional is not None)
        if conventional is not None:
            out[f"{tag}_f_conventional_ghz"] = conventional["f"] / 1e9
            out[f"{tag}_power_conventional_mw"] = conventional["power_ring"] * 1e3
            out[f"{tag}_swing_conventional_v"] = conventional["amp"]
            out[f"{tag}_speedup"] = skewed["f"] / conventional["f"]
            out[f"{tag}_energy_ratio"] = (skewed["power_ring"] / skewed["f"]) / (conventional["power_ring"] / conventional["f"])
    for where in ("mid", "top"):
        ups = [out[f"b{b}_{where}_speedup"] for b in range(design.BANDS) if f"b{b}_{where}_speedup" in out]
        if ups:
            out[f"speedup_{where}_min"], out[f"speedup_{where}_max"] = min(ups), max(ups)
    out["silent_points"] = sum(1 for key, figures in runs.items() if figures is None)
    out["published_speedup"] = PUBLISHED["f_skewed_ghz"] / PUBLISHED["f_conventional_ghz"]
    return out


def main_run():
    start = time.monotonic()
    corner, folder = ngrun.corner(), ngrun.work_folder()
    commit, clean = pushing.git_state()
    points, runs, checks, levels = simulate(corner, folder)
    figures = report(points, runs)
    figures["polarity_same_out_v"] = checks["same"]
    figures["polarity_crossed_out_v"] = checks["crossed"]
    figures["polarity_input_v"] = levels[0] - levels[1]
    wall = time.monotonic() - start
    (folder / "dual_delay.json").write_text(json.dumps(
        {"corner": corner, "commit": commit, "tree_clean": clean, "wall_s": wall, "figures": figures,
         "runs": {f"{r}_b{b}_{w}": figs for (r, b, w), figs in runs.items()}}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"tree_clean = {int(clean)}")
    print(f"wall_s = {wall:.1f}")
    return 0


def load_run(folder):
    found = sorted(Path(folder).rglob("dual_delay.json"))
    if len(found) != 1:
        raise measure.MeasurementError(f"{folder} holds {len(found)} dual_delay.json files, not one")
    data = json.loads(found[0].read_text())
    for key in ("corner", "commit", "tree_clean", "wall_s", "figures"):
        if key not in data:
            raise measure.MeasurementError(f"{found[0]} lacks '{key}'")
    return data


def write_records(run, path):
    corner = run["corner"]
    lines = ["# The ring against the same ring with unskewed PMOS loads: make dual-delay (benches/dual_delay.py",
             "# under benches/datasheet_records.toml). Schematic: the same V-to-I, band codes and vctrl for both.",
             "form = \"schematic\"", f"commit = \"{run['commit']}\"",
             f"tree_clean = {'true' if run['tree_clean'] else 'false'}",
             f"corner = \"{corner['name']}\"", f"vdd = {corner['vdd']}", f"temp = {corner['temp']}",
             f"wall_s = {run['wall_s']:.0f}", "", "[figures]"]
    lines += [f"{k} = {pushing.toml_value(v)}" for k, v in run["figures"].items()]
    Path(path).write_text("\n".join(lines) + "\n")


def tables(run):
    figures = run["figures"]
    rows = ["| band | where | vctrl (V) | f skewed (GHz) | f conventional (GHz) | speed-up | P skewed (mW) "
            "| P conventional (mW) | energy per cycle, skewed/conventional |", "|---|---|---|---|---|---|---|---|---|"]
    for key in figures:
        found = re.fullmatch(r"b(\d)_(mid|top|clamp)_vctrl_v", key)
        if not found:
            continue
        tag = f"b{found.group(1)}_{found.group(2)}"
        if figures[f"{tag}_conventional_oscillates"]:
            conv = (f"{figures[f'{tag}_f_conventional_ghz']:.3f} | {figures[f'{tag}_speedup']:.3f} | "
                    f"{figures[f'{tag}_power_skewed_mw']:.3f} | {figures[f'{tag}_power_conventional_mw']:.3f} | "
                    f"{figures[f'{tag}_energy_ratio']:.3f}")
        else:
            conv = f"no oscillation | | {figures[f'{tag}_power_skewed_mw']:.3f} | | "
        rows.append(f"| {found.group(1)} | {found.group(2)} | {figures[key]:.3f} | {figures[f'{tag}_f_skewed_ghz']:.3f} | {conv} |")
    return "\n".join(rows)


def main(argv):
    if argv and argv[0] == "--report":
        if len(argv) != 3:
            print("usage: dual_delay.py --report RECORDS.toml DIR", file=sys.stderr)
            return 2
        try:
            run = load_run(argv[2])
        except (measure.MeasurementError, json.JSONDecodeError) as error:
            print(f"dual-delay report failed: {error}", file=sys.stderr)
            return 1
        write_records(run, argv[1])
        print(tables(run))
        return 0
    if argv:
        print("usage: dual_delay.py  (under signoff)  |  dual_delay.py --report RECORDS.toml DIR", file=sys.stderr)
        return 2
    try:
        return main_run()
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"dual_delay bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
