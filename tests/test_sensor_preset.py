# ==========================================================================================
# test_sensor_preset.py  preset bench checks and the sensor's mismatch netlist
# ==========================================================================================
import re
import shutil
import subprocess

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
# Ideal codes from the codes that a prediction can't place
# ------------------------------------------------------------------------------------------

def whole_bank_ideals(table=BANK_HZ):
    return {n: int(np.argmin(np.abs(np.asarray(table) - plan.target_hz(n)))) for n in plan.N_VALUES}


def test_ideal_codes_of_a_known_bank_in_one_run(fake_ring):
    # Each target's two neighbours, and a third where a code sits within 1 % of the target
    # (code 15 at 0.05 % below 5 GHz, code 24 at 0.32 % above 3.5 GHz).
    found, frequencies = preset.ideal_codes(None, 0.45, BANK_HZ, 0.01, keep={15})
    assert found == {14: 24, 16: 21, 18: 18, 20: 15, 22: 13, 24: 10} == whole_bank_ideals()
    assert fake_ring.calls == [[10, 11, 12, 13, 14, 15, 16, 17, 18, 20, 21, 23, 24, 25]]
    assert frequencies == {code: BANK_HZ[code] for code in fake_ring.calls[0]}
    found, _ = preset.ideal_codes(None, 0.45, BANK_HZ, 0.0, keep={3})
    assert found == whole_bank_ideals()
    assert fake_ring.calls[1] == [3, 10, 11, 12, 13, 14, 15, 17, 18, 20, 21, 24, 25]


def test_target_between_two_codes_in_either_order():
    assert preset.bracketed({12: 5.52e9, 13: 5.30e9}, 5.5e9) == 12
    assert preset.bracketed({12: 5.70e9, 13: 5.48e9}, 5.5e9) == 13
    assert preset.bracketed({12: 5.6e9, 13: 5.4e9}, 5.5e9) == 12
    assert preset.bracketed({11: 5.7e9, 13: 5.3e9}, 5.5e9) is None
    assert preset.bracketed({12: 5.6e9, 13: 5.55e9}, 5.5e9) is None


def test_nearest_at_bank_end_is_accepted():
    assert preset.bracketed({0: 9e9, 1: 8.6e9}, 20e9) == 0
    assert preset.bracketed({3: 9e9, 4: 8.6e9}, 20e9) is None
    assert preset.bracketed({30: 3e9, 31: 2.9e9}, 1e9) == 31
    assert preset.bracketed({29: 3e9, 30: 2.9e9}, 1e9) is None


def test_candidates_reach_past_the_spread_on_both_sides():
    # 4.5 GHz is 2.7 % below code 17 and 1.3 % above code 18
    target = plan.target_hz(18)
    assert preset.candidate_codes(BANK_HZ, target, 0.0) == [17, 18]
    assert preset.candidate_codes(BANK_HZ, target, 0.02) == [17, 18, 19]
    assert preset.candidate_codes(BANK_HZ, target, 0.03) == [16, 17, 18, 19]
    assert preset.candidate_codes(BANK_HZ, 20e9, 0.01) == [0, 1]
    assert preset.candidate_codes(BANK_HZ, 1e9, 0.01) == [31]


def test_prediction_outside_its_spread_widens(fake_ring):
    # the ring runs 6 % faster than predicted, about one and a half codes
    found, _ = preset.ideal_codes(None, 0.45, BANK_HZ / 1.06, 0.01)
    assert found == whole_bank_ideals()
    assert len(fake_ring.calls) == 2
    assert not set(fake_ring.calls[0]) & set(fake_ring.calls[1])


def test_gap_between_windows_is_filled_exactly():
    frequencies = {code: BANK_HZ[code] for code in (10, 11, 15, 16)}
    target = BANK_HZ[13] * 1.01
    assert preset.unbracketed_codes(frequencies, target) == {12, 13, 14}
    assert preset.unbracketed_codes({10: BANK_HZ[10]}, BANK_HZ[12]) == {11, 12, 13, 14}
    assert preset.unbracketed_codes({10: BANK_HZ[10]}, BANK_HZ[8]) == {6, 7, 8, 9}
    assert preset.unbracketed_codes({30: BANK_HZ[30]}, 1e9) == {31}


def test_window_that_never_reaches_the_ideal_fails(monkeypatch):
    # every code far slower than the targets and than predicted
    fake = FakeRing(BANK_HZ / 100)
    monkeypatch.setattr(preset.ring, "tuning", fake.tuning)
    with pytest.raises(MeasurementError, match="no ideal code"):
        preset.ideal_codes(None, 0.45, np.full(32, 30e9) / 1.04 ** np.arange(32), 0.01)
    assert len(fake.calls) == preset.RING_PASSES


def test_ring_that_does_not_fall_fails(monkeypatch):
    table = BANK_HZ.copy()
    table[12] = table[10]
    fake = FakeRing(table)
    monkeypatch.setattr(preset.ring, "tuning", fake.tuning)
    with pytest.raises(MeasurementError):
        preset.ideal_codes(None, 0.45, BANK_HZ, 0.05)


