#!/usr/bin/env python3
# ==========================================================================================
# datasheet.py  results tables of the datasheet and README
# ==========================================================================================
"""Datasheet tables: python3 doc/datasheet.py [--values CSV --label TEXT]."""

import argparse
import csv
import io
import math
import re
import shutil
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mapper, plan  # noqa: E402

RESULTS = ROOT / "doc" / "results"
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
LIMITS = ROOT / "signoff" / "ammratioring.limits.toml"
CONFIG = ROOT / "signoff" / "ammratioring.toml"
PENDING = ROOT / "signoff" / "pending"
PROJECT = "ammratioring"

RST_RESULTS = (".. results-begin", ".. results-end")
RST_SPLIT = (".. preset-split-begin", ".. preset-split-end")
MD_RESULTS = ("<!-- results-begin -->", "<!-- results-end -->")

GENERATED_NOTE = ("values.csv, run.txt and preset_split.csv are written by doc/datasheet.py "
                  "(make datasheet) from one whole signoff run. wire_doubled_values.csv is the "
                  "values.csv of the doubled wire-load run (make wire-doubled), and lock_band.csv "
                  "is written by bench/lock_band.py (make lock-band). Do not edit them.\n")

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
COUNT_UNITS = {"codes", "checks", "outputs", "violations"}

# ------------------------------------------------------------------------------------------
# Row titles and sources
# ------------------------------------------------------------------------------------------
TITLES = {
    "range_low":        "Lowest band frequency at VPRESET",
    "range_high":       "Highest band frequency at VPRESET",
    "band_overlap":     "Least overlap of adjacent bands",
    "preset_band":      "Preset code error, worst over N, nominal and seed 1",
    "lock_time":        "Lock time from a valid REF, worst",
    "bw_low":           "Least closed-loop bandwidth",
    "bw_high":          "Greatest closed-loop bandwidth",
    "peaking":          "Closed-loop peaking",
    "ref_spur":         "Reference spur",
    "det_jitter":       "Deterministic jitter, TIE peak to peak",
    "random_jitter":    "Random jitter, 10 kHz to 125 MHz",
    "power":            "Supply power at 6.0 GHz, sensor off",
    "lock_tt":          "Held phase error at tt, last 10 reference cycles",
    "lock_corners":     "Held phase error, last 10 reference cycles",
    "model_agreement":  "Model against transistors, phase step",
    "logic_bench":      "Failed checks of the logic benches",
    "logic_reset":      "Unknown outputs after reset",
    "logic_route":      "Routing violations of the logic",
    "logic_setup":      "Setup slack of the logic, slow corner",
    "logic_hold":       "Hold slack of the logic, fast corner",
    "ref_spur_stretch": "Reference spur, stretch goal",
    "wck_sideband":     "Largest sideband at k fref/8, window clock as in LOCKED",
    "preset_band_tt":   "Preset code error at tt 27 °C, planted sensor fault's row",
    "bw_high_tt":       "Greatest closed-loop bandwidth at tt 27 °C, planted bias fault's row",
}

# {netlist} is the netlist column of the run (schematic or extracted)
BENCH_SOURCES = {
    "ring":   "{netlist}",
    "preset": "{netlist}",
    "loop":   "{netlist}",
    "model":  "model",
    "noise":  "estimate from {netlist} device noise and the model",
    "rtl":    "RTL",
    "flow":   "routed layout",
}
ROW_SOURCES = {
    "ref_spur":         "{netlist}, noiseless",
    "ref_spur_stretch": "{netlist}, noiseless",
    "wck_sideband":     "{netlist}, noiseless",
    "det_jitter":       "{netlist}, noiseless",
    "model_agreement":  "{netlist} and model",
    "logic_bench":      "RTL and model",
}


# rows with no transistor corner, which signoff files under tt
ONE_RUN = {
    "logic_bench": "one logic bench run",
    "logic_reset": "one logic bench run",
    "logic_route": "one flow run",
    "logic_setup": "one flow run, timed at the slow Liberty",
    "logic_hold":  "one flow run, timed at the fast Liberty",
}


