# ==========================================================================================
# test_seeds.py  fixed-seed mismatch draw
# ==========================================================================================
import numpy as np
import pytest

from bench import seeds
from bench.spicelib import ROOT

CELL = """* two cells
.param keep=1
.subckt pair VDD VSS A B OUT
* input pair
Na1   fm  A  t  VSS  nmos_lvt l=20n nfin=2
Nb1   fp  B  t  VSS  nmos_lvt l=20n nfin=2
np1   fm  fm VDD VDD pmos_lvt l=20n nfin=2
Rt    t   VSS {1k*rspread}
Cw    fm  VSS {cwire}
.ends pair

.SUBCKT tail VDD VSS T
Nt    T   T  VSS VSS  nmos_lvt l=40n nfin=4
.ENDS tail
"""


def device_lines(text):
    return [line for line in text.split("\n") if line[:1] in ("N", "n")]


def test_same_seed_same_draw():
    assert seeds.with_mismatch(CELL, 3) == seeds.with_mismatch(CELL, 3)


def test_two_seeds_differ():
    first, second = seeds.offsets(seeds.with_mismatch(CELL, 1)), seeds.offsets(seeds.with_mismatch(CELL, 2))
    assert first.keys() == second.keys()
    assert all(first[key] != second[key] for key in first)


def test_draw_follows_netlist_order():
    drawn = list(seeds.offsets(seeds.with_mismatch(CELL, 5, sigma_v=0.01)).values())
    expected = np.random.default_rng(5).normal(0.0, 0.01, 4)
    assert np.allclose(drawn, expected, rtol=1e-5)


def test_every_device_gets_one_offset():
    text = seeds.with_mismatch(CELL, 1)
    lines = device_lines(text)
    assert len(lines) == 4
    assert all(line.count("delvtrand=") == 1 for line in lines)
    assert set(seeds.offsets(text)) == {("pair", "Na1"), ("pair", "Nb1"), ("pair", "np1"), ("tail", "Nt")}


def test_other_lines_untouched():
    before, after = CELL.split("\n"), seeds.with_mismatch(CELL, 1).split("\n")
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old[:1] in ("N", "n"):
            assert new.startswith(old.rstrip() + " delvtrand=")
        else:
            assert new == old


def test_sigma_of_many_devices():
    body = "\n".join(f"N{index} d g s b nmos_lvt l=20n nfin=2" for index in range(2000))
    text = f".subckt many d g s b\n{body}\n.ends many\n"
    drawn = np.array(list(seeds.offsets(seeds.with_mismatch(text, 7)).values()))
    assert drawn.size == 2000
    assert abs(np.std(drawn) - 0.015) < 0.0015
    assert abs(np.mean(drawn)) < 0.0015
    halved = np.array(list(seeds.offsets(seeds.with_mismatch(text, 7, sigma_v=0.0075)).values()))
    assert abs(np.std(halved) - 0.0075) < 0.00075


def test_project_cells_take_mismatch():
    text = "".join((ROOT / "netlist" / f"{name}.sp").read_text() + "\n" for name in ("ldo", "win"))
    drawn = seeds.offsets(seeds.with_mismatch(text, 1))
    assert sum(cell == "ldo" for cell, _ in drawn) == 384
    assert sum(cell == "win" for cell, _ in drawn) == 292


