# ==========================================================================================
# mapper_cases.py  RTL mapper and look-up against the integer model
# ==========================================================================================
import bisect
import copy
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import mapper, plan, rtl_tables  # noqa: E402

# Coefficients of another sign pattern, written over the defaults
OVERWRITTEN = (-52000, 2100000, -3300000)
OVERWRITTEN_STEP = 7

# The band codes are compared from well below the fitted range.
GENEROUS_LOW = 150

# The widest coefficients the registers hold, in both sign patterns, to fill every Horner
# total. With c0 set against the other two the result lands inside the DC field, so a total
# that wraps shows instead of being hidden by the limit.
WIDEST = 2 ** (rtl_tables.COEFFICIENT_WIDTH - 1)
EXTREMES = ((WIDEST - 1, WIDEST - 1, WIDEST - 1), (-WIDEST, -WIDEST, -WIDEST),
            (-WIDEST, WIDEST - 1, -WIDEST), (WIDEST - 1, -WIDEST, WIDEST - 1))
BALANCED_DC_PS = 30000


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


def mapper_range(table):
    """Lowest and highest Nr that the ratio register holds."""
    smallest = ((plan.SENSOR_NC << mapper.RATIO_BITS) >> rtl_tables.ratio_width(table["nr_range"][0])) + 1
    return smallest, 2 ** rtl_tables.NR_BITS - 1


def balanced(nr, c1, c2):
    """c0 that brings Dc to BALANCED_DC_PS at Nr after the two wide terms."""
    ratio = mapper.ratio_fixed(nr)
    total = c1 + ((c2 * ratio) >> mapper.RATIO_BITS)
    return (BALANCED_DC_PS << mapper.COEFFICIENT_BITS) - ((total * ratio) >> mapper.RATIO_BITS)


def table_code(nr, n, table):
    band = table["bands"][str(n)]
    return band["codes"][bisect.bisect_right(band["dc_ps"], mapper.dc_ps(nr, table))]


@cocotb.test()
async def default_table_every_nr_and_n(dut):
    """Dc and the band code at every Nr from well below the fitted range and every N."""
    table = mapper.load_table()
    await start(dut, table["fixed_point"]["coefficients"])
    low, high = table["nr_range"]
    misses = []
    for nr in range(min(low, GENEROUS_LOW), high + 1):
        for n in plan.N_VALUES:
            dc, code = await evaluate(dut, nr, n)
            wanted = (mapper.dc_ps(nr, table), table_code(nr, n, table))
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
    smallest, largest = mapper_range(table)
    ends = [smallest, smallest + 1, largest - 1, largest]
    for nr in list(range(low, high + 1, OVERWRITTEN_STEP)) + ends:
        dc, _ = await evaluate(dut, nr, plan.N_VALUES[0])
        if dc != expected_dc(nr, table):
            misses.append((nr, dc, expected_dc(nr, table)))
    assert not misses, f"{len(misses)} misses, first {misses[:5]}"


@cocotb.test()
async def widest_coefficients_balanced(dut):
    """Dc inside its field from the widest c1 and c2, of either sign, at the largest ratio."""
    table = copy.deepcopy(mapper.load_table())
    smallest, _ = mapper_range(table)
    await start(dut, EXTREMES[0])
    misses = []
    for wide in (WIDEST - 1, -WIDEST):
        coefficients = (balanced(smallest, wide, wide), wide, wide)
        assert -WIDEST <= coefficients[0] < WIDEST, f"balancing c0 {coefficients[0]} does not fit"
        table["fixed_point"]["coefficients"] = list(coefficients)
        assert mapper.dc_ps(smallest, table) == BALANCED_DC_PS
        dut.c0.value, dut.c1.value, dut.c2.value = coefficients
        await RisingEdge(dut.clock)
        dc, _ = await evaluate(dut, smallest, plan.N_VALUES[0])
        if dc != BALANCED_DC_PS:
            misses.append((coefficients, dc))
    assert not misses, f"Dc {misses}, {BALANCED_DC_PS} ps expected"


@cocotb.test()
async def widest_coefficients(dut):
    """Dc limited correctly with the widest coefficients at both ends of the ratio."""
    table = copy.deepcopy(mapper.load_table())
    smallest, largest = mapper_range(table)
    misses = []
    await start(dut, EXTREMES[0])
    for coefficients in EXTREMES:
        table["fixed_point"]["coefficients"] = list(coefficients)
        dut.c0.value, dut.c1.value, dut.c2.value = coefficients
        await RisingEdge(dut.clock)
        for nr in (smallest, table["nr_range"][0], largest):
            dc, _ = await evaluate(dut, nr, plan.N_VALUES[0])
            if dc != expected_dc(nr, table):
                misses.append((coefficients, nr, dc, expected_dc(nr, table)))
    assert not misses, f"{len(misses)} misses, first {misses[:5]}"
