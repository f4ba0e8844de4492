# ==========================================================================================
# test_win_kick.py  charge per WCK edge of the window cell
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import spicelib
from conftest import ROOT
from model import measure

spec = importlib.util.spec_from_file_location("block_win", ROOT / "bench" / "blocks" / "win.py")
win = importlib.util.module_from_spec(spec)
spec.loader.exec_module(win)

VDD = 0.7
PERIOD = win.WCK_PERIOD
EDGE = 20e-12


# ------------------------------------------------------------------------------------------
# Known waveforms
# ------------------------------------------------------------------------------------------

def pulse_train(time, edges, charges, width=0.3e-9):
    """Triangular current pulses starting at each edge, each carrying its own charge."""
    current = np.zeros_like(time)
    for edge, charge in zip(edges, charges):
        rising = (time >= edge) & (time < edge + width / 2)
        falling = (time >= edge + width / 2) & (time < edge + width)
        peak = 2 * charge / width
        current[rising] += peak * (time[rising] - edge) / (width / 2)
        current[falling] += peak * (edge + width - time[falling]) / (width / 2)
    return current


def clock(time):
    phase = np.mod(time - win.WCK_START, PERIOD)
    level = np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return np.where(time < win.WCK_START, 0.0, VDD * level)


def kick_wave(rise_charge, fall_charge, steps=200001):
    """Bench vectors whose pin current carries the given charge at every WCK rise and fall.

    The filter capacitor keeps charging slowly through every window, so the resistor's
    current alone misses the kick by the capacitor's share.
    """
    stop = win.WCK_START + (win.WCK_PERIODS - 0.5) * PERIOD + win.KICK_AFTER + 0.5e-9
    time = np.linspace(0, stop, steps)
    rises = win.WCK_START + EDGE / 2 + PERIOD * np.arange(win.WCK_PERIODS + 1)
    falls = rises + PERIOD / 2
    wave = {"time": time}
    for scale, (bias, _) in enumerate(win.KICK_BIASES, start=1):
        pin = pulse_train(time, rises, [scale * rise_charge] * rises.size) + \
            pulse_train(time, falls, [scale * fall_charge] * falls.size)
        filter_current = 1e-7 * np.exp(-time / 40e-9)
        wire = 5e-8 * time / stop
        wave[f"ck_{bias}"] = clock(time)
        wave[f"source_{bias}"] = -(pin + filter_current + wire)
        wave[f"filter_{bias}"] = filter_current
        wave[f"wire_{bias}"] = wire
    return wave


def write_wrdata(path, wave):
    columns = []
    for name in win.kick_columns():
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


# ------------------------------------------------------------------------------------------
# Charge per edge
# ------------------------------------------------------------------------------------------

def test_pulse_train_gives_its_charges():
    time = np.linspace(0, 40e-9, 40001)
    edges = np.array([5e-9, 15e-9, 25e-9])
    current = pulse_train(time, edges, [2e-15, -3e-15, 1e-15])
    found = measure.edge_charges(time, current, edges, 1e-9, 8e-9)
    assert found == pytest.approx([2e-15, -3e-15, 1e-15], rel=1e-3)


def test_constant_current_between_samples():
    time = np.linspace(0, 10e-9, 11)
    found = measure.edge_charges(time, np.full(time.size, 1e-6), [3.3e-9, 6.7e-9], 0.25e-9, 1.05e-9)
    assert found == pytest.approx([1.3e-15, 1.3e-15], rel=1e-9)


def test_doubled_and_inverted_charge_are_told_apart():
    time = np.linspace(0, 20e-9, 20001)
    edges = np.array([5e-9])
    single = measure.edge_charges(time, pulse_train(time, edges, [2e-15]), edges, 1e-9, 8e-9)[0]
    double = measure.edge_charges(time, pulse_train(time, edges, [4e-15]), edges, 1e-9, 8e-9)[0]
    inverted = measure.edge_charges(time, pulse_train(time, edges, [-2e-15]), edges, 1e-9, 8e-9)[0]
    assert single == pytest.approx(2e-15, rel=1e-3)
    assert double == pytest.approx(2 * single, rel=1e-3)
    assert inverted == pytest.approx(-single, rel=1e-3)


