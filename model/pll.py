"""klockring's loop in the phase domain: the plant the logic closes, calibration, noise and lock."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model import design, measure
from model.loop import Centring, Filter, Loop

R_FILTER, C1_FILTER, C2_FILTER = 3.6e3, 30e-12, 1.9e-12

# Gauss-Legendre nodes and weights on [0, 1], eight points
_GAUSS = [(0.0198550717512319, 0.0506142681451881), (0.1016667612931866, 0.1111905172266872),
          (0.2372337950418355, 0.1568533229389436), (0.4082826787521751, 0.1813418916891810),
          (0.5917173212478249, 0.1813418916891810), (0.7627662049581645, 0.1568533229389436),
          (0.8983332387068134, 0.1111905172266872), (0.9801449282487681, 0.0506142681451881)]


def design_filter(rscale=1.0, cscale=1.0):
    return Filter(R_FILTER, C1_FILTER, C2_FILTER).scaled(rscale, cscale)


def pump_unit(vdd=design.VDD_NOMINAL, rscale=1.0):
    """The pump's unit current: a fraction of vdd across a resistor of the filter's kind."""
    return design.IU_NOMINAL * vdd / design.VDD_NOMINAL / rscale


class Curve:
    """One band's tuning, piecewise linear, held at its end values outside the given points."""

    def __init__(self, volts, hz):
        self.volts, self.hz = [float(v) for v in volts], [float(f) for f in hz]
        if len(self.volts) < 2 or len(self.volts) != len(self.hz):
            raise ValueError("a tuning curve needs at least two points, as many volts as frequencies")
        if any(b <= a for a, b in zip(self.volts, self.volts[1:])):
            raise ValueError("a tuning curve's volts must rise strictly")
        if not all(f > 0 and math.isfinite(f) for f in self.hz):
            raise ValueError("a tuning curve's frequencies must be positive and finite")

    def __call__(self, v):
        volts, hz = self.volts, self.hz
        if v <= volts[0]:
            return hz[0]
        if v >= volts[-1]:
            return hz[-1]
        k = bisect.bisect_right(volts, v)
        x0, x1 = volts[k - 1], volts[k]
        return hz[k - 1] + (hz[k] - hz[k - 1]) * (v - x0) / (x1 - x0)


def as_curves(curves):
    if not curves:
        raise ValueError("no tuning curves given")
    return {int(band): c if isinstance(c, Curve) else Curve(*c) for band, c in curves.items()}


def checked_centring(centring, bands):
    """CENTRING (model/loop.py: Centring) or None, with a trim step for each of BANDS."""
    if centring is None:
        return None
    if not isinstance(centring, Centring):
        raise ValueError(f"the centring path must be a Centring, not {centring!r}")
    for band in bands:
        centring.step_for(band)
    return centring


def loaded_filter(filt, centring):
    return filt if centring is None else centring.loaded(filt)


class TrimLag:
    """The trim code as the fixed legs see it, behind the V-to-I's reference filter: a first-order lag
    of time constant TAU, advanced one reference period at a time with the code held over it."""

    def __init__(self, tau, level=design.TRIM_PRESET, fref=design.FREF_HZ):
        if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
            raise ValueError(f"the reference filter's time constant {tau!r} is not a positive time")
        if not (isinstance(fref, (int, float)) and math.isfinite(fref) and fref > 0):
            raise ValueError(f"reference frequency {fref!r} is not a positive frequency")
        if not math.isfinite(level):
            raise ValueError(f"trim level {level!r} is not finite")
        self.tau = float(tau)
        self.level = float(level)
        self._decay = math.exp(-1 / (fref * tau))

    def advance(self, code):
        """One reference period with CODE at the filter's input; the level at its end."""
        if not math.isfinite(code):
            raise ValueError(f"trim code {code!r} is not finite")
        self.level = code + (self.level - code) * self._decay
        return self.level


