"""Short tests of the oscillator bench's run length and the V-to-I noise bench's measurements."""

import re

import numpy as np
import pytest

from benches import vco, vtoi_noise, vtoi_start
from benches.ngrun import SimulationFailed
from model.measure import MeasurementError


def sine(freq, t_stop, points=20000):
    t = np.linspace(0, t_stop, points)
    return t, np.sin(2 * np.pi * freq * t + 0.3)


def test_points_follow_the_supply():
    low, high = vco.points(0.665), vco.points(0.735)
    assert low[0] == pytest.approx(0.34 * 0.665 / 0.70) and high[-1] == pytest.approx(0.54 * 0.735 / 0.70)
    assert high[5] == pytest.approx(0.52 * 0.735 / 0.70)
    assert all(a < b for a, b in zip(low, low[1:]))


def test_run_length_counts_cycles_of_the_given_frequency():
    assert vco.run_length(1.5e-9, 7, 2e9, margin=1.0) == pytest.approx(1.5e-9 + 4e-9)
    assert vco.run_length(1.5e-9, 7, 4e9, margin=1.0) == pytest.approx(1.5e-9 + 2e-9)
    with pytest.raises(MeasurementError):
        vco.run_length(1.5e-9, 7, 0.0)
    with pytest.raises(MeasurementError):
        vco.run_length(1.5e-9, 7, float("nan"))


def test_next_length_done_longer_or_doubled():
    t, v = sine(5e9, 4e-9)
    assert vco.next_length(t, v, 1.5e-9, 7, 4e-9) is None
    t, v = sine(1e9, 4e-9)              # a slow ring: 2 or 3 edges after 1.5 ns
    longer = vco.next_length(t, v, 1.5e-9, 7, 4e-9)
    assert longer == pytest.approx(vco.run_length(1.5e-9, 7, 1e9), rel=0.02)
    t, v = sine(0.3e9, 4e-9)            # at most one edge: the span doubles
    assert vco.next_length(t, v, 1.5e-9, 7, 4e-9) == pytest.approx(6.5e-9)


def test_step_is_capped_and_finer_for_a_fast_ring():
    assert vco.max_step(2e9) == pytest.approx(vco.STEP_CAP)
    assert vco.max_step(1e10) == pytest.approx(1 / (vco.STEPS_CYCLE * 1e10))
    assert vco.max_step(1e10) < vco.max_step(8e9) < vco.STEP_CAP
    for bad in (0.0, -1e9, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            vco.max_step(bad)


def test_settle_time_in_cycles_below_settle():
    assert vco.settle_time(1e9) == pytest.approx(vco.SETTLE)
    assert vco.settle_time(8e9) == pytest.approx(vco.SETTLE_CYCLES / 8e9)
    assert vco.settle_time(8e9) < vco.settle_time(4e9) < vco.SETTLE
    with pytest.raises(MeasurementError):
        vco.settle_time(0.0)


def test_decks_carry_their_step():
    deck = vco.tuning_deck(['.include "h"'], ".ic v(xvtoi.vbf)=0.4", 0.7, 3, 0.44, 4e-9, 1.5e-12)
    assert ".tran 1.5e-12 4e-09 0 1.5e-12 uic" in deck and "v(vctrl)=0.4400" in deck
    deck = vco.start_deck(['.include "h"'], ".ic v(xvtoi.vbf)=0.4", 0.7, 7, 0.44, "cm90", 5e-9, 1.2e-12)
    assert ".tran 1.2e-12 5e-09 0 1.2e-12 uic" in deck


def test_predict_from_the_band_below_and_along_band_0():
    volts = [0.34, 0.36, 0.40, 0.44]
    freqs = {(0, 0): 2.0e9, (0, 1): 2.1e9, (1, 0): 2.4e9, (1, 1): 2.6e9, (2, 0): 3.0e9}
    assert vco.predict(freqs, volts, 0, 0) == (vco.PLAN_F0, vco.FIRST_SPREAD)
    assert vco.predict(freqs, volts, 1, 0)[0] == pytest.approx(2.0e9 * vco.PLAN_RATIO)
    assert vco.predict(freqs, volts, 3, 0)[0] == pytest.approx(3.0e9 * 3.0e9 / 2.4e9)
    assert vco.predict(freqs, volts, 2, 1)[0] == pytest.approx(3.0e9 * 2.6e9 / 2.4e9)
    assert vco.predict(freqs, volts, 0, 2)[0] == pytest.approx(2.1e9 + 0.1e9 * 0.04 / 0.02)
    assert vco.predict(freqs, volts, 0, 1)[0] > 2.0e9
    assert all(spread > 1 for spread in (vco.predict(freqs, volts, b, i)[1] for b, i in ((0, 1), (1, 1), (2, 0))))
    with pytest.raises(KeyError):
        vco.predict(freqs, volts, 2, 2)


def fake_ring(freq_of_run, runs):
    """A stand-in for ngspice: a ring at FREQ_OF_RUN(run number) Hz, sampled at the deck's own step."""
    def run(deck, folder, name):
        step, t_stop = (float(x) for x in re.search(r"(?m)^\.tran (\S+) (\S+) 0", deck).groups())
        freq = freq_of_run(len(runs))
        runs.append((name, step, t_stop))
        folder.mkdir(parents=True, exist_ok=True)
        t = np.arange(0, t_stop + step / 2, step)
        columns = {"time": t}
        for k in range(4):
            phase = 2 * np.pi * freq * t - k * np.pi / 4
            columns[f"v(o{k}p)"] = 0.35 + 0.2 * np.sin(phase)
            columns[f"v(o{k}n)"] = 0.35 - 0.2 * np.sin(phase)
        columns["i(vdd)"] = np.full_like(t, -1e-3)
        rows = np.column_stack(list(columns.values()))
        (folder / "point.dat").write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows))
        return "RUN_COMPLETE"
    return run


