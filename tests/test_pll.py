"""Tests of the phase-domain model against cases with known answers."""

import dataclasses
import json
import math

import pytest

from model import design
import numpy as np

from model.loop import Filter, Loop
from model.pll import (SOURCES, LockDetector, LockRun, NoiseSources, Plant, RingNode, band_search, calibrate,
                       corner_figures,
                       design_filter, edge_jitter_to_dbc, first_comparisons, lock_starts, lock_time, lock_times,
                       loop_figures, phase_errors, phase_noise, pump_unit, ring_phase_noise, run_loop, settle_time,
                       slowest, worst_start, TrimLag)

TREF = 1 / design.FREF_HZ
N = 18
TARGET = N * design.FREF_HZ


def flat(hz):
    return {0: ([0.3, 0.5], [hz, hz])}


def sloped(kvco=5e9, v_lock=0.45):
    volts = [0.30, 0.60]
    return {0: (volts, [TARGET + kvco * (v - v_lock) for v in volts])}


def released(curves, volts=0.45, **options):
    plant = Plant(curves, **options)
    plant.band, plant.ndiv, plant.code = 0, N, 4
    plant.vctrl = plant.vz = volts
    plant.pre_en, plant.cp_en = 0, 1
    return plant


# plant: edges and divider

def test_edges_fall_at_the_oscillator_phase_over_n():
    plant = released(flat(2 * TARGET))
    plant.cp_en = 0
    edges = [plant.period() for _ in range(3)]
    assert sum(len(e) for e in edges) in (5, 6) and len(edges[1]) == 2
    assert edges[1][1] - edges[1][0] == pytest.approx(TREF / 2, rel=1e-9)


def test_a_smaller_ratio_written_past_the_count_gives_an_edge_at_once():
    plant = released(flat(TARGET))
    plant.cp_en = 0
    plant.set_start_error(0.5 * TREF)
    plant.ndiv = 8
    edges = plant.period()
    assert edges[0] == 0.0 and edges[1] == pytest.approx(8 / TARGET)
    plant.ndiv = 0
    with pytest.raises(ValueError):
        plant.period()


def test_start_error_places_the_next_edge():
    for error in (0.7e-9, -0.7e-9):
        plant = released(flat(TARGET))
        plant.cp_en = 0
        plant.set_start_error(error)
        edges = plant.period()
        assert edges == [pytest.approx(error % TREF, abs=1e-15)]


# plant: pump and filter

def test_lagging_fb_pumps_up_and_leading_fb_pumps_down():
    # released at mid-period, the PFD sees both edges of the first pair whatever their order
    for error, sign in ((0.3e-9, 1), (-0.3e-9, -1)):
        plant = released(sloped())
        plant.release = TREF / 2
        plant.set_start_error(error)
        f0 = plant.frequency()
        plant.period()
        plant.period()
        assert sign * (plant.vctrl - 0.45) > 1e-4
        assert sign * (plant.frequency() - f0) > 0
        assert (plant.vctrl - 0.45) * sign < 2 * 3.5e-6 * 12 * 0.35e-9 / design_filter().c2


def test_release_before_the_reference_edge_sees_it():
    plant = released(sloped())
    plant.set_start_error(0.3e-9)
    plant.period()
    assert plant.vctrl > 0.45 and plant.pfd == 0

    # a PFD released after the reference edge first sees fb: down until the next reference edge
    late = released(sloped())
    late.release = 0.1e-9
    late.set_start_error(0.3e-9)
    late.period()
    assert late.vctrl < 0.45 and late.pfd == -1


def test_a_known_charge_gives_the_known_voltage_step():
    # flat tuning keeps the error: each period carries Icp * 0.5 ns = 42 uA * 0.5 ns = 21 fC
    plant = released(flat(TARGET), volts=0.40)
    plant.set_start_error(0.5e-9)
    filt, icp = design_filter(), 3.5e-6 * 12
    ct = filt.c1 + filt.c2
    plant.period()

    # one period, in closed form
    d_pumped = icp * filt.tp / filt.c2 * (1 - math.exp(-0.5e-9 / filt.tp))
    d_end = d_pumped * math.exp(-(TREF - 0.5e-9) / filt.tp)
    assert plant.vctrl == pytest.approx(0.40 + (icp * 0.5e-9 + filt.c1 * d_end) / ct, abs=1e-9)
    assert plant.vctrl - plant.vz == pytest.approx(d_end, rel=1e-6)

    # the charge once it has shared out over C1 and C2: 21 fC / 31.9 pF = 0.658 mV a period
    for _ in range(99):
        plant.period()
    charge = filt.c1 * plant.vz + filt.c2 * plant.vctrl - ct * 0.40
    assert charge == pytest.approx(100 * 21e-15, rel=1e-6)
    assert charge / ct / 100 == pytest.approx(0.658e-3, rel=2e-3)


