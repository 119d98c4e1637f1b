"""Short tests of the centre bench's measurements."""

import numpy as np
import pytest

from benches import centre
from model.measure import MeasurementError


def search(threshold, high_above, vdd=0.7, points=(0.40, 0.44, 0.42, 0.43, 0.435, 0.4325, 0.4337, 0.4331)):
    """(vctrl, output) pairs of a comparator switching at THRESHOLD."""
    return [(v, vdd if (v > threshold) == high_above else 0.0) for v in points]


def test_switch_point_known_answer_for_both_polarities():
    # last pair 0.4331 (above) and 0.4325 (below): midway is 0.4328
    assert centre.switch_point(search(0.4327, True), 0.7, True) == pytest.approx(0.4328, abs=1e-9)
    assert centre.switch_point(search(0.4327, False), 0.7, False) == pytest.approx(0.4328, abs=1e-9)


def test_switch_point_skips_failed_points():
    points = search(0.4327, True) + [(0.4328, -1.0), (0.4329, -1.0)]
    assert centre.switch_point(points, 0.7, True) == pytest.approx(0.4328, abs=1e-9)


def test_switch_point_refuses_swapped_polarity_and_garbled_searches():
    # lo read as if it were hi: the states lie on the wrong sides
    with pytest.raises(MeasurementError):
        centre.switch_point(search(0.4327, False), 0.7, True)
    with pytest.raises(MeasurementError):
        centre.switch_point(search(0.50, True), 0.7, True)                 # never switched
    with pytest.raises(MeasurementError):
        centre.switch_point(search(0.4327, True, points=(0.40, 0.44)), 0.7, True)   # 40 mV wide
    with pytest.raises(MeasurementError):
        centre.switch_point([(0.40, 0.0), (0.41, np.nan)], 0.7, True)
    with pytest.raises(MeasurementError):
        centre.switch_point([], 0.7, True)


def test_records_reads_tagged_lines_and_refuses_garbled_ones():
    log = "noise line\nlower 0.41 0.7\nlowest 1 2\nlower 0.42 1.2e-06\n"
    assert centre.records(log, "lower", 2) == [(0.41, 0.7), (0.42, 1.2e-06)]
    with pytest.raises(MeasurementError):
        centre.records(log, "upper", 2)
    with pytest.raises(MeasurementError):
        centre.records("lower 0.41\n", "lower", 2)
    with pytest.raises(MeasurementError):
        centre.records("lower 0.41 nan\n", "lower", 2)
    with pytest.raises(MeasurementError):
        centre.records("lower 0.41 x\n", "lower", 2)


def probes(changes=None, vdd=0.7):
    levels = {key: tuple(vdd * bit for bit in want) for key, want in centre.EXPECTED.items()}
    levels.update(changes or {})
    return levels


def test_polarity_counts_wrong_and_unclean_levels():
    assert centre.polarity_errors(probes(), 0.7) == 0
    # hi and lo swapped at both ends of the window: four wrong outputs
    swapped = probes({("on", "v1"): (0.7, 0.0), ("on", "v2"): (0.0, 0.7)})
    assert centre.polarity_errors(swapped, 0.7) == 4
    # an output left half-way with en low
    assert centre.polarity_errors(probes({("off", "vmid"): (0.35, 0.0)}), 0.7) == 1
    with pytest.raises(MeasurementError):
        centre.polarity_errors({("on", "v1"): (0.0, 0.7)}, 0.7)


def test_worst_signed_in_both_orders():
    assert centre.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert centre.worst_signed([2.0, -3.0, 1.0]) == -3.0
    assert centre.worst_signed([-1.0, 4.0]) == 4.0
    assert centre.worst_signed([4.0, -1.0]) == 4.0
    with pytest.raises(MeasurementError):
        centre.worst_signed([])
    with pytest.raises(MeasurementError):
        centre.worst_signed([1.0, np.nan])


def dac(unit=0.1e-6, fixed=2e-6):
    return fixed + unit * np.arange(centre.TOP + 1)


def test_dac_figures_known_answer():
    figures = centre.dac_figures(dac())
    preset = 2e-6 + 64 * 0.1e-6                     # 8.4 uA
    assert figures["nonrising"] == 0
    assert figures["step_mid_pct"] == pytest.approx(100 * 0.1 / 8.4)
    assert figures["range_up_pct"] == pytest.approx(100 * 63 * 0.1e-6 / preset)
    assert figures["range_down_pct"] == pytest.approx(100 * 64 * 0.1e-6 / preset)


def test_dac_figures_catch_reversed_polarity_and_a_dip():
    assert centre.dac_figures(dac()[::-1])["nonrising"] == centre.TOP
    dipped = dac()
    dipped[64] = dipped[63]                        # the major carry's step lost
    figures = centre.dac_figures(dipped)
    assert figures["nonrising"] == 1
    assert figures["step_mid_pct"] == 0


def test_dac_figures_refuse_missing_codes_and_bad_values():
    with pytest.raises(MeasurementError):
        centre.dac_figures(dac()[:-1])
    bad = dac()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        centre.dac_figures(bad)
    with pytest.raises(MeasurementError):
        centre.dac_figures(-dac())


def test_vctrl_step_known_answer_and_refusal():
    # 0.5 uA a step on 100 uA/V of tuning slope is 5 mV of vctrl
    assert centre.vctrl_step_mv(0.5e-6, 100e-6) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        centre.vctrl_step_mv(0.5e-6, -100e-6)
    with pytest.raises(MeasurementError):
        centre.vctrl_step_mv(np.nan, 100e-6)


def test_point_lines_retry_once_and_mark_the_failure():
    lines = centre.point_lines("@n.x.n1[ids]", "code 3")
    assert lines.count("op") == 2 and "echo retry" in lines
    assert lines[-2] == "echo code 3 $&i"


def test_range_cover_known_answer_and_refusal():
    # 25 % of range against a 20 % drift is exactly the drift plus a quarter
    assert centre.range_cover(25.0, 20.0) == pytest.approx(1.0)
    assert centre.range_cover(12.5, 20.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        centre.range_cover(25.0, 0.0)
    with pytest.raises(MeasurementError):
        centre.range_cover(np.nan, 20.0)


def test_dac_deck_finds_every_point_by_gmin_stepping():
    deck = centre.dac_deck([], 0.70, 25.0)
    head, control = deck.split(".control")
    assert ".option noopiter" in head
    assert control.count("echo code") == 2 ** centre.design.TRIM_BITS and control.count("\nop\n") >= 158
