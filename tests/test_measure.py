# ==========================================================================================
# test_measure.py  edge, TIE, phase, spur, sideband and count checks
# ==========================================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
FREF = 250e6
TREF = 1.0 / FREF


def sine(frequency, cycles, points_per_cycle=1000, amplitude=1.0):
    time = np.arange(cycles * points_per_cycle + 1) / (points_per_cycle * frequency)
    return time, amplitude * np.sin(2.0 * math.pi * frequency * time)


def modulated_edges(n, beta, count, phase=0.3, start=1e-9):
    period = TREF / n
    grid = np.arange(count) * period
    return start + grid + beta / (2.0 * math.pi) * period * np.sin(2.0 * math.pi * FREF * grid + phase)


# ------------------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------------------
def test_edges_of_a_sine_at_zero():
    time, voltage = sine(1e9, 5)
    rise = measure.edge_times(time, voltage, 0.0, "rise")
    fall = measure.edge_times(time, voltage, 0.0, "fall")
    np.testing.assert_allclose(rise, [1e-9, 2e-9, 3e-9, 4e-9], atol=1e-15)
    np.testing.assert_allclose(fall, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], atol=1e-15)


def test_rise_and_fall_differ_above_the_midpoint():
    time, voltage = sine(1e9, 3)
    rise = measure.edge_times(time, voltage, 0.5, "rise")
    fall = measure.edge_times(time, voltage, 0.5, "fall")
    np.testing.assert_allclose(rise, np.arange(3) * 1e-9 + 1e-9 / 12, atol=1e-14)
    np.testing.assert_allclose(fall, np.arange(3) * 1e-9 + 5e-9 / 12, atol=1e-14)


def test_repeated_time_point_is_dropped():
    data = np.loadtxt(CASES / "measure_repeated_time.csv", delimiter=",", comments="#")
    rise = measure.edge_times(data[:, 0], data[:, 1], 0.45, "rise")
    fall = measure.edge_times(data[:, 0], data[:, 1], 0.45, "fall")
    np.testing.assert_allclose(rise, [1.375e-9], atol=1e-18)
    np.testing.assert_allclose(fall, [2.375e-9], atol=1e-18)


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    (["0", "1", "2"], [0.0, 1.0, 0.0]),
    ("0 1 2", [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], None),
    ([0.0, 1.0, 2.0], [0.0, 0.2, 0.1]),
])
def test_edge_times_rejects_bad_input(time, voltage):
    with pytest.raises(MeasurementError):
        measure.edge_times(time, voltage, 0.5, "rise")


def test_edge_times_rejects_bad_edge_name_and_threshold():
    time, voltage = sine(1e9, 2)
    with pytest.raises(MeasurementError):
        measure.edge_times(time, voltage, 0.0, "rising")
    with pytest.raises(MeasurementError):
        measure.edge_times(time, voltage, math.nan, "rise")


# ------------------------------------------------------------------------------------------
# Count ratio
# ------------------------------------------------------------------------------------------
def test_count_ratio_gives_exact_nr():
    control_period = 2e-9
    reference_period = 64 * control_period / 300
    control = 0.3e-9 + np.arange(80) * control_period
    reference = 0.3e-9 + (np.arange(400) + 0.5) * reference_period
    result = measure.count_ratio(control, reference)
    assert result.nr == 300
    assert result.ratio == pytest.approx(64 / 300, rel=1e-12)
    assert result.start == pytest.approx(0.3e-9)
    assert result.stop == pytest.approx(0.3e-9 + 64 * control_period)


def test_count_ratio_is_not_symmetric():
    slow = np.arange(200) * 3e-9
    fast = np.arange(200) * 1e-9 + 0.5e-9
    assert measure.count_ratio(slow, fast, 16).nr == 48
    assert measure.count_ratio(fast, slow, 16).nr == 5


def test_count_ratio_counts_an_edge_at_start_but_not_at_stop():
    control = np.arange(10) * 1e-9
    reference = np.array([0.0, 4e-9, 8e-9])
    assert measure.count_ratio(control, reference, 8).nr == 2


