# ==========================================================================================
# test_loop_checks.py  output cycle count and correction sign
# ==========================================================================================
import math
import os
import subprocess
import sys
import time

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


# ------------------------------------------------------------------------------------------
# Loop bench pieces
# ------------------------------------------------------------------------------------------
from bench import loop, loop_common, loop_locked, loop_replay, loop_ring_fit, loop_settling, spicelib  # noqa: E402


def test_reference_follows_the_probe_then_its_grid_and_steps():
    feedback = np.array([2.16e-9, 6.31e-9 + 15e-12, 10.47e-9 + 15e-12])
    timing = loop_locked.place_reference(feedback, -1e-12, 30e-12)
    rises = np.array(timing.rises)
    np.testing.assert_allclose(rises[:3], feedback + 1e-12 - 30e-12, atol=1e-18)
    grid = rises[3:] - rises[2]
    cycles, stepped_cycles = loop_common.HELD_CYCLES, loop_locked.STEP_CYCLES
    np.testing.assert_allclose(grid[:cycles], TREF * np.arange(1, cycles + 1), atol=1e-18)
    np.testing.assert_allclose(grid[cycles:] - loop_locked.PHASE_STEP,
                               TREF * np.arange(cycles + 1, cycles + stepped_cycles + 1), atol=1e-18)
    pins = rises + 30e-12
    held = pins[(pins > timing.held_from) & (pins < timing.held_to)]
    stepped = pins[pins > timing.held_to]
    assert held.size == cycles and stepped.size == stepped_cycles
    assert stepped[-1] < timing.stop


def test_reference_placement_rejects_bad_edges():
    with pytest.raises(MeasurementError):
        loop_locked.place_reference([2e-9], 0.0, 30e-12)
    with pytest.raises(MeasurementError):
        loop_locked.place_reference([2e-9, 3e-9], 0.0, 30e-12)
    with pytest.raises(MeasurementError):
        loop_locked.place_reference([10e-12, 4.01e-9], 0.0, 30e-12)


def test_reference_pwl_rises_where_asked():
    text = loop_common.reference_edges([2e-9, 6e-9], 20e-9)
    values = text.split("pwl(")[1].split(")")[0].split()
    times = np.array([float(word) for word in values[0::2]])
    assert np.all(np.diff(times) >= 0)
    assert "rrefsrc refsrc refin 50" in text and "drive" in text
    assert times[1] == pytest.approx(2e-9) and times[5] == pytest.approx(6e-9)


def test_ring_fit_takes_the_last_slot_of_each_code():
    codes = [3, 4, 5]
    sequence = loop_ring_fit.fit_sequence(codes)
    assert sequence == [code for code in codes for _ in range(loop_ring_fit.FIT_SLOTS)]
    slots = np.array([[6.34e9, 1.1e-3], [6.33e9, 1.2e-3], [6.09e9, 1.3e-3], [6.02e9, 1.4e-3],
                      [5.80e9, 1.5e-3], [5.74e9, 1.6e-3]])
    np.testing.assert_allclose(loop_ring_fit.settled_slots(slots, codes), slots[1::2])
    np.testing.assert_allclose(loop_ring_fit.settled_slots(slots[::-1], codes), slots[::-1][1::2])


def test_ring_fit_with_slots_missing_fails():
    with pytest.raises(MeasurementError, match="5 ring slots"):
        loop_ring_fit.settled_slots(np.ones((5, 2)), [3, 4, 5])
    with pytest.raises(MeasurementError):
        loop_ring_fit.settled_slots(np.ones((0, 2)), [3, 4, 5])


