#!/usr/bin/env python3
# ==========================================================================================
# cp.py  charge pump testbench: current, mismatch, leakage, pulses
# ==========================================================================================
"""Block testbench of cp at one corner: python3 bench/blocks/cp.py [--corner ss] [--temp T]."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402

PRESET_RATIO = 0.642857
WINDOW = (0.37, 0.51)
SWEEP_STEP = 0.01
PERIOD = 4e-9
CYCLES = 5
PULSE_START = 1e-9

MISMATCH_MAX_PCT = 5.0
CHARGE_MIN_PCT = 90.0


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

SUPPLY = """
Vdd     vdd    0      {vdd}
Vbias   bias   0      {vdd}
Xbias   vdd 0 bias ibp ibn bias
"""


# With EN low the pump's amplifier and diode nodes carry no current, and at ff -40 C the
# operating point finds no solution without a shunt. 10 GOhm adds 45 pA at VCTRL.
SHUNT = ".options rshunt=1e10"


def static_body(up, down, enable, gear):
    """Current into VCTRL over the window with UP and DN held."""
    level = {True: "{vdd}", False: "0"}
    return f"""
{SUPPLY}
Ven     en     0      {level[enable]}
Vgear   gear   0      {level[gear]}
Vup     up     0      {level[up]}
Vupb    upb    0      {level[not up]}
Vdn     dn     0      {level[down]}
Vdnb    dnb    0      {level[not down]}
Vctrl   vctrl  0      {{{PRESET_RATIO}*vdd}}
Xcp     vdd 0 up upb dn dnb en gear ibn vctrl cp
{"" if enable else SHUNT}
.control
dc Vctrl {WINDOW[0]} {WINDOW[1] + 1e-6} {SWEEP_STEP}
wrdata static.txt i(Vctrl)
.endc
"""


def driver(name, source, width, active_high):
    """A pulse source with 15 ps edges through two kit inverters, as the PFD drives it."""
    idle, busy = ("0", "{vdd}") if active_high else ("{vdd}", "0")
    if width is None:
        stimulus = f"V{name}s  {name}s  0  {idle}"
    else:
        stimulus = (f"V{name}s  {name}s  0  pulse({idle} {busy} {PULSE_START} 15p 15p "
                    f"{width - 15e-12:.4g} {PERIOD})")
    return f"""{stimulus}
N{name}p1  {name}i  {name}s  vdd  vdd  pmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
N{name}n1  {name}i  {name}s  0    0    nmos_lvt l=20n nfin=4 asej={{jarea(4)}} adej={{jarea(4)}} psej={{jperim(4)}} pdej={{jperim(4)}}
N{name}p2  {source}  {name}i  vdd  vdd  pmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
N{name}n2  {source}  {name}i  0    0    nmos_lvt l=20n nfin=8 asej={{jarea(8)}} adej={{jarea(8)}} psej={{jperim(8)}} pdej={{jperim(8)}}
C{name}i   {name}i  0  {{cwire}}"""


def pulse_body(up_width, down_width):
    stop = PULSE_START + CYCLES * PERIOD
    return f"""
{SUPPLY}
Ven     en     0      {{vdd}}
Vgear   gear   0      0
{driver("up", "up", up_width, True)}
{driver("upb", "upb", up_width, False)}
{driver("dn", "dn", down_width, True)}
{driver("dnb", "dnb", down_width, False)}
Vctrl   vctrl  0      {{{PRESET_RATIO}*vdd}}
Xcp     vdd 0 up upb dn dnb en gear ibn vctrl cp
.options method=trap
.tran 1p {stop:.4g} 0 1p
.control
run
wrdata pulse.txt i(Vctrl) v(up) v(dn)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def sweep(workspace, name, up, down, enable=True, gear=False):
    """Current into VCTRL (A) at each VCTRL of the window."""
    workspace.simulate(name, f"cp static {name}", static_body(up, down, enable, gear))
    data = spicelib.read_wrdata(workspace.folder / "static.txt", ["current"])
    return data["time"], data["current"]


def widths(time, voltage, level):
    """Widths of the high pulses of a waveform at a level."""
    above = voltage > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]

    def cross(index):
        return time[index] + (level - voltage[index]) / (voltage[index + 1] - voltage[index]) * \
            (time[index + 1] - time[index])
    rise_times, fall_times = cross(rises), cross(falls)
    return np.array([fall_times[fall_times > start][0] - start for start in rise_times
                     if np.any(fall_times > start)])