class Plant:
    """Pump, filter, oscillator and divider, advanced one reference period at a time.

    The filter is solved in closed form: the charge Q = C1*vz + C2*vctrl ramps with the pump
    current and the difference d = vctrl - vz relaxes with tp = R*C1*C2/(C1 + C2) towards
    i*tp/C2. The oscillator's phase is the integral of the curve's frequency over that voltage.
    FILT is the filter at the corner, as measured; without it, the design's scaled by RSCALE and CSCALE.
    CENTRING (model/loop.py: Centring) scales the frequency by the trim code TRIM and puts the
    comparator's inputs on vctrl; the logic sets TRIM as it sets the band and the pump code.
    """

    def __init__(self, curves, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, fref=design.FREF_HZ,
                 filt=None, iu=None, centring=None):
        self.curves = as_curves(curves)
        self.vdd, self.fref = vdd, fref
        self.centring = checked_centring(centring, self.curves)
        self.filt = loaded_filter(filt if filt is not None else design_filter(rscale, cscale), self.centring)
        if not (self.filt.r > 0 and self.filt.c1 > 0 and self.filt.c2 > 0):
            raise ValueError("the plant's filter needs a positive R, C1 and C2")
        self.iu = iu if iu is not None else pump_unit(vdd, rscale)
        if not self.iu > 0:
            raise ValueError(f"pump unit current {self.iu} is not positive")
        v1, vmid, v2 = design.presets(vdd)
        self.taps = (vmid, v1, v2, vmid)

        # inputs
        self.band = min(4, max(self.curves))
        self.code = 4
        self.ndiv = design.N_RESET
        self.cp_en = 0
        self.pre_en = 1
        self.pre_sel = 0
        self.freq_scale = 1.0
        self.trim = design.TRIM_PRESET

        # A rising cp_en frees the PFD this long after the period's reference edge; at 0 it sees
        # that edge. Released next to an edge, the PFD can take the first pair in the wrong order.
        self.release = 0.0

        # state
        self.vctrl = self.vz = vmid
        self.osc_phase = 0.0
        self.pfd = 0
        self._running = False
        self.slips = 0          # edges the running PFD dropped: an edge of the input it already leads with

    @property
    def icp(self):
        return self.iu * (8 + self.code)

    def frequency(self, volts=None):
        f = self.freq_scale * self.curves[self.band](self.vctrl if volts is None else volts)
        return f if self.centring is None else f * self.centring.scale(self.band, self.trim)

    def comparator(self):
        """(hi, lo) of the window comparator on vctrl."""
        return Centring.comparator(self.vctrl, self.vdd)

    def place_divider(self, seconds):
        """Place the divider so that its next edge falls SECONDS after this period's reference edge,
        within one cycle of the divider at the present frequency."""
        if not (math.isfinite(seconds) and 0 < self.frequency() * seconds < self.ndiv):
            raise ValueError(f"the divider's next edge at {seconds!r} s lies outside its own cycle")
        self.osc_phase = self.ndiv - self.frequency() * seconds

    def set_start_error(self, seconds):
        """Place the divider so that its next edge falls SECONDS after the next reference edge."""
        period = 1 / self.fref
        if not -period < seconds < period:
            raise ValueError("a start error must lie within one reference period")
        ahead = seconds if seconds >= 0 else period + seconds
        if self.frequency() * ahead >= self.ndiv:
            raise ValueError("the oscillator is too fast for that start error")
        self.osc_phase = self.ndiv - self.frequency() * ahead

    def _voltage(self, q, d, i, t):
        """vctrl at T into a segment of constant pump current I from charge Q and difference D."""
        f = self.filt
        ct, tp = f.c1 + f.c2, f.tp
        d_end = i * tp / f.c2
        return (q + i * t + f.c1 * (d_end + (d - d_end) * math.exp(-t / tp))) / ct

    def _phase(self, q, d, i, t):
        """Oscillator cycles over the first T seconds of the segment."""
        if t <= 0:
            return 0.0
        return t * sum(w * self.frequency(self._voltage(q, d, i, x * t)) for x, w in _GAUSS)

    def _edge(self, q, d, i, remaining, span):
        """Time into the segment at which the oscillator completes REMAINING cycles, or None past SPAN."""
        if remaining <= 0:
            return 0.0
        if self._phase(q, d, i, span) < remaining:
            return None
        low, high = 0.0, span
        t = min(remaining / self.frequency(self._voltage(q, d, i, 0.0)), span)
        for _ in range(60):
            error = self._phase(q, d, i, t) - remaining
            if abs(error) < 1e-10:
                return t
            if error > 0:
                high = t
            else:
                low = t
            t -= error / self.frequency(self._voltage(q, d, i, t))
            if not low < t < high:
                t = 0.5 * (low + high)
        return t

    def period(self):
        """Advance one reference period: the fb edges' times after its reference edge, in seconds."""
        period = 1 / self.fref
        f = self.filt
        if not (int(self.ndiv) == self.ndiv and self.ndiv >= 1):
            raise ValueError(f"divide ratio {self.ndiv} is not a positive integer")
        if self.band not in self.curves:
            raise ValueError(f"band {self.band} has no tuning curve")
        if self.pre_en:
            self.vctrl = self.vz = self.taps[self.pre_sel & 3]

        # PFD reset released this period: edges before the release are not seen
        running = bool(self.cp_en) and (self._running or self.release <= 0)
        if not running:
            self.pfd = 0
        else:
            self.slips += self.pfd > 0
            self.pfd = 0 if self.pfd < 0 else 1
        release = None if running or not self.cp_en else min(self.release, period)

        edges, t = [], 0.0
        q = f.c1 * self.vz + f.c2 * self.vctrl
        d = self.vctrl - self.vz
        while True:
            i = 0.0 if self.pre_en or not running else self.pfd * self.icp
            span = (release if release is not None else period) - t
            step = self._edge(q, d, i, self.ndiv - self.osc_phase, span)
            if step is None:
                self.osc_phase += self._phase(q, d, i, span)
                q, d = self._advance(q, d, i, span)
                t += span
                if release is None:
                    break
                running, release = True, None
                continue
            q, d = self._advance(q, d, i, step)
            t += step
            edges.append(t)
            self.osc_phase = 0.0
            if running:
                self.slips += self.pfd < 0
                self.pfd = 0 if self.pfd > 0 else -1
        self._running = running

        if self.pre_en:
            self.vctrl = self.vz = self.taps[self.pre_sel & 3]
        else:
            ct = f.c1 + f.c2
            self.vctrl = (q + f.c1 * d) / ct
            self.vz = (q - f.c2 * d) / ct
        return edges

    def _advance(self, q, d, i, t):
        if self.pre_en:
            return q, d
        f = self.filt
        d_end = i * f.tp / f.c2
        q, d = q + i * t, d_end + (d - d_end) * math.exp(-t / f.tp)

        # pump compliance: vctrl stops at the rails
        ct = f.c1 + f.c2
        vctrl = (q + f.c1 * d) / ct
        if not 0.0 <= vctrl <= self.vdd:
            vz = (q - f.c2 * d) / ct
            vctrl = min(max(vctrl, 0.0), self.vdd)
            q, d = f.c1 * vz + f.c2 * vctrl, vctrl - vz
        return q, d


