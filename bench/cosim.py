# ==========================================================================================
# cosim.py  pll_ctrl in an ngspice deck through d_cosim
# ==========================================================================================
"""The logic of a transistor run, compiled for Icarus and joined to the deck by bridges.

Run alone, python3 bench/cosim.py [--corner tt] [--stop 2e-6] prints the CPU that the
instance adds to a short deck of REF through its driver.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import spicelib  # noqa: E402
from model import plan  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
WRAPPER = ROOT / "bench" / "cosim" / "loop_logic.sv"
TREF = 1 / plan.FREF_HZ

INPUT_NETS = ("ref", "fb", "wlo", "whi")
OUTPUT_NETS = ("pre", "gear", "cpen", "divrstb", "wck",
               *(f"b{bit}" for bit in range(plan.BAND_BITS)),
               *(f"s{bit}" for bit in range(4)),
               "lock", "err")

# The wrapper writes BAND, NDIV and COMMAND on the three edges before the command is
# taken, and the REF domain accepts writes from its third edge on. The last edge stays
# clear of the logic's calibration time-out (5488 REF cycles), which would end in FAILED.
COMMAND_LEAD       = plan.REF_EDGES_BEFORE_RELEASE + 2
FIRST_RELEASE_EDGE = COMMAND_LEAD + 5
LAST_RELEASE_EDGE  = 5000

# About a flop's clock-to-output. At 1 ps the settling run stalled on band bit edges at ff.
BRIDGE_DELAY       = 10e-12
BRIDGE_EDGE        = 20e-12
INPUT_LOAD         = 1e-15

# check deck
REF_DELAY          = 1e-9
STEP               = 4e-12
STEP_SCALES        = (1.0, 0.85)
WAVE               = "logic.txt"

# d_cosim and the Icarus shim report their faults as plain messages and carry on
_COSIM_FAULT = re.compile(r"d_cosim failed|Icarus shim failed|mismatched XSPICE/co-simulator|"
                          r"Cannot open shared library|event is in the past|time reversal|"
                          r"requested output in the past|no entry function", re.I)


class CosimError(RuntimeError):
    """A logic build or an instance that can't be made."""


# ------------------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------------------

