#!/usr/bin/env python3
# ==========================================================================================
# crossings.py  block benches at the crossings of the ranges
# ==========================================================================================
"""Crossing runs: python3 bench/crossings.py [--blocks pfd,div2] [--crossings ss_cold] [--corners] [--render].

Every run is kept in the results file, and doc/crossings.rst is written from all of them.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import spicelib  # noqa: E402
from model import plan  # noqa: E402

FOLDER = spicelib.ROOT / "build" / "work" / "blocks" / "crossings"
RESULTS = FOLDER / "results.json"
CORNER_RESULTS = FOLDER / "corners.json"
DOCUMENT = spicelib.ROOT / "doc" / "crossings.rst"
LOW_SUPPLY = 0.665
TAIL_LINES = 4
PARAMETERS = spicelib.ROOT / "rtl" / "pll_ctrl_params.svh"

# The preset's share of the VCTRL half-window, from the architecture, section 3.
PRESET_ERROR_MV = 6.0


def preset_count_ns(text=None):
    """The sequencer's preset settling time, PRESET_SETTLE_REF reference cycles, in ns."""
    text = PARAMETERS.read_text() if text is None else text
    found = re.findall(r"(?m)^\s*localparam\s+int\s+PRESET_SETTLE_REF\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of PRESET_SETTLE_REF in the logic parameters")
    return int(found[0]) * 1e9 / plan.FREF_HZ


PRESET_COUNT_NS = preset_count_ns()


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    temp: float = None
    vdd: float = None
    spread: float = None

    def point(self):
        return spicelib.corner(self.corner, temp=self.temp, vdd=self.vdd, rspread=self.spread, cspread=self.spread)


@dataclasses.dataclass(frozen=True)
class Budget:
    figure: str
    low: float = -math.inf
    high: float = math.inf

    def judge(self, value):
        return self.low <= value <= self.high

    def text(self):
        if math.isinf(self.low) and math.isinf(self.high):
            return "shown"
        if math.isinf(self.low):
            return f"<= {self.high:g}"
        if math.isinf(self.high):
            return f">= {self.low:g}"
        return f"{self.low:g} to {self.high:g}"


@dataclasses.dataclass(frozen=True)
class Job:
    block: str
    script: str
    options: tuple
    budgets: tuple
    cells: tuple

    @property
    def key(self):
        return self.block.replace(", ", "_")


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------
CROSSINGS = (
    Crossing("ss_cold", "slow and cold", "ss", temp=-40, vdd=LOW_SUPPLY),
    Crossing("ff_hot_low", "fast and hot at low supply", "ff", temp=125, vdd=LOW_SUPPLY),
    Crossing("ss_rc_low", "slow transistors, R and C at 0.8", "ss", spread=0.8),
    Crossing("ff_rc_high", "fast transistors, R and C at 1.2", "ff", spread=1.2),
)

# The preset table also takes the lpf at the locked corners, since ss at 125 C is its slowest.
CORNERS = (
    Crossing("ss", "locked slow corner", "ss"),
    Crossing("ff", "locked fast corner", "ff"),
)

