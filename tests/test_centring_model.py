"""Tests of the centring path in the loop's transfer and the plant, and of the window-end loops."""

import dataclasses
import math

import numpy as np
import pytest

from model import design, drift, pll
from model.loop import Centring, Loop, size_filter
from model.pll import NoiseSources, Plant, RingNode, local_gain, lock_time, loop_figures, phase_noise, window_points
from tests.test_pll import geometric_bands, sloped

TREF = 1 / design.FREF_HZ

# the plan's numbers at 4.5 GHz: Kt/Kvco = 1.7, 0.5 uS into 20 pF, about 6.8 kHz
PLAN = Centring(kt=1.7 * 4.95e9, gm=0.5e-6, ci=20e-12, low_hz=-1.2e9, high_hz=1.2e9)


def design_loop(centring=None):
    return Loop(40e-6, 4.95e9, 18, size_filter(40e-6, 4.95e9, 18, 6e6), centring=centring)


def noise_sources():
    return NoiseSources(ring=(RingNode(0.3, 0.05, 5e-15, 1e-24, 1e-19, count=8),), vtoi_white=1e-16,
                        vtoi_flicker=1e-12, pump_white=1e-22, pump_flicker=1e-17, pump_on_time=60e-12,
                        divider_dbc=-150.0)


# the path absent

def test_without_the_path_the_figures_are_those_of_the_model_before_it():
    # figures of the model before the centring path was added, on the same inputs
    points = loop_figures(geometric_bands(), ratios=(12, 18))
    assert points[12].bw_hz == pytest.approx(10255216.334086198, rel=1e-12)
    assert points[12].pm_deg == pytest.approx(58.1585310986207, rel=1e-12)
    assert points[18].bw_hz == pytest.approx(10120771.259205164, rel=1e-12)
    assert points[18].pm_deg == pytest.approx(58.20954140758066, rel=1e-12)
    assert points[18].slow_tau_s == pytest.approx(7.220465399008639e-08, rel=1e-12)
    run = lock_time(geometric_bands(), 13, start_error_s=-0.4 * TREF)
    assert run.lock_us == pytest.approx(1.024, rel=1e-12) and run.settle_us == pytest.approx(0.428, rel=1e-12)
    assert float(run.vctrl[-1]) == pytest.approx(0.38054434118798874, rel=1e-12) and len(run.vctrl) == 320
    noise = phase_noise(points[18].loop, noise_sources())
    assert noise.jitter_s() == pytest.approx(1.3556888158121343e-12, rel=1e-12)
    assert noise.jitter_s("pump") == pytest.approx(4.1010894825724057e-13, rel=1e-12)
    assert noise.jitter_s("filter") == pytest.approx(6.298118590098313e-13, rel=1e-12)


# parameters

@pytest.mark.parametrize("garble", [dict(gm=-0.5e-6), dict(kt=-8e9), dict(ci=0.0), dict(rf=0.0),
                                    dict(low_hz=1.2e9, high_hz=-1.2e9), dict(low_hz=0.1e9),
                                    dict(high_hz=-0.1e9), dict(gm=float("nan")), dict(offset=float("inf"))])
def test_a_garbled_path_is_refused(garble):
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, **garble)


def test_the_path_for_each_band_must_be_given():
    assert pll.centring_for({3: PLAN}, 3) is PLAN and pll.centring_for(PLAN, 5) is PLAN
    assert pll.centring_for(None, 5) is None
    with pytest.raises(ValueError):
        pll.centring_for({3: PLAN}, 4)
    with pytest.raises(ValueError):
        Plant(geometric_bands(), centring={3: PLAN})
    with pytest.raises(ValueError):
        pll.centring_for({3: 1.0}, 3)


def test_the_plan_values_give_its_unity_gain_frequency_and_the_spread_scales_the_passives():
    # 0.5 uS / 20 pF * 1.7 = 42500 /s: 6.76 kHz
    assert PLAN.unity_gain_hz(4.95e9) == pytest.approx(6.76e3, rel=2e-3)
    assert PLAN.tf == pytest.approx(20e-6)
    corner = PLAN.scaled(1.2, 0.9)
    assert (corner.rf, corner.cf, corner.ci) == pytest.approx((2.4e6, 9e-12, 18e-12))
    assert corner.unity_gain_hz(4.95e9) == pytest.approx(PLAN.unity_gain_hz(4.95e9) / 0.9)


