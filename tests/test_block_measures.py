# ==========================================================================================
# test_block_measures.py  enable and restorer bench measurements
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import spicelib
from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / "bench" / "blocks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


enable = load("enable")
lsh = load("lsh")


# ------------------------------------------------------------------------------------------
# Settling after enable
# ------------------------------------------------------------------------------------------

def exponential(sign, tau=50e-9, start=20e-9):
    time = np.linspace(0, 600e-9, 60001)
    voltage = np.where(time < start, 0.7, 0.45 + sign * 0.1 * np.exp(-(time - start) / tau))
    return time, voltage


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    time, voltage = exponential(sign)
    found = enable.settle_time(time, voltage, 0.45, 5e-3, 20e-9)
    assert found == pytest.approx(50e-9 * np.log(0.1 / 5e-3), rel=2e-3)


def test_settle_time_follows_the_time_constant():
    slow = enable.settle_time(*exponential(1, tau=100e-9), 0.45, 5e-3, 20e-9)
    fast = enable.settle_time(*exponential(1, tau=50e-9), 0.45, 5e-3, 20e-9)
    assert slow == pytest.approx(2 * fast, rel=5e-3)


def test_settle_time_unsettled_run_fails():
    time, voltage = exponential(1, tau=400e-9)
    with pytest.raises(spicelib.SimulationError):
        enable.settle_time(time, voltage, 0.45, 5e-3, 20e-9)


def test_settle_time_garbled_input_fails():
    time, voltage = exponential(1)
    voltage[100] = np.nan
    with pytest.raises(spicelib.SimulationError):
        enable.settle_time(time, voltage, 0.45, 5e-3, 20e-9)
    with pytest.raises(spicelib.SimulationError):
        enable.settle_time(time[:-1], voltage, 0.45, 5e-3, 20e-9)


def test_final_value_is_the_mean_of_the_last_window():
    time = np.linspace(0, 100e-9, 10001)
    voltage = np.where(time > 80e-9, 0.46, 0.40)
    assert enable.final_value(time, voltage, 10e-9) == pytest.approx(0.46)


# ------------------------------------------------------------------------------------------
# Restorer with its ring stopped
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rail", [0.0, 0.7])
def test_rail_time_of_an_exponential(rail):
    time = np.linspace(0, 90e-9, 90001)
    start, tau = 10e-9, 5e-9
    towards = np.exp(-np.clip(time - start, 0, None) / tau)
    voltage = rail + (0.35 - rail) * towards
    found = lsh.rail_time(time, voltage, 0.7, start)
    assert found == pytest.approx(tau * np.log(0.35 / 0.07), rel=2e-3)


def test_rail_time_mid_rail_fails():
    time = np.linspace(0, 90e-9, 9001)
    with pytest.raises(spicelib.SimulationError):
        lsh.rail_time(time, np.full(time.size, 0.36), 0.7, 10e-9)


def test_mean_over_a_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, -1e-3)
    assert lsh.mean_over(time, current, 6e-9, 9e-9) == pytest.approx(-1e-3)
    assert lsh.mean_over(time, current, 1e-9, 4e-9) == pytest.approx(-2e-3)


# ------------------------------------------------------------------------------------------
# Decks run once
# ------------------------------------------------------------------------------------------
# Batch ngspice runs a deck twice when it holds .meas lines and a .control block.

def runs_twice(body):
    words = [line.split()[0].lower() for line in body.split("\n") if line.split()]
    return any(word.startswith(".meas") for word in words) and ".control" in words


def test_deck_with_meas_and_control_is_caught():
    assert runs_twice(".tran 1p 2n\n.meas tran vb find v(b) at=1n\n.control\nrun\n.endc\n")
    assert not runs_twice(".tran 1p 2n\n.meas tran vb find v(b) at=1n\n")
    assert not runs_twice(".tran 1p 2n\n.control\nrun\necho \".meas\"\n.endc\n")


