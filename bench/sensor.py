#!/usr/bin/env python3
# ==========================================================================================
# sensor.py  relative delay ratio sensor, one count window
# ==========================================================================================
"""Sensor bench: python3 bench/sensor.py --corner tt [--temp T] [--simulated-window].

The sensor regulator holds both rings at VPRESET from the window cell's ladder. Each ring
drives a level restorer and a divide-by-8, and the count of SCKR edges over 64 SCKC
periods gives Nr and R = 64/Nr. The preset bench, the mapper fit and the loop bench
import run_sensor().

A 3 ps step gives ring periods within 0.05 % of those at 1.5 ps, and even so the whole
window of 512 control periods costs more than an hour of CPU. By default the transient
stops on the second rising SCKC edge, once both dividers have shown a whole output period,
each half of it checked against the restorer's edges, and the window is counted over
divider edge trains carried on at the ring periods from the simulated divider phases. The
ring periods are taken at the ring outputs, since the restorers' coupling is still
settling over the first periods. --simulated-window follows that run with a transient over
the whole window.
"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import spicelib  # noqa: E402
from model import measure, plan  # noqa: E402

EDGE = 20e-12
RELEASE_AT = 0.3e-9
# Before the control ring's first output edge at every point (1.07 ns at ff -40 C), so that
# every run starts its count of control-ring edges at the same edge.
SETTLE = 0.5e-9
STEP_MAX = 3e-12
MIN_CONTROL_EDGES = 2
WINDOW_MARGIN = 1.02
SHUNT_OHM = 1e9

# Run-length bound, never a result
# CONTROL_PERIOD_MAX is the slowest control-ring period (ss 125 C at 0.665 V, 3.30 ns) with
# a margin. Each divider's output rises on the first clock edge after release, so the
# divider check runs for two rising SCKC edges and the ring's start (about ten periods).
# A calibration run stops earlier, on the edges that it counts (edge_stops()).
CONTROL_PERIOD_MAX = 4.0e-9

# Stop levels, fractions of the swing, on either side of the half-swing crossings that the
# measurement takes
STOP_LOW = 0.4
STOP_HIGH = 0.6


class ShortRun(measure.MeasurementError):
    """A transient that ended before the edges it was run for."""


class EarlyStop(ShortRun):
    """A run that stopped on its edge sequence before all the edges that it measures."""


# ------------------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------------------

REQUIRED = ("sring_ctl", "sring_ref", "sldo", "lsh", "sdiv8", "bias", "win")


def present(name):
    return (spicelib.ROOT / "netlist" / f"{name}.sp").exists()


def cells():
    return list(REQUIRED)


def missing():
    return [name for name in REQUIRED if not present(name)]


# ------------------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------------------
# The two restorers and the two dividers are instances of one cell each. A mismatch run
# gives each side its own renamed copy, so that the two sides draw their own offsets.
NOMINAL_NAMES = ("lsh", "lsh", "sdiv8", "sdiv8")
SPLIT_NAMES = ("lsh_ctl", "lsh_ref", "sdiv8_ctl", "sdiv8_ref")
MISMATCH_CELLS = (("sldo", "sldo"), ("sring_ctl", "sring_ctl"), ("sring_ref", "sring_ref"),
                  ("lsh", "lsh_ctl"), ("lsh", "lsh_ref"), ("sdiv8", "sdiv8_ctl"), ("sdiv8", "sdiv8_ref"))


def subcircuit(netlist_text, cell):
    """The text of one .subckt block, from its .subckt line to its .ends line."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise spicelib.SimulationError(f"no subcircuit {cell} in the netlist")
    return match.group(0)


def renamed(block, cell, name):
    block = re.sub(rf"(?im)^(\.subckt\s+){cell}\b", rf"\g<1>{name}", block)
    return re.sub(rf"(?im)^(\.ends)(\s+{cell}\b)?", rf"\g<1> {name}", block)