# the loop's transfer

def test_an_integrating_path_costs_atan_fu_over_fc_of_margin():
    # without the reference filter's pole, 1 + wu/s lags by atan(fu/fc) at the crossover: 0.19 deg at 1/300
    plain = design_loop()
    fc = plain.crossover_hz()
    bare = dataclasses.replace(PLAN, rf=1.0, cf=1e-15)
    bare = dataclasses.replace(bare, gm=bare.gm * (fc / 300) / bare.unity_gain_hz(plain.kv))
    assert bare.unity_gain_hz(plain.kv) == pytest.approx(fc / 300)
    cost = plain.phase_margin_deg() - design_loop(bare).phase_margin_deg()
    assert cost == pytest.approx(math.degrees(math.atan(1 / 300)), rel=0.02)

    # behind the 8 kHz filter the path's phase at 6 MHz is far smaller, and the bandwidth holds
    filtered = design_loop(PLAN)
    assert abs(plain.phase_margin_deg() - filtered.phase_margin_deg()) < 0.01
    assert filtered.bandwidth_hz() == pytest.approx(plain.bandwidth_hz(), rel=1e-4)


def test_the_closed_loop_poles_carry_the_path_s_own_pair():
    plain, full = design_loop(), design_loop(PLAN)
    fast, slow = plain.poles(), full.poles()
    assert len(slow) == 5
    ordered = sorted(slow, key=abs)
    by_imag = lambda poles: sorted(poles, key=lambda p: p.imag)
    assert by_imag(ordered[:2]) == pytest.approx(by_imag(PLAN.poles(plain.kv)), rel=0.01)
    assert ordered[2:] == pytest.approx(sorted(fast, key=abs), rel=1e-3)
    assert full.slow_time_constant() == plain.slow_time_constant()


def test_noise_on_vctrl_goes_through_the_path_and_noise_inside_the_v_to_i_does_not():
    bare = dataclasses.replace(PLAN, rf=1.0, cf=1e-15)
    f = np.array([bare.unity_gain_hz(4.95e9) / 10, 1e6])
    plain = phase_noise(design_loop(), noise_sources(), f=f)
    path = phase_noise(design_loop(bare), noise_sources(), f=f)
    # a tenth of the path's unity-gain frequency: |1 + P| = sqrt(101)
    assert path.s_phi["vtoi"][0] == pytest.approx(plain.s_phi["vtoi"][0] / 101, rel=0.01)
    assert path.s_phi["ring"][0] == pytest.approx(plain.s_phi["ring"][0] / 101, rel=0.01)
    # the pump and the filter resistor reach vctrl, which the path follows too: their output holds
    for name in ("pump", "filter", "reference"):
        assert path.s_phi[name][0] == pytest.approx(plain.s_phi[name][0], rel=0.01)
    for name in pll.SOURCES:
        assert path.s_phi[name][1] == pytest.approx(plain.s_phi[name][1], rel=1e-3)


# the plant

def locked_plant(centring, volts=0.45, curves=None):
    """A plant locked at VOLTS with no phase error, so the pump stays idle for a period."""
    plant = Plant(curves or sloped(v_lock=volts), centring=centring)
    plant.band, plant.ndiv, plant.code = 0, 18, 4
    plant.vctrl = plant.vz = volts
    plant.pre_en, plant.cp_en = 0, 1
    plant.set_start_error(0.0)
    return plant


def test_the_integrator_moves_by_its_rate_times_vctrl_less_vmid_and_its_offset():
    vmid = design.presets(0.70)[1]
    for offset in (0.0, 4e-3, -4e-3):
        path = dataclasses.replace(PLAN, offset=offset)
        plant = locked_plant(path)
        plant.period()
        expected = path.rate * (0.45 - vmid - offset) * TREF
        assert plant.integral_hz == pytest.approx(expected, rel=1e-6)
        assert plant.trim_hz == pytest.approx(expected / 2 * -math.expm1(-TREF / path.tf), rel=1e-6)
        assert plant.frequency() == pytest.approx(18 * design.FREF_HZ + plant.trim_hz, rel=1e-12)
    below = locked_plant(PLAN, volts=0.40)
    below.period()
    assert below.integral_hz < 0


