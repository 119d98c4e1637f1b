"""Short tests of the benches' measurements: known answers, both orders of a worst, bad input."""

import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError


def square(freq, duration, delay=0.0, points_per_cycle=200, low=0.0, high=0.7):
    t = np.linspace(0, duration, int(duration * freq * points_per_cycle) + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < 0.5, high, low)


def test_crossings_known_times_and_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_frequency_known_answer():
    t, v = square(4.5e9, 10e-9, points_per_cycle=400)
    f = measure.frequency(t, v, 0.35)
    assert abs(f / 4.5e9 - 1) < 1e-3


def test_frequency_needs_enough_cycles():
    t, v = square(1e9, 2e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.35, min_cycles=4)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_crossings_refuse_garbled_waveforms(bad):
    with pytest.raises(MeasurementError):
        measure.crossings(*bad, 0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 4e-9
    lagging = ref + 30e-12
    leading = ref - 30e-12
    assert np.allclose(measure.phase_errors(ref, lagging), 30e-12)
    assert np.allclose(measure.phase_errors(ref, leading), -30e-12)


def test_phase_error_refuses_unpaired_edges():
    ref = np.arange(10) * 4e-9
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, ref[:3] + 10e-12)
    # a slip wraps into a jump of one period, and is not refused
    slipped = np.r_[ref[:5] + 1.9e-9, ref[5:] - 1.9e-9 + 4e-9]
    errors = measure.phase_errors(ref, slipped)
    assert np.allclose(errors[:5], 1.9e-9) and measure.cycle_slips(errors, 4e-9) == 1


# the PFD's pairing: the reference at 4 ns, released 70 ps after the edge at 8 ns
PFD_REF = 4e-9 * np.arange(2, 40)
PFD_RELEASE = 8.07e-9


@pytest.mark.parametrize("start", [-3.83e-9, -2.5e-9, -0.7e-9, 0.05e-9])
def test_pfd_pairs_each_reference_edge_with_its_comparison_from_either_side(start):
    # the error shrinks by a quarter a cycle from START at the first reference edge after the release
    errors = start * 0.75 ** np.arange(len(PFD_REF) - 1)
    fb = PFD_REF[1:] + errors
    kept, found, slips = measure.pfd_errors(PFD_REF, fb, PFD_RELEASE)
    assert slips == 0 and kept[0] == pytest.approx(12e-9)
    assert found == pytest.approx(errors[:len(found)], abs=1e-18) and len(found) >= len(errors) - 1
    # held at a lead past half a period, nearest-edge pairing wraps it into a lag
    if start < -2e-9:
        assert measure.pfd_errors(PFD_REF, PFD_REF[1:] + start, PFD_RELEASE)[1] == pytest.approx(start)
        assert measure.phase_errors(PFD_REF[1:], PFD_REF[1:] + start)[:-1] == pytest.approx(start + 4e-9)


@pytest.mark.parametrize("start, gain, slips, kept, after", [(-0.3e-9, -0.5e-9, 5, 8, -0.8e-9),
                                                              (0.3e-9, 0.5e-9, 4, 9, 0.3e-9)])
def test_pfd_counts_a_slip_when_fb_gains_or_loses_a_whole_cycle(start, gain, slips, kept, after):
    # fb 0.5 ns a cycle fast from a 0.3 ns lead, or as slow from a 0.3 ns lag: the error grows by 0.5 ns
    # a cycle until a second edge of one input comes while its own pulse is still open: the PFD loses
    # that edge (an fb edge, so the next error is a period and one step on; a reference edge, which
    # takes the fb edge that ends the open pulse)
    fb = np.arange(12e-9 + start, PFD_REF[-1] + 1e-9, 4e-9 + gain)
    _, found, counted = measure.pfd_errors(PFD_REF, fb, PFD_RELEASE)
    assert counted == slips
    assert found[:kept] == pytest.approx(start + gain * np.arange(kept), abs=1e-18)
    assert found[kept] == pytest.approx(after, abs=1e-18)
    assert measure.cycle_slips(found, 4e-9) >= 1
    assert measure.pfd_errors(PFD_REF, PFD_REF[1:] + start, PFD_RELEASE)[2] == 0


