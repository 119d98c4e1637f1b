"""The V-to-I's filtered bias node in runs that start with `uic`.

The fixed legs' gate (vbf) sits behind a filter that settles in about 20 us (25 us at the slow
resistor and capacitor corner), so a transient that starts with every node at zero would run with
the fixed legs off for its whole length. The chip settles there once after power-up; a bench starts
vbf at its operating point instead: the V-to-I alone (vctrl at 0 V, band 0, en high), whose vbf is
the reference's own voltage and depends on nothing outside the V-to-I.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, ngrun  # noqa: E402

FILTER_NODE = "vbf"
_VALUE = re.compile(rf"(?im)^v\(xop\.{FILTER_NODE}\)\s*=\s*(\S+)")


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
        "Xop vdd 0 0 0 0 0 en vbn vbp vtoi",
        *hints,
        ".control", "op", f"print v(xop.{FILTER_NODE})",
        "set wr_singlescale", "set wr_vecnames", "wrdata start.txt all", "echo RUN_COMPLETE", ".endc", ".end"]) + "\n"


def start_lines(include_lines, folder):
    """A first guess for a V-to-I with mismatch offsets: every node of the V-to-I without them
    (INCLUDE_LINES), and gmin stepping from there."""
    ngrun.run(operating_point_deck(include_lines), folder, "vtoi_start_op")
    volts = mismatch.last_voltages((Path(folder) / "start.txt").read_text(), "xop", ("vbn", "vbp"))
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
        log = ngrun.run(operating_point_deck(include_lines, start, supply), folder, "vtoi_filter_op_started")
    volts = filter_volts(log)
    return ".ic " + " ".join(f"v({path}.{FILTER_NODE})={volts:.6f}" for path in instances)
