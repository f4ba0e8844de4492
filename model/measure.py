# ==========================================================================================
# measure.py  edge times, TIE, spurs and count ratio
# ==========================================================================================
"""Measurements on ngspice waveforms and edge trains, shared by the benches and the model."""

import dataclasses
import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform or edge train that gives no valid figure."""


@dataclasses.dataclass(frozen=True)
class CountRatio:
    nr: int
    ratio: float
    start: float
    stop: float


# ------------------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------------------
def _numeric(values, name):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasurementError(f"{name}: not an array ({error})") from error
    if array.dtype.kind not in "iuf":
        raise MeasurementError(f"{name}: not numeric (dtype {array.dtype})")
    array = array.astype(float)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got {array.ndim}")
    if array.size == 0:
        raise MeasurementError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite value")
    return array


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite")
    if positive and number <= 0.0:
        raise MeasurementError(f"{name}: must be positive, got {number:g}")
    return number


def _edges(values, name, minimum=1):
    edges = _numeric(values, name)
    if edges.size < minimum:
        raise MeasurementError(f"{name}: {edges.size} edges, need at least {minimum}")
    if np.any(np.diff(edges) <= 0.0):
        raise MeasurementError(f"{name}: edge times not strictly increasing")
    return edges


# ------------------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------------------
def edge_times(time, voltage, threshold, edge="rise"):
    """Threshold crossings, interpolated linearly between samples."""
    time = _numeric(time, "time")
    voltage = _numeric(voltage, "voltage")
    threshold = _scalar(threshold, "threshold")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if time.size != voltage.size:
        raise MeasurementError(f"time has {time.size} samples, voltage {voltage.size}")

    # ngspice can write a breakpoint twice, so a repeated time point is dropped
    step = np.diff(time)
    if np.any(step < 0.0):
        raise MeasurementError("time decreases")
    keep = np.concatenate(([True], step > 0.0))
    time = time[keep]
    voltage = voltage[keep]
    if time.size < 2:
        raise MeasurementError("fewer than two distinct time points")

    # crossings
    offset = voltage - threshold
    before = offset[:-1]
    after = offset[1:]
    if edge == "rise":
        index = np.flatnonzero((before < 0.0) & (after >= 0.0))
    else:
        index = np.flatnonzero((before > 0.0) & (after <= 0.0))
    if index.size == 0:
        raise MeasurementError(f"no {edge} edge through {threshold:g}")

    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency of an edge train."""
    edges = _edges(edges, "edges", minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------------------
# Count ratio
# ------------------------------------------------------------------------------------------
def count_ratio(control_edges, reference_edges, control_count=64):
    """Reference edges counted over control_count control periods."""
    if isinstance(control_count, bool) or not isinstance(control_count, (int, np.integer)):
        raise MeasurementError(f"control_count must be an integer, got {control_count!r}")
    if control_count < 1:
        raise MeasurementError(f"control_count must be positive, got {control_count}")
    control = _edges(control_edges, "control edges")
    reference = _edges(reference_edges, "reference edges")
    if control.size < control_count + 1:
        raise MeasurementError(
            f"{control.size} control edges, a window of {control_count} needs {control_count + 1}")

    start = float(control[0])
    stop = float(control[control_count])
    nr = int(np.count_nonzero((reference >= start) & (reference < stop)))
    if nr == 0:
        raise MeasurementError("no reference edge in the count window")
    return CountRatio(nr=nr, ratio=control_count / nr, start=start, stop=stop)


# ------------------------------------------------------------------------------------------
# Timing error
# ------------------------------------------------------------------------------------------
def tie(edges, period):
    """Time interval error against an ideal grid of the given period, zero mean."""
    edges = _edges(edges, "edges", minimum=2)
    period = _scalar(period, "period", positive=True)

    # index each edge from its own interval so that a slow drift is not read as a skip
    steps = np.rint(np.diff(edges) / period)
    bad = np.flatnonzero(steps != 1.0)
    if bad.size:
        first = int(bad[0])
        kind = "missing" if steps[first] > 1.0 else "extra"
        raise MeasurementError(
            f"{kind} edge near {edges[first + 1]:.6g} s (interval {steps[first]:g} periods)")

    index = np.arange(edges.size)
    deviation = edges - index * period
    return deviation - deviation.mean()


def phase_error(ref_edges, fb_edges, period=None):
    """FB edge minus its REF edge for every paired REF edge, positive when FB lags."""
    return paired_phase_error(ref_edges, fb_edges, period)[1]


def paired_phase_error(ref_edges, fb_edges, period=None):
    """REF edge times and their phase errors, unpaired REF edges at the ends dropped.

    Use the returned times rather than indexing the REF edges with the errors, because
    leading REF edges without an FB partner shift the index.
    """
    reference = _edges(ref_edges, "REF edges", minimum=2 if period is None else 1)
    feedback = _edges(fb_edges, "FB edges")
    if period is None:
        period = float(np.median(np.diff(reference)))
    period = _scalar(period, "period", positive=True)

    # nearest FB edge for every REF edge
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    error = np.where(np.abs(early) < np.abs(late), early, late)
    partner = np.where(np.abs(early) < np.abs(late), before, after)
    paired = np.abs(error) < 0.5 * period

    found = np.flatnonzero(paired)
    if found.size == 0:
        raise MeasurementError("no FB edge within half a reference period of any REF edge")
    first, last = found[0], found[-1]
    if not np.all(paired[first:last + 1]):
        gap = first + int(np.flatnonzero(~paired[first:last + 1])[0])
        raise MeasurementError(f"REF edge at {reference[gap]:.6g} s has no FB edge")
    if np.any(np.diff(partner[first:last + 1]) == 0):
        raise MeasurementError("one FB edge paired with two REF edges")
    return reference[first:last + 1], error[first:last + 1]


def nearest_phase_error(ref_edges, fb_edges):
    """REF edge times and the nearest FB edge minus each, for a loop that can slip cycles.

    REF edges outside the span of the FB edges are dropped. Unlike paired_phase_error, an
    FB edge may serve two REF edges, so an error near half a period marks a slip.
    """
    reference = _edges(ref_edges, "REF edges")
    feedback = _edges(fb_edges, "FB edges", minimum=2)
    reference = reference[(reference >= feedback[0]) & (reference <= feedback[-1])]
    if reference.size == 0:
        raise MeasurementError("no REF edge inside the span of the FB edges")
    after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[after - 1] - reference
    return reference, np.where(np.abs(early) < np.abs(late), early, late)


def settling_time(times, values, tolerance):
    """First time after which every |value| stays within the tolerance."""
    times = _numeric(times, "times")
    values = _numeric(values, "values")
    tolerance = _scalar(tolerance, "tolerance", positive=True)
    if times.size != values.size:
        raise MeasurementError(f"times has {times.size} samples, values {values.size}")
    outside = np.flatnonzero(np.abs(values) >= tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == values.size - 1:
        raise MeasurementError("value still outside the tolerance at the last sample")
    return float(times[outside[-1] + 1])


# ------------------------------------------------------------------------------------------
# Reference spur and sidebands
# ------------------------------------------------------------------------------------------
def _edges_per_reference(period, fref):
    edges_per_reference = 1.0 / (fref * period)
    if edges_per_reference < 3.0:
        raise MeasurementError(
            f"{edges_per_reference:.3g} edges a reference period is too few to resolve fref")
    return edges_per_reference


def _sideband(phase, period, frequency):
    """Narrowband FM sideband in dBc of a phase tone, sampled on the ideal edge grid."""
    grid = np.arange(phase.size) * period
    beta = abs(2.0 / phase.size * np.sum(phase * np.exp(-2j * math.pi * frequency * grid)))
    if beta == 0.0:
        return -math.inf
    return 20.0 * math.log10(beta / 2.0)


def ref_spur_dbc(edges, period, fref):
    """Reference sideband in dBc from the phase modulation of an edge train at fref."""
    period = _scalar(period, "period", positive=True)
    fref = _scalar(fref, "fref", positive=True)
    edges_per_reference = _edges_per_reference(period, fref)
    error = tie(edges, period)

    # last whole number of reference periods
    periods = int(math.floor(error.size / edges_per_reference + 1e-9))
    while periods >= 2:
        count = int(round(periods * edges_per_reference))
        if abs(count - periods * edges_per_reference) <= 1e-6 * count:
            break
        periods -= 1
    if periods < 2:
        raise MeasurementError("fewer than 2 whole reference periods of edges")
    error = error[-count:]
    return _sideband(2.0 * math.pi * error / period, period, fref)


def sideband_levels(edges, period, fref, cycles):
    """Sidebands at k fref / cycles (k = 1 to cycles - 1) in dBc, as ref_spur_dbc reads fref.

    The edges must span a whole number of periods of cycles reference cycles, so that
    every sideband falls on a bin, and fref itself is left out.
    """
    period = _scalar(period, "period", positive=True)
    fref = _scalar(fref, "fref", positive=True)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise MeasurementError(f"cycles must be an integer of at least 2, got {cycles!r}")
    edges_per_reference = _edges_per_reference(period, fref)
    per_window = cycles * edges_per_reference
    if abs(per_window - round(per_window)) > 1e-6 * per_window:
        raise MeasurementError(f"{per_window:.6g} edges in {cycles} reference cycles, not a whole number")
    per_window = int(round(per_window))
    error = tie(edges, period)
    if error.size < per_window:
        raise MeasurementError(f"{error.size} edges, one period of {cycles} reference cycles needs {per_window}")
    if error.size % per_window:
        raise MeasurementError(f"{error.size} edges are not a whole number of periods of {per_window}")
    phase = 2.0 * math.pi * error / period
    return np.array([_sideband(phase, period, harmonic * fref / cycles) for harmonic in range(1, cycles)])


def sideband_dbc(edges, period, fref, cycles):
    """Largest sideband at k fref / cycles in dBc, and its k."""
    levels = sideband_levels(edges, period, fref, cycles)
    worst = int(np.argmax(levels))
    return float(levels[worst]), worst + 1


# ------------------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------------------
def peak_to_peak(values):
    values = _numeric(values, "values")
    return float(values.max() - values.min())


def rms(values):
    values = _numeric(values, "values")
    return float(np.sqrt(np.mean(values * values)))


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = _numeric(values, "values")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------------------
# Loop checks
# ------------------------------------------------------------------------------------------
def check_cycles(clock_edges, fb_edges, n):
    """Output edges in every whole FB period; raises unless each holds exactly n."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasurementError(f"n must be a positive integer, got {n!r}")
    clock = _edges(clock_edges, "clock edges", minimum=2)
    feedback = _edges(fb_edges, "FB edges", minimum=2)
    feedback = feedback[(feedback >= clock[0]) & (feedback <= clock[-1])]
    if feedback.size < 2:
        raise MeasurementError("no whole FB period inside the clock edges")
    counts = np.array([np.count_nonzero((clock >= start) & (clock < stop))
                       for start, stop in zip(feedback[:-1], feedback[1:])])
    if np.any(counts != n):
        raise MeasurementError(f"output cycles per FB period {sorted(set(counts.tolist()))}, {n} expected")
    return counts


def check_correction(errors, vctrl_steps, threshold=2e-12, minimum=3, share=0.8):
    """Judge that each large phase error moves VCTRL its own way (FB late, VCTRL up).

    errors are FB minus REF at each reference edge and vctrl_steps the change of VCTRL
    across that edge. Edges within the threshold are not judged. Raises when fewer than
    minimum edges can be judged or when fewer than the given share of them move the right
    way, and returns the number judged.
    """
    errors = _numeric(errors, "errors")
    steps = _numeric(vctrl_steps, "VCTRL steps")
    threshold = _scalar(threshold, "threshold", positive=True)
    if errors.size != steps.size:
        raise MeasurementError(f"{errors.size} errors, {steps.size} VCTRL steps")
    judged = np.abs(errors) > threshold
    count = int(np.count_nonzero(judged))
    if count < minimum:
        raise MeasurementError(f"{count} reference edges beyond {threshold * 1e12:g} ps, {minimum} needed")
    right = np.count_nonzero(np.sign(errors[judged]) == np.sign(steps[judged]))
    if right < share * count:
        raise MeasurementError(f"{count - right} of {count} reference edges moved VCTRL the wrong way")
    return count


def step_gap_pct(measured, model, step):
    """Largest gap between two phase-step responses, in percent of the step."""
    measured = _numeric(measured, "measured response")
    model = _numeric(model, "model response")
    step = _scalar(step, "step")
    if step == 0.0:
        raise MeasurementError("step must not be zero")
    if measured.size != model.size:
        raise MeasurementError(f"{measured.size} measured cycles, {model.size} model cycles")
    return float(np.max(np.abs(measured - model))) / abs(step) * 100.0


def decay_trend(values, ahead, ratios=np.linspace(0.5, 0.98, 49)):
    """Continue a settling tail a + b r^k for ahead more samples.

    The ratio r is taken from the given grid by least squares, and a and b are exact for
    each r. A flat input continues flat.
    """
    values = _numeric(values, "values")
    if isinstance(ahead, bool) or not isinstance(ahead, (int, np.integer)) or ahead < 1:
        raise MeasurementError(f"ahead must be a positive integer, got {ahead!r}")
    if values.size < 4:
        raise MeasurementError(f"{values.size} values, a trend needs at least 4")
    index = np.arange(values.size)
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones(values.size), ratio ** index])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, ratio, coefficients)
    _, ratio, (level, amplitude) = best
    following = np.arange(values.size, values.size + ahead)
    return level + amplitude * ratio ** following


# ------------------------------------------------------------------------------------------
# Waveform averages and steps
# ------------------------------------------------------------------------------------------
def interval_mean(time, values, start, stop):
    """Time average of a sampled waveform from start to stop, ends interpolated."""
    time = _numeric(time, "time")
    values = _numeric(values, "values")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} samples, values {values.size}")
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError("time decreases")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start:.6g} to {stop:.6g} s is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def steps_across(time, values, instants, before, after):
    """Change of a waveform across each instant, from before it to after it."""
    time = _numeric(time, "time")
    values = _numeric(values, "values")
    instants = _numeric(instants, "instants")
    before = _scalar(before, "before", positive=True)
    after = _scalar(after, "after", positive=True)
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} samples, values {values.size}")
    if np.any(instants - before < time[0]) or np.any(instants + after > time[-1]):
        raise MeasurementError("an instant is too close to the ends of the waveform")
    return np.interp(instants + after, time, values) - np.interp(instants - before, time, values)


# ------------------------------------------------------------------------------------------
# Charge per edge
# ------------------------------------------------------------------------------------------
def edge_charges(time, current, edges, before, after):
    """Charge a current carries from before each edge to after it, one window an edge."""
    edges = _edges(edges, "edges")
    before = _scalar(before, "before", positive=True)
    after = _scalar(after, "after", positive=True)
    if np.any(edges[1:] - before < edges[:-1] + after):
        raise MeasurementError("the windows of neighbouring edges overlap")
    return np.array([interval_mean(time, current, edge - before, edge + after) * (before + after)
                     for edge in edges])
