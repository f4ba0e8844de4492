# ==========================================================================================
# spicelib.py  ngspice runs at one corner, in or out of signoff
# ==========================================================================================
"""Every bench builds its decks through this module.

Under signoff the corner, header and cell netlist come from the SIGNOFF_* variables. Run
by hand or from make, the same header is written here from the locked corner table, so a
design run and a sign-off run simulate the same text.
"""

import argparse
import dataclasses
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ammratioring.limits.toml"
CELLS = ["bias", "pfd", "cp", "lpf", "ldo", "vco", "lsh", "div2", "pdiv", "buf", "win",
         "sring_ctl", "sring_ref", "sdiv8"]


class SimulationError(RuntimeError):
    """An ngspice run whose results can't be used."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rspread: float
    cspread: float

    def __str__(self):
        return f"{self.name} {self.process} {self.vdd:g} V {self.temp:g} C"


# ------------------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------------------

def corner(name=None, temp=None, vdd=None, rspread=None, cspread=None):
    """The corner of this run: signoff's when it runs us, else a locked corner by name.

    temp, vdd, rspread and cspread move one quantity away from the corner, for the
    crossings of the specification's ranges.
    """
    if name is None and "SIGNOFF_CORNER" in os.environ:
        environ = os.environ
        found = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                       float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_RSPREAD"]),
                       float(environ["SIGNOFF_CSPREAD"]))
    else:
        table = locked_corners()
        name = name or "tt"
        if name not in table:
            raise SimulationError(f"no corner {name!r}; the locked corners are {', '.join(table)}")
        entry = table[name]
        found = Corner(name, entry["process"], entry["vdd"], entry["temp"], entry["params"]["rspread"],
                       entry["params"]["cspread"])
    moved = {key: float(value) for key, value in
             (("temp", temp), ("vdd", vdd), ("rspread", rspread), ("cspread", cspread)) if value is not None}
    return dataclasses.replace(found, **moved) if moved else found


def add_point_options(parser):
    """--corner, --temp, --vdd, --rspread and --cspread, shared by every bench."""
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--rspread", type=float, default=None)
    parser.add_argument("--cspread", type=float, default=None)
    return parser


def point_from(arguments):
    return corner(arguments.corner, temp=arguments.temp, vdd=arguments.vdd, rspread=arguments.rspread,
                  cspread=arguments.cspread)


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def run_folder(bench, point):
    """signoff's folder for this run, else one of our own under build/work."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    label = f"{point.name}_{point.temp:g}C"
    if "SIGNOFF_CORNER" not in os.environ and point.name in locked_corners():
        entry = locked_corners()[point.name]
        label += "".join(f"_{tag}{value:g}" for tag, value, locked in
                         (("v", point.vdd, entry["vdd"]), ("r", point.rspread, entry["params"]["rspread"]),
                          ("c", point.cspread, entry["params"]["cspread"])) if value != locked)
    return ROOT / "build" / "work" / bench / label


def locked_corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def block_workspace(bench, cells, subfolder="", options=()):
    """Corner from the shared options, and a workspace of the block bench's own.

    A bench that passes options of its own (name and help, taking a string) also gets the
    parsed arguments back.
    """
    parser = add_point_options(argparse.ArgumentParser(description=f"{cells[-1]} block bench"))
    for name, text in options:
        parser.add_argument(name, default=None, help=text)
    arguments = parser.parse_args()
    point = point_from(arguments)
    folder = run_folder(bench, point) / subfolder
    workspace = Workspace(folder, point, cells=cells)
    return (point, folder, workspace, arguments) if options else (point, folder, workspace)


def child_cpu_seconds():
    """CPU time of the simulations this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------------------
# Header and cells
# ------------------------------------------------------------------------------------------

def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def header_includes():
    """The netlist files signoff's header includes besides the models."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    included = re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?\s*$', header.read_text())
    return [Path(path) for path in included if not path.endswith(".pm")]


def wire_file():
    """The wire-load netlist: the one signoff's header includes, else netlist/$AMMR_WIRE.sp.

    A moved point under signoff gets a header of ours, so it must take signoff's wire file
    to stay in the same wire-load run.
    """
    if under_signoff():
        found = [path for path in header_includes() if re.fullmatch(r"wire\w*\.sp", path.name)]
        if len(found) != 1:
            raise SimulationError(f"{len(found)} wire-load files in {os.environ['SIGNOFF_HEADER']}, one expected")
        return found[0]
    name = os.environ.get("AMMR_WIRE", "wire")
    path = ROOT / "netlist" / f"{name}.sp"
    if not re.fullmatch(r"wire\w*", name) or not path.is_file():
        raise SimulationError(f"AMMR_WIRE={name!r} names no wire-load file in netlist/")
    return path


def junction_file():
    """The junction rule: the one signoff's header includes, else netlist/junction.sp."""
    if under_signoff():
        found = [path for path in header_includes() if path.name == "junction.sp"]
        if len(found) != 1:
            raise SimulationError(f"{len(found)} junction rules in {os.environ['SIGNOFF_HEADER']}, one expected")
        return found[0]
    path = ROOT / "netlist" / "junction.sp"
    if not path.is_file():
        raise SimulationError(f"no junction rule at {path}")
    return path