# Band search and gain calibration, as the logic makes them

@dataclass(frozen=True)
class Calibration:
    band: int
    dcount: float
    code: int
    cal_fail: bool
    v_lock: float          # from the V1 and V2 counts' straight line
    kvco_secant: float


def band_search(curves, n, vdd=design.VDD_NOMINAL, fref=design.FREF_HZ, freq_scale=1.0):
    """The band whose Vmid count is nearest the target among those whose V1..V2 span holds it, or None."""
    curves = as_curves(curves)
    v1, vmid, v2 = design.presets(vdd)
    target = n * fref
    held = [b for b, c in curves.items() if freq_scale * c(v1) <= target <= freq_scale * c(v2)]
    if not held:
        return None
    return min(held, key=lambda b: abs(freq_scale * curves[b](vmid) - target))


def calibrate(curves, n, vdd=design.VDD_NOMINAL, fref=design.FREF_HZ, freq_scale=1.0):
    """Band search, then code = round(CAL_K / dcount) - 8 from the counts at V1 and V2, clamped."""
    curves = as_curves(curves)
    band = band_search(curves, n, vdd, fref, freq_scale)
    if band is None:
        raise ValueError(f"band search: no band's V1..V2 span holds {n * fref / 1e9:.3f} GHz")
    v1, _, v2 = design.presets(vdd)
    f1, f2 = freq_scale * curves[band](v1), freq_scale * curves[band](v2)
    if not f2 > f1:
        raise ValueError(f"band {band} does not rise from V1 to V2")
    dcount = design.CAL_M * (f2 - f1) / (n * fref)
    raw = round(design.CAL_K / dcount) - 8
    code = min(max(raw, 0), design.PUMP_CODES - 1)
    kvco = (f2 - f1) / (v2 - v1)
    return Calibration(band, dcount, code, code != raw, v1 + (n * fref - f1) / kvco, kvco)


def lock_voltage(curve, target):
    """vctrl at which CURVE gives TARGET, or None when the curve never reaches it."""
    volts, hz = curve.volts, curve.hz
    for k in range(1, len(volts)):
        if min(hz[k - 1], hz[k]) <= target <= max(hz[k - 1], hz[k]) and hz[k] != hz[k - 1]:
            return volts[k - 1] + (target - hz[k - 1]) * (volts[k] - volts[k - 1]) / (hz[k] - hz[k - 1])
    return None


def kvco_at(curve, volts):
    """Local gain, Hz/V, the curve's gradient interpolated at VOLTS (as the oscillator bench gives it)."""
    curve = curve if isinstance(curve, Curve) else Curve(*curve)
    return float(np.interp(volts, curve.volts, np.gradient(curve.hz, curve.volts)))


# Loop figures after calibration

@dataclass(frozen=True)
class LoopPoint:
    n: int
    calibration: Calibration
    icp: float
    kvco: float            # local, at the lock voltage
    v_lock: float          # on the curve
    loop: Loop
    crossover_hz: float
    bw_hz: float
    pm_deg: float
    slow_tau_s: float

    @property
    def gain_over_n(self):
        return self.icp * self.kvco / self.n


def loop_point(curves, n, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
               filt=None, centring=None):
    curves = as_curves(curves)
    cal = calibrate(curves, n, vdd, fref)
    curve = curves[cal.band]
    v_lock = lock_voltage(curve, n * fref)
    if v_lock is None:
        raise ValueError(f"band {cal.band} never reaches {n * fref / 1e9:.3f} GHz")
    iu = iu if iu is not None else pump_unit(vdd, rscale)
    if not iu > 0:
        raise ValueError(f"pump unit current {iu} is not positive")
    icp = iu * (8 + cal.code)
    kvco = kvco_at(curve, v_lock)
    filt = loaded_filter(filt if filt is not None else design_filter(rscale, cscale), checked_centring(centring, curves))
    loop = Loop(icp, kvco, n, filt, fref)
    return LoopPoint(n, cal, icp, kvco, v_lock, loop, loop.crossover_hz(), loop.bandwidth_hz(),
                     loop.phase_margin_deg(), loop.slow_time_constant())


def loop_figures(curves, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
                 ratios=range(design.N_MIN, design.N_MAX + 1), filt=None, centring=None):
    """Bandwidth, margin and the calibrated pump at every ratio: {n: LoopPoint}."""
    return {n: loop_point(curves, n, vdd, rscale, cscale, iu, fref, filt, centring) for n in ratios}


def local_gain(curve, volts):
    """Local gain, Hz/V, at VOLTS: the slope there of the parabola through the curve's three sampled
    points nearest it (the secant of a two-point curve). A three-point curve (V1, Vmid, V2) thus gives
    its end slopes by the parabola, not the one-sided differences that kvco_at takes."""
    curve = curve if isinstance(curve, Curve) else Curve(*curve)
    v, f = np.array(curve.volts), np.array(curve.hz)
    if not (math.isfinite(volts) and v[0] <= volts <= v[-1]):
        raise ValueError(f"{volts} V lies outside the sampled curve, {v[0]:.4f} to {v[-1]:.4f} V")
    if len(v) == 2:
        return float((f[1] - f[0]) / (v[1] - v[0]))
    first = int(np.argmin(np.abs(v[1:-1] - volts)))
    coeffs = np.polyfit(v[first:first + 3], f[first:first + 3], 2)
    return float(np.polyval(np.polyder(coeffs), volts))


