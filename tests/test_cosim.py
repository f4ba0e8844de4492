# ==========================================================================================
# test_cosim.py  pll_ctrl through d_cosim in a short ngspice run
# ==========================================================================================
import shutil
import subprocess

import numpy as np
import pytest

from bench import cosim, spicelib
from model import plan

BAND_NETS = [f"b{bit}" for bit in range(plan.BAND_BITS)]
DIVIDE_NETS = [f"s{bit}" for bit in range(4)]

# REF edge to a bridge net: driver, input bridge, d_cosim and half the output edge
LATENCY = 100e-12


# ------------------------------------------------------------------------------------------
# Crossings and codes
# ------------------------------------------------------------------------------------------

def test_transitions_of_a_known_square():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    rises, falls = cosim.transitions(times, volts, 0.25)
    assert rises == pytest.approx([0.25, 4.25])
    assert falls == pytest.approx([2.75])


def test_transitions_keep_rise_and_fall_apart():
    times = np.array([0.0, 1.0, 2.0])
    rises, falls = cosim.transitions(times, np.array([1.0, 0.0, 1.0]), 0.5)
    assert rises == pytest.approx([1.5])
    assert falls == pytest.approx([0.5])


def test_transitions_of_a_flat_wave_are_empty():
    rises, falls = cosim.transitions([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5)
    assert rises.size == 0 and falls.size == 0


@pytest.mark.parametrize("times, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_transitions_of_a_garbled_wave_fail(times, volts):
    with pytest.raises(cosim.CosimError):
        cosim.transitions(times, volts, 0.5)


def test_code_reads_the_first_net_as_the_low_bit():
    wave = {"time": np.array([0.0, 1.0]), "b0": np.array([0.0, 0.7]), "b1": np.array([0.7, 0.0]),
            "b2": np.array([0.0, 0.0])}
    assert cosim.code_at(wave, ["b0", "b1", "b2"], 0.0, 0.35) == 2
    assert cosim.code_at(wave, ["b0", "b1", "b2"], 1.0, 0.35) == 1


# ------------------------------------------------------------------------------------------
# Release edge and instance lines
# ------------------------------------------------------------------------------------------

def test_release_edge_counts_from_the_first_ref_edge():
    assert cosim.release_edge() == cosim.FIRST_RELEASE_EDGE
    assert cosim.release_edge(100e-9, 1e-9) == 26
    assert cosim.release_edge(101e-9, 1e-9) == 26
    assert cosim.release_edge(101.5e-9, 1e-9) == 27
    assert cosim.release_time(26, 1e-9) == pytest.approx(101e-9)


def test_release_before_the_writes_fail():
    with pytest.raises(cosim.CosimError):
        cosim.release_edge(19e-9, 1e-9)


def test_instance_needs_a_compiled_logic(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.instance(tmp_path / "absent.vvp", 16, 24)


@pytest.mark.parametrize("code, n", [(32, 24), (-1, 24), (16, 15), (16, 26)])
def test_instance_rejects_a_code_or_n_out_of_range(tmp_path, code, n):
    vvp = tmp_path / "loop_logic.vvp"
    vvp.write_text("")
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, code, n)


def test_instance_lines_carry_the_settings_and_nets(tmp_path):
    vvp = tmp_path / "loop_logic.vvp"
    vvp.write_text("")
    text = cosim.instance(vvp, 20, 18, 100e-9, 1e-9)
    assert 'loop_logic.vvp" "+code=20" "+n=18" "+release_edge=26"]' in text
    assert "[ref fb wlo whi]" in text
    assert "[pre_s]" in text
    assert "[gear_s cpen_s divrstb_s wck_s b0_s b1_s b2_s b3_s b4_s s0_s s1_s s2_s s3_s lock_s err_s]" in text


def test_instance_names_the_logic_from_the_deck_folder(tmp_path):
    logic = tmp_path / "Run_TT" / "logic"
    logic.mkdir(parents=True)
    (logic / "loop_logic.vvp").write_text("")
    deck = tmp_path / "Run_TT" / "deck"
    deck.mkdir()
    assert '"../logic/loop_logic.vvp"' in cosim.instance(logic / "loop_logic.vvp", 16, 24, folder=deck)
    with pytest.raises(cosim.CosimError):
        cosim.instance(logic / "loop_logic.vvp", 16, 24, folder=tmp_path)


def test_cosim_faults_in_the_log_fail():
    cosim.check_log("Doing analysis at TEMP = 27\n", "log")
    with pytest.raises(cosim.CosimError):
        cosim.check_log("Warning: mismatched XSPICE/co-simulator input counts: 3/4.\n", "log")


# ------------------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("logic"))


def test_build_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path)


def test_build_of_a_broken_wrapper_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_logic (input logic [3:0] inputs);\n  wire missing = ;\nendmodule\n")
    monkeypatch.setattr(cosim, "WRAPPER", broken)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path / "out")
    assert not (tmp_path / "out" / "loop_logic.vvp").exists()


@pytest.mark.parametrize("arguments", [
    ["+code=20", "+n=24"],
    ["+code=20", "+n=24", "+release_edge=5"],
    ["+code=20", "+n=17", "+release_edge=30"],
])
def test_wrapper_stops_on_missing_or_wrong_settings(vvp, arguments):
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    assert "Error: loop_logic" in done.stdout


