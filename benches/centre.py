"""centre bench: the window comparator and the trim DAC of the centring path by operating points, and
the trim's range in frequency against the drift that it must hold by ring runs."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import drift, mismatch, ngrun, vco, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

SUPPLY_ENDS = (0.665, 0.735)
TEMP_ENDS = (-40.0, 125.0)
BRACKET = 0.02                 # V searched each side of a nominal threshold
HALVINGS = 8                   # 40 mV / 2^8: 0.16 mV
RESOLUTION = 1e-3              # V: widest gap a search may leave between its two states
SEEDS = range(1, 5)
SEARCHES = ("lower", "upper")
FAILED = 1.0                   # A: printed for an operating point that failed
NUDGES = (0.0, 3e-4, -3e-4, 6e-4, -6e-4)     # V: where a failed search point is tried again
OP_FAILURE = re.compile(r'(?i)(error: transient op failed, timestep too small|error: the operating point could '
                        r'not be simulated successfully\.|doanalyses: op: +timestep too small; trouble with node "\S+"|'
                        r'op simulation\(s\) aborted|error: rhs "[^"]+" invalid|warning: singular matrix: +check nodes? \S+( and \S+)?|'
                        r'error: incomplete or empty netlist)')
PRESET = design.TRIM_PRESET
TOP = 2 ** design.TRIM_BITS - 1
STEP_CODES = {"low": 0, "mid": PRESET - 1, "high": TOP - 1}     # code k steps to k + 1
HEAD_BANDS = (0, 7)
HEAD_CODES = (0, 1, PRESET - 1, PRESET, PRESET + 1, TOP - 1, TOP)
SLOPE_DV = 5e-3                # V each side of Vmid for the tuning slope
RANGE_CODES = (0, PRESET, TOP)
RING_BANDS = (0, 7)
DRIFT_MARGIN = 1.25            # the trim's range over the drift it must hold
FIRST_GUESS_HZ = 1.5e9         # under band 0's Vmid frequency at code 64 at every corner
# run-length guesses from a measured point, each under the ring's frequency: code 0 runs at about half
# of code 64's frequency, an end within 16 % of the corner's own, band 7 at 2.7 to 2.8 times band 0
GUESS_CODE0, GUESS_END, GUESS_BAND7 = 0.4, 0.8, 2.5
RING_CYCLES = 4                # four cycles read within 0.06 % of seven (tt, bands 0 and 7, codes 0 to 127)
# A run steps at 50 a cycle of STEP_MARGIN times its guess (vco.max_step, 3 ps at most). At tt 3 ps
# read the needs and ranges within 0.08 % of f of 0.5 ps runs (bands 0 and 7).
STEP_MARGIN = 1.7

# (hi, lo) expected at V1, Vmid and V2 with en high, and everywhere with en low
EXPECTED = {("on", "v1"): (0, 1), ("on", "vmid"): (0, 0), ("on", "v2"): (1, 0),
            ("off", "v1"): (0, 0), ("off", "vmid"): (0, 0), ("off", "v2"): (0, 0)}
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8     # fractions of vdd for a clean level


# Measurement

def records(log, tag, width):
    """Every line 'TAG v1 .. vWIDTH' of an ngspice log, as float tuples."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise MeasurementError(f"'{tag}' line with {len(fields) - 1} fields, {width} expected: {line!r}")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise MeasurementError(f"'{tag}' line that is not numbers: {line!r}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"'{tag}' line with a value that is not finite: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"no '{tag}' line in the log")
    return rows


def switch_point(points, vdd, high_above):
    """The input where an output changes state, from the (input, output) pairs of a search: midway
    between the highest input read in the lower state and the lowest read in the upper one.
    HIGH_ABOVE: the output is high above its threshold (hi), or low above it (lo)."""
    points = np.asarray(points, dtype=float)
    if points.ndim == 2 and points.shape[1:] == (2,):
        points = points[points[:, 1] != -1]      # points whose operating point failed
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or not np.all(np.isfinite(points)):
        raise MeasurementError("a threshold search needs two or more finite (input, output) pairs")
    above = (points[:, 1] > vdd / 2) == high_above
    if above.all() or not above.any():
        raise MeasurementError("the output never changed state over the search: threshold outside it, or polarity swapped")
    below_top, above_bottom = points[~above, 0].max(), points[above, 0].min()
    if below_top >= above_bottom:
        raise MeasurementError(f"the output reads both states on both sides ({below_top:.6f} V, {above_bottom:.6f} V)")
    if above_bottom - below_top > RESOLUTION:
        raise MeasurementError(f"the search ended {1e3 * (above_bottom - below_top):.3f} mV wide")
    return (below_top + above_bottom) / 2