# The held error is the larger of the settling and locked runs' figures, and every other
# loop row is taken from the locked run alone.
RUNS = {"loop": "loop, locked run"}
ROW_RUNS = {
    "lock_tt":      "loop, settling and locked runs",
    "lock_corners": "loop, settling and locked runs",
}


class DatasheetError(ValueError):
    """An input that the tables can't be built from."""


# ------------------------------------------------------------------------------------------
# Limits and pending list
# ------------------------------------------------------------------------------------------

def load_limits(path=LIMITS, config=None):
    """Corners and rows of the locked limits, and the configuration's own rows after them."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read the limits {path}: {error}") from error
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    specs = limits.get("spec", [])
    if config is not None:
        try:
            own = tomllib.loads(Path(config).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"can't read the configuration {config}: {error}") from error
        names = {spec.get("name") for spec in specs}
        for spec in own:
            if spec.get("name") in names:
                raise DatasheetError(f"row {spec.get('name')} is in both the limits and {config}")
        specs = specs + own
    if not corners or not specs:
        raise DatasheetError(f"the limits {path} hold no corners or no rows")
    for spec in specs:
        if ("min" in spec) == ("max" in spec):
            raise DatasheetError(f"row {spec.get('name')} needs exactly one of min and max")
        for key in ("name", "about", "figure", "unit"):
            if key not in spec:
                raise DatasheetError(f"row {spec.get('name')} has no {key}")
        spec["points"] = expected_points(spec, corners)
    return corners, specs


def expected_points(spec, corners):
    """The where labels of a row, in corner order, as signoff writes them."""
    names = spec.get("corners", list(corners))
    temps = spec.get("at", {}).get("temp")
    if temps is None:
        return list(names)
    if not isinstance(temps, list):
        temps = [temps]
    return [f"{name} temp={temp:g}" for name in names for temp in temps]


def point_label(where, corners):
    """'tt temp=-40' or 'ss' as 'tt -40 °C' or 'ss 125 °C'."""
    name, _, temp = where.partition(" temp=")
    if name not in corners:
        raise DatasheetError(f"unknown corner in {where!r}")
    temp = float(temp) if temp else float(corners[name]["temp"])
    return f"{name} {temp:g} °C"


def load_pending(path=PENDING):
    """Short reason of each pending spec row: its text up to the first full stop or semicolon."""
    reasons = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read the pending list {path}: {error}") from error
    prefix = f"{PROJECT}:spec:"
    for line in lines:
        if not line.startswith(prefix):
            continue
        key, _, text = line.partition(" ")
        reasons[key[len(prefix):]] = first_clause(text.strip())
    return reasons


def first_clause(text):
    """Text up to the first full stop or semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in ".;" and text[index + 1:index + 2] in (" ", ""):
            return text[:index]
    return text


# ------------------------------------------------------------------------------------------
# Values of a run
# ------------------------------------------------------------------------------------------

def load_values(path, specs):
    """(row, where) -> (value, netlist), checked against the limits."""
    by_name = {spec["name"]: spec for spec in specs}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read the values {path}: {error}") from error
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header {header} is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        row, where, text_value, unit, netlist = (field.strip() for field in fields)
        spec = by_name.get(row)
        if spec is None:
            raise DatasheetError(f"{path}:{number}: no row {row!r} in the limits")
        if where not in spec["points"]:
            raise DatasheetError(f"{path}:{number}: {row} is not judged at {where!r}")
        if unit != spec["unit"]:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} of {row}, the limits say {spec['unit']!r}")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text_value!r} is not finite")
        if not netlist:
            raise DatasheetError(f"{path}:{number}: no netlist")
        if (row, where) in values:
            raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
        values[(row, where)] = (value, netlist)
    return values


def met(spec, value):
    if "max" in spec:
        return value <= spec["max"]
    return value >= spec["min"]


def worst(spec, figures):
    """The (where, value) pair that is furthest from meeting the limit."""
    if not figures:
        raise DatasheetError(f"no figures of {spec['name']}")
    pick = max if "max" in spec else min
    return pick(figures, key=lambda item: item[1])


