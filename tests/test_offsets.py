# ==========================================================================================
# test_offsets.py  fixed-seed draws and applied offsets of the model bench
# ==========================================================================================
import math
import re

import pytest

from bench import mismatch, seeds, spicelib
from bench import model as bench_model
from bench.blocks import win as win_bench
from model import measure

FIRST = {"ldo": 0.004, "window_lo": 0.001, "window_hi": 0.002}
RECORDED = {"ldo": 0.009, "window_lo": 0.011, "window_hi": 0.005}
FIXED = {"ldo": -0.006, "window_lo": 0.003, "window_hi": -0.008}


# ------------------------------------------------------------------------------------------
# Applied offsets
# ------------------------------------------------------------------------------------------
def test_applied_sigmas_take_the_largest_figure():
    found = bench_model.applied_sigmas(FIRST, FIXED, RECORDED)
    assert found["ldo"] == pytest.approx(0.012 / 3)
    assert found["window_lo"] == pytest.approx(0.011 / 3)
    assert found["window_hi"] == pytest.approx(0.008 / 3)


def test_applied_sigmas_either_order():
    # the same three figures, each source the largest in turn
    for first, recorded, fixed in ((0.005, 0.009, 0.012), (0.004, 0.015, -0.009), (0.002, 0.009, -0.014)):
        keys = bench_model.OFFSET_KEYS
        found = bench_model.applied_sigmas({key: first for key in keys}, {key: fixed for key in keys},
                                           {key: recorded for key in keys})
        assert found["ldo"] == pytest.approx(max(3 * first, recorded, abs(fixed)) / 3)


def test_applied_sigmas_count_a_lost_trip_at_the_span():
    found = bench_model.applied_sigmas(FIRST, FIXED | {"window_hi": None}, RECORDED)
    assert found["window_hi"] == pytest.approx(mismatch.FIXED_SEED_SPAN_V / 3)
    assert found["window_lo"] == pytest.approx(0.011 / 3)


@pytest.mark.parametrize("first, fixed, recorded", [
    ({"ldo": 0.004, "window_lo": 0.001}, FIXED, RECORDED),
    (FIRST, FIXED | {"ldo": math.nan}, RECORDED),
    (FIRST, FIXED, RECORDED | {"window_lo": -0.001}),
    (FIRST, FIXED, {}),
])
def test_applied_sigmas_refuse_garbled(first, fixed, recorded):
    with pytest.raises(measure.MeasurementError):
        bench_model.applied_sigmas(first, fixed, recorded)


def test_recorded_figures_are_set():
    assert set(bench_model.SEED_3SIGMA_V) == set(bench_model.OFFSET_KEYS)
    assert all(0.001 < value < 0.05 for value in bench_model.SEED_3SIGMA_V.values())


# ------------------------------------------------------------------------------------------
# Fixed-seed draws
# ------------------------------------------------------------------------------------------
def test_seed_netlist_draws_as_the_mismatch_bench():
    own = seeds.offsets(seeds.with_mismatch(spicelib.cells_text(mismatch.CELLS), 1))
    wider = spicelib.cells_text(["pfd", "lpf"] + mismatch.CELLS + ["buf"])
    found = seeds.offsets(mismatch.seed_netlist(wider, 1))
    assert found == own
    assert any(cell == "ldo" for cell, _ in found) and any(cell == "win" for cell, _ in found)
    assert seeds.offsets(mismatch.seed_netlist(wider, 2)) != own


def test_seed_netlist_refuses_a_missing_cell():
    with pytest.raises(seeds.NetlistError):
        mismatch.seed_netlist(spicelib.cells_text(["bias", "ldo", "win"]), 1)


# ------------------------------------------------------------------------------------------
# Halved window deck
# ------------------------------------------------------------------------------------------
def test_halved_window_keeps_one_comparator_each():
    text = mismatch.seed_netlist(spicelib.cells_text(mismatch.CELLS), 1)
    halved = mismatch.halved_window(text)
    cells = {}
    for block in re.findall(r"(?ms)^\.subckt.*?^\.ends", halved):
        lines = [line.split() for line in block.split("\n") if line.strip()]
        cells[lines[0][1]] = [words[0] for words in lines[1:-1] if not words[0].startswith("*")]
    assert set(cells) == {"win_lo", "win_hi"}
    assert any(name.startswith("Nlo_a") for name in cells["win_lo"])
    assert not any(name.lower().startswith("nhi_") for name in cells["win_lo"])
    assert any(name.startswith("Nhi_b") for name in cells["win_hi"])
    assert not any(name.lower().startswith("nlo_") for name in cells["win_hi"])
    for cell in cells.values():
        assert {"Rl1", "Rl4", "Nck_p", "Nck_n"} <= set(cell)

    # the drawn offsets stay on their devices
    drawn = seeds.offsets(text)
    lo_line = next(line for line in halved.split("\n") if line.startswith("Nlo_a01 "))
    assert f"delvtrand={drawn[('win', 'Nlo_a01')]:.6e}" in lo_line


def test_halved_window_refuses_garbled():
    with pytest.raises(seeds.NetlistError):
        mismatch.halved_window(spicelib.cells_text(["bias", "ldo"]))
    with pytest.raises(seeds.NetlistError):
        mismatch.halved_window(".subckt win VDD VSS\nR1 VDD VSS 1k\n.ends win\n")


def test_halved_deck():
    body = mismatch.halved_deck(win_bench.deck_body(0.39, 0.51))
    assert "wlo wnc1 win_lo\n" in body and "wnc2 whi win_hi\n" in body
    with pytest.raises(mismatch.MismatchError):
        mismatch.halved_deck(body)
