#!/usr/bin/env python3
# ==========================================================================================
# static_offset.py  DC currents into VCTRL and static phase offset
# ==========================================================================================
"""Currents into VCTRL at one point, or the whole budget: python3 bench/blocks/static_offset.py [--table]."""

import argparse
import json
import math
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import crossings, spicelib  # noqa: E402
from model import plan  # noqa: E402

TREF = 1 / plan.FREF_HZ
RING_LOAD_MA = 1.0
SWEEP_STEP = 0.01
BLOCKS = ("lpf", "win", "ldo", "cp")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)

FOLDER = spicelib.ROOT / "build" / "work" / "blocks" / "static_offset"
RESULTS = FOLDER / "results.json"
DOCUMENT = spicelib.ROOT / "doc" / "static_offset.rst"
PUMP_BENCH = "bench/blocks/pump_offset.py"
PUMP_FIGURES = ("net_charge_fc", "gain_ua", "static_offset_ps", "bench_cpu_s")


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(vdd):
    """Every block on VCTRL in its locked state, each through its own ammeter.

    The ammeters run from the block's pin to VCTRL, so a positive current is a current
    into the filter.
    """
    low, high = plan.window(vdd)
    preset = plan.vpreset(vdd)
    conductance = 2 * RING_LOAD_MA * 1e-3 / preset
    return f"""
{spicelib.BENCH_PARTS}
Vdd     vdd    0      {{vdd}}
Vddb    vddb   0      {{vdd}}
Ven     en     0      {{vdd}}
Xbias   vdd 0 en ibp ibn bias
Vctrl   vctrl  0      {preset:.6f}

* logic levels of the locked loop through kit drivers
Vhigh   high   0      {{vdd}}
Vlow    low    0      0
Xdcpen  high   cpen   vddb   0     drive
Xdup    low    up     vddb   0     drive
Xdupb   high   upb    vddb   0     drive
Xddn    low    dn     vddb   0     drive
Xddnb   high   dnb    vddb   0     drive
Xdgear  low    gear   vddb   0     drive
Xdpre   low    pre    vddb   0     drive
Xdwck   low    wck    vddb   0     drive

* blocks on VCTRL
Xcp     vdd 0 up upb dn dnb cpen gear ibn pincp cp
Vacp    pincp  vctrl  0
Xlpf    vdd 0 pinlpf pre gear vpreset ibn lpf
Valpf   pinlpf vctrl  0
Xwin    vdd 0 wck pinwin vlo vpreset vhi wlo whi win
Vawin   pinwin vctrl  0
Xldo    vdd 0 en pinldo vreg ibn ldo
Valdo   pinldo vctrl  0

* ring as its incremental conductance, drawing {RING_LOAD_MA:g} mA at VPRESET
Iring   vreg   0      {RING_LOAD_MA * 1e-3 - conductance * preset:.6g}
Gring   vreg   0      vreg 0 {conductance:.6g}

* flag loads
Xlwlo   wlo    vdd    0     clockpin
Xlwhi   whi    vdd    0     clockpin

.nodeset v(vreg)={preset:.5f} v(xbias.enb)=0
.control
op
""" + "\n".join(f'echo "at_preset_{block} = $&i(Va{block})"' for block in BLOCKS) + f"""
dc Vctrl {low:.6f} {high + 1e-6:.6f} {SWEEP_STEP}
wrdata window.txt {" ".join(f"i(Va{block})" for block in BLOCKS)}
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def offset_ps(current, gain):
    """Static phase offset (FB minus REF) that cancels a DC current into VCTRL (A).

    gain is the pump's charge per second of phase error (A), as pump_offset.py gives it.
    """
    if not gain > 0 or not math.isfinite(current):
        raise ValueError(f"no offset from current {current!r} and gain {gain!r}")
    return -current * TREF / gain * 1e12


def worst_total(sweep, blocks):
    """Total current of the blocks at each VCTRL of the window, the largest with its sign."""
    totals = sum(np.asarray(sweep[block], dtype=float) for block in blocks)
    if np.ndim(totals) != 1 or totals.size < 3 or not np.all(np.isfinite(totals)):
        raise spicelib.SimulationError("window sweep is short or holds a bad value")
    return float(totals[np.argmax(np.abs(totals))])


def currents(workspace):
    """Current into VCTRL from each block at VPRESET, and the sweep over the window (A)."""
    log = workspace.simulate("vctrl_currents", f"currents into VCTRL at {workspace.point}",
                             deck_body(workspace.point.vdd))
    found = spicelib.measures(log, *(f"at_preset_{block}" for block in BLOCKS))
    sweep = spicelib.read_wrdata(workspace.folder / "window.txt", list(BLOCKS))
    return {block: found[f"at_preset_{block}"] for block in BLOCKS}, sweep


# ------------------------------------------------------------------------------------------
# Budget over the points
# ------------------------------------------------------------------------------------------

def point_name(point):
    return f"{point.process}_{point.temp:g}C"


def pump_offset(point, folder):
    """pump_offset.py at the point, its figures and its exit code."""
    done = subprocess.run([sys.executable, PUMP_BENCH], cwd=spicelib.ROOT,
                          env=crossings.environment(point, folder), capture_output=True, text=True, check=False)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(done.stdout + done.stderr)
    figures = crossings.figures_of(done.stdout)
    return {name: figures.get(name) for name in PUMP_FIGURES}, done.returncode


def budget_entry(point):
    folder = FOLDER / point_name(point)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry = {"process": point.process, "temp": point.temp, "vdd": point.vdd, "spread": point.rspread}
    try:
        at_preset, sweep = currents(spicelib.Workspace(folder / "currents", point, cells=["bias", "cp", "lpf", "win",
                                                                                          "ldo"]))
        entry["currents_na"] = {block: value * 1e9 for block, value in at_preset.items()}
        entry["window_total_na"] = worst_total(sweep, ("lpf", "win", "ldo")) * 1e9
    except spicelib.SimulationError as error:
        entry["currents_error"] = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry["currents_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    entry["pump"], entry["pump_exit"] = pump_offset(point, folder / "pump")
    commits = {crossings.commit_of(crossings.Job("static", script, (), (), ("bias", "pfd", "cp", "lpf", "win", "ldo")))
               for script in (PUMP_BENCH, "bench/blocks/static_offset.py")}
    entry["commit"] = max(commits, key=lambda commit: commit.endswith("+"))
    return entry


def offsets(entry):
    """Offsets (ps) of each DC current, of the pump's net charge and of their sum, or None."""
    gain = (entry.get("pump") or {}).get("gain_ua")
    net = (entry.get("pump") or {}).get("static_offset_ps")
    if "currents_na" not in entry or gain is None or net is None or math.isnan(gain) or math.isnan(net):
        return None
    found = {block: offset_ps(value * 1e-9, gain * 1e-6) for block, value in entry["currents_na"].items()}
    found["pump"] = net
    found["total"] = sum(found[block] for block in ("lpf", "win", "ldo", "pump"))
    found["window"] = offset_ps(entry["window_total_na"] * 1e-9, gain * 1e-6) + net
    return found


