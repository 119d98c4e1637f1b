"""Holding lock after calibration through slow supply and temperature ramps, with and without the centring path."""

import math
import tomllib
from dataclasses import dataclass

import numpy as np

from model import design, pll
from model.loop import Centring

SUPPLY_ENDS = (0.665, 0.735)            # V
TEMPERATURE_ENDS = (-40.0, 125.0)       # C

# One end of a range to the other: faster than a die's supply or temperature drifts, and still
# under a hundredth of the trim's slew (0.5 % of f a step at 15.3 k steps a second)
RAMP_S = 0.2

START_ERROR = 0.2                       # of a reference period, at the release
ACQUIRE_CYCLES = 2048                   # the logic's restart when no lock comes within this
SETTLE_PERIODS = 128                    # trim periods at the corner before the ramp, and after it


def _checked_table(table, what):
    """(rising points, ln f at each) as float arrays, or ValueError naming WHAT."""
    try:
        points, logs = (np.asarray(x, dtype=float) for x in table)
    except (TypeError, ValueError):
        raise ValueError(f"{what} needs a table of points and ln f") from None
    if (points.ndim != 1 or points.shape != logs.shape or len(points) < 2 or not np.all(np.isfinite(points))
            or not np.all(np.isfinite(logs)) or np.any(np.diff(points) <= 0)):
        raise ValueError(f"{what} needs two or more rising points, each with a finite ln f")
    return points, logs


@dataclass(frozen=True)
class Drift:
    """The tuning's drift at a fixed vctrl by band, about the corner's own supply and temperature."""

    supply: dict            # {band: d ln f / d vdd in 1/V, or (supply moves V, ln f less its value at the corner's supply)}
    temperature: dict       # {band: (temperatures C, ln f less its value at the corner's temperature)}

    def __post_init__(self):
        if not self.supply:
            raise ValueError("the supply drift needs a sensitivity or a table for each band")
        for band, value in self.supply.items():
            if isinstance(value, (int, float)):
                if not math.isfinite(value):
                    raise ValueError(f"band {band}'s supply drift is not finite")
            else:
                _checked_table(value, f"band {band}'s supply drift")
        if not self.temperature:
            raise ValueError("the temperature drift needs a table for each band")
        for band, table in self.temperature.items():
            _checked_table(table, f"band {band}'s temperature drift")

    def scale(self, band, dvdd, temp):
        """f(vdd0 + DVDD, TEMP) / f(vdd0, T0) at a fixed vctrl."""
        if band not in self.supply or band not in self.temperature:
            raise ValueError(f"the drift has no sensitivity for band {band}")
        temps, logs = self.temperature[band]
        if not temps[0] <= temp <= temps[-1]:
            raise ValueError(f"{temp} C lies outside band {band}'s measured temperatures, {temps[0]} to {temps[-1]} C")
        supply = self.supply[band]
        if isinstance(supply, (int, float)):
            pushed = supply * dvdd
        else:
            moves, pushes = supply
            if not moves[0] - 1e-9 <= dvdd <= moves[-1] + 1e-9:
                raise ValueError(f"a supply move of {dvdd * 1e3:.1f} mV lies outside band {band}'s measured "
                                 f"{moves[0] * 1e3:.1f} to {moves[-1] * 1e3:.1f} mV")
            pushed = float(np.interp(dvdd, moves, pushes))
        return math.exp(pushed + float(np.interp(temp, temps, logs)))


def supply_sensitivity(record_text, corner, vdd, temp, bands=range(design.BANDS)):
    """{band: d ln f / d vdd} at Vmid from the pushing record (records/pushing.toml), its settled
    pushing; the record's corner must sit at VDD and TEMP."""
    try:
        record = tomllib.loads(record_text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"the pushing record does not read: {error}") from None
    section = record.get(corner)
    if not isinstance(section, dict):
        raise ValueError(f"the pushing record has no corner {corner}")
    if section.get("vdd") != vdd or section.get("temp") != temp:
        raise ValueError(f"the pushing record's {corner} ran at {section.get('vdd')} V, {section.get('temp')} C, "
                         f"not {vdd} V, {temp} C")
    out = {}
    for band in bands:
        entry = section.get(f"b{band}", {})
        value = entry.get("kvdd_pct_per_v")
        if entry.get("band") != band or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the pushing record's {corner} has no settled pushing for band {band}")
        out[band] = value / 100
    return out


