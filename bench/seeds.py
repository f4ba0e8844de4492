# ==========================================================================================
# seeds.py  fixed-seed threshold mismatch on kit devices
# ==========================================================================================
"""Mismatch runs draw the BSIM-CMG instance parameter delvtrand on every kit device.

A positive delvtrand lowers the device's threshold magnitude by that many volts, NMOS and
PMOS alike. A one-device DC sweep of the drain current (nmos_lvt and pmos_lvt, nfin=2, tt
27 C, |VDS| 50 mV) with delvtrand=0.015 needed exactly 15.0 mV less |VGS| for the same
current from 10 nA to 10 uA.
"""

import re

import numpy as np

SIGMA_V = 0.015
SEEDS_CI = (1,)
SEEDS_SWEEP = (1, 2, 3, 4, 5, 6, 7, 8)

_DEVICE = re.compile(r"(?i)^(n\w*)(\s+\S+){4}\s+[np]mos_\w+((\s+\w+\s*=\s*\S+)*)\s*$")
_OFFSET = re.compile(r"(?i)\bdelvtrand\s*=\s*([-+0-9.eE]+)")
_MULTIPLIER = re.compile(r"(?i)(^|\s)m\s*=")


class NetlistError(ValueError):
    """A cell netlist that can't be given mismatch."""


def _device_lines(lines):
    """Indices of the kit device lines inside .subckt blocks, in netlist order."""
    found, cell = [], None
    for index, line in enumerate(lines):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if cell is not None:
                raise NetlistError(f"line {index + 1}: .subckt inside {cell}")
            cell = words[1] if len(words) > 1 else "?"
        elif word == ".ends":
            if cell is None:
                raise NetlistError(f"line {index + 1}: .ends with no .subckt")
            cell = None
        elif cell is not None and word.startswith("n"):
            found.append(index)
    if cell is not None:
        raise NetlistError(f"cell {cell} has no .ends")
    return found


def with_mismatch(netlist_text, seed, sigma_v=SIGMA_V):
    """The cell netlist with delvtrand drawn for every kit device, in netlist order."""
    if not sigma_v > 0:
        raise NetlistError(f"sigma of {sigma_v} V")
    lines = netlist_text.split("\n")
    devices = _device_lines(lines)
    if not devices:
        raise NetlistError("no kit device in the netlist")

    # parallel units merged with m= would share one offset
    for index in devices:
        line = lines[index]
        if not _DEVICE.match(line.strip()):
            raise NetlistError(f"line {index + 1} is not a kit device line: {line.strip()}")
        if _OFFSET.search(line):
            raise NetlistError(f"line {index + 1} already has delvtrand: {line.strip()}")
        if _MULTIPLIER.search(line):
            raise NetlistError(f"line {index + 1} is a merged device: {line.strip()}")

    draws = np.random.default_rng(seed).normal(0.0, sigma_v, len(devices))
    for index, value in zip(devices, draws):
        lines[index] = f"{lines[index].rstrip()} delvtrand={value:.6e}"
    return "\n".join(lines)


def offsets(netlist_text):
    """{(cell, device): delvtrand} of a netlist that with_mismatch() has written."""
    lines = netlist_text.split("\n")
    found, cell = {}, None
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            cell = words[1]
        elif word == ".ends":
            cell = None
        elif cell is not None and word.startswith("n"):
            match = _OFFSET.search(line)
            if not match:
                raise NetlistError(f"device {words[0]} of {cell} has no delvtrand")
            found[(cell, words[0])] = float(match.group(1))
    return found


# ------------------------------------------------------------------------------------------
# First-order spread
# ------------------------------------------------------------------------------------------
# Units of one group share every node, so each unit's offset moves an output by 1/k of a
# common shift of the whole group. With S the output change per volt of common shift, the
# output sigma is the unit sigma times the root of the sum of S^2 / k over the groups.

def subcircuit(netlist_text, cell):
    """The text of one .subckt block, from its .subckt line to its .ends line."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return match.group(0)


def cells(netlist_text, names):
    """The named subcircuits of a netlist, in the given order."""
    return "\n".join(subcircuit(netlist_text, name) for name in names) + "\n"


def unit_groups(netlist_text, cell):
    """{group label: (unit device names, representative line)} of one cell, in netlist order."""
    block = subcircuit(netlist_text, cell).split("\n")
    groups = {}
    for index in _device_lines(block):
        line = block[index].strip()
        if not _DEVICE.match(line) or _OFFSET.search(line) or _MULTIPLIER.search(line):
            raise NetlistError(f"{cell}: not a nominal unit device line: {line}")
        name, *rest = line.split()
        key = " ".join(word.lower() for word in rest)
        groups.setdefault(key, ([], line))[0].append(name)
    if not groups:
        raise NetlistError(f"no kit device in {cell}")
    return {f"{units[0]}x{len(units)}": (units, line) for units, line in groups.values()}


def shifted_copies(netlist_text, cell, shift_v):
    """One renamed, merged copy of the cell per group and sign, the group's units shifted.

    Returns the copies' text and a list of (copy name, group label, unit count, shift).
    A merged copy is exact here, because all units of a group carry the same shift.
    """
    groups = unit_groups(netlist_text, cell)
    block = subcircuit(netlist_text, cell)
    copies, index = [], []
    for number, (label, (units, _)) in enumerate(groups.items()):
        for sign, tag in ((1, "p"), (-1, "m")):
            name = f"{cell}_g{number}{tag}"
            lines = []
            for line in block.split("\n"):
                words = line.split()
                if words and words[0] in units:
                    line = f"{line.rstrip()} delvtrand={sign * shift_v:.6e}"
                lines.append(line)
            text = "\n".join(lines)
            text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", text)
            text = re.sub(rf"(?im)^\.ends\b.*$", f".ends {name}", text)
            copies.append(_merge_shifted(text))
            index.append((name, label, len(units), sign * shift_v))
    return "\n".join(copies) + "\n", index


def _merge_shifted(text):
    """Parallel units with equal parameters, their shift included, as one device with m=k."""
    lines, groups = [], {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("n") or not _DEVICE.match(line.strip()):
            lines.append(line)
            continue
        key = " ".join(word.lower() for word in words[1:])
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [len(lines), 1]
            lines.append(line.rstrip())
    for position, count in groups.values():
        if count > 1:
            lines[position] += f" m={count}"
    return "\n".join(lines)


def first_order_sigma(sensitivities, sigma_v=SIGMA_V):
    """Output sigma from {label: (output change per volt of common shift, unit count)}."""
    if not sensitivities:
        raise NetlistError("no group sensitivity")
    total = 0.0
    for label, (slope, count) in sensitivities.items():
        if not np.isfinite(slope) or count < 1:
            raise NetlistError(f"group {label}: slope {slope!r}, {count} units")
        total += slope ** 2 / count
    return sigma_v * float(np.sqrt(total))