def test_the_path_is_held_at_its_preset_while_cp_en_is_low_and_stops_at_its_range_ends():
    plant = locked_plant(PLAN)
    for _ in range(5):
        plant.period()
    assert plant.integral_hz > 0 and plant.trim_hz > 0
    plant.cp_en = 0
    plant.period()
    assert plant.integral_hz == plant.trim_hz == 0.0
    for _ in range(5):
        plant.period()
        assert plant.integral_hz == plant.trim_hz == 0.0

    fast = dataclasses.replace(PLAN, gm=1.0)
    for volts, end in ((0.45, fast.high_hz), (0.40, fast.low_hz)):
        plant = locked_plant(fast, volts)
        plant.period()
        assert plant.integral_hz == end


def test_lock_time_with_the_path_in_place_at_every_ratio():
    for n in (12, 15, 18):
        run = lock_time(geometric_bands(), n, centring=PLAN)
        assert run.lock_us is not None and run.lock_us <= 3.0 and not run.lost


# the window's ends

def test_local_gain_is_the_parabola_s_slope():
    curve = lambda v: 4e9 + 6e9 * (v - 0.40) - 4e9 * (v - 0.40) ** 2
    three = ([0.36, 0.44, 0.52], [curve(v) for v in (0.36, 0.44, 0.52)])
    assert local_gain(three, 0.36) == pytest.approx(6e9 + 8e9 * 0.04, rel=1e-9)
    assert local_gain(three, 0.52) == pytest.approx(6e9 - 8e9 * 0.12, rel=1e-9)
    seven = np.linspace(0.34, 0.54, 7)
    assert local_gain((seven, [curve(v) for v in seven]), 0.36) == pytest.approx(6.32e9, rel=1e-9)
    assert local_gain(([0.36, 0.52], [4e9, 4.8e9]), 0.40) == pytest.approx(5e9)
    for outside in (0.30, 0.60, float("nan")):
        with pytest.raises(ValueError):
            local_gain(three, outside)


@pytest.mark.parametrize("bend", [-8e9, 8e9])
def test_window_points_take_each_end_s_own_gain_and_the_calibrated_code(bend):
    # a gain that falls (or rises) across the span: V1's bandwidth above (or below) V2's
    v1, vmid, v2 = design.presets(0.70)
    target = 18 * design.FREF_HZ
    curve = lambda v: target + 5e9 * (v - vmid) + bend / 2 * (v - vmid) ** 2
    curves = {0: ([v1, vmid, v2], [curve(v) for v in (v1, vmid, v2)])}
    ends = window_points(curves, 18)
    cal = pll.calibrate(curves, 18)
    for end, volts in (("low", v1), ("high", v2)):
        point = ends[end]
        assert point.v_lock == volts and point.calibration == cal
        assert point.kvco == pytest.approx(5e9 + bend * (volts - vmid), rel=1e-9)
        loop = Loop(pll.pump_unit() * (8 + cal.code), point.kvco, 18, pll.design_filter())
        assert point.bw_hz == pytest.approx(loop.bandwidth_hz(), rel=1e-9)
        assert point.pm_deg == pytest.approx(loop.phase_margin_deg(), rel=1e-9)
    assert (ends["low"].bw_hz > ends["high"].bw_hz) == (bend < 0)


def test_window_points_refuse_a_band_that_falls_at_an_end():
    v1, vmid, v2 = design.presets(0.70)
    target = 18 * design.FREF_HZ
    curves = {0: ([v1, vmid, v2], [target - 0.3e9, target, target + 0.25e9])}
    with pytest.raises(ValueError):
        window_points({0: ([v1, vmid, v2], [target - 0.3e9, target + 0.3e9, target + 0.25e9])}, 18)
    assert window_points(curves, 18)["high"].kvco > 0


# slow ramps after calibration

