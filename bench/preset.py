#!/usr/bin/env python3
# ==========================================================================================
# preset.py  sensor preset code against the ring's ideal code
# ==========================================================================================
"""Sign-off bench preset: python3 bench/preset.py --corner tt [--temp T]."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ring, sensor, spicelib  # noqa: E402
from model import mapper, measure, plan  # noqa: E402

REPLICA_CODE = 15


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = Path(spicelib.run_folder("sensor", point)) / "preset"
    print(f"preset bench at {point}", flush=True)
    started = time.process_time()

    try:
        table = mapper.load_table()

        # sensor and mapper
        workspace = spicelib.Workspace(folder / "sensor", point, sensor.cells(), merged=True)
        result = sensor.run_sensor(workspace)
        nr = result["nr"]
        if not mapper.in_range(nr, table):
            raise mapper.MapperError(f"Nr = {nr} fails the range check {table['nr_range']}")
        presets = {n: mapper.preset_code(nr, n, table) for n in plan.N_VALUES}

        # ring at VCTRL = VPRESET, every code
        workspace = spicelib.Workspace(folder / "ring", point, ring.cells())
        tuning = ring.tuning(workspace, [plan.vpreset(point.vdd)], plan.CODES)[0]
        ideals = {n: ring.ideal_code(tuning, plan.target_hz(n)) for n in plan.N_VALUES}
    except (spicelib.SimulationError, measure.MeasurementError, mapper.MapperError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        return 1

    errors = [abs(presets[n] - ideals[n]) for n in plan.N_VALUES]
    control_period = result["control_period"]
    predicted = mapper.dc_ps(nr, table)
    spicelib.figure("code_error_max", max(errors))
    spicelib.figure("nr", nr)
    spicelib.figure("ratio", result["ratio"])
    spicelib.figure("dc_ps", control_period * 1e12)
    spicelib.figure("dc_predicted_ps", predicted)
    spicelib.figure("dc_error_pct", 100 * (predicted / (control_period * 1e12) - 1))

    # VCO against the control ring, at the ideal code for the highest N and at the code the
    # control ring copies
    spicelib.figure("vco_control_ratio", 1 / tuning[ideals[max(plan.N_VALUES)]] / control_period)
    spicelib.figure("vco_control_ratio_c15", 1 / tuning[REPLICA_CODE] / control_period)
    spicelib.figure("vddr_v", result["vddr"])
    for n in plan.N_VALUES:
        spicelib.figure(f"code_n{n}", presets[n])
    for n in plan.N_VALUES:
        spicelib.figure(f"ideal_n{n}", ideals[n])
    for n in plan.N_VALUES:
        frequency = tuning[presets[n]]
        spicelib.figure(f"preset_error_n{n}_pct", 100 * (frequency / plan.target_hz(n) - 1))
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    return 0 if np.all(np.isfinite(tuning)) else 1


if __name__ == "__main__":
    sys.exit(main())
