# ==========================================================================================
# loop_locked.py  open-loop probes and the locked run on transistors
# ==========================================================================================
import dataclasses

import numpy as np

from bench.loop_common import (EDGE, HELD_CYCLES, OPTIONS, REF_DELAY, STEP_SCALES, SUPPLIES, TREF, WCK_CYCLES,
                               band_bits, divide_bits, reference_edges, rising, static, window_edges)
from bench import spicelib
from bench.loop_replay import logic_lines, toggles_between
from model import measure, plan

# locked run; REF follows the probe's FB edges up to GRID_EDGE and runs on their grid after
LOCKED_CELLS       = ["bias", "win", "pfd", "cp", "lpf", "ldo", "vco", "lsh", "buf", "div2", "pdiv"]
STEPS_PER_CYCLE    = 80
VCO_START          = 0.5e-9
DIVIDER_RELEASE    = 2e-9
PROBE_CYCLES       = 3
GRID_EDGE          = 2
SECOND_PROBE_ERROR = 3e-3
LATER_PROBE_ERROR  = 1e-4
MAX_PROBES         = 3
PHASE_STEP         = 20e-12
STEP_CYCLES        = 8
JUDGED_ERROR       = 2e-12

TOP_PINS = "vdd 0 en vcoen ref b0 b1 b2 b3 b4 s0 s1 s2 s3 pre gear cpen divrstb wck ckout fb wlo whi vpreset ibn"


@dataclasses.dataclass
class Timing:
    """REF placement of the locked run: source edges, held window and end."""

    rises: list
    held_from: float
    stop: float

    @property
    def held_to(self):
        return self.held_from + HELD_CYCLES * TREF


def locked_deck(point, code, n, state, reference, logic, stop, scale=1.0):
    """The whole core on transistors at an 80th of a VCO cycle.

    A 100th took 17 % more CPU, and at tt the figures moved by 0.10 ps or less (held error
    1.54 and 1.64 ps, TIE 1.25 and 1.34 ps), 0.7 dB (spur) and 0.55 % of the step (model
    agreement). A 200th moved them by 0.22 ps or less from a 100th. The ring's frequency
    moves with the step (160 ppm from a 100th to an 80th), which the probes see too, since
    they run at the same step.
    """
    step = 1 / plan.target_hz(n) / STEPS_PER_CYCLE * scale
    return spicelib.merge_parallel("\n".join([
        SUPPLIES,
        f"xcore {TOP_PINS} pll_core",
        "xload ckout 0 sampling_load",
        "cw1 vpreset 0 {cwire}", "cw2 ibn 0 {cwire}",
        static("en", 1), *band_bits(code), *divide_bits(n),
        rising("vcoen", VCO_START), rising("divrstb", DIVIDER_RELEASE),
        *logic,
        reference,
        # The restorer's input stage output (a) starts at its running mean, half VREG. From the
        # stopped ring's low level the coupling capacitor lifted the mean of x 94 mV above its
        # bias over the first 6 ns, and the restorer's delay then drifted for 20 ns through the
        # held cycles (TIE 8.5 against 3.5 ps at ss 125 C).
        # The PFD's flops start reset (YU and YD high), as between two edges in lock. With CPEN
        # high its reset loop has only a mid-rail operating point, which resolved into UP alone
        # or UP and DN together depending on the deck's line order, and UP alone put 0.2 mV on
        # VCTRL before the first REF edge (TIE 3.9 against 1.0 ps at tt).
        f".ic v(xcore.vctrl)={state['vctrl']:.6f} v(xcore.xlpf.nc1)={state['nc1']:.6f} "
        f"v(xcore.vreg)={state['vreg']:.6f} v(xcore.xlsh.a)={state['vreg'] / 2:.6f} "
        f"v(xcore.xpfd.yu)={point.vdd:.4f} v(xcore.xpfd.yd)={point.vdd:.4f}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        OPTIONS,
        ".save v(ref) v(fb) v(ckout) v(xcore.vctrl) v(xcore.vreg) i(vdd)",
        ".control", "run", "wrdata locked.txt v(ref) v(fb) v(ckout) v(xcore.vctrl) v(xcore.vreg) i(vdd)", ".endc",
    ]))


