#!/usr/bin/env python3
# ==========================================================================================
# lsh.py  level restorers: duty, and rings stopped
# ==========================================================================================
"""Block testbench of lsh, duty with the VCO running, then VCOEN and SEN low: python3 bench/blocks/lsh.py [--corner ss] [--temp T]."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

START_AT = 0.3e-9
DUTY_FROM = 8.3e-9
STOP_AT = 15e-9
RUN_AFTER = 80e-9
STEPS = (2e-12, 1e-12)
FINAL_WINDOW = 5e-9
RAIL_FRACTION = 0.1
DUTY_LOW = 0.45
DUTY_HIGH = 0.55
RING_CODE = 16

CELLS = ["bias", "ldo", "sldo", "vco", "lsh", "div2", "buf", "sring_ctl", "sring_ref", "sdiv8"]


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def common(vref):
    """Supplies, VPRESET and the bias cell."""
    return spicelib.BENCH_PARTS + f"""
* supplies: the regulator's, and the clock path's own so that its current is seen alone
Vdd     vdd    0      {{vdd}}
Vddb    vddb   0      {{vdd}}
Vddck   vddck  0      {{vdd}}
Vrefs   refs   0      {vref:.6f}
Rref    refs   vref   {plan.R_OHM:g}
Cref    vref   0      {plan.C2_F:g}
Xbias   vdd 0 vdd ibp ibn bias
Cibp    ibp    0      {{cwire}}
Cibn    ibn    0      {{cwire}}
"""


def ring_body(vref, step):
    """The VCO stops with VCOEN while its regulator stays on.

    The ring starts just after the operating point, which can't be found with it running.
    """
    bits = " ".join(f"b{bit}" for bit in range(plan.BAND_BITS))
    levels = "\n".join(f"Vb{bit}     b{bit}     0      {{{'vdd' if (RING_CODE >> bit) & 1 else '0'}}}"
                       for bit in range(plan.BAND_BITS))
    stop = STOP_AT + RUN_AFTER
    return common(vref) + f"""
Vrens   rens   0      pwl(0 0 {START_AT * 1e12:.1f}p 0 {START_AT * 1e12 + 20:.1f}p {{vdd}} {STOP_AT * 1e12:.1f}p {{vdd}} {STOP_AT * 1e12 + 20:.1f}p 0)
Xdren   rens   ringen vddb   0     drive
{levels}
Xldo    vdd 0 vdd vref vreg ibn ldo
Xvco    vreg 0 ringen {bits} p0 p1 p2 vco
Vlsh    vddck  vddl   0
Xlsh    vddl 0 vreg p0 ckv lsh
Xdiv2   vddck 0 ckv vddck q2 q2b div2
Xbuf    vddck 0 ckv ckout buf

* converter sampling switches and their clock wire
Vcm     cm     0      {{vdd/2}}
""" + "\n".join(f"Nsw{index}    cm     ckout  cm     0     nmos_lvt l=20n nfin=16" for index in range(8)) + f"""
Cckw    ckout  0      20f

* wire load
Cvreg   vreg   0      {{cwire}}
Cp0     p0     0      {{cwire}}
Cp1     p1     0      {{cwire}}
Cp2     p2     0      {{cwire}}
Cckv    ckv    0      {{cwire}}
Cq2     q2     0      {{cwire}}
Cq2b    q2b    0      {{cwire}}

.options method=trap rshunt=1e10
.tran {step * 1e12:g}p {stop * 1e12:.0f}p 0 {step * 1e12:g}p
.control
run
wrdata ring_stop.txt v(ckout) v(ckv) i(vddck) i(vlsh)
.endc
"""


def sensor_body(vref):
    """SEN low: both sensor rings and their regulator off, taken at the operating point.

    The sensor deck finds no operating point with its regulator on, so the stopped state is
    solved directly. The detector's timing is the same as in the VCO's run.
    """
    return common(vref) + f"""
Xsldo   vdd 0 0 vref vddr ibn sldo
Xsctl   0 vddr 0 sctl sring_ctl
Xsref   0 vddr 0 sref sring_ref
Xslshc  vddck 0 vddr sctl sctll lsh
Xslshr  vddck 0 vddr sref srefl lsh
Xsdivc  vddck 0 sctll 0 sckc sdiv8
Xsdivr  vddck 0 srefl 0 sckr sdiv8
Xsckc   sckc vddck 0 clockpin
Xsckr   sckr vddck 0 clockpin

* wire load
Cvddr   vddr   0      {{cwire}}
Csctl   sctl   0      {{cwire}}
Csref   sref   0      {{cwire}}
Csctll  sctll  0      {{cwire}}
Csrefl  srefl  0      {{cwire}}