class StallingWorkspace:
    """Stands in for a settling workspace whose runs stall a given number of times."""

    def __init__(self, folder, stalls, failure="Timestep too small"):
        self.folder = folder
        self.stalls = stalls
        self.failure = failure
        self.decks = []

    def simulate_finer(self, name, title, build, steps):
        self.decks.append(build(steps[0]))
        (self.folder / f"{name}.log").write_text(
            f"doAnalyses: TRAN:  Timestep too small; time = {len(self.decks) * 1.3e-7:g}, timestep = 5e-23\n")
        if len(self.decks) <= self.stalls:
            raise spicelib.SimulationError(f"ngspice failed: {self.failure} (see {name}.log)")
        return "settled"


def settings(scale, step, trtol):
    return (scale, step, trtol)


def test_stall_time_from_the_log():
    line = "doAnalyses: TRAN:  Timestep too small; time = 1.33773e-07, timestep = 5e-23: cause unrecorded."
    assert loop_settling.stall_time(f"note\n{line}\n") == pytest.approx(1.33773e-07)
    assert math.isnan(loop_settling.stall_time("simulation aborted\n"))


def test_settling_tries_tighten_until_a_run_gets_through(tmp_path, capsys):
    steps = [step for step, _ in loop_settling.SETTLE_TRIES]
    trtols = [trtol for _, trtol in loop_settling.SETTLE_TRIES]
    assert steps == sorted(steps, reverse=True) and trtols == sorted(trtols, reverse=True)
    assert loop_settling.SETTLE_TRIES[0] != loop_settling.SETTLE_TRIES[-1]

    passing = StallingWorkspace(tmp_path, 0)
    assert loop_settling.settle_tries(passing, "t", settings) == "settled"
    assert passing.decks == [(1.0, *loop_settling.SETTLE_TRIES[0])]

    stalling = StallingWorkspace(tmp_path, 1)
    assert loop_settling.settle_tries(stalling, "t", settings) == "settled"
    assert stalling.decks == [(1.0, *loop_settling.SETTLE_TRIES[0]), (1.0, *loop_settling.SETTLE_TRIES[1])]
    assert "at 130.00 ns" in capsys.readouterr().out


def test_settling_tries_stop_on_a_stall_at_the_last_settings_or_another_fault(tmp_path):
    stalling = StallingWorkspace(tmp_path, len(loop_settling.SETTLE_TRIES))
    with pytest.raises(spicelib.SimulationError, match="Timestep too small"):
        loop_settling.settle_tries(stalling, "t", settings)
    assert [deck[1:] for deck in stalling.decks] == list(loop_settling.SETTLE_TRIES)

    broken = StallingWorkspace(tmp_path, 1, failure="Transient op failed")
    with pytest.raises(spicelib.SimulationError, match="op failed"):
        loop_settling.settle_tries(broken, "t", settings)
    assert len(broken.decks) == 1


def spin(seconds):
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)
    return seconds * 2


def fail(text):
    raise MeasurementError(text)


def vanish():
    os._exit(3)


def test_stage_beside_returns_its_result_and_its_cpu_when_joined():
    before = spicelib.child_cpu_seconds()
    stage = loop.Beside(spin, 0.4)
    assert stage.result() == 0.8
    assert spicelib.child_cpu_seconds() - before > 0.35
    stage.stop()


def test_stage_beside_passes_on_a_failure_or_a_lost_process():
    with pytest.raises(MeasurementError, match="no ring"):
        loop.Beside(fail, "no ring").result()
    with pytest.raises(MeasurementError, match="no result"):
        loop.Beside(vanish).result()


def test_stopped_stage_beside_ends_its_simulation(tmp_path):
    stage = loop.Beside(subprocess.run, ["sleep", "30"])
    time.sleep(0.3)
    started = time.monotonic()
    stage.stop()
    assert time.monotonic() - started < 5 and not stage.process.is_alive()


def test_locked_deck_starts_the_restorer_at_its_running_mean():
    state = {"vctrl": 0.45, "nc1": 0.451, "vreg": 0.46}
    deck = loop_locked.locked_deck(spicelib.corner("tt"), 7, 24, state, "", [], 84e-9)
    start = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(start) == 1
    assert "v(xcore.xlsh.a)=0.230000" in start[0] and "v(xcore.vreg)=0.460000" in start[0]
    assert "v(xcore.xpfd.yu)=0.7000" in start[0] and "v(xcore.xpfd.yd)=0.7000" in start[0]
    assert f".tran {1 / 6e9 / loop_locked.STEPS_PER_CYCLE:.4e}" in deck


