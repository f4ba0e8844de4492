#!/usr/bin/env python3
# ==========================================================================================
# mismatch.py  offsets and spreads over fixed mismatch seeds
# ==========================================================================================
"""Mismatch bench: python3 bench/mismatch.py --corner tt [--temp T] [--seeds 1,2,3]."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import seeds, sensor, spicelib  # noqa: E402
from bench.blocks import cp as cp_bench  # noqa: E402
from bench.blocks import win as win_bench  # noqa: E402
from model import measure, plan  # noqa: E402

CELLS = ["bias", "cp", "ldo", "win"]
RING_LOAD_MA = 1.0
SHIFT_V = 0.005
PUMP_STEP_V = 0.005
PUMP_COPIES_A_DECK = 4

WIN_NOMINAL_SPAN_V = 0.032
WIN_NOMINAL_STEPS = 7
WIN_SEED_SPAN_V = 0.096
WIN_SEED_STEPS = 9
FIXED_SEED_SPAN_V = 0.020
FIXED_SEED_STEPS = 5

LDO_BUDGET_MV = 16.0
WIN_BUDGET_MV = 16.0
PUMP_BUDGET_PCT = 5.0
ICP_BUDGET_PCT = 12.0


class MismatchError(RuntimeError):
    """A seed sweep whose figures can't be formed."""


# ------------------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------------------
def spread(values, nominal):
    """Mean shift of the seeds from the nominal run, and their sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"a spread needs two seeds or more, not {values.size}")
    if not np.all(np.isfinite(values)) or not np.isfinite(nominal):
        raise MismatchError("a seed or the nominal run gave no finite value")
    return float(np.mean(values) - nominal), float(np.std(values, ddof=1))


def pump_mismatch_pct(up, down):
    """Signed UP/DN mismatch in % of the mean current, from the currents into VCTRL."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MismatchError(f"UP and DN sweeps of {up.shape} and {down.shape} points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MismatchError("a pump current is not finite")
    if np.any(up <= 0.0) or np.any(down >= 0.0):
        raise MismatchError("UP must source and DN sink current over the whole window")
    return 100.0 * (up + down) / (0.5 * (up - down))


def pump_worst(curves):
    """VCTRL index where |mean| + 3 sigma of the seeds' mismatch is largest, with both parts."""
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] == 0:
        raise MismatchError(f"seed curves of shape {curves.shape}, two seeds or more needed")
    if not np.all(np.isfinite(curves)):
        raise MismatchError("a seed's pump mismatch is not finite")
    mean, sigma = np.mean(curves, axis=0), np.std(curves, axis=0, ddof=1)
    index = int(np.argmax(np.abs(mean) + 3.0 * sigma))
    return index, float(mean[index]), float(sigma[index])


def ring_ratio(result):
    """R as the reference ring's period over the control ring's, the count's continuous form."""
    control, reference = result["control_period"], result["reference_period"]
    if not (np.isfinite(control) and np.isfinite(reference)) or control <= 0.0 or reference <= 0.0:
        raise MismatchError(f"ring periods {control!r} and {reference!r}")
    return reference / control


# ------------------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------------------
def load_lines(node, current_ma, vref, tag):
    """The ring's incremental conductance less a source, drawing the current at VREF."""
    conductance = 2 * current_ma * 1e-3 / vref
    return [f"I{tag}  {node} 0 {current_ma * 1e-3 - conductance * vref:.6g}",
            f"G{tag}  {node} 0 {node} 0 {conductance:.6g}"]