def mismatch_netlist(netlist_text, seed):
    """The sensor's cells with a delvtrand on every device of the sensor regulator, both rings,
    both restorers and both dividers, drawn in a fixed cell order whatever the order of the
    given netlist. The other cells stay nominal."""
    from bench import seeds

    drawn = "\n".join(renamed(subcircuit(netlist_text, cell), cell, name) for cell, name in MISMATCH_CELLS)
    others = "\n".join(subcircuit(netlist_text, cell) for cell in REQUIRED if cell not in dict(MISMATCH_CELLS))
    return spicelib.merge_parallel(others) + "\n" + seeds.with_mismatch(drawn, seed) + "\n"


def cell_names(netlist_text):
    split = re.search(rf"(?im)^\.subckt\s+{SPLIT_NAMES[-1]}\b", netlist_text)
    return SPLIT_NAMES if split else NOMINAL_NAMES


def workspace(folder, point, seed=None):
    """A workspace of the sensor's cells, merged when nominal and with one seed's offsets
    otherwise. The mismatch netlist is written into the run folder in place of the nominal
    one, under signoff too."""
    if seed is None:
        return spicelib.Workspace(folder, point, cells(), merged=True)
    space = spicelib.Workspace(folder, point, cells())
    path = space.folder / f"cells_seed{seed}.spice"
    path.write_text(mismatch_netlist(Path(space.netlist).read_text(), seed))
    space.netlist = path
    return space


# ------------------------------------------------------------------------------------------
# Sensor instances
# ------------------------------------------------------------------------------------------

def sensor_lines(vdd="vdd", vss="0", enable="sen", vpreset="vpreset", ibn="ibn", vddr="vddr",
                 reset="srstb", control_clock="sckc", reference_clock="sckr", prefix="s",
                 names=NOMINAL_NAMES):
    """Deck lines of the sensor: regulator, both rings, restorers and dividers.

    Node names are those of the caller's deck. Internal nets are named from prefix and carry
    the wire load. The dividers' outputs are left for the caller to load. names gives the
    restorer and divider cells of the control and reference sides.
    """
    ring_c, ring_r = f"{prefix}ctl", f"{prefix}ref"
    full_c, full_r = f"{prefix}ctll", f"{prefix}refl"
    lsh_c, lsh_r, div_c, div_r = names
    return [
        f"X{prefix}ldo   {vdd} {vss} {enable} {vpreset} {vddr} {ibn} sldo",
        f"X{prefix}rctl  {vss} {vddr} {enable} {ring_c} sring_ctl",
        f"X{prefix}rref  {vss} {vddr} {enable} {ring_r} sring_ref",
        f"X{prefix}lshc  {vdd} {vss} {vddr} {ring_c} {full_c} {lsh_c}",
        f"X{prefix}lshr  {vdd} {vss} {vddr} {ring_r} {full_r} {lsh_r}",
        f"X{prefix}divc  {vdd} {vss} {full_c} {reset} {control_clock} {div_c}",
        f"X{prefix}divr  {vdd} {vss} {full_r} {reset} {reference_clock} {div_r}",
        f"C{prefix}w1    {vddr} {vss} {{cwire}}",
        f"C{prefix}w2    {ring_c} {vss} {{cwire}}",
        f"C{prefix}w3    {ring_r} {vss} {{cwire}}",
        f"C{prefix}w4    {full_c} {vss} {{cwire}}",
        f"C{prefix}w5    {full_r} {vss} {{cwire}}",
    ]


# ------------------------------------------------------------------------------------------
# Bench deck
# ------------------------------------------------------------------------------------------

def step_source(name, at):
    """A logic level that rises at a given time, through a kit-size driver pair."""
    return "\n".join([
        f"V{name}s  {name}s 0 pwl(0 0 {at:.4e} 0 {at + EDGE:.4e} {{vdd}})",
        f"X{name}d  {name}s {name} vddb 0 drive"])


