#!/usr/bin/env python3
# ==========================================================================================
# loop.py  closed loop from the sensor's preset
# ==========================================================================================
"""Calibrate with the sensor, preset the band, settle the loop, hold it and step REF.

The kit model costs about 10 us of CPU per device and Newton iteration here, so settling
the whole loop for a microsecond on transistors would take hours. The loop is therefore
judged by the two runs that the specification allows in its place, and every figure names
its run:

  calibration  sensor transient on transistors; its count ratio goes through the mapper
               to the band code (sensor_nr, preset_code)
  model        the block decks at this corner and the sampled model built from them
  settling     bias, window, PFD, pump, filter and regulator on transistors with the ring
               and dividers behavioural, fitted at this corner to the ring driven through
               the ldo from VCTRL; from the preset with a 1 ns phase error (settle_*)
  locked       the whole loop on transistors (pll_core), started in lock at the filter
               voltage that open-loop probes trim from the settled one: lead-in cycles, ten
               held cycles, then a REF phase step with GEAR low, compared cycle by cycle
               with the sampled model (probe_*, locked_*, step_*)

held_phase_error_ps is the larger of the two runs' figures over their held cycles. The
TIE, spur and power come from the held cycles of the locked run alone, after the lead-in
has settled and before the step. The sensor is switched off while the loop runs, and the
locked run leaves it out.
"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import ring, sensor, spicelib  # noqa: E402
from bench.model import characterise  # noqa: E402
from model import mapper, measure, plan, sampled  # noqa: E402

TREF               = 1 / plan.FREF_HZ
EDGE               = 20e-12
REF_DELAY          = 1e-9
START_ERROR        = 1e-9
HELD_CYCLES        = 10
LOCK_PS            = 10.0
STEP_SCALES        = (1.0, 0.85, 0.7)

# settling run, at the largest step that ran through at tt (5 ps and more stall at edges);
# it ends 25 reference cycles after the gear, so the held cycles are in the normal gear
SETTLE_NS          = plan.GEAR_NS + 100
SETTLE_STEP        = 4e-12
SETTLE_CELLS       = ["bias", "win", "pfd", "cp", "lpf", "ldo"]
FIT_OFFSETS        = (-0.03, 0.0, 0.03)

# locked run
LOCKED_CELLS       = ["bias", "win", "pfd", "cp", "lpf", "ldo", "vco", "lsh", "buf", "div2", "pdiv"]
STEPS_PER_CYCLE    = 200
VCO_START          = 0.5e-9
DIVIDER_RELEASE    = 2e-9
PROBE_CYCLES       = 3
SECOND_PROBE_ERROR = 3e-3
LEAD_CYCLES        = 1
PHASE_STEP         = 20e-12
STEP_CYCLES        = 8
JUDGED_ERROR       = 2e-12

# ------------------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------------------
DRIVERS = spicelib.KIT_DRIVERS + """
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


def stepped_reference(delay, step_at, step, stop):
    """The same reference with every edge from number step_at on later by step."""
    points = [(0.0, "0")]
    for index in range(int(stop / TREF) + 2):
        rise = delay + index * TREF + (step if index >= step_at else 0.0)
        if rise > stop:
            break
        points += [(rise, "0"), (rise + EDGE, "vdd"), (rise + TREF / 2, "vdd"), (rise + TREF / 2 + EDGE, "0")]
    text = " ".join(f"{when:.6e} {{{level}}}" for when, level in points)
    return "\n".join([f"vrefsrc refsrc 0 pwl({text})", "rrefsrc refsrc refin 50", "xrefdrv refin ref vddb 0 drive"])


def window_edges(wave, name, threshold, start=0.0):
    edges = measure.edge_times(wave["time"], wave[name], threshold)
    return edges[edges > start]


class Stopwatch:
    """CPU of this process and its finished simulations, stage by stage."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        return time.process_time() + spicelib.child_cpu_seconds()

    def lap(self, stage):
        now = self.now()
        spicelib.figure(f"{stage}_cpu_s", now - self.last)
        self.last = now


# ------------------------------------------------------------------------------------------
# Calibration and band
# ------------------------------------------------------------------------------------------

def calibrate(point, folder, n):
    """Sensor transient, count ratio and the mapper's band code for N."""
    workspace = spicelib.Workspace(folder / "calibration", point, sensor.cells(), merged=True)
    result = sensor.run_sensor(workspace)
    code = mapper.preset_code(result["nr"], n, mapper.load_table())
    return result, code