@pytest.mark.parametrize("answer", [
    lambda codes: np.zeros((1, 0)),
    lambda codes: np.ones((1, len(codes) - 1)),
    lambda codes: np.full((1, len(codes)), np.nan),
])
def test_missing_or_garbled_ring_table_fails(monkeypatch, answer):
    monkeypatch.setattr(preset.ring, "tuning", lambda workspace, vctrl, codes: answer(codes))
    with pytest.raises(MeasurementError):
        preset.ideal_codes(None, 0.45, BANK_HZ, 0.01)


@pytest.mark.parametrize("predicted", [BANK_HZ[:31], np.r_[BANK_HZ[:31], np.nan], np.r_[BANK_HZ[:31], 0.0], []])
def test_missing_or_garbled_prediction_fails(fake_ring, predicted):
    with pytest.raises(MeasurementError):
        preset.ideal_codes(None, 0.45, predicted, 0.01)
    assert fake_ring.calls == []


def test_model_prediction_needs_the_code_model():
    table = mapper.load_table()
    predicted = preset.model_prediction(table, table["fit_points"][0]["dc_ps"] * 1e-12)
    assert predicted.shape == (32,) and np.all(np.diff(predicted) < 0)
    assert predicted == pytest.approx(table["fit_tuning_hz"][0], rel=1e-6)
    with pytest.raises(mapper.MapperError):
        preset.model_prediction({key: value for key, value in table.items() if key != "code_model"}, 2.7e-9)
    with pytest.raises(MeasurementError):
        preset.model_prediction(table, 0.0)


def test_supply_prediction_scales_the_nominal_ring():
    # the model reads 2 % high at codes 10 and 11 and 4 % high at 21, the other supply is 10 % faster
    model = BANK_HZ * 1.03
    tuning = {10: model[10] / 1.02, 11: model[11] / 1.02, 21: model[21] / 1.04}
    predicted = preset.supply_prediction(tuning, model, 1.1)
    assert predicted[10] == pytest.approx(1.1 * tuning[10])
    assert predicted[21] == pytest.approx(1.1 * tuning[21])
    assert predicted[5] == pytest.approx(1.1 * model[5] / 1.02)
    assert predicted[31] == pytest.approx(1.1 * model[31] / 1.04)
    assert predicted[16] == pytest.approx(1.1 * model[16] / np.sqrt(1.02 * 1.04))
    for arguments in (({}, model, 1.1), (tuning, model[:20], 1.1), (tuning, model, 0.0)):
        with pytest.raises(MeasurementError):
            preset.supply_prediction(*arguments)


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


def conditions(lines):
    return [re.fullmatch(r"stop when v\((\w+)\) ([<>]) (\S+)", line).groups() for line in lines
            if line.startswith("stop")]


def test_edge_stops_count_divider_edges_with_the_check():
    lines = sensor.edge_stops(0.7)
    assert conditions(lines) == [("sckr", ">", "0.4200"), ("sckr", "<", "0.2800"), ("sckr", ">", "0.4200"),
                                 ("sckc", ">", "0.4200"), ("sckc", "<", "0.2800"), ("sckc", ">", "0.4200")]
    assert lines[:2] == ["stop when v(sckr) > 0.4200", "run"]
    assert lines[2:5] == ["delete all", "stop when v(sckr) < 0.2800", "resume"]
    assert lines.count("resume") == 5 and lines.count("run") == 1


def test_edge_stops_count_control_ring_edges_without_the_check():
    ring_high, ring_low = f"{0.6 * plan.vpreset(0.7):.4f}", f"{0.4 * plan.vpreset(0.7):.4f}"
    assert conditions(sensor.edge_stops(0.7, dividers=False)) == [
        ("sctl", ">", ring_high), ("sctl", "<", ring_low), ("sctl", ">", ring_high), ("sckc", ">", "0.4200")]


EDGE_DECK = """* edge stops on known pulses
Vsckr sckr 0 pulse(0 0.7 0.5n 20p 20p 2n 4n)
Vsckc sckc 0 pulse(0 0.7 {sckc}n 20p 20p 8n 16n)
Vsctl sctl 0 pulse(0 0.45 1.2n 20p 20p 1.2n 2.5n)
Rsckr sckr 0 1k
Rsckc sckc 0 1k
Rsctl sctl 0 1k
.tran 1p 30n 0 1p
.control
{stops}
wrdata edges.txt v(sckc)
.endc
.end
"""


