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


CORNERS = ("tt", "ss", "ff")


def table(out):
    """Markdown lines for OUT, a sign-off's output folder: each bench's CPU minutes at tt, ss and ff, at
    its other conditions (the crossings), in the planted faults' runs, and its longest wall time."""
    parts = {"spec": runs(Path(out) / "spec")}
    for path in sorted(Path(out).glob("faults/*/run/spec")):
        parts[path.parent.parent.name] = runs(path)
    benches = sorted({bench for found in parts.values() for bench, _ in found})
    lines = ["| bench | tt | ss | ff | crossings | faults | longest wall |", "|---|---|---|---|---|---|---|"]
    columns = {name: 0.0 for name in ("tt", "ss", "ff", "crossings", "faults")}
    for bench in benches:
        cpu, wall = dict.fromkeys(columns, 0.0), 0.0
        for part, found in parts.items():
            for (name, condition), (cpu_s, wall_s) in found.items():
                if name != bench:
                    continue
                column = "faults" if part != "spec" else condition if condition in CORNERS else "crossings"
                cpu[column] += cpu_s / 60
                wall = max(wall, wall_s / 60)
        for column in columns:
            columns[column] += cpu[column]
        lines.append(f"| {bench} | " + " | ".join(f"{cpu[c]:.1f}" for c in columns) + f" | {wall:.1f} |")
    lines.append("| all | " + " | ".join(f"{columns[c]:.1f}" for c in columns) + f" | {sum(columns.values()):.1f} in all |")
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
