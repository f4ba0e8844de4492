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
  model        the block decks at this corner and the sampled model built from them, run
               in a second process beside the other runs
  settling     bias, window, PFD, pump, filter and regulator on transistors with the ring
               and dividers behavioural, fitted at this corner to the ring driven through
               the ldo from VCTRL; pll_ctrl runs in Icarus through d_cosim from its
               re-acquire command at the preset code, and drives release, gear, window
               clock and band code through kit-size drivers (settle_*, kickback_*)
  locked       the whole loop on transistors (pll_core), started in lock at the filter
               voltage that an open-loop probe trims from the settled one, with REF placed
               on the probe's FB edges: ten held cycles, then a REF phase step with GEAR
               low, compared cycle by cycle with the sampled model (probe_*, locked_*, step_*);
               PRE, CPEN and WCK repeat what the logic drove in LOCKED in the settling run,
               cycle by cycle on the run's own REF edges

held_phase_error_ps is the larger of the two runs' figures over their held cycles. The
TIE, spur, WCK sidebands and power come from the held cycles of the locked run alone, after
the lead-in has settled and before the step. The sensor is switched off while the loop
runs, and the locked run leaves it out.
"""

import argparse
import dataclasses
import multiprocessing
import os
import re
import signal
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import cosim, ring, sensor, spicelib  # noqa: E402
from bench.model import characterise  # noqa: E402
from model import mapper, measure, plan, sampled  # noqa: E402

TREF               = 1 / plan.FREF_HZ
EDGE               = 20e-12
REF_DELAY          = 1e-9
START_ERROR        = 1e-9
HELD_CYCLES        = 10
LOCK_PS            = 10.0
STEP_SCALES        = (1.0, 0.85, 0.7)

# ring fit, at the preset code and the codes of its one step
FIT_OFFSETS        = (-0.03, 0.0, 0.03)
FIT_REACH          = 1
FIT_SLOTS          = 2

# logic in LOCKED, read over two WCK periods after LOCK
WCK_CYCLES         = 8
LOGIC_CYCLES       = 2 * WCK_CYCLES
REPLAYED_NETS      = ("pre", "cpen", "wck")

# settling run, which stops one reference cycle after the held and logic cycles that follow
# LOCK, and at the latest 12 reference cycles after the gear
SETTLE_NS          = plan.GEAR_NS + 48
SETTLE_CHGTOL      = 1e-18
# largest step and trtol, tried in turn while the run stalls
SETTLE_TRIES       = ((40e-12, 3), (40e-12, 2), (20e-12, 1))
AFTER_LOCK         = (max(HELD_CYCLES, LOGIC_CYCLES) + 1) * TREF
SETTLE_CELLS       = ["bias", "win", "pfd", "cp", "lpf", "ldo"]
LOGIC_NETS         = ["pre", "gear", "cpen", "divrstb", "wck"] + [f"b{bit}" for bit in range(plan.BAND_BITS)]
KICK_BEFORE        = 50e-12
KICK_AFTER         = 1e-9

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

# ------------------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------------------
SUPPLIES = "\n".join([spicelib.BENCH_PARTS, "vddb vddb 0 {vdd}", "vdd vdd 0 {vdd}"])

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


def band_bits(code):
    return [static(f"b{bit}", code >> bit & 1) for bit in range(plan.BAND_BITS)]


def divide_bits(n):
    return [static(f"s{bit}", (n // 2) >> bit & 1) for bit in range(4)]


def reference_edges(rises, stop):
    """REF as a PWL of the given rising edges, through 50 Ohm into a driver pair."""
    points = [(0.0, "0")]
    for rise in rises:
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


def _run_beside(sender, function, arguments):
    os.setpgid(0, 0)
    try:
        sender.send(("value", function(*arguments)))
    except Exception as error:
        sender.send(("error", error))


class Beside:
    """A stage that needs nothing from the others, run in a forked process for the wall time.

    Its CPU and that of its simulations reach this process's child usage only when it is
    joined, so the stage that takes the result is charged with all of it. The process leads
    its own group, so that a stop also ends the simulation it is running.
    """

    def __init__(self, function, *arguments):
        context = multiprocessing.get_context("fork")
        self.receiver, sender = context.Pipe(duplex=False)
        self.process = context.Process(target=_run_beside, args=(sender, function, arguments))
        self.process.start()
        sender.close()

    def result(self):
        try:
            kind, value = self.receiver.recv()
        except EOFError:
            kind, value = "error", measure.MeasurementError("a stage run beside the others ended with no result")
        self.process.join()
        if kind == "error":
            raise value
        return value

    def stop(self):
        if self.process.is_alive():
            try:
                os.killpg(self.process.pid, signal.SIGTERM)
            except ProcessLookupError:
                self.process.terminate()
        self.process.join()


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


def fit_codes(code):
    return [step for step in range(code - FIT_REACH, code + FIT_REACH + 1) if 0 <= step < 2 ** plan.BAND_BITS]


def fit_sequence(codes):
    """Each code held for FIT_SLOTS slots of the ring deck, of which the last is fitted.

    A slot is four ring cycles, and after a change of several band bits the ring takes
    about three cycles to settle (code 3 to 4 at ss 125 C read 1.2 % fast), so the fit
    takes each code's last slot.
    """
    return [fitted for fitted in codes for _ in range(FIT_SLOTS)]


def settled_slots(rows, codes):
    rows = np.asarray(rows)
    if len(rows) != len(codes) * FIT_SLOTS:
        raise measure.MeasurementError(f"{len(rows)} ring slots, {len(codes) * FIT_SLOTS} expected")
    return rows[FIT_SLOTS - 1::FIT_SLOTS]


def slot_means(folder, name, codes, vdd):
    """Mean VREG and ring current over the cycles of each code's slot that ring.sweep() times.

    ring.sweep() divides by the span between the first and last edge but integrates only
    the samples inside it, which reads VREG about 2 mV low at its 2 ps step, so the means
    are taken again here with the ends interpolated.
    """
    wave = spicelib.read_wrdata(Path(folder) / f"{name}_wave.txt", ["out", "current", "vreg", "slot"])
    rises = measure.edge_times(wave["time"], wave["out"], vdd / 2)
    means = []
    for slot in ring.slot_bounds(wave["time"], wave["slot"], vdd / 2, len(codes)):
        inside = ring.timed_rises(rises, slot)
        means.append([measure.interval_mean(wave["time"], wave[column], inside[0], inside[-1])
                      for column in ("vreg", "current")])
    return np.array(means)


def fit_ring(point, folder, code):
    """The transistor ring at the preset code and its neighbours on the ldo, at three VCTRL points.

    The ring deck drives its band bits through kit-size drivers, as the loop drives them.
    """
    workspace = spicelib.Workspace(folder / "ring_fit", point, ring.cells())
    vpreset = plan.vpreset(point.vdd)
    codes = fit_codes(code)
    sequence = fit_sequence(codes)
    rows = []
    for index, offset in enumerate(FIT_OFFSETS):
        name = f"fit_{index}"
        frequency = settled_slots(ring.sweep(workspace, vpreset + offset, sequence, name), codes)[:, 0]
        means = settled_slots(slot_means(workspace.folder, name, sequence, point.vdd), codes)
        rows.append(np.column_stack([frequency, means]))
    rows = np.array(rows)
    fits = {}
    for column, fitted in enumerate(codes):
        frequency, vreg, current = rows[:, column, 0], rows[:, column, 1], rows[:, column, 2]
        centre = float(np.interp(vpreset, vpreset + np.array(FIT_OFFSETS), vreg))
        fits[fitted] = RingFit(centre, np.polyfit(vreg - centre, frequency, 2), np.polyfit(vreg - centre, current, 2),
                               float(np.polyfit(FIT_OFFSETS, frequency, 2)[1]))
    return fits


# ------------------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------------------

def settle_release():
    """Start of the REF source edge on which the logic releases the loop."""
    return cosim.release_time(cosim.release_edge(None, REF_DELAY), REF_DELAY)


def level(node, vdd):
    """A logic net as 0 or 1, smooth over 40 mV, because a hard step stalls the step control."""
    return f"(0.5+0.5*tanh((v({node})-{vdd / 2:.4f})/0.02))"


def ring_lines(fits, code, n, phase, vdd):
    """Behavioural ring and dividers: the fit of whichever code the band bits select.

    A code outside the fitted ones stops the ring, so that a second band step shows as a
    loop that fails rather than as a ring of the wrong code. The divider counts only while
    DIVRSTB is high.
    """
    selected = {fitted: f"exp(-50*(v(code)-{fitted})*(v(code)-{fitted}))" for fitted in fits}
    frequency = "+".join(f"{selected[fitted]}*{fit.expression(fit.frequency)}" for fitted, fit in fits.items())
    current = "+".join(f"{selected[fitted]}*{fit.expression(fit.current)}" for fitted, fit in fits.items())
    others = "-".join(["1"] + list(selected.values()))
    return [
        "* behavioural ring and dividers, fitted to the ring bench at this corner",
        "bcode code 0 v=" + "+".join(f"{2 ** bit}*{level(f'b{bit}', vdd)}" for bit in range(plan.BAND_BITS)),
        f"bring vreg 0 i={current}+({others})*{fits[code].expression(fits[code].current)}",
        f"bphase 0 phase i=1e-9*({frequency})*{level('divrstb', vdd)}",
        "cphase phase 0 1n",
        f"bfb fbraw 0 v={{vdd}}/2*(1+tanh(20*sin(2*pi*v(phase)/{n})))",
        "rfb fbraw fbin 100",
        "xfbdrv fbin fb vddb 0 drive",
        f".ic v(phase)={phase:.6f}",
        "* time since LOCK, in ns, for the end of the run",
        f"blocktime 0 locktime i={level('lock_s', vdd)}",
        "clocktime locktime 0 1n",
    ]


def stall_time(log):
    """Simulated time at which ngspice gave up with "Timestep too small"."""
    found = re.findall(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    return float(found[-1]) if found else float("nan")


def settle_tries(workspace, title, deck):
    """Run the settling deck at each of SETTLE_TRIES in turn until one gets through."""
    for index, (step, trtol) in enumerate(SETTLE_TRIES):
        last = index == len(SETTLE_TRIES) - 1
        started = spicelib.child_cpu_seconds()
        try:
            return workspace.simulate_finer("settling", title,
                                            lambda scale, step=step, trtol=trtol: deck(scale, step, trtol),
                                            STEP_SCALES if last else STEP_SCALES[:1])
        except spicelib.SimulationError as error:
            if last or "Timestep too small" not in str(error):
                raise
            when = stall_time((workspace.folder / "settling.log").read_text(errors="replace"))
            after, again = spicelib.child_cpu_seconds() - started, SETTLE_TRIES[index + 1]
            print(f"note: settling stalled at trtol {trtol} and {step * 1e12:g} ps at {when * 1e9:.2f} ns "
                  f"after {after:.0f} CPU-s, run again at trtol {again[1]} and {again[0] * 1e12:g} ps", flush=True)


def settling(point, folder, fits, code, n, settle):
    """Transistor pump, filter and regulator with the behavioural ring and the logic in Icarus."""
    workspace = spicelib.Workspace(folder / "settling", point, SETTLE_CELLS, merged=True)
    vvp = cosim.build(workspace.folder)
    vpreset = plan.vpreset(point.vdd)
    release = settle_release()
    stop = release + settle
    fit = fits[code]

    # FB comes START_ERROR after the divider's release at the preset frequency
    phase = (-fit.hz(fit.vreg) * START_ERROR) % n
    columns = ["ref", "fb", "vctrl", "nc1", "vreg", "wck", "pre_s", "cpen_s", "wck_s", "divrstb_s", "gear_s",
               "lock_s", "err_s"]
    vectors = " ".join(f"v({column})" for column in columns).replace("v(nc1)", "v(xlpf.nc1)")

    # The bit levels are wanted at the end only, so they stay out of the waveform file. They are
    # read in the control block, because a .meas line makes batch ngspice run the deck twice.
    held_nets = [f"b{bit}_s" for bit in range(plan.BAND_BITS)] + [f"s{bit}_s" for bit in range(4)]
    finals = [line for net in held_nets
              for line in (f"let end_{net} = v({net})[length(time)-1]", f"print end_{net}")]

    # Kit device charges lie far below ngspice's default chgtol (1e-14 C), so the step control
    # never saw a kit edge. The run crossed one in a single full step and Newton then failed at
    # every smaller step ("Timestep too small" at band bit edges, the release and FB edges,
    # most often at ff -40 C). At SETTLE_CHGTOL each kit edge sets its own step and the maximum
    # step only bounds the quiet stretches. Note that 1e-17 C still stalled at ff at 20 ps.
    #
    # The logic's A devices make ngspice cut trtol from 7 to 1 unless xtrtol is set. At tt,
    # trtol 3 with a 40 ps step took 35 % less CPU than trtol 1 with 20 ps, and the settled
    # figures moved by 0.005 ps or less. At trtol 7 the run stalled just after the release.
    # At ff -40 C trtol 3 stalls again and again after the release (133.8 ns, and 148.6 ns
    # once that stretch ran at trtol 1), so a stalled run is made again at the next settings
    # of SETTLE_TRIES. The last of them has passed at every corner.
    def deck(scale, step, trtol):
        body = spicelib.merge_parallel("\n".join([
            SUPPLIES,
            "xbias vdd 0 en ibp ibn bias",
            "xwin vdd 0 wck vctrl vlo vpreset vhi wlo whi win",
            "xpfd vdd 0 ref fb cpen up upb dn dnb pfd",
            "xcp vdd 0 up upb dn dnb cpen gear ibn vctrl cp",
            "xlpf vdd 0 vctrl pre gear vpreset ibn lpf",
            "xldo vdd 0 en vctrl vreg ibn ldo",
            *ring_lines(fits, code, n, phase, point.vdd),
            "* logic inputs",
            "xwlopin wlo vdd 0 clockpin",
            "xwhipin whi vdd 0 clockpin",
            "* band bits and DIVRSTB feed the behavioural ring and dividers, so their drivers get",
            "* the logic input load they would see in the core",
            *[f"x{net}pin {net} vdd 0 clockpin" for net in ["divrstb", *(f"b{bit}" for bit in range(plan.BAND_BITS))]],
            *[f"cw{index} {node} 0 {{cwire}}" for index, node in
              enumerate(["ibp", "ibn", "vctrl", "vlo", "vpreset", "vhi", "up", "upb", "dn", "dnb", "vreg",
                         "divrstb", *[f"b{bit}" for bit in range(plan.BAND_BITS)]])],
            static("en", 1),
            f"xrefclock ref vddb 0 refclock params: delay={REF_DELAY:.6e}",
            cosim.instance(vvp, code, n, None, REF_DELAY, folder=workspace.folder),
            cosim.drives(LOGIC_NETS),
            f".ic v(vctrl)={vpreset:.5f} v(xlpf.nc1)={vpreset:.5f} v(vreg)={fit.vreg:.5f}",
            f".tran {step * scale:.3e} {stop:.6e} 0 {step * scale:.3e}",
            f"{OPTIONS} chgtol={SETTLE_CHGTOL:g}",
            f".save {vectors} v(locktime) {' '.join(f'v({net})' for net in held_nets)}",
            ".control", f"set xtrtol={trtol}", f"stop when v(locktime) > {AFTER_LOCK * 1e9:.1f}", "run",
            *finals, f"wrdata settling.txt {vectors}", ".endc",
        ]))
        return body

    log = settle_tries(workspace, f"ammratioring settling, behavioural ring, {point}", deck)
    cosim.check_log(log, workspace.folder / "settling.log")
    levels = spicelib.measures(log, *[f"end_{net}" for net in held_nets])
    wave = spicelib.read_wrdata(workspace.folder / "settling.txt", columns)
    return wave, {name[4:-2]: value for name, value in levels.items()}, release


def held(times, errors, stop):
    """Phase errors of the last HELD_CYCLES reference cycles."""
    last = errors[times > stop - (HELD_CYCLES + 0.5) * TREF]
    if last.size < HELD_CYCLES:
        raise measure.MeasurementError(f"only {last.size} reference cycles in the held window")
    return last[-HELD_CYCLES:]


def logic_figures(wave, levels, release, vdd):
    """What the logic did: release, gear, the band code it holds, LOCK and ERR."""
    half = vdd / 2
    end = wave["time"][-1]
    divrstb = cosim.transitions(wave["time"], wave["divrstb_s"], half)[0]
    lock = cosim.transitions(wave["time"], wave["lock_s"], half)[0]
    gear = cosim.transitions(wave["time"], wave["gear_s"], half)[1]
    if divrstb.size != 1:
        raise measure.MeasurementError(f"DIVRSTB rose {divrstb.size} times, once expected")
    released = divrstb[0]
    if not release < released < release + TREF / 2:
        raise measure.MeasurementError(f"the logic released the loop at {released * 1e9:.3f} ns, "
                                       f"not on the REF edge at {release * 1e9:.3f} ns")
    gear = gear[gear > released]

    def word(prefix, bits):
        return sum(int(levels[f"{prefix}{bit}"] > half) << bit for bit in range(bits))
    return released, {
        "release_ns": released * 1e9,
        "gear_ns": (gear[-1] - released) * 1e9 if gear.size else float("nan"),
        "band_code": word("b", plan.BAND_BITS),
        "divsel": word("s", 4),
        "logic_lock": int(np.interp(end, wave["time"], wave["lock_s"]) > half),
        "logic_lock_ns": (lock[0] - released) * 1e9 if lock.size else float("nan"),
        "logic_err": int(np.interp(end, wave["time"], wave["err_s"]) > half),
    }


def kickback(wave, released, vdd):
    """VCTRL step across the window clock's edges, and across REF edges without one."""
    half = vdd / 2
    rises, falls = cosim.transitions(wave["time"], wave["wck"], half)
    clock = np.sort(np.concatenate([rises, falls]))
    clock = clock[(clock > released) & (clock < wave["time"][-1] - KICK_AFTER)]
    if clock.size < 2:
        raise measure.MeasurementError(f"{clock.size} window clock edges after the release")
    ref = window_edges(wave, "ref", half, released + TREF)
    ref = ref[(ref < wave["time"][-1] - KICK_AFTER)]
    plain = ref[np.min(np.abs(ref[:, None] - clock[None, :]), axis=1) > TREF / 4]
    sampled = measure.steps_across(wave["time"], wave["vctrl"], clock, KICK_BEFORE, KICK_AFTER)
    others = measure.steps_across(wave["time"], wave["vctrl"], plain, KICK_BEFORE, KICK_AFTER)

    # the sampling edge that the band check reads, three REF cycles before the check
    check = released + (plan.CHECK_REF_CYCLES - 3) * TREF
    nearest = int(np.argmin(np.abs(clock - check)))
    return {
        "kickback_mv": abs(sampled[nearest]) * 1e3,
        "kickback_worst_mv": float(np.max(np.abs(sampled))) * 1e3,
        "kickback_ref_mv": float(np.max(np.abs(others))) * 1e3,
        "kickback_edges": clock.size,
    }


