# ==========================================================================================
# test_mismatch.py  mismatch bench measurements
# ==========================================================================================
import argparse
import math

import numpy as np
import pytest

from bench import mismatch, seeds, spicelib
from bench.blocks import cp as cp_bench
from bench.blocks import win as win_bench
from bench.spicelib import ROOT


def netlist(name):
    return (ROOT / "netlist" / f"{name}.sp").read_text()


# ------------------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------------------
def test_spread_known_answer():
    shift, sigma = mismatch.spread([0.451, 0.449, 0.453, 0.447], 0.450)
    assert shift == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(20.0 / 3.0) * 1e-3)


def test_spread_mean_and_scale():
    shift, sigma = mismatch.spread([2.0, 4.0], 0.0)
    assert shift == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert mismatch.spread([4.0, 8.0], 0.0)[1] == pytest.approx(2 * sigma)


@pytest.mark.parametrize("values, nominal", [
    ([0.45], 0.45),
    ([], 0.45),
    ([0.45, float("nan")], 0.45),
    ([0.45, 0.46], float("inf")),
    ([[0.45, 0.46], [0.44, 0.47]], 0.45),
])
def test_spread_refuses_garbled(values, nominal):
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(values, nominal)


# ------------------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------------------
def test_pump_mismatch_known_answer():
    found = mismatch.pump_mismatch_pct([50e-6, 44e-6], [-50e-6, -40e-6])
    assert found == pytest.approx([0.0, 400.0 / 42.0])


@pytest.mark.parametrize("up, down", [
    ([-50e-6], [-50e-6]),
    ([50e-6], [50e-6]),
    ([50e-6, 50e-6], [-50e-6]),
    ([], []),
    ([float("nan")], [-50e-6]),
])
def test_pump_mismatch_refuses_garbled(up, down):
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_mismatch_pct(up, down)


def test_pump_worst_either_order():
    # column 0: mean 4 %, no spread; column 1: mean 0, sigma 2 %
    curves = np.array([[4.0, 2.0], [4.0, -2.0]])
    sigma = np.std([2.0, -2.0], ddof=1)
    assert mismatch.pump_worst(curves) == (1, pytest.approx(0.0), pytest.approx(sigma))
    assert mismatch.pump_worst(curves[:, ::-1]) == (0, pytest.approx(0.0), pytest.approx(sigma))

    # a mean alone wins over a smaller spread
    curves = np.array([[9.0, 1.0], [9.0, -1.0]])
    assert mismatch.pump_worst(curves)[0] == 0
    assert mismatch.pump_worst(curves[:, ::-1])[0] == 1


@pytest.mark.parametrize("curves", [[[1.0, 2.0]], [1.0, 2.0], [[1.0, float("nan")], [1.0, 2.0]], np.zeros((2, 0))])
def test_pump_worst_refuses_garbled(curves):
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_worst(curves)


def test_pump_deck_sweeps_the_window():
    body = mismatch.pump_body(True, False, 0.3705, 0.4845)
    assert "dc Vctrl 0.37050 0.484501 0.005" in body
    assert f"dc Vctrl {cp_bench.WINDOW[0]} " not in body


def test_pump_deck_refuses_a_changed_cp_bench(monkeypatch):
    monkeypatch.setattr(cp_bench, "static_body", lambda *arguments: ".control\ndc Vctrl 0.3 0.5 0.01\n.endc")
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_body(True, False, 0.37, 0.48)


def test_pump_slopes_known_answer():
    # a +-5 mV shift of group a moves Icp by +-2 % with UP and DN alike, of group b moves UP alone
    entries = [("cp", "a", 4, 0.005), ("cp", "a", 4, -0.005), ("bias", "b", 1, 0.005), ("bias", "b", 1, -0.005)]
    currents = [(51e-6, 51e-6), (49e-6, 49e-6), (51e-6, 50e-6), (49e-6, 50e-6)]
    slopes = mismatch.pump_slopes(entries, currents, 50e-6)
    assert slopes["cp a"] == [pytest.approx(4.0), pytest.approx(0.0), 4]
    assert slopes["bias b"][0] == pytest.approx(2.0, rel=1e-3)
    assert slopes["bias b"][1] == pytest.approx(100.0 * (1 / 50.5 + 1 / 49.5) / 0.01, rel=1e-6)


