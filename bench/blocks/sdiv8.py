#!/usr/bin/env python3
# ==========================================================================================
# sdiv8.py  testbench of the sensor divide-by-eight
# ==========================================================================================
"""Block testbench of sdiv8 at one corner: python3 bench/blocks/sdiv8.py [--corner ss] [--temp T]."""

import sys
from pathlib import Path
from time import process_time

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure  # noqa: E402

# the lowest step is the slowest sensor ring, where the dynamic nodes hold longest
FREQUENCIES_GHZ = [0.3, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0]
REQUIRED_GHZ = 4.0
RATIO = 8
RESET_CYCLES = 2.3
PERIODS = 2
EDGE = 15e-12
STEP_LIMITS = (2e-12, 1e-12, 0.5e-12)


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(frequency, limit):
    period = 1.0 / frequency
    release = RESET_CYCLES * period
    stop = (RESET_CYCLES + 1.5 + (PERIODS + 1) * RATIO) * period
    step = min(period / 50, limit)
    return f"""
* supplies, and reset through an inverter
Vdd     vdd    0      {{vdd}}
Vrstb   rstbs  0      pwl(0 {{vdd}} {release * 1e12:.3f}p {{vdd}} {release * 1e12 + 20:.3f}p 0)
Nrstp   rstb   rstbs  vdd    vdd   pmos_lvt l=20n nfin=1
Nrstn   rstb   rstbs  0      0     nmos_lvt l=20n nfin=1
Crstb   rstb   0      {{cwire}}

* clock through an inverter of the level restorer output size
Vcks    ckv    0      pulse({{vdd}} 0 0 {EDGE * 1e12:g}p {EDGE * 1e12:g}p {period / 2 * 1e12 - EDGE * 1e12:.4f}p {period * 1e12:.4f}p)
Rcks    ckv    cks    50
Nckp    ck     cks    vdd    vdd   pmos_lvt l=20n nfin=2
Nckn    ck     cks    0      0     nmos_lvt l=20n nfin=2
Cck     ck     0      {{cwire}}

Xdiv    vdd 0 ck rstb q sdiv8

* load, a logic clock pin
Nlqp    lq     q      vdd    vdd   pmos_lvt l=20n nfin=2
Nlqn    lq     q      0      0     nmos_lvt l=20n nfin=2
Clq     lq     0      {{cwire}}

* rshunt as in the loop deck: without it the operating point at ss -40 C can fail
.options method=trap rshunt=1e10
.tran {step * 1e12:.4f}p {stop * 1e12:.3f}p 0 {step * 1e12:.4f}p
.control
run
wrdata sdiv8_wave.txt v(ck) v(q)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def measure_run(wave, frequency, vdd):
    """Division ratio and the reasons the run fails, if any."""
    period = 1.0 / frequency
    time = wave["time"]
    release = RESET_CYCLES * period
    reasons = []

    if wave["q"][time < release].max() > 0.1 * vdd:
        reasons.append("Q not held low in reset")
    try:
        clock = measure.edge_times(time, wave["ck"], vdd / 2)
        rises = measure.edge_times(time, wave["q"], vdd / 2)
    except measure.MeasurementError as error:
        return None, reasons + [str(error)]
    if rises.size < PERIODS + 1:
        return None, reasons + [f"{rises.size} Q edges"]
    counts = [int(np.count_nonzero((clock > one) & (clock < two))) for one, two in zip(rises, rises[1:])]
    measured = float(np.mean(counts))
    if any(count != RATIO for count in counts):
        reasons.append(f"input edges a Q period {counts}")
    window = time > rises[0]
    if wave["q"][window].min() > 0.1 * vdd or wave["q"][window].max() < 0.9 * vdd:
        reasons.append("Q swing short")
    return measured, reasons


def main():
    started = process_time()
    point, folder, workspace = spicelib.block_workspace("dividers", ["sdiv8"])
    failures = []

    # frequency steps, stopping at the first that fails
    fmax = 0.0
    ratio = 0.0
    for ghz in FREQUENCIES_GHZ:
        workspace.simulate_finer("sdiv8", f"sdiv8 testbench at {point}, {ghz:g} GHz",
                                 lambda limit: deck_body(ghz * 1e9, limit), STEP_LIMITS)
        wave = spicelib.read_wrdata(folder / "sdiv8_wave.txt", ["ck", "q"])
        measured, reasons = measure_run(wave, ghz * 1e9, point.vdd)
        if ghz == FREQUENCIES_GHZ[0]:
            ratio = measured or 0.0
        if reasons:
            print(f"# {ghz:g} GHz: {'; '.join(reasons)}")
            break
        fmax = ghz

    spicelib.figure("ratio", ratio)
    spicelib.figure("fmax_ghz", fmax)
    spicelib.figure("bench_cpu_s", process_time() - started + spicelib.child_cpu_seconds())
    if ratio != RATIO:
        failures.append(f"ratio {ratio:g} at {FREQUENCIES_GHZ[0]:g} GHz")
    if fmax < REQUIRED_GHZ:
        failures.append(f"fmax {fmax:g} GHz below {REQUIRED_GHZ:g} GHz")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