@pytest.mark.parametrize("text", [
    ".subckt empty a b\nR1 a b 1k\n.ends empty\n",
    "N1 d g s b nmos_lvt l=20n nfin=2\n",
    ".subckt twice a b\nN1 a a b b nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends twice\n",
    ".subckt merged a b\nN1 a a b b nmos_lvt l=20n nfin=2 m=4\n.ends merged\n",
    ".subckt short a b\nN1 a a b nmos_lvt\n.ends short\n",
    ".subckt open a b\nN1 a a b b nmos_lvt l=20n nfin=2\n",
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(seeds.NetlistError):
        seeds.with_mismatch(text, 1)


def test_offsets_of_a_nominal_netlist_fail():
    with pytest.raises(seeds.NetlistError):
        seeds.offsets(CELL)


# ------------------------------------------------------------------------------------------
# Unit groups and first order
# ------------------------------------------------------------------------------------------
UNITS = """* one cell of parallel units
.subckt amp VDD VSS A B T
Na1   fm  A  T  VSS  nmos_lvt l=20n nfin=2
Nb1   fp  B  T  VSS  nmos_lvt l=20n nfin=2
Na2   fm  A  T  VSS  nmos_lvt l=20n nfin=2
Na3   fm  A  T  VSS  nmos_lvt l=20n nfin=2
Nb2   fp  B  T  VSS  nmos_lvt l=20n nfin=2
Nt    T   T  VSS VSS nmos_lvt l=40n nfin=4
Cw    fm  VSS {cwire}
.ends amp
"""


def test_unit_groups_by_connection_and_size():
    groups = seeds.unit_groups(UNITS, "amp")
    assert {label: units for label, (units, _) in groups.items()} == {
        "Na1x3": ["Na1", "Na2", "Na3"], "Nb1x2": ["Nb1", "Nb2"], "Ntx1": ["Nt"]}


def test_unit_groups_of_the_regulator():
    groups = seeds.unit_groups((ROOT / "netlist" / "ldo.sp").read_text(), "ldo")
    assert sum(len(units) for units, _ in groups.values()) == 384
    assert len(groups["Nref01x72"][0]) == 72 and len(groups["Nfb01x72"][0]) == 72
    assert len(groups["Ntail01x90"][0]) == 90


def test_shifted_copies_shift_one_group_each():
    text, index = seeds.shifted_copies(UNITS, "amp", 0.005)
    assert [entry[0] for entry in index] == ["amp_g0p", "amp_g0m", "amp_g1p", "amp_g1m", "amp_g2p", "amp_g2m"]
    assert [entry[1:] for entry in index[:2]] == [("Na1x3", 3, 0.005), ("Na1x3", 3, -0.005)]
    blocks = text.split(".ends")[:-1]
    assert len(blocks) == 6
    for block, (name, label, count, shift) in zip(blocks, index):
        devices = device_lines(block)
        assert len(devices) == 3
        shifted = [line for line in devices if "delvtrand" in line]
        assert len(shifted) == 1
        assert shifted[0].startswith(label.split("x")[0])
        assert float(shifted[0].split("delvtrand=")[1].split()[0]) == pytest.approx(shift)
        assert (f" m={count}" in shifted[0]) == (count > 1)
        assert f".subckt {name} " in block
    assert "Cw    fm  VSS {cwire}" in text


def test_shifted_copies_refuse_a_missing_or_drawn_cell():
    with pytest.raises(seeds.NetlistError):
        seeds.shifted_copies(UNITS, "amp2", 0.005)
    with pytest.raises(seeds.NetlistError):
        seeds.unit_groups(seeds.with_mismatch(UNITS, 1), "amp")


def test_first_order_sigma_known_answer():
    pair = {"a": (1.0, 24), "b": (-1.0, 24)}
    assert seeds.first_order_sigma(pair) == pytest.approx(0.015 * np.sqrt(2 / 24))
    assert seeds.first_order_sigma({"a": (2.0, 24), "b": (-2.0, 24)}) == pytest.approx(2 * 0.015 * np.sqrt(2 / 24))
    assert seeds.first_order_sigma({"a": (0.5, 8)}, sigma_v=0.01) == pytest.approx(0.01 * 0.5 / np.sqrt(8))


@pytest.mark.parametrize("slopes", [{}, {"a": (float("nan"), 4)}, {"a": (1.0, 0)}])
def test_first_order_sigma_refuses_garbled(slopes):
    with pytest.raises(seeds.NetlistError):
        seeds.first_order_sigma(slopes)
