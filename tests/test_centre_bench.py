"""Short tests of the centre bench's measurements."""

import re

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
    assert lines.count("op") == 2 and "echo retry" in lines and "echo failed_twice" in lines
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


def test_frequency_span_known_answer_and_a_trim_that_moves_the_wrong_way():
    assert centre.frequency_span(2e9, 3e9, 4e9) == pytest.approx({"up": 100 / 3, "down": 100 / 3})
    assert centre.frequency_span(1.5e9, 3e9, 4.5e9) == pytest.approx({"up": 50.0, "down": 50.0})
    swapped = centre.frequency_span(4e9, 3e9, 2e9)
    assert swapped["up"] < 0 and swapped["down"] < 0


@pytest.mark.parametrize("bad", [(np.nan, 3e9, 4e9), (2e9, 0.0, 4e9), (2e9, 3e9, -4e9)])
def test_frequency_span_refuses_garbled_frequencies(bad):
    with pytest.raises(MeasurementError):
        centre.frequency_span(*bad)


ENDS = {(0.665, -40.0): 2.5e9, (0.735, 125.0): 3.3e9, (0.70, -40.0): 2.8e9}


def test_drift_needs_known_answer_in_both_orders():
    # 3.0 GHz at the corner: 2.5 GHz at 0.665 V, -40 C needs 20 % up; 3.3 GHz needs 1 - 3/3.3 = 9.09 % down
    for ends in (ENDS, dict(reversed(list(ENDS.items())))):
        needs = centre.drift_needs(3e9, ends)
        assert needs["up"] == (pytest.approx(20.0), (0.665, -40.0))
        assert needs["down"] == (pytest.approx(100 * (1 - 3 / 3.3)), (0.735, 125.0))


def test_drift_needs_without_an_end_on_one_side():
    needs = centre.drift_needs(2e9, ENDS)
    assert needs["up"] == (0.0, None)
    assert needs["down"][1] == (0.735, 125.0)


@pytest.mark.parametrize("own, ends", [(3e9, {}), (np.nan, ENDS), (3e9, {(0.665, -40.0): 0.0}),
                                       (3e9, {(0.665, -40.0): np.inf})])
def test_drift_needs_refuses_missing_or_garbled_frequencies(own, ends):
    with pytest.raises(MeasurementError):
        centre.drift_needs(own, ends)


def test_least_cover_known_answer_in_both_orders():
    # 30 % against 20 % needs 25 % more: 30 / 25 = 1.2; 20 % against 10 %: 20 / 12.5 = 1.6
    cases = [(30.0, 20.0, 0.5, 0), (20.0, 10.0, 0.5, 7)]
    assert centre.least_cover(cases) == (pytest.approx(1.2), 0)
    assert centre.least_cover(cases[::-1]) == (pytest.approx(1.2), 0)
    # half the range is half the cover, not a pass
    assert centre.least_cover([(15.0, 20.0, 0.5, 0)])[0] == pytest.approx(0.6)


def test_least_cover_judges_a_need_under_one_step_as_one_step():
    # no end asks: 30 % against one 0.5 % step is 48; a 0.2 % need is judged as the step too
    assert centre.least_cover([(30.0, 0.0, 0.5, 0), (20.0, 10.0, 0.5, 7)]) == (pytest.approx(1.6), 7)
    assert centre.least_cover([(30.0, 0.0, 0.5, 0)]) == (pytest.approx(48.0), 0)
    assert centre.least_cover([(30.0, 0.2, 0.5, 0)])[0] == pytest.approx(48.0)
    # a need over the step is the need
    assert centre.least_cover([(30.0, 2.0, 0.5, 0)])[0] == pytest.approx(12.0)


def test_least_cover_refuses_garbled_cases():
    with pytest.raises(MeasurementError):
        centre.least_cover([])
    with pytest.raises(MeasurementError):
        centre.least_cover([(np.nan, 10.0, 0.5, 0)])
    with pytest.raises(MeasurementError):
        centre.least_cover([(30.0, 0.0, 0.0, 0)])
    with pytest.raises(MeasurementError):
        centre.least_cover([(30.0, 0.0, np.nan, 0)])