def test_count_ratio_rejects_short_or_empty_windows():
    control = np.arange(64) * 1e-9
    with pytest.raises(MeasurementError):
        measure.count_ratio(control, np.arange(500) * 0.1e-9)
    with pytest.raises(MeasurementError):
        measure.count_ratio(np.arange(65) * 1e-9, [100e-9, 101e-9])
    with pytest.raises(MeasurementError):
        measure.count_ratio(np.arange(65) * 1e-9, [])
    with pytest.raises(MeasurementError):
        measure.count_ratio(np.arange(65) * 1e-9, [1e-9, math.nan])
    with pytest.raises(MeasurementError):
        measure.count_ratio(np.arange(65)[::-1] * 1e-9, [1e-9])


# ------------------------------------------------------------------------------------------
# TIE
# ------------------------------------------------------------------------------------------
def test_tie_of_one_late_edge():
    period = 0.25e-9
    edges = 5e-9 + np.arange(10) * period
    edges[3] += 2e-12
    error = measure.tie(edges, period)
    assert error.mean() == pytest.approx(0.0, abs=1e-20)
    assert error[3] == pytest.approx(2e-12 * 0.9, abs=1e-18)
    assert error[0] == pytest.approx(-2e-13, abs=1e-18)
    assert measure.peak_to_peak(error) == pytest.approx(2e-12, abs=1e-18)


def test_tie_of_sinusoidal_jitter():
    period = TREF / 16
    edges = modulated_edges(16, 0.05, 16 * 20)
    amplitude = 0.05 / (2.0 * math.pi) * period
    assert measure.peak_to_peak(measure.tie(edges, period)) == pytest.approx(2 * amplitude, rel=0.02)


def test_tie_rejects_missing_and_extra_edges():
    period = 1e-9
    edges = np.arange(20) * period
    with pytest.raises(MeasurementError, match="missing"):
        measure.tie(np.delete(edges, 7), period)
    with pytest.raises(MeasurementError, match="extra"):
        measure.tie(np.sort(np.append(edges, 7.3e-9)), period)
    with pytest.raises(MeasurementError):
        measure.tie(edges, 0.0)
    with pytest.raises(MeasurementError):
        measure.tie(edges[:1], period)
    with pytest.raises(MeasurementError):
        measure.tie("edges", period)


# ------------------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------------------
def test_lagging_fb_gives_positive_phase_error():
    reference = np.arange(20) * TREF
    assert np.allclose(measure.phase_error(reference, reference + 20e-12), 20e-12, atol=1e-18)
    assert np.allclose(measure.phase_error(reference, reference - 35e-12), -35e-12, atol=1e-18)


def test_phase_error_follows_a_decaying_step():
    reference = np.arange(30) * TREF
    lag = 1e-9 * np.exp(-np.arange(30) / 5.0)
    error = measure.phase_error(reference, reference + lag)
    np.testing.assert_allclose(error, lag, atol=1e-18)


def test_phase_error_drops_unpaired_ends_only():
    reference = np.arange(20) * TREF
    feedback = reference[4:15] + 10e-12
    error = measure.phase_error(reference, feedback)
    assert error.size == 11
    assert np.allclose(error, 10e-12, atol=1e-18)
    times, paired = measure.paired_phase_error(reference, feedback)
    np.testing.assert_array_equal(times, reference[4:15])
    np.testing.assert_array_equal(paired, error)
    with pytest.raises(MeasurementError):
        measure.phase_error(reference, np.delete(feedback, 5))


def test_nearest_phase_error_through_a_slip():
    reference = np.arange(12) * TREF
    feedback = np.concatenate([reference[:5] + 30e-12, reference[6:] - 20e-12])
    times, error = measure.nearest_phase_error(reference, feedback)
    np.testing.assert_array_equal(times, reference[1:11])
    np.testing.assert_allclose(error[:4], 30e-12, atol=1e-18)
    assert error[4] == pytest.approx(30e-12 - TREF, abs=1e-18)
    np.testing.assert_allclose(error[5:], -20e-12, atol=1e-18)
    with pytest.raises(MeasurementError):
        measure.paired_phase_error(reference, feedback, TREF)


