#!/usr/bin/env python3
# ==========================================================================================
# lpf.py  loop filter testbench: preset settling, release step, gear
# ==========================================================================================
"""Block testbench of lpf at one corner: python3 bench/blocks/lpf.py [--corner ss] [--temp T].

make lpf-table (--table) runs it at the nine points and writes doc/lpf.rst.
"""

import argparse
import dataclasses
import json
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import crossings, spicelib  # noqa: E402
from model import plan  # noqa: E402

PRESET_RATIO = plan.VPRESET_RATIO
LADDER_OHM = 10e3
PRE_RISE = 200e-9
PRE_FALL = 3.0e-6
EDGE = 20e-12
STOP = 3.2e-6
SETTLE_BAND = 1e-3
STEP_WINDOW = 100e-9
PROBE_HZ = 10e6
LEAK_HOT = 125.0
GEAR_EDGE_AT = 10e-9
GEAR_RUN = 200e-9
GEAR_RUN_MIN = 150e-9
GEAR_STEP = 20e-12
HOLD_OHM = 1e6
PIN_HZ = 100e6
BEFORE_WINDOW = (5e-9, 0.2e-9)
SETTLED_WINDOW = 20e-9
SETTLED_SPREAD_V = 2e-6

SETTLE_MAX_NS = 2000.0
STEP_MAX_MV = 1.0
# At Kvco/f up to 6.7 per volt, 0.5 mV.ns moves FB by 3.4 ps. The net charge is returned by
# the pump over the loop's settling, about 0.4 ps a femtocoulomb.
GEAR_AREA_MAX_MV_NS = 0.5
GEAR_PEAK_MAX_MV = 0.1
GEAR_CHARGE_MAX_FC = 2.0

# The kit model stalls Newton at the PRE edge with one integration method or another,
# depending on the corner, so a stalled preset run is repeated with the next method.
METHODS = ("method=trap xmu=0.4", "method=gear", "method=trap xmu=0.3")


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

# VCTRL carries the gates of the regulator's input pair (16 units) and the window comparators.
VCTRL_LOAD = "\n".join(f"Nload{index}  vdd  vctrl  0  0  nmos_lvt l=40n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}" for index in range(20))

SUPPLY = """
Vdd     vdd    0      {vdd}
Ven     en     0      {vdd}
Xbias   vdd 0 en ibp ibn bias
"""


def preset_body(method):
    """PRE asserted with the filter empty, then released.

    A bench switch holds VCTRL at 0 V through the operating point (C1 charges through R, so
    both nodes start empty) and opens before PRE rises. An .ic on the filter nodes instead
    makes trap and gear stop with a time step too small at the PRE edge.
    """
    return f"""
{SUPPLY}
* filter clear, opened at 50 ns
Vclr    clrs   0      pwl(0 0 50n 0 {50e-9 + 20e-12} {{vdd}})
Nclp    clr    clrs   vdd    vdd   pmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
Ncln    clr    clrs   0      0     nmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
Nclear  vctrl  clr    0      0     nmos_lvt l=20n nfin=16 asej={{jarea(16)}} adej={{jarea(16)}} psej={{jperim(16)}} pdej={{jperim(16)}}
Cclr    clr    0      {{cwire}}

* PRE from kit inverters
Vpre    pres   0      pwl(0 0 {PRE_RISE} 0 {PRE_RISE + EDGE} {{vdd}} {PRE_FALL} {{vdd}} {PRE_FALL + EDGE} 0)
Npp1    prei   pres   vdd    vdd   pmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npn1    prei   pres   0      0     nmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npp2    pre    prei   vdd    vdd   pmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npn2    pre    prei   0      0     nmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Cprei   prei   0      {{cwire}}

* VPRESET from the ladder tap
Vtap    tap    0      {{{PRESET_RATIO}*vdd}}
Rtap    tap    vpre   {LADDER_OHM:g}

Vgear   gear   0      0
Xlpf    vdd 0 vctrl pre gear vpre ibn lpf
{VCTRL_LOAD}

.options {method}
.tran 0.5n {STOP} 0 1n
.control
run
wrdata lpf_preset.txt v(vctrl) v(xlpf.nc1) v(vpre) v(pre)
.endc
"""


