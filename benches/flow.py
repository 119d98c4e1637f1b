"""The logic's flow bench: klockring_ctrl through the stock OpenROAD flow, then its routed result."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = "flow/config.mk"
SDC = "flow/klockring_ctrl.sdc"
CORNERS = ("slow", "fast")
VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
TIMING_KEYS = ("corner", "setup_s", "hold_s", "cells", "cell_area_um2", "core_area_um2", "die_area_um2")
# A slack this large is OpenSTA's mark for a path that nothing constrains.
UNTIMED_S = 1e-6


class FlowError(Exception):
    pass


def flow_variables(text):
    """{NAME: value} from the lines 'NAME: value' that the flow's print-NAME targets write."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return found


def parse_timing(text):
    """One corner's session output: {'corner', 'setup_ns', 'hold_ns', 'cells', areas in um2}."""
    values = {}
    for line in text.splitlines():
        if line.startswith("flow_timing "):
            parts = line.split()
            if len(parts) != 3:
                raise FlowError(f"unreadable line in the timing session: {line!r}")
            values[parts[1]] = parts[2]
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"the timing session printed no {', '.join(missing)}")
    try:
        result = {"corner": values["corner"],
                  "setup_ns": float(values["setup_s"]) * 1e9,
                  "hold_ns": float(values["hold_s"]) * 1e9,
                  "cells": int(values["cells"]),
                  "cell_area_um2": float(values["cell_area_um2"]),
                  "core_area_um2": float(values["core_area_um2"]),
                  "die_area_um2": float(values["die_area_um2"])}
    except ValueError as error:
        raise FlowError(f"unreadable figure in the timing session: {error}") from None
    for key in ("setup_ns", "hold_ns"):
        if not abs(result[key]) < UNTIMED_S * 1e9:
            raise FlowError(f"{key} at {result['corner']} is {result[key]:g} ns: no constrained path")
    if result["cells"] <= 0 or result["cell_area_um2"] <= 0 or result["core_area_um2"] <= 0:
        raise FlowError(f"the routed block at {result['corner']} has no cells or no core")
    return result


def worst(corners):
    """Worst setup and hold slack (ns) over CORNERS, a list of parse_timing results, which must cover CORNERS."""
    names = sorted(c["corner"] for c in corners)
    if names != sorted(CORNERS):
        raise FlowError(f"timing read at corners {names}, not {sorted(CORNERS)}")
    return min(c["setup_ns"] for c in corners), min(c["hold_ns"] for c in corners)


def route_violations(report, log):
    """Violations left by detailed routing: the DRC report's entries, checked against the router's last count."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise FlowError("the detailed router's DRC report has text but no violation entries")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command)} exited {done.returncode} (see {log})")
    return Path(log).read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # Flow, from an empty build so that every input counts
    shutil.rmtree(ROOT / "build" / "flow", ignore_errors=True)
    run(["flow/run.sh"], work / "flow.log")
    minutes = (time.time() - start) / 60
    make = ["make", "-s", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}"]
    variables = flow_variables(run(make + [f"print-{name}" for name in VARIABLES], work / "variables.log"))
    results = ROOT / variables["RESULTS_DIR"]
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {results / name}")

    # Timing, one corner a session
    corners = []
    for corner in CORNERS:
        env = dict(os.environ, FLOW_LIBS=variables[f"{corner.upper()}_LIB_FILES"], FLOW_CORNER=corner,
                   FLOW_RESULTS=str(results), FLOW_SDC=SDC)
        text = run(["openroad", "-no_init", "-exit", "benches/flow_timing.tcl"], work / f"timing_{corner}.log", env)
        corners.append(parse_timing(text))
    setup, hold = worst(corners)

    # Routing
    report = ROOT / variables["REPORTS_DIR"] / "5_route_drc.rpt"
    router_log = ROOT / variables["LOG_DIR"] / "5_2_route.log"
    for path in (report, router_log):
        if not path.is_file():
            raise FlowError(f"the flow finished without {path}")
    violations = route_violations(report.read_text(errors="replace"), router_log.read_text(errors="replace"))

    slow = next(c for c in corners if c["corner"] == "slow")
    for c in corners:
        print(f"setup_slack_{c['corner']}_ns = {c['setup_ns']:.4f}")
        print(f"hold_slack_{c['corner']}_ns = {c['hold_ns']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {slow['cell_area_um2']:.2f}")
    print(f"cells = {slow['cells']}")
    print(f"core_area_um2 = {slow['core_area_um2']:.2f}")
    print(f"die_area_um2 = {slow['die_area_um2']:.2f}")
    print(f"utilisation_pct = {100 * slow['cell_area_um2'] / slow['core_area_um2']:.1f}")
    print(f"flow_minutes = {minutes:.2f}")
    ngrun.print_cost()
    print(f"flow_cores = {os.environ.get('FLOW_CORES', 4)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
