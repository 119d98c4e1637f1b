"""Short tests of the divider bench's top frequency and the fb high time."""

import numpy as np
import pytest

from benches import divider
from benches.ngrun import SimulationFailed
from model import measure
from model.measure import MeasurementError


def pulses(rises, highs, t_stop, edge=0.05, points=20001):
    """0 to 0.7 V pulses rising at RISES and high for HIGHS, with linear edges of EDGE."""
    t = np.linspace(0, t_stop, points)
    v = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - high) / edge, 0, 1)
    return t, 0.7 * v


def test_high_times_known_answer_skip_and_swapped_edge():
    t, v = pulses([1, 9, 17, 26, 35], [2, 2, 3, 3, 2.5], 40)
    assert measure.high_times_after(t, v, 0.35, 0.0, 0, 2) == pytest.approx([2, 2], abs=1e-3)
    assert measure.high_times_after(t, v, 0.35, 10.0, 0, 2) == pytest.approx([3, 3], abs=1e-3)
    assert measure.high_times_after(t, v, 0.35, 0.0, 1, 2) == pytest.approx([2, 3], abs=1e-3)
    # the inverted output is high between the pulses: a swapped edge reads the low time
    assert measure.high_times_after(t, 0.7 - v, 0.35, 0.0, 0, 2) == pytest.approx([6, 6], abs=1e-3)


def test_high_times_refuse_missing_and_garbled_pulses():
    t, v = pulses([1, 9, 17], [2, 2, 3], 20)
    with pytest.raises(MeasurementError):
        measure.high_times_after(t, v, 0.35, 10.0, 0, 2)
    with pytest.raises(MeasurementError):
        measure.high_times_after(t, v, 0.35, 0.0, -1, 2)
    stuck = v.copy()
    stuck[t > 10] = 0.7
    with pytest.raises(MeasurementError):
        measure.high_times_after(t, stuck, 0.35, 0.0, 0, 2)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.high_times_after(t, broken, 0.35, 0.0, 0, 2)
    with pytest.raises(MeasurementError):
        measure.high_times_after([], [], 0.35, 0.0, 0, 1)


def test_top_frequency_is_ten_percent_over_the_clamp_with_a_floor():
    assert divider.top_frequency(9.53e9) == pytest.approx(10.483e9)
    assert divider.top_frequency(9.0e9) == pytest.approx(9.9e9)
    assert divider.top_frequency(7.0e9) == pytest.approx(9.5e9)
    for bad in (None, "fast", float("nan"), float("inf"), 0.0, -9e9):
        with pytest.raises(MeasurementError):
            divider.top_frequency(bad)


def ring_table(path, freq, t_stop=4e-9, points=8001):
    """A point.dat of four stages 45 degrees apart at FREQ, as the vco deck writes it."""
    t = np.linspace(0, t_stop, points)
    columns = {"time": t}
    for k in range(4):
        wave = 0.2 * np.sin(2 * np.pi * freq * t - k * np.pi / 4)
        columns[f"v(o{k}p)"], columns[f"v(o{k}n)"] = 0.35 + wave, 0.35 - wave
    columns["i(vdd)"] = np.full_like(t, -1e-3)
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_clamp_runs_band_7_at_the_supply_and_reads_its_frequency(monkeypatch, tmp_path):
    calls = []

    def run_point(head, ic, vdd, band, vctrl, folder, name, guess):
        calls.append((band, vctrl, vdd))
        folder.mkdir(parents=True)
        ring_table(folder / "point.dat", 9.2e9)
        return folder / "point.dat"

    monkeypatch.setattr(divider, "header_lines", lambda: [])
    monkeypatch.setattr(divider.vtoi_start, "filter_ic", lambda head, folder: ".ic v(xvtoi.vbf)=0.46")
    monkeypatch.setattr(divider.vco, "run_point", run_point)
    assert divider.clamp_frequency(tmp_path, 0.735) == pytest.approx(9.2e9, rel=1e-3)
    assert calls == [(7, 0.735, 0.735)]


def test_clamp_refuses_a_ring_that_does_not_run(monkeypatch, tmp_path):
    def run_point(head, ic, vdd, band, vctrl, folder, name, guess):
        folder.mkdir(parents=True)
        ring_table(folder / "point.dat", 0.1e9)
        return folder / "point.dat"

    monkeypatch.setattr(divider, "header_lines", lambda: [])
    monkeypatch.setattr(divider.vtoi_start, "filter_ic", lambda head, folder: ".ic v(xvtoi.vbf)=0.46")
    monkeypatch.setattr(divider.vco, "run_point", run_point)
    with pytest.raises(MeasurementError):
        divider.clamp_frequency(tmp_path, 0.735)
    monkeypatch.setattr(divider.vtoi_start, "filter_ic",
                        lambda head, folder: (_ for _ in ()).throw(SimulationFailed("no operating point")))
    with pytest.raises(SimulationFailed):
        divider.clamp_frequency(tmp_path, 0.735)