def test_pfd_keeps_a_last_reference_edge_that_closes_a_pulse_and_drops_one_that_opens_it():
    leading = PFD_REF[1:] - 0.2e-9                  # the record ends on the edge that closes the last
    kept, found, slips = measure.pfd_errors(PFD_REF, leading, PFD_RELEASE)
    assert len(kept) == len(PFD_REF) - 1 and kept[-1] == PFD_REF[-1] and slips == 0
    assert found == pytest.approx(-0.2e-9, abs=1e-18)
    lagging = PFD_REF[1:-1] + 0.2e-9                # the last reference edge opens a pulse past the end
    kept, found, slips = measure.pfd_errors(PFD_REF, lagging, PFD_RELEASE)
    assert len(kept) == len(PFD_REF) - 2 and kept[-1] == PFD_REF[-2] and slips == 0
    assert found == pytest.approx(0.2e-9, abs=1e-18)


def test_pfd_takes_no_edge_before_its_release_and_refuses_a_dead_or_garbled_input():
    fb = PFD_REF - 0.2e-9
    kept, found, slips = measure.pfd_errors(PFD_REF, np.r_[8.05e-9, fb[1:]], PFD_RELEASE)
    assert slips == 0 and kept[0] == pytest.approx(12e-9) and found[0] == pytest.approx(-0.2e-9)
    with pytest.raises(MeasurementError):
        measure.pfd_errors(PFD_REF, np.array([]), PFD_RELEASE)          # no fb
    with pytest.raises(MeasurementError):
        measure.pfd_errors(PFD_REF, fb[:20], PFD_RELEASE)               # fb stopped halfway
    with pytest.raises(MeasurementError):
        measure.pfd_errors(PFD_REF[:20], fb, PFD_RELEASE)               # the reference stopped
    with pytest.raises(MeasurementError):
        measure.pfd_errors(PFD_REF, fb[::-1], PFD_RELEASE)
    with pytest.raises(MeasurementError):
        measure.pfd_errors(np.r_[PFD_REF[:3], np.nan], fb, PFD_RELEASE)
    with pytest.raises(MeasurementError):
        measure.pfd_errors(PFD_REF, fb, math.nan)


def test_hold_and_static_phase_error():
    errors = np.r_[np.full(20, 500e-12), 40e-12 + 3e-12 * np.sin(np.arange(10))]
    assert measure.hold(errors) == pytest.approx(np.ptp(errors[-10:]))
    assert measure.hold(errors) < 7e-12
    assert measure.static_phase_error(errors) == pytest.approx(abs(errors[-10:].mean()))
    assert measure.static_phase_error(-errors) == pytest.approx(abs(errors[-10:].mean()))
    with pytest.raises(MeasurementError):
        measure.hold(errors[:5])


def test_overlap_known_answer_and_worst_in_both_orders():
    # upper bottom 3.0, lower top 3.3: 10 %; next pair 4.0 vs 4.1: 2.5 %
    bands = [(2.5, 3.3), (3.0, 4.1), (4.0, 5.0)]
    assert np.allclose(measure.band_overlaps_pct(bands), [10.0, 2.5])
    assert measure.worst_overlap_pct(bands) == pytest.approx(2.5)
    swapped = [(2.5, 3.1), (3.0, 4.4), (4.0, 5.0)]   # worst now first: 3.33 %, then 10 %
    assert measure.worst_overlap_pct(swapped) == pytest.approx(100 * 0.1 / 3.0)


def test_overlap_gap_is_negative_and_bad_bands_fail():
    assert measure.worst_overlap_pct([(2.0, 2.9), (3.0, 4.0)]) == pytest.approx(-100 / 30)
    with pytest.raises(MeasurementError):
        measure.band_overlaps_pct([(3.0, 4.0), (2.0, 2.9)])
    with pytest.raises(MeasurementError):
        measure.band_overlaps_pct([(3.0, 2.0), (3.5, 4.0)])
    with pytest.raises(MeasurementError):
        measure.band_overlaps_pct([(3.0, 4.0)])


