"""Short tests of the supply-pushing and dual-delay figures: known answers, signs, bad input."""

import json
import tomllib
from pathlib import Path

import pytest

from benches import dual_delay, pushing
from model import measure
from model.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = json.loads((CASES / "pushing_points.json").read_text())
GARBLED = json.loads((CASES / "pushing_garbled.json").read_text())["cases"]


def test_pushing_known_answer():
    push = measure.supply_pushing(KNOWN["supplies"], KNOWN["freqs"])
    answer = KNOWN["answer"]
    for key in ("central", "below", "above", "pct_per_v"):
        assert push[key] == pytest.approx(answer[key], rel=1e-4)


def test_pushing_sign_follows_the_frequency():
    falling = list(reversed(KNOWN["freqs"]))
    push = measure.supply_pushing(KNOWN["supplies"], falling)
    assert push["central"] == pytest.approx(-KNOWN["answer"]["central"], rel=1e-4)
    assert push["below"] < 0 and push["above"] < 0


def test_spur_known_answer_and_either_sign():
    answer = KNOWN["answer"]
    kvdd = answer["central"]
    assert measure.pushing_spur_dbc(kvdd, 1e-3, 250e6) == pytest.approx(answer["spur_dbc"], abs=0.01)
    assert measure.pushing_spur_dbc(-kvdd, 1e-3, 250e6) == pytest.approx(answer["spur_dbc"], abs=0.01)
    # twice the pushing is 6 dB more
    assert measure.pushing_spur_dbc(2 * kvdd, 1e-3, 250e6) - answer["spur_dbc"] == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        measure.pushing_spur_dbc(0.0, 1e-3, 250e6)
    with pytest.raises(MeasurementError):
        measure.pushing_spur_dbc(float("nan"), 1e-3, 250e6)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_pushing_refuses_garbled_input(name):
    case = GARBLED[name]
    with pytest.raises(MeasurementError):
        measure.supply_pushing(case["supplies"], case["freqs"])


def point_runs(freqs, vctrl_freqs, held_scale=1.0):
    f_low, f_nom, f_high = freqs
    runs = {"nom": f_nom, "low": f_low, "high": f_high,
            "low_held": f_nom - (f_nom - f_low) * held_scale, "high_held": f_nom + (f_high - f_nom) * held_scale,
            "vc_dn": vctrl_freqs[0], "vc_up": vctrl_freqs[1]}
    return {run: {"f": f, "amp": 0.4, "amp_end": 0.4, "power_ring": 1e-3, "power_d2s": 2e-4} for run, f in runs.items()}


def test_point_report_known_answer():
    supplies = dict(zip((-1, 0, 1), KNOWN["supplies"]))
    curves = {3: {"f": [4.4e9, 4.6e9]}}
    out = pushing.point_report(supplies, [0.43, 0.45], curves, 3, 0.44,
                               point_runs(KNOWN["freqs"], KNOWN["vctrl_freqs"], held_scale=0.25))
    answer = KNOWN["answer"]
    assert out["kvdd_ghz_per_v"] == pytest.approx(answer["central"] / 1e9, rel=1e-4)
    assert out["kvdd_held_ghz_per_v"] == pytest.approx(answer["central"] / 4e9, rel=1e-4)
    assert out["kvco_ghz_per_v"] == pytest.approx(5.0, rel=1e-4)
    assert out["kvco_curve_ghz_per_v"] == pytest.approx(10.0, rel=1e-4)
    assert out["kvdd_over_kvco"] == pytest.approx(answer["kvdd_over_kvco"], rel=1e-4)
    assert out["spur_vdd_dbc"] == pytest.approx(answer["spur_dbc"], abs=0.01)
    assert out["spur_vctrl_dbc"] == pytest.approx(answer["spur_vctrl_dbc"], abs=0.01)


def test_point_report_refuses_a_falling_tuning_curve():
    supplies = dict(zip((-1, 0, 1), KNOWN["supplies"]))
    swapped = list(reversed(KNOWN["vctrl_freqs"]))
    with pytest.raises(MeasurementError):
        pushing.point_report(supplies, [0.43, 0.45], {3: {"f": [4.4e9, 4.6e9]}}, 3, 0.44,
                             point_runs(KNOWN["freqs"], swapped))


def test_records_refuse_a_garbled_run_and_read_back(tmp_path):
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "pushing.json").write_text(json.dumps({"corner": {"name": "tt"}, "commit": "abc"}))
    with pytest.raises(MeasurementError):
        pushing.load_runs([bad])
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(MeasurementError):
        pushing.load_runs([empty])

    good = tmp_path / "good"
    good.mkdir()
    supplies = dict(zip((-1, 0, 1), KNOWN["supplies"]))
    point = pushing.point_report(supplies, [0.43, 0.45], {3: {"f": [4.4e9, 4.6e9]}}, 3, 0.44,
                                 point_runs(KNOWN["freqs"], KNOWN["vctrl_freqs"]))
    (good / "pushing.json").write_text(json.dumps(
        {"corner": {"name": "tt", "vdd": 0.7, "temp": 25.0}, "commit": "abc1234", "tree_clean": True,
         "wall_s": 60.0, "supplies": KNOWN["supplies"], "points": {"b3": point}, "summary": {"x": 1.0}}))
    records = tmp_path / "pushing.toml"
    pushing.write_records(pushing.load_runs([good]), records)
    read = tomllib.loads(records.read_text())
    assert read["commit"] == "abc1234" and read["form"] == "schematic"
    assert read["tt"]["b3"]["kvdd_ghz_per_v"] == pytest.approx(2.0, rel=1e-5)


def ring_run(freq, power):
    return {"f": freq, "amp": 0.4, "amp_end": 0.4, "power_ring": power, "power_d2s": 1e-4}


def test_dual_delay_speedup_and_a_silent_ring():
    points = {(0, "mid"): 0.44, (0, "top"): 0.54}
    runs = {("skewed", 0, "mid"): ring_run(3.0e9, 1e-3), ("conventional", 0, "mid"): ring_run(2.0e9, 1e-3),
            ("skewed", 0, "top"): ring_run(4.0e9, 1.2e-3), ("conventional", 0, "top"): None}
    out = dual_delay.report(points, runs)
    assert out["b0_mid_speedup"] == pytest.approx(1.5)
    assert out["b0_mid_energy_ratio"] == pytest.approx(2.0 / 3.0)
    assert out["b0_mid_conventional_oscillates"] == 1
    assert out["b0_top_conventional_oscillates"] == 0 and "b0_top_speedup" not in out
    assert out["silent_points"] == 1
    assert out["published_speedup"] == pytest.approx(2.8 / 1.9)


def test_conventional_ring_takes_its_loads_from_its_inputs():
    lines = [line.split() for line in dual_delay.RINGS["conventional"][1].read_text().splitlines()
             if line.startswith("Xs")]
    assert len(lines) == 4
    for words in lines:
        inp, inn, skp, skn = words[5:9]
        assert (skp, skn) == (inp, inn)
