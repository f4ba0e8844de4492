#!/usr/bin/env python3
# ==========================================================================================
# loop.py  closed loop from the sensor's preset
# ==========================================================================================
"""Calibrate with the sensor, preset the band, settle the loop and hold it locked.

The kit model costs about 10 us of CPU per device and Newton iteration here, so settling
the whole loop for a microsecond on transistors would take hours. The loop is therefore
judged by the two runs that the specification allows in its place, and every figure names
its run:

  calibration  sensor transient on transistors; its count ratio goes through the mapper
               to the band code (sensor_nr, preset_code)
  settling     bias, window, PFD, pump, filter and regulator on transistors with the ring
               and dividers behavioural, fitted at this corner to the ring bench at the
               preset code; from the preset with a 1 ns phase error (settle_*)
  locked       ten reference cycles of the whole loop on transistors (pll_core), started in
               lock from the settled filter voltage (locked_*)

held_phase_error_ps is the larger of the two runs' figures over their last ten cycles. The
TIE, spur and power come from the locked run. The sensor is switched off while the loop
runs, and the locked run leaves it out.
"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import ring, sensor, spicelib  # noqa: E402
from model import mapper, measure, plan  # noqa: E402

TREF = 1 / plan.FREF_HZ
EDGE = 20e-12
REF_DELAY = 1e-9
START_ERROR = 1e-9
HELD_CYCLES = 10
LOCK_PS = 10.0

SETTLE_STEP = 2.5e-12
SETTLE_CELLS = ["bias", "win", "pfd", "cp", "lpf", "ldo"]
FIT_OFFSETS = (-0.04, -0.02, 0.0, 0.02, 0.04)

LOCKED_CELLS = ["bias", "win", "pfd", "cp", "lpf", "ldo", "vco", "lsh", "buf", "div2", "pdiv"]
VCO_START = 0.5e-9
DIVIDER_RELEASE = 2e-9
PROBE_CYCLES = 3
PROBES = 4
FREQUENCY_TOLERANCE = 6e-5
LOCKED_SETTLE_CYCLES = 1
STEP_SCALES = (1.0, 0.85, 0.7)

# ------------------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------------------
# The reference and the logic's outputs reach the IP through inverters of kit-cell size
# (INVx2: two 3-fin fingers a side) on a bench supply, so they have real edges and their
# current is not counted in the IP's power.
DRIVERS = """
.subckt kitinv a y vddb vss
Nn1 y a vss vss nmos_rvt l=20n nfin=3
Nn2 y a vss vss nmos_rvt l=20n nfin=3
Np1 y a vddb vddb pmos_rvt l=20n nfin=3
Np2 y a vddb vddb pmos_rvt l=20n nfin=3
.ends kitinv
.subckt drive a y vddb vss
xi1 a ab vddb vss kitinv
xi2 ab y vddb vss kitinv
cab ab vss {cwire}
.ends drive
vddb vddb 0 {vdd}
vdd vdd 0 {vdd}
"""

# Eight 16-fin sampling-switch gates over the held input level, and 20 fF of clock wire
SAMPLING_LOAD = "\n".join(
    [f"Nsw{index} vin ckout vin 0 nmos_lvt l=20n nfin=16" for index in range(8)]
    + ["vin vin 0 {vdd/2}", "cckwire ckout 0 20f"])

# The bank's MOS capacitors hold nodes with no DC path, so the operating point needs a
# shunt; 10 GOhm leaks 45 pA from the filter, a millionth of Icp.
OPTIONS = ".options method=trap rshunt=1e10"


def pwl(name, points):
    """A logic output as a PWL source into a driver pair."""
    text = " ".join(f"{when:.6e} {{{level}}}" for when, level in points)
    return f"v{name} {name}_s 0 pwl({text})\nxd{name} {name}_s {name} vddb 0 drive"


def static(name, high):
    return f"v{name} {name}_s 0 {{{'vdd' if high else '0'}}}\nxd{name} {name}_s {name} vddb 0 drive"


def rising(name, at):
    return pwl(name, [(0, "0"), (at, "0"), (at + EDGE, "vdd")])


def falling(name, at):
    return pwl(name, [(0, "vdd"), (at, "vdd"), (at + EDGE, "0")])


def band_bits(code):
    return [static(f"b{bit}", code >> bit & 1) for bit in range(plan.BAND_BITS)]


def divide_bits(n):
    return [static(f"s{bit}", (n // 2) >> bit & 1) for bit in range(4)]


def reference_source(delay):
    return "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
        "rrefsrc refsrc refin 50",
        "xrefdrv refin ref vddb 0 drive"])


def window_edges(wave, name, threshold, start=0.0):
    edges = measure.edge_times(wave["time"], wave[name], threshold)
    return edges[edges > start]


# ------------------------------------------------------------------------------------------
# Calibration and band
# ------------------------------------------------------------------------------------------

def calibrate(point, folder, n):
    """Sensor transient, count ratio and the mapper's band code for N."""
    workspace = spicelib.Workspace(folder / "calibration", point, sensor.cells())
    result = sensor.run_sensor(workspace)
    code = mapper.preset_code(result["nr"], n, mapper.load_table())
    return result, code