def window_points(curves, n, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
                  filt=None, centring=None):
    """The loop with its lock forced to each end of the calibrated span, at the local gain there and
    the code from calibration: {'low': LoopPoint at V1, 'high': LoopPoint at V2}."""
    curves = as_curves(curves)
    cal = calibrate(curves, n, vdd, fref)
    iu = iu if iu is not None else pump_unit(vdd, rscale)
    if not iu > 0:
        raise ValueError(f"pump unit current {iu} is not positive")
    icp = iu * (8 + cal.code)
    filt = loaded_filter(filt if filt is not None else design_filter(rscale, cscale), checked_centring(centring, curves))
    v1, _, v2 = design.presets(vdd)
    out = {}
    for end, volts in (("low", v1), ("high", v2)):
        kvco = local_gain(curves[cal.band], volts)
        if not kvco > 0:
            raise ValueError(f"band {cal.band} does not rise at {volts:.4f} V")
        loop = Loop(icp, kvco, n, filt, fref)
        out[end] = LoopPoint(n, cal, icp, kvco, volts, loop, loop.crossover_hz(), loop.bandwidth_hz(),
                             loop.phase_margin_deg(), loop.slow_time_constant())
    return out


# Phase noise by source

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class RingNode:
    gamma_rms: float       # Hajimiri and Lee: phase shift (rad) = Gamma * dq / q_max
    gamma_dc: float
    q_max: float           # C
    white: float           # A^2/Hz, single-sided
    flicker: float = 0.0   # A^2, S(f) = flicker / f
    count: int = 1         # nodes alike


@dataclass(frozen=True)
class NoiseSources:
    ring: tuple = ()
    vtoi_white: float = 0.0        # V^2/Hz referred to vctrl
    vtoi_flicker: float = 0.0      # V^2, S(f) = flicker / f
    pump_white: float = 0.0        # A^2/Hz, both switches on
    pump_flicker: float = 0.0      # A^2
    pump_on_time: float = 0.0      # s each reference period in lock
    divider_dbc: float = None      # dBc/Hz floor at the PFD input
    reference_dbc: float = -150.0  # dBc/Hz floor, stated
    temperature_c: float = 25.0


# The centring path is no source. Its comparator is unclocked and reaches the loop only through the
# logic's decision, and its trim is static between steps (none at all while vctrl rests inside the
# comparator's thresholds); the trim DAC's resistors belong to the V-to-I's reference and its noise.
SOURCES = ("ring", "vtoi", "pump", "filter", "reference", "divider")


def edge_jitter_to_dbc(sigma_s, fref=design.FREF_HZ):
    """White floor, dBc/Hz, of edges with independent rms jitter SIGMA_S at rate FREF."""
    if not sigma_s > 0:
        raise ValueError("edge jitter must be positive")
    s_phi = (2 * math.pi * fref * sigma_s) ** 2 / (fref / 2)
    return 10 * math.log10(s_phi / 2)


def ring_phase_noise(nodes, f):
    """Free-running S_phi (rad^2/Hz, single-sided) of the ring: sum of Gamma^2 * S_i / (q_max^2 * w^2)."""
    f = np.asarray(f, dtype=float)
    w2 = (2 * math.pi * f) ** 2
    total = np.zeros_like(f)
    for node in nodes:
        values = (node.gamma_rms, node.gamma_dc, node.q_max, node.white, node.flicker)
        if not (all(math.isfinite(v) for v in values) and node.q_max > 0 and node.gamma_rms > 0
                and node.white >= 0 and node.flicker >= 0 and node.count >= 1):
            raise ValueError(f"ring node {node} is not a noise source")
        s_i = node.gamma_rms ** 2 * node.white + node.gamma_dc ** 2 * node.flicker / f
        total += node.count * s_i / (node.q_max ** 2 * w2)
    return total


@dataclass
class PhaseNoise:
    f: np.ndarray
    s_phi: dict             # rad^2/Hz at the output, single-sided, by source
    f_out: float
    band: tuple             # integration limits, Hz

    def dbc(self, source=None):
        s = self.total_s_phi() if source is None else self.s_phi[source]
        with np.errstate(divide="ignore"):
            return 10 * np.log10(s / 2)

    def total_s_phi(self):
        return sum(self.s_phi.values())

    def jitter_s(self, source=None):
        s = self.total_s_phi() if source is None else self.s_phi[source]
        inside = (self.f >= self.band[0]) & (self.f <= self.band[1])
        return math.sqrt(np.trapezoid(s[inside], self.f[inside])) / (2 * math.pi * self.f_out)

    def jitters(self):
        return {name: self.jitter_s(name) for name in self.s_phi}

    def to_json(self):
        """Spectra and jitter by source; a silent source's dBc/Hz is null."""
        def finite(values):
            return [float(v) if math.isfinite(v) else None for v in values]

        spectra = {name: finite(self.dbc(name)) for name in self.s_phi}
        jitter = {name: value * 1e12 for name, value in self.jitters().items()}
        return {"f_hz": self.f.tolist(), "f_out_hz": self.f_out, "band_hz": list(self.band),
                "dbc_hz": spectra | {"total": finite(self.dbc())},
                "jitter_ps": jitter | {"total": self.jitter_s() * 1e12}}


