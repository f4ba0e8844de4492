# ==========================================================================================
# test_sampled.py  sampled loop model on known loops
# ==========================================================================================
import dataclasses
import math

import numpy as np
import pytest

from model import behavioural, measure, plan, sampled

TREF = sampled.TREF_S


@pytest.fixture(scope="module")
def typical():
    return sampled.nominal("tt", 27)


def second_order(zeta, bandwidth_scale=0.0005, n=16):
    """A loop of R and C1 only (C2 and the VREG pole pushed far out), natural frequency
    bandwidth_scale times the reference."""
    base = sampled.nominal("tt", 27)
    omega = 2.0 * math.pi * bandwidth_scale * plan.FREF_HZ
    icp, c1 = 54e-6, 400e-12
    gain = omega ** 2 * n * c1 / icp
    ring = {0: sampled.RingCurve(base.vpreset, (gain, plan.target_hz(n)))}
    return dataclasses.replace(base, icp_up=icp, icp_dn=icp, icp_up_gear=icp, icp_dn_gear=icp, c1=c1,
                               c2=c1 * 1e-6, r=2.0 * zeta / (c1 * omega), r_gear=zeta / (c1 * omega),
                               ldo_pole_hz=1e12, divider_delay=0.0, ring=ring), omega


# ------------------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("zeta", [0.7, 1.0, 1.8])
def test_second_order_loop_against_closed_form(zeta):
    parameters, omega = second_order(zeta)
    bandwidth, peaking = sampled.loop_figures(parameters, 16, 0, parameters.vpreset)

    ratio = np.logspace(-2, 2, 400001)
    power = (1 + 4 * zeta ** 2 * ratio ** 2) / ((1 - ratio ** 2) ** 2 + 4 * zeta ** 2 * ratio ** 2)
    a = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert peaking == pytest.approx(10 * math.log10(power.max()), abs=0.02)
    assert bandwidth == pytest.approx(expected, rel=0.01)


def test_discretised_loop_follows_continuous_loop_at_low_bandwidth(typical):
    slow = dataclasses.replace(typical, icp_up=typical.icp_up / 20, icp_dn=typical.icp_dn / 20,
                               divider_delay=0.0)
    n = 16
    code = sampled.codes_in_use(slow, n)[1]
    bandwidth, peaking = sampled.loop_figures(slow, n, code, slow.vpreset)
    loop = behavioural.Loop(icp=slow.icp_up, r=slow.r, c1=slow.c1, c2=slow.c2,
                            kvco=slow.ring[code].gain(slow.vreg(slow.vpreset)) * slow.ldo_gain, n=n,
                            vreg_pole_hz=slow.ldo_pole_hz, delay=0.0)
    assert bandwidth == pytest.approx(behavioural.bandwidth_hz(loop), rel=0.005)
    assert peaking == pytest.approx(behavioural.peaking_db(loop), abs=0.05)


def test_time_steps_follow_the_sampled_equations(typical):
    # a small step keeps the PFD linear, so the plant's phase error must decay as the
    # continuous loop's does, read half a period later as in the behavioural transient
    n = 16
    code = sampled.codes_in_use(typical, n)[1]
    vctrl = sampled.locked_vctrl(typical, n, code)
    errors = sampled.phase_step_response(typical, n, code, vctrl, 20e-12, 60)
    assert errors[0] == pytest.approx(-20e-12, abs=0.3e-12)
    kvco = typical.ring[code].gain(typical.vreg(vctrl)) * typical.ldo_gain
    loop = behavioural.Loop(icp=typical.icp_up, r=typical.r, c1=typical.c1, c2=typical.c2, kvco=kvco, n=n,
                            vreg_pole_hz=typical.ldo_pole_hz, delay=typical.divider_delay)
    times = (np.arange(60) + 0.5) * TREF
    linear = -behavioural.linear_step_error(loop, times, step=20e-12)
    picks = [3, 8, 15, 30]
    np.testing.assert_allclose(errors[picks], linear[picks], atol=0.6e-12)