def temperature_table(frequencies, temp):
    """{band: (temperatures, ln f less ln f at TEMP)} from {band: {temperature: f at Vmid}}."""
    out = {}
    for band, points in frequencies.items():
        if temp not in points:
            raise ValueError(f"band {band} has no frequency at the corner's {temp} C")
        if not all(math.isfinite(f) and f > 0 for f in points.values()):
            raise ValueError(f"band {band}'s frequencies must be positive and finite")
        temps = sorted(points)
        out[band] = (tuple(temps), tuple(math.log(points[t] / points[temp]) for t in temps))
    return out


def supply_table(frequencies, vdd):
    """{band: (supply moves from VDD, ln f less ln f at VDD)} from {band: {supply V: f at a fixed vctrl}}."""
    out = {}
    for band, points in frequencies.items():
        if vdd not in points:
            raise ValueError(f"band {band} has no frequency at the corner's {vdd} V")
        if not all(math.isfinite(f) and f > 0 for f in points.values()):
            raise ValueError(f"band {band}'s frequencies must be positive and finite")
        supplies = sorted(points)
        out[band] = (tuple(s - vdd for s in supplies), tuple(math.log(points[s] / points[vdd]) for s in supplies))
    return out


def window_curve(curve, vdd):
    """CURVE carried to the control window's edges by the parabola through its three nearest points,
    where it stops short of them (the model bench measures V1, Vmid and V2)."""
    curve = curve if isinstance(curve, pll.Curve) else pll.Curve(*curve)
    low, high = design.window(vdd)
    volts, hz = list(curve.volts), list(curve.hz)
    if len(volts) < 3:
        raise ValueError("a tuning curve needs three points to carry to the window's edges")
    if volts[0] > low:
        coeffs = np.polyfit(volts[:3], hz[:3], 2)
        volts, hz = [low] + volts, [float(np.polyval(coeffs, low))] + hz
    if volts[-1] < high:
        coeffs = np.polyfit(volts[-3:], hz[-3:], 2)
        volts, hz = volts + [high], hz + [float(np.polyval(coeffs, high))]
    return pll.Curve(volts, hz)


def _legs(start, ends, ramp_s):
    """Times and values from START to ENDS[0], ENDS[1], ENDS[0] at one range a RAMP_S."""
    span = ends[1] - ends[0]
    points, times = [start], [0.0]
    for value in (ends[0], ends[1], ends[0]):
        if value != points[-1]:
            times.append(times[-1] + ramp_s * abs(value - points[-1]) / span)
            points.append(value)
    return times, points


def supply_ramp(vdd, temp, ramp_s=RAMP_S):
    """Breakpoints (s, V, C): from the corner's supply to 0.665, 0.735 and 0.665 V, the temperature held."""
    times, values = _legs(vdd, SUPPLY_ENDS, ramp_s)
    return tuple((t, v, temp) for t, v in zip(times, values))


def temperature_ramp(vdd, temp, ramp_s=RAMP_S):
    """Breakpoints (s, V, C): from the corner's temperature to -40, 125 and -40 C, the supply held."""
    times, values = _legs(temp, TEMPERATURE_ENDS, ramp_s)
    return tuple((t, vdd, value) for t, value in zip(times, values))


@dataclass
class RampCase:
    n: int
    band: int
    code: int
    lost: bool
    lost_at: tuple          # (s from lock, V, C, cause) at the loss of lock, or None
    v_settled: float        # lock voltage at the corner as the ramp starts
    v_end: float            # lock voltage at the end
    distance_v: float       # smallest distance of vctrl from the window's nearer edge from the ramp's start
    distance_at: tuple      # (s from lock, V, C, vctrl) there
    trim_low: int           # lowest and highest trim codes reached
    trim_high: int
    steps: int              # trim steps taken
    drift_over_slew: float  # the ramp's fastest drift of f at a fixed vctrl over the trim's slew
    step: pll.TrimStep      # the worse of one step up and one down at the corner's lock point
    trace: dict             # t (s from lock), vdd, temp, vctrl, trim at each trim period