def test_pump_slopes_keep_their_sign_in_either_order():
    entries = [("cp", "a", 2, 0.005), ("cp", "a", 2, -0.005)]
    forward = mismatch.pump_slopes(entries, [(52e-6, 50e-6), (48e-6, 50e-6)], 50e-6)
    backward = mismatch.pump_slopes(entries[::-1], [(48e-6, 50e-6), (52e-6, 50e-6)], 50e-6)
    assert forward["cp a"][0] == pytest.approx(backward["cp a"][0]) == pytest.approx(4.0)
    assert forward["cp a"][1] > 0.0


@pytest.mark.parametrize("currents, icp0", [
    ([(50e-6, -50e-6)], 50e-6),
    ([(float("nan"), 50e-6)], 50e-6),
    ([(50e-6, 50e-6)], 0.0),
    ([], 50e-6),
])
def test_pump_slopes_refuse_garbled(currents, icp0):
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_slopes([("cp", "a", 1, 0.005)], currents, icp0)


def test_pump_group_deck_holds_each_copy_both_ways():
    body, probes = mismatch.pump_group_body([("cp", "cp_g0p"), ("bias", "bias_g3m")], 0.45)
    assert probes == ["up0", "dn0", "up1", "dn1"]
    assert "Xcup0  vdd 0 hi lo lo hi en lo ibn cup0 cp_g0p" in body
    assert "Xcdn0  vdd 0 lo hi hi lo en lo ibn cdn0 cp_g0p" in body
    assert "Xb1  vdd 0 en ibp1 ibn1 bias_g3m" in body
    assert "Xcup1  vdd 0 hi lo lo hi en lo ibn1 cup1 cp" in body
    assert "Vctrl   vctrl  0      0.45000" in body


# ------------------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------------------
TRIPS = {"lo": 0.3912, "hi": 0.5071}
CENTRE = {"lo": 0.39, "hi": 0.51}
SPAN = 0.02


def comparator(trips, undecided=0.0, inverted=False):
    calls = []

    def decide(middle):
        calls.append(dict(middle))
        return {side: None if abs(value - trips[side]) < undecided else (value > trips[side]) != inverted
                for side, value in middle.items()}
    return decide, calls


def test_bisect_finds_both_trips():
    decide, calls = comparator(TRIPS)
    low = {side: CENTRE[side] - SPAN for side in CENTRE}
    high = {side: CENTRE[side] + SPAN for side in CENTRE}
    found = win_bench.bisect(decide, low, high, 10)
    assert len(calls) == 10
    for side in TRIPS:
        assert abs(found[side] - TRIPS[side]) <= 2 * SPAN / 2 ** 10
        assert not win_bench.at_search_edge(found[side], CENTRE[side], SPAN, 10)


def test_bisect_stops_a_side_at_an_undecided_latch():
    decide, calls = comparator(TRIPS, undecided=2e-3)
    low = {side: CENTRE[side] - SPAN for side in CENTRE}
    high = {side: CENTRE[side] + SPAN for side in CENTRE}
    found = win_bench.bisect(decide, low, high, 8)
    assert abs(found["lo"] - TRIPS["lo"]) < 2e-3
    assert abs(found["hi"] - TRIPS["hi"]) < 2e-3
    assert all(len(call) <= 2 for call in calls) and len(calls) < 8


def test_inverted_decisions_end_at_the_search_edge():
    decide, _ = comparator(TRIPS, inverted=True)
    low = {side: CENTRE[side] - SPAN for side in CENTRE}
    high = {side: CENTRE[side] + SPAN for side in CENTRE}
    found = win_bench.bisect(decide, low, high, 6)
    assert win_bench.at_search_edge(found["lo"], CENTRE["lo"], SPAN, 6)
    assert win_bench.at_search_edge(found["hi"], CENTRE["hi"], SPAN, 6)


def test_bisect_refuses_garbled_searches():
    decide, _ = comparator(TRIPS)
    with pytest.raises(spicelib.SimulationError):
        win_bench.bisect(decide, {"lo": 0.41}, {"lo": 0.37}, 4)
    with pytest.raises(spicelib.SimulationError):
        win_bench.bisect(decide, {"lo": 0.37}, {"lo": 0.41, "hi": 0.5}, 4)
    with pytest.raises(spicelib.SimulationError):
        win_bench.bisect(lambda middle: {}, {"lo": 0.37}, {"lo": 0.41}, 4)


