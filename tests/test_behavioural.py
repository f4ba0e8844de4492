# ==========================================================================================
# test_behavioural.py  loop figures on known loops
# ==========================================================================================
import math

import numpy as np
import pytest

from model import behavioural, plan


def second_order(zeta, icp=54e-6, c1=400e-12, n=16, kvco_per_f=5.3):
    kvco = kvco_per_f * n * plan.FREF_HZ
    omega = math.sqrt(icp * kvco / (n * c1))
    return behavioural.Loop(icp=icp, r=2.0 * zeta / (c1 * omega), c1=c1, c2=0.0, kvco=kvco,
                            n=n, vreg_pole_hz=None, delay=0.0)


# ------------------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------------------
def test_peaking_of_second_order_loop_with_unit_damping():
    loop = second_order(1.0)
    assert behavioural.damping(loop) == pytest.approx(1.0)
    assert behavioural.peaking_db(loop) == pytest.approx(1.25, abs=0.05)


@pytest.mark.parametrize("zeta", [0.7, 1.8])
def test_peaking_against_closed_form(zeta):
    ratio = np.logspace(-2, 2, 400001)
    power = (1 + 4 * zeta ** 2 * ratio ** 2) / ((1 - ratio ** 2) ** 2 + 4 * zeta ** 2 * ratio ** 2)
    expected = 10.0 * math.log10(power.max())
    assert behavioural.peaking_db(second_order(zeta)) == pytest.approx(expected, abs=0.01)


def test_peaking_falls_as_damping_rises():
    assert behavioural.peaking_db(second_order(0.7)) > behavioural.peaking_db(second_order(1.8))
    assert behavioural.peaking_db(second_order(1.8)) < behavioural.peaking_db(second_order(0.7))


def test_bandwidth_of_second_order_loop():
    loop = second_order(1.0)
    omega = behavioural.natural_frequency(loop)
    expected = omega * math.sqrt(3.0 + math.sqrt(10.0)) / (2.0 * math.pi)
    assert behavioural.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-4)


def test_double_pump_current_moves_bandwidth():
    loop = behavioural.planned_loop(16, 5.3)
    doubled = behavioural.geared(loop, icp_factor=2.0, r_factor=1.0)
    halved = behavioural.geared(loop, icp_factor=0.5, r_factor=1.0)
    assert behavioural.bandwidth_hz(doubled) > 1.5 * behavioural.bandwidth_hz(loop)
    assert behavioural.bandwidth_hz(halved) < 0.7 * behavioural.bandwidth_hz(loop)


def test_delay_and_vreg_pole_cost_phase_margin():
    ideal = behavioural.planned_loop(16, 5.3, vreg_pole_hz=None, delay=0.0)
    real = behavioural.planned_loop(16, 5.3)
    assert behavioural.phase_margin_deg(real) < behavioural.phase_margin_deg(ideal) - 5.0
    assert behavioural.peaking_db(real) > behavioural.peaking_db(ideal)


def test_exact_delay_matches_pade():
    loop = behavioural.planned_loop(16, 5.3)
    frequency = np.array([1e6, 1e7, 3e7])
    exact = behavioural.open_loop_response(loop, frequency)
    pade = behavioural.open_loop(loop, pade_order=6)(2j * math.pi * frequency)
    np.testing.assert_allclose(pade, exact, rtol=1e-6)


def test_spread_keeps_icp_times_r():
    loop = behavioural.planned_loop(14, 4.0, rspread=1.2, cspread=0.8)
    assert loop.icp * loop.r == pytest.approx(plan.ICP_A * plan.R_OHM)
    assert loop.c1 == pytest.approx(0.8 * plan.C1_F)
    assert loop.kvco == pytest.approx(4.0 * 14 * plan.FREF_HZ)


# ------------------------------------------------------------------------------------------
# Sampled transient
# ------------------------------------------------------------------------------------------
def test_transient_starts_with_lagging_fb_and_settles():
    loop = behavioural.planned_loop(16, 5.3)
    result = behavioural.lock_transient(loop, cycles=400)
    assert result.phase_error[0] == pytest.approx(1e-9, abs=1e-12)
    assert abs(result.phase_error[-1]) < 1e-12
    assert 100e-9 < result.lock_time < 1.2e-6


def test_transient_of_a_small_step_follows_the_linear_loop():
    # The sampled PFD delivers a cycle's charge at its REF edge, about half a reference
    # period ahead of the continuous loop, so the linear error is read Tref/2 later.
    loop = behavioural.planned_loop(16, 5.3)
    result = behavioural.lock_transient(loop, step=20e-12, gear_time=0.0, cycles=200,
                                        tolerance=1e-12)
    times = result.error_times - result.error_times[0] + 0.5 / loop.fref
    linear = behavioural.linear_step_error(loop, times, step=20e-12)
    picks = [2, 5, 10, 25, 50]
    np.testing.assert_allclose(result.phase_error[picks], linear[picks], atol=0.1e-12)
    assert result.phase_error[25] < 0.0


def test_gear_shortens_lock():
    loop = behavioural.planned_loop(16, 4.0, rspread=1.2, cspread=1.2)
    fast = behavioural.lock_transient(loop, cycles=400).lock_time
    slow = behavioural.lock_transient(loop, gear_time=0.0, cycles=400).lock_time
    assert fast < slow
