"""CPU and wall time of every bench run of a sign-off, from the cpu_s and wall_s that each bench prints."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|wall_s) = (\S+)\s*$", re.M)


class CostError(RuntimeError):
    """A bench run whose cost cannot be read."""


def run_cost(log):
    """(cpu_s, wall_s) that one bench run printed in LOG."""
    found = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            raise CostError(f"{log}: {name} = {value} is not a number") from None
    if set(found) != {"cpu_s", "wall_s"} or not all(v >= 0 for v in found.values()):
        raise CostError(f"{log}: no cpu_s and wall_s (the run failed, or its bench does not print them)")
    return found["cpu_s"], found["wall_s"]


def runs(spec):
    """{(bench, condition): (cpu_s, wall_s)} for every bench run under the folder SPEC (a run's spec/)."""
    out = {}
    for log in sorted(Path(spec).glob("*/*/command.log")):
        out[log.parent.parent.name, log.parent.name] = run_cost(log)
    if not out:
        raise CostError(f"no bench run under {spec}")
    return out


def table(out):
    """Markdown lines for SIGNOFF_OUT (a sign-off's output folder): the spec checks' runs, then the faults'."""
    parts = [("spec checks", Path(out) / "spec")]
    parts += [(f"fault {path.parent.parent.name}", path) for path in sorted(Path(out).glob("faults/*/run/spec"))]
    lines = ["| part | bench | condition | CPU (min) | wall (min) |", "|---|---|---|---|---|"]
    total = 0.0
    for part, spec in parts:
        for (bench, condition), (cpu, wall) in runs(spec).items():
            lines.append(f"| {part} | {bench} | {condition} | {cpu / 60:.1f} | {wall / 60:.1f} |")
            total += cpu
    lines.append(f"| all | | | {total / 60:.1f} | |")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: cost_table.py SIGNOFF_OUT  (for example build/signoff/klockring)", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(argv[0])))
    except CostError as error:
        print(f"cost table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
