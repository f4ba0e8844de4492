#!/usr/bin/env python3
# ==========================================================================================
# wire_load.py  margins of every row at both wire loads
# ==========================================================================================
"""Margin table: python3 bench/wire_load.py --base CSV --base-label TEXT --doubled CSV --doubled-label TEXT.

Reads the values.csv of two signoff runs, one at the estimated wire load and one at the
doubled load, and writes doc/wire_load.rst.
"""

import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ammratioring.limits.toml"
BASE_WIRE = ROOT / "netlist" / "wire.sp"
DOUBLED_WIRE = ROOT / "netlist" / "wire_doubled.sp"
REASONS = ROOT / "doc" / "wire_load_reasons.txt"
DOCUMENT = ROOT / "doc" / "wire_load.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class InputError(ValueError):
    """A values, limits, reasons or wire file that can't be read as expected."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False

    def margin(self, value):
        """Distance to the limit in the row's unit, positive when met."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + f" {self.unit}"


@dataclasses.dataclass(frozen=True)
class Figure:
    value: float
    unit: str
    netlist: str


# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

def load_limits(path=LIMITS):
    """The rows of the locked limits, in their order."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"limits {path}: {error}") from error
    rows = {}
    for entry in entries:
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise InputError(f"limits {path}: row {entry.get('name')!r} has neither min nor max")
        row = Row(entry["name"], entry.get("about", ""), entry.get("unit", ""),
                  None if low is None else float(low), None if high is None else float(high),
                  bool(entry.get("stretch", False)))
        if row.name in rows:
            raise InputError(f"limits {path}: row {row.name!r} twice")
        rows[row.name] = row
    if not rows:
        raise InputError(f"limits {path}: no rows")
    return rows


def read_values(path, rows):
    """{(row, where): Figure} from a signoff values.csv, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"values {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise InputError(f"values {path}: header is not {','.join(COLUMNS)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise InputError(f"values {path} line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
        name, where, value, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise InputError(f"values {path} line {number}: row {name!r} is not in the limits")
        if unit != rows[name].unit:
            raise InputError(f"values {path} line {number}: unit {unit!r}, the limits give {rows[name].unit!r}")
        if not where:
            raise InputError(f"values {path} line {number}: no point")
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"values {path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"values {path} line {number}: value {value!r} is not finite")
        if (name, where) in found:
            raise InputError(f"values {path} line {number}: {name} at {where} twice")
        found[(name, where)] = Figure(number_value, unit, netlist)
    if not found:
        raise InputError(f"values {path}: no figures")
    return found


def read_reasons(path):
    """{(row, where): reason} from the reasons file, or nothing when there is none."""
    path = Path(path)
    if not path.exists():
        return {}
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or [field.strip() for field in lines[0]] != ["row", "where", "reason"]:
        raise InputError(f"reasons {path}: header is not row,where,reason")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 3 or not all(field.strip() for field in fields):
            raise InputError(f"reasons {path} line {number}: row, point and reason expected")
        key = (fields[0].strip(), fields[1].strip())
        if key in found:
            raise InputError(f"reasons {path} line {number}: {key[0]} at {key[1]} twice")
        found[key] = fields[2].strip()
    return found


def wire_value(path):
    """The cwire value of a wire-load file, as text in fF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"wire load {path}: {error}") from error
    found = re.findall(r"(?im)^\s*\.param\s+cwire\s*=\s*([0-9.]+)f\s*$", text)
    if len(found) != 1:
        raise InputError(f"wire load {path}: {len(found)} cwire values in fF, one expected")
    return f"{float(found[0]):.2f} fF"


# ------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    row: Row
    where: str
    base: Figure = None
    doubled: Figure = None

    def margins(self):
        return tuple(None if figure is None else self.row.margin(figure.value) for figure in (self.base, self.doubled))

    def move(self):
        base, doubled = self.margins()
        return None if base is None or doubled is None else doubled - base

    def missed(self):
        """Missed at the doubled load, or without a figure in either run."""
        return self.base is None or self.doubled is None or self.margins()[1] < 0


def compare(rows, base, doubled):
    """Every point of either run, row by row in the order of the limits."""
    points = []
    for row in rows.values():
        wheres = [where for name, where in list(base) + list(doubled) if name == row.name]
        for where in dict.fromkeys(wheres):
            points.append(Point(row, where, base.get((row.name, where)), doubled.get((row.name, where))))
    return points


# ------------------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------------------

def number(value):
    return "no figure" if value is None else f"{value:.4g}"


def signed(value):
    return "" if value is None else f"{value:+.3g}"


def status(point, wires):
    margins = point.margins()
    if None in margins:
        return "missing at " + " and ".join(wire for wire, margin in zip(wires, margins) if margin is None)
    if margins[1] >= 0:
        return "met"
    return "missed at both" if margins[0] < 0 else "missed"


def table(title, heads, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [heads] + lines:
        text.append(f"   * - {cells[0]}".rstrip())
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def render(rows, points, labels, wires, reasons, sources):
    """The whole document as text."""
    base_wire, doubled_wire = wires
    runs = f"{labels[0]} against {labels[1]}"
    missed = [point for point in points if point.missed()]
    keys = {(point.row.name, point.where) for point in missed}
    stale = sorted(set(reasons) - keys)
    if stale:
        raise InputError("reasons for points not missed at the doubled load: " +
                         ", ".join(f"{name} at {where}" for name, where in stale))
    measured = {point.row.name for point in points}
    unmeasured = [row for row in rows.values() if row.name not in measured]

    title = "ammratioring doubled wire load"
    parts = [f".. generated by bench/wire_load.py (make wire-doubled) from {sources[0]} and {sources[1]}, do not edit\n",
             "=" * len(title) + "\n" + title + "\n" + "=" * len(title) + "\n"]

    parts.append(heading("1 Method", "="))
    parts.append(f"No analog block is drawn on ASAP7, so the effect of layout is judged by raising the estimated "
                 f"wire load on every internal net (parameter cwire) from {base_wire} to {doubled_wire} and running "
                 f"every row of the specification again at every corner and temperature it names. The design is "
                 f"signed off at {base_wire}, and this rerun is a measurement, so a row missed here is recorded "
                 f"and gates nothing.\n")
    parts.append(f"The margin is given in the row's unit and is positive when the row is met. For a row with a "
                 f"minimum it is the figure less the minimum, and for a row with a maximum it is the maximum less "
                 f"the figure. The move is the margin at {doubled_wire} less the margin at {base_wire}, so a "
                 f"negative move is margin lost. A point that has a figure in one run alone is shown as missing "
                 f"in the other, which means that run failed there.\n")
    parts.append("The two runs compared are listed in the following table.\n")
    parts.append(table("Runs", ["Wire load", "Run", "Values file"],
                       [[base_wire, labels[0], sources[0]], [doubled_wire, labels[1], sources[1]]], [12, 48, 40]))

    parts.append(heading("2 Margins", "="))
    parts.append("Each row of the specification has a table of its own, whose title names the two runs. The "
                 "source column gives the netlists each figure comes from.\n")
    for index, row in enumerate((row for row in rows.values() if row.name in measured), start=1):
        parts.append(heading(f"2.{index} {row.name}" + (" (stretch)" if row.stretch else ""), "-"))
        parts.append(f"{row.about}, {row.limit_text()}. The figures at each point are given below.\n")
        lines = []
        for point in (point for point in points if point.row is row):
            base, doubled = point.margins()
            source = sorted({figure.netlist for figure in (point.base, point.doubled) if figure is not None})
            lines.append([point.where, number(point.base and point.base.value), number(base),
                          number(point.doubled and point.doubled.value), number(doubled), signed(point.move()),
                          status(point, wires), ", ".join(source)])
        parts.append(table(f"{row.name} in {row.unit} ({runs})",
                           ["Point", f"Figure at {base_wire}", f"Margin at {base_wire}", f"Figure at {doubled_wire}",
                            f"Margin at {doubled_wire}", "Move", f"At {doubled_wire}", "Source"],
                           lines, [14, 11, 11, 11, 11, 9, 12, 11]))

    parts.append(heading(f"3 Points missed at {doubled_wire}", "="))
    if missed:
        parts.append(f"The points missed at {doubled_wire}, and those without a figure in either run, are listed "
                     f"in the following table with the cause read from the run's logs. A stretch row gates "
                     f"nothing at either load.\n")
        lines = [[point.row.name + (" (stretch)" if point.row.stretch else ""), point.where, point.row.unit,
                  number(point.margins()[0]), number(point.margins()[1]), status(point, wires),
                  reasons.get((point.row.name, point.where), "")] for point in missed]
        parts.append(table(f"Missed points ({runs})",
                           ["Row", "Point", "Unit", f"Margin at {base_wire}", f"Margin at {doubled_wire}",
                            f"At {doubled_wire}", "Reason"],
                           lines, [14, 12, 7, 10, 10, 12, 35]))
    else:
        parts.append(f"Every row has a figure and is met at every point at {doubled_wire}.\n")

    if unmeasured:
        parts.append(heading("4 Rows without a figure", "="))
        parts.append("The following rows of the specification have no figure in either run.\n")
        parts.append(table(f"Rows without a figure ({runs})", ["Row", "Limit"],
                           [[row.name, row.limit_text()] for row in unmeasured], [30, 30]))
    return "\n".join(parts)


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--base", required=True, help="values.csv of the run at the estimated wire load")
    parser.add_argument("--base-label", required=True, help="words naming that run")
    parser.add_argument("--doubled", required=True, help="values.csv of the run at the doubled wire load")
    parser.add_argument("--doubled-label", required=True, help="words naming that run")
    parser.add_argument("--reasons", default=str(REASONS), help="row,where,reason lines for the missed points")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--output", default=str(DOCUMENT))
    arguments = parser.parse_args(arguments)

    try:
        rows = load_limits(arguments.limits)
        base = read_values(arguments.base, rows)
        doubled = read_values(arguments.doubled, rows)
        reasons = read_reasons(arguments.reasons)
        wires = (wire_value(BASE_WIRE), wire_value(DOUBLED_WIRE))
        points = compare(rows, base, doubled)
        sources = [relative(path) for path in (arguments.base, arguments.doubled)]
        text = render(rows, points, (arguments.base_label, arguments.doubled_label), wires, reasons, sources)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(text)
    missed = [point for point in points if point.missed()]
    missing = [point for point in missed if point.base is None or point.doubled is None]
    lost = [point for point in points if point.move() is not None and point.move() < 0]
    print(f"{len(points)} points, {len(missed)} missed at {wires[1]} ({len(missing)} without a figure), "
          f"{len(lost)} lost margin; written {relative(arguments.output)}")
    return 0


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


if __name__ == "__main__":
    sys.exit(main())