F18 = 18 * design.FREF_HZ
KVCO = 5e9
VMID_FRACTION = design.LADDER_FRACTIONS["vmid"]


def straight(target=F18, kvco=KVCO, v_lock=0.45, low=0.10, high=0.70):
    """One band, straight from LOW to HIGH (V) and held outside, through TARGET at V_LOCK."""
    return {0: ([low, high], [target + kvco * (v - v_lock) for v in (low, high)])}


def supply_drift(per_volt, per_kelvin=0.0):
    return drift.Drift({0: per_volt}, {0: per_kelvin})


def test_ramps_run_from_the_corner_to_each_end_and_back():
    def points(ramp):
        return np.array(ramp).ravel()

    assert points(drift.supply_ramp(0.70, 25.0)) == pytest.approx(points(
        ((0.0, 0.70, 25.0), (1e-3, 0.665, 25.0), (3e-3, 0.735, 25.0), (5e-3, 0.665, 25.0))))
    assert points(drift.supply_ramp(0.665, 125.0)) == pytest.approx(points(
        ((0.0, 0.665, 125.0), (2e-3, 0.735, 125.0), (4e-3, 0.665, 125.0))))
    assert points(drift.temperature_ramp(0.735, -40.0, ramp_s=1e-3)) == pytest.approx(points(
        ((0.0, 0.735, -40.0), (1e-3, 0.735, 125.0), (2e-3, 0.735, -40.0))))
    assert drift.temperature_ramp(0.70, 25.0)[1] == pytest.approx((2e-3 * 65 / 165, 0.70, -40.0))


def test_a_ramp_the_path_absorbs_leaves_vctrl_at_vmid_and_lags_as_its_gain_says():
    path = dataclasses.replace(PLAN, kt=1.7 * KVCO, offset=3e-3)
    sensitivity = 1.8
    case = drift.ramp_case(straight(), 18, supply_drift(sensitivity), drift.supply_ramp(0.70, 25.0), centring=path)
    assert not case.lost and case.lost_at is None
    assert case.v_settled == pytest.approx(VMID_FRACTION * 0.70 + 3e-3, abs=20e-6)
    assert case.v_end == pytest.approx(VMID_FRACTION * 0.665 + 3e-3, abs=20e-6)

    # mid-way up the rising leg the path lags by e = -vdd' * s * (S * f(v) + Kvco * Vmid/vdd) / rate
    trace = case.trace
    rate = 0.07 / drift.RAMP_S
    k = int(np.argmin(np.abs(trace["vdd"] - 0.70) + (np.gradient(trace["vdd"]) <= 0)))
    v, vdd = trace["vctrl"][k], trace["vdd"][k]
    s = math.exp(sensitivity * (vdd - 0.70))
    lag = -rate * s * (sensitivity * (F18 + KVCO * (v - 0.45)) + KVCO * VMID_FRACTION) / path.rate
    assert v - VMID_FRACTION * vdd - 3e-3 == pytest.approx(lag, rel=0.03)
    assert lag < -1e-3

    # the nearer edge of the window at the supply of that moment
    low, high = design.window(case.distance_at[1])
    assert case.distance_v == pytest.approx(min(high - case.distance_at[3], case.distance_at[3] - low))
    assert 0.09 < case.distance_v < 0.1

    # the trim that holds f with vctrl at Vmid: at the last hold exactly, and at 0.735 V a little
    # short of the largest excursion, which the lag behind the turn adds to
    def trim(vdd):
        return F18 - math.exp(sensitivity * (vdd - 0.70)) * (F18 + KVCO * (VMID_FRACTION * vdd + 3e-3 - 0.45))

    assert trace["integral_hz"][-1] == pytest.approx(trim(0.665), rel=1e-3)
    assert trim(0.735) / path.low_hz < case.excursion < 1.15 * trim(0.735) / path.low_hz
    assert 0.3 < case.excursion < 1


