"""Measurements that klockring's benches make on simulated waveforms.

Every function checks what it is given and raises MeasurementError rather than return a figure it
could not make: an empty, short, unsorted or non-finite input is an error, never a zero.
Times are in seconds and frequencies in hertz unless a name says otherwise.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give the figure asked for."""


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value must be 1-D and of one length, not {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards in the waveform")
    return t, v


def read_wrdata(path):
    """Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    Returns a dict from each column's name to its values; the first column is named 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numeric ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not have the {len(names)} columns that the header names")
    columns = {name: rows[:, i] for i, name in enumerate(names)}
    columns["time"] = columns.pop(names[0])
    _series(columns["time"], columns["time"])
    return columns


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL going up (edge='rise') or down ('fall'), linearly interpolated."""
    t, v = _series(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = v[idx], v[idx + 1], t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_from=0.0, min_cycles=4):
    """Mean frequency of V's rising crossings of LEVEL after T_FROM, over at least MIN_CYCLES whole cycles."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= t_from]
    if len(edges) < min_cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising edges after {t_from:g} s; {min_cycles + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the time of the nearest feedback edge less the reference edge's time.

    Positive means that the divided clock lags the reference. A slipped cycle shows as a jump of
    about one period (see cycle_slips). A reference edge with no feedback edge within a whole
    reference period is refused: the divided clock has stopped or lost edges there.
    """
    ref, fb = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) < 1:
        raise MeasurementError("phase errors need at least two reference edges and one feedback edge")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasurementError("edge times must rise strictly")
    period = np.median(np.diff(ref))
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), dtype=int)
    if len(fb) > 1:
        left, right = fb[nearest - 1], fb[nearest]
        chosen = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    else:
        chosen = np.full(len(ref), fb[0])
    errors = chosen - ref
    if np.any(np.abs(errors) > period):
        first = int(np.argmax(np.abs(errors) > period))
        raise MeasurementError(f"reference edge {first} at {ref[first]:.4g} s has no feedback edge within a period")
    return errors


def pfd_errors(ref_edges, fb_edges, start):
    """fb less ref at each reference edge after START, as a three-state PFD released at START pairs
    them, and the cycles it slipped.

    A reference edge that ends a down pulse gets that pulse's fb edge (negative: fb led); any other
    gets the first fb edge after it (positive), and is left out when the record holds none. A second
    edge of one input while its own pulse is still open is a slip: the PFD holds its state and that
    edge is lost. An input that stops more than a period before the other fails. Unlike nearest-edge
    pairing, a start near a whole period stays one.
    Returns (the reference edges kept, their errors, slips).
    """
    ref, fb = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1 or not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasurementError("edge times must be 1-D and finite")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasurementError("edge times must rise strictly")
    if not math.isfinite(start):
        raise MeasurementError(f"the PFD's release {start!r} is not a time")
    ref, fb = ref[ref > start], fb[fb > start]
    if len(ref) < 2 or not len(fb):
        raise MeasurementError("the PFD needs two reference edges and an fb edge after its release")
    period = float(np.median(np.diff(ref)))
    if ref[-1] > fb[-1] + period or fb[-1] > ref[-1] + period:
        raise MeasurementError(f"{'fb' if ref[-1] > fb[-1] else 'the reference'} stopped more than a period before "
                               "the record's end")
    # past the earlier of the two records' ends a second edge of one input is no slip: the other's
    # edge may lie past the record
    end = min(ref[-1], fb[-1])
    events = sorted([(t, 1) for t in ref] + [(t, -1) for t in fb])
    state, opened, slips, kept, errors = 0, 0.0, 0, [], []
    for t, side in events:
        if state == -side:                  # closes the other input's pulse
            if side > 0:
                kept.append(t)
                errors.append(opened - t)
            state = 0
        elif state == side:                 # a second edge of the open side
            slips += int(t <= end)
            if side > 0:
                later = fb[fb > t]
                if len(later):
                    kept.append(t)
                    errors.append(later[0] - t)
        else:                               # opens a pulse
            state, opened = side, t
            if side > 0:
                later = fb[fb > t]
                if len(later):
                    kept.append(t)
                    errors.append(later[0] - t)
    if len(kept) < 2:
        raise MeasurementError(f"the PFD paired {len(kept)} reference edges after the release: it needs two or more")
    return np.array(kept), np.array(errors), slips


def cycle_slips(errors, period):
    """Cycles slipped: steps of more than half a PERIOD between successive phase errors.

    Nearest-edge pairing wraps a slipped cycle into a jump of about one period, in either direction.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)) or not period > 0:
        raise MeasurementError("slips need two or more finite phase errors and a positive period")
    return int(np.count_nonzero(np.abs(np.diff(errors)) > period / 2))


def hold(errors, cycles=10):
    """Phase wander: the largest less the smallest of the last CYCLES phase errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"hold needs {cycles} finite phase errors, not {len(errors)}")
    tail = errors[-cycles:]
    return float(tail.max() - tail.min())