def test_pump_code_and_supply_scale_the_current():
    plant = Plant(flat(TARGET), vdd=0.735, rscale=1.2)
    plant.code = 7
    assert plant.icp == pytest.approx(3.5e-6 * 0.735 / 0.70 / 1.2 * 15)
    assert Plant(flat(TARGET), iu=1e-6).icp == pytest.approx(12e-6)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            Plant(flat(TARGET), iu=bad)


# plant: clamp, preset, held PFD

def test_frequency_holds_at_the_curve_ends_so_a_rail_is_a_state():
    curves = {0: ([0.35, 0.45, 0.50], [3.9e9, 4.2e9, 4.4e9])}
    plant = released(curves, volts=0.48)
    assert plant.frequency(0.30) == 3.9e9 and plant.frequency(0.70) == 4.4e9
    for _ in range(400):
        plant.period()
    assert plant.vctrl == pytest.approx(0.70, abs=1e-6)
    assert plant.frequency() == 4.4e9
    assert plant.pfd >= 0


def test_preset_holds_the_tap_at_the_corner_supply():
    plant = Plant(sloped(), vdd=0.665)
    plant.ndiv, plant.band, plant.cp_en = N, 0, 1
    v1, vmid, v2 = design.presets(0.665)
    for sel, tap in ((0, vmid), (1, v1), (2, v2), (3, vmid)):
        plant.pre_sel = sel
        for _ in range(3):
            plant.period()
        assert plant.vctrl == plant.vz == pytest.approx(tap)


def test_trim_lag_reaches_one_over_e_after_one_time_constant():
    tau = 20e-6
    cycles = round(tau * design.FREF_HZ)
    for start, code in ((94, 64), (34, 64)):
        lag = TrimLag(tau, level=start)
        for _ in range(cycles):
            level = lag.advance(code)
        assert (level - code) / (start - code) == pytest.approx(math.exp(-1), rel=1e-9)
        for _ in range(4 * cycles):
            level = lag.advance(code)
        assert (level - code) / (start - code) == pytest.approx(math.exp(-5), rel=1e-6)


def test_trim_lag_follows_the_corner_filter():
    assert design.trim_filter_s() == pytest.approx(20e-6)
    assert design.trim_filter_s(1.15, 1.10) == pytest.approx(25.3e-6)
    slow, fast = TrimLag(design.trim_filter_s(1.15, 1.10), level=94), TrimLag(design.trim_filter_s(0.85, 0.90), level=94)
    for _ in range(2500):
        slow.advance(64)
        fast.advance(64)
    assert slow.level - 64 == pytest.approx(30 * math.exp(-10e-6 / 25.3e-6), rel=1e-9)
    assert fast.level - 64 == pytest.approx(30 * math.exp(-10e-6 / 15.3e-6), rel=1e-9)


def test_trim_lag_refuses_a_garbled_filter_or_code():
    for tau in (0, -20e-6, math.nan, math.inf, None, "20u"):
        with pytest.raises((ValueError, TypeError)):
            TrimLag(tau)
    with pytest.raises(ValueError):
        TrimLag(20e-6, fref=0)
    with pytest.raises(ValueError):
        TrimLag(20e-6).advance(math.nan)
    for scale in ((0, 1), (1, -1), (math.nan, 1)):
        with pytest.raises(ValueError):
            design.trim_filter_s(*scale)


def test_pfd_held_in_reset_moves_no_charge():
    plant = released(sloped(), volts=0.42)
    plant.cp_en = 0
    plant.set_start_error(1e-9)
    for _ in range(20):
        assert len(plant.period()) == 1
    assert plant.vctrl == pytest.approx(0.42, abs=1e-12) and plant.pfd == 0


def test_pfd_keeps_its_state_across_periods_and_detects_frequency():
    # fb at 1/2.3 of the reference rate (some periods with no fb edge): the pump only raises the charge
    filt = design_filter()

    def charge(plant):
        return filt.c1 * plant.vz + filt.c2 * plant.vctrl

    slow = released(flat(TARGET / 2.3), volts=0.40)
    last = charge(slow)
    for k in range(8):
        slow.period()
        assert charge(slow) > last and slow.pfd >= 0
        last = charge(slow)

    # the first reference edge gives one up pulse before the first fb edge
    fast = released(flat(TARGET * 2.3), volts=0.40)
    fast.period()
    last = charge(fast)
    for k in range(8):
        fast.period()
        assert charge(fast) < last and fast.pfd == -1
        last = charge(fast)


