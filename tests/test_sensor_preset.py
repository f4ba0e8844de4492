# ==========================================================================================
# test_sensor_preset.py  preset bench checks and the sensor's mismatch netlist
# ==========================================================================================
import re

import numpy as np
import pytest

from bench import preset, seeds, sensor, spicelib
from model import mapper, plan
from model.measure import MeasurementError

# ------------------------------------------------------------------------------------------
# Known bank
# ------------------------------------------------------------------------------------------
# Code c runs at 9 GHz / 1.04^c, so every target's nearest code is known.
BANK_HZ = 9e9 / 1.04 ** np.arange(32)


def nearest(target):
    return int(np.argmin(np.abs(BANK_HZ - target)))


class FakeRing:
    """Stands in for ring.tuning() and records the codes that each call asked for."""

    def __init__(self, table=BANK_HZ):
        self.table = np.asarray(table, dtype=float)
        self.calls = []

    def tuning(self, workspace, vctrl_volts, codes):
        self.calls.append(list(codes))
        return np.array([[self.table[code] for code in codes]])


@pytest.fixture
def fake_ring(monkeypatch):
    fake = FakeRing()
    monkeypatch.setattr(preset.ring, "tuning", fake.tuning)
    return fake


# ------------------------------------------------------------------------------------------
# Ideal codes from a window of codes
# ------------------------------------------------------------------------------------------

def test_ideal_codes_match_whole_bank(fake_ring):
    presets = {n: nearest(plan.target_hz(n)) for n in plan.N_VALUES}
    found, window = preset.ideal_codes(None, 0.45, presets)
    assert found == presets
    assert len(fake_ring.calls) == 1
    assert min(window) == min(presets.values()) - preset.CODE_MARGIN


def test_window_widens_when_presets_are_far_off(fake_ring):
    ideal = {n: nearest(plan.target_hz(n)) for n in plan.N_VALUES}
    presets = {n: code + 6 for n, code in ideal.items()}
    found, _ = preset.ideal_codes(None, 0.45, presets)
    assert found == ideal
    assert len(fake_ring.calls) >= 2
    assert not set(fake_ring.calls[0]) & set(fake_ring.calls[1])


def test_window_that_never_reaches_the_ideal_fails(monkeypatch):
    # every code far slower than the targets, so the nearest stays at the window's low edge
    fake = FakeRing(BANK_HZ / 100)
    monkeypatch.setattr(preset.ring, "tuning", fake.tuning)
    with pytest.raises(MeasurementError):
        preset.ideal_codes(None, 0.45, {n: 20 for n in plan.N_VALUES})
    assert len(fake.calls) == preset.RING_PASSES


def test_ring_that_does_not_fall_fails(monkeypatch):
    table = BANK_HZ.copy()
    table[12] = table[10]
    fake = FakeRing(table)
    monkeypatch.setattr(preset.ring, "tuning", fake.tuning)
    with pytest.raises(MeasurementError):
        preset.ideal_codes(None, 0.45, {n: 12 for n in plan.N_VALUES})


def test_nearest_at_bank_end_is_accepted():
    frequencies = {code: BANK_HZ[code] for code in range(0, 5)}
    assert preset.nearest_inside(frequencies, 20e9) == 0
    assert preset.nearest_inside({code: BANK_HZ[code] for code in range(3, 8)}, 20e9) is None


# ------------------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------------------

def test_code_error_is_worst_over_n_in_either_order():
    ideals = {n: 10 for n in plan.N_VALUES}
    first = ideals | {14: 13, 24: 8}
    second = ideals | {14: 8, 24: 13}
    assert preset.code_errors(first, ideals) == 3
    assert preset.code_errors(second, ideals) == 3
    assert preset.code_errors(ideals, ideals) == 0


def test_code_error_with_a_missing_n_fails():
    ideals = {n: 10 for n in plan.N_VALUES}
    presets = {n: 10 for n in plan.N_VALUES if n != 18}
    with pytest.raises(MeasurementError):
        preset.code_errors(presets, ideals)


