#!/usr/bin/env python3
# ==========================================================================================
# lock_band.py  chosen band and lock time at every corner
# ==========================================================================================
"""Lock from the chosen band: python3 bench/lock_band.py [--points tt_27C,ss_-40C] [--jobs 2]
[--from-signoff DIR] [--render]."""

import argparse
import concurrent.futures
import contextlib
import csv
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import model as model_bench  # noqa: E402
from bench import spicelib  # noqa: E402
from model import plan, sampled  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)
PHASES = sampled.START_PHASES
LOCK_FIGURE = "model.lock_ns"

FOLDER = spicelib.ROOT / "build" / "work" / "lock_band"
TABLE = spicelib.ROOT / "build" / "lock_band" / "lock_band.csv"
DOCUMENT = spicelib.ROOT / "doc" / "lock_band.rst"
PRESET_BENCH = spicelib.ROOT / "bench" / "preset.py"
PRESET_OPTIONS = ("--seeds", "none", "--no-supply")
COMMIT_PATHS = ("bench", "model", "netlist", "rtl", "signoff")

COLUMNS = ("point", "process", "temp_c", "vdd_v", "spread", "n", "chosen", "ideal", "model_ideal", "step",
           "lock_ns", "worst_start_tref", "limit_ns", "meets", "status", "reason",
           "preset_run", "preset_commit", "preset_date", "preset_cpu_s",
           "model_run", "model_commit", "model_date", "cpu_s")


class LockBandError(RuntimeError):
    """A preset log, limit or table that can't be read."""


# ------------------------------------------------------------------------------------------
# Points and the row's limit
# ------------------------------------------------------------------------------------------

def point_name(point):
    return f"{point.process}_{point.temp:g}C"


def all_points():
    return [spicelib.corner(process, temp=temp) for process in PROCESSES for temp in TEMPERATURES]


def chosen_points(names):
    """The points named (tt_27C, ss_-40C, ...), in table order; an unknown name raises."""
    points = all_points()
    if not names:
        return points
    known = {point_name(point): point for point in points}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise LockBandError(f"no point {', '.join(unknown)}; the points are {', '.join(known)}")
    return [point for point in points if point_name(point) in names]


def lock_limit_ns(text=None):
    """The largest lock time that the locked lock-time row allows."""
    text = spicelib.LIMITS.read_text() if text is None else text
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("figure") == LOCK_FIGURE]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise LockBandError(f"{len(rows)} rows with a max on {LOCK_FIGURE} in the limits, one expected")
    return float(rows[0]["max"])


# ------------------------------------------------------------------------------------------
# Preset bench output
# ------------------------------------------------------------------------------------------
_CODE_LINE = re.compile(r"^\s*(code|ideal)_n(\d+)\s*=(.*)$")
_FIGURE_LINE = re.compile(r"^\s*bench_cpu_s\s*=\s*([-+0-9.eE]+)\s*$")
_POINT_LINE = re.compile(r"^preset bench at (.+?)\s*$")


def parse_preset(text, point=None):
    """Chosen and ideal code for every N and the bench's CPU, from its printed lines.

    A code line that is not a whole code of the bank, two values for one name, a missing N
    or a missing bench_cpu_s (the last figure printed) raises.
    """
    found = {"code": {}, "ideal": {}}
    cpu = None
    heading = None
    for line in text.splitlines():
        if line.startswith("preset bench failed"):
            raise LockBandError(f"the preset bench failed: {line.strip()}")
        match = _POINT_LINE.match(line)
        if match:
            heading = match.group(1)
            continue
        match = _FIGURE_LINE.match(line)
        if match:
            cpu = float(match.group(1))
            continue
        match = _CODE_LINE.match(line)
        if not match:
            continue
        kind, n, value = match.group(1), int(match.group(2)), match.group(3).strip()
        if not re.fullmatch(r"\d+", value) or int(value) not in plan.CODES:
            raise LockBandError(f"garbled preset line {line.strip()!r}")
        if found[kind].get(n, int(value)) != int(value):
            raise LockBandError(f"two values for {kind}_n{n}")
        found[kind][n] = int(value)
    if point is not None and heading != str(point):
        raise LockBandError(f"the preset log is of {heading!r}, {str(point)!r} expected")
    for kind, codes in found.items():
        missing = [n for n in plan.N_VALUES if n not in codes]
        if missing:
            names = ", ".join(f"{kind}_n{n}" for n in missing)
            raise LockBandError(f"no {names} in the preset log")
    if cpu is None or not math.isfinite(cpu):
        raise LockBandError("no bench_cpu_s in the preset log, so the bench did not finish")
    return {"codes": found["code"], "ideals": found["ideal"], "cpu_s": cpu}


