#!/usr/bin/env python3
# ==========================================================================================
# pump_offset.py  PFD and pump net charge at zero phase error
# ==========================================================================================
"""Block testbench of pfd and cp together: python3 bench/blocks/pump_offset.py [--corner ss] [--temp T]."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

TREF = 1 / plan.FREF_HZ
EDGE = 20e-12
FIRST_EDGE = 6e-9
ZERO_CYCLES = 6
STEP_CYCLES = 5
STEP = 30e-12
MEASURED_CYCLES = 4
HOLD_FARAD = 1e-9
TIME_STEP = 1e-12


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------
# REF, FB and the logic levels reach the PFD and pump from a 50 ohm source through the
# kit-size drivers on a bench supply.


def reference_edges():
    return [FIRST_EDGE + index * TREF for index in range(ZERO_CYCLES + STEP_CYCLES)]


def feedback_edges():
    """FB edges on REF's for the first cycles, then late by STEP so that UP is wider."""
    return [edge + (STEP if index >= ZERO_CYCLES else 0.0) for index, edge in enumerate(reference_edges())]


def clock_source(name, edges, stop):
    """A 50 % clock with the given rising edges, from 50 ohm into a driver pair."""
    points = [(0.0, "0")]
    for rise in edges:
        fall = rise + TREF / 2
        points += [(rise, "0"), (rise + EDGE, "vdd"), (fall, "vdd"), (fall + EDGE, "0")]
    points.append((stop, "0"))
    text = " ".join(f"{when * 1e12:.3f}p {{{level}}}" for when, level in points)
    return f"v{name}src {name}src 0 pwl({text})\nr{name}src {name}src {name}in 50\nx{name}drv {name}in {name} vddb 0 drive"


def deck_body(stop):
    return f"""
{spicelib.BENCH_PARTS}
vddb    vddb   0      {{vdd}}
vdd     vdd    0      {{vdd}}

* logic levels
ven     ens    0      {{vdd}}
xendrv  ens    en     vddb   0      drive
vgear   gears  0      0
xgeardrv gears gear   vddb   0      drive
* CPEN is high from the operating point, because the pump's replica loop takes about 80 ns
* at tt to settle after an enable edge.
vcpen   cpens  0      {{vdd}}
xcpendrv cpens cpen   vddb   0      drive

{clock_source("ref", reference_edges(), stop)}
{clock_source("fb", feedback_edges(), stop)}

xbias   vdd 0 en ibp ibn bias
xpfd    vdd 0 ref fb cpen up upb dn dnb pfd
xcp     vdd 0 up upb dn dnb cpen gear ibn vctrl cp
cwup    up     0      {{cwire}}
cwupb   upb    0      {{cwire}}
cwdn    dn     0      {{cwire}}
cwdnb   dnb    0      {{cwire}}

* filter stand-in, held at VPRESET, with an ammeter for the pump's charge
vcharge vctrl  hold   0
chold   hold   0      {HOLD_FARAD:g}
.ic v(vctrl)={{{plan.VPRESET_RATIO:.6f}*vdd}} v(hold)={{{plan.VPRESET_RATIO:.6f}*vdd}}

.options method=trap
.tran {TIME_STEP:g} {stop:.6e} 0 {TIME_STEP:g}
.control
run
wrdata pump.txt i(vcharge) v(ref) v(fb) v(up) v(dn) v(vctrl)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def cycle_charges(time, current, edges, period):
    """Charge of each reference cycle, from a quarter period before its edge to three after."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size or not np.all(np.isfinite(current)):
        raise measure.MeasurementError("current waveform missing or garbled")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time runs backwards in the current waveform")
    charges = []
    for edge in edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if start < time[0] or stop > time[-1]:
            raise measure.MeasurementError(f"cycle at {edge * 1e9:.3f} ns is outside the run")
        inside = (time > start) & (time < stop)
        span = np.concatenate([[start], time[inside], [stop]])
        values = np.concatenate([[np.interp(start, time, current)], current[inside],
                                 [np.interp(stop, time, current)]])
        charges.append(np.trapezoid(values, span))
    return np.array(charges)


def offset_figures(charges):
    """Net charge at zero phase error, gain and the phase offset at which the net is zero.

    The offset is FB minus REF, as the loop bench counts phase error: a net charge into
    VCTRL is cancelled in lock by FB leading REF.
    """
    zero = charges[ZERO_CYCLES - MEASURED_CYCLES:ZERO_CYCLES]
    late = charges[-MEASURED_CYCLES:]
    gain = (np.mean(late) - np.mean(zero)) / STEP
    if not gain > 0:
        raise measure.MeasurementError(f"charge does not rise with FB late (gain {gain * 1e6:.3g} uA)")
    return {
        "net_charge_fc": np.mean(zero) * 1e15,
        "net_charge_spread_fc": np.ptp(zero) * 1e15,
        "gain_ua": gain * 1e6,
        "static_offset_ps": -np.mean(zero) / gain * 1e12,
    }


def main():
    started = clock.process_time()
    point, folder, workspace = spicelib.block_workspace("bias_cp_lpf", ["bias", "pfd", "cp"], "pump_offset")

    # nominal units merged, since the pump's one-fin units would double the transients' cost
    merged = workspace.folder / "cells_merged.spice"
    merged.write_text(spicelib.merge_parallel(Path(workspace.netlist).read_text()))
    workspace.netlist = merged
    stop = reference_edges()[-1] + TREF
    workspace.simulate("pump", f"pfd and cp at zero phase error, {point}", deck_body(stop))
    wave = spicelib.read_wrdata(folder / "pump.txt", ["current", "ref", "fb", "up", "dn", "vctrl"])
    time = wave["time"]
    if time[-1] < stop - 1e-12:
        raise spicelib.SimulationError(f"pump run stopped at {time[-1] * 1e9:.3f} ns")

    # cycles from the driven REF edges, checked against the simulated ones
    ref = measure.edge_times(time, wave["ref"], point.vdd / 2)
    fb = measure.edge_times(time, wave["fb"], point.vdd / 2)
    if ref.size != len(reference_edges()) or fb.size != ref.size:
        raise measure.MeasurementError(f"{ref.size} REF and {fb.size} FB edges, {len(reference_edges())} driven")
    skew = fb[:ZERO_CYCLES] - ref[:ZERO_CYCLES]
    figures = offset_figures(cycle_charges(time, wave["current"], ref, TREF))

    spicelib.figure("edge_skew_ps", float(np.max(np.abs(skew))) * 1e12)
    for name, value in figures.items():
        spicelib.figure(name, value)
    spicelib.figure("vctrl_v", float(wave["vctrl"][-1]))
    spicelib.figure("bench_cpu_s", clock.process_time() - started + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