def _checked_ramp(ramp, vdd, temp):
    points = np.array(ramp, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or len(points) < 1:
        raise ValueError("a ramp is breakpoints (s, V, C)")
    times, supplies, temps = points.T
    if times[0] != 0 or np.any(np.diff(times) < 0) or not np.all(np.isfinite(points)):
        raise ValueError("a ramp is breakpoints (s, V, C) in time order from 0")
    if supplies[0] != vdd or temps[0] != temp:
        raise ValueError("a ramp starts at the corner's own supply and temperature")
    if np.any(supplies <= 0):
        raise ValueError("a ramp's supply must stay positive")
    return times, supplies, temps


def worse_step(steps):
    """The step that departs most, then moves vctrl most."""
    if not steps:
        raise ValueError("no trim steps to compare")
    return max(steps, key=lambda s: (s.lost, s.departure, s.phase_s, s.excursion_v))


def ramp_case(curves, n, drift, ramp, vdd=design.VDD_NOMINAL, temp=25.0, centring=None, rscale=1.0, cscale=1.0,
              iu=None, fref=design.FREF_HZ, filt=None, settle_periods=SETTLE_PERIODS, step=None):
    """Calibration at the corner (VDD, TEMP), the release and lock on the plant, then the trim's
    periods at the corner, the RAMP (breakpoints (s, V, C) from the corner) and as many periods
    again, judged by the logic's rules. CURVES are the bands' tuning at the corner over the control
    window, DRIFT their sensitivities about it, CENTRING the path (model/loop.py: Centring) or None,
    which holds the trim at its preset. STEP is the path's step disturbance at the corner's lock
    point where another case of the same N has found it.

    Between trim steps the fast loop holds vctrl at the lock voltage, where the band at the trim's
    code runs at N*fref: the loop follows a drift over a trim period (65.5 us) with a phase error of
    femtoseconds. At the end of each period the logic steps the trim from the comparator's outputs
    on that voltage, and each step disturbs the loop as trim_step gives it at the corner's lock
    point, taken as a step (the V-to-I's reference filter, 20 to 25 us, spreads it in the circuit).
    A lock voltage past the control window's edge at the present supply, or past the curve, counts
    as a loss of lock: the model takes no tuning where the pump no longer holds its currents. So do
    the trim's range end and a step that moves the lock detector's difference past its threshold.
    A loss of lock ends the case, with the trim back at its preset.
    """
    times, supplies, temps = _checked_ramp(ramp, vdd, temp)
    curves = pll.as_curves(curves)
    plant, cal, _ = pll.preset_plant(curves, n, vdd, rscale, cscale, iu, fref, filt=filt, centring=centring)
    band, curve = cal.band, plant.curves[cal.band]
    if any(b <= a for a, b in zip(curve.hz, curve.hz[1:])):
        raise ValueError(f"band {band}'s tuning must rise at every point for the ramp case")
    plant.freq_scale = drift.scale(band, 0.0, temp)
    path = plant.centring
    trim = pll.TrimLogic(path) if path is not None else None

    # release and lock at the corner
    period = 1 / fref
    plant.set_start_error(START_ERROR * period)
    _, volts, detector = pll.run_loop(plant, ACQUIRE_CYCLES, until_lock=True)
    if not detector.locked:
        raise ValueError(f"N = {n} does not lock at the corner within {ACQUIRE_CYCLES} cycles")

    if path is None:
        step = None
    elif step is None:
        step = worse_step([pll.trim_step(curves, n, path, move, vdd=vdd, rscale=rscale, cscale=cscale, iu=iu,
                                         fref=fref, filt=filt, freq_scale=plant.freq_scale) for move in (1, -1)])

    trim_period = (path.period_cycles if path is not None else design.TRIM_PERIOD_CYCLES) * period
    start = settle_periods * trim_period
    count = int(math.ceil((2 * start + times[-1]) / trim_period))

    def corner_at(t):
        x = t - start
        return float(np.interp(x, times, supplies)), float(np.interp(x, times, temps))

    trace = {name: [] for name in ("t", "vdd", "temp", "vctrl", "trim")}
    worst = {"distance": math.inf, "at": None}
    code = design.TRIM_PRESET
    low_code, high_code, steps, lost_at, v_settled, fastest, last = code, code, 0, None, None, 0.0, None
    v = float(volts[-1])

    def lock_at(t, code):
        """vctrl in lock at T with the trim at CODE (None past the window or the curve), the supply,
        the temperature and ln f's drift at a fixed vctrl."""
        supply, temperature = corner_at(t)
        drifted = math.log(drift.scale(band, supply - vdd, temperature))
        trimmed = path.scale(band, code) if path is not None else 1.0
        volts = pll.lock_voltage(curve, n * fref / (math.exp(drifted) * trimmed))
        low, high = design.window(supply)
        inside = volts is not None and max(low, curve.volts[0]) <= volts <= min(high, curve.volts[-1])
        return (volts if inside else None), supply, temperature, drifted

    def judge(t, volts, supply, temperature):
        if t < start:
            return
        low, high = design.window(supply)
        distance = min(volts - low, high - volts)
        if distance < worst["distance"]:
            worst.update(distance=distance, at=(t, supply, temperature, volts))

    for k in range(1, count + 1):
        t = k * trim_period
        volts, supply, temperature, drifted = lock_at(t, code)
        if last is not None:
            fastest = max(fastest, abs(drifted - last) / trim_period)
        last = drifted
        if volts is None:
            lost_at = (t, supply, temperature, "the window's edge")
            break
        judge(t, volts, supply, temperature)
        if v_settled is None and t >= start:
            v_settled = volts
        v = volts
        for name, value in zip(trace, (t, supply, temperature, volts, code)):
            trace[name].append(value)
        if trim is None:
            continue

        # the logic's decision at the period's end
        move = trim.decide(*Centring.comparator(volts, supply))
        if trim.range_end:
            lost_at = (t, supply, temperature, "the trim's range end")
            break
        if not move:
            continue
        steps += 1
        code = trim.code
        low_code, high_code = min(low_code, code), max(high_code, code)
        if step.lost:
            lost_at = (t, supply, temperature, "a trim step's disturbance")
            break
        after, *_ = lock_at(t, code)
        if after is None:
            lost_at = (t, supply, temperature, "the window's edge")
            break
        judge(t, after + math.copysign(step.overshoot_v, after - volts), supply, temperature)
        v = after

    if lost_at is not None and trim is not None:
        trim.step(False, False, False, False)
    slew = path.slew(band, fref) if path is not None else math.nan
    return RampCase(n, band, cal.code, lost_at is not None, lost_at, v_settled, v, worst["distance"], worst["at"],
                    low_code, high_code, steps, fastest / slew, step,
                    {name: np.array(values) for name, values in trace.items()})


def ramp_figures(curves, drift, vdd, temp, centring=None, ratios=range(design.N_MIN, design.N_MAX + 1),
                 ramp_s=RAMP_S, **options):
    """Both ramps at every ratio: the smallest distance from the window's nearer edge (V) of each
    ramp, the losses of lock, the trim's codes and slew, and the cases by (ramp, N)."""
    cases = {}
    for name, ramp in (("supply", supply_ramp(vdd, temp, ramp_s)), ("temperature", temperature_ramp(vdd, temp, ramp_s))):
        for n in ratios:
            # one step's disturbance at the corner's lock point serves both ramps
            first = cases.get(("supply", n))
            cases[name, n] = ramp_case(curves, n, drift, ramp, vdd, temp, centring, step=first and first.step, **options)
    if not cases:
        raise ValueError("no ratios to run")

    def nearest(ramp):
        return min(c.distance_v for (name, _), c in cases.items() if name == ramp)

    return {"supply_v": nearest("supply"), "temperature_v": nearest("temperature"),
            "losses": sum(c.lost for c in cases.values()),
            "trim_low": min(c.trim_low for c in cases.values()), "trim_high": max(c.trim_high for c in cases.values()),
            "drift_over_slew": max(c.drift_over_slew for c in cases.values()), "cases": cases}