# loop: a textbook second-order loop (C2 = 0, no sampling lag)

def textbook_loop():
    filt = Filter(3.6e3, 30e-12, 0.0)
    return Loop(40e-6, 4.95e9, 18, filt, sampling=False)


def test_second_order_loop_bandwidth_and_margin_in_closed_form():
    loop = textbook_loop()
    k = loop.icp * loop.kv / (loop.n * loop.filt.c1)      # L = K * (1 + s*tz) / s^2
    tz = loop.filt.tz
    wn, zeta = math.sqrt(k), tz * math.sqrt(k) / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wc = math.sqrt((k ** 2 * tz ** 2 + math.sqrt(k ** 4 * tz ** 4 + 4 * k ** 2)) / 2)
    assert loop.bandwidth_hz() == pytest.approx(w3 / (2 * math.pi), rel=1e-4)
    assert loop.crossover_hz() == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(wc * tz)), abs=0.01)


# calibration

def geometric_bands(kvco_over_f=1.1, vdd=0.70):
    low, high = design.window(vdd)
    volts = [low + (high - low) * k / 6 for k in range(7)]
    return {b: (volts, [2.1e9 * 1.14 ** b * (1 + kvco_over_f * (v - low)) for v in volts]) for b in range(8)}


def test_calibration_arithmetic_by_hand():
    # V1..V2 = 0.16 V at 4.95 GHz/V over N = 18: dcount = 256 * 0.792 GHz / 4.5 GHz = 45.06, code 3
    curves = {0: ([0.36, 0.52], [4.4e9, 4.4e9 + 0.16 * 4.95e9])}
    cal = calibrate(curves, 18)
    assert cal.dcount == pytest.approx(45.056, rel=1e-4)
    assert design.CAL_K == 515 and cal.code == 3 and not cal.cal_fail
    assert cal.kvco_secant == pytest.approx(4.95e9)
    assert cal.v_lock == pytest.approx(0.36 + 0.1e9 / 4.95e9)


def test_calibration_holds_icp_kvco_over_n_within_a_code_step_from_12_to_18():
    # design review R3: the counts already carry Kvco/N, so the code does not follow N
    for kvco_over_f in (0.95, 1.1, 1.3):
        points = loop_figures(geometric_bands(kvco_over_f), ratios=(12, 18))
        step = [points[n].loop.kv * pump_unit() / n for n in (12, 18)]
        assert abs(points[12].gain_over_n - points[18].gain_over_n) <= max(step)
        assert not points[12].calibration.cal_fail and not points[18].calibration.cal_fail


def test_calibration_clamps_at_both_ends_of_the_code_range_and_flags_it():
    def band(kvco):
        return {0: ([0.36, 0.52], [4.5e9 + kvco * (v - 0.44) for v in (0.36, 0.52)])}

    low = calibrate(band(1.5e9), 18)
    high = calibrate(band(20e9), 18)
    assert (low.code, low.cal_fail) == (7, True)
    assert (high.code, high.cal_fail) == (0, True)


def test_a_target_outside_every_band_fails_band_search():
    assert band_search(geometric_bands(), 31) is None
    with pytest.raises(ValueError):
        calibrate(geometric_bands(), 31)
    with pytest.raises(ValueError):
        loop_figures(geometric_bands(), ratios=(12, 31))


def test_garbled_curves_are_refused():
    for bad in (([0.5, 0.4], [4e9, 4.2e9]), ([0.4], [4e9]), ([0.4, 0.5], [4e9, float("nan")]),
                ([0.4, 0.5], [4e9, -1.0])):
        with pytest.raises(ValueError):
            Plant({0: bad})
    with pytest.raises(ValueError):
        Plant({})


def test_loop_figures_at_the_design_point():
    for n, point in loop_figures(geometric_bands()).items():
        assert 7e6 <= point.bw_hz <= 13e6 and point.pm_deg >= 55
        assert point.gain_over_n == pytest.approx(design.ICP_KVCO_OVER_N, rel=0.07)