def source(spec, netlist):
    bench = spec["figure"].split(".")[0]
    template = ROW_SOURCES.get(spec["name"], BENCH_SOURCES.get(bench))
    if template is None:
        raise DatasheetError(f"no source known for the bench {bench} of {spec['name']}")
    return template.format(netlist=netlist)


def entries(specs, values):
    """Every row at every point it names, present or not."""
    table = []
    for spec in specs:
        for where in spec["points"]:
            found = values.get((spec["name"], where))
            table.append({
                "spec": spec,
                "where": where,
                "value": None if found is None else found[0],
                "netlist": None if found is None else found[1],
            })
    return table


# ------------------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------------------

def number(value, unit=""):
    """Three significant figures, whole counts as integers."""
    if unit in COUNT_UNITS and float(value).is_integer():
        return f"{int(value)}"
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def unit_for(value, unit):
    """'1 code' rather than '1 codes'."""
    return unit[:-1] if unit in COUNT_UNITS and value == 1 else unit


def with_unit(value, unit):
    return f"{number(value, unit)} {unit_for(value, unit)}"


def limit_text(spec):
    if "max" in spec:
        return f"at most {spec['max']:g} {unit_for(spec['max'], spec['unit'])}"
    return f"at least {spec['min']:g} {unit_for(spec['min'], spec['unit'])}"


def verdict(spec, value):
    if value is None:
        return "missing"
    text = "met" if met(spec, value) else "unmet"
    return f"{text} (stretch)" if spec.get("stretch") else text


def bench_of(spec):
    bench = spec["figure"].split(".")[0]
    return ROW_RUNS.get(spec["name"], RUNS.get(bench, bench))