@dataclasses.dataclass
class RingFit:
    """Frequency and supply current of the ring at one code against VREG, quadratic."""

    vreg: float
    frequency: np.ndarray
    current: np.ndarray

    def hz(self, volts):
        return float(np.polyval(self.frequency, volts - self.vreg))

    def gain(self, volts):
        return float(np.polyval(np.polyder(self.frequency), volts - self.vreg))

    def expression(self, coefficients, node="v(vreg)"):
        a2, a1, a0 = coefficients
        delta = f"({node}-{self.vreg:.6f})"
        return f"({a0:.6e}+{a1:.6e}*{delta}+{a2:.6e}*{delta}*{delta})"


def fit_ring(point, folder, code):
    """The transistor ring at the preset code, five VREG points around VPRESET."""
    workspace = spicelib.Workspace(folder / "ring_fit", point, ring.cells(), merged=True)
    vpreset = plan.vpreset(point.vdd)
    volts = np.array([vpreset + offset for offset in FIT_OFFSETS])
    rows = np.array([ring.sweep(workspace, vreg, [code], f"fit_{index}")[0] for index, vreg in enumerate(volts)])
    return RingFit(vpreset, np.polyfit(volts - vpreset, rows[:, 0], 2), np.polyfit(volts - vpreset, rows[:, 1], 2))


# ------------------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------------------

def settle_release():
    """Two nanoseconds after the fourth reference edge, so the first PFD edge is REF's."""
    return REF_DELAY + 4 * TREF + 2e-9


def settling(point, folder, fit, n, settle):
    """Transistor pump, filter and regulator with the behavioural ring and dividers."""
    workspace = spicelib.Workspace(folder / "settling", point, SETTLE_CELLS, merged=True)
    vpreset = plan.vpreset(point.vdd)
    release = settle_release()
    stop = release + settle
    frequency = fit.hz(vpreset)
    # FB starts 1 ns behind REF at the preset frequency
    phase = (-frequency * (REF_DELAY + START_ERROR)) % n

    def deck(scale):
        return "\n".join([
            DRIVERS,
            "xbias vdd 0 en ibp ibn bias",
            "xwin vdd 0 wck vctrl vlo vpreset vhi wlo whi win",
            "xpfd vdd 0 ref fb cpen up upb dn dnb pfd",
            "xcp vdd 0 up upb dn dnb cpen gear ibn vctrl cp",
            "xlpf vdd 0 vctrl pre gear vpreset ibn lpf",
            "xldo vdd 0 en vctrl vreg ibn ldo",
            "* behavioural ring and dividers, fitted to the ring bench at this corner",
            f"bring vreg 0 i={fit.expression(fit.current)}",
            f"bphase 0 phase i=1e-9*{fit.expression(fit.frequency)}",
            "cphase phase 0 1n",
            f"bfb fbraw 0 v={{vdd}}/2*(1+tanh(20*sin(2*pi*v(phase)/{n})))",
            "rfb fbraw fbin 100",
            "xfbdrv fbin fb vddb 0 drive",
            *[f"cw{index} {node} 0 {{cwire}}" for index, node in
              enumerate(["ibp", "ibn", "vctrl", "vlo", "vpreset", "vhi", "up", "upb", "dn", "dnb", "vreg"])],
            static("en", 1), static("wck", 0),
            falling("pre", release), rising("cpen", release),
            falling("gear", release + plan.GEAR_NS * 1e-9),
            reference_source(REF_DELAY),
            f".ic v(vctrl)={vpreset:.5f} v(xlpf.nc1)={vpreset:.5f} v(vreg)={vpreset:.5f} v(phase)={phase:.6f}",
            f".tran {SETTLE_STEP * scale:.3e} {stop:.6e} 0 {SETTLE_STEP * scale:.3e}",
            OPTIONS,
            ".save v(ref) v(fb) v(vctrl) v(xlpf.nc1) v(vreg)",
            ".control", "run", "wrdata settling.txt v(ref) v(fb) v(vctrl) v(xlpf.nc1) v(vreg)", ".endc",
        ])

    workspace.simulate_finer("settling", f"ammratioring settling, behavioural ring, {point}", deck, STEP_SCALES)
    return spicelib.read_wrdata(workspace.folder / "settling.txt", ["ref", "fb", "vctrl", "nc1", "vreg"]), release