def test_a_given_filter_is_taken_as_measured_and_moves_the_loop():
    measured = Filter(3.6e3, 3e-12, 1.9e-12)
    points = loop_figures(geometric_bands(), rscale=1.2, cscale=0.9, filt=measured)
    assert all(point.loop.filt == measured for point in points.values())
    assert all(point.pm_deg < 30 for point in points.values())
    assert Plant(geometric_bands(), rscale=1.2, cscale=0.9, filt=measured).filt == measured
    assert Plant(geometric_bands(), rscale=1.2, cscale=0.9).filt == design_filter(1.2, 0.9)


# phase noise

def test_ring_node_follows_hajimiri_and_lee():
    # Gamma_rms 0.5, q_max 10 fC, 1e-23 A^2/Hz: L(1 MHz) = 0.25e-23 / (2 * 1e-28 * (2 pi 1e6)^2) = -95.0 dBc/Hz
    node = RingNode(gamma_rms=0.5, gamma_dc=0.1, q_max=10e-15, white=1e-23)
    assert 10 * math.log10(ring_phase_noise([node], [1e6])[0] / 2) == pytest.approx(-95.0, abs=0.01)
    four = RingNode(0.5, 0.1, 10e-15, 1e-23, count=4)
    assert ring_phase_noise([four], [1e6])[0] == pytest.approx(4 * ring_phase_noise([node], [1e6])[0])

    # flicker through Gamma_dc: a 1 MHz corner in the current gives (0.1/0.5)^2 of the white at 1 MHz
    flicker = RingNode(0.5, 0.1, 10e-15, 0.0, flicker=1e-23 * 1e6)
    assert ring_phase_noise([flicker], [1e6])[0] == pytest.approx(0.04 * ring_phase_noise([node], [1e6])[0])
    with pytest.raises(ValueError):
        ring_phase_noise([RingNode(0.5, 0.1, 0.0, 1e-23)], [1e6])


def test_white_frequency_noise_gives_the_closed_form_jitter():
    # S_phi = a / f^2 through E = s^2 / (s^2 + 2 zeta wn s + wn^2): integral a * pi / (4 zeta fn),
    # less the tails outside 10 kHz to 100 MHz (a / f_high above, a * f_low^3 / (3 fn^4) below)
    loop = textbook_loop()
    k = loop.icp * loop.kv / (loop.n * loop.filt.c1)
    fn, zeta = math.sqrt(k) / (2 * math.pi), loop.filt.tz * math.sqrt(k) / 2
    s_v = 1e-16
    a = loop.kv ** 2 * s_v
    integral = a * (math.pi / (4 * zeta * fn) - 1 / 100e6 - 10e3 ** 3 / (3 * fn ** 4))
    expected = math.sqrt(integral) / (2 * math.pi * 4.5e9)
    noise = phase_noise(loop, NoiseSources(vtoi_white=s_v, reference_dbc=None), points=20000)
    assert noise.jitter_s("vtoi") == pytest.approx(expected, rel=2e-3)
    assert noise.jitter_s() == pytest.approx(expected, rel=2e-3)


def test_filter_resistor_is_4ktr_at_vctrl():
    # 3.6 kOhm at 25 C is 7.72 nV/rtHz; with C2 negligible it reaches vctrl whole
    loop = Loop(40e-6, 4.95e9, 18, Filter(3.6e3, 30e-12, 1e-18))
    resistor = phase_noise(loop, NoiseSources(reference_dbc=None)).jitter_s("filter")
    referred = phase_noise(loop, NoiseSources(vtoi_white=7.72e-9 ** 2, reference_dbc=None)).jitter_s("vtoi")
    assert resistor == pytest.approx(referred, rel=2e-3)
    hot = phase_noise(loop, NoiseSources(reference_dbc=None, temperature_c=125)).jitter_s("filter")
    assert hot / resistor == pytest.approx(math.sqrt(398.15 / 298.15), rel=1e-6)


def test_pump_and_reference_in_band_are_multiplied_by_n():
    loop = loop_figures(geometric_bands(), ratios=(18,))[18].loop
    sources = NoiseSources(pump_white=1e-22, pump_on_time=60e-12, reference_dbc=-150.0)
    noise = phase_noise(loop, sources, f=[20e3])
    duty = 60e-12 * 250e6
    assert noise.s_phi["pump"][0] == pytest.approx(18 ** 2 * (2 * math.pi) ** 2 * duty * 1e-22 / loop.icp ** 2,
                                                  rel=0.01)
    assert noise.dbc("reference")[0] == pytest.approx(-150 + 20 * math.log10(18), abs=0.05)
    longer = phase_noise(loop, NoiseSources(pump_white=1e-22, pump_on_time=240e-12), f=[20e3])
    assert longer.s_phi["pump"][0] == pytest.approx(4 * noise.s_phi["pump"][0])
    with pytest.raises(ValueError):
        phase_noise(loop, NoiseSources(pump_white=1e-22, pump_on_time=5e-9))