def settling_figures(wave, levels, release, vdd):
    released, logic = logic_figures(wave, levels, release, vdd)
    ref = window_edges(wave, "ref", vdd / 2, released)
    fb = measure.edge_times(wave["time"], wave["fb"], vdd / 2)

    # a preset code away from the ideal one can slip cycles before lock
    times, errors = measure.nearest_phase_error(ref, fb)
    last = held(times, errors, wave["time"][-1])
    late = np.flatnonzero(np.abs(errors) >= LOCK_PS * 1e-12)
    if not late.size:
        lock = 0.0
    elif late[-1] + 1 < errors.size:
        lock = times[late[-1] + 1] - released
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
        **logic,
    }, kickback(wave, released, vdd)


# ------------------------------------------------------------------------------------------
# Logic outputs in LOCKED
# ------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Pattern:
    """A logic output over one WCK period of LOCKED, cycle 0 on the REF edge that asserts LOCK.

    delay runs from the REF pin's rise to the midpoint of the logic's edge at its bridge.
    """

    levels: tuple
    delay: float = float("nan")

    @property
    def constant(self):
        return len(set(self.levels)) == 1

    @property
    def edges(self):
        """Edges in one period."""
        return sum(level != before for level, before in zip(self.levels, self.levels[-1:] + self.levels[:-1]))

    def text(self):
        return "".join(str(level) for level in self.levels)


