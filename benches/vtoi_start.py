"""The V-to-I's filtered bias node in runs that start with `uic`.

The fixed legs' gate (vbf) sits behind a filter that settles in about 20 us (25 us at the slow
resistor and capacitor corner), so a transient that starts with every node at zero would run with
the fixed legs off for its whole length. The chip settles there once after power-up; a bench starts
vbf at its operating point instead: the V-to-I alone (vctrl at 0 V, band 0, en high) with its trim DAC at the preset code, whose vbf
is the reference's own voltage and depends on nothing else.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, ngrun  # noqa: E402
from model import design, measure  # noqa: E402

FILTER_NODE = "vbf"
TRIM_NETS = tuple(f"t{k}" for k in range(design.TRIM_BITS))
_VALUE = re.compile(rf"(?im)^v\(xop\.{FILTER_NODE}\)\s*=\s*(\S+)")
START_STEP = 3e-12              # s, a transient start from zero: at 10 ps ngspice's step control loses it
START_TIME = 2e-9               # s, every node but vbf settles from zero within this
START_KEPT = 50e-12             # s kept at the start's end, over which it must be still
START_SETTLED = 1e-3            # V, the most a node may move over START_KEPT


def trim_levels(code=design.TRIM_PRESET):
    """Logic levels (0 or 1) of t0..t6 for a trim code."""
    if not 0 <= code < 2 ** design.TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0..{2 ** design.TRIM_BITS - 1}")
    return {net: (code >> k) & 1 for k, net in enumerate(TRIM_NETS)}


def trim_instance(supply="vdd", en="en", vr="vr", name="Xtrim"):
    """The trim DAC beside a V-to-I: SUPPLY, its enable EN, t0..t6 and the reference node VR."""
    return f"{name} {supply} 0 {en} {' '.join(TRIM_NETS)} {vr} trim"


def trim_sources(high, code=design.TRIM_PRESET):
    """t0..t6 at CODE from bench sources through 1 kohm, like the other static inputs; HIGH is the
    logic high (volts, or a SPICE expression such as {vdd})."""
    lines = []
    for net, bit in trim_levels(code).items():
        level = (f"{high * bit:.4g}" if isinstance(high, (int, float)) else high) if bit else "0"
        lines.append(f"V{net} {net}_s 0 {level}\nR{net} {net}_s {net} 1k")
    return lines


def centring_lines(high, instance="xdut"):
    """For a deck around the analog top: t0..t6 at the preset through 1 kohm, and hi and lo each into
    a synchronizer flop's input (a 1 + 1 fin inverter) as the logic would load them."""
    lines = trim_sources(high)
    for out in ("hi", "lo"):
        lines += [f"N{out}_p {out}_sync {out} vdd vdd pmos_lvt l=20n nfin=1 asej={{ 1 *2.38e-16}} adej={{ 1 *2.38e-16}} psej={{ 1 *8.2e-8}} pdej={{ 1 *8.2e-8}}",
                  f"N{out}_n {out}_sync {out} 0 0 nmos_lvt l=20n nfin=1 asej={{ 1 *2.38e-16}} adej={{ 1 *2.38e-16}} psej={{ 1 *8.2e-8}} pdej={{ 1 *8.2e-8}}"]
    return lines