def test_edge_jitter_floor_integrates_back_to_the_edge_jitter():
    floor = edge_jitter_to_dbc(1e-12)
    assert floor == pytest.approx(-140.05, abs=0.02)
    s_phi = 2 * 10 ** (floor / 10)
    assert math.sqrt(s_phi * 125e6) / (2 * math.pi * 250e6) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        edge_jitter_to_dbc(0.0)


def test_jitter_by_source_adds_in_power():
    loop = loop_figures(geometric_bands(), ratios=(18,))[18].loop
    sources = NoiseSources(ring=(RingNode(0.3, 0.05, 5e-15, 1e-24, 1e-19, count=8),), vtoi_white=1e-16,
                           pump_white=1e-22, pump_on_time=60e-12, divider_dbc=-150.0)
    noise = phase_noise(loop, sources)
    parts = noise.jitters()
    assert set(parts) == set(SOURCES)
    assert noise.jitter_s() == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())), rel=1e-9)
    table = noise.to_json()
    assert set(table["dbc_hz"]) == set(SOURCES) | {"total"} and table["jitter_ps"]["total"] > 0
    silent = phase_noise(loop, dataclasses.replace(sources, divider_dbc=None)).to_json()
    assert silent["dbc_hz"]["divider"][0] is None and silent["jitter_ps"]["divider"] == 0
    json.dumps(silent, allow_nan=False)


def test_jitter_is_integrated_over_its_band_on_a_wider_grid():
    loop = loop_figures(geometric_bands(), ratios=(18,))[18].loop
    sources = NoiseSources(vtoi_white=1e-16)
    plain = phase_noise(loop, sources, points=4000).jitter_s()
    wide = phase_noise(loop, sources, f=np.logspace(3, 9, 8000))
    assert wide.jitter_s() == pytest.approx(plain, rel=5e-3)


# lock detection

def test_detector_locks_an_exact_loop_after_four_windows():
    detector = LockDetector()
    states = [detector.step(1) for _ in range(300)]
    assert states.index(True) + 1 == design.LOCK_WINDOWS * design.LOCK_WINDOW_CYCLES


def test_detector_never_locks_a_loop_one_percent_off():
    for extra in (+1, -1):
        detector = LockDetector()
        assert not any(detector.step(1 + (extra if k % 100 == 99 else 0)) for k in range(5000))


def test_detector_loses_lock_on_a_slip_of_three():
    detector = LockDetector()
    for _ in range(256):
        detector.step(1)
    assert detector.locked
    detector.step(2)
    detector.step(2)
    assert detector.locked and not detector.lost
    detector.step(2)
    assert detector.lost and not detector.locked


def test_plant_one_percent_off_never_locks_and_an_exact_loop_does():
    off = released(flat(1.01 * TARGET))
    off.set_start_error(0.2e-9)
    _, _, detector = run_loop(off, 3000)
    assert not detector.locked and detector.locked_cycle is None

    exact = released(sloped())
    exact.set_start_error(0.2e-9)
    _, _, detector = run_loop(exact, 600)
    assert detector.locked


def test_lock_time_from_the_preset_at_every_ratio_and_start():
    for n, runs in lock_times(geometric_bands(), starts=8).items():
        assert len(runs) == 8
        for run in runs:
            assert run.lock_us is not None and 1.156 - 1e-9 <= run.lock_us <= 3.0 and not run.lost
            assert run.slips == 0 and abs(run.errors_s[-1]) < 5e-12
            assert run.settle_us is not None and run.settle_us < run.lock_us


def test_lock_time_counts_the_preset_wait_from_the_end_of_calibration():
    # a start that never leaves the detector's tolerance locks after its four windows, 256 cycles
    # after the release, which comes 33 cycles after calibration ends: 289 cycles, 1.156 us
    run = lock_time(geometric_bands(), 13, start_error_s=-0.4 * TREF)
    assert run.lock_us == pytest.approx((33 + 256) * TREF * 1e6, rel=1e-12)
    assert run.lock_us == pytest.approx(1.156, rel=1e-12)
    # the settling time counts from the same edge
    assert run.settle_us == pytest.approx(design.PRESET_WAIT_CYCLES * TREF * 1e6 + settle_time(run.errors_s, TREF) * 1e6)
    assert design.PRESET_WAIT_CYCLES * TREF * 1e6 < run.settle_us < run.lock_us


