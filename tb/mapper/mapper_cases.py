# ==========================================================================================
# mapper_cases.py  RTL mapper against the integer model
# ==========================================================================================
import copy
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import mapper, plan  # noqa: E402

# Coefficients of another sign pattern, written over the defaults
OVERWRITTEN = (-52000, 2100000, -3300000)
OVERWRITTEN_STEP = 7


async def start(dut, coefficients):
    cocotb.start_soon(Clock(dut.clock, 10, unit="ns").start())
    dut.reset_n.value = 0
    dut.start.value = 0
    dut.nr.value = 0
    dut.n.value = 0
    dut.c0.value, dut.c1.value, dut.c2.value = coefficients
    await ClockCycles(dut.clock, 3)
    dut.reset_n.value = 1
    await ClockCycles(dut.clock, 2)


async def evaluate(dut, nr, n):
    dut.nr.value = nr
    dut.n.value = n
    dut.start.value = 1
    await RisingEdge(dut.clock)
    dut.start.value = 0
    while True:
        await RisingEdge(dut.clock)
        if dut.done.value == 1:
            break
    return int(dut.dc.value), int(dut.code.value)


def expected_dc(nr, table):
    return min(max(mapper.dc_ps(nr, table), 0), 0xFFFF)


@cocotb.test()
async def default_table_every_nr_and_n(dut):
    """Dc and the band code at every Nr of the fitted range and every N."""
    table = mapper.load_table()
    await start(dut, table["fixed_point"]["coefficients"])
    low, high = table["nr_range"]
    misses = []
    for nr in range(low, high + 1):
        for n in plan.N_VALUES:
            dc, code = await evaluate(dut, nr, n)
            wanted = (mapper.dc_ps(nr, table), mapper.preset_code(nr, n, table))
            if (dc, code) != wanted:
                misses.append((nr, n, dc, code, wanted))
    assert not misses, f"{len(misses)} misses, first {misses[:5]}"


@cocotb.test()
async def overwritten_coefficients(dut):
    """Dc with written coefficients, across the range and beyond both ends."""
    table = copy.deepcopy(mapper.load_table())
    table["fixed_point"]["coefficients"] = list(OVERWRITTEN)
    await start(dut, OVERWRITTEN)
    low, high = table["nr_range"]
    misses = []
    for nr in list(range(low, high + 1, OVERWRITTEN_STEP)) + [1, 2, 63, 64, 1022, 1023]:
        dc, _ = await evaluate(dut, nr, plan.N_VALUES[0])
        if dc != expected_dc(nr, table):
            misses.append((nr, dc, expected_dc(nr, table)))
    assert not misses, f"{len(misses)} misses, first {misses[:5]}"
