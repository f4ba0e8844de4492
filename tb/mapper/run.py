# ==========================================================================================
# run.py  build and run the mapper testbench in Icarus
# ==========================================================================================
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl"
SOURCES = (RTL / "mapper.sv", RTL / "band_lookup.sv", HERE / "mapper_chain.sv")


def run(build_dir):
    """Builds and runs the cases; returns (tests, failures). A run that can't finish, or
    leaves no readable results, raises RuntimeError."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "mapper_results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=list(SOURCES), includes=[RTL], hdl_toplevel="mapper_chain",
                     build_dir=build_dir, always=True, build_args=["-Wall"],
                     timescale=("1ns", "1ps"))
        runner.test(test_module="mapper_cases", hdl_toplevel="mapper_chain", build_dir=build_dir,
                    test_dir=HERE, results_xml=str(results))
    except SystemExit as error:
        raise RuntimeError(f"mapper testbench stopped: exit {error.code}") from error
    except Exception as error:
        raise RuntimeError(f"mapper testbench stopped: {error}") from error
    if not results.exists():
        raise RuntimeError(f"mapper testbench left no results in {results}")
    try:
        tests, failures = get_results(results)
    except RuntimeError as error:
        raise RuntimeError(f"mapper results unreadable: {error}") from error
    if tests == 0:
        raise RuntimeError("mapper testbench ran no test")
    return tests, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="RTL mapper testbench in Icarus")
    parser.add_argument("--build", default=str(ROOT / "build" / "work" / "rtl" / "mapper"))
    arguments = parser.parse_args(argv)
    started = time.process_time()
    try:
        tests, failures = run(arguments.build)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 2
    children = os.times()
    print(f"mapper_tests = {tests}")
    print(f"mapper_failures = {failures}")
    print(f"bench_cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