def signoff_log(directory, point):
    """The preset bench's command.log for the point in a signoff spec folder."""
    return Path(directory) / "preset" / f"{point.name}_temp_{point.temp:g}" / "command.log"


# ------------------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------------------

def checkout_of(path):
    for folder in [Path(path).resolve()] + list(Path(path).resolve().parents):
        if (folder / ".git").exists():
            return folder
    return None


def commit_of(root, paths=COMMIT_PATHS):
    """HEAD of a checkout, marked + when a file under paths differs from it."""
    if root is None:
        return "not recorded"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=False)
    if head.returncode != 0:
        return "not recorded"
    if not paths:
        return head.stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, capture_output=True,
                             text=True, check=False).stdout.strip()
    return head.stdout.strip() + ("+" if changed else "")


def utc_text(seconds=None):
    moment = datetime.datetime.fromtimestamp(time.time() if seconds is None else seconds, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(spicelib.ROOT)) if path.is_relative_to(spicelib.ROOT) else str(path)


# ------------------------------------------------------------------------------------------
# Chosen codes
# ------------------------------------------------------------------------------------------

def preset_from_signoff(directory, point):
    log = signoff_log(directory, point)
    if not log.is_file():
        raise LockBandError(f"no preset log {log}")
    found = parse_preset(log.read_text(errors="replace"), point)
    root = checkout_of(log)
    shown = log.resolve().relative_to(root) if root else log

    # Only the checkout's present HEAD can be read, and the log's time is the run's.
    run = {"preset_run": f"signoff preset bench, {shown}", "preset_commit": commit_of(root, ()),
           "preset_date": utc_text(log.stat().st_mtime), "preset_cpu_s": found["cpu_s"]}
    return found, run


def preset_from_bench(point, folder):
    """The preset bench at the point, nominal devices and the corner's own supply only.

    SIGNOFF_DIR is set so that the bench writes into this point's own folder.
    """
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, str(PRESET_BENCH), "--corner", point.name, "--temp", f"{point.temp:g}",
               *PRESET_OPTIONS]
    done = subprocess.run(command, cwd=spicelib.ROOT, env=environment, capture_output=True, text=True,
                          check=False)
    log = folder / "preset.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = [line for line in done.stderr.splitlines() if line.strip()][-1:]
        raise LockBandError(f"preset bench exit code {done.returncode}" + (f": {tail[0]}" if tail else ""))
    found = parse_preset(done.stdout, point)
    run = {"preset_run": f"preset bench {' '.join(PRESET_OPTIONS)}, {relative(log)}",
           "preset_commit": commit_of(spicelib.ROOT), "preset_date": utc_text(), "preset_cpu_s": found["cpu_s"]}
    return found, run


# ------------------------------------------------------------------------------------------
# Lock from the chosen code
# ------------------------------------------------------------------------------------------

def outcome(start, acquisition):
    """The band step of one run: none, the code it stepped to, or ERR."""
    text = "none" if len(acquisition.codes) < 2 else f"to {acquisition.codes[-1]}"
    if acquisition.codes[0] != start:
        raise LockBandError(f"run started at code {acquisition.codes[0]}, {start} asked")
    if acquisition.error:
        return "ERR" if text == "none" else f"{text}, ERR"
    return text if acquisition.locked else f"{text}, not locked"


def step_text(start, acquisitions):
    """The band step over every start phase, with the share of each when they differ."""
    outcomes = [outcome(start, acquisition) for acquisition in acquisitions]
    if not outcomes:
        raise LockBandError("no lock run to describe")
    distinct = list(dict.fromkeys(outcomes))
    if len(distinct) == 1:
        return distinct[0]
    return "; ".join(f"{text} ({outcomes.count(text)} of {len(outcomes)})" for text in distinct)


def worst_start(runs):
    """The (phase, acquisition) of the longest lock, a run that never locks counting as
    infinite; the first one wins a tie."""
    runs = list(runs)
    if not runs:
        raise LockBandError("no lock run to pick the worst from")
    for phase, acquisition in runs:
        if math.isnan(acquisition.lock_ns):
            raise LockBandError(f"lock time at start {phase:+.2f} Tref is not a number")
    return max(runs, key=lambda run: lock_value(run[1]))


def lock_value(acquisition):
    return math.inf if acquisition.error or not acquisition.locked else float(acquisition.lock_ns)