def test_double_pump_current_raises_bandwidth(typical):
    doubled = dataclasses.replace(typical, icp_up=2 * typical.icp_up, icp_dn=2 * typical.icp_dn)
    code = sampled.codes_in_use(typical, 24)[1]
    base = sampled.loop_figures(typical, 24, code, typical.vpreset)[0]
    assert sampled.loop_figures(doubled, 24, code, typical.vpreset)[0] > 1.6 * base


def test_nominal_loop_within_budget(typical):
    bandwidths, peakings = sampled.bandwidth_sweep(typical, n_values=(14, 24))
    assert 7.5e6 < sampled.worst(bandwidths, highest=False).value
    assert sampled.worst(bandwidths).value < 13e6
    assert sampled.worst(peakings).value < 1.25


# ------------------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------------------
def test_worst_picks_either_order():
    high, low = sampled.Case(12.5, "ff -40"), sampled.Case(7.5, "ss 125")
    for cases in ([high, low], [low, high]):
        assert sampled.worst(cases).where == "ff -40"
        assert sampled.worst(cases, highest=False).where == "ss 125"


def test_worst_of_infinite_lock_is_the_failure():
    cases = [sampled.Case(math.inf, "ERR"), sampled.Case(600.0, "locked")]
    assert sampled.worst(cases).where == "ERR"
    assert sampled.worst(cases[::-1]).where == "ERR"


def test_worst_rejects_empty_and_nan():
    with pytest.raises(measure.MeasurementError):
        sampled.worst([])
    with pytest.raises(measure.MeasurementError):
        sampled.worst([sampled.Case(float("nan"), "bad"), sampled.Case(1.0, "good")])


# ------------------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------------------
def test_garbled_parameter_fails(typical):
    with pytest.raises(sampled.ParameterError):
        dataclasses.replace(typical, icp_up="54u")
    with pytest.raises(sampled.ParameterError):
        dataclasses.replace(typical, c1=float("nan"))
    with pytest.raises(sampled.ParameterError):
        dataclasses.replace(typical, r=-600.0)
    with pytest.raises(sampled.ParameterError):
        dataclasses.replace(typical, ring={})


def test_missing_parameter_fails(typical):
    fields = {field.name: getattr(typical, field.name) for field in dataclasses.fields(typical)}
    del fields["ldo_pole_hz"]
    with pytest.raises(TypeError):
        sampled.Parameters(**fields)


def test_unknown_offset_and_code_fail(typical):
    with pytest.raises(sampled.ParameterError):
        sampled.acquire(typical, 24, 5, offsets={"comparator": 0.016})
    with pytest.raises(sampled.ParameterError):
        sampled.Plant(typical, 24, 40, typical.vpreset)


def test_nominal_icp_follows_supply_and_resistor_spread():
    slow, fast = sampled.nominal("ss", 125), sampled.nominal("ff", -40)
    assert slow.icp_up == pytest.approx(plan.ICP_A * 0.665 / 0.70 / 1.2)
    assert fast.icp_up == pytest.approx(plan.ICP_A * 0.735 / 0.70 / 0.8)
    assert fast.r == pytest.approx(0.8 * plan.R_OHM)


# ------------------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------------------
def test_plant_divides_by_n(typical):
    code = sampled.codes_in_use(typical, 20)[1]
    plant = sampled.Plant(typical, 20, code, typical.vpreset)
    edges = plant.run(20 * TREF, ref_edges=[], cpen=False, gear=False, pre=True, code=code, n=20, divrstb=True)
    period = 20 / plant.frequency_hz
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, period), rel=1e-9)
    assert edges[0] == pytest.approx(period + typical.divider_delay, rel=1e-9)


def test_plant_holds_divider_and_preset(typical):
    code = sampled.codes_in_use(typical, 24)[1]
    plant = sampled.Plant(typical, 24, code, typical.vpreset + 0.02)
    edges = plant.run(10 * TREF, ref_edges=np.arange(10) * TREF, cpen=True, gear=False, pre=True, code=code,
                      n=24, divrstb=False)
    assert edges == []
    assert plant.vctrl == pytest.approx(typical.vpreset)
    assert plant.window() == (False, False)