def rst_table(header, rows):
    """A simple reStructuredText table with columns sized to their longest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def paragraph(text):
    return textwrap.fill(text, width=92, break_long_words=False, break_on_hyphens=False)


def md_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Results tables
# ------------------------------------------------------------------------------------------

def summary(spec, items):
    """Worst figure, its point and the points met, for one row."""
    present = [(item["where"], item["value"]) for item in items if item["value"] is not None]
    missing = [item["where"] for item in items if item["value"] is None]
    unmet = [where for where, value in present if not met(spec, value)]
    result = {"present": present, "missing": missing, "unmet": unmet}
    if present:
        where, value = worst(spec, present)
        result["worst"] = (where, value)
        result["least"] = min(value for _, value in present)
        result["greatest"] = max(value for _, value in present)
    return result


def grouped(table):
    groups = {}
    for item in table:
        groups.setdefault(item["spec"]["name"], []).append(item)
    return groups


def points_text(labels):
    return ", ".join(labels)


def rst_results(table, corners, label, pending):
    groups = grouped(table)
    summary_rows = []
    for name, items in groups.items():
        spec = items[0]["spec"]
        row = summary(spec, items)
        total = len(items)
        if not row["present"]:
            summary_rows.append([name, limit_text(spec), "not in the run", "-", "missing", bench_of(spec)])
            continue
        where, value = row["worst"]
        met_count = total - len(row["unmet"]) - len(row["missing"])
        state = f"{met_count} of {total}"
        if row["missing"]:
            state += f", {len(row['missing'])} missing"
        if spec.get("stretch"):
            state += ", stretch"
        summary_rows.append([name, limit_text(spec), with_unit(value, spec["unit"]),
                             point_label(where, corners), state, bench_of(spec)])

    point_rows = []
    for item in table:
        spec = item["spec"]
        value = item["value"]
        figure = "not in the run" if value is None else with_unit(value, spec["unit"])
        origin = "-" if value is None else source(spec, item["netlist"])
        point_rows.append([spec["name"], point_label(item["where"], corners), figure, limit_text(spec),
                           verdict(spec, value), origin, bench_of(spec)])

    open_rows = []
    for name, items in groups.items():
        spec = items[0]["spec"]
        row = summary(spec, items)
        if spec.get("stretch") or not (row["unmet"] or row["missing"]):
            continue
        unmet = [point_label(item, corners) for item in row["unmet"]]
        absent = [point_label(item, corners) for item in row["missing"]]
        state = []
        if unmet:
            state.append("unmet at " + points_text(unmet))
        if absent:
            state.append("not in the run" if len(absent) == len(items) else "missing at " + points_text(absent))
        open_rows.append([name, " and ".join(state), pending.get(name, "not on the pending list")])

    parts = [
        paragraph(f"Every figure in this section was printed in one run, {label}. The Run column "
                  "names the bench of that run which printed it. The first table gives each row's "
                  "worst figure and the number of its points that meet the limit."),
        "",
        rst_table(["Row", "Limit", "Worst", "At", "Points met", "Run"], summary_rows),
        "",
        paragraph("The table below gives every row at every point that it names. A point that "
                  "the run did not report is shown as not in the run."),
        "",
        rst_table(["Row", "Point", "Figure", "Limit", "Verdict", "Source", "Run"], point_rows),
    ]
    if open_rows:
        parts += [
            "",
            paragraph("The rows that are unmet or missing at some point are listed below, each "
                      "with the first clause of its entry on the pending list."),
            "",
            list_table(["Row", "Points", "Pending entry"], open_rows, widths=(14, 26, 60)),
        ]
    return "\n".join(parts)


def list_table(header, rows, widths):
    """A list-table, for cells too long for a simple table."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def md_results(table, corners, label):
    rows = []
    for name, items in grouped(table).items():
        spec = items[0]["spec"]
        row = summary(spec, items)
        title = f"{TITLES.get(name, spec['about'])} ({name})"
        typical = [item for item in items if point_label(item["where"], corners) == "tt 27 °C"]
        if not typical:
            at_tt = "not judged at tt"
        elif typical[0]["value"] is None:
            at_tt = "not in the run"
        else:
            value = typical[0]["value"]
            at_tt = with_unit(value, spec["unit"]) + ("" if met(spec, value) else " (unmet)")

        if not row["present"]:
            over = "not in the run"
        elif name in ONE_RUN:
            over = ONE_RUN[name]
        elif len(items) == 1:
            over = f"judged at {point_label(items[0]['where'], corners)} only"
        else:
            low, high = row["least"], row["greatest"]
            over = (with_unit(low, spec["unit"]) if low == high
                    else f"{number(low, spec['unit'])} to {with_unit(high, spec['unit'])}")
            over += f" at {len(row['present'])} points"
        if row["unmet"]:
            over += ", unmet at " + points_text(point_label(where, corners) for where in row["unmet"])
        if row["missing"] and row["present"]:
            over += ", missing at " + points_text(point_label(where, corners) for where in row["missing"])

        origins = sorted({source(spec, item["netlist"]) for item in items if item["value"] is not None})
        rows.append([title, limit_text(spec), at_tt, over, bench_of(spec), ", ".join(origins) or "-"])
    header = ["Row", "Limit", "Figure at tt 27 °C", "Over the points the row names", "Run", "Source"]
    return paragraph(f"Figures from {label}.") + "\n\n" + md_table(header, rows)


# ------------------------------------------------------------------------------------------
# Preset error split
# ------------------------------------------------------------------------------------------
# Each N is split into three factors whose product is the ring bench's frequency of the
# preset code over the target: tracking f_ring(code) / f_fit(code, Dc), modelling
# f_fit(code, Dc) / f_fit(code, Dc_predicted) and resolution f_fit(code, Dc_predicted) /
# target, with f_fit the mapper's code model.

SPLIT_COLUMNS = ["point", "n", "nr", "code", "ideal", "dc_ps", "dc_predicted_ps", "dc_error_pct",
                 "count_pct", "quantisation_pct", "half_step_pct", "tracking_pct", "modelling_pct",
                 "resolution_pct", "split_total_pct", "preset_error_pct"]