def test_kvco_linearity_straight_and_bent():
    v = np.linspace(0.28, 0.48, 21)
    assert measure.kvco_linearity_pct(v, 4e9 + 5e9 * v, [0.30, 0.38, 0.46]) == pytest.approx(0, abs=1e-9)
    bent = 4e9 + 5e9 * v + 2e10 * (v - 0.38) ** 2
    # slope 5e9 + 4e10*(v-0.38); secant over 0.30..0.46 is 5e9; worst at the ends: 3.2e9/5e9
    assert measure.kvco_linearity_pct(v, bent, [0.30, 0.38, 0.46]) == pytest.approx(64, rel=0.02)
    flipped = 4e9 + 5e9 * v - 2e10 * (v - 0.38) ** 2
    assert measure.kvco_linearity_pct(v, flipped, [0.30, 0.38, 0.46]) == pytest.approx(64, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.kvco_linearity_pct(v[::-1], bent[::-1], [0.30, 0.46])


def test_divide_ratio_counts_input_cycles():
    t = np.linspace(0, 100e-9, 200001)
    clk = np.where((t * 1e9) % 1.0 < 0.5, 0.7, 0.0)
    out = np.where((t * 1e9 / 12) % 1.0 < 0.5, 0.7, 0.0)
    assert set(measure.divide_ratio(t, clk, out, 0.35)) == {12}
    with pytest.raises(MeasurementError):
        measure.divide_ratio(t, clk, np.zeros_like(t), 0.35)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
    data = measure.read_wrdata(good)
    assert np.allclose(data["time"], [0, 1e-12, 2e-12]) and np.allclose(data["v(b)"], [0.2, 0.4, 0.6])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0.1\n 1e-12 oops\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_cycle_slips_counts_wraps_either_way():
    smooth = np.linspace(-1.5e-9, 0, 40)
    assert measure.cycle_slips(smooth, 4e-9) == 0
    wrapped = np.r_[np.linspace(-1.0e-9, -1.9e-9, 10), np.linspace(1.9e-9, 0.1e-9, 10)]
    assert measure.cycle_slips(wrapped, 4e-9) == 1
    assert measure.cycle_slips(-wrapped, 4e-9) == 1
    assert measure.cycle_slips(np.r_[wrapped, -wrapped[::-1]], 4e-9) == 2
    with pytest.raises(MeasurementError):
        measure.cycle_slips([1e-9], 4e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_slips([0.0, np.nan], 4e-9)


def test_window_mismatch_known_answer_and_worst_in_both_orders():
    v = np.array([0.26, 0.30, 0.38, 0.46, 0.50])
    up = np.array([50e-6, 40e-6, 40e-6, 40e-6, 10e-6])
    dn = np.array([10e-6, 40e-6, 44e-6, 36e-6, 50e-6])
    # inside 0.28..0.48: 0 %, 4/42 = 9.52 %, 4/38 = 10.53 %; the ends outside are not judged
    assert measure.window_mismatch_pct(v, up, dn, 0.28, 0.48) == pytest.approx(400 / 38, rel=1e-9)
    assert measure.window_mismatch_pct(v, dn, up, 0.28, 0.48) == pytest.approx(400 / 38, rel=1e-9)
    assert measure.window_mismatch_pct(v, up[::-1] * 0 + 40e-6, dn[::-1] * 0 + 42e-6, 0.28, 0.48) == pytest.approx(200 / 41)


@pytest.mark.parametrize("case", ["negative", "short", "unsorted", "nan"])
def test_window_mismatch_refuses_bad_input(case):
    v, up, dn = np.array([0.26, 0.38, 0.50]), np.array([4e-5, 4e-5, 4e-5]), np.array([4e-5, 4e-5, 4e-5])
    if case == "negative":
        dn = -dn
    if case == "short":
        v = np.array([0.30, 0.38, 0.40])
    if case == "unsorted":
        v = np.array([0.26, 0.50, 0.38])
    if case == "nan":
        up = np.array([4e-5, np.nan, 4e-5])
    with pytest.raises(MeasurementError):
        measure.window_mismatch_pct(v, up, dn, 0.28, 0.48)


def test_pulse_widths_and_peak_to_peak():
    t, v = square(250e6, 20e-9, points_per_cycle=4000)
    assert np.allclose(measure.pulse_widths(t, v, 0.35), 2e-9, rtol=1e-3)
    assert np.allclose(measure.pulse_widths(t, 0.7 - v, 0.35), 2e-9, rtol=1e-3)
    t2 = np.linspace(0, 1, 1001)
    v2 = np.where(t2 < 0.5, 5.0, 1.0 + 0.5 * np.sin(20 * np.pi * t2))
    assert measure.peak_to_peak(t2, v2, 0.6) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.pulse_widths(t2, np.zeros_like(t2), 0.35)
    with pytest.raises(MeasurementError):
        measure.peak_to_peak(t2, v2, 2.0)


def test_tone_amplitude_ignores_drift_and_other_tones():
    t = np.sort(np.concatenate([np.linspace(0, 40e-9, 7001), np.linspace(1e-9, 39e-9, 333)]))
    v = 0.38 + 2e-3 * t / 40e-9 + 0.3e-3 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 8e-9, 8) == pytest.approx(0.3e-3, rel=0.02)
    assert measure.tone_amplitude(t, v, 500e6, 8e-9, 8) == pytest.approx(1e-3, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, v, 250e6, 8e-9, 10)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, v, 250e6, 8e-9, 1)


