# ==========================================================================================
# test_lock_band.py  preset log parser, worst start and lock-band table
# ==========================================================================================
import math
from pathlib import Path

import pytest

from bench import lock_band, spicelib
from model import plan, sampled

CASES = Path(__file__).resolve().parent / "cases" / "lock_band"
KNOWN_CODES = {14: 21, 16: 17, 18: 14, 20: 11, 22: 9, 24: 7}
KNOWN_IDEALS = {14: 22, 16: 17, 18: 14, 20: 11, 22: 9, 24: 6}


def tt27():
    return spicelib.corner("tt", temp=27)


def run(lock_ns, codes=(5,), error=False, locked=True):
    return sampled.Acquisition(lock_ns=lock_ns, codes=tuple(codes), error=error, vctrl=0.45, locked=locked)


# ------------------------------------------------------------------------------------------
# Preset log
# ------------------------------------------------------------------------------------------

def test_known_log_gives_every_code():
    found = lock_band.parse_preset((CASES / "preset_known.log").read_text(), tt27())
    assert found["codes"] == KNOWN_CODES
    assert found["ideals"] == KNOWN_IDEALS
    assert found["cpu_s"] == pytest.approx(158.066)


@pytest.mark.parametrize("name, message", [
    ("preset_missing.log", "ideal_n20"),
    ("preset_garbled.log", "garbled"),
    ("preset_fraction.log", "garbled"),
    ("preset_outside.log", "garbled"),
    ("preset_unfinished.log", "bench_cpu_s"),
    ("preset_failed.log", "failed"),
    ("preset_other_point.log", "expected"),
    ("preset_twice.log", "two values"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(lock_band.LockBandError, match=message):
        lock_band.parse_preset((CASES / name).read_text(), tt27())


def test_empty_log_fails():
    with pytest.raises(lock_band.LockBandError):
        lock_band.parse_preset("", tt27())


def test_signoff_folder_naming():
    path = lock_band.signoff_log(CASES / "signoff", tt27())
    assert path == CASES / "signoff" / "preset" / "tt_temp_27" / "command.log"
    assert path.is_file()
    cold = lock_band.signoff_log("spec", spicelib.corner("ss", temp=-40))
    assert cold == Path("spec") / "preset" / "ss_temp_-40" / "command.log"


def test_missing_signoff_log_fails():
    with pytest.raises(lock_band.LockBandError, match="no preset log"):
        lock_band.preset_from_signoff(CASES / "signoff", spicelib.corner("ss", temp=-40))


# ------------------------------------------------------------------------------------------
# Row limit
# ------------------------------------------------------------------------------------------

def test_limit_from_the_locked_row():
    assert lock_band.lock_limit_ns() == 1200.0


@pytest.mark.parametrize("text", [
    "",
    '[[spec]]\nname = "lock_time"\nfigure = "model.bw_min_mhz"\nmax = 1200\n',
    '[[spec]]\nfigure = "model.lock_ns"\nmax = 1200\n[[spec]]\nfigure = "model.lock_ns"\nmax = 900\n',
    '[[spec]]\nfigure = "model.lock_ns"\nmin = 1200\n',
])
def test_limit_without_one_row_fails(text):
    with pytest.raises(lock_band.LockBandError):
        lock_band.lock_limit_ns(text)


def test_meets_at_and_past_the_limit():
    assert lock_band.meets(1200.0, 1200.0)
    assert not lock_band.meets(1200.5, 1200.0)
    assert not lock_band.meets(math.inf, 1200.0)


# ------------------------------------------------------------------------------------------
# Worst start and band step
# ------------------------------------------------------------------------------------------

def test_worst_start_in_both_orders():
    runs = [(-0.9, run(480.0)), (0.9, run(760.0))]
    assert lock_band.worst_start(runs)[0] == 0.9
    assert lock_band.worst_start(runs[::-1])[0] == 0.9


def test_err_and_unlocked_runs_are_worst():
    for bad in (run(math.inf, codes=(5, 6), error=True), run(math.inf, locked=False), run(400.0, error=True)):
        runs = [(0.0, run(1100.0)), (0.45, bad)]
        assert lock_band.worst_start(runs)[0] == 0.45
        assert lock_band.worst_start(runs[::-1])[0] == 0.45
        assert lock_band.lock_value(bad) == math.inf


def test_worst_start_tie_keeps_the_first():
    assert lock_band.worst_start([(-0.9, run(600.0)), (0.9, run(600.0))])[0] == -0.9


def test_worst_start_refuses_nothing_and_nan():
    with pytest.raises(lock_band.LockBandError):
        lock_band.worst_start([])
    with pytest.raises(lock_band.LockBandError):
        lock_band.worst_start([(0.0, run(500.0)), (0.9, run(math.nan))])


def test_step_text():
    assert lock_band.step_text(5, [run(500.0), run(520.0)]) == "none"
    assert lock_band.step_text(5, [run(900.0, codes=(5, 4))] * 2) == "to 4"
    assert lock_band.step_text(5, [run(math.inf, error=True)]) == "ERR"
    assert lock_band.step_text(5, [run(math.inf, codes=(5, 6), error=True)]) == "to 6, ERR"
    mixed = [run(500.0), run(900.0, codes=(5, 6)), run(910.0, codes=(5, 6))]
    assert lock_band.step_text(5, mixed) == "none (1 of 3); to 6 (2 of 3)"


def test_step_text_refuses_another_start():
    with pytest.raises(lock_band.LockBandError, match="started at code 6"):
        lock_band.step_text(5, [run(500.0, codes=(6,))])


def test_lock_rows_from_the_model():
    """The nominal tt model locks from its own ideal code without a step and steps from a code
    far off it; both answers follow from the bank's 3:1 span over 32 codes."""
    parameters = sampled.nominal("tt", 27)
    ideal = sampled.codes_in_use(parameters, 20)[1]
    codes = dict.fromkeys(plan.N_VALUES, ideal)
    rows = lock_band.lock_rows(parameters, codes, 1200.0, phases=(0.0,))
    assert rows[20]["status"] == "ok" and rows[20]["step"] == "none"
    assert rows[20]["model_ideal"] == ideal and rows[20]["meets"]
    assert rows[20]["lock_ns"] == sampled.acquire(parameters, 20, ideal, 0.0).lock_ns
    assert 0.0 < rows[20]["lock_ns"] <= 1200.0
    assert rows[14]["step"] != "none"


# ------------------------------------------------------------------------------------------
# One point with the model's blocks replaced by the plan's values
# ------------------------------------------------------------------------------------------

@pytest.fixture
def folders(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_band, "FOLDER", tmp_path / "work")
    monkeypatch.setattr(lock_band.model_bench, "characterise_blocks",
                        lambda point, folder: (sampled.nominal(point.name, point.temp), 1e-3))
    return tmp_path


def test_point_from_signoff(folders):
    rows = lock_band.run_point(tt27(), CASES / "signoff", 1200.0)
    assert [row["n"] for row in rows] == list(plan.N_VALUES)
    assert all(row["status"] == "ok" for row in rows)
    assert {row["n"]: row["chosen"] for row in rows} == KNOWN_CODES
    assert {row["n"]: row["ideal"] for row in rows} == KNOWN_IDEALS
    assert rows[0]["preset_cpu_s"] == pytest.approx(158.066)


def test_failed_preset_keeps_every_row(folders):
    rows = lock_band.run_point(spicelib.corner("ss", temp=-40), CASES / "signoff", 1200.0)
    assert len(rows) == len(plan.N_VALUES)
    assert all(row["status"] == "failed" and "no preset log" in row["reason"] for row in rows)


def test_point_from_the_bench(folders, monkeypatch):
    script = folders / "bench.py"
    script.write_text("import os, sys\n"
                      "assert sys.argv[1:] == ['--corner', 'tt', '--temp', '27', '--seeds', 'none', '--no-supply']\n"
                      "assert os.environ['SIGNOFF_DIR'].endswith('tt_27C/preset')\n"
                      f"print(open({str(CASES / 'preset_known.log')!r}).read())\n")
    monkeypatch.setattr(lock_band, "PRESET_BENCH", script)
    rows = lock_band.run_point(tt27(), None, 1200.0)
    assert all(row["status"] == "ok" for row in rows), rows[0].get("reason")
    assert {row["n"]: row["chosen"] for row in rows} == KNOWN_CODES
    assert (folders / "work" / "tt_27C" / "preset" / "preset.log").is_file()


def test_failed_bench_keeps_every_row(folders, monkeypatch):
    script = folders / "bench.py"
    script.write_text("import sys\nprint('code_n14 = 3')\nprint('no sensor count', file=sys.stderr)\nsys.exit(1)\n")
    monkeypatch.setattr(lock_band, "PRESET_BENCH", script)
    rows = lock_band.run_point(tt27(), None, 1200.0)
    assert len(rows) == len(plan.N_VALUES)
    assert all(row["status"] == "failed" and "exit code 1: no sensor count" in row["reason"] for row in rows)


def test_failed_model_keeps_the_codes(folders, monkeypatch):
    def broken(point, folder):
        raise spicelib.SimulationError("ngspice failed")
    monkeypatch.setattr(lock_band.model_bench, "characterise_blocks", broken)
    rows = lock_band.run_point(tt27(), CASES / "signoff", 1200.0)
    assert all(row["status"] == "failed" and "ngspice failed" in row["reason"] for row in rows)
    assert {row["n"]: row["chosen"] for row in rows} == KNOWN_CODES


# ------------------------------------------------------------------------------------------
# Table file and document
# ------------------------------------------------------------------------------------------

def test_table_round_trip_and_render(folders):
    good = lock_band.run_point(tt27(), CASES / "signoff", 1200.0)
    bad = lock_band.run_point(spicelib.corner("ss", temp=-40), CASES / "signoff", 1200.0)
    path = folders / "table.csv"
    lock_band.write_table(bad, path)
    lock_band.write_table(good, path)
    rows = lock_band.read_table(path)
    assert [row["point"] for row in rows] == ["tt_27C"] * 6 + ["ss_-40C"] * 6
    assert [row["chosen"] for row in rows[:6]] == [KNOWN_CODES[n] for n in plan.N_VALUES]
    assert rows[0]["lock_ns"] == pytest.approx(good[0]["lock_ns"], rel=1e-5)
    assert rows[6]["status"] == "failed" and rows[6]["chosen"] is None

    text = lock_band.render(rows)
    assert "generated by bench/lock_band.py" in text
    assert "* - ss -40C\n     - 14\n     - \n     - \n     - failed" in text
    assert "Not recorded: tt -40C, tt 125C, ss 27C, ss 125C, ff -40C, ff 27C, ff 125C." in text


@pytest.mark.parametrize("name, message", [
    ("table_bad_number.csv", "line 2"),
    ("table_bad_meets.csv", "meets"),
    ("table_missing_column.csv", "columns"),
    ("table_short_line.csv", "cells expected"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(lock_band.LockBandError, match=message):
        lock_band.read_table(CASES / name)


def test_unknown_point_fails():
    with pytest.raises(lock_band.LockBandError, match="no point tt_25C"):
        lock_band.chosen_points(["tt_25C"])
