"""Short tests of the drift bench's measurement: the centring walk, the lock voltage, the worst point,
the comparator's thresholds and the ring map."""

import math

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
    """Two rows of three points at 0.70 V: lock voltages 0.40, 0.45 and 0.50 V (distances 40, 70, 20 mV)."""
    results = {}
    for row, cond in (("supply", (0.665, 25.0)), ("temp", (0.70, 125.0))):
        for k, (n, v) in enumerate(((12, 0.40), (13, 0.45), (14, 0.50))):
            status = statuses.get((row, n), "inside")
            r = {"row": row, "cond": cond, "n": n, "band": 3, "code": 64 + k, "vlock": v, "status": status,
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
