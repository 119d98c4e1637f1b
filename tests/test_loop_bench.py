"""Tests of the loop bench's own measurements (benches/loop.py) on waveforms with known answers."""

import numpy as np
import pytest

from benches import loop
from model.measure import MeasurementError

VDD = 0.7


def clock(t, period, delays):
    """A square wave whose k-th rising edge is at k * period + delays(k * period)."""
    k = np.floor(t / period)
    shifted = t - delays(k * period)
    return np.where(((shifted / period) % 1.0) < 0.5, VDD, 0.0)


def waves(error_of_time, current=-1e-3, stop=200e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    ref = clock(t, loop.TREF, lambda when: 0.0 * when)
    fb = clock(t, loop.TREF, error_of_time)
    return {"time": t, "v(xdut.refi)": ref, "v(fb)": fb, "v(vctrl)": np.zeros_like(t), "i(Vdd)": np.full_like(t, current)}


def test_settled_loop_gives_its_offset_and_no_wander():
    values, errors, ref = loop.figures(waves(lambda when: np.full_like(when, 30e-12)), VDD)
    assert values["spe_ps"] == pytest.approx(30, abs=2.5)
    assert values["hold_ps"] < 3
    assert values["slips"] == 0
    assert values["fb_mhz"] == pytest.approx(250, rel=1e-3)


def test_lagging_and_leading_give_one_magnitude():
    lag, _, _ = loop.figures(waves(lambda when: np.full_like(when, 60e-12)), VDD)
    lead, _, _ = loop.figures(waves(lambda when: np.full_like(when, -60e-12)), VDD)
    assert lag["spe_ps"] == pytest.approx(60, abs=2.5) and lead["spe_ps"] == pytest.approx(60, abs=2.5)


def test_wander_in_the_last_ten_cycles_is_measured():
    # the error falls by 1 ps a cycle: ten cycles span 9 ps
    values, _, _ = loop.figures(waves(lambda when: 100e-12 - 1e-12 * when / loop.TREF), VDD)
    assert values["hold_ps"] == pytest.approx(9, abs=2.5)
    assert values["start_error_ns"] == pytest.approx(0.1 - 0.001 * loop.T_RELEASE / loop.TREF, abs=0.01)


def test_power_is_current_times_supply_and_refuses_none():
    data = waves(lambda when: np.zeros_like(when), current=-2e-3)
    _, _, ref = loop.figures(data, VDD)
    assert loop.power(data, VDD, ref) == pytest.approx(1.4, rel=1e-3)
    data["i(Vdd)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        loop.power(data, VDD, ref)


def test_ref_delay_puts_the_first_comparison_where_asked():
    data = waves(lambda when: np.full_like(when, 1.3e-9))      # fb edges at 1.3 ns + k * 4 ns
    delay = loop.ref_delay_for(data, VDD, -0.7e-9)
    assert delay == pytest.approx((1.3e-9 + 0.7e-9) % loop.TREF, abs=5e-12)
    assert loop.ref_delay_for(data, VDD, 0.0) == pytest.approx(1.3e-9, abs=5e-12)


def test_too_short_or_dead_inputs_fail():
    short = waves(lambda when: np.zeros_like(when), stop=40e-9)
    with pytest.raises(MeasurementError):
        loop.figures(short, VDD)
    dead = waves(lambda when: np.zeros_like(when))
    dead["v(fb)"] = np.zeros_like(dead["time"])
    with pytest.raises(MeasurementError):
        loop.figures(dead, VDD)
    with pytest.raises(MeasurementError):
        loop.ref_delay_for(dead, VDD)
