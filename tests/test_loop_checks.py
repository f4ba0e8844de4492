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


# ------------------------------------------------------------------------------------------
# Loop bench pieces
# ------------------------------------------------------------------------------------------
from bench import loop, spicelib  # noqa: E402


def test_reference_follows_the_probe_then_its_grid_and_steps():
    feedback = np.array([2.16e-9, 6.31e-9 + 15e-12, 10.47e-9 + 15e-12])
    timing = loop.place_reference(feedback, -1e-12, 30e-12)
    rises = np.array(timing.rises)
    np.testing.assert_allclose(rises[:3], feedback + 1e-12 - 30e-12, atol=1e-18)
    grid = rises[3:] - rises[2]
    np.testing.assert_allclose(grid[:loop.HELD_CYCLES], TREF * np.arange(1, loop.HELD_CYCLES + 1), atol=1e-18)
    np.testing.assert_allclose(grid[loop.HELD_CYCLES:] - loop.PHASE_STEP,
                               TREF * np.arange(loop.HELD_CYCLES + 1, loop.HELD_CYCLES + loop.STEP_CYCLES + 1),
                               atol=1e-18)
    pins = rises + 30e-12
    held = pins[(pins > timing.held_from) & (pins < timing.held_to)]
    stepped = pins[pins > timing.held_to]
    assert held.size == loop.HELD_CYCLES and stepped.size == loop.STEP_CYCLES
    assert stepped[-1] < timing.stop


def test_reference_placement_rejects_bad_edges():
    with pytest.raises(MeasurementError):
        loop.place_reference([2e-9], 0.0, 30e-12)
    with pytest.raises(MeasurementError):
        loop.place_reference([2e-9, 3e-9], 0.0, 30e-12)
    with pytest.raises(MeasurementError):
        loop.place_reference([10e-12, 4.01e-9], 0.0, 30e-12)


def test_reference_pwl_rises_where_asked():
    text = loop.reference_edges([2e-9, 6e-9], 20e-9)
    values = text.split("pwl(")[1].split(")")[0].split()
    times = np.array([float(word) for word in values[0::2]])
    assert np.all(np.diff(times) >= 0)
    assert "rrefsrc refsrc refin 50" in text and "drive" in text
    assert times[1] == pytest.approx(2e-9) and times[5] == pytest.approx(6e-9)


def test_ring_fit_takes_the_last_slot_of_each_code():
    codes = [3, 4, 5]
    sequence = loop.fit_sequence(codes)
    assert sequence == [code for code in codes for _ in range(loop.FIT_SLOTS)]
    slots = np.array([[6.34e9, 1.1e-3], [6.33e9, 1.2e-3], [6.09e9, 1.3e-3], [6.02e9, 1.4e-3],
                      [5.80e9, 1.5e-3], [5.74e9, 1.6e-3]])
    np.testing.assert_allclose(loop.settled_slots(slots, codes), slots[1::2])
    np.testing.assert_allclose(loop.settled_slots(slots[::-1], codes), slots[::-1][1::2])


def test_ring_fit_with_slots_missing_fails():
    with pytest.raises(MeasurementError, match="5 ring slots"):
        loop.settled_slots(np.ones((5, 2)), [3, 4, 5])
    with pytest.raises(MeasurementError):
        loop.settled_slots(np.ones((0, 2)), [3, 4, 5])


def test_locked_deck_starts_the_restorer_at_its_running_mean():
    state = {"vctrl": 0.45, "nc1": 0.451, "vreg": 0.46}
    deck = loop.locked_deck(spicelib.corner("tt"), 7, 24, state, "", True, 84e-9)
    start = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(start) == 1
    assert "v(xcore.xlsh.a)=0.230000" in start[0] and "v(xcore.vreg)=0.460000" in start[0]
    assert f".tran {1 / 6e9 / loop.STEPS_PER_CYCLE:.4e}" in deck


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
    figures = loop.kickback(wave, 89e-9 + 40e-12, VDD)
    assert figures["kickback_mv"] == pytest.approx(1.0, abs=0.15)
    assert figures["kickback_ref_mv"] == pytest.approx(0.1, abs=0.02)
    assert figures["kickback_edges"] > 10
    quiet = loop.kickback(logic_wave(kick=0.5e-3), 89e-9 + 40e-12, VDD)
    assert quiet["kickback_mv"] == pytest.approx(0.5, abs=0.15)


def test_kickback_without_a_window_clock_fails():
    wave = logic_wave()
    wave["wck"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="window clock"):
        loop.kickback(wave, 89e-9, VDD)


def levels(code=7, divsel=12):
    return {**{f"b{bit}": VDD * (code >> bit & 1) for bit in range(5)},
            **{f"s{bit}": VDD * (divsel >> bit & 1) for bit in range(4)}}


def test_logic_figures_read_release_gear_lock_and_code():
    wave = logic_wave()
    released, figures = loop.logic_figures(wave, levels(9), 89e-9, VDD)
    assert released == pytest.approx(89.04e-9, abs=10e-12)
    assert figures["gear_ns"] == pytest.approx(200, abs=0.1)
    assert figures["logic_lock_ns"] == pytest.approx(250, abs=0.1)
    assert figures["band_code"] == 9 and figures["divsel"] == 12
    assert figures["logic_lock"] == 1 and figures["logic_err"] == 0
    assert loop.logic_figures(wave, levels(22), 89e-9, VDD)[1]["band_code"] == 22


def test_logic_figures_fail_on_a_release_off_its_edge():
    wave = logic_wave()
    with pytest.raises(MeasurementError, match="released"):
        loop.logic_figures(wave, levels(), 85e-9, VDD)
    wave["divrstb_s"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError, match="DIVRSTB"):
        loop.logic_figures(wave, levels(), 89e-9, VDD)
