#!/usr/bin/env python3
# ==========================================================================================
# pdiv.py  testbench of the programmable divider
# ==========================================================================================
"""Block testbench of pdiv at one corner: python3 bench/blocks/pdiv.py [--corner ss] [--temp T]."""

import sys
from pathlib import Path
from time import process_time

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure  # noqa: E402

RATIOS = (7, 8, 9, 10, 11, 12)
RATIO_GHZ = 3.0
# the first step is the ratio run above
FREQUENCIES_GHZ = [4.3, 5.0, 6.0, 7.0, 8.0, 10.0]
FMAX_RATIOS = (7, 12)
REQUIRED_GHZ = 4.3
# release in the high and in the low half of a CK cycle, alternately over P
RESET_CYCLES = {0: 2.3, 1: 2.75}
PERIODS = 3
EDGE = 15e-12
STEP_LIMITS = (2e-12, 1e-12, 0.5e-12)
MIN_PHASE_CYCLES = 2


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(ratio, frequency, limit):
    period = 1.0 / frequency
    release = RESET_CYCLES[ratio % 2] * period
    stop = release + (1.5 + PERIODS * ratio) * period
    step = min(period / 50, limit)
    selects = "\n".join(f"Vs{bit}     s{bit}     0      {{{'vdd' if ratio >> bit & 1 else '0'}}}" for bit in range(4))
    return f"""
{spicelib.BENCH_PARTS}

* supplies, select, and reset through a driver pair
Vdd     vdd    0      {{vdd}}
Vbench  vbench 0      {{vdd}}
Vrstb   rstbs  0      pwl(0 0 {release * 1e12:.3f}p 0 {release * 1e12 + 20:.3f}p {{vdd}})
Xrstb   rstbs  rstb   vbench 0     drive
{selects}

* clock through an inverter of the div2 output size
Vcks    ckv    0      pulse({{vdd}} 0 0 {EDGE * 1e12:g}p {EDGE * 1e12:g}p {period / 2 * 1e12 - EDGE * 1e12:.4f}p {period * 1e12:.4f}p)
Rcks    ckv    cks    50
Nckp    ck     cks    vdd    vdd   pmos_lvt l=20n nfin=2
Nckn    ck     cks    0      0     nmos_lvt l=20n nfin=2
Cck     ck     0      {{cwire}}

* divider on its own supply for its power
Vddc    vddc   0      {{vdd}}
Xdiv    vddc 0 ck rstb s0 s1 s2 s3 fb pdiv

* load, a copy of the PFD clock input
Xlf     fb     vdd    0     clockpin

* rshunt as in the loop deck: without it the operating point at ss -40 C can fail
.options method=trap rshunt=1e10
.tran {step * 1e12:.4f}p {stop * 1e12:.3f}p 0 {step * 1e12:.4f}p
.control
run
wrdata pdiv_wave.txt v(ck) v(fb) i(vddc)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def measure_run(wave, ratio, frequency, vdd):
    """Division ratio, first edge, the reasons the run fails, clock-to-FB delay and power."""
    period = 1.0 / frequency
    time = wave["time"]
    release = RESET_CYCLES[ratio % 2] * period
    reasons = []

    if wave["fb"][time < release].max() > 0.1 * vdd:
        reasons.append("FB not held low in reset")
    try:
        clock = measure.edge_times(time, wave["ck"], vdd / 2)
        rises = measure.edge_times(time, wave["fb"], vdd / 2)
        falls = measure.edge_times(time, wave["fb"], vdd / 2, edge="fall")
    except measure.MeasurementError as error:
        return None, None, reasons + [str(error)], None, None
    clock = clock[clock > release]
    if rises.size < PERIODS:
        return None, None, reasons + [f"{rises.size} FB edges"], None, None

    first = int(np.count_nonzero(clock < rises[0]))
    counts = [int(np.count_nonzero((clock > one) & (clock < two))) for one, two in zip(rises, rises[1:])]
    if len(set(counts)) != 1:
        reasons.append(f"input edges an FB period {counts}")
    measured = float(np.mean(counts))
    if measured != ratio:
        reasons.append(f"ratio {measured:g} for P = {ratio}")

    # high and low times in input cycles
    falls = falls[falls > rises[0]]
    high = [np.count_nonzero((clock > rise) & (clock < fall)) for rise, fall in zip(rises, falls)]
    low = [np.count_nonzero((clock > fall) & (clock < rise)) for fall, rise in zip(falls, rises[1:])]
    if min(high + low) < MIN_PHASE_CYCLES:
        reasons.append(f"FB high {min(high)} and low {min(low)} input cycles")
    window = time > rises[0]
    if wave["fb"][window].min() > 0.1 * vdd or wave["fb"][window].max() < 0.9 * vdd:
        reasons.append("FB swing short")

    delay = float(np.mean(rises - clock[np.searchsorted(clock, rises) - 1]))
    span = (time >= rises[0]) & (time <= rises[-1])
    power = -np.trapezoid(wave["idd"][span], time[span]) / (rises[-1] - rises[0]) * vdd
    return measured, first, reasons, delay, power


def main():
    started = process_time()
    point, folder, workspace, arguments = spicelib.block_workspace(
        "dividers", ["pdiv"], options=[("--steps", "fmax search frequencies in GHz, comma separated")])
    steps = [float(ghz) for ghz in arguments.steps.split(",")] if arguments.steps else FREQUENCIES_GHZ
    failures = []

    def run(ratio, ghz):
        workspace.simulate_finer("pdiv", f"pdiv testbench at {point}, P = {ratio}, {ghz:g} GHz",
                                 lambda limit: deck_body(ratio, ghz * 1e9, limit), STEP_LIMITS)
        wave = spicelib.read_wrdata(folder / "pdiv_wave.txt", ["ck", "fb", "idd"])
        return measure_run(wave, ratio, ghz * 1e9, point.vdd)

    # every ratio at the top of the normal input range
    firsts = set()
    passed = {}
    for ratio in RATIOS:
        measured, first, reasons, delay, power = run(ratio, RATIO_GHZ)
        passed[ratio] = not reasons
        spicelib.figure(f"ratio_p{ratio}", measured if measured is not None else 0.0)
        if reasons:
            failures.append(f"P = {ratio} at {RATIO_GHZ:g} GHz: {'; '.join(reasons)}")
        firsts.add(first)
    fixed = len(firsts) == 1 and None not in firsts
    if not fixed:
        failures.append(f"first edge after release varies with P: {sorted(firsts, key=str)}")
    spicelib.figure("ck_to_fb_ps", delay * 1e12 if delay else 0.0)
    spicelib.figure("power_uw_p12_3ghz", power * 1e6 if power else 0.0)
    spicelib.figure("first_edge_cycles", firsts.pop() if fixed else -1)

    # frequency steps at both ends of the range, stopping at the first that fails
    for ratio in FMAX_RATIOS:
        fmax = RATIO_GHZ if passed[ratio] else 0.0
        for ghz in steps if passed[ratio] else []:
            reasons = run(ratio, ghz)[2]
            if reasons:
                print(f"# P = {ratio}, {ghz:g} GHz: {'; '.join(reasons)}")
                break
            fmax = ghz
        spicelib.figure(f"fmax_ghz_p{ratio}", fmax)
        if fmax < REQUIRED_GHZ:
            failures.append(f"fmax {fmax:g} GHz at P = {ratio} below {REQUIRED_GHZ:g} GHz")

    spicelib.figure("bench_cpu_s", process_time() - started + spicelib.child_cpu_seconds())
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
