# ==========================================================================================
# test_flow.py  report parsing of the flow bench
# ==========================================================================================
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from bench import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


# ------------------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------------------

def test_route_clean():
    assert flow.parse_route(CASES / "route_clean.json", CASES / "drc_clean.rpt") == 0


def test_route_three():
    assert flow.parse_route(CASES / "route_three.json", CASES / "drc_three.rpt") == 3


@pytest.mark.parametrize("metrics, report", [
    ("route_clean.json", "drc_three.rpt"),
    ("route_three.json", "drc_clean.rpt"),
])
def test_route_disagreeing(metrics, report):
    with pytest.raises(flow.BenchError):
        flow.parse_route(CASES / metrics, CASES / report)


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[0]",
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_route_garbled(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(flow.BenchError):
        flow.parse_route(path, CASES / "drc_clean.rpt")


def test_route_missing(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.parse_route(tmp_path / "absent.json", CASES / "drc_clean.rpt")
    with pytest.raises(flow.BenchError):
        flow.parse_route(CASES / "route_clean.json", tmp_path / "absent.rpt")


# ------------------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------------------

def test_slack_known():
    assert flow.parse_slack(CASES / "slack_setup.txt", "setup") == (266.436, "REF:output_setup")
    assert flow.parse_slack(CASES / "slack_hold.txt", "hold") == (18.128, "SCKC:hold")


@pytest.mark.parametrize("first, second", [(("REF:hold", -12.5), ("FB:hold", 30.0)),
                                           (("FB:hold", 30.0), ("REF:hold", -12.5))])
def test_slack_worst_either_order(tmp_path, first, second):
    path = tmp_path / "slack.txt"
    groups = "".join(f"group {name} {value}\n" for name, value in (first, second))
    path.write_text(f"check hold\nlibraries 5\nunannotated 0\n{groups}end\n")
    assert flow.parse_slack(path, "hold") == (-12.5, "REF:hold")


def test_slack_wrong_check():
    with pytest.raises(flow.BenchError):
        flow.parse_slack(CASES / "slack_hold.txt", "setup")


HOLD_TEXT = (CASES / "slack_hold.txt").read_text()


@pytest.mark.parametrize("text", [
    "",
    HOLD_TEXT.replace("end\n", ""),
    HOLD_TEXT.replace("unannotated 0", "unannotated 12"),
    HOLD_TEXT.replace("unannotated 0\n", ""),
    HOLD_TEXT.replace("18.128", "18,128"),
    HOLD_TEXT.replace("18.128", "inf"),
    HOLD_TEXT.replace("18.128", "1e30"),
    HOLD_TEXT.replace("group SCKC:hold", "group FB:hold"),
    HOLD_TEXT.replace("group REF:removal 19.469", "group REF:removal"),
    HOLD_TEXT.replace("end\n", "Error: slack.tcl, 40\nend\n"),
    "check hold\nlibraries 5\nunannotated 0\nend\n",
])
def test_slack_garbled(tmp_path, text):
    path = tmp_path / "slack.txt"
    path.write_text(text)
    with pytest.raises(flow.BenchError):
        flow.parse_slack(path, "hold")


def test_slack_missing(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(tmp_path / "absent.txt", "hold")


# ------------------------------------------------------------------------------------------
# Cells and a whole flow folder
# ------------------------------------------------------------------------------------------

def test_cells_known():
    assert flow.parse_cells(CASES / "finish.json") == (8499, pytest.approx(1026.81))


def test_cells_missing_key(tmp_path):
    path = tmp_path / "finish.json"
    path.write_text(json.dumps({"finish__design__instance__count": 8499}))
    with pytest.raises(flow.BenchError):
        flow.parse_cells(path)


def build_work(work):
    logs = work / "logs" / flow.DESIGN_FOLDER
    reports = work / "reports" / flow.DESIGN_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish.json", logs / "6_report.json")
    for check in flow.CHECKS:
        shutil.copy(CASES / f"slack_{check}.txt", work / f"slack_{check}.txt")


def test_results_known(tmp_path):
    build_work(tmp_path)
    figures = flow.read_results(tmp_path)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ps"] == 266.436
    assert figures["hold_slack_ps"] == 18.128
    assert figures["cells"] == 8499


@pytest.mark.parametrize("name", ["slack_hold.txt", "slack_setup.txt",
                                  "logs/asap7/pll_ctrl/base/6_report.json",
                                  "reports/asap7/pll_ctrl/base/5_route_drc.rpt"])
def test_results_missing_report(tmp_path, name, capsys):
    build_work(tmp_path)
    (tmp_path / name).unlink()
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 1
    assert "route_violations" not in capsys.readouterr().out


def test_bench_prints_figures(tmp_path, capsys):
    build_work(tmp_path)
    assert flow.main(["--work", str(tmp_path), "--read-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ps = 266.4" in lines
    assert "hold_slack_ps = 18.1" in lines
    assert any(line.startswith("bench_cpu_s = ") for line in lines)


def test_run_script_refuses_tree_outside_build():
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(ROOT / "flow" / "scratch")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert not (ROOT / "flow" / "scratch").exists()