def test_nearest_phase_error_drops_ref_edges_outside_fb():
    reference = np.arange(10) * TREF
    times, error = measure.nearest_phase_error(reference, reference[3:8] + 15e-12)
    np.testing.assert_array_equal(times, reference[4:8])
    np.testing.assert_allclose(error, 15e-12, atol=1e-18)
    with pytest.raises(MeasurementError):
        measure.nearest_phase_error(reference, [reference[2]])
    with pytest.raises(MeasurementError):
        measure.nearest_phase_error(reference[:2], reference[5:8])
    with pytest.raises(MeasurementError):
        measure.nearest_phase_error(reference, [1e-9, math.nan])


def test_phase_error_rejects_bad_input():
    reference = np.arange(10) * TREF
    with pytest.raises(MeasurementError):
        measure.phase_error(reference, [])
    with pytest.raises(MeasurementError):
        measure.phase_error(reference, reference[::2] + 10e-12)
    with pytest.raises(MeasurementError):
        measure.phase_error(reference, [1e-9, math.nan])
    with pytest.raises(MeasurementError):
        measure.phase_error([1e-9], reference)


# ------------------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("n", [14, 24])
@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_spur_of_known_modulation(n, beta):
    edges = modulated_edges(n, beta, n * 12 + 5)
    spur = measure.ref_spur_dbc(edges, TREF / n, FREF)
    assert spur == pytest.approx(20.0 * math.log10(beta / 2.0), abs=0.2)


def test_spur_ignores_other_harmonics():
    n = 16
    period = TREF / n
    grid = np.arange(n * 10) * period
    edges = modulated_edges(n, 0.01, n * 10)
    edges += 0.1 / (2.0 * math.pi) * period * np.cos(2.0 * math.pi * 2.0 * FREF * grid)
    spur = measure.ref_spur_dbc(edges, period, FREF)
    assert spur == pytest.approx(20.0 * math.log10(0.005), abs=0.2)


def test_spur_of_a_clean_train_is_very_low():
    edges = np.arange(16 * 8) * TREF / 16
    assert measure.ref_spur_dbc(edges, TREF / 16, FREF) < -150


def test_spur_needs_two_reference_periods():
    edges = modulated_edges(16, 0.02, 31)
    with pytest.raises(MeasurementError):
        measure.ref_spur_dbc(edges, TREF / 16, FREF)
    with pytest.raises(MeasurementError):
        measure.ref_spur_dbc(edges, TREF / 16, 0.0)


# ------------------------------------------------------------------------------------------
# Sidebands at a fraction of fref
# ------------------------------------------------------------------------------------------
WCK = 8


def tone_edges(n, tones, count, start=1e-9):
    """Edges with one sinusoidal phase modulation for each (harmonic of fref/8, beta)."""
    period = TREF / n
    grid = np.arange(count) * period
    deviation = sum(beta / (2.0 * math.pi) * period * np.sin(2.0 * math.pi * harmonic * FREF / WCK * grid + 0.7)
                    for harmonic, beta in tones)
    return start + grid + deviation


@pytest.mark.parametrize("harmonic", [1, 3])
@pytest.mark.parametrize("beta", [0.01, 0.04])
def test_sideband_of_known_modulation(harmonic, beta):
    n = 24
    level, found = measure.sideband_dbc(tone_edges(n, [(harmonic, beta)], n * WCK), TREF / n, FREF, WCK)
    assert found == harmonic
    assert level == pytest.approx(20.0 * math.log10(beta / 2.0), abs=0.5)


def test_sideband_catches_a_doubled_amplitude():
    n = 24
    single, _ = measure.sideband_dbc(tone_edges(n, [(1, 0.01)], n * WCK), TREF / n, FREF, WCK)
    double, _ = measure.sideband_dbc(tone_edges(n, [(1, 0.02)], n * WCK), TREF / n, FREF, WCK)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_sideband_levels_sit_in_their_own_bins_over_two_periods():
    n = 14
    levels = measure.sideband_levels(tone_edges(n, [(2, 0.02), (5, 0.005)], 2 * n * WCK), TREF / n, FREF, WCK)
    assert levels.size == WCK - 1
    assert levels[1] == pytest.approx(20.0 * math.log10(0.01), abs=0.5)
    assert levels[4] == pytest.approx(20.0 * math.log10(0.0025), abs=0.5)
    assert np.all(np.delete(levels, [1, 4]) < -100)