def meets(lock_ns, limit_ns):
    return math.isfinite(lock_ns) and lock_ns <= limit_ns


def lock_rows(parameters, codes, limit_ns, phases=PHASES):
    """Per N: the model's lock from the chosen code at every start phase, the worst of them."""
    rows = {}
    for n in plan.N_VALUES:
        code = codes[n]
        try:
            runs = [(phase, sampled.acquire(parameters, n, code, phase * sampled.TREF_S)) for phase in phases]
            phase, slowest = worst_start(runs)
            lock = lock_value(slowest)
            rows[n] = {"model_ideal": sampled.codes_in_use(parameters, n)[1],
                       "step": step_text(code, [acquisition for _, acquisition in runs]),
                       "lock_ns": lock, "worst_start_tref": phase, "meets": meets(lock, limit_ns),
                       "status": "ok", "reason": ""}
        except (LockBandError, ValueError, ArithmeticError, sampled.ParameterError) as error:
            rows[n] = {"status": "failed", "reason": f"model at N {n}: {error}"}
    return rows


# ------------------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------------------

def run_point(point, from_signoff=None, limit_ns=None):
    """The table's rows of one point; a failed bench gives failed rows, never none."""
    limit_ns = lock_limit_ns() if limit_ns is None else limit_ns
    folder = FOLDER / point_name(point)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    children = spicelib.child_cpu_seconds()
    base = {"point": point_name(point), "process": point.process, "temp_c": point.temp, "vdd_v": point.vdd,
            "spread": point.rspread, "limit_ns": limit_ns}
    rows = {n: {"n": n, "status": "failed"} for n in plan.N_VALUES}
    run = {}
    reason = ""

    try:
        if from_signoff:
            found, run = preset_from_signoff(from_signoff, point)
        else:
            found, run = preset_from_bench(point, folder / "preset")
        for n in plan.N_VALUES:
            rows[n] |= {"chosen": found["codes"][n], "ideal": found["ideals"][n]}
    except (LockBandError, OSError) as error:
        reason = f"preset: {error}"

    if not reason:
        model_folder = folder / "model"
        model_folder.mkdir(parents=True, exist_ok=True)
        run |= {"model_run": f"model bench characterise_blocks, {relative(model_folder)}",
                "model_commit": commit_of(spicelib.ROOT), "model_date": utc_text()}
        try:
            with open(model_folder / "model.log", "w") as log, contextlib.redirect_stdout(log):
                parameters, _ = model_bench.characterise_blocks(point, model_folder)
            for n, values in lock_rows(parameters, found["codes"], limit_ns).items():
                rows[n] |= values
        except Exception as error:  # noqa: BLE001  every failure is written to the table
            reason = f"model: {type(error).__name__}: {error}"

    cpu = time.process_time() - started + spicelib.child_cpu_seconds() - children
    for row in rows.values():
        row |= base | run | {"cpu_s": cpu}
        if reason:
            row |= {"status": "failed", "reason": reason}
    return [rows[n] for n in plan.N_VALUES]


def failed_rows(point, reason, limit_ns):
    base = {"point": point_name(point), "process": point.process, "temp_c": point.temp, "vdd_v": point.vdd,
            "spread": point.rspread, "limit_ns": limit_ns, "status": "failed", "reason": reason}
    return [base | {"n": n} for n in plan.N_VALUES]


# ------------------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------------------
INTEGER_COLUMNS = ("n", "chosen", "ideal", "model_ideal")
NUMBER_COLUMNS = ("temp_c", "vdd_v", "spread", "lock_ns", "worst_start_tref", "limit_ns", "preset_cpu_s", "cpu_s")


def cell(column, value):
    if value is None:
        return ""
    if column == "meets":
        return "yes" if value else "no"
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.6g}"
    return str(value)