def test_code_step_is_the_span_over_its_codes():
    assert centre.code_step_pct(63.0, 63) == pytest.approx(1.0)
    assert centre.code_step_pct(32.0, 64) == pytest.approx(0.5)
    for span, codes in ((0.0, 63), (-5.0, 63), (np.nan, 63), (30.0, 0)):
        with pytest.raises(MeasurementError):
            centre.code_step_pct(span, codes)

def test_end_conditions_at_each_corner():
    assert centre.end_conditions(0.70, 25.0) == [(0.665, 25.0), (0.735, 25.0), (0.70, -40.0), (0.70, 125.0),
                                                 (0.665, -40.0), (0.665, 125.0), (0.735, -40.0), (0.735, 125.0)]
    assert centre.end_conditions(0.665, 125.0) == [(0.735, 125.0), (0.665, -40.0), (0.735, -40.0)]
    assert centre.end_conditions(0.735, -40.0) == [(0.665, -40.0), (0.735, 125.0), (0.665, 125.0)]


def ring(cond, band, code):
    """Made-up ring: 3 GHz at the corner in band 0 and 8 GHz in band 7, 0.5 % a code, 15 % slower at
    0.665 V, -40 C and 10 % faster at 0.735 V, 125 C; the other ends as the corner."""
    base = {0: 3e9, 7: 8e9}[band] * {(0.665, -40.0): 0.85, (0.735, 125.0): 1.1}.get(cond, 1.0)
    return base * (1 + 0.005 * (code - 64))


def test_trim_in_frequency_known_answer(monkeypatch):
    runs = []

    def fake(head, cond, band, code, bias, step, guess, folder):
        runs.append((cond, band, code))
        assert bias == 0.3 + code * 1e-4
        # each run under its frequency, stepped at 50 a cycle of 1.7 times its guess
        assert guess < ring(cond, band, code) and step == pytest.approx(min(3e-12, 1 / (50 * 1.7 * guess)))
        return ring(cond, band, code)
    monkeypatch.setattr(centre, "ring_hz", fake)
    ends = centre.end_conditions(0.70, 25.0)
    biases = {(cond, code): 0.3 + code * 1e-4 for cond in [(0.70, 25.0), *ends] for code in centre.RANGE_CODES}
    corner = {"vdd": 0.70, "temp": 25.0, "process": "tt"}
    figures, lines = centre.trim_in_frequency([], corner, biases, None)
    # codes 0 and 127 give 32 % down and 31.5 % up everywhere
    assert figures["span_up_b0_pct"] == pytest.approx(31.5) and figures["span_down_b7_pct"] == pytest.approx(32.0)
    # up: 1 / 0.85 - 1 = 17.6 % at 0.665 V, -40 C; down: 1 - 1 / 1.1 = 9.09 % at 0.735 V, 125 C
    assert figures["need_up_b0_pct"] == pytest.approx(100 * (1 / 0.85 - 1))
    assert (figures["need_up_b0_vdd"], figures["need_up_b0_temp"]) == (0.665, -40.0)
    assert figures["need_down_b7_pct"] == pytest.approx(100 / 11)
    assert figures["cover_up"] == pytest.approx(31.5 / (1.25 * 100 * (1 / 0.85 - 1)))
    assert figures["cover_down"] == pytest.approx(32.0 / (1.25 * 100 / 11))
    assert figures["end_cover_up"] == pytest.approx(figures["cover_up"])
    # each point once: three codes at the corner, code 64 at 8 ends, one far code at each worst end
    assert len(runs) == len(set(runs)) == 2 * (3 + 8 + 2)
    assert ((0.665, -40.0), 7, 127) in runs and ((0.735, 125.0), 0, 0) in runs
    assert any("band 0: up 17.65 % needed at 0.665 V, -40 C" in line for line in lines)


def test_trim_in_frequency_refuses_a_missing_bias(monkeypatch):
    monkeypatch.setattr(centre, "ring_hz", lambda head, cond, band, code, *rest: ring(cond, band, code))
    biases = {((0.70, 25.0), code): 0.3 for code in centre.RANGE_CODES}
    with pytest.raises(MeasurementError):
        centre.trim_in_frequency([], {"vdd": 0.70, "temp": 25.0, "process": "tt"}, biases, None)


