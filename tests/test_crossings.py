# ==========================================================================================
# test_crossings.py  figures, verdicts and points of the crossing runs
# ==========================================================================================
import math

import pytest

from bench import crossings

BUDGETS = (crossings.Budget("rise_ps", high=20.0), crossings.Budget("fmax_ghz", low=8.5),
           crossings.Budget("icp_ua"))


def test_figures_are_read_from_name_value_lines():
    text = "# a note = 3\nrise_ps = 12.5\nfmax_ghz = 9\nfmax_ghz = 8.5\nwidth_ps = nan\nnote: rise_ps = 99 s\n"
    found = crossings.figures_of(text)
    assert found["rise_ps"] == 12.5
    assert found["fmax_ghz"] == 8.5
    assert math.isnan(found["width_ps"])
    assert "a" not in found


def test_run_within_budget_passes():
    assert crossings.verdict(0, {"rise_ps": 19.9, "fmax_ghz": 8.5, "icp_ua": -3.0}, BUDGETS) == ("pass", "")


@pytest.mark.parametrize("figures", [{"rise_ps": 20.1, "fmax_ghz": 9.0, "icp_ua": 1.0},
                                     {"rise_ps": 10.0, "fmax_ghz": 8.4, "icp_ua": 1.0}])
def test_figure_outside_its_budget_misses(figures):
    result, reason = crossings.verdict(0, figures, BUDGETS)
    assert result == "miss"
    assert ("rise_ps" in reason) != ("fmax_ghz" in reason)


def test_bench_check_failing_misses_even_within_budget():
    assert crossings.verdict(1, {"rise_ps": 10.0, "fmax_ghz": 9.0, "icp_ua": 1.0}, BUDGETS)[0] == "miss"


@pytest.mark.parametrize("figures", [{"rise_ps": 10.0, "icp_ua": 1.0},
                                     {"rise_ps": 10.0, "fmax_ghz": float("nan"), "icp_ua": 1.0}, {}])
def test_missing_figure_fails(figures):
    assert crossings.verdict(0, figures, BUDGETS)[0] == "fail"


def test_budget_text():
    assert crossings.Budget("a", high=20.0).text() == "<= 20"
    assert crossings.Budget("a", low=-16.0, high=16.0).text() == "-16 to 16"
    assert crossings.Budget("a").text() == "shown"


def test_crossings_move_supply_temperature_and_spread_apart_from_the_corner():
    points = {crossing.name: crossing.point() for crossing in crossings.CROSSINGS}
    assert (points["ss_cold"].process, points["ss_cold"].temp, points["ss_cold"].vdd) == ("ss", -40, 0.665)
    assert (points["ff_hot_low"].process, points["ff_hot_low"].temp, points["ff_hot_low"].vdd) == ("ff", 125, 0.665)
    assert (points["ss_rc_low"].rspread, points["ss_rc_low"].cspread, points["ss_rc_low"].temp) == (0.8, 0.8, 125)
    assert (points["ff_rc_high"].rspread, points["ff_rc_high"].cspread, points["ff_rc_high"].vdd) == (1.2, 1.2, 0.735)


def test_environment_carries_the_point_and_drops_signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/elsewhere/header.spice")
    point = crossings.CROSSINGS[1].point()
    environ = crossings.environment(point, tmp_path)
    assert "SIGNOFF_HEADER" not in environ
    assert (environ["SIGNOFF_PROCESS"], environ["SIGNOFF_TEMP"], environ["SIGNOFF_VDD"]) == ("ff", "125", "0.665")
    assert environ["SIGNOFF_DIR"] == str(tmp_path)


def test_document_lists_runs_that_are_not_recorded():
    entry = {"block": "buf", "crossing": "ss_cold", "result": "miss", "reason": "outside the budget: rise_ps",
             "figures": {"rise_ps": 21.0, "fall_ps": 15.0}, "cpu_s": 2.0, "commit": "abc1234",
             "folder": "build/work/blocks/crossings/ss_cold/buf", "notes": []}
    text = crossings.render({"buf|ss_cold": entry})
    assert "rise_ps 21 (<= 20), fall_ps 15 (<= 20)" in text
    assert "* buf at ss_cold: miss" in text
    assert "pfd at ss_cold" in text.split("not recorded")[1]


def test_preset_count_is_read_from_the_logic_parameters():
    text = "localparam int PRESET_SETTLE_SCKC                   = 256;\n" \
           "localparam int PRESET_SETTLE_REF                    = 940;\n"
    assert crossings.preset_count_ns(text) == pytest.approx(3760.0)
    assert crossings.preset_count_ns() == crossings.PRESET_COUNT_NS


@pytest.mark.parametrize("text", ["localparam int PRESET_SETTLE_SCKC = 256;\n",
                                  "localparam int PRESET_SETTLE_REF = 940;\nlocalparam int PRESET_SETTLE_REF = 94;\n",
                                  "localparam int PRESET_SETTLE_REF = x;\n"])
def test_preset_count_missing_or_doubled_fails(text):
    with pytest.raises(ValueError):
        crossings.preset_count_ns(text)


def test_block_keys_select_the_pump_without_a_comma():
    keys = [job.key for job in crossings.JOBS]
    assert "bias_cp" in keys and all("," not in key and " " not in key for key in keys)


def lpf_entry(crossing, settle, error):
    return {"block": "lpf", "crossing": crossing, "result": "pass", "reason": "",
            "figures": {"preset_settle_ns": settle, "preset_error_mv": error, "release_step_mv": 0.01},
            "cpu_s": 6.0, "commit": "abc1234", "folder": f"build/work/blocks/crossings/{crossing}/lpf", "notes": []}


def test_preset_table_compares_settling_with_the_count():
    text = crossings.render({"lpf|ss_cold": lpf_entry("ss_cold", 1880.0, 0.7),
                             "lpf|ss_rc_low": lpf_entry("ss_rc_low", float("nan"), 3.1)},
                            {"ss": lpf_entry("ss", 1400.0, 0.8)})
    section = text.split("4 Preset settling")[1]
    assert f"{crossings.PRESET_COUNT_NS / 1880.0:.2f}" in section
    assert "not settled" in section and "3.10" in section
    assert section.index("ss_cold") < section.index("ss_rc_low") < section.index("* - ss\n")