# ------------------------------------------------------------------------------------------
# Logic and kickback in the settling run
# ------------------------------------------------------------------------------------------
VDD = 0.7


def logic_wave(release=89e-9, stop=400e-9, kick=1e-3, ripple=0.1e-3):
    time = np.arange(0.0, stop, 5e-12)
    ref_rises = 1e-9 + TREF * np.arange(int(stop / TREF) + 1)
    ref = np.where(((time - 1e-9) % TREF) < TREF / 2, VDD, 0.0) * (time > 1e-9)
    released = release + 40e-12
    divrstb = np.where(time > released, VDD, 0.0)
    gear = np.where((time > released) & (time < released + 200e-9), VDD, 0.0)
    lock = np.where(time > released + 250e-9, VDD, 0.0)

    # WCK toggles every fourth REF edge after the release
    toggles = ref_rises[(ref_rises > released)][3::4] + 30e-12
    wck = (np.searchsorted(toggles, time) % 2) * VDD
    vctrl = 0.45 + np.zeros_like(time)
    for edge in ref_rises[ref_rises > released]:
        vctrl += np.where(time > edge + 40e-12, ripple, 0.0) * (-1) ** int(edge / TREF)
    for edge in toggles:
        vctrl += np.where(time > edge + 10e-12, kick, 0.0)
    return {"time": time, "ref": ref, "divrstb_s": divrstb, "gear_s": gear, "lock_s": lock,
            "err_s": np.zeros_like(time), "wck": wck, "vctrl": vctrl}


def test_kickback_at_the_window_clock_against_plain_ref_edges():
    wave = logic_wave()
    figures = loop_settling.kickback(wave, 89e-9 + 40e-12, VDD)
    assert figures["kickback_mv"] == pytest.approx(1.0, abs=0.15)
    assert figures["kickback_ref_mv"] == pytest.approx(0.1, abs=0.02)
    assert figures["kickback_edges"] > 10
    quiet = loop_settling.kickback(logic_wave(kick=0.5e-3), 89e-9 + 40e-12, VDD)
    assert quiet["kickback_mv"] == pytest.approx(0.5, abs=0.15)


def test_kickback_without_a_window_clock_fails():
    wave = logic_wave()
    wave["wck"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="window clock"):
        loop_settling.kickback(wave, 89e-9, VDD)


def levels(code=7, divsel=12):
    return {**{f"b{bit}": VDD * (code >> bit & 1) for bit in range(5)},
            **{f"s{bit}": VDD * (divsel >> bit & 1) for bit in range(4)}}


def test_logic_figures_read_release_gear_lock_and_code():
    wave = logic_wave()
    released, figures = loop_settling.logic_figures(wave, levels(9), 89e-9, VDD)
    assert released == pytest.approx(89.04e-9, abs=10e-12)
    assert figures["gear_ns"] == pytest.approx(200, abs=0.1)
    assert figures["logic_lock_ns"] == pytest.approx(250, abs=0.1)
    assert figures["band_code"] == 9 and figures["divsel"] == 12
    assert figures["logic_lock"] == 1 and figures["logic_err"] == 0
    assert loop_settling.logic_figures(wave, levels(22), 89e-9, VDD)[1]["band_code"] == 22


def test_logic_figures_fail_on_a_release_off_its_edge():
    wave = logic_wave()
    with pytest.raises(MeasurementError, match="released"):
        loop_settling.logic_figures(wave, levels(), 85e-9, VDD)
    wave["divrstb_s"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="DIVRSTB"):
        loop_settling.logic_figures(wave, levels(), 89e-9, VDD)


