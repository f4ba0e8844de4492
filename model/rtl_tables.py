# ==========================================================================================
# rtl_tables.py  logic parameters from the plan and mapper table
# ==========================================================================================
"""Writes rtl/pll_ctrl_params.svh from the sequencer counts and the mapper table.

Run as `python3 -m model.rtl_tables`; `--check` compares the committed file instead.
"""

import argparse
import math
import sys
from pathlib import Path

from model import mapper, plan

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "rtl" / "pll_ctrl_params.svh"
COMMAND = "python3 -m model.rtl_tables"

COUNT_NAMES = ("ENABLE_WAIT_SCKC", "PRESET_SETTLE_SCKC", "REF_EDGES_BEFORE_RELEASE",
               "GEAR_REF_CYCLES", "CHECK_REF_CYCLES", "MISSING_REF_FB", "LOCK_WINDOW_REF")
TABLE_KEYS = ("fixed_point", "bands", "nr_range")
NR_BITS = 10
DC_BITS = 16
REF_PERIOD_PS = 1e12 / plan.FREF_HZ

# The fitted c2 takes 28 bits with its sign. The registers carry one bit more, and every
# coefficient of the table must leave that bit spare.
COEFFICIENT_WIDTH = 29

# ------------------------------------------------------------------------------------------
# Logic constants that the plan does not carry
# ------------------------------------------------------------------------------------------
# The first result after a sensor restart comes within the enable wait, the count window
# and 256 more cycles for the handshakes, divider, Horner steps and look-up, or with the
# settling count if that is longer. The REF time-out allows half as much again at the
# slowest sensor clock of the fitted range.
CALIBRATION_EXTRA_SCKC = 256
CALIBRATION_MARGIN = 1.5
SCKR_TIMEOUT_SCKC = 16
SCKC_TIMEOUT_SCKR = 256
LOCK_WINDOWS = plan.LOCK_WINDOWS
WCK_REF_CYCLES = 8
SENSOR_OFF_REF = 8


class TableError(ValueError):
    """A plan or mapper table that can't be turned into logic parameters."""


def _require(condition, message):
    if not condition:
        raise TableError(message)


def _counts(plan_module):
    counts = {}
    for name in COUNT_NAMES:
        value = getattr(plan_module, name, None)
        _require(isinstance(value, int) and value > 0, f"plan has no positive count {name}")
        counts[name] = value

    # The band search's reads end with the gear, so every check must be read while it runs
    longest_check = max(counts["CHECK_REF_CYCLES"], getattr(plan_module, "STEP_CHECK_REF_CYCLES", 0))
    _require(counts["GEAR_REF_CYCLES"] > longest_check + WCK_REF_CYCLES,
             f"GEAR_REF_CYCLES {counts['GEAR_REF_CYCLES']} ends before the check read at "
             f"{longest_check} cycles and one window clock period")
    return counts


def _check_table(table):
    for key in TABLE_KEYS:
        _require(key in table, f"the mapper table has no {key!r}")
    fixed = table["fixed_point"]
    for key in ("ratio_bits", "coefficient_bits", "coefficients"):
        _require(key in fixed, f"the mapper table's fixed_point has no {key!r}")
    _require(fixed["ratio_bits"] == mapper.RATIO_BITS and fixed["coefficient_bits"] == mapper.COEFFICIENT_BITS,
             "the mapper table's fixed point differs from model/mapper.py")
    _require(len(fixed["coefficients"]) == 3, "the mapper table needs three coefficients")
    for value in fixed["coefficients"]:
        _require(-2 ** (COEFFICIENT_WIDTH - 2) <= value < 2 ** (COEFFICIENT_WIDTH - 2),
                 f"coefficient {value} leaves no spare bit in {COEFFICIENT_WIDTH} bits")
    low, high = table["nr_range"]
    _require(1 <= low <= high < 2 ** NR_BITS - 1, f"nr_range {table['nr_range']} does not fit the counter")
    _require(ratio_width(low) < mapper.RATIO_BITS,
             f"the ratio at Nr = {low} is not below one half, which the Horner widths need")
    for n in plan.N_VALUES:
        band = table["bands"].get(str(n))
        _require(band is not None, f"the mapper table has no band table for N = {n}")
        for key in ("dc_ps", "codes"):
            _require(key in band, f"the band table for N = {n} has no {key!r}")
        thresholds, codes = band["dc_ps"], band["codes"]
        _require(len(codes) == len(thresholds) + 1, f"the band table for N = {n} has {len(codes)} codes "
                 f"for {len(thresholds)} thresholds")
        _require(all(0 <= value < 2 ** DC_BITS for value in thresholds), f"a threshold for N = {n} is out of range")
        _require(thresholds == sorted(thresholds), f"the thresholds for N = {n} do not rise")
        _require(all(code in plan.CODES for code in codes), f"a code for N = {n} is not a band code")


