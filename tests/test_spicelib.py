# ==========================================================================================
# test_spicelib.py  parallel-device merge of the ngspice runner
# ==========================================================================================
import pytest

from bench import spicelib

CELL = """.subckt pair VDD VSS A B Y
Nmn1 y a vss vss nmos_lvt l=40n nfin=4
Nmn2 y a vss vss nmos_lvt l=40n nfin=4
Nmn3 y a vss vss nmos_lvt l=40n nfin=4
Nmp1 y b vdd vdd pmos_lvt l=40n nfin=4
Nmp2 y a vdd vdd pmos_lvt l=40n nfin=4
Nmp3 y a vdd vdd pmos_lvt l=40n nfin=8
.ends pair
"""


def devices(text):
    return [line for line in text.split("\n") if line.startswith("N")]


def test_repeated_units_become_one_device_with_their_count():
    merged = devices(spicelib.merge_parallel(CELL))
    assert merged[0] == "Nmn1 y a vss vss nmos_lvt l=40n nfin=4 m=3"
    assert len(merged) == 4


def test_devices_differing_in_a_terminal_or_size_stay_apart():
    merged = devices(spicelib.merge_parallel(CELL))
    assert "Nmp1 y b vdd vdd pmos_lvt l=40n nfin=4" in merged
    assert "Nmp2 y a vdd vdd pmos_lvt l=40n nfin=4" in merged
    assert "Nmp3 y a vdd vdd pmos_lvt l=40n nfin=8" in merged


def test_devices_with_mismatch_are_never_merged():
    text = CELL.replace("nfin=4\nNmn2", "nfin=4 delvtrand=0.01\nNmn2")
    merged = devices(spicelib.merge_parallel(text))
    assert "Nmn1 y a vss vss nmos_lvt l=40n nfin=4 delvtrand=0.01" in merged
    assert "Nmn2 y a vss vss nmos_lvt l=40n nfin=4 m=2" in merged


def test_same_devices_in_two_cells_stay_in_their_cells():
    merged = spicelib.merge_parallel(CELL + CELL.replace("pair", "other"))
    assert merged.count("m=3") == 2


def test_unbalanced_subcircuit_fails():
    with pytest.raises(spicelib.SimulationError):
        spicelib.merge_parallel(CELL.replace(".ends pair\n", ""))
    with pytest.raises(spicelib.SimulationError):
        spicelib.merge_parallel(".ends pair\n")