def regulator_body(vref, load_ma, names):
    """Every named ldo copy on its own ring load, sharing the supplies and the bias cell."""
    lines = ["Vdd     vdd    0      {vdd}",
             "Ven     en     0      {vdd}",
             f"Vref    ref    0      {vref:.5f}",
             "Xbias   vdd 0 vdd ibp ibn bias",
             "Cibp    ibp    0      {cwire}",
             "* The bias cell's enable inverter needs the hint and the shunt to find its",
             "* operating point at ss and tt -40 C.",
             ".options rshunt=1e10"]
    for index, name in enumerate(names):
        lines.append(f"X{index:03d}  vdd 0 en ref vreg{index} ibn {name}")
        lines += load_lines(f"vreg{index}", load_ma, vref, f"{index:03d}")
    hints = " ".join(f"v(vreg{index})={vref:.5f}" for index in range(len(names)))
    lines.append(f".nodeset v(xbias.enb)=0 {hints}")
    lines += [".control", "op"]
    lines += [f'echo "vreg{index} = $&v(vreg{index})"' for index in range(len(names))]
    lines.append(".endc")
    return "\n".join(lines)


def regulator_vreg(workspace, name, vref, load_ma=RING_LOAD_MA):
    log = workspace.simulate(name, f"ldo at {load_ma:g} mA, {workspace.point}", regulator_body(vref, load_ma, ["ldo"]))
    return spicelib.measures(log, "vreg0")["vreg0"]


def regulator_first_order(workspace, vref, load_ma=RING_LOAD_MA, name="ldo_groups"):
    """First-order sigma of VREG and each unit group's slope, from one deck of shifted copies.

    The bias cell is left out. Its groups moved VREG by under 0.03 V/V at tt, and a deck of
    bias copies costs twice the ldo's.
    """
    nominal = Path(workspace.netlist).read_text()
    copies, index = seeds.shifted_copies(nominal, "ldo", SHIFT_V)
    path = workspace.folder / f"{name}_cells.spice"
    path.write_text(copies)
    body = f'.include "{path}"\n' + regulator_body(vref, load_ma, [entry[0] for entry in index])
    log = workspace.simulate(name, f"ldo group shifts at {workspace.point}", body)
    values = spicelib.measures(log, *(f"vreg{number}" for number in range(len(index))))

    changes = {}
    for number, (_, label, count, shift) in enumerate(index):
        changes.setdefault(label, [count, 0.0])
        changes[label][1] += values[f"vreg{number}"] * np.sign(shift)
    slopes = {label: (difference / (2 * SHIFT_V), count) for label, (count, difference) in changes.items()}
    return seeds.first_order_sigma(slopes), slopes


def first_order_offset(slopes, netlist_text, drawn):
    """VREG change that the slopes predict for one seed's drawn ldo offsets."""
    total = 0.0
    for label, (units, _) in seeds.unit_groups(netlist_text, "ldo").items():
        if label not in slopes:
            raise MismatchError(f"no slope for group {label} of ldo")
        total += slopes[label][0] * float(np.mean([drawn[("ldo", unit)] for unit in units]))
    return total


# ------------------------------------------------------------------------------------------
# Window comparators
# ------------------------------------------------------------------------------------------
def window_unit_sigma(netlist_text, sigma_v=seeds.SIGMA_V):
    """Trip sigma of each comparator from the unit counts of its input pair alone.

    The pair is the two groups that share a source node, one gated by VCTRL and the other
    by VLO (low comparator) or VHI (high comparator).
    """
    pairs = {}
    for units, line in seeds.unit_groups(netlist_text, "win").values():
        _, _, gate, source, _ = line.split()[:5]
        if gate.upper() in ("VCTRL", "VLO", "VHI"):
            pairs.setdefault(source.lower(), {})[gate.upper()] = len(units)
    found = {}
    for source, gates in pairs.items():
        taps = set(gates) - {"VCTRL"}
        if "VCTRL" not in gates or len(taps) != 1:
            raise seeds.NetlistError(f"win: input pair on {source} has gates {sorted(gates)}")
        side = {"VLO": "lo", "VHI": "hi"}[taps.pop()]
        if side in found:
            raise seeds.NetlistError(f"win: two {side} input pairs")
        found[side] = sigma_v * float(np.sqrt(1.0 / gates["VCTRL"] + 1.0 / gates[f"V{side.upper()}"]))
    if set(found) != {"lo", "hi"}:
        raise seeds.NetlistError(f"win: input pairs found for {sorted(found)} only")
    return found


