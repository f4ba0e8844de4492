# ==========================================================================================
# test_spicelib.py  parallel-device merge of the ngspice runner
# ==========================================================================================
import argparse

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


# ------------------------------------------------------------------------------------------
# Points away from the corners
# ------------------------------------------------------------------------------------------

@pytest.fixture
def outside_signoff(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(key, raising=False)


def test_corner_moves_supply_and_spread_alone(outside_signoff):
    locked = spicelib.corner("ss")
    moved = spicelib.corner("ss", temp=-40, vdd=0.7, rspread=0.8, cspread=0.9)
    assert (moved.process, moved.temp, moved.vdd, moved.rspread, moved.cspread) == ("ss", -40, 0.7, 0.8, 0.9)
    assert spicelib.corner("ss", rspread=0.8).cspread == locked.cspread
    assert spicelib.corner("ss", rspread=0.8).vdd == locked.vdd


def test_shared_options_reach_the_point(outside_signoff):
    parser = spicelib.add_point_options(argparse.ArgumentParser())
    point = spicelib.point_from(parser.parse_args(["--corner", "ff", "--temp", "125", "--vdd", "0.665"]))
    assert (point.process, point.temp, point.vdd, point.rspread) == ("ff", 125, 0.665, 0.8)


def test_run_folder_names_what_moved(outside_signoff):
    assert spicelib.run_folder("ring", spicelib.corner("ss")).name == "ss_125C"
    assert spicelib.run_folder("ring", spicelib.corner("ff", temp=125, vdd=0.665)).name == "ff_125C_v0.665"
    assert spicelib.run_folder("ring", spicelib.corner("ss", rspread=0.8, cspread=0.8)).name == "ss_125C_r0.8_c0.8"


def test_header_carries_the_moved_point():
    text = spicelib.header_text(spicelib.corner("ff", temp=125, vdd=0.665, rspread=1.2, cspread=1.2))
    assert "7nm_FF.pm" in text
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rspread=1.2" in text and ".param cspread=1.2" in text


def test_bench_parts_hold_the_shared_subcircuits_with_their_ports():
    path = spicelib.BENCH_PARTS.split('"')[1]
    found = {}
    for line in open(path).read().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = " ".join(words[2:])
    assert found == {"kitinv": "a y vddb vss", "drive": "a y vddb vss", "clockpin": "a vdd vss",
                     "sampling_load": "ck vss params: vhold={vdd/2}", "refclock": "out vddb vss params: delay=0"}


# ------------------------------------------------------------------------------------------
# Wire-load file
# ------------------------------------------------------------------------------------------

def wire_value(path):
    return [line.split("=")[1].strip() for line in open(path) if line.startswith(".param cwire")]


def test_wire_load_defaults_to_the_estimate(outside_signoff, monkeypatch):
    monkeypatch.delenv("AMMR_WIRE", raising=False)
    assert spicelib.wire_file() == spicelib.ROOT / "netlist" / "wire.sp"
    assert wire_value(spicelib.wire_file()) == ["0.15f"]


def test_doubled_wire_load_is_picked_by_name(outside_signoff, monkeypatch):
    monkeypatch.setenv("AMMR_WIRE", "wire_doubled")
    assert wire_value(spicelib.wire_file()) == ["0.30f"]
    assert f'.include "{spicelib.ROOT / "netlist" / "wire_doubled.sp"}"' in spicelib.header_text(spicelib.corner("tt"))


@pytest.mark.parametrize("name", ["wire_tripled", "vco", "../netlist/wire", ""])
def test_unknown_wire_load_fails(outside_signoff, monkeypatch, name):
    monkeypatch.setenv("AMMR_WIRE", name)
    with pytest.raises(spicelib.SimulationError):
        spicelib.wire_file()


def signoff_header(monkeypatch, tmp_path, includes, junction=True):
    rule = [spicelib.ROOT / "netlist" / "junction.sp"] if junction else []
    header = tmp_path / "header.spice"
    header.write_text("* tt temp=27\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 27\n" +
                      "".join(f'.include "{path}"\n' for path in rule + list(includes)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("AMMR_WIRE", "wire")


def test_moved_header_under_signoff_keeps_signoff_wire_load(monkeypatch, tmp_path):
    doubled = spicelib.ROOT / "netlist" / "wire_doubled.sp"
    signoff_header(monkeypatch, tmp_path, [doubled])
    assert spicelib.wire_file() == doubled
    text = spicelib.header_text(spicelib.Corner("tt", "tt", 0.665, 27, 1.0, 1.0))
    assert f'.include "{doubled}"' in text
    assert f'.include "{spicelib.ROOT / "netlist" / "junction.sp"}"' in text


@pytest.mark.parametrize("count", [0, 2])
def test_signoff_header_without_one_wire_load_fails(monkeypatch, tmp_path, count):
    signoff_header(monkeypatch, tmp_path, [spicelib.ROOT / "netlist" / "wire.sp"] * count)
    with pytest.raises(spicelib.SimulationError):
        spicelib.wire_file()


def test_signoff_header_without_the_junction_rule_fails(monkeypatch, tmp_path):
    signoff_header(monkeypatch, tmp_path, [spicelib.ROOT / "netlist" / "wire.sp"], junction=False)
    assert spicelib.wire_file() == spicelib.ROOT / "netlist" / "wire.sp"
    with pytest.raises(spicelib.SimulationError):
        spicelib.junction_file()


def test_own_header_includes_the_junction_rule_before_the_wire_load(outside_signoff, monkeypatch):
    monkeypatch.delenv("AMMR_WIRE", raising=False)
    text = spicelib.header_text(spicelib.corner("tt"))
    rule = text.index(f'.include "{spicelib.ROOT / "netlist" / "junction.sp"}"')
    assert rule < text.index(f'.include "{spicelib.ROOT / "netlist" / "wire.sp"}"')
