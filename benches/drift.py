"""The lock voltage of every lock point N = 12 to 18 after the supply or the temperature moves, or both
to a corner of their ranges, with the centring path settled.

The ring sees the V-to-I only through vbp and vbn, which the head diode sets from the band current,
so at one supply and temperature the ring's frequency is one function of that current. The bench
therefore measures the V-to-I with its trim apart from the ring: its head diode's current over vctrl,
in every band at code 64 and at each code the centring path reaches. The ring, loaded by its D2S as
in the vco bench, runs in transient at band currents whose frequencies lie no more than 20 % apart,
and the monotone cubic through them in log-log maps current to frequency. That takes about seven
points from 2.4 to 6 GHz at the corner's own supply and temperature and four over the targets and
5 % at a moved one, and a point more where a target falls outside them. One direct transient at each
row's worst settled point (band, code, lock voltage) checks the map: its frequency against
N x 250 MHz is printed in % and in mV of vctrl. Thinned to this spacing, the maps of a tt run with
seven to eleven points moved the moved conditions' lock voltages by 0.3 mV at most.

The ring decks run one at a time, each for a length guessed from the points measured before it, at
a 1.5 ps step at tt and ss and at 1 ps at ff. Against runs at 0.25 ps, the frequency read at 1.5 ps
is within 0.093 % at tt (2.4 to 5.3 GHz, -40 to 125 C, 0.70 and 0.735 V) and 0.068 % at ss (1.8 to
5.1 GHz, 125 and -40 C), where 1 ps is within 0.092 % and 0.085 %. At ff (2.6 to 8.6 GHz, -40 C)
1.5 ps reads up to 0.22 % off and 1 ps 0.14 %, so ff keeps 1 ps. The error does not grow with the
frequency, so one step serves every point of a corner. For scale, 0.1 % is about 0.9 mV of vctrl.

Band and pump code come from pll.calibrate on tuning curves made this way at the corner's own supply
and temperature, trim at 64. At each moved supply or temperature the code then walks as the logic
steps it (one code a period, up while vctrl lies above the comparator's upper threshold, down while
below the lower), until the lock voltage lies between them or the walk reaches a range end. The
walk's end is found from a few codes (settle_fast), which equals the walk wherever the lock voltage
moves monotonically with the code. Distances are from the nearer edge of V1..V2 at the moved supply.
A walk that ends at a range end has lost lock: its row's figure is not printed, and the point is.

The supply and the temperature moved together (0.665 and 0.735 V, each with -40 and 125 C) are a row
of their own, since a user reads the hold as the whole of both ranges and the locked rows each move
one. A walk that settles inside the window leaves the lock voltage about 60 mV from V1..V2 whatever
the trim has left, so the codes left to the nearer end of 0..127 after every move are a figure too.

The V-to-I's current comes from a slow ramp of vctrl after an operating point, since ngspice's
Newton loses this circuit part-way through some DC sweeps (-40 C, high vctrl). At 1.28 V/us the
current is within 0.01 % of a ramp four times slower (tt at 25 and -40 C, ss and ff at -40 C). The
ramps that a step of the bench needs run in one deck, its operating point found by gmin stepping from
the V-to-I's start hints. A ramp whose operating point fails there runs again by Newton, without and
with the hints, and then from a lifted vctrl that is brought down to the ramp's start, and the deck's
other ramps are kept unless its log shows a fault of another kind. A ramp that
fails from all of these (ss, 0.735 V, -40 C, band 7 at code 48) runs alone, Newton started from the
circuit's state after a transient start from zero. The comparator's thresholds are where lo falls
and hi rises through vdd/2 in a DC sweep of the centre cell. Where the sweep stops (ss, 0.665 V,
-40 C, at the lower switch; tt, 0.735 V, -40 C, at its first point) they come from operating points
bisected to 0.1 mV, each started from a solved neighbour, or from the cell's state after a transient
start where Newton finds none from zero. Both transient starts settle, so the circuit has its
operating point there and only Newton misses it.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, ngrun, vco, vtoi_start  # noqa: E402
from model import design, measure, pll  # noqa: E402

SUPPLY_ENDS = (0.665, 0.735)            # V
TEMP_ENDS = (-40.0, 125.0)              # C
ROWS = ("supply", "temp", "combined")   # the supply moved, the temperature moved, both to a corner of the two
WIDE = (0.40, 0.86)                     # code 64 sweep, fractions of vdd
GRID_STEP = 0.0025                       # V, of the tables made from the ramps
NARROW_MARGIN = 0.025                   # V beyond each threshold, codes other than 64
RAMP_RATE = 1.28e6                      # V/s: a quarter of this moves the current under 0.01 %
RAMP_MAX_STEP = 2e-9                    # s, 2.56 mV of vctrl a step on the ramp
RAMP_HOLD = 5e-9                        # s at the operating point, and again at the ramp's start
RAMP_DOWN = 20e-9                       # s from a lifted operating point down to the ramp's start
RAMP_START = 2 * RAMP_HOLD + RAMP_DOWN
# (hints, lift, gmin stepping first); the first try at ss, -40 C converged in 6 of 11 decks where
# Newton from zero failed in all, and it took the same time at ss, 125 C
RAMP_TRIES = ((True, 0.0, True), (False, 0.0, False), (True, 0.0, False), (True, 0.02, False), (False, 0.02, False),
              (True, 0.05, False), (True, 0.08, False), (True, 0.15, False))
# then from a transient start's state: (lift, Newton first); band 7 at code 127 at ss, 0.735 V, -40 C
# converged from some of these and not others, 0.3 mV of vctrl apart
START_TRIES = ((0.0, True), (0.0, False), (0.05, False), (0.15, False))
OP_FAILURE = re.compile(r"^(Error: Transient op failed, timestep too small|Error: The operating point could "
                        r"not be simulated successfully\.|doAnalyses: TRAN:  Timestep too small; initial timepoint:|"
                        r"tran simulation\(s\) aborted|Error: no such vector v\(vctrl\)|"
                        r"Error: incomplete or empty netlist)")
CENTRE_SPAN = (0.54, 0.74)              # centre cell sweep, fractions of vdd
CENTRE_STEP = 0.5e-3                    # V, the centre cell's DC sweep
CENTRE_TOL = 0.1e-3                     # V, the thresholds' bisection
CENTRE_LIMIT = 1.0e-3                   # V, widest bracket left where Newton finds no operating point
START_STEP = 3e-12                      # s, a transient start from zero: at 10 ps ngspice's step control loses it
START_TIME = 10e-9                      # s, the centre cell settles from zero within this
START_KEPT = 50e-12                     # s kept at the end of a start, over which it must be still
START_SETTLED = 1e-3                    # V, the most a node may move over START_KEPT
OWN_SPAN_HZ = (2.4e9, 5.3e9)            # ring map at the corner's own conditions (band search's reach)
MOVED_SPAN_HZ = (2.85e9, 4.75e9)        # ring map at a moved supply or temperature: the targets and 5 %
MAP_RATIO = 1.2                         # widest frequency ratio between neighbouring map points
MAP_ROUNDS = 2                          # extra rounds when a target falls outside a map's points
CYCLES = vco.CYCLES                     # ring cycles measured after vco.SETTLE
RING_STEPS = {"tt": 1.5e-12, "ss": 1.5e-12}   # s, the ring decks' step by process; 1 ps elsewhere
FIRST_GUESS_HZ = 2e9                    # the first ring point's run length, under band 1's Vmid frequency


class Missing(Exception):
    """A walk needs the DC sweep of (band, code), not run yet."""

    def __init__(self, band, code):
        super().__init__(f"band {band}, code {code}")
        self.band, self.code = band, code


# measurement

def lock_voltage(volts, current, target):
    """vctrl at which the band current reaches TARGET on a sweep; -inf or +inf when the target lies
    below or above the whole sweep (the lock voltage is past that end)."""
    v, i = np.asarray(volts, float), np.abs(np.asarray(current, float))
    if v.ndim != 1 or v.shape != i.shape or len(v) < 2:
        raise measure.MeasurementError("a current sweep needs at least two points, as many volts as currents")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or not target > 0:
        raise measure.MeasurementError("a current sweep or its target is not finite and positive")
    if np.any(np.diff(v) <= 0):
        raise measure.MeasurementError("a current sweep's volts must rise")
    if np.any(np.diff(i) <= 0):
        raise measure.MeasurementError("the band current does not rise with vctrl over the sweep")
    if target < i[0]:
        return -math.inf
    if target > i[-1]:
        return math.inf
    return float(np.interp(target, i, v))


def distance_mv(v, presets):
    """Signed distance of V from the nearer edge of V1..V2, mV (negative outside)."""
    v1, _, v2 = presets
    return min(v - v1, v2 - v) * 1e3


def settle(lock_at, lower, upper, start=design.TRIM_PRESET, top=2 ** design.TRIM_BITS - 1):
    """The centring path's walk: from START, one code a step, up while LOCK_AT(code) lies above UPPER,
    down while it lies below LOWER. Returns (code, volts, status, codes visited); status 'inside', or
    'range_end' when a step past 0 or TOP is asked for, or 'overshoot' when the walk turns back."""
    if not lower < upper:
        raise measure.MeasurementError(f"comparator thresholds out of order: {lower} and {upper}")
    code, direction, visited = start, 0, []
    while True:
        v = lock_at(code)
        if isinstance(v, float) and math.isnan(v):
            raise measure.MeasurementError(f"no lock voltage at code {code}")
        visited.append(code)
        step = 1 if v > upper else -1 if v < lower else 0
        if step == 0:
            return code, v, "inside", visited
        if direction and step != direction:
            return code, v, "overshoot", visited
        if not 0 <= code + step <= top:
            return code, v, "range_end", visited
        direction, code = step, code + step


def settle_fast(lock_at, lower, upper, start=design.TRIM_PRESET, top=2 ** design.TRIM_BITS - 1, first=8):
    """The end of settle's walk, found with few codes run: a probe FIRST codes on, then codes predicted
    from the slope, then interpolation inside the bracket until the first code that is not outside is
    next to the last code that is. Equal to settle's answer wherever the lock voltage moves monotonically
    with the code. Returns (code, volts, status, codes run)."""
    if not lower < upper:
        raise measure.MeasurementError(f"comparator thresholds out of order: {lower} and {upper}")
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = lock_at(code)
            if isinstance(seen[code], float) and math.isnan(seen[code]):
                raise measure.MeasurementError(f"no lock voltage at code {code}")
        return seen[code]

    v0 = at(start)
    if lower <= v0 <= upper:
        return start, v0, "inside", [start]
    d = 1 if v0 > upper else -1
    goal, end = (upper, top) if d > 0 else (lower, 0)

    def outside(v):
        return v > upper if d > 0 else v < lower

    def clamp(code, low, high):
        return max(low, min(high, code)) if low <= high else min(low, max(high, code))

    def crossing(a, b):
        """First code past A (towards B) predicted not outside, from the line through A and B."""
        va, vb = at(a), at(b)
        if math.isfinite(va) and math.isfinite(vb) and va != vb:
            return a + d * math.ceil((goal - va) / (vb - va) * (b - a) * d - 1e-9)
        return None

    a, probe = start, clamp(start + d * first, start + d, end)
    while outside(at(probe)):
        a = probe
        if probe == end:
            return end, at(end), "range_end", sorted(seen)
        guess = crossing(start, probe)
        if guess is None or (guess - probe) * d < 1:
            guess = probe + d * 2 * abs(probe - start)
        probe = clamp(guess, probe + d, end)
    b = probe
    while abs(b - a) > 1:
        guess = crossing(a, b)
        if guess is None:
            guess = a + d * (abs(b - a) // 2)
        elif guess == b:
            guess = b - d
        probe = clamp(guess, a + d, b - d)
        if outside(at(probe)):
            a = probe
        else:
            b = probe
    v = at(b)
    return b, v, "inside" if lower <= v <= upper else "overshoot", sorted(seen)


def worst(points):
    """The point of least distance (the first of equals); POINTS hold a 'distance_mv' each."""
    if not points:
        raise measure.MeasurementError("no points to pick the worst from")
    for p in points:
        if not math.isfinite(p["distance_mv"]):
            raise measure.MeasurementError(f"a point's distance is not finite: {p}")
    return min(points, key=lambda p: p["distance_mv"])


def bisect_switch(is_high, a, b, tol, limit=CENTRE_LIMIT):
    """Where IS_HIGH(v, near) changes between A and B (one side high, the other low): (volts, bracket).
    NEAR is the end of the bracket whose solution starts the run; IS_HIGH gives None where it has no
    answer. Each point is tried from A's side, then from B's; the bisection stops where neither
    answers, and the bracket left must be under LIMIT wide."""
    ha, hb = is_high(a, None), is_high(b, None)
    if ha is None or hb is None or ha == hb:
        raise measure.MeasurementError(f"the output must switch between {a:.4f} and {b:.4f} V")
    while abs(b - a) > tol:
        mid = (a + b) / 2
        answer = is_high(mid, a)
        if answer is None:
            answer = is_high(mid, b)
        if answer is None:
            break
        a, b = (mid, b) if answer == ha else (a, mid)
    if abs(b - a) > limit:
        raise measure.MeasurementError(f"no answer between {a:.5f} and {b:.5f} V, wider than {limit * 1e3:g} mV")
    return (a + b) / 2, abs(b - a)


def thresholds(outputs, vdd, span=CENTRE_SPAN, tol=CENTRE_TOL):
    """The window comparator's thresholds from its DC outputs: OUTPUTS(v) gives (hi, lo) in volts with
    vctrl at v, or None where there is no operating point. Below the window lo is high and hi low, at
    its middle both low, above it hi high and lo low; the lower threshold is where lo crosses vdd/2,
    the upper where hi does. Returns (lower, upper, the wider of their brackets)."""
    half = vdd / 2
    bottom, middle, top = span[0] * vdd, sum(design.CENTRE_FRACTIONS) / 2 * vdd, span[1] * vdd
    expect = {bottom: (False, True), middle: (False, False), top: (True, False)}
    for v, (hi_high, lo_high) in expect.items():
        got = outputs(v, None)
        if got is None:
            raise measure.MeasurementError(f"no operating point of the comparator at {v:.4f} V")
        hi, lo = got
        if (hi > half, lo > half) != (hi_high, lo_high):
            raise measure.MeasurementError(f"at {v:.4f} V the comparator gives hi {hi:.3f} V and lo {lo:.3f} V, "
                                           f"not hi {'high' if hi_high else 'low'} and lo {'high' if lo_high else 'low'}")

    def side(k):
        def is_high(v, near):
            got = outputs(v, near)
            return None if got is None else got[k] > half
        return is_high
    lower, lower_bracket = bisect_switch(side(1), bottom, middle, tol)
    upper, upper_bracket = bisect_switch(side(0), middle, top, tol)
    return lower, upper, max(lower_bracket, upper_bracket)


class RingMap:
    """The ring's frequency over the band current at one supply and temperature: the monotone cubic
    (PCHIP) through measured points in log-log, and its inverse. Outside the points only the forward
    direction answers, along the end segment's power law (band search's far bands)."""

    def __init__(self, current, hz):
        from scipy.interpolate import PchipInterpolator
        pts = sorted(zip(np.abs(np.asarray(current, float)), np.asarray(hz, float)))
        i, f = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
        if len(i) < 3 or not (np.all(np.isfinite(i)) and np.all(np.isfinite(f))) or np.any(i <= 0) or np.any(f <= 0):
            raise measure.MeasurementError("a ring map needs three or more finite, positive points")
        if np.any(np.diff(i) <= 0) or np.any(np.diff(f) <= 0):
            raise measure.MeasurementError("the ring's frequency does not rise with its band current")
        self.i, self.f = i, f
        self._fwd = PchipInterpolator(np.log(i), np.log(f), extrapolate=False)
        self._inv = PchipInterpolator(np.log(f), np.log(i), extrapolate=False)

    def hz(self, current):
        x = math.log(abs(current))
        lx, lf = np.log(self.i), np.log(self.f)
        if x < lx[0] or x > lx[-1]:
            k = (0, 1) if x < lx[0] else (-2, -1)
            slope = (lf[k[1]] - lf[k[0]]) / (lx[k[1]] - lx[k[0]])
            return float(math.exp(lf[k[0]] + slope * (x - lx[k[0]])))
        return float(math.exp(self._fwd(x)))

    def current(self, hz):
        if not self.f[0] <= hz <= self.f[-1]:
            raise measure.MeasurementError(f"{hz / 1e9:.4g} GHz lies outside the map's {self.f[0] / 1e9:.4g} to "
                                           f"{self.f[-1] / 1e9:.4g} GHz")
        return float(math.exp(self._inv(math.log(hz))))

    def covers(self, hz):
        return self.f[0] < hz < self.f[-1]


def power_law(current, hz):
    """log f = a + p log I through measured points: the first guess that places the next points."""
    p, a = np.polyfit(np.log(np.abs(current)), np.log(hz), 1)
    return lambda f: float(np.exp((np.log(f) - a) / p))


# decks

def condition_name(cond):
    vdd, temp = cond
    return f"v{round(vdd * 1000)}_t{'m' if temp < 0 else ''}{abs(round(temp))}"


def static_sources(supply, band, code):
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    return [*vco.sources(supply, **bits, en=1), *vco.sources(supply, **vtoi_start.trim_levels(code))]


def ramp_deck(head, cond, ramps, hints=False, lift=0.0, start=(), gmin_first=False):
    """The V-to-I and its trim from its operating point, vctrl held, then ramped slowly (RAMP_RATE);
    RAMPS: (name, band, code, v_from, v_to), each run at its band and trim code and written to
    NAME.dat, the first of them also set in the netlist. HINTS: the operating point's hints (enb low,
    more iterations). LIFT: the operating point taken LIFT volts above
    the ramp's start, and vctrl brought down to it before the ramp (Newton fails at some starts and not
    at others near them). START: lines that set Newton's first guess, in place of the hints. GMIN_FIRST:
    the operating point by gmin stepping from the start, Newton alone left out."""
    supply, temp = cond
    _, band, code, v_from, _ = ramps[0]
    given = list(start) or (["* the operating point's hints of benches/vtoi_start.py: enb low, more iterations",
                             ".nodeset v(xvtoi.enb)=0", ".option itl1=500"] if hints else [])
    given += [".option noopiter"] if gmin_first else []
    lines = [f"* drift: V-to-I and trim, vctrl ramped, {supply:.4f} V, {temp:g} C",
             *head, f".temp {temp:g}", f"Vdd vdd 0 {supply:.6f}",
             f"Vvc vctrl 0 PWL(0 {v_from + lift:.5f} 1u {v_from + lift:.5f})",
             *static_sources(supply, band, code), vtoi_start.trim_instance(),
             "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
             *vco.wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS),
             *given,
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(vctrl) v(xvtoi.vbf) @n.xvtoi.nbp[ids]"]
    for name, band, code, v_from, v_to in ramps:
        t_end = RAMP_START + (v_to - v_from) / RAMP_RATE
        lines += [f"alter vb{k} dc={supply * ((band >> k) & 1):.6f}" for k in range(3)]
        lines += [f"alter v{net} dc={supply * level:.6f}" for net, level in vtoi_start.trim_levels(code).items()]
        lines += [f"alter @vvc[pwl] = [ 0 {v_from + lift:.5f} {RAMP_HOLD:.4g} {v_from + lift:.5f} "
                  f"{RAMP_HOLD + RAMP_DOWN:.4g} {v_from:.5f} {RAMP_START:.4g} {v_from:.5f} {t_end:.4g} {v_to:.5f} ]",
                  f"tran 1p {t_end:.4g} 0 {RAMP_MAX_STEP:.4g}",
                  f"wrdata {name}.dat v(vctrl) v(xvtoi.vbf) @n.xvtoi.nbp[ids]",
                  "destroy all"]
    lines += ["echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_table(path, step, v_end=None):
    """Band current over vctrl from a ramp's data, after the hold, on a grid of STEP volts; and vbf.
    V_END: where the ramp must end, within a millivolt."""
    data = measure.read_wrdata(path)
    if v_end is not None and abs(data["v(vctrl)"][-1] - v_end) > 1e-3:
        raise measure.MeasurementError(f"{path}: the ramp stops at {data['v(vctrl)'][-1]:.4f} V, not {v_end:.4f} V")
    vbf = data["v(xvtoi.vbf)"][data["time"] > RAMP_START]
    if np.ptp(vbf) > 1e-4:
        raise measure.MeasurementError(f"{path}: vbf moved {np.ptp(vbf) * 1e3:.2f} mV during the ramp")
    keep = data["time"] > RAMP_START
    v, i = data["v(vctrl)"][keep], np.abs(data["@n.xvtoi.nbp[ids]"][keep])
    if len(v) < 10 or np.any(np.diff(v) <= 0):
        raise measure.MeasurementError(f"{path}: the ramp's vctrl does not rise through the run")
    grid = np.arange(v[0], v[-1] + step / 2, step)
    grid = grid[grid <= v[-1]]
    return grid, np.interp(grid, v, i), float(np.median(vbf))


def ramps_through(log_path, ramps):
    """The RAMPS that a failed ramp deck still ran to the end: none unless its log shows only failed
    operating points, each of which leaves its ramp without a data file."""
    try:
        log = Path(log_path).read_text()
    except OSError:
        return []
    lines = [line.strip() for line in log.splitlines()]
    if ngrun.END_MARK not in lines:
        return []
    failed = sum(line.startswith("Error: Transient op failed") for line in lines)
    for line in lines:
        if ngrun._ERRORS.search(line) and not OP_FAILURE.search(line):
            return []
    done = [r for r in ramps if (Path(log_path).parent / f"{r[0]}.dat").is_file()]
    return done if failed and len(ramps) - len(done) == failed else []


def centre_sweep_deck(head, cond):
    """The centre cell in DC with vctrl swept over CENTRE_SPAN."""
    supply, temp = cond
    lo, hi = (f * supply for f in CENTRE_SPAN)
    lines = [f"* drift: centre cell in DC, {supply:.4f} V, {temp:g} C", *head, f".temp {temp:g}",
             f"Vdd vdd 0 {supply:.6f}", "Vvc vctrl 0 0.4", *vco.sources(supply, en=1),
             "Xcentre vdd 0 vctrl en hi lo centre",
             "* hi and lo into a synchronizer flop's input each (1 + 1 fin inverter)",
             "Nhi_p hi_sync hi vdd vdd pmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nhi_n hi_sync hi 0 0 nmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nlo_p lo_sync lo vdd vdd pmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nlo_n lo_sync lo 0 0 nmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vvc {lo:.5f} {hi:.5f} {CENTRE_STEP:.5f}", "wrdata centre.dat v(hi) v(lo)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_thresholds(volts, hi, lo, vdd):
    """The thresholds from a DC sweep: where lo falls and hi rises through vdd/2, once each."""
    v, half, found = np.asarray(volts, float), vdd / 2, []
    for name, out, edge in (("lo", lo, "fall"), ("hi", hi, "rise")):
        out = np.asarray(out, float)
        edges = measure.crossings(v, out, half, edge)
        other = measure.crossings(v, out, half, "rise" if edge == "fall" else "fall")
        if len(edges) != 1 or len(other):
            raise measure.MeasurementError(f"the comparator's {name} output crosses vdd/2 {len(edges)} times "
                                           f"{edge} and {len(other)} times the other way over the sweep")
        found.append(float(edges[0]))
    if not found[0] < found[1]:
        raise measure.MeasurementError(f"the comparator's thresholds are out of order: lo {found[0]}, hi {found[1]}")
    return found[0], found[1], CENTRE_STEP


def centre_deck(head, cond, vctrl, start=(), control=("op", "print all")):
    """The centre cell's operating point with vctrl at VCTRL; START: lines that set Newton's first guess,
    CONTROL: the analysis in place of the operating point."""
    supply, temp = cond
    lines = [f"* drift: centre cell at vctrl {vctrl:.6f} V, {supply:.4f} V, {temp:g} C", *head, f".temp {temp:g}",
             f"Vdd vdd 0 {supply:.6f}", f"Vvc vctrl 0 {vctrl:.6f}", *vco.sources(supply, en=1),
             "Xcentre vdd 0 vctrl en hi lo centre",
             "* hi and lo into a synchronizer flop's input each (1 + 1 fin inverter)",
             "Nhi_p hi_sync hi vdd vdd pmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nhi_n hi_sync hi 0 0 nmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nlo_p lo_sync lo vdd vdd pmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             "Nlo_n lo_sync lo 0 0 nmos_lvt l=20n nfin=1 asej={ 1 *2.38e-16} adej={ 1 *2.38e-16} psej={ 1 *8.2e-8} pdej={ 1 *8.2e-8}",
             *start, ".control", *control, "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def centre_start(head, cond, vctrl, folder, name):
    """The centre cell's state after a transient start from every node at zero, supply and en on: a
    first guess for Newton where it finds no operating point from zero."""
    control = ("set wr_singlescale", "set wr_vecnames",
               f"tran {START_STEP:.3g} {START_TIME:.3g} {START_TIME - START_KEPT:.4g} {START_STEP:.3g} uic",
               "wrdata start.dat all")
    deck = centre_deck(head, cond, vctrl, control=control)
    ngrun.run(deck, folder, name)
    data = measure.read_wrdata(folder / "start.dat")
    state = {node: float(data[node][-1]) for node in ngrun.restart_nodes(list(data), deck)}
    moved = {node: abs(float(data[node][-1] - data[node][0])) for node in state}
    if not state or max(moved.values()) > START_SETTLED:
        worst = max(moved, key=moved.get) if moved else None
        raise ngrun.SimulationFailed(f"the centre cell has not settled {START_TIME * 1e9:g} ns after its start at "
                                     f"{vctrl:.4f} V ({worst} still moving)")
    return state


def centre_outputs(head, cond, folder):
    """OUTPUTS(v, near) for thresholds: the centre cell's hi and lo at vctrl v, Newton started from the
    solution found at vctrl NEAR (None: from zero, then from a transient start), or None where ngspice
    finds no operating point. At ss, 0.665 V, -40 C Newton from zero finds none within a few mV of the
    lower switch, and from a neighbour on the same side it does; at tt, 0.735 V, -40 C it finds none from
    zero at the span's bottom, and does from the cell's state after a transient start."""
    count, solved, started = [0], {}, {}

    def outputs(v, near):
        got = solve(v, [mismatch.nodeset_line(solved[near])] if near in solved else [])
        if got is None and near is None:
            if v not in started:
                count[0] += 1
                started[v] = centre_start(head, cond, v, folder / f"start{count[0]}", f"drift_centre_start{count[0]}")
            got = solve(v, [mismatch.nodeset_line(started[v])])
        return got

    def solve(v, start):
        count[0] += 1
        try:
            log = ngrun.run(centre_deck(head, cond, v, start), folder / f"op{count[0]}", f"drift_centre{count[0]}")
        except ngrun.SimulationFailed:
            return None
        found = dict(re.findall(r"(?m)^([\w.]+)\s*=\s*(\S+)\s*$", log))
        if "hi" not in found or "lo" not in found:
            raise ngrun.SimulationFailed(f"the centre cell's run at {v:.5f} V printed no hi and lo")
        solved[v] = {node: float(value) for node, value in found.items() if node not in ("vdd", "vctrl", "en_s")}
        return float(found["hi"]), float(found["lo"])
    return outputs


def ring_deck(head, ic, cond, band, code, vctrl, t_stop, step):
    """The vco bench's oscillator (V-to-I, trim, ring, D2S and its loads) at the condition's supply and temperature."""
    supply, temp = cond
    loads = [f"Vdd2 vdd2 0 {supply:.6f}" if line.startswith("Vdd2 ") else line for line in vco.load_lines()]
    lines = [f"* drift: ring at band {band}, code {code}, vctrl {vctrl:.5f} V, {supply:.4f} V, {temp:g} C",
             *head, f".temp {temp:g}", f".include \"{vco.RING}\"",
             f"Vdd vdd 0 {supply:.6f}",
             f"Vvc vcs 0 {vctrl:.5f}", "Rvc vcs vctrl {3.6k*rscale}", "Cvc vctrl 0 {1.9p*cscale}",
             *static_sources(supply, band, code), vtoi_start.trim_instance(),
             "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
             "Xring vdd 0 vbn vbp " + " ".join(vco.NODES) + " ring",
             *vco.wire("vctrl", "b0", "b1", "b2", "en", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS), *loads, ic,
             f".ic v(vctrl)={vctrl:.5f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata point.dat " + " ".join(f"v({n})" for n in vco.NODES),
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# simulation

class Condition:
    """One supply and temperature: its DC sweeps, comparator thresholds, vbf and ring map."""

    def __init__(self, cond, head, folder, step):
        self.cond, self.head, self.step = cond, head, step
        self.vdd, self.temp = cond
        self.folder = folder / condition_name(cond)
        self.sweeps = {}            # (band, code) -> (volts, |current|, vbf)
        self.points = []            # (band, vctrl, |current|, hz) of the ring map
        self.map = None
        self.lower = self.upper = self.bracket = None
        self.ic = None
        self.decks = 0

    def run_dc(self, requests):
        """Band current over vctrl for REQUESTS [(band, code, wide)], all in one ramp deck; the ramps that
        fail in it run again with the next start of RAMP_TRIES."""
        ramps = []
        for band, code, wide in requests:
            if (band, code) in self.sweeps or any(r[1:3] == (band, code) for r in ramps):
                continue
            span = (WIDE[0] * self.vdd, WIDE[1] * self.vdd) if wide else \
                (self.lower - NARROW_MARGIN, self.upper + NARROW_MARGIN)
            ramps.append((f"ramp_b{band}_c{code}", band, code, *span))
        for hints, lift, gmin_first in RAMP_TRIES:
            if not ramps:
                break
            self.decks += 1
            sub, name = self.folder / f"ramp{self.decks}", f"drift_ramp{self.decks}"
            try:
                ngrun.run(ramp_deck(self.head, self.cond, ramps, hints, lift, gmin_first=gmin_first), sub, name)
                done = ramps
            except ngrun.SimulationFailed as error:
                print(f"drift: {error}; tried with hints {hints}, lift {lift} V, gmin stepping first {gmin_first}",
                      file=sys.stderr)
                done = ramps_through(sub / f"{name}.log", ramps)
            for ramp_name, band, code, _, v_to in done:
                self.sweeps[(band, code)] = ramp_table(sub / f"{ramp_name}.dat", GRID_STEP, v_to)
            ramps = [r for r in ramps if r not in done]

        # the last starts: each ramp alone, from the circuit's state after a transient start
        for ramp in list(ramps):
            for lift, newton in START_TRIES:
                self.decks += 1
                sub, name = self.folder / f"ramp{self.decks}", f"drift_ramp{self.decks}"
                try:
                    state = vtoi_start.transient_start(ramp_deck(self.head, self.cond, [ramp], lift=lift), sub / "start",
                                                       f"{name}_start")
                    start = ["* first guess: the state after a transient start", mismatch.nodeset_line(state),
                             ".option itl1=500" if newton else ".option itl1=500 noopiter"]
                    ngrun.run(ramp_deck(self.head, self.cond, [ramp], lift=lift, start=start), sub, name)
                except ngrun.SimulationFailed as error:
                    print(f"drift: {error}; tried from a transient start, lift {lift} V", file=sys.stderr)
                    continue
                self.sweeps[ramp[1:3]] = ramp_table(sub / f"{ramp[0]}.dat", GRID_STEP, ramp[4])
                ramps.remove(ramp)
                break
        if ramps:
            raise ngrun.SimulationFailed(f"{condition_name(self.cond)}: the ramps {', '.join(r[0] for r in ramps)} "
                                         f"failed from every start")

    def prepare(self):
        """Comparator thresholds, code-64 sweeps of every band, and vbf's operating point."""
        sub = self.folder / "centre"
        try:
            ngrun.run(centre_sweep_deck(self.head, self.cond), sub, "drift_centre")
            data = measure.read_wrdata(sub / "centre.dat")
            self.lower, self.upper, self.bracket = sweep_thresholds(data["time"], data["v(hi)"], data["v(lo)"],
                                                                    self.vdd)
        except ngrun.SimulationFailed as error:
            print(f"drift: {error}; the thresholds from operating points instead", file=sys.stderr)
            self.lower, self.upper, self.bracket = thresholds(centre_outputs(self.head, self.cond, sub), self.vdd)
        self.run_dc([(b, design.TRIM_PRESET, True) for b in range(design.BANDS)])
        self.ic = f".ic v(xvtoi.vbf)={self.sweeps[(0, design.TRIM_PRESET)][2]:.6f}"
        return self

    def current(self, band, vctrl, code=design.TRIM_PRESET):
        v, i, _ = self.sweeps[(band, code)]
        if not v[0] <= vctrl <= v[-1]:
            raise measure.MeasurementError(f"{vctrl:.4f} V lies outside the sweep of band {band}, code {code}")
        return float(np.interp(vctrl, v, i))

    def place(self, target_current):
        """The band and vctrl (code 64) whose DC current is TARGET_CURRENT, nearest the band's Vmid."""
        vmid = design.presets(self.vdd)[1]
        best = None
        for band in range(design.BANDS):
            v, i, _ = self.sweeps[(band, design.TRIM_PRESET)]
            at = lock_voltage(v, i, target_current)
            if math.isfinite(at) and (best is None or abs(at - vmid) < abs(best[1] - vmid)):
                best = (band, at)
        if best is None:
            raise measure.MeasurementError(f"no band reaches {target_current * 1e6:.1f} uA over the sweep")
        return best

    def lock_at(self, band, target_current):
        """LOCK_AT(code) for the walk: raises Missing for a sweep not run yet."""
        def at(code):
            if (band, code) not in self.sweeps:
                raise Missing(band, code)
            v, i, _ = self.sweeps[(band, code)]
            return lock_voltage(v, i, target_current)
        return at


