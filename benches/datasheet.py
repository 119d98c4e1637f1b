"""Fills the datasheet's figures from a sign-off run: doc/datasheet.tmpl.md in, doc/datasheet.md out.

A figure in the template is {{BENCH.NAME@CORNER}} or {{BENCH.NAME@CORNER:FORMAT}}: the value that the
bench printed as "NAME = number" at that corner, in the run's spec/BENCH/CORNER/command.log, with
Python's FORMAT (default .3g). {{spec.ROW@WHERE|min}} (or |max) is the least or greatest value of a
row at one place in the run's spec/values.csv; without |min or |max the row must have one value there.
{{run}} is the run's name as given. A figure that is missing, printed twice with two values, or not a
number stops the script.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"\{\{(?:(?P<run>run)|(?P<bench>[a-z_]+)\.(?P<name>[a-z0-9_]+)@(?P<corner>[a-z0-9_.= -]+)"
                    r"(?:\|(?P<pick>min|max))?(?::(?P<format>[^}]+))?)\}\}")
PRINTED = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")
NOTE = "<!-- written by benches/datasheet.py from doc/datasheet.tmpl.md and the figures of {run}: edit the template -->"


class DatasheetError(RuntimeError):
    """A figure that the run does not give once, as a number."""


def printed(log):
    """Every "name = value" line of one bench's command log: name to the set of values printed."""
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values.setdefault(match.group(1), set()).add(match.group(2))
    return values


def row_values(spec_dir, row, where):
    """The values of ROW at WHERE in the run's values.csv."""
    path = Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{path} has no row, where and value columns")
        values = []
        for line in reader:
            if line["row"] == row and line["where"] == where:
                try:
                    values.append(float(line["value"]))
                except ValueError:
                    raise DatasheetError(f"{row} at {where}: {line['value']!r} is not a number") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise DatasheetError(f"{path} has no finite value of {row} at {where}")
    return values


def figure(spec_dir, bench, name, corner, cache, pick=None):
    if bench == "spec":
        values = row_values(spec_dir, name, corner)
        if pick:
            return (min if pick == "min" else max)(values)
        if len(values) != 1:
            raise DatasheetError(f"{name} has {len(values)} values at {corner}: pick |min or |max")
        return values[0]
    if pick:
        raise DatasheetError(f"|{pick} picks among a row's values, not a bench's figure {bench}.{name}")
    key = (bench, corner)
    if key not in cache:
        cache[key] = printed(Path(spec_dir) / bench / corner / "command.log")
    found = cache[key].get(name)
    if not found:
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    if len(found) > 1:
        raise DatasheetError(f"{bench} at {corner} printed {name} with {len(found)} values: {sorted(found)}")
    text = next(iter(found))
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{bench} at {corner}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{bench} at {corner}: {name} = {text}")
    return value


def fill(template, spec_dir, run):
    cache = {}

    def one(match):
        if match.group("run"):
            return run
        value = figure(spec_dir, match.group("bench"), match.group("name"), match.group("corner"), cache,
                       match.group("pick"))
        return format(value, match.group("format") or ".3g")

    return FIGURE.sub(one, template)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", required=True, help="the run's spec folder, e.g. build/signoff/klockring/spec")
    parser.add_argument("--run", required=True, help="the run's name, e.g. 'the sign-off run of commit 01537fd'")
    parser.add_argument("--template", default="doc/datasheet.tmpl.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = fill(Path(args.template).read_text(), args.spec, args.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text.rstrip("\n") + "\n\n" + NOTE.format(run=args.run) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