@dataclasses.dataclass
class RingFit:
    """Frequency and supply current of the ring at one code against VREG, quadratic.

    vctrl_gain is the slope against VCTRL at VPRESET, regulator included.
    """

    vreg: float
    frequency: np.ndarray
    current: np.ndarray
    vctrl_gain: float

    def hz(self, volts):
        return float(np.polyval(self.frequency, volts - self.vreg))

    def gain(self, volts):
        return float(np.polyval(np.polyder(self.frequency), volts - self.vreg))

    def expression(self, coefficients, node="v(vreg)"):
        a2, a1, a0 = coefficients
        delta = f"({node}-{self.vreg:.6f})"
        return f"({a0:.6e}+{a1:.6e}*{delta}+{a2:.6e}*{delta}*{delta})"


def fit_ring(point, folder, code):
    """The transistor ring at the preset code on the ldo, five VCTRL points around VPRESET."""
    workspace = spicelib.Workspace(folder / "ring_fit", point, ring.cells())
    vpreset = plan.vpreset(point.vdd)
    rows = np.array([ring.sweep(workspace, vpreset + offset, [code], f"fit_{index}")[0]
                     for index, offset in enumerate(FIT_OFFSETS)])
    frequency, current, vreg = rows[:, 0], rows[:, 1], rows[:, 3]
    centre = float(np.interp(vpreset, vpreset + np.array(FIT_OFFSETS), vreg))
    return RingFit(centre, np.polyfit(vreg - centre, frequency, 2), np.polyfit(vreg - centre, current, 2),
                   float(np.polyfit(FIT_OFFSETS, frequency, 2)[1]))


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
    frequency = fit.hz(fit.vreg)
    # FB starts 1 ns behind REF at the preset frequency
    phase = (-frequency * (REF_DELAY + START_ERROR)) % n

    def deck(scale):
        return spicelib.merge_parallel("\n".join([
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
            f".ic v(vctrl)={vpreset:.5f} v(xlpf.nc1)={vpreset:.5f} v(vreg)={fit.vreg:.5f} v(phase)={phase:.6f}",
            f".tran {SETTLE_STEP * scale:.3e} {stop:.6e} 0 {SETTLE_STEP * scale:.3e}",
            OPTIONS,
            ".save v(ref) v(fb) v(vctrl) v(xlpf.nc1) v(vreg)",
            ".control", "run", "wrdata settling.txt v(ref) v(fb) v(vctrl) v(xlpf.nc1) v(vreg)", ".endc",
        ]))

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

    # a preset code away from the ideal one can slip cycles before lock
    times, errors = measure.nearest_phase_error(ref, fb)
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


@dataclasses.dataclass
class Timing:
    """REF placement of the locked run: source delay, held window and step edge."""

    ref_delay: float
    held_from: float
    step_at: int
    stop: float

    @property
    def held_to(self):
        return self.held_from + HELD_CYCLES * TREF


def locked_deck(point, code, n, state, reference, cpen, stop, scale=1.0):
    """The whole core on transistors at a 200th of a VCO cycle."""
    step = 1 / plan.target_hz(n) / STEPS_PER_CYCLE * scale
    return spicelib.merge_parallel("\n".join([
        DRIVERS, SAMPLING_LOAD,
        f"xcore {TOP_PINS} pll_core",
        "cw1 vpreset 0 {cwire}", "cw2 ibn 0 {cwire}",
        static("en", 1), *band_bits(code), *divide_bits(n),
        rising("vcoen", VCO_START), rising("divrstb", DIVIDER_RELEASE), static("cpen", cpen),
        static("pre", 0), static("gear", 0), static("wck", 0),
        reference,
        f".ic v(xcore.vctrl)={state['vctrl']:.6f} v(xcore.xlpf.nc1)={state['nc1']:.6f} "
        f"v(xcore.vreg)={state['vreg']:.6f}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        OPTIONS,
        ".save v(ref) v(fb) v(ckout) v(xcore.vctrl) i(vdd)",
        ".control", "run", "wrdata locked.txt v(ref) v(fb) v(ckout) v(xcore.vctrl) i(vdd)", ".endc",
    ]))


def locked_wave(workspace, name, build):
    workspace.simulate_finer(name, f"ammratioring locked loop, {workspace.point}", build, STEP_SCALES, top=True)
    return spicelib.read_wrdata(workspace.folder / "locked.txt", ["ref", "fb", "ckout", "vctrl", "idd"])


def probe(workspace, code, n, state, name):
    """Loop open, ring and dividers running: FB edges and the ring's frequency."""
    stop = DIVIDER_RELEASE + (PROBE_CYCLES + 0.5) * TREF

    # the locked run's own step, so that its FB edges fall where the probe saw them
    def deck(scale):
        return locked_deck(workspace.point, code, n, state, reference_source(REF_DELAY), False, stop, scale)

    wave = locked_wave(workspace, name, deck)
    half = workspace.point.vdd / 2
    fb = window_edges(wave, "fb", half, DIVIDER_RELEASE)
    clock = window_edges(wave, "ckout", half, stop - 2 * TREF)
    ref = window_edges(wave, "ref", half)
    if fb.size < 2:
        raise measure.MeasurementError(f"{fb.size} FB edges in the probe run")
    return fb, ref, measure.frequency(clock)


