"""Tests of the digital centring path in the model: the trim, the logic's steps, a step's disturbance and the ramps."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import design, drift, pll
from model.loop import COMPARATOR_INPUT_F, Centring, Loop, size_filter
from model.pll import NoiseSources, Plant, RingNode, TrimLogic, lock_time, loop_figures, phase_noise, trim_step
from tests.test_pll import geometric_bands

ROOT = Path(__file__).resolve().parents[1]
TREF = 1 / design.FREF_HZ
TARGET = 18 * design.FREF_HZ
PLAN = Centring(0.005)


def noise_sources():
    return NoiseSources(ring=(RingNode(0.3, 0.05, 5e-15, 1e-24, 1e-19, count=8),), vtoi_white=1e-16,
                        vtoi_flicker=1e-12, pump_white=1e-22, pump_flicker=1e-17, pump_on_time=60e-12,
                        divider_dbc=-150.0)


def straight(slope_per_v=1.0, f_mid=TARGET, vdd=0.70):
    """One band, f = f_mid * (1 + slope * (v - Vmid)) across the window."""
    low, high = design.window(vdd)
    vmid = design.presets(vdd)[1]
    volts = [low + (high - low) * k / 4 for k in range(5)]
    return {0: (volts, [f_mid * (1 + slope_per_v * (v - vmid)) for v in volts])}


def constant(scale, bands=(0,)):
    """A drift that holds f at SCALE of its calibrated value over every temperature, supply flat."""
    return drift.Drift({b: 0.0 for b in bands}, {b: ((-40.0, 125.0), (math.log(scale),) * 2) for b in bands})


AT_CORNER = ((0.0, 0.70, 25.0),)


# the path absent

def test_without_the_path_the_figures_are_those_of_the_model_before_it():
    points = loop_figures(geometric_bands(), ratios=(12, 18))
    assert points[12].bw_hz == pytest.approx(10255216.334086198, rel=1e-12)
    assert points[12].pm_deg == pytest.approx(58.1585310986207, rel=1e-12)
    assert points[18].bw_hz == pytest.approx(10120771.259205164, rel=1e-12)
    assert points[18].slow_tau_s == pytest.approx(7.220465399008639e-08, rel=1e-12)
    run = lock_time(geometric_bands(), 13, start_error_s=-0.4 * TREF)
    assert run.lock_us == pytest.approx(1.156, rel=1e-12) and run.settle_us == pytest.approx(0.560, rel=1e-12)
    noise = phase_noise(points[18].loop, noise_sources())
    assert noise.jitter_s() == pytest.approx(1.3556888158121343e-12, rel=1e-12)


# the path's parameters

@pytest.mark.parametrize("garble", [dict(step=0.0), dict(step=-0.005), dict(step=float("nan")), dict(step=1.2),
                                    dict(step={}), dict(step={0: 0.005, 1: "0.5 %"}), dict(step=0.02),
                                    dict(input_capacitance=-1e-15), dict(input_capacitance=float("inf")),
                                    dict(preset=128), dict(period_cycles=0)])
def test_a_garbled_path_is_refused(garble):
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, **garble)


def test_the_step_for_each_band_must_be_given():
    path = Centring({3: 0.005, 4: 0.0065})
    assert path.step_for(4) == 0.0065
    with pytest.raises(ValueError):
        path.step_for(5)
    with pytest.raises(ValueError):
        Plant(geometric_bands(), centring=path)
    with pytest.raises(ValueError):
        Plant(geometric_bands(), centring=0.005)


def test_a_code_scales_f_by_its_steps_from_the_preset():
    assert PLAN.scale(0, 64) == 1.0
    assert PLAN.scale(0, 70) == pytest.approx(1.03, rel=1e-12)
    assert PLAN.scale(0, 0) == pytest.approx(0.68, rel=1e-12)
    for code in (-1, 128):
        with pytest.raises(ValueError):
            PLAN.scale(0, code)


def test_the_comparator_s_thresholds_are_42_and_46_seventieths_of_vdd():
    assert Centring.comparator(0.44, 0.70) == (False, False)
    assert Centring.comparator(0.4605, 0.70) == (True, False)
    assert Centring.comparator(0.4195, 0.70) == (False, True)
    # the thresholds follow the supply: 0.399 and 0.437 V at 0.665 V
    assert Centring.comparator(0.438, 0.665) == (True, False)
    assert Centring.comparator(0.398, 0.665) == (False, True)


def test_the_logic_steps_up_on_hi_down_on_lo_and_holds_on_both():
    assert [Centring.direction(hi, lo) for hi, lo in ((1, 0), (0, 1), (1, 1), (0, 0))] == [1, -1, 0, 0]


def test_one_step_a_period_in_lock_held_at_the_preset_while_not_running():
    trim = TrimLogic(dataclasses.replace(PLAN, period_cycles=8))
    codes = [trim.step(True, True, True, False) for _ in range(16)]
    assert codes == [64] * 7 + [65] * 8 + [66]

    # lock lost clears the count; not running returns the code to its preset
    for _ in range(5):
        trim.step(True, True, False, True)
    trim.step(True, False, False, True)
    assert [trim.step(True, True, False, True) for _ in range(8)][-2:] == [66, 65]
    assert trim.step(False, False, True, False) == 64 and trim.cycle == 0


def test_a_step_past_either_end_is_a_range_end_and_the_code_holds():
    path = dataclasses.replace(PLAN, period_cycles=1)
    trim = TrimLogic(path)
    trim.code = 127
    assert trim.step(True, True, True, False) == 127 and trim.range_end
    assert trim.step(True, True, False, False) == 127 and not trim.range_end
    trim.code = 0
    assert trim.step(True, True, False, True) == 0 and trim.range_end
    trim.code = 1
    assert trim.step(True, True, False, True) == 0 and not trim.range_end


# the path in the fast loop

def test_the_plant_runs_at_the_trimmed_frequency_with_the_comparator_on_c2():
    plant = Plant(geometric_bands(), centring=PLAN)
    bare = Plant(geometric_bands())
    plant.trim = 74
    assert plant.frequency(0.44) == pytest.approx(1.05 * bare.frequency(0.44), rel=1e-12)
    assert plant.filt.c2 == pytest.approx(bare.filt.c2 + COMPARATOR_INPUT_F, rel=1e-12)
    assert plant.filt.c1 == bare.filt.c1 and plant.filt.r == bare.filt.r
    plant.vctrl = 0.47
    assert plant.comparator() == (True, False)


def test_the_comparator_s_capacitance_moves_bandwidth_and_margin_by_little():
    bare = loop_figures(geometric_bands(), ratios=(12, 18))
    loaded = loop_figures(geometric_bands(), ratios=(12, 18), centring=PLAN)
    for n in (12, 18):
        assert loaded[n].crossover_hz < bare[n].crossover_hz and loaded[n].pm_deg < bare[n].pm_deg
        assert loaded[n].bw_hz == pytest.approx(bare[n].bw_hz, rel=5e-3)
        assert loaded[n].pm_deg == pytest.approx(bare[n].pm_deg, abs=0.3)


def test_the_trim_steps_at_a_rate_300_times_under_the_crossover():
    loop = Loop(40e-6, 4.95e9, 18, size_filter(40e-6, 4.95e9, 18, 6e6))
    assert PLAN.steps_per_second() == pytest.approx(250e6 / 16384, rel=1e-12)
    assert PLAN.slew(0) == pytest.approx(0.005 * 250e6 / 16384, rel=1e-12)
    assert PLAN.rate_over_crossover(loop) == pytest.approx(15258.79 / loop.crossover_hz(), rel=1e-6)
    assert PLAN.rate_over_crossover(loop) <= 1 / 300


@pytest.mark.parametrize("move", [1, -1])
def test_a_step_moves_the_lock_voltage_by_the_step_over_the_gain_against_its_sign(move):
    # f = 4.5 GHz * (1 + 1.0/V * (v - Vmid)): one code of 0.65 % moves the lock by -0.65 % / (1 + 0.65 %) volts up
    step = trim_step(straight(), 18, Centring(0.0065), move)
    settled = 1 / (1 + move * 0.0065) - 1
    assert step.settled_v == pytest.approx(settled, rel=0.02)
    assert math.copysign(1, step.settled_v) == -move
    assert step.excursion_v >= abs(step.settled_v) and step.overshoot_v >= 0
    assert 1e-12 < step.phase_s < 1e-9 and step.departure <= design.LOL_THRESHOLD and not step.lost


def test_a_step_is_refused_without_the_path_or_by_two_codes():
    with pytest.raises(ValueError):
        trim_step(straight(), 18, None)
    with pytest.raises(ValueError):
        trim_step(straight(), 18, PLAN, 2)


def test_the_worse_step_in_either_order():
    small = pll.TrimStep(1, 50e-12, 0.006, -0.005, 0.001, 0, False)
    large = pll.TrimStep(-1, 90e-12, 0.007, 0.006, 0.001, 1, False)
    assert drift.worse_step([small, large]) is large and drift.worse_step([large, small]) is large


# ramps and drifts

def test_a_constant_drift_settles_the_trim_at_the_code_computed_by_hand():
    # lock at Vmid + (1/(0.96 * (1 + 0.005 m)) - 1) V; it must fall to 0.46 V or less: m >= 4.25, so code 69
    case = drift.ramp_case(straight(), 18, constant(0.96), AT_CORNER, centring=PLAN, settle_periods=32)
    assert not case.lost
    assert case.trace["trim"][-1] == 69 and case.steps == 5 and (case.trim_low, case.trim_high) == (64, 69)
    assert case.v_end == pytest.approx(1 / (0.96 * 1.025) - 1 + 0.44, rel=1e-6)
    assert case.trace["vctrl"][0] == pytest.approx(1 / 0.96 - 1 + 0.44, rel=1e-6)

    # twice the step: m >= 2.12, so code 67
    double = drift.ramp_case(straight(), 18, constant(0.96), AT_CORNER, centring=Centring(0.01), settle_periods=32)
    assert double.trace["trim"][-1] == 67


def test_a_wrong_sign_loses_lock(monkeypatch):
    monkeypatch.setattr(Centring, "direction", staticmethod(lambda hi, lo: int(bool(lo) and not hi) - int(bool(hi) and not lo)))
    case = drift.ramp_case(straight(), 18, constant(0.96), AT_CORNER, centring=PLAN, settle_periods=32)
    assert case.lost and case.lost_at[3] == "the window's edge"


def test_the_range_end_is_a_loss_of_lock():
    # lock at 0.44 + (1/0.6 - 1)/10 = 0.507 V; back to 0.46 V needs 78 codes up, past 127
    case = drift.ramp_case(straight(10.0), 18, constant(0.6), AT_CORNER, centring=PLAN, settle_periods=96)
    assert case.lost and case.lost_at[3] == "the trim's range end" and case.trim_high == 127


def test_a_lock_past_the_window_s_edge_is_a_loss_where_the_curve_still_reaches():
    # lock at 0.44 + (1/0.9 - 1) = 0.551 V, past the window's 0.54 V top; the curve runs to 0.70 V
    wide = {0: ([0.20, 0.70], [TARGET * (1 + (v - 0.44)) for v in (0.20, 0.70)])}
    case = drift.ramp_case(wide, 18, constant(0.9), AT_CORNER, centring=None, settle_periods=4)
    assert case.lost and case.lost_at[3] == "the window's edge" and case.lost_at[0] == pytest.approx(16384 * TREF)
    held = drift.ramp_case(wide, 18, constant(0.94), AT_CORNER, centring=None, settle_periods=4)
    assert not held.lost and held.v_end == pytest.approx(1 / 0.94 - 1 + 0.44, rel=1e-6)


def test_a_comparator_with_both_outputs_high_holds_the_trim(monkeypatch):
    monkeypatch.setattr(Centring, "comparator", staticmethod(lambda vctrl, vdd: (True, True)))
    case = drift.ramp_case(straight(), 18, constant(0.96), AT_CORNER, centring=PLAN, settle_periods=32)
    assert not case.lost and case.steps == 0 and set(case.trace["trim"]) == {64}


def test_ramps_run_from_the_corner_to_each_end_and_back():
    ramp = np.array(drift.supply_ramp(0.70, 25.0, 1.0))
    assert ramp == pytest.approx(np.array([(0.0, 0.70, 25.0), (0.5, 0.665, 25.0), (1.5, 0.735, 25.0), (2.5, 0.665, 25.0)]))
    times = [t for t, _, _ in drift.temperature_ramp(0.735, -40.0, 1.0)]
    assert times == [0.0, 1.0, 2.0]


def sensitive(bands):
    return drift.Drift({b: 1.8 for b in bands}, {b: ((-40.0, 25.0, 125.0), (0.10, 0.0, -0.08)) for b in bands})


def test_without_the_path_a_supply_ramp_loses_lock_and_with_it_the_lock_holds_near_vmid():
    curves = geometric_bands()
    without = drift.ramp_case(curves, 15, sensitive(curves), drift.supply_ramp(0.70, 25.0), centring=None)
    assert without.lost and without.lost_at[3] == "the window's edge" and without.lost_at[1] > 0.72
    held = drift.ramp_case(curves, 15, sensitive(curves), drift.supply_ramp(0.70, 25.0), centring=PLAN)
    assert not held.lost and held.steps > 20
    # the window is 0.34..0.54 V at 0.70 V and the thresholds 0.42..0.46 V, so about 80 mV remain, less a step
    assert 0.070 < held.distance_v <= 0.080
    assert held.drift_over_slew == pytest.approx(1.8 * 0.07 / drift.RAMP_S / (0.005 * 250e6 / 16384), rel=1e-3)


def test_ramp_figures_take_the_nearest_edge_and_count_losses_in_either_order(monkeypatch):
    def fake(distance, lost):
        return drift.RampCase(18, 5, 3, lost, None, 0.44, 0.44, distance, None, 60, 70, 4, 0.01, None, {})

    for order in ([0.05, 0.02], [0.02, 0.05]):
        made = iter([fake(order[0], False), fake(order[1], True), fake(0.07, False), fake(0.06, False)])
        monkeypatch.setattr(drift, "ramp_case", lambda *args, **kwargs: next(made))
        figures = drift.ramp_figures({}, None, 0.70, 25.0, ratios=(12, 18))
        assert figures["supply_v"] == 0.02 and figures["temperature_v"] == 0.06 and figures["losses"] == 1


def test_the_window_curve_carries_the_parabola_to_the_edges():
    volts = list(design.presets(0.70))
    hz = [4e9 * (1 + 1.2 * (v - 0.44) - 2.0 * (v - 0.44) ** 2) for v in volts]
    curve = drift.window_curve((volts, hz), 0.70)
    assert curve.volts[0] == pytest.approx(0.34) and curve.volts[-1] == pytest.approx(0.54)
    assert curve.hz[0] == pytest.approx(4e9 * (1 - 0.12 - 0.02), rel=1e-9)
    assert curve.hz[-1] == pytest.approx(4e9 * (1 + 0.12 - 0.02), rel=1e-9)
    with pytest.raises(ValueError):
        drift.window_curve(([0.36, 0.52], [4e9, 4.5e9]), 0.70)


# measured sensitivities

def test_the_supply_sensitivity_is_the_pushing_record_s_settled_pushing():
    text = (ROOT / "records" / "pushing.toml").read_text()
    tt = drift.supply_sensitivity(text, "tt", 0.7, 25.0)
    assert tt[0] == pytest.approx(1.48935) and sorted(tt) == list(range(8))
    ss = drift.supply_sensitivity(text, "ss", 0.665, 125.0)
    assert ss[7] == pytest.approx(1.68319)


@pytest.mark.parametrize("garble", ["[tt\nvdd = 0.7", "[ff]\nvdd = 0.735\ntemp = -40.0\n",
                                    "[tt]\nvdd = 0.7\ntemp = 25.0\n[tt.b0]\nband = 0\nkvdd_pct_per_v = 184.5\n",
                                    "[tt]\nvdd = 0.665\ntemp = 25.0\n"])
def test_a_garbled_or_wrong_pushing_record_fails(garble):
    with pytest.raises(ValueError):
        drift.supply_sensitivity(garble, "tt", 0.7, 25.0, bands=(0, 1))


def test_the_temperature_table_is_ln_f_against_the_corner_s_own():
    table = drift.temperature_table({3: {25.0: 4e9, -40.0: 4.4e9, 125.0: 3.8e9}}, 25.0)
    assert table[3][0] == (-40.0, 25.0, 125.0)
    assert table[3][1] == pytest.approx((math.log(1.1), 0.0, math.log(0.95)))
    d = drift.Drift({3: 1.5}, table)
    assert d.scale(3, 0.01, 125.0) == pytest.approx(0.95 * math.exp(0.015), rel=1e-12)
    assert d.scale(3, 0.0, -7.5) == pytest.approx(math.sqrt(1.1), rel=1e-12)
    for garble in ({3: {-40.0: 4.4e9, 125.0: 3.8e9}}, {3: {25.0: 4e9, 125.0: float("nan")}}):
        with pytest.raises(ValueError):
            drift.temperature_table(garble, 25.0)


@pytest.mark.parametrize("supply, temperature", [({}, {0: ((-40.0, 125.0), (0.0, 0.0))}),
                                                 ({0: float("nan")}, {0: ((-40.0, 125.0), (0.0, 0.0))}),
                                                 ({0: 1.8}, {0: ((125.0, -40.0), (0.0, 0.0))}),
                                                 ({0: 1.8}, {0: ((25.0,), (0.0,))}),
                                                 ({0: 1.8}, {0: ((-40.0, 125.0), (0.0, float("inf")))})])
def test_a_garbled_drift_is_refused(supply, temperature):
    with pytest.raises(ValueError):
        drift.Drift(supply, temperature)


def test_a_temperature_outside_the_measured_table_fails():
    d = drift.Drift({0: 1.8}, {0: ((-20.0, 125.0), (0.0, 0.0))})
    with pytest.raises(ValueError):
        d.scale(0, 0.0, -40.0)
    with pytest.raises(ValueError):
        d.scale(1, 0.0, 25.0)


@pytest.mark.parametrize("ramp", [(), ((0.1, 0.70, 25.0),), ((0.0, 0.70, 25.0), (-1.0, 0.70, 25.0)),
                                  ((0.0, 0.665, 25.0),), ((0.0, 0.70, 25.0, 1.0),),
                                  ((0.0, 0.70, 25.0), (1.0, float("nan"), 25.0))])
def test_a_garbled_ramp_is_refused(ramp):
    with pytest.raises(ValueError):
        drift.ramp_case(straight(), 18, constant(1.0), ramp, centring=PLAN)


def test_a_loop_that_cannot_lock_at_the_corner_fails():
    with pytest.raises(ValueError):
        drift.ramp_case(straight(), 18, constant(0.5), AT_CORNER, centring=PLAN)


# the model bench's centring part

def bench_inputs(vdd=0.70):
    taps = list(design.presets(vdd))
    curves = {b: (taps, [c(v) for v in taps]) for b, c in pll.as_curves(geometric_bands(vdd=vdd)).items()}
    # steps that rise from 0.40 % at code 0 to 0.66 % at code 126
    from benches.model import TRIM_STEP_CODES
    steps = 0.004 + 0.0026 * np.array(TRIM_STEP_CODES) / 126
    return {"curves": curves, "icp": 40e-6, "code": 3, "filter": pll.design_filter(),
            "trim": {b: (steps, 0.6) for b in curves}}


def bench_moves(m, vdd=0.70, temp=25.0):
    mid = {b: hz[1] for b, (_, hz) in m["curves"].items()}
    return {"supply": {b: {vdd - 0.035: 0.937 * f, vdd: f, vdd + 0.035: 1.065 * f} for b, f in mid.items()},
            "temperature": {b: {temp: f, -40.0: 1.05 * f, 125.0: 0.93 * f} for b, f in mid.items()}}


def test_the_bench_prints_the_path_s_figures_from_its_own_supply_temperature_and_trim_points(tmp_path):
    from benches import model as bench
    m = bench_inputs()
    corner = {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    printed = bench.centring_report(m, corner, bench_moves(m), tmp_path)
    names = [name for name, _ in printed]
    assert len(names) == len(set(names)), "a figure printed twice"
    figures = dict(printed)
    nearest = min(figures[f"ramp_{kind}_distance_{step}_step_mv"] for kind in ("supply", "temperature") for step in ("low", "high"))
    assert figures["ramp_distance_mv"] == pytest.approx(nearest)
    assert figures["dlnf_dvdd_b0_per_v"] == pytest.approx(math.log(1.065 / 0.937) / 0.07)
    assert figures["f_b3_cold_over_corner"] == pytest.approx(1.05) and figures["f_b3_hot_over_corner"] == pytest.approx(0.93)
    assert figures["ramp_losses"] == 0 and figures["ramp_distance_mv"] > 60
    assert figures["centre_crossover_over_steps"] >= 300
    assert 0 < figures["centre_step_over_dead_band"] < 0.25 and figures["centre_step_departure"] <= 2
    assert (tmp_path / "ramps.json").is_file()

    # the steps are those over the codes reached, and the ramps reach no code outside them
    low, high = figures["trim_reach_low"], figures["trim_reach_high"]
    reached = [figures[f"ramp_trim_{end}_{step}_step"] for end in ("lowest", "highest") for step in ("low", "high")]
    assert low <= min(reached) and max(reached) <= high and low < 64 < high
    def step(code):
        return 0.004 + 0.0026 * code / 126
    assert figures["trim_step_least_b3_pct"] == pytest.approx(100 * step(low - 1))
    assert figures["trim_step_greatest_b3_pct"] == pytest.approx(100 * step(high))
    assert figures["trim_step_mid_b3_pct"] == pytest.approx(100 * step(63))


def test_the_bench_s_path_fails_without_a_corner_point_a_band_s_trim_or_a_settled_reach(monkeypatch, tmp_path):
    from benches import model as bench
    m = bench_inputs()
    corner = {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}
    moves = bench_moves(m)
    with pytest.raises(ValueError):
        bench.centring_report(m, dict(corner, vdd=0.72), moves, tmp_path)
    with pytest.raises(ValueError):
        bench.centring_report(m, corner, dict(moves, temperature={b: {-40.0: 1.0e9, 125.0: 0.9e9} for b in m["curves"]}),
                              tmp_path)
    with pytest.raises(ValueError):
        bench.centring_report(dict(m, trim={0: m["trim"][0]}), corner, moves, tmp_path)
    monkeypatch.setattr(bench, "REACH_PASSES", 1)
    with pytest.raises(bench.measure.MeasurementError):
        bench.centring_report(m, corner, moves, tmp_path)


def test_the_temperature_points_fail_when_the_deck_s_temperature_does_not_take(monkeypatch, tmp_path):
    from benches import model as bench
    m = bench_inputs()
    monkeypatch.setattr(bench.vtoi_start, "filter_ic", lambda head, folder: "* ic")
    seen = []

    def tune(head, ic, vdd, band, volts, folder, guess=None):
        seen.append(head[-1])
        shift = {".temp -40": 1.05, ".temp 125": 0.93}[head[-1]]
        return {"f": m["curves"][band][1][1] * shift, "idd": 1e-3}

    monkeypatch.setattr(bench, "tune", tune)
    corner = {"name": "tt", "vdd": 0.7, "temp": 25.0}
    bands = {pll.calibrate(m["curves"], n, 0.7).band for n in bench.RATIOS}
    points = bench.temperature_tuning(["* head"], corner, tmp_path, m["curves"])
    assert set(points) == bands and len(bands) >= 3 and len(seen) == 2 * len(bands)
    assert points[3][-40.0] == pytest.approx(1.05 * m["curves"][3][1][1])
    assert points[3][125.0] == pytest.approx(0.93 * m["curves"][3][1][1]) and points[3][25.0] == m["curves"][3][1][1]

    # the ss corner sits at 125 C: only -40 C is run
    seen.clear()
    bench.temperature_tuning(["* head"], dict(corner, temp=125.0), tmp_path, m["curves"])
    assert set(seen) == {".temp -40"} and len(seen) == len(bands)

    monkeypatch.setattr(bench, "tune", lambda head, ic, vdd, band, volts, folder, guess=None: {"f": m["curves"][band][1][1]})
    with pytest.raises(bench.measure.MeasurementError):
        bench.temperature_tuning(["* head"], corner, tmp_path, m["curves"])


def test_the_supply_points_run_at_each_supply_end_with_vctrl_held(monkeypatch, tmp_path):
    from benches import model as bench
    m = bench_inputs()
    monkeypatch.setattr(bench.vtoi_start, "filter_ic", lambda head, folder: "* ic")
    seen = []

    def tune(head, ic, vdd, band, volts, folder, guess=None):
        seen.append((head[-1], vdd, volts))
        shift = {".param vdd=0.665": 0.937, ".param vdd=0.735": 1.065}[head[-1]]
        return {"f": m["curves"][band][1][1] * shift, "idd": 1e-3}

    monkeypatch.setattr(bench, "tune", tune)
    corner = {"name": "tt", "vdd": 0.7, "temp": 25.0}
    bands = {pll.calibrate(m["curves"], n, 0.7).band for n in bench.RATIOS}
    points = bench.supply_tuning(["* head"], corner, tmp_path, m["curves"])
    assert set(points) == bands and len(seen) == 2 * len(bands)
    # the logic's levels follow the supply; vctrl stays at the corner's Vmid
    assert {(line, vdd) for line, vdd, _ in seen} == {(".param vdd=0.665", 0.665), (".param vdd=0.735", 0.735)}
    assert all(volts == pytest.approx(0.44) for _, _, volts in seen)
    assert points[3][0.665] == pytest.approx(0.937 * m["curves"][3][1][1]) and points[3][0.7] == m["curves"][3][1][1]

    # ff sits at 0.735 V: only 0.665 V is run
    seen.clear()
    bench.supply_tuning(["* head"], dict(corner, vdd=0.735), tmp_path, m["curves"])
    assert {line for line, _, _ in seen} == {".param vdd=0.665"}

    monkeypatch.setattr(bench, "tune", lambda head, ic, vdd, band, volts, folder, guess=None: {"f": m["curves"][band][1][1]})
    with pytest.raises(bench.measure.MeasurementError):
        bench.supply_tuning(["* head"], corner, tmp_path, m["curves"])


def test_a_supply_table_interpolates_ln_f_and_refuses_a_move_outside_it():
    table = drift.supply_table({3: {0.665: 3.7e9, 0.70: 4e9, 0.735: 4.2e9}}, 0.70)
    assert table[3][0] == pytest.approx((-0.035, 0.0, 0.035))
    assert table[3][1] == pytest.approx((math.log(0.925), 0.0, math.log(1.05)))
    d = drift.Drift(table, {3: ((-40.0, 125.0), (0.0, 0.0))})
    assert d.scale(3, 0.035, 25.0) == pytest.approx(1.05, rel=1e-12)
    assert d.scale(3, -0.0175, 25.0) == pytest.approx(math.sqrt(0.925), rel=1e-12)
    assert d.scale(3, 0.0, 25.0) == 1.0
    for move in (-0.036, 0.04):
        with pytest.raises(ValueError):
            d.scale(3, move, 25.0)
    # ss: the corner is the table's lower end
    ss = drift.supply_table({3: {0.665: 4e9, 0.735: 4.5e9}}, 0.665)
    assert ss[3][0] == pytest.approx((0.0, 0.07)) and ss[3][1][1] == pytest.approx(math.log(1.125))
    for garble in ({3: {0.665: 3.7e9, 0.735: 4.2e9}}, {3: {0.70: 4e9, 0.735: 0.0}}):
        with pytest.raises(ValueError):
            drift.supply_table(garble, 0.70)
    for garble in ({3: ((0.035, -0.035), (0.0, 0.0))}, {3: ((0.0,), (0.0,))}, {3: "1.8"},
                   {3: ((-0.035, 0.035), (0.0, float("nan")))}):
        with pytest.raises(ValueError):
            drift.Drift(garble, {3: ((-40.0, 125.0), (0.0, 0.0))})
