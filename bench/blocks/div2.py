#!/usr/bin/env python3
# ==========================================================================================
# div2.py  testbench of the divide-by-two
# ==========================================================================================
"""Block testbench of div2 at one corner: python3 bench/blocks/div2.py [--corner ss] [--temp T]."""

import sys
from pathlib import Path
from time import process_time

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure  # noqa: E402

FREQUENCIES_GHZ = [1.0, 3.5, 6.0, 7.0, 8.0, 8.5, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 16.0, 18.0, 20.0]
REQUIRED_GHZ = 8.5
LOW_GHZ = 1.0
NOMINAL_GHZ = 6.0
RESET_CYCLES = 3.3
CYCLES = 20
SETTLE_CYCLES = 4
EDGE = 15e-12
STEP_LIMITS = (2e-12, 1e-12, 0.5e-12)


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(frequency, limit):
    period = 1.0 / frequency
    release = RESET_CYCLES * period
    stop = CYCLES * period
    step = min(period / 50, limit)
    return f"""
{spicelib.BENCH_PARTS}

* supplies, and reset through a driver pair
Vdd     vdd    0      {{vdd}}
Vbench  vbench 0      {{vdd}}
Vrstb   rstbs  0      pwl(0 0 {release * 1e12:.3f}p 0 {release * 1e12 + 20:.3f}p {{vdd}})
Xrstb   rstbs  rstb   vbench 0     drive

* clock through a kit-sized inverter, as the level restorer drives it
Vcks    ckv    0      pulse(0 {{vdd}} 0 {EDGE * 1e12:g}p {EDGE * 1e12:g}p {period / 2 * 1e12 - EDGE * 1e12:.4f}p {period * 1e12:.4f}p)
Rcks    ckv    cks    50
Nckp    ck     cks    vdd    vdd   pmos_lvt l=20n nfin=4
Nckn    ck     cks    0      0     nmos_lvt l=20n nfin=4
Cck     ck     0      {{cwire}}

* divider on its own supply for its power
Vddc    vddc   0      {{vdd}}
Xdiv    vddc 0 ck rstb q qb div2

* loads, copies of the pdiv clock input
Xlq     q      vdd    0     clockpin
Xlb     qb     vdd    0     clockpin

* rshunt as in the loop deck: without it the operating point at ss -40 C can fail
.options method=trap rshunt=1e10
.tran {step * 1e12:.4f}p {stop * 1e12:.3f}p 0 {step * 1e12:.4f}p
.control
run
wrdata div2_wave.txt v(ck) v(q) v(qb) v(rstb) i(vddc)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def check(wave, frequency, vdd):
    """Reasons this run does not divide by two, clock-to-Q delay and supply power."""
    period = 1.0 / frequency
    time = wave["time"]
    release = RESET_CYCLES * period
    reasons = []

    held = time < release
    if wave["q"][held].max() > 0.1 * vdd:
        reasons.append("Q not held low in reset")

    try:
        clock = measure.edge_times(time, wave["ck"], vdd / 2)
        rises = measure.edge_times(time, wave["q"], vdd / 2)
    except measure.MeasurementError as error:
        return reasons + [str(error)], None, None
    rises = rises[rises > release + SETTLE_CYCLES * period]
    if rises.size < 4:
        return reasons + [f"{rises.size} Q edges after settling"], None, None
    counts = [np.count_nonzero((clock > first) & (clock <= second)) for first, second in zip(rises, rises[1:])]
    if any(count != 2 for count in counts):
        reasons.append(f"input edges a Q period {sorted(set(counts))}")

    window = time > rises[0]
    for name in ("q", "qb"):
        if wave[name][window].min() > 0.1 * vdd or wave[name][window].max() < 0.9 * vdd:
            reasons.append(f"{name.upper()} swing short")

    # delay from the CK edge before each Q edge, power over whole Q periods
    edges = np.sort(np.concatenate([rises, measure.edge_times(time, wave["q"], vdd / 2, edge="fall")]))
    edges = edges[edges > rises[0]]
    before = np.searchsorted(clock, edges) - 1
    delay = float(np.mean(edges - clock[before]))
    span = (time >= rises[0]) & (time <= rises[-1])
    power = -np.trapezoid(wave["idd"][span], time[span]) / (rises[-1] - rises[0]) * vdd
    return reasons, delay, power


def main():
    started = process_time()
    point, folder, workspace, arguments = spicelib.block_workspace(
        "dividers", ["div2"], options=[("--steps", "input frequencies in GHz, comma separated")])
    steps = [float(ghz) for ghz in arguments.steps.split(",")] if arguments.steps else FREQUENCIES_GHZ

    # frequency steps, stopping at the first that fails
    failures = []
    fmax = 0.0
    nominal = None
    for ghz in steps:
        workspace.simulate_finer("div2", f"div2 testbench at {point}, {ghz:g} GHz",
                                 lambda limit: deck_body(ghz * 1e9, limit), STEP_LIMITS)
        wave = spicelib.read_wrdata(folder / "div2_wave.txt", ["ck", "q", "qb", "rstb", "idd"])
        reasons, delay, power = check(wave, ghz * 1e9, point.vdd)
        if ghz == NOMINAL_GHZ and not reasons:
            nominal = delay, power
        if reasons:
            print(f"# {ghz:g} GHz: {'; '.join(reasons)}")
            if ghz <= LOW_GHZ:
                failures.append(f"no division at {ghz:g} GHz")
            break
        fmax = ghz

    spicelib.figure("divides_1ghz", float(fmax >= LOW_GHZ))
    spicelib.figure("fmax_ghz", fmax)
    if nominal:
        spicelib.figure("ck_to_q_ps", nominal[0] * 1e12)
        spicelib.figure("power_uw_6ghz", nominal[1] * 1e6)
    spicelib.figure("bench_cpu_s", process_time() - started + spicelib.child_cpu_seconds())
    if fmax < REQUIRED_GHZ:
        failures.append(f"fmax {fmax:g} GHz below {REQUIRED_GHZ:g} GHz")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