def high_source(name):
    return f"V{name}s  {name}s 0 {{vdd}}\nX{name}d  {name}s {name} vddb 0 drive"


def reference_lines():
    """IBN from the bias cell and VPRESET from the window cell's ladder.

    The comparators idle with their clock low and VCTRL on the preset tap, as during
    calibration, when the preset buffer holds the filter at VPRESET.
    """
    return ["Xbias   vdd 0 vdd ibp ibn bias",
            "Xwin    vdd 0 0 vpreset vlo vpreset vhi wlo whi win",
            "Cibp    ibp 0 {cwire}",
            "Cibn    ibn 0 {cwire}",
            "Cvpre   vpreset 0 {cwire}",
            "Cwlo    wlo 0 {cwire}",
            "Cwhi    whi 0 {cwire}"]


def stop_time(control_period=None, dividers=True):
    """End of the transient: one whole SCKC period at the slowest period, or a whole window.

    Without the divider check the run ends once the control ring has given the periods
    that its mean needs.
    """
    if control_period is None and not dividers:
        return RELEASE_AT + SETTLE + MIN_CONTROL_EDGES * CONTROL_PERIOD_MAX
    if control_period is None:
        return RELEASE_AT + (plan.SENSOR_DIVIDE + 2) * CONTROL_PERIOD_MAX
    return RELEASE_AT + WINDOW_MARGIN * (plan.SENSOR_NC + 2) * plan.SENSOR_DIVIDE * control_period


def edge_stops(vdd, dividers=True):
    """Control lines that run the transient and stop it on the edges that a calibration needs.

    With the divider check the run stops on the second rising SCKR edge and then on the
    second rising SCKC edge. Without it, the run stops on the control ring's second rising
    output edge and then on the first SCKC rise. Each step waits for its level from the
    point where the previous one stopped, so an edge order other than the usual one can
    only make the run longer. The control ring's output is held low at the start, and its
    first rise comes after SETTLE. Faster edges are left to the measurement, which raises
    EarlyStop if they are missing.
    """
    ring = plan.vpreset(vdd)
    rises = [("sckr", vdd)] * 2 + [("sckc", vdd)] * 2 if dividers else [("sctl", ring)] * 2 + [("sckc", vdd)]
    steps = []
    for index, (node, swing) in enumerate(rises):
        again = index > 0 and rises[index - 1][0] == node
        if again:
            steps.append(f"v({node}) < {STOP_LOW * swing:.4f}")
        steps.append(f"v({node}) > {STOP_HIGH * swing:.4f}")
    lines = []
    for index, condition in enumerate(steps):
        if index:
            lines.append("delete all")
        lines += [f"stop when {condition}", "resume" if index else "run"]
    return lines


def nodeset_line(vdd):
    """Starting guesses at the design values of the ladder taps and the sensor supply."""
    low, high = plan.window(vdd)
    preset = plan.vpreset(vdd)
    return (f".nodeset v(vpreset)={preset:.4f} v(vddr)={preset:.4f} "
            f"v(vlo)={low:.4f} v(vhi)={high:.4f}")