@pytest.mark.parametrize("dividers, sckc, end", [
    (True, 1.0, 17.0),     # second SCKC rise
    (False, 1.0, 3.7),     # second control-ring rise, SCKC already high
    (False, 5.0, 5.0),     # first SCKC rise after the control ring's second
])
def test_edge_stops_end_ngspice_on_the_last_edge(tmp_path, dividers, sckc, end):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the edge stop check")
    deck = EDGE_DECK.format(sckc=sckc, stops="\n".join(sensor.edge_stops(0.7, dividers)))
    (tmp_path / "edges.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True)
    spicelib.check_log(done.stdout + done.stderr, done.returncode, tmp_path / "edges.sp")
    last = np.loadtxt(tmp_path / "edges.txt", ndmin=2)[-1, 0]
    assert end * 1e-9 < last < end * 1e-9 + 20e-12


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
    """Low until a quarter period before the first rise, as a ring or divider held at start."""
    started = time_axis >= first_rise - period / 4
    return started * high * np.clip(0.5 + 5 * np.sin(2 * np.pi * (time_axis - first_rise) / period), 0.0, 1.0)


class FakeSensor:
    """A workspace whose simulate() writes the waveforms up to the deck's own stop time, or
    to where its stop sequence ends the run."""

    def __init__(self, folder, point, control=(1.3e-9, 2.5e-9), reference=(0.4e-9, 0.6e-9),
                 first_edge=0, divide=8, columns=None):
        self.folder = folder
        self.point = point
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(spicelib.cells_text(sensor.cells()))
        self.control, self.reference = control, reference
        self.first_edge, self.divide, self.columns = first_edge, divide, columns
        self.stops, self.ends = [], []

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
        last = stopped(body, time_axis, columns)
        self.ends.append(time_axis[last])
        columns = columns[:self.columns] if self.columns else columns
        table = np.column_stack([value[:last + 1] for column in columns for value in (time_axis, column)])
        np.savetxt(self.folder / wave, table)
        return ""


WAVE_COLUMNS = {"sckc": 0, "sckr": 1, "sctll": 2, "srefl": 3, "vddr": 4, "sctl": 5, "sref": 6}


def stopped(body, time_axis, columns):
    """Last sample of the run: each stop condition in turn from where the previous one held."""
    steps = conditions(body.split("\n"))
    if not steps:
        return time_axis.size - 1
    index = 0
    for node, relation, level in steps:
        values = columns[WAVE_COLUMNS[node]][index:]
        held = np.flatnonzero(values > float(level) if relation == ">" else values < float(level))
        if held.size == 0:
            return time_axis.size - 1
        index += int(held[0])
    return index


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
    assert space.stops == pytest.approx([sensor.stop_time()])

    # second SCKC rise, on control restorer edge 8
    assert 1.3e-9 + 8 * 2.5e-9 + RESTORE_DELAY + DIVIDER_DELAY < space.ends[0] < 21.5e-9


def test_short_run_ends_on_the_later_of_ring_and_divider_edges(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()

    # second control-ring rise, 3.8 ns, is the later
    ring_last = fake_sensor(tmp_path / "a")
    sensor.run_sensor(ring_last, dividers=False)
    assert 3.8e-9 < ring_last.ends[0] < 3.81e-9

    # first SCKC rise on the second restorer edge, 3.85 ns, is the later
    divider_last = fake_sensor(tmp_path / "b", first_edge=1)
    sensor.run_sensor(divider_last, dividers=False)
    assert 3.8e-9 + RESTORE_DELAY + DIVIDER_DELAY < divider_last.ends[0] < 3.95e-9
    assert ring_last.stops == divider_last.stops == pytest.approx([sensor.stop_time(dividers=False)])


def test_early_stop_runs_again_to_the_end(tmp_path, capsys):
    # a reference ring at 2 ns has one rise after SETTLE by the control ring's second rise
    space = fake_sensor(tmp_path, reference=(0.4e-9, 2.0e-9))
    result = sensor.run_sensor(space, dividers=False)
    assert space.stops == pytest.approx([sensor.stop_time(dividers=False)] * 2)
    assert space.ends[0] < 3.81e-9
    assert space.ends[1] == pytest.approx(sensor.stop_time(dividers=False), abs=2 * SAMPLE)
    assert result["reference_period"] == pytest.approx(2.0e-9, rel=1e-6)
    assert "note:" in capsys.readouterr().out


def test_ring_too_slow_for_the_longest_run_fails(tmp_path):
    space = fake_sensor(tmp_path, control=(1.3e-9, 20e-9))
    with pytest.raises(sensor.ShortRun):
        sensor.run_sensor(space, dividers=False)
    assert len(space.stops) == 1


def test_divider_by_four_fails(tmp_path):
    with pytest.raises(MeasurementError, match="4 each expected"):
        sensor.run_sensor(fake_sensor(tmp_path, divide=4))


def test_divider_too_slow_fails_without_a_rerun(tmp_path):
    space = fake_sensor(tmp_path, divide=16)
    with pytest.raises(sensor.ShortRun):
        sensor.run_sensor(space)
    assert space.stops == pytest.approx([sensor.stop_time()])


def test_missing_ring_columns_fail(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        sensor.run_sensor(fake_sensor(tmp_path, columns=5))


def test_rising_edges_ignore_falls_and_flat_nodes():
    time_axis = np.arange(0.0, 10e-9, SAMPLE)
    edges = sensor.rising_edges(time_axis, square(time_axis, 1.0, 1e-9, 4e-9), 0.5)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-13)
    assert sensor.rising_edges(time_axis, np.zeros_like(time_axis), 0.5).size == 0