@dataclasses.dataclass(frozen=True)
class LockedLogic:
    """The replayed outputs, and the delay from REF's source edge to its pin."""

    patterns: dict
    ref_delay: float


def cycle_levels(time, volts, rises, threshold):
    """Level in each whole REF cycle from the given rises, and each edge's delay after its rise.

    The logic is REF-synchronous, so an output may change once a cycle, in its first half.
    """
    rises = np.asarray(rises, dtype=float)
    end = time[-1]
    whole = rises[rises + TREF <= end]
    if whole.size == 0:
        return np.zeros(0, dtype=int), np.zeros(0)
    up, down = cosim.transitions(time, volts, threshold)
    edges = np.sort(np.concatenate([up, down]))
    edges = edges[(edges >= whole[0]) & (edges < whole[-1] + TREF)]
    cycle = np.searchsorted(whole, edges, side="right") - 1
    delays = edges - whole[cycle]
    if np.any(delays > TREF / 2):
        late = edges[np.argmax(delays)]
        raise measure.MeasurementError(f"a logic edge at {late * 1e9:.3f} ns comes late in its REF cycle")
    if np.unique(cycle).size != cycle.size:
        raise measure.MeasurementError("a logic output changes twice in one REF cycle")
    levels = (np.interp(whole + TREF / 2, time, volts) > threshold).astype(int)
    return levels, delays


