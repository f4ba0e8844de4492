#!/usr/bin/env python3
# ==========================================================================================
# buf.py  clock buffer testbench: edges, power, input load
# ==========================================================================================
"""Block testbench of buf at one corner: python3 bench/blocks/buf.py [--corner ss] [--temp T]."""

import sys
from pathlib import Path
from time import process_time

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import spicelib  # noqa: E402
from model import measure  # noqa: E402

FREQUENCY = 6e9
CYCLES = 8
EDGE_LIMIT_PS = 20.0

# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

SAMPLING_LOAD = f"{spicelib.BENCH_PARTS}\nXload   out    0      sampling_load"


def clock_body():
    period = 1 / FREQUENCY
    stop = CYCLES * period
    return f"""
* supplies
Vdd     vdd    0      {{vdd}}
Vbuf    vbuf   0      {{vdd}}

* level-restored clock: kit inverters, with a divider input as a second load
Vclk    clks   0      pulse(0 {{vdd}} 20p 15p 15p {period / 2 * 1e12 - 15:.3f}p {period * 1e12:.3f}p)
Ndp1    clki   clks   vdd    vdd   pmos_lvt l=20n nfin=2
Ndn1    clki   clks   0      0     nmos_lvt l=20n nfin=2
Ndp2    in     clki   vdd    vdd   pmos_lvt l=20n nfin=4
Ndn2    in     clki   0      0     nmos_lvt l=20n nfin=4
Nlp     divin  in     vdd    vdd   pmos_lvt l=20n nfin=2
Nln     divin  in     0      0     nmos_lvt l=20n nfin=2
Cclki   clki   0      {{cwire}}
Cdivin  divin  0      {{cwire}}

Xbuf    vbuf 0 in out buf

* sampling switches and clock wire
{SAMPLING_LOAD}

.options method=trap
.tran 0.5p {stop * 1e12:.3f}p 0 0.5p
.control
run
wrdata buf_wave.txt v(out) i(Vbuf)
.endc
"""


def input_body():
    """A ramp on IN; the charge it draws over one swing gives the input capacitance."""
    return f"""
Vdd     vdd    0      {{vdd}}
Vin     in     0      pwl(0 0 100p 0 150p {{vdd}} 400p {{vdd}} 450p 0 700p 0)
Xbuf    vdd 0 in out buf
{SAMPLING_LOAD}
.options method=trap
.tran 0.5p 700p 0 0.5p
.control
run
wrdata buf_input.txt i(Vin)
.endc
"""


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def transition(time, voltage, vdd, edge, after):
    """10-90 % time of the first edge after a time."""
    low = measure.edge_times(time, voltage, 0.1 * vdd, edge)
    high = measure.edge_times(time, voltage, 0.9 * vdd, edge)
    if edge == "rise":
        start = low[low > after][0]
        return high[high > start][0] - start
    start = high[high > after][0]
    return low[low > start][0] - start


def main():
    started = process_time()
    point, folder, workspace = spicelib.block_workspace("pfd_buf_win", ["buf"], "buf")
    vdd = point.vdd
    period = 1 / FREQUENCY

    # edges and power at 6 GHz
    workspace.simulate("buf_clock", f"buf testbench at {point}", clock_body())
    wave = spicelib.read_wrdata(folder / "buf_wave.txt", ["out", "supply"])
    time = wave["time"]
    settled = (CYCLES - 3) * period
    rise = transition(time, wave["out"], vdd, "rise", settled)
    fall = transition(time, wave["out"], vdd, "fall", settled)
    window = (time >= settled) & (time < settled + 2 * period)
    power = -np.trapezoid(wave["supply"][window], time[window]) / (2 * period) * vdd
    swing = (wave["out"][window].max() - wave["out"][window].min()) / vdd

    # input capacitance
    workspace.simulate("buf_input", f"buf input load at {point}", input_body())
    ramp = spicelib.read_wrdata(folder / "buf_input.txt", ["current"])
    charge = []
    for start, stop in ((90e-12, 300e-12), (390e-12, 650e-12)):
        window = (ramp["time"] >= start) & (ramp["time"] < stop)
        charge.append(abs(np.trapezoid(ramp["current"][window], ramp["time"][window])))
    input_cap = np.mean(charge) / vdd

    spicelib.figure("rise_ps", rise * 1e12)
    spicelib.figure("fall_ps", fall * 1e12)
    spicelib.figure("power_uw", power * 1e6)
    spicelib.figure("input_cap_ff", input_cap * 1e15)
    spicelib.figure("swing_frac", swing)
    spicelib.figure("bench_cpu_s", process_time() - started + spicelib.child_cpu_seconds())

    failures = []
    if max(rise, fall) * 1e12 > EDGE_LIMIT_PS:
        failures.append(f"edge of {max(rise, fall) * 1e12:.1f} ps over {EDGE_LIMIT_PS:g} ps")
    if swing < 0.95:
        failures.append(f"output swing only {swing:.2f} of VDD")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