def test_dac_point_reads_where_each_record_ran():
    vmid = centre.design.presets(0.70)[1]
    assert centre.dac_point("code", [17], 0.70, 25.0) == (0.70, 25.0, 0, 17, vmid, "nref")
    assert centre.dac_point("head_7", [63], 0.70, 25.0) == (0.70, 25.0, 7, 63, vmid, "nbp")
    assert centre.dac_point("slope_0", [-1], 0.70, 25.0)[4] == pytest.approx(vmid - centre.SLOPE_DV)
    assert centre.dac_point("case", [2, 0.735, -40.0, 127], 0.665, 125.0) == \
        (0.735, -40.0, 0, 127, pytest.approx(0.462), "nref")
    with pytest.raises(MeasurementError):
        centre.dac_point("probe_on_v1", [0], 0.70, 25.0)


DAC_LOG = """code 63 1.1e-05
code 64 1
vbf_own 64 -1
case 2 0.735 -40 127 1
vbf_case 2 0.735 -40 127 -1
case 2 0.735 -40 0 2e-06
vbf_case 2 0.735 -40 0 0.29
"""


def rescue_with(monkeypatch, tmp_path, converges):
    """centre.rescued on DAC_LOG with decks that converge where CONVERGES(deck) holds: the log, the
    transient starts and the decks run."""
    starts, decks = [], []

    def start(deck, folder, name):
        starts.append(deck)
        return {"vr": 0.41}

    def run(deck, folder, name, searches=()):
        decks.append(deck)
        if not converges(deck):
            raise centre.ngrun.SimulationFailed("no operating point")
        return "point 1.25e-5 0.37\nRUN_COMPLETE\n"
    monkeypatch.setattr(centre.vtoi_start, "transient_start", start)
    monkeypatch.setattr(centre, "run_deck", run)
    return centre.rescued(DAC_LOG, [], 0.665, 125.0, tmp_path), starts, decks


def test_points_that_failed_twice_run_again_alone_from_no_first_guess(monkeypatch, tmp_path, capsys):
    log, starts, decks = rescue_with(monkeypatch, tmp_path, lambda deck: True)
    assert "code 64 failed twice in the DAC deck; run again alone, from no first guess" in capsys.readouterr().err
    assert log.splitlines()[1:3] == ["code 64 1.25e-05", "vbf_own 64 0.37"]
    assert not starts and len(decks) == 2 and not any(".nodeset" in deck for deck in decks)


def test_a_point_that_fails_from_no_first_guess_runs_from_the_hints(monkeypatch, tmp_path, capsys):
    log, starts, decks = rescue_with(monkeypatch, tmp_path, lambda deck: ".nodeset v(xvtoi.enb)=0" in deck)
    assert "run again alone, from the hints" in capsys.readouterr().err
    assert log.splitlines()[1] == "code 64 1.25e-05" and not starts and len(decks) == 4
    assert [".nodeset" in deck for deck in decks] == [False, True, False, True]


def test_points_that_fail_alone_run_again_from_a_transient_start(monkeypatch, tmp_path, capsys):
    starts, decks = [], []

    def start(deck, folder, name):
        starts.append(deck)
        return {"vr": 0.41, "xvtoi.vbf": 0.41}

    def run(deck, folder, name, searches=()):
        decks.append(deck)
        if "v(vr)=0.41" not in deck:
            raise centre.ngrun.SimulationFailed("no operating point from the hints")
        vdd = float(deck.split("Vdd vdd 0 ")[1].split()[0])
        return f"point {2.08e-5 if vdd > 0.7 else 1.25e-5} {0.417 if vdd > 0.7 else 0.37}\nRUN_COMPLETE\n"
    monkeypatch.setattr(centre.vtoi_start, "transient_start", start)
    monkeypatch.setattr(centre, "run_deck", run)
    log = centre.rescued(DAC_LOG, [], 0.665, 125.0, tmp_path)
    assert log.splitlines() == ["code 63 1.1e-05", "code 64 1.25e-05", "vbf_own 64 0.37", "case 2 0.735 -40 127 2.08e-05",
                                "vbf_case 2 0.735 -40 127 0.417", "case 2 0.735 -40 0 2e-06", "vbf_case 2 0.735 -40 0 0.29"]
    assert len(starts) == 2 and len(decks) == 6
    assert ".nodeset" not in decks[0] and ".nodeset v(xvtoi.enb)=0" in decks[1] and "v(vr)=0.41" in decks[2]
    assert ".temp -40" in decks[5] and "Vt6 t6_s 0 0.735" in decks[5]
    assert capsys.readouterr().err.count("run again from a transient start") == 2


