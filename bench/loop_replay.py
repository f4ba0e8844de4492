# ==========================================================================================
# loop_replay.py  logic outputs in LOCKED, read and replayed
# ==========================================================================================
import dataclasses

import numpy as np

from bench import cosim
from bench.loop_common import EDGE, LOGIC_CYCLES, REF_DELAY, TREF, WCK_CYCLES, pwl, static, window_edges
from model import measure

REPLAYED_NETS      = ("pre", "cpen", "wck")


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