def repeating_pattern(levels, period=WCK_CYCLES, periods=2):
    """One period of a pattern that is constant or repeats every period cycles."""
    levels = tuple(int(level) for level in levels)
    if len(levels) < periods * period:
        raise measure.MeasurementError(f"{len(levels)} REF cycles after LOCK, {periods * period} needed "
                                       f"to tell a pattern of {period}")
    if any(levels[index] != levels[index - period] for index in range(period, len(levels))):
        raise measure.MeasurementError(f"pattern {''.join(map(str, levels))} is neither constant nor "
                                       f"repeating every {period} REF cycles")
    return levels[:period]


def locked_logic(wave, vdd):
    """What the logic drives in LOCKED, read from the settling run after LOCK.

    PRE, CPEN and WCK are replayed in the locked run. DIVRSTB must stay high, since the
    locked run releases the dividers once at its start, and GEAR may only end, since the
    locked run is judged after the gear, with GEAR low.
    """
    half = vdd / 2
    time = wave["time"]
    lock = cosim.transitions(time, wave["lock_s"], half)[0]
    if lock.size != 1:
        raise measure.MeasurementError(f"LOCK rose {lock.size} times in the settling run, once expected")
    rises = window_edges(wave, "ref", half)
    first = int(np.searchsorted(rises, lock[0])) - 1
    if first < 0:
        raise measure.MeasurementError("LOCK rose before the first REF edge")
    rises = rises[first:]

    patterns = {}
    for net in REPLAYED_NETS:
        levels, delays = cycle_levels(time, wave[f"{net}_s"], rises, half)
        pattern = repeating_pattern(levels)
        patterns[net] = Pattern(pattern, float(np.median(delays)) if delays.size else float("nan"))

    divrstb, _ = cycle_levels(time, wave["divrstb_s"], rises, half)
    if divrstb.size < LOGIC_CYCLES or not np.all(divrstb == 1):
        raise measure.MeasurementError("DIVRSTB does not stay high in LOCKED")
    gear, _ = cycle_levels(time, wave["gear_s"], rises, half)
    if np.any(np.diff(gear) > 0):
        raise measure.MeasurementError("GEAR rose in LOCKED")

    # REF's source rises at REF_DELAY and every TREF after
    sources = REF_DELAY + TREF * np.rint((rises - REF_DELAY) / TREF)
    return LockedLogic(patterns, float(np.median(rises - sources)))


