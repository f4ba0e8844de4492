# ==========================================================================================
# test_pump_spread.py  Icp and UP/DN spread cases of the model bench
# ==========================================================================================
import math

import numpy as np
import pytest

from bench import model as model_bench
from bench import seeds
from model import plan, sampled


# ------------------------------------------------------------------------------------------
# Scaled pump
# ------------------------------------------------------------------------------------------
def test_with_pump_scales_both_gears_and_splits_up_from_down():
    base = sampled.nominal("tt", 27)
    moved = model_bench.with_pump(base, 1.2, 10.0)
    mean = 0.5 * (base.icp_up + base.icp_dn)
    gear = 0.5 * (base.icp_up_gear + base.icp_dn_gear)
    assert moved.icp_up == pytest.approx(1.2 * mean * 1.05)
    assert moved.icp_dn == pytest.approx(1.2 * mean * 0.95)
    assert moved.icp_up_gear == pytest.approx(1.2 * gear * 1.05)
    assert moved.icp_dn_gear == pytest.approx(1.2 * gear * 0.95)
    assert 200 * (moved.icp_up - moved.icp_dn) / (moved.icp_up + moved.icp_dn) == pytest.approx(10.0)

    # a negative mismatch puts DN above UP
    swapped = model_bench.with_pump(base, 1.0, -10.0)
    assert swapped.icp_dn > swapped.icp_up


@pytest.mark.parametrize("scale, gap", [(0.0, 0.0), (-0.4, 0.0), (1.0, 200.0), (1.0, -250.0)])
def test_with_pump_refuses_a_pump_that_is_not_positive(scale, gap):
    with pytest.raises(sampled.ParameterError):
        model_bench.with_pump(sampled.nominal("tt", 27), scale, gap)


# ------------------------------------------------------------------------------------------
# Spur of a ripple
# ------------------------------------------------------------------------------------------
def ripple(amplitude, count=400, shift=0.0):
    phase = 2 * np.pi * (np.arange(count) / count + shift)
    return 6e9 + amplitude * np.cos(phase)


def test_spur_of_a_known_deviation():
    # 25 kHz of deviation at 250 MHz is an index of 1e-4, each sideband 5e-5
    assert model_bench.spur_dbc(ripple(25e3)) == pytest.approx(20 * math.log10(5e-5))


def test_spur_doubles_with_the_deviation_and_ignores_its_phase():
    once, twice = model_bench.spur_dbc(ripple(25e3)), model_bench.spur_dbc(ripple(50e3))
    assert twice - once == pytest.approx(20 * math.log10(2))
    assert model_bench.spur_dbc(ripple(25e3, shift=0.3)) == pytest.approx(once)


def test_spur_ignores_the_second_harmonic():
    count = 400
    second = 6e9 + 1e6 * np.cos(4 * np.pi * np.arange(count) / count)
    assert model_bench.spur_dbc(second) < -200


@pytest.mark.parametrize("frequencies", [[6e9] * 4, [6e9, float("nan")] * 8, np.ones((8, 2))])
def test_spur_refuses_a_garbled_ripple(frequencies):
    with pytest.raises(model_bench.measure.MeasurementError):
        model_bench.spur_dbc(frequencies)


# ------------------------------------------------------------------------------------------
# Static offset of a mismatched pump
# ------------------------------------------------------------------------------------------
def test_locked_offset_follows_the_mismatch_and_its_sign():
    base = sampled.nominal("tt", 27)
    n = max(plan.N_VALUES)
    _, ideal = sampled.codes_in_use(base, n)
    plus, _ = model_bench.locked_ripple(model_bench.with_pump(base, 1.0, 10.0), n, ideal, base.vpreset)
    minus, _ = model_bench.locked_ripple(model_bench.with_pump(base, 1.0, -10.0), n, ideal, base.vpreset)
    # UP above DN adds charge in the reset overlap, which FB cancels by leading REF
    assert plus < minus
    assert minus - plus == pytest.approx(2 * 0.10 * base.pfd_reset, rel=0.2)


# ------------------------------------------------------------------------------------------
# Cells for the fixed seed
# ------------------------------------------------------------------------------------------
TEXT = """* cells
.subckt cp A B
N1 A B 0 0 nmos_lvt l=20n nfin=2
.ends cp
.subckt bias A
N2 A A 0 0 nmos_lvt l=20n nfin=2
.ends bias
"""


def test_cell_text_keeps_the_asked_order():
    found = seeds.cells(TEXT, ["bias", "cp"])
    assert found.index(".subckt bias") < found.index(".subckt cp")
    assert "* cells" not in found


def test_cell_text_refuses_a_missing_cell():
    with pytest.raises(seeds.NetlistError):
        seeds.cells(TEXT, ["bias", "ldo"])


def test_fixed_seed_draws_are_the_first_of_a_longer_netlist():
    short = seeds.cells(TEXT, ["cp"])
    longer = short + seeds.cells(TEXT, ["bias"])
    first = seeds.offsets(seeds.with_mismatch(short, 1))
    both = seeds.offsets(seeds.with_mismatch(longer, 1))
    assert first[("cp", "N1")] == both[("cp", "N1")]