def phase_noise(loop, sources, f_out=None, f_low=10e3, f_high=100e6, points=2000, f=None):
    """Output phase noise of each source through its own loop transfer, and its rms jitter."""
    f_out = f_out if f_out is not None else loop.n * loop.fref
    f = np.logspace(math.log10(f_low), math.log10(f_high), points) if f is None else np.asarray(f, float)
    s = 2j * math.pi * f
    gain = loop.open_loop(f)
    error = 1 / (1 + gain)                         # oscillator-side sources
    closed = gain / (1 + gain)                     # reference-side sources, before the N
    to_phase = 2 * math.pi * loop.kv / s           # rad per volt at vctrl
    filt = loop.filt
    ct = filt.c1 + filt.c2

    # oscillator side
    out = {"ring": ring_phase_noise(sources.ring, f) * np.abs(error) ** 2}
    s_v = sources.vtoi_white + sources.vtoi_flicker / f
    out["vtoi"] = s_v * np.abs(to_phase * error) ** 2
    s_r = 4 * BOLTZMANN * (sources.temperature_c + 273.15) * filt.r
    resistor_to_vctrl = (filt.c1 / ct) / (1 + s * filt.tp)
    out["filter"] = s_r * np.abs(resistor_to_vctrl * to_phase * error) ** 2

    # pump: gated by its on-time in lock
    duty = sources.pump_on_time * loop.fref
    if not 0 <= duty <= 1:
        raise ValueError("the pump's on-time must lie within a reference period")
    s_i = duty * (sources.pump_white + sources.pump_flicker / f)
    out["pump"] = s_i * np.abs(filt.z(s) * to_phase * error) ** 2

    # reference and divider
    for name, floor in (("reference", sources.reference_dbc), ("divider", sources.divider_dbc)):
        s_in = np.zeros_like(f) if floor is None else np.full_like(f, 2 * 10 ** (floor / 10))
        out[name] = s_in * np.abs(loop.n * closed) ** 2
    for name, values in out.items():
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"the {name} spectrum is not finite")
    return PhaseNoise(f, out, f_out, (f_low, f_high))


# Lock detection and the time-domain loop

class LockDetector:
    """The logic's rule: D, fb edges less reference edges since cp_en, never cleared while the pump runs.

    Acquisition restarts its count whenever D leaves LOCK_TOLERANCE of its anchor; lock after
    LOCK_WINDOWS * LOCK_WINDOW_CYCLES cycles held. Locked, a move beyond LOL_THRESHOLD is loss of lock.
    """

    def __init__(self):
        self.difference = 0
        self.anchor = 0
        self.held = 0
        self.cycles = 0
        self.locked = False
        self.lost = False
        self.locked_cycle = None

    def step(self, fb_edges):
        self.cycles += 1
        self.difference += fb_edges - 1
        departure = self.difference - self.anchor
        if not self.locked:
            if abs(departure) > design.LOCK_TOLERANCE:
                self.anchor, self.held = self.difference, 0
                return False
            self.held += 1
            if self.held == design.LOCK_WINDOWS * design.LOCK_WINDOW_CYCLES:
                self.locked, self.anchor, self.locked_cycle = True, self.difference, self.cycles
        elif abs(departure) > design.LOL_THRESHOLD:
            self.locked, self.lost = False, True
        return self.locked


class TrimLogic:
    """The logic's trim: held at its preset while the loop is not running; in lock, one step from
    the comparator's outputs at the end of each trim period. A step past either end of the code is
    a range end, which the sequencer takes as a loss of lock."""

    def __init__(self, centring):
        self.path = centring
        self.code = centring.preset
        self.cycle = 0
        self.range_end = False

    def decide(self, hi, lo):
        move = Centring.direction(hi, lo)
        self.range_end = move != 0 and not 0 <= self.code + move <= self.path.top
        if not self.range_end:
            self.code += move
        return move

    def step(self, running, locked, hi, lo):
        """One reference cycle; the code."""
        self.range_end = False
        if not running:
            self.code, self.cycle = self.path.preset, 0
        elif not locked:
            self.cycle = 0
        else:
            self.cycle += 1
            if self.cycle == self.path.period_cycles:
                self.cycle = 0
                self.decide(hi, lo)
        return self.code


# cp_en is registered on the reference's rising edge, so the PFD leaves reset just after that edge
# and first sees whichever edge follows.
RELEASE_AFTER_EDGE = 1e-12


@dataclass
class LockRun:
    n: int
    band: int
    code: int
    tap: str
    start_volts: float
    start_error_s: float    # the first comparison after the release, fb less ref as the PFD pairs them
    lock_us: float          # from the end of calibration; None when the detector never declared lock or lost it
    lost: bool
    errors_s: np.ndarray    # fb less ref at each reference edge from the release
    vctrl: np.ndarray       # at each reference edge from the release
    settle_us: float        # from the end of calibration until the error stays within 10 ps; None when it never does
    slips: int = 0          # edges the PFD dropped


