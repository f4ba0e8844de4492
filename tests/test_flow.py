# ==========================================================================================
# test_flow.py  report parsing of the flow bench
# ==========================================================================================
import importlib.util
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


# ------------------------------------------------------------------------------------------
# Output loads from the netlists
# ------------------------------------------------------------------------------------------

def load_generator():
    spec = importlib.util.spec_from_file_location("flow_loads", ROOT / "flow" / "loads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loads = load_generator()
LOAD_CASES = CASES / "loads"


def copy_load_cases(folder):
    shutil.copytree(LOAD_CASES, folder, dirs_exist_ok=True)
    return folder


def case_loads(folder=LOAD_CASES, table="fin_cap.csv"):
    return loads.output_loads(loads.netlist_subcircuits(folder), loads.rtl_outputs(folder / "pll_ctrl.sv"),
                              loads.read_table(folder / table), loads.wire_capacitance(folder / "wire.sp"))


def test_loads_known():
    found = case_loads()
    assert list(found) == ["GEAR", "BAND[0]", "PRE", "RDATA[0]", "RDATA[1]", "LOCK"]
    assert found["GEAR"][:2] == (pytest.approx(2.0), pytest.approx(1.1))
    assert found["BAND[0]"][:2] == (pytest.approx(4.5), pytest.approx(0.6))
    assert found["PRE"][:2] == (pytest.approx(2.9), pytest.approx(2.5))
    assert found["GEAR"][2:] == ("GEAR", "nmos_lvt l=20n gate 30")
    assert found["LOCK"] == (4.0, 4.0, None, "")


def test_loads_either_order(tmp_path):
    lines = (LOAD_CASES / "fin_cap.csv").read_text().split("\n")
    rows = [line for line in lines[2:] if line]
    (tmp_path / "reversed.csv").write_text("\n".join(lines[:2] + rows[::-1]) + "\n")
    assert case_loads(table=tmp_path / "reversed.csv") == case_loads()


def test_loads_block_written(tmp_path):
    folder = copy_load_cases(tmp_path)
    old, new = loads.generated_sdc(folder / "constraint.sdc", folder, folder / "pll_ctrl.sv",
                                   folder / "fin_cap.csv")
    assert old == (LOAD_CASES / "constraint.sdc").read_text()
    lines = new.split("\n")
    assert lines[0] == "current_design pll_ctrl"
    assert lines[1].startswith("# loads-begin, generated by flow/loads.py")
    assert "set_load -max    4.50 [get_ports {BAND[0]}]" in lines
    assert "set_load -min    0.60 [get_ports {BAND[0]}]" in lines
    assert "set_load 4 [get_ports {RDATA[*] LOCK}]" in lines
    assert "set_load 4 [all_outputs]" not in lines
    assert lines[-3:] == ["# loads-end", "set_false_path -from [get_ports RSTN]", ""]


def test_loads_committed_sdc_current():
    old, new = loads.generated_sdc()
    assert old == new, "run python3 flow/loads.py: the SDC's loads differ from the netlists"
    assert loads.main(["check"]) == 0
    assert loads.main(["write"]) == 2


def test_loads_measure_bias():
    assert loads.bias_nets("nmos_lvt", "gate", "max") == ("inv", "q", "0", "0")
    assert loads.bias_nets("pmos_lvt", "gate", "max") == ("inv", "q", "vdd", "vdd")
    assert loads.bias_nets("pmos_lvt", "gate", "min") == ("0", "q", "0", "vdd")
    assert loads.bias_nets("pmos_lvt", "channel", "max") == ("q", "0", "q", "q")
    assert loads.bias_nets("nmos_lvt", "channel", "min") == ("q", "0", "q", "q")


@pytest.mark.parametrize("old, new", [
    ("nfin=10 asej", "nf=10 asej"),
    ("N3 x y VSS", "N3 G G VSS"),
    ("N3 x y VSS VSS nmos_lvt", "N3 x y G VSS nmos_lvt"),
    ("C1 G G 1f", "R1 G x 1k"),
    ("C1 G G 1f", "C1 G VSS {2f*crazy}"),
    ("C1 G G 1f", "C1 G VSS"),
    ("nfin=10 m=2", "nfin=2.5 m=2"),
    (".ends bank", ""),
])
def test_loads_garbled_cell(tmp_path, old, new):
    folder = copy_load_cases(tmp_path)
    text = (folder / "cells.sp").read_text()
    assert old in text
    (folder / "cells.sp").write_text(text.replace(old, new, 1))
    with pytest.raises(loads.LoadError):
        case_loads(folder)


@pytest.mark.parametrize("old, new", [
    ("xbank VDD VSS B0 P bank", "xbank VDD VSS B0 bank"),
    ("xbank VDD VSS B0 P bank", "xbank VDD VSS B0 P vault"),
    (".subckt pll_top", ".subckt pll_root"),
])
def test_loads_garbled_top(tmp_path, old, new):
    folder = copy_load_cases(tmp_path)
    text = (folder / "top.sp").read_text()
    (folder / "top.sp").write_text(text.replace(old, new))
    with pytest.raises(loads.LoadError):
        case_loads(folder)


@pytest.mark.parametrize("old, new", [
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50", "nmos_lvt,20,gate,max,tt,27,0.7,1,fifty"),
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50", "nmos_lvt,20,gate,max,tt,27,0.7,1,-50"),
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50", "nmos_lvt,20,gate,max,tt,27,0.7,1"),
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50", "nmos_lvt,20,gate,most,tt,27,0.7,1,50"),
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50", "nmos_lvt,20,gate,max,ss,125,0.7,1,50"),
    ("nmos_lvt,20,gate,max,tt,27,0.7,1,50\n", ""),
    ("pmos_lvt,240,channel,min,ss,125,0.665,1.2,10\n", ""),
    ("af_per_fin", "aF"),
])
def test_loads_garbled_table(tmp_path, old, new):
    folder = copy_load_cases(tmp_path)
    text = (folder / "fin_cap.csv").read_text()
    assert old in text
    (folder / "fin_cap.csv").write_text(text.replace(old, new))
    with pytest.raises(loads.LoadError):
        case_loads(folder)


def test_loads_missing_inputs(tmp_path):
    folder = copy_load_cases(tmp_path)
    for name in ("wire.sp", "fin_cap.csv", "pll_ctrl.sv"):
        (folder / name).rename(folder / f"{name}.away")
        with pytest.raises(loads.LoadError):
            case_loads(folder)
        (folder / f"{name}.away").rename(folder / name)
    (folder / "pll_ctrl.sv").write_text("module pll_ctrl (input logic REF);\nendmodule\n")
    with pytest.raises(loads.LoadError):
        case_loads(folder)


@pytest.mark.parametrize("text", ["current_design pll_ctrl\nset_load 4 [all_outputs]\n",
                                  "# loads-end\n# loads-begin\n",
                                  "# loads-begin\n# loads-end\n# loads-begin\n# loads-end\n"])
def test_loads_sdc_without_block(tmp_path, text):
    folder = copy_load_cases(tmp_path)
    (folder / "constraint.sdc").write_text(text)
    with pytest.raises(loads.LoadError):
        loads.generated_sdc(folder / "constraint.sdc", folder, folder / "pll_ctrl.sv", folder / "fin_cap.csv")


def test_loads_measure_known_capacitor(tmp_path):
    from bench import spicelib

    point = spicelib.corner("tt")
    body, names = loads.measure_body([("nmos_lvt", 20, "gate")])
    fins = loads.MEASURE_FINS
    body = body.replace(".tran", f"Vknown known ramp 0\nCknown known 0 {fins * 50}a\n.tran")
    body += "\n.meas tran known integ i(Vknown) from=0 to=2n"
    workspace = spicelib.Workspace(tmp_path, point, cells=[])
    log = workspace.simulate("known", "known capacitor", body)
    charges = spicelib.measures(log, "known", *(name for name, _ in names))
    assert loads.per_fin_af(charges["known"], point.vdd) == pytest.approx(50, rel=1e-3)
    gate_max, gate_min = (loads.per_fin_af(charges[name], point.vdd) for name, _ in names)
    assert 30 < gate_max < 100
    assert 5 < gate_min < gate_max / 2
