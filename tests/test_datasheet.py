# ==========================================================================================
# test_datasheet.py  results tables and preset error split
# ==========================================================================================
import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import mapper, plan

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec_loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def cells(text, first):
    """Cells of every simple-table line of text whose first cell is first."""
    rows = [re.split(r"\s{2,}", line.strip()) for line in text.splitlines()]
    return [row for row in rows if row[0] == first]


@pytest.fixture
def limits():
    return datasheet.load_limits(CASES / "limits.toml")


@pytest.fixture
def rendered(limits):
    corners, specs = limits
    values = datasheet.load_values(CASES / "values.csv", specs)
    table = datasheet.entries(specs, values)
    pending = datasheet.load_pending(CASES / "pending")
    label = "test run of commit 0000000, schematic"
    return (datasheet.rst_results(table, corners, label, pending),
            datasheet.md_results(table, corners, label))


# ------------------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------------------

def test_expected_points(limits):
    _, specs = limits
    points = {spec["name"]: spec["points"] for spec in specs}
    assert points["range_low"] == ["tt temp=-40", "tt temp=27", "ss temp=-40", "ss temp=27"]
    assert points["band_overlap"] == ["tt", "ss"]
    assert points["preset_band"] == ["tt temp=-40", "tt temp=27"]


def test_known_lines(rendered):
    rst, md = rendered
    assert ["range_low", "tt -40 °C", "2.65 GHz", "at most 3.5 GHz", "met", "schematic", "ring"] \
        in cells(rst, "range_low")
    assert ["preset_band", "tt -40 °C", "1 code", "at most 1 code", "met", "schematic", "preset"] \
        in cells(rst, "preset_band")
    assert ["det_jitter", "tt 27 °C", "1.83 ps", "at most 5 ps", "met", "schematic, noiseless",
            "loop, locked run"] in cells(rst, "det_jitter")
    assert ("| Lowest band frequency at VPRESET (range_low) | at most 3.5 GHz | 2.74 GHz "
            "| 2.21 to 2.74 GHz at 3 points, missing at ss 27 °C | ring | schematic |") in md


def test_limit_itself_is_met(rendered):
    rst, _ = rendered
    assert ["band_overlap", "ss 125 °C", "20.0 %", "at least 20 %", "met", "schematic", "ring"] \
        in cells(rst, "band_overlap")


def test_unmet_row_marked(rendered):
    rst, md = rendered
    assert ["det_jitter", "ss 125 °C", "8.49 ps", "at most 5 ps", "unmet", "schematic, noiseless",
            "loop, locked run"] in cells(rst, "det_jitter")
    assert "1.83 to 8.49 ps at 2 points, unmet at ss 125 °C" in md
    assert ["ref_spur_stretch", "ss 125 °C", "-30.5 dBc", "at most -35 dBc", "unmet (stretch)",
            "schematic, noiseless", "loop, locked run"] in cells(rst, "ref_spur_stretch")


def test_summary_counts_met_points(rendered):
    rst, _ = rendered
    assert ["det_jitter", "at most 5 ps", "8.49 ps", "ss 125 °C", "1 of 2", "loop, locked run"] \
        in cells(rst, "det_jitter")
    assert ["range_low", "at most 3.5 GHz", "2.74 GHz", "tt 27 °C", "3 of 4, 1 missing", "ring"] \
        in cells(rst, "range_low")


def test_missing_point_and_row_shown(rendered):
    rst, md = rendered
    assert ["range_low", "ss 27 °C", "not in the run", "at most 3.5 GHz", "missing", "-", "ring"] \
        in cells(rst, "range_low")
    assert ["logic_route", "tt 27 °C", "not in the run", "at most 0 violations", "missing", "-",
            "flow"] in cells(rst, "logic_route")
    assert "| Routing violations of the logic (logic_route) | at most 0 violations | not in the run " \
           "| not in the run | flow | - |" in md