def test_worst_signed_keeps_sign_in_either_order():
    assert preset.worst_signed([-3.0, 2.0]) == -3.0
    assert preset.worst_signed([2.0, -3.0]) == -3.0
    assert preset.worst_signed([1.0, 4.0]) == 4.0
    with pytest.raises(MeasurementError):
        preset.worst_signed([])


def test_dc_error_sign_and_scale():
    table = {"fixed_point": {"coefficients": [2600 << mapper.COEFFICIENT_BITS, 0, 0]}, "nr_range": [200, 400]}
    assert preset.dc_error_pct(300, 2.6e-9, table) == pytest.approx(0.0)
    assert preset.dc_error_pct(300, 1.3e-9, table) == pytest.approx(100.0)
    assert preset.dc_error_pct(300, 5.2e-9, table) == pytest.approx(-50.0)
    with pytest.raises(MeasurementError):
        preset.dc_error_pct(300, 0.0, table)


def test_fit_points_are_named():
    assert mapper.point_role(spicelib.corner("ss", temp=27)) == mapper.FIT_ROLE
    assert mapper.point_role(spicelib.corner("ss", temp=-40)) == mapper.CHECK_ROLE
    assert mapper.point_role(spicelib.corner("tt", temp=125)) == mapper.CHECK_ROLE


# ------------------------------------------------------------------------------------------
# Mismatch netlist
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells_text():
    return spicelib.cells_text(sensor.cells())


def test_mismatch_gives_each_side_its_own_cells(cells_text):
    text = sensor.mismatch_netlist(cells_text, 1)
    assert sensor.cell_names(text) == sensor.SPLIT_NAMES
    assert sensor.cell_names(cells_text) == sensor.NOMINAL_NAMES
    for name in sensor.SPLIT_NAMES:
        block = sensor.subcircuit(text, name)
        assert block.rstrip().endswith(name)
        assert "delvtrand" in block
    control = seeds.offsets(sensor.subcircuit(text, "lsh_ctl"))
    reference = seeds.offsets(sensor.subcircuit(text, "lsh_ref"))
    assert list(control.values()) != list(reference.values())


def test_mismatch_draw_does_not_follow_cell_order(cells_text):
    blocks = [sensor.subcircuit(cells_text, cell) for cell in sensor.cells()]
    reordered = "\n".join(reversed(blocks))
    first = sensor.mismatch_netlist(cells_text, 3)
    second = sensor.mismatch_netlist(reordered, 3)
    for name in ("sring_ref", "sring_ctl", "ldo", "sdiv8_ref"):
        assert seeds.offsets(sensor.subcircuit(first, name)) == seeds.offsets(sensor.subcircuit(second, name))
    assert sensor.mismatch_netlist(cells_text, 4) != first


def test_mismatch_leaves_bias_and_window_nominal(cells_text):
    text = sensor.mismatch_netlist(cells_text, 1)
    for cell in ("bias", "win"):
        assert "delvtrand" not in sensor.subcircuit(text, cell)


def test_mismatch_needs_every_sensor_cell(cells_text):
    text = re.sub(r"(?ims)^\.subckt\s+sring_ref\b.*?^\.ends[^\n]*", "", cells_text)
    with pytest.raises(spicelib.SimulationError):
        sensor.mismatch_netlist(text, 1)


# ------------------------------------------------------------------------------------------
# Short run
# ------------------------------------------------------------------------------------------

def test_short_run_is_shorter_and_still_holds_the_control_periods():
    full = sensor.stop_time()
    short = sensor.stop_time(dividers=False)
    assert short < full
    assert short >= sensor.RELEASE_AT + sensor.SETTLE + sensor.MIN_CONTROL_EDGES * sensor.CONTROL_PERIOD_MAX
    assert full >= sensor.RELEASE_AT + plan.SENSOR_DIVIDE * sensor.CONTROL_PERIOD_MAX