# ------------------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------------------

def number(value, digits=3):
    return "none" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}g}"


def render(results):
    lines = [".. generated by bench/blocks/static_offset.py (--table) from its recorded runs, do not edit", "",
             "================================", "ammratioring static phase offset",
             "================================", "", "1 Design", "========", "",
             "In lock the pump must return every charge that reaches the filter in a reference cycle, so a DC "
             "current into VCTRL, and any net charge of the PFD and pump at zero phase error, is cancelled by a "
             "static phase error. A current I gives an offset of minus I times the reference period over the "
             "pump's gain, where the gain is the charge per cycle per second of phase error that the pump "
             "offset bench measures. The offset is FB minus REF, as the loop bench counts phase error.", "",
             "The DC currents are taken in one operating-point deck with every block on VCTRL in its locked "
             "state: the pump enabled with UP and DN low, the filter with PRE and GEAR low, the window "
             "comparators with their clock low and the regulator carrying 1 mA. Each block reaches VCTRL through "
             "its own ammeter. The pump's idle current is part of its net charge, so it is listed but not added "
             "again. Kickback of the window comparators is a charge at each WCK edge and is not included. All "
             "figures come from the schematic netlists with the ASAP7 BSIM-CMG models in ngspice.", "",
             "2 Results", "=========", "",
             "The first table gives the currents into VCTRL at VPRESET, positive into the filter, and the "
             "pump's net charge and gain at zero phase error.", ""]
    keys = sorted(results, key=lambda key: (PROCESSES.index(results[key]["process"]),
                                            TEMPERATURES.index(results[key]["temp"])))
    rows = [["Point", "VDD (V)", "lpf (nA)", "win (nA)", "ldo (nA)", "cp idle (nA)", "Pump net (fC)",
             "Pump gain (uA)", "CPU (s)"]]
    for key in keys:
        entry = results[key]
        current = entry.get("currents_na", {})
        pump = entry.get("pump") or {}
        cpu = entry["currents_cpu_s"] + (pump.get("bench_cpu_s") or 0.0)
        rows.append([key.replace("_", " "), f"{entry['vdd']:g}"] + [number(current.get(block)) for block in BLOCKS]
                    + [number(pump.get("net_charge_fc")), number(pump.get("gain_ua")), f"{cpu:.0f}"])
    lines += crossings.table(rows, (12, 8, 9, 9, 9, 10, 10, 10, 8))
    lines += ["", "The second table converts them to static phase offset. The total holds the filter, window, "
              "regulator and pump terms at VPRESET. The last column takes the largest total DC current over "
              "the VCTRL window instead.", ""]
    rows = [["Point", "lpf (ps)", "win (ps)", "ldo (ps)", "Pump (ps)", "Total (ps)", "Window worst (ps)"]]
    failed = []
    for key in keys:
        found = offsets(results[key])
        if found is None:
            failed.append(key)
            rows.append([key.replace("_", " ")] + ["none"] * 6)
            continue
        rows.append([key.replace("_", " ")] + [f"{found[name]:.3f}" for name in
                                               ("lpf", "win", "ldo", "pump", "total", "window")])
    lines += crossings.table(rows, (12, 10, 10, 10, 10, 10, 14))
    judged = {key: offsets(results[key]) for key in keys if key not in failed}
    if judged:
        worst = max(judged, key=lambda key: abs(judged[key]["total"]))
        widest = max(judged, key=lambda key: abs(judged[key]["window"]))
        lines += ["", f"The largest total is {judged[worst]['total']:.2f} ps at {worst.replace('_', ' ')}, and "
                  f"{judged[widest]['window']:.2f} ps at {widest.replace('_', ' ')} over the window."]
        if all(abs(found["pump"]) > abs(found["total"] - found["pump"]) for found in judged.values()):
            lines[-1] += " The pump's net charge gives most of the total at every point."
    missing = [f"{process}_{temp:g}C" for process in PROCESSES for temp in TEMPERATURES
               if f"{process}_{temp:g}C" not in results]
    notes = []
    for key in failed:
        entry = results[key]
        reason = entry.get("currents_error") or f"pump offset bench exit code {entry.get('pump_exit')}"
        notes.append(f"* {key.replace('_', ' ')}: no offset, {reason} (``{FOLDER.relative_to(spicelib.ROOT)}/{key}``).")
    if missing:
        notes.append("* Not recorded: " + ", ".join(name.replace("_", " ") for name in missing) + ".")
    if notes:
        lines += ["", "3 Missing figures", "=================", "", "These points gave no offset."] + [""] + notes
    commits = sorted({results[key]["commit"] for key in keys})
    lines += ["", f"The runs were made on commit {', '.join(commits)} (marked + where a bench or netlist it reads "
              "had uncommitted changes)."]
    return "\n".join(lines) + "\n"