@pytest.mark.parametrize("actual, reruns", [(7.2e9, 0), (6.3e9, 1), (8.5e9, 1)])
def test_run_tuning_runs_again_outside_its_span(monkeypatch, tmp_path, actual, reruns):
    runs = []
    monkeypatch.setattr(vco.ngrun, "run", fake_ring(lambda n: actual, runs))
    path, settle = vco.run_tuning([], "", 0.7, 4, 0.44, tmp_path / "p", "p", 7.0e9, 7.4e9, fixed_settle=False)
    assert len(runs) == reruns + 1
    name, step, t_stop = runs[-1]
    assert step <= vco.max_step(actual) * 1.0001
    assert settle * 1.05 >= vco.settle_time(actual) and settle < vco.SETTLE
    assert vco.point_figures(path, settle)["f"] == pytest.approx(actual, rel=1e-3)
    if actual > 7.4e9:
        assert runs[0][1] > vco.max_step(actual)      # the first run's step was too coarse for it


def test_run_point_keeps_settle_and_fails_on_a_stopped_ring(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(vco.ngrun, "run", fake_ring(lambda n: 2.0e9, runs))
    path = vco.run_point([], "", 0.7, 0, 0.34, tmp_path / "a", "a", 2.0e9)
    assert len(runs) == 1 and vco.point_figures(path, vco.SETTLE)["f"] == pytest.approx(2.0e9, rel=1e-3)
    runs.clear()
    monkeypatch.setattr(vco.ngrun, "run", fake_ring(lambda n: 1e6, runs))
    with pytest.raises(SimulationFailed):
        vco.run_point([], "", 0.7, 0, 0.34, tmp_path / "b", "b", 2.0e9)
    assert len(runs) == vco.RERUNS + 1


def test_filter_volts_read_and_missing():
    assert vtoi_start.filter_volts("v(xop.vbf) = 4.6974e-01\n") == pytest.approx(0.46974)
    with pytest.raises(SimulationFailed):
        vtoi_start.filter_volts("v(xop.vr) = 0.4\n")


def test_operating_point_deck_takes_a_start_in_place_of_its_hints():
    plain = vtoi_start.operating_point_deck(['.include "h"'])
    assert ".nodeset v(xop.enb)=0" in plain and "noopiter" not in plain
    start = ["* guess", ".nodeset v(xop.enb)=0.001 v(xop.vbf)=0.46", ".option noopiter"]
    seeded = vtoi_start.operating_point_deck(['.include "h"'], start)
    assert ".nodeset v(xop.enb)=0.001 v(xop.vbf)=0.46\n.option noopiter" in seeded
    assert ".nodeset v(xop.enb)=0\n" not in seeded and "itl1" not in seeded


def test_filter_ic_tries_the_start_only_where_the_hints_fail(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, fails):
        decks.append(name)
        if name in fails:
            raise SimulationFailed("no convergence")
        return "v(xop.vbf) = 0.46008\n" if "noopiter" in deck else "v(xop.vbf) = 0.47\n"

    start = [".nodeset v(xop.vbf)=0.47", ".option noopiter"]
    monkeypatch.setattr(vtoi_start.ngrun, "run", lambda d, f, n: run(d, f, n, ()))
    assert vtoi_start.filter_ic([], tmp_path, ("xa",), start) == ".ic v(xa.vbf)=0.470000"
    assert decks == ["vtoi_filter_op"]
    decks.clear()
    monkeypatch.setattr(vtoi_start.ngrun, "run", lambda d, f, n: run(d, f, n, ("vtoi_filter_op",)))
    assert vtoi_start.filter_ic([], tmp_path, ("xa",), start) == ".ic v(xa.vbf)=0.460080"
    assert decks == ["vtoi_filter_op", "vtoi_filter_op_started"]
    with pytest.raises(SimulationFailed):
        vtoi_start.filter_ic([], tmp_path, ("xa",))
    monkeypatch.setattr(vtoi_start.ngrun, "run", lambda d, f, n: run(d, f, n, ("vtoi_filter_op", "vtoi_filter_op_started")))
    monkeypatch.setattr(vtoi_start, "transient_start", lambda d, f, n, instance: {"vr": 0.4651, "xop.vbf": 0.4651})
    assert vtoi_start.filter_ic([], tmp_path, ("xa", "xb"), start) == ".ic v(xa.vbf)=0.465100 v(xb.vbf)=0.465100"

    def unsettled(deck, folder, name, instance):
        raise SimulationFailed("the start has not settled")
    monkeypatch.setattr(vtoi_start, "transient_start", unsettled)
    with pytest.raises(SimulationFailed):
        vtoi_start.filter_ic([], tmp_path, ("xa",), start)


def test_share_removes_the_stage_own_noise():
    total, own = np.array([5.0, 13.0]), np.array([3.0, 5.0])
    assert np.allclose(vtoi_noise.share(total, own), [4.0, 12.0])
    with pytest.raises(MeasurementError):
        vtoi_noise.share(own, total)
    with pytest.raises(MeasurementError):
        vtoi_noise.share(total, own[:1])


def test_spot_and_corner_of_a_known_spectrum():
    f = np.logspace(3, 9, 121)
    white, fc = 12e-9, 200e3
    s = white * np.sqrt(1 + fc / f)
    assert vtoi_noise.spot(f, s, 1e8) == pytest.approx(white, rel=1e-3)
    assert vtoi_noise.corner_hz(f, s, white_hz=1e8) == pytest.approx(fc, rel=0.02)
    with pytest.raises(MeasurementError):
        vtoi_noise.corner_hz(f, np.full_like(f, white), white_hz=1e8)
    with pytest.raises(MeasurementError):
        vtoi_noise.spot(f, s, 1e10)
    with pytest.raises(MeasurementError):
        vtoi_noise.spot(f[::-1], s[::-1], 1e6)


def test_worst_in_both_orders():
    a, b = {"white": 9e-9}, {"white": 14e-9}
    assert vtoi_noise.worst({"v1": a, "v2": b}, "white")[0] == "v2"
    assert vtoi_noise.worst({"v1": b, "v2": a}, "white")[0] == "v1"
    with pytest.raises(MeasurementError):
        vtoi_noise.worst({}, "white")


def band_curve(volts, bottom, v1, v2, top):
    """A band through BOTTOM, V1, V2 and TOP (GHz) at the window's bottom, V1, V2 and top, straight between."""
    low, first, _, _, _, second, high = volts
    return {"f": list(np.interp(volts, [low, first, second, high], [bottom * 1e9, v1 * 1e9, v2 * 1e9, top * 1e9]))}


def test_plan_misses_counts_ratios_outside_every_span():
    volts = vco.points(0.70)
    presets = (volts[1], volts[3], volts[5])
    covered = {0: band_curve(volts, 2.8, 2.9, 3.6, 3.7), 1: band_curve(volts, 3.4, 3.5, 4.6, 4.7)}
    assert vco.plan_misses(covered, volts, presets) == 0
    gap = {0: band_curve(volts, 2.8, 2.9, 3.6, 3.7), 1: band_curve(volts, 3.7, 3.8, 4.6, 4.7)}
    assert vco.plan_misses(gap, volts, presets) == 1          # 3.75 GHz between the spans


def test_plan_misses_takes_v1_and_v2_not_the_window():
    volts = vco.points(0.70)
    presets = (volts[1], volts[3], volts[5])
    # 3.0 GHz lies above band 0's window bottom but under its V1, and 4.5 GHz under band 1's top but above its V2
    edges = {0: band_curve(volts, 2.95, 3.05, 3.6, 3.7), 1: band_curve(volts, 3.4, 3.5, 4.45, 4.55)}
    assert vco.plan_misses(edges, volts, presets) == 2


def test_plan_misses_refuses_garbled_curves():
    volts = vco.points(0.70)
    presets = (volts[1], volts[3], volts[5])
    with pytest.raises(MeasurementError):
        vco.plan_misses({}, volts, presets)
    bad = band_curve(volts, 2.8, 2.9, 3.6, 3.7)
    bad["f"][3] = float("nan")
    with pytest.raises(MeasurementError):
        vco.plan_misses({0: bad}, volts, presets)
    with pytest.raises(MeasurementError):
        vco.plan_misses({0: {"f": [3e9, 4e9]}}, volts, presets)
    with pytest.raises(MeasurementError):
        vco.plan_misses({0: band_curve(volts, 2.8, 2.9, 3.6, 3.7)}, volts[::-1], presets)
