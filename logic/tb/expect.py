"""What the logic bench expects of band search and gain calibration, from the plant's tuning curves."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from model import design
from model.pll import Curve

COUNT_TOLERANCE = 2         # edges: a window's count may be off by one at each end
TOP = Path(__file__).resolve().parents[1] / "klockring_ctrl.sv"


def logic_parameters(path=TOP):
    """The integer parameters of an RTL file, by name."""
    found = re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(-?\d+)", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no integer parameters")
    return {name: int(value) for name, value in found}


def load_curves(path):
    """A band-curve case file: its curves {band: (volts, hz)} and the corner's vdd, rscale, cscale."""
    data = json.loads(Path(path).read_text())
    for key in ("corner", "vdd", "rscale", "cscale", "volts", "bands"):
        if key not in data:
            raise ValueError(f"{path}: no {key!r}")
    volts = [float(v) for v in data["volts"]]
    curves = {int(b): (volts, [float(f) for f in hz]) for b, hz in data["bands"].items()}
    if sorted(curves) != list(range(design.BANDS)):
        raise ValueError(f"{path}: bands {sorted(curves)}, not 0 to {design.BANDS - 1}")
    for band, (v, hz) in curves.items():
        Curve(v, hz)
    return {"corner": data["corner"], "vdd": float(data["vdd"]), "rscale": float(data["rscale"]),
            "cscale": float(data["cscale"]), "curves": curves, "run": data.get("run", "")}


def tap_counts(curve, n, vdd, scale=1.0, cycles=design.CAL_M, fref=design.FREF_HZ):
    """Exact fb counts over CYCLES reference cycles at V1, Vmid and V2 (not rounded)."""
    if not design.DIVIDER_RANGE[0] <= n <= design.DIVIDER_RANGE[1]:
        raise ValueError(f"N = {n} is outside the divider's range")
    curve = curve if isinstance(curve, Curve) else Curve(*curve)
    v1, vmid, v2 = design.presets(vdd)
    return tuple(cycles * scale * curve(v) / (n * fref) for v in (v1, vmid, v2))


@dataclass
class SearchExpectation:
    bands: set              # bands that band search may choose
    may_fail: bool          # no band holds the target beyond the count tolerance
    must_fail: bool         # no band holds the target even within it


def expected_search(curves, n, vdd, scale=1.0, tolerance=COUNT_TOLERANCE):
    """Band search as the logic does it, with every count allowed TOLERANCE edges either way."""
    target = design.BAND_SEARCH_M
    counts = {b: tap_counts(c, n, vdd, scale) for b, c in curves.items()}
    distance = {b: abs(mid - target) for b, (_, mid, _) in counts.items()}
    holds = {b for b, (c1, _, c2) in counts.items() if c1 <= target - tolerance and c2 >= target + tolerance}
    near = {b for b, (c1, _, c2) in counts.items() if c1 <= target + tolerance and c2 >= target - tolerance}
    if holds:
        best = min(distance[b] for b in holds)
        bands = {b for b in near if distance[b] <= best + tolerance}
    else:
        bands = set(near)
    return SearchExpectation(bands=bands, may_fail=not holds, must_fail=not near)


@dataclass
class CalibrationExpectation:
    dcount: float           # exact V2 less V1 count
    ideal: float            # CAL_K / dcount - 8, unrounded and unclamped
    codes: set              # codes the logic may set
    clamped: set            # cal_fail values it may report
    taps: set               # release taps (pre_sel) it may choose


def expected_calibration(curve, n, vdd, scale=1.0, tolerance=COUNT_TOLERANCE):
    """Gain calibration's arithmetic on exact counts; a measured count may be TOLERANCE edges off."""
    c1, _, c2 = tap_counts(curve, n, vdd, scale)
    dcount = c2 - c1
    if dcount <= tolerance:
        raise ValueError(f"a count difference of {dcount:.2f} cannot be calibrated")
    last = design.PUMP_CODES - 1
    reach = [design.CAL_K / (dcount + s * tolerance) - 8 for s in (1, -1)]
    codes, clamped = set(), set()
    for raw in range(math.floor(reach[0] + 0.5), math.floor(reach[1] + 0.5) + 1):
        codes.add(min(max(raw, 0), last))
        clamped.add(not 0 <= raw <= last)

    target = design.CAL_M
    select = design.PRESET_SELECT
    low, high = (target - c1 - tolerance) / dcount, (target - c1 + tolerance) / dcount
    taps = set()
    for x in (low, high):
        tap = "v1" if x < 0.25 else "v2" if x > 0.75 else "vmid"
        taps.add(select[tap][0] * 2 + select[tap][1])
    if low < 0.25 and high > 0.75:
        taps.add(select["vmid"][0] * 2 + select["vmid"][1])
    return CalibrationExpectation(dcount=dcount, ideal=design.CAL_K / dcount - 8, codes=codes,
                                  clamped=clamped, taps=taps)


def gain_products(results):
    """Icp * Kvco / N in counts, (8 + code) * dcount over CAL_K, for {n: (code, dcount)}."""
    if not results:
        raise ValueError("no calibrations to compare")
    return {n: (8 + code) * dcount / design.CAL_K for n, (code, dcount) in results.items()}


def gain_spread_allowed(results, tolerance=COUNT_TOLERANCE):
    """Largest over smallest product that one code step and the count tolerance allow."""
    lowest_code = min(code for code, _ in results.values())
    smallest = min(dcount for _, dcount in results.values())
    return (1 + 1 / (8 + lowest_code)) * (1 + tolerance / smallest)


def unknown_outputs(samples):
    """Names of outputs that read as anything but 0 and 1 in any sample ({name: binstr} each)."""
    if not samples:
        raise ValueError("no samples of the outputs")
    unknown = set()
    for sample in samples:
        if not sample:
            raise ValueError("a sample holds no outputs")
        for name, bits in sample.items():
            if not bits or any(b not in "01" for b in str(bits)):
                unknown.add(name)
    return unknown