def test_a_tenth_of_the_pump_locks_later_and_settles_later():
    # design review D4: at a tenth of its current the detector still declares lock at its floor
    # from most starts, but not from all, and the phase takes several times as long to settle
    curves = geometric_bands()
    own = lock_starts(curves, 15, starts=16)
    tenth = lock_starts(curves, 15, iu=pump_unit() / 10, starts=16)
    assert max(run.lock_us for run in own) == pytest.approx(1.156)
    assert slowest(tenth).lock_us > slowest(own).lock_us + 0.1
    assert max(run.settle_us for run in tenth) > 3 * max(run.settle_us for run in own)


def test_slowest_run_is_picked_in_either_order():
    quick = LockRun(18, 4, 3, "vmid", 0.44, 0.0, 1.1, False, None, None, 0.3)
    slow = LockRun(18, 4, 3, "vmid", 0.44, 0.0, 1.7, False, None, None, 0.9)
    never = LockRun(18, 4, 3, "vmid", 0.44, 0.0, None, False, None, None, None)
    assert slowest([quick, slow]) is slow and slowest([slow, quick]) is slow
    assert slowest([never, slow]) is never and slowest([slow, never]) is never
    with pytest.raises(ValueError):
        slowest([])


def test_worst_start_takes_slips_then_lock_then_settling_in_either_order():
    def run(lock, settle, slips):
        return LockRun(18, 4, 3, "vmid", 0.44, 0.0, lock, False, None, None, settle, slips)

    slipped, slow, late, early = run(1.2, 0.5, 2), run(1.7, 0.6, 0), run(1.156, 0.9, 0), run(1.156, 0.4, 0)
    for pair, worse in (((slipped, slow), slipped), ((slow, late), slow), ((late, early), late)):
        assert worst_start(list(pair)) is worse and worst_start(list(pair[::-1])) is worse
    unsettled = run(1.156, None, 0)
    assert worst_start([unsettled, late]) is unsettled and worst_start([late, unsettled]) is unsettled
    with pytest.raises(ValueError):
        worst_start([])


def test_settle_time_known_answer_and_never():
    errors = np.array([50e-12, -20e-12, 11e-12, 5e-12, -1e-12, 0.0])
    assert settle_time(errors, TREF) == pytest.approx(3 * TREF)
    assert settle_time(-errors, TREF) == pytest.approx(3 * TREF)
    assert settle_time(errors[3:], TREF) == 0.0
    # still outside at the record's end, or never read: not settled
    assert settle_time(errors[::-1], TREF) is None
    assert settle_time(np.array([5e-12, np.nan]), TREF) is None
    assert settle_time(np.array([np.nan, 5e-12]), TREF) == pytest.approx(TREF)
    assert settle_time(np.array([]), TREF) is None


# starts across the first comparison's range

def test_first_comparisons_span_one_divider_cycle_after_the_release():
    plant = released(flat(TARGET))
    plant.release = 1e-12
    errors = first_comparisons(plant, 4)
    assert errors == pytest.approx([1e-12 + (k + 0.5) / 4 * TREF - TREF for k in range(4)], abs=1e-18)
    # a slow fb can lag: its cycle is 1.25 periods, so the last start has fb 0.11 periods late
    slow = released(flat(0.8 * TARGET))
    slow.release = 1e-12
    late = first_comparisons(slow, 4)[-1]
    assert late == pytest.approx(1e-12 + 0.875 * 1.25 * TREF - TREF, abs=1e-18) and late > 0
    for garbled in (0, -4, 2.5, "64"):
        with pytest.raises(ValueError):
            first_comparisons(plant, garbled)