# The budgets are the first budgets of the blocks. Where a bench judges more than it
# prints, its exit code decides as well.
JOBS = (
    Job("pfd", "bench/blocks/pfd.py", (),
        (Budget("dead_zone_ps", high=0.0), Budget("swing_min_frac", low=0.9), Budget("reset_pulse_ps")),
        ("pfd",)),
    Job("buf", "bench/blocks/buf.py", (),
        (Budget("rise_ps", high=20.0), Budget("fall_ps", high=20.0)), ("buf",)),
    Job("div2", "bench/blocks/div2.py", ("--steps", "1,8.5"), (Budget("fmax_ghz", low=8.5),), ("div2",)),
    Job("pdiv", "bench/blocks/pdiv.py", ("--steps", "4.3"),
        (Budget("fmax_ghz_p7", low=4.3), Budget("fmax_ghz_p12", low=4.3)), ("pdiv",)),
    Job("win", "bench/blocks/win.py", ("--seeds", "0"),
        (Budget("trip_lo_mv", low=-16.0, high=16.0), Budget("trip_hi_mv", low=-16.0, high=16.0)), ("win",)),
    Job("vco", "bench/ring.py", ("--codes", "0,31"),
        (Budget("fmin_ghz", high=3.5), Budget("fmax_ghz", low=6.0), Budget("duty_min", low=0.45),
         Budget("duty_max", high=0.55)), ("bias", "ldo", "vco", "lsh", "div2", "buf")),
    Job("lsh", "bench/blocks/lsh.py", (),
        (Budget("vco_stopped_clock_ua"), Budget("vco_rail_ns")), ("lsh", "vco", "ldo", "bias")),
    Job("sdiv8", "bench/blocks/sdiv8.py", (), (Budget("ratio", low=8.0, high=8.0), Budget("fmax_ghz", low=4.0)),
        ("sdiv8",)),
    Job("bias, cp", "bench/blocks/cp.py", (),
        (Budget("icp_up_ua"), Budget("mismatch_pct_max", high=5.0), Budget("gear_ratio")), ("bias", "cp")),
    Job("lpf", "bench/blocks/lpf.py", (),
        (Budget("preset_settle_ns", high=PRESET_COUNT_NS), Budget("preset_error_mv", low=-PRESET_ERROR_MV,
                                                                    high=PRESET_ERROR_MV),
         Budget("release_step_mv")), ("bias", "lpf")),
    Job("ldo", "bench/blocks/ldo.py", (),
        (Budget("dropout_mv", high=120.0), Budget("bw_mhz", low=100.0), Budget("noise_nv_rthz_max", high=3.5)),
        ("bias", "ldo")),
    Job("sensor", "bench/sensor.py", (), (Budget("nr", low=plan.NR_RANGE[0], high=plan.NR_RANGE[1]),),
        ("sring_ctl", "sring_ref", "lsh", "sdiv8", "sldo", "bias", "win")),
)

# Causes of misses found by hand from the run folders, shown under the misses they explain.
CAUSES = {
    "lpf|ss_rc_low": "The preset buffer settles 3.1 mV above VPRESET. With rspread 0.8 the bias current "
                     "is higher, so the VSG of the PMOS mirror diodes rises while the drop across Rlp stays "
                     "the same. The diode Nlp then runs at 268 mV VSD against 234 mV at the output mirrors "
                     "(operating point of the buffer, matched within 1 mV at rspread 1.2). The error is "
                     "within the 6 mV preset share but outside the bench's 1 mV band.",
    "ldo|ff_hot_low": "The gate driver is not turned off at ff 125 C. With EN high and no load the "
                      "amplifier output amp stays at 0.22 V, the rvt driver still conducts and the pass gate "
                      "stops at 0.56 V, so VREG sits at 0.564 V, 137 mV above VREF. With EN low amp rises to "
                      "0.30 V, because Nampoff (2 fins) loses to the leakage of the slvt mirror load, and VREG "
                      "rises to 0.64 V with 415 uA from VDD (off_ua), so the regulator does not switch off "
                      "either. At the 0.5 mA ring load the loop has 25 dB of gain and 75 MHz of bandwidth.",
    "ldo|ss_rc_low": "At no load the error amplifier's output cannot fall below about 0.26 V (node tc at "
                     "0.15 V), where the rvt gate driver still conducts at 125 C. The pass gate stops at "
                     "0.55 V and the pass device carries more than the minimum load, so VREG is 14 mV "
                     "high at no load and 12 mV high at 0.02 mA.",
    "ldo|ff_rc_high": "The start-up hold is not released. Nlref is a fixed device while Nlive follows the "
                      "bias current, which is 1.5 times lower with rspread 1.2, so at ff -40 C the node "
                      "dead sits at 0.39 V (0.07 V with rspread 0.8) and Nhold loads the amplifier output. "
                      "The noise at 1 MHz is 1.3 nV/rtHz with rspread 0.8 and 17 to 24 nV/rtHz with "
                      "rspread 1.2, whatever the cspread.",
}

_FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def figures_of(text):
    """Every 'name = number' line of a bench's output, the last value of each name."""
    return {name: float(value) for name, value in _FIGURE.findall(text)}


def verdict(returncode, figures, budgets):
    """pass, miss (a budget or the bench's own check) or fail (no figure to judge)."""
    missing = [budget.figure for budget in budgets if budget.figure not in figures
               or math.isnan(figures[budget.figure])]
    if missing:
        return "fail", f"no figure {', '.join(missing)}"
    outside = [budget.figure for budget in budgets if not budget.judge(figures[budget.figure])]
    if outside:
        return "miss", f"outside the budget: {', '.join(outside)}"
    if returncode != 0:
        return "miss", f"bench exit code {returncode}"
    return "pass", ""