def ratio_width(nr_low):
    """Bits of the ratio register, which holds 64/Nr for every Nr the calibrator maps."""
    return ((plan.SENSOR_NC << mapper.RATIO_BITS) // nr_low).bit_length()


def _derived(counts, table):
    low, high = table["nr_range"]
    periods = [mapper.dc_ps(nr, table) for nr in range(low, high + 1)]
    fastest_sckc_ps = plan.SENSOR_DIVIDE * min(periods)
    slowest_sckc_ps = plan.SENSOR_DIVIDE * max(periods)
    _require(fastest_sckc_ps > 0, "the mapper gives a period of zero or less in the fitted range")
    calibration_sckc = max(counts["ENABLE_WAIT_SCKC"] + plan.SENSOR_NC + CALIBRATION_EXTRA_SCKC,
                           counts["PRESET_SETTLE_SCKC"])
    timeout = CALIBRATION_MARGIN * calibration_sckc * slowest_sckc_ps / REF_PERIOD_PS
    return {
        "PRESET_SETTLE_REF": math.ceil(counts["PRESET_SETTLE_SCKC"] * fastest_sckc_ps / REF_PERIOD_PS),
        "CALIBRATION_TIMEOUT_REF": math.ceil(timeout),
    }


# ------------------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------------------

def _line(name, value, kind="int"):
    return f"localparam {kind + ' ' + name:<40s} = {value};"


def _signed(value):
    return f"-{COEFFICIENT_WIDTH}'sd{-value}" if value < 0 else f"{COEFFICIENT_WIDTH}'sd{value}"


def _function(name, width, index_width, entries, default):
    lines = [f"function automatic logic [{width - 1}:0] {name}(input logic [4:0] n, "
             f"input logic [{index_width - 1}:0] index);",
             "  case ({n, index})"]
    for n, index, value in entries:
        lines.append(f"    {{5'd{n}, {index_width}'d{index}}}: {name} = {width}'d{value};")
    lines += [f"    default: {name} = {width}'d{default};", "  endcase", "endfunction"]
    return lines


def render(table, plan_module=plan):
    """Text of the parameter file."""
    counts = _counts(plan_module)
    _check_table(table)
    derived = _derived(counts, table)
    c0, c1, c2 = table["fixed_point"]["coefficients"]
    low, high = table["nr_range"]
    bands = {n: table["bands"][str(n)] for n in plan.N_VALUES}
    longest = max(len(band["dc_ps"]) for band in bands.values())
    index_width = max(1, (longest + 1).bit_length())
    band_reset = 2 ** (plan.BAND_BITS - 1)
    coefficient_kind = f"logic signed [{COEFFICIENT_WIDTH - 1}:0]"

    lines = [
        f"// Generated by model/rtl_tables.py ({COMMAND}) from model/plan.py and",
        "// model/mapper_table.json. Do not edit.",
        "// " + "=" * 90,
        "// pll_ctrl_params.svh  sequencer counts and mapper tables",
        "// " + "=" * 90,
        "",
        "// " + "-" * 90,
        "// Sequencer counts",
        "// " + "-" * 90,
    ]
    lines += [_line(name, value) for name, value in counts.items()]
    lines += [_line(name, value) for name, value in derived.items()]
    lines += [
        _line("SCKR_TIMEOUT_SCKC", SCKR_TIMEOUT_SCKC),
        _line("SCKC_TIMEOUT_SCKR", SCKC_TIMEOUT_SCKR),
        _line("LOCK_WINDOWS", LOCK_WINDOWS),
        _line("SENSOR_OFF_REF", SENSOR_OFF_REF),
        "",
        "// " + "-" * 90,
        "// Sensor and mapper",
        "// " + "-" * 90,
        _line("SENSOR_NC", plan.SENSOR_NC),
        _line("NR_BITS", NR_BITS),
        _line("NR_LOW", low),
        _line("NR_HIGH", high),
        _line("RATIO_BITS", table["fixed_point"]["ratio_bits"]),
        _line("COEFFICIENT_BITS", table["fixed_point"]["coefficient_bits"]),
        _line("DIVIDEND_BITS", (plan.SENSOR_NC << mapper.RATIO_BITS).bit_length()),
        _line("RATIO_WIDTH", ratio_width(low)),
        _line("COEFFICIENT_WIDTH", COEFFICIENT_WIDTH),
        _line("C0_DEFAULT", _signed(c0), coefficient_kind),
        _line("C1_DEFAULT", _signed(c1), coefficient_kind),
        _line("C2_DEFAULT", _signed(c2), coefficient_kind),
        "",
        "// " + "-" * 90,
        "// Frequency plan",
        "// " + "-" * 90,
        _line("N_RESET", max(plan.N_VALUES)),
        _line("N_LOW", min(plan.N_VALUES)),
        _line("N_HIGH", max(plan.N_VALUES)),
        _line("BAND_RESET", band_reset),
        _line("BAND_INDEX_BITS", index_width),
        "",
        "// " + "-" * 90,
        "// Band table by N and Dc",
        "// " + "-" * 90,
        "// A Dc of at least band_threshold(n, i) and below the next threshold selects",
        "// band_code(n, i + 1).",
    ]
    lines += [f"function automatic logic [{index_width - 1}:0] band_limit(input logic [4:0] n);",
              "  case (n)"]
    lines += [f"    5'd{n}: band_limit = {index_width}'d{len(bands[n]['dc_ps'])};" for n in plan.N_VALUES]
    lines += [f"    default: band_limit = {index_width}'d0;", "  endcase", "endfunction", ""]
    lines += _function("band_threshold", DC_BITS, index_width,
                       [(n, i, value) for n in plan.N_VALUES for i, value in enumerate(bands[n]["dc_ps"])], 0)
    lines.append("")
    lines += _function("band_code", plan.BAND_BITS, index_width,
                       [(n, i, value) for n in plan.N_VALUES for i, value in enumerate(bands[n]["codes"])],
                       band_reset)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n")[0])
    parser.add_argument("--table", default=str(mapper.TABLE))
    parser.add_argument("--check", action="store_true", help="fail when the committed file differs")
    arguments = parser.parse_args(argv)
    try:
        text = render(mapper.load_table(arguments.table))
    except (TableError, mapper.MapperError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            print(f"error: {OUTPUT.name} is not what {COMMAND} writes", file=sys.stderr)
            return 1
        return 0
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