def read_figures(path):
    """The 'name = value' lines of a bench log; a value that is not a number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def read_tuning(path):
    """f_vpreset_hz by code from a ring bench tuning table."""
    try:
        rows = list(csv.DictReader(io.StringIO(Path(path).read_text())))
        codes = [int(row["code"]) for row in rows]
        frequencies = np.array([float(row["f_vpreset_hz"]) for row in rows])
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise DatasheetError(f"can't read the tuning table {path}: {error}") from error
    if codes != list(plan.CODES) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise DatasheetError(f"{path}: codes or frequencies are not a whole bank")
    return frequencies


def half_step_pct(frequencies, target):
    """Half the step between the two codes that bracket the target, percent of the target."""
    for code in range(len(frequencies) - 1):
        high, low = frequencies[code], frequencies[code + 1]
        if min(high, low) <= target <= max(high, low):
            return 100 * abs(high - low) / 2 / target
    return math.nan


def split_point(point, figures, frequencies, table):
    """Rows of the split for one point, one per N."""
    needed = ["nr", "dc_ps", "dc_predicted_ps", "dc_error_pct"]
    for n in plan.N_VALUES:
        needed += [f"code_n{n}", f"ideal_n{n}", f"preset_error_n{n}_pct"]
    absent = [name for name in needed if name not in figures]
    if absent:
        raise DatasheetError(f"the preset log of {point} lacks {', '.join(absent)}")
    nr = int(figures["nr"])
    dc = figures["dc_ps"]
    predicted = figures["dc_predicted_ps"]
    if nr != figures["nr"] or not dc > 0 or not predicted > 0:
        raise DatasheetError(f"the preset log of {point} has Nr {figures['nr']}, Dc {dc} ps, "
                             f"predicted {predicted} ps")
    step = mapper.dc_ps(nr, table) - mapper.dc_ps(nr + 1, table)
    fit_true = mapper.code_frequencies(table["code_model"], dc)
    fit_predicted = mapper.code_frequencies(table["code_model"], predicted)
    rows = []
    for n in plan.N_VALUES:
        code = int(figures[f"code_n{n}"])
        if not 0 <= code < len(frequencies):
            raise DatasheetError(f"the preset log of {point} has code {code} for N = {n}")
        target = plan.target_hz(n)
        rows.append({
            "point": point,
            "n": n,
            "nr": nr,
            "code": code,
            "ideal": int(figures[f"ideal_n{n}"]),
            "dc_ps": dc,
            "dc_predicted_ps": predicted,
            "dc_error_pct": figures["dc_error_pct"],
            "count_pct": 100 / nr,
            "quantisation_pct": 100 * abs(step) / predicted,
            "half_step_pct": half_step_pct(frequencies, target),
            "tracking_pct": 100 * (frequencies[code] / fit_true[code] - 1),
            "modelling_pct": 100 * (fit_true[code] / fit_predicted[code] - 1),
            "resolution_pct": 100 * (fit_predicted[code] / target - 1),
            "split_total_pct": 100 * (frequencies[code] / target - 1),
            "preset_error_pct": figures[f"preset_error_n{n}_pct"],
        })
    return rows


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def build_split(points, preset_folder, ring_folder, table):
    """Split rows of every preset point; a point whose logs are absent is left out."""
    rows, missing = [], []
    for where in points:
        log = Path(preset_folder) / folder_name(where) / "command.log"
        tuning = Path(ring_folder) / folder_name(where) / "ring_tuning.csv"
        figures = read_figures(log) if log.is_file() else {}
        if "nr" not in figures or not tuning.is_file():
            missing.append(where)
            continue
        rows += split_point(where, figures, read_tuning(tuning), table)
    return rows, missing


def write_split(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SPLIT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_split(path):
    try:
        rows = list(csv.DictReader(io.StringIO(Path(path).read_text())))
    except OSError as error:
        raise DatasheetError(f"can't read the preset split {path}: {error}") from error
    if rows and list(rows[0]) != SPLIT_COLUMNS:
        raise DatasheetError(f"{path}: columns are not {','.join(SPLIT_COLUMNS)}")
    parsed = []
    for number_, row in enumerate(rows, start=2):
        try:
            item = {key: (row[key] if key == "point" else float(row[key])) for key in SPLIT_COLUMNS}
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number_}: a value is not a number") from None
        parsed.append(item)
    return parsed


def split_summary(rows):
    """Per point: the three terms of the bound, their sum and rss, and the worst preset error."""
    points = {}
    for row in rows:
        points.setdefault(row["point"], []).append(row)
    result = []
    for point, items in points.items():
        modelling = abs(items[0]["dc_error_pct"])
        quantisation = items[0]["quantisation_pct"]
        resolution = max(item["half_step_pct"] for item in items)
        bound = modelling + quantisation + resolution
        rss = math.sqrt(modelling ** 2 + quantisation ** 2 + resolution ** 2)
        worst_item = max(items, key=lambda item: abs(item["preset_error_pct"]))
        result.append({
            "point": point,
            "nr": int(items[0]["nr"]),
            "code_error": int(max(abs(item["code"] - item["ideal"]) for item in items)),
            "modelling": modelling,
            "count": items[0]["count_pct"],
            "quantisation": quantisation,
            "resolution": resolution,
            "sum": bound,
            "rss": rss,
            "worst": worst_item,
            "bounded": abs(worst_item["preset_error_pct"]) <= bound,
        })
    return result


def signed(value):
    return f"{number(value)}" if value < 0 else f"+{number(value)}" if value > 0 else "0"


def rst_split(rows, points, corners, label):
    summaries = {item["point"]: item for item in split_summary(rows)}
    bound_rows, measured_rows = [], []
    for where in points:
        point = point_label(where, corners)
        item = summaries.get(where)
        if item is None:
            bound_rows.append([point] + ["-"] * 9 + ["not in the run"])
            measured_rows.append([point] + ["-"] * 6 + ["not in the run"])
            continue
        worst_item = item["worst"]
        bound_rows.append([point, item["nr"], item["code_error"], number(item["modelling"]),
                           number(item["count"]), number(item["quantisation"]), number(item["resolution"]),
                           number(item["sum"]), number(item["rss"]),
                           number(abs(worst_item["preset_error_pct"])), "yes" if item["bounded"] else "no"])
        measured_rows.append([point, int(worst_item["n"]), f"{int(worst_item['code'])} / {int(worst_item['ideal'])}",
                              signed(worst_item["tracking_pct"]), signed(worst_item["modelling_pct"]),
                              signed(worst_item["resolution_pct"]), signed(worst_item["split_total_pct"]),
                              signed(worst_item["preset_error_pct"])])
    unknown = set(summaries) - set(points)
    if unknown:
        raise DatasheetError(f"the preset split holds points that the row does not name: {sorted(unknown)}")
    unbounded = [point_label(item["point"], corners) for item in summaries.values() if not item["bounded"]]
    closing = ("The worst-case sum bounds the preset error at every point of the run."
               if not unbounded else
               f"The worst-case sum bounds the preset error at {len(summaries) - len(unbounded)} of "
               f"{len(summaries)} points and falls short at {points_text(unbounded)}.")
    gap = max((abs(row["split_total_pct"] - row["preset_error_pct"]) for row in rows), default=0.0)

    parts = [
        paragraph(f"The split below was computed from the preset and ring benches of {label}, "
                  "on the nominal devices. Every term is in percent and taken as its largest over N."),
        "",
        rst_table(["Point", "Nr", "Code error", "Modelling", "1/Nr", "Quantisation", "Resolution",
                   "Sum", "RSS", "Preset error", "Bounded"], bound_rows),
        "",
        paragraph(closing),
        "",
        paragraph("The next table splits the preset error of the N with the largest error at each "
                  "point into its three measured factors. Their product gives the ring bench's "
                  "error of the same code, which differs from the preset bench's own figure by at "
                  f"most {number(gap)} % in this run."),
        "",
        rst_table(["Point", "N", "Code / ideal", "Tracking", "Modelling", "Resolution", "Product",
                   "Preset bench"], measured_rows),
    ]
    return "\n".join(parts)


# ------------------------------------------------------------------------------------------
# Marker replacement
# ------------------------------------------------------------------------------------------

def replace_between(text, markers, body, name):
    """Text with the lines between the two marker lines replaced by body."""
    begin, end = markers
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise DatasheetError(f"{name} needs exactly one {begin!r} followed by one {end!r}")
    return "\n".join(lines[:starts[0] + 1] + ["", body, ""] + lines[stops[0]:])


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def collect(values_path, label, results, limits, config, preset_folder, ring_folder, table_path):
    """Copy a run into the results folder."""
    corners, specs = load_limits(limits, config)
    load_values(values_path, specs)
    if not label.strip():
        raise DatasheetError("the run label is empty")
    preset = next((spec for spec in specs if spec["name"] == "preset_band"), None)
    if preset is None:
        raise DatasheetError("the limits hold no preset_band row")
    rows, missing = build_split(preset["points"], preset_folder, ring_folder, mapper.load_table(table_path))
    if missing and not rows:
        raise DatasheetError(f"no preset or ring bench logs of the run in {preset_folder} and {ring_folder}")
    if missing:
        print(f"datasheet: no preset or ring bench figures at {', '.join(missing)}", file=sys.stderr)
    results = Path(results)
    results.mkdir(parents=True, exist_ok=True)
    if Path(values_path).resolve() != (results / "values.csv").resolve():
        shutil.copyfile(values_path, results / "values.csv")
    (results / "run.txt").write_text(label.strip() + "\n")
    write_split(results / "preset_split.csv", rows)
    (results / "README").write_text(GENERATED_NOTE)


def render(results, limits, config, pending, datasheet, readme):
    """Rewrite the marked parts of the datasheet and README from the results folder."""
    results = Path(results)
    corners, specs = load_limits(limits, config)
    values = load_values(results / "values.csv", specs)
    try:
        label = (results / "run.txt").read_text().strip()
    except OSError as error:
        raise DatasheetError(f"can't read the run label: {error}") from error
    if not label:
        raise DatasheetError(f"{results / 'run.txt'} is empty")
    reasons = load_pending(pending)
    split = read_split(results / "preset_split.csv")
    preset = next((spec for spec in specs if spec["name"] == "preset_band"), None)
    if preset is None:
        raise DatasheetError("the limits hold no preset_band row")

    table = entries(specs, values)
    sheet = Path(datasheet).read_text()
    sheet = replace_between(sheet, RST_RESULTS, rst_results(table, corners, label, reasons), datasheet)
    sheet = replace_between(sheet, RST_SPLIT, rst_split(split, preset["points"], corners, label), datasheet)
    front = Path(readme).read_text()
    front = replace_between(front, MD_RESULTS, md_results(table, corners, label), readme)
    Path(datasheet).write_text(sheet)
    Path(readme).write_text(front)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--values", help="values.csv of a whole signoff run, copied into the results "
                        "folder with its label and preset split; without it the tables are rebuilt "
                        "from the results folder")
    parser.add_argument("--label", help="the run, as the tables name it")
    parser.add_argument("--preset", help="preset bench folders of the run (default: beside the values)")
    parser.add_argument("--ring", help="ring bench folders of the run (default: beside the values)")
    parser.add_argument("--mapper-table", default=str(mapper.TABLE))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--config", default=str(CONFIG), help="configuration whose own rows join the tables")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--readme", default=str(README))
    arguments = parser.parse_args(argv)
    if (arguments.values is None) != (arguments.label is None):
        parser.error("--values and --label go together")

    try:
        if arguments.values:
            spec_folder = Path(arguments.values).parent
            collect(arguments.values, arguments.label, arguments.results, arguments.limits, arguments.config,
                    arguments.preset or spec_folder / "preset",
                    arguments.ring or spec_folder / "ring", arguments.mapper_table)
        render(arguments.results, arguments.limits, arguments.config, arguments.pending, arguments.datasheet,
               arguments.readme)
    except (DatasheetError, mapper.MapperError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: tables written from {arguments.results}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