def test_a_failed_point_whose_start_fails_fails_the_bench(monkeypatch, tmp_path):
    def start(deck, folder, name):
        raise centre.ngrun.SimulationFailed("the start has not settled")
    monkeypatch.setattr(centre.vtoi_start, "transient_start", start)
    with pytest.raises(centre.ngrun.SimulationFailed):
        centre.rescued(DAC_LOG, [], 0.665, 125.0, tmp_path)
    with pytest.raises(MeasurementError):
        centre.rescued("code 64 x\n", [], 0.665, 125.0, tmp_path)


def fake_transient(monkeypatch, moving=0.0):
    """ngspice faked for a transient start: its last 50 ps of vr, vbf (held at its .ic), vbp (0.3 V, or
    moving MOVING volts while vbf is not at vr), a source's node and a device's internal node."""
    runs = []

    def run(text, folder, name):
        runs.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        vbf = float(re.search(r"(?m)^\.ic v\(xvtoi\.vbf\)=(\S+)", text).group(1))
        rows = [f"{t:.4e} 0.4170 {vbf:.4f} {0.3 + moving * k:.6f} 0.735 0.2" for k, t in enumerate((1.95e-9, 2e-9))]
        (folder / "start.dat").write_text("time vr xvtoi.vbf vbp vdd n.xvtoi.nref#di\n" + "\n".join(rows) + "\n")
        return "RUN_COMPLETE\n"
    monkeypatch.setattr(centre.vtoi_start.ngrun, "run", run)
    return runs


OP_DECK = "* a point\nVdd vdd 0 0.735\nXvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi\n.ic v(xvtoi.vbf)=0.3\n" \
          ".control\nop\nprint all\necho RUN_COMPLETE\n.endc\n.end\n"


def test_transient_start_sets_the_filter_to_its_reference(monkeypatch, tmp_path):
    runs = fake_transient(monkeypatch)
    state = centre.vtoi_start.transient_start(OP_DECK, tmp_path, "start")
    assert state == {"vr": 0.417, "xvtoi.vbf": 0.417, "vbp": 0.3}
    # the first start from vbf at zero finds vr, the second starts vbf there; the deck's own .ic goes
    assert ".ic v(xvtoi.vbf)=0.000000" in runs[0] and ".ic v(xvtoi.vbf)=0.417000" in runs[1]
    assert "tran 3e-12 2e-09 1.95e-09 3e-12 uic" in runs[1] and "\nop\n" not in runs[1] and "=0.3\n" not in runs[1]


def test_transient_start_refuses_a_circuit_still_moving_or_a_deck_without_control(monkeypatch, tmp_path):
    fake_transient(monkeypatch, moving=2e-3)
    with pytest.raises(centre.ngrun.SimulationFailed, match="vbp"):
        centre.vtoi_start.transient_start(OP_DECK, tmp_path, "start")
    with pytest.raises(centre.ngrun.SimulationFailed):
        centre.vtoi_start.transient_start("* no control\n.end\n", tmp_path, "start")


ABORTED = "Error: The operating point could not be simulated successfully.\nop simulation(s) aborted\n"


@pytest.mark.parametrize("marks, passes", [(["retry", "failed_twice"], True), (["retry"], False), ([], False)])
def test_run_deck_counts_each_failed_point_against_its_mark(monkeypatch, tmp_path, marks, passes):
    text = ABORTED * 2 + "".join(f"{mark}\n" for mark in marks) + "Error: incomplete or empty netlist\nRUN_COMPLETE\n"

    class Done:
        stdout, stderr, returncode = text, "", 0
    monkeypatch.setattr(centre.subprocess, "run", lambda *args, **kwargs: Done())
    if passes:
        assert centre.run_deck("* deck\n", tmp_path, "deck") == text
    else:
        with pytest.raises(centre.ngrun.SimulationFailed):
            centre.run_deck("* deck\n", tmp_path, "deck")