@pytest.mark.parametrize("sensitivity", [1.8, -1.8])
def test_a_ramp_beyond_the_range_moves_the_lock_voltage_as_computed_by_hand(sensitivity):
    path = dataclasses.replace(PLAN, kt=1.7 * KVCO, low_hz=-50e6, high_hz=50e6)
    v_lock = VMID_FRACTION * 0.70
    case = drift.ramp_case(straight(v_lock=v_lock), 18, supply_drift(sensitivity), drift.supply_ramp(0.70, 25.0),
                           centring=path)
    assert not case.lost and case.excursion == pytest.approx(1.0)

    # each supply end with the trim at the range end that opposes the drift
    def distance(vdd):
        s = math.exp(sensitivity * (vdd - 0.70))
        trim = path.high_hz if s < 1 else path.low_hz
        v = v_lock + ((F18 - trim) / s - F18) / KVCO
        low, high = design.window(vdd)
        return min(v - low, high - v), v

    expected = min(distance(0.665), distance(0.735))
    assert case.distance_v == pytest.approx(expected[0], abs=0.05e-3)
    assert case.distance_at[3] == pytest.approx(expected[1], abs=0.05e-3)
    # at the low supply the ring slows (or speeds up) and the lock voltage nears the top (or the bottom)
    assert case.distance_at[1] == pytest.approx(0.665)
    assert (case.distance_at[3] > VMID_FRACTION * 0.665) == (sensitivity > 0)
    assert case.distance_v == pytest.approx(25.1e-3 if sensitivity > 0 else 71.4e-3, abs=0.2e-3)


# the review's case D1: band 3 at tt, N = 13, 29 mV under the window's top, pushing bench figures
D1_KVCO = 3.44636e9             # Hz/V, band 3 at tt
D1_PUSHING = 1.80474            # 1/V, band 3 at tt, settled
D1_TOP = design.window(0.70)[1]


def d1_band():
    """Band 3, straight through 3.25 GHz at 29 mV under the top, held above the top as the review takes it."""
    target = 13 * design.FREF_HZ
    return {3: ([0.30, D1_TOP], [target + D1_KVCO * (v - (D1_TOP - 0.029)) for v in (0.30, D1_TOP)])}


def test_without_the_path_a_lock_point_near_the_top_loses_lock_after_a_supply_fall_of_about_16_mv():
    fall = math.log(1 + 0.029 * D1_KVCO / (13 * design.FREF_HZ)) / D1_PUSHING
    assert fall == pytest.approx(16.8e-3, abs=0.1e-3)
    case = drift.ramp_case(d1_band(), 13, drift.Drift({3: D1_PUSHING}, {3: 0.0}), drift.supply_ramp(0.70, 25.0))
    assert case.band == 3 and case.lost
    reached = case.trace["vdd"][np.argmax(case.trace["vctrl"] >= D1_TOP - 1e-6)]
    assert 0.70 - reached == pytest.approx(fall, abs=0.1e-3)
    # the loop slips three cycles a little later, at the ramp's 35 V/s
    assert fall < 0.70 - case.lost_at[1] < fall + 1.5e-3
    assert case.periods < 30_000


def test_with_the_path_the_same_lock_point_holds_through_both_supply_ends():
    path = dataclasses.replace(PLAN, kt=1.7 * D1_KVCO, low_hz=-0.9e9, high_hz=0.9e9)
    case = drift.ramp_case(d1_band(), 13, drift.Drift({3: D1_PUSHING}, {3: 0.0}), drift.supply_ramp(0.70, 25.0),
                           centring=path)
    assert not case.lost and case.distance_v > 0.09


def test_the_steady_state_steps_agree_with_the_plant_period_by_period():
    # a path ten times faster and a ramp a hundred times faster keep the plant's run short
    path = dataclasses.replace(PLAN, gm=5e-6, rf=0.2e6, kt=1.7 * KVCO)
    ramp = drift.supply_ramp(0.70, 25.0, ramp_s=20e-6)
    runs = [drift.ramp_case(straight(), 18, supply_drift(1.8), ramp, centring=path, settle_s=30e-6, coarse=coarse)
            for coarse in (True, False)]
    assert runs[0].steps > 100 and runs[1].steps == 0 and runs[1].periods > 20 * runs[0].periods
    assert runs[0].v_settled == pytest.approx(runs[1].v_settled, abs=10e-6)
    assert runs[0].v_end == pytest.approx(runs[1].v_end, abs=10e-6)
    assert runs[0].distance_v == pytest.approx(runs[1].distance_v, abs=0.5e-3)
    assert runs[0].excursion == pytest.approx(runs[1].excursion, rel=0.01)