def held(times, errors, stop):
    """Phase errors of the last HELD_CYCLES reference cycles."""
    last = errors[times > stop - (HELD_CYCLES + 0.5) * TREF]
    if last.size < HELD_CYCLES:
        raise measure.MeasurementError(f"only {last.size} reference cycles in the held window")
    return last[-HELD_CYCLES:]


def settling_figures(wave, release, vdd):
    ref = window_edges(wave, "ref", vdd / 2, release)
    fb = measure.edge_times(wave["time"], wave["fb"], vdd / 2)
    times, errors = measure.paired_phase_error(ref, fb, TREF)
    last = held(times, errors, wave["time"][-1])
    late = np.flatnonzero(np.abs(errors) >= LOCK_PS * 1e-12)
    if not late.size:
        lock = 0.0
    elif late[-1] + 1 < errors.size:
        lock = times[late[-1] + 1] - release
    else:
        lock = float("nan")
    tail = wave["time"] > wave["time"][-1] - HELD_CYCLES * TREF
    return {
        "start_error_ps": errors[0] * 1e12,
        "held_error_ps": float(np.max(np.abs(last))) * 1e12,
        "static_offset_ps": float(np.mean(last)) * 1e12,
        "lock_ns": lock * 1e9,
        "vctrl": float(np.mean(wave["vctrl"][tail])),
        "nc1": float(np.mean(wave["nc1"][tail])),
        "vreg": float(np.mean(wave["vreg"][tail])),
    }


# ------------------------------------------------------------------------------------------
# Locked run on transistors
# ------------------------------------------------------------------------------------------

TOP_PINS = "vdd 0 en vcoen ref b0 b1 b2 b3 b4 s0 s1 s2 s3 pre gear cpen divrstb wck ckout fb wlo whi vpreset ibn"


def locked_deck(point, code, n, state, ref_delay, cpen_at, stop, scale=1.0):
    """The whole core on transistors at a 200th of a VCO cycle."""
    step = 1 / plan.target_hz(n) / 200 * scale
    cpen = static("cpen", cpen_at is not None)
    return "\n".join([
        DRIVERS, SAMPLING_LOAD,
        f"xcore {TOP_PINS} pll_core",
        "cw1 vpreset 0 {cwire}", "cw2 ibn 0 {cwire}",
        static("en", 1), *band_bits(code), *divide_bits(n),
        rising("vcoen", VCO_START), rising("divrstb", DIVIDER_RELEASE), cpen,
        static("pre", 0), static("gear", 0), static("wck", 0),
        reference_source(ref_delay),
        f".ic v(xcore.vctrl)={state['vctrl']:.6f} v(xcore.xlpf.nc1)={state['nc1']:.6f} "
        f"v(xcore.vreg)={state['vreg']:.6f}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        OPTIONS,
        ".save v(ref) v(fb) v(ckout) v(xcore.vctrl) i(vdd)",
        ".control", "run", "wrdata locked.txt v(ref) v(fb) v(ckout) v(xcore.vctrl) i(vdd)", ".endc",
    ])


def locked_wave(workspace, name, build):
    workspace.simulate_finer(name, f"ammratioring locked loop, {workspace.point}", build, STEP_SCALES, top=True)
    return spicelib.read_wrdata(workspace.folder / "locked.txt", ["ref", "fb", "ckout", "vctrl", "idd"])


def probe(workspace, code, n, state):
    """Loop open, ring and dividers running: FB edges and the ring's frequency."""
    stop = DIVIDER_RELEASE + (PROBE_CYCLES + 0.5) * TREF

    # the locked run's own step, so that its FB edges fall where the probe saw them
    def deck(scale):
        return locked_deck(workspace.point, code, n, state, REF_DELAY, None, stop, scale)

    wave = locked_wave(workspace, "probe", deck)
    half = workspace.point.vdd / 2
    fb = window_edges(wave, "fb", half, DIVIDER_RELEASE)
    clock = window_edges(wave, "ckout", half, stop - 2 * TREF)
    ref = window_edges(wave, "ref", half)
    if fb.size < 2:
        raise measure.MeasurementError(f"{fb.size} FB edges in the probe run")
    return fb, ref, measure.frequency(clock)