@pytest.mark.parametrize("change", ["nan", "short", "text", "overlap", "outside", "order", "empty"])
def test_edge_charges_rejects_bad_input(change):
    time = np.linspace(0, 20e-9, 2001)
    current = np.zeros(time.size)
    edges, before, after = np.array([5e-9, 12e-9]), 1e-9, 5e-9
    if change == "nan":
        current[500] = np.nan
    elif change == "short":
        current = current[:-1]
    elif change == "text":
        current = np.array(["0"] * time.size)
    elif change == "overlap":
        after = 6.5e-9
    elif change == "outside":
        edges = np.array([5e-9, 16e-9])
    elif change == "order":
        edges = edges[::-1]
    elif change == "empty":
        edges = np.array([])
    with pytest.raises(measure.MeasurementError):
        measure.edge_charges(time, current, edges, before, after)


# ------------------------------------------------------------------------------------------
# Bench reading
# ------------------------------------------------------------------------------------------

def test_kick_charges_of_known_pin_current():
    charges = win.kick_charges(kick_wave(2e-15, -1.5e-15), VDD)
    for scale, (bias, _) in enumerate(win.KICK_BIASES, start=1):
        rises, falls = charges[bias]
        assert rises == pytest.approx([scale * 2e-15] * win.WCK_PERIODS, rel=2e-3)
        assert falls == pytest.approx([scale * -1.5e-15] * win.WCK_PERIODS, rel=2e-3)


def test_kick_charges_need_the_capacitor_currents():
    wave = kick_wave(2e-15, -1.5e-15)
    wave["filter_vlo"] = np.zeros_like(wave["time"])
    rises, _ = win.kick_charges(wave, VDD)["vlo"]
    assert abs(rises[0] - 2e-15) > 0.1e-15


def test_kick_from_a_written_waveform(tmp_path):
    write_wrdata(tmp_path / "kick.txt", kick_wave(2e-15, -1.5e-15, steps=60001))
    figures = win.read_kick(tmp_path / "kick.txt", VDD)
    assert figures["kick_rise_vlo_fc"] == pytest.approx(2.0, rel=5e-3)
    assert figures["kick_fall_vpreset_fc"] == pytest.approx(-3.0, rel=5e-3)
    assert figures["kick_rise_fc"] == pytest.approx(6.0, rel=5e-3)
    assert figures["kick_fall_fc"] == pytest.approx(-4.5, rel=5e-3)
    assert figures["kick_worst_fc"] == pytest.approx(6.0, rel=5e-3)


def test_missing_or_garbled_kick_waveform_fails(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        win.read_kick(tmp_path / "kick.txt", VDD)
    wave = kick_wave(2e-15, -1.5e-15, steps=60001)
    write_wrdata(tmp_path / "narrow.txt", wave)
    data = np.loadtxt(tmp_path / "narrow.txt")
    np.savetxt(tmp_path / "narrow.txt", data[:, :-2])
    with pytest.raises(spicelib.SimulationError):
        win.read_kick(tmp_path / "narrow.txt", VDD)
    wave["source_vhi"][3000] = np.nan
    with pytest.raises(spicelib.SimulationError):
        win.kick_charges(wave, VDD)


def test_clock_without_a_whole_period_fails():
    wave = kick_wave(2e-15, -1.5e-15)
    wave["ck_vpreset"] = np.where(wave["time"] > 30e-9, 0.0, wave["ck_vpreset"])
    with pytest.raises(spicelib.SimulationError):
        win.kick_charges(wave, VDD)
    wave["ck_vpreset"] = np.zeros_like(wave["time"])
    with pytest.raises(spicelib.SimulationError):
        win.kick_charges(wave, VDD)


# ------------------------------------------------------------------------------------------
# Worst edge
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_kick_figures_pick_the_largest_magnitude_in_both_orders(order):
    charges = {"vlo": (np.array([2e-15, 2.5e-15])[::order], np.array([-1e-15, -3e-15])[::order]),
               "vhi": (np.array([-4e-15, 1e-15])[::order], np.array([3.5e-15, -2e-15])[::order])}
    if order < 0:
        charges = dict(reversed(list(charges.items())))
    figures = win.kick_figures(charges)
    assert figures["kick_rise_vlo_fc"] == pytest.approx(2.5)
    assert figures["kick_fall_vlo_fc"] == pytest.approx(-3.0)
    assert figures["kick_rise_fc"] == pytest.approx(-4.0)
    assert figures["kick_fall_fc"] == pytest.approx(3.5)
    assert figures["kick_worst_fc"] == pytest.approx(-4.0)
