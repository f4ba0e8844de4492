# ==========================================================================================
# loop_settling.py  settling run with the logic in Icarus
# ==========================================================================================
import dataclasses
import re

import numpy as np

from bench import cosim, spicelib
from bench.loop_common import (HELD_CYCLES, LOGIC_CYCLES, OPTIONS, REF_DELAY, STEP_SCALES, SUPPLIES, TREF, static,
                               window_edges)
from model import measure, plan

START_ERROR        = 1e-9
LOCK_PS            = 10.0

# The settling run stops once LOCK has been high with GEAR low for the held and logic cycles
# and a cycle more, and GEAR has been low for the exit's cycles and a cycle more. It stops at
# the latest SETTLE_CYCLES after the release, which leaves room for a gear restarted by one
# band step (its end near cycle 330) and five lock windows after it.
SETTLE_CYCLES      = 600
SETTLE_NS          = SETTLE_CYCLES * TREF * 1e9
SETTLE_CHGTOL      = 1e-18
# largest step and trtol, tried in turn while the run stalls
SETTLE_TRIES       = ((40e-12, 3), (40e-12, 2), (20e-12, 1))
AFTER_LOCK         = (max(HELD_CYCLES, LOGIC_CYCLES) + 1) * TREF
EXIT_CYCLES        = 40
AFTER_GEAR         = max(AFTER_LOCK, (EXIT_CYCLES + 1) * TREF)
SETTLE_CELLS       = ["bias", "win", "pfd", "cp", "lpf", "ldo"]
LOGIC_NETS         = ["pre", "gear", "cpen", "divrstb", "wck"] + [f"b{bit}" for bit in range(plan.BAND_BITS)]
KICK_BEFORE        = 50e-12
KICK_AFTER         = 1e-9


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
    ]


def stop_lines(vdd):
    """Clocks in ns for the end of the run, and the node done that turns positive at the end.

    settled runs while LOCK is high and GEAR low, and ungeared while the loop is released
    and GEAR low. Each is emptied (1 ns time constant) while its condition is false, so a
    gear that a band step restarts, or a LOCK that falls, starts its count again.
    """
    gear_low = f"(1-{level('gear_s', vdd)})"
    conditions = {"settled": f"{level('lock_s', vdd)}*{gear_low}",
                  "ungeared": f"{level('divrstb_s', vdd)}*{gear_low}"}
    lines = ["* time with LOCK high and GEAR low, and since GEAR's fall, for the end of the run"]
    for name, condition in conditions.items():
        lines += [f"b{name} 0 {name} i={condition}-(1-{condition})*v({name})", f"c{name} {name} 0 1n"]
    lines.append(f"bdone done 0 v=min(v(settled)-{AFTER_LOCK * 1e9:.1f},v(ungeared)-{AFTER_GEAR * 1e9:.1f})")
    return lines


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
            *stop_lines(point.vdd),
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
            f".save {vectors} v(settled) v(ungeared) v(done) {' '.join(f'v({net})' for net in held_nets)}",
            ".control", f"set xtrtol={trtol}", "stop when v(done) > 0", "run",
            *finals, f"wrdata settling.txt {vectors}", ".endc",
        ]))
        return body

    log = settle_tries(workspace, f"ammratioring settling, behavioural ring, {point}", deck)
    cosim.check_log(log, workspace.folder / "settling.log")
    levels = spicelib.measures(log, *[f"end_{net}" for net in held_nets])
    wave = spicelib.read_wrdata(workspace.folder / "settling.txt", columns)
    return wave, {name[4:-2]: value for name, value in levels.items()}, release


def held(times, errors, stop):
    """REF edges and phase errors of the last HELD_CYCLES reference cycles."""
    inside = times > stop - (HELD_CYCLES + 0.5) * TREF
    if np.count_nonzero(inside) < HELD_CYCLES:
        raise measure.MeasurementError(f"only {np.count_nonzero(inside)} reference cycles in the held window")
    return times[inside][-HELD_CYCLES:], errors[inside][-HELD_CYCLES:]


# ------------------------------------------------------------------------------------------
# End of the gear
# ------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class GearExit:
    """FB-REF on the REF edge before GEAR's fall, and its largest move in the cycles after.

    cycle counts the REF edges after the fall, from 1.
    """

    fall: float
    before: float
    move: float
    cycle: int


