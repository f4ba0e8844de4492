#!/usr/bin/env python3
# ==========================================================================================
# ldo.py  regulator testbench: error, dropout, loop, noise, step
# ==========================================================================================
"""Block testbench of ldo, or of sldo with --cell sldo: python3 bench/blocks/ldo.py [--corner ss] [--temp T]."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402

PRESET_RATIO = 0.642857
# The ring draws 0.31 mA (ss -40 C at VLO) to 1.88 mA (ff -40 C at VHI) over every code
# (ring bench through the ldo), so the ring loads span that range at every corner.
RING_LOADS_MA = [0.3, 0.8, 1.3, 1.9]
HEAVY_MA = 2.0
STOPPED_MA = 0.0
SENSOR_MA = 0.02
LIGHT_LOADS_MA = [STOPPED_MA, SENSOR_MA]
DROPOUT_LOSS_MV = 10.0
DROPOUT_START = 0.35
DROPOUT_STEP = 2.5e-3
LOAD_STEP_MA = 0.02
LOAD_RAMP = 0.2
STEP_MV = 10.0

BW_MIN_MHZ = 100.0
PM_MIN_DEG = 45.0
NOISE_MAX_NV = 3.5
DROPOUT_MAX_MV = 120.0
ERROR_MAX_MV = 10.0
LIGHT_ERROR_MAX_MV = 5.0

# Sensor regulator. Both sensor rings draw 15 uA at ss 125 C, 22 uA at tt 27 C and 34 uA at
# ff 125 C from VDDR (enable bench), and the loads judged are 0.8, 1 and 1.25 times that.
SENSOR_LOAD_MA = {"ss": 0.015, "tt": 0.022, "ff": 0.034}
SENSOR_LOAD_SPREAD = (0.8, 1.0, 1.25)
SENSOR_SWEEP_STEP_MA = 0.001
SENSOR_ERROR_MAX_MV = 1.0


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def bias_text(use_cell):
    """IBN from the bias cell when it exists, else 10 uA scaled as the bias cell scales it."""
    if use_cell:
        return "Xbias   vdd 0 vdd ibp ibn bias\n"
    return ("Ibias   vdd ibn {10u*vdd/0.7/rspread}\n"
            "Nbias   ibn ibn 0 0 nmos_lvt l=40n nfin=4\n")


def open_loop_cell(netlist, cell="ldo"):
    """The regulator subcircuit with the feedback gates moved to a port FB, to break the loop."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", netlist)
    if not match:
        raise spicelib.SimulationError(f"no {cell} subcircuit in the netlist")
    text = match.group(0)
    text, count = re.subn(r"(?im)^(Nfb\w*\s+\S+\s+)VREG\b", r"\1FB", text)
    if count < 16:
        raise spicelib.SimulationError(f"{count} feedback devices found in {cell}, 16 or more expected")
    text = re.sub(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", rf".subckt {cell}_open \1 FB", text, count=1)
    return re.sub(r"(?im)^\.ends\b.*$", f".ends {cell}_open", text)


def supplies(vref, use_cell, enable="{vdd}"):
    # At ss and tt -40 C the operating point fails in the bias cell's enable inverter
    # without the shunt and the hint, and the start-up switch leaves a floating node.
    return f"""
Vdd     vdd    0      {{vdd}}
Ven     en     0      {enable}
Vref    ref    0      {vref:.5f} ac 1
{bias_text(use_cell)}
.nodeset v(vreg)={vref:.5f}{" v(xbias.enb)=0" if use_cell else ""}
.options rshunt=1e10
"""


def ring_load(current_ma, vref):
    """The ring's incremental conductance (2 I / V) less a source, drawing I at VREF; both noiseless."""
    conductance = 2 * current_ma * 1e-3 / vref
    return (f"Iload   vreg   0      {current_ma * 1e-3 - conductance * vref:.6g}\n"
            f"Gload   vreg   0      vreg 0 {conductance:.6g}\n")


def dc_body(vref, use_cell, vdd):
    """Load points by a load sweep, then the dropout sweep at the heavy load.

    At ss -40 C a fresh operating point at 2 mA is not found, so both reach 2 mA by
    continuation from no load. The second sweep runs a ramp that first raises the load
    at DROPOUT_START and then raises VREF from there in the steps of the dropout sweep.
    """
    heavy = HEAVY_MA * 1e-3
    start = DROPOUT_START - vref
    return supplies(vref, use_cell).replace("Vref    ref    0", "Vref    refdc  0") + f"""
Vsense  vdd    vddl   0
Xldo    vddl 0 en ref vreg ibn ldo
Iload   vreg   0      0
Vramp   ramp   0      {-2 * LOAD_RAMP}
Bstep   ref    refdc  V = v(ramp) < {-LOAD_RAMP} ? 0 : (v(ramp) < 0 ? {start:.6f} : {start:.6f} + v(ramp))
Bload   vreg   0      I = v(ramp) < {-LOAD_RAMP} ? 0 :
+                         (v(ramp) < 0 ? {heavy:g} * (1 + v(ramp) / {LOAD_RAMP}) : {heavy:g})

.control
dc iload 0 {heavy:g} {LOAD_STEP_MA * 1e-3:g}
wrdata loads.txt v(vreg) vsense#branch
dc vramp {-LOAD_RAMP} {vdd - 0.03 - DROPOUT_START + 1e-6:.6f} {DROPOUT_STEP:g}
wrdata dropout.txt v(ref) v(vreg)
alter ven dc = 0
op
echo "off_current = $&vsense#branch"
.endc
"""


def ac_body(netlist, vref, load_ma, use_cell, cell="ldo"):
    return spicelib.merge_parallel(open_loop_cell(netlist, cell)) + supplies(vref, use_cell) + ring_load(load_ma, vref) + f"""
Xldo    vdd 0 en ref vreg ibn fb {cell}_open
Vinj    fb     vreg   0 ac 0

.control
ac dec 40 10k 20g
wrdata closed.txt v(vreg)
alter vref acmag = 0
alter vinj acmag = 1
ac dec 40 10k 20g
wrdata loop.txt v(vreg) v(fb)
.endc
"""


def sensor_loads(process):
    """No load, then the sensor rings' load of the process and its spread, on the sweep's grid."""
    if process not in SENSOR_LOAD_MA:
        raise spicelib.SimulationError(f"no sensor load for process {process!r}")
    return [0.0] + [round(SENSOR_LOAD_MA[process] * factor, 3) for factor in SENSOR_LOAD_SPREAD]


def sensor_dc_body(vref, use_cell, top_ma):
    top = top_ma * 1e-3
    return supplies(vref, use_cell) + f"""
Xsldo   vdd 0 en ref vreg ibn sldo
Iload   vreg   0      0

.control
dc iload 0 {top:g} {SENSOR_SWEEP_STEP_MA * 1e-3:g}
wrdata sensor_loads.txt v(vreg)
.endc
"""


def noise_body(vref, load_ma, use_cell):
    # the default sparse solver is kept here, because KLU breaks .noise
    return supplies(vref, use_cell) + ring_load(load_ma, vref) + """
Xldo    vdd 0 en ref vreg ibn ldo

.control
noise v(vreg) vref dec 50 1meg 125meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
echo "noise_total = $&onoise_total"
.endc
"""


def step_body(vref, use_cell, load_text, stop_ns):
    step = STEP_MV * 1e-3
    return supplies(vref, use_cell).replace(f"{vref:.5f} ac 1", f"pwl(0 {vref:.5f} 6n {vref:.5f} 6.1n {vref + step:.5f})") + f"""
Xldo    vdd 0 en ref vreg ibn ldo
{load_text}
.ic v(vreg)={vref:.5f}
.tran 1p {stop_ns:g}n

.control
run
wrdata step.txt v(vreg) v(ref)
.endc
"""


def device_load(vco_exists):
    """The ring at a mid code for the step, else a resistor that draws 1 mA at VPRESET."""
    if vco_exists:
        return ("Xvco    vreg 0 en 0 0 0 0 vdd p0 p1 p2 vco\n"
                "Cp0     p0 0 {cwire}\nCp1     p1 0 {cwire}\nCp2     p2 0 {cwire}\n"), "vco cell, code 16"
    return "Rload   vreg 0 {450*rspread}\n", "resistor"


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def points(path, loads=None, columns=4):
    """(load in mA, VREG, last column) at each listed load, from a load sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise spicelib.SimulationError(f"{path} is not a load sweep of VREG and supply current")
    found = []
    for load in loads or LIGHT_LOADS_MA + RING_LOADS_MA + [HEAVY_MA]:
        row = np.argmin(np.abs(data[:, 0] - load * 1e-3))
        if abs(data[row, 0] - load * 1e-3) > 1e-9:
            raise spicelib.SimulationError(f"the load sweep has no point at {load:g} mA")
        found.append((load, data[row, 1], data[row, -1]))
    return found


def dropout(path, vdd, offset):
    """VDD - VREG at the highest VREF where VREG is within the loss of VREF plus its offset.

    Only the part of the ramp at the heavy load (ramp at 0 or above) is read.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise spicelib.SimulationError(f"{path} is not a ramp of VREF and VREG")
    held_load = data[:, 0] > -1e-9
    vref, vreg = data[held_load, 1], data[held_load, 3]
    held = np.nonzero(vreg - vref - offset > -DROPOUT_LOSS_MV * 1e-3)[0]
    if held.size == 0 or held[0] != 0:
        raise spicelib.SimulationError("VREG does not follow VREF at the bottom of the sweep")
    last = held[np.nonzero(np.diff(np.append(held, -1)) != 1)[0][0]]
    return vdd - vreg[last], vref[last]


def complex_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    frequency = data[:, 0]
    values = [data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index] for index in range(count)]
    return frequency, values