def flag_state(level, vdd):
    """True for a set flag, False for a clear one, None when the latch has not decided."""
    if not np.isfinite(level):
        raise MismatchError(f"flag level {level!r}")
    if level > 0.9 * vdd:
        return True
    if level < 0.1 * vdd:
        return False
    return None


def halved_window(netlist_text):
    """The win cell of the netlist as two cells of one comparator each, win_lo and win_hi.

    Each keeps the ladder and the clock inverter. The win bench's deck loads one comparator
    of each copy only, so this halves the devices of a trip search.
    """
    block = seeds.subcircuit(netlist_text, "win")
    cells = []
    for side, other in (("lo", "hi"), ("hi", "lo")):
        kept, dropped = [], 0
        for line in block.split("\n"):
            words = line.split()
            if words and (words[0].lower().startswith(f"n{other}_")
                          or (words[0].lower().startswith("cw") and words[1].lower().startswith(f"{other}_"))):
                dropped += 1
                continue
            kept.append(line)
        if dropped < 20:
            raise seeds.NetlistError(f"win: {dropped} lines of the {other} comparator found")
        text = "\n".join(kept)
        text = re.sub(r"(?im)^(\.subckt\s+)win\b", rf"\g<1>win_{side}", text, count=1)
        cells.append(re.sub(r"(?im)^\.ends\b.*$", f".ends win_{side}", text))
    return "\n".join(cells) + "\n"


def halved_deck(body):
    """The win bench's deck on win_lo and win_hi."""
    for old, new in (("wlo wnc1 win\n", "wlo wnc1 win_lo\n"), ("wnc2 whi win\n", "wnc2 whi win_hi\n")):
        if body.count(old) != 1:
            raise MismatchError(f"no single '{old.strip()}' instance in the win bench's deck")
        body = body.replace(old, new)
    return body


def window_trips(workspace, name, vdd, centre, span, steps, beyond=False, halved=False):
    """Both trip points of the cell in the workspace's netlist, on the win bench's deck.

    A trip beyond the search span raises, or with beyond set is returned as None. With halved
    set the deck runs the netlist's win_lo and win_hi (halved_window()).
    """
    count = [0]

    def decide(middle):
        lo, hi = middle.get("lo", centre["lo"]), middle.get("hi", centre["hi"])
        body = win_bench.deck_body(lo, hi)
        log = workspace.simulate(f"{name}_{count[0]}", f"win trip search at {workspace.point}",
                                 halved_deck(body) if halved else body)
        count[0] += 1
        found = spicelib.measures(log, "wlo_end", "whi_end")
        low_flag, high_flag = flag_state(found["wlo_end"], vdd), flag_state(found["whi_end"], vdd)

        # WLO set means VCTRL is below the low trip, WHI set means above the high trip
        return {"lo": None if low_flag is None else not low_flag, "hi": high_flag}

    low = {side: centre[side] - span for side in centre}
    high = {side: centre[side] + span for side in centre}
    trips = win_bench.bisect(decide, low, high, steps)
    for side in trips:
        if win_bench.at_search_edge(trips[side], centre[side], span, steps):
            if not beyond:
                raise MismatchError(f"{name}: {side} trip beyond +-{span * 1e3:g} mV of {centre[side]:.4f} V")
            trips[side] = None
    return trips


def found_trips(values):
    """The trips that a search found, and the count of those beyond it (None)."""
    found = [value for value in values if value is not None]
    return found, len(values) - len(found)


# ------------------------------------------------------------------------------------------
# Fixed seed
# ------------------------------------------------------------------------------------------
def seed_netlist(netlist_text, seed):
    """The cells of this bench, in its order, with the seed's offsets.

    Drawing on these cells alone gives every device the value that this bench's own seed
    run gives it, whatever other cells the netlist holds.
    """
    return seeds.with_mismatch(seeds.cells(netlist_text, CELLS), seed)


