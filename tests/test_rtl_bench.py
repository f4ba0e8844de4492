# ==========================================================================================
# test_rtl_bench.py  results parsing and records of the logic bench
# ==========================================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "loop"))

from bench import rtl  # noqa: E402
from model import mapper  # noqa: E402
from points import fit_point, out_of_range  # noqa: E402
from records import Record  # noqa: E402

RESET_TEXT = "samples 100\nreset_cycles 10\nrelease_cycles 40\n" + "".join(
    f"unknown {name} {3 if name == 'LOL' else 0}\n" for name in rtl.RESET_OUTPUTS) + "end\n"


# ------------------------------------------------------------------------------------------
# Reset results
# ------------------------------------------------------------------------------------------

def test_reset_counts(tmp_path):
    path = tmp_path / "reset.txt"
    path.write_text(RESET_TEXT)
    values, unknown = rtl.parse_reset(path)
    assert values["release_cycles"] == 40
    assert unknown["LOL"] == 3
    assert sum(1 for count in unknown.values() if count) == 1


@pytest.mark.parametrize("text", [
    RESET_TEXT.replace("unknown ERR 0\n", ""),
    RESET_TEXT.replace("end\n", ""),
    RESET_TEXT.replace("unknown EN 0", "unknown EN x"),
    RESET_TEXT.replace("samples 100", "samples 0"),
    "",
])
def test_reset_garbled(tmp_path, text):
    path = tmp_path / "reset.txt"
    path.write_text(text)
    with pytest.raises(rtl.BenchError):
        rtl.parse_reset(path)