def preset(workspace):
    """The preset run with the first integration method that gets past the PRE edge."""
    for method in METHODS:
        try:
            return workspace.simulate("lpf_preset", f"lpf preset at {workspace.point}", preset_body(method))
        except spicelib.SimulationError as error:
            if "Timestep too small" not in str(error) or method == METHODS[-1]:
                raise
            # The model's message stays out of the output, which signoff reads for errors.
            print(f"note: lpf_preset stalled with {method}, run again with the next method", flush=True)


def leakage_body(vdd):
    """Current into VCTRL over the window with PRE low and the pump absent."""
    low, high = plan.window(vdd)
    return f"""
{SUPPLY}
* PRE low from kit inverters
Vpre    pres   0      0
Npp1    prei   pres   vdd    vdd   pmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npn1    prei   pres   0      0     nmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npp2    pre    prei   vdd    vdd   pmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
Npn2    pre    prei   0      0     nmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}

Vtap    tap    0      {{{PRESET_RATIO}*vdd}}
Rtap    tap    vpre   {LADDER_OHM:g}
Vgear   gear   0      0
Vctrl   vctrl  0      {{{PRESET_RATIO}*vdd}}
Xlpf    vdd 0 vctrl pre gear vpre ibn lpf
.control
op
print i(Vctrl)
dc Vctrl {low:.6f} {high + 1e-6:.6f} 0.01
wrdata leakage.txt i(Vctrl)
.endc
"""


def leakage(workspace):
    """Current into VCTRL at VPRESET and the largest over the window (A)."""
    text = workspace.simulate("lpf_leak", f"lpf leakage at {workspace.point}", leakage_body(workspace.point.vdd))
    at_preset = spicelib.measures(text, "i(vctrl)")["i(vctrl)"]
    sweep = spicelib.read_wrdata(workspace.folder / "leakage.txt", ["current"])["current"]
    return at_preset, largest(sweep)


def largest(currents):
    """The current of largest magnitude over the window sweep, with its sign."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 10 or not np.all(np.isfinite(currents)):
        raise spicelib.SimulationError(f"leakage sweep has {currents.size} points or a bad value")
    return currents[np.argmax(np.abs(currents))]


def gear_body(gear):
    """Impedance at VCTRL at 10 MHz, where C1 is nearly a short and C2 nearly open."""
    level = "{vdd}" if gear else "0"
    return f"""
{SUPPLY}
Vpre    pre    0      0
Vgear   gear   0      {level}
Vtap    vpre   0      {{{PRESET_RATIO}*vdd}}
Vhold   hold   0      {{{PRESET_RATIO}*vdd}}
Rhold   hold   vctrl  1e12
Iprobe  0      vctrl  dc 0 ac 1
Xlpf    vdd 0 vctrl pre gear vpre ibn lpf
* The operating point at ss -40 C converges only with a shunt, which is 10 GOhm here
* against the 600 ohm measured.
.options rshunt=1e10
.control
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
print zr zi
.endc
"""


def gear_exit_body(level):
    """GEAR falls through a kit-size driver with the filter held at a level by 1 Mohm.

    The hold resistor sets the operating point and moves less than a nanoampere over the run,
    against the filter's time constant of 400 us with it.
    """
    rise = GEAR_EDGE_AT
    return f"""
{SUPPLY}
{spicelib.BENCH_PARTS}
Vpre    pre    0      0
Vtap    vpre   0      {{{PRESET_RATIO}*vdd}}
Vlevel  level  0      {level}
Rhold   level  vctrl  {HOLD_OHM:g}

* GEAR from the logic's kind of driver
Vgears  gears  0      pwl(0 {{vdd}} {rise} {{vdd}} {rise + EDGE} 0)
Xgdrv   gears  gear   vdd    0     drive
Xlpf    vdd 0 vctrl pre gear vpre ibn lpf
{VCTRL_LOAD}

