"""Holding lock after calibration through slow supply and temperature ramps, with the centring path."""

import math
from dataclasses import dataclass

import numpy as np

from model import design, pll

SUPPLY_ENDS = (0.665, 0.735)            # V
TEMPERATURE_ENDS = (-40.0, 125.0)       # C

# One end of a range to the other takes RAMP_S: 50 times the plan's path time constant (40 us at
# 6.8 kHz behind the 8 kHz filter), and the path lags a ramp by its rate of drift over the path's gain.
RAMP_S = 2e-3

START_ERROR = 0.2                       # of a reference period, at the release
GUARD_V = 2e-3                          # the plant runs period by period this near the curve's reachable end
SETTLED_V = 0.1e-3                      # the fast loop counts as settled this near its steady lock voltage
SETTLED_PERIODS = 64
STEP_S = 1e-6                           # the path's steps while the fast loop is taken at its steady state
SETTLE_TIME_CONSTANTS = 10              # of the path's slowest, at the corner before the ramp and after it
SETTLE_WITHOUT_PATH_S = 20e-6
MAX_PERIODS = 300_000


@dataclass(frozen=True)
class Drift:
    """The tuning's drift at a fixed vctrl, by band, measured about the corner's own supply and temperature."""

    supply: dict            # {band: d ln f / d vdd}, 1/V
    temperature: dict       # {band: d ln f / d T}, 1/K

    def __post_init__(self):
        for name, values in (("supply", self.supply), ("temperature", self.temperature)):
            if not values or not all(math.isfinite(v) for v in values.values()):
                raise ValueError(f"the {name} drift needs a finite sensitivity for each band")

    def scale(self, band, dvdd, dtemp):
        """f(vdd0 + DVDD, T0 + DTEMP) / f(vdd0, T0) at a fixed vctrl."""
        if band not in self.supply or band not in self.temperature:
            raise ValueError(f"the drift has no sensitivity for band {band}")
        return math.exp(self.supply[band] * dvdd + self.temperature[band] * dtemp)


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
    lost_at: tuple          # (s from the release, V, C) at the loss of lock, or None
    v_settled: float        # lock voltage at the corner, the path settled, as the ramp starts
    v_end: float            # lock voltage after the last hold
    distance_v: float       # smallest distance of the lock voltage from the window's nearer edge over the ramp
    distance_at: tuple      # (s from the release, V, C, lock voltage) there
    excursion: float        # the path's largest integral against its range end there (1: at the end)
    trace: dict             # t (s from the release), vdd, temp, vctrl, integral_hz by step or period, to the restart
    periods: int            # reference periods run on the plant
    steps: int              # steps with the fast loop at its steady state


def lock_voltage(plant, scale, trim_hz):
    """vctrl at which the plant's band runs at N*fref at SCALE and TRIM_HZ, or None out of its reach."""
    curve = plant.curves[plant.band]
    return pll.lock_voltage(curve, (plant.ndiv * plant.fref - trim_hz) / scale)


def _reach(plant, vdd):
    curve = plant.curves[plant.band]
    return max(curve.volts[0], 0.0), min(curve.volts[-1], vdd)


