#!/usr/bin/env python3
# ==========================================================================================
# preset.py  sensor preset code against the ring's ideal code
# ==========================================================================================
"""Sign-off bench preset: python3 bench/preset.py --corner tt [--temp T] [--seeds ci|sweep|none] [--no-supply]."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import ring, seeds, sensor, spicelib  # noqa: E402
from model import mapper, measure, plan  # noqa: E402

REPLICA_CODE = 15
VCO_STAGES = 3
CHECK_SUPPLIES = (0.665, 0.735)
CODE_MARGIN = 2
RING_PASSES = 3


# ------------------------------------------------------------------------------------------
# Ideal codes
# ------------------------------------------------------------------------------------------

def code_window(codes, margin=CODE_MARGIN):
    """Codes from the lowest to the highest given code, widened by margin on both sides."""
    low = max(0, min(codes) - margin)
    high = min(len(plan.CODES) - 1, max(codes) + margin)
    return list(range(low, high + 1))


def nearest_inside(frequencies, target_hz):
    """The code nearest the target, or None when it sits at an edge of the simulated window
    that is not an end of the bank, where a code beyond the window could be nearer."""
    codes = sorted(frequencies)
    best = min(codes, key=lambda code: abs(frequencies[code] - target_hz))
    at_edge = (best == codes[0] and best > 0) or (best == codes[-1] and best < len(plan.CODES) - 1)
    return None if at_edge else best


def ideal_codes(workspace, vctrl, presets, keep=()):
    """The ring bench's ideal code for every N, from the codes around the presets.

    Frequency falls with the code, so the nearest code to a target inside a contiguous window
    is the nearest of the whole bank. A window whose edge holds a nearest code is widened and
    run again, at most RING_PASSES times in all.
    """
    frequencies = {}
    wanted = code_window(list(presets.values()) + list(keep))
    for _ in range(RING_PASSES):
        codes = [code for code in wanted if code not in frequencies]
        if codes:
            table = ring.tuning(workspace, [vctrl], codes)[0]
            frequencies.update(zip(codes, (float(value) for value in table)))
        window = {code: frequencies[code] for code in code_window(wanted, margin=0)}
        values = [window[code] for code in sorted(window)]
        if not np.all(np.isfinite(values)) or np.any(np.diff(values) >= 0):
            raise measure.MeasurementError("the ring's frequency does not fall with every code step")
        found = {n: nearest_inside(window, plan.target_hz(n)) for n in plan.N_VALUES}
        if all(code is not None for code in found.values()):
            return found, window
        wanted = code_window(wanted, margin=2 * CODE_MARGIN)
    raise measure.MeasurementError(f"no ideal code inside codes {wanted[0]} to {wanted[-1]}")


# ------------------------------------------------------------------------------------------
# One supply
# ------------------------------------------------------------------------------------------

def calibrate(folder, point, table, seed=None, dividers=True, stop_hint=None):
    """Sensor run and mapper: Nr, the control-ring period and the preset code for every N."""
    space = sensor.workspace(folder, point, seed)
    result = sensor.run_sensor(space, dividers=dividers, stop_hint=stop_hint)
    if not mapper.in_range(result["nr"], table):
        raise mapper.MapperError(f"Nr = {result['nr']} fails the range check {table['nr_range']}")
    result["presets"] = {n: mapper.preset_code(result["nr"], n, table) for n in plan.N_VALUES}
    result["dc_error_pct"] = dc_error_pct(result["nr"], result["control_period"], table)
    return result


def code_errors(presets, ideals):
    """Codes between preset and ideal, worst over N."""
    missing = [n for n in plan.N_VALUES if n not in presets or n not in ideals]
    if missing:
        raise measure.MeasurementError(f"no preset or ideal code for N = {missing}")
    return max(abs(presets[n] - ideals[n]) for n in plan.N_VALUES)


def dc_error_pct(nr, control_period, table):
    """Predicted control-ring period against the simulated one, percent."""
    if not control_period > 0:
        raise measure.MeasurementError(f"control-ring period of {control_period} s")
    return 100 * (mapper.dc_ps(nr, table) / (control_period * 1e12) - 1)


def period_ratio(vco_hz, control_period, control_stages):
    """VCO period over the control ring's period scaled to the VCO's stage count, so an exact
    replica of the VCO stage with its load gives 1."""
    if not vco_hz > 0 or not control_period > 0 or not control_stages > 0:
        raise measure.MeasurementError(f"VCO at {vco_hz} Hz, control ring of {control_stages} stages "
                                       f"at {control_period} s")
    return (1 / vco_hz) / (control_period * VCO_STAGES / control_stages)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise measure.MeasurementError("no values")
    return max(values, key=abs)


def supply_check(folder, point, vdd, table, stop_hint):
    """Sensor and ring at another supply, both taken from the same VDD."""
    moved = spicelib.corner(point.name, temp=point.temp, vdd=vdd)
    label = f"v{round(vdd * 1000):04d}"

    # The sensor rings run up to a third slower at the low supply end (ff -40 C), so the
    # hint is stretched by the cube of the supply ratio to avoid a rerun.
    stretched = stop_hint * max(1.0, point.vdd / vdd) ** 3
    result = calibrate(folder / f"sensor_{label}", moved, table, dividers=False, stop_hint=stretched)
    space = spicelib.Workspace(folder / f"ring_{label}", moved, ring.cells())
    ideals, _ = ideal_codes(space, plan.vpreset(vdd), result["presets"])
    return label, code_errors(result["presets"], ideals), result["dc_error_pct"]


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--seeds", choices=("ci", "sweep", "none"), default="ci",
                        help="mismatch seeds: the fixed CI seed, the whole sweep or none")
    parser.add_argument("--no-supply", action="store_true", help="leave out the supply checks")
    arguments = parser.parse_args()
    seed_list = {"ci": seeds.SEEDS_CI, "sweep": seeds.SEEDS_SWEEP, "none": ()}[arguments.seeds]

    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = Path(spicelib.run_folder("sensor", point)) / "preset"
    role = mapper.point_role(point)
    print(f"preset bench at {point}", flush=True)
    print(f"mapper fit points: {', '.join(mapper.FIT_CORNERS)} at {mapper.FIT_TEMP} C and the corner's "
          f"own supply; this point is {role}", flush=True)
    started = time.process_time()

    try:
        table = mapper.load_table()

        # sensor with the divider check, then the ring at VPRESET
        nominal = calibrate(folder / "sensor", point, table)
        presets = nominal["presets"]
        space = spicelib.Workspace(folder / "ring", point, ring.cells())
        ideals, tuning = ideal_codes(space, plan.vpreset(point.vdd), presets, keep=(REPLICA_CODE,))
        worst = code_errors(presets, ideals)
        replica_ratio = period_ratio(tuning[REPLICA_CODE], nominal["control_period"], nominal["control_stages"])

        # one fixed mismatch seed against the nominal ideal codes
        seeded = {}
        hint = nominal["needed_until"]
        for seed in seed_list:
            result = calibrate(folder / f"sensor_seed{seed}", point, table, seed=seed, dividers=False,
                               stop_hint=hint)
            seeded[seed] = (result, code_errors(result["presets"], ideals))

        # the same point at the other supply ends
        supplies = []
        if not arguments.no_supply:
            for vdd in CHECK_SUPPLIES:
                if abs(vdd - point.vdd) > 1e-6:
                    supplies.append(supply_check(folder, point, vdd, table, hint))
    except (spicelib.SimulationError, measure.MeasurementError, mapper.MapperError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        return 1

    # the row: worst over N, nominal devices and the fixed seed
    control_period = nominal["control_period"]
    spicelib.figure("code_error_max", max([worst] + [error for _, error in seeded.values()]))
    spicelib.figure("code_error_nominal", worst)
    for seed, (result, error) in seeded.items():
        spicelib.figure(f"code_error_seed{seed}", error)
        spicelib.figure(f"nr_seed{seed}", result["nr"])
        spicelib.figure(f"dc_error_seed{seed}_pct", result["dc_error_pct"])
    if len(seeded) > 1:
        shifts = [result["dc_error_pct"] - nominal["dc_error_pct"] for result, _ in seeded.values()]
        spicelib.figure("dc_mismatch_sigma_pct", float(np.std(shifts, ddof=1)))
    spicelib.figure("fit_point", 1 if role == mapper.FIT_ROLE else 0)
    spicelib.figure("nr", nominal["nr"])
    spicelib.figure("ratio", nominal["ratio"])
    spicelib.figure("dc_ps", control_period * 1e12)
    spicelib.figure("dc_predicted_ps", mapper.dc_ps(nominal["nr"], table))
    spicelib.figure("dc_error_pct", nominal["dc_error_pct"])

    # supply checks
    for label, error, dc_error in supplies:
        spicelib.figure(f"code_error_{label}", error)
        spicelib.figure(f"dc_error_{label}_pct", dc_error)
    if supplies:
        spicelib.figure("code_error_supply_max", max(error for _, error, _ in supplies))
        spicelib.figure("dc_error_supply_pct", worst_signed(dc_error for _, _, dc_error in supplies))

    # VCO against the control ring at the code the control ring copies
    spicelib.figure("vco_ctl_period_ratio", replica_ratio)
    spicelib.figure("vddr_v", nominal["vddr"])
    for n in plan.N_VALUES:
        spicelib.figure(f"code_n{n}", presets[n])
    for n in plan.N_VALUES:
        spicelib.figure(f"ideal_n{n}", ideals[n])
    for n in plan.N_VALUES:
        spicelib.figure(f"preset_error_n{n}_pct", 100 * (tuning[presets[n]] / plan.target_hz(n) - 1))
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