def replayed_edges(pattern, pins):
    """Times and new levels of a pattern's edges, cycle 0 on the first of the REF pin rises."""
    times, levels = [], []
    level = pattern.levels[-1]
    for index, rise in enumerate(pins):
        wanted = pattern.levels[index % len(pattern.levels)]
        if wanted != level:
            times.append(rise + pattern.delay)
            levels.append(wanted)
            level = wanted
    return np.array(times), np.array(levels, dtype=int)


def replay(name, pattern, pins):
    """A logic output as the logic drives it, through the same driver as in the settling run."""
    if pattern.constant:
        return static(name, pattern.levels[0])
    if not np.isfinite(pattern.delay):
        raise measure.MeasurementError(f"{name.upper()} toggles with no delay after REF")
    rail = {0: "0", 1: "vdd"}
    points = [(0.0, rail[pattern.levels[-1]])]
    for when, level in zip(*replayed_edges(pattern, pins)):
        points += [(when - EDGE / 2, rail[1 - level]), (when + EDGE / 2, rail[level])]
    return pwl(name, points)


def logic_lines(logic, pins, closed):
    """PRE, CPEN, GEAR and WCK of a run started in lock; with the loop open CPEN stays low."""
    patterns = logic.patterns
    return [replay("pre", patterns["pre"], pins),
            replay("cpen", patterns["cpen"], pins) if closed else static("cpen", 0),
            static("gear", 0),
            replay("wck", patterns["wck"], pins)]