def edge_errors(ref_times, fb_times):
    """The nearest fb edge less each reference edge (NaN where no fb edge lies within a period)."""
    ref, fb = np.asarray(ref_times, float), np.asarray(fb_times, float)
    if len(fb) == 0:
        return np.full(len(ref), np.nan)
    right = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    left = np.clip(right - 1, 0, len(fb) - 1)
    chosen = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    errors = chosen - ref
    period = np.median(np.diff(ref)) if len(ref) > 1 else np.inf
    return np.where(np.abs(errors) <= period, errors, np.nan)


SETTLE_TOLERANCE = 10e-12       # s of phase error


def run_loop(plant, cycles, detector=None, until_lock=False, hold_after_lock=0, earlier_fb=(), settle_tolerance=None):
    """Release PLANT (cp_en up, preset off), its divider already placed, and run it.

    With UNTIL_LOCK the run ends HOLD_AFTER_LOCK cycles after the detector's lock, and with
    SETTLE_TOLERANCE not before the error has stayed within it over that many cycles, or at CYCLES.
    Returns the error at each reference edge (EARLIER_FB: fb edges before the first), vctrl at
    each reference edge and the detector.
    """
    period = 1 / plant.fref
    plant.pre_en, plant.cp_en = 0, 1
    detector = detector or LockDetector()
    fb_times, volts = list(earlier_fb), []
    stop = cycles
    for k in range(cycles):
        volts.append(plant.vctrl)
        edges = plant.period()
        fb_times.extend(k * period + t for t in edges)
        if detector.step(len(edges)) and until_lock and stop == cycles:
            stop = k + 1 + hold_after_lock
        if k + 1 >= stop:
            if settle_tolerance is None:
                break
            tail = edge_errors(period * np.arange(k + 1 - hold_after_lock, k + 1), fb_times)
            if np.all(np.abs(tail) <= settle_tolerance):
                break
    ref_times = period * np.arange(len(volts))
    return edge_errors(ref_times, fb_times), np.array(volts), detector


def settle_time(errors, period, tolerance=SETTLE_TOLERANCE):
    """From the first error until the errors stay within TOLERANCE; None when the last lies outside it."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(~(np.abs(errors) <= tolerance))[0]
    if not len(errors) or (len(outside) and outside[-1] == len(errors) - 1):
        return None
    return float(outside[-1] + 1) * period if len(outside) else 0.0


def slowest(runs):
    """The run that locked last; one that never locked is slower than any."""
    if not runs:
        raise ValueError("no lock runs to compare")
    return max(runs, key=lambda run: math.inf if run.lock_us is None else run.lock_us)


def worst_start(runs):
    """The run that dropped the most edges, of those the one that locked last, and of those the one
    that settled last; one that never locked or never settled is later than any."""
    if not runs:
        raise ValueError("no lock runs to compare")
    return max(runs, key=lambda run: (run.slips, math.inf if run.lock_us is None else run.lock_us,
                                      math.inf if run.settle_us is None else run.settle_us))


def preset_plant(curves, n, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
                 release=RELEASE_AFTER_EDGE, filt=None, centring=None):
    """The plant at the end of calibration, held at the preset tap nearest the interpolated lock
    voltage with the pump off and the trim at its preset: (plant, calibration, tap)."""
    curves = as_curves(curves)
    cal = calibrate(curves, n, vdd, fref)
    tap = design.nearest_tap(cal.v_lock, vdd)
    plant = Plant(curves, vdd, rscale, cscale, fref, filt=filt, iu=iu, centring=centring)
    plant.band, plant.code, plant.ndiv, plant.release = cal.band, cal.code, n, release
    plant.pre_sel = {"vmid": 0, "v1": 1, "v2": 2}[tap]
    plant.pre_en, plant.cp_en = 1, 0
    plant.period()
    return plant, cal, tap


# Starts across the first comparison's range, at each ratio. Against 1024 starts on the measured
# blocks of the sign-off run of commit 59544b8 (each band carried on to vdd at 1.12 times its V2
# frequency), 64 gave the same most dropped edges from the tap and from vdd at every ratio and
# corner, and the slowest lock and settling within one reference cycle; 32 missed an edge once.
START_COUNT = 64


def first_comparisons(plant, count=START_COUNT):
    """COUNT first comparisons evenly over all that the release can give PLANT (preset off, its
    frequency held): fb's first edge anywhere in one divider cycle after the release, so fb leads by
    up to a reference period less the release, or lags by as much as its cycle exceeds the period."""
    if not (isinstance(count, int) and count >= 1):
        raise ValueError(f"{count!r} is not a count of starts")
    period, cycle = 1 / plant.fref, plant.ndiv / plant.frequency()
    return [plant.release + (k + 0.5) / count * cycle - period for k in range(count)]


def lock_time(curves, n, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
              start_error_s=None, start_volts=None, max_cycles=1500, release=RELEASE_AFTER_EDGE, filt=None,
              centring=None, starts=START_COUNT):
    """From the end of calibration: the preset tap nearest the interpolated lock voltage held
    through the sequencer's preset wait, then preset and PFD reset released together with the
    first comparison START_ERROR_S, until the detector declares lock and the error has stayed within
    SETTLE_TOLERANCE for a detector window.

    START_ERROR_S None runs STARTS first comparisons across their whole range and returns the
    slowest. START_VOLTS puts vctrl and C1's node there in place of the tap (design review R7:
    vdd). FILT and CENTRING as the plant takes them; the trim first steps a whole trim period after
    lock, past the end of the run.
    """
    if start_error_s is None:
        return slowest(lock_starts(curves, n, vdd, rscale, cscale, iu, fref, start_volts, max_cycles, release, filt,
                                   centring, starts))

    plant, cal, tap = preset_plant(curves, n, vdd, rscale, cscale, iu, fref, release, filt, centring)
    if start_volts is not None:
        plant.pre_en = 0
        plant.vctrl = plant.vz = start_volts
    volts = plant.vctrl
    period = 1 / fref
    first_edge = period + start_error_s
    if not first_edge > plant.release:
        raise ValueError(f"no release gives a first comparison of {start_error_s!r} s: fb's edge before the release")
    plant.place_divider(first_edge)
    earlier = [first_edge - plant.ndiv / plant.frequency()]
    errors, vctrl, detector = run_loop(plant, max_cycles, until_lock=True, earlier_fb=earlier,
                                       hold_after_lock=design.LOCK_WINDOW_CYCLES, settle_tolerance=SETTLE_TOLERANCE)
    wait = design.PRESET_WAIT_CYCLES * period
    held = detector.locked_cycle is not None and not detector.lost
    lock_us = (wait + detector.locked_cycle * period) * 1e6 if held else None
    settle = settle_time(errors, period)
    return LockRun(n, cal.band, cal.code, tap, volts, start_error_s, lock_us, detector.lost, errors, vctrl,
                   None if settle is None else (wait + settle) * 1e6, plant.slips)


def lock_starts(curves, n, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
                start_volts=None, max_cycles=1500, release=RELEASE_AFTER_EDGE, filt=None, centring=None,
                starts=START_COUNT):
    """lock_time from each of STARTS first comparisons across their whole range: [LockRun]."""
    plant, _, _ = preset_plant(curves, n, vdd, rscale, cscale, iu, fref, release, filt, centring)
    if start_volts is not None:
        plant.vctrl = plant.vz = start_volts
        plant.pre_en = 0
    return [lock_time(curves, n, vdd, rscale, cscale, iu, fref, error, start_volts, max_cycles, release, filt,
                      centring)
            for error in first_comparisons(plant, starts)]


def lock_times(curves, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None, fref=design.FREF_HZ,
               ratios=range(design.N_MIN, design.N_MAX + 1), **options):
    """{n: [LockRun]} over each ratio's starts; OPTIONS as lock_starts takes them."""
    return {n: lock_starts(curves, n, vdd, rscale, cscale, iu, fref, **options) for n in ratios}