def test_pump_moves_vctrl_the_right_way(typical):
    code = sampled.codes_in_use(typical, 24)[1]
    plant = sampled.Plant(typical, 24, code, typical.vpreset)
    plant.run(TREF, ref_edges=[0.0], cpen=True, gear=False, pre=False, code=code, n=24, divrstb=False)
    assert plant.vctrl > typical.vpreset
    charge = (plant.state[0] - typical.vpreset) * typical.c1 + (plant.vctrl - typical.vpreset) * typical.c2
    assert charge == pytest.approx(typical.icp_up * TREF, rel=0.02)


@pytest.mark.parametrize("charge", [5e-15, -11e-15])
def test_gear_exit_leaves_its_charge_on_c2(typical, charge):
    parameters = dataclasses.replace(typical, gear_exit_charge_c=charge)
    code = sampled.codes_in_use(parameters, 24)[1]
    plant = sampled.Plant(parameters, 24, code, parameters.vpreset)
    settings = dict(ref_edges=[], cpen=False, pre=False, code=code, n=24, divrstb=False)
    plant.run(1e-12, gear=True, **settings)
    assert plant.vctrl == pytest.approx(parameters.vpreset, abs=1e-9)
    plant.run(1e-12, gear=False, **settings)
    assert plant.vctrl - parameters.vpreset == pytest.approx(charge / parameters.c2, rel=0.01)

    # the charge spreads over C1 and C2 and stays, and nothing more comes with GEAR low
    plant.run(50 * TREF, gear=False, **settings)
    total = (plant.state[0] - parameters.vpreset) * parameters.c1 + (plant.vctrl - parameters.vpreset) * parameters.c2
    assert total == pytest.approx(charge, rel=0.01)


def test_gear_exit_charge_is_dropped_under_the_preset(typical):
    code = sampled.codes_in_use(typical, 24)[1]
    plant = sampled.Plant(typical, 24, code, typical.vpreset)
    settings = dict(ref_edges=[], cpen=False, pre=True, code=code, n=24, divrstb=False)
    plant.run(TREF, gear=True, **settings)
    plant.run(TREF, gear=False, **settings)
    assert plant.vctrl == pytest.approx(typical.vpreset)


def test_gear_exit_charge_must_be_a_number(typical):
    with pytest.raises(sampled.ParameterError):
        dataclasses.replace(typical, gear_exit_charge_c=float("nan"))


def test_acquire_from_one_code_off_locks_within_limit(typical):
    ideal = sampled.codes_in_use(typical, 24)[1]
    result = sampled.acquire(typical, 24, ideal + 1, 0.45 * TREF)
    assert result.locked and not result.error
    assert 300 < result.lock_ns < 1200
    assert result.codes == (ideal + 1,)


def test_acquire_takes_the_band_step(typical):
    ideal = sampled.codes_in_use(typical, 14)[1]
    far = sampled.step_code(typical, 14, ideal)
    assert far, "no preset code puts VCTRL beyond the window"
    result = sampled.acquire(typical, 14, far[0])
    assert result.locked and not result.error
    assert abs(result.codes[1] - far[0]) == 1
    assert abs(result.codes[-1] - ideal) < abs(result.codes[1] - ideal)


def test_acquire_searches_from_far_off(typical):
    ideal = sampled.codes_in_use(typical, 24)[1]
    preset = ideal + 10
    result = sampled.acquire(typical, 24, preset)
    assert result.locked and not result.error
    assert result.codes == (preset, preset - 1, preset - 3, preset - 7)
    low, high = typical.window()
    assert low < result.vctrl < high


def test_acquire_errs_with_wlo_stuck(typical):
    result = sampled.acquire(typical, 14, 30, offsets={"window_lo": 1.0})
    assert result.error and not result.locked
    assert result.codes == (30, 31)


# ------------------------------------------------------------------------------------------
# Band search decisions
# ------------------------------------------------------------------------------------------
FIRST = plan.CHECK_REF_CYCLES
AFTER = plan.STEP_CHECK_REF_CYCLES


def test_search_waits_for_the_first_check():
    codes = [10]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST - 8, True, False)
    assert codes == [10]
    assert search.decide(FIRST, True, False)
    assert codes == [10, 11]


