"""The logic bench: klockring_ctrl in Icarus, driven by cocotb around the model's plant."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import case_list as cases  # noqa: E402
from benches import ngrun  # noqa: E402

SOURCES = ["reset_sync", "fb_edge_counter", "gray_sync", "edge_window", "lock_detector",
           "gain_calibration", "ctrl_registers", "ctrl_sequencer", "centring", "klockring_ctrl"]
TOP = "klockring_ctrl"
TIMESCALE = ("1ns", "1ps")


def simulate(work, testcase=None):
    """Builds and runs the bench; returns {case: result} from the records the bench wrote."""
    from cocotb_tools.runner import get_runner

    results = work / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "logic" / f"{name}.sv" for name in SOURCES], hdl_toplevel=TOP,
                 build_args=["-g2012"], build_dir=work / "sim_build", timescale=TIMESCALE, always=True,
                 log_file=work / "build.log")
    runner.test(test_module="test_klockring_ctrl", hdl_toplevel=TOP, test_dir=ROOT / "logic" / "tb",
                build_dir=work / "sim_build", timescale=TIMESCALE, seed=1, testcase=testcase,
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": str(ROOT)},
                results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    if not results.exists():
        raise RuntimeError(f"the simulation wrote no results (see {work / 'sim.log'})")
    records = {}
    for line in results.read_text().splitlines():
        record = json.loads(line)
        records[record["case"]] = record
    return records


def figures(records, expected=cases.CASES):
    """The bench's figures from its case records; a missing case means the run did not finish."""
    missing = [name for name in expected if name not in records]
    if missing:
        raise RuntimeError(f"the simulation ended before cases {', '.join(missing)}")
    failed = [name for name in expected if records[name]["failures"]]
    flagged = lambda names: int(all(not records[n]["failures"] and records[n].get("flagged") == 1 for n in names))
    return {
        "failures": len(failed),
        "out_of_band_flagged": flagged(cases.OUT_OF_BAND),
        "cal_fail_flagged": flagged(cases.CAL_FAIL),
        "reset_unknowns": sum(int(records[n].get("unknowns", len(cases.OUTPUTS))) for n in cases.RESET),
        "cases": len(expected),
    }, failed


def main(argv):
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        records = simulate(work)
        values, failed = figures(records)
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in cases.CASES:
        record = records[name]
        info = ", ".join(f"{k} {v}" for k, v in record.items() if k not in ("case", "failures"))
        verdict = "FAIL " + "; ".join(record["failures"]) if record["failures"] else "pass"
        print(f"case {name}: {verdict} ({info})")
    for name, value in values.items():
        print(f"{name} = {value}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