# One trim step in lock

TRIM_LEAD_PERIODS = 200         # from the release to the step: the loop settled from a 10 ps start
TRIM_STEP_PERIODS = 400         # after the step: 1.6 us, over 20 of the fast loop's slowest time constants


@dataclass
class TrimStep:
    move: int
    phase_s: float          # largest |fb - ref| after the step
    excursion_v: float      # vctrl's largest move from its value before the step
    settled_v: float        # vctrl's move at the end, the lock voltage's
    overshoot_v: float      # vctrl past its settled move, in that move's direction
    departure: int          # largest move of the lock detector's difference from its value at the step
    lost: bool


def trim_step(curves, n, centring, move=1, trim=None, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None,
              fref=design.FREF_HZ, filt=None, freq_scale=1.0, periods=TRIM_STEP_PERIODS):
    """The trim moved by MOVE codes from TRIM (the preset by default) at a reference edge, the loop
    locked with band and code from calibration at the corner: the step's disturbance. The frequency
    steps at once; in the circuit the V-to-I's reference filter spreads it over 20 to 25 us."""
    if move not in (-1, 1):
        raise ValueError("the logic steps the trim by one code")
    plant, cal, _ = preset_plant(curves, n, vdd, rscale, cscale, iu, fref, filt=filt, centring=centring)
    if plant.centring is None:
        raise ValueError("a trim step needs the centring path")
    plant.trim = plant.centring.preset if trim is None else trim
    plant.freq_scale = freq_scale
    plant.centring.scale(cal.band, plant.trim + move)
    v_lock = lock_voltage(plant.curves[cal.band], n * fref / (freq_scale * plant.centring.scale(cal.band, plant.trim)))
    if v_lock is None:
        raise ValueError(f"band {cal.band} does not reach {n * fref / 1e9:.3f} GHz at trim {plant.trim}")
    plant.pre_en = 0
    plant.vctrl = plant.vz = v_lock
    plant.set_start_error(10e-12)
    plant.cp_en = 1

    period = 1 / fref
    detector = LockDetector()
    fb_times, volts, departure = [], [], 0
    for k in range(TRIM_LEAD_PERIODS + periods):
        if k == TRIM_LEAD_PERIODS:
            anchor, v_before = detector.difference, plant.vctrl
            plant.trim += move
        volts.append(plant.vctrl)
        edges = plant.period()
        fb_times.extend(k * period + t for t in edges)
        detector.step(len(edges))
        if k >= TRIM_LEAD_PERIODS:
            departure = max(departure, abs(detector.difference - anchor))
    volts.append(plant.vctrl)

    errors = edge_errors(period * np.arange(len(volts) - 1), fb_times)[TRIM_LEAD_PERIODS:]
    moves = np.array(volts[TRIM_LEAD_PERIODS:]) - v_before
    settled = float(moves[-1])
    sign = 1.0 if settled >= 0 else -1.0
    lost = bool(np.any(np.isnan(errors))) or departure > design.LOL_THRESHOLD
    return TrimStep(move, float(np.nanmax(np.abs(errors))) if not np.all(np.isnan(errors)) else math.inf,
                    float(np.max(np.abs(moves))), settled, max(0.0, float(np.max(sign * moves)) - abs(settled)),
                    departure, lost)


