"""Writes tests/cases/band_curves_CORNER.json, the logic bench's tuning curves, from a vco run's tuning.json."""

import argparse
import hashlib
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "klockring.limits.toml"
BANDS = 8


def corner_settings(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise ValueError(f"corner {name!r} is not in the limits file (corners: {', '.join(corners)})")
    corner = corners[name]
    return {"vdd": corner["vdd"], "rscale": corner["params"]["rscale"], "cscale": corner["params"]["cscale"]}


def band_curves(tuning):
    """Volts and each band's frequencies from a vco run's tuning.json."""
    volts = [float(v) for v in tuning["points"]]
    if len(volts) < 2 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError("the run's control voltages must rise strictly")
    curves = tuning["curves"]
    if sorted(int(b) for b in curves) != list(range(BANDS)):
        raise ValueError(f"the run must hold bands 0 to {BANDS - 1}, it holds {sorted(curves)}")
    bands = {}
    for band in range(BANDS):
        hz = [float(f) for f in curves[str(band)]["f"]]
        if len(hz) != len(volts) or not all(f > 0 for f in hz):
            raise ValueError(f"band {band}: frequencies do not match the control voltages")
        bands[str(band)] = hz
    return volts, bands


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("tuning", type=Path, help="tuning.json that the vco bench left in its run folder")
    parser.add_argument("--run", required=True, help="the run that wrote it: command and design commit")
    args = parser.parse_args(argv)

    text = args.tuning.read_text()
    tuning = json.loads(text)
    if tuning.get("corner") != args.corner:
        raise ValueError(f"{args.tuning} is a run at {tuning.get('corner')!r}, not {args.corner!r}")
    volts, bands = band_curves(tuning)
    settings = corner_settings(args.corner)
    if "vdd" in tuning and abs(float(tuning["vdd"]) - settings["vdd"]) > 1e-6:
        raise ValueError(f"{args.tuning} ran at {tuning['vdd']} V, not at the corner's {settings['vdd']} V")

    out = Path(__file__).resolve().parent / f"band_curves_{args.corner}.json"
    out.write_text(json.dumps({
        "generated": "by tests/cases/make_band_curves.py from a vco run's tuning.json; regenerate, do not edit",
        "run": args.run,
        "source_sha256": hashlib.sha256(text.encode()).hexdigest(),
        "corner": args.corner,
        **settings,
        "volts": volts,
        "bands": bands,
    }, indent=1) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