def test_the_first_comparison_sets_the_first_correction():
    # fb first, 0.9 of a period early: the pump pulls down from the release to the reference edge
    curves = geometric_bands()
    lead = lock_time(curves, 18, start_error_s=-0.9 * TREF, max_cycles=4)
    assert lead.start_error_s == -0.9 * TREF and lead.vctrl[1] < lead.vctrl[0]
    # a slow fb's first edge 0.1 period after the reference edge: up for that 0.1 period
    slow = released(flat(0.8 * TARGET), volts=0.40)
    slow.release = 1e-12
    slow.place_divider(1.1 * TREF)
    slow.period()
    assert slow.vctrl == pytest.approx(0.40, abs=1e-12) and slow.pfd == 0
    slow.period()
    assert slow.vctrl > 0.40 + 1e-4 and slow.pfd == 0
    with pytest.raises(ValueError):
        lock_time(curves, 18, start_error_s=-TREF, max_cycles=4)     # fb's edge before the release
    with pytest.raises(ValueError):
        lock_time(curves, 18, start_error_s=2 * TREF, max_cycles=4)  # past the divider's own cycle


def test_the_pfd_drops_one_edge_a_period_at_twice_or_half_the_frequency():
    fast = released(flat(2 * TARGET))
    fast.place_divider(0.3 * TREF)
    run_loop(fast, 100)
    assert fast.slips in (99, 100)
    slow = released(flat(TARGET / 2))
    slow.place_divider(0.3 * TREF)
    run_loop(slow, 100)
    assert slow.slips in (49, 50)
    exact = released(sloped())
    exact.place_divider(0.3 * TREF)
    run_loop(exact, 400)
    assert exact.slips == 0
    for outside in (0.0, -1e-9, 2.1 * TREF, float("nan")):
        with pytest.raises(ValueError):
            exact.place_divider(outside)


def test_start_at_vdd_pulls_in_with_slips_and_later():
    curves = geometric_bands()
    run = lock_time(curves, 18, start_error_s=-0.5 * TREF, start_volts=0.70)
    assert run.start_volts == 0.70 and run.vctrl[0] == 0.70
    assert run.lock_us is not None and abs(run.errors_s[-1]) < 5e-12
    # the ring starts 7 % fast: edges drop before vctrl comes down, and lock comes later than from the tap
    tap = lock_time(curves, 18, start_error_s=-0.5 * TREF)
    assert run.slips > 0 and tap.slips == 0
    assert run.lock_us > tap.lock_us and run.settle_us > tap.settle_us


# phase errors from a given start

def test_phase_errors_start_at_the_given_error_and_settle():
    for start in (0.3e-9, -0.3e-9):
        errors = phase_errors(400, 18, 3, 0.45, start, kvco=5e9, v_lock=0.45)
        # the first up pulse speeds the oscillator before its own fb edge: 1 ps of 300
        assert errors[0] == pytest.approx(start, abs=1.5e-12)
        assert abs(errors[1]) < abs(start) and errors[1] * start > 0
        assert abs(errors[-1]) < 1e-12 and len(errors) == 400
    assert phase_errors(5, 18, 3, 0.45, 0.3e-9, kvco=5e9, v_lock=0.45, release=0.0)[0] == pytest.approx(0.3e-9)
    for start, release in ((-0.3e-9, 0.0), (-2.5e-9, TREF / 2), (2.5e-9, TREF / 2)):
        with pytest.raises(ValueError):
            phase_errors(5, 18, 3, 0.45, start, kvco=5e9, v_lock=0.45, release=release)
    with pytest.raises(ValueError):
        phase_errors(10, 18, 3, 0.45, 0.3e-9, curve=sloped()[0], kvco=5e9, v_lock=0.45)
    with pytest.raises(ValueError):
        phase_errors(10, 18, 3, 0.45, 0.3e-9, kvco=5e9)


@pytest.mark.parametrize("start, release", [(-3.83e-9, 0.07e-9), (-2.5e-9, 0.07e-9), (0.05e-9, 0.07e-9),
                                            (-0.7e-9, TREF - 0.7e-9 - 0.5e-9), (0.2e-9, TREF - 0.5e-9)])
def test_phase_errors_start_where_released_as_the_logic_releases_and_pull_in_without_a_slip(start, release):
    # a release 70 ps after a reference edge, as the logic's, takes the first fb edge after it against
    # the next reference edge: fb may lead by nearly a whole period, or lag a little
    errors = phase_errors(300, N, 3, 0.45, start, kvco=5e9, v_lock=0.45, release=release)
    assert errors[0] == pytest.approx(start, abs=1.5e-12)
    assert np.all(np.abs(errors) <= abs(start) + 2e-12)
    assert np.all(np.abs(np.diff(errors)) < TREF / 2)
    assert abs(errors[-1]) < 1e-12 and len(errors) == 300