def toggles_between(logic, pins, start, stop):
    """Edges of the replayed outputs between start and stop, by net."""
    found = {}
    for net, pattern in logic.patterns.items():
        if pattern.constant:
            continue
        times, levels = replayed_edges(pattern, pins)
        inside = (times > start) & (times < stop)
        if np.any(inside):
            found[net] = levels[inside]
    return found


# ------------------------------------------------------------------------------------------
# Locked run on transistors
# ------------------------------------------------------------------------------------------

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

STAGES = ("calibration", "fit", "settling", "probe", "locked")


def run(point, folder, n, settle, code=None, until="locked"):
    model = Beside(characterise, point, folder / "model") if until == STAGES[-1] else None
    try:
        return stages(point, folder, n, settle, code, until, model)
    finally:
        if model is not None:
            model.stop()


def stages(point, folder, n, settle, code, until, model):
    watch = Stopwatch()
    if code is None:
        result, code = calibrate(point, folder, n)
        spicelib.figure("sensor_nr", result["nr"])
        spicelib.figure("sensor_ratio", result["ratio"])
        spicelib.figure("preset_code", code)
        watch.lap("calibration")
    if until == "calibration":
        return

    fits = fit_ring(point, folder, code)
    fit = fits[code]
    vpreset = plan.vpreset(point.vdd)
    spicelib.figure("fit_preset_ghz", fit.hz(fit.vreg) / 1e9)
    spicelib.figure("fit_kvco_per_v", fit.gain(fit.vreg) / fit.hz(fit.vreg))
    spicelib.figure("fit_vreg_offset_mv", (fit.vreg - vpreset) * 1e3)
    watch.lap("fit")
    if until == "fit":
        return

    wave, levels, release = settling(point, folder, fits, code, n, settle)
    settled, kicks = settling_figures(wave, levels, release, point.vdd)
    for name, value in settled.items():
        spicelib.figure(f"settle_{name}", value)
    for name, value in kicks.items():
        spicelib.figure(name, value)
    if settled["divsel"] != n // 2:
        raise measure.MeasurementError(f"the logic holds DIVSEL {settled['divsel']}, {n // 2} expected")
    code = settled["band_code"]
    if code not in fits:
        raise measure.MeasurementError(f"the logic holds band code {code}, which has no ring fit")
    fit = fits[code]
    logic = locked_logic(wave, point.vdd)
    patterns = ", ".join(f"{net.upper()} {pattern.text()}" for net, pattern in logic.patterns.items())
    print(f"note: logic in LOCKED by REF cycle from the LOCK edge, settling run: {patterns}", flush=True)
    spicelib.figure("settle_locked_wck_edges", logic.patterns["wck"].edges)
    for net, pattern in logic.patterns.items():
        if not pattern.constant:
            spicelib.figure(f"settle_{net}_delay_ps", pattern.delay * 1e12)
    watch.lap("settling")
    if until == "settling":
        return

    workspace = spicelib.Workspace(folder / "locked", point, LOCKED_CELLS, merged=True)
    trimmed = trim(workspace, code, n, fit, settled, logic)
    first_hz = plan.target_hz(n) * (1 + trimmed.first_error)
    spicelib.figure("probe_error_pct", trimmed.first_error * 100)
    spicelib.figure("probe_fit_error_pct", (first_hz / fit.hz(settled["vreg"]) - 1) * 100)
    spicelib.figure("probe_fit_own_vreg_pct", (first_hz / fit.hz(trimmed.first_vreg) - 1) * 100)
    spicelib.figure("probe_vreg_offset_mv", (trimmed.first_vreg - settled["vreg"]) * 1e3)
    spicelib.figure("probe_count", trimmed.probes)
    spicelib.figure("probe_gain_ratio", trimmed.gain / fit.vctrl_gain)
    spicelib.figure("locked_vctrl", trimmed.state["vctrl"])
    watch.lap("probe")
    if until == "probe":
        return

    # An unlocked settling run's offset means nothing, so REF is then placed on FB.
    offset = settled["static_offset_ps"] * 1e-12 if np.isfinite(settled["lock_ns"]) else 0.0
    wave, timing, periodic = locked(workspace, code, n, trimmed, offset, logic)
    figures, response, sidebands = locked_figures(wave, n, point.vdd, timing, periodic)
    top = ("tie_pp_ps", "ref_spur_dbc", "wck_sideband_dbc", "power_mw")
    for name, value in figures.items():
        spicelib.figure(name if name in top else f"locked_{name}", value)
    print(f"note: sidebands at k fref/{WCK_CYCLES}, k = 1 to {WCK_CYCLES - 1} (dBc): "
          + " ".join(f"{level:.1f}" for level in sidebands), flush=True)
    spicelib.figure("step_baseline_periodic", int(periodic))
    spicelib.figure("held_phase_error_ps", max(settled["held_error_ps"], figures["held_error_ps"]))
    spicelib.figure("step_ps", PHASE_STEP * 1e12)
    print(f"note: step response, transistors (ps): {picoseconds(response)}", flush=True)
    watch.lap("locked")

    parameters = model.result()
    watch.lap("model")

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
    development = parser.add_argument_group("development runs of one stage, never used by sign-off")
    development.add_argument("--code", type=int, default=None, help="band code in place of the calibration")
    development.add_argument("--until", choices=STAGES, default=STAGES[-1], help="last stage to run")
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp)
    folder = Path(spicelib.run_folder("loop", point))
    print(f"loop bench at {point}, N = {arguments.n}", flush=True)
    started = time.process_time()
    failure = None
    try:
        run(point, folder, arguments.n, arguments.settle_ns * 1e-9, arguments.code, arguments.until)
    except (spicelib.SimulationError, measure.MeasurementError, cosim.CosimError, ValueError) as error:
        failure = error
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    if failure is not None:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    if arguments.code is not None or arguments.until != STAGES[-1]:
        print("loop: development run, not a sign-off result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