# ------------------------------------------------------------------------------------------
# Logic outputs in LOCKED
# ------------------------------------------------------------------------------------------
LOCK_EDGE = 30
REF_DELAY_S = loop_common.REF_DELAY
REF_PIN_DELAY = 25e-12
LOGIC_DELAY = 35e-12


def stepped_wave(time, rises, levels, delay=LOGIC_DELAY, before=None):
    """A logic output that takes levels[k] at rises[k] + delay, with 20 ps edges."""
    level = levels[0] if before is None else before
    points, values = [0.0], [level * VDD]
    for rise, wanted in zip(rises, levels):
        if wanted != level:
            points += [rise + delay - 10e-12, rise + delay + 10e-12]
            values += [level * VDD, wanted * VDD]
            level = wanted
    return np.interp(time, points + [time[-1]], values + [level * VDD])


def settled_wave(wck=(0,) * 8, after=17, pre=(0,) * 8, cpen=(1,) * 8, gear=None, divrstb=None):
    """A settling run's logic nets: LOCK on REF edge LOCK_EDGE, then patterns of 8 cycles repeated."""
    cycles = LOCK_EDGE + after
    time = np.arange(0.0, REF_DELAY_S + (cycles + 0.3) * TREF, 2e-12)
    rises = REF_DELAY_S + 10e-12 + REF_PIN_DELAY + TREF * np.arange(cycles)
    ref = np.where(((time - rises[0]) % TREF < TREF / 2) & (time >= rises[0]), VDD, 0.0)
    after_lock = np.arange(cycles) - LOCK_EDGE

    def net(pattern, before):
        levels = [pattern[index % len(pattern)] if index >= 0 else before for index in after_lock]
        return stepped_wave(time, rises, levels, before=before)
    return {"time": time, "ref": ref,
            "lock_s": net((1,), 0), "wck_s": net(wck, 1), "pre_s": net(pre, 0), "cpen_s": net(cpen, 1),
            "gear_s": net(gear or (1,), 1), "divrstb_s": net(divrstb or (1,), 1)}


def test_locked_logic_reads_a_stopped_window_clock():
    logic = loop_replay.locked_logic(settled_wave(), VDD)
    assert logic.patterns["wck"].levels == (0,) * 8 and logic.patterns["wck"].constant
    assert logic.patterns["pre"].levels == (0,) * 8
    assert logic.patterns["cpen"].levels == (1,) * 8
    assert logic.patterns["wck"].edges == 0
    assert logic.ref_delay == pytest.approx(10e-12 + REF_PIN_DELAY, abs=3e-12)


@pytest.mark.parametrize("wck", [(1, 1, 1, 1, 0, 0, 0, 0), (0, 0, 0, 1, 1, 1, 1, 0)])
def test_locked_logic_reads_a_running_window_clock(wck):
    logic = loop_replay.locked_logic(settled_wave(wck=wck), VDD)
    pattern = logic.patterns["wck"]
    assert pattern.levels == wck and not pattern.constant and pattern.edges == 2
    assert pattern.delay == pytest.approx(LOGIC_DELAY, abs=3e-12)


def test_locked_logic_needs_two_periods_after_lock():
    loop_replay.locked_logic(settled_wave(after=16), VDD)
    with pytest.raises(MeasurementError, match="15 REF cycles after LOCK"):
        loop_replay.locked_logic(settled_wave(after=15), VDD)


@pytest.mark.parametrize("wck", [(1, 1, 1, 0, 0, 0), (1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0)])
def test_locked_logic_rejects_another_period(wck):
    with pytest.raises(MeasurementError, match="neither constant nor repeating"):
        loop_replay.locked_logic(settled_wave(wck=wck, after=18), VDD)