def environment(point, folder):
    """The point handed over as signoff hands it, so every bench takes it without an option."""
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return environ | {"SIGNOFF_CORNER": point.process, "SIGNOFF_PROCESS": point.process,
                      "SIGNOFF_VDD": f"{point.vdd:g}", "SIGNOFF_TEMP": f"{point.temp:g}",
                      "SIGNOFF_RSPREAD": f"{point.rspread:g}", "SIGNOFF_CSPREAD": f"{point.cspread:g}",
                      "SIGNOFF_DIR": str(folder)}


def commit_of(job):
    """HEAD, marked when a file the run reads differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spicelib.ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    paths = [job.script, "bench/spicelib.py", "bench/decks"] + [f"netlist/{cell}.sp" for cell in job.cells]
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=spicelib.ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + ("+" if changed else "")


def run(job, crossing):
    point = crossing.point()
    folder = FOLDER / crossing.name / job.key
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([sys.executable, job.script, *job.options], cwd=spicelib.ROOT,
                          env=environment(point, folder), capture_output=True, text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "output.txt").write_text(done.stdout + done.stderr)
    figures = figures_of(done.stdout)
    result, reason = verdict(done.returncode, figures, job.budgets)
    notes = [line.strip() for line in done.stderr.split("\n") if line.strip()][-TAIL_LINES:]
    return {"block": job.block, "crossing": crossing.name, "result": result, "reason": reason,
            "figures": {budget.figure: figures.get(budget.figure) for budget in job.budgets},
            "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
            "commit": commit_of(job), "folder": str(folder.relative_to(spicelib.ROOT)), "notes": notes}


# ------------------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------------------

def figure_text(job, figures):
    parts = []
    for budget in job.budgets:
        value = figures.get(budget.figure)
        shown = "none" if value is None or math.isnan(value) else f"{value:.4g}"
        parts.append(f"{budget.figure} {shown} ({budget.text()})")
    return ", ".join(parts)


def table(rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def render(results, corner_runs=None):
    jobs = {job.block: job for job in JOBS}
    lines = [".. generated by bench/crossings.py (make crossings) from its recorded runs, do not edit", "",
             "==========================", "ammratioring crossing runs", "==========================", "",
             "1 Points", "========", "",
             "Each block's shortest bench is run once at the crossings that the specification's ranges "
             "allow, outside CI. Every figure comes from the schematic netlists with the ASAP7 BSIM-CMG "
             "models in ngspice. The table gives the points.", ""]
    rows = [["Crossing", "Meaning", "Process", "Temperature (C)", "VDD (V)", "rspread, cspread"]]
    for crossing in CROSSINGS:
        point = crossing.point()
        rows.append([crossing.name, crossing.title, point.process, f"{point.temp:g}", f"{point.vdd:g}",
                     f"{point.rspread:g}, {point.cspread:g}"])
    lines += table(rows, (14, 30, 10, 14, 10, 14))
    lines += ["", "2 Results", "=========", "",
              "A run passes when every listed figure is within its budget and the bench's own checks pass. "
              "A run whose bench printed no figure to judge is a failure. The table gives every recorded run, "
              "with its CPU time and the commit it ran on (marked + where the bench or its netlists had "
              "uncommitted changes).", ""]
    rows = [["Block", "Crossing", "Figures (budget)", "Result", "CPU (s)", "Commit"]]
    order = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    ranked = sorted(results.values(), key=lambda entry: ([job.block for job in JOBS].index(entry["block"]),
                                                         order[entry["crossing"]]))
    for entry in ranked:
        rows.append([entry["block"], entry["crossing"], figure_text(jobs[entry["block"]], entry["figures"]),
                     entry["result"], f"{entry['cpu_s']:.0f}", entry["commit"]])
    lines += table(rows, (8, 10, 52, 6, 6, 8))
    not_run = [f"{job.block} at {crossing.name}" for job in JOBS for crossing in CROSSINGS
               if f"{job.block}|{crossing.name}" not in results]
    misses = [entry for entry in ranked if entry["result"] != "pass"]
    lines += ["", "3 Misses", "========", ""]
    if misses:
        lines += ["The runs below missed their budget or failed. The deck and the bench output are in the "
                  "run folder.", ""]
        for entry in misses:
            detail = "; ".join([entry["reason"]] + entry["notes"])
            lines.append(f"* {entry['block']} at {entry['crossing']}: {entry['result']}, {detail} "
                         f"(``{entry['folder']}``).")
            cause = CAUSES.get(f"{entry['block']}|{entry['crossing']}")
            if cause:
                lines += ["", f"  {cause}", ""]
    else:
        lines.append("No recorded run missed its budget.")
    if not_run:
        lines += ["", "These runs are not recorded: " + ", ".join(not_run) + "."]
    corners = [corner_runs[name] for name in sorted(corner_runs or {})]
    lines += preset_section([entry for entry in ranked if entry["block"] == "lpf"] + corners)
    return "\n".join(lines) + "\n"


def preset_section(entries):
    """The lpf runs' preset settling from VCTRL = 0 against the sequencer's count."""
    lines = ["", "4 Preset settling", "=================", "",
             "From reset the calibrator holds PRE for PRESET_SETTLE_SCKC sensor-clock periods, and after a "
             "released loop the sequencer holds it for PRESET_SETTLE_REF reference cycles. Both come to "
             f"{PRESET_COUNT_NS:.0f} ns, the first at the fastest sensor clock. "
             "The lpf bench starts with the filter at 0 V and measures the time until VCTRL and C1 stay within "
             "1 mV of VPRESET. The table compares the two for every recorded lpf run, at the crossings and at "
             "the locked ss and ff corners.", ""]
    rows = [["Point", "cspread", "Settling (ns)", "Preset error (mV)", "Count over settling"]]
    points = {crossing.name: crossing.point() for crossing in CROSSINGS + CORNERS}
    for entry in entries:
        settle = entry["figures"].get("preset_settle_ns")
        error = entry["figures"].get("preset_error_mv")
        settled = settle is not None and not math.isnan(settle) and settle > 0
        rows.append([entry["crossing"], f"{points[entry['crossing']].cspread:g}",
                     f"{settle:.0f}" if settled else "not settled", "none" if error is None else f"{error:.2f}",
                     f"{PRESET_COUNT_NS / settle:.2f}" if settled else "none"])
    return lines + table(rows, (14, 10, 14, 16, 16))


def load(path=RESULTS):
    return json.loads(path.read_text()) if path.exists() else {}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", help="blocks to run, comma separated, bias_cp for the pump (all by default)")
    parser.add_argument("--crossings", help="crossings to run, comma separated (all by default)")
    parser.add_argument("--render", action="store_true", help="write the document from the recorded runs only")
    parser.add_argument("--corners", action="store_true", help="run only the lpf, at the locked ss and ff corners")
    arguments = parser.parse_args()
    blocks = [job.key for job in JOBS]
    names = [crossing.name for crossing in CROSSINGS]
    chosen_blocks = arguments.blocks.split(",") if arguments.blocks else blocks
    chosen_crossings = arguments.crossings.split(",") if arguments.crossings else names
    unknown = [name for name in chosen_blocks if name not in blocks] + \
        [name for name in chosen_crossings if name not in names]
    if unknown:
        print(f"crossings: unknown {', '.join(unknown)}", file=sys.stderr)
        return 2

    results = load()
    FOLDER.mkdir(parents=True, exist_ok=True)
    failed = False
    if not arguments.render and not arguments.corners:
        for job in JOBS:
            if job.key not in chosen_blocks:
                continue
            for crossing in CROSSINGS:
                if crossing.name not in chosen_crossings:
                    continue
                entry = run(job, crossing)
                # Read the record again before writing, since another crossing run may have added to it.
                results = load() | {f"{job.block}|{crossing.name}": entry}
                RESULTS.write_text(json.dumps(results, indent=1))
                failed |= entry["result"] != "pass"
                print(f"{job.block:9s} {crossing.name:11s} {entry['result']:5s} {entry['cpu_s']:6.0f} s  "
                      f"{figure_text(job, entry['figures'])} {entry['reason']}", flush=True)
    if arguments.corners and not arguments.render:
        job = next(job for job in JOBS if job.block == "lpf")
        for crossing in CORNERS:
            entry = run(job, crossing)
            CORNER_RESULTS.write_text(json.dumps(load(CORNER_RESULTS) | {crossing.name: entry}, indent=1))
            failed |= entry["result"] != "pass"
            print(f"{job.block:9s} {crossing.name:11s} {entry['result']:5s} {entry['cpu_s']:6.0f} s  "
                  f"{figure_text(job, entry['figures'])} {entry['reason']}", flush=True)
    DOCUMENT.write_text(render(load(), load(CORNER_RESULTS)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