def locked_wave(workspace, name, build):
    workspace.simulate_finer(name, f"ammratioring locked loop, {workspace.point}", build, STEP_SCALES, top=True)
    return spicelib.read_wrdata(workspace.folder / "locked.txt", ["ref", "fb", "ckout", "vctrl", "vreg", "idd"])


def probe(workspace, code, n, state, logic, name):
    """Loop open, ring and dividers running: FB edges and the ring's frequency."""
    stop = DIVIDER_RELEASE + (PROBE_CYCLES + 0.5) * TREF
    reference = f"xrefclock ref vddb 0 refclock params: delay={REF_DELAY:.6e}"
    pins = REF_DELAY + logic.ref_delay + TREF * np.arange(int(stop / TREF) + 1)
    lines = logic_lines(logic, pins, closed=False)

    # the locked run's own step, so that its FB edges fall where the probe saw them
    def deck(scale):
        return locked_deck(workspace.point, code, n, state, reference, lines, stop, scale)

    wave = locked_wave(workspace, name, deck)
    half = workspace.point.vdd / 2
    fb = window_edges(wave, "fb", half, DIVIDER_RELEASE)
    clock = window_edges(wave, "ckout", half, stop - 2 * TREF)
    ref = window_edges(wave, "ref", half)
    if fb.size < 2:
        raise measure.MeasurementError(f"{fb.size} FB edges in the probe run")
    vreg = measure.interval_mean(wave["time"], wave["vreg"], clock[0], clock[-1])
    return fb, ref, measure.frequency(clock), vreg


@dataclasses.dataclass
class Trim:
    """Trimmed filter state, the last probe's edges and frequency, and the gain used."""

    state: dict
    fb: np.ndarray
    ref: np.ndarray
    frequency: float
    first_error: float
    first_vreg: float
    gain: float
    probes: int


def trim(workspace, code, n, fit, settled, logic):
    """Filter voltage at which the transistor ring runs at N times the reference.

    The probe runs at the settled voltage, and VCTRL is then moved by the fitted gain. Each
    100 ppm left over holds about 2 ps of phase error in the locked run, and the fitted gain
    can be a few percent off, so a first probe more than 0.3 % off is followed by a second
    one, and the last move takes the gain measured between the last two. The secant over a
    large first move still left 250 ppm at ss 125 C, so a third probe follows while the
    last is more than 100 ppm off.
    """
    target = plan.target_hz(n)
    state = {key: settled[key] for key in ("vctrl", "nc1", "vreg")}
    fb, ref, frequency, first_vreg = probe(workspace, code, n, state, logic, "probe_1")
    first_error = frequency / target - 1
    error = first_error
    gain = fit.vctrl_gain
    probes = 1
    while probes < MAX_PROBES and abs(error) > (SECOND_PROBE_ERROR if probes == 1 else LATER_PROBE_ERROR):
        shift = (target - frequency) / gain
        moved = {key: value + shift for key, value in state.items()}
        fb, ref, moved_frequency, _ = probe(workspace, code, n, moved, logic, f"probe_{probes + 1}")
        gain = (moved_frequency - frequency) / shift
        state, frequency = moved, moved_frequency
        probes += 1
        error = frequency / target - 1
    shift = (target - frequency) / gain
    return Trim({key: value + shift for key, value in state.items()}, fb, ref, frequency, first_error, first_vreg,
                gain, probes)