.options method=trap
.tran {GEAR_STEP:g} {rise + GEAR_RUN:g} 0 {GEAR_STEP:g}
.control
run
wrdata lpf_gear_exit.txt v(vctrl) v(xlpf.nc1) v(gear) v(xlpf.gn) v(xlpf.gp)
.endc
"""


def gear_pin_body(high):
    """Small-signal current into the GEAR pin at each logic level."""
    level = "{vdd}" if high else "0"
    return f"""
{SUPPLY}
Vpre    pre    0      0
Vtap    vpre   0      {{{PRESET_RATIO}*vdd}}
Vctrl   vctrl  0      {{{PRESET_RATIO}*vdd}}
Vgear   gear   0      dc {level} ac 1
Xlpf    vdd 0 vctrl pre gear vpre ibn lpf
* as in the R deck, the operating point needs a shunt at some points (10 GOhm)
.options rshunt=1e10
.control
op
ac lin 1 {PIN_HZ:g} {PIN_HZ:g}
let pin = imag(i(Vgear))
print pin
.endc
"""


def pin_capacitance(text):
    """Capacitance (F) from the imaginary current through the pin's source at 1 V.

    The source's current runs from its plus node through itself, so a capacitive pin gives
    a negative value, and anything else is not a gate load.
    """
    current = spicelib.measures(text, "pin")["pin"]
    if not current < 0:
        raise spicelib.SimulationError(f"GEAR pin current {current:.3g} A is not capacitive")
    return -current / (2 * np.pi * PIN_HZ)


def gear_pin_capacitance(workspace):
    """The larger of the GEAR pin's capacitance at its two levels (F)."""
    return max(pin_capacitance(workspace.simulate(f"lpf_gear_pin_{int(high)}", f"lpf GEAR pin at {workspace.point}",
                                                  gear_pin_body(high)))
               for high in (False, True))


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def exit_step(time, vctrl, edge, capacitance):
    """Net charge into the filter (C), VCTRL area about its settled value (V.s) and the signed
    VCTRL peak from its level before the edge (V), for a GEAR edge at a time.

    The charge is the settled step times the filter's capacitance, so the area holds only the
    transient that the step leaves out.
    """
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape or time.ndim != 1 or time.size < 100:
        raise spicelib.SimulationError(f"gear-exit waveform of {time.size} times and {vctrl.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) <= 0):
        raise spicelib.SimulationError("gear-exit waveform has a bad value or a time out of order")
    if not np.isfinite(edge) or not capacitance > 0:
        raise spicelib.SimulationError(f"gear edge at {edge} s with {capacitance} F")
    before = (time > edge - BEFORE_WINDOW[0]) & (time < edge - BEFORE_WINDOW[1])
    settled = time > time[-1] - SETTLED_WINDOW
    if time[0] > edge - BEFORE_WINDOW[0] or time[-1] < edge + GEAR_RUN_MIN or before.sum() < 10 or settled.sum() < 10:
        raise spicelib.SimulationError(f"gear-exit waveform from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns "
                                       f"does not hold the windows about the edge at {edge * 1e9:.1f} ns")
    level = np.mean(vctrl[before])
    final = np.mean(vctrl[settled])
    spread = np.ptp(vctrl[settled])
    if spread > SETTLED_SPREAD_V:
        raise spicelib.SimulationError(f"VCTRL moves {spread * 1e6:.1f} uV over the last "
                                       f"{SETTLED_WINDOW * 1e9:.0f} ns after the gear exit")
    after = time >= edge
    area = np.trapezoid(vctrl[after] - final, time[after])
    excursion = vctrl[after] - level
    peak = excursion[np.argmax(np.abs(excursion))]
    return (final - level) * capacitance, area, peak


def gear_exit(workspace):
    """Charge (C), area (V.s) and peak (V) of the gear exit at VPRESET, in a workspace that
    holds bias and lpf."""
    point = workspace.point
    workspace.simulate("lpf_gear_exit", f"lpf gear exit at {point}",
                       gear_exit_body(f"{PRESET_RATIO * point.vdd:.6f}"))
    wave = spicelib.read_wrdata(workspace.folder / "lpf_gear_exit.txt", ["vctrl", "nc1", "gear", "gn", "gp"])
    edge = crossing(wave["time"], wave["gear"], 0.5 * point.vdd, 0.5 * GEAR_EDGE_AT)
    return exit_step(wave["time"], wave["vctrl"], edge, (plan.C1_F + plan.C2_F) * point.cspread)


def crossing(time, voltage, level, after):
    """First time after a time when a waveform crosses a level."""
    above = voltage > level
    index = np.nonzero((above[:-1] != above[1:]) & (time[:-1] >= after))[0]
    if not len(index):
        raise spicelib.SimulationError(f"no crossing of {level:.3f} V after {after * 1e9:.0f} ns")
    i = index[0]
    return time[i] + (level - voltage[i]) / (voltage[i + 1] - voltage[i]) * (time[i + 1] - time[i])


def settle_time(time, error, start, stop):
    """Time from start until the error stays inside the band up to stop."""
    window = (time >= start) & (time < stop)
    outside = np.nonzero(window & (np.abs(error) > SETTLE_BAND))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if time[last] >= time[window][-2]:
        raise spicelib.SimulationError("filter never settles inside 1 mV of VPRESET")
    return time[last + 1] - start


def series_resistance(text, point):
    """R of the R + C1 branch from the impedance at VCTRL, with C1 and C2 taken out."""
    values = spicelib.measures(text, "zr", "zi")
    omega = 2 * np.pi * PROBE_HZ
    impedance = complex(values["zr"], values["zi"])
    branch = 1 / (1 / impedance - 1j * omega * 10e-12 * point.cspread)
    return (branch - 1 / (1j * omega * 400e-12 * point.cspread)).real


# ------------------------------------------------------------------------------------------
# Nine-point table
# ------------------------------------------------------------------------------------------
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)
TABLE_FOLDER = spicelib.ROOT / "build" / "work" / "blocks" / "lpf_table"
RESULTS = TABLE_FOLDER / "results.json"
DOCUMENT = spicelib.ROOT / "doc" / "lpf.rst"
TABLE_FIGURES = ("preset_settle_ns", "preset_error_mv", "release_step_mv", "r_gear_ratio", "leak_window_na",
                 "leak_125c_window_na", "gear_exit_charge_fc", "gear_exit_area_mv_ns", "gear_exit_peak_mv",
                 "gear_pin_ff", "bench_cpu_s")