def test_fm_spur_known_answer():
    # 0.3 mV at 5 GHz/V and 250 MHz: beta/2 = 3e-3 -> -50.46 dBc (architecture's -45 dBc budget holds)
    assert measure.fm_spur_dbc(5e9, 0.3e-3, 250e6) == pytest.approx(20 * np.log10(3e-3), abs=1e-9)
    assert measure.fm_spur_dbc(5e9, 0.6e-3, 250e6) - measure.fm_spur_dbc(5e9, 0.3e-3, 250e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.fm_spur_dbc(0.0, 0.3e-3, 250e6)


def test_settle_time_known_answer_and_never():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.46 - 0.16 * np.exp(-np.clip(t - 10e-9, 0, None) / 5e-9)
    assert measure.settle_time(t, v, 10e-9, 1e-3) == pytest.approx(5e-9 * np.log(160), rel=1e-3)
    assert measure.settle_time(t, v[::-1].copy() * 0 + 0.3, 10e-9, 1e-3) == 0.0
    with pytest.raises(MeasurementError):
        measure.settle_time(t, t * 1e7, 10e-9, 1e-3)


def test_counts_after_known_answer_and_skip():
    clk = np.arange(0, 200) * 1.0
    # output edges 0.5 ns after input edges 3, 12 (9 later), 21 (9), 39 (18), 57 (18)
    out = np.array([3.5, 12.5, 21.5, 39.5, 57.5])
    assert measure.counts_after(clk, out, 0.0, 0, 2) == [9, 9]
    assert measure.counts_after(clk, out, 13.0, 0, 2) == [18, 18]
    assert measure.counts_after(clk, out, 0.0, 2, 2) == [18, 18]
    assert measure.counts_after(clk, out, 0.0, 1, 2) == [9, 18]


def test_counts_after_needs_edges_and_sorted_input():
    clk = np.arange(0, 100) * 1.0
    out = np.array([3.5, 12.5, 21.5])
    with pytest.raises(MeasurementError):
        measure.counts_after(clk, out, 4.0, 0, 2)
    with pytest.raises(MeasurementError):
        measure.counts_after(clk, out[::-1], 0.0, 0, 2)
    with pytest.raises(MeasurementError):
        measure.counts_after(clk, np.array([3.5, np.nan, 21.5]), 0.0, 0, 1)
    with pytest.raises(MeasurementError):
        measure.counts_after(np.arange(0, 10) * 1.0, out, 0.0, 0, 2)
    with pytest.raises(MeasurementError):
        measure.counts_after([], out, 0.0, 0, 2)


def pulse_train(freq, duty, duration, points_per_cycle=400, rise=0.0):
    """A clock of DUTY (0..1) with linear edges of RISE seconds each, 0 to 0.7 V."""
    t = np.linspace(0, duration, int(duration * freq * points_per_cycle) + 1)
    phase = (t * freq) % 1.0
    period = 1 / freq
    ramp = max(rise / period, 1e-12)
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - duty) / ramp, 0, 1)
    return t, 0.7 * (up - down)


