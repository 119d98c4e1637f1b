"""Short tests of the drift bench's measurement: the centring walk, the lock voltage, the worst point,
the comparator's thresholds and the ring map."""

import math
import re

import numpy as np
import pytest

from benches import drift
from model import design
from model.measure import MeasurementError

PRESETS = design.presets(0.70)                  # V1 0.36, Vmid 0.44, V2 0.52
LOWER, UPPER = design.centre_thresholds(0.70)   # 0.42, 0.46


def linear_lock(v_at_64, mv_per_code):
    """Made-up plant: the lock voltage falls MV_PER_CODE for each code above 64."""
    return lambda code: v_at_64 - (code - 64) * mv_per_code * 1e-3


def test_walk_known_answer_up():
    # 0.502 V at 64, 4 mV a code: 0.462 at 74 is still above 0.46, 0.458 at 75 is not
    code, v, status, visited = drift.settle(linear_lock(0.502, 4.0), LOWER, UPPER)
    assert (code, status) == (75, "inside")
    assert v == pytest.approx(0.458)
    assert visited == list(range(64, 76))
    assert drift.distance_mv(v, PRESETS) == pytest.approx(62.0)


def test_walk_known_answer_down():
    # 0.380 V at 64, 3 mV a code: the first code at or above 0.42 is 50 (0.422 V)
    code, v, status, _ = drift.settle(linear_lock(0.380, 3.0), LOWER, UPPER)
    assert (code, status) == (50, "inside")
    assert v == pytest.approx(0.422)
    assert drift.distance_mv(v, PRESETS) == pytest.approx(62.0)


def test_walk_stays_at_the_preset_inside():
    code, v, status, visited = drift.settle(linear_lock(0.440, 4.0), LOWER, UPPER)
    assert (code, status, visited) == (64, "inside", [64])


def test_walk_to_a_range_end_fails():
    # 1 mV a code cannot bring 0.60 V down to 0.46 V within 63 codes
    code, v, status, _ = drift.settle(linear_lock(0.600, 1.0), LOWER, UPPER)
    assert (code, status) == (127, "range_end")
    assert v > UPPER
    code, _, status, _ = drift.settle(linear_lock(0.300, 1.0), LOWER, UPPER)
    assert (code, status) == (0, "range_end")


def test_walk_past_the_sweep_steps_on():
    # a lock voltage past the sweep's top reads +inf: the comparator sees vctrl high and steps up
    plant = lambda code: math.inf if code < 70 else 0.45
    code, _, status, _ = drift.settle(plant, LOWER, UPPER)
    assert (code, status) == (70, "inside")


def test_walk_that_jumps_the_window_is_an_overshoot():
    code, _, status, _ = drift.settle(linear_lock(0.47, 60.0), LOWER, UPPER)
    assert status == "overshoot"


def test_walk_refuses_swapped_thresholds_and_nan():
    with pytest.raises(MeasurementError):
        drift.settle(linear_lock(0.44, 4.0), UPPER, LOWER)
    with pytest.raises(MeasurementError):
        drift.settle(lambda code: float("nan"), LOWER, UPPER)


def test_distance_takes_the_nearer_edge_with_sign():
    assert drift.distance_mv(0.37, PRESETS) == pytest.approx(10.0)
    assert drift.distance_mv(0.51, PRESETS) == pytest.approx(10.0)
    assert drift.distance_mv(0.53, PRESETS) == pytest.approx(-10.0)


def test_lock_voltage_known_answer_and_ends():
    volts = np.linspace(0.30, 0.60, 31)
    current = 100e-6 + 200e-6 * (volts - 0.30)       # 100 uA at 0.30 V, 200 uA/V
    assert drift.lock_voltage(volts, current, 150e-6) == pytest.approx(0.55)
    assert drift.lock_voltage(volts, -current, 150e-6) == pytest.approx(0.55)   # a PMOS diode's sign
    assert drift.lock_voltage(volts, current, 90e-6) == -math.inf
    assert drift.lock_voltage(volts, current, 170e-6) == math.inf


