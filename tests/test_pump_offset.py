# ==========================================================================================
# test_pump_offset.py  charge per cycle and leakage pick of the pump and filter benches
# ==========================================================================================
import numpy as np
import pytest

from bench import spicelib
from bench.blocks import lpf, pump_offset
from model import measure

PERIOD = 4e-9
EDGES = [1e-9 + index * PERIOD for index in range(pump_offset.ZERO_CYCLES + pump_offset.STEP_CYCLES)]


def pulses(widths, height, delay=20e-12):
    """A current of height for widths[k] from delay after edge k, zero elsewhere."""
    time = np.arange(0.0, EDGES[-1] + PERIOD, 0.5e-12)
    current = np.zeros_like(time)
    for edge, width in zip(EDGES, widths):
        current[(time >= edge + delay) & (time < edge + delay + width)] = height
    return time, current


def test_cycle_charge_of_known_pulses():
    time, current = pulses([30e-12] * len(EDGES), 50e-6)
    charges = pump_offset.cycle_charges(time, current, EDGES, PERIOD)
    assert charges == pytest.approx(np.full(len(EDGES), 1.5e-15), rel=0.02)


def test_cycle_charge_keeps_sign_and_cycle():
    widths = [10e-12 * (1 + index) for index in range(len(EDGES))]
    time, current = pulses(widths, -40e-6)
    charges = pump_offset.cycle_charges(time, current, EDGES, PERIOD)
    assert charges == pytest.approx(-40e-6 * np.array(widths), rel=0.05)


def offset(net):
    zero = np.full(pump_offset.ZERO_CYCLES, net)
    late = np.full(pump_offset.STEP_CYCLES, net + 50e-6 * pump_offset.STEP)
    return pump_offset.offset_figures(np.concatenate([zero, late]))


def test_offset_is_fb_minus_ref_that_cancels_the_charge():
    assert offset(0.5e-15)["gain_ua"] == pytest.approx(50.0, rel=1e-6)
    assert offset(0.5e-15)["static_offset_ps"] == pytest.approx(-10.0, rel=1e-6)
    assert offset(-1e-15)["static_offset_ps"] == pytest.approx(20.0, rel=1e-6)


def test_charge_falling_with_late_fb_fails():
    charges = np.concatenate([np.full(pump_offset.ZERO_CYCLES, 1e-15), np.full(pump_offset.STEP_CYCLES, -1e-15)])
    with pytest.raises(measure.MeasurementError):
        pump_offset.offset_figures(charges)


def test_garbled_or_short_current_fails():
    time, current = pulses([30e-12] * len(EDGES), 50e-6)
    current[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        pump_offset.cycle_charges(time, current, EDGES, PERIOD)
    with pytest.raises(measure.MeasurementError):
        pump_offset.cycle_charges(time[: time.size // 2], current[: time.size // 2], EDGES, PERIOD)


def test_largest_leakage_keeps_its_sign_in_both_orders():
    currents = [1e-9] * 10 + [-3e-9, 2e-9]
    assert lpf.largest(currents) == -3e-9
    assert lpf.largest([-value for value in reversed(currents)]) == 3e-9
    with pytest.raises(spicelib.SimulationError):
        lpf.largest([1e-9, 2e-9])