HEADINGS = ("Preset settling (ns)", "Preset error (mV)", "Release step (mV)", "R in gear / R",
            "Leak, window (nA)", "Leak at 125 C, window (nA)", "Exit charge (fC)", "Exit area (mV.ns)",
            "Exit peak (mV)", "GEAR pin (fF)", "CPU (s)")


def point_name(process, temp):
    return f"{process}_{temp:g}C"


def table_entry(point):
    """This bench run at one point in a process of its own, with its figures and exit code."""
    folder = TABLE_FOLDER / point_name(point.process, point.temp)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, "bench/blocks/lpf.py"], cwd=spicelib.ROOT,
                          env=crossings.environment(point, folder), capture_output=True, text=True, check=False)
    (folder / "output.txt").write_text(done.stdout + done.stderr)
    figures = crossings.figures_of(done.stdout)
    job = crossings.Job("lpf", "bench/blocks/lpf.py", (), (), ("bias", "lpf"))
    failures = [line.strip()[5:] for line in done.stderr.split("\n") if line.startswith("FAIL ")]
    if done.returncode and not failures:
        failures = [f"exit code {done.returncode}: " + (done.stderr.strip().split("\n") or [""])[-1]]
    return {"process": point.process, "temp": point.temp, "vdd": point.vdd, "exit": done.returncode,
            "figures": {name: figures.get(name) for name in TABLE_FIGURES}, "failures": failures,
            "commit": crossings.commit_of(job)}


