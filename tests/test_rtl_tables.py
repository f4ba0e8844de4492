# ==========================================================================================
# test_rtl_tables.py  generated logic parameters
# ==========================================================================================
import copy
import re
import types

import pytest

from model import mapper, plan, rtl_tables

RTL = rtl_tables.ROOT / "rtl"


@pytest.fixture(scope="module")
def table():
    return mapper.load_table()


def test_committed_file_is_current(table):
    assert rtl_tables.OUTPUT.read_text() == rtl_tables.render(table)


def test_first_lines_say_generated(table):
    first = rtl_tables.render(table).splitlines()[0]
    assert "Generated" in first and rtl_tables.COMMAND in first


@pytest.mark.parametrize("key", rtl_tables.TABLE_KEYS)
def test_missing_key_fails(table, key):
    broken = copy.deepcopy(table)
    del broken[key]
    with pytest.raises(rtl_tables.TableError, match=key):
        rtl_tables.render(broken)


def test_missing_band_table_fails(table):
    broken = copy.deepcopy(table)
    del broken["bands"]["18"]
    with pytest.raises(rtl_tables.TableError, match="N = 18"):
        rtl_tables.render(broken)


def test_codes_and_thresholds_must_pair(table):
    broken = copy.deepcopy(table)
    broken["bands"]["24"]["codes"].pop()
    with pytest.raises(rtl_tables.TableError, match="N = 24"):
        rtl_tables.render(broken)


def test_table_entries_reach_the_file(table):
    text = rtl_tables.render(table)
    c0, c1, c2 = table["fixed_point"]["coefficients"]
    assert f"{abs(c2)};" in text
    band = table["bands"]["14"]
    assert f"{{5'd14, 5'd0}}: band_threshold = 16'd{band['dc_ps'][0]};" in text
    last = len(band["codes"]) - 1
    assert f"{{5'd14, 5'd{last}}}: band_code = 5'd{band['codes'][-1]};" in text


def test_check_mode_fails_on_a_stale_file(tmp_path, monkeypatch):
    stale = tmp_path / "pll_ctrl_params.svh"
    stale.write_text("// stale\n")
    monkeypatch.setattr(rtl_tables, "OUTPUT", stale)
    assert rtl_tables.main(["--check"]) == 1


def test_coefficient_without_a_spare_bit_fails(table):
    broken = copy.deepcopy(table)
    broken["fixed_point"]["coefficients"][2] = 2 ** (rtl_tables.COEFFICIENT_WIDTH - 2)
    with pytest.raises(rtl_tables.TableError, match="spare bit"):
        rtl_tables.render(broken)
    broken["fixed_point"]["coefficients"][2] = -(2 ** (rtl_tables.COEFFICIENT_WIDTH - 2)) - 1
    with pytest.raises(rtl_tables.TableError, match="spare bit"):
        rtl_tables.render(broken)


def test_widest_coefficients_with_a_spare_bit_pass(table):
    wide = copy.deepcopy(table)
    limit = 2 ** (rtl_tables.COEFFICIENT_WIDTH - 2)
    wide["fixed_point"]["coefficients"] = [limit - 1, -limit, limit - 1]
    text = rtl_tables.render(wide)
    assert f"C1_DEFAULT           = -{rtl_tables.COEFFICIENT_WIDTH}'sd{limit};" in text


def test_ratio_width_follows_the_range(table):
    assert rtl_tables.ratio_width(200) == 15
    assert rtl_tables.ratio_width(128) == 16
    assert rtl_tables.ratio_width(129) == 15
    assert "localparam int RATIO_WIDTH                          = 15;" in rtl_tables.render(table)


def test_range_with_a_ratio_of_one_half_fails(table):
    broken = copy.deepcopy(table)
    broken["nr_range"] = [128, 400]
    with pytest.raises(rtl_tables.TableError, match="one half"):
        rtl_tables.render(broken)


def test_coefficient_ports_have_the_generated_width():
    width = rtl_tables.COEFFICIENT_WIDTH
    found = {}
    for path in sorted(RTL.glob("*.sv")):
        for match in re.finditer(r"logic\s+signed\s+\[(\d+):0\]\s+(c[012]\w*)", path.read_text()):
            found[f"{path.name} {match.group(2)}"] = int(match.group(1)) + 1
    assert len(found) >= 12
    assert {name: bits for name, bits in found.items() if bits != width} == {}


@pytest.mark.parametrize("gear, passes", [(plan.CHECK_REF_CYCLES + rtl_tables.WCK_REF_CYCLES, False),
                                          (plan.CHECK_REF_CYCLES + rtl_tables.WCK_REF_CYCLES + 1, True)])
def test_gear_must_outlast_the_first_check(table, gear, passes):
    values = {name: getattr(plan, name) for name in rtl_tables.COUNT_NAMES}
    values.update(GEAR_REF_CYCLES=gear, STEP_CHECK_REF_CYCLES=plan.STEP_CHECK_REF_CYCLES)
    short = types.SimpleNamespace(**values)
    if passes:
        assert f"GEAR_REF_CYCLES                      = {gear};" in rtl_tables.render(table, short)
    else:
        with pytest.raises(rtl_tables.TableError, match="GEAR_REF_CYCLES"):
            rtl_tables.render(table, short)