def walk_all(c, cal):
    """Every lock point's walk at condition C from its calibrated band: the lock voltage held at code
    64, and the code where the centring path settles. Sweeps that the walks ask for run a round at a time."""
    found = {}
    while True:
        missing = set()
        for n, f in targets().items():
            if n in found:
                continue
            band = cal[n]["band"]
            target = c.map.current(f)
            try:
                code, vl, status, visited = settle_fast(c.lock_at(band, target), c.lower, c.upper)
            except Missing as need:
                missing.add((band, need.code))
                continue
            v, i, _ = c.sweeps[(band, design.TRIM_PRESET)]
            found[n] = {"cond": c.cond, "n": n, "band": band, "code": code, "vlock": vl, "status": status,
                        "runs": len(visited), "target_ua": target * 1e6, "held_vlock": lock_voltage(v, i, target),
                        "held_sweep": (float(v[0]), float(v[-1])),
                        "presets": design.presets(c.vdd), "lower": c.lower, "upper": c.upper}
        if not missing:
            return found
        c.run_dc([(band, code, False) for band, code in sorted(missing)])


def ring_point(cond, band, code, vctrl, ic, guess, folder, name):
    """Frequency of the oscillator deck at one point."""
    def make(t_stop):
        return ring_deck(cond.head, ic, cond.cond, band, code, vctrl, t_stop, cond.step)
    path = vco.run_until(make, folder, name, guess, CYCLES)
    data = measure.read_wrdata(path)
    return measure.frequency(data["time"], data["v(o2p)"] - data["v(o2n)"], 0.0, t_from=vco.SETTLE, min_cycles=CYCLES)


