"""klockring's loop in the phase domain: the plant the logic closes, calibration, noise and lock."""

import bisect
import math

from model import design
from model.loop import Filter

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

    def slope(self, v):
        """Local Kvco, Hz/V: the slope of the segment holding V (zero beyond the ends)."""
        volts, hz = self.volts, self.hz
        if v < volts[0] or v > volts[-1]:
            return 0.0
        k = min(max(bisect.bisect_right(volts, v), 1), len(volts) - 1)
        return (hz[k] - hz[k - 1]) / (volts[k] - volts[k - 1])


def as_curves(curves):
    if not curves:
        raise ValueError("no tuning curves given")
    return {int(band): c if isinstance(c, Curve) else Curve(*c) for band, c in curves.items()}


class Plant:
    """Pump, filter, oscillator and divider, advanced one reference period at a time.

    The filter is solved in closed form: the charge Q = C1*vz + C2*vctrl ramps with the pump
    current and the difference d = vctrl - vz relaxes with tp = R*C1*C2/(C1 + C2) towards
    i*tp/C2. The oscillator's phase is the integral of the curve's frequency over that voltage.
    """

    def __init__(self, curves, vdd=design.VDD_NOMINAL, rscale=1.0, cscale=1.0, fref=design.FREF_HZ,
                 filt=None, iu=None):
        self.curves = as_curves(curves)
        self.vdd, self.fref = vdd, fref
        self.filt = (filt if filt is not None else Filter(R_FILTER, C1_FILTER, C2_FILTER)).scaled(rscale, cscale)
        self.iu = iu if iu is not None else pump_unit(vdd, rscale)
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

        # A rising cp_en frees the PFD this long after the period's reference edge; at 0 it sees
        # that edge. Released next to an edge, the PFD can take the first pair in the wrong order.
        self.release = 0.0

        # state
        self.vctrl = self.vz = vmid
        self.osc_phase = 0.0
        self.pfd = 0
        self._running = False

    @property
    def icp(self):
        return self.iu * (8 + self.code)

    def frequency(self, volts=None):
        return self.freq_scale * self.curves[self.band](self.vctrl if volts is None else volts)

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
        period = 1 / self.fref
        f = self.filt
        if self.pre_en:
            self.vctrl = self.vz = self.taps[self.pre_sel & 3]

        # PFD reset released this period: edges before the release are not seen
        running = bool(self.cp_en) and (self._running or self.release <= 0)
        if not running:
            self.pfd = 0
        else:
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
