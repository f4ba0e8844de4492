#!/usr/bin/env python3
# ==========================================================================================
# junction.py  junction rule of the netlists and its check
# ==========================================================================================
"""Reads netlist/junction.sp and checks every transistor line against it: python3 bench/junction.py."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "netlist" / "junction.sp"
NETLISTS = sorted((ROOT / "netlist").glob("*.sp")) + [ROOT / "bench" / "decks" / "bench_parts.sp"]
TERMS = ("asej", "adej", "psej", "pdej")


class JunctionError(ValueError):
    """A junction rule or a device line that can't be read."""


# ------------------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------------------

_PARAM = re.compile(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$")
_FUNC = re.compile(r"(?im)^\s*\.func\s+(\w+)\s*\(\s*nfin\s*\)\s*\{(.+)\}\s*$")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text, names):
    text = text.strip("{}")
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if match:
        return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
    return _evaluate(text, names)


def _evaluate(expression, names):
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise JunctionError(f"junction rule: can't read {expression!r}")
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(names)))
    except Exception as error:
        raise JunctionError(f"junction rule: can't evaluate {expression!r}: {error}") from None


def rule(text):
    """(area, perimeter) functions of nfin, in m2 and m, from the rule file's text."""
    names = {}
    for name, value in _PARAM.findall(text):
        names[name] = _number(value, names)
    functions = dict(_FUNC.findall(text))
    missing = [name for name in ("jarea", "jperim") if name not in functions]
    if missing:
        raise JunctionError(f"junction rule: no .func {', '.join(missing)}")

    def function(name):
        return lambda nfin: _evaluate(functions[name], names | {"nfin": nfin})

    area, perimeter = function("jarea"), function("jperim")
    if not area(1) > 0 or not perimeter(1) > 0 or area(2) <= area(1):
        raise JunctionError("junction rule: area and perimeter must grow with nfin from a positive value")
    return area, perimeter


def parameters(fins):
    """Source and drain terms of the rule for a device line that a bench writes itself."""
    return f"asej={{jarea({fins})}} adej={{jarea({fins})}} psej={{jperim({fins})}} pdej={{jperim({fins})}}"


# ------------------------------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------------------------------

_DEVICE = re.compile(r"(?i)^(n\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\b(.*)$")
_TERM = re.compile(r"(?i)\b(asej|adej|psej|pdej)\s*=\s*(\S+)")
_CALL = re.compile(r"\{(jarea|jperim)\((\d+)\)\}")


def _side(values, area_key, perimeter_key):
    """nfin a side carries, 0 for a side counted on its stack partner, or None if off the rule."""
    area, perimeter = values.get(area_key), values.get(perimeter_key)
    if area == "0" and perimeter == "0":
        return 0
    found_area, found_perimeter = _CALL.fullmatch(area or ""), _CALL.fullmatch(perimeter or "")
    if not (found_area and found_perimeter) or found_area.group(1) != "jarea" or found_perimeter.group(1) != "jperim":
        return None
    if found_area.group(2) != found_perimeter.group(2):
        return None
    return int(found_area.group(2))


def check(text, source="netlist"):
    """Faults of every transistor line in a netlist text against the rule, as sentences."""
    faults, devices = [], []
    for number, line in enumerate(text.split("\n"), 1):
        match = _DEVICE.match(line.strip())
        if not match:
            if re.match(r"(?i)^\s*n\w+\s", line) and re.search(r"(?i)[np]mos_", line):
                faults.append(f"{source}:{number}: transistor line not read: {line.strip()}")
            continue
        name, drain, _, source_node, _, _, rest = match.groups()
        fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)\b", rest)
        values = {key.lower(): value for key, value in _TERM.findall(rest)}
        absent = [key for key in TERMS if key not in values]
        if absent or not fins:
            faults.append(f"{source}:{number}: {name} lacks {', '.join(absent) or 'nfin'}")
            continue
        nfin = int(fins.group(1))
        for node, area_key, perimeter_key in ((source_node, "asej", "psej"), (drain, "adej", "pdej")):
            side = _side(values, area_key, perimeter_key)
            if side is None or (side and side < nfin):
                faults.append(f"{source}:{number}: {name} {area_key}/{perimeter_key} is not jarea/jperim "
                              f"of nfin {nfin} or more, nor 0")
            devices.append((number, name, node, side or 0, nfin))
    faults += _stack_faults(text, devices, source)
    return faults


def _stack_faults(text, devices, source):
    """A side given as 0 must share its node, in the same subcircuit, with a side that carries it."""
    faults = []
    subcircuit_of = {}
    current = 0
    for number, line in enumerate(text.split("\n"), 1):
        if re.match(r"(?i)^\s*\.subckt\b", line):
            current = number
        subcircuit_of[number] = current
    carried = defaultdict(int)
    for number, _, node, side, _ in devices:
        carried[(subcircuit_of[number], node)] += side
    for number, name, node, side, _ in devices:
        if side == 0 and not carried[(subcircuit_of[number], node)]:
            faults.append(f"{source}:{number}: {name} gives 0 on node {node}, which no other device carries")
    return faults


def main():
    rule(RULE.read_text())
    faults = [fault for path in NETLISTS for fault in check(path.read_text(), path.relative_to(ROOT))]
    for fault in faults:
        print(fault)
    print(f"junction rule: {len(faults)} faults in {len(NETLISTS)} netlists")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