def reachable(cond, currents):
    """CURRENTS held inside what the bands reach over their sweeps at code 64, repeats dropped."""
    sweeps = [cond.sweeps[(b, design.TRIM_PRESET)][1] for b in range(design.BANDS)]
    low, high = min(float(np.min(np.abs(i))) for i in sweeps), max(float(np.max(np.abs(i))) for i in sweeps)
    kept = [min(max(cur, low), high) for cur in currents]
    return list(dict.fromkeys(kept))


def fill(span, have, ratio=MAP_RATIO):
    """Frequencies to add to a ring map whose points lie at HAVE, so that its points reach both ends of
    SPAN and neighbours over the span lie no more than RATIO apart. A point beyond an end counts for it
    when it lies within RATIO of it, and each gap wider than RATIO is split evenly in log."""
    low, high = span
    if not 0 < low < high or not ratio > 1:
        raise measure.MeasurementError(f"no map grid over {low:g} to {high:g} Hz at a ratio of {ratio:g}")
    below = [h for h in have if low / ratio <= h <= low]
    above = [h for h in have if high <= h <= high * ratio]
    new = ([] if below else [low]) + ([] if above else [high])
    start, end = max(below, default=low), min(above, default=high)
    nodes = sorted({start, end, *(h for h in have if start < h < end)})
    for a, b in zip(nodes, nodes[1:]):
        parts = math.ceil(math.log(b / a) / math.log(ratio) - 1e-9)
        new += [a * (b / a) ** (k / parts) for k in range(1, parts)]
    return sorted(new)