def gear_end(time, gear, threshold, released):
    """GEAR's last fall after the release; a GEAR that never falls or ends high fails."""
    rises, falls = cosim.transitions(time, gear, threshold)
    falls = falls[falls > released]
    if falls.size == 0:
        raise measure.MeasurementError(f"GEAR never falls after the release at {released * 1e9:.3f} ns")
    if gear[-1] > threshold or (rises.size and rises[-1] > falls[-1]):
        raise measure.MeasurementError(f"GEAR is high at the end of the run, after a fall at {falls[-1] * 1e9:.3f} ns")
    return float(falls[-1])


def gear_exit_move(times, errors, fall, cycles=EXIT_CYCLES):
    """The gear exit's move: the largest change of FB-REF within cycles REF edges after the fall."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or not np.all(np.isfinite(times) & np.isfinite(errors)):
        raise measure.MeasurementError("the gear exit needs finite REF edge times and phase errors of equal length")
    if not np.isfinite(fall):
        raise measure.MeasurementError("the gear exit needs a finite time of GEAR's fall")
    earlier = np.flatnonzero(times < fall)
    if earlier.size == 0 or fall - times[earlier[-1]] > TREF:
        raise measure.MeasurementError(f"no REF edge in the cycle before GEAR's fall at {fall * 1e9:.3f} ns")
    later = np.flatnonzero((times > fall) & (times < fall + (cycles + 0.5) * TREF))
    if later.size < cycles:
        raise measure.MeasurementError(f"{later.size} REF edges after GEAR's fall at {fall * 1e9:.3f} ns, "
                                       f"{cycles} needed")
    before = errors[earlier[-1]]
    moves = errors[later[:cycles]] - before
    largest = int(np.argmax(np.abs(moves)))
    return GearExit(fall, float(before), float(moves[largest]), largest + 1)


def check_stop(time, lock, gear, threshold, released):
    """GEAR's last fall, once the run is shown to have ended on its stop rather than its cap.

    The end must follow LOCK's rise and GEAR's fall by AFTER_LOCK, and GEAR's fall by
    AFTER_GEAR, less a quarter of a REF cycle for the smoothed levels that the stop reads.
    """
    end = time[-1]
    rises = cosim.transitions(time, lock, threshold)[0]
    after = f"the settling run ended {(end - released) * 1e9:.1f} ns after the release"
    if lock[-1] <= threshold or rises.size == 0:
        raise measure.MeasurementError(f"{after} with LOCK low")
    fall = gear_end(time, gear, threshold, released)
    settled = end - max(rises[-1], fall)
    if settled < AFTER_LOCK - TREF / 4 or end - fall < AFTER_GEAR - TREF / 4:
        raise measure.MeasurementError(f"{after}, {settled * 1e9:.1f} ns after LOCK high and GEAR low and "
                                       f"{(end - fall) * 1e9:.1f} ns after GEAR's fall, {AFTER_LOCK * 1e9:.0f} "
                                       f"and {AFTER_GEAR * 1e9:.0f} ns needed")
    return fall


def check_held_after_gear(time, gear, threshold, held_times, fall, wck=None):
    """The held cycles, each from one REF edge before its own, lie wholly after GEAR's fall and
    after the window clock's last edge. A band step restarts the gear in the logic, so GEAR's
    last fall also follows the last band step."""
    start = held_times[0] - TREF
    if start <= fall:
        raise measure.MeasurementError(f"the held cycles start at {start * 1e9:.3f} ns, before GEAR's fall at "
                                       f"{fall * 1e9:.3f} ns")
    if np.any(np.asarray(gear)[np.asarray(time) >= start] > threshold):
        raise measure.MeasurementError("GEAR is high in the held cycles")
    if wck is not None:
        edges = np.concatenate(cosim.transitions(time, wck, threshold))
        if np.any(edges >= start):
            raise measure.MeasurementError(f"the window clock has an edge at {edges.max() * 1e9:.3f} ns, in the held "
                                           f"cycles from {start * 1e9:.3f} ns")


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
    fall = check_stop(wave["time"], wave["lock_s"], wave["gear_s"], vdd / 2, released)
    ref = window_edges(wave, "ref", vdd / 2, released)
    fb = measure.edge_times(wave["time"], wave["fb"], vdd / 2)

    # a preset code away from the ideal one can slip cycles before lock
    times, errors = measure.nearest_phase_error(ref, fb)
    held_times, last = held(times, errors, wave["time"][-1])
    check_held_after_gear(wave["time"], wave["gear_s"], vdd / 2, held_times, fall, wave["wck"])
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
    }, kickback(wave, released, vdd), gear_exit_move(times, errors, fall)
