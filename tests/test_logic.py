"""Tests of the logic's constants and of what its bench expects and reports."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic" / "tb"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import case_list as cases  # noqa: E402
import expect  # noqa: E402
import make_band_curves  # noqa: E402
from model import design  # noqa: E402

# benches/logic.py by path: the name `logic` is also the RTL's folder
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

VOLTS = [0.30, 0.40, 0.50, 0.60]


def flat(hz):
    return (VOLTS, [hz] * len(VOLTS))


def linear(hz_at_vmid, per_volt, vdd=0.70):
    vmid = design.presets(vdd)[1]
    return (VOLTS, [hz_at_vmid + per_volt * (v - vmid) for v in VOLTS])


# Constants

def test_logic_parameters_are_the_design_constants():
    p = expect.logic_parameters(ROOT / "logic" / "klockring_ctrl.sv")
    assert p["CAL_M"] == design.CAL_M and p["CAL_K"] == design.CAL_K
    assert p["BAND_SEARCH_M"] == design.BAND_SEARCH_M
    assert p["LOCK_WINDOW_CYCLES"] == design.LOCK_WINDOW_CYCLES
    assert p["LOCK_WINDOWS"] == design.LOCK_WINDOWS
    assert p["LOCK_TOLERANCE"] == design.LOCK_TOLERANCE
    assert p["LOL_THRESHOLD"] == design.LOL_THRESHOLD
    assert p["N_RESET"] == design.N_RESET
    assert (p["N_LOWEST"], p["N_HIGHEST"]) == design.DIVIDER_RANGE
    assert p["BANDS"] == design.BANDS and p["PUMP_CODES"] == design.PUMP_CODES
    for tap, (s1, s0) in design.PRESET_SELECT.items():
        assert p[f"PRESET_{tap.upper()}"] == 2 * s1 + s0
    assert p["TRIM_WIDTH"] == design.TRIM_BITS and p["TRIM_PRESET"] == design.TRIM_PRESET
    assert p["TRIM_PERIOD_CYCLES"] == design.TRIM_PERIOD_CYCLES
    assert p["TRIM_SETTLE_CYCLES"] == design.TRIM_SETTLE_CYCLES
    assert p["SETTLE_CYCLES"] == design.PRESET_SETTLE_CYCLES


def test_parameter_reader_refuses_a_file_without_parameters(tmp_path):
    garbled = tmp_path / "empty.sv"
    garbled.write_text("module empty; endmodule\n")
    with pytest.raises(ValueError):
        expect.logic_parameters(garbled)


# Counts and band search

def test_tap_counts_of_a_flat_curve_at_the_target_are_the_window():
    assert expect.tap_counts(flat(16 * design.FREF_HZ), 16, 0.70) == pytest.approx((256, 256, 256))
    assert expect.tap_counts(flat(8 * design.FREF_HZ), 16, 0.70) == pytest.approx((128, 128, 128))


def test_tap_counts_rise_from_v1_to_v2_and_follow_the_supply():
    c1, cmid, c2 = expect.tap_counts(linear(4e9, 5e9), 16, 0.70)
    assert c1 < cmid < c2
    assert c2 - c1 == pytest.approx(256 * 5e9 * 0.16 / 4e9)
    # at 0.665 V the ladder's span shrinks by 5 %
    low = expect.tap_counts(linear(4e9, 5e9, 0.665), 16, 0.665)
    assert low[2] - low[0] == pytest.approx(0.95 * (c2 - c1))


def test_tap_counts_refuse_a_ratio_the_divider_lacks():
    with pytest.raises(ValueError):
        expect.tap_counts(flat(4e9), 7, 0.70)


@pytest.mark.parametrize("near, far", [(2, 3), (3, 2)])
def test_search_takes_the_band_nearest_at_vmid_in_either_order(near, far):
    target = 16 * design.FREF_HZ
    curves = {b: flat(1e9) for b in range(8)}
    curves[near] = linear(target * 1.005, 6e9)
    curves[far] = linear(target * 0.95, 6e9)
    assert expect.expected_search(curves, 16, 0.70).bands == {near}


def test_search_passes_over_a_nearer_band_whose_span_misses_the_target():
    target = 16 * design.FREF_HZ
    curves = {b: flat(1e9) for b in range(8)}
    curves[4] = linear(target * 0.98, 0.3e9)       # nearest at Vmid, but V2 is under the target
    curves[5] = linear(target * 1.05, 6e9)
    search = expect.expected_search(curves, 16, 0.70)
    assert search.bands == {5} and not search.may_fail


def test_search_must_fail_outside_every_band():
    curves = {b: linear(2e9 + 0.3e9 * b, 2e9) for b in range(8)}
    assert expect.expected_search(curves, 31, 0.70).must_fail
    assert not expect.expected_search(curves, 12, 0.70).must_fail


# Calibration

def test_calibration_code_follows_cal_k_over_dcount():
    # dcount = 256 * kvco * 0.16 / (16 * fref): pick kvco for CAL_K / dcount = 12, code 4
    dcount = design.CAL_K / 12
    kvco = dcount * 16 * design.FREF_HZ / (256 * 0.16)
    expected = expect.expected_calibration(linear(4e9, kvco), 16, 0.70)
    assert expected.dcount == pytest.approx(dcount)
    assert 4 in expected.codes and expected.codes <= {3, 4, 5}
    assert expected.clamped == {False}
    # N applied twice would halve the code's reach: at N = 8 the same kvco doubles dcount
    assert max(expect.expected_calibration(linear(2e9, kvco), 8, 0.70).codes) <= 0


def test_calibration_clamps_a_gain_out_of_reach():
    low = expect.expected_calibration(linear(4e9, 1e9), 16, 0.70)
    high = expect.expected_calibration(linear(4e9, 20e9), 16, 0.70)
    assert low.codes == {7} and low.clamped == {True}
    assert high.codes == {0} and high.clamped == {True}


def test_calibration_refuses_a_flat_count():
    with pytest.raises(ValueError):
        expect.expected_calibration(flat(4e9), 16, 0.70)


@pytest.mark.parametrize("offset, tap", [(0.07, 1), (0.0, 0), (-0.07, 2)])
def test_release_tap_is_the_one_nearest_the_lock_voltage(offset, tap):
    # lock at Vmid - offset: below Vmid the release tap is V1 (pre_sel 1), above it V2 (pre_sel 2)
    target = 16 * design.FREF_HZ
    kvco = 5e9
    curve = linear(target + kvco * offset, kvco)
    assert expect.expected_calibration(curve, 16, 0.70).taps == {tap}


def test_gain_spread_compares_every_ratio():
    products = expect.gain_products({12: (4, design.CAL_K / 12), 18: (3, design.CAL_K / 11.5)})
    assert products[12] == pytest.approx(1.0)
    assert products[18] == pytest.approx(11 / 11.5)
    assert expect.gain_spread_allowed({12: (4, 40.0), 18: (2, 50.0)}) == pytest.approx((1 + 1 / 10) * (1 + 2 / 40))
    with pytest.raises(ValueError):
        expect.gain_products({})


# Unknown outputs

def test_unknown_outputs_finds_x_and_z():
    samples = [{"lock": "0", "band": "100"}, {"lock": "x", "band": "1z0"}, {"lock": "1", "band": "011"}]
    assert expect.unknown_outputs(samples) == {"lock", "band"}
    assert expect.unknown_outputs([{"lock": "0", "band": "100"}]) == set()


def test_unknown_outputs_refuses_no_samples():
    with pytest.raises(ValueError):
        expect.unknown_outputs([])
    with pytest.raises(ValueError):
        expect.unknown_outputs([{}])


# Case files and their generator

def test_case_files_say_they_are_generated_and_from_which_run():
    for corner in cases.CORNERS:
        path = ROOT / "tests" / "cases" / f"band_curves_{corner}.json"
        data = json.loads(path.read_text())
        assert "generated" in data and "vco" in data["run"]
        assert data["corner"] == corner
        case = expect.load_curves(path)
        assert case["vdd"] == make_band_curves.corner_settings(corner)["vdd"]


def test_curve_generator_refuses_a_garbled_run():
    tuning = {"corner": "tt", "points": VOLTS, "curves": {str(b): {"f": [1e9 * (b + 1)] * 4} for b in range(8)}}
    volts, bands = make_band_curves.band_curves(tuning)
    assert volts == VOLTS and bands["7"] == [8e9] * 4
    with pytest.raises(ValueError):
        make_band_curves.band_curves({**tuning, "curves": {k: v for k, v in tuning["curves"].items() if k != "3"}})
    with pytest.raises(ValueError):
        make_band_curves.band_curves({**tuning, "points": VOLTS[::-1]})
    with pytest.raises(ValueError):
        make_band_curves.corner_settings("nokit")


def test_case_file_without_curves_is_refused(tmp_path):
    path = tmp_path / "band_curves_tt.json"
    path.write_text(json.dumps({"corner": "tt", "vdd": 0.7, "rscale": 1, "cscale": 1, "volts": VOLTS}))
    with pytest.raises(ValueError):
        expect.load_curves(path)


# The bench's figures

def records(failing=()):
    out = {}
    for name in cases.CASES:
        record = {"case": name, "failures": ["x"] if name in failing else []}
        if name in cases.RESET:
            record["unknowns"] = 0
        if name in cases.OUT_OF_BAND + cases.CAL_FAIL:
            record["flagged"] = 1
        out[name] = record
    return out


def test_figures_of_a_clean_run():
    values, failed = bench.figures(records())
    assert values == {"failures": 0, "out_of_band_flagged": 1, "cal_fail_flagged": 1, "reset_unknowns": 0,
                      "cases": len(cases.CASES)}
    assert failed == []


def test_figures_count_failed_cases_and_their_flags():
    values, failed = bench.figures(records(failing=("lock_ss_n12", "cal_fail_high_gain")))
    assert values["failures"] == 2 and set(failed) == {"lock_ss_n12", "cal_fail_high_gain"}
    assert values["cal_fail_flagged"] == 0 and values["out_of_band_flagged"] == 1
    crashed = records()
    crashed["reset_during_lock"].pop("unknowns")
    assert bench.figures(crashed)[0]["reset_unknowns"] == len(cases.OUTPUTS)


def test_figures_refuse_a_run_that_ended_early():
    partial = records()
    partial.pop("drift_relock")
    with pytest.raises(RuntimeError):
        bench.figures(partial)


def test_bench_exits_non_zero_when_the_simulation_cannot_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def no_simulator(work, testcase=None):
        raise RuntimeError("no simulator")
    monkeypatch.setattr(bench, "simulate", no_simulator)
    assert bench.main([]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_expectations_agree_with_the_model_on_every_case_file():
    from model import pll
    for corner in cases.CORNERS:
        case = expect.load_curves(ROOT / "tests" / "cases" / f"band_curves_{corner}.json")
        for n in cases.RATIOS:
            calibration = pll.calibrate(case["curves"], n, case["vdd"])
            assert calibration.band in expect.expected_search(case["curves"], n, case["vdd"]).bands
            assert calibration.code in expect.expected_calibration(case["curves"][calibration.band], n, case["vdd"]).codes
