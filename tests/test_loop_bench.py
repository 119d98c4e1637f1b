"""Tests of the loop bench's own measurements (benches/loop.py, model/measure.py) on known waveforms."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop, ngrun
from model import design, measure
from model.pll import phase_errors
from model.measure import MeasurementError

VDD = 0.7
RELEASE = 11.5e-9         # half a nanosecond before a reference edge, as the benches release
TAU = 66e-9


def clock(t, period, delays):
    """A square wave whose k-th rising edge is at k * period + delays(k * period)."""
    k = np.floor(t / period)
    shifted = t - delays(k * period)
    return np.where(((shifted / period) % 1.0) < 0.5, VDD, 0.0)


def waves(error_of_time, current=-1e-3, stop=400e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    ref = clock(t, loop.TREF, lambda when: 0.0 * when)
    fb = clock(t, loop.TREF, error_of_time)
    return {"time": t, "v(xdut.refi)": ref, "v(fb)": fb, "v(vctrl)": np.zeros_like(t), "i(Vdd)": np.full_like(t, current)}


def decaying(tau, amplitude, start=100e-9, final=20e-12):
    """fb less ref: FINAL + AMPLITUDE until START, then decaying towards FINAL with TAU."""
    return lambda when: final + amplitude * np.exp(-np.maximum(when - start, 0.0) / tau)


def test_settled_loop_gives_its_offset_and_no_wander():
    # 0.5 ps of the 20 ps step left at 400 ns
    values, errors, times = loop.figures(waves(decaying(1.3 * TAU, 20e-12, final=30e-12), step=0.25e-12),
                                         VDD, RELEASE, TAU)
    assert values["spe_ps"] == pytest.approx(30.5, abs=1.0)
    assert values["hold_ps"] < 3
    assert values["tail_ps"] < 3
    assert values["slips"] == 0
    assert values["fb_mhz"] == pytest.approx(250, rel=1e-3)
    assert times[0] > 0 and len(times) == len(errors)


def test_lagging_and_leading_give_one_magnitude():
    lag, _, _ = loop.figures(waves(decaying(1.3 * TAU, 20e-12, final=60e-12), step=0.25e-12), VDD, RELEASE, TAU)
    lead, _, _ = loop.figures(waves(decaying(1.3 * TAU, -20e-12, final=-60e-12), step=0.25e-12), VDD, RELEASE, TAU)
    assert lag["spe_ps"] == pytest.approx(60.5, abs=1.0) and lead["spe_ps"] == pytest.approx(60.5, abs=1.0)


def test_unsettled_run_prints_its_tail_and_no_hold_or_static_error():
    # 200 ps decaying with 80 ns: at 400 ns about 1.4 ps is left, but the last 80 ns moved 2.3 ps
    # more than that; at 300 ns, 4 ps left and 7 ps moved
    values, _, _ = loop.figures(waves(lambda when: 0.2e-9 * np.exp(-when / 80e-9), stop=300e-9), VDD, RELEASE, TAU)
    assert values["tail_ps"] == pytest.approx(0.2e3 * math.exp(-288 / 80) * (math.e - 1), rel=0.25)
    assert "hold_ps" not in values and "spe_ps" not in values


def test_ref_delay_and_release_put_the_first_comparison_where_asked():
    data = waves(lambda when: np.full_like(when, 1.3e-9), stop=40e-9)   # fb edges at 1.3 ns + k * 4 ns
    for error in (-0.7e-9, 0.7e-9):
        release, delay = loop.release_for(data, VDD, error)
        fb_edge = release + loop.RELEASE_LEAD + max(error, 0.0)
        assert (fb_edge - 1.3e-9) / loop.TREF == pytest.approx(round((fb_edge - 1.3e-9) / loop.TREF), abs=1e-3)
        assert release >= loop.T_PRESET
        assert delay == pytest.approx((fb_edge - error) % loop.TREF, abs=5e-12)


def test_first_comparison_reads_the_pfd_outputs_in_order():
    t = np.arange(0.0, 30e-9, 2e-12)
    up = np.where((t > 14.0e-9) & (t < 14.76e-9), VDD, 0.0)    # ref first, dn 0.7 ns later
    dn = np.where((t > 14.7e-9) & (t < 14.76e-9), VDD, 0.0)
    data = {"time": t, "v(xdut.up)": up, "v(xdut.dn)": dn}
    assert loop.first_comparison(data, VDD, 13e-9) == pytest.approx(0.7e-9, abs=5e-12)
    data["v(xdut.up)"], data["v(xdut.dn)"] = dn, up
    assert loop.first_comparison(data, VDD, 13e-9) == pytest.approx(-0.7e-9, abs=5e-12)
    data["v(xdut.dn)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        loop.first_comparison(data, VDD, 13e-9)


def test_power_is_current_times_supply_and_refuses_none():
    data = waves(lambda when: np.zeros_like(when), current=-2e-3, stop=100e-9)
    ref, _, _, _ = loop.phase_record(data, VDD, RELEASE)
    assert loop.power(data, VDD, ref) == pytest.approx(1.4, rel=1e-3)
    data["i(Vdd)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        loop.power(data, VDD, ref)


def test_too_short_or_dead_inputs_fail():
    short = waves(lambda when: np.zeros_like(when), stop=60e-9)
    with pytest.raises(MeasurementError):
        loop.figures(short, VDD, RELEASE, TAU)
    dead = waves(lambda when: np.zeros_like(when), stop=100e-9)
    dead["v(fb)"] = np.zeros_like(dead["time"])
    with pytest.raises(MeasurementError):
        loop.figures(dead, VDD, RELEASE, TAU)
    with pytest.raises(MeasurementError):
        loop.release_for(dead, VDD, 0.7e-9)


def square(t, rises):
    """A clock that rises at RISES and stays high for half a reference period."""
    rises = np.asarray(rises)
    k = np.searchsorted(rises, t, side="right") - 1
    return np.where((k >= 0) & (t - rises[np.maximum(k, 0)] < loop.TREF / 2), VDD, 0.0)


def hard_start(start=-3.8e-9, release=12.07e-9, tau=1.3 * TAU, final=0.0, stop=800e-9, step=0.5e-12):
    """A settling record released 70 ps after the reference edge at 12 ns, its first comparison the
    edge at 16 ns against an fb edge START from it, the error decaying from there with TAU."""
    t = np.arange(0.0, stop, step)
    ref = loop.TREF * np.arange(1, int(stop / loop.TREF))
    after = ref[ref > 13e-9]
    fb = np.r_[8.3e-9, after + final + (start - final) * np.exp(-(after - after[0]) / tau)]
    return {"time": t, "v(xdut.refi)": square(t, ref), "v(fb)": square(t, fb), "v(vctrl)": np.zeros_like(t),
            "i(Vdd)": np.full_like(t, -1e-3)}, release


@pytest.mark.parametrize("start", [-3.8e-9, -2.5e-9, 0.03e-9])
def test_hardest_start_pulls_in_without_a_slip_and_gives_its_lead(start):
    data, release = hard_start(start)
    values, errors, times = loop.figures(data, VDD, release, TAU)
    assert errors[0] == pytest.approx(start, abs=1e-12) and times[0] == pytest.approx(16e-9 - release, abs=1e-12)
    assert values["start_lead_ns"] == pytest.approx(-start * 1e9, abs=1e-3)
    assert values["start_error_ns"] == pytest.approx(abs(start) * 1e9, abs=1e-3)
    assert values["slips"] == 0 and values["settled"] == 1
    # nearest-edge pairing takes a lead past half a period for a lag, and its pull-in for a slip
    nearest = measure.phase_errors(release + times, measure.crossings(data["time"], data["v(fb)"], VDD / 2))
    assert measure.cycle_slips(nearest, loop.TREF) == (1 if start < -2e-9 else 0)


def test_settling_time_is_printed_only_for_a_settled_record():
    # 3.8 ns decaying with 86 ns: within 10 ps of its end after about 440 ns, the last point outside
    # at the reference edge before that
    data, release = hard_start()
    values, errors, times = loop.figures(data, VDD, release, TAU)
    outside = times[np.abs(errors - errors[-10:].mean()) > 10e-12][-1]
    assert values["settle_ns"] == pytest.approx(outside * 1e9, abs=1e-6)
    assert values["settle_ns"] == pytest.approx((16e-9 - release + 1.3 * TAU * math.log(380)) * 1e9, abs=10)
    # cut at 300 ns the record has not settled: neither its end nor anything else is printed
    short, release = hard_start(stop=300e-9)
    values, _, _ = loop.figures(short, VDD, release, TAU)
    assert values["settled"] == 0
    assert "settle_ns" not in values and "hold_ps" not in values and "spe_ps" not in values


def test_tail_fit_ends_where_asked_so_a_long_settled_record_still_shows_its_time_constant():
    # 3.8 ns decaying with 0.9 times the model's pole, settled long before 1.3 us but for a 0.5 ps
    # disturbance of 10 ns at 700 ns: the fit over the record's second half sees little but that and
    # ends at a bound, while the fit up to 500 ns finds the pole and leaves 2 ps to move there
    data, release = hard_start(tau=0.9 * TAU, stop=1300e-9)
    fb = measure.crossings(data["time"], data["v(fb)"], VDD / 2)
    late = fb > 700e-9
    fb[late] += 0.5e-12 * np.exp(-(fb[late] - 700e-9) / 10e-9)
    data["v(fb)"] = square(data["time"], fb)
    whole, _, _ = loop.figures(data, VDD, release, TAU)
    assert whole["tau_fit_at_bound"] == 1 and whole["settled"] == 0 and "hold_ps" not in whole
    early, _, _ = loop.figures(data, VDD, release, TAU, fit_until=500e-9)
    assert early["tau_fit_ns"] == pytest.approx(0.9 * TAU * 1e9, rel=0.03) and early["tau_fit_at_bound"] == 0
    assert early["settled"] == 1 and early["hold_ps"] < 1 and early["tail_ps"] < loop.TAIL_LIMIT * 1e12
    slow, _ = hard_start(tau=2.6 * TAU, stop=1300e-9)
    values, _, _ = loop.figures(slow, VDD, release, TAU, fit_until=700e-9)
    assert values["tau_fit_at_bound"] == 1 and values["settled"] == 0
    with pytest.raises(MeasurementError):
        loop.figures(data, VDD, release, TAU, fit_until=1400e-9)


def test_settled_cycles_known_answer_and_a_record_still_moving_fails():
    errors = 1e-9 * 0.9 ** np.arange(400)
    # 1 ns falls under 2.5 ps after ln(400) / ln(1 / 0.9) = 56.9 cycles
    assert loop.settled_cycles(errors) == 57
    assert loop.settled_cycles(-errors) == 57
    assert loop.settled_cycles(np.full(10, 3e-12)) == 0
    with pytest.raises(MeasurementError):
        loop.settled_cycles(1e-9 * 0.99 ** np.arange(400))      # 2.5 ps only after 596 cycles
    with pytest.raises(MeasurementError):
        loop.settled_cycles(np.r_[errors[:-1], np.nan])
    with pytest.raises(MeasurementError):
        loop.settled_cycles(errors[:1])


@pytest.mark.parametrize("start, release", [(-3.83e-9, 68e-12), (-3.8e-9, 96e-12), (0.02e-9, 150e-12)])
def test_run_length_from_the_hardest_start_released_as_the_logic_releases(start, release):
    cal = loop.Calibration(5, 3, 4.3e9, 4.55e9, 4.8e9, 5.33e9, 0.415, "vmid", 0.44, 48.0)
    icp = 3.5e-6 * (8 + cal.code)
    needed, planned = loop.settle_time(cal, icp, 18, VDD, 1.0, 1.0, start, release=release)
    assert loop.SETTLE_MIN < needed < loop.MODEL_CYCLES / 2 * loop.TREF
    assert planned == min(max(needed, loop.SETTLE_MIN), loop.SETTLE_MAX)
    with pytest.raises(ValueError):         # released as the old bench did, half a period in
        loop.settle_time(cal, icp, 18, VDD, 1.0, 1.0, -2.5e-9, release=loop.TREF / 2)


def test_settling_run_gives_the_lock_detector_its_windows_after_the_settling():
    assert loop.run_cycles(504e-9) == 126 + 4 * 64 + loop.LOCK_MARGIN
    assert loop.run_cycles(501e-9) == 126 + 4 * 64 + loop.LOCK_MARGIN
    assert loop.run_cycles(752e-9) - loop.run_cycles(376e-9) == 94
    for bad in (0.0, -1e-9, math.nan):
        with pytest.raises(MeasurementError):
            loop.run_cycles(bad)


def test_each_run_reads_only_its_own_waveform_file(tmp_path, monkeypatch):
    (tmp_path / "loop.dat").write_text("time v(fb)\n0 0\n1e-9 0.7\n2e-9 0\n")     # the pre-run's
    monkeypatch.setattr(ngrun, "run", lambda text, folder, name: "RUN_COMPLETE\n")  # writes nothing
    with pytest.raises(MeasurementError):
        loop.run_waves("* deck\n", tmp_path, "loop")
    assert not (tmp_path / "loop.dat").exists()

    def writes(text, folder, name):
        (Path(folder) / "loop.dat").write_text("time v(fb)\n0 0\n1e-9 0.35\n2e-9 0.7\n")
        return "RUN_COMPLETE\n"
    monkeypatch.setattr(ngrun, "run", writes)
    log, data = loop.run_waves("* deck\n", tmp_path, "loop")
    assert data["v(fb)"][1] == pytest.approx(0.35)


def model_record(start, release, cycles=40, **moved):
    """The model's own response from START as a run's record, its PFD released RELEASE after an edge."""
    errors = phase_errors(cycles, 18, 3, 0.44, start, VDD, kvco=5.3e9, v_lock=0.415, iu=38.5e-6 / 11,
                          release=release)
    times = loop.TREF - release + loop.TREF * np.arange(cycles)
    return loop.Record(times, errors, 0.44, release)


@pytest.mark.parametrize("start, release", [(-3.83e-9, 68e-12), (-2.5e-9, 68e-12), (0.2e-9, loop.TREF - 0.5e-9)])
def test_model_step_is_zero_on_the_models_own_response_and_the_largest_difference_in_both_orders(start, release):
    record = model_record(start, release)
    curve = ([0.0, VDD], [4.5e9 + 5.3e9 * (v - 0.415) for v in (0.0, VDD)])
    pct, model = loop.model_step(record, 3, 38.5e-6, 18, VDD, 1.0, 1.0, curve)
    assert pct == pytest.approx(0.0, abs=1e-4) and len(model) == 40
    step = record.errors[0]
    bumped = record.errors.copy()
    bumped[7] += 0.1 * step
    bumped[20] -= 0.05 * step
    pct, _ = loop.model_step(loop.Record(record.times, bumped, 0.44, release), 3, 38.5e-6, 18, VDD, 1.0, 1.0, curve)
    assert pct == pytest.approx(10.0, rel=1e-6)
    bumped[7], bumped[20] = record.errors[7] - 0.05 * step, record.errors[20] + 0.1 * step
    pct, _ = loop.model_step(loop.Record(record.times, bumped, 0.44, release), 3, 38.5e-6, 18, VDD, 1.0, 1.0, curve)
    assert pct == pytest.approx(10.0, rel=1e-6)


def test_model_step_refuses_a_start_that_the_release_cannot_give_and_a_garbled_record():
    record = model_record(-3.83e-9, 68e-12)
    curve = ([0.0, VDD], [4.5e9 + 5.3e9 * (v - 0.415) for v in (0.0, VDD)])
    late = loop.Record(record.times, record.errors, 0.44, 0.2e-9)      # fb's edge before the PFD's release
    with pytest.raises(MeasurementError):
        loop.model_step(late, 3, 38.5e-6, 18, VDD, 1.0, 1.0, curve)
    bad = record.errors.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        loop.model_step(loop.Record(record.times, bad, 0.44, 68e-12), 3, 38.5e-6, 18, VDD, 1.0, 1.0, curve)


def test_record_takes_the_release_after_the_reference_edge_a_period_before_the_first_comparison():
    t = np.arange(0.0, 40e-9, 1e-12)
    data = {"time": t, "v(vctrl)": 0.40 + 1e6 * t}
    ref = 16e-9 + loop.TREF * np.arange(5)
    record = loop.record_of(data, 12.07e-9, ref, np.full(5, -3.8e-9))
    assert record.model_release == pytest.approx(70e-12) and record.start_v == pytest.approx(0.41207)
    assert record.times[0] == pytest.approx(3.93e-9)
    with pytest.raises(MeasurementError):                 # more than a period after the release
        loop.record_of(data, 11.9e-9, ref, np.full(5, -3.8e-9))
    with pytest.raises(MeasurementError):
        loop.record_of(data, 12.07e-9, ref, np.full(4, -3.8e-9))


# settling_tail

def record(amplitude, tau, final=20e-12, stop=400e-9):
    t = np.arange(4e-9, stop, 4e-9)
    return t, final + amplitude * np.exp(-(t - t[-1]) / tau)


@pytest.mark.parametrize("amplitude", [30e-12, -30e-12])
def test_tail_fit_finds_a_time_constant_that_the_model_misses(amplitude):
    t, e = record(amplitude, 80e-9)
    fit = measure.settling_tail(t, e, 66e-9, 200e-9)
    assert fit.tau == pytest.approx(80e-9, rel=0.01)
    assert fit.amplitude == pytest.approx(amplitude, rel=0.01)
    assert fit.final == pytest.approx(20e-12, abs=0.1e-12)
    assert fit.moved == pytest.approx(30e-12 * (math.e - 1), rel=0.01)
    assert fit.tail == fit.moved


def test_tail_is_the_fit_where_the_last_time_constant_moved_nothing():
    t = np.arange(4e-9, 400e-9, 4e-9)
    e = np.where(t < 250e-9, 40e-12, 0.0)          # a step long before the end, flat since
    fit = measure.settling_tail(t, e, 66e-9, 100e-9)
    assert fit.moved == pytest.approx(0.0, abs=1e-15)
    assert fit.tail == abs(fit.amplitude) and abs(fit.amplitude) > 1e-12


def test_tail_fit_time_constant_stays_in_its_bounds():
    t, e = record(30e-12, 400e-9)
    fit = measure.settling_tail(t, e, 66e-9, 200e-9)
    assert fit.tau == pytest.approx(132e-9, rel=0.01)
    assert fit.at_bound == 1


@pytest.mark.parametrize("ratio, bound", [(0.4, -1), (2.5, 1), (0.55, 0), (1.0, 0), (1.8, 0)])
@pytest.mark.parametrize("amplitude", [30e-12, -30e-12])
def test_tail_fit_says_when_it_ends_at_a_bound(ratio, bound, amplitude):
    t, e = record(amplitude, ratio * TAU)
    fit = measure.settling_tail(t, e, TAU, 200e-9)
    assert fit.at_bound == bound
    if not bound:
        assert fit.tau == pytest.approx(ratio * TAU, rel=0.01)


def test_loop_figures_print_hold_and_static_error_from_a_tail_that_fits_inside_its_range():
    values, _, _ = loop.figures(waves(decaying(1.3 * TAU, 20e-12), step=0.25e-12), VDD, RELEASE, TAU)
    assert values["tau_fit_ns"] == pytest.approx(1.3 * TAU * 1e9, rel=0.05)
    assert values["tau_model_ns"] == pytest.approx(TAU * 1e9)
    assert values["tau_fit_at_bound"] == 0
    assert values["spe_ps"] == pytest.approx(20.5, abs=1.0) and "hold_ps" in values


@pytest.mark.parametrize("ratio, amplitude", [(0.4, 30e-12), (2.5, 8e-12), (0.4, -30e-12), (2.5, -8e-12)])
def test_loop_figures_withhold_hold_and_static_error_from_a_tail_fitted_at_a_bound(ratio, amplitude):
    values, _, _ = loop.figures(waves(decaying(ratio * TAU, amplitude, start=180e-9), step=0.25e-12), VDD, RELEASE, TAU)
    assert values["tail_ps"] < loop.TAIL_LIMIT * 1e12
    assert values["tau_fit_at_bound"] == 1
    assert values["tau_fit_ns"] == pytest.approx(TAU * 1e9 * (2 if ratio > 1 else 0.5), rel=0.02)
    assert "hold_ps" not in values and "spe_ps" not in values


def test_tail_fit_refuses_garbled_records():
    t, e = record(30e-12, 80e-9)
    with pytest.raises(MeasurementError):
        measure.settling_tail(t, e[:-1], 66e-9, 200e-9)
    bad = e.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.settling_tail(t, bad, 66e-9, 200e-9)
    with pytest.raises(MeasurementError):
        measure.settling_tail(t[::-1], e, 66e-9, 200e-9)
    with pytest.raises(MeasurementError):
        measure.settling_tail(t, e, 0.0, 200e-9)
    with pytest.raises(MeasurementError):
        measure.settling_tail(t, e, 66e-9, 390e-9)           # two points in the window
    with pytest.raises(MeasurementError):
        measure.settling_tail(t[-20:], e[-20:], 66e-9, 0.0)   # 76 ns of record, fitted tau 80 ns


# step_error_pct

def test_step_error_is_the_largest_difference_in_percent_of_the_step():
    k = np.arange(40)
    model = 0.7e-9 * np.exp(-k / 8)
    transistors = model.copy()
    transistors[5] += 0.07e-9
    transistors[20] -= 0.035e-9
    assert measure.step_error_pct(model, transistors, 0.7e-9) == pytest.approx(10.0)
    assert measure.step_error_pct(transistors, model, -0.7e-9) == pytest.approx(10.0)


def test_step_error_refuses_garbled_responses():
    a = np.zeros(10)
    with pytest.raises(MeasurementError):
        measure.step_error_pct(a, a[:-1], 1e-9)
    with pytest.raises(MeasurementError):
        measure.step_error_pct(a, np.full(10, np.nan), 1e-9)
    with pytest.raises(MeasurementError):
        measure.step_error_pct(a, a, 0.0)
    with pytest.raises(MeasurementError):
        measure.step_error_pct([], [], 1e-9)


# The logic in the settling run

def pin(t, rises, falls, start=0.0):
    """A pin at START (0 or VDD) that rises at RISES and falls at FALLS, with 20 ps edges."""
    level = np.full_like(t, start)
    for when, to in sorted([(r, VDD) for r in rises] + [(f, 0.0) for f in falls]):
        ramp = np.clip((t - when) / 20e-12, 0.0, 1.0)
        level = np.where(t >= when, level + (to - level) * ramp, level)
    return level


def logic_record(cp_rises=(1e-12, 150e-9), cp_falls=(50e-12,), lock_rises=(1.2e-6,), lock_falls=(), stop=1.3e-6):
    t = np.arange(0.0, stop, 10e-12)
    return {"time": t, "v(cp_en)": pin(t, cp_rises, cp_falls), "v(lock)": pin(t, lock_rises, lock_falls)}


def test_release_is_the_rise_of_cp_en_that_stays_and_not_the_power_up_glitch():
    assert loop.release_time(logic_record(), VDD) == pytest.approx(150e-9 + 10e-12, abs=2e-12)
    assert loop.release_time(logic_record(cp_rises=(1e-12, 90e-9)), VDD) == pytest.approx(90e-9 + 10e-12, abs=2e-12)


def test_release_refuses_a_pump_never_enabled_or_never_held_off():
    with pytest.raises(MeasurementError):
        loop.release_time(logic_record(cp_rises=(1e-12,)), VDD)            # reset only
    with pytest.raises(MeasurementError):
        loop.release_time(logic_record(cp_falls=(50e-12, 300e-9)), VDD)    # off again at the end
    with pytest.raises(MeasurementError):
        loop.release_time(logic_record(cp_rises=(150e-9,), cp_falls=()), VDD)   # never low
    data = logic_record()
    del data["v(cp_en)"]
    with pytest.raises(MeasurementError):
        loop.release_time(data, VDD)


def test_release_edge_is_the_last_reference_edge_before_the_release():
    ref = 0.3e-9 + loop.TREF * np.arange(60)
    assert loop.release_edge(ref, ref[39] + 80e-12) == 39
    assert loop.release_edge(ref, ref[40] + 80e-12) == 40
    with pytest.raises(MeasurementError):
        loop.release_edge(ref, ref[39] + 0.6 * loop.TREF)     # between edges: not the logic's release
    with pytest.raises(MeasurementError):
        loop.release_edge(ref, 0.1e-9)
    with pytest.raises(MeasurementError):
        loop.release_edge(ref[::-1], ref[39] + 80e-12)


def test_lock_flag_gives_its_time_from_the_release_and_whether_it_stayed():
    data = logic_record(lock_rises=(1.2e-6,))
    locked, after = loop.logic_lock(data, VDD, 150e-9)
    assert locked == 1 and after == pytest.approx(1.05e-6, abs=15e-12)
    locked, after = loop.logic_lock(logic_record(lock_rises=(0.9e-6,)), VDD, 150e-9)
    assert locked == 1 and after == pytest.approx(0.75e-6, abs=15e-12)


def test_lock_flag_that_fell_or_never_rose_is_no_lock():
    locked, after = loop.logic_lock(logic_record(lock_rises=(1.0e-6,), lock_falls=(1.1e-6,)), VDD, 150e-9)
    assert locked == 0 and after == pytest.approx(0.85e-6, abs=15e-12)
    locked, after = loop.logic_lock(logic_record(lock_rises=(1.0e-6, 1.2e-6), lock_falls=(1.1e-6,)), VDD, 150e-9)
    assert locked == 0
    assert loop.logic_lock(logic_record(lock_rises=()), VDD, 150e-9) == (0, None)


def test_lock_flag_refuses_a_missing_or_garbled_record():
    data = logic_record()
    del data["v(lock)"]
    with pytest.raises(MeasurementError):
        loop.logic_lock(data, VDD, 150e-9)
    data = logic_record()
    data["v(lock)"][100] = np.nan
    with pytest.raises(MeasurementError):
        loop.logic_lock(data, VDD, 150e-9)
    with pytest.raises(MeasurementError):
        loop.logic_lock(logic_record(stop=100e-9), VDD, 150e-9)


def prerun(fb_offset, release_edge=42, ref_delay=1e-9, through=20e-12, stop=190e-9, lag=60e-12):
    """A pre-run: the reference through the refbuf, fb edges at FB_OFFSET + k * TREF, and the logic's
    release LAG after reference edge RELEASE_EDGE."""
    t = np.arange(0.0, stop, 5e-12)
    ref = clock(t - ref_delay - through, loop.TREF, lambda when: 0.0 * when) * (t >= ref_delay + through)
    fb = clock(t - fb_offset, loop.TREF, lambda when: 0.0 * when) * (t >= fb_offset)
    release = ref_delay + through + release_edge * loop.TREF + lag
    return {"time": t, "v(refi)": ref, "v(fb)": fb, "v(cp_en)": pin(t, (1e-12, release), (50e-12,))}


def first_comparison_of(start, fb_offset, through=20e-12):
    """fb less ref at the first comparison of a run with START's reference delay (the first fb edge
    after the release against the reference edge after it), that fb edge after the release, and the
    fb edge before the release."""
    fb_edges = fb_offset + loop.TREF * np.arange(60)
    edge = start.delay + start.edge * loop.TREF + through
    release = edge + start.release_lag
    after = fb_edges[fb_edges > release]
    return after[0] - (edge + loop.TREF), after[0] - release, fb_edges[fb_edges < release][-1]


@pytest.mark.parametrize("fb_offset", [0.45e-9, 2.9e-9])
@pytest.mark.parametrize("error", [-0.7e-9, -3.2e-9, 30e-12])
def test_start_puts_the_fb_edge_the_start_error_from_the_first_reference_edge_after_the_release(fb_offset, error):
    start = loop.logic_start(prerun(fb_offset), VDD, 1e-9, 3, error)
    assert start.edge == 39 and start.through == pytest.approx(20e-12, abs=6e-12)
    assert start.release_lag == pytest.approx(67.5e-12, abs=3e-12) and start.start_error == error
    compared, _, before = first_comparison_of(start, fb_offset)
    assert compared == pytest.approx(error, abs=6e-12)
    assert before < start.delay + 39 * loop.TREF + 20e-12 + start.release_lag
    assert 0 <= start.delay < loop.TREF


@pytest.mark.parametrize("fb_offset", [0.45e-9, 2.9e-9])
def test_hardest_start_is_a_period_less_the_release_lag_and_the_pfd_readiness(fb_offset):
    start = loop.logic_start(prerun(fb_offset), VDD, 1e-9, 3)
    # the release lag reads 67.5 ps: the pin's 20 ps ramp crosses half the supply 10 ps after it
    # starts, and the reference sampled every 5 ps crosses 2.5 ps late
    assert start.start_error == pytest.approx(-(loop.TREF - 67.5e-12 - loop.PFD_READY), abs=3e-12)
    assert -3.84e-9 < start.start_error < -3.82e-9
    compared, after_release, _ = first_comparison_of(start, fb_offset)
    assert compared == pytest.approx(start.start_error, abs=6e-12)
    assert after_release == pytest.approx(loop.PFD_READY, abs=6e-12)
    # a slower release gives a smaller lead
    later = loop.logic_start(prerun(fb_offset, lag=160e-12), VDD, 1e-9, 3)
    assert later.start_error == pytest.approx(start.start_error + 100e-12, abs=6e-12)


def test_start_refuses_what_the_release_cannot_give_and_a_pre_run_without_a_release():
    with pytest.raises(MeasurementError):       # fb under PFD_READY after the release
        loop.logic_start(prerun(0.45e-9), VDD, 1e-9, 3, -3.9e-9)
    with pytest.raises(MeasurementError):       # its fb edge before would come after the release
        loop.logic_start(prerun(0.45e-9), VDD, 1e-9, 3, 0.1e-9)
    data = prerun(0.45e-9)
    data["v(cp_en)"] = pin(data["time"], (1e-12,), (50e-12,))
    with pytest.raises(MeasurementError):
        loop.logic_start(data, VDD, 1e-9, 3, -0.7e-9)


def test_logic_load_carries_calibration_into_the_wrapper():
    cal = loop.Calibration(6, 2, 4.36e9, 4.82e9, 5.26e9, 5.64e9, 0.385, "v1", 0.36, 51.4)
    load = loop.logic_load(cal, 18)
    assert load == {"NDIV": 18, "BAND": 6, "ICP": 2, "PRE_SEL": 1, "COUNT_V1": 248, "COUNT_V2": 299, "SETTLE": 32}
    assert loop.logic_load(dataclasses.replace(cal, tap="v2"), 18)["PRE_SEL"] == 2
    assert loop.logic_load(dataclasses.replace(cal, tap="vmid"), 18)["PRE_SEL"] == 0
    with pytest.raises(MeasurementError):       # the span at V1..V2 does not hold 4.5 GHz
        loop.logic_load(dataclasses.replace(cal, f_v1=4.6e9), 18)


def test_kit_cell_takes_the_cell_and_its_parasitics_with_n_devices(tmp_path):
    kit = tmp_path / "cells.sp"
    kit.write_text("* a kit\n.subckt PM_INV%A vss 2 3\nr1 2 3 10.5 $w=1e-8\n+ $Y=0.1\nc1 2 vss 0.01f $X=0.1\n.ends\n"
                   ".subckt INV VSS VDD A Y\nM0 Y g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071\n"
                   "x_PM_INV%A vss A g PM_INV%A\n.ends\n.subckt BUF VSS VDD A Y\nM0 Y A VSS VSS nmos_lvt L=2e-08 nfin=3\n.ends\n")
    text = loop.kit_cell("INV", kit)
    assert "NM0 Y g VSS VSS nmos_lvt L=2e-08 nfin=3" in text
    assert ".subckt PM_INV_A vss 2 3" in text and "x_PM_INV_A vss A g PM_INV_A" in text
    assert "r1 2 3 10.5\n" in text and "$" not in text and "W=" not in text and "BUF" not in text
    with pytest.raises(Exception):
        loop.kit_cell("NAND2", kit)


def test_standin_tuning_passes_through_the_three_calibration_points():
    cal = loop.Calibration(6, 2, 4.36e9, 4.82e9, 5.26e9, 5.64e9, 0.385, "v1", 0.36, 51.4)
    v1, vmid, v2 = design.presets(VDD)
    f_mid, slope, curvature = loop.standin_tuning(cal, VDD)
    for volts, hz in ((v1, 4.36e9), (vmid, 4.82e9), (v2, 5.26e9)):
        assert f_mid * (1 + slope * (volts - vmid) + curvature * (volts - vmid) ** 2) == pytest.approx(hz, rel=1e-9)
    volts, hz = loop.standin_curve(cal, VDD)
    assert volts[0] < design.window(VDD)[0] - 0.04 and volts[-1] > design.window(VDD)[1] + 0.04
    assert np.interp(v1, volts, hz) == pytest.approx(4.36e9, rel=1e-3)
    assert np.interp(v2, volts, hz) == pytest.approx(5.26e9, rel=1e-3)
    with pytest.raises(MeasurementError):       # bowed so far that it falls within the window
        loop.standin_curve(dataclasses.replace(cal, f_vmid=5.5e9), VDD)


def test_pre_run_deck_leaves_out_only_the_named_blocks(monkeypatch):
    monkeypatch.setattr(loop, "kit_cell", lambda name: f".subckt {name} VSS VDD A Y\n.ends\n")
    cal = loop.Calibration(6, 2, 4.36e9, 4.82e9, 5.26e9, 5.64e9, 0.385, "v1", 0.36, 51.4)
    text = loop.logic_deck([], VDD, 18, cal, 1e-9, 160e-9, 3e-12, None, "", "ctrl", "tt", left_out=loop.PRERUN_LEFT_OUT)
    assert f"\n.option chgtol={loop.CHARGE_TOL:g}\n" in text
    assert "\nXpfd " not in text and "\nXcp " not in text and "\nXout " not in text
    assert "\nXlpf " in text and "\nXrefbuf " in text and "v(xdut.up)" not in text
    whole = loop.logic_deck([], VDD, 18, cal, 1e-9, 160e-9, 3e-12, None, "", "ctrl", "tt")
    assert "\nXpfd " in whole and "\nXcp " in whole and "v(xdut.up)" in whole
    assert "\nXout " not in whole and "\nXtrim " not in whole and "\nXtrim " not in text
    assert f"\nset xtrtol={loop.TRTOL_STANDINS}\nrun\n" in whole and f"\nset xtrtol={loop.TRTOL_STANDINS}\nrun\n" in text
    for block in ("ring", "d2s", "divider"):
        assert f" {block}_phase_standin\n" in whole and f" {block}_standin\n" not in whole
    assert " vtoi_standin\n" in whole
    assert whole.count(f" {loop.GATE}\n") == len(loop.LOGIC_CONTROLS)
    with pytest.raises(Exception):
        loop.logic_deck([], VDD, 18, cal, 1e-9, 160e-9, 3e-12, None, "", "ctrl", "tt", left_out=("Xnone",))


def test_pre_run_deck_without_a_release_leaves_out_the_pfd_and_pump_only():
    pre = loop.deck([], VDD, 18, 6, 2, 0.385, 1e-9, 16e-9, 2e-12, None, save_pfd=False, left_out=loop.PRERUN_LEFT_OUT)
    assert "\nXpfd " not in pre and "\nXcp " not in pre and ".ic v(xdut.xcp." not in pre
    for instance in ("Xrefbuf", "Xlpf", "Xvtoi", "Xring", "Xd2s", "Xdiv", "Xout"):
        assert f"\n{instance} " in pre
    whole = loop.deck([], VDD, 18, 6, 2, 0.385, 1e-9, 16e-9, 2e-12, {"x0": 0.35}, release=12e-9)
    assert "\nXpfd " in whole and "\nXcp " in whole and ".ic v(xdut.xcp.x0)=0.35" in whole
    with pytest.raises(Exception):
        loop.deck([], VDD, 18, 6, 2, 0.385, 1e-9, 16e-9, 2e-12, None, left_out=("Xnone",))


def test_planned_run_holds_the_reference_and_pump_until_its_plan_sets_them():
    text = loop.deck([], VDD, 18, 6, 2, 0.385, None, 60e-9, 2e-12, {"x0": 0.35}, save_pfd=False,
                     plan=(loop.TEN_CYCLE_ERROR, 41e-9))
    assert f"Vref ref_s 0 PULSE(0 {VDD} {loop.PLAN_IDLE:g} " in text
    assert f"Vcpen cpen_s 0 PULSE(0 {VDD} {loop.PLAN_IDLE:g} " in text
    assert "Vpre pre_s 0 0\n" in text and "\nXpfd " in text and "\nXcp " in text and "v(xdut.ck)" in text
    control = text[text.index(".control"):]
    # the plan's stops come before its alterations, and the data is written after the last resume
    order = [control.index(key) for key in (f"stop when time = {loop.PLAN_WATCH:g}", "stop when v(fb) >",
                                             "let fb_next = fb_last + 18 * ck_span / 10", "alter @vref[pulse]",
                                             "alter @vcpen[pulse]", "stop when time = $&stop_at", "wrdata")]
    assert order == sorted(order)
    assert f"let ref_first = fb_next - ({loop.TEN_CYCLE_ERROR:.6g})" in control
    assert f"let release = fb_next - {loop.RELEASE_LEAD + loop.TEN_CYCLE_ERROR:.6g}" in control
    with pytest.raises(SystemExit):
        loop.deck([], VDD, 18, 6, 2, 0.385, None, 60e-9, 2e-12, None, release=12e-9, plan=(0.0, 48e-9))
    with pytest.raises(SystemExit):
        loop.deck([], VDD, 18, 6, 2, 0.385, None, 60e-9, 2e-12, None, select=(0, 1), plan=(0.0, 48e-9))


PLAN_LOG = """fb_last = 7.9851190000e-09
ck_span = 2.2131990000e-09
fb_next = 1.1968877200e-08
ref_first = 1.1768877200e-08
release = 1.1268877200e-08
stop_at = 5.2268877200e-08
"""


def test_plan_is_read_as_the_run_printed_it():
    plan = loop.read_plan("Doing analysis\n" + PLAN_LOG + "RUN_COMPLETE\n")
    assert plan["fb_next"] == pytest.approx(11.9688772e-9, abs=1e-18)
    assert plan["release"] == pytest.approx(11.2688772e-9, abs=1e-18)
    assert plan["ck_span"] == pytest.approx(2.213199e-9, abs=1e-18)


def test_plan_refuses_a_missing_garbled_or_disordered_print():
    with pytest.raises(ngrun.SimulationFailed):
        loop.read_plan(PLAN_LOG.replace("release = 1.1268877200e-08\n", ""))
    with pytest.raises(ngrun.SimulationFailed):
        loop.read_plan(PLAN_LOG.replace("1.1268877200e-08", "nan?"))
    with pytest.raises(MeasurementError):          # the release after the fb edge it leads
        loop.read_plan(PLAN_LOG.replace("release = 1.1268877200e-08", "release = 1.2268877200e-08"))


@pytest.mark.parametrize("offset", [-8e-12, 8e-12])
def test_plan_holds_when_fb_comes_within_its_tolerance_either_way(offset):
    plan = loop.read_plan(PLAN_LOG)
    data = waves(lambda when: np.full_like(when, plan["fb_next"] % loop.TREF + offset), stop=40e-9)
    assert loop.check_plan(data, VDD, plan) == pytest.approx(plan["fb_next"] + offset, abs=2e-12)


@pytest.mark.parametrize("offset", [-15e-12, 15e-12, 2e-9])
def test_plan_fails_when_fb_comes_elsewhere_or_not_at_all(offset):
    plan = loop.read_plan(PLAN_LOG)
    data = waves(lambda when: np.full_like(when, plan["fb_next"] % loop.TREF + offset), stop=40e-9)
    with pytest.raises(MeasurementError):
        loop.check_plan(data, VDD, plan)
    with pytest.raises(MeasurementError):
        loop.check_plan(waves(lambda when: np.full_like(when, 0.0), stop=10e-9), VDD, plan)


def test_phase_domain_oscillator_divides_its_frequency(tmp_path):
    """4.5 GHz on vbn, N = 18: fb rises every 4 ns, first where the phase passes N/4 + 1/8 cycles."""
    deck = "\n".join([
        "* phase-domain stand-ins",
        f'.include "{loop.ROOT / "benches/standins.spice"}"',
        ".param sb_ndiv=18",
        "Vdd vdd 0 0.7", "Vbn vbn 0 0.45",
        "Xring vdd 0 vbn 0 o0p o0n o1p o1n o2p o2n o3p o3n ring_phase_standin",
        "Xd2s vdd 0 o3p o3n ck d2s_phase_standin",
        "Xdiv vdd 0 ck n0 n1 n2 n3 n4 fb divider_phase_standin",
        "Cfb fb 0 1f",
        ".tran 1e-12 14e-9 0 10e-12",
        ".control", "run", "set wr_singlescale", "wrdata fb.dat v(fb)", "echo RUN_COMPLETE", ".endc", ".end", ""])
    ngrun.run(deck, tmp_path, "phase")
    data = np.loadtxt(tmp_path / "fb.dat")
    rises = measure.crossings(data[:, 0], data[:, 1], 0.35, "rise")
    assert len(rises) == 4
    assert np.diff(rises) == pytest.approx(4e-9, abs=0.5e-12)
    assert rises[0] == pytest.approx((18 / 4 + 0.125) / 4.5e9, abs=2e-12)


def test_divider_stand_in_observer_peaks_at_each_fb_edge_and_rests_between(tmp_path):
    """The observer is 1 at each crossing of half the supply, rising or falling, and under 1e-9 a
    quarter period away; fb rises where the phase passes N/4."""
    deck = "\n".join([
        "* the divider stand-in's step-control observer",
        f'.include "{loop.ROOT / "benches/standins.spice"}"',
        ".param sb_ndiv=18",
        "Vdd vdd 0 0.7", "Vck ck 0 PWL(0 0 14e-9 63)",           # 4.5 GHz of phase
        "Xdiv vdd 0 ck n0 n1 n2 n3 n4 fb divider_phase_standin",
        ".tran 1e-12 14e-9 0 1e-12",
        ".control", "run", "set wr_singlescale", "wrdata seen.dat v(fb) v(xdiv.seen)", "echo RUN_COMPLETE",
        ".endc", ".end", ""])
    ngrun.run(deck, tmp_path, "seen")
    data = np.loadtxt(tmp_path / "seen.dat")
    t, fb, seen = data[:, 0], data[:, 1], data[:, 2]
    rises, falls = measure.crossings(t, fb, 0.35, "rise"), measure.crossings(t, fb, 0.35, "fall")
    assert len(rises) == 4 and len(falls) == 3
    edges = np.sort(np.concatenate([rises, falls]))
    assert np.interp(edges, t, seen) == pytest.approx(1.0, abs=0.01)
    assert np.all(np.interp(edges[1:] - 1e-9, t, seen) < 1e-9)
    assert rises[0] == pytest.approx((18 / 4) / 4.5e9, abs=2e-12)


def test_split_supplies_gives_each_block_its_own_port():
    text = (".subckt klockring_top vdd vss ref fb\nXrefbuf vdd vss ref refi refbuf\nXvtoi vdd vss vc b0 b1 b2 vdd vbn vbp vtoi\n"
            "Cw refi vss 1f\n.ends klockring_top\n")
    split, names = loop.split_supplies(text)
    assert names == ["refbuf", "vtoi"]
    assert ".subckt klockring_top vdd vss ref fb vdd_refbuf vdd_vtoi" in split
    assert "Xrefbuf vdd_refbuf vss ref refi refbuf" in split
    # only the supply pin moves: the V-to-I's enable stays on vdd
    assert "Xvtoi vdd_vtoi vss vc b0 b1 b2 vdd vbn vbp vtoi" in split
    with pytest.raises(SystemExit):
        loop.split_supplies("Xrefbuf vdd vss ref refi refbuf\n")


def test_power_of_one_block_reads_its_own_source_and_fails_without_it():
    data = waves(lambda when: np.zeros_like(when), current=-2e-3, stop=100e-9)
    data["i(Vdd_ring)"] = np.full_like(data["time"], -1e-3)
    ref, _, _, _ = loop.phase_record(data, VDD, RELEASE)
    assert loop.power(data, VDD, ref, "Vdd_ring") == pytest.approx(0.7, rel=1e-3)
    assert loop.power(data, VDD, ref) == pytest.approx(1.4, rel=1e-3)
    with pytest.raises(MeasurementError):
        loop.power(data, VDD, ref, "Vdd_div")


def test_step_is_the_cold_one_below_zero_and_the_power_bench_own_above():
    assert loop.step_for(25) == loop.STEP_WARM and loop.step_for(125) == loop.STEP_WARM
    assert loop.step_for(25, power=True) == loop.STEP_POWER
    assert loop.step_for(-40) == loop.STEP_COLD and loop.step_for(-40, power=True) == loop.STEP_COLD
    assert loop.STEP_COLD < loop.STEP_WARM < loop.STEP_POWER


CP_CELLS = """.subckt cp vdd vss up upb dn dnb c0 c1 c2 en vctrl
Nm1 x0 half vss vss nmos_lvt l=20n nfin=2
Rla vdd half 10k
.ends
"""


def test_pump_bias_runs_again_with_gmin_stepping_where_newton_fails(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CP_CELLS)
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if ".option noopiter" not in deck:
            raise ngrun.SimulationFailed("singular matrix: check node xcp.x0")
        return "v(xcp.half) = 0.35\nv(xcp.x0) = 0.33\nRUN_COMPLETE\n"
    monkeypatch.setattr(loop.ngrun, "run", run)
    bias = loop.pump_bias(['.include "h"', f'.include "{cells}"'], VDD, 3, 0.4319, tmp_path)
    assert bias == {"half": 0.35, "x0": 0.33} and len(decks) == 2
    assert decks[1].index(".option noopiter") < decks[1].index(".control")


def test_pump_bias_refuses_a_point_missing_a_node(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CP_CELLS)
    monkeypatch.setattr(loop.ngrun, "run", lambda deck, folder, name: "v(xcp.half) = 0.35\nRUN_COMPLETE\n")
    with pytest.raises(ngrun.SimulationFailed):
        loop.pump_bias(['.include "h"', f'.include "{cells}"'], VDD, 3, 0.4319, tmp_path)