def polarity_errors(probes, vdd):
    """Outputs of the probes {(en, tap): (hi, lo) volts} that are not the expected clean level."""
    if set(probes) != set(EXPECTED):
        raise MeasurementError(f"probes {sorted(probes)} are not the expected set")
    errors = 0
    for key, levels in probes.items():
        for volts, want in zip(levels, EXPECTED[key]):
            clean = volts > LOGIC_HIGH * vdd if want else volts < LOGIC_LOW * vdd
            errors += not clean
    return errors


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst of")
    return max(values, key=abs)


def dac_figures(currents):
    """Monotonicity, steps and range of the reference current over every code, in % of the preset's."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (TOP + 1,) or not np.all(np.isfinite(currents)) or currents[PRESET] <= 0:
        raise MeasurementError(f"{currents.size} currents, {TOP + 1} finite ones with a positive preset expected")
    steps = 100 * np.diff(currents) / currents[PRESET]
    figures = {f"step_{name}_pct": steps[code] for name, code in STEP_CODES.items()}
    figures.update(nonrising=int(np.sum(steps <= 0)), step_max_pct=steps.max(), step_min_pct=steps.min(),
                   **range_figures(currents[0], currents[PRESET], currents[TOP]))
    return figures


def range_figures(bottom, preset, top):
    """The range up and down from the preset, in % of the preset."""
    if not (np.isfinite([bottom, preset, top]).all() and preset > 0):
        raise MeasurementError("a range needs finite currents and a positive preset")
    return {"range_up_pct": 100 * (top / preset - 1), "range_down_pct": 100 * (1 - bottom / preset)}


def range_cover(range_pct, drift_pct):
    """A range over the drift that it must hold plus DRIFT_MARGIN (at least 1 covers it)."""
    if not (np.isfinite(range_pct) and np.isfinite(drift_pct)) or drift_pct <= 0:
        raise MeasurementError("a range is judged against a positive drift")
    return range_pct / (DRIFT_MARGIN * drift_pct)


def frequency_span(bottom, preset, top):
    """The trim's range in frequency at one condition, in % of code 64's frequency: up to code 127 and
    down to code 0 (either negative where the code moves the ring the wrong way)."""
    hz = np.array([bottom, preset, top], dtype=float)
    if not (np.all(np.isfinite(hz)) and np.all(hz > 0)):
        raise MeasurementError("a frequency range needs three finite, positive frequencies")
    return {"up": 100 * (top / preset - 1), "down": 100 * (1 - bottom / preset)}


def drift_needs(own_hz, end_hz):
    """What the trim must bring back at each end, in % of the end's code-64 frequency: up where the end
    runs slower than the corner's own condition (OWN_HZ), down where faster. END_HZ: {end: Hz}. Returns
    {"up": (need, end), "down": (need, end)}, each the largest need and its end (the first of equals),
    a need of 0 where no end moves the ring that way."""
    if not end_hz:
        raise MeasurementError("no ends to measure the drift against")
    values = [own_hz, *end_hz.values()]
    if not (np.all(np.isfinite(values)) and np.all(np.array(values) > 0)):
        raise MeasurementError("the drift needs finite, positive frequencies")
    found = {"up": (0.0, None), "down": (0.0, None)}
    for end, hz in end_hz.items():
        for way, need in (("up", 100 * (own_hz / hz - 1)), ("down", 100 * (1 - own_hz / hz))):
            if need > found[way][0]:
                found[way] = (need, end)
    return found


def least_cover(cases):
    """The least of CASES [(range_pct, need_pct, step_pct, label)]: (cover, label). A need under one
    trim step (STEP_PCT of f) is judged as one step, since the trim moves by no less; where no end moves
    the ring that way, that step is all the range is asked for."""
    if not cases:
        raise MeasurementError("no case to judge the range against")
    judged = []
    for span, need, step, label in cases:
        if not (np.isfinite(step) and step > 0):
            raise MeasurementError(f"a trim step of {step!r} % judges nothing")
        judged.append((range_cover(span, max(need, step)), label))
    return min(judged, key=lambda case: case[0])


def code_step_pct(span_pct, codes):
    """The trim's mean step over CODES codes, in % of f, from its span that way."""
    if not (np.isfinite(span_pct) and span_pct > 0 and codes > 0):
        raise MeasurementError(f"a span of {span_pct!r} % over {codes} codes gives no step")
    return span_pct / codes


