# ==========================================================================================
# test_block_measures.py  ring, enable and restorer bench measurements
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import ring, spicelib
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
# Ring slots
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_slot_figures_of_a_square_wave(duty):
    frequency = 5e9
    time = np.arange(0, 4e-9, 1e-13)
    phase = (time * frequency) % 1
    output = np.where(phase < duty, 0.7, 0.0)
    current = np.full(time.size, 8e-4)
    vreg = np.full(time.size, 0.451)
    found = ring.slot_figures(time, output, current, vreg, 0.35, (0.0, 4e-9))
    assert found[0] == pytest.approx(frequency, rel=1e-3)
    assert found[1] == pytest.approx(8e-4, rel=1e-3)
    assert found[2] == pytest.approx(duty, abs=2e-3)
    assert found[3] == pytest.approx(0.451, rel=1e-3)


def test_slot_figures_too_few_edges_fail():
    time = np.arange(0, 4e-9, 1e-13)
    output = np.where((time % 2e-9) < 1e-9, 0.0, 0.7)
    flat = np.zeros(time.size)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_figures(time, output, flat, flat, 0.35, (0.0, 4e-9))


def test_check_settled_accepts_a_flat_vreg_and_rejects_a_drifting_one():
    time = np.linspace(0, 10e-9, 10001)
    ring.check_settled(time, np.full(time.size, 0.45), (8e-9, 10e-9))
    falling = 0.55 - 5e6 * time
    with pytest.raises(spicelib.SimulationError):
        ring.check_settled(time, falling, (8e-9, 10e-9))
    with pytest.raises(spicelib.SimulationError):
        ring.check_settled(time, falling[::-1], (8e-9, 10e-9))


def test_slot_bounds_are_the_slot_clock_rises():
    time = np.arange(0, 8e-9, 1e-12)
    clock = np.where((time % 2e-9) > 1e-9, 0.7, 0.0)
    bounds = ring.slot_bounds(time, clock, 0.35, 3)
    assert [start for start, _ in bounds] == pytest.approx([1e-9, 3e-9, 5e-9], abs=2e-12)
    assert bounds[-1][1] == pytest.approx(7e-9, abs=2e-12)


def test_slot_bounds_of_a_short_or_long_sequence_fail():
    time = np.arange(0, 8e-9, 1e-12)
    clock = np.where((time % 2e-9) > 1e-9, 0.7, 0.0)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_bounds(time, clock, 0.35, 5)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_bounds(time, clock, 0.35, 2)


def test_state_table_steps_through_the_codes_then_holds_done():
    table = ring.state_table([5, 18]).strip().split("\n")
    assert table[0] == "0 1s 0s 1s 0s 0s 0s 0 -> 1"
    assert table[2] == "1 1s 0s 1s 0s 0s 0s 0 -> 2"
    assert table[4] == "2 0s 1s 0s 0s 1s 0s 0 -> 3"
    assert table[6] == "3 0s 1s 0s 0s 1s 1s 0 -> 3"
    assert table[7].split() == ["1", "->", "3"]
