#!/usr/bin/env python3
# ==========================================================================================
# rtl.py  logic benches in Icarus and cocotb
# ==========================================================================================
"""Sign-off bench rtl: python3 bench/rtl.py [--case NAME]."""

import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.spicelib import child_cpu_seconds  # noqa: E402

RTL = ROOT / "rtl"
RESET_BENCH = ROOT / "tb" / "reset" / "tb_reset.sv"
LOOP_BENCH = ROOT / "tb" / "loop"
MAPPER_CHECK = ROOT / "tb" / "mapper" / "run.py"
RESET_OUTPUTS = ("RDATA", "EN", "SEN", "SRSTB", "VCOEN", "BAND", "DIVSEL", "PRE", "GEAR", "CPEN",
                 "DIVRSTB", "WCK", "LOCK", "LOL", "ERR")
TOOLS = ("iverilog", "vvp")


class BenchError(RuntimeError):
    """A simulation that could not run or a results file that can't be read."""


# ------------------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------------------

def run_folder():
    """signoff's folder, else a new one of this run's own, since several runs can share a tree."""
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "rtl"
    base = ROOT / "build" / "work" / "rtl"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run_", dir=base))


def sources():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return files



# ------------------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------------------

def parse_reset(path):
    """Per-output unknown counts from the reset test's results file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"reset results missing: {error}") from error
    values = {}
    unknown = {}
    for line in lines:
        fields = line.split()
        if fields == ["end"]:
            values["end"] = True
            continue
        try:
            if len(fields) == 3 and fields[0] == "unknown":
                unknown[fields[1]] = int(fields[2])
            elif len(fields) == 2:
                values[fields[0]] = int(fields[1])
            else:
                raise ValueError(line)
        except ValueError as error:
            raise BenchError(f"unreadable line in {path}: {line!r}") from error
    missing = [name for name in RESET_OUTPUTS if name not in unknown]
    if missing or not values.get("end") or values.get("samples", 0) <= 0:
        raise BenchError(f"reset results {path} are incomplete (outputs missing: {missing})")
    for key in ("reset_cycles", "release_cycles"):
        if key not in values:
            raise BenchError(f"reset results {path} give no {key}")
    return values, unknown


def run_reset(folder, files):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    results = folder / "reset_results.txt"
    results.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "tb_reset", "-o", str(binary),
                       str(RESET_BENCH)] + [str(path) for path in files]
    for command in (compile_command, ["vvp", "-n", str(binary), f"+results={results}"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{Path(command[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed ({done.returncode}): {done.stderr.strip()[-400:]}")
    return parse_reset(results)


# ------------------------------------------------------------------------------------------
# Loop cases in cocotb
# ------------------------------------------------------------------------------------------

def parse_loop(path, xml_path, cases):
    """Outcome of each case from the bench's own records, checked against cocotb's."""
    try:
        entries = [json.loads(line) for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"loop results unreadable: {error}") from error
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cocotb results unreadable: {error}") from error
    failed_in_xml = set()
    ran_in_xml = set()
    for testcase in tree.iter("testcase"):
        name = testcase.get("name", "")
        ran_in_xml.add(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed_in_xml.add(name)

    outcomes = {}
    for entry in entries:
        try:
            outcomes[entry["case"]] = entry
        except (KeyError, TypeError) as error:
            raise BenchError(f"loop results {path} hold a garbled entry") from error
    errors = []
    for name in cases:
        entry = outcomes.get(name)
        if entry is None or name not in ran_in_xml:
            errors.append(f"case {name} has no result (the simulation stopped early)")
        elif entry.get("error"):
            errors.append(f"case {name} could not run: {entry['error'].strip()}")
        elif not isinstance(entry.get("misses"), list) or not isinstance(entry.get("figures"), dict):
            errors.append(f"case {name} has a garbled record")
        elif (name in failed_in_xml) != bool(entry["misses"]):
            errors.append(f"case {name}: cocotb and the bench's record disagree")
    return {name: outcomes[name] for name in cases if name in outcomes}, errors


def run_loop(folder, files, cases):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "loop_results.jsonl"
    xml_path = folder / "loop_results.xml"
    results.unlink(missing_ok=True)
    xml_path.unlink(missing_ok=True)
    inherited = [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    python_path = inherited + [str(LOOP_BENCH), str(ROOT)]
    environment = {"PYTHONPATH": os.pathsep.join(python_path),
                   "RTL_BENCH_RESULTS": str(results),
                   "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, includes=[RTL], hdl_toplevel="pll_ctrl", build_dir=folder / "sim",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module="test_loop", hdl_toplevel="pll_ctrl", build_dir=folder / "sim",
                    test_dir=folder, extra_env=environment, results_xml=str(xml_path),
                    testcase=list(cases), timescale=("1ps", "1ps"), log_file=folder / "loop.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"cocotb run failed: {error} (see {folder})") from error
    return parse_loop(results, xml_path, cases)


def case_line(name, entry):
    figures = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in entry.get("figures", {}).items())
    if entry.get("misses"):
        return f"case {name}: FAIL: {'; '.join(entry['misses'])} [{figures}]"
    return f"case {name}: pass [{figures}]"


# ------------------------------------------------------------------------------------------
# Mapper check
# ------------------------------------------------------------------------------------------

def run_mapper(folder):
    if not MAPPER_CHECK.is_file():
        raise BenchError(f"the mapper check {MAPPER_CHECK.relative_to(ROOT)} is missing")
    specification = importlib.util.spec_from_file_location("mapper_check", MAPPER_CHECK)
    module = importlib.util.module_from_spec(specification)
    folder.mkdir(parents=True, exist_ok=True)

    # The simulator writes its log straight to file descriptor 1, so that descriptor is
    # pointed at a log file to keep the bench's own output to its figures.
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(folder / "mapper.log", "w") as log:
            os.dup2(log.fileno(), 1)
            specification.loader.exec_module(module)
            tests, failures = module.run(folder)
    except Exception as error:
        raise BenchError(f"the mapper check could not run: {error}") from error
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
    if not isinstance(tests, int) or not isinstance(failures, int) or tests <= 0:
        raise BenchError(f"the mapper check returned {tests!r} tests and {failures!r} failures")
    return tests, failures


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--case", help="run one loop case alone and exit non-zero if it fails")
    arguments = parser.parse_args(argv)
    started = time.process_time()

    sys.path.insert(0, str(LOOP_BENCH))
    from points import CASES

    if arguments.case and arguments.case not in CASES:
        print(f"no case {arguments.case!r}; the cases are {', '.join(CASES)}", file=sys.stderr)
        return 2
    folder = run_folder()

    try:
        files = sources()
        if arguments.case:
            outcomes, errors = run_loop(folder / arguments.case, files, [arguments.case])
            if errors:
                raise BenchError("; ".join(errors))
            outcome = outcomes[arguments.case]
            print(case_line(arguments.case, outcome), flush=True)
            return 1 if outcome["misses"] else 0

        values, unknown = run_reset(folder / "reset", files)
        print(f"reset test: {values['reset_cycles']} REF cycles in reset and "
              f"{values['release_cycles']} after release, REF running and then absent, "
              f"every output sampled once a REF cycle", flush=True)
        for name in RESET_OUTPUTS:
            if unknown[name]:
                print(f"reset: {name} unknown in {unknown[name]} samples", flush=True)

        outcomes, errors = run_loop(folder / "loop", files, CASES)
        for name in CASES:
            if name in outcomes and not outcomes[name].get("error"):
                print(case_line(name, outcomes[name]), flush=True)
        if errors:
            raise BenchError("; ".join(errors))

        mapper_tests, mapper_failures = run_mapper(folder / "mapper")
        print(f"mapper check: {mapper_tests} tests, {mapper_failures} failed", flush=True)
    except BenchError as error:
        print(f"rtl bench failed: {error} (run folder {folder})", file=sys.stderr)
        return 1

    failures = sum(1 for entry in outcomes.values() if entry["misses"]) + mapper_failures
    print(f"failures = {failures}")
    print(f"reset_x_outputs = {sum(1 for name in RESET_OUTPUTS if unknown[name])}")
    print(f"bench_cpu_s = {time.process_time() - started + child_cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