def test_search_steps_grow_and_restart_inside():
    codes = [10]
    search = sampled.BandSearch(codes)
    count = FIRST
    for _ in range(4):
        assert search.decide(count, True, False)
        count += AFTER
    assert codes == [10, 11, 13, 17, 21]
    assert search.decide(count, False, False)
    assert search.decide(count + 8, True, False)
    assert codes[-1] == 22


def test_search_steps_down_on_whi():
    codes = [20]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST, False, True)
    assert search.decide(FIRST + AFTER, False, True)
    assert codes == [20, 19, 17]


def test_search_settles_after_a_step():
    codes = [10]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST, True, False)
    assert search.decide(FIRST + AFTER - 8, True, False)
    assert codes == [10, 11]
    assert search.gear_until == FIRST + plan.GEAR_REF_CYCLES


@pytest.mark.parametrize("at, steps", [(plan.GEAR_REF_CYCLES, True), (plan.GEAR_REF_CYCLES + 8, False)])
def test_search_reads_until_the_gear_ends(at, steps):
    codes = [10]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST, False, False)
    assert search.decide(at, True, False)
    assert codes == ([10, 11] if steps else [10])


def test_search_clamps_then_fails_at_the_end_code():
    codes = [29]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST, True, False)
    assert search.decide(FIRST + AFTER, True, False)
    assert codes == [29, 30, 31]
    assert not search.decide(FIRST + 2 * AFTER, True, False)
    codes = [2]
    search = sampled.BandSearch(codes)
    assert search.decide(FIRST, False, True)
    assert search.decide(FIRST + AFTER, False, True)
    assert codes == [2, 1, 0]
    assert not search.decide(FIRST + 2 * AFTER, False, True)


@pytest.mark.parametrize("first, second", [((True, False), (False, True)), ((False, True), (True, False))])
def test_search_fails_on_a_reversal(first, second):
    search = sampled.BandSearch([16])
    assert search.decide(FIRST, *first)
    assert search.decide(FIRST + AFTER, False, False)
    assert not search.decide(FIRST + AFTER + 8, *second)


def test_search_fails_with_both_comparators():
    assert not sampled.BandSearch([16]).decide(FIRST, True, True)


# ------------------------------------------------------------------------------------------
# Model bench measurements
# ------------------------------------------------------------------------------------------
HEADER = ".temp 125\n.param vdd=0.665\n.param rspread=1.2\n.param cspread=0.8\n"


def test_filter_values_from_netlist_and_header():
    from bench import model as bench_model
    from bench import spicelib

    netlist = (spicelib.ROOT / "netlist" / "lpf.sp").read_text()
    r, r_gear, c1, c2, spread = bench_model.filter_values(netlist, HEADER)
    assert spread == {"rspread": 1.2, "cspread": 0.8}
    assert r == pytest.approx(1.2 * plan.R_OHM)
    assert r_gear == pytest.approx(1.2 * plan.R_OHM / 4)
    assert c1 == pytest.approx(0.8 * plan.C1_F)
    assert c2 == pytest.approx(0.8 * plan.C2_F)


def test_filter_values_refuse_garbled_text():
    from bench import model as bench_model
    from bench import spicelib

    netlist = (spicelib.ROOT / "netlist" / "lpf.sp").read_text()
    with pytest.raises(spicelib.SimulationError):
        bench_model.filter_values(netlist, ".param vdd=0.7\n")
    with pytest.raises(spicelib.SimulationError):
        bench_model.filter_values(netlist.replace("{400p*cspread}", "{400p*cspred}"), HEADER)
    with pytest.raises(spicelib.SimulationError):
        bench_model.filter_values(netlist.replace(".subckt lpf", ".subckt lpf2"), HEADER)


def test_stage_delay_known_answer_and_order():
    from bench import model as bench_model

    clock = np.arange(40) * 166e-12
    output = clock[1::2] + 30e-12
    assert bench_model.stage_delay(clock, output) == pytest.approx(30e-12)
    with pytest.raises(measure.MeasurementError):
        bench_model.stage_delay(clock + 200e-12, output)


def rising_wave(time, period, first, vdd=0.7):
    """A steep clipped sine rising through vdd/2 at first + k period."""
    return vdd * np.clip(0.5 + 20.0 * np.sin(2 * math.pi * (time - first) / period), 0.0, 1.0)


