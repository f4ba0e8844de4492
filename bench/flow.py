#!/usr/bin/env python3
# ==========================================================================================
# flow.py  OpenROAD flow of the logic, routed figures
# ==========================================================================================
"""Sign-off bench flow: python3 bench/flow.py [--work FOLDER] [--read-only]."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.spicelib import child_cpu_seconds  # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN_FOLDER = Path("asap7") / "pll_ctrl" / "base"
ROUTE_METRIC = "detailedroute__route__drc_errors"
CELL_METRIC = "finish__design__instance__count__stdcell"
AREA_METRIC = "finish__design__instance__area__stdcell"
CHECKS = ("setup", "hold")


class BenchError(RuntimeError):
    """A flow that failed or a report that can't be read."""



def default_work():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow" / "run"


# ------------------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"metrics unreadable: {error}") from error
    if not isinstance(metrics, dict):
        raise BenchError(f"metrics {path} hold no table")
    return metrics


def metric_number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path} gives no number for {key}")
    return value


def count_drc_report(path):
    """Markers in the detailed router's violation report (one 'violation type' line each)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"route violation report missing: {error}") from error
    return sum(1 for line in lines if line.strip().startswith("violation type:"))


def parse_route(metrics_path, report_path):
    """Violations after detailed route, from the metrics and checked against the report."""
    metrics = read_metrics(metrics_path)
    count = metric_number(metrics, ROUTE_METRIC, metrics_path)
    if count != int(count) or count < 0:
        raise BenchError(f"{metrics_path} gives {count} violations")
    listed = count_drc_report(report_path)
    if listed != count:
        raise BenchError(f"{report_path} lists {listed} violations, the metrics {int(count)}")
    return int(count)


def parse_slack(path, check):
    """Worst slack in ps over the clock groups of one slack report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{check} slack report missing: {error}") from error
    header = {}
    groups = {}
    ended = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "group" and len(fields) == 3:
                if fields[1] in groups:
                    raise ValueError("group given twice")
                groups[fields[1]] = float(fields[2])
            elif fields == ["end"]:
                ended = True
            elif len(fields) == 2 and fields[0] in ("check", "libraries", "unannotated"):
                header[fields[0]] = fields[1]
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BenchError(f"unreadable line in {path}: {line!r} ({error})") from error
    if header.get("check") != check:
        raise BenchError(f"{path} reports {header.get('check')!r}, not {check}")
    if not ended:
        raise BenchError(f"{path} stops before its end line")
    if header.get("unannotated") != "0":
        raise BenchError(f"{path}: nets without routed parasitics ({header.get('unannotated')})")
    if not groups:
        raise BenchError(f"{path} holds no timed path group")
    if not all(math.isfinite(slack) and abs(slack) < 1e6 for slack in groups.values()):
        raise BenchError(f"{path} holds a slack out of range")
    worst = min(groups, key=groups.get)
    return groups[worst], worst


def parse_cells(path):
    metrics = read_metrics(path)
    cells = metric_number(metrics, CELL_METRIC, path)
    area = metric_number(metrics, AREA_METRIC, path)
    if cells <= 0 or area <= 0:
        raise BenchError(f"{path} gives {cells} cells and {area} um2")
    return int(cells), area


def read_results(work):
    work = Path(work)
    logs = work / "logs" / DESIGN_FOLDER
    reports = work / "reports" / DESIGN_FOLDER
    figures = {"route_violations": parse_route(logs / "5_2_route.json", reports / "5_route_drc.rpt")}
    for check in CHECKS:
        slack, group = parse_slack(work / f"slack_{check}.txt", check)
        figures[f"{check}_slack_ps"] = slack
        figures[f"{check}_group"] = group
    figures["cells"], figures["area_um2"] = parse_cells(logs / "6_report.json")
    return figures


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None, help="flow folder (WORK_HOME)")
    parser.add_argument("--read-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    arguments = parser.parse_args(argv)
    work = (arguments.work or default_work()).resolve()
    started = time.process_time()

    try:
        if not arguments.read_only:
            done = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT)
            if done.returncode != 0:
                raise BenchError(f"flow/run.sh failed ({done.returncode})")
        figures = read_results(work)
    except BenchError as error:
        print(f"flow bench failed: {error} (flow folder {work})", file=sys.stderr)
        return 1

    print(f"worst setup path group: {figures['setup_group']}, worst hold path group: "
          f"{figures['hold_group']}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ps = {figures['setup_slack_ps']:.1f}")
    print(f"hold_slack_ps = {figures['hold_slack_ps']:.1f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"bench_cpu_s = {time.process_time() - started + child_cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
