"""The charge-pump loop in the phase domain: its open-loop gain, closed-loop bandwidth and phase
margin, and the passive filter that sets them.

Phases are in cycles, so the oscillator's gain KV is in Hz per volt and the phase detector and
pump give ICP amperes for a whole cycle of error (ICP / 2pi per radian):

    Z(s)  = (1 + s*tz) / (s*Ct*(1 + s*tp)),  tz = R*C1,  tp = R*C1*C2/(C1 + C2),  Ct = C1 + C2
    L(s)  = ICP * KV * Z(s) / (N * s) * exp(-s*Tref/2)        (the PFD samples once a reference period)
    H(s)  = L / (1 + L)                                        (closed loop, output phase over N * input)

The row `bandwidth` judges the -3 dB point of H, not the crossover of L (design-review R1), and
the phase margin includes the PFD's sampling lag pi*fc/fref (R2).

The centring path is a window comparator on vctrl and a 7-bit trim of the V-to-I's fixed legs,
stepped by the logic once every TRIM_PERIOD_CYCLES reference cycles while the loop is locked:

    f(vctrl, code) = f_band(vctrl) * (1 + STEP * (code - TRIM_PRESET))
    code += 1 when vctrl > 46/70 vdd,  code -= 1 when vctrl < 42/70 vdd,  else held

It holds no integrator in the fast loop, so L(s) is unchanged but for the comparator's input
capacitance, which adds to C2. Its fastest action is STEP * fref / TRIM_PERIOD_CYCLES of f per
second, at fref / TRIM_PERIOD_CYCLES steps a second (15.3 kHz), which stands in for a unity-gain
frequency against the crossover.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import design

# Two 32-fin, 160 nm NMOS inputs on vctrl: 6.4 fF each with the source held at 0 V (the kit's device
# at tt, an .ac run of one transistor), 0.7 fF in its pair with the tail following. Not yet measured
# on the cell; the filter deck of the model bench does not hold the comparator.
COMPARATOR_INPUT_F = 13e-15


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
class Loop:
    icp: float        # ampere
    kv: float         # Hz per volt
    n: int            # divide ratio
    filt: Filter
    fref: float = 250e6
    sampling: bool = True   # carry the PFD's lag exp(-s*Tref/2)

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        gain = self.icp * self.kv * self.filt.z(s) / (self.n * s)
        return gain * np.exp(-s / (2 * self.fref)) if self.sampling else gain

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def crossover_hz(self):
        return brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, self.fref)

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def poles(self):
        """Closed-loop poles in rad/s, without the sampling lag: roots of N*Ct*tp*s^3 + N*Ct*s^2 + G*tz*s + G."""
        gain, ct = self.icp * self.kv, self.filt.c1 + self.filt.c2
        return np.roots([self.n * ct * self.filt.tp, self.n * ct, gain * self.filt.tz, gain])

    def slow_time_constant(self):
        """The slowest pole's time constant, seconds: the pole near the filter's zero, whose tail the
        static phase error must outwait."""
        return 1 / float(np.min(np.abs(self.poles().real)))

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


@dataclass(frozen=True)
class Centring:
    step: object                                    # fraction of f per code, or {band: fraction}
    input_capacitance: float = COMPARATOR_INPUT_F   # farad on vctrl
    period_cycles: int = design.TRIM_PERIOD_CYCLES
    preset: int = design.TRIM_PRESET
    top: int = 2 ** design.TRIM_BITS - 1

    def __post_init__(self):
        steps = self.step.values() if isinstance(self.step, dict) else [self.step]
        if not steps or not all(isinstance(k, (int, float)) and math.isfinite(k) and 0 < k < 1 for k in steps):
            raise ValueError(f"the trim step must be a fraction of f between 0 and 1, or one for each band: {self.step}")
        if not (math.isfinite(self.input_capacitance) and self.input_capacitance >= 0):
            raise ValueError(f"the comparator's input capacitance {self.input_capacitance} is not a capacitance")
        if not (int(self.period_cycles) == self.period_cycles >= 1 and 0 <= self.preset <= self.top):
            raise ValueError("the trim needs a whole period of cycles and its preset inside its codes")
        if min(steps) * self.preset >= 1:
            raise ValueError("the trim's lowest code would stop the ring")

    def step_for(self, band):
        if not isinstance(self.step, dict):
            return float(self.step)
        if band not in self.step:
            raise ValueError(f"the trim has no step for band {band}")
        return float(self.step[band])

    def scale(self, band, code):
        """f at CODE over f at the preset, at a fixed vctrl."""
        if not 0 <= code <= self.top:
            raise ValueError(f"trim code {code} lies outside 0..{self.top}")
        return 1 + self.step_for(band) * (code - self.preset)

    @staticmethod
    def comparator(vctrl, vdd):
        """(hi, lo) of the window comparator."""
        low, high = design.centre_thresholds(vdd)
        return vctrl > high, vctrl < low

    @staticmethod
    def direction(hi, lo):
        """The logic's step: up on hi, down on lo, none on both (a broken comparator) or neither."""
        return int(bool(hi) and not lo) - int(bool(lo) and not hi)

    def steps_per_second(self, fref=design.FREF_HZ):
        return fref / self.period_cycles

    def slew(self, band, fref=design.FREF_HZ):
        """Largest rate of the trim, fraction of f per second."""
        return self.step_for(band) * self.steps_per_second(fref)

    def rate_over_crossover(self, loop):
        """Steps per second over the fast loop's crossover."""
        return self.steps_per_second(loop.fref) / loop.crossover_hz()

    def loaded(self, filt):
        """The filter with the comparator's inputs on vctrl."""
        return Filter(filt.r, filt.c1, filt.c2 + self.input_capacitance)