def locked(point, folder, code, n, fit, settled):
    """Trim the filter voltage to the transistor ring, align REF to FB, close the loop."""
    workspace = spicelib.Workspace(folder / "locked", point, LOCKED_CELLS, merged=True)
    state = {key: settled[key] for key in ("vctrl", "nc1", "vreg")}
    target = plan.target_hz(n)
    for attempt in range(PROBES):
        fb, ref, frequency = probe(workspace, code, n, state)
        error = frequency / target - 1
        print(f"note: probe {attempt + 1}: ring at {frequency / 1e9:.5f} GHz, {error * 1e6:+.0f} ppm "
              f"at VCTRL {state['vctrl']:.5f} V", flush=True)
        if abs(error) < FREQUENCY_TOLERANCE:
            break
        shift = (target - frequency) / fit.gain(state["vreg"])
        state = {key: value + shift for key, value in state.items()}
    else:
        raise measure.MeasurementError(f"the ring is {error * 1e6:+.0f} ppm off after {PROBES} probes")

    # REF edges placed where the settled loop had them against FB. The last FB edge of the
    # probe is taken, because the first FB period still holds the ring's start-up. The pump
    # and PFD are enabled from the operating point on, since the pump's enable transient
    # would throw the loop out of lock. The first REF edge meets the first FB edge, so the
    # loop is closed in lock from the dividers' release.
    offset = settled["static_offset_ps"] * 1e-12
    ref_delay = REF_DELAY + ((fb[-1] - offset - ref[0]) % TREF)
    cpen_at = 0.0
    fine_from = fb[-1] + TREF / 2 + LOCKED_SETTLE_CYCLES * TREF
    stop = fine_from + (HELD_CYCLES + 0.5) * TREF

    def deck(scale):
        return locked_deck(point, code, n, state, ref_delay, cpen_at, stop, scale)

    return locked_wave(workspace, "locked", deck), cpen_at, fine_from, state


def locked_figures(wave, n, vdd, cpen_at, fine_from):
    half = vdd / 2
    ref = window_edges(wave, "ref", half, cpen_at)
    fb = measure.edge_times(wave["time"], wave["fb"], half)
    times, errors = measure.paired_phase_error(ref, fb, TREF)
    last = held(times, errors, wave["time"][-1])

    window = wave["time"] >= fine_from
    clock = measure.edge_times(wave["time"][window], wave["ckout"][window], half)
    period = 1 / plan.target_hz(n)
    jitter = measure.tie(clock, period)
    spur = measure.ref_spur_dbc(clock, period, plan.FREF_HZ)
    span = wave["time"][window][-1] - wave["time"][window][0]
    power = -np.trapezoid(wave["idd"][window], wave["time"][window]) / span * vdd

    # every FB period holds N output cycles
    fb_window = fb[fb > fine_from]
    counts = [np.count_nonzero((clock >= start) & (clock < stop)) for start, stop in zip(fb_window[:-1], fb_window[1:])]
    if not counts or set(counts) != {n}:
        raise measure.MeasurementError(f"output cycles per FB period {sorted(set(counts))}, {n} expected")

    # each reference edge moves the filter the way its phase error asks (UP raises VCTRL)
    steps = [np.interp(time + 1e-9, wave["time"], wave["vctrl"]) - np.interp(time - 0.2e-9, wave["time"], wave["vctrl"])
             for time in times]
    asked = [np.sign(error) == np.sign(step) for error, step in zip(errors, steps) if abs(error) > 2e-12]
    right_sign = not asked or np.mean(asked) >= 0.8
    return {
        "held_error_ps": float(np.max(np.abs(last))) * 1e12,
        "tie_pp_ps": measure.peak_to_peak(jitter) * 1e12,
        "ref_spur_dbc": spur,
        "power_mw": power * 1e3,
        "fb_count": counts[0],
        "correction_sign_ok": int(right_sign),
    }


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="ammratioring loop bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--settle-ns", type=float, default=650)
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = Path(spicelib.run_folder("loop", point))
    n = arguments.n
    print(f"loop bench at {point}, N = {n}", flush=True)
    started = time.process_time()

    result, code = calibrate(point, folder, n)
    spicelib.figure("sensor_nr", result["nr"])
    spicelib.figure("sensor_ratio", result["ratio"])
    spicelib.figure("preset_code", code)

    fit = fit_ring(point, folder, code)
    spicelib.figure("fit_preset_ghz", fit.hz(plan.vpreset(point.vdd)) / 1e9)
    spicelib.figure("fit_kvco_per_v", fit.gain(plan.vpreset(point.vdd)) / fit.hz(plan.vpreset(point.vdd)))

    wave, release = settling(point, folder, fit, n, arguments.settle_ns * 1e-9)
    settled = settling_figures(wave, release, point.vdd)
    for name, value in settled.items():
        spicelib.figure(f"settle_{name}", value)

    wave, cpen_at, fine_from, state = locked(point, folder, code, n, fit, settled)
    figures = locked_figures(wave, n, point.vdd, cpen_at, fine_from)
    spicelib.figure("locked_vctrl", state["vctrl"])
    for name, value in figures.items():
        spicelib.figure(f"locked_{name}" if name in ("held_error_ps", "fb_count", "correction_sign_ok") else name, value)

    spicelib.figure("held_phase_error_ps", max(settled["held_error_ps"], figures["held_error_ps"]))
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())


if __name__ == "__main__":
    main()