def bounded_guess(points, current):
    """A run-length guess at CURRENT from the nearest map point [(band, vctrl, current, hz)]: its
    frequency scaled as the current's square root above it and in proportion below it. The ring's
    frequency rises about as I^0.75, so the guess lies under it and only lengthens the run, where one
    over it by more than run_length's margin would run the deck again."""
    _, _, near, hz = min(points, key=lambda p: abs(math.log(current / p[2])))
    return hz * (current / near) ** (0.5 if current > near else 1.0)


def add_points(cond, currents, guess_hz, tag):
    """Transient points of COND's ring map at CURRENTS (code 64; each held inside the bands' reach, none
    run twice), one after another, each run for GUESS_HZ(current) at the time it starts."""
    for cur in reachable(cond, currents):
        if any(cur == p[2] for p in cond.points):
            continue
        band, v = cond.place(cur)
        name = f"ring_{tag}{len(cond.points)}"
        hz = ring_point(cond, band, design.TRIM_PRESET, v, cond.ic, guess_hz(cur), cond.folder / name,
                        f"drift_{condition_name(cond.cond)}_{name}")
        cond.points.append((band, v, cond.current(band, v), hz))
        if len(cond.points) >= 3:
            cond.map = RingMap([p[2] for p in cond.points], [p[3] for p in cond.points])


