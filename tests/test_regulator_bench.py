# ==========================================================================================
# test_regulator_bench.py  sensor regulator mode of the regulator testbench
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import spicelib
from conftest import ROOT

spec = importlib.util.spec_from_file_location("block_ldo", ROOT / "bench" / "blocks" / "ldo.py")
ldo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ldo)


def test_sensor_loads_bracket_the_rings_load():
    assert ldo.sensor_loads("tt") == [0.0, 0.018, 0.022, 0.027]
    assert ldo.sensor_loads("ss")[0] == 0.0
    assert ldo.sensor_loads("ss")[2] < ldo.sensor_loads("tt")[2] < ldo.sensor_loads("ff")[2]


def test_sensor_loads_of_an_unknown_process_fail():
    with pytest.raises(spicelib.SimulationError):
        ldo.sensor_loads("nokit")


def test_sensor_sweep_read_at_its_loads(tmp_path):
    loads = np.arange(0, 0.043e-3 + 0.5e-6, 1e-6)
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([loads, 0.45 - 100.0 * loads]))
    found = ldo.points(tmp_path / "sweep.txt", ldo.sensor_loads("ff"), columns=2)
    assert [load for load, _, _ in found] == [0.0, 0.027, 0.034, 0.043]
    assert found[2][1] == pytest.approx(0.45 - 100.0 * 0.034e-3)
    with pytest.raises(spicelib.SimulationError):
        ldo.points(tmp_path / "sweep.txt", [0.0, 0.05], columns=2)
    with pytest.raises(spicelib.SimulationError):
        ldo.points(tmp_path / "sweep.txt", ldo.sensor_loads("ff"), columns=4)


def test_open_loop_sensor_regulator_takes_its_feedback_from_a_port():
    text = ldo.open_loop_cell((ROOT / "netlist" / "sldo.sp").read_text(), "sldo")
    assert ".subckt sldo_open" in text and "ldo_open" not in text.replace("sldo_open", "")
    assert text.strip().endswith(".ends sldo_open")
    feedback = [line for line in text.splitlines() if line.startswith("Nfb")]
    assert feedback and all(line.split()[2] == "FB" for line in feedback)


def test_open_loop_of_a_missing_cell_fails():
    with pytest.raises(spicelib.SimulationError):
        ldo.open_loop_cell((ROOT / "netlist" / "ldo.sp").read_text(), "sldo")
