# ==========================================================================================
# test_lpf_gear.py  gear-exit measurement of the lpf bench
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import spicelib
from conftest import ROOT

spec = importlib.util.spec_from_file_location("block_lpf", ROOT / "bench" / "blocks" / "lpf.py")
lpf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lpf)

EDGE = 10e-9
LEVEL = 0.45
CAPACITANCE = 410e-12


def exit_wave(step, bump, tau=6e-9, stop=220e-9):
    """VCTRL that moves by a settled step plus a decaying bump at the edge."""
    time = np.linspace(0, stop, 22001)
    after = np.clip(time - EDGE, 0, None)
    vctrl = np.where(time < EDGE, LEVEL, LEVEL + step + bump * np.exp(-after / tau))
    return time, vctrl


# ------------------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_charge_area_and_peak_of_a_known_exit(sign):
    time, vctrl = exit_wave(sign * 2e-6, sign * 0.5e-3)
    charge, area, peak = lpf.exit_step(time, vctrl, EDGE, CAPACITANCE)
    assert charge == pytest.approx(sign * 2e-6 * CAPACITANCE, rel=1e-3)
    assert area == pytest.approx(sign * 0.5e-3 * 6e-9, rel=2e-3)
    assert peak == pytest.approx(sign * (0.5e-3 + 2e-6), rel=1e-3)


def test_area_follows_the_time_constant():
    slow = lpf.exit_step(*exit_wave(0.0, 0.5e-3, tau=12e-9), EDGE, CAPACITANCE)[1]
    fast = lpf.exit_step(*exit_wave(0.0, 0.5e-3, tau=6e-9), EDGE, CAPACITANCE)[1]
    assert slow == pytest.approx(2 * fast, rel=2e-3)


def test_charge_follows_the_capacitance():
    time, vctrl = exit_wave(3e-6, 0.0)
    assert lpf.exit_step(time, vctrl, EDGE, 2 * CAPACITANCE)[0] == pytest.approx(
        2 * lpf.exit_step(time, vctrl, EDGE, CAPACITANCE)[0], rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2e-3, -0.4e-3), (-0.4e-3, 0.2e-3)])
def test_peak_is_the_larger_move_with_its_sign(first, second):
    time = np.linspace(0, 220e-9, 22001)
    vctrl = np.full_like(time, LEVEL)
    vctrl += first * np.exp(-((time - 12e-9) / 0.5e-9) ** 2) + second * np.exp(-((time - 20e-9) / 0.5e-9) ** 2)
    peak = lpf.exit_step(time, vctrl, EDGE, CAPACITANCE)[2]
    assert peak == pytest.approx(-0.4e-3, rel=1e-3)


def test_level_before_the_edge_is_the_reference():
    time, vctrl = exit_wave(0.0, 0.5e-3)
    vctrl[time < EDGE] -= 1e-6
    charge, _, peak = lpf.exit_step(time, vctrl, EDGE, CAPACITANCE)
    assert charge == pytest.approx(1e-6 * CAPACITANCE, rel=1e-3)
    assert peak == pytest.approx(0.5e-3 + 1e-6, rel=1e-3)


# ------------------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------------------

def test_unsettled_exit_fails():
    with pytest.raises(spicelib.SimulationError):
        lpf.exit_step(*exit_wave(0.0, 0.5e-3, tau=100e-9), EDGE, CAPACITANCE)


def test_short_run_fails():
    with pytest.raises(spicelib.SimulationError):
        lpf.exit_step(*exit_wave(0.0, 0.5e-3, stop=100e-9), EDGE, CAPACITANCE)


def test_edge_without_a_level_before_it_fails():
    time, vctrl = exit_wave(0.0, 0.5e-3)
    with pytest.raises(spicelib.SimulationError):
        lpf.exit_step(time, vctrl, 2e-9, CAPACITANCE)


@pytest.mark.parametrize("garble", ["nan", "order", "length", "capacitance"])
def test_garbled_waveform_fails(garble):
    time, vctrl = exit_wave(1e-6, 0.5e-3)
    capacitance = CAPACITANCE
    if garble == "nan":
        vctrl[5000] = np.nan
    elif garble == "order":
        time[5000], time[5001] = time[5001], time[5000]
    elif garble == "length":
        vctrl = vctrl[:-1]
    else:
        capacitance = 0.0
    with pytest.raises(spicelib.SimulationError):
        lpf.exit_step(time, vctrl, EDGE, capacitance)


def test_gear_exit_deck_runs_once():
    body = lpf.gear_exit_body("0.45")
    words = [line.split()[0].lower() for line in body.split("\n") if line.split()]
    assert ".control" in words and not any(word.startswith(".meas") for word in words)
    assert "drive" in body and "Rhold" in body


# ------------------------------------------------------------------------------------------
# GEAR pin load
# ------------------------------------------------------------------------------------------

def test_pin_capacitance_of_a_known_current():
    current = -2 * np.pi * lpf.PIN_HZ * 56e-15
    assert lpf.pin_capacitance(f"Note: done\npin = {current:.9e}\n") == pytest.approx(56e-15, rel=1e-6)
    assert lpf.pin_capacitance(f"pin = {current / 2:.9e}\n") == pytest.approx(28e-15, rel=1e-6)


@pytest.mark.parametrize("text", ["pin = 3.5e-07\n", "pin = 0\n", "no figure here\n", "pin = nan\n"])
def test_pin_capacitance_of_a_bad_log_fails(text):
    with pytest.raises(spicelib.SimulationError):
        lpf.pin_capacitance(text)
