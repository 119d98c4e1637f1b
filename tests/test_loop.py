"""Tests of the loop equations against cases with known answers (design-review R1 and R2)."""

import math

import pytest

from model.loop import Filter, Loop, size_filter


def test_sized_filter_crosses_over_where_asked():
    filt = size_filter(40e-6, 4.95e9, 18, 6e6)
    loop = Loop(40e-6, 4.95e9, 18, filt, sampling=False)
    assert loop.crossover_hz() == pytest.approx(6e6, rel=1e-3)
    # the plan's figures: R about 3.6 kOhm, C1 about 30 pF, C2 about 1.9 pF
    assert filt.r == pytest.approx(3.6e3, rel=0.03) and filt.c1 == pytest.approx(30e-12, rel=0.03)
    assert filt.c1 / filt.c2 == pytest.approx(16)
    # at the peak, PM = atan(sqrt(17)) - atan(1/sqrt(17))
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(17 ** 0.5) - math.atan(17 ** -0.5)), abs=0.05)


def test_bandwidth_is_the_closed_loop_minus_3db_point_not_the_crossover():
    # R1's failing case (at the plan's earlier gain of 0.8*f per volt, 3.6 GHz/V at 4.5 GHz): crossing
    # over at 10 MHz, the closed loop's -3 dB point is near 15.8 MHz
    loop = Loop(60e-6, 3.6e9, 18, Filter(5.7e3, 10e-12, 0.85e-12), sampling=False)
    assert loop.crossover_hz() == pytest.approx(10e6, rel=0.08)
    assert loop.bandwidth_hz() / loop.crossover_hz() == pytest.approx(1.58, rel=0.05)
    assert loop.bandwidth_hz() > 13e6


def test_sampling_lag_costs_pi_fc_over_fref():
    filt = size_filter(40e-6, 4.95e9, 18, 6e6)
    plain = Loop(40e-6, 4.95e9, 18, filt, sampling=False)
    lagged = Loop(40e-6, 4.95e9, 18, filt, sampling=True)
    lag = math.degrees(math.pi * plain.crossover_hz() / 250e6)
    assert plain.phase_margin_deg() - lagged.phase_margin_deg() == pytest.approx(lag, rel=0.05)
    assert lag == pytest.approx(4.3, abs=0.1)


def test_design_point_meets_the_rows():
    loop = Loop(40e-6, 4.95e9, 18, size_filter(40e-6, 4.95e9, 18, 6e6))
    assert 7e6 <= loop.bandwidth_hz() <= 13e6
    assert loop.phase_margin_deg() >= 55