def header_text(point):
    """Models, temperature and parameters, as signoff writes them."""
    lines = [f".include {kit()}/models/ngspice/7nm_{point.process.upper()}.pm",
             ".option seed=1",
             f".temp {point.temp:g}",
             f".param vdd={point.vdd:g}",
             f".param rspread={point.rspread:g}",
             f".param cspread={point.cspread:g}",
             f'.include "{junction_file()}"',
             f'.include "{wire_file()}"']
    return "\n".join(lines) + "\n"


def cells_text(names=CELLS):
    return "".join((ROOT / "netlist" / f"{name}.sp").read_text() + "\n" for name in names)


def spiceinit(folder):
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {kit()}/models/osdi/bsimcmg.osdi"]) + "\n"
    (folder / ".spiceinit").write_text(text)


class Workspace:
    """One run folder with its header and cell netlist, for any number of decks."""

    def __init__(self, folder, point=None, cells=CELLS, merged=False):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.point = point or corner()
        if under_signoff():
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.environment = dict(os.environ)
            if self.point != corner():
                self.header = self.folder / "header_moved.spice"
                self.header.write_text(header_text(self.point))
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.point))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(cells_text(cells))
            spiceinit(self.folder)
            self.environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(self.folder)}
        self.environment["OMP_NUM_THREADS"] = "1"
        if merged:
            text = merge_parallel(self.netlist.read_text())
            self.netlist = self.folder / "cells_merged.spice"
            self.netlist.write_text(text)

    def deck(self, name, title, body, top=False):
        """A deck file: title, header, cells, the top level if asked, the body and .end."""
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if top:
            lines.append(f'.include "{ROOT / "netlist" / "pll_top.sp"}"')
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
        return path

    def simulate(self, name, title, body, top=False):
        """Run one deck in batch mode. Returns the log text, or raises SimulationError."""
        path = self.deck(name, title, body, top)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                                  stdout=stream, stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        check_log(text, done.returncode, log)
        return text

    def simulate_finer(self, name, title, build, steps, top=False):
        """Run a deck built for each step in turn until one gets past the kit model's stalls.

        The model now and then stops Newton at a fast edge whatever the step ("Timestep too
        small"). A finer time grid steps past the point where it stalled, so a stalled run is
        repeated at the next step of the list, and a stall at the last one is final.
        """
        for step in steps:
            try:
                return self.simulate(name, title, build(step), top)
            except SimulationError as error:
                if "Timestep too small" not in str(error) or step == steps[-1]:
                    raise
                # The model's message stays out of the output, which signoff reads for errors.
                print(f"note: {name} stalled at step {step:g}, run again finer", flush=True)


# ------------------------------------------------------------------------------------------
# Bench drivers
# ------------------------------------------------------------------------------------------
# kitinv, drive, clockpin, sampling_load and refclock, for every deck that needs them
BENCH_PARTS = f'.include "{ROOT / "bench" / "decks" / "bench_parts.sp"}"'


# ------------------------------------------------------------------------------------------
# Log and results
# ------------------------------------------------------------------------------------------

_FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Too (few|many) parameters for subcircuit", re.M)


def check_log(text, returncode, where):
    """An aborted ASAP7 run can exit 0, so the log is read as well as the code."""
    bad = [line.strip() for line in text.split("\n") if _FATAL.search(line)]
    if returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {returncode}"
        raise SimulationError(f"ngspice failed: {reason} (see {where})")


def measures(text, *names):
    """The values printed as 'name = number' by .meas or echo; a missing one raises."""
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text) or \
            re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s", text)
        if not match:
            raise SimulationError(f"no value for {name} in the log")
        found[name] = float(match[-1])
    return found


def read_wrdata(path, columns):
    """A wrdata file of several vectors as {name: array}, with 'time' first.

    wrdata writes a time and a value column for each vector; the shared time is kept once.
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, {2 * len(columns)} expected")
    found = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        found[name] = data[:, 2 * index + 1]
    return found


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------------------
# Parallel devices
# ------------------------------------------------------------------------------------------
# A matched device is drawn as k repeated unit instances so that each carries its own
# mismatch offset. Without mismatch they are exactly one device of multiplicity k, and the
# kit model costs the same per instance whatever its size, so nominal transients merge them.

_DEVICE = re.compile(r"(?i)^(n\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)((?:\s+\w+\s*=\s*\S+)*)\s*$")


def merge_parallel(text):
    """The netlist with identical parallel device instances merged into one with m=k."""
    lines, groups, depth = [], {}, 0
    for line in text.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
            groups = {}
        elif word == ".ends":
            if depth == 0:
                raise SimulationError("a .ends with no .subckt in the netlist")
            depth -= 1
        match = _DEVICE.match(line.strip()) if word.startswith("n") else None
        if not match or re.search(r"(?i)\b(delvtrand|m)\s*=", line):
            lines.append(line)
            continue
        name, *nodes, model, parameters = match.groups()
        key = (tuple(node.lower() for node in nodes), model.lower(),
               tuple(sorted(parameter.replace(" ", "").lower() for parameter in parameters.split())))
        if key in groups:
            lines[groups[key]][1] += 1
        else:
            groups[key] = len(lines)
            lines.append([line.rstrip(), 1])
    if depth != 0:
        raise SimulationError("a .subckt with no .ends in the netlist")
    return "\n".join(entry if isinstance(entry, str) else entry[0] + (f" m={entry[1]}" if entry[1] > 1 else "")
                     for entry in lines)