def ramp_case(curves, n, drift, ramp, vdd=design.VDD_NOMINAL, temp=25.0, centring=None, rscale=1.0, cscale=1.0,
              iu=None, fref=design.FREF_HZ, filt=None, settle_s=None, coarse=True, max_periods=MAX_PERIODS):
    """Calibration at the corner (VDD, TEMP), the release with the path held until then, the path's
    settling at the corner, the RAMP (breakpoints (s, V, C) from the corner, as supply_ramp and
    temperature_ramp give them) and a last hold, judged by the logic's lock rule.

    CURVES are the bands' tuning at the corner, DRIFT their sensitivities about it, CENTRING the path
    at the corner (model/loop.py: Centring, or {band: Centring}) or None. A loss of lock returns the
    path to its preset, as the logic's restart does, and ends the case. The window's edges and the
    path's Vmid follow the supply's own value.

    Where the fast loop is settled and its lock voltage lies more than GUARD_V inside the band's
    reachable span (COARSE), the fast loop is taken at its steady state: vctrl on the curve where the
    oscillator runs at N*fref, no slip, so the detector's count holds. Only the path and the drift
    then advance, in STEP_S steps of classical Runge-Kutta that land on the ramp's breakpoints. The
    fast loop's own lag behind the ramp is left out: a phase error of well under a picosecond, and
    the ripple of vctrl within a period, which the plant reads at the reference edge (0.3 mV at
    ramps a hundred times faster than RAMP_S, and in proportion to the ramp's speed).
    """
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

    plant, cal, _ = pll.preset_plant(curves, n, vdd, rscale, cscale, iu, fref, filt=filt, centring=centring)
    curve = plant.curves[cal.band]
    if any(b <= a for a, b in zip(curve.hz, curve.hz[1:])):
        raise ValueError(f"band {cal.band}'s tuning must rise at every point for the ramp case")
    drift.scale(cal.band, 0.0, 0.0)
    path = pll.centring_for(centring, cal.band)
    if settle_s is None:
        kvco = pll.kvco_at(curve, cal.v_lock)
        settle_s = (SETTLE_TIME_CONSTANTS * path.time_constant(kvco) if path is not None else SETTLE_WITHOUT_PATH_S)
    period = 1 / fref
    start = settle_s
    end = start + times[-1] + settle_s
    stops = np.append(start + times, end)

    def corner_at(t):
        x = t - start
        return float(np.interp(x, times, supplies)), float(np.interp(x, times, temps))

    def scale_at(t):
        supply, temperature = corner_at(t)
        return drift.scale(cal.band, supply - vdd, temperature - temp)

    trace = {name: [] for name in ("t", "vdd", "temp", "vctrl", "integral_hz")}
    worst = {"distance": math.inf, "at": None, "excursion": 0.0}
    v_settled = None

    def record(t, volts, integral):
        supply, temperature = corner_at(t)
        for name, value in zip(trace, (t, supply, temperature, volts, integral)):
            trace[name].append(value)
        if t < start:
            return
        low, high = design.window(supply)
        distance = min(volts - low, high - volts)
        if distance < worst["distance"]:
            worst.update(distance=distance, at=(t, supply, temperature, volts))
        if path is not None:
            worst["excursion"] = max(worst["excursion"], integral / path.high_hz, integral / path.low_hz)

    def steady(t, integral, trim):
        """The path's derivatives (Hz/s) with the fast loop at its lock voltage, or None out of reach."""
        supply, _ = corner_at(t)
        volts = lock_voltage(plant, scale_at(t), trim)
        low, high = _reach(plant, supply)
        if volts is None or not low + GUARD_V < volts < high - GUARD_V:
            return None
        if path is None:
            return 0.0, 0.0, volts
        vmid = design.LADDER_FRACTIONS["vmid"] * supply + path.offset
        rising = path.rate * (volts - vmid)
        if (integral >= path.high_hz and rising > 0) or (integral <= path.low_hz and rising < 0):
            rising = 0.0
        return rising, (integral - trim) / path.tf, volts

    # release and acquisition
    plant.set_start_error(START_ERROR * period)
    plant.pre_en, plant.cp_en = 0, 1
    detector = pll.LockDetector()
    t, periods, steps, quiet = 0.0, 0, 0, 0
    full = True
    lost_at = None
    while t < end:
        if full:
            supply, _ = corner_at(t)
            plant.vdd = supply
            plant.freq_scale = scale_at(t)
            edges = plant.period()
            periods += 1
            t += period
            detector.step(len(edges))
            record(t, plant.vctrl, plant.integral_hz)
            if detector.lost:
                lost_at = (t, *corner_at(t))
                plant.cp_en = 0
                plant.period()
                t += period
                for name, value in zip(trace, (t, *corner_at(t), plant.vctrl, plant.integral_hz)):
                    trace[name].append(value)
                break
            if periods >= max_periods:
                raise RuntimeError(f"the ramp case reached {periods} reference periods on the plant")
            target = lock_voltage(plant, scale_at(t), plant.trim_hz)
            low, high = _reach(plant, supply)
            near = target is not None and abs(plant.vctrl - target) < SETTLED_V
            quiet = quiet + 1 if near and detector.locked else 0
            inside = target is not None and low + 2 * GUARD_V < target < high - 2 * GUARD_V
            if coarse and quiet >= SETTLED_PERIODS and inside:
                full = False
            if v_settled is None and t >= start:
                v_settled = plant.vctrl
            continue

        # fast loop at its steady state
        u, y = plant.integral_hz, plant.trim_hz
        h = min(STEP_S, float(stops[np.searchsorted(stops, t, side="right")]) - t)
        k1 = steady(t, u, y)
        k2 = k1 and steady(t + h / 2, u + h / 2 * k1[0], y + h / 2 * k1[1])
        k3 = k2 and steady(t + h / 2, u + h / 2 * k2[0], y + h / 2 * k2[1])
        k4 = k3 and steady(t + h, u + h * k3[0], y + h * k3[1])
        if not k4:
            # Near the reachable end the plant takes over, in lock at the steady state.
            full, quiet = True, 0
            plant.vctrl = plant.vz = k1[2] if k1 else plant.vctrl
            plant.pfd = 0
            plant.set_start_error(0.0)
            continue
        if path is not None:
            u += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            plant.integral_hz = min(max(u, path.low_hz), path.high_hz)
            plant.trim_hz = y + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        t += h
        steps += 1
        volts = lock_voltage(plant, scale_at(t), plant.trim_hz)
        plant.vctrl = plant.vz = volts if volts is not None else plant.vctrl
        supply, _ = corner_at(t)
        plant.vdd, plant.freq_scale = supply, scale_at(t)
        record(t, plant.vctrl, plant.integral_hz)
        if v_settled is None and t >= start:
            v_settled = plant.vctrl

    return RampCase(n, cal.band, cal.code, lost_at is not None, lost_at, v_settled, plant.vctrl,
                    worst["distance"], worst["at"], worst["excursion"],
                    {name: np.array(values) for name, values in trace.items()}, periods, steps)


def ramp_figures(curves, drift, vdd, temp, centring=None, ratios=range(design.N_MIN, design.N_MAX + 1), **options):
    """Both ramps at every ratio: the smallest distance from the window's nearer edge (V) of each ramp,
    the path's largest excursion, the losses of lock, and the cases by (ramp, N)."""
    cases = {}
    for name, ramp in (("supply", supply_ramp(vdd, temp)), ("temperature", temperature_ramp(vdd, temp))):
        for n in ratios:
            cases[name, n] = ramp_case(curves, n, drift, ramp, vdd, temp, centring, **options)
    if not cases:
        raise ValueError("no ratios to run")
    return {"supply_v": min(c.distance_v for (name, _), c in cases.items() if name == "supply"),
            "temperature_v": min(c.distance_v for (name, _), c in cases.items() if name == "temperature"),
            "excursion": max(c.excursion for c in cases.values()),
            "losses": sum(c.lost for c in cases.values()), "cases": cases}
