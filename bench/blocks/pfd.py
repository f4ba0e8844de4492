#!/usr/bin/env python3
# ==========================================================================================
# pfd.py  phase detector testbench: reset pulse, dead zone, widths
# ==========================================================================================
"""Block testbench of pfd at one corner: python3 bench/blocks/pfd.py [--corner ss] [--temp T]."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure  # noqa: E402

TREF = 4e-9
FIRST_EDGE = 2e-9
EN_HIGH = 5e-9
# FB edge minus REF edge of each cycle in ps, None for a missing FB edge
ERRORS_PS = [0, 0, 0, 20, -20, 1, -1, 2, -2, 5, -5, None, None, 0]
EDGE = 15e-12
LOW_CYCLES = 1


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def source_points(edges_high, stop):
    """PWL of a 50 % clock whose rising edges are edges_high (None skips an edge)."""
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges_high):
        if rise is None:
            continue
        fall = rise + TREF / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time * 1e12:.3f}p {{{level:g}*vdd}}" for time, level in points)


def deck_body(stop):
    ref_edges = [FIRST_EDGE + index * TREF for index in range(len(ERRORS_PS))]
    fb_edges = [None if error is None else edge + error * 1e-12 for edge, error in zip(ref_edges, ERRORS_PS)]
    return f"""
{spicelib.BENCH_PARTS}

* supplies
Vdd     vdd    0      {{vdd}}
Vbench  vbench 0      {{vdd}}
Vmid    mid    0      {{0.45*vdd/0.7}}
Ven     en     0      pwl(0 0 {EN_HIGH * 1e12:.0f}p 0 {EN_HIGH * 1e12 + 20:.0f}p {{vdd}})

* clocks through 50 Ohm and driver pairs
Vrefs   refs   0      pwl({source_points(ref_edges, stop)})
Vfbs    fbs    0      pwl({source_points(fb_edges, stop)})
Rrefs   refs   refr   50
Rfbs    fbs    fbr    50
Xrefd   refr   ref    vbench 0     drive
Xfbd    fbr    fb     vbench 0     drive

Xpfd    vdd 0 ref fb en up upb dn dnb pfd

* pump switch gates, the cp's own switches: UP and UPB on 24-fin PMOS, DN and DNB on 16-fin
* NMOS, sources near the current sources' drains and drains at mid-rail
Vsp     sp     0      {{vdd-0.15}}
Vsn     sn     0      0.15
Nlup    mid    up     sp     vdd   pmos_lvt l=20n nfin=24 asej={{jarea(24)}} adej={{jarea(24)}} psej={{jperim(24)}} pdej={{jperim(24)}}
Nlupb   mid    upb    sp     vdd   pmos_lvt l=20n nfin=24 asej={{jarea(24)}} adej={{jarea(24)}} psej={{jperim(24)}} pdej={{jperim(24)}}
Nldn    mid    dn     sn     0     nmos_lvt l=20n nfin=16 asej={{jarea(16)}} adej={{jarea(16)}} psej={{jperim(16)}} pdej={{jperim(16)}}
Nldnb   mid    dnb    sn     0     nmos_lvt l=20n nfin=16 asej={{jarea(16)}} adej={{jarea(16)}} psej={{jperim(16)}} pdej={{jperim(16)}}

.options method=trap
.tran 1p {stop * 1e9:.3f}n 0 1p
.control
run
wrdata pfd_wave.txt v(up) v(upb) v(dn) v(dnb) v(ref) v(fb)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def pulse_width(time, voltage, level, start, stop):
    """Time above level inside [start, stop)."""
    window = (time >= start) & (time < stop)
    high = (voltage[window] > level).astype(float)
    return np.trapezoid(high, time[window])


def area(time, voltage, start, stop):
    window = (time >= start) & (time < stop)
    return np.trapezoid(voltage[window], time[window])