def targets():
    return {n: n * design.FREF_HZ for n in range(design.N_MIN, design.N_MAX + 1)}


def simulate(corner, folder):
    head = ngrun.header_lines()
    own = (corner["vdd"], corner["temp"])
    moves = {"supply": [(v, corner["temp"]) for v in SUPPLY_ENDS], "temp": [(corner["vdd"], t) for t in TEMP_ENDS],
             "combined": [(v, t) for v in SUPPLY_ENDS for t in TEMP_ENDS]}
    unique = list(dict.fromkeys([own, *(cond for ends in moves.values() for cond in ends)]))
    step = RING_STEPS.get(corner["process"], 1e-12)
    conds = {c: Condition(c, head, folder, step).prepare() for c in unique}

    # the ring map at the corner's own conditions: three spread points, then the span band search reaches
    base = conds[own]
    vmid = design.presets(base.vdd)[1]
    spread = [base.current(b, vmid) for b in (1, 4, 7)]
    add_points(base, spread, lambda cur: bounded_guess(base.points, cur) if base.points else FIRST_GUESS_HZ, "s")
    first = power_law([p[2] for p in base.points], [p[3] for p in base.points])
    add_points(base, [first(f) for f in fill(OWN_SPAN_HZ, [p[3] for p in base.points])], base.map.hz, "m")

    # moved conditions: placed from the own map, scaled by the ratio of the frequency measured at the
    # condition's last point to the own map's, the middle first; then a point at the span's end
    # while a target is outside
    law = power_law([p[2] for p in base.points], [p[3] for p in base.points])

    def own_current(hz):
        return base.map.current(hz) if base.map.covers(hz) else law(hz)

    middle = math.sqrt(MOVED_SPAN_HZ[0] * MOVED_SPAN_HZ[1])
    for c in conds.values():
        if c is base:
            continue
        for f in sorted(fill(MOVED_SPAN_HZ, []), key=lambda f: abs(math.log(f / middle))):
            ratio = c.points[-1][3] / base.map.hz(c.points[-1][2]) if c.points else 1.0
            add_points(c, [own_current(f / ratio)], lambda cur: ratio * base.map.hz(cur), "m")
    for _ in range(MAP_ROUNDS):
        more = False
        for c in conds.values():
            low, high = min(targets().values()) * 0.98, max(targets().values()) * 1.02
            law_c = power_law([p[2] for p in c.points], [p[3] for p in c.points])
            extra = [law_c(end) for f, end in zip((low, high), MOVED_SPAN_HZ) if not c.map.covers(f)]
            if extra:
                add_points(c, extra, c.map.hz, "x")
                more = True
        if not more:
            break

    # calibration at the corner's own supply and temperature, trim at 64
    volts = vco.points(base.vdd)
    curves = {b: (volts, [base.map.hz(base.current(b, v)) for v in volts]) for b in range(design.BANDS)}
    cal = {}
    for n, f in targets().items():
        c = pll.calibrate(curves, n, base.vdd)
        v, i, _ = base.sweeps[(c.band, design.TRIM_PRESET)]
        cal[n] = {"band": c.band, "pump": c.code, "cal_fail": c.cal_fail,
                  "vlock": lock_voltage(v, i, base.map.current(f))}

    # the centring path's walk at each moved condition
    walked = {c: walk_all(conds[c], cal) for c in dict.fromkeys(x for e in moves.values() for x in e)}
    results = {}
    for row, ends in moves.items():
        for cond in ends:
            for n, r in walked[cond].items():
                results[(row, cond, n)] = dict(r, row=row)

    # one direct transient at each row's worst settled point
    checks = {}
    for row in moves:
        pts = [r for r in results.values() if r["row"] == row and r["status"] == "inside"]
        if not pts:
            continue
        for r in pts:
            r["distance_mv"] = distance_mv(r["vlock"], r["presets"])
        w = worst(pts)
        c = conds[w["cond"]]
        ic = f".ic v(xvtoi.vbf)={c.sweeps[(w['band'], w['code'])][2]:.6f}"
        checks[row] = (w, ring_point(c, w["band"], w["code"], w["vlock"], ic, w["n"] * design.FREF_HZ,
                                     c.folder / f"check_{row}", f"drift_check_{row}"))
    return conds, cal, results, checks