def static_phase_error(errors, cycles=10):
    """Magnitude of the mean of the last CYCLES phase errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"static phase error needs {cycles} finite phase errors, not {len(errors)}")
    return float(abs(errors[-cycles:].mean()))


def band_overlaps_pct(bands):
    """Overlap of each pair of adjacent bands, in % of the upper band's bottom.

    BANDS is a list of (lowest, highest) frequency of each band, in band order. A negative value is a gap.
    """
    bands = [tuple(map(float, band)) for band in bands]
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise MeasurementError(f"band ({low:g}, {high:g}) is not a range of positive frequencies")
    overlaps = []
    for (low0, high0), (low1, high1) in zip(bands, bands[1:]):
        if low1 <= low0:
            raise MeasurementError("bands must be listed from the lowest to the highest")
        overlaps.append((high0 - low1) / low1 * 100)
    return overlaps


def worst_overlap_pct(bands):
    """The smallest overlap of adjacent bands, in %."""
    return min(band_overlaps_pct(bands))


def kvco_linearity_pct(volts, freqs, points):
    """Largest departure of the local gain at POINTS from the secant between the first and last point, in %.

    VOLTS and FREQS are a sampled tuning curve (volts rising); POINTS are the control voltages at which
    the local slope is taken (by a central difference on the sampled curve).
    """
    v, f = _series(volts, freqs)
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("control voltages must rise strictly")
    points = [float(p) for p in points]
    if len(points) < 2 or points[0] < v[0] or points[-1] > v[-1]:
        raise MeasurementError("points must lie inside the sampled window, at least two of them")
    secant = (np.interp(points[-1], v, f) - np.interp(points[0], v, f)) / (points[-1] - points[0])
    if secant == 0:
        raise MeasurementError("the tuning curve is flat between the end points")
    slopes = np.gradient(f, v)
    local = np.interp(points, v, slopes)
    return float(np.max(np.abs(local / secant - 1)) * 100)


def divide_ratio(t, clk, out, level, t_from=0.0):
    """Input cycles per output cycle, counted between the first and last rising output edges after T_FROM."""
    clk_edges = crossings(t, clk, level, "rise")
    out_edges = crossings(t, out, level, "rise")
    out_edges = out_edges[out_edges >= t_from]
    if len(out_edges) < 2:
        raise MeasurementError("fewer than two output edges: the divider does not divide")
    counts = [int(np.count_nonzero((clk_edges >= a) & (clk_edges < b))) for a, b in zip(out_edges, out_edges[1:])]
    return counts


def window_mismatch_pct(volts, i_up, i_dn, low, high):
    """Worst |Iup - Idn| over their mean, in %, at the control voltages from LOW to HIGH.

    VOLTS are the control voltages at which both currents were taken; I_UP and I_DN are the
    magnitudes of the up and down currents there, both positive.
    """
    v, up = _series(volts, i_up)
    _, dn = _series(volts, i_dn)
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("control voltages must rise strictly")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasurementError("an up or down current is not positive: a pump that does not pump, or a sign swapped")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    if np.count_nonzero(inside) < 2 or v[0] > low + 1e-9 or v[-1] < high - 1e-9:
        raise MeasurementError(f"the sweep does not cover the window {low:g} to {high:g} V")
    mismatch = np.abs(up - dn) / ((up + dn) / 2) * 100
    return float(mismatch[inside].max())


def worst_sample(values):
    """Index and value of the sample farthest from zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError("the samples must be a 1-D list, not empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def mismatch_phase_error(on_time, mismatch_pct, leak_error=0.0):
    """Static phase error that a pump's up/down mismatch implies, plus the leakage term, s.

    In lock both switches open for ON_TIME each cycle; a mismatch of MISMATCH_PCT (|Iup - Idn| over
    their mean) then needs a phase offset of that fraction of ON_TIME for zero net charge, and the
    leakage's own error LEAK_ERROR (leakage over Icp, times Tref) adds to it at worst."""
    values = np.array([on_time, mismatch_pct, leak_error], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("an on-time, mismatch or leakage term is not finite")
    if not on_time > 0:
        raise MeasurementError(f"the PFD's on-time must be positive, not {on_time:g} s")
    if leak_error < 0:
        raise MeasurementError("the leakage term is a magnitude and cannot be negative")
    return on_time * abs(mismatch_pct) / 100 + leak_error


def pulse_widths(t, v, level):
    """Width of each high pulse of V across LEVEL: each rising crossing to the falling crossing after it."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    if not widths:
        raise MeasurementError("no whole pulse in the waveform")
    return np.array(widths)


def window_mean(t, v, start, stop):
    """Mean of V over START..STOP exactly, the ends read between samples.

    The samples inside a window cover it short of a time step at each end; a mean taken over them
    but divided by the whole window reads low by up to two steps over the window, of the value."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("a window mean needs as many finite times as values, two or more")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def peak_to_peak(t, v, t_from):
    """Largest less smallest value of V from T_FROM on."""
    t, v = _series(t, v)
    tail = v[t >= t_from]
    if len(tail) < 2:
        raise MeasurementError(f"no samples after {t_from:g} s")
    return float(tail.max() - tail.min())


def tone_amplitude(t, v, freq, t_from, cycles):
    """Amplitude of V's component at FREQ over CYCLES whole periods from T_FROM, a straight drift removed.

    The waveform is resampled on a uniform grid (SPICE steps are not uniform); a drift is not a tone,
    so the line through the means of the first and the last cycle is taken out before the Fourier sum
    (a tone averages to nothing over a cycle, so that line holds the drift alone).
    """
    t, v = _series(t, v)
    if cycles < 2 or freq <= 0:
        raise MeasurementError("a tone needs a positive frequency and at least two whole cycles")
    t_end = t_from + cycles / freq
    if t_from < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"the waveform does not span {cycles} cycles from {t_from:g} s")
    n = 256 * cycles
    grid = t_from + np.arange(n) * (t_end - t_from) / n
    u = np.interp(grid, t, v)
    first, last = u[:256].mean(), u[-256:].mean()
    centre = (grid - t_from) * freq - 0.5
    u = u - (first + (last - first) * centre / (cycles - 1))
    return float(2 * abs(np.sum(u * np.exp(-2j * np.pi * freq * (grid - t_from)))) / n)


def fm_spur_dbc(kvco_hz_per_v, amplitude_v, fref_hz):
    """Narrowband FM sideband of a tone of AMPLITUDE_V at FREF_HZ on the control voltage, in dBc."""
    if not (kvco_hz_per_v > 0 and amplitude_v > 0 and fref_hz > 0):
        raise MeasurementError("the spur needs a positive gain, amplitude and reference frequency")
    return float(20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz)))


