# ==========================================================================================
# test_loop_checks.py  output cycle count and correction sign
# ==========================================================================================
import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

TREF = 4e-9


def decaying_step(step, cycles=8, tau=3.0):
    return step * np.exp(-np.arange(cycles) / tau)


def filter_steps(errors, volts_per_second=1e9):
    """VCTRL change across each edge of a pump whose charge follows the phase error."""
    return errors * volts_per_second


# ------------------------------------------------------------------------------------------
# Output cycles per FB period
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("n", [14, 24])
def test_cycles_of_a_locked_divider(n):
    clock = 0.1e-12 + np.arange(n * 6) * TREF / n
    fb = clock[::n] + 3e-12
    counts = measure.check_cycles(clock, fb, n)
    assert counts.size == 5
    assert np.all(counts == n)


def test_cycles_catch_a_missing_and_an_extra_edge():
    n = 16
    clock = np.arange(n * 6) * TREF / n
    fb = clock[::n] + 1e-12
    with pytest.raises(MeasurementError, match="15"):
        measure.check_cycles(np.delete(clock, 40), fb, n)
    with pytest.raises(MeasurementError, match="17"):
        measure.check_cycles(np.sort(np.append(clock, clock[40] + 1e-12)), fb, n)
    with pytest.raises(MeasurementError):
        measure.check_cycles(clock, fb, n // 2)


def test_cycles_reject_missing_input():
    clock = np.arange(100) * TREF / 16
    with pytest.raises(MeasurementError):
        measure.check_cycles(clock, [], 16)
    with pytest.raises(MeasurementError):
        measure.check_cycles(clock, [clock[3]], 16)
    with pytest.raises(MeasurementError):
        measure.check_cycles(clock, [clock[3], math.nan], 16)
    with pytest.raises(MeasurementError):
        measure.check_cycles(clock, clock[::16], 0)


# ------------------------------------------------------------------------------------------
# Correction sign
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_correction_of_a_phase_step_in_both_directions(step):
    errors = decaying_step(step)
    judged = measure.check_correction(errors, filter_steps(errors))
    assert judged == np.count_nonzero(np.abs(errors) > 2e-12)
    assert judged >= 3


def test_planted_wrong_sign_fails():
    errors = decaying_step(20e-12)
    with pytest.raises(MeasurementError, match="wrong way"):
        measure.check_correction(errors, -filter_steps(errors))


def test_one_wrong_edge_in_ten_passes_and_three_fail():
    errors = np.full(10, 5e-12)
    steps = filter_steps(errors)
    steps[4] *= -1
    assert measure.check_correction(errors, steps) == 10
    steps[[1, 7]] *= -1
    with pytest.raises(MeasurementError, match="3 of 10"):
        measure.check_correction(errors, steps)


def test_too_few_edges_fail():
    errors = np.array([0.5e-12, 3e-12, -1e-12, 2.5e-12, 1.5e-12, 0.2e-12])
    with pytest.raises(MeasurementError, match="2 reference edges"):
        measure.check_correction(errors, filter_steps(errors))
    quiet = np.full(10, 1.9e-12)
    with pytest.raises(MeasurementError, match="0 reference edges"):
        measure.check_correction(quiet, filter_steps(quiet))


def test_correction_rejects_garbled_input():
    errors = decaying_step(20e-12)
    with pytest.raises(MeasurementError):
        measure.check_correction(errors, filter_steps(errors)[:-1])
    with pytest.raises(MeasurementError):
        measure.check_correction(errors, np.append(filter_steps(errors)[:-1], math.nan))
    with pytest.raises(MeasurementError):
        measure.check_correction([], [])