def test_locked_logic_rejects_what_the_locked_run_cannot_hold():
    with pytest.raises(MeasurementError, match="GEAR rose"):
        loop_replay.locked_logic(settled_wave(gear=(0, 0, 0, 0, 1, 1, 1, 1)), VDD)
    with pytest.raises(MeasurementError, match="DIVRSTB"):
        loop_replay.locked_logic(settled_wave(divrstb=(1, 1, 1, 1, 1, 1, 1, 0)), VDD)
    wave = settled_wave()
    wave["lock_s"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="LOCK rose 0 times"):
        loop_replay.locked_logic(wave, VDD)


def test_locked_logic_rejects_an_edge_late_in_its_cycle():
    wave = settled_wave()
    rises = REF_DELAY_S + 10e-12 + REF_PIN_DELAY + TREF * np.arange(LOCK_EDGE + 17)
    wave["wck_s"] = stepped_wave(wave["time"], rises, [0] * (LOCK_EDGE + 4) + [1] * 13, delay=TREF * 0.6)
    with pytest.raises(MeasurementError, match="late in its REF cycle"):
        loop_replay.locked_logic(wave, VDD)


def test_gear_may_end_in_locked():
    loop_replay.locked_logic(settled_wave(gear=(1,) * 5 + (0,) * 30), VDD)


def test_replay_of_a_constant_and_a_running_output():
    pins = 2e-9 + TREF * np.arange(20)
    assert loop_replay.replay("wck", loop_replay.Pattern((0,) * 8), pins) == loop_common.static("wck", 0)
    running = loop_replay.Pattern((0, 0, 1, 1, 1, 1, 0, 0), 30e-12)
    times, levels = loop_replay.replayed_edges(running, pins)
    np.testing.assert_allclose(times, pins[[2, 6, 10, 14, 18]] + 30e-12, atol=1e-18)
    assert levels.tolist() == [1, 0, 1, 0, 1]
    text = loop_replay.replay("wck", running, pins)
    values = text.split("pwl(")[1].split(")")[0].split()
    assert values[:2] == ["0.000000e+00", "{0}"]
    assert float(values[2]) == pytest.approx(pins[2] + 20e-12) and values[5] == "{vdd}"
    assert "xdwck wck_s wck vddb 0 drive" in text


def test_locked_deck_drives_a_running_window_clock():
    logic = loop_replay.LockedLogic({"pre": loop_replay.Pattern((0,) * 8), "cpen": loop_replay.Pattern((1,) * 8),
                                     "wck": loop_replay.Pattern((1, 1, 1, 1, 0, 0, 0, 0), 30e-12)}, 25e-12)
    pins = 2e-9 + TREF * np.arange(20)
    state = {"vctrl": 0.45, "nc1": 0.451, "vreg": 0.46}
    lines = loop_replay.logic_lines(logic, pins, True)
    deck = loop_locked.locked_deck(spicelib.corner("tt"), 7, 24, state, "", lines, 84e-9)
    assert "vwck wck_s 0 pwl(" in deck and "vcpen cpen_s 0 {vdd}" in deck and "vgear gear_s 0 {0}" in deck
    opened = loop_replay.logic_lines(logic, pins, False)
    assert "vcpen cpen_s 0 {0}" in opened[1]
    held = loop_replay.toggles_between(logic, pins, pins[3], pins[13])
    assert set(held["wck"]) == {0, 1}
    assert loop_replay.toggles_between(logic, pins, pins[4] + 0.1e-9, pins[7]) == {}


# ------------------------------------------------------------------------------------------
# Baseline of the phase step
# ------------------------------------------------------------------------------------------
def test_periodic_baseline_takes_out_a_window_clock_pattern():
    kick = 1e-12 * np.array([0.0, 0.6, 1.0, 0.8, 0.0, -0.6, -1.0, -0.8])
    cycles = np.arange(loop_common.HELD_CYCLES + loop_locked.STEP_CYCLES)
    errors = 0.5e-12 + kick[(cycles + 3) % 8]
    response = decaying_step(-20e-12)
    stepped = errors[loop_common.HELD_CYCLES:] + response
    baseline = loop_locked.step_baseline(errors[:loop_common.HELD_CYCLES], loop_locked.STEP_CYCLES, periodic=True)
    np.testing.assert_allclose(stepped - baseline, response, atol=1e-18)

    # a trend can't follow it
    trend = loop_locked.step_baseline(errors[:loop_common.HELD_CYCLES], loop_locked.STEP_CYCLES, periodic=False)
    assert np.max(np.abs(stepped - trend - response)) > 0.5e-12