def fixed_seed_offsets(workspace, load_ma, seed=seeds.SEEDS_CI[0]):
    """VREG shift and both trip errors (V) of one seed at the workspace's point.

    The regulator's figure is the shift from the nominal VREG at VPRESET and the load. The trip
    errors are taken from the taps' nominal values, so they hold the nominal error as well. A
    trip beyond the search span is returned as None.
    """
    point, nominal = workspace.point, Path(workspace.netlist)
    vdd, vpreset = point.vdd, plan.vpreset(point.vdd)
    before = regulator_vreg(workspace, "ldo_fixed_nominal", vpreset, load_ma)
    drawn = workspace.folder / f"cells_fixed_seed{seed}.spice"
    text = seed_netlist(nominal.read_text(), seed)
    drawn.write_text(text + halved_window(text))
    workspace.netlist = drawn
    try:
        after = regulator_vreg(workspace, f"ldo_fixed_seed{seed}", vpreset, load_ma)
        taps = {"lo": plan.VLO_RATIO * vdd, "hi": plan.VHI_RATIO * vdd}
        trips = window_trips(workspace, f"win_fixed_seed{seed}", vdd, taps, FIXED_SEED_SPAN_V, FIXED_SEED_STEPS,
                             beyond=True, halved=True)
    finally:
        workspace.netlist = nominal
    found = {"ldo": after - before}
    for side in ("lo", "hi"):
        found[f"window_{side}"] = None if trips[side] is None else trips[side] - taps[side]
    return found


# ------------------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------------------
def pump_body(up, down, low, high):
    """The cp bench's static deck, swept over this point's VCTRL window."""
    body = cp_bench.static_body(up, down, True, False)
    sweep = f"dc Vctrl {cp_bench.WINDOW[0]} {cp_bench.WINDOW[1] + 1e-6} {cp_bench.SWEEP_STEP}"
    if sweep not in body:
        raise MismatchError("no VCTRL sweep line in the cp bench's static deck")
    return body.replace(sweep, f"dc Vctrl {low:.5f} {high + 1e-6:.6f} {PUMP_STEP_V:g}")


def pump_mismatch(workspace, name, low, high, vpreset=None):
    """VCTRL points of the window and the UP/DN mismatch (%) at each, and with vpreset given
    Icp there (A), the mean of UP and DN."""
    currents = {}
    for tag, up, down in (("up", True, False), ("dn", False, True)):
        wave = workspace.folder / "static.txt"
        wave.unlink(missing_ok=True)
        workspace.simulate(f"{name}_{tag}", f"cp {tag} current at {workspace.point}", pump_body(up, down, low, high))
        data = spicelib.read_wrdata(wave, ["current"])
        currents[tag] = (data["time"], data["current"])
    if not np.array_equal(currents["up"][0], currents["dn"][0]):
        raise MismatchError("UP and DN sweeps on different VCTRL points")
    vctrl, gap = currents["up"][0], pump_mismatch_pct(currents["up"][1], currents["dn"][1])
    if vpreset is None:
        return vctrl, gap
    if not vctrl[0] <= vpreset <= vctrl[-1]:
        raise MismatchError(f"VPRESET {vpreset:.3f} V outside the pump sweep")
    return vctrl, gap, 0.5 * float(np.interp(vpreset, vctrl, currents["up"][1] - currents["dn"][1]))