@dataclasses.dataclass
class Trim:
    """Trimmed filter state, the last probe's edges and frequency, and the gain used."""

    state: dict
    fb: np.ndarray
    ref: np.ndarray
    frequency: float
    first_error: float
    gain: float
    probes: int


def trim(workspace, code, n, fit, settled):
    """Filter voltage at which the transistor ring runs at N times the reference.

    The probe runs at the settled voltage, and VCTRL is then moved by the fitted gain. Each
    100 ppm left over holds about 2 ps of phase error in the locked run, and the fitted gain
    can be a few percent off, so a first probe more than 0.3 % off is followed by a second
    one, and the last move takes the gain measured between the two.
    """
    target = plan.target_hz(n)
    state = {key: settled[key] for key in ("vctrl", "nc1", "vreg")}
    fb, ref, frequency = probe(workspace, code, n, state, "probe_1")
    first_error = frequency / target - 1
    gain = fit.vctrl_gain
    probes = 1
    if abs(first_error) > SECOND_PROBE_ERROR:
        shift = (target - frequency) / gain
        moved = {key: value + shift for key, value in state.items()}
        fb, ref, moved_frequency = probe(workspace, code, n, moved, "probe_2")
        gain = (moved_frequency - frequency) / shift
        state, frequency, probes = moved, moved_frequency, 2
    shift = (target - frequency) / gain
    return Trim({key: value + shift for key, value in state.items()}, fb, ref, frequency, first_error, gain, probes)


def locked(workspace, code, n, trimmed, offset):
    """Close the loop in lock, hold it, then step REF.

    REF edges are placed where the settled loop had them against FB. The last FB edge of
    the last probe is taken, because the first FB period still holds the ring's start-up,
    and it is moved to the trimmed frequency about the ring's start. The pump and PFD are
    enabled from the operating point on, since the pump's enable transient would throw
    the loop out of lock.
    """
    last = VCO_START + (trimmed.fb[-1] - VCO_START) * trimmed.frequency / plan.target_hz(n)
    ref_delay = REF_DELAY + ((last - offset - trimmed.ref[0]) % TREF)
    held_from = last + TREF / 2 + LEAD_CYCLES * TREF
    step_at = int(np.ceil((held_from - ref_delay) / TREF)) + HELD_CYCLES
    stop = ref_delay + (step_at + STEP_CYCLES - 0.5) * TREF + PHASE_STEP
    timing = Timing(ref_delay, held_from, step_at, stop)
    reference = stepped_reference(ref_delay, step_at, PHASE_STEP, stop)

    def deck(scale):
        return locked_deck(workspace.point, code, n, trimmed.state, reference, True, stop, scale)

    return locked_wave(workspace, "locked", deck), timing


def locked_figures(wave, n, vdd, timing):
    half = vdd / 2
    ref = window_edges(wave, "ref", half)
    fb = measure.edge_times(wave["time"], wave["fb"], half)
    times, errors = measure.paired_phase_error(ref, fb, TREF)

    # held cycles before the step, step response after it
    held_errors = errors[(times > timing.held_from) & (times < timing.held_to)]
    stepped = errors[times > timing.held_to][:STEP_CYCLES]
    if held_errors.size != HELD_CYCLES or stepped.size != STEP_CYCLES:
        raise measure.MeasurementError(f"{held_errors.size} held and {stepped.size} stepped reference edges, "
                                       f"{HELD_CYCLES} and {STEP_CYCLES} expected")
    offset = float(np.mean(held_errors))

    # The held cycles can still carry the tail of the start, which would run on under the
    # step response, so the response is taken from the tail's continuation.
    baseline = measure.decay_trend(held_errors, STEP_CYCLES)

    # jitter, spur and power over the held cycles only
    clock = window_edges(wave, "ckout", half, timing.held_from)
    held_clock = clock[clock < timing.held_to]
    period = 1 / plan.target_hz(n)
    inside = (wave["time"] >= timing.held_from) & (wave["time"] <= timing.held_to)
    span = wave["time"][inside][-1] - wave["time"][inside][0]
    power = -np.trapezoid(wave["idd"][inside], wave["time"][inside]) / span * vdd

    # N output cycles in every FB period, and each correction of the right sign
    counts = measure.check_cycles(clock, fb[fb > timing.held_from], n)
    judged = times > timing.held_from
    before = times[judged] + np.minimum(errors[judged], 0.0) - 0.2e-9
    vctrl_steps = (np.interp(times[judged] + 1e-9, wave["time"], wave["vctrl"])
                   - np.interp(before, wave["time"], wave["vctrl"]))
    edges = measure.check_correction(errors[judged] - offset, vctrl_steps, JUDGED_ERROR)

    return {
        "held_error_ps": float(np.max(np.abs(held_errors))) * 1e12,
        "held_spread_ps": measure.peak_to_peak(held_errors) * 1e12,
        "static_offset_ps": offset * 1e12,
        "tie_pp_ps": measure.peak_to_peak(measure.tie(held_clock, period)) * 1e12,
        "ref_spur_dbc": measure.ref_spur_dbc(held_clock, period, plan.FREF_HZ),
        "power_mw": power * 1e3,
        "fb_count": int(counts[0]),
        "correction_sign_ok": 1,
        "correction_edges": edges,
    }, stepped - baseline


