"""Short tests of the buffer bench's tuning: the first run read over its first T_PROBE, then judged or set aside."""

import numpy as np
import pytest

from benches import buffer
from model.measure import MeasurementError


def ring_wave(freq_early, freq_late, t_stop=buffer.T_STOP, points=40001):
    """o3p and o3n of a ring at FREQ_EARLY up to T_PROBE and FREQ_LATE after it, clk_out beside them."""
    t = np.linspace(0, t_stop, points)
    phase = np.where(t <= buffer.T_PROBE, freq_early * t,
                     freq_early * buffer.T_PROBE + freq_late * (t - buffer.T_PROBE))
    diff = 0.3 * np.sin(2 * np.pi * phase)
    return {"time": t, "v(o3p)": 0.25 + diff / 2, "v(o3n)": 0.25 - diff / 2,
            "v(clk_out)": 0.35 + diff, "v(xd2s.a1)": 0.3 + 0 * t, "v(xd2s.b1)": 0.3 + 0 * t, "i(Vdd)": -1e-4 + 0 * t}


class Runs:
    """simulate() for tune(): the runs it was asked for, each answered by WAVES in turn."""

    def __init__(self, waves):
        self.waves, self.calls = list(waves), []

    def __call__(self, folder, name, header, cells, ring, vdd, band, vctrl, start, t_stop=buffer.T_STOP):
        self.calls.append((name, band, round(vctrl, 4), t_stop))
        return self.waves.pop(0), {"o3p": 0.25, "o3n": 0.25, "a1": 0.3, "b1": 0.3, "run": name}


def tune(monkeypatch, runs, band=5, vctrl=0.44):
    monkeypatch.setattr(buffer, "simulate", runs)
    buffer.VDD[0] = 0.7
    return buffer.tune(None, "seed01", "h", "c", "r", 0.7, band, vctrl, {"o3p": 0.25}, buffer.SAMPLE_TOL)


def test_a_sample_near_target_takes_one_full_run(monkeypatch):
    runs = Runs([ring_wave(4.52e9, 4.55e9)])
    band, vctrl, data, freq, start = tune(monkeypatch, runs)
    assert runs.calls == [("seed01_0", 5, 0.44, buffer.T_STOP)]
    assert (band, vctrl) == (5, 0.44)
    assert freq == pytest.approx(4.55e9, rel=2e-3)
    assert start["run"] == "seed01_0"


def test_a_sample_far_from_target_is_tuned_from_the_first_span(monkeypatch):
    # 6 % low over the first span (tuned from it), on target later: the first run must not be judged
    runs = Runs([ring_wave(4.23e9, 4.5e9), ring_wave(4.5e9, 4.5e9)])
    band, vctrl, _, freq, start = tune(monkeypatch, runs)
    assert [call[0] for call in runs.calls] == ["seed01_0", "seed01_0t"]
    assert band == 5 and vctrl > 0.44
    expected = buffer.retune(4.23e9, 5, 0.44)[1]
    assert vctrl == pytest.approx(expected, abs=2e-3)
    assert start["run"] == "seed01_0t"
    # the same fast: vctrl goes down
    runs = Runs([ring_wave(4.77e9, 4.5e9), ring_wave(4.5e9, 4.5e9)])
    _, vctrl, _, _, _ = tune(monkeypatch, runs)
    assert vctrl < 0.44


def test_a_first_run_that_drifts_off_is_tuned_again(monkeypatch):
    # within tolerance over the first span, 8 % high after it: tuned from the judged frequency
    runs = Runs([ring_wave(4.5e9, 4.86e9), ring_wave(4.5e9, 4.5e9)])
    _, vctrl, _, _, _ = tune(monkeypatch, runs)
    assert [call[0] for call in runs.calls] == ["seed01_0", "seed01_1"]
    assert vctrl == pytest.approx(buffer.retune(4.86e9, 5, 0.44)[1], abs=2e-3)


def test_head_of_cuts_at_the_time_and_refuses_an_empty_head():
    data = ring_wave(4.5e9, 4.5e9)
    head = buffer.head_of(data, buffer.T_PROBE)
    assert head["time"][-1] <= buffer.T_PROBE < data["time"][-1]
    assert len(head["time"]) == pytest.approx(len(data["time"]) / 2, abs=2)
    assert set(head) == set(data) and all(len(v) == len(head["time"]) for v in head.values())
    with pytest.raises(MeasurementError):
        buffer.head_of(data, -1e-9)