def charge_per_cycle(workspace, name, up_width, down_width, vdd):
    """Mean charge into VCTRL per cycle over the last three cycles, and the UP width."""
    workspace.simulate(name, f"cp pulses {name}", pulse_body(up_width, down_width))
    data = spicelib.read_wrdata(workspace.folder / "pulse.txt", ["current", "up", "down"])
    time = data["time"]
    stop = PULSE_START + CYCLES * PERIOD
    if time[-1] < stop - 1e-12:
        raise spicelib.SimulationError(f"{name} stopped at {time[-1] * 1e9:.3f} ns")
    start = stop - 3 * PERIOD
    window = time >= start - PERIOD / 4
    shifted = (time >= start - PERIOD / 4) & (time < stop - PERIOD / 4)
    current = data["current"]
    charge = np.trapezoid(current[shifted], time[shifted]) / 3
    up_widths = widths(time[window], data["up"][window], 0.5 * vdd)
    return charge, (np.mean(up_widths) if len(up_widths) else 0.0)


def main():
    started = clock.process_time()
    point, _, workspace = spicelib.block_workspace("bias_cp_lpf", ["bias", "cp"], "cp")
    vdd = point.vdd

    # nominal units merged, since the pump's one-fin units would double the transients' cost
    merged = workspace.folder / "cells_merged.spice"
    merged.write_text(spicelib.merge_parallel(Path(workspace.netlist).read_text()))
    workspace.netlist = merged

    # static currents over the window
    vctrl, up = sweep(workspace, "cp_up", True, False)
    _, down = sweep(workspace, "cp_dn", False, True)
    _, up_gear = sweep(workspace, "cp_up_gear", True, False, gear=True)
    _, down_gear = sweep(workspace, "cp_dn_gear", False, True, gear=True)
    middle = PRESET_RATIO * vdd
    icp_up = np.interp(middle, vctrl, up)
    icp_down = -np.interp(middle, vctrl, down)
    icp = 0.5 * (icp_up + icp_down)
    mismatch = np.max(np.abs(up + down) / (0.5 * (up - down))) * 100
    mismatch_gear = np.max(np.abs(up_gear + down_gear) / (0.5 * (up_gear - down_gear))) * 100
    gear_ratio = np.interp(middle, vctrl, up_gear - down_gear) / np.interp(middle, vctrl, up - down)

    # leakage with the pump off (PFD in reset) and with the pump idle
    failures = []
    _, idle = sweep(workspace, "cp_idle", False, False)
    leakage_idle = idle[np.argmax(np.abs(idle))]
    leakage = abs(leakage_idle)
    try:
        _, off = sweep(workspace, "cp_off", False, False, enable=False)
        leakage = max(leakage, np.max(np.abs(off)))
    except spicelib.SimulationError as error:
        failures.append(f"pump-off sweep: {error}")

    # narrow pulses
    both, _ = charge_per_cycle(workspace, "cp_both40", 40e-12, 40e-12, vdd)
    short, short_width = charge_per_cycle(workspace, "cp_up40", 40e-12, None, vdd)
    long, long_width = charge_per_cycle(workspace, "cp_up100", 100e-12, None, vdd)

    spicelib.figure("icp_up_ua", icp_up * 1e6)
    spicelib.figure("icp_dn_ua", icp_down * 1e6)
    spicelib.figure("mismatch_pct_max", mismatch)
    spicelib.figure("mismatch_gear_pct_max", mismatch_gear)
    spicelib.figure("gear_ratio", gear_ratio)
    spicelib.figure("leakage_na", leakage * 1e9)
    spicelib.figure("leakage_idle_na", leakage_idle * 1e9)
    spicelib.figure("pulse_both40_net_fc", both * 1e15)
    spicelib.figure("pulse_up40_width_ps", short_width * 1e12)
    spicelib.figure("pulse_up40_charge_pct", short / (icp_up * short_width) * 100)
    spicelib.figure("pulse_up100_width_ps", long_width * 1e12)
    spicelib.figure("pulse_up100_charge_pct", long / (icp_up * long_width) * 100)
    spicelib.figure("bench_cpu_s", clock.process_time() - started + spicelib.child_cpu_seconds())

    if mismatch > MISMATCH_MAX_PCT:
        failures.append(f"UP/DN mismatch {mismatch:.2f} %")
    if short / (icp_up * short_width) * 100 < CHARGE_MIN_PCT:
        failures.append("40 ps pulse delivers too little charge")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