def test_trend_baseline_continues_the_start_tail():
    cycles = np.arange(loop_common.HELD_CYCLES + loop_locked.STEP_CYCLES)
    tail = 0.4e-12 + 3e-12 * 0.8 ** cycles
    response = decaying_step(20e-12)
    stepped = tail[loop_common.HELD_CYCLES:] + response
    baseline = loop_locked.step_baseline(tail[:loop_common.HELD_CYCLES], loop_locked.STEP_CYCLES, periodic=False)
    np.testing.assert_allclose(stepped - baseline, response, atol=0.01e-12)


def test_periodic_baseline_needs_a_whole_period_of_held_cycles():
    with pytest.raises(MeasurementError, match="one WCK period"):
        loop_locked.step_baseline(np.zeros(7), 8, periodic=True)
    with pytest.raises(MeasurementError, match="one WCK period"):
        loop_locked.step_baseline(np.zeros(10), 9, periodic=True)


# ------------------------------------------------------------------------------------------
# End of the gear in the settling run
# ------------------------------------------------------------------------------------------
GEAR_FALL = 1089.035e-9


def exit_errors(moves, before=1.6e-12, start=1000e-9, cycles=80):
    """REF edges from start, FB-REF held at before until GEAR_FALL, then before plus moves."""
    times = start + 0.025e-9 + TREF * np.arange(cycles)
    errors = np.full(cycles, before)
    after = np.flatnonzero(times > GEAR_FALL)
    errors[after[:len(moves)]] += np.asarray(moves)
    return times, errors


def test_gear_exit_move_known_answer():
    kick = -15.4e-12 * np.array([0.3, 0.8, 1.0, 0.7, 0.4, 0.2, 0.1])
    times, errors = exit_errors(kick)
    gear_exit = loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    assert gear_exit.before == pytest.approx(1.6e-12, abs=1e-18)
    assert gear_exit.move == pytest.approx(-15.4e-12, abs=1e-18)
    assert gear_exit.cycle == 3
    assert gear_exit.fall == GEAR_FALL


def test_gear_exit_move_keeps_its_sign_and_takes_the_edge_before_the_fall():
    times, errors = exit_errors([9e-12, 4e-12, 2e-12], before=-3e-12)
    gear_exit = loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    assert gear_exit.move == pytest.approx(9e-12, abs=1e-18) and gear_exit.cycle == 1
    assert gear_exit.before == pytest.approx(-3e-12, abs=1e-18)


@pytest.mark.parametrize("first, second, move, cycle", [(5e-12, -8e-12, -8e-12, 10), (-5e-12, 8e-12, 8e-12, 10),
                                                        (8e-12, -5e-12, 8e-12, 2), (-8e-12, 5e-12, -8e-12, 2)])
def test_gear_exit_move_takes_the_larger_excursion_in_either_order(first, second, move, cycle):
    moves = np.zeros(12)
    moves[1], moves[9] = first, second
    times, errors = exit_errors(moves)
    gear_exit = loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    assert gear_exit.move == pytest.approx(move, abs=1e-18) and gear_exit.cycle == cycle


def test_gear_exit_move_looks_only_within_its_cycles():
    moves = np.zeros(loop_settling.EXIT_CYCLES + 1)
    moves[3], moves[-1] = 2e-12, 20e-12
    times, errors = exit_errors(moves)
    assert loop_settling.gear_exit_move(times, errors, GEAR_FALL).move == pytest.approx(2e-12, abs=1e-18)