@pytest.mark.parametrize("bad", ["falling", "short", "nan", "target"])
def test_lock_voltage_refuses_garbled_input(bad):
    volts = np.linspace(0.30, 0.60, 31)
    current = 100e-6 + 200e-6 * (volts - 0.30)
    target = 150e-6
    if bad == "falling":
        current = current[::-1]
    elif bad == "short":
        volts, current = volts[:1], current[:1]
    elif bad == "nan":
        current = current.copy()
        current[5] = np.nan
    else:
        target = 0.0
    with pytest.raises(MeasurementError):
        drift.lock_voltage(volts, current, target)


def test_worst_in_both_orders():
    a = {"n": 12, "distance_mv": 31.0}
    b = {"n": 17, "distance_mv": 12.5}
    assert drift.worst([a, b]) is b
    assert drift.worst([b, a]) is b


def test_worst_refuses_nothing_and_non_finite():
    with pytest.raises(MeasurementError):
        drift.worst([])
    with pytest.raises(MeasurementError):
        drift.worst([{"n": 12, "distance_mv": float("nan")}])


def comparator(lower, upper, vdd=0.70, swapped=False):
    """A made-up window comparator's DC outputs (hi, lo) over vctrl."""
    def outputs(v, near=None):
        hi, lo = (vdd if v > upper else 0.0), (vdd if v < lower else 0.0)
        return (lo, hi) if swapped else (hi, lo)
    return outputs


def test_thresholds_known_answer():
    lower, upper, bracket = drift.thresholds(comparator(0.4203, 0.4598), 0.70)
    assert lower == pytest.approx(0.4203, abs=drift.CENTRE_TOL)
    assert upper == pytest.approx(0.4598, abs=drift.CENTRE_TOL)
    assert bracket <= drift.CENTRE_TOL


def test_thresholds_across_points_without_an_answer():
    # no operating point within 0.15 mV of the lower switch: the middle of the gap, its width the bracket
    known = comparator(0.4203, 0.4598)
    lower, upper, bracket = drift.thresholds(lambda v, near: None if abs(v - 0.4203) < 0.15e-3 else known(v), 0.70)
    assert lower == pytest.approx(0.4203, abs=0.2e-3)
    assert 0.3e-3 <= bracket <= drift.CENTRE_LIMIT
    with pytest.raises(MeasurementError):
        drift.thresholds(lambda v, near: None if abs(v - 0.4203) < 2e-3 else known(v), 0.70)


def test_thresholds_refuse_swapped_outputs_and_a_dead_output():
    with pytest.raises(MeasurementError):
        drift.thresholds(comparator(0.42, 0.46, swapped=True), 0.70)
    with pytest.raises(MeasurementError):
        drift.thresholds(lambda v, near: (0.0, comparator(0.42, 0.46)(v)[1]), 0.70)


def test_ring_map_known_answer_and_inverse():
    current = np.array([100e-6, 150e-6, 200e-6, 300e-6])
    hz = 2e9 * (current / 100e-6) ** 0.9                 # a power law the cubic holds exactly
    ring = drift.RingMap(current, hz)
    assert ring.hz(250e-6) == pytest.approx(2e9 * 2.5 ** 0.9, rel=1e-6)
    assert ring.current(2e9 * 2.5 ** 0.9) == pytest.approx(250e-6, rel=1e-6)
    assert ring.hz(400e-6) == pytest.approx(2e9 * 4 ** 0.9, rel=1e-6)       # the end segment's law
    with pytest.raises(MeasurementError):
        ring.current(1e9)


def test_ring_map_refuses_a_falling_or_short_map():
    with pytest.raises(MeasurementError):
        drift.RingMap([100e-6, 150e-6, 200e-6], [3e9, 2.9e9, 3.1e9])
    with pytest.raises(MeasurementError):
        drift.RingMap([100e-6, 150e-6], [3e9, 3.5e9])


def test_ramp_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        drift.ramp_table(tmp_path / "none.dat", drift.GRID_STEP)