def ring_nodes(netlist_text, cell, prefix):
    """The stage nodes of a sensor ring in order, as named in its subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not match:
        raise spicelib.SimulationError(f"no subcircuit {cell} in the netlist")
    names = set(re.findall(rf"(?i)\b({prefix}\d+)\b", match.group(1)))
    return sorted(names, key=lambda name: int(name[len(prefix):]))


def stage_nodes(netlist_text, cell, prefix):
    """The numbered stage nodes of a sensor ring; a ring without them fails."""
    nodes = ring_nodes(netlist_text, cell, prefix)
    if not nodes:
        raise spicelib.SimulationError(f"no stage nodes {prefix}0.. in {cell}")
    return nodes


def stage_count(netlist_text, cell, prefix):
    """Inverting stages of a sensor ring, its numbered nodes and the stage that drives OUT."""
    return len(stage_nodes(netlist_text, cell, prefix)) + 1


def ring_state(netlist_text, vdd, prefix="s"):
    """Every stage node of both rings at alternate rails with one fault at the enable stage,
    so that the operating point is found with the rings held and each starts with a
    single edge."""
    preset = plan.vpreset(vdd)
    values = []
    rings = ((f"x{prefix}rctl", "sring_ctl", "c", f"{prefix}ctl"), (f"x{prefix}rref", "sring_ref", "r", f"{prefix}ref"))
    for instance, cell, node_prefix, output in rings:
        nodes = stage_nodes(netlist_text, cell, node_prefix)

        # The ring output is held too. With it free the three-stage reference ring's
        # operating point failed at tt -40 C.
        nodes = [f"{instance}.{node}" for node in nodes] + [output]
        values += [f"v({node})={0.0 if index % 2 == 0 else preset:.4f}" for index, node in enumerate(nodes)]
    return ".ic " + " ".join(values)


def deck_body(wave, vdd, state, control_period=None, dividers=True, names=NOMINAL_NAMES, stop=None,
              on_edges=False):
    """SEN is high from the operating point, with the rings held in a state that starts
    them at once, so the regulator starts settled. on_edges ends the run at edge_stops()."""
    stop = stop_time(control_period, dividers) if stop is None else stop
    return "\n".join([
        spicelib.BENCH_PARTS,
        "Vdd     vdd 0 {vdd}",
        "Vddb    vddb 0 {vdd}",
        *reference_lines(),
        high_source("sen"),
        step_source("srstb", RELEASE_AT),
        *sensor_lines(names=names),
        "Xpinc   sckc vdd 0 clockpin",
        "Xpinr   sckr vdd 0 clockpin",
        "Cckc    sckc 0 {cwire}",
        "Cckr    sckr 0 {cwire}",
        state,
        nodeset_line(vdd),
        "* The idle comparators' set-reset holds are bistable, and gmin stepping could stall",
        "* between their states (ss -40 C with the mismatch seed). Both flags are held low, as",
        "* with VCTRL inside the window.",
        ".ic v(wlo)=0 v(whi)=0",
        "* At -40 C the idle comparators' stacked and switched-off nodes have no DC path but",
        "* leakage, and the operating point fails without a shunt on every node. 10 Gohm was",
        "* not enough at tt -40 C and 0.665 V with the SRAM-threshold latch inputs.",
        f".options method=trap rshunt={SHUNT_OHM:g}",
        f".tran {STEP_MAX * 1e12:g}p {stop:.6e} 0 {STEP_MAX * 1e12:g}p",
        ".save v(sckc) v(sckr) v(sctll) v(srefl) v(vddr) v(sctl) v(sref)",
        ".control",
        *(edge_stops(vdd, dividers) if on_edges else ["run"]),
        f"wrdata {wave} v(sckc) v(sckr) v(sctll) v(srefl) v(vddr) v(sctl) v(sref)",
        ".endc",
    ])


# ------------------------------------------------------------------------------------------
# Run and count
# ------------------------------------------------------------------------------------------

def mean_period(edges):
    """Least-squares period of an edge train."""
    index = np.arange(edges.size)
    return float(np.polyfit(index, edges, 1)[0])


def carried_edges(first, period, count):
    return first + period * np.arange(count)


def divider_counts(clock_rises, divided_rises, divided_falls, clock_period):
    """Clock rising edges in each half period of a divider's output, in time order.

    Every divider edge is moved back by half a clock period, so that the divider's own
    delay, well under half a period, can't move a clock edge across a boundary.
    """
    clock = np.asarray(clock_rises, dtype=float)
    if clock.size < 2 or not np.all(np.isfinite(clock)):
        raise measure.MeasurementError(f"{clock.size} clock edges, at least two finite ones needed")
    rises = np.asarray(divided_rises, dtype=float)
    falls = np.asarray(divided_falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasurementError(f"{rises.size} rising divider edges, two needed")
    edges = np.sort(np.concatenate([rises, falls[(falls > rises[0]) & (falls < rises[-1])]]))
    shifted = edges - clock_period / 2
    return [int(np.count_nonzero((clock >= start) & (clock < stop)))
            for start, stop in zip(shifted[:-1], shifted[1:])]


def check_divider(name, clock_rises, divided_rises, divided_falls, clock_period):
    """Raises unless every half period of the divider's output holds half the ratio."""
    counts = divider_counts(clock_rises, divided_rises, divided_falls, clock_period)
    half = plan.SENSOR_DIVIDE // 2
    wrong = [count for count in counts if count != half]
    if wrong or len(counts) < 2:
        raise measure.MeasurementError(
            f"the {name} divider's half periods hold {counts} clock periods, {half} each expected")
    return counts


