#!/usr/bin/env python3
# ==========================================================================================
# win.py  window testbench: taps, trip points, kick on VCTRL
# ==========================================================================================
"""Block testbench of win at one corner: python3 bench/blocks/win.py [--corner ss] [--temp T]."""

import argparse
import sys
from pathlib import Path
from time import process_time

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bench import seeds, spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

SPAN = 0.032
STEPS = 6
RISE = 0.1e-9
STOP = 1.2e-9
TRIP_LIMIT_MV = 16.0

# WCK is bit 2 of a counter on REF
WCK_PERIOD = 8 / plan.FREF_HZ
WCK_START = 2e-9
WCK_PERIODS = 2
KICK_BEFORE = 1e-9
KICK_AFTER = WCK_PERIOD / 2 - 2e-9
KICK_STEPS = (10e-12, 5e-12, 2e-12)
KICK_BIASES = (("vlo", plan.VLO_RATIO), ("vpreset", plan.VPRESET_RATIO), ("vhi", plan.VHI_RATIO))


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

def deck_body(vctrl_lo, vctrl_hi):
    """One clock edge on two copies of the cell, each with its own VCTRL."""
    return f"""
{spicelib.BENCH_PARTS}

* supplies
Vdda    vdda   0      {{vdd}}
Vddb    vddb   0      {{vdd}}
Vbench  vbench 0      {{vdd}}

* fref/8 clock edge through a driver pair
Vck     cks    0      pwl(0 0 {RISE * 1e12:.0f}p 0 {RISE * 1e12 + 20:.0f}p {{vdd}})
Xckd    cks    ck     vbench 0     drive

* control voltages through the filter's series resistor
Vlo     slo    0      {vctrl_lo:.6f}
Rlo     slo    vclo   {{600*rspread}}
Clo     vclo   0      {{10p*cspread}}
Vhi     shi    0      {vctrl_hi:.6f}
Rhi     shi    vchi   {{600*rspread}}
Chi     vchi   0      {{10p*cspread}}

Xwina   vdda 0 ck vclo vloa vpreseta vhia wlo wnc1 win
Xwinb   vddb 0 ck vchi vlob vpresetb vhib wnc2 whi win

* preset buffer and regulator inputs on VPRESET, logic inputs on the flags
Nlpre1  vdda   vpreseta 0    0     nmos_lvt l=40n nfin=4
Nlpre2  vdda   vpreseta 0    0     nmos_lvt l=40n nfin=4
Xlwlo   wlo    vdda   0     clockpin
Xlwhi   whi    vddb   0     clockpin

.options method=trap
.tran 1p {STOP * 1e12:.0f}p 0 1p
.meas tran wlo_end find v(wlo) at={STOP * 1e12 - 20:.0f}p
.meas tran whi_end find v(whi) at={STOP * 1e12 - 20:.0f}p
.meas tran vlo_tap find v(vloa) at=10p
.meas tran vpreset_tap find v(vpreseta) at=10p
.meas tran vhi_tap find v(vhia) at=10p
.meas tran ladder_current find i(Vddb) at={STOP * 1e12 - 20:.0f}p
"""


def kick_body(vdd, step):
    """WCK at fref/8 on three copies of the cell, VCTRL of each held at one bias."""
    stop = WCK_START + (WCK_PERIODS - 0.5) * WCK_PERIOD + KICK_AFTER + 0.5e-9
    high = WCK_PERIOD / 2 - 20e-12
    lines = [spicelib.BENCH_PARTS, "",
             "* bench supply and fref/8 clock",
             "Vbench  vbench 0      {vdd}",
             f"Vck     cks    0      pulse(0 {{vdd}} {WCK_START * 1e9:g}n 20p 20p {high * 1e12:.0f}p "
             f"{WCK_PERIOD * 1e12:.0f}p)"]
    saved = ["time"]

    # The bench source stands for C1 of the filter, which a kick of a few fC moves by microvolts.
    for bias, ratio in KICK_BIASES:
        lines += ["", f"* VCTRL at {bias}",
                  f"Vdd{bias} vdd{bias} 0 {{vdd}}",
                  f"Xd{bias} cks ck{bias} vbench 0 drive",
                  f"Vs{bias} s{bias} 0 {ratio * vdd:.6f}",
                  f"Rf{bias} s{bias} vc{bias} {{600*rspread}}",
                  f"Cf{bias} vc{bias} 0 {{10p*cspread}}",
                  f"Cw{bias} vc{bias} 0 {{cwire}}",
                  f"Xw{bias} vdd{bias} 0 ck{bias} vc{bias} vlo{bias} vpre{bias} vhi{bias} wlo{bias} whi{bias} win",
                  f"Np{bias}a vdd{bias} vpre{bias} 0 0 nmos_lvt l=40n nfin=4",
                  f"Np{bias}b vdd{bias} vpre{bias} 0 0 nmos_lvt l=40n nfin=4",
                  f"Xl{bias} wlo{bias} vdd{bias} 0 clockpin",
                  f"Xh{bias} whi{bias} vdd{bias} 0 clockpin"]
        saved += [f"v(ck{bias})", f"i(Vs{bias})", f"@cf{bias}[i]", f"@cw{bias}[i]"]
    vectors = " ".join(saved[1:])
    lines += ["", ".options method=trap",
              f".tran 1p {stop * 1e12:.0f}p 0 {step * 1e12:g}p",
              ".control", f"save {vectors}", "run", f"wrdata kick.txt {vectors}", ".endc"]
    return "\n".join(lines)