def pump_at(workspace, name, vctrl):
    """Icp up and down (A, both positive) at one VCTRL, from the cp bench's static deck."""
    found = {}
    for tag, up, down in (("up", True, False), ("dn", False, True)):
        wave = workspace.folder / "static.txt"
        wave.unlink(missing_ok=True)
        workspace.simulate(f"{name}_{tag}", f"cp {tag} current at {workspace.point}",
                           pump_body(up, down, vctrl - PUMP_STEP_V, vctrl + PUMP_STEP_V))
        data = spicelib.read_wrdata(wave, ["current"])
        found[tag] = float(np.interp(vctrl, data["time"], data["current"]))
    if not (found["up"] > 0.0 > found["dn"]):
        raise MismatchError(f"{name}: UP {found['up']:.3g} A and DN {found['dn']:.3g} A at {vctrl:.3f} V")
    return found["up"], -found["dn"]


def pump_group_body(copies, vctrl):
    """Every cp and bias copy of the list on its own nominal partner, UP and DN held in turn.

    copies holds (cell, copy name); a cp copy takes IBN from one shared nominal bias, and a
    bias copy feeds one nominal cp for each direction.
    """
    lines = ["Vdd     vdd    0      {vdd}",
             "Ven     en     0      {vdd}",
             "Vlo     lo     0      0",
             "Vhi     hi     0      {vdd}",
             f"Vctrl   vctrl  0      {vctrl:.5f}",
             "Xbias   vdd 0 en ibp ibn bias",
             "* gmin stepping at once, which the replica loops reach sooner than a plain Newton",
             ".options rshunt=1e10 noopiter"]
    probes = []
    for number, (cell, name) in enumerate(copies):
        ibn = "ibn"
        if cell == "bias":
            ibn = f"ibn{number}"
            lines.append(f"Xb{number}  vdd 0 en ibp{number} {ibn} {name}")
        pump = name if cell == "cp" else "cp"
        for tag, gates in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            lines.append(f"V{tag}{number}  vctrl  c{tag}{number}  0")
            lines.append(f"Xc{tag}{number}  vdd 0 {gates} en lo {ibn} c{tag}{number} {pump}")
            probes.append(f"{tag}{number}")
    lines += [".control", "op"]
    lines += [f'echo "i{probe} = $&v{probe}#branch"' for probe in probes]
    lines.append(".endc")
    return "\n".join(lines), probes


def pump_slopes(entries, currents, icp0):
    """{group: [relative Icp slope, mismatch slope in % a volt, units]} from shifted copies.

    entries holds (cell, group, units, shift) and currents the (UP, DN) pair of each copy,
    both positive.
    """
    if len(entries) != len(currents) or not entries:
        raise MismatchError(f"{len(entries)} shifted copies and {len(currents)} current pairs")
    if not (np.isfinite(icp0) and icp0 > 0.0):
        raise MismatchError(f"nominal Icp {icp0!r}")
    slopes = {}
    for (cell, label, count, shift), (up, down) in zip(entries, currents):
        if not (np.isfinite(up) and np.isfinite(down) and up > 0.0 and down > 0.0):
            raise MismatchError(f"group {cell} {label}: UP {up!r} A and DN {down!r} A")
        icp = 0.5 * (up + down) / icp0 - 1.0
        gap = 100.0 * (up - down) / (0.5 * (up + down))
        entry = slopes.setdefault(f"{cell} {label}", [0.0, 0.0, count])
        entry[0] += icp * np.sign(shift) / (2 * abs(shift))
        entry[1] += gap * np.sign(shift) / (2 * abs(shift))
    return slopes