def run_sensor(workspace, name="sensor", simulated_window=False, dividers=True):
    """One calibration at the workspace's corner.

    Returns nr, nc, ratio, control_period and reference_period (s, each ring's own period
    before its divider), the window length and the mean of VDDR. With simulated_window the
    short run is followed by a transient over the whole window. Without dividers the run
    stops before a whole SCKC period and the divider check is left out, for the checks
    that repeat a point whose dividers have been checked. The run stops on its edges, and
    one that stopped before all of them is run again to the slowest period's end.
    """
    try:
        short = simulate_sensor(workspace, name, dividers=dividers, on_edges=True)
    except EarlyStop as error:
        print(f"note: {name} stopped early ({error}), run again at the slowest period", flush=True)
        short = simulate_sensor(workspace, name, dividers=dividers)
    period_c = plan.SENSOR_DIVIDE * short["control_period"]
    period_r = plan.SENSOR_DIVIDE * short["reference_period"]
    control = carried_edges(short["sckc"][0], period_c, plan.SENSOR_NC + 1)
    count_r = int((control[-1] - short["sckr"][0]) / period_r) + 2
    count = measure.count_ratio(control, carried_edges(short["sckr"][0], period_r, count_r), plan.SENSOR_NC)
    extrapolated, result = count.nr, short
    if simulated_window:
        result = simulate_sensor(workspace, f"{name}_window", short["control_period"])
        count = measure.count_ratio(result["sckc"], result["sckr"], plan.SENSOR_NC)
    return {
        "nr": count.nr,
        "nr_extrapolated": extrapolated,
        "control_stages": stage_count(Path(workspace.netlist).read_text(), "sring_ctl", "c"),
        "nc": plan.SENSOR_NC,
        "ratio": count.ratio,
        "control_period": result["control_period"],
        "reference_period": result["reference_period"],
        "window": count.stop - count.start,
        "vddr": result["vddr"],
    }


def rising_edges(time_axis, voltage, threshold):
    """Rising crossings, none when the node never crosses."""
    voltage = np.asarray(voltage, dtype=float)
    if not np.any((voltage[:-1] < threshold) & (voltage[1:] >= threshold)):
        return np.array([])
    return measure.edge_times(time_axis, voltage, threshold, "rise")


def simulate_sensor(workspace, name, control_period=None, dividers=True, stop=None, on_edges=False):
    """One transient: ring periods, checked divider edges and the mean of VDDR.

    Missing edges raise ShortRun, or EarlyStop when an on_edges run stopped before its end
    time, and wrong ones raise MeasurementError.
    """
    wave = f"{name}_wave.txt"
    vdd = workspace.point.vdd
    text = Path(workspace.netlist).read_text()
    state = ring_state(text, vdd)
    stop = stop_time(control_period, dividers) if stop is None else stop
    workspace.simulate(name, f"relative delay ratio sensor, {workspace.point}",
                       deck_body(wave, vdd, state, control_period, dividers, cell_names(text), stop, on_edges))
    data = spicelib.read_wrdata(workspace.folder / wave,
                                ["sckc", "sckr", "ctl", "ref", "vddr", "ring_ctl", "ring_ref"])
    try:
        return sensor_edges(data, vdd, dividers)
    except ShortRun as error:
        if on_edges and data["time"][-1] < stop - STEP_MAX:
            raise EarlyStop(str(error)) from error
        raise