@pytest.mark.parametrize("garble", ["no band", "nan", "order", "corner", "flat", "empty", "short"])
def test_a_garbled_ramp_case_is_refused(garble):
    curves, sensitivity, ramp = straight(), supply_drift(1.8), drift.supply_ramp(0.70, 25.0)
    if garble == "no band":
        sensitivity = drift.Drift({1: 1.8}, {1: 0.0})
    elif garble == "nan":
        with pytest.raises(ValueError):
            drift.Drift({0: float("nan")}, {0: 0.0})
        return
    elif garble == "order":
        ramp = (ramp[0], ramp[2], ramp[1])
    elif garble == "corner":
        ramp = drift.supply_ramp(0.735, 25.0)
    elif garble == "empty":
        ramp = ()
    elif garble == "short":
        ramp = ((0.0, 0.70), (1e-3, 0.665))
    else:
        curves = {0: ([0.10, 0.45, 0.70], [F18 - 1e9, F18, F18])}
    with pytest.raises(ValueError):
        drift.ramp_case(curves, 18, sensitivity, ramp, centring=PLAN)


def test_past_the_range_the_loop_holds_until_the_fast_loop_runs_out_and_the_restart_presets_the_path():
    # the path pinned at +50 MHz from the start: the top is reached after a fall of
    # ln((F + 29 mV * Kvco) / (F - 50 MHz)) / S, 25.3 mV, against 16.8 mV without it
    path = dataclasses.replace(PLAN, kt=1.7 * D1_KVCO, low_hz=-50e6, high_hz=50e6)
    target = 13 * design.FREF_HZ
    fall = math.log((target + 0.029 * D1_KVCO) / (target - 50e6)) / D1_PUSHING
    assert fall == pytest.approx(25.3e-3, abs=0.1e-3)
    case = drift.ramp_case(d1_band(), 13, drift.Drift({3: D1_PUSHING}, {3: 0.0}), drift.supply_ramp(0.70, 25.0),
                           centring=path)
    assert case.v_settled == pytest.approx(D1_TOP - 0.029 - 50e6 / D1_KVCO, abs=20e-6)
    assert case.lost and case.excursion == pytest.approx(1.0)
    reached = case.trace["vdd"][np.argmax(case.trace["vctrl"] >= D1_TOP - 1e-6)]
    assert 0.70 - reached == pytest.approx(fall, abs=0.1e-3)
    assert case.trace["integral_hz"][-2] == path.high_hz and case.trace["integral_hz"][-1] == 0.0


def test_ramp_figures_take_the_nearest_edge_over_every_ratio_in_either_order():
    # two bands: N = 12 locks at Vmid, N = 18 off it, so their distances differ
    vmid = VMID_FRACTION * 0.70
    curves = {0: straight(12 * design.FREF_HZ, 0.7 * KVCO, vmid)[0], 1: straight(F18, KVCO, vmid + 0.05)[0]}
    sensitivity = drift.Drift({0: 1.8, 1: 1.8}, {0: 0.0, 1: 0.0})
    both = [drift.ramp_figures(curves, sensitivity, 0.70, 25.0, ratios=ratios) for ratios in ((12, 18), (18, 12))]
    cases = both[0]["cases"]
    assert cases["supply", 12].distance_v != cases["supply", 18].distance_v
    for figures in both:
        assert figures["supply_v"] == min(cases["supply", n].distance_v for n in (12, 18))
        assert figures["temperature_v"] == min(cases["temperature", n].distance_v for n in (12, 18))
        assert figures["losses"] == 0 and figures["excursion"] == 0.0
    with pytest.raises(ValueError):
        drift.ramp_figures(curves, sensitivity, 0.70, 25.0, ratios=())


def test_a_case_past_its_period_budget_fails():
    with pytest.raises(RuntimeError):
        drift.ramp_case(straight(), 18, supply_drift(1.8), drift.supply_ramp(0.70, 25.0), centring=PLAN,
                        coarse=False, max_periods=500)