def slope_hz_per_v(c, band, code, vlock):
    v, i, _ = c.sweeps[(band, code)]
    didv = float(np.interp(vlock, v, np.gradient(i, v)))
    cur = float(np.interp(vlock, v, i))
    dfdi = (c.map.hz(cur * 1.01) - c.map.hz(cur * 0.99)) / (0.02 * cur)
    return didv * dfdi


def end_tag(row, cond):
    supply, temp = (f"v{round(cond[0] * 1000)}", f"t{'m' if cond[1] < 0 else ''}{abs(round(cond[1]))}")
    return {"supply": supply, "temp": temp}.get(row, f"{supply}_{temp}")


def end_text(row, cond):
    supply, temp = f"{cond[0]:g} V", f"{cond[1]:g} C"
    return {"supply": supply, "temp": temp}.get(row, f"{supply}, {temp}")


def codes_left(codes, top=2 ** design.TRIM_BITS - 1):
    """The fewest codes between any of CODES and the nearer end of the trim's range 0..TOP: (codes
    left, the index of the code that leaves them, the first of equals)."""
    codes = list(codes)
    if not codes:
        raise measure.MeasurementError("no trim codes to count the codes left from")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise measure.MeasurementError(f"{code!r} is not a trim code of 0 to {top}")
    left = [min(int(code), top - int(code)) for code in codes]
    k = left.index(min(left))
    return left[k], k