def block_decks():
    win, lpf, ldo = load("win"), load("lpf"), load("ldo")
    static_offset, pump_offset, cp = load("static_offset"), load("pump_offset"), load("cp")
    netlist = (ROOT / "netlist" / "ldo.sp").read_text()
    yield "win", win.deck_body(0.39, 0.51)
    yield "win kick", win.kick_body(0.7, 10e-12)
    yield "lsh ring", lsh.ring_body(0.45, 2e-12)
    yield "lsh sensor", lsh.sensor_body(0.45)
    for method in lpf.METHODS:
        yield f"lpf preset {method}", lpf.preset_body(method)
    yield "lpf leakage", lpf.leakage_body(0.7)
    yield "lpf gear", lpf.gear_body(True)
    yield "lpf gear exit", lpf.gear_exit_body("0.45")
    yield "lpf gear pin", lpf.gear_pin_body(True)
    yield "ldo dc", ldo.dc_body(0.45, True, 0.7)
    yield "ldo ac", ldo.ac_body(netlist, 0.45, 1.0, True)
    yield "ldo noise", ldo.noise_body(0.45, 1.0, True)
    yield "ldo step", ldo.step_body(0.45, True, ldo.device_load(True)[0], 16)
    yield "static offset", static_offset.deck_body(0.7)
    yield "pump offset", pump_offset.deck_body(50e-9)
    yield "cp static", cp.static_body(True, False, True, False)
    yield "cp pulse", cp.pulse_body(40e-12, None)


DECKS = list(block_decks())


@pytest.mark.parametrize("name, body", DECKS, ids=[name for name, _ in DECKS])
def test_block_decks_run_once(name, body):
    assert not runs_twice(body), name


# ------------------------------------------------------------------------------------------
# Regulator load and dropout sweeps
# ------------------------------------------------------------------------------------------
ldo = load("ldo")


def load_sweep(path, step=0.02e-3):
    loads = np.arange(0, 2e-3 + step / 2, step)
    vreg = 0.45 - 2.0 * loads
    current = loads + 0.5e-3
    np.savetxt(path, np.column_stack([loads, vreg, loads, current]))


def test_load_points_are_read_at_the_listed_loads(tmp_path):
    load_sweep(tmp_path / "loads.txt")
    found = ldo.points(tmp_path / "loads.txt")
    assert [load for load, _, _ in found] == ldo.LIGHT_LOADS_MA + ldo.RING_LOADS_MA + [ldo.HEAVY_MA]
    heavy = dict((load, (vreg, current)) for load, vreg, current in found)[ldo.HEAVY_MA]
    assert heavy == pytest.approx((0.446, 2.5e-3))


def test_load_sweep_missing_a_load_or_garbled_fails(tmp_path):
    load_sweep(tmp_path / "coarse.txt", step=0.3e-3)
    with pytest.raises(spicelib.SimulationError):
        ldo.points(tmp_path / "coarse.txt")
    np.savetxt(tmp_path / "short.txt", np.zeros((5, 2)))
    with pytest.raises(spicelib.SimulationError):
        ldo.points(tmp_path / "short.txt")


def dropout_ramp(path, top=0.6, knee=0.551, offset=0.002):
    """Load ramp at the start VREF, then VREF rising, VREG following up to a knee."""
    ramp = np.concatenate([np.arange(-ldo.LOAD_RAMP, 0, ldo.DROPOUT_STEP),
                           np.arange(0, top - ldo.DROPOUT_START + 1e-9, ldo.DROPOUT_STEP)])
    vref = ldo.DROPOUT_START + np.maximum(ramp, 0)
    vreg = np.minimum(vref + offset, knee + 0.2 * (vref - knee))
    vreg[ramp < 0] = 0.1
    np.savetxt(path, np.column_stack([ramp, vref, ramp, vreg]))


def test_dropout_reads_only_the_heavy_load_part_of_the_ramp(tmp_path):
    dropout_ramp(tmp_path / "dropout.txt")
    drop, vref = ldo.dropout(tmp_path / "dropout.txt", 0.7, 0.002)
    assert vref == pytest.approx(0.56)
    assert drop == pytest.approx(0.7 - (0.551 + 0.2 * 0.009))


def test_dropout_knee_lower_gives_more_dropout(tmp_path):
    dropout_ramp(tmp_path / "high.txt", knee=0.551)
    dropout_ramp(tmp_path / "low.txt", knee=0.501)
    assert ldo.dropout(tmp_path / "low.txt", 0.7, 0.002)[0] > ldo.dropout(tmp_path / "high.txt", 0.7, 0.002)[0]


def test_dropout_garbled_fails(tmp_path):
    dropout_ramp(tmp_path / "dropout.txt")
    data = np.loadtxt(tmp_path / "dropout.txt")
    data[100, 3] = np.nan
    np.savetxt(tmp_path / "bad.txt", data)
    with pytest.raises(spicelib.SimulationError):
        ldo.dropout(tmp_path / "bad.txt", 0.7, 0.002)
    np.savetxt(tmp_path / "narrow.txt", data[:, :2])
    with pytest.raises(spicelib.SimulationError):
        ldo.dropout(tmp_path / "narrow.txt", 0.7, 0.002)