def number(value):
    if value is None:
        return "none"
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def render(results):
    lines = [".. generated by bench/blocks/lpf.py (make lpf-table) from its recorded runs, do not edit", "",
             "=======================", "ammratioring loop filter", "=======================", "",
             "1 Design", "========", "",
             "The filter is R (600 ohm) in series with C1 (400 pF), with C2 (10 pF) across both. In the gear "
             "Rg (200 ohm) is switched across R, so R in gear is R/4. The switch is 8 x 192 lvt PMOS fins and "
             "8 x 216 lvt NMOS fins between Rg and C1, and a twin of each device with its gate on the other "
             "line sits on C1. The two gate lines ramp through equal RC (about 2.4 ns), so the channel charge "
             "drains into C1 while the switch still conducts. After the PMOS has turned off, the rest of its "
             "gate's rise reaches Rg through the overlap capacitance, and the NMOS gate's fall on the same "
             "node cancels it. The twins return the switch's channel and overlap charge, so the exit leaves "
             "almost no net charge in the filter.", "",
             "The lpf bench drives GEAR through the bench's kit-size driver with the filter held at VPRESET "
             "through 1 Mohm, and takes VCTRL for 200 ns after the edge. The exit charge is the settled VCTRL "
             "step times C1 + C2, the area is VCTRL's integral about its settled value, and the peak is "
             "VCTRL's largest move from its level before the edge. All figures come from the schematic "
             "netlists with the ASAP7 BSIM-CMG models in ngspice.", "",
             "2 Results", "=========", "",
             "The table gives the lpf bench's figures at the nine points, each at its corner's supply and "
             "spread. The leakage is the largest current into VCTRL over the window with PRE and GEAR low.",
             ""]
    keys = sorted(results, key=lambda key: (PROCESSES.index(results[key]["process"]),
                                            TEMPERATURES.index(results[key]["temp"])))
    rows = [["Point", "VDD (V)", *HEADINGS]]
    for key in keys:
        entry = results[key]
        rows.append([key.replace("_", " "), f"{entry['vdd']:g}"]
                    + [number(entry["figures"].get(name)) for name in TABLE_FIGURES])
    lines += crossings.table(rows, (10, 6) + (8,) * len(TABLE_FIGURES))
    judged = [results[key]["figures"] for key in keys]
    ranges = []
    for name, unit in (("gear_exit_charge_fc", "fC"), ("gear_exit_area_mv_ns", "mV.ns"), ("gear_exit_peak_mv", "mV")):
        values = [figures[name] for figures in judged if figures.get(name) is not None]
        if values:
            ranges.append(f"{min(values):.3g} to {max(values):.3g} {unit}")
    if ranges:
        lines += ["", f"Over the recorded points the exit charge is {ranges[0]}"
                  + (f", the area {ranges[1]}" if len(ranges) > 1 else "")
                  + (f" and the peak {ranges[2]}" if len(ranges) > 2 else "") + "."]
    missing = [point_name(process, temp) for process in PROCESSES for temp in TEMPERATURES
               if point_name(process, temp) not in results]
    notes = [f"* {key.replace('_', ' ')}: " + "; ".join(results[key]["failures"]) for key in keys
             if results[key]["exit"] or results[key]["failures"]]
    if missing:
        notes.append("* Not recorded: " + ", ".join(name.replace("_", " ") for name in missing) + ".")
    if notes:
        lines += ["", "3 Misses", "========", "", "These points missed a check of the bench or were not run.", ""]
        lines += notes
    commits = sorted({results[key]["commit"] for key in keys})
    lines += ["", f"The runs were made on commit {', '.join(commits)} (marked + where the bench or a netlist it "
              "reads had uncommitted changes)."]
    return "\n".join(lines) + "\n"


def load():
    return json.loads(RESULTS.read_text()) if RESULTS.exists() else {}