def report(corner, conds, cal, results, checks):
    out = {}
    for n, c in cal.items():
        out[f"cal_n{n}_band"] = c["band"]
        out[f"cal_n{n}_pump"] = c["pump"]
        out[f"cal_n{n}_vlock_v"] = c["vlock"]
    for cond, c in conds.items():
        tag = condition_name(cond)
        out[f"{tag}_lower_v"], out[f"{tag}_upper_v"] = c.lower, c.upper
        out[f"{tag}_threshold_bracket_mv"] = c.bracket * 1e3
        out[f"{tag}_map_points"] = len(c.points)
    lines = []
    for row in ROWS:
        rs = [r for r in results.values() if r["row"] == row]
        if not rs:
            raise measure.MeasurementError(f"no lock points moved to the {row} ends")
        for cond in dict.fromkeys(r["cond"] for r in rs):
            codes = " ".join(f"{r['n']}:{r['code']}" for r in sorted(rs, key=lambda r: r["n"]) if r["cond"] == cond)
            lines.append(f"{row} at {end_text(row, cond)}: codes reached (N:code) {codes}")
        for r in rs:
            tag = f"{row}_{end_tag(row, r['cond'])}_n{r['n']}"
            out[f"{tag}_code"] = r["code"]
            if math.isfinite(r["vlock"]):
                out[f"{tag}_vlock_v"] = r["vlock"]
            # past the code-64 sweep: the sweep's end bounds the distance, which is further outside still
            held = r["held_vlock"] if math.isfinite(r["held_vlock"]) else \
                r["held_sweep"][0 if r["held_vlock"] < 0 else 1]
            r["held_mv"] = distance_mv(held, r["presets"])
        ends_hit = [r for r in rs if r["status"] != "inside"]
        out[f"{row}_range_ends"] = len(ends_hit)
        codes = [r["code"] for r in rs]
        out[f"{row}_code_min"], out[f"{row}_code_max"] = min(codes), max(codes)
        for r in ends_hit:
            lines.append(f"{row}: N = {r['n']} at {end_text(row, r['cond'])} ({r['status']}): band {r['band']}, "
                         f"code {r['code']}, lock voltage {r['vlock']:.4f} V outside {r['lower']:.4f} to "
                         f"{r['upper']:.4f} V: lock lost")
        if not ends_hit:
            w = worst(rs)
            out[f"{row}_mv"] = w["distance_mv"]
            out[f"{row}_worst_n"] = w["n"]
            out.update(end_figures(f"{row}_worst", row, w["cond"]))
            out[f"{row}_worst_band"], out[f"{row}_worst_code"] = w["band"], w["code"]
            out[f"{row}_worst_vlock_v"] = w["vlock"]
            lines.append(f"{row}: worst N = {w['n']} at {end_text(row, w['cond'])}: band {w['band']}, code {w['code']}, "
                         f"lock voltage {w['vlock']:.4f} V, {w['distance_mv']:.2f} mV from V1..V2")
        w = worst([dict(r, distance_mv=r["held_mv"]) for r in rs])
        out[f"{row}_held_mv"] = w["distance_mv"]
        out[f"{row}_held_is_bound"] = int(not math.isfinite(w["held_vlock"]))
        out[f"{row}_held_beyond_sweep"] = sum(not math.isfinite(r["held_vlock"]) for r in rs)
        out[f"{row}_held_worst_n"] = w["n"]
        out.update(end_figures(f"{row}_held_worst", row, w["cond"]))
        if math.isfinite(w["held_vlock"]):
            out[f"{row}_held_worst_vlock_v"] = w["held_vlock"]
        if row in checks:
            w, f = checks[row]
            c = conds[w["cond"]]
            target = w["n"] * design.FREF_HZ
            out[f"{row}_check_ghz"] = f / 1e9
            out[f"{row}_check_error_pct"] = (f / target - 1) * 100
            out[f"{row}_check_error_mv"] = (f - target) / slope_hz_per_v(c, w["band"], w["code"], w["vlock"]) * 1e3

    # the trim's codes left to its nearer range end, every move and ratio
    every = [r for row in ROWS for r in results.values() if r["row"] == row]
    left, k = codes_left(r["code"] for r in every)
    w = every[k]
    out["codes_left"], out["codes_left_n"], out["codes_left_code"] = left, w["n"], w["code"]
    out["codes_left_vdd"], out["codes_left_temp"] = w["cond"]
    lines.append(f"codes left: {left}, N = {w['n']} at {end_text(w['row'], w['cond'])} ({w['row']}), code {w['code']}")
    return out, lines


def end_figures(prefix, row, cond):
    """The moved end of a worst point: the supply, the temperature, or both for the combined ends."""
    if row == "supply":
        return {f"{prefix}_end": cond[0]}
    if row == "temp":
        return {f"{prefix}_end": cond[1]}
    return {f"{prefix}_vdd": cond[0], f"{prefix}_temp": cond[1]}


def main(argv):
    if argv:
        print("usage: drift.py  (under signoff)", file=sys.stderr)
        return 2
    try:
        corner, folder = ngrun.corner(), ngrun.work_folder()
        conds, cal, results, checks = simulate(corner, folder)
        figures, lines = report(corner, conds, cal, results, checks)
    except (ngrun.SimulationFailed, measure.MeasurementError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