@pytest.mark.parametrize("tones", [[(2, 0.03), (6, 0.01)], [(2, 0.01), (6, 0.03)]])
def test_largest_of_two_sidebands_in_both_orders(tones):
    n = 24
    level, found = measure.sideband_dbc(tone_edges(n, tones, n * WCK), TREF / n, FREF, WCK)
    harmonic, beta = max(tones, key=lambda tone: tone[1])
    assert found == harmonic
    assert level == pytest.approx(20.0 * math.log10(beta / 2.0), abs=0.5)


def test_sideband_leaves_the_reference_spur_out():
    n = 24
    reference = modulated_edges(n, 0.05, n * WCK) - modulated_edges(n, 0.0, n * WCK)
    edges = tone_edges(n, [(3, 0.002)], n * WCK) + reference
    level, found = measure.sideband_dbc(edges, TREF / n, FREF, WCK)
    assert found == 3
    assert level == pytest.approx(20.0 * math.log10(0.001), abs=0.5)


def test_sideband_of_a_clean_train_is_very_low():
    n = 24
    assert measure.sideband_dbc(np.arange(n * WCK) * TREF / n, TREF / n, FREF, WCK)[0] < -150


def test_sideband_rejects_short_partial_and_garbled_windows():
    n = 24
    edges = tone_edges(n, [(1, 0.02)], n * WCK)
    with pytest.raises(MeasurementError, match="needs 192"):
        measure.sideband_dbc(edges[:-n], TREF / n, FREF, WCK)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.sideband_dbc(tone_edges(n, [(1, 0.02)], n * WCK + n), TREF / n, FREF, WCK)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.sideband_dbc(edges, TREF / 23.5, FREF, WCK)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.sideband_dbc(np.where(np.arange(edges.size) == 40, math.nan, edges), TREF / n, FREF, WCK)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.sideband_dbc(edges[::-1], TREF / n, FREF, WCK)
    with pytest.raises(MeasurementError):
        measure.sideband_dbc([], TREF / n, FREF, WCK)
    with pytest.raises(MeasurementError):
        measure.sideband_dbc(edges, TREF / n, FREF, 1)


# ------------------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------------------
def test_peak_to_peak_and_worst_in_both_orders():
    values = [1.0, 5.0, -2.0]
    assert measure.peak_to_peak(values) == 7.0
    assert measure.peak_to_peak(values[::-1]) == 7.0
    assert measure.worst([1.0, -5.0, 3.0]) == -5.0
    assert measure.worst([3.0, -5.0, 1.0]) == -5.0
    assert measure.worst([-1.0, 5.0, -3.0]) == 5.0
    with pytest.raises(MeasurementError):
        measure.peak_to_peak([])
    with pytest.raises(MeasurementError):
        measure.peak_to_peak([1.0, math.nan])


