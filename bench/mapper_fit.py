#!/usr/bin/env python3
# ==========================================================================================
# mapper_fit.py  mapper fit and check from sensor and ring benches
# ==========================================================================================
"""Mapper fit: python3 bench/mapper_fit.py fit|rebuild|check|show.

fit runs the sensor and ring benches at tt, ss and ff at 27 C and writes
model/mapper_table.json. check runs the sensor at both temperature ends, at both supply
ends and with one mismatch seed, against the committed table.
"""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ring, seeds, sensor, spicelib  # noqa: E402
from model import mapper, measure, plan  # noqa: E402

FIT_CORNERS = mapper.FIT_CORNERS
FIT_TEMP = mapper.FIT_TEMP
CHECK_TEMPS = (-40, 125)
CHECK_SUPPLIES = (0.665, 0.735)
MISMATCH_SEED = seeds.SEEDS_CI[0]
FOLDER = spicelib.ROOT / "build" / "work" / "sensor" / "mapper"


# ------------------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------------------

def sensor_point(point, folder, seed=None):
    result = sensor.run_sensor(sensor.workspace(folder, point, seed))
    return {"corner": point.name, "temp": point.temp, "vdd": point.vdd, "nr": result["nr"],
            "ratio": result["ratio"], "dc_ps": result["control_period"] * 1e12,
            "dr_ps": result["reference_period"] * 1e12}


def ring_table(point, folder):
    """Every code at VCTRL = VPRESET, the ring on the regulator as the loop drives it."""
    workspace = spicelib.Workspace(folder, point, ring.cells())
    return ring.tuning(workspace, [plan.vpreset(point.vdd)], plan.CODES)[0]


# ------------------------------------------------------------------------------------------
# Fit and check
# ------------------------------------------------------------------------------------------

def write_table(table, tuning):
    table["fit_tuning_hz"] = tuning
    mapper.TABLE.write_text(json.dumps(table, indent=1) + "\n")


def fit(folder, tuning=None):
    """Sensor and ring benches at the fit points. The ring tables of an earlier fit can be
    given when only the sensor has changed."""
    points, tables = [], []
    for index, name in enumerate(FIT_CORNERS):
        point = spicelib.corner(name, temp=FIT_TEMP)
        print(f"fit point {point}", flush=True)
        points.append(sensor_point(point, folder / f"sensor_{name}"))
        if tuning is None:
            tables.append(ring_table(point, folder / f"ring_{name}").tolist())
        else:
            tables.append(tuning[index])
        print(f"  nr = {points[-1]['nr']}  dc_ps = {points[-1]['dc_ps']:.1f}", flush=True)
        (folder / "fit_runs.json").write_text(json.dumps({"points": points, "tuning_hz": tables}, indent=1))
    table = mapper.build_table(points, tables)
    write_table(table, tables)
    return table


def check(folder, table, groups=("temperature", "supply", "mismatch")):
    """Modelling error of Dc at points outside the fit, schematic sensor runs."""
    cases = []
    if "temperature" in groups:
        cases += [(spicelib.corner(name, temp=temp), None) for name in FIT_CORNERS for temp in CHECK_TEMPS]
    if "supply" in groups:
        cases += [(spicelib.corner("tt", vdd=vdd), None) for vdd in CHECK_SUPPLIES]
    if "mismatch" in groups:
        cases += [(spicelib.corner("tt"), MISMATCH_SEED)]
    worst = 0.0
    for point, seed in cases:
        label = f"{point.name}_{point.temp:g}C_{point.vdd:g}V" + (f"_seed{seed}" if seed is not None else "")
        result = sensor_point(point, folder / f"check_{label}", seed)
        predicted = mapper.dc_ps(result["nr"], table)
        error = 100 * (predicted - result["dc_ps"]) / predicted
        worst = max(worst, abs(error))
        print(f"{label:24s} nr = {result['nr']:4d}  dc_ps = {result['dc_ps']:8.1f}  "
              f"predicted = {predicted:6d}  e_modeling_pct = {error:+.2f}", flush=True)
    print(f"e_modeling_max_pct = {worst:.3f}")


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 bench/mapper_fit.py", description=__doc__.split("\n")[0])
    parser.add_argument("action", choices=("fit", "rebuild", "check", "show"))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--reuse-tuning", action="store_true",
                        help="take the ring tables of the last fit from the run folder")
    parser.add_argument("--groups", default="temperature,supply,mismatch",
                        help="check groups, comma separated")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    try:
        if arguments.action == "fit":
            tuning = None
            if arguments.reuse_tuning:
                tuning = json.loads((folder / "fit_runs.json").read_text())["tuning_hz"]
            table = fit(folder, tuning)
        elif arguments.action == "rebuild":
            runs = json.loads((folder / "fit_runs.json").read_text())
            table = mapper.build_table(runs["points"], runs["tuning_hz"])
            write_table(table, runs["tuning_hz"])
        else:
            table = mapper.load_table()
            if arguments.action == "check":
                check(folder, table, arguments.groups.split(","))
    except (OSError, ValueError, KeyError, spicelib.SimulationError, measure.MeasurementError) as error:
        print(f"mapper fit failed: {error}", file=sys.stderr)
        return 1

    c0, c1, c2 = table["coefficients_ps"]
    print(f"c0_ps = {c0:.4f}\nc1_ps = {c1:.4f}\nc2_ps = {c2:.4f}")
    for n in plan.N_VALUES:
        band = table["bands"][str(n)]
        print(f"n{n}: codes {band['codes']} at dc_ps {band['dc_ps']}")
    if arguments.action in ("fit", "check"):
        print(f"cpu_s = {time.process_time() - started + spicelib.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