def vctrl_step_mv(step_current, slope):
    """A trim step as the move of vctrl that gives the same band current (SLOPE: A per V), mV."""
    if not (np.isfinite(step_current) and np.isfinite(slope)) or slope <= 0:
        raise MeasurementError("the band current must rise with vctrl")
    return 1e3 * step_current / slope


# Decks

def sources(high, **levels):
    return [f"V{name} {name}_s 0 {high * level:.6g}\nR{name} {name}_s {name} 1k" for name, level in levels.items()]


def logic_loads(*nets):
    """Each net into a synchronizer flop's input (a 1 + 1 fin inverter), as the logic loads it."""
    return [line for net in nets for line in (f"Np_{net} {net}_q {net} vdd vdd pmos_lvt l=20n nfin=1 asej={{ 1 *2.38e-16}} adej={{ 1 *2.38e-16}} psej={{ 1 *8.2e-8}} pdej={{ 1 *8.2e-8}}",
                                              f"Nn_{net} {net}_q {net} 0 0 nmos_lvt l=20n nfin=1 asej={{ 1 *2.38e-16}} adej={{ 1 *2.38e-16}} psej={{ 1 *8.2e-8}} pdej={{ 1 *8.2e-8}}")]


def wire(*nets):
    return [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]


def search_lines(tag, output, start, high_above, vdd):
    """Bisection of vctrl for OUTPUT's threshold over START +- BRACKET; prints each (vctrl, output) pair
    it reads as 'TAG vctrl volts', -1 for a point whose operating point failed, and 'TAG_failed' for a
    halving whose every try failed."""
    upper_state = f"out > {vdd / 2:.6g}" if high_above else f"out < {vdd / 2:.6g}"
    far = start - BRACKET
    lines = [f"let a = {far:.6g}", f"let b = {start + BRACKET:.6g}"]
    for end in ("a", "b"):
        lines += ["let out = -1", f"alter vvc dc = $&{end}", "op", f"let out = v({output})", f"echo {tag} $&{end} $&out",
                  "destroy"]
    lines += [f"repeat {HALVINGS}", "let m = (a + b) / 2", "let out = -1"]
    # Near the threshold Newton can leave the last solution for NaN: a failed point is tried again a
    # little aside, after a fresh operating point at the bracket's end.
    for index, nudge in enumerate(NUDGES):
        lines += ["if out < 0"]
        if index:
            lines += [f"alter vvc dc = {far:.6g}", "op", "destroy"]
        lines += [f"let x = m + {nudge:.6g}", "alter vvc dc = $&x", "op", f"let out = v({output})",
                  f"echo {tag} $&x $&out", "destroy", "end"]
    lines += ["if out < 0", f"echo {tag}_failed $&m", "else", f"if {upper_state}", "let b = x", "else", "let a = x",
              "end", "end", "end"]
    return lines