def test_flag_state():
    assert mismatch.flag_state(0.69, 0.7) is True
    assert mismatch.flag_state(0.01, 0.7) is False
    assert mismatch.flag_state(0.35, 0.7) is None
    with pytest.raises(mismatch.MismatchError):
        mismatch.flag_state(float("nan"), 0.7)


# ------------------------------------------------------------------------------------------
# Sensor ratio
# ------------------------------------------------------------------------------------------
def test_ring_ratio_known_answer_and_order():
    assert mismatch.ring_ratio({"control_period": 200e-12, "reference_period": 46e-12}) == pytest.approx(0.23)
    assert mismatch.ring_ratio({"control_period": 46e-12, "reference_period": 200e-12}) == pytest.approx(200 / 46)


@pytest.mark.parametrize("control, reference", [(0.0, 46e-12), (200e-12, -1.0), (float("nan"), 46e-12)])
def test_ring_ratio_refuses_garbled(control, reference):
    with pytest.raises(mismatch.MismatchError):
        mismatch.ring_ratio({"control_period": control, "reference_period": reference})


# ------------------------------------------------------------------------------------------
# Unit counts and first order
# ------------------------------------------------------------------------------------------
def test_window_unit_sigma_of_the_netlist():
    found = mismatch.window_unit_sigma(netlist("win"))
    assert found["lo"] == pytest.approx(0.015 * math.sqrt(2.0 / 56.0))
    assert found["hi"] == pytest.approx(0.015 * math.sqrt(2.0 / 56.0))


def test_window_unit_sigma_follows_the_unit_count():
    text = netlist("win")
    fewer = "\n".join(line for line in text.split("\n")
                      if not (line.startswith("Nhi_a") and int(line[5:7]) > 7))
    found = mismatch.window_unit_sigma(fewer)
    assert found["lo"] == pytest.approx(0.015 * math.sqrt(2.0 / 56.0))
    assert found["hi"] == pytest.approx(0.015 * math.sqrt(1.0 / 7.0 + 1.0 / 56.0))


def test_window_unit_sigma_refuses_a_missing_pair():
    text = "\n".join(line for line in netlist("win").split("\n") if not line.startswith("Nlo_b"))
    with pytest.raises(seeds.NetlistError):
        mismatch.window_unit_sigma(text)


def test_first_order_offset_known_answer():
    text = netlist("ldo")
    groups = seeds.unit_groups(text, "ldo")
    slopes = {label: (0.0, len(units)) for label, (units, _) in groups.items()}
    slopes["Nref01x72"] = (1.0, 72)
    slopes["Nfb01x72"] = (-1.0, 72)
    drawn = {("ldo", unit): 0.0 for units, _ in groups.values() for unit in units}
    drawn.update({("ldo", unit): 0.004 for unit in groups["Nref01x72"][0]})
    drawn.update({("ldo", unit): 0.001 for unit in groups["Nfb01x72"][0]})
    drawn[("ldo", "Nref01")] = 0.076
    # the reference side's units average 5 mV, the feedback side's 1 mV
    assert mismatch.first_order_offset(slopes, text, drawn) == pytest.approx(0.005 - 0.001)

    del slopes["Nfb01x72"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.first_order_offset(slopes, text, drawn)


def test_regulator_deck_loads_every_copy():
    body = mismatch.regulator_body(0.45, 1.0, ["ldo_g0p", "ldo_g0m"])
    assert "X000  vdd 0 en ref vreg0 ibn ldo_g0p" in body
    assert "X001  vdd 0 en ref vreg1 ibn ldo_g0m" in body
    assert body.count("G00") == 2 and 'echo "vreg1 = $&v(vreg1)"' in body


def test_seed_list():
    assert mismatch.seed_list("1,2,5") == (1, 2, 5)
    for text in ("1", "1,1", "a,2", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            mismatch.seed_list(text)


def test_found_trips_count_those_beyond():
    assert mismatch.found_trips([0.39, None, 0.40, None]) == ([0.39, 0.40], 2)
    assert mismatch.found_trips([0.39, 0.40]) == ([0.39, 0.40], 0)
