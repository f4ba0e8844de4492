#!/usr/bin/env python3
# ==========================================================================================
# sensor.py  relative delay ratio sensor, one count window
# ==========================================================================================
"""Sensor bench: python3 bench/sensor.py --corner tt [--temp T] [--simulated-window].

The sensor regulator holds both rings at VPRESET. Each ring drives a level restorer and a
divide-by-8, and the count of SCKR edges over 64 SCKC periods gives Nr and R = 64/Nr.
The preset bench and the mapper fit import run_sensor(), and the loop bench can take the
same instances from sensor_lines().

The restorer needs a time step of 1.5 ps or less, and at about 15 ms of CPU a point the
whole 1 us window costs hours. By default the transient therefore runs the sensor for a
few control periods only, and the window is counted over divider edge trains carried on
at the simulated ring periods from the simulated divider phases. --simulated-window runs
the whole window in one transient instead.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

EDGE = 20e-12
RELEASE_AT = 0.3e-9
SETTLE = 1.0e-9
SHORT_STOP = 14e-9
WINDOW_MARGIN = 1.25
CONTROL_PERIOD_MAX = 2.9e-9
STEP_MAX = 1.5e-12
MIN_CONTROL_EDGES = 4
BIAS_UA = 10.0
VREF_OHM = 10e3

# VPRESET comes from a source through VREF_OHM while the window cell's idle comparators stop
# the deck's operating point from converging (gmin and source stepping both fail).
LADDER = False


# ------------------------------------------------------------------------------------------
# Cells present
# ------------------------------------------------------------------------------------------

def present(name):
    return (spicelib.ROOT / "netlist" / f"{name}.sp").exists()


def cells():
    """The cells this bench instantiates, as far as their netlists exist."""
    wanted = ["sring_ctl", "sring_ref", "ldo", "lsh", "sdiv8", "bias", "win"]
    return [name for name in wanted if present(name)]


# ------------------------------------------------------------------------------------------
# Sensor instances
# ------------------------------------------------------------------------------------------

def sensor_lines(vdd="vdd", vss="0", enable="sen", vpreset="vpreset", ibn="ibn", vddr="vddr",
                 reset="srstb", control_clock="sckc", reference_clock="sckr", prefix="s"):
    """Deck lines of the sensor: regulator, both rings, restorers and dividers.

    Node names are those of the caller's deck. Internal nets are named from prefix and carry
    the wire load. The dividers' outputs are left for the caller to load.
    """
    ring_c, ring_r = f"{prefix}ctl", f"{prefix}ref"
    full_c, full_r = f"{prefix}ctll", f"{prefix}refl"
    return [
        f"X{prefix}ldo   {vdd} {vss} {enable} {vpreset} {vddr} {ibn} ldo",
        f"X{prefix}rctl  {vss} {vddr} {enable} {ring_c} sring_ctl",
        f"X{prefix}rref  {vss} {vddr} {enable} {ring_r} sring_ref",
        f"X{prefix}lshc  {vdd} {vss} {vddr} {ring_c} {full_c} lsh",
        f"X{prefix}lshr  {vdd} {vss} {vddr} {ring_r} {full_r} lsh",
        f"X{prefix}divc  {vdd} {vss} {full_c} {reset} {control_clock} sdiv8",
        f"X{prefix}divr  {vdd} {vss} {full_r} {reset} {reference_clock} sdiv8",
        f"C{prefix}w1    {vddr} {vss} {{cwire}}",
        f"C{prefix}w2    {ring_c} {vss} {{cwire}}",
        f"C{prefix}w3    {ring_r} {vss} {{cwire}}",
        f"C{prefix}w4    {full_c} {vss} {{cwire}}",
        f"C{prefix}w5    {full_r} {vss} {{cwire}}",
    ]


# ------------------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------------------

# Enables and the divider reset come from logic-sized inverter pairs on a bench supply.
DRIVER = """
.subckt sensdrive a y vddb vss
Nn1 ab a vss vss nmos_rvt l=20n nfin=3
Np1 ab a vddb vddb pmos_rvt l=20n nfin=3
Nn2 y ab vss vss nmos_rvt l=20n nfin=3
Np2 y ab vddb vddb pmos_rvt l=20n nfin=3
cab ab vss {cwire}
.ends sensdrive
"""


def step_source(name, at):
    """A logic level that rises at a given time, through a driver pair."""
    return "\n".join([
        f"V{name}s  {name}s 0 pwl(0 0 {at:.4e} 0 {at + EDGE:.4e} {{vdd}})",
        f"X{name}d  {name}s {name} vddb 0 sensdrive"])


def high_source(name):
    return f"V{name}s  {name}s 0 {{vdd}}\nX{name}d  {name}s {name} vddb 0 sensdrive"


def reference_lines():
    """IBN and VPRESET from the bias cell and the window ladder, or their stand-ins."""
    lines = []
    if present("bias"):
        lines += ["Xbias   vdd 0 vdd ibp ibn bias", "Cibp    ibp 0 {cwire}"]
    else:
        lines += [f"Ibias   vdd ibn {BIAS_UA:g}u", "Nibn    ibn ibn 0 0 nmos_lvt l=40n nfin=4"]
    if present("win") and LADDER:
        # comparators idle with their clock low, VCTRL held at the preset tap as in calibration
        lines += ["Xwin    vdd 0 0 vpreset vlo vpreset vhi wlo whi win",
                  "Cwlo    wlo 0 {cwire}", "Cwhi    whi 0 {cwire}"]
    else:
        lines += [f"Vpre    vpres 0 {{{plan.VPRESET_RATIO:.6f}*vdd}}",
                  f"Rpre    vpres vpreset {VREF_OHM:g}",
                  "Cpre    vpreset 0 {1p*cspread}"]
    lines += ["Cibn    ibn 0 {cwire}", "Cvpre   vpreset 0 {cwire}"]
    return lines


def stop_time(simulated_window):
    if simulated_window:
        return RELEASE_AT + WINDOW_MARGIN * plan.SENSOR_NC * plan.SENSOR_DIVIDE * CONTROL_PERIOD_MAX
    return SHORT_STOP


def deck_body(wave, simulated_window=False):
    """SEN is high from the operating point and each ring gets a kick on its first node, so
    the regulator starts settled and the rings start at once."""
    return "\n".join([
        DRIVER,
        "Vdd     vdd 0 {vdd}",
        "Vddb    vddb 0 {vdd}",
        *reference_lines(),
        high_source("sen"),
        step_source("srstb", RELEASE_AT),
        *sensor_lines(),
        "Cckc    sckc 0 {cwire}",
        "Cckr    sckr 0 {cwire}",
        ".ic v(xsrctl.c0)=0 v(xsrref.r0)=0",
        ".options method=trap",
        f".tran {STEP_MAX * 1e12:g}p {stop_time(simulated_window):.6e} 0 {STEP_MAX * 1e12:g}p",
        ".save v(sckc) v(sckr) v(sctll) v(srefl) v(vddr)",
        ".control",
        "run",
        f"wrdata {wave} v(sckc) v(sckr) v(sctll) v(srefl) v(vddr)",
        ".endc",
    ])


# ------------------------------------------------------------------------------------------
# Run and count
# ------------------------------------------------------------------------------------------

def mean_period(edges):
    """Least-squares period of an edge train."""
    index = np.arange(edges.size)
    return float(np.polyfit(index, edges, 1)[0])


def carried_edges(first, period, count):
    return first + period * np.arange(count)


def run_sensor(workspace, name="sensor", simulated_window=False):
    """One calibration at the workspace's corner.

    Returns nr, nc, ratio, control_period and reference_period (s, each ring's own period
    before its divider), the window length and the mean of VDDR.
    """
    wave = f"{name}_wave.txt"
    workspace.simulate(name, f"relative delay ratio sensor, {workspace.point}",
                       deck_body(wave, simulated_window))
    data = spicelib.read_wrdata(workspace.folder / wave, ["sckc", "sckr", "ctl", "ref", "vddr"])
    half = workspace.point.vdd / 2
    time_axis = data["time"]
    ring_c = measure.edge_times(time_axis, data["ctl"], half)
    ring_r = measure.edge_times(time_axis, data["ref"], half)
    ring_c, ring_r = ring_c[ring_c > SETTLE], ring_r[ring_r > SETTLE]
    if ring_c.size < MIN_CONTROL_EDGES:
        raise measure.MeasurementError(f"{ring_c.size} control-ring edges, {MIN_CONTROL_EDGES} needed")
    control_period, reference_period = mean_period(ring_c), mean_period(ring_r)

    # both dividers must divide by 8 from their release
    divided_c = measure.edge_times(time_axis, data["sckc"], half)
    divided_r = measure.edge_times(time_axis, data["sckr"], half)
    if divided_r.size >= 2:
        ratio_r = mean_period(divided_r) / reference_period
        if abs(ratio_r - plan.SENSOR_DIVIDE) > 0.05:
            raise measure.MeasurementError(f"the reference divider divides by {ratio_r:.3f}")
    else:
        raise measure.MeasurementError("fewer than two reference divider edges")
    if divided_c.size < 1:
        raise measure.MeasurementError("no control divider edge")

    if simulated_window:
        count = measure.count_ratio(divided_c, divided_r, plan.SENSOR_NC)
    else:
        period_c = plan.SENSOR_DIVIDE * control_period
        period_r = plan.SENSOR_DIVIDE * reference_period
        control = carried_edges(divided_c[0], period_c, plan.SENSOR_NC + 1)
        reference = carried_edges(divided_r[0], period_r, int((control[-1] - divided_r[0]) / period_r) + 2)
        count = measure.count_ratio(control, reference, plan.SENSOR_NC)

    held = time_axis >= SETTLE
    return {
        "nr": count.nr,
        "nc": plan.SENSOR_NC,
        "ratio": count.ratio,
        "control_period": control_period,
        "reference_period": reference_period,
        "window": count.stop - count.start,
        "vddr": float(np.mean(data["vddr"][held])),
    }


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--simulated-window", action="store_true")
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp, vdd=arguments.vdd)
    missing = [name for name in ("ldo", "lsh", "sdiv8", "sring_ctl", "sring_ref") if not present(name)]
    if missing:
        print(f"sensor bench needs netlist/{', '.join(missing)}", file=sys.stderr)
        return 1
    workspace = spicelib.Workspace(spicelib.run_folder("sensor", point), point, cells())
    print(f"sensor bench at {point}", flush=True)
    started = time.process_time()
    try:
        result = run_sensor(workspace, simulated_window=arguments.simulated_window)
    except (spicelib.SimulationError, measure.MeasurementError) as error:
        print(f"sensor bench failed: {error}", file=sys.stderr)
        return 1
    spicelib.figure("nr", result["nr"])
    spicelib.figure("ratio", result["ratio"])
    spicelib.figure("dc_ps", result["control_period"] * 1e12)
    spicelib.figure("dr_ps", result["reference_period"] * 1e12)
    spicelib.figure("window_ns", result["window"] * 1e9)
    spicelib.figure("vddr_v", result["vddr"])
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    inside = plan.NR_RANGE[0] <= result["nr"] <= plan.NR_RANGE[1]
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