def run_deck(deck_text, folder, name, searches=()):
    """ngrun.run for a deck of operating points. A singular matrix met on the way to a converged point
    is allowed, and so are the lines of each failed point of the threshold SEARCHES, which the search
    tried again aside, and of each point that printed 'retry' or 'failed_twice'; the failed points must
    match those lines one for one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if ngrun._ERRORS.search(line) and not OP_FAILURE.search(line)]
    if done.returncode != 0 or bad or not re.search(rf"(?m)^{ngrun.END_MARK}\s*$", text):
        reason = bad[0] if bad else f"exit code {done.returncode}" if done.returncode else "the run stopped before its end"
        raise ngrun.SimulationFailed(f"ngspice on {deck}: {reason} (log: {log})")
    aborted = len(re.findall(r"(?m)^\s*op simulation\(s\) aborted", text))
    failed = sum(1 for line in text.splitlines() if line.strip() in ("retry", "failed_twice"))
    failed += sum(1 for tag in searches for line in text.splitlines()
                  if line.split()[:1] == [tag] and len(line.split()) == 3 and line.split()[2] == "-1")
    if aborted != failed:
        raise ngrun.SimulationFailed(f"{deck}: {aborted} failed operating points, {failed} of them in the searches (log: {log})")
    return text


def comparator_deck(include_lines, vdd, probe=True):
    lower, upper = design.centre_thresholds(vdd)
    taps = dict(zip(("v1", "vmid", "v2"), design.presets(vdd)))
    probes = []
    for en, level in (("on", vdd), ("off", 0.0)) if probe else ():
        probes.append(f"alter ven dc = {level:.6g}")
        for tap, volts in taps.items():
            probes += [f"alter vvc dc = {volts:.6g}", "op", "let h = v(hi)", "let l = v(lo)", "let c = i(vvc)",
                       f"echo probe_{en}_{tap} $&h $&l $&c", "destroy"]
    return "\n".join([
        f"* centre bench: window comparator at {vdd:.4g} V",
        *include_lines,
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vvc vcs 0 {taps['vmid']:.6g}", "Rvc vcs vctrl {3.6k*rscale}",
        *sources(vdd, en=1),
        "* Newton alone seldom reaches a point near the threshold: gmin stepping from the start halves the run",
        ".option itl1=500 noopiter",
        "Xcentre vdd 0 vctrl en hi lo centre",
        *logic_loads("hi", "lo"), *wire("vctrl", "en", "hi", "lo"),
        ".control", *probes, f"alter ven dc = {vdd:.6g}",
        *search_lines("lower", "lo", lower, False, vdd),
        *search_lines("upper", "hi", upper, True, vdd),
        "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def comparator_figures(log, vdd, probe=True):
    probes, input_current = {}, np.nan
    for en in ("on", "off") if probe else ():
        for tap in ("v1", "vmid", "v2"):
            hi, lo, current = records(log, f"probe_{en}_{tap}", 3)[0]
            probes[(en, tap)] = (hi, lo)
            if (en, tap) == ("on", "vmid"):
                input_current = current
    for tag in ("lower", "upper"):
        if any(line.split()[:1] == [f"{tag}_failed"] for line in log.splitlines()):
            raise MeasurementError(f"the {tag} threshold's search met a point that failed at every try")
    lower, upper = design.centre_thresholds(vdd)
    return {"lower_err_mv": 1e3 * (switch_point(records(log, "lower", 2), vdd, False) - lower),
            "upper_err_mv": 1e3 * (switch_point(records(log, "upper", 2), vdd, True) - upper),
            "polarity_errors": polarity_errors(probes, vdd) if probe else 0, "input_pa": -1e12 * input_current}


def point_lines(expression, label):
    """An operating point that prints 'LABEL value' of EXPRESSION. Newton can run off to NaN from the
    last point (the models have no step limiting), so the deck finds every point by gmin stepping
    (noopiter), a failed point prints 'retry' and runs once more, and a point that fails twice prints
    'failed_twice' and FAILED as its value. A device's current can be read from a failed point, a
    node voltage cannot, so EXPRESSION is read through v(vr)."""
    expression = f"v(vr) * 0 + {expression}"
    return [f"let i = {FAILED:g}", "op", f"let i = {expression}", f"if i > {FAILED / 2:g}", "echo retry", "destroy", "option noopiter", "op",
            f"let i = {expression}", f"if i > {FAILED / 2:g}", "echo failed_twice", "end", "end", f"echo {label} $&i", "destroy"]


def dac_deck(include_lines, vdd, temp):
    """The trim beside the V-to-I (vctrl at Vmid): the reference current at every code, then the
    band current that the heads copy around the preset and the ends, then the ends at the other
    supplies and temperatures."""
    _, vmid, _ = design.presets(vdd)

    def code_lines(code, high):
        return [f"alter v{net} dc = {high * level:.6g}" for net, level in vtoi_start.trim_levels(code).items()]

    def point(device, label):
        return point_lines(f"@n.xvtoi.{device}[ids]", label)

    def with_bias(lines, label):
        """LINES of a point, and the filtered bias read from the same operating point (-1 where it failed)."""
        return [*lines[:-1], "let vb = -1", f"if i < {FAILED / 2:g}", "let vb = v(xvtoi.vbf)", "end",
                f"echo vbf_{label} $&vb", lines[-1]]

    control = []
    for code in range(TOP + 1):
        lines = point("nref", f"code {code}")
        control += [*code_lines(code, vdd), *(with_bias(lines, f"own {code}") if code in RANGE_CODES else lines)]
    for band in HEAD_BANDS:
        control += [f"alter v{net} dc = {vdd * ((band >> k) & 1):.6g}" for k, net in enumerate(("b0", "b1", "b2"))]
        for code in HEAD_CODES:
            control += [*code_lines(code, vdd), *point("nbp", f"head_{band} {code}")]
        control += code_lines(PRESET, vdd)
        for sign in (-1, 1):
            control += [f"alter vvc dc = {vmid + sign * SLOPE_DV:.6g}", *point("nbp", f"slope_{band} {sign}")]
        control.append(f"alter vvc dc = {vmid:.6g}")
    # band 0 again: with every leg on, Newton failed at ss, -40 C
    control += [f"alter v{net} dc = 0" for net in ("b0", "b1", "b2")]
    for index, (supply, case_temp) in enumerate(end_conditions(vdd, temp)):
        control += [f"alter vdd dc = {supply:.6g}", f"alter ven dc = {supply:.6g}",
                    f"alter vvc dc = {design.presets(supply)[1]:.6g}", f"option temp = {case_temp:.6g}"]
        for code in RANGE_CODES:
            label = f"case {index} {supply:.6g} {case_temp:.6g} {code}"
            control += [*code_lines(code, supply), *with_bias(point("nref", label), label)]
    # ngspice exits 1 in batch mode when the last analysis failed: end on the corner's own preset
    control += [f"alter vdd dc = {vdd:.6g}", f"alter ven dc = {vdd:.6g}", f"alter vvc dc = {vmid:.6g}",
                f"option temp = {temp:.6g}", *code_lines(PRESET, vdd), *point("nref", "final")]
    return "\n".join([f"* centre bench: trim DAC beside the V-to-I at {vdd:.4g} V",
                      *dac_circuit(include_lines, vdd, vmid, 0, PRESET),
                      ".control", *control, "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def dac_circuit(include_lines, supply, vctrl, band, code, start=()):
    """The trim and the V-to-I with their sources at SUPPLY, VCTRL, BAND and CODE; START: lines that set
    Newton's first guess, in place of the hints."""
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    hints = list(start) or ["* the V-to-I's enable hint, as in its own operating-point deck", ".nodeset v(xvtoi.enb)=0"]
    return [*include_lines,
            f"Vdd vdd 0 {supply:.6g}",
            f"Vvc vcs 0 {vctrl:.6g}", "Rvc vcs vctrl {3.6k*rscale}",
            *sources(supply, en=1, **bits, **vtoi_start.trim_levels(code)),
            vtoi_start.trim_instance(),
            "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi",
            *wire("vctrl", "en", "b0", "b1", "b2", "vr", "vbn", "vbp", *vtoi_start.TRIM_NETS),
            *hints, ".option itl1=500",
            "* Newton alone failed from the last point at every code at tt before gmin stepping found it",
            ".option noopiter"]