def supply_pushing(vdds, freqs):
    """Supply pushing df/dvdd (Hz/V) from the frequency at a low, the nominal and a high supply.

    Returns the central difference across the two outer supplies, the one-sided slopes below and
    above the nominal one (their difference shows the curvature), and the central slope over the
    nominal frequency in %/V. Supplies must rise strictly and frequencies be positive.
    """
    try:
        v = np.asarray(vdds, dtype=float)
        f = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a supply or frequency is not a number ({error})") from None
    if v.shape != (3,) or f.shape != (3,):
        raise MeasurementError(f"pushing needs three supplies and three frequencies, not {v.shape} and {f.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasurementError("a supply or frequency is not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("the supplies must rise strictly: low, nominal, high")
    if np.any(f <= 0):
        raise MeasurementError("a frequency is not positive: the ring did not oscillate there")
    central = (f[2] - f[0]) / (v[2] - v[0])
    return {"central": float(central), "below": float((f[1] - f[0]) / (v[1] - v[0])),
            "above": float((f[2] - f[1]) / (v[2] - v[1])), "pct_per_v": float(central / f[1] * 100)}


def pushing_spur_dbc(kvdd_hz_per_v, ripple_v, ripple_hz):
    """Narrow-band FM sideband, in dBc, of supply ripple of RIPPLE_V at RIPPLE_HZ on a ring whose
    pushing is KVDD_HZ_PER_V; either sign of pushing gives the same sideband."""
    if not all(math.isfinite(x) for x in (kvdd_hz_per_v, ripple_v, ripple_hz)):
        raise MeasurementError("the pushing, ripple and its frequency must be finite")
    if kvdd_hz_per_v == 0:
        raise MeasurementError("zero pushing has no sideband in dBc")
    return fm_spur_dbc(abs(kvdd_hz_per_v), ripple_v, ripple_hz)


def settle_time(t, v, t_start, tolerance, hold=0.1):
    """Time from T_START until V last lay more than TOLERANCE from its final value (0 if it never did).

    The waveform must then stay settled for at least HOLD of the time after T_START, else it never settled.
    """
    t, v = _series(t, v)
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"no samples after {t_start:g} s")
    tt, vv = t[after], v[after]
    away = np.nonzero(np.abs(vv - vv[-1]) > tolerance)[0]
    if len(away) and tt[-1] - tt[away[-1]] < hold * (tt[-1] - t_start):
        raise MeasurementError("the waveform does not settle before its end")
    return float(tt[away[-1] + 1] - t_start) if len(away) else 0.0


def counts_after(clk_edges, out_edges, t_change, skip, count):
    """Input cycles in each of COUNT output cycles, after SKIP, from the first output edge at or after T_CHANGE.

    CLK_EDGES and OUT_EDGES are rising-edge times. An output cycle runs from one output edge to the
    next and holds the input edges in [start, end). Too few output edges after T_CHANGE is an error.
    """
    clk, out = np.asarray(clk_edges, dtype=float), np.asarray(out_edges, dtype=float)
    if int(skip) != skip or int(count) != count or skip < 0 or count < 1:
        raise MeasurementError(f"skip must be 0 or more and count 1 or more, not {skip} and {count}")
    for name, edges in (("input", clk), ("output", out)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"the {name} edge times must be finite and rise strictly")
    after = out[out >= t_change]
    if len(after) < skip + count + 1:
        raise MeasurementError(f"{len(after)} output edges after {t_change:g} s; {skip + count + 1} needed")
    window = after[skip:skip + count + 1]
    if len(clk) == 0 or clk[0] > window[0] or clk[-1] < window[-1]:
        raise MeasurementError("the input edges do not span the counted output cycles")
    return [int(np.count_nonzero((clk >= a) & (clk < b))) for a, b in zip(window, window[1:])]