.options rshunt=1e10
.control
op
echo "sensor_stopped_ctl_v = $&v(sctll)"
echo "sensor_stopped_ref_v = $&v(srefl)"
echo "sensor_stopped_clock_ua = $&i(vddck)"
echo "sensor_stopped_vddr_v = $&v(vddr)"
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def mean_over(time, values, start, stop):
    """Time average between two instants."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spicelib.SimulationError(f"too few samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(np.asarray(values, dtype=float)[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rail_time(time, voltage, vdd, start, fraction=RAIL_FRACTION):
    """Time from start until the voltage stays within fraction * VDD of one rail.

    A run that ends away from both rails, or that changes rail after start, raises.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size or start >= time[-1]:
        raise spicelib.SimulationError("no usable waveform after the stop")
    rail = vdd if voltage[-1] > vdd / 2 else 0.0
    away = np.flatnonzero((time >= start) & (np.abs(voltage - rail) > fraction * vdd))
    if away.size and away[-1] == time.size - 1:
        raise spicelib.SimulationError(f"output at {voltage[-1]:.3f} V at the end, away from both rails")
    return (time[away[-1] + 1] - start) if away.size else 0.0


def running_frequency(time, voltage, vdd, start, stop):
    """Mean frequency from the rising edges between two instants."""
    rises = measure.edge_times(time, voltage, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise spicelib.SimulationError(f"{rises.size} rising edges from {start:g} to {stop:g} s, 3 needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(time, voltage, vdd, start, stop):
    """Share of time above VDD/2 over the whole cycles between two instants, rise to rise."""
    try:
        rises = measure.edge_times(time, voltage, vdd / 2, "rise")
        falls = measure.edge_times(time, voltage, vdd / 2, "fall")
    except measure.MeasurementError as error:
        raise spicelib.SimulationError(f"no duty: {error}") from None
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise spicelib.SimulationError(f"{rises.size} rising edges from {start:g} to {stop:g} s, 3 needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise spicelib.SimulationError("cycles more than 25 % from their median, extra or missing edges")
    highs = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise spicelib.SimulationError(f"{inside.size} falling edges in the cycle at {first:g} s")
        highs.append(inside[0] - first)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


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
    folder = spicelib.run_folder("lsh", point)
    workspace = spicelib.Workspace(folder, point, cells=CELLS, merged=True)
    vref = plan.vpreset(point.vdd)
    vdd = point.vdd
    end = STOP_AT + RUN_AFTER
    print(f"# {point}, enables fall at {STOP_AT * 1e9:g} ns, VCO at code {RING_CODE}")

    try:
        workspace.simulate_finer("ring_stop", f"VCO restorer stopped at {point}", lambda step: ring_body(vref, step),
                                 STEPS)
        ring = spicelib.read_wrdata(folder / "ring_stop.txt", ["ckout", "ckv", "current", "lsh"])
        log = workspace.simulate("sensor_stop", f"sensor restorers stopped at {point}", sensor_body(vref))
        sensor = spicelib.measures(log, "sensor_stopped_ctl_v", "sensor_stopped_ref_v", "sensor_stopped_clock_ua",
                                   "sensor_stopped_vddr_v")
        figures = {
            "vco_duty": duty_cycle(ring["time"], ring["ckv"], vdd, DUTY_FROM, STOP_AT),
            "vco_ghz": running_frequency(ring["time"], ring["ckv"], vdd, DUTY_FROM, STOP_AT) / 1e9,
            "lsh_running_ua": mean_over(ring["time"], ring["lsh"], DUTY_FROM, STOP_AT) * 1e6,
            "vco_running_clock_ua": -mean_over(ring["time"], ring["current"], STOP_AT - 5e-9, STOP_AT) * 1e6,
            "vco_stopped_clock_ua": -mean_over(ring["time"], ring["current"], end - FINAL_WINDOW, end) * 1e6,
            "vco_stopped_ckout_v": mean_over(ring["time"], ring["ckout"], end - FINAL_WINDOW, end),
            "vco_stopped_ckv_v": mean_over(ring["time"], ring["ckv"], end - FINAL_WINDOW, end),
            "vco_rail_ns": max(rail_time(ring["time"], ring[name], vdd, STOP_AT) for name in ("ckout", "ckv")) * 1e9,
            "sensor_stopped_clock_ua": -sensor["sensor_stopped_clock_ua"] * 1e6,
            "sensor_stopped_ctl_v": sensor["sensor_stopped_ctl_v"],
            "sensor_stopped_ref_v": sensor["sensor_stopped_ref_v"],
            "sensor_stopped_vddr_v": sensor["sensor_stopped_vddr_v"],
        }
    except spicelib.SimulationError as error:
        print(f"lsh: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        spicelib.figure(name, value)
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    failures = [f"{name} {figures[name]:.3f} V, away from both rails"
                for name in ("sensor_stopped_ctl_v", "sensor_stopped_ref_v")
                if min(figures[name], vdd - figures[name]) > RAIL_FRACTION * vdd]
    if not DUTY_LOW <= figures["vco_duty"] <= DUTY_HIGH:
        failures.append(f"duty {figures['vco_duty']:.3f} at code {RING_CODE}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
