# ==========================================================================================
# test_lsh_duty.py  duty of the level restorer's output
# ==========================================================================================
import importlib.util

import numpy as np
import pytest

from bench import spicelib
from conftest import ROOT

spec = importlib.util.spec_from_file_location("block_lsh", ROOT / "bench" / "blocks" / "lsh.py")
lsh = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lsh)


def square(duty, period=200e-12, stop=6e-9, vdd=0.7):
    time = np.linspace(0, stop, 60001)
    phase = np.mod(time, period) / period
    return time, np.where(phase < duty, vdd, 0.0)


@pytest.mark.parametrize("duty", [0.40, 0.50, 0.58])
def test_duty_of_a_square_wave(duty):
    time, voltage = square(duty)
    assert lsh.duty_cycle(time, voltage, 0.7, 1e-9, 5e-9) == pytest.approx(duty, abs=2e-3)


def test_inverted_wave_gives_the_complement():
    time, voltage = square(0.40)
    assert lsh.duty_cycle(time, 0.7 - voltage, 0.7, 1e-9, 5e-9) == pytest.approx(0.60, abs=2e-3)


def test_stopped_or_short_wave_fails():
    time = np.linspace(0, 6e-9, 6001)
    with pytest.raises(spicelib.SimulationError):
        lsh.duty_cycle(time, np.full(time.size, 0.35), 0.7, 1e-9, 5e-9)
    time, voltage = square(0.5)
    with pytest.raises(spicelib.SimulationError):
        lsh.duty_cycle(time, voltage, 0.7, 1e-9, 1.3e-9)


def test_glitch_inside_a_cycle_fails():
    time, voltage = square(0.5)
    voltage[(time > 2.02e-9) & (time < 2.03e-9)] = 0.0
    with pytest.raises(spicelib.SimulationError):
        lsh.duty_cycle(time, voltage, 0.7, 1e-9, 5e-9)