def test_duty_cycle_known_answer_and_swapped_edges():
    t, v = pulse_train(4.5e9, 0.30, 4e-9, rise=10e-12)
    assert measure.duty_cycle_pct(t, v, 0.35, t_from=0.1e-9) == pytest.approx(30.0, abs=0.05)
    # the inverted clock is high for the other 70 %: a swapped edge would read 30 again
    assert measure.duty_cycle_pct(t, 0.7 - v, 0.35, t_from=0.1e-9) == pytest.approx(70.0, abs=0.05)
    t2, v2 = pulse_train(4.5e9, 0.52, 4e-9, rise=15e-12)
    assert measure.duty_cycle_pct(t2, v2, 0.35, t_from=0.1e-9) == pytest.approx(52.0, abs=0.05)


def test_duty_cycle_refuses_short_flat_glitched_and_garbled_input():
    t, v = pulse_train(4.5e9, 0.5, 4e-9, rise=10e-12)
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct(t, v, 0.35, t_from=3.5e-9)
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct(t, np.zeros_like(t), 0.35)
    glitched = v.copy()
    glitched[(t > 0.94e-9) & (t < 0.95e-9) & (v > 0.6)] = 0.0
    assert np.any(glitched != v)
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct(t, glitched, 0.35)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.duty_cycle_pct(t, garbled, 0.35)


def test_voltage_at_frequency_known_answer_and_outside():
    volts = [0.3, 0.4, 0.5]
    freqs = [4.0e9, 4.4e9, 5.2e9]
    assert measure.voltage_at_frequency(volts, freqs, 4.2e9) == pytest.approx(0.35)
    assert measure.voltage_at_frequency(volts, freqs, 4.8e9) == pytest.approx(0.45)
    assert measure.voltage_at_frequency(volts, freqs, 3.9e9) is None
    assert measure.voltage_at_frequency(volts, freqs, 5.3e9) is None


def test_voltage_at_frequency_refuses_falling_short_and_garbled_curves():
    with pytest.raises(measure.MeasurementError):
        measure.voltage_at_frequency([0.3, 0.4, 0.5], [5.2e9, 4.4e9, 4.0e9], 4.5e9)
    with pytest.raises(measure.MeasurementError):
        measure.voltage_at_frequency([0.3], [4.0e9], 4.0e9)
    with pytest.raises(measure.MeasurementError):
        measure.voltage_at_frequency([0.3, 0.4, 0.5], [4.0e9, float("nan"), 5.0e9], 4.5e9)
    with pytest.raises(measure.MeasurementError):
        measure.voltage_at_frequency([0.5, 0.4, 0.3], [4.0e9, 4.4e9, 5.2e9], 4.5e9)


def test_secant_lock_known_answer():
    gain, v = measure.secant_lock([0.42, 0.46], [4.4e9, 4.6e9], 4.5e9)
    assert gain == pytest.approx(5e9, rel=1e-9)
    assert v == pytest.approx(0.44, abs=1e-9)
    gain, v = measure.secant_lock([0.40, 0.44], [4.0e9, 4.2e9], 4.5e9)
    assert gain == pytest.approx(5e9, rel=1e-9) and v == pytest.approx(0.50, abs=1e-9)


@pytest.mark.parametrize("volts, freqs", [
    ([0.46, 0.42], [4.4e9, 4.6e9]),            # voltages swapped
    ([0.42, 0.46], [4.6e9, 4.4e9]),            # falling curve
    ([0.42, 0.42], [4.4e9, 4.6e9]),            # one voltage twice
    ([0.42], [4.4e9]),                         # one point
    ([0.42, float("nan")], [4.4e9, 4.6e9]),    # garbled
])
def test_secant_lock_refuses_bad_pairs(volts, freqs):
    with pytest.raises(MeasurementError):
        measure.secant_lock(volts, freqs, 4.5e9)


def test_worst_offset_known_answer_and_either_sign():
    assert measure.worst_offset([0.36, 0.443, 0.52], [0.36, 0.44, 0.52]) == pytest.approx(0.003)
    assert measure.worst_offset([0.355, 0.44], [0.36, 0.44]) == pytest.approx(0.005)
    assert measure.worst_offset([0.44, 0.355], [0.44, 0.36]) == pytest.approx(0.005)


@pytest.mark.parametrize("levels, targets", [([], []), ([0.36, 0.44], [0.36]), ([float("inf")], [0.36])])
def test_worst_offset_refuses_bad_input(levels, targets):
    with pytest.raises(MeasurementError):
        measure.worst_offset(levels, targets)