@pytest.mark.parametrize("fb_cycles, message", [(24, None), (22, "FB periods"), (60, "FB edges")])
def test_divider_delay_of_known_edges(tmp_path, fb_cycles, message):
    from bench import model as bench_model
    from bench import spicelib

    n = bench_model.DIVIDER_N
    ring = 1.0 / plan.target_hz(n)
    stop = (2.3 + 1.5 + bench_model.DIVIDER_FB_PERIODS * n) * ring
    time = np.arange(0.0, stop, 0.2e-12)
    waves = [rising_wave(time, ring, 0.0), rising_wave(time, 2 * ring, ring + 10e-12),
             rising_wave(time, fb_cycles * ring, 3 * ring + 30e-12)]

    class Workspace:
        point = spicelib.corner("tt")
        folder = tmp_path

        def simulate(self, name, title, body):
            columns = []
            for wave in waves:
                columns += [time, wave]
            np.savetxt(tmp_path / "model_div.txt", np.column_stack(columns))

    if message is None:
        assert bench_model.dividers(Workspace(), 0.7) == pytest.approx(30e-12, abs=0.2e-12)
    else:
        with pytest.raises(measure.MeasurementError, match=message):
            bench_model.dividers(Workspace(), 0.7)


def test_window_margin_known_answer_and_order():
    from bench import model as bench_model

    budget = {"ldo": 0.016 / 3, "window_lo": 0.016 / 3, "window_hi": 0.016 / 3}
    assert bench_model.window_margin(0.665, budget) == pytest.approx(0.057 - 0.006 - 0.015 - 0.032)
    assert bench_model.window_margin(0.735, budget) == pytest.approx(0.063 - 0.053)
    wider = dict(budget, window_lo=0.008)
    other = dict(budget, window_hi=0.008)
    assert bench_model.window_margin(0.665, wider) == pytest.approx(0.004 - 3 * (0.008 - 0.016 / 3))
    assert bench_model.window_margin(0.665, other) == pytest.approx(bench_model.window_margin(0.665, wider))


def test_offset_verdict():
    from bench import model as bench_model

    Case = sampled.Case
    assert bench_model.offset_verdict([Case(600.0, "a", 0), Case(900.0, "b", 1)]) == (1, 0, True)
    assert bench_model.offset_verdict([Case(900.0, "b", 1), Case(600.0, "a", 2)]) == (2, 0, False)
    assert bench_model.offset_verdict([Case(math.inf, "c", 1, True), Case(600.0, "a", 0)]) == (1, 1, False)
    with pytest.raises(measure.MeasurementError):
        bench_model.offset_verdict([])


@pytest.mark.parametrize("order", [1, -1])
def test_far_lines_give_the_slowest_phase_of_each_preset(order):
    from bench import model as bench_model

    cases = [sampled.Case(700.0, "N 24, preset 12 (ideal 4), start -0.90 Tref, codes 12-11"),
             sampled.Case(900.0, "N 24, preset 12 (ideal 4), start +0.90 Tref, codes 12-11-9"),
             sampled.Case(math.inf, "N 14, preset 9 (ideal 18), start +0.00 Tref, codes 9, not locked"),
             sampled.Case(600.0, "N 14, preset 9 (ideal 18), start -0.90 Tref, codes 9")][::order]
    lines = bench_model.far_lines(cases)
    assert len(lines) == 2
    first = next(line for line in lines if "preset 12" in line)
    second = next(line for line in lines if "preset 9" in line)
    assert "+8 codes" in first and ": 900 ns, codes 12-11-9" in first
    assert "-9 codes" in second and f": {sampled.acquire_span_ns():.0f} ns" in second


def test_far_lines_fail_on_a_case_without_its_codes():
    from bench import model as bench_model

    with pytest.raises(measure.MeasurementError):
        bench_model.far_lines([sampled.Case(700.0, "N 24, start -0.90 Tref")])


def test_preset_codes_at_distances_keep_to_the_bank(typical):
    codes, ideal = sampled.preset_codes(typical, 24, (6, 8))
    expected = [code for code in (ideal - 6, ideal + 6, ideal - 8, ideal + 8) if 0 <= code < 32]
    assert codes == expected