def write_table(rows, path=TABLE):
    """The rows of the points run now over those of other points already in the file."""
    path = Path(path)
    rerun = {row["point"] for row in rows}
    kept = [row for row in read_table(path) if row["point"] not in rerun] if path.exists() else []
    order = {point_name(point): index for index, point in enumerate(all_points())}
    merged = sorted(kept + list(rows), key=lambda row: (order.get(row["point"], len(order)), row["point"], row["n"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in merged:
            writer.writerow([cell(column, row.get(column)) for column in COLUMNS])
    return merged


def read_table(path=TABLE):
    """The rows of the CSV; a missing column or a value that does not read raises."""
    path = Path(path)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise LockBandError(f"{path}: columns {reader.fieldnames}, {list(COLUMNS)} expected")
        rows = []
        for number, raw in enumerate(reader, start=2):
            if None in raw or any(value is None for value in raw.values()):
                raise LockBandError(f"{path} line {number}: {len(COLUMNS)} cells expected")
            rows.append(read_row(raw, f"{path} line {number}"))
    return rows


def read_row(raw, where):
    row = dict(raw)
    if row["status"] not in ("ok", "failed"):
        raise LockBandError(f"{where}: status {row['status']!r}")
    needed = ("n",) if row["status"] == "failed" else INTEGER_COLUMNS + NUMBER_COLUMNS
    try:
        for column in INTEGER_COLUMNS:
            row[column] = int(row[column]) if row[column] != "" or column in needed else None
        for column in NUMBER_COLUMNS:
            row[column] = float(row[column]) if row[column] != "" or column in needed else None
    except ValueError as error:
        raise LockBandError(f"{where}: {error}") from error
    if row["status"] == "ok":
        if row["meets"] not in ("yes", "no") or (row["meets"] == "yes") != meets(row["lock_ns"], row["limit_ns"]):
            raise LockBandError(f"{where}: meets {row['meets']!r} for {row['lock_ns']} ns")
        row["meets"] = row["meets"] == "yes"
    else:
        row["meets"] = None
    return row


# ------------------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------------------

def rst_table(rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
    return lines


def label(name):
    return name.replace("_", " ")


def lock_cell(row):
    if math.isfinite(row["lock_ns"]):
        return f"{row['lock_ns']:.0f}"
    return f"> {sampled.acquire_span_ns():.0f}"


def render(rows):
    limit = next((row["limit_ns"] for row in rows if row["limit_ns"] is not None), None)
    limit = lock_limit_ns() if limit is None else limit
    points = list(dict.fromkeys(row["point"] for row in rows))
    lines = [".. generated by bench/lock_band.py (make lock-band) from build/lock_band/lock_band.csv, do not edit",
             "", "=========================================", "ammratioring chosen band and lock time",
             "=========================================", "",
             "1 Design", "========", "",
             "At power-up the sensor measures the ratio of its two rings and the mapper turns the count into "
             "a band code for each N. The preset bench gives that code from the schematic sensor and the RTL "
             "mapper, and the ring bench's ideal code, the code whose frequency at VPRESET is nearest N times "
             "the reference, from the schematic ring.", "",
             "The lock time is taken from the sampled loop model with the block parameters that the model "
             "bench measures on the schematic decks at the same point. Each run starts from the chosen code, "
             "with the preset held until release, and the band search may step the band toward the centre "
             f"of the window. Every N is run at the start phases {', '.join(f'{phase:+.2f}' for phase in PHASES)} "
             "reference periods, and the slowest of them is given. The time is counted from the first valid "
             f"REF edge to a phase error held under {sampled.LOCK_TOLERANCE_S * 1e12:g} ps, and the row "
             f"allows {limit:g} ns. A run that ends in ERR or never locks is shown as more than the span that "
             "the model runs.", "",
             f"Every corner is run at {', '.join(f'{temp:g}' for temp in TEMPERATURES[:-1])} and "
             f"{TEMPERATURES[-1]:g} C with its own supply and R and C spread, as the table gives.", ""]
    corners = [["Corner", "VDD (V)", "rspread, cspread"]]
    for point in all_points()[::len(TEMPERATURES)]:
        corners.append([point.name, f"{point.vdd:g}", f"{point.rspread:g}, {point.cspread:g}"])
    lines += rst_table(corners, (10, 10, 14))
    lines += ["", "2 Results", "=========", "",
             "The table gives the codes (schematic), the band step over the start phases and the slowest lock "
             "with its start phase (model) for every point and N.", ""]
    table = [["Point", "N", "Chosen code", "Ring ideal code", "Band step", "Lock (ns)", "Worst start (Tref)",
              "Lock met"]]
    for row in rows:
        if row["status"] == "failed":
            chosen = "" if row["chosen"] is None else str(row["chosen"])
            ideal = "" if row["ideal"] is None else str(row["ideal"])
            table.append([label(row["point"]), str(row["n"]), chosen, ideal, "failed", "failed", "", "no"])
            continue
        table.append([label(row["point"]), str(row["n"]), str(row["chosen"]), str(row["ideal"]), row["step"],
                      lock_cell(row), f"{row['worst_start_tref']:+.2f}", "yes" if row["meets"] else "no"])
    lines += rst_table(table, (10, 5, 8, 8, 18, 9, 10, 7))

    judged = [row for row in rows if row["status"] == "ok"]
    if judged:
        slowest = max(judged, key=lambda row: row["lock_ns"])
        missed = sum(not row["meets"] for row in judged)
        lines += ["", f"The slowest lock is {lock_cell(slowest)} ns at {label(slowest['point'])}, N "
                  f"{slowest['n']}, and {missed} of {len(judged)} runs miss the row."]

    lines += ["", "3 Runs", "======", "",
              "Each point's codes come from the preset run and its lock times from the model run below. The "
              "CPU is what this script spent on the point, and the preset's own CPU is given where its run was "
              "made elsewhere.", ""]
    table = [["Point", "Preset run", "Preset commit, date", "Preset CPU (s)", "Model run", "Model commit, date",
              "CPU (s)"]]
    for point in points:
        row = next(row for row in rows if row["point"] == point)
        preset_cpu = "" if row["preset_cpu_s"] is None else f"{row['preset_cpu_s']:.0f}"
        table.append([label(point), f"``{row['preset_run']}``" if row["preset_run"] else "none",
                      f"{row['preset_commit']}, {row['preset_date']}" if row["preset_commit"] else "",
                      preset_cpu, f"``{row['model_run']}``" if row["model_run"] else "none",
                      f"{row['model_commit']}, {row['model_date']}" if row["model_commit"] else "",
                      "" if row["cpu_s"] is None else f"{row['cpu_s']:.0f}"])
    lines += rst_table(table, (10, 30, 14, 8, 26, 14, 7))
    lines += ["", "A commit marked + had uncommitted changes in the benches, model, netlists, logic or limits."]

    notes = []
    for point in points:
        reasons = list(dict.fromkeys(row["reason"] for row in rows if row["point"] == point and row["reason"]))
        notes += [f"* {label(point)}: {reason}" for reason in reasons]
    missing = [label(point_name(point)) for point in all_points() if point_name(point) not in points]
    if missing:
        notes.append("* Not recorded: " + ", ".join(missing) + ".")
    if notes:
        lines += ["", "4 Failed and missing points", "===========================", "",
                  "These points or runs gave no lock time."] + [""] + notes
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def printed(row):
    if row["status"] == "failed":
        return f"{row['point']:8s} N {row['n']}: failed, {row['reason']}"
    lock = f"{row['lock_ns']:.0f} ns" if math.isfinite(row["lock_ns"]) else "not locked"
    return (f"{row['point']:8s} N {row['n']}: chosen {row['chosen']}, ideal {row['ideal']}, "
            f"model ideal {row['model_ideal']}, step {row['step']}, lock {lock} at start "
            f"{row['worst_start_tref']:+.2f} Tref, {'met' if row['meets'] else 'missed'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", help="points to run, comma separated (tt_27C, ss_-40C, ...); all nine if left out")
    parser.add_argument("--jobs", type=int, default=2, help="points run in parallel")
    parser.add_argument("--from-signoff", help="a signoff spec folder whose preset runs give the codes")
    parser.add_argument("--render", action="store_true", help="write the document from the recorded table only")
    arguments = parser.parse_args()
    started = time.process_time()

    if arguments.render:
        DOCUMENT.write_text(render(read_table()))
        return 0
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    points = chosen_points(arguments.points.split(",") if arguments.points else None)
    source = str(Path(arguments.from_signoff).resolve()) if arguments.from_signoff else None
    limit = lock_limit_ns()
    print(f"lock band at {', '.join(point_name(point) for point in points)}, {arguments.jobs} jobs, codes from "
          + (f"the signoff runs in {source}" if source else "the preset bench"), flush=True)

    rows = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_point, point, source, limit): point for point in points}
        for future in concurrent.futures.as_completed(futures):
            try:
                found = future.result()
            except Exception as error:  # noqa: BLE001  a crashed worker still gives its point's rows
                found = failed_rows(futures[future], f"worker: {type(error).__name__}: {error}", limit)
            rows += found
            for row in found:
                print(printed(row), flush=True)
            if found[0].get("cpu_s") is not None:
                print(f"{found[0]['point']:8s} cpu_s = {found[0]['cpu_s']:.1f}", flush=True)

    write_table(rows)
    DOCUMENT.write_text(render(read_table()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicelib.figure("bench_cpu_s", time.process_time() - started + usage.ru_utime + usage.ru_stime)
    return 1 if any(row["status"] == "failed" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