# From a given start, for the comparison with the transistor loop

def phase_errors(cycles, n, code, start_volts, start_error_s, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0,
                 curve=None, kvco=None, v_lock=None, iu=None, fref=design.FREF_HZ, release=None):
    """fb less ref (s) at each of CYCLES reference edges from the release, the first at the release,
    paired as the three-state PFD pairs them (model/measure.py: pfd_errors).

    The oscillator is the band's CURVE (volts, hz), or a straight line of gain KVCO through
    N * fref at V_LOCK. vctrl and C1's node start at START_VOLTS, the divider at START_ERROR_S.
    RELEASE (s after a reference edge) is when the PFD leaves reset; it then takes the next
    reference edge, a period after that one, and the first fb edge after the release. It defaults
    to half a period. A release at 0 sees the reference edge itself, so fb can only lag there.
    """
    if (curve is None) == (kvco is None):
        raise ValueError("give either the band's curve or a gain with its lock voltage")
    if curve is None:
        if v_lock is None or not kvco > 0:
            raise ValueError("a straight-line oscillator needs a positive gain and its lock voltage")
        target = n * fref
        volts = [0.0, vdd]
        hz = [max(target + kvco * (v - v_lock), 0.01 * target) for v in volts]
        curve = (volts, hz)
    plant = Plant({0: curve}, vdd, rscale, cscale, fref, iu=iu)
    plant.band, plant.code, plant.ndiv = 0, code, n
    plant.release = 0.5 / fref if release is None else release
    plant.pre_en = 0
    plant.vctrl = plant.vz = start_volts
    period = 1 / fref
    if not 0 <= plant.release < period:
        raise ValueError(f"the release {plant.release!r} must lie within the period after a reference edge")
    if plant.release > 0:
        # the first fb edge after the release pairs with the next reference edge, at Tref + error
        f, first = plant.frequency(), period + start_error_s
        plant.osc_phase = (-f * first) % n
        if not first - n / f <= plant.release < first:
            raise ValueError("the start error puts the first fb edge on the wrong side of the release")
        periods, seen_from = cycles + 1, plant.release
    else:
        if start_error_s < 0:
            raise ValueError("a PFD released before the reference edge takes a leading fb edge out of order")
        plant.set_start_error(start_error_s)
        periods, seen_from = cycles, -0.5 * period
    plant.pre_en, plant.cp_en = 0, 1
    fb_times = []
    for k in range(periods + 1):
        fb_times.extend(k * period + t for t in plant.period())
    try:
        _, errors, _ = measure.pfd_errors(period * np.arange(periods + 1), fb_times, seen_from)
    except measure.MeasurementError as error:
        raise ValueError(f"the model's PFD paired no edges: {error}") from None
    if len(errors) < cycles:
        raise ValueError(f"the model's PFD paired {len(errors)} reference edges, not {cycles}")
    return errors[:cycles]


# One corner's figures from its measured blocks

@dataclass
class CornerFigures:
    loop: dict              # {n: LoopPoint}
    lock: dict              # {n: [LockRun]} from the preset tap, every start
    rail_start: dict        # {n: [LockRun]} from vctrl at vdd, every start
    noise: PhaseNoise       # at N_MAX, 4.5 GHz


def missing_sources(sources):
    missing = []
    if not sources.ring:
        missing.append("ring nodes")
    if not sources.vtoi_white > 0:
        missing.append("V-to-I noise")
    if not (sources.pump_white > 0 and sources.pump_on_time > 0):
        missing.append("pump noise and its on-time")
    if sources.divider_dbc is None:
        missing.append("divider noise")
    if sources.reference_dbc is None:
        missing.append("reference floor")
    return missing


def corner_figures(curves, sources, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, iu=None,
                   fref=design.FREF_HZ, ratios=range(design.N_MIN, design.N_MAX + 1), filt=None, centring=None,
                   lock_curves=None, starts=START_COUNT):
    """Loop figures, lock runs and phase noise of one corner; every noise source must be given.
    FILT is the corner's measured filter; without it, the design's scaled by RSCALE and CSCALE.
    CENTRING (model/loop.py: Centring) puts the comparator's inputs on vctrl, or None. The lock runs
    take LOCK_CURVES, the tuning up to vdd where it was measured, or CURVES; calibration reads both
    alike at V1 and V2."""
    missing = missing_sources(sources)
    if missing:
        raise ValueError("phase noise needs every source: missing " + ", ".join(missing))
    loop = loop_figures(curves, vdd, rscale, cscale, iu, fref, ratios, filt, centring)
    lock_curves = curves if lock_curves is None else lock_curves
    options = dict(filt=filt, centring=centring, starts=starts)
    lock = lock_times(lock_curves, vdd, rscale, cscale, iu, fref, ratios, **options)
    rail = lock_times(lock_curves, vdd, rscale, cscale, iu, fref, ratios, start_volts=vdd, **options)
    noise = phase_noise(loop[max(ratios)].loop, sources)
    return CornerFigures(loop, lock, rail, noise)
