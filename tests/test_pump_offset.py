# ==========================================================================================
# test_pump_offset.py  charge per cycle and leakage pick of the pump and filter benches
# ==========================================================================================
import numpy as np
import pytest

from bench import spicelib
from bench.blocks import lpf, pump_offset, static_offset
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


# ------------------------------------------------------------------------------------------
# Static offset budget
# ------------------------------------------------------------------------------------------

def test_current_into_the_filter_is_cancelled_by_fb_leading():
    assert static_offset.offset_ps(1e-9, 40e-6) == pytest.approx(-0.1)
    assert static_offset.offset_ps(-2e-9, 40e-6) == pytest.approx(0.2)
    assert static_offset.offset_ps(1e-9, 20e-6) == pytest.approx(-0.2)


@pytest.mark.parametrize("current, gain", [(1e-9, 0.0), (1e-9, -40e-6), (float("nan"), 40e-6),
                                           (1e-9, float("nan"))])
def test_offset_without_a_gain_or_current_fails(current, gain):
    with pytest.raises(ValueError):
        static_offset.offset_ps(current, gain)


def test_worst_total_keeps_its_sign_in_both_orders():
    sweep = {"lpf": [-1e-9, -2e-9, -1e-9], "win": [0.0, 0.5e-9, 4e-9], "ldo": [0.0, 0.0, 0.0]}
    assert static_offset.worst_total(sweep, ("lpf", "win", "ldo")) == pytest.approx(3e-9)
    flipped = {name: [-value for value in reversed(values)] for name, values in sweep.items()}
    assert static_offset.worst_total(flipped, ("lpf", "win", "ldo")) == pytest.approx(-3e-9)


@pytest.mark.parametrize("sweep", [{"lpf": [1e-9, 2e-9], "win": [0.0, 0.0]},
                                   {"lpf": [1e-9, float("nan"), 1e-9], "win": [0.0, 0.0, 0.0]}])
def test_short_or_garbled_sweep_fails(sweep):
    with pytest.raises(spicelib.SimulationError):
        static_offset.worst_total(sweep, ("lpf", "win"))


def entry(**changes):
    found = {"process": "ss", "temp": 125.0, "vdd": 0.665, "spread": 1.2, "commit": "abc1234",
             "currents_na": {"lpf": -2.0, "win": 0.0, "ldo": 1.0, "cp": -0.5}, "window_total_na": -4.0,
             "currents_cpu_s": 7.0, "pump": {"net_charge_fc": -0.04, "gain_ua": 40.0, "static_offset_ps": 1.0,
                                             "bench_cpu_s": 90.0}, "pump_exit": 0}
    return found | changes


def test_offsets_add_the_currents_and_the_pump_but_not_the_pump_idle_twice():
    found = static_offset.offsets(entry())
    assert found["lpf"] == pytest.approx(0.2)
    assert found["ldo"] == pytest.approx(-0.1)
    assert found["total"] == pytest.approx(0.2 - 0.1 + 1.0)
    assert found["window"] == pytest.approx(0.4 + 1.0)


def test_point_without_pump_figures_or_currents_has_no_offset_and_is_listed():
    assert static_offset.offsets(entry(pump={"gain_ua": None, "static_offset_ps": None})) is None
    broken = entry()
    del broken["currents_na"]
    broken["currents_error"] = "ngspice failed: no convergence"
    assert static_offset.offsets(broken) is None
    text = static_offset.render({"ss_125C": broken, "tt_27C": entry(process="tt", temp=27.0)})
    assert "* ss 125C: no offset, ngspice failed: no convergence" in text
    assert "Not recorded: tt -40C" in text
    assert "ss 125C" not in text.split("Not recorded")[1]
