"""The gain bench: the model bench's bandwidth and phase margin from the blocks they need alone."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model, ngrun  # noqa: E402
from model import measure  # noqa: E402


def main(argv):
    if argv:
        print("usage: gain.py  (under signoff)", file=sys.stderr)
        return 2
    try:
        corner, folder, head = ngrun.corner(), ngrun.work_folder(), ngrun.header_lines()
        figures = model.gain_report(model.loop_gain(head, corner, folder), corner)
    except (ngrun.SimulationFailed, measure.MeasurementError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
