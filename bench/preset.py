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
RING_PASSES = 3
WIDEN_CODES = 4

# Spread of a predicted ring frequency, either way. A spread too small costs another ring
# run, never a wrong code. The mapper's code model at the simulated control-ring period
# came within 1.9 % of the ring bench at the nine points (schematic, the datasheet's preset
# split). At the other supply ends the nominal ring's frequencies, scaled by the control
# rings' periods, came within 0.2 % at tt 27 C and 0.4 % at ss -40 C (schematic, preset
# bench development runs).
MODEL_SPREAD = 0.025
SUPPLY_SPREAD = 0.01


# ------------------------------------------------------------------------------------------
# Ideal codes
# ------------------------------------------------------------------------------------------

def candidate_codes(predicted, target_hz, spread):
    """Codes from the last one surely faster than the target to the first one surely slower,
    for predicted frequencies that can be off by spread either way."""
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (len(plan.CODES),) or not np.all(np.isfinite(predicted) & (predicted > 0)):
        raise measure.MeasurementError(f"a predicted table of {predicted.size} codes, "
                                       f"{len(plan.CODES)} positive frequencies needed")
    codes = np.arange(predicted.size)
    faster = codes[predicted / (1 + spread) > target_hz]
    low = int(faster.max()) if faster.size else 0
    slower = codes[(predicted * (1 + spread) < target_hz) & (codes > low)]
    high = int(slower.min()) if slower.size else codes[-1]
    return list(range(low, high + 1))


def bracketed(frequencies, target_hz):
    """The nearest code to the target, taken from two simulated neighbours on either side of
    it or from an end of the bank, or None while the simulated codes hold neither."""
    last = len(plan.CODES) - 1
    if 0 in frequencies and frequencies[0] <= target_hz:
        return 0
    if last in frequencies and frequencies[last] >= target_hz:
        return last
    for code in sorted(frequencies):
        if code + 1 in frequencies and frequencies[code] >= target_hz > frequencies[code + 1]:
            return code + ring.ideal_code([frequencies[code], frequencies[code + 1]], target_hz)
    return None


def unbracketed_codes(frequencies, target_hz):
    """Codes that can hold the target's bracket when the simulated ones don't: the gap between
    the slowest faster code and the fastest slower one, else WIDEN_CODES past the end."""
    faster = [code for code in frequencies if frequencies[code] >= target_hz]
    slower = [code for code in frequencies if frequencies[code] < target_hz]
    if faster and slower:
        return set(range(max(faster) + 1, min(slower)))
    if faster:
        return set(range(max(faster) + 1, min(max(faster) + WIDEN_CODES, len(plan.CODES) - 1) + 1))
    return set(range(max(0, min(slower) - WIDEN_CODES), min(slower)))


def check_falling(frequencies):
    values = [frequencies[code] for code in sorted(frequencies)]
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) >= 0):
        raise measure.MeasurementError("the ring's frequency does not fall with every code step")


def ideal_codes(workspace, vctrl, predicted, spread, keep=()):
    """The ring bench's ideal code for every N, and the frequency of each code it ran.

    Frequency falls with the code, so a target between two neighbouring codes has the nearer
    of them as the nearest of the whole bank. Only the codes that the prediction can't
    place on one side of some target are run, with those in keep. A target left without
    its two neighbours gets the codes that can hold them in another run, at most
    RING_PASSES runs in all.
    """
    frequencies = {}
    wanted = set(keep)
    for n in plan.N_VALUES:
        wanted |= set(candidate_codes(predicted, plan.target_hz(n), spread))
    for _ in range(RING_PASSES):
        codes = sorted(wanted - set(frequencies))
        if codes:
            table = np.asarray(ring.tuning(workspace, [vctrl], codes), dtype=float)
            if table.shape != (1, len(codes)):
                raise measure.MeasurementError(f"a ring table of shape {table.shape} for {len(codes)} codes")
            frequencies.update(zip(codes, (float(value) for value in table[0])))
        check_falling(frequencies)
        found = {n: bracketed(frequencies, plan.target_hz(n)) for n in plan.N_VALUES}
        missing = [n for n, code in found.items() if code is None]
        if not missing:
            return found, frequencies
        for n in missing:
            wanted |= unbracketed_codes(frequencies, plan.target_hz(n))
    raise measure.MeasurementError(f"no ideal code for N = {missing} inside codes {sorted(frequencies)}")


