# ==========================================================================================
# loop_common.py  timing, supplies and drivers of the loop decks
# ==========================================================================================
from bench import spicelib
from model import measure, plan

TREF               = 1 / plan.FREF_HZ
EDGE               = 20e-12
REF_DELAY          = 1e-9
HELD_CYCLES        = 10
STEP_SCALES        = (1.0, 0.85, 0.7)

# logic in LOCKED, read over two WCK periods after LOCK
WCK_CYCLES         = 8
LOGIC_CYCLES       = 2 * WCK_CYCLES

# ------------------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------------------
SUPPLIES = "\n".join([spicelib.BENCH_PARTS, "vddb vddb 0 {vdd}", "vdd vdd 0 {vdd}"])

# The bank's MOS capacitors hold nodes with no DC path, so the operating point needs a
# shunt; 10 GOhm leaks 45 pA from the filter, a millionth of Icp.
OPTIONS = ".options method=trap rshunt=1e10"


def pwl(name, points):
    """A logic output as a PWL source into a driver pair."""
    text = " ".join(f"{when:.6e} {{{level}}}" for when, level in points)
    return f"v{name} {name}_s 0 pwl({text})\nxd{name} {name}_s {name} vddb 0 drive"


def static(name, high):
    return f"v{name} {name}_s 0 {{{'vdd' if high else '0'}}}\nxd{name} {name}_s {name} vddb 0 drive"


def rising(name, at):
    return pwl(name, [(0, "0"), (at, "0"), (at + EDGE, "vdd")])


def band_bits(code):
    return [static(f"b{bit}", code >> bit & 1) for bit in range(plan.BAND_BITS)]


def divide_bits(n):
    return [static(f"s{bit}", (n // 2) >> bit & 1) for bit in range(4)]


def reference_edges(rises, stop):
    """REF as a PWL of the given rising edges, through 50 Ohm into a driver pair."""
    points = [(0.0, "0")]
    for rise in rises:
        if rise > stop:
            break
        points += [(rise, "0"), (rise + EDGE, "vdd"), (rise + TREF / 2, "vdd"), (rise + TREF / 2 + EDGE, "0")]
    text = " ".join(f"{when:.6e} {{{level}}}" for when, level in points)
    return "\n".join([f"vrefsrc refsrc 0 pwl({text})", "rrefsrc refsrc refin 50", "xrefdrv refin ref vddb 0 drive"])


def window_edges(wave, name, threshold, start=0.0):
    edges = measure.edge_times(wave["time"], wave[name], threshold)
    return edges[edges > start]