def kick_columns():
    return [column for bias, _ in KICK_BIASES
            for column in (f"ck_{bias}", f"source_{bias}", f"filter_{bias}", f"wire_{bias}")]


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

def kick_charges(wave, vdd):
    """Charge drawn from VCTRL at each WCK rise and fall, {bias: (rises, falls)}.

    The pin current is the filter resistor's current less what the filter capacitor and the
    wire take. R C2 is 6 ns, so the resistor alone would leave part of each kick on C2 at
    the end of the window.
    """
    charges = {}
    time = wave["time"]
    for bias, _ in KICK_BIASES:
        pin = -wave[f"source_{bias}"] - wave[f"filter_{bias}"] - wave[f"wire_{bias}"]
        try:
            found = []
            for edge in ("rise", "fall"):
                edges = measure.edge_times(time, wave[f"ck_{bias}"], vdd / 2, edge)
                edges = edges[edges + KICK_AFTER <= time[-1]]
                if edges.size != WCK_PERIODS:
                    raise measure.MeasurementError(f"{edges.size} whole WCK {edge} windows, {WCK_PERIODS} expected")
                found.append(measure.edge_charges(time, pin, edges, KICK_BEFORE, KICK_AFTER))
        except measure.MeasurementError as error:
            raise spicelib.SimulationError(f"kick at {bias}: {error}") from error
        charges[bias] = tuple(found)
    return charges


def kick_figures(charges):
    """Worst rise and fall charge at each bias and over all, in fC, signs kept."""
    figures = {}
    for bias, (rises, falls) in charges.items():
        figures[f"kick_rise_{bias}_fc"] = measure.worst(rises) * 1e15
        figures[f"kick_fall_{bias}_fc"] = measure.worst(falls) * 1e15
    for edge in ("rise", "fall"):
        figures[f"kick_{edge}_fc"] = measure.worst([figures[f"kick_{edge}_{bias}_fc"] for bias in charges])
    figures["kick_worst_fc"] = measure.worst([figures["kick_rise_fc"], figures["kick_fall_fc"]])
    return figures


def read_kick(path, vdd):
    return kick_figures(kick_charges(spicelib.read_wrdata(path, kick_columns()), vdd))


def kick(workspace, vdd):
    """Kick charges of the nominal cell, from one run at fref/8."""
    workspace.simulate_finer("win_kick", f"win kick testbench at {workspace.point}",
                             lambda step: kick_body(vdd, step), KICK_STEPS)
    return read_kick(workspace.folder / "kick.txt", vdd)


def bisect(decide, low, high, steps):
    """Trip points of several comparators searched together, one decision each a step.

    decide({side: volts}) returns {side: True, False or None}, True when the input is above
    that side's trip. An undecided comparator is at its trip, so its search ends there.
    """
    low, high, done = dict(low), dict(high), {}
    if set(low) != set(high) or any(low[side] >= high[side] for side in low):
        raise spicelib.SimulationError("each search needs a low end below its high end")
    for _ in range(steps):
        middle = {side: 0.5 * (low[side] + high[side]) for side in low if side not in done}
        if not middle:
            break
        found = decide(middle)
        for side, value in middle.items():
            if side not in found:
                raise spicelib.SimulationError(f"no decision for {side}")
            if found[side] is None:
                done[side] = value
            elif found[side]:
                high[side] = value
            else:
                low[side] = value
    return {side: done.get(side, 0.5 * (low[side] + high[side])) for side in low}


def at_search_edge(trip, centre, span, steps):
    """True when a search ended in its outermost bin, so the trip may lie beyond it."""
    return abs(trip - centre) > span * (1.0 - 0.5 ** (steps - 1))