def model_prediction(table, control_period):
    """Every code's frequency from the mapper's code model at a simulated control-ring period."""
    model = table.get("code_model")
    if not model or len(model.get("log_f", ())) != len(plan.CODES):
        raise mapper.MapperError(f"the mapper table has no code model of {len(plan.CODES)} codes")
    if not control_period > 0:
        raise measure.MeasurementError(f"control-ring period of {control_period} s")
    return mapper.code_frequencies(model, control_period * 1e12)


def supply_prediction(tuning, predicted, scale):
    """Every code at another supply: the nominal ring's frequencies where it ran, and the
    model's elsewhere, corrected as at the nearest codes that ran, all times scale."""
    predicted = np.asarray(predicted, dtype=float)
    codes = sorted(tuning)
    if not codes or predicted.shape != (len(plan.CODES),) or not scale > 0:
        raise measure.MeasurementError("a supply prediction needs the nominal ring, the model and a scale")
    error = np.interp(plan.CODES, codes, [np.log(tuning[code] / predicted[code]) for code in codes])
    return predicted * np.exp(error) * scale


# ------------------------------------------------------------------------------------------
# One supply
# ------------------------------------------------------------------------------------------

def calibrate(folder, point, table, seed=None, dividers=True):
    """Sensor run and mapper: Nr, the control-ring period and the preset code for every N."""
    space = sensor.workspace(folder, point, seed)
    result = sensor.run_sensor(space, dividers=dividers)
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


def supply_check(folder, point, vdd, table, nominal, tuning, predicted):
    """Sensor and ring at another supply, both taken from the same VDD.

    The ring's codes are placed by the nominal ring's frequencies, scaled by the nominal
    control-ring period over this supply's.
    """
    moved = spicelib.corner(point.name, temp=point.temp, vdd=vdd)
    label = f"v{round(vdd * 1000):04d}"
    result = calibrate(folder / f"sensor_{label}", moved, table, dividers=False)
    scale = nominal["control_period"] / result["control_period"]
    space = spicelib.Workspace(folder / f"ring_{label}", moved, ring.cells())
    ideals, _ = ideal_codes(space, plan.vpreset(vdd), supply_prediction(tuning, predicted, scale),
                            SUPPLY_SPREAD)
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

        # sensor with the divider check, then the ring at VPRESET, its codes placed by the model
        nominal = calibrate(folder / "sensor", point, table)
        presets = nominal["presets"]
        predicted = model_prediction(table, nominal["control_period"])
        space = spicelib.Workspace(folder / "ring", point, ring.cells())
        ideals, tuning = ideal_codes(space, plan.vpreset(point.vdd), predicted, MODEL_SPREAD,
                                     keep={REPLICA_CODE, *presets.values()})
        worst = code_errors(presets, ideals)
        replica_ratio = period_ratio(tuning[REPLICA_CODE], nominal["control_period"], nominal["control_stages"])

        # one fixed mismatch seed against the nominal ideal codes
        seeded = {}
        for seed in seed_list:
            result = calibrate(folder / f"sensor_seed{seed}", point, table, seed=seed, dividers=False)
            seeded[seed] = (result, code_errors(result["presets"], ideals))

        # the same point at the other supply ends
        supplies = []
        if not arguments.no_supply:
            for vdd in CHECK_SUPPLIES:
                if abs(vdd - point.vdd) > 1e-6:
                    supplies.append(supply_check(folder, point, vdd, table, nominal, tuning, predicted))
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
