"""Tests of the loop bench's own measurements (benches/loop.py, model/measure.py) on known waveforms."""

import math

import numpy as np
import pytest

from benches import loop
from model import measure
from model.measure import MeasurementError

VDD = 0.7
RELEASE = 12e-9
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


def test_settled_loop_gives_its_offset_and_no_wander():
    values, errors, times = loop.figures(waves(lambda when: np.full_like(when, 30e-12)), VDD, RELEASE, TAU)
    assert values["spe_ps"] == pytest.approx(30, abs=2.5)
    assert values["hold_ps"] < 3
    assert values["tail_ps"] < 3
    assert values["slips"] == 0
    assert values["fb_mhz"] == pytest.approx(250, rel=1e-3)
    assert times[0] > 0 and len(times) == len(errors)


def test_lagging_and_leading_give_one_magnitude():
    lag, _, _ = loop.figures(waves(lambda when: np.full_like(when, 60e-12)), VDD, RELEASE, TAU)
    lead, _, _ = loop.figures(waves(lambda when: np.full_like(when, -60e-12)), VDD, RELEASE, TAU)
    assert lag["spe_ps"] == pytest.approx(60, abs=2.5) and lead["spe_ps"] == pytest.approx(60, abs=2.5)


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
    ref, _, _ = loop.phase_record(data, VDD, RELEASE)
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
    assert measure.settling_tail(t, e, 66e-9, 200e-9).tau == pytest.approx(132e-9, rel=0.01)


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