def test_pending_reason_carried(rendered):
    rst, _ = rendered
    assert "the TIE is 8.49 ps at ss 125 C (1.83 ps at tt; schematic), because the held phase " \
           "still moves" in rst
    assert "Attempt 1" not in rst
    assert "the flow is not built yet" in rst


def test_every_row_and_point_listed(rendered, limits):
    rst, md = rendered
    _, specs = limits
    for spec in specs:
        assert len(cells(rst, spec["name"])) == len(spec["points"]) + 1
        assert f"({spec['name']})" in md


# ------------------------------------------------------------------------------------------
# Worst and formatting
# ------------------------------------------------------------------------------------------

def test_worst_in_both_orders():
    upper = {"name": "upper", "max": 5.0}
    lower = {"name": "lower", "min": 5.0}
    for figures in ([("a", 1.0), ("b", 7.0)], [("b", 7.0), ("a", 1.0)]):
        assert datasheet.worst(upper, figures) == ("b", 7.0)
        assert datasheet.worst(lower, figures) == ("a", 1.0)


@pytest.mark.parametrize("value, unit, text", [
    (9.29673, "GHz", "9.30"), (90.1683, "%", "90.2"), (3068.0, "ns", "3068"),
    (-59.3714, "dBc", "-59.4"), (0.00623475, "%", "0.00623"), (0.684437, "dB", "0.684"),
    (5.0, "codes", "5"), (0.0, "checks", "0"),
])
def test_number(value, unit, text):
    assert datasheet.number(value, unit) == text


def test_first_clause_skips_parentheses():
    assert datasheet.first_clause("a (b; c. d) e; f") == "a (b; c. d) e"
    assert datasheet.first_clause("no stop at all") == "no stop at all"
    assert datasheet.first_clause("1.5 us late. Attempt 1") == "1.5 us late"


# ------------------------------------------------------------------------------------------
# Bad values
# ------------------------------------------------------------------------------------------

GOOD_LINE = "det_jitter,tt,1.82753,ps,schematic"


@pytest.mark.parametrize("line", [
    "det_jitter,tt,abc,ps,schematic",
    "det_jitter,tt,nan,ps,schematic",
    "det_jitter,tt,,ps,schematic",
    "det_jitter,tt,1.8,ns,schematic",
    "det_jitter,tt,1.8,ps",
    "det_jitter,ff,1.8,ps,schematic",
    "no_such_row,tt,1.8,ps,schematic",
    "det_jitter,tt,1.8,ps,",
    GOOD_LINE,
])
def test_garbled_value_fails(tmp_path, limits, line):
    _, specs = limits
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\n{GOOD_LINE}\n{line}\n")
    with pytest.raises(DatasheetError):
        datasheet.load_values(path, specs)


def test_bad_header_and_absent_file_fail(tmp_path, limits):
    _, specs = limits
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit\n{GOOD_LINE}\n")
    with pytest.raises(DatasheetError):
        datasheet.load_values(path, specs)
    with pytest.raises(DatasheetError):
        datasheet.load_values(tmp_path / "absent.csv", specs)


# ------------------------------------------------------------------------------------------
# Markers
# ------------------------------------------------------------------------------------------

def test_markers_replace_only_between():
    text = "a\n.. results-begin\nold\n.. results-end\nb"
    assert datasheet.replace_between(text, datasheet.RST_RESULTS, "new", "x") == \
        "a\n.. results-begin\n\nnew\n\n.. results-end\nb"


@pytest.mark.parametrize("text", [
    "a\n.. results-begin\nold\nb",
    "a\nold\n.. results-end\nb",
    "a\n.. results-end\nold\n.. results-begin\nb",
    "a\n.. results-begin\n.. results-begin\n.. results-end\nb",
])
def test_marker_missing_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.replace_between(text, datasheet.RST_RESULTS, "new", "x")