def test_gear_exit_move_needs_its_cycles_and_the_edge_before():
    times, errors = exit_errors([], cycles=40)
    with pytest.raises(MeasurementError, match="REF edges after GEAR's fall"):
        loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    times, errors = exit_errors([], start=GEAR_FALL + 1e-9)
    with pytest.raises(MeasurementError, match="cycle before GEAR's fall"):
        loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    times, errors = exit_errors([])
    gap = np.abs(times - GEAR_FALL) > TREF
    with pytest.raises(MeasurementError, match="cycle before GEAR's fall"):
        loop_settling.gear_exit_move(times[gap], errors[gap], GEAR_FALL)


def test_gear_exit_move_rejects_garbled_input():
    times, errors = exit_errors([5e-12])
    with pytest.raises(MeasurementError):
        loop_settling.gear_exit_move(times, errors[:-1], GEAR_FALL)
    errors[50] = math.nan
    with pytest.raises(MeasurementError):
        loop_settling.gear_exit_move(times, errors, GEAR_FALL)
    with pytest.raises(MeasurementError):
        loop_settling.gear_exit_move([], [], GEAR_FALL)
    with pytest.raises(MeasurementError):
        loop_settling.gear_exit_move(*exit_errors([5e-12]), math.nan)


RELEASED = 89.04e-9


def run_end_wave(lock_at, falls, rises=(), stop=None):
    """LOCK, GEAR and the end of a settling run; GEAR rises at the release and at rises."""
    stop = stop or max(lock_at + loop_settling.AFTER_LOCK, falls[-1] + loop_settling.AFTER_GEAR) + 0.1e-9
    time = np.arange(0.0, stop, 10e-12)
    lock = np.where(time > lock_at, VDD, 0.0)
    edges = sorted([(RELEASED, 1)] + [(when, 0) for when in falls] + [(when, 1) for when in rises])
    gear = np.zeros_like(time)
    for when, high in edges:
        gear = np.where(time > when, VDD * high, gear)
    return time, lock, gear


@pytest.mark.parametrize("lock_at, fall", [(985e-9, 1089e-9), (1300e-9, 1089e-9)])
def test_run_end_after_lock_and_gear_in_either_order(lock_at, fall):
    time, lock, gear = run_end_wave(lock_at, [fall])
    assert loop_settling.check_stop(time, lock, gear, VDD / 2, RELEASED) == pytest.approx(fall, abs=10e-12)


def test_run_end_fails_without_lock_or_gear_fall_or_when_cut_short():
    time, lock, gear = run_end_wave(985e-9, [1089e-9])
    with pytest.raises(MeasurementError, match="with LOCK low"):
        loop_settling.check_stop(time, np.zeros_like(lock), gear, VDD / 2, RELEASED)
    held_gear = np.where(time > RELEASED, VDD, 0.0)
    with pytest.raises(MeasurementError, match="GEAR never falls"):
        loop_settling.check_stop(time, lock, held_gear, VDD / 2, RELEASED)
    with pytest.raises(MeasurementError, match="GEAR never falls"):
        loop_settling.check_stop(time, lock, np.zeros_like(gear), VDD / 2, RELEASED)
    time, lock, gear = run_end_wave(985e-9, [1089e-9], stop=1200e-9)
    with pytest.raises(MeasurementError, match="ns needed"):
        loop_settling.check_stop(time, lock, gear, VDD / 2, RELEASED)


def test_run_end_takes_the_last_fall_of_a_restarted_gear():
    time, lock, gear = run_end_wave(985e-9, [500e-9, 1320e-9], rises=[520e-9])
    assert loop_settling.check_stop(time, lock, gear, VDD / 2, RELEASED) == pytest.approx(1320e-9, abs=10e-12)
    time, lock, gear = run_end_wave(985e-9, [500e-9], rises=[1320e-9], stop=1500e-9)
    with pytest.raises(MeasurementError, match="GEAR is high at the end"):
        loop_settling.check_stop(time, lock, gear, VDD / 2, RELEASED)