def test_settling_time():
    times = np.arange(10) * 1e-9
    values = np.array([5.0, -4.0, 3.0, -2.0, 1.5, 0.5, -0.5, 0.2, 0.1, 0.0])
    assert measure.settling_time(times, values, 1.0) == pytest.approx(5e-9)
    assert measure.settling_time(times, -values, 1.0) == pytest.approx(5e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time(times, values[::-1], 1.0)


def test_frequency_of_an_edge_train():
    assert measure.frequency(np.arange(11) * 0.2e-9) == pytest.approx(5e9)


# ------------------------------------------------------------------------------------------
# Phase-step comparison
# ------------------------------------------------------------------------------------------
def test_step_gap_of_known_responses():
    model = 20e-12 * np.exp(-np.arange(10) / 4.0)
    measured = model.copy()
    measured[3] += 1e-12
    measured[6] -= 3e-12
    assert measure.step_gap_pct(measured, model, 20e-12) == pytest.approx(15.0)
    assert measure.step_gap_pct(model, measured, -20e-12) == pytest.approx(15.0)
    assert measure.step_gap_pct(model, model, 20e-12) == 0.0


def test_step_gap_catches_a_doubled_and_an_inverted_response():
    model = 20e-12 * np.exp(-np.arange(10) / 4.0)
    assert measure.step_gap_pct(2 * model, model, 20e-12) == pytest.approx(100.0)
    assert measure.step_gap_pct(-model, model, 20e-12) == pytest.approx(200.0)


def test_step_gap_rejects_bad_input():
    model = 20e-12 * np.exp(-np.arange(10) / 4.0)
    with pytest.raises(MeasurementError):
        measure.step_gap_pct(model[:-1], model, 20e-12)
    with pytest.raises(MeasurementError):
        measure.step_gap_pct(model, model, 0.0)
    with pytest.raises(MeasurementError):
        measure.step_gap_pct([], [], 20e-12)
    with pytest.raises(MeasurementError):
        measure.step_gap_pct(np.append(model[:-1], math.nan), model, 20e-12)


def test_decay_trend_continues_a_tail():
    index = np.arange(14)
    tail = -4e-12 - 6e-12 * 0.8 ** index
    np.testing.assert_allclose(measure.decay_trend(tail[:10], 4), tail[10:], atol=1e-15)
    rising = -tail
    np.testing.assert_allclose(measure.decay_trend(rising[:10], 4), rising[10:], atol=1e-15)


def test_decay_trend_of_a_flat_tail_is_flat():
    np.testing.assert_allclose(measure.decay_trend(np.full(10, -5e-12), 3), -5e-12, atol=1e-18)


def test_decay_trend_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.decay_trend([1.0, 2.0, 3.0], 2)
    with pytest.raises(MeasurementError):
        measure.decay_trend(np.ones(10), 0)
    with pytest.raises(MeasurementError):
        measure.decay_trend(np.append(np.ones(9), math.nan), 2)


# ------------------------------------------------------------------------------------------
# Waveform averages and steps
# ------------------------------------------------------------------------------------------
def test_interval_mean_of_a_ramp_between_samples():
    time = np.arange(11) * 1e-12
    values = 0.4 + 1e9 * time
    # 2.5 to 7.5 ps sits between samples, so a sum over the inner samples would be low
    assert measure.interval_mean(time, values, 2.5e-12, 7.5e-12) == pytest.approx(0.405, abs=1e-12)
    assert measure.interval_mean(time, values, 0.0, 10e-12) == pytest.approx(0.405, abs=1e-12)
    assert measure.interval_mean(time, values, 0.0, 5e-12) < measure.interval_mean(time, values, 5e-12, 10e-12)


def test_interval_mean_of_a_square_wave_is_its_duty():
    time = np.linspace(0.0, 4e-9, 4001)
    values = np.where((time % 1e-9) < 0.25e-9, 0.7, 0.0)
    assert measure.interval_mean(time, values, 1e-9, 3e-9) == pytest.approx(0.175, rel=1e-2)


def test_interval_mean_rejects_bad_input():
    time = np.arange(11) * 1e-12
    values = np.ones(11)
    with pytest.raises(MeasurementError):
        measure.interval_mean(time, values, 5e-12, 5e-12)
    with pytest.raises(MeasurementError):
        measure.interval_mean(time, values, 6e-12, 4e-12)
    with pytest.raises(MeasurementError):
        measure.interval_mean(time, values, -1e-12, 4e-12)
    with pytest.raises(MeasurementError):
        measure.interval_mean(time, values[:-1], 1e-12, 4e-12)
    with pytest.raises(MeasurementError):
        measure.interval_mean(time, np.append(values[:-1], math.nan), 1e-12, 4e-12)


def test_steps_across_a_rise_and_a_fall():
    time = np.linspace(0.0, 10e-9, 10001)
    values = np.where(time < 3e-9, 0.45, 0.452) - np.where(time < 7e-9, 0.0, 0.005)
    steps = measure.steps_across(time, values, [3e-9, 7e-9, 5e-9], 0.1e-9, 0.5e-9)
    np.testing.assert_allclose(steps, [0.002, -0.005, 0.0], atol=1e-9)


def test_steps_across_rejects_bad_input():
    time = np.linspace(0.0, 10e-9, 101)
    values = np.zeros(101)
    with pytest.raises(MeasurementError):
        measure.steps_across(time, values, [0.05e-9], 0.1e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        measure.steps_across(time, values, [9.8e-9], 0.1e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        measure.steps_across(time, values, [], 0.1e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        measure.steps_across(time, values, [5e-9], 0.0, 0.5e-9)
