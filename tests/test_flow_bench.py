"""Tests of the flow bench's reading of the routed result."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_session_output_gives_slacks_in_ns_and_the_block():
    slow = bench.parse_timing(case("flow_timing_slow.log"))
    assert slow["corner"] == "slow"
    assert slow["setup_ns"] == pytest.approx(0.42742, abs=1e-5)
    assert slow["hold_ns"] == pytest.approx(0.05181, abs=1e-5)
    assert slow["cells"] == 3774
    assert slow["cell_area_um2"] == pytest.approx(443.70, abs=0.01)
    assert slow["core_area_um2"] == pytest.approx(1053.26, abs=0.01)


def test_worst_takes_setup_from_slow_and_hold_from_fast():
    slow = bench.parse_timing(case("flow_timing_slow.log"))
    fast = bench.parse_timing(case("flow_timing_fast.log"))
    for corners in ([slow, fast], [fast, slow]):
        setup, hold = bench.worst(corners)
        assert setup == pytest.approx(0.42742, abs=1e-5)
        assert hold == pytest.approx(0.02331, abs=1e-5)


def test_worst_takes_a_negative_slack_wherever_it_stands():
    slow = bench.parse_timing(case("flow_timing_slow.log"))
    fast = bench.parse_timing(case("flow_timing_fast.log"))
    for late, early in ((slow, fast), (fast, slow)):
        broken = dict(late, setup_ns=-0.031, hold_ns=-0.002)
        assert bench.worst([broken, early]) == (-0.031, -0.002)
        assert bench.worst([early, broken]) == (-0.031, -0.002)


def test_worst_needs_both_corners():
    slow = bench.parse_timing(case("flow_timing_slow.log"))
    with pytest.raises(bench.FlowError):
        bench.worst([slow])
    with pytest.raises(bench.FlowError):
        bench.worst([slow, slow])


def test_missing_or_garbled_session_output_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(bench.FlowError):
        bench.parse_timing("")
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text.replace("flow_timing hold_s", "flow_timing hold"))
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text.replace("5.180746109889611e-11", "NaN-ish"))
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text.replace("flow_timing cells 3774", "flow_timing cells 3774 extra"))


def test_an_unconstrained_design_fails():
    text = case("flow_timing_fast.log").replace("6.418720555068091e-10", "1e+30")
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text)


def test_clean_route_counts_zero():
    assert bench.route_violations("", case("flow_route_clean.log")) == 0


def test_two_violations_are_counted():
    assert bench.route_violations(case("flow_route_two.rpt"), case("flow_route_two.log")) == 2


def test_garbled_or_disagreeing_route_reports_fail():
    with pytest.raises(bench.FlowError):
        bench.route_violations(case("flow_route_garbled.rpt"), case("flow_route_two.log"))
    with pytest.raises(bench.FlowError):
        bench.route_violations(case("flow_route_two.rpt"), case("flow_route_clean.log"))
    with pytest.raises(bench.FlowError):
        bench.route_violations("", "")


def test_flow_variables_need_every_name():
    text = "\n".join(f"{name}: some/value" for name in bench.VARIABLES)
    assert bench.flow_variables(text)["RESULTS_DIR"] == "some/value"
    with pytest.raises(bench.FlowError):
        bench.flow_variables(text.replace("LOG_DIR: some/value", "LOG_DIR: "))
