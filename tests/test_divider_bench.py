"""Short tests of the divider bench's top frequency and the fb high time."""

import numpy as np
import pytest

from benches import divider, ngrun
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


def test_cut_time_is_an_input_edge_after_the_cycles():
    period = 1 / 1.5e9
    cut = divider.cut_time(1.5e9, 87)
    assert cut == pytest.approx(divider.CLOCK_DELAY + 88 * period)
    assert cut >= divider.T_START + 87 * period
    # on an edge already: that edge, not the next
    on_edge = divider.CLOCK_DELAY + 40 * period
    cycles = (on_edge - divider.T_START) / period
    assert divider.cut_time(1.5e9, cycles) == pytest.approx(on_edge)


def test_joined_runs_share_one_time_axis_and_refuse_a_bad_join():
    t = np.linspace(0, 1e-9, 11)
    before = {"time": t, "v(fb)": t * 1e9}
    after = {"time": t, "v(fb)": 1 + t * 1e9}
    data = ngrun.joined(before, after, 0.5e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][-1] == pytest.approx(1.5e-9)
    assert data["v(fb)"][5] == pytest.approx(1.0) and data["v(fb)"][4] == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        ngrun.joined(before, {"time": t, "v(clk)": t}, 0.5e-9)
    with pytest.raises(MeasurementError):
        ngrun.joined(before, {"time": t + 1e-12, "v(fb)": t}, 0.5e-9)
    with pytest.raises(MeasurementError):
        ngrun.joined(before, after, 0.0)


def test_final_state_reads_each_node_and_refuses_a_missing_or_garbled_one():
    log = "v(clk)[last] = 6.999999876e-01\nv(xdiv.xc0.a1)[last] = 1.25e-02\nNo. of Data Rows : 10\n"
    assert ngrun.final_state(log, ["clk", "xdiv.xc0.a1"]) == {"clk": pytest.approx(0.7), "xdiv.xc0.a1": 0.0125}
    with pytest.raises(SimulationFailed):
        ngrun.final_state(log, ["clk", "fb"])
    with pytest.raises(SimulationFailed):
        ngrun.final_state("v(clk)[last] = oops\n", ["clk"])
    with pytest.raises(SimulationFailed):
        ngrun.final_state("v(clk)[last] = nan\n", ["clk"])


def test_node_names_keep_circuit_nodes_only(monkeypatch, tmp_path):
    def run(text, folder, name):
        (folder / "div_nodes.dat").write_text(" clk clk fb vdd pd0 src xdiv.fbi n.xdiv.xc0.nm1#di vdd#branch\n 0 0 0 0 0 0 0 0 0\n")
        return "RUN_COMPLETE"

    monkeypatch.setattr(divider, "header_lines", lambda: [])
    monkeypatch.setattr(divider, "run", run)
    assert divider.node_names(tmp_path, 1.5e9) == ["clk", "fb", "xdiv.fbi"]

    def bare(text, folder, name):
        (folder / "div_nodes.dat").write_text(" clk vdd\n 0 0\n")
        return "RUN_COMPLETE"

    monkeypatch.setattr(divider, "run", bare)
    with pytest.raises(SimulationFailed):
        divider.node_names(tmp_path, 1.5e9)


def test_a_deck_from_a_state_starts_with_the_supplies_up_and_the_edge_at_once(monkeypatch):
    monkeypatch.setattr(divider, "header_lines", lambda: ["* corner"])
    cold = divider.deck("div_pre_low", 1.5e9, [(0.0, 17)], 5e-8, ["v(clk)", "v(fb)"], "10p", final=["clk", "xdiv.fbi"])
    assert "pwl(0 0 {vdd_ramp} {vdd})" in cold and " 2e-10 " in cold and ".ic" not in cold
    assert "print v(clk)[last]" in cold and "print v(xdiv.fbi)[last]" in cold and "tran 0.5p 5e-08 0 10p" in cold
    warm = divider.deck("div_low", 1.5e9, [(0.0, 17), (1e-8, 31)], 1e-7, ["v(clk)", "v(fb)"], "10p",
                        start={"clk": 0.0, "xdiv.fbi": 0.7})
    assert "Vdd vdd 0 {vdd}" in warm and "vdd_ramp" not in warm
    assert "pulse(0 {vdd} 0 " in warm
    assert ".ic v(clk)=0\n" in warm and ".ic v(xdiv.fbi)=0.7\n" in warm and "print" not in warm


def test_restart_nodes_leave_out_the_sources_nodes_and_internal_ones():
    deck = "* t\nVdd vdd 0 {vdd}\nVin src 0 pulse(0 1 0 1p 1p 1n 2n)\nRs src s1 200\nvp0 PD0 0 0.7\n.ic v(s1)=0\n"
    names = ["time", "s1", "s1", "vdd", "src", "pd0", "xdiv.a1", "n.xdiv.nm1#di", "vdd#branch"]
    assert ngrun.restart_nodes(names, deck) == ["s1", "xdiv.a1"]
    assert ngrun.restart_nodes(["time"], deck) == []


def test_low_step_is_short_at_or_below_0_c():
    assert [divider.low_step(temp) for temp in (125, 25, 0, -40)] == ["10p", "10p", "3p", "3p"]