def dac_point(tag, fields, vdd, temp):
    """Where a point of the DAC deck ran, from its record: (supply, temp, band, code, vctrl, device)."""
    vmid = design.presets(vdd)[1]
    if tag == "code":
        return vdd, temp, 0, int(fields[0]), vmid, "nref"
    if tag.startswith("head_"):
        return vdd, temp, int(tag[5:]), int(fields[0]), vmid, "nbp"
    if tag.startswith("slope_"):
        return vdd, temp, int(tag[6:]), PRESET, vmid + int(fields[0]) * SLOPE_DV, "nbp"
    if tag == "case":
        supply, case_temp, code = fields[1], fields[2], int(fields[3])
        return supply, case_temp, 0, code, design.presets(supply)[1], "nref"
    raise MeasurementError(f"no point of the DAC deck is tagged '{tag}'")


def rescued(log, include_lines, vdd, temp, folder):
    """LOG with every point that failed twice run again alone, from the trim and V-to-I's state after a
    transient start there (gmin stepping from it), and its lines replaced by that run's."""
    tags = ["code", "case", *(f"{kind}_{band}" for kind in ("head", "slope") for band in HEAD_BANDS)]
    lines = log.splitlines()
    for k, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] not in tags:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"'{fields[0]}' line that is not numbers: {line!r}") from None
        if not values or abs(values[-1]) < FAILED / 2:
            continue
        supply, case_temp, band, code, vctrl, device = dac_point(fields[0], values[:-1], vdd, temp)
        where = " ".join(fields[1:-1])
        bias = f"vbf_{'own' if fields[0] == 'code' else fields[0]} {where}"

        def deck(start=()):
            return "\n".join([f"* centre bench: {fields[0]} {where} alone",
                              *dac_circuit(include_lines, supply, vctrl, band, code, start), f".temp {case_temp:g}",
                              ".control", "op", f"let i = @n.xvtoi.{device}[ids]", "let vb = v(xvtoi.vbf)",
                              "echo point $&i $&vb", "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"
        sub = Path(folder) / f"rescue{k}"
        # alone, from no first guess and then from the hints, before a transient start: at ss, 0.735 V,
        # -40 C the transient start's state failed where one of those converged; the hints failed there
        # as in the DAC deck, after 45 to 55 s of continuation on NaN, where no first guess took 3 s
        found = None
        for attempt, (start, how) in enumerate(((("* Newton from zero, without the hints",), "alone, from no first guess"),
                                                ((), "alone, from the hints"))):
            try:
                found = records(run_deck(deck(start), sub, f"dac_alone{attempt}"), "point", 2)[0]
                break
            except (ngrun.SimulationFailed, MeasurementError):
                continue
        if found is None:
            how = "from a transient start"
            state = vtoi_start.transient_start(deck(), sub / "start", "dac_start")
            found = records(run_deck(deck([mismatch.nodeset_line(state)]), sub, "dac_point"), "point", 2)[0]
        current, volts = found
        lines[k] = f"{fields[0]} {where} {current:.6g}"
        lines = [f"{bias} {volts:.6g}" if other.startswith(bias + " ") else other for other in lines]
        print(f"centre: {fields[0]} {where} failed twice in the DAC deck; run again {how}", file=sys.stderr)
    return "\n".join(lines) + "\n"


def end_conditions(vdd, temp):
    """The supply and temperature ends that the centring path must hold from (VDD, TEMP): each supply
    end, each temperature end, and the four where both move, without repeats or the corner itself."""
    ends = [(supply, temp) for supply in SUPPLY_ENDS] + [(vdd, other) for other in TEMP_ENDS]
    ends += [(supply, other) for supply in SUPPLY_ENDS for other in TEMP_ENDS]
    own = (round(vdd, 6), round(temp, 6))
    return [end for end in dict.fromkeys((round(a, 6), round(b, 6)) for a, b in ends) if end != own]


def dac_records(log, tag, width):
    """records() of the DAC deck, refusing a point that failed twice."""
    rows = records(log, tag, width)
    if any(abs(row[-1]) >= FAILED / 2 for row in rows):
        raise MeasurementError(f"a '{tag}' operating point failed twice")
    return rows


def dac_results(log, vdd, temp):
    """The DAC deck's figures, and the filtered bias {((supply, temp), code): volts} at codes 0, 64 and
    127 at the corner (VDD, TEMP) and at every end."""
    rows = dac_records(log, "code", 2)
    codes = [int(code) for code, _ in rows]
    if codes != list(range(TOP + 1)):
        raise MeasurementError("the code sweep did not run every code once, in order")
    currents = [current for _, current in rows]
    figures = dac_figures(currents)
    figures["iref_preset_ua"] = 1e6 * currents[PRESET]
    own = (round(vdd, 6), round(temp, 6))
    biases = {(own, int(code)): volts for code, volts in records(log, "vbf_own", 2)}

    # the heads' current is the band current's copy: its steps against its slope on vctrl
    largest = 0.0
    for band in HEAD_BANDS:
        head = {int(code): -current for code, current in dac_records(log, f"head_{band}", 2)}
        slope = {int(sign): -current for sign, current in dac_records(log, f"slope_{band}", 2)}
        if set(head) != set(HEAD_CODES) or set(slope) != {-1, 1}:
            raise MeasurementError(f"band {band}: the head-current points are incomplete")
        per_volt = (slope[1] - slope[-1]) / (2 * SLOPE_DV)
        for code in (0, PRESET - 1, PRESET, TOP - 1):
            largest = max(largest, vctrl_step_mv(head[code + 1] - head[code], per_volt))
        spans = range_figures(head[0], head[PRESET], head[TOP])
        figures[f"head_up_b{band}_pct"], figures[f"head_down_b{band}_pct"] = spans["range_up_pct"], spans["range_down_pct"]
    figures["vctrl_step_mv"] = largest

    # the reference current's range at each end
    ups, downs = [figures["range_up_pct"]], [figures["range_down_pct"]]
    by_case = {}
    for index, supply, case_temp, code, current in dac_records(log, "case", 5):
        by_case.setdefault((int(index), round(supply, 6), round(case_temp, 6)), {})[int(code)] = current
    for _, supply, case_temp, code, volts in records(log, "vbf_case", 5):
        biases[((round(supply, 6), round(case_temp, 6)), int(code))] = volts
    ends = end_conditions(vdd, temp)
    if sorted(by_case) != [(k, *end) for k, end in enumerate(ends)]:
        raise MeasurementError("the DAC deck's ends are not the supply and temperature ends")
    for (_, supply, case_temp), currents in sorted(by_case.items()):
        if set(currents) != set(RANGE_CODES):
            raise MeasurementError(f"the range at {supply} V, {case_temp} C lacks a code")
        spans = range_figures(currents[0], currents[PRESET], currents[TOP])
        ups.append(spans["range_up_pct"])
        downs.append(spans["range_down_pct"])
    if set(biases) != {(cond, code) for cond in (own, *ends) for code in RANGE_CODES}:
        raise MeasurementError("the filtered bias is missing at a code or an end")
    figures.update(iref_up_least_pct=min(ups), iref_down_least_pct=min(downs))
    return figures, biases


def ring_hz(head, cond, band, code, bias, step, guess, folder):
    """The ring's frequency at band BAND, trim CODE and vctrl at the condition's Vmid, where the
    centring path holds it; BIAS is vbf's operating point at that code and condition."""
    vmid = design.presets(cond[0])[1]
    name = f"ring_b{band}_c{code}_{drift.condition_name(cond)}"

    def make(t_stop):
        return drift.ring_deck(head, f".ic v(xvtoi.vbf)={bias:.6f}", cond, band, code, vmid, t_stop, step)
    path = vco.run_until(make, folder / name, f"centre_{name}", guess, RING_CYCLES)
    data = measure.read_wrdata(path)
    return measure.frequency(data["time"], data["v(o2p)"] - data["v(o2n)"], 0.0, t_from=vco.SETTLE,
                             min_cycles=RING_CYCLES)


def trim_in_frequency(head, corner, biases, folder):
    """The trim's range in frequency against the drift it must hold, bands 0 and 7 at Vmid: codes 0, 64
    and 127 at the corner's own condition, code 64 at every end, and at the end that needs the most of
    each direction the code at that range end. Returns the figures and the lines to print.

    vctrl sits at each supply's own Vmid, where the centring path holds it. The window's taps follow
    vdd, so a supply end's drift counts the tap's move as well, which moves the ring the same way as
    the supply does: the drift is larger than at one fixed voltage."""
    own = (round(corner["vdd"], 6), round(corner["temp"], 6))
    ends = end_conditions(*own)
    figures, lines, hz = {}, [], {}

    def at(cond, band, code, guess):
        if (cond, code) not in biases:
            raise MeasurementError(f"no filtered bias at code {code}, {cond[0]:g} V, {cond[1]:g} C")
        if (cond, band, code) not in hz:
            step = vco.max_step(STEP_MARGIN * guess)
            hz[(cond, band, code)] = ring_hz(head, cond, band, code, biases[(cond, code)], step, guess, folder)
        return hz[(cond, band, code)]

    own_spans, end_spans, needs = {}, {}, {}
    guess = FIRST_GUESS_HZ
    for band in RING_BANDS:
        preset = at(own, band, PRESET, guess)
        guess = GUESS_BAND7 * preset
        own_spans[band] = frequency_span(at(own, band, 0, GUESS_CODE0 * preset), preset, at(own, band, TOP, preset))
        needs[band] = drift_needs(preset, {end: at(end, band, PRESET, GUESS_END * preset) for end in ends})
        end_spans[band] = {}
        for way, code, scale in (("up", TOP, 1.0), ("down", 0, GUESS_CODE0)):
            need, end = needs[band][way]
            if end is not None:
                middle = hz[(end, band, PRESET)]
                far = at(end, band, code, scale * middle)
                three = (far, middle, middle) if code == 0 else (middle, middle, far)
                end_spans[band][way] = frequency_span(*three)[way]

        for code in RANGE_CODES:
            figures[f"own_b{band}_c{code}_ghz"] = hz[(own, band, code)] / 1e9
        for end in ends:
            figures[f"end_b{band}_{drift.condition_name(end)}_ghz"] = hz[(end, band, PRESET)] / 1e9
        for way in ("up", "down"):
            need, end = needs[band][way]
            figures[f"span_{way}_b{band}_pct"] = own_spans[band][way]
            figures[f"need_{way}_b{band}_pct"] = need
            if end is None:
                lines.append(f"band {band}: no end needs the trim {way}")
                continue
            figures[f"need_{way}_b{band}_vdd"], figures[f"need_{way}_b{band}_temp"] = end
            figures[f"end_span_{way}_b{band}_pct"] = end_spans[band][way]
            lines.append(f"band {band}: {way} {need:.2f} % needed at {end[0]:g} V, {end[1]:g} C; the trim gives "
                         f"{own_spans[band][way]:.2f} % at the corner and {end_spans[band][way]:.2f} % there")

    for way, codes in (("up", TOP - PRESET), ("down", PRESET)):
        steps = {b: code_step_pct(own_spans[b][way], codes) for b in RING_BANDS}
        cover, band = least_cover([(own_spans[b][way], needs[b][way][0], steps[b], b) for b in RING_BANDS])
        figures[f"cover_{way}"], figures[f"cover_{way}_band"] = cover, band
        # no end that way: the corner's own span is the only one there is
        cover, band = least_cover([(end_spans[b].get(way, own_spans[b][way]), needs[b][way][0], steps[b], b)
                                   for b in RING_BANDS])
        figures[f"end_cover_{way}"], figures[f"end_cover_{way}_band"] = cover, band
    return figures, lines


def simulate():
    corner = ngrun.corner()
    folder = ngrun.work_folder()
    head = ngrun.header_lines()
    vdd = corner["vdd"]

    log = rescued(run_deck(dac_deck(head, vdd, corner["temp"]), folder, "trim"), head, vdd, corner["temp"], folder)
    dac, biases = dac_results(log, vdd, corner["temp"])
    figures = comparator_runs(head, vdd, folder)
    figures.update(dac)
    figures["deadband_steps"] = (1e3 * (design.CENTRE_FRACTIONS[1] - design.CENTRE_FRACTIONS[0]) * vdd
                                 + figures.pop("min_band_mv")) / dac["vctrl_step_mv"]
    ring, lines = trim_in_frequency(head, corner, biases, folder)
    figures.update(ring)
    return figures, lines


def comparator_runs(head, vdd, folder):
    """The comparator at the corner's supply and the supply's ends, then at each mismatch seed: its
    figures, and the narrowest dead band's excess over the nominal fractions (min_band_mv)."""
    figures = {}
    own = comparator_figures(run_deck(comparator_deck(head, vdd), folder, "centre_own", SEARCHES), vdd)
    ends = [own if abs(supply - vdd) < 1e-6 else
            comparator_figures(run_deck(comparator_deck(head, supply), folder, f"centre_{supply:g}", SEARCHES), supply)
            for supply in SUPPLY_ENDS]
    figures.update(lower_err_mv=own["lower_err_mv"], upper_err_mv=own["upper_err_mv"],
                   ends_err_mv=worst_signed(e[name] for e in ends for name in ("lower_err_mv", "upper_err_mv")),
                   polarity_errors=own["polarity_errors"] + sum(e["polarity_errors"] for e in ends if e is not own),
                   input_pa=own["input_pa"])

    # mismatch: each seed's thresholds against the nominal ones
    offsets, bands = [], [own["upper_err_mv"] - own["lower_err_mv"]]
    for seed in SEEDS:
        seeded = mismatch.includes_with_offsets(head, "centre", seed, folder)
        drawn = comparator_figures(run_deck(comparator_deck(seeded, vdd, probe=False), folder, f"centre_seed{seed:02d}", SEARCHES),
                                   vdd, probe=False)
        offsets += [drawn["lower_err_mv"] - own["lower_err_mv"], drawn["upper_err_mv"] - own["upper_err_mv"]]
        bands.append(drawn["upper_err_mv"] - drawn["lower_err_mv"])
    figures["offset_sigma_mv"] = float(np.sqrt(np.mean(np.square(offsets))))
    figures["min_band_mv"] = min(bands)
    return figures


def main(argv):
    if argv:
        print("usage: centre.py  (under signoff)", file=sys.stderr)
        return 2
    try:
        figures, lines = simulate()
    except (ngrun.SimulationFailed, MeasurementError) as error:
        print(f"centre bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