def pump_first_order(workspace, vctrl, name="cp_groups"):
    """First-order sigma of Icp (relative) and of the UP/DN mismatch (%), from group shifts.

    Every unit group of bias and cp is shifted by +-SHIFT_V in turn, a few copies a deck,
    because one operating point of every copy took 13 CPU-minutes at tt. Returns both sigmas
    and {group: (relative Icp slope, mismatch slope, units)}.
    """
    nominal_path = Path(workspace.netlist)
    nominal = nominal_path.read_text()
    texts, entries = [], []
    for cell in ("bias", "cp"):
        copies, index = seeds.shifted_copies(nominal, cell, SHIFT_V)
        texts.append(copies)
        entries += [(cell,) + entry for entry in index]
    path = workspace.folder / f"{name}_cells.spice"
    path.write_text("".join(texts))

    # nominal partners merged, which takes most of the cost out of each operating point
    merged = workspace.folder / f"{name}_nominal_merged.spice"
    merged.write_text(spicelib.merge_parallel(nominal))
    values = []
    workspace.netlist = merged
    try:
        for first in range(0, len(entries), PUMP_COPIES_A_DECK):
            chunk = entries[first:first + PUMP_COPIES_A_DECK]
            body, probes = pump_group_body([(cell, copy) for cell, copy, *_ in chunk], vctrl)
            log = workspace.simulate(f"{name}_{first // PUMP_COPIES_A_DECK}",
                                     f"bias and cp group shifts at {workspace.point}",
                                     f'.include "{path}"\n' + body)
            found = spicelib.measures(log, *(f"i{probe}" for probe in probes))
            values += [(-found[f"iup{number}"], found[f"idn{number}"]) for number in range(len(chunk))]
        up0, dn0 = pump_at(workspace, f"{name}_nominal", vctrl)
    finally:
        workspace.netlist = nominal_path
    slopes = pump_slopes([(cell, label, count, shift) for cell, _, label, count, shift in entries],
                         values, 0.5 * (up0 + dn0))
    icp_sigma = seeds.first_order_sigma({key: (value[0], value[2]) for key, value in slopes.items()})
    gap_sigma = seeds.first_order_sigma({key: (value[1], value[2]) for key, value in slopes.items()})
    return icp_sigma, gap_sigma, {key: tuple(value) for key, value in slopes.items()}


# ------------------------------------------------------------------------------------------
# Sensor
# ------------------------------------------------------------------------------------------
def sensor_ratio(space, name):
    """R and VDDR from the sensor's short run, once more at twice its length if it ends short.

    A seed can slow the control ring past the bound that the short run is sized for.
    """
    try:
        ring = sensor.simulate_sensor(space, name, dividers=False)
    except sensor.ShortRun as error:
        print(f"note: {name} ended early ({error}), run again twice as long", flush=True)
        ring = sensor.simulate_sensor(space, name, dividers=False, stop=2 * sensor.stop_time(dividers=False))
    return ring_ratio(ring), ring["vddr"]


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------
def seed_list(text):
    try:
        found = tuple(int(word) for word in text.split(",") if word.strip())
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"seeds must be integers: {text!r}") from error
    if len(found) < 2 or len(set(found)) != len(found):
        raise argparse.ArgumentTypeError(f"seeds must be distinct and at least two: {text!r}")
    return found


def print_spread(name, shift, sigma, unit, scale):
    spicelib.figure(f"{name}_mean_{unit}", shift * scale)
    spicelib.figure(f"{name}_sigma_{unit}", sigma * scale)
    spicelib.figure(f"{name}_3sigma_{unit}", 3 * sigma * scale)


def nominal_runs(workspace, sensor_folder, point, window):
    vdd, vpreset = point.vdd, plan.vpreset(point.vdd)
    found = {"vreg": regulator_vreg(workspace, "ldo_nominal", vpreset)}
    found["first_order"], found["slopes"] = regulator_first_order(workspace, vpreset)
    found["vctrl"], found["pump"], found["icp"] = pump_mismatch(workspace, "cp_nominal", *window, vpreset)
    found["icp_first_order"], found["pump_first_order"], _ = pump_first_order(workspace, vpreset)
    taps = {"lo": window[0], "hi": window[1]}
    found["trips"] = window_trips(workspace, "win_nominal", vdd, taps, WIN_NOMINAL_SPAN_V, WIN_NOMINAL_STEPS)
    found["ratio"], found["vddr"] = sensor_ratio(sensor.workspace(sensor_folder, point), "sensor_nominal")
    return found