def closed_loop(path):
    frequency, (gain,) = complex_columns(path, 1)
    magnitude = np.abs(gain) / abs(gain[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise spicelib.SimulationError("closed loop never falls 3 dB")
    index = below[0]
    bandwidth = np.exp(np.interp(np.log(1 / np.sqrt(2)), np.log(magnitude[index - 1:index + 1][::-1]),
                                 np.log(frequency[index - 1:index + 1][::-1])))
    peaking = 20 * np.log10(magnitude.max())
    return bandwidth, peaking


def loop_gain(path):
    frequency, (vreg, fb) = complex_columns(path, 2)
    gain = -vreg / fb
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise spicelib.SimulationError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz")
    index = np.nonzero(magnitude < 1)[0]
    if index.size == 0:
        raise spicelib.SimulationError("loop gain never crosses unity")
    index = index[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    crossing = np.exp(np.interp(0.0, np.log(magnitude[index - 1:index + 1][::-1]),
                                np.log(frequency[index - 1:index + 1][::-1])))
    angle = np.interp(np.log(crossing), np.log(frequency), phase)
    return crossing, 180.0 + np.degrees(angle), 20 * np.log10(magnitude[0])


def noise(path):
    data = np.loadtxt(path, ndmin=2)
    frequency, density = data[:, 0], data[:, 1]
    at = {mhz: float(np.exp(np.interp(np.log(mhz * 1e6), np.log(frequency), np.log(density)))) for mhz in (1, 10, 100)}
    rms = float(np.sqrt(np.trapezoid(density ** 2, frequency)))
    return at, rms, float(density.max())


def step_response(path, vref):
    wave = spicelib.read_wrdata(path, ["vreg", "ref"])
    time, vreg = wave["time"], wave["vreg"]
    before = vreg[(time > 4e-9) & (time < 6e-9)].mean()
    after = vreg[time > time[-1] - 2e-9].mean()
    rise = after - before
    if rise < 0.5 * STEP_MV * 1e-3:
        raise spicelib.SimulationError(f"VREG moved {rise * 1e3:.2f} mV on a {STEP_MV:g} mV step")
    window = time > 6e-9
    overshoot = 100 * (vreg[window].max() - after) / rise
    outside = np.nonzero(window & (np.abs(vreg - after) > 0.1 * rise))[0]
    settle = time[outside[-1]] - 6e-9 if outside.size else 0.0
    ripple = np.ptp(vreg[time > time[-1] - 2e-9])
    return overshoot, settle, ripple


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------

def sensor_main(point, started):
    """Error and loop of the sensor regulator at the sensor rings' loads."""
    folder = spicelib.run_folder("sldo", point)
    workspace = spicelib.Workspace(folder, point, cells=["sldo", "bias"])
    netlist = Path(workspace.netlist).read_text()
    vpreset = PRESET_RATIO * point.vdd
    print(f"# {point}, sldo, IBN from the bias cell")

    loads = sensor_loads(point.process)
    workspace.simulate("sldo_dc", f"sldo operating points at {point}", sensor_dc_body(vpreset, True, loads[-1]))
    table = points(folder / "sensor_loads.txt", loads, columns=2)
    errors = {load: (vreg - vpreset) * 1e3 for load, vreg, _ in table}
    print("# error at " + ", ".join(f"{load:g} mA {errors[load]:+.3f} mV" for load in errors))
    running = [errors[load] for load in loads if load > 0]
    spicelib.figure("vddr_error_mv", max(running, key=abs))
    spicelib.figure("vddr_error_stopped_mv", errors[0.0])

    margins, bandwidths = [], []
    for load in loads[1:]:
        workspace.simulate("sldo_ac", f"sldo loop at {point}, {load:g} mA",
                           ac_body(netlist, vpreset, load, True, "sldo"))
        crossing, margin, low = loop_gain(folder / "loop.txt")
        bandwidth, peaking = closed_loop(folder / "closed.txt")
        print(f"# {load:g} mA: loop gain {low:.1f} dB, crossing {crossing / 1e6:.2f} MHz, "
              f"margin {margin:.1f} deg, closed loop {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
        margins.append(margin)
        bandwidths.append(bandwidth)
    spicelib.figure("vddr_bw_mhz", min(bandwidths) / 1e6)
    spicelib.figure("vddr_phase_margin_deg", min(margins))
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())

    failures = [f"VDDR {error:+.2f} mV at a sensor load" for error in running if abs(error) > SENSOR_ERROR_MAX_MV]
    if min(margins) < PM_MIN_DEG:
        failures.append(f"phase margin {min(margins):.0f} deg")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    started = time.process_time()
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cell", choices=("ldo", "sldo"), default="ldo")
    arguments = parser.parse_args()
    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    if arguments.cell == "sldo":
        return sensor_main(point, started)
    root = spicelib.ROOT / "netlist"
    use_bias = (root / "bias.sp").exists()
    use_vco = (root / "vco.sp").exists()
    cells = ["ldo"] + (["bias"] if use_bias else []) + (["vco"] if use_vco else [])
    folder = spicelib.run_folder("ldo", point)
    workspace = spicelib.Workspace(folder, point, cells=cells)
    netlist = Path(workspace.netlist).read_text()

    # The regulator holds hundreds of repeated units, which m= merges exactly on kit devices.
    workspace.netlist = folder / "cells_merged.spice"
    workspace.netlist.write_text(spicelib.merge_parallel(netlist))
    vpreset = PRESET_RATIO * point.vdd
    failures = []
    print(f"# {point}, IBN from {'the bias cell' if use_bias else 'a bench source'}")

    # operating points and dropout
    log = workspace.simulate("ldo_dc", f"ldo operating points at {point}", dc_body(vpreset, use_bias, point.vdd))
    table = points(folder / "loads.txt")
    errors = {load: (vreg - vpreset) * 1e3 for load, vreg, _ in table}
    ring_errors = [errors[load] for load in RING_LOADS_MA]
    dc_error = max(ring_errors, key=abs)
    print("# error at " + ", ".join(f"{load:g} mA {errors[load]:+.2f} mV" for load in errors))
    quiescent = {load: (current - load * 1e-3) * 1e6 for load, _, current in table}
    drop, drop_vref = dropout(folder / "dropout.txt", point.vdd, errors[HEAVY_MA] * 1e-3)
    off = spicelib.measures(log, "off_current")["off_current"]
    spicelib.figure("dc_error_mv", dc_error)
    spicelib.figure("dc_error_stopped_mv", errors[STOPPED_MA])
    spicelib.figure("dc_error_light_mv", errors[SENSOR_MA])
    spicelib.figure("dc_error_2ma_mv", errors[HEAVY_MA])
    spicelib.figure("dropout_mv", drop * 1e3)
    spicelib.figure("dropout_vref_v", drop_vref)
    spicelib.figure("ua", quiescent[0.8])
    spicelib.figure("off_ua", off * 1e6)

    # loop gain and closed-loop bandwidth over the loads
    bandwidths, margins = [], []
    for load in LIGHT_LOADS_MA + RING_LOADS_MA + [HEAVY_MA]:
        workspace.simulate("ldo_ac", f"ldo loop at {point}, {load:g} mA", ac_body(netlist, vpreset, load, use_bias))
        crossing, margin, low = loop_gain(folder / "loop.txt")
        bandwidth, peaking = closed_loop(folder / "closed.txt")
        print(f"# {load:g} mA: loop gain {low:.1f} dB, crossing {crossing / 1e6:.1f} MHz, "
              f"margin {margin:.1f} deg, closed loop {bandwidth / 1e6:.1f} MHz, peaking {peaking:.2f} dB")
        margins.append(margin)
        if load in RING_LOADS_MA:
            bandwidths.append(bandwidth)
    spicelib.figure("bw_mhz", min(bandwidths) / 1e6)
    spicelib.figure("phase_margin_deg", min(margins))

    # noise at the nominal ring load
    workspace.simulate("ldo_noise", f"ldo noise at {point}", noise_body(vpreset, 1.0, use_bias))
    at, rms, peak = noise(folder / "noise.txt")
    for mhz, value in at.items():
        spicelib.figure(f"noise_nv_rthz_{mhz}mhz", value * 1e9)
    spicelib.figure("noise_nv_rthz_max", peak * 1e9)
    spicelib.figure("noise_rms_uv", rms * 1e6)

    # VREF step into a device-level load
    load_text, load_name = device_load(use_vco)
    print(f"# step load: {load_name}")
    workspace.simulate("ldo_step", f"ldo step at {point}", step_body(vpreset, use_bias, load_text, 16))
    overshoot, settle, ripple = step_response(folder / "step.txt", vpreset)
    spicelib.figure("step_overshoot_pct", overshoot)
    spicelib.figure("step_settle_ns", settle * 1e9)
    spicelib.figure("ripple_mv", ripple * 1e3)
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())

    if abs(dc_error) > ERROR_MAX_MV:
        failures.append(f"error {dc_error:.1f} mV at a ring load")
    for load in LIGHT_LOADS_MA:
        if abs(errors[load]) > LIGHT_ERROR_MAX_MV:
            failures.append(f"error {errors[load]:.1f} mV at {load:g} mA")
    if drop * 1e3 > DROPOUT_MAX_MV:
        failures.append(f"dropout {drop * 1e3:.0f} mV at {HEAVY_MA:g} mA")
    if min(bandwidths) < BW_MIN_MHZ * 1e6:
        failures.append(f"bandwidth {min(bandwidths) / 1e6:.0f} MHz")
    if min(margins) < PM_MIN_DEG:
        failures.append(f"phase margin {min(margins):.0f} deg")
    if peak * 1e9 > NOISE_MAX_NV:
        failures.append(f"noise {peak * 1e9:.2f} nV/rtHz")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