def build(folder):
    """Compile the wrapper and rtl/*.sv into folder/loop_logic.vvp."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on the path")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog sources in {RTL}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "loop_logic.vvp"
    vvp.unlink(missing_ok=True)

    # The wrapper goes first so that the rtl modules take its timescale.
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(RTL), "-s", "loop_logic",
               "-o", str(vvp), str(WRAPPER), *(str(path) for path in sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "loop_logic_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.exists():
        raise CosimError(f"iverilog failed ({done.returncode}): {done.stderr.strip()[-400:]}")
    return vvp


# ------------------------------------------------------------------------------------------
# Release timing
# ------------------------------------------------------------------------------------------

def release_edge(release_at_s=None, ref_delay_s=0.0):
    """Number of the REF rising edge, counted from 1, on which the logic releases the loop.

    It is the first edge whose source starts at or after release_at_s, or the earliest edge
    the register writes allow when no time is given.
    """
    if release_at_s is None:
        return FIRST_RELEASE_EDGE
    index = math.ceil((release_at_s - ref_delay_s) / TREF - 1e-6) + 1
    if index < FIRST_RELEASE_EDGE:
        earliest = release_time(FIRST_RELEASE_EDGE, ref_delay_s)
        raise CosimError(f"release at {release_at_s * 1e9:.3f} ns comes before REF edge "
                         f"{FIRST_RELEASE_EDGE}, the earliest ({earliest * 1e9:.3f} ns)")
    if index > LAST_RELEASE_EDGE:
        raise CosimError(f"release at {release_at_s * 1e9:.3f} ns is past REF edge {LAST_RELEASE_EDGE}")
    return index


def release_time(edge, ref_delay_s=0.0):
    """Start of the source edge of REF rising edge number edge."""
    return ref_delay_s + (edge - 1) * TREF


# ------------------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------------------

def instance(vvp, code, n, release_at_s=None, ref_delay_s=0.0, name="logic", folder=None):
    """The d_cosim instance with its bridges, from ref fb wlo whi onto the *_s nets.

    folder is where ngspice runs, by default the folder of the compiled logic.
    """
    vvp = Path(vvp).resolve()
    if not vvp.exists():
        raise CosimError(f"no compiled logic at {vvp}")
    if not 0 <= code < 2 ** plan.BAND_BITS:
        raise CosimError(f"band code {code} is outside 0 to {2 ** plan.BAND_BITS - 1}")
    if n not in plan.N_VALUES:
        raise CosimError(f"N = {n} is not one of {plan.N_VALUES}")
    edge = release_edge(release_at_s, ref_delay_s)

    # ngspice lowercases sim_args, quoted or not, so a path with capitals is given relative
    # to the folder ngspice runs in. A vvp file that can't be found there can hang ngspice
    # instead of failing it.
    where = str(vvp)
    if where != where.lower():
        where = os.path.relpath(vvp, Path(folder or vvp.parent).resolve())
    if where != where.lower():
        raise CosimError(f"ngspice would lowercase the logic path {where}; build it in the deck's folder")

    inputs = [f"{name}_{net}_d" for net in INPUT_NETS]
    outputs = [f"{name}_{net}_d" for net in OUTPUT_NETS]
    arguments = " ".join(f'"{text}"' for text in (where, f"+code={code}", f"+n={n}", f"+release_edge={edge}"))
    bridge = f"input_load={INPUT_LOAD:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}"
    return "\n".join([
        f"* pll_ctrl in Icarus, band code {code}, N = {n}, released on REF edge {edge}",
        f"a{name}_in [{' '.join(INPUT_NETS)}] [{' '.join(inputs)}] {name}_in",
        f"a{name} [{' '.join(inputs)}] [{' '.join(outputs)}] {name}_logic",
        f"a{name}_pre [{outputs[0]}] [pre_s] {name}_inverted",
        f"a{name}_out [{' '.join(outputs[1:])}] [{' '.join(f'{net}_s' for net in OUTPUT_NETS[1:])}] {name}_out",
        f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[{arguments}] delay={BRIDGE_DELAY:g}",
        f".model {name}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f".model {name}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} {bridge}",
        "* PRE leaves the logic inverted, so the bridge maps it back",
        f".model {name}_inverted dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} {bridge}",
    ])


def drives(nets=OUTPUT_NETS, supply="vddb"):
    """A kit-size driver pair from each bridge net onto its IP net."""
    return "\n".join(f"xd{net} {net}_s {net} {supply} 0 drive" for net in nets)


def check_log(text, where):
    """Raise when the log shows a d_cosim or shim fault, which ngspice does not stop on."""
    bad = [line.strip() for line in text.split("\n") if _COSIM_FAULT.search(line)]
    if bad:
        raise CosimError(f"logic co-simulation failed: {bad[0]} (see {where})")


# ------------------------------------------------------------------------------------------
# Check deck
# ------------------------------------------------------------------------------------------

def check_deck(folder, vvp, code, n, stop_s, release_at_s=None, whi=False, logic=True):
    """REF through a driver into the logic, FB held, the window held, every output written.

    With logic False the bridge nets are held at zero instead, which gives the cost of
    the same deck without the instance.
    """
    outputs = " ".join(f"v({net}_s)" for net in OUTPUT_NETS)
    lines = [
        spicelib.BENCH_PARTS,
        "vddb vddb 0 {vdd}",
        f"xrefclock ref vddb 0 refclock params: delay={REF_DELAY:.6e}",
        "vfb fb 0 0",
        "vwlo wlo 0 0",
        f"vwhi whi 0 {'{vdd}' if whi else '0'}",
    ]
    if logic:
        lines.append(instance(vvp, code, n, release_at_s, REF_DELAY, folder=folder))
    else:
        lines += [f"v{net} {net}_s 0 0" for net in OUTPUT_NETS]

    def deck(scale):
        return "\n".join(lines + [
            f".tran {STEP * scale:.3e} {stop_s:.6e} 0 {STEP * scale:.3e}",
            ".options method=trap",
            ".control", "run", f"wrdata {WAVE} v(ref) {outputs}", ".endc",
        ])
    return deck


def run_check(workspace, name, deck):
    """Simulate a check deck and return its waveforms by net name."""
    log = workspace.simulate_finer(name, f"ammratioring logic co-simulation, {workspace.point}", deck,
                                   STEP_SCALES)
    check_log(log, workspace.folder / f"{name}.log")
    return spicelib.read_wrdata(workspace.folder / WAVE, ["ref", *OUTPUT_NETS])


# ------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------

def transitions(times, volts, threshold):
    """Rising and falling crossings of threshold, interpolated between samples."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 2:
        raise CosimError(f"a waveform needs two or more samples of equal time and voltage, "
                         f"got {times.shape} and {volts.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise CosimError("a waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise CosimError("time decreases in a waveform")
    keep = np.concatenate(([True], np.diff(times) > 0))
    times = times[keep]
    offset = volts[keep] - threshold
    before = offset[:-1]
    after = offset[1:]

    def at(index):
        fraction = -before[index] / (after[index] - before[index])
        return times[index] + fraction * (times[index + 1] - times[index])
    return (at(np.flatnonzero((before < 0) & (after >= 0))),
            at(np.flatnonzero((before > 0) & (after <= 0))))


def code_at(wave, names, when, threshold):
    """The binary value of the nets in names, least significant first, at time when."""
    bits = [int(np.interp(when, wave["time"], wave[name]) > threshold) for name in names]
    return sum(bit << index for index, bit in enumerate(bits))


# ------------------------------------------------------------------------------------------
# Cost of the instance
# ------------------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = spicelib.add_point_options(argparse.ArgumentParser(description="CPU of the logic co-simulation"))
    parser.add_argument("--stop", type=float, default=2e-6)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--n", type=int, default=24)
    arguments = parser.parse_args()
    point = spicelib.point_from(arguments)
    folder = spicelib.run_folder("cosim", point)
    workspace = spicelib.Workspace(folder, point, cells=[])
    vvp = build(folder)
    threshold = point.vdd / 2

    spent = {}
    waves = {}
    for variant, logic in (("plain", False), ("logic", True)):
        start = spicelib.child_cpu_seconds()
        deck = check_deck(workspace.folder, vvp, arguments.code, arguments.n, arguments.stop, logic=logic)
        waves[variant] = run_check(workspace, variant, deck)
        spent[variant] = spicelib.child_cpu_seconds() - start

    # the run counts only if the logic released the loop on its edge
    wave = waves["logic"]
    edge = release_edge()
    ref = transitions(wave["time"], wave["ref"], threshold)[0]
    cpen = transitions(wave["time"], wave["cpen"], threshold)[0]
    if ref.size < edge + 1 or cpen.size != 1 or not ref[edge - 1] < cpen[0] < ref[edge]:
        raise CosimError(f"the logic did not release the loop on REF edge {edge}")

    spicelib.figure("stop_s", arguments.stop)
    spicelib.figure("plain_cpu_s", spent["plain"])
    spicelib.figure("logic_cpu_s", spent["logic"])
    spicelib.figure("cosim_cpu_s", spent["logic"] - spent["plain"])
    spicelib.figure("bench_cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (CosimError, spicelib.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
