# ==========================================================================================
# test_rtl_tables.py  generated logic parameters
# ==========================================================================================
import copy

import pytest

from model import mapper, rtl_tables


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
