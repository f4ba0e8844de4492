# ==========================================================================================
# test_ring.py  ring bench sequencing, slots and tuning figures
# ==========================================================================================
import numpy as np
import pytest

from bench import ring, spicelib

GHZ = 1e9


# ------------------------------------------------------------------------------------------
# Settling slots
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("previous, code, slots", [(0, 1, 1), (1, 2, 1), (3, 4, 2), (7, 8, 2), (15, 16, 3),
                                                   (16, 15, 3), (20, 20, 1), (31, 30, 1), (4, 12, 2)])
def test_settle_slots_follow_the_highest_changed_bit(previous, code, slots):
    assert ring.settle_slots(previous, code) == slots


def test_first_code_is_settled_in_the_warm_up():
    assert ring.slots_held([15, 16, 16, 17]) == [1, 3, 1, 1]
    assert ring.slots_held([16, 15]) == [1, 3]


def test_time_bound_grows_with_the_held_slots():
    quick = ring.time_bound(0.45, [14, 15])
    slow = ring.time_bound(0.45, [15, 16])
    assert slow > quick
    extra = slow - quick
    assert extra == pytest.approx(ring.STOP_MARGIN * ring.SLOT_CYCLES * (3 * ring.period_estimate(0.45, 16) -
                                                                        ring.period_estimate(0.45, 14)), rel=1e-9)


# ------------------------------------------------------------------------------------------
# State table
# ------------------------------------------------------------------------------------------

def states(codes):
    rows = [line.split() for line in ring.state_table(codes).strip().split("\n") if not line.startswith(" ")]
    return [(int(row[0]), sum(int(row[1 + bit][0]) << bit for bit in range(5)), int(row[6][0]), int(row[7][0]),
             int(row[-1])) for row in rows]


def test_state_table_holds_each_code_for_its_slots_and_marks_it_once():
    table = states([5, 18])
    # warm-up, 5 for one slot, 18 for three slots (B4 changes), then DONE
    assert [code for _, code, _, _, _ in table] == [5, 5, 5] + [18] * 6 + [18]
    assert [mark for _, _, _, mark, _ in table] == [0, 1, 0, 1, 0, 0, 0, 0, 0, 1]
    assert [done for _, _, done, _, _ in table] == [0] * 9 + [1]
    assert [following for _, _, _, _, following in table] == list(range(1, 10)) + [9]


def test_state_table_marks_rise_once_a_code_and_once_at_the_end():
    codes = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31]
    marks = [mark for _, _, _, mark, _ in states(codes)]
    rises = sum(1 for before, after in zip(marks, marks[1:]) if after > before)
    assert rises == len(codes) + 1


def test_state_table_bits_are_least_significant_first():
    line = ring.state_table([1]).split("\n")[0]
    assert line == "0 1s 0s 0s 0s 0s 0s 0s 0 -> 1"


# ------------------------------------------------------------------------------------------
# Slot measurement
# ------------------------------------------------------------------------------------------

def test_slot_figures_take_the_last_cycles_of_the_slot():
    # 4 GHz while the bits settle, then 5 GHz for the last three cycles
    time = np.arange(0, 1.6e-9, 1e-13)
    edge = 1e-9
    phase = np.where(time < edge, time * 4e9, 4.0 + (time - edge) * 5e9)
    output = np.where(phase % 1 < 0.5, 0.7, 0.0)
    flat = np.full(time.size, 1e-3)
    found = ring.slot_figures(time, output, flat, flat, 0.35, (0.01e-9, 1.59e-9))
    assert found[0] == pytest.approx(5e9, rel=1e-3)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_slot_figures_of_a_square_wave(duty):
    frequency = 5e9
    time = np.arange(0, 4e-9, 1e-13)
    phase = (time * frequency) % 1
    output = np.where(phase < duty, 0.7, 0.0)
    current = np.full(time.size, 8e-4)
    vreg = np.full(time.size, 0.451)
    found = ring.slot_figures(time, output, current, vreg, 0.35, (0.0, 4e-9))
    assert found[0] == pytest.approx(frequency, rel=1e-3)
    assert found[1] == pytest.approx(8e-4, rel=1e-3)
    assert found[2] == pytest.approx(duty, abs=2e-3)
    assert found[3] == pytest.approx(0.451, rel=1e-3)


def test_slot_figures_too_few_edges_fail():
    time = np.arange(0, 4e-9, 1e-13)
    output = np.where((time % 2e-9) < 1e-9, 0.0, 0.7)
    flat = np.zeros(time.size)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_figures(time, output, flat, flat, 0.35, (0.0, 4e-9))


def test_check_settled_accepts_a_flat_vreg_and_rejects_a_drifting_one():
    time = np.linspace(0, 10e-9, 10001)
    ring.check_settled(time, np.full(time.size, 0.45), (8e-9, 10e-9))
    falling = 0.55 - 5e6 * time
    with pytest.raises(spicelib.SimulationError):
        ring.check_settled(time, falling, (8e-9, 10e-9))
    with pytest.raises(spicelib.SimulationError):
        ring.check_settled(time, falling[::-1], (8e-9, 10e-9))


def test_slot_bounds_are_the_slot_clock_rises():
    time = np.arange(0, 8e-9, 1e-12)
    clock = np.where((time % 2e-9) > 1e-9, 0.7, 0.0)
    bounds = ring.slot_bounds(time, clock, 0.35, 3)
    assert [start for start, _ in bounds] == pytest.approx([1e-9, 3e-9, 5e-9], abs=2e-12)
    assert bounds[-1][1] == pytest.approx(7e-9, abs=2e-12)


