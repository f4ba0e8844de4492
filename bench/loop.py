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
               clock and band code through kit-size drivers; the run goes on until LOCK
               is high and the gear has ended, so its held cycles come after GEAR's fall
               and the gear exit's move is seen (settle_*, kickback_*, gear_exit_move_ps)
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
import multiprocessing
import os
import signal
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from bench import cosim, spicelib  # noqa: E402
from bench.loop_calibration import calibrate  # noqa: E402
from bench.loop_common import WCK_CYCLES  # noqa: E402
from bench.loop_compare import model_response, picoseconds  # noqa: E402
from bench.loop_locked import LOCKED_CELLS, PHASE_STEP, locked, locked_figures, trim  # noqa: E402
from bench.loop_replay import locked_logic  # noqa: E402
from bench.loop_ring_fit import fit_ring  # noqa: E402
from bench.loop_settling import SETTLE_NS, settling, settling_figures  # noqa: E402
from bench.model import characterise  # noqa: E402
from model import measure, plan  # noqa: E402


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
    settled, kicks, gear_exit = settling_figures(wave, levels, release, point.vdd)
    for name, value in settled.items():
        spicelib.figure(f"settle_{name}", value)
    for name, value in kicks.items():
        spicelib.figure(name, value)
    print(f"note: gear exit, FB-REF {gear_exit.before * 1e12:+.2f} ps on the REF edge before GEAR falls "
          f"{gear_exit.fall * 1e9 - settled['release_ns']:.1f} ns after the release, largest move on REF cycle "
          f"{gear_exit.cycle} after the fall", flush=True)
    spicelib.figure("gear_exit_move_ps", gear_exit.move * 1e12)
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