# ------------------------------------------------------------------------------------------
# Model comparison
# ------------------------------------------------------------------------------------------

def model_response(parameters, n, code):
    """The sampled model's answer to the same step, its own static offset taken out."""
    vctrl = sampled.locked_vctrl(parameters, n, code)
    stepped = sampled.phase_step_response(parameters, n, code, vctrl, PHASE_STEP, STEP_CYCLES)
    still = sampled.phase_step_response(parameters, n, code, vctrl, 0.0, STEP_CYCLES)
    return np.asarray(stepped) - np.asarray(still), float(np.mean(still))


def picoseconds(values):
    return " ".join(f"{value * 1e12:+.2f}" for value in values)


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def run(point, folder, n, settle):
    watch = Stopwatch()
    result, code = calibrate(point, folder, n)
    spicelib.figure("sensor_nr", result["nr"])
    spicelib.figure("sensor_ratio", result["ratio"])
    spicelib.figure("preset_code", code)
    watch.lap("calibration")

    parameters = characterise(point, folder / "model")
    watch.lap("model")

    fit = fit_ring(point, folder, code)
    vpreset = plan.vpreset(point.vdd)
    spicelib.figure("fit_preset_ghz", fit.hz(fit.vreg) / 1e9)
    spicelib.figure("fit_kvco_per_v", fit.gain(fit.vreg) / fit.hz(fit.vreg))
    spicelib.figure("fit_vreg_offset_mv", (fit.vreg - vpreset) * 1e3)
    watch.lap("fit")

    wave, release = settling(point, folder, fit, n, settle)
    settled = settling_figures(wave, release, point.vdd)
    for name, value in settled.items():
        spicelib.figure(f"settle_{name}", value)
    watch.lap("settling")

    workspace = spicelib.Workspace(folder / "locked", point, LOCKED_CELLS, merged=True)
    trimmed = trim(workspace, code, n, fit, settled)
    first_hz = plan.target_hz(n) * (1 + trimmed.first_error)
    spicelib.figure("probe_error_pct", trimmed.first_error * 100)
    spicelib.figure("probe_fit_error_pct", (first_hz / fit.hz(settled["vreg"]) - 1) * 100)
    spicelib.figure("probe_count", trimmed.probes)
    spicelib.figure("probe_gain_ratio", trimmed.gain / fit.vctrl_gain)
    spicelib.figure("locked_vctrl", trimmed.state["vctrl"])
    watch.lap("probe")

    # An unlocked settling run's offset means nothing, so REF is then placed on FB.
    offset = settled["static_offset_ps"] * 1e-12 if np.isfinite(settled["lock_ns"]) else 0.0
    wave, timing = locked(workspace, code, n, trimmed, offset)
    figures, response = locked_figures(wave, n, point.vdd, timing)
    for name, value in figures.items():
        spicelib.figure(name if name in ("tie_pp_ps", "ref_spur_dbc", "power_mw") else f"locked_{name}", value)
    spicelib.figure("held_phase_error_ps", max(settled["held_error_ps"], figures["held_error_ps"]))
    spicelib.figure("step_ps", PHASE_STEP * 1e12)
    print(f"note: step response, transistors (ps): {picoseconds(response)}", flush=True)
    watch.lap("locked")

    expected, model_offset = model_response(parameters, n, code)
    print(f"note: step response, model (ps):       {picoseconds(expected)}", flush=True)
    spicelib.figure("step_model_offset_ps", model_offset * 1e12)
    spicelib.figure("step_model_error_pct", measure.step_gap_pct(response, expected, PHASE_STEP))
    watch.lap("comparison")


def main():
    parser = argparse.ArgumentParser(description="ammratioring loop bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = Path(spicelib.run_folder("loop", point))
    print(f"loop bench at {point}, N = {arguments.n}", flush=True)
    started = time.process_time()
    failure = None
    try:
        run(point, folder, arguments.n, arguments.settle_ns * 1e-9)
    except (spicelib.SimulationError, measure.MeasurementError, ValueError) as error:
        failure = error
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    if failure is not None:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
