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


def test_period_ratio_of_a_replica_and_of_a_slower_vco():
    # 33 stages at 2.2 ns against a 3-stage VCO at 5 GHz: 200 ps both ways
    assert preset.period_ratio(5e9, 2.2e-9, 33) == pytest.approx(1.0)
    assert preset.period_ratio(2.5e9, 2.2e-9, 33) == pytest.approx(2.0)
    assert preset.period_ratio(5e9, 4.4e-9, 33) == pytest.approx(0.5)
    for arguments in ((0.0, 2.2e-9, 33), (5e9, float("nan"), 33), (5e9, 2.2e-9, 0)):
        with pytest.raises(MeasurementError):
            preset.period_ratio(*arguments)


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
    for name in ("sring_ref", "sring_ctl", "sldo", "sdiv8_ref"):
        assert seeds.offsets(sensor.subcircuit(first, name)) == seeds.offsets(sensor.subcircuit(second, name))
    assert sensor.mismatch_netlist(cells_text, 4) != first


def test_sensor_regulator_is_its_own_cell():
    regulator = sensor.sensor_lines()[0].split()
    assert regulator[-1] == "sldo" and "sldo" in sensor.cells()
    assert regulator[5] == "vddr" and regulator[4] == "vpreset"
    top = (spicelib.ROOT / "netlist" / "pll_top.sp").read_text()
    assert re.search(r"(?im)^xsldo\s+VDD VSS SEN VPRESET VDDR IBN\s+sldo\s*$", top)
    assert re.search(r"(?im)^xldo\s+VDD VSS EN VCTRL VREG IBN\s+ldo\s*$", top)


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


def test_planned_stop_follows_process_and_hint():
    slow = spicelib.corner("ss", temp=-40)
    typical = spicelib.corner("tt")
    fast = spicelib.corner("ff")
    assert sensor.planned_stop(slow) == pytest.approx(sensor.stop_time())
    assert sensor.planned_stop(fast) < sensor.planned_stop(typical) < sensor.planned_stop(slow)
    longest = sensor.stop_time(dividers=False)
    assert sensor.planned_stop(typical, dividers=False) == pytest.approx(longest)
    assert sensor.planned_stop(typical, False, 4e-9) == pytest.approx(sensor.STOP_MARGIN * 4e-9)
    assert sensor.planned_stop(typical, False, 40e-9) == pytest.approx(longest)
    for hint in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasurementError):
            sensor.planned_stop(typical, False, hint)


# ------------------------------------------------------------------------------------------
# Sensor measurement on known waveforms
# ------------------------------------------------------------------------------------------
# Ring outputs swing to VDDR and cross its half at ring_start + k * period. Each restorer
# edge follows its ring edge by RESTORE_DELAY, and each divider rises DIVIDER_DELAY after
# restorer edge first_edge + 8 k and falls four restorer edges later.
VDDR = 0.45
RESTORE_DELAY = 30e-12
DIVIDER_DELAY = 20e-12
SAMPLE = 1e-12


def square(time_axis, high, first_rise, period):
    return high * np.clip(0.5 + 5 * np.sin(2 * np.pi * (time_axis - first_rise) / period), 0.0, 1.0)


class FakeSensor:
    """A workspace whose simulate() writes the waveforms up to the deck's own stop time."""

    def __init__(self, folder, point, control=(1.3e-9, 2.5e-9), reference=(0.4e-9, 0.6e-9),
                 first_edge=0, divide=8, columns=None):
        self.folder = folder
        self.point = point
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(spicelib.cells_text(sensor.cells()))
        self.control, self.reference = control, reference
        self.first_edge, self.divide, self.columns = first_edge, divide, columns
        self.stops = []

    def simulate(self, name, title, body):
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", body).group(1))
        self.stops.append(stop)
        wave = re.search(r"(?m)^wrdata (\S+)", body).group(1)
        vdd = self.point.vdd
        time_axis = np.arange(0.0, stop, SAMPLE)
        columns = []
        for start, period in (self.control, self.reference):
            rise = start + self.first_edge * period + RESTORE_DELAY + DIVIDER_DELAY
            columns.append(square(time_axis, vdd, rise, self.divide * period))
        for start, period in (self.control, self.reference):
            columns.append(square(time_axis, vdd, start + RESTORE_DELAY, period))
        columns.append(np.full_like(time_axis, VDDR))
        for start, period in (self.control, self.reference):
            columns.append(square(time_axis, VDDR, start, period))
        columns = columns[:self.columns] if self.columns else columns
        table = np.column_stack([value for column in columns for value in (time_axis, column)])
        np.savetxt(self.folder / wave, table)
        return ""