def high_times_after(t, v, level, t_change, skip, count):
    """High time of each of COUNT pulses of V across LEVEL, after SKIP, from the first rising crossing at or after T_CHANGE.

    Each pulse must fall before the next rising crossing; a pulse without its fall is an error.
    """
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    if int(skip) != skip or int(count) != count or skip < 0 or count < 1:
        raise MeasurementError(f"skip must be 0 or more and count 1 or more, not {skip} and {count}")
    after = rises[rises >= t_change]
    if len(after) < skip + count:
        raise MeasurementError(f"{len(after)} rising crossings after {t_change:g} s; {skip + count} needed")
    times = []
    for k in range(skip, skip + count):
        later = falls[falls > after[k]]
        if not len(later) or (k + 1 < len(after) and later[0] > after[k + 1]):
            raise MeasurementError(f"the pulse rising at {after[k]:g} s has no fall before the next rise")
        times.append(float(later[0] - after[k]))
    return times


def duty_cycle_pct(t, v, level, t_from=0.0, min_cycles=4):
    """Share of each cycle that V spends above LEVEL, in %, averaged over the whole cycles after T_FROM.

    A cycle runs from one rising crossing to the next and must hold exactly one falling crossing and
    last within 10 % of the median cycle; a glitch, a lost edge or fewer than MIN_CYCLES whole cycles
    is an error.
    """
    t, v = _series(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= t_from]
    if len(rises) < min_cycles + 1:
        raise MeasurementError(f"only {len(rises)} rising crossings after {t_from:g} s; {min_cycles + 1} needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise MeasurementError("a cycle departs from the median period by over 10 %: a glitch or a lost edge")
    shares = []
    for start, end in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"the cycle at {start:.4g} s holds {len(inside)} falling crossings, not one")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares) * 100)


def voltage_at_frequency(volts, freqs, target):
    """Control voltage at which a rising tuning curve reaches TARGET (linear between samples).

    Returns None when TARGET lies outside the curve; a curve that does not rise strictly is an error.
    """
    v, f = _series(volts, freqs)
    if np.any(np.diff(v) <= 0):
        raise MeasurementError("control voltages must rise strictly")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("the tuning curve does not rise with the control voltage")
    if not math.isfinite(target) or not f[0] <= target <= f[-1]:
        return None
    return float(np.interp(target, f, v))


def secant_lock(volts, freqs, target):
    """Gain and lock voltage from two points of a tuning curve: (gain in Hz/V, voltage at TARGET).

    VOLTS and FREQS hold two control voltages, rising, and the frequencies there; the gain is their
    secant and the lock voltage its straight line's crossing of TARGET. A gain that is not positive
    (a swapped pair or a curve that falls) is an error.
    """
    v, f = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if v.shape != (2,) or f.shape != (2,) or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasurementError("the secant needs two finite voltages and two finite frequencies")
    if v[1] <= v[0]:
        raise MeasurementError("the two control voltages must rise")
    if not (math.isfinite(target) and target > 0) or np.any(f <= 0):
        raise MeasurementError("frequencies and the target must be positive")
    gain = (f[1] - f[0]) / (v[1] - v[0])
    if gain <= 0:
        raise MeasurementError("the frequency does not rise with the control voltage")
    return float(gain), float(v[0] + (target - f[0]) / gain)