def trips(workspace, vdd, name):
    """Both trip points by bisection, one clock edge a step.

    A decision is one edge from the reset state, so each step is a short run. The ASAP7
    devices need a time step near 1 ps, which rules out a slow ramp at the real 32 ns period.
    """
    centre = {"lo": plan.VLO_RATIO * vdd, "hi": plan.VHI_RATIO * vdd}
    taps = {}
    count = [0]

    def decide(middle):
        log = workspace.simulate(f"{name}_step{count[0]}", f"win testbench at {workspace.point}",
                                 deck_body(middle["lo"], middle["hi"]))
        count[0] += 1
        found = spicelib.measures(log, "wlo_end", "whi_end", "vlo_tap", "vpreset_tap", "vhi_tap",
                                  "ladder_current")
        if not taps:
            taps.update(found)
        for flag in ("wlo_end", "whi_end"):
            if 0.1 * vdd < found[flag] < 0.9 * vdd:
                raise spicelib.SimulationError(f"{flag} at {found[flag]:.3f} V, no decision within the run")

        # WLO high means VCTRL is below the trip, WHI high means above
        return {"lo": found["wlo_end"] <= vdd / 2, "hi": found["whi_end"] > vdd / 2}

    result = bisect(decide, {side: value - SPAN for side, value in centre.items()},
                    {side: value + SPAN for side, value in centre.items()}, STEPS)
    for side in result:
        if at_search_edge(result[side], centre[side], SPAN, STEPS):
            raise spicelib.SimulationError(f"{side} trip outside the search span of +-{SPAN * 1e3:g} mV")
    return result, taps


def main():
    started = process_time()
    parser = spicelib.add_point_options(argparse.ArgumentParser(description="win block bench"))
    parser.add_argument("--seeds", type=int, default=len(seeds.SEEDS_SWEEP))
    arguments = parser.parse_args()
    point = spicelib.point_from(arguments)
    folder = spicelib.run_folder("pfd_buf_win", point) / f"win_{point.vdd:g}V"
    workspace = spicelib.Workspace(folder, point, cells=["win"])
    vdd = point.vdd
    target_lo = plan.VLO_RATIO * vdd
    target_hi = plan.VHI_RATIO * vdd

    # nominal
    trip, found = trips(workspace, vdd, "win")
    taps = {name: found[f"{name}_tap"] for name in ("vlo", "vpreset", "vhi")}
    ladder_current = -found["ladder_current"]
    kicks = kick(workspace, vdd)

    # mismatch, one fixed seed a search
    nominal_netlist = workspace.netlist
    text = nominal_netlist.read_text()
    errors_lo, errors_hi = [], []
    for seed in seeds.SEEDS_SWEEP[:arguments.seeds]:
        workspace.netlist = folder / f"cells_seed{seed}.spice"
        workspace.netlist.write_text(seeds.with_mismatch(text, seed))
        seed_trip, _ = trips(workspace, vdd, f"win_seed{seed}")
        errors_lo.append(seed_trip["lo"] - target_lo)
        errors_hi.append(seed_trip["hi"] - target_hi)
    workspace.netlist = nominal_netlist
    spread_lo = 3 * np.sqrt(np.mean(np.square(errors_lo))) if errors_lo else float("nan")
    spread_hi = 3 * np.sqrt(np.mean(np.square(errors_hi))) if errors_hi else float("nan")

    spicelib.figure("vlo", taps["vlo"])
    spicelib.figure("vpreset", taps["vpreset"])
    spicelib.figure("vhi", taps["vhi"])
    spicelib.figure("trip_lo_mv", (trip["lo"] - target_lo) * 1e3)
    spicelib.figure("trip_hi_mv", (trip["hi"] - target_hi) * 1e3)
    spicelib.figure("trip_lo_3sigma_mv", spread_lo * 1e3)
    spicelib.figure("trip_hi_3sigma_mv", spread_hi * 1e3)
    if errors_lo:
        spicelib.figure("trip_worst_seed_mv", max(np.abs(errors_lo + errors_hi)) * 1e3)
    spicelib.figure("ladder_ua", ladder_current * 1e6)
    for name, value in kicks.items():
        spicelib.figure(name, value)
    spicelib.figure("bench_cpu_s", process_time() - started + spicelib.child_cpu_seconds())

    failures = []
    for name, value in (("vlo", plan.VLO_RATIO), ("vpreset", plan.VPRESET_RATIO), ("vhi", plan.VHI_RATIO)):
        if abs(taps[name] - value * vdd) > 1e-3:
            failures.append(f"{name} at {taps[name]:.4f} V, {value * vdd:.4f} V wanted")
    for name, spread in (("low", spread_lo), ("high", spread_hi)):
        if spread * 1e3 > TRIP_LIMIT_MV:
            failures.append(f"{name} trip error 3 sigma {spread * 1e3:.1f} mV over {TRIP_LIMIT_MV:g} mV")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