def test_slot_bounds_of_a_short_or_long_sequence_fail():
    time = np.arange(0, 8e-9, 1e-12)
    clock = np.where((time % 2e-9) > 1e-9, 0.7, 0.0)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_bounds(time, clock, 0.35, 5)
    with pytest.raises(spicelib.SimulationError):
        ring.slot_bounds(time, clock, 0.35, 2)


# ------------------------------------------------------------------------------------------
# Tuning figures
# ------------------------------------------------------------------------------------------

def bands(preset_ghz, half_width=0.25):
    preset = np.asarray(preset_ghz, dtype=float) * GHZ
    return preset * (1 - half_width), preset, preset * (1 + half_width)


def test_overlap_of_two_bands_is_a_share_of_the_smaller_span():
    low = np.array([5.0, 4.5]) * GHZ
    high = np.array([7.0, 5.5]) * GHZ
    # shared 5.0 to 5.5, smaller span 1.0
    assert ring.overlap_min_pct(low, high) == pytest.approx(50.0)
    assert ring.overlap_min_pct(low[::-1], high[::-1]) == pytest.approx(50.0)


def test_overlap_skips_pairs_that_reach_nothing():
    # codes 0 and 1 lie above 6 GHz and share nothing; 1-2 share 60 %, 2-3 share 50 %
    low = np.array([9.0, 6.5, 5.5, 5.0]) * GHZ
    high = np.array([10.0, 7.0, 6.8, 6.0]) * GHZ
    assert ring.overlap_min_pct(low, high) == pytest.approx(50.0)
    assert ring.overlap_min_pct(low[::-1], high[::-1]) == pytest.approx(50.0)
    low[1] = 5.9 * GHZ
    assert ring.overlap_min_pct(low, high) == pytest.approx(-200.0)


def test_overlap_without_a_band_in_range_or_with_garbled_rows_fails():
    with pytest.raises(spicelib.SimulationError):
        ring.overlap_min_pct(np.array([8.0, 7.0]) * GHZ, np.array([9.0, 8.0]) * GHZ)
    with pytest.raises(spicelib.SimulationError):
        ring.overlap_min_pct(np.array([4.0, np.nan]) * GHZ, np.array([5.0, 4.5]) * GHZ)
    with pytest.raises(spicelib.SimulationError):
        ring.overlap_min_pct(np.array([4.0, 3.9]) * GHZ, np.array([5.0]) * GHZ)


def test_code_steps_are_positive_when_the_frequency_falls():
    steps = ring.code_steps_pct(np.array([6.0, 5.0, 4.0]) * GHZ)
    assert steps == pytest.approx([20.0, 25.0])
    with pytest.raises(spicelib.SimulationError):
        ring.code_steps_pct(np.array([6.0, 0.0]) * GHZ)


def test_used_steps_keep_to_codes_that_reach_the_target():
    # 12 and 10 GHz reach nothing with 25 % bands, so their steps of 20 and 67 % are left out
    low, preset, high = bands([12.0, 10.0, 6.0, 5.5, 5.0, 4.0])
    smallest, largest = ring.used_steps_pct(low, preset, high)
    assert smallest == pytest.approx(100 * (6.0 / 5.5 - 1))
    assert largest == pytest.approx(100 * (5.0 / 4.0 - 1))
    low, preset, high = bands([4.0, 5.0, 5.5, 6.0, 10.0, 12.0])
    smallest, largest = ring.used_steps_pct(low, preset, high)
    assert smallest == pytest.approx(100 * (4.0 / 5.0 - 1))
    assert largest == pytest.approx(100 * (5.5 / 6.0 - 1))


def test_used_steps_without_two_codes_in_range_fail():
    with pytest.raises(spicelib.SimulationError):
        ring.used_steps_pct(*bands([12.0, 5.0, 1.0]))


def test_gain_over_frequency_is_per_volt_of_the_window():
    low, preset, high = np.array([4.0e9, 3.0e9]), np.array([5.0e9, 3.5e9]), np.array([6.0e9, 3.9e9])
    gains = ring.gain_over_f(low, preset, high, 0.39, 0.51)
    assert gains == pytest.approx([2.0 / 0.12 / 5.0, 0.9 / 0.12 / 3.5])
    with pytest.raises(spicelib.SimulationError):
        ring.gain_over_f(low, preset, high, 0.51, 0.39)


def test_margins_of_the_fastest_and_slowest_codes():
    top, bottom = ring.margins_pct(np.array([6.6, 5.0, 3.15]) * GHZ)
    assert top == pytest.approx(10.0)
    assert bottom == pytest.approx(10.0)
    top, bottom = ring.margins_pct(np.array([3.15, 5.0, 6.6])[::-1] * GHZ)
    assert (top, bottom) == pytest.approx((10.0, 10.0))
    top, bottom = ring.margins_pct(np.array([5.7, 3.85]) * GHZ)
    assert top == pytest.approx(-5.0)
    assert bottom == pytest.approx(-10.0)
    with pytest.raises(spicelib.SimulationError):
        ring.margins_pct(np.array([]))


def test_timed_rises_are_the_last_cycles_of_the_slot():
    rises = np.arange(10) * 1e-10
    timed = ring.timed_rises(rises, (0.15e-9, 0.75e-9))
    assert timed.size == ring.MIN_PERIODS + 1
    assert timed[-1] == pytest.approx(7e-10) and timed[0] == pytest.approx((7 - ring.MIN_PERIODS) * 1e-10)


def test_timed_rises_of_a_short_slot_fail():
    with pytest.raises(spicelib.SimulationError):
        ring.timed_rises(np.arange(10) * 1e-10, (0.15e-9, 0.25e-9))