def worst_offset(levels, targets):
    """Largest |level - target| over paired LEVELS and TARGETS (same units); empty or unpaired input is an error."""
    a, b = np.asarray(levels, dtype=float), np.asarray(targets, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or len(a) == 0:
        raise MeasurementError("levels and targets must be 1-D, paired and not empty")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasurementError("a level or target is not finite")
    return float(np.max(np.abs(a - b)))


class Tail:
    """A settling fit: errors = final + amplitude * exp(-(t - t_end) / tau) over the fitted window.
    AT_BOUND is -1 or 1 where tau ended at the lower or the upper bound of its range, else 0."""

    def __init__(self, amplitude, final, tau, moved, at_bound=0):
        self.amplitude, self.final, self.tau, self.moved, self.at_bound = amplitude, final, tau, moved, at_bound
        self.tail = max(abs(amplitude), moved)


# A fitted time constant within this fraction of either end of its range ended at that end: the
# bounded search stops within about 1e-4 of a bound whose far side the record prefers.
TAIL_BOUND_MARGIN = 0.01


def settling_tail(times, errors, tau, t_from, spread=2.0):
    """How far a settling record has still to move, from a one-pole fit of its end.

    TIMES and ERRORS are the record (s); the fit takes the points from T_FROM on, with the time
    constant free within TAU / SPREAD to TAU * SPREAD. The tail is the larger of the fitted amplitude
    still to come at the last point and the record's own movement over the fitted time constant
    before it, so a time constant guessed short cannot hide what is left. A fit that ends at either
    bound says so (Tail.at_bound): the record's own time constant then lies outside the range.
    """
    from scipy.optimize import minimize_scalar

    t, e = _series(times, errors)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("record times must rise strictly")
    if not (math.isfinite(tau) and tau > 0 and spread > 1):
        raise MeasurementError(f"the time constant {tau!r} must be positive and the spread above 1")
    window = t >= t_from
    tw, ew = t[window], e[window]
    if len(tw) < 6 or tw[-1] - tw[0] < tau / spread:
        raise MeasurementError("the fitted window holds under six points or under the shortest time constant")
    t_end = tw[-1]

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(tw), np.exp(-(tw - t_end) / math.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, ew, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - ew) ** 2))

    low, high = math.log(tau / spread), math.log(tau * spread)
    best = minimize_scalar(lambda x: solve(x)[1], bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    fitted = math.exp(best.x)
    (final, amplitude), _ = solve(best.x)
    if t_end - fitted < t[0]:
        raise MeasurementError("the record is shorter than the fitted time constant")
    moved = abs(e[-1] - float(np.interp(t_end - fitted, t, e)))
    at_bound = -1 if best.x - low < TAIL_BOUND_MARGIN else 1 if high - best.x < TAIL_BOUND_MARGIN else 0
    return Tail(float(amplitude), float(final), fitted, moved, at_bound)


def step_error_pct(model_errors, transistor_errors, step):
    """Largest difference of two responses to one step, sample by sample, in % of the step."""
    m, x = np.asarray(model_errors, dtype=float), np.asarray(transistor_errors, dtype=float)
    if m.ndim != 1 or m.shape != x.shape or len(m) < 2:
        raise MeasurementError(f"the responses must be 1-D, of one length and two samples or more, not {m.shape} and {x.shape}")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(x))):
        raise MeasurementError("a response holds a non-finite value")
    if not (math.isfinite(step) and step != 0):
        raise MeasurementError(f"the step {step!r} must be finite and not zero")
    return float(np.max(np.abs(m - x)) / abs(step) * 100)

def edge_shifts(t_ref, ref, t_test, test, windows):
    """Mean time by which TEST's crossings of zero lag REF's, in each (start, end) window.

    Both edges count; each crossing of TEST is paired with REF's nearest crossing of the same edge.
    A window with no crossing, or a pair more than a quarter period apart (a slip), is an error.
    """
    edges = {}
    for name, t, v in (("ref", t_ref, ref), ("test", t_test, test)):
        rises, falls = crossings(t, v, 0.0, "rise"), crossings(t, v, 0.0, "fall")
        if len(rises) < 3 or len(falls) < 3:
            raise MeasurementError(f"the {name} waveform crosses zero too few times")
        edges[name] = (rises, falls)
    period = float(np.median(np.diff(edges["ref"][0])))
    shifts = []
    for start, end in windows:
        pairs = []
        for ref_edges, test_edges in zip(edges["ref"], edges["test"]):
            for x in test_edges[(test_edges > start) & (test_edges < end)]:
                pairs.append(x - ref_edges[np.argmin(np.abs(ref_edges - x))])
        if not pairs:
            raise MeasurementError(f"no crossing between {start:.4g} and {end:.4g} s")
        if max(abs(p) for p in pairs) > period / 4:
            raise MeasurementError(f"crossings between {start:.4g} and {end:.4g} s moved by over a quarter period")
        shifts.append(float(np.mean(pairs)))
    return np.array(shifts)