def test_ramp_table_refuses_a_moving_bias(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    v = np.where(t < drift.RAMP_START, 0.3, 0.3 + (t - drift.RAMP_START) * drift.RAMP_RATE)
    rows = [f"{a:.6e} {b:.6e} {0.47 + 0.002 * (a > 5e-7):.6e} {-(1e-4 + 2e-4 * b):.6e}" for a, b in zip(t, v)]
    path = tmp_path / "ramp.dat"
    path.write_text("time v(vctrl) v(xvtoi.vbf) @n.xvtoi.nbp[ids]\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        drift.ramp_table(path, drift.GRID_STEP)


PLANTS = {
    "up_4mv": linear_lock(0.502, 4.0),
    "up_1mv": linear_lock(0.4875, 0.9),     # 31 codes: 95 at 0.4596 V
    "down_3mv": linear_lock(0.380, 3.0),
    "down_slow": linear_lock(0.395, 0.45),
    "inside": linear_lock(0.441, 4.0),
    "range_end_top": linear_lock(0.600, 1.0),
    "range_end_bottom": linear_lock(0.300, 1.0),
    "curved": lambda code: 0.40 + 0.12 * math.exp(-(code - 64) / 30.0),
    "past_the_sweep": lambda code: math.inf if code < 81 else 0.47 - (code - 81) * 0.002,
}


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_fast_walk_ends_where_the_walk_ends(name):
    plant = PLANTS[name]
    runs = []

    def counted(code):
        runs.append(code)
        return plant(code)
    slow = drift.settle(plant, LOWER, UPPER)
    fast = drift.settle_fast(counted, LOWER, UPPER)
    assert fast[:3] == slow[:3]
    assert len(set(runs)) <= max(12, len(slow[3]))       # the point of it: few codes run


def test_fast_walk_runs_few_codes_on_a_line():
    runs = set()

    def counted(code):
        runs.add(code)
        return PLANTS["up_1mv"](code)
    code, _, status, _ = drift.settle_fast(counted, LOWER, UPPER)
    assert status == "inside" and code == 95
    assert len(runs) <= 5


def fake_results(statuses):
    """Three rows of three points at 0.70 V: lock voltages 0.40, 0.45 and 0.50 V (distances 40, 70, 20 mV),
    codes 64 to 66 moved by 20 in the combined row."""
    results = {}
    for row, cond, shift in (("supply", (0.665, 25.0), 0), ("temp", (0.70, 125.0), 0), ("combined", (0.665, -40.0), 20)):
        for k, (n, v) in enumerate(((12, 0.40), (13, 0.45), (14, 0.50))):
            status = statuses.get((row, n), "inside")
            r = {"row": row, "cond": cond, "n": n, "band": 3, "code": 64 + k + shift, "vlock": v, "status": status,
                 "held_vlock": v + 0.03, "held_sweep": (0.28, 0.60), "presets": PRESETS, "lower": LOWER,
                 "upper": UPPER}
            if status == "inside":
                r["distance_mv"] = drift.distance_mv(v, PRESETS)
            results[(row, cond, n)] = r
    return results


def test_report_known_answer_and_a_range_end_that_fails():
    out, lines = drift.report({}, {}, {}, fake_results({("supply", 13): "range_end"}), {})
    assert "supply_mv" not in out                   # lock lost: the row gets no figure
    assert out["supply_range_ends"] == 1
    assert any("N = 13" in line and "range_end" in line for line in lines)
    assert out["temp_mv"] == pytest.approx(20.0)    # 0.50 V, 20 mV under V2
    assert out["temp_worst_n"] == 14
    assert out["temp_held_mv"] == pytest.approx(-10.0)   # held 0.53 V, past V2
    assert out["combined_mv"] == pytest.approx(20.0)
    assert (out["combined_worst_vdd"], out["combined_worst_temp"]) == (0.665, -40.0)
    assert out["combined_v665_tm40_n14_code"] == 86
    # code 86 of the combined row leaves 41 codes to 127
    assert (out["codes_left"], out["codes_left_n"], out["codes_left_code"]) == (41, 14, 86)
    assert (out["codes_left_vdd"], out["codes_left_temp"]) == (0.665, -40.0)
    assert any(line.startswith("combined at 0.665 V, -40 C: codes reached") and "14:86" in line for line in lines)


def test_report_refuses_a_row_without_points():
    results = {key: r for key, r in fake_results({}).items() if r["row"] != "combined"}
    with pytest.raises(MeasurementError):
        drift.report({}, {}, {}, results, {})


def test_codes_left_known_answer_in_both_orders():
    # 40 leaves 40 to 0; 100 leaves 27 to 127; 64 leaves 63
    assert drift.codes_left([40, 100, 64]) == (27, 1)
    assert drift.codes_left([100, 40, 64]) == (27, 0)
    assert drift.codes_left([64, 20, 110]) == (17, 2)
    assert drift.codes_left([110, 20, 64]) == (17, 0)
    assert drift.codes_left([0, 64]) == (0, 0)
    assert drift.codes_left([64, 127]) == (0, 1)
    assert drift.codes_left(np.array([16, 111])) == (16, 0)


@pytest.mark.parametrize("codes", [[], [64, 128], [-1, 64], [64.0], [None], [True]])
def test_codes_left_refuses_what_is_not_a_trim_code(codes):
    with pytest.raises(MeasurementError):
        drift.codes_left(codes)


def test_sweep_thresholds_known_answer_and_refusals():
    volts = np.arange(0.38, 0.50, 0.0005)
    known = comparator(0.4203, 0.4598)
    hi, lo = np.array([known(v) for v in volts]).T
    lower, upper, _ = drift.sweep_thresholds(volts, hi, lo, 0.70)
    assert lower == pytest.approx(0.4203, abs=0.0005)
    assert upper == pytest.approx(0.4598, abs=0.0005)
    with pytest.raises(MeasurementError):
        drift.sweep_thresholds(volts, lo, hi, 0.70)
    with pytest.raises(MeasurementError):
        drift.sweep_thresholds(volts, np.zeros_like(volts), lo, 0.70)


class _Swept:
    def __init__(self, tops):
        self.sweeps = {(b, drift.design.TRIM_PRESET): (np.array([0.3, 0.5]), np.array([top / 2, top]), 0.4)
                       for b, top in enumerate(tops)}


def test_map_currents_held_inside_the_bands_reach():
    cond = _Swept([100e-6 * 1.2 ** b for b in range(drift.design.BANDS)])
    top = 100e-6 * 1.2 ** (drift.design.BANDS - 1)
    assert drift.reachable(cond, [10e-6, 80e-6, 2 * top]) == [50e-6, 80e-6, top]
    assert drift.reachable(cond, [3 * top, 2 * top]) == [top]


def test_map_grid_known_answer_and_the_points_it_has():
    # nothing yet: the ends and two between, 18.6 % apart
    grid = drift.fill((2.85e9, 4.75e9), [], 1.2)
    assert grid == pytest.approx([2.85e9, 2.85e9 * (5 / 3) ** (1 / 3), 2.85e9 * (5 / 3) ** (2 / 3), 4.75e9])
    # 2.39 GHz stands for 2.4 GHz and 5.98 GHz, past 5.3 GHz by under 1.2, for 5.3 GHz
    added = drift.fill((2.4e9, 5.3e9), [2.39e9, 3.78e9, 5.98e9], 1.2)
    assert added == pytest.approx([2.39e9 * (3.78 / 2.39) ** (1 / 3), 2.39e9 * (3.78 / 2.39) ** (2 / 3),
                                   3.78e9 * (5.98 / 3.78) ** (1 / 3), 3.78e9 * (5.98 / 3.78) ** (2 / 3)])
    # 1.81 GHz is too far under 2.4 GHz to stand for it, and nothing lies above 4.44 GHz
    added = drift.fill((2.4e9, 5.3e9), [1.81e9, 2.85e9, 4.44e9], 1.2)
    assert added[0] == pytest.approx(2.4e9) and added[-1] == pytest.approx(5.3e9) and len(added) == 4
    every = sorted(added + [2.85e9, 4.44e9])
    assert max(b / a for a, b in zip(every, every[1:])) <= 1.2


@pytest.mark.parametrize("span, ratio", [((4.75e9, 2.85e9), 1.2), ((2.85e9, 4.75e9), 1.0), ((0.0, 4.75e9), 1.2)])
def test_map_grid_refuses_a_reversed_span_or_a_ratio_of_one(span, ratio):
    with pytest.raises(MeasurementError):
        drift.fill(span, [], ratio)


def test_run_length_guess_lies_under_the_ring_in_both_directions():
    ring = lambda cur: 3e9 * (cur / 400e-6) ** 0.75
    points = [(1, 0.44, 200e-6, ring(200e-6)), (4, 0.44, 400e-6, ring(400e-6))]
    above, below = drift.bounded_guess(points, 500e-6), drift.bounded_guess(points, 350e-6)
    assert above == pytest.approx(3e9 * 1.25 ** 0.5)          # from 400 uA, as the square root
    assert below == pytest.approx(3e9 * 0.875)                 # from 400 uA, in proportion
    assert above < ring(500e-6) and below < ring(350e-6)
    assert drift.bounded_guess(points, 250e-6) == pytest.approx(ring(200e-6) * 1.25 ** 0.5)
    assert drift.bounded_guess(points[::-1], 500e-6) == above


def test_ramp_deck_sets_each_ramps_band_and_code():
    deck = drift.ramp_deck([], (0.70, 25.0), [("ramp_b5_c64", 5, 64, 0.28, 0.60), ("ramp_b2_c77", 2, 77, 0.40, 0.49)])
    blocks = deck.split("destroy all")
    first, second = blocks[0], blocks[1]
    assert "alter vb0 dc=0.700000" in first and "alter vb1 dc=0.000000" in first and "alter vb2 dc=0.700000" in first
    assert "alter vt6 dc=0.700000" in first and "alter vt0 dc=0.000000" in first
    # 77 = 64 + 8 + 4 + 1
    for k, bit in enumerate((1, 0, 1, 1, 0, 0, 1)):
        assert f"alter vt{k} dc={0.7 * bit:.6f}" in second
    assert "alter vb1 dc=0.700000" in second and "alter vb0 dc=0.000000" in second
    assert "wrdata ramp_b2_c77.dat" in second and "wrdata ramp_b5_c64.dat" in first
    assert f"0 {drift.RAMP_MAX_STEP:.4g}" in first


def test_ring_deck_runs_at_its_step():
    deck = drift.ring_deck([], ".ic v(xvtoi.vbf)=0.35", (0.70, 25.0), 3, 64, 0.44, 4e-9, 1.5e-12)
    assert ".tran 1.5e-12 4e-09 0 1.5e-12 uic" in deck
    assert drift.RING_STEPS == {"tt": 1.5e-12, "ss": 1.5e-12}      # ff at 1 ps: 1.5 ps reads 0.22 % off there


class _Ring:
    """A condition whose band current maps straight to its frequency (f = 1e13 * I), one band."""

    def __init__(self):
        self.cond, self.folder, self.points, self.map = (0.70, 25.0), drift.Path("/nonexistent"), [], None
        self.sweeps = {(b, drift.design.TRIM_PRESET): (np.array([0.3, 0.6]), np.array([100e-6, 800e-6]), 0.4)
                       for b in range(drift.design.BANDS)}
        self.ic = ""

    def place(self, current):
        return 2, 0.3 + (current - 100e-6) / 700e-6 * 0.3

    def current(self, band, v):
        return 100e-6 + (v - 0.3) / 0.3 * 700e-6


def test_points_run_once_each_with_the_guess_of_their_time(monkeypatch):
    runs = []

    def fake(cond, band, code, vctrl, ic, guess, folder, name):
        runs.append((round(cond.current(band, vctrl) * 1e6, 3), len(cond.points), guess))
        return 1e13 * cond.current(band, vctrl)
    monkeypatch.setattr(drift, "ring_point", fake)
    ring = _Ring()
    drift.add_points(ring, [200e-6, 300e-6, 200e-6, 900e-6], lambda cur: len(ring.points) * 1e9, "s")
    assert [r[:2] for r in runs] == [(200.0, 0), (300.0, 1), (800.0, 2)]    # 900 uA held at the bands' 800
    assert [r[2] for r in runs] == [0.0, 1e9, 2e9]
    assert ring.map.hz(250e-6) == pytest.approx(2.5e9, rel=1e-6)
    drift.add_points(ring, [300e-6], lambda cur: 1e9, "m")
    assert len(runs) == 3


OP_FAILED = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b0"
tran simulation(s) aborted
Error: no such vector v(vctrl)
"""

RAMPS = [(f"ramp_b{b}_c72", b, 72, 0.37, 0.46) for b in (4, 5, 6)]


def failed_deck(tmp_path, log, written):
    for name in written:
        (tmp_path / f"{name}.dat").write_text("time v(vctrl)\n0 0.37\n")
    (tmp_path / "drift_ramp2.log").write_text(log)
    return tmp_path / "drift_ramp2.log"


def test_a_failed_deck_keeps_the_ramps_it_ran(tmp_path):
    log = failed_deck(tmp_path, "No. of Data Rows : 180\nRUN_COMPLETE\n" + OP_FAILED, ["ramp_b4_c72", "ramp_b6_c72"])
    assert drift.ramps_through(log, RAMPS) == [RAMPS[0], RAMPS[2]]


@pytest.mark.parametrize("case", ["singular", "unfinished", "two_missing", "no_log", "other_error"])
def test_a_failed_deck_keeps_nothing_it_cannot_account_for(tmp_path, case):
    text = "RUN_COMPLETE\n" + OP_FAILED
    written = ["ramp_b4_c72", "ramp_b6_c72"]
    if case == "singular":
        text += "Warning: singular matrix:  check nodes n.xvtoi.nni#t and vdd#branch\n"
    elif case == "unfinished":
        text = OP_FAILED
    elif case == "two_missing":
        written = ["ramp_b4_c72"]
    elif case == "other_error":
        text += "doAnalyses: TRAN:  Timestep too small; time = 2.1e-07, timestep = 1.25e-20: trouble with node \"vbn\"\n"
    log = failed_deck(tmp_path, text, written)
    if case == "no_log":
        log.unlink()
    assert drift.ramps_through(log, RAMPS) == []


def test_ramp_table_refuses_a_ramp_that_stops_short(tmp_path):
    t = np.linspace(0, 3e-7, 60)
    v = np.where(t < drift.RAMP_START, 0.37, 0.37 + (t - drift.RAMP_START) * drift.RAMP_RATE)
    rows = [f"{a:.6e} {b:.6e} 0.47 {-(1e-4 + 2e-4 * b):.6e}" for a, b in zip(t, v)]
    path = tmp_path / "ramp.dat"
    path.write_text("time v(vctrl) v(xvtoi.vbf) @n.xvtoi.nbp[ids]\n" + "\n".join(rows) + "\n")
    grid, current, vbf = drift.ramp_table(path, drift.GRID_STEP, v[-1])
    assert current[0] == pytest.approx(1e-4 + 2e-4 * 0.37, rel=1e-3) and vbf == pytest.approx(0.47)
    with pytest.raises(MeasurementError):
        drift.ramp_table(path, drift.GRID_STEP, v[-1] + 0.005)


def ramp_runs(monkeypatch, tmp_path, fails):
    """A condition whose ramp decks are faked: FAILS(band, code, try) tells whether a ramp's operating
    point fails, the try after RAMP_TRIES being the one from a transient start's state. Returns the condition
    and the decks run, each as (try, ramps), and ("start", band) for a transient start."""
    decks = []

    def run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if "wrdata start.dat" in text:
            band = sum((float(re.search(rf"(?m)^Vb{k} b{k}_s 0 (\S+)", text).group(1)) > 0) << k for k in range(3))
            decks.append(("start", band))
            (folder / "start.dat").write_text("time vr xvtoi.vbf vbp\n1.95e-9 0.41 0 0.3\n2e-9 0.41 0 0.3\n")
            return "RUN_COMPLETE\n"
        pwl = [float(x) for x in re.search(r"alter @vvc\[pwl\] = \[ ([^\]]*) \]", text).group(1).split()]
        tried = ("v(xvtoi.enb)=0" in text, round(pwl[1] - pwl[5], 3), "noopiter" in text)
        k = len(drift.RAMP_TRIES) if "v(vr)=0.41" in text else \
            [(hints, round(lift, 3), gmin) for hints, lift, gmin in drift.RAMP_TRIES].index(tried)
        names = re.findall(r"wrdata (ramp_b(\d)_c(\d+))\.dat", text)
        decks.append((k, [n for n, _, _ in names]))
        log = "RUN_COMPLETE\n"
        for ramp, band, code in names:
            if fails(int(band), int(code), k):
                log += "Error: Transient op failed, timestep too small\n"
            else:
                (folder / f"{ramp}.dat").write_text("written\n")
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise drift.ngrun.SimulationFailed(f"{name}: op failed")
        return log
    monkeypatch.setattr(drift.ngrun, "run", run)
    monkeypatch.setattr(drift, "ramp_table", lambda path, step, v_end=None: path.name)
    cond = drift.Condition((0.70, 25.0), [], tmp_path, 1.5e-12)
    cond.lower, cond.upper = 0.42, 0.46
    return cond, decks


def test_ramps_that_fail_run_again_alone_until_a_start_holds(monkeypatch, tmp_path):
    # band 7 at code 67 converges only from the last start, band 6 from the second
    cond, decks = ramp_runs(monkeypatch, tmp_path, lambda band, code, k: (band == 7 and k < 6) or (band == 6 and k < 1))
    cond.run_dc([(5, 67, False), (6, 67, False), (7, 67, False)])
    assert decks[0] == (0, ["ramp_b5_c67", "ramp_b6_c67", "ramp_b7_c67"])
    assert decks[1] == (1, ["ramp_b6_c67", "ramp_b7_c67"])
    assert decks[2:] == [(k, ["ramp_b7_c67"]) for k in range(2, 7)]
    assert cond.sweeps == {(5, 67): "ramp_b5_c67.dat", (6, 67): "ramp_b6_c67.dat", (7, 67): "ramp_b7_c67.dat"}


def test_a_ramp_that_fails_from_every_start_fails_the_bench(monkeypatch, tmp_path):
    cond, decks = ramp_runs(monkeypatch, tmp_path, lambda band, code, k: band == 7)
    with pytest.raises(drift.ngrun.SimulationFailed, match="ramp_b7_c67"):
        cond.run_dc([(5, 67, False), (7, 67, False)])
    # each start tried: two transient starts and the ramp from their state
    assert len(decks) == len(drift.RAMP_TRIES) + 3 * len(drift.START_TRIES) and (5, 67) in cond.sweeps
    assert decks[-3:] == [("start", 7), ("start", 7), (len(drift.RAMP_TRIES), ["ramp_b7_c67"])]


def test_a_ramp_that_fails_from_every_hint_runs_from_a_transient_start(monkeypatch, tmp_path):
    last = len(drift.RAMP_TRIES)
    cond, decks = ramp_runs(monkeypatch, tmp_path, lambda band, code, k: band == 7 and k < last)
    cond.run_dc([(5, 67, False), (7, 67, False)])
    assert cond.sweeps == {(5, 67): "ramp_b5_c67.dat", (7, 67): "ramp_b7_c67.dat"}
    assert decks[-3:] == [("start", 7), ("start", 7), (last, ["ramp_b7_c67"])]


def test_the_first_try_of_a_ramp_deck_is_gmin_stepping_from_the_hints(monkeypatch, tmp_path):
    cond, decks = ramp_runs(monkeypatch, tmp_path, lambda band, code, k: False)
    texts = []
    run = drift.ngrun.run
    monkeypatch.setattr(drift.ngrun, "run", lambda text, folder, name: texts.append(text) or run(text, folder, name))
    cond.run_dc([(5, 67, False), (7, 67, False)])
    assert decks == [(0, ["ramp_b5_c67", "ramp_b7_c67"])]
    assert ".nodeset v(xvtoi.enb)=0" in texts[0] and ".option noopiter" in texts[0]
    plain = drift.ramp_deck([], (0.70, 25.0), [("ramp_b5_c67", 5, 67, 0.42, 0.46)])
    assert "noopiter" not in plain and "nodeset" not in plain


def test_ramp_deck_sets_the_first_ramps_band_and_start_in_the_netlist():
    deck = drift.ramp_deck([], (0.735, -40.0), [("ramp_b6_c127", 6, 127, 0.42, 0.51)], start=[".nodeset v(vr)=0.41"])
    assert "Vvc vctrl 0 PWL(0 0.42000 1u 0.42000)" in deck and "Vb1 b1_s 0 0.735" in deck and "Vb0 b0_s 0 0\n" in deck
    assert ".nodeset v(vr)=0.41" in deck and "v(xvtoi.enb)=0" not in deck


def fake_start(monkeypatch, moving=0.0, fails_from_zero=()):
    """ngspice faked for the centre cell: a transient start writes its last 50 ps (hi, lo and a node that
    moves MOVING volts over them), and an operating point fails from zero at FAILS_FROM_ZERO but not
    from a nodeset. Returns the decks run, as (kind, vctrl)."""
    runs = []

    def run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        vctrl = float(re.search(r"(?m)^Vvc vctrl 0 (\S+)", text).group(1))
        hi, lo = (0.70, 0.0) if vctrl > UPPER else (0.0, 0.70) if vctrl < LOWER else (0.0, 0.0)
        if " uic" in text:
            runs.append(("start", vctrl))
            rows = [f"{t:.4e} {hi:.4f} {lo:.4f} {0.3 + moving * k:.6f} 0.7 0.5 0.1" for k, t in enumerate((9.95e-9, 1e-8))]
            (folder / "start.dat").write_text("time hi lo xcentre.ah vdd n.xcentre.nh1#di en\n" + "\n".join(rows) + "\n")
            return "RUN_COMPLETE\n"
        runs.append(("op" if ".nodeset" not in text else "op_from_start", vctrl))
        if ".nodeset" not in text and round(vctrl, 4) in fails_from_zero:
            raise drift.ngrun.SimulationFailed("op failed")
        return f"hi = {hi}\nlo = {lo}\nxcentre.ah = 0.3\nRUN_COMPLETE\n"
    monkeypatch.setattr(drift.ngrun, "run", run)
    return runs


def test_a_transient_start_gives_the_settled_nodes_without_sources_or_internals(monkeypatch, tmp_path):
    fake_start(monkeypatch)
    state = drift.centre_start([], (0.735, -40.0), 0.3969, tmp_path, "start")
    assert state == {"hi": 0.0, "lo": 0.70, "xcentre.ah": 0.3, "en": 0.1}


def test_a_transient_start_still_moving_fails(monkeypatch, tmp_path):
    fake_start(monkeypatch, moving=2e-3)
    with pytest.raises(drift.ngrun.SimulationFailed, match="xcentre.ah"):
        drift.centre_start([], (0.735, -40.0), 0.3969, tmp_path, "start")


def test_thresholds_start_from_a_transient_where_newton_fails_from_zero(monkeypatch, tmp_path):
    # at 0.735 V the span's bottom is 0.54 * 0.735 = 0.3969 V
    runs = fake_start(monkeypatch, fails_from_zero=(0.3969,))
    outputs = drift.centre_outputs([], (0.70, 25.0), tmp_path)
    assert outputs(0.3969, None) == (0.0, 0.70)
    assert outputs(0.3969, None) == (0.0, 0.70)
    assert runs == [("op", 0.3969), ("start", 0.3969), ("op_from_start", 0.3969), ("op", 0.3969),
                    ("op_from_start", 0.3969)]
    assert outputs(0.50, None) == (0.70, 0.0) and runs[-1] == ("op", 0.50)