# ------------------------------------------------------------------------------------------
# Preset split on a known bank
# ------------------------------------------------------------------------------------------
# Dc = 1200 + 2000 R + 10000 R^2 ps and a bank whose code c runs at g_c / Dc, g_c falling
# 4 % a code from 20 GHz ns, so the mapper's code model is exact. The ring of the test
# point runs 3 % above the bank and the count gives a Dc 2 % high.
COEFFICIENTS = (1200.0, 2000.0, 10000.0)
GAINS = 20e9 * 0.96 ** np.arange(32)
TRACKING = 1.03
NR = 300


def period_ps(nr):
    ratio = plan.SENSOR_NC / nr
    return COEFFICIENTS[0] + COEFFICIENTS[1] * ratio + COEFFICIENTS[2] * ratio ** 2


@pytest.fixture(scope="module")
def table():
    points = [{"nr": nr, "ratio": plan.SENSOR_NC / nr, "dc_ps": period_ps(nr)} for nr in (220, 300, 380)]
    return mapper.build_table(points, [GAINS / (point["dc_ps"] / 1000.0) for point in points])


def write_run(folder, table, where="tt temp=27", value="2.5"):
    predicted = mapper.dc_ps(NR, table)
    simulated = predicted / 1.02
    ring = TRACKING * GAINS / (simulated / 1000.0)
    name = datasheet.folder_name(where)
    lines = [f"nr = {NR}", f"dc_ps = {simulated}", f"dc_predicted_ps = {predicted}",
             f"dc_error_pct = {value}"]
    for n in plan.N_VALUES:
        code = mapper.preset_code(NR, n, table)
        lines += [f"code_n{n} = {code}", f"ideal_n{n} = {code}",
                  f"preset_error_n{n}_pct = {100 * (ring[code] / plan.target_hz(n) - 1)}"]
    (folder / "preset" / name).mkdir(parents=True)
    (folder / "preset" / name / "command.log").write_text("preset bench at tt\n" + "\n".join(lines) + "\n")
    (folder / "ring" / name).mkdir(parents=True)
    rows = [f"{code},1,{frequency:.9e},1" for code, frequency in enumerate(ring)]
    (folder / "ring" / name / "ring_tuning.csv").write_text(
        "code,f_vlo_hz,f_vpreset_hz,f_vhi_hz\n" + "\n".join(rows) + "\n")
    return predicted, simulated, ring


def test_split_known_answer(tmp_path, table):
    predicted, simulated, ring = write_run(tmp_path, table)
    rows, missing = datasheet.build_split(["tt temp=27"], tmp_path / "preset", tmp_path / "ring", table)
    assert missing == []
    assert len(rows) == len(plan.N_VALUES)
    step = mapper.dc_ps(NR, table) - mapper.dc_ps(NR + 1, table)
    for row in rows:
        code, target = row["code"], plan.target_hz(row["n"])
        assert row["tracking_pct"] == pytest.approx(3.0, abs=1e-6)
        assert row["modelling_pct"] == pytest.approx(100 * (predicted / simulated - 1), abs=1e-6)
        assert row["modelling_pct"] == pytest.approx(2.0, abs=1e-6)
        assert row["resolution_pct"] == pytest.approx(100 * (GAINS[code] / (predicted / 1000) / target - 1),
                                                      abs=1e-6)
        assert row["split_total_pct"] == pytest.approx(row["preset_error_pct"], abs=1e-6)
        assert row["quantisation_pct"] == pytest.approx(100 * step / predicted)
        assert row["count_pct"] == pytest.approx(100 / NR)
        above = ring[ring >= target].min()
        below = ring[ring <= target].max()
        assert row["half_step_pct"] == pytest.approx(100 * (above - below) / 2 / target)