def test_phase_errors_fast_oscillator_from_the_hardest_lead_keeps_the_pfd_pairing():
    # vctrl 20 mV above the lock voltage (100 MHz fast) and fb 3.83 ns ahead: the pairing stays the
    # PFD's, never wrapped to a lag as nearest-edge pairing would, and the loop pulls in
    errors = phase_errors(300, N, 3, 0.47, -3.83e-9, kvco=5e9, v_lock=0.45, release=0.07e-9)
    assert errors[0] == pytest.approx(-3.83e-9, abs=1.5e-12)
    assert errors.min() > -TREF and abs(errors[-1]) < 1e-12
    with pytest.raises(ValueError):             # the fb edge before the release: not that start
        phase_errors(10, N, 3, 0.45, -3.95e-9, kvco=5e9, v_lock=0.45, release=0.07e-9)
    with pytest.raises(ValueError):
        phase_errors(10, N, 3, 0.45, -1e-9, kvco=5e9, v_lock=0.45, release=TREF)


def test_phase_step_follows_the_continuous_loop():
    # a small step through E = 1 / (1 + L): the sampled loop tracks it within a few percent of the step
    from scipy import signal
    kvco, code = 5e9, 3
    step = 50e-12
    errors = phase_errors(300, 18, code, 0.45, step, kvco=kvco, v_lock=0.45)
    filt = design_filter()
    icp = pump_unit() * (8 + code)
    gain = icp * kvco / 18
    ct = filt.c1 + filt.c2
    # E(s) = s^2 (1 + s tp) / (s^2 (1 + s tp) + G/Ct (1 + s tz)), the error of the fb phase
    error_tf = signal.lti([filt.tp, 1, 0, 0], [filt.tp, 1, gain * filt.tz / ct, gain / ct])
    _, expected = signal.step(error_tf, T=TREF * np.arange(300))
    assert np.max(np.abs(errors - step * expected)) < 0.1 * step


# one corner

def test_corner_figures_need_every_noise_source():
    sources = NoiseSources(ring=(RingNode(0.3, 0.05, 5e-15, 1e-24, 1e-19, count=8),), vtoi_white=1e-16,
                           pump_white=1e-22, pump_on_time=60e-12, divider_dbc=-150.0)
    figures = corner_figures(geometric_bands(), sources, ratios=(12, 18), starts=4)
    assert set(figures.loop) == set(figures.lock) == set(figures.rail_start) == {12, 18}
    assert all(len(runs) == 4 for runs in [*figures.lock.values(), *figures.rail_start.values()])
    assert all(run.start_volts == 0.70 for runs in figures.rail_start.values() for run in runs)
    # the lock runs take the tuning carried on to vdd where it is given; calibration is the same
    faster = {b: (v + [0.70], f + [1.3 * f[-1]]) for b, (v, f) in geometric_bands().items()}
    carried = corner_figures(geometric_bands(), sources, ratios=(18,), starts=2, lock_curves=faster)
    plain = corner_figures(geometric_bands(), sources, ratios=(18,), starts=2)
    assert carried.loop[18].bw_hz == plain.loop[18].bw_hz
    assert carried.lock[18][0].band == plain.lock[18][0].band
    assert max(r.slips for r in carried.rail_start[18]) > max(r.slips for r in plain.rail_start[18])
    assert figures.noise.f_out == pytest.approx(4.5e9)
    for missing in (dict(ring=()), dict(vtoi_white=0.0), dict(pump_on_time=0.0), dict(divider_dbc=None)):
        with pytest.raises(ValueError):
            corner_figures(geometric_bands(), dataclasses.replace(sources, **missing), ratios=(18,))


def test_freq_scale_moves_every_curve_and_band_search_follows():
    plant = Plant(geometric_bands())
    plant.band = 5
    base = plant.frequency(0.44)
    plant.freq_scale = 1.05
    assert plant.frequency(0.44) == pytest.approx(1.05 * base)
    # a drift of 14 % (one band ratio) moves the target into the band below
    assert band_search(geometric_bands(), 18, freq_scale=1.14) == band_search(geometric_bands(), 18) - 1


def test_band_search_picks_the_nearest_at_vmid_in_either_order():
    v1, vmid, v2 = design.presets(0.70)
    near = ([v1, vmid, v2], [4.30e9, 4.52e9, 4.70e9])
    far = ([v1, vmid, v2], [4.10e9, 4.35e9, 4.60e9])
    assert band_search({3: far, 4: near}, 18) == 4 and band_search({4: near, 3: far}, 18) == 4
    assert band_search({3: near, 4: far}, 18) == 3 and band_search({4: far, 3: near}, 18) == 3