def table(chosen):
    """The bench at each chosen point in turn, kept in the results file, then the document."""
    TABLE_FOLDER.mkdir(parents=True, exist_ok=True)
    for process in PROCESSES:
        for temp in TEMPERATURES:
            if chosen and point_name(process, temp) not in chosen:
                continue
            entry = table_entry(spicelib.corner(process, temp=temp))
            RESULTS.write_text(json.dumps(load() | {point_name(process, temp): entry}, indent=1))
            print(f"{point_name(process, temp):10s} exit {entry['exit']} {json.dumps(entry['figures'])}", flush=True)
    results = load()
    DOCUMENT.write_text(render(results))
    return 0 if all(entry["exit"] == 0 for entry in results.values()) else 1


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--table", action="store_true")
    parser.add_argument("--points")
    parser.add_argument("--render", action="store_true")
    arguments, rest = parser.parse_known_args()
    if arguments.render:
        DOCUMENT.write_text(render(load()))
        return 0
    if arguments.table:
        return table(arguments.points.split(",") if arguments.points else None)
    sys.argv[1:] = rest

    started = clock.process_time()
    point, folder, workspace = spicelib.block_workspace("bias_cp_lpf", ["bias", "lpf"], "lpf")

    # preset from empty and release
    preset(workspace)
    wave = spicelib.read_wrdata(folder / "lpf_preset.txt", ["vctrl", "nc1", "vpre", "pre"])
    time = wave["time"]
    if time[-1] < STOP - 1e-9:
        raise spicelib.SimulationError(f"preset run stopped at {time[-1] * 1e9:.1f} ns")
    start = crossing(time, wave["pre"], 0.5 * point.vdd, 0.5 * PRE_RISE)
    release = crossing(time, wave["pre"], 0.5 * point.vdd, start + 1e-9)
    target = np.interp(release - 10e-9, time, wave["vpre"])
    failures = []
    try:
        settle = max(settle_time(time, wave["vctrl"] - target, start, release),
                     settle_time(time, wave["nc1"] - target, start, release))
    except spicelib.SimulationError as error:
        settle = float("nan")
        failures.append(str(error))
    before = np.interp(release - 1e-9, time, wave["vctrl"])
    after = (time > release) & (time < release + STEP_WINDOW)
    excursion = wave["vctrl"][after] - before
    step = excursion[np.argmax(np.abs(excursion))]
    final_step = np.interp(release + STEP_WINDOW, time, wave["vctrl"]) - before
    error = np.interp(release - 1e-9, time, wave["vctrl"]) - target

    # effective R with and without gear
    r_normal = series_resistance(workspace.simulate("lpf_r", f"lpf R at {point}", gear_body(False)), point)
    r_gear = series_resistance(workspace.simulate("lpf_rgear", f"lpf R in gear at {point}", gear_body(True)), point)

    # leakage into VCTRL with PRE low, here and hot
    leak, leak_worst = leakage(workspace)
    if point.temp < LEAK_HOT:
        hot = spicelib.Workspace(folder / "hot", dataclasses.replace(point, temp=LEAK_HOT), cells=["bias", "lpf"])
        leak_hot, leak_hot_worst = leakage(hot)
    else:
        leak_hot, leak_hot_worst = leak, leak_worst

    charge, area, peak = gear_exit(workspace)
    pin = gear_pin_capacitance(workspace)

    spicelib.figure("preset_settle_ns", settle * 1e9)
    spicelib.figure("preset_error_mv", error * 1e3)
    spicelib.figure("release_step_mv", step * 1e3)
    spicelib.figure("release_final_mv", final_step * 1e3)
    spicelib.figure("r_ohm", r_normal)
    spicelib.figure("r_gear_ohm", r_gear)
    spicelib.figure("r_gear_ratio", r_gear / r_normal)
    spicelib.figure("leak_vpreset_na", leak * 1e9)
    spicelib.figure("leak_window_na", leak_worst * 1e9)
    spicelib.figure("leak_125c_vpreset_na", leak_hot * 1e9)
    spicelib.figure("leak_125c_window_na", leak_hot_worst * 1e9)
    spicelib.figure("gear_exit_charge_fc", charge * 1e15)
    spicelib.figure("gear_exit_area_mv_ns", area * 1e12)
    spicelib.figure("gear_exit_peak_mv", peak * 1e3)
    spicelib.figure("gear_pin_ff", pin * 1e15)
    spicelib.figure("bench_cpu_s", clock.process_time() - started + spicelib.child_cpu_seconds())

    if settle * 1e9 > SETTLE_MAX_NS:
        failures.append(f"preset settles in {settle * 1e9:.0f} ns")
    if abs(step) * 1e3 > STEP_MAX_MV:
        failures.append(f"release step of {step * 1e3:.2f} mV")
    if abs(area) * 1e12 > GEAR_AREA_MAX_MV_NS:
        failures.append(f"gear exit leaves {area * 1e12:.2f} mV.ns on VCTRL")
    if abs(peak) * 1e3 > GEAR_PEAK_MAX_MV:
        failures.append(f"gear exit moves VCTRL by {peak * 1e3:.3f} mV")
    if abs(charge) * 1e15 > GEAR_CHARGE_MAX_FC:
        failures.append(f"gear exit leaves {charge * 1e15:.2f} fC in the filter")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