def test_split_summary_sum_and_rss(tmp_path, table):
    write_run(tmp_path, table)
    rows, _ = datasheet.build_split(["tt temp=27"], tmp_path / "preset", tmp_path / "ring", table)
    item = datasheet.split_summary(rows)[0]
    terms = (2.5, rows[0]["quantisation_pct"], max(row["half_step_pct"] for row in rows))
    assert item["sum"] == pytest.approx(sum(terms))
    assert item["rss"] == pytest.approx(np.sqrt(np.sum(np.square(terms))))
    assert item["code_error"] == 0


def test_split_absent_point_shown(tmp_path, table):
    write_run(tmp_path, table)
    rows, missing = datasheet.build_split(["tt temp=27", "tt temp=-40"], tmp_path / "preset",
                                          tmp_path / "ring", table)
    assert missing == ["tt temp=-40"]
    corners, _ = datasheet.load_limits(CASES / "limits.toml")
    text = datasheet.rst_split(rows, ["tt temp=-40", "tt temp=27"], corners, "test run")
    assert cells(text, "tt -40 °C")[0][-1] == "not in the run"
    assert cells(text, "tt 27 °C")[0][-1] in ("yes", "no")


def test_split_garbled_log_fails(tmp_path, table):
    write_run(tmp_path, table, value="2.5x")
    with pytest.raises(DatasheetError):
        datasheet.build_split(["tt temp=27"], tmp_path / "preset", tmp_path / "ring", table)


def test_split_partial_log_fails(tmp_path, table):
    write_run(tmp_path, table)
    log = tmp_path / "preset" / "tt_temp_27" / "command.log"
    log.write_text(re.sub(r"code_n18 = \d+\n", "", log.read_text()))
    with pytest.raises(DatasheetError):
        datasheet.build_split(["tt temp=27"], tmp_path / "preset", tmp_path / "ring", table)