# ------------------------------------------------------------------------------------------
# Runs in ngspice
# ------------------------------------------------------------------------------------------

def simulate(folder, vvp, code, n, stop_s, release_at_s=None, whi=False):
    point = spicelib.corner("tt")
    workspace = spicelib.Workspace(folder, point, cells=[])
    deck = cosim.check_deck(workspace.folder, vvp, code, n, stop_s, release_at_s, whi)
    wave = cosim.run_check(workspace, "logic", deck)
    threshold = point.vdd / 2
    edges = {name: cosim.transitions(wave["time"], wave[name], threshold) for name in ["ref", *cosim.OUTPUT_NETS]}
    return wave, edges, threshold


def after_edge(times, ref, index):
    """True when every time lies within LATENCY after REF rising edge number index."""
    return len(times) > 0 and all(ref[index - 1] < when < ref[index - 1] + LATENCY for when in times)


def assert_release(edges, release):
    ref = edges["ref"][0]
    for name, direction in (("pre", 1), ("cpen", 0), ("divrstb", 0), ("gear", 0)):
        assert len(edges[name][direction]) == 1, name
        assert after_edge(edges[name][direction], ref, release), name
    assert edges["cpen"][1].size == 0 and edges["divrstb"][1].size == 0 and edges["pre"][0].size == 0


def assert_wck(edges, start, stop_edge):
    """WCK rises 3 REF edges after start and then every 8, up to stop_edge."""
    ref = edges["ref"][0]
    expected = list(range(start + 3, stop_edge, 8))
    rises = [when for when in edges["wck"][0] if ref[start - 1] < when < ref[stop_edge - 1]]
    assert len(rises) == len(expected)
    for when, edge in zip(rises, expected):
        assert after_edge([when], ref, edge)


@pytest.fixture(scope="module")
def gear_run(vvp, tmp_path_factory):
    release = cosim.release_edge(100e-9, cosim.REF_DELAY)
    stop = cosim.release_time(release + plan.GEAR_REF_CYCLES + 2, cosim.REF_DELAY)
    return (*simulate(tmp_path_factory.mktemp("gear"), vvp, 9, 18, stop, 100e-9), release)


@pytest.fixture(scope="module")
def step_run(vvp, tmp_path_factory):
    release = cosim.release_edge()
    stop = cosim.release_time(release + plan.CHECK_REF_CYCLES + 8, cosim.REF_DELAY)
    return (*simulate(tmp_path_factory.mktemp("step"), vvp, 20, 24, stop, whi=True), release)


def test_logic_holds_its_reset_values_then_takes_the_writes(gear_run):
    wave, edges, threshold, release = gear_run
    ref = edges["ref"][0]
    assert cosim.code_at(wave, BAND_NETS, 0.5e-9, threshold) == 16
    assert cosim.code_at(wave, DIVIDE_NETS, 0.5e-9, threshold) == 12
    assert cosim.code_at(wave, BAND_NETS, ref[release - 10], threshold) == 9
    assert cosim.code_at(wave, DIVIDE_NETS, ref[release - 10], threshold) == 9
    assert wave["pre"][0] > threshold and wave["cpen"][0] < threshold


def test_release_comes_on_the_edge_after_sixteen_in_acquire(gear_run):
    wave, edges, threshold, release = gear_run
    assert release == 26
    assert_release(edges, release)
    assert edges["pre"][1][0] > cosim.release_time(release, cosim.REF_DELAY)


def test_gear_ends_after_its_count(gear_run):
    wave, edges, threshold, release = gear_run
    assert len(edges["gear"][1]) == 1
    assert after_edge(edges["gear"][1], edges["ref"][0], release + plan.GEAR_REF_CYCLES)


def test_wck_runs_at_an_eighth_of_ref(gear_run):
    wave, edges, threshold, release = gear_run
    assert_wck(edges, release, release + plan.GEAR_REF_CYCLES)
    assert np.diff(edges["wck"][0]) == pytest.approx(8 * cosim.TREF, abs=20e-12)


def test_no_error_without_the_sensor_clocks(gear_run):
    wave, edges, threshold, release = gear_run
    assert edges["err"][0].size == 0 and wave["err"][-1] < threshold


def test_whi_at_the_check_steps_the_code_toward_the_centre(step_run):
    wave, edges, threshold, release = step_run
    ref = edges["ref"][0]
    step = release + plan.CHECK_REF_CYCLES + 1
    assert_release(edges, release)
    assert cosim.code_at(wave, BAND_NETS, ref[step - 2], threshold) == 20
    assert cosim.code_at(wave, BAND_NETS, ref[step - 1] + LATENCY, threshold) == 19
    moved = [when for name in BAND_NETS for direction in (0, 1) for when in edges[name][direction]
             if when > ref[release - 1]]
    assert after_edge(moved, ref, step)


def test_step_restarts_wck_and_keeps_the_gear(step_run):
    wave, edges, threshold, release = step_run
    step = release + plan.CHECK_REF_CYCLES + 1
    assert_wck(edges, release, step)
    assert_wck(edges, step, len(edges["ref"][0]))
    assert edges["gear"][1].size == 0 and wave["gear"][-1] > threshold
    assert edges["err"][0].size == 0
