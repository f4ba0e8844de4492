#!/usr/bin/env python3
# ==========================================================================================
# enable.py  regulator settling from enable, ring and sensor loads
# ==========================================================================================
"""Block testbench of both regulators from EN low: python3 bench/blocks/enable.py [--corner ss] [--temp T]."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import plan  # noqa: E402

ENABLE_AT = 20e-9
STOP = 320e-9
STEPS = (2.5e-12, 1.25e-12)
TOLERANCE = 5e-3
FINAL_WINDOW = 30e-9
DRIFT_MAX = 1e-3
SETTLE_MAX_NS = 500.0
RING_CODE = 16

CELLS = ["bias", "ldo", "sldo", "vco", "lsh", "sring_ctl", "sring_ref"]


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(vref, step):
    bits = " ".join(f"b{bit}" for bit in range(plan.BAND_BITS))
    levels = "\n".join(f"Vb{bit}     b{bit}     0      {{{'vdd' if (RING_CODE >> bit) & 1 else '0'}}}"
                       for bit in range(plan.BAND_BITS))
    return spicelib.BENCH_PARTS + f"""
* supply, and EN and SEN together from one logic output
Vdd     vdd    0      {{vdd}}
Vddb    vddb   0      {{vdd}}
Vens    ens    0      pwl(0 0 {ENABLE_AT * 1e12:.1f}p 0 {ENABLE_AT * 1e12 + 20:.1f}p {{vdd}})
Xden    ens    en     vddb   0     drive
Vvcoen  vcoen  0      0
{levels}

* VPRESET as the filter node holds it
Vrefs   refs   0      {vref:.6f}
Rref    refs   vref   {plan.R_OHM:g}
Cref    vref   0      {plan.C2_F:g}

* bias and both regulators on one IBN, as at the top level
Xbias   vdd 0 en ibp ibn bias
Xldo    vdd 0 en vref vreg ibn ldo
Xsldo   vdd 0 en vref vddr ibn sldo

* ring load, held by VCOEN while the sensor runs
Xvco    vreg 0 vcoen {bits} p0 p1 p2 vco
Xlsh    vdd 0 vreg p0 ckv lsh
Xckv    ckv vdd 0 clockpin

* sensor load, with a logic input in place of each divider
Vrings  vddr   vddrl  0
Xsctl   0 vddrl en sctl sring_ctl
Xsref   0 vddrl en sref sring_ref
Xslshc  vdd 0 vddrl sctl sctll lsh
Xslshr  vdd 0 vddrl sref srefl lsh
Xsckc   sctll vdd 0 clockpin
Xsckr   srefl vdd 0 clockpin

* wire load
Cibp    ibp    0      {{cwire}}
Cibn    ibn    0      {{cwire}}
Cvreg   vreg   0      {{cwire}}
Cvddr   vddr   0      {{cwire}}
Cp0     p0     0      {{cwire}}
Cp1     p1     0      {{cwire}}
Cp2     p2     0      {{cwire}}
Cckv    ckv    0      {{cwire}}
Csctl   sctl   0      {{cwire}}
Csref   sref   0      {{cwire}}
Csctll  sctll  0      {{cwire}}
Csrefl  srefl  0      {{cwire}}

* The bank's MOS capacitors hold nodes with no DC path, so the operating point needs a shunt.
* At ss -40 C the sensor rings left the matrix singular with 10 GOhm, so 1 GOhm is used.
.options method=trap rshunt=1e9
.tran {step * 1e12:g}p {STOP * 1e12:.0f}p 0 {step * 1e12:g}p
.control
run
wrdata enable.txt v(vreg) v(vddr) v(ibn) i(vrings)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def settle_time(time, voltage, target, tolerance, start):
    """Time from start until the voltage stays within tolerance of the target.

    A run whose last sample is still outside has not settled, which is an error.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size or not np.all(np.isfinite(voltage)):
        raise spicelib.SimulationError("no usable waveform for the settling time")
    if start < time[0] or start >= time[-1]:
        raise spicelib.SimulationError(f"start {start:g} s outside the run")
    outside = np.flatnonzero((time >= start) & (np.abs(voltage - target) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise spicelib.SimulationError(f"still {abs(voltage[-1] - target) * 1e3:.1f} mV from the target at the end")

    # the crossing back inside, interpolated on the error's magnitude
    before, after = abs(voltage[last] - target), abs(voltage[last + 1] - target)
    fraction = (before - tolerance) / (before - after) if before != after else 0.0
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def final_value(time, voltage, window):
    """Mean over the last window of the run."""
    time = np.asarray(time, dtype=float)
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 2:
        raise spicelib.SimulationError("too few samples at the end of the run")
    return float(np.trapezoid(np.asarray(voltage)[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------

def main():
    started = time.process_time()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    arguments = parser.parse_args()
    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = spicelib.run_folder("enable", point)
    workspace = spicelib.Workspace(folder, point, cells=CELLS, merged=True)
    vref = plan.vpreset(point.vdd)
    print(f"# {point}, EN and SEN rise at {ENABLE_AT * 1e9:g} ns, VCO stopped at code {RING_CODE}")

    try:
        workspace.simulate_finer("enable", f"regulators from enable at {point}", lambda step: deck_body(vref, step),
                                 STEPS)
        wave = spicelib.read_wrdata(folder / "enable.txt", ["vreg", "vddr", "ibn", "rings"])
        figures = {}
        for name in ("vreg", "vddr"):
            final = final_value(wave["time"], wave[name], FINAL_WINDOW)
            figures[f"{name}_settle_ns"] = settle_time(wave["time"], wave[name], final, TOLERANCE, ENABLE_AT) * 1e9
            figures[f"{name}_settle_vref_ns"] = settle_time(wave["time"], wave[name], vref, TOLERANCE,
                                                            ENABLE_AT) * 1e9 if abs(final - vref) < TOLERANCE \
                else float("nan")
            figures[f"{name}_error_mv"] = (final - vref) * 1e3
        figures["vddr_load_ua"] = final_value(wave["time"], wave["rings"], FINAL_WINDOW) * 1e6
        # a regulator still moving at the end of the run has not settled
        earlier = wave["time"] < wave["time"][-1] - FINAL_WINDOW
        figures["drift_mv"] = max(abs(final_value(wave["time"], wave[name], FINAL_WINDOW)
                                      - final_value(wave["time"][earlier], wave[name][earlier], FINAL_WINDOW))
                                  for name in ("vreg", "vddr")) * 1e3
    except spicelib.SimulationError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if np.isfinite(value):
            spicelib.figure(name, value)
        else:
            print(f"# {name}: the settled value is {TOLERANCE * 1e3:g} mV or more from VPRESET")
    worst = max(figures["vreg_settle_ns"], figures["vddr_settle_ns"])
    spicelib.figure("settle_worst_ns", worst)
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    failures = []
    for name in ("vreg", "vddr"):
        if abs(figures[f"{name}_error_mv"]) > TOLERANCE * 1e3:
            failures.append(f"{name.upper()} settles {figures[f'{name}_error_mv']:.1f} mV from VPRESET")
    if worst > SETTLE_MAX_NS:
        failures.append(f"settling {worst:.0f} ns")
    if figures["drift_mv"] > DRIFT_MAX * 1e3:
        failures.append(f"still drifting by {figures['drift_mv']:.1f} mV at the end")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