def place_reference(feedback, offset, delay):
    """REF source edges on the predicted FB edges, then on their grid with the step.

    The first FB edge comes from the dividers' release and is about 15 ps off the counted
    ones, so a REF grid through the later edges alone kicked the loop by that much at its
    first comparison, and the kick was still decaying through the held cycles (2 ps at
    tt). REF therefore rises on every predicted FB edge, less the settled loop's static
    offset and the driver's delay, and runs on the grid from the last one.
    """
    aligned = np.asarray(feedback, dtype=float) - offset - delay
    if aligned.size < 2 or np.any(np.diff(aligned) < TREF / 2):
        raise measure.MeasurementError("the probe's FB edges give no REF placement")
    if aligned[0] < EDGE:
        raise measure.MeasurementError(f"the first REF edge would fall at {aligned[0] * 1e9:.3f} ns")
    later = aligned[-1] + TREF * np.arange(1, HELD_CYCLES + STEP_CYCLES + 1)
    later[HELD_CYCLES:] += PHASE_STEP
    rises = [*aligned, *later]
    return Timing(rises, feedback[-1] + TREF / 2, later[-1] + TREF / 2)


def locked(workspace, code, n, trimmed, offset, logic):
    """Close the loop in lock, hold it, then step REF.

    The last probe's FB edges are moved to the trimmed frequency about the ring's start,
    and REF is placed on them up to GRID_EDGE, after which the ring's start-up has settled
    to within 40 ppm. The pump and PFD are enabled from the operating point on,
    since the pump's enable transient would throw the loop out of lock. The logic's
    outputs start from the cycle that asserted LOCK on the first REF edge.
    """
    if trimmed.fb.size <= GRID_EDGE:
        raise measure.MeasurementError(f"{trimmed.fb.size} FB edges in the probe, {GRID_EDGE + 1} needed")
    feedback = VCO_START + (trimmed.fb[:GRID_EDGE + 1] - VCO_START) * trimmed.frequency / plan.target_hz(n)
    delay = trimmed.ref[0] - REF_DELAY
    timing = place_reference(feedback, offset, delay)
    reference = reference_edges(timing.rises, timing.stop)
    pins = np.array(timing.rises) + delay
    lines = logic_lines(logic, pins, closed=True)

    # a toggling WCK must show both its edges in the held window
    held = toggles_between(logic, pins, timing.held_from, timing.held_to)
    for net, pattern in logic.patterns.items():
        if not pattern.constant and set(held.get(net, [])) != {0, 1}:
            raise measure.MeasurementError(f"the held window misses a rise or a fall of {net.upper()}")
    periodic = bool(toggles_between(logic, pins, timing.held_to, timing.stop))

    def deck(scale):
        return locked_deck(workspace.point, code, n, trimmed.state, reference, lines, timing.stop, scale)

    return locked_wave(workspace, "locked", deck), timing, periodic


def step_baseline(held_errors, cycles, periodic):
    """The phase errors that the step's cycles would have held without the step.

    The held cycles can still carry the tail of the start, which would run on under the
    step response, so a decay trend fitted to them is continued. A logic output that
    toggles through the step makes a periodic pattern that no trend follows, so the held
    response one WCK period earlier is taken instead.
    """
    if not periodic:
        return measure.decay_trend(held_errors, cycles)
    held = np.asarray(held_errors, dtype=float)
    if held.size < WCK_CYCLES or cycles > WCK_CYCLES:
        raise measure.MeasurementError(f"{held.size} held and {cycles} stepped cycles give no baseline "
                                       f"one WCK period ({WCK_CYCLES} cycles) earlier")
    return held[held.size - WCK_CYCLES:held.size - WCK_CYCLES + cycles]


def locked_figures(wave, n, vdd, timing, periodic):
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
    baseline = step_baseline(held_errors, STEP_CYCLES, periodic)

    # jitter, spur, sidebands and power over the held cycles only
    clock = window_edges(wave, "ckout", half, timing.held_from)
    held_clock = clock[clock < timing.held_to]
    period = 1 / plan.target_hz(n)
    wck_period = held_clock[-WCK_CYCLES * n:]
    sidebands = measure.sideband_levels(wck_period, period, plan.FREF_HZ, WCK_CYCLES)
    sideband, harmonic = measure.sideband_dbc(wck_period, period, plan.FREF_HZ, WCK_CYCLES)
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
        "wck_sideband_dbc": sideband,
        "wck_sideband_k": harmonic,
        "power_mw": power * 1e3,
        "fb_count": int(counts[0]),
        "correction_sign_ok": 1,
        "correction_edges": edges,
    }, stepped - baseline, sidebands
