# ==========================================================================================
# loop_ring_fit.py  ring fit for the settling run's behavioural ring
# ==========================================================================================
import dataclasses
from pathlib import Path

import numpy as np

from bench import ring, spicelib
from model import measure, plan

# ring fit, at the preset code and the codes of its one step
FIT_OFFSETS        = (-0.03, 0.0, 0.03)
FIT_REACH          = 1
FIT_SLOTS          = 2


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
