"""The charge-pump loop in the phase domain: its open-loop gain, closed-loop bandwidth and phase
margin, and the passive filter that sets them.

Phases are in cycles, so the oscillator's gain KV is in Hz per volt and the phase detector and
pump give ICP amperes for a whole cycle of error (ICP / 2pi per radian):

    Z(s)  = (1 + s*tz) / (s*Ct*(1 + s*tp)),  tz = R*C1,  tp = R*C1*C2/(C1 + C2),  Ct = C1 + C2
    L(s)  = ICP * KV * Z(s) / (N * s) * exp(-s*Tref/2)        (the PFD samples once a reference period)
    H(s)  = L / (1 + L)                                        (closed loop, output phase over N * input)

With the centring path in place the oscillator's frequency is KV*vctrl + KT*vci, where the
integrator node vci follows dvci/dt = (GM/CI)*(vctrl - Vmid) through the reference filter's pole
tf = RF*CF. Seen from the fast loop the tuning gain becomes

    KV * (1 + P(s)),  P(s) = wu / (s*(1 + s*tf)),  wu = KT*GM / (CI*KV)   (the path's unity-gain frequency)

so L carries the factor 1 + P, and so does every noise source that appears as a voltage on vctrl.

The row `bandwidth` judges the -3 dB point of H, not the crossover of L (design-review R1), and
the phase margin includes the PFD's sampling lag pi*fc/fref (R2).
"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class Filter:
    r: float      # ohm
    c1: float     # farad, in series with r
    c2: float     # farad, across

    @property
    def tz(self):
        return self.r * self.c1

    @property
    def tp(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def z(self, s):
        return (1 + s * self.tz) / (s * (self.c1 + self.c2) * (1 + s * self.tp))

    def scaled(self, rscale, cscale):
        return Filter(self.r * rscale, self.c1 * cscale, self.c2 * cscale)


@dataclass(frozen=True)
class Centring:
    """The slow centring path, as the fast loop and the time-domain plant see it, at the corner."""

    kt: float               # Hz of frequency per volt of the integrator node vci
    gm: float               # siemens, the integrator's transconductance
    ci: float               # farad, the integrating capacitor
    low_hz: float           # Hz at fixed vctrl: the trim's range end below its preset (negative)
    high_hz: float          # Hz at fixed vctrl: the range end above its preset (positive)
    rf: float = 2e6         # ohm, the reference filter
    cf: float = 10e-12      # farad, the reference filter
    offset: float = 0.0     # volt, the integrator's input offset: vctrl settles at Vmid plus this

    def __post_init__(self):
        values = dataclasses.astuple(self)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ValueError(f"the centring path's parameters must be finite numbers: {self}")
        if not (self.kt > 0 and self.gm > 0 and self.ci > 0 and self.rf > 0 and self.cf > 0):
            raise ValueError("the centring path needs a positive KT, GM, CI, RF and CF (a negative one turns it "
                             "into positive feedback)")
        if not self.low_hz < 0 < self.high_hz:
            raise ValueError(f"the centring path's range ends {self.low_hz:g} and {self.high_hz:g} Hz must lie "
                             "below and above its preset, in that order")

    @property
    def rate(self):
        """Hz of trim per second, for each volt of vctrl - Vmid."""
        return self.kt * self.gm / self.ci

    @property
    def tf(self):
        return self.rf * self.cf

    def unity_gain_hz(self, kv):
        return self.rate / (kv * 2 * math.pi)

    def scaled(self, rscale, cscale):
        """Nominal values moved by the corner's passive spread."""
        return dataclasses.replace(self, rf=self.rf * rscale, cf=self.cf * cscale, ci=self.ci * cscale)

    def gain(self, s, kv):
        """P(s): the path's share of the tuning gain, against KV's own."""
        return self.rate / (kv * s * (1 + s * self.tf))

    def poles(self, kv):
        """Poles (rad/s) of the path's own loop, the fast loop taken as holding the frequency: 1 + P = 0."""
        return np.roots([self.tf, 1.0, self.rate / kv])

    def time_constant(self, kv):
        return 1 / float(np.min(np.abs(self.poles(kv).real)))


@dataclass(frozen=True)
class Loop:
    icp: float        # ampere
    kv: float         # Hz per volt
    n: int            # divide ratio
    filt: Filter
    fref: float = 250e6
    sampling: bool = True   # carry the PFD's lag exp(-s*Tref/2)
    centring: Centring = None

    def tuning(self, f):
        """1 + P: the tuning gain from vctrl over KV, with the centring path in place (1 without it)."""
        f = np.asarray(f, dtype=float)
        if self.centring is None:
            return np.ones_like(f)
        return 1 + self.centring.gain(2j * math.pi * f, self.kv)

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        gain = self.icp * self.kv * self.filt.z(s) / (self.n * s)
        if self.centring is not None:
            gain = gain * self.tuning(f)
        return gain * np.exp(-s / (2 * self.fref)) if self.sampling else gain

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def crossover_hz(self):
        return brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, self.fref)

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def poles(self):
        """Closed-loop poles in rad/s, without the sampling lag: roots of N*Ct*tp*s^3 + N*Ct*s^2 + G*tz*s + G,
        and with the centring path N*Ct*s^2*(1 + s*tp)*s*(1 + s*tf) + G*(1 + s*tz)*(s*(1 + s*tf) + wu)."""
        gain, ct = self.icp * self.kv, self.filt.c1 + self.filt.c2
        fast = [self.n * ct * self.filt.tp, self.n * ct, 0.0, 0.0]
        zero = [gain * self.filt.tz, gain]
        if self.centring is None:
            return np.roots(np.polyadd(fast, zero))
        path = self.centring
        return np.roots(np.polyadd(np.polymul(fast, [path.tf, 1.0, 0.0]),
                                   np.polymul(zero, [path.tf, 1.0, path.rate / self.kv])))

    def slow_time_constant(self):
        """The fast loop's slowest pole's time constant, seconds: the pole near the filter's zero, whose
        tail the static phase error must outwait. The centring path's poles are slower still, but they
        move vctrl back to Vmid and the phase error only by the fast loop's lag behind that, so they
        are left out."""
        fast = dataclasses.replace(self, centring=None)
        return 1 / float(np.min(np.abs(fast.poles().real)))

    def bandwidth_hz(self):
        """The -3 dB point of the closed loop: the highest frequency where |H| falls through 1/sqrt(2)."""
        grid = np.logspace(4, math.log10(self.fref / 2), 4000)
        above = np.abs(self.closed_loop(grid)) >= 1 / math.sqrt(2)
        if not above[0] or above[-1]:
            raise ValueError("the closed loop has no -3 dB point below fref/2")
        last = int(np.nonzero(above)[0][-1])
        return brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), grid[last], grid[last + 1])


def size_filter(icp, kv, n, fc, ratio=16.0):
    """R, C1 and C2 for a crossover FC at the phase-margin peak, with C1 / C2 = RATIO (no sampling lag).

    At the peak, wc = 1/sqrt(tz*tp); tz/tp = 1 + RATIO; and |L(j*wc)| = 1 sets the total capacitance.
    """
    wc = 2 * math.pi * fc
    spread = math.sqrt(1 + ratio)                 # wc*tz = spread, wc*tp = 1/spread
    ct = icp * kv / (n * wc ** 2) * math.sqrt((1 + spread ** 2) / (1 + spread ** -2))
    c2 = ct / (1 + ratio)
    c1 = ct - c2
    r = spread / (wc * c1)
    return Filter(r, c1, c2)