def seed_runs(workspace, sensor_folder, point, window, nominal, nominal_text, seed):
    """One seed's runs, on the seed's netlist that the workspace holds."""
    vdd, vpreset = point.vdd, plan.vpreset(point.vdd)
    drawn = seeds.offsets(Path(workspace.netlist).read_text())
    found = {"vreg": regulator_vreg(workspace, f"ldo_seed{seed}", vpreset),
             "predicted": nominal["vreg"] + first_order_offset(nominal["slopes"], nominal_text, drawn)}
    vctrl, found["pump"], found["icp"] = pump_mismatch(workspace, f"cp_seed{seed}", *window, vpreset)
    if not np.array_equal(vctrl, nominal["vctrl"]):
        raise MismatchError(f"seed {seed}: pump swept on other VCTRL points")
    trips = window_trips(workspace, f"win_seed{seed}", vdd, nominal["trips"], WIN_SEED_SPAN_V, WIN_SEED_STEPS,
                         beyond=True)
    found["lo"], found["hi"] = trips["lo"], trips["hi"]
    found["ratio"], found["vddr"] = sensor_ratio(sensor.workspace(sensor_folder, point, seed), f"sensor_seed{seed}")
    return found


def main():
    parser = spicelib.add_point_options(argparse.ArgumentParser(description=__doc__.splitlines()[0]))
    parser.add_argument("--seeds", type=seed_list, default=seeds.SEEDS_SWEEP)
    arguments = parser.parse_args()
    point = spicelib.point_from(arguments)
    folder = spicelib.run_folder("mismatch", point)
    workspace = spicelib.Workspace(folder, point, cells=CELLS)
    nominal_netlist = Path(workspace.netlist)
    nominal_text = nominal_netlist.read_text()
    window = plan.window(point.vdd)
    chosen = arguments.seeds
    print(f"# {point}; schematic, delvtrand {seeds.SIGMA_V * 1e3:g} mV sigma on every device of "
          f"{', '.join(CELLS)} and the sensor, seeds {', '.join(map(str, chosen))}", flush=True)

    try:
        # nominal
        nominal = nominal_runs(workspace, folder / "sensor", point, window)
        print(f"# nominal: VREG {nominal['vreg'] * 1e3:.2f} mV, trips {nominal['trips']['lo'] * 1e3:.2f} and "
              f"{nominal['trips']['hi'] * 1e3:.2f} mV, pump {np.max(np.abs(nominal['pump'])):.2f} %, "
              f"Icp {nominal['icp'] * 1e6:.2f} uA, "
              f"R {nominal['ratio']:.5f}, VDDR {nominal['vddr'] * 1e3:.2f} mV", flush=True)

        # seeds
        results = []
        for seed in chosen:
            workspace.netlist = folder / f"cells_seed{seed}.spice"
            workspace.netlist.write_text(seeds.with_mismatch(nominal_text, seed))
            found = seed_runs(workspace, folder / "sensor", point, window, nominal, nominal_text, seed)
            results.append(found)
            trips = [f"{(found[side] - nominal['trips'][side]) * 1e3:+.2f}" if found[side] is not None
                     else f"beyond +-{WIN_SEED_SPAN_V * 1e3:g}" for side in ("lo", "hi")]
            print(f"# seed {seed}: ldo {(found['vreg'] - nominal['vreg']) * 1e3:+.2f} mV "
                  f"(first order {(found['predicted'] - nominal['vreg']) * 1e3:+.2f}), "
                  f"trips {trips[0]} and {trips[1]} mV, "
                  f"pump {np.max(np.abs(found['pump'])):.2f} %, Icp {found['icp'] * 1e6:.2f} uA, "
                  f"R {100 * (found['ratio'] / nominal['ratio'] - 1):+.3f} %, "
                  f"VDDR {(found['vddr'] - nominal['vddr']) * 1e3:+.2f} mV", flush=True)
        workspace.netlist = nominal_netlist

        def column(key):
            return [found[key] for found in results]

        ldo_vco = spread(column("vreg"), nominal["vreg"])
        ldo_sensor = spread(column("vddr"), nominal["vddr"])
        trips_lo, beyond_lo = found_trips(column("lo"))
        trips_hi, beyond_hi = found_trips(column("hi"))
        trip_lo = spread(trips_lo, nominal["trips"]["lo"])
        trip_hi = spread(trips_hi, nominal["trips"]["hi"])
        where, pump_mean, pump_sigma = pump_worst(column("pump"))
        icp = spread(100.0 * np.array(column("icp")) / nominal["icp"], 100.0)
        ratio = spread(100.0 * np.array(column("ratio")) / nominal["ratio"], 100.0)
        units = window_unit_sigma(nominal_text)
    except (spicelib.SimulationError, measure.MeasurementError, seeds.NetlistError, MismatchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print_spread("ldo_vco", *ldo_vco, "mv", 1e3)
    print_spread("ldo_sensor", *ldo_sensor, "mv", 1e3)
    print_spread("win_lo", *trip_lo, "mv", 1e3)
    print_spread("win_hi", *trip_hi, "mv", 1e3)
    spicelib.figure("win_lo_beyond_seeds", beyond_lo)
    spicelib.figure("win_hi_beyond_seeds", beyond_hi)
    spicelib.figure("cp_nominal_pct", nominal["pump"][where])
    print_spread("cp", pump_mean - nominal["pump"][where], pump_sigma, "pct", 1.0)
    spicelib.figure("cp_mismatch_worst_pct", abs(pump_mean) + 3 * pump_sigma)
    spicelib.figure("icp_nominal_ua", nominal["icp"] * 1e6)
    print_spread("icp", *icp, "pct", 1.0)
    print_spread("sensor_ratio", *ratio, "pct", 1.0)
    spicelib.figure("ldo_vco_first_order_sigma_mv", nominal["first_order"] * 1e3)
    spicelib.figure("icp_first_order_sigma_pct", nominal["icp_first_order"] * 100)
    spicelib.figure("cp_first_order_sigma_pct", nominal["pump_first_order"])
    spicelib.figure("win_lo_unit_sigma_mv", units["lo"] * 1e3)
    spicelib.figure("win_hi_unit_sigma_mv", units["hi"] * 1e3)
    spicelib.figure("seeds", len(chosen))
    print(f"note: cp figures at VCTRL {nominal['vctrl'][where]:.3f} V, the worst of the window", flush=True)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    spicelib.figure("bench_cpu_s", usage.ru_utime + usage.ru_stime + spicelib.child_cpu_seconds())

    failures = []
    for name, (_, sigma) in (("vco regulator offset", ldo_vco), ("sensor regulator offset", ldo_sensor)):
        if 3e3 * sigma > LDO_BUDGET_MV:
            failures.append(f"{name} 3 sigma {3e3 * sigma:.1f} mV over {LDO_BUDGET_MV:g} mV")
    for name, (_, sigma), beyond in (("low", trip_lo, beyond_lo), ("high", trip_hi, beyond_hi)):
        if 3e3 * sigma > WIN_BUDGET_MV:
            failures.append(f"{name} trip 3 sigma {3e3 * sigma:.1f} mV over {WIN_BUDGET_MV:g} mV")
        if beyond:
            failures.append(f"{name} trip of {beyond} seeds beyond +-{WIN_SEED_SPAN_V * 1e3:g} mV, "
                            "left out of its sigma")
    if 3 * icp[1] > ICP_BUDGET_PCT:
        failures.append(f"Icp 3 sigma {3 * icp[1]:.1f} % over {ICP_BUDGET_PCT:g} %")
    if abs(pump_mean) + 3 * pump_sigma > PUMP_BUDGET_PCT:
        failures.append(f"pump mismatch {abs(pump_mean):.2f} % and 3 sigma {3 * pump_sigma:.2f} % "
                        f"over {PUMP_BUDGET_PCT:g} %")
    for failure in failures:
        print(f"mismatch: over budget: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
