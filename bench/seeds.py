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