def test_reset_missing(tmp_path):
    with pytest.raises(rtl.BenchError):
        rtl.parse_reset(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------------------
# Loop results
# ------------------------------------------------------------------------------------------

def write_loop(folder, entries, failed):
    lines = [json.dumps(entry) for entry in entries]
    (folder / "cases.jsonl").write_text("\n".join(lines) + "\n")
    testcases = "".join(
        f'<testcase name="{entry["case"]}">' + ("<failure/>" if entry["case"] in failed else "") + "</testcase>"
        for entry in entries)
    (folder / "results.xml").write_text(f"<testsuites><testsuite>{testcases}</testsuite></testsuites>")
    return folder / "cases.jsonl", folder / "results.xml"


def entry(name, misses=(), error=None):
    return {"case": name, "misses": list(misses), "figures": {"lock_ns": 500.0}, "error": error}


def test_loop_outcomes(tmp_path):
    paths = write_loop(tmp_path, [entry("a"), entry("b", ["LOCK late"])], {"b"})
    outcomes, errors = rtl.parse_loop(*paths, ["a", "b"])
    assert errors == []
    assert outcomes["a"]["misses"] == [] and outcomes["b"]["misses"] == ["LOCK late"]
    assert rtl.case_line("b", outcomes["b"]).startswith("case b: FAIL: LOCK late")
    assert rtl.case_line("a", outcomes["a"]).startswith("case a: pass")


def test_loop_case_missing(tmp_path):
    paths = write_loop(tmp_path, [entry("a")], set())
    _, errors = rtl.parse_loop(*paths, ["a", "b"])
    assert errors and "case b" in errors[0]


def test_loop_disagreement_and_error(tmp_path):
    paths = write_loop(tmp_path, [entry("a"), entry("b", error="Traceback")], {"a", "b"})
    _, errors = rtl.parse_loop(*paths, ["a", "b"])
    assert len(errors) == 2


@pytest.mark.parametrize("damage", ["json", "xml", "xml_missing"])
def test_loop_garbled(tmp_path, damage):
    cases, xml = write_loop(tmp_path, [entry("a")], set())
    if damage == "json":
        cases.write_text('{"case": "a", "misses": [\n')
    elif damage == "xml":
        xml.write_text("<testsuites><testsuite>")
    else:
        xml.unlink()
    with pytest.raises(rtl.BenchError):
        rtl.parse_loop(cases, xml, ["a"])


# ------------------------------------------------------------------------------------------
# Records and sensor points
# ------------------------------------------------------------------------------------------

def test_phase_errors_sign_and_size():
    record = Record()
    period = 4e-9
    record.ref_edges = [1e-9 + index * period for index in range(20)]
    record.fb_edges = [edge + 7e-12 for edge in record.ref_edges]
    errors = record.phase_errors(10)
    assert len(errors) == 10
    assert all(error == pytest.approx(7e-12, abs=1e-15) for error in errors)

    record.fb_edges = [edge - 3e-12 for edge in record.ref_edges[:-1]]
    assert all(error == pytest.approx(-3e-12, abs=1e-15) for error in record.phase_errors(10))


def test_phase_errors_missing_fb():
    record = Record()
    record.ref_edges = [1e-9 + index * 4e-9 for index in range(20)]
    record.fb_edges = [record.ref_edges[3]]
    assert min(abs(error) for error in record.phase_errors(10)) > 1e-9


def test_events():
    record = Record()
    record.events = [(0, "BAND", 16), (0, "LOCK", 0), (100, "BAND", 7), (500, "LOCK", 1),
                     (600, "BAND", 6), (700, "BAND", 6), (900, "LOCK", 0)]
    assert record.value_at("BAND", 99) == 16 and record.value_at("BAND", 100) == 7
    assert record.first("LOCK", 1) == 500
    assert record.first("LOCK", 0, after=0) == 900
    assert record.changes("LOCK", 1, after=500) == []
    assert record.codes_between(100, 1000) == [7, 6]
    assert record.codes_between(0, 650) == [16, 7, 6]


def test_changes_while_counts_only_changes_inside_the_flag():
    record = Record()
    record.events = [(0, "WCK", 0), (0, "LOCK", 0), (100, "WCK", 1), (200, "WCK", 0), (200, "LOCK", 1),
                     (300, "WCK", 1), (400, "WCK", 0), (500, "LOCK", 0), (500, "WCK", 1), (600, "WCK", 0)]
    assert record.changes_while("WCK", "LOCK") == [300, 400]


def test_changes_while_either_order_at_one_time():
    first = Record()
    first.events = [(0, "LOCK", 0), (100, "LOCK", 1), (100, "WCK", 0), (150, "WCK", 1)]
    second = Record()
    second.events = [(0, "LOCK", 0), (100, "WCK", 0), (100, "LOCK", 1), (150, "WCK", 1)]
    assert first.changes_while("WCK", "LOCK") == second.changes_while("WCK", "LOCK") == [150]


def test_changes_while_flag_never_high():
    record = Record()
    record.events = [(0, "LOCK", 0), (100, "WCK", 1), (200, "WCK", 0), (250, "LOCK", None)]
    assert record.changes_while("WCK", "LOCK") == []
    record.events.append((300, "WCK", 1))
    assert record.changes_while("WCK", "LOCK") == []


def test_vctrl_from():
    record = Record()
    record.samples = [(0, 0.45), (4000, 0.46), (8000, 0.47)]
    assert record.vctrl_from(1) == 0.46
    assert record.vctrl_from(4000) == 0.46
    assert record.vctrl_from(8001) is None


def test_sensor_points():
    table = mapper.load_table()
    tt = fit_point(table, "tt")
    nr = next(point["nr"] for point in table["fit_points"] if point["corner"] == "tt")
    assert abs(tt.ratio_count - nr) < 0.5
    assert nr in tt.counts() and len(tt.counts()) <= 4
    assert tt.sckc_ps > tt.sckr_ps
    assert tt.in_range(table)
    low = out_of_range(table, tt)
    assert not low.in_range(table)
    assert max(low.counts()) < table["nr_range"][0]
    fast = tt.scaled("fast", 1 / 3)
    assert fast.ratio_count == pytest.approx(3 * tt.ratio_count, rel=1e-3)


def test_count_causes():
    table = mapper.load_table()
    tt = fit_point(table, "tt")
    assert tt.scaled("fast", 1 / 3).count_causes(1023) == ("nr_range",)
    assert tt.scaled("faster", 1 / 5).count_causes(1023) == ("nr_saturated",)
    edge = tt.scaled("edge", tt.ratio_count / 1023.5)
    assert edge.count_causes(1023) == ("nr_range", "nr_saturated")


# ------------------------------------------------------------------------------------------
# Band search constants in the logic and the plan
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["STEP_CHECK_REF_CYCLES", "STEP_CODES_MAX"])
def test_band_search_constants_match_the_plan(name):
    import re

    from model import plan

    text = (ROOT / "rtl" / "band_step.sv").read_text()
    found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    assert len(found) == 1, f"{name} is not a single localparam of band_step.sv"
    assert int(found[0]) == getattr(plan, name)