def load():
    return json.loads(RESULTS.read_text()) if RESULTS.exists() else {}


def table(chosen):
    FOLDER.mkdir(parents=True, exist_ok=True)
    for process in PROCESSES:
        for temp in TEMPERATURES:
            point = spicelib.corner(process, temp=temp)
            if chosen and point_name(point) not in chosen:
                continue
            entry = budget_entry(point)
            results = load() | {point_name(point): entry}
            RESULTS.write_text(json.dumps(results, indent=1))
            print(f"{point_name(point):10s} {json.dumps(entry.get('currents_na', entry.get('currents_error')))} "
                  f"{json.dumps(entry['pump'])}", flush=True)
    results = load()
    DOCUMENT.write_text(render(results))
    return 0 if all(offsets(entry) is not None for entry in results.values()) else 1


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------

def main():
    parser = spicelib.add_point_options(argparse.ArgumentParser(description=__doc__.splitlines()[0]))
    parser.add_argument("--table", action="store_true", help="run every point and write doc/static_offset.rst")
    parser.add_argument("--points", help="points of the table to run, comma separated (tt_27C, ss_-40C, ...)")
    parser.add_argument("--render", action="store_true", help="write the document from the recorded runs only")
    arguments = parser.parse_args()
    if arguments.render:
        DOCUMENT.write_text(render(load()))
        return 0
    if arguments.table:
        return table(arguments.points.split(",") if arguments.points else None)

    started = clock.process_time()
    point = spicelib.point_from(arguments)
    workspace = spicelib.Workspace(spicelib.run_folder("static_offset", point), point,
                                   cells=["bias", "cp", "lpf", "win", "ldo"])
    at_preset, sweep = currents(workspace)
    for block, value in at_preset.items():
        spicelib.figure(f"{block}_na", value * 1e9)
    spicelib.figure("window_total_na", worst_total(sweep, ("lpf", "win", "ldo")) * 1e9)
    spicelib.figure("bench_cpu_s", clock.process_time() - started + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
