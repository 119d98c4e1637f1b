"""Short tests of the buffer bench's tuning: the first run read over its first T_PROBE, then judged or set aside."""

import numpy as np
import pytest

from benches import buffer
from benches.ngrun import SimulationFailed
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
    """simulate() for tune(): the runs it was asked for, each answered by WAVES in turn; a run whose
    GO_ON refuses its settling part stops there ("settled"), the others run whole."""

    def __init__(self, waves):
        self.waves, self.calls = list(waves), []

    def __call__(self, folder, name, header, cells, ring, vdd, band, vctrl, start, go_on=None):
        wave = self.waves.pop(0)
        if go_on is not None and not go_on(buffer.head_of(wave, buffer.T_SETTLE)):
            self.calls.append((name, band, round(vctrl, 4), "settled"))
            return buffer.head_of(wave, buffer.T_SETTLE), None
        self.calls.append((name, band, round(vctrl, 4), "whole"))
        return wave, {"o3p": 0.25, "o3n": 0.25, "a1": 0.3, "b1": 0.3, "run": name}


def tune(monkeypatch, runs, band=5, vctrl=0.44):
    monkeypatch.setattr(buffer, "simulate", runs)
    buffer.VDD[0] = 0.7
    return buffer.tune(None, "seed01", "h", "c", "r", 0.7, band, vctrl, {"o3p": 0.25}, buffer.SAMPLE_TOL)


def test_a_sample_near_target_takes_one_full_run(monkeypatch):
    runs = Runs([ring_wave(4.52e9, 4.55e9)])
    band, vctrl, data, freq, start = tune(monkeypatch, runs)
    assert runs.calls == [("seed01_0", 5, 0.44, "whole")]
    assert (band, vctrl) == (5, 0.44)
    assert freq == pytest.approx(4.55e9, rel=2e-3)
    assert start["run"] == "seed01_0"


def test_a_sample_far_from_target_is_tuned_from_the_first_span(monkeypatch):
    # 6 % low over the first span (tuned from it), on target later: the first run must not be judged
    runs = Runs([ring_wave(4.23e9, 4.5e9), ring_wave(4.5e9, 4.5e9)])
    band, vctrl, _, freq, start = tune(monkeypatch, runs)
    assert [call[::3] for call in runs.calls] == [("seed01_0", "settled"), ("seed01_0t", "whole")]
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
    assert [call[::3] for call in runs.calls] == [("seed01_0", "whole"), ("seed01_1", "whole")]
    assert vctrl == pytest.approx(buffer.retune(4.86e9, 5, 0.44)[1], abs=2e-3)


def test_head_of_cuts_at_the_time_and_refuses_an_empty_head():
    data = ring_wave(4.5e9, 4.5e9)
    head = buffer.head_of(data, buffer.T_PROBE)
    assert head["time"][-1] <= buffer.T_PROBE < data["time"][-1]
    assert len(head["time"]) == pytest.approx(len(data["time"]) / 2, abs=2)
    assert set(head) == set(data) and all(len(v) == len(head["time"]) for v in head.values())
    with pytest.raises(MeasurementError):
        buffer.head_of(data, -1e-9)


def test_deck_parts_settle_from_the_kick_and_measure_from_the_state(monkeypatch):
    monkeypatch.setattr(buffer, "NODES", ["clk_out", "xd2s.a1"])
    start = {"o3p": 0.25, "o3n": 0.25, "a1": 0.3, "b1": 0.3}
    args = ("h.spice", "c.spice", "r.spice", 0.7, 5, 0.44, start, ".ic v(xvtoi.vbf)=0.36")
    settling = buffer.deck(*args)
    assert f"tran 0.5p 2e-09 0 {buffer.SETTLE_STEP} uic" in settling and "wrdata settle.txt" in settling
    assert "v(o0p)=0.30" in settling and ".ic v(xvtoi.vbf)=0.36" in settling
    assert "print v(clk_out)[last]" in settling and "print v(xd2s.a1)[last]" in settling
    measured = buffer.deck(*args, state={"clk_out": 0.1, "xd2s.a1": 0.33})
    assert f"tran 0.5p 2e-09 0 {buffer.MEASURE_STEP}\n" in measured and "uic" not in measured
    assert ".ic v(clk_out)=0.1\n" in measured and ".ic v(xd2s.a1)=0.33\n" in measured
    assert "v(o0p)=0.30" not in measured and "print" not in measured and "wrdata wave.txt" in measured
    assert "wrdata nodes.txt all" in buffer.deck(*args, names=True)


def table(path, data):
    names = list(data)
    rows = np.column_stack([data[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_simulate_joins_the_parts_and_stops_where_told(monkeypatch, tmp_path):
    wave = ring_wave(4.5e9, 4.5e9)
    t = wave["time"]
    calls = []

    def run(text, folder, name):
        calls.append(name)
        part = t <= buffer.T_SETTLE if name == "buffer_settle" else t >= buffer.T_SETTLE
        shifted = {"time": t[part] - (0 if name == "buffer_settle" else buffer.T_SETTLE)}
        shifted.update({key: values[part] for key, values in wave.items() if key != "time"})
        table(folder / ("settle.txt" if name == "buffer_settle" else "wave.txt"), shifted)
        return "v(clk_out)[last] = 3.5e-01\nv(o3p)[last] = 2.5e-01\n"

    monkeypatch.setattr(buffer, "run", run)
    monkeypatch.setattr(buffer.vtoi_start, "filter_ic", lambda *a, **k: ".ic v(xvtoi.vbf)=0.36")
    monkeypatch.setattr(buffer, "NODES", ["clk_out", "o3p"])
    args = (tmp_path, "seed01_0", "h.spice", "cells", "ring", 0.7, 5, 0.44, {"o3p": 0.25, "o3n": 0.25, "a1": 0.3, "b1": 0.3})
    data, means = buffer.simulate(*args)
    assert calls == ["buffer_settle", "buffer"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(buffer.T_STOP)
    assert np.all(np.diff(data["time"]) > 0) and len(data["time"]) == len(t)
    assert means["a1"] == pytest.approx(0.3) and means["o3p"] == pytest.approx(0.25, abs=0.02)
    calls.clear()
    data, means = buffer.simulate(*args, go_on=lambda settling: False)
    assert calls == ["buffer_settle"] and means is None and data["time"][-1] <= buffer.T_SETTLE
    monkeypatch.setattr(buffer, "NODES", ["clk_out", "o3p", "xd2s.b1"])
    with pytest.raises(SimulationFailed):
        buffer.simulate(*args)