def sensor_edges(data, vdd, dividers=True):
    """Ring periods, checked divider edges and the mean of VDDR from one run's waveforms."""
    time_axis = data["time"]
    half = vdd / 2
    held = time_axis >= SETTLE
    if not np.any(held):
        raise ShortRun(f"the run ended before {SETTLE * 1e9:g} ns")
    vddr = float(np.mean(data["vddr"][held]))

    # ring periods at the ring outputs, which swing to VDDR
    ring_c = rising_edges(time_axis, data["ring_ctl"], vddr / 2)
    ring_r = rising_edges(time_axis, data["ring_ref"], vddr / 2)
    ring_c, ring_r = ring_c[ring_c > SETTLE], ring_r[ring_r > SETTLE]
    if ring_c.size < MIN_CONTROL_EDGES or ring_r.size < MIN_CONTROL_EDGES:
        raise ShortRun(f"{ring_c.size} control-ring and {ring_r.size} reference-ring edges, "
                       f"{MIN_CONTROL_EDGES} needed")
    control_period, reference_period = mean_period(ring_c), mean_period(ring_r)

    # both dividers divide by 8 from their release, counted in restorer edges
    divided = {}
    for clock, restored, period in (("sckc", "ctl", control_period), ("sckr", "ref", reference_period)):
        rises = rising_edges(time_axis, data[clock], half)
        if rises.size < (2 if dividers else 1):
            raise ShortRun(f"{rises.size} rising {clock} edges")
        if dividers:
            falls = measure.edge_times(time_axis, data[clock], half, "fall")
            clock_edges = measure.edge_times(time_axis, data[restored], half)
            check_divider("control" if clock == "sckc" else "reference", clock_edges, rises, falls, period)
        divided[clock] = rises

    return {"control_period": control_period, "reference_period": reference_period,
            "sckc": divided["sckc"], "sckr": divided["sckr"], "vddr": vddr}


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--simulated-window", action="store_true")
    arguments = parser.parse_args()

    point = spicelib.corner(arguments.corner, temp=arguments.temp, vdd=arguments.vdd)
    absent = missing()
    if absent:
        print(f"sensor bench needs netlist/{', '.join(absent)}", file=sys.stderr)
        return 1
    folder = spicelib.run_folder("sensor", point) / ("window" if arguments.simulated_window else "")
    workspace = spicelib.Workspace(folder, point, cells(), merged=True)
    print(f"sensor bench at {point}", flush=True)
    started = time.process_time()
    try:
        result = run_sensor(workspace, simulated_window=arguments.simulated_window)
    except (spicelib.SimulationError, measure.MeasurementError) as error:
        print(f"sensor bench failed: {error}", file=sys.stderr)
        return 1
    spicelib.figure("nr", result["nr"])
    if arguments.simulated_window:
        spicelib.figure("nr_extrapolated", result["nr_extrapolated"])
    spicelib.figure("ratio", result["ratio"])
    spicelib.figure("dc_ps", result["control_period"] * 1e12)
    spicelib.figure("dr_ps", result["reference_period"] * 1e12)
    spicelib.figure("window_ns", result["window"] * 1e9)
    spicelib.figure("vddr_v", result["vddr"])
    spicelib.figure("bench_cpu_s", time.process_time() - started + spicelib.child_cpu_seconds())
    inside = plan.NR_RANGE[0] <= result["nr"] <= plan.NR_RANGE[1]
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