def fake_sensor(tmp_path, **options):
    return FakeSensor(tmp_path, spicelib.corner("tt"), **options)


def test_ring_periods_and_count_of_a_known_sensor(tmp_path):
    space = fake_sensor(tmp_path)
    result = sensor.run_sensor(space)
    assert result["control_period"] == pytest.approx(2.5e-9, rel=1e-6)
    assert result["reference_period"] == pytest.approx(0.6e-9, rel=1e-6)
    assert result["nr"] in (266, 267)
    assert result["ratio"] == pytest.approx(64 / result["nr"])
    assert result["vddr"] == pytest.approx(VDDR)
    assert space.stops == pytest.approx([sensor.planned_stop(space.point)])


def test_needed_until_is_the_latest_edge_in_either_order(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()

    # second control-ring edge after SETTLE, 3.8 ns, is the latest
    ring_last = sensor.run_sensor(fake_sensor(tmp_path / "a"), dividers=False)
    assert ring_last["needed_until"] == pytest.approx(3.8e-9, abs=1e-12)

    # first SCKC rise on the second restorer edge, 3.85 ns, is the latest
    divider_last = sensor.run_sensor(fake_sensor(tmp_path / "b", first_edge=1), dividers=False)
    assert divider_last["needed_until"] == pytest.approx(3.8e-9 + RESTORE_DELAY + DIVIDER_DELAY, abs=1e-12)


def test_short_hint_ends_the_run_early(tmp_path):
    space = fake_sensor(tmp_path)
    sensor.run_sensor(space, dividers=False, stop_hint=4e-9)
    assert space.stops == pytest.approx([sensor.STOP_MARGIN * 4e-9])


def test_short_hint_that_is_too_short_runs_again_at_the_slowest_period(tmp_path, capsys):
    space = fake_sensor(tmp_path)
    result = sensor.run_sensor(space, dividers=False, stop_hint=2e-9)
    assert space.stops == pytest.approx([sensor.STOP_MARGIN * 2e-9, sensor.stop_time(dividers=False)])
    assert result["control_period"] == pytest.approx(2.5e-9, rel=1e-6)
    assert "note:" in capsys.readouterr().out


def test_ring_too_slow_for_the_longest_run_fails(tmp_path):
    space = fake_sensor(tmp_path, control=(1.3e-9, 20e-9))
    with pytest.raises(sensor.ShortRun):
        sensor.run_sensor(space, dividers=False)
    assert len(space.stops) == 1


def test_divider_by_four_fails(tmp_path):
    with pytest.raises(MeasurementError, match="4 each expected"):
        sensor.run_sensor(fake_sensor(tmp_path, divide=4))


def test_divider_too_slow_fails_after_a_rerun(tmp_path):
    space = fake_sensor(tmp_path, divide=16)
    with pytest.raises(sensor.ShortRun):
        sensor.run_sensor(space)
    assert space.stops == pytest.approx([sensor.planned_stop(space.point), sensor.stop_time()])


def test_missing_ring_columns_fail(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        sensor.run_sensor(fake_sensor(tmp_path, columns=5))


def test_rising_edges_ignore_falls_and_flat_nodes():
    time_axis = np.arange(0.0, 10e-9, SAMPLE)
    edges = sensor.rising_edges(time_axis, square(time_axis, 1.0, 1e-9, 4e-9), 0.5)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-13)
    assert sensor.rising_edges(time_axis, np.zeros_like(time_axis), 0.5).size == 0