def operating_point_deck(include_lines, start=(), supply="{vdd}"):
    """A deck that prints vbf of a lone V-to-I; INCLUDE_LINES put the corner and the cells in it.
    START: lines that set Newton's first guess (start_lines), in place of the hand hints. SUPPLY:
    the V-to-I's supply and enable level, the corner's vdd unless given."""
    hints = list(start) or [
        "* en is high, so enb is low; with offsets at ss, -40 C Newton went to NaN at enb without the hint,",
        "* and another seed needed more than the default 100 iterations",
        ".nodeset v(xop.enb)=0", ".option itl1=500"]
    return "\n".join([
        "* V-to-I alone: the operating point of its filtered bias",
        *include_lines,
        f"Vdd vdd 0 {supply}",
        f"Ven en 0 {supply}",
        *trim_sources(supply),
        trim_instance(),
        "Xop vdd 0 0 0 0 0 en vr vbn vbp vtoi",
        *hints,
        ".control", "op", f"print v(xop.{FILTER_NODE})",
        "set wr_singlescale", "set wr_vecnames", "wrdata start.txt all", "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def start_lines(include_lines, folder):
    """A first guess for a V-to-I with mismatch offsets: every node of the V-to-I without them
    (INCLUDE_LINES), and gmin stepping from there."""
    ngrun.run(operating_point_deck(include_lines), folder, "vtoi_start_op")
    volts = mismatch.last_voltages((Path(folder) / "start.txt").read_text(), "xop", ("vbn", "vbp", "vr"))
    return ["* first guess: the V-to-I without offsets; gmin stepping from it", mismatch.nodeset_line(volts),
            ".option noopiter"]


def filter_volts(log_text):
    """vbf in volts from the operating-point run's log."""
    found = _VALUE.search(log_text)
    if not found:
        raise ngrun.SimulationFailed(f"the V-to-I's operating point printed no v(xop.{FILTER_NODE})")
    return float(found.group(1))


def filter_ic(include_lines, folder, instances=("xvtoi",), start=(), supply="{vdd}"):
    """The `.ic` line that starts vbf of each V-to-I instance (a path such as xtop.xvtoi) at its operating
    point. Where Newton fails from the hand hints, START (start_lines) is the second first guess: at
    ss, -40 C one mismatch seed of 30 went to NaN from the hints and another failed from START alone.
    SUPPLY is the V-to-I's supply, as in operating_point_deck."""
    try:
        log = ngrun.run(operating_point_deck(include_lines, supply=supply), folder, "vtoi_filter_op")
    except ngrun.SimulationFailed:
        if not start:
            raise
        try:
            log = ngrun.run(operating_point_deck(include_lines, start, supply), folder, "vtoi_filter_op_started")
        except ngrun.SimulationFailed:
            # ss, -40 C, seed 1 of the buffer bench: Newton failed from both first guesses and from a
            # transient start's state, while the transient itself settles, so its settled vbf is taken
            state = transient_start(operating_point_deck(include_lines, supply=supply), Path(folder) / "transient",
                                    "vtoi_filter_start", instance="xop")
            volts = state[f"xop.{FILTER_NODE}"]
            return ".ic " + " ".join(f"v({path}.{FILTER_NODE})={volts:.6f}" for path in instances)
    volts = filter_volts(log)
    return ".ic " + " ".join(f"v({path}.{FILTER_NODE})={volts:.6f}" for path in instances)


def transient_start(deck_text, folder, name, instance="xvtoi", time=START_TIME):
    """Every node of DECK_TEXT's circuit after a transient start from zero with its sources on, its
    .control block replaced: a first guess for Newton where it finds no operating point (ss, 0.735 V,
    -40 C at code 127 went to NaN from zero and from the code before). The filter's node of the V-to-I
    INSTANCE reaches its reference's voltage only after 20 us, so a first start finds that voltage and
    a second starts the filter there. The filter's charging current lowers the first start's reference
    by about a millivolt, so the filter is left at the second's."""
    head, _, rest = deck_text.partition(".control")
    if not rest or ".endc" not in rest:
        raise ngrun.SimulationFailed(f"deck {name} has no .control block to replace")
    filtered, folder = f"{instance}.{FILTER_NODE}", Path(folder)
    kept = [line for line in head.splitlines() if not line.lower().startswith(".ic")]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {START_STEP:.3g} {time:.3g} {time - START_KEPT:.4g} {START_STEP:.3g} uic",
               "wrdata start.dat all", f"echo {ngrun.END_MARK}"]

    def start(volts, sub):
        deck = "\n".join([*kept, f".ic v({filtered})={volts:.6f}", ".control", *control, ".endc", ".end"]) + "\n"
        ngrun.run(deck, sub, f"{name}_{sub.name}")
        data = measure.read_wrdata(sub / "start.dat")
        state = {node: float(data[node][-1]) for node in ngrun.restart_nodes(list(data), deck)}
        reference = "vr" if "vr" in state else f"{instance}.vr"
        if filtered not in state or reference not in state:
            raise ngrun.SimulationFailed(f"the start {name} shows no {filtered} or {reference}")
        return state, state[reference], {node: abs(float(data[node][-1] - data[node][0])) for node in state}

    _, volts, _ = start(0.0, folder / "first")
    state, again, moved = start(volts, folder / "second")
    worst = max(moved, key=moved.get)
    if moved[worst] > START_SETTLED:
        raise ngrun.SimulationFailed(f"the start {name} has not settled in {time * 1e9:g} ns ({worst} still moving)")
    state[filtered] = again
    return state