def test_held_cycles_after_the_gear_pass_and_fail_with_gear_high():
    time, lock, gear = run_end_wave(985e-9, [1089e-9])
    edges = 1e-9 + TREF * np.arange(int(time[-1] / TREF) + 1)
    held = edges[-loop_common.HELD_CYCLES:]
    loop_settling.check_held_after_gear(time, gear, VDD / 2, held, 1089e-9)
    with pytest.raises(MeasurementError, match="before GEAR's fall"):
        loop_settling.check_held_after_gear(time, gear, VDD / 2, held, held[0] - 0.5 * TREF)
    pulse = np.where((time > held[4]) & (time < held[4] + 1e-9), VDD, gear)
    with pytest.raises(MeasurementError, match="GEAR is high in the held cycles"):
        loop_settling.check_held_after_gear(time, pulse, VDD / 2, held, 1089e-9)


def test_held_cycles_fail_on_a_window_clock_edge_inside_them():
    time, lock, gear = run_end_wave(985e-9, [1089e-9])
    edges = 1e-9 + TREF * np.arange(int(time[-1] / TREF) + 1)
    held = edges[-loop_common.HELD_CYCLES:]
    stopped = np.where((time > 1000e-9) & (time < 1016e-9), VDD, 0.0)
    loop_settling.check_held_after_gear(time, gear, VDD / 2, held, 1089e-9, stopped)
    running = np.where((time > held[3]) & (time < held[3] + 16e-9), VDD, stopped)
    with pytest.raises(MeasurementError, match="window clock has an edge"):
        loop_settling.check_held_after_gear(time, gear, VDD / 2, held, 1089e-9, running)


def stop_time(tmp_path, lock_at, gear_edges, stop=3e-6):
    """End of a run of the settling deck's stop lines, LOCK and GEAR from PWL sources."""
    def source(name, edges, start=0):
        points = [(0.0, start)] + [point for when, high in edges
                                   for point in ((when, 1 - high), (when + 20e-12, high))]
        text = " ".join(f"{when:.6e} {high * VDD:g}" for when, high in points)
        return f"v{name} {name} 0 pwl({text})"
    workspace = spicelib.Workspace(tmp_path, spicelib.corner("tt"), cells=[])
    body = "\n".join([
        source("divrstb_s", [(RELEASED, 1)]),
        source("lock_s", [(lock_at, 1)] if lock_at else []),
        source("gear_s", [(RELEASED, 1), *gear_edges]),
        *loop_settling.stop_lines(VDD),
        f".tran 40p {stop:.6e} 0 40p",
        ".control", "stop when v(done) > 0", "run", "let end_time = time[length(time)-1]", "print end_time",
        ".endc",
    ])
    log = workspace.simulate("stop", "stop lines", body)
    return spicelib.measures(log, "end_time")["end_time"]


@pytest.mark.parametrize("lock_at, gear_edges, end", [
    (985e-9, [(1089e-9, 0)], 1089e-9 + loop_settling.AFTER_GEAR),
    (1300e-9, [(1089e-9, 0)], 1300e-9 + loop_settling.AFTER_LOCK),
    (985e-9, [(500e-9, 0), (520e-9, 1), (1320e-9, 0)], 1320e-9 + loop_settling.AFTER_GEAR),
])
def test_stop_lines_end_the_run_after_lock_and_the_gear(tmp_path, lock_at, gear_edges, end):
    assert stop_time(tmp_path, lock_at, gear_edges) == pytest.approx(end, abs=0.2e-9)


@pytest.mark.parametrize("lock_at, gear_edges", [(985e-9, []), (None, [(1089e-9, 0)])])
def test_stop_lines_never_end_a_run_without_lock_or_gear_fall(tmp_path, lock_at, gear_edges):
    assert stop_time(tmp_path, lock_at, gear_edges, stop=2e-6) == pytest.approx(2e-6, abs=1e-12)