def impulse_sensitivity(t_clean, clean, t_kicked, kicked, kicks, charge, q_max, settle=2.5):
    """The impulse sensitivity of a node at the phase of each charge kick: (phases, gammas).

    CLEAN and KICKED are lists of differential waveforms (one per stage) of two runs that differ only
    by kicks of CHARGE coulombs into the node at times KICKS. The phase shift of kick j is the change
    of the mean edge shift (kicked less clean) from the window before it to the window SETTLE cycles
    after it; an advance is a positive shift. A phase is the kick's time after the last rising
    crossing of KICKED[0], in cycles (0 to 1). gamma = phase shift (rad) * Q_MAX / CHARGE.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(clean) != len(kicked) or not clean:
        raise MeasurementError("clean and kicked runs need the same waveforms, at least one")
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0) or not (charge != 0 and q_max > 0):
        raise MeasurementError("impulse sensitivity needs rising kick times, a charge and a positive charge swing")
    rises = crossings(t_kicked, kicked[0], 0.0, "rise")
    if len(rises) < 3:
        raise MeasurementError("the kicked run does not oscillate")
    period = float(np.median(np.diff(rises)))
    if np.min(np.diff(kicks)) < (settle + 1) * period:
        raise MeasurementError("kicks must lie at least SETTLE + 1 cycles apart")
    end = min(t_clean[-1], t_kicked[-1]) - period / 4
    windows = [(kicks[0] - 2 * period, kicks[0] - period / 4)]
    windows += [(k + settle * period, nxt - period / 4) for k, nxt in zip(kicks, [*kicks[1:], end + period / 4])]
    if windows[0][0] < max(t_clean[0], t_kicked[0]) or windows[-1][1] - windows[-1][0] < period / 2:
        raise MeasurementError("the runs do not span a cycle before the first kick and half a cycle after the last")
    shifts = np.mean([edge_shifts(t_clean, c, t_kicked, k, windows) for c, k in zip(clean, kicked)], axis=0)
    advance = -2 * np.pi * np.diff(shifts) / period
    phases = []
    for k in kicks:
        before = rises[rises <= k]
        if not len(before):
            raise MeasurementError(f"no rising crossing before the kick at {k:.4g} s")
        phases.append(((k - before[-1]) / period) % 1.0)
    return np.array(phases), advance * q_max / charge


def periodic_fit(phases, values, harmonics):
    """Least-squares Fourier series of VALUES over PHASES (cycles): (dc, cosines, sines) to HARMONICS."""
    p, v = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if p.ndim != 1 or p.shape != v.shape or not (np.all(np.isfinite(p)) and np.all(np.isfinite(v))):
        raise MeasurementError("phases and values must be 1-D, paired and finite")
    if len(p) < 2 * harmonics + 2:
        raise MeasurementError(f"{len(p)} samples cannot fit {harmonics} harmonics")
    n = np.arange(1, harmonics + 1)
    basis = np.column_stack([np.ones_like(p), np.cos(2 * np.pi * np.outer(p, n)), np.sin(2 * np.pi * np.outer(p, n))])
    coeffs, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the phases do not spread over the cycle enough for the fit")
    return float(coeffs[0]), coeffs[1:harmonics + 1], coeffs[harmonics + 1:]


def periodic_eval(fit, phases):
    dc, cos, sin = fit
    n = np.arange(1, len(cos) + 1)
    arg = 2 * np.pi * np.outer(np.asarray(phases, dtype=float), n)
    return dc + np.cos(arg) @ cos + np.sin(arg) @ sin


def periodic_rms(fit):
    dc, cos, sin = fit
    return float(np.sqrt(dc ** 2 + (np.sum(cos ** 2) + np.sum(sin ** 2)) / 2))


def white_flicker(freqs, density):
    """White level W (unit^2/Hz) and flicker coefficient F (unit^2) of a noise density table, S = W + F/f.

    DENSITY is in unit/sqrt(Hz), as ngspice's .noise writes it. Each point counts by its relative
    error; a fit with a negative part, or a table that is short, unsorted or not positive, is an error.
    """
    f, d = _series(freqs, density)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(d <= 0):
        raise MeasurementError("a noise table needs three or more rising positive frequencies and positive densities")
    s = d ** 2
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    tiny = 1e-9 * float(np.max(s))
    if white < -tiny or flicker < -tiny * f[0]:
        raise MeasurementError(f"the table is no white plus flicker noise (W {white:.3g}, F {flicker:.3g})")
    worst = float(np.max(np.abs((max(white, 0) + max(flicker, 0) / f) / s - 1)))
    if worst > 0.2:
        raise MeasurementError(f"white plus flicker noise misses the table by {worst:.0%}")
    return max(float(white), 0.0), max(float(flicker), 0.0)


def band_rms(freqs, density, f_low, f_high):
    """Root of the integral of DENSITY squared from F_LOW to F_HIGH, each segment a power law."""
    f, d = _series(freqs, density)
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(d <= 0):
        raise MeasurementError("the table needs rising positive frequencies and positive densities")
    if not (f[0] <= f_low < f_high <= f[-1] * (1 + 1e-12)):
        raise MeasurementError(f"the table does not span {f_low:g} to {f_high:g} Hz")
    grid = np.unique(np.concatenate([[f_low, f_high], f[(f > f_low) & (f < f_high)]]))
    s = np.exp(np.interp(np.log(grid), np.log(f), np.log(d ** 2)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid, grid[1:], s, s[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        total += s0 * f0 * np.log(f1 / f0) if abs(slope + 1) < 1e-9 else s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def _bias_point_arrays(gamma_p, gamma_n, *densities):
    """The two sensitivities and the noise densities at each bias point, checked alike."""
    arrays = [np.asarray(a, dtype=float) for a in (gamma_p, gamma_n, *densities)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 2:
        raise MeasurementError("each quantity needs one value per bias point, two or more")
    if not all(np.all(np.isfinite(a)) for a in arrays) or any(np.any(a < 0) for a in arrays[2:]):
        raise MeasurementError("noise densities must be finite and not negative")
    return arrays


def cyclostationary_white(gamma_p, gamma_n, s_p, s_n, s_diff):
    """Cycle average of Gamma' S Gamma for a node pair: the white noise that a stage's nodes turn into phase.

    At each bias point, S_P and S_N are the noise current densities squared into the two nodes and
    S_DIFF that of their difference (A^2/Hz), which gives the correlation; GAMMA_P and GAMMA_N are
    the nodes' sensitivities there.
    """
    gp, gn, sp, sn, sd = _bias_point_arrays(gamma_p, gamma_n, s_p, s_n, s_diff)
    cross = (sp + sn - sd) / 2
    if np.any(np.abs(cross) > np.sqrt(sp * sn) * 1.01 + 1e-40):
        raise MeasurementError("the difference's noise is not consistent with the nodes' own")
    return float(np.mean(gp ** 2 * sp + gn ** 2 * sn + 2 * gp * gn * cross))


FLICKER_DIGITS = 1e-6            # relative rounding of the noise densities as the .noise run prints them


def cyclostationary_flicker(gamma_p, gamma_n, a_p, a_n, a_diff):
    """(cycle mean of Gamma . h)^2 for one device's flicker source, whose slow noise only the mean turns into phase.

    A_P, A_N and A_DIFF are the device's flicker densities (A/sqrt(Hz) at one frequency) into the two
    nodes and into their difference at each bias point; their relation gives the sign of the
    injection into the second node against the first. The device injects into the node that carries
    more of its noise over the cycle with one sign throughout (its drain or source is on that node).
    """
    gp, gn, ap, an, ad = _bias_point_arrays(gamma_p, gamma_n, a_p, a_n, a_diff)
    product = ap * an
    excess = ap ** 2 + an ** 2 - ad ** 2
    # Where one node takes almost none of the device's noise, the densities' printed digits leave the
    # excess undecided against so small a product; the check allows that rounding, since that node's
    # share then carries no weight.
    if np.any(np.abs(excess) > 1.05 * 2 * product + FLICKER_DIGITS * (ap ** 2 + an ** 2 + ad ** 2)):
        raise MeasurementError("the difference's noise is not consistent with the nodes' own")
    sign = np.clip(np.divide(excess, 2 * product, out=np.zeros_like(ap), where=product > 0), -1, 1)
    if np.mean(ap) >= np.mean(an):
        effect = gp * ap + gn * sign * an
    else:
        effect = gn * an + gp * sign * ap
    return float(np.mean(effect) ** 2)


def kick_capacitance(t_ref, ref, t_test, test, kicks, charge, width, lags):
    """Capacitance of a kicked node: CHARGE over the median voltage step that each kick leaves on it.

    REF and TEST are the node's voltage in the runs without and with kicks; before kick j the kicked
    run lags by LAGS[j] seconds, so the step is TEST(t) - REF(t - lag), read at its largest within
    WIDTH after the kick's start. A step of the wrong sign is an error.
    """
    t_ref, ref = _series(t_ref, ref)
    t_test, test = _series(t_test, test)
    kicks, lags = np.asarray(kicks, dtype=float), np.asarray(lags, dtype=float)
    if kicks.shape != lags.shape or len(kicks) < 1 or charge == 0 or not width > 0:
        raise MeasurementError("each kick needs its lag, and the charge and width must not be zero")
    steps = []
    for kick, lag in zip(kicks, lags):
        times = np.linspace(kick - width / 2, kick + width, 61)
        if times[0] < max(t_ref[0], t_test[0]) + abs(lag) or times[-1] > min(t_ref[-1], t_test[-1]) - abs(lag):
            raise MeasurementError(f"the runs do not span the kick at {kick:.4g} s")
        step = np.interp(times, t_test, test) - np.interp(times - lag, t_ref, ref)
        steps.append(float(step[np.argmax(np.abs(step))]))
    step = float(np.median(steps))
    if step * charge <= 0:
        raise MeasurementError("the kicks move the node against their charge")
    return charge / step


def bias_gains(first, second):
    """Gains (Hz/V) of the frequency from two bias lines, from two runs that each move both lines.

    FIRST and SECOND are (change of line 1, change of line 2, change of frequency) of two runs
    against one without the change. Runs that move the lines alike cannot separate the gains.
    """
    rows = np.array([first, second], dtype=float)
    if rows.shape != (2, 3) or not np.all(np.isfinite(rows)):
        raise MeasurementError("each run needs two finite line changes and a frequency change")
    lines, df = rows[:, :2], rows[:, 2]
    if np.linalg.cond(lines) > 1e3:
        raise MeasurementError("the two runs move the bias lines too much alike to separate their gains")
    return tuple(float(g) for g in np.linalg.solve(lines, df))


def parabola_crossing(volts, freqs, target):
    """Control voltage and local gain where the parabola through three tuning points reaches TARGET.

    The crossing must be the only one within 50 mV of the points; a curve that falls there is an error.
    """
    v, f = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if v.shape != (3,) or f.shape != (3,) or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasurementError("the parabola needs three finite voltages and frequencies")
    if np.any(np.diff(v) <= 0) or not math.isfinite(target):
        raise MeasurementError("the voltages must rise and the target be finite")
    coeffs = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots(coeffs - np.array([0, 0, target])) if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))]
    inside = [r for r in roots if v[0] - 0.05 <= r <= v[-1] + 0.05]
    if len(inside) != 1:
        raise MeasurementError(f"the tuning parabola reaches {target:g} Hz at {len(inside)} points near the window")
    slope = float(np.polyval(np.polyder(coeffs), inside[0]))
    if slope <= 0:
        raise MeasurementError("the tuning falls at the crossing")
    return float(inside[0]), slope


def white_flicker_bound(freqs, density, f_low, f_high):
    """White level W and flicker coefficient F whose W + F/f lies on or above a noise table from F_LOW to F_HIGH.

    W is the table's least density squared there and F the largest (S - W) * f, so the bound
    touches the table at its floor and at one point below; a table that is white plus flicker noise
    gives back its own W and F, to within F / F_HIGH. DENSITY is in unit/sqrt(Hz).
    """
    f, d = _series(freqs, density)
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(d <= 0):
        raise MeasurementError("a noise table needs rising positive frequencies and positive densities")
    inside = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3 or f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise MeasurementError(f"the table does not cover {f_low:g} to {f_high:g} Hz with three points or more")
    s, fi = d[inside] ** 2, f[inside]
    white = float(s.min())
    return white, float(np.max((s - white) * fi))


FILTER_FIT_TOLERANCE = 0.01     # largest miss of the fitted admittance at any point, of its magnitude


def loop_filter(freqs, impedance):
    """R, C1, C2 (ohm, farad) and G (siemens) of R in series with C1, C2 across, from the impedance
    (ohm, complex) at FREQS.

    Y = 1/Z = G + jwC2 + jwC1/(1 + jwRC1), G the leakage of whatever else holds the node. For a
    given tz = R*C1, Y is linear in G, C2 and C1: least squares in each point's relative error,
    then the tz that leaves the least. Start: C1 + C2 from Im(Y)/w at the sweep's low end, C2 at
    its top, tz where Im(Y)/w is halfway between. The sweep must reach a decade below the zero
    and a decade above the pole, and the fit must meet every point within FILTER_FIT_TOLERANCE.
    """
    from scipy.optimize import minimize_scalar

    f = np.asarray(freqs, dtype=float)
    z = np.asarray(impedance, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape:
        raise MeasurementError(f"frequencies and impedances must be 1-D and of one length, not {f.shape} and {z.shape}")
    if len(f) < 8:
        raise MeasurementError("a filter's impedance needs at least eight frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise MeasurementError("the impedance table holds a non-finite value")
    if f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(z == 0):
        raise MeasurementError("a filter's impedance needs rising positive frequencies and no zero impedance")
    w = 2 * math.pi * f
    y = 1 / z
    c = y.imag / w
    ct, c2 = float(c[0]), float(c[-1])
    if not (c2 > 0 and ct > c2 * (1 + 2 * FILTER_FIT_TOLERANCE)):
        raise MeasurementError(f"the capacitance falls from {ct:.4g} F to {c2:.4g} F over the sweep: no C1 in series with R")
    halfway = int(np.argmin(np.abs(c - (ct + c2) / 2)))
    tz0 = 1 / w[halfway]

    def solve(log_tz):
        tz = math.exp(log_tz)
        basis = np.column_stack([np.ones_like(w), 1j * w, 1j * w / (1 + 1j * w * tz)]).astype(complex)
        scale = 1 / np.abs(y)
        a = basis * scale[:, None]
        a = np.vstack([a.real, a.imag])
        b = np.concatenate([(y * scale).real, (y * scale).imag])
        values, *_ = np.linalg.lstsq(a, b, rcond=None)
        miss = np.abs(basis @ values - y) * scale
        return values, miss

    best = minimize_scalar(lambda x: float(np.sum(solve(x)[1] ** 2)),
                           bounds=(math.log(tz0) - math.log(30), math.log(tz0) + math.log(30)), method="bounded",
                           options={"xatol": 1e-7})
    (g, c2, c1), miss = solve(best.x)
    tz = math.exp(best.x)
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError(f"the fit gives C1 {c1:.4g} F and C2 {c2:.4g} F, not both positive")
    r = tz / c1
    tp = tz * c2 / (c1 + c2)
    if not (f[0] * 10 <= 1 / (2 * math.pi * tz) and f[-1] >= 10 / (2 * math.pi * tp)):
        raise MeasurementError(f"the sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not reach a decade past the zero "
                               f"{1 / (2 * math.pi * tz):.3g} Hz and the pole {1 / (2 * math.pi * tp):.3g} Hz")
    if np.max(miss) > FILTER_FIT_TOLERANCE:
        raise MeasurementError(f"the impedance is not R in series with C1 and C2 across: the fit misses one point "
                               f"by {100 * np.max(miss):.2g} %")
    return float(r), float(c1), float(c2), float(g)