def test_split_short_tuning_table_fails(tmp_path, table):
    write_run(tmp_path, table)
    tuning = tmp_path / "ring" / "tt_temp_27" / "ring_tuning.csv"
    tuning.write_text("\n".join(tuning.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.build_split(["tt temp=27"], tmp_path / "preset", tmp_path / "ring", table)


# ------------------------------------------------------------------------------------------
# Whole generator
# ------------------------------------------------------------------------------------------

def generator_paths(tmp_path):
    for name in ("datasheet.rst", "README.md"):
        shutil.copyfile(CASES / name, tmp_path / name)
    return ["--limits", str(CASES / "limits.toml"), "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending"),
            "--results", str(tmp_path / "results"), "--datasheet", str(tmp_path / "datasheet.rst"),
            "--readme", str(tmp_path / "README.md")]


def test_generator_end_to_end(tmp_path, table):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copyfile(CASES / "values.csv", run / "values.csv")
    write_run(run, table, where="tt temp=27")
    table_path = tmp_path / "mapper_table.json"
    table_path.write_text(__import__("json").dumps(table))
    paths = generator_paths(tmp_path)
    label = "test run of commit 0000000, schematic"
    assert datasheet.main(["--values", str(run / "values.csv"), "--label", label,
                           "--mapper-table", str(table_path)] + paths) == 0

    sheet = (tmp_path / "datasheet.rst").read_text()
    front = (tmp_path / "README.md").read_text()
    assert "Old results." not in sheet and "| Old | table |" not in front
    assert sheet.startswith("Results\n=======\n\nText before the tables.")
    assert sheet.endswith("Text after the tables.\n")
    assert front.startswith("# Project\n\nProse above the table.") and front.endswith("Prose below the table.\n")
    assert label in sheet and label in front
    assert (tmp_path / "results" / "run.txt").read_text() == label + "\n"
    assert (tmp_path / "results" / "values.csv").read_text() == (CASES / "values.csv").read_text()
    assert cells(sheet, "tt -40 °C")[-1][-1] == "not in the run"

    # rebuilt from the results folder alone, the same text
    assert datasheet.main(paths) == 0
    assert (tmp_path / "datasheet.rst").read_text() == sheet
    assert (tmp_path / "README.md").read_text() == front


def test_generator_fails_without_run_logs(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copyfile(CASES / "values.csv", run / "values.csv")
    paths = generator_paths(tmp_path)
    before = (tmp_path / "datasheet.rst").read_text()
    assert datasheet.main(["--values", str(run / "values.csv"), "--label", "test run"] + paths) == 1
    assert (tmp_path / "datasheet.rst").read_text() == before


def test_generator_fails_without_marker(tmp_path, table):
    paths = generator_paths(tmp_path)
    (tmp_path / "results").mkdir()
    shutil.copyfile(CASES / "values.csv", tmp_path / "results" / "values.csv")
    (tmp_path / "results" / "run.txt").write_text("test run\n")
    (tmp_path / "results" / "preset_split.csv").write_text(",".join(datasheet.SPLIT_COLUMNS) + "\n")
    readme = tmp_path / "README.md"
    readme.write_text(readme.read_text().replace("<!-- results-end -->\n", ""))
    before = (tmp_path / "datasheet.rst").read_text()
    assert datasheet.main(paths) == 1
    assert (tmp_path / "datasheet.rst").read_text() == before


def test_generator_fails_on_garbled_results(tmp_path):
    paths = generator_paths(tmp_path)
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                       "det_jitter,tt,1.8e,ps,schematic\n")
    (tmp_path / "results" / "run.txt").write_text("test run\n")
    (tmp_path / "results" / "preset_split.csv").write_text(",".join(datasheet.SPLIT_COLUMNS) + "\n")
    assert datasheet.main(paths) == 1


def test_generator_needs_label_with_values(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--values", str(CASES / "values.csv")] + generator_paths(tmp_path))


# ------------------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------------------
# Every figure line of the committed datasheet and README must be what the committed results
# give. The pending entries are left out, because the pending list moves on between runs.

def test_committed_tables_match_results():
    results = ROOT / "doc" / "results"
    corners, specs = datasheet.load_limits(datasheet.LIMITS, datasheet.CONFIG)
    values = datasheet.load_values(results / "values.csv", specs)
    label = (results / "run.txt").read_text().strip()
    table = datasheet.entries(specs, values)
    preset = next(spec for spec in specs if spec["name"] == "preset_band")
    expected = (datasheet.rst_results(table, corners, label, {}) + "\n"
                + datasheet.rst_split(datasheet.read_split(results / "preset_split.csv"), preset["points"],
                                      corners, label))
    sheet = (ROOT / "doc" / "datasheet.rst").read_text()
    firsts = [spec["name"] for spec in specs] + [datasheet.point_label(where, corners) for where in preset["points"]]
    for first in firsts:
        assert cells(sheet, first) == cells(expected, first), first

    front = (ROOT / "README.md").read_text()
    for line in datasheet.md_results(table, corners, label).splitlines():
        if line.startswith("| "):
            assert line in front


def test_own_rows_join_the_limits(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "own_tt"\nabout = "own row"\nfigure = "ring.fmin_ghz"\n'
                      'min = 1\nunit = "GHz"\ncorners = ["tt"]\nat = {temp = 27}\n')
    _, specs = datasheet.load_limits(CASES / "limits.toml", config)
    own = [spec for spec in specs if spec["name"] == "own_tt"]
    assert len(own) == 1 and own[0]["points"] == ["tt temp=27"]


def test_own_row_named_as_a_locked_row_fails(tmp_path):
    _, specs = datasheet.load_limits(CASES / "limits.toml")
    config = tmp_path / "config.toml"
    config.write_text(f'[[spec]]\nname = "{specs[0]["name"]}"\nabout = "again"\nfigure = "ring.fmin_ghz"\n'
                      'min = 1\nunit = "GHz"\n')
    with pytest.raises(datasheet.DatasheetError, match="both"):
        datasheet.load_limits(CASES / "limits.toml", config)