def main():
    started = clock.process_time()
    point, folder, workspace = spicelib.block_workspace("pfd_buf_win", ["pfd"], "pfd")
    vdd = point.vdd
    stop = FIRST_EDGE + len(ERRORS_PS) * TREF

    workspace.simulate("pfd", f"pfd testbench at {point}", deck_body(stop))
    wave = spicelib.read_wrdata(folder / "pfd_wave.txt", ["up", "upb", "dn", "dnb", "ref", "fb"])
    time = wave["time"]
    half = vdd / 2

    # per cycle figures
    cycles = []
    for index, error in enumerate(ERRORS_PS):
        start = FIRST_EDGE + index * TREF - TREF / 4
        stop_cycle = start + TREF
        window = (time >= start) & (time < stop_cycle)
        up_high = wave["up"][window] > half
        dn_high = wave["dn"][window] > half
        overlap = np.trapezoid((up_high & dn_high).astype(float), time[window])
        cycles.append(dict(
            error=error,
            up_width=pulse_width(time, wave["up"], half, start, stop_cycle),
            dn_width=pulse_width(time, wave["dn"], half, start, stop_cycle),
            net=(area(time, wave["up"], start, stop_cycle) - area(time, wave["dn"], start, stop_cycle)) / vdd,
            overlap=overlap,
            up_peak=wave["up"][window].max(), dn_peak=wave["dn"][window].max(),
            upb_min=wave["upb"][window].min(), dnb_min=wave["dnb"][window].min(),
            up_min=wave["up"][window].min(), dn_max=wave["dn"][window].max()))

    failures = []
    enabled = [cycle for index, cycle in enumerate(cycles) if index >= LOW_CYCLES]
    held = cycles[:LOW_CYCLES]
    if any(cycle["up_peak"] > 0.1 * vdd or cycle["dn_peak"] > 0.1 * vdd for cycle in held):
        failures.append("EN low does not hold UP and DN low")

    # the first enabled cycle and a cycle after a missing FB edge are not in lock
    zero = [cycle for previous, cycle in zip(enabled, enabled[1:])
            if cycle["error"] == 0 and previous["error"] is not None]
    reset_pulse = np.mean([cycle["overlap"] for cycle in zero])
    swing = min(min(cycle["up_peak"], cycle["dn_peak"], vdd - cycle["upb_min"], vdd - cycle["dnb_min"])
                for cycle in zero) / vdd
    if swing < 0.9:
        failures.append(f"outputs reach only {swing:.2f} of VDD at zero phase error")

    def by_error(error):
        return [cycle for cycle in enabled if cycle["error"] == error][0]

    offset = np.mean([cycle["net"] for cycle in zero])
    dead_zone = None
    for error in (1, 2, 5):
        gains = [(by_error(sign * error)["net"] - offset) / (sign * error * 1e-12) for sign in (1, -1)]
        if min(gains) >= 0.5:
            dead_zone = 0.0 if error == 1 else float(error)
            break
    if dead_zone is None:
        dead_zone = 20.0
    if dead_zone > 0:
        failures.append(f"dead zone up to {dead_zone:g} ps")

    # FB missing: UP must stay asserted across the REF cycles without an FB edge
    missing = [cycle for cycle in enabled if cycle["error"] is None]
    hold_min = min(cycle["up_min"] for cycle in missing[1:]) / vdd
    if hold_min < 0.9:
        failures.append(f"UP droops to {hold_min:.2f} of VDD while FB is missing")

    # output and complement skew, both edges, at the 20 ps cycle
    lead = by_error(20)
    start = FIRST_EDGE + ERRORS_PS.index(20) * TREF - TREF / 4

    def skew(true, complement):
        rise = [t for t in measure.edge_times(time, wave[true], half, "rise") if t > start][0]
        fall = [t for t in measure.edge_times(time, wave[true], half, "fall") if t > start][0]
        complement_fall = [t for t in measure.edge_times(time, wave[complement], half, "fall") if t > start][0]
        complement_rise = [t for t in measure.edge_times(time, wave[complement], half, "rise") if t > start][0]
        return max((complement_fall - rise, complement_rise - fall), key=abs)

    spicelib.figure("reset_pulse_ps", reset_pulse * 1e12)
    spicelib.figure("dead_zone_ps", dead_zone)
    spicelib.figure("up_width_lead_ps", lead["up_width"] * 1e12)
    spicelib.figure("dn_width_lead_ps", lead["dn_width"] * 1e12)
    lag = by_error(-20)
    spicelib.figure("up_width_lag_ps", lag["up_width"] * 1e12)
    spicelib.figure("dn_width_lag_ps", lag["dn_width"] * 1e12)
    spicelib.figure("swing_min_frac", swing)
    spicelib.figure("gain_1ps", (by_error(1)["net"] - offset) / 1e-12)
    spicelib.figure("offset_ps", offset * 1e12)
    spicelib.figure("up_skew_ps", skew("up", "upb") * 1e12)
    spicelib.figure("dn_skew_ps", skew("dn", "dnb") * 1e12)
    spicelib.figure("hold_min_frac", hold_min)
    spicelib.figure("bench_cpu_s", clock.process_time() - started + spicelib.child_cpu_seconds())

    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
