# ==========================================================================================
# sampled.py  sampled charge-pump loop stepped in time
# ==========================================================================================
"""Between events the pump current is constant, so the filter and regulator move by the exact
solution of their linear equations, and the ring phase by the integral of VREG under the
ring's gain at the start of each span.
"""

import dataclasses
import math

import numpy as np

from model import behavioural, measure, plan, rtl_tables

# ------------------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------------------
TREF_S = 1.0 / plan.FREF_HZ
LOCK_TOLERANCE_S = behavioural.LOCK_TOLERANCE_S
VCTRL_SPREAD_V = 0.030
START_PHASES = (-0.9, -0.45, 0.0, 0.45, 0.9)

PFD_RESET_S = 30e-12
DIVIDER_DELAY_S = 60e-12
LDO_POLE_HZ = behavioural.VREG_POLE_HZ

# nominal ring: f = top / (1 + code (ratio - 1) / 31) at VPRESET, Kvco/f by temperature
RING_TOP_HZ = 8.0e9
BANK_RATIO = 3.0
PROCESS_SPEED = {"tt": 1.0, "ss": 0.80, "ff": 1.28}
KVCO_PER_F = ((-40.0, 6.7), (27.0, 5.3), (125.0, 4.0))

MAX_ACQUIRE_CYCLES = 750
HELD_CYCLES = 64
WCK_REF_CYCLES = 8
WCK_FIRST_EDGE_REF = 3
WINDOW_SYNC_REF_CYCLES = 3
LOCK_AFTER_GEAR_REF = rtl_tables.LOCK_WINDOWS * plan.LOCK_WINDOW_REF
SETTLE_CYCLES = 400
NEWTON_STEPS = 8


class ParameterError(ValueError):
    """A loop parameter that is missing, not a number or out of its range."""


# ------------------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class RingCurve:
    """Ring frequency in Hz against VREG, a polynomial in (VREG - vreg), highest power first."""

    vreg: float
    coefficients: tuple

    def hz(self, volts):
        x = volts - self.vreg
        value = 0.0
        for coefficient in self.coefficients:
            value = value * x + coefficient
        return value

    def gain(self, volts):
        x = volts - self.vreg
        order = len(self.coefficients) - 1
        value = 0.0
        for power, coefficient in enumerate(self.coefficients[:-1]):
            value = value * x + (order - power) * coefficient
        return value

    @classmethod
    def fit(cls, vreg_volts, frequencies, centre):
        volts = np.asarray(vreg_volts, dtype=float)
        hz = np.asarray(frequencies, dtype=float)
        if volts.size != hz.size or volts.size < 2:
            raise ParameterError(f"ring fit needs two or more points, got {volts.size} and {hz.size}")
        order = min(2, volts.size - 1)
        return cls(float(centre), tuple(float(c) for c in np.polyfit(volts - centre, hz, order)))


@dataclasses.dataclass(frozen=True)
class Parameters:
    source: str
    corner: str
    temp: float
    vdd: float
    icp_up: float
    icp_dn: float
    icp_up_gear: float
    icp_dn_gear: float
    leakage: float
    r: float
    r_gear: float
    c1: float
    c2: float
    ldo_gain: float
    ldo_pole_hz: float
    ldo_offset: float
    divider_delay: float
    pfd_reset: float
    ring: dict
    gear_exit_charge_c: float = plan.GEAR_EXIT_CHARGE_C

    POSITIVE = ("vdd", "icp_up", "icp_dn", "icp_up_gear", "icp_dn_gear", "r", "r_gear", "c1", "c2",
                "ldo_gain", "ldo_pole_hz")
    NON_NEGATIVE = ("divider_delay", "pfd_reset")

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("source", "corner", "ring"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ParameterError(f"{field.name}: not a number ({value!r})")
            if not math.isfinite(value):
                raise ParameterError(f"{field.name}: not finite")
            if field.name in self.POSITIVE and value <= 0.0:
                raise ParameterError(f"{field.name}: must be positive, got {value:g}")
            if field.name in self.NON_NEGATIVE and value < 0.0:
                raise ParameterError(f"{field.name}: must not be negative, got {value:g}")
        if not isinstance(self.ring, dict) or not self.ring:
            raise ParameterError("ring: no band code")
        for code, curve in self.ring.items():
            if not isinstance(curve, RingCurve) or not all(math.isfinite(c) for c in curve.coefficients):
                raise ParameterError(f"ring code {code}: not a finite curve")
            if curve.hz(curve.vreg) <= 0.0 or curve.gain(curve.vreg) <= 0.0:
                raise ParameterError(f"ring code {code}: frequency and gain must be positive")
        if self.divider_delay >= TREF_S or self.pfd_reset >= TREF_S:
            raise ParameterError("divider delay and PFD reset must be shorter than a reference period")

    @property
    def vpreset(self):
        return plan.vpreset(self.vdd)

    def window(self):
        return plan.window(self.vdd)

    def vreg(self, vctrl, offset=0.0):
        """Settled VREG; ldo_offset is VREG - VCTRL at VPRESET."""
        return self.vpreset + self.ldo_offset + offset + self.ldo_gain * (vctrl - self.vpreset)

    def ldo_input(self, offset=0.0):
        """The regulator's constant term, VREG = ldo_gain VCTRL + ldo_input when settled."""
        return self.vreg(0.0, offset)

    def codes(self):
        return sorted(self.ring)


def kvco_per_f(temp):
    temps, values = zip(*KVCO_PER_F)
    return float(np.interp(temp, temps, values))


def nominal(corner="tt", temp=27):
    """The plan's values at a locked corner, with no simulation behind them."""
    from bench import spicelib

    point = spicelib.corner(corner, temp=temp)
    if point.process not in PROCESS_SPEED:
        raise ParameterError(f"no nominal ring for process {point.process!r}")
    icp = plan.ICP_A * point.vdd / 0.70 / point.rspread
    vpreset = plan.vpreset(point.vdd)
    slope = kvco_per_f(point.temp)
    ring = {}
    for code in plan.CODES:
        hz = RING_TOP_HZ * PROCESS_SPEED[point.process] / (1.0 + code * (BANK_RATIO - 1.0) / 31)
        ring[code] = RingCurve(vpreset, (slope * hz, hz))
    return Parameters(
        source=f"model, plan values at {point.name} {point.temp:g} C",
        corner=point.name, temp=point.temp, vdd=point.vdd,
        icp_up=icp, icp_dn=icp, icp_up_gear=icp * plan.GEAR_ICP, icp_dn_gear=icp * plan.GEAR_ICP,
        leakage=0.0,
        r=plan.R_OHM * point.rspread, r_gear=0.5 * plan.R_OHM * point.rspread,
        c1=plan.C1_F * point.cspread, c2=plan.C2_F * point.cspread,
        ldo_gain=1.0, ldo_pole_hz=LDO_POLE_HZ, ldo_offset=0.0,
        divider_delay=DIVIDER_DELAY_S, pfd_reset=PFD_RESET_S, ring=ring)


def codes_in_use(parameters, n):
    """The ideal code for N at VPRESET and its two neighbours, where they exist."""
    codes = parameters.codes()
    vreg = parameters.vreg(parameters.vpreset)
    hz = np.array([parameters.ring[code].hz(vreg) for code in codes])
    ideal = int(np.argmin(np.abs(hz - plan.target_hz(n))))
    return [codes[index] for index in (ideal - 1, ideal, ideal + 1) if 0 <= index < len(codes)], codes[ideal]


def locked_vctrl(parameters, n, code, offset=0.0):
    """VCTRL at which the ring runs at N times the reference, by Newton on the ring curve."""
    curve = parameters.ring[code]
    target = plan.target_hz(n)
    vctrl = parameters.vpreset
    for _ in range(50):
        vreg = parameters.vreg(vctrl, offset)
        error = curve.hz(vreg) - target
        slope = curve.gain(vreg) * parameters.ldo_gain
        if slope <= 0.0:
            raise measure.MeasurementError(f"ring gain not positive at VREG {vreg:.4f} V, code {code}")
        vctrl -= error / slope
        if abs(error) < 1.0:
            return vctrl
    raise measure.MeasurementError(f"no VCTRL gives {target / 1e9:g} GHz at code {code}")


# ------------------------------------------------------------------------------------------
# Filter and regulator, exact solution
# ------------------------------------------------------------------------------------------
def _phi1(rate, span):
    x = rate * span
    return np.where(np.abs(x) < 1e-8, span * (1.0 + 0.5 * x), np.expm1(x) / np.where(rate == 0.0, 1.0, rate))


def _phi2(rate, span):
    x = rate * span
    small = span * span * (0.5 + x / 6.0 + x * x / 24.0)
    large = (np.expm1(x) - x) / np.where(rate == 0.0, 1.0, rate) ** 2
    return np.where(np.abs(x) < 1e-4, small, large)


@dataclasses.dataclass(frozen=True)
class Network:
    """State [V1, VCTRL, VREG] of the filter and regulator in its eigen-coordinates."""

    rates: np.ndarray
    vectors: np.ndarray
    inverse: np.ndarray
    current_column: np.ndarray
    offset_column: np.ndarray

    @classmethod
    def build(cls, parameters, r):
        pole = 2.0 * math.pi * parameters.ldo_pole_hz
        a = np.array([[-1.0 / (r * parameters.c1), 1.0 / (r * parameters.c1), 0.0],
                      [1.0 / (r * parameters.c2), -1.0 / (r * parameters.c2), 0.0],
                      [0.0, pole * parameters.ldo_gain, -pole]])
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 0.0 or np.linalg.cond(vectors) > 1e8:
            raise ParameterError("filter and regulator poles coincide; the model needs distinct poles")
        rates, vectors = rates.real, vectors.real
        inverse = np.linalg.inv(vectors)
        return cls(rates, vectors, inverse, inverse @ np.array([0.0, 1.0 / parameters.c2, 0.0]),
                   inverse @ np.array([0.0, 0.0, pole]))

    def advance(self, state, current, constant, span):
        """State after span and the integral of VREG over it."""
        z = self.inverse @ state
        drive = self.current_column * current + self.offset_column * constant
        growth = np.exp(self.rates * span)
        one, two = _phi1(self.rates, span), _phi2(self.rates, span)
        after = self.vectors @ (growth * z + drive * one)
        area = self.vectors[2] @ (z * one + drive * two)
        return after, float(area)


# ------------------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------------------
class Plant:
    """Pump, filter, regulator, ring and dividers, advanced from one call of run() to the next."""

    def __init__(self, parameters, n, code, vctrl, ldo_offset=0.0):
        self.parameters = parameters
        self._check_code(code)
        self.n = int(n)
        self.code = code
        self.ldo_input = parameters.ldo_input(ldo_offset)
        self._networks = {False: Network.build(parameters, parameters.r),
                          True: Network.build(parameters, parameters.r_gear)}
        self.state = np.array([vctrl, vctrl, parameters.vreg(vctrl, ldo_offset)])
        self.time = 0.0
        self.up = False
        self.down = False
        self.gear = False
        self._reset_at = None
        self._fb_pending = []
        self._remaining = float(self.n)

    def _check_code(self, code):
        if code not in self.parameters.ring:
            raise ParameterError(f"band code {code} has no ring curve")

    @property
    def vctrl(self):
        return float(self.state[1])

    @property
    def vreg(self):
        return float(self.state[2])

    @property
    def frequency_hz(self):
        return max(self.parameters.ring[self.code].hz(self.vreg), 0.0)

    def window(self, offset_lo=0.0, offset_hi=0.0):
        low, high = self.parameters.window()
        return self.vctrl < low + offset_lo, self.vctrl > high + offset_hi

    def _current(self, gear, cpen, pre):
        if pre:
            return 0.0
        p = self.parameters
        current = p.leakage
        if cpen and self.up:
            current += p.icp_up_gear if gear else p.icp_up
        if cpen and self.down:
            current -= p.icp_dn_gear if gear else p.icp_dn
        return current

    def _advance(self, span, gear, cpen, pre):
        """Move the state by span; returns the ring cycles run."""
        if span <= 0.0:
            return 0.0
        if pre:
            self.state[0] = self.state[1] = self.parameters.vpreset
        start = self.vreg
        curve = self.parameters.ring[self.code]
        after, area = self._networks[bool(gear)].advance(
            self.state, self._current(gear, cpen, pre), self.ldo_input, span)
        self.state = after
        if pre:
            self.state[0] = self.state[1] = self.parameters.vpreset
        # a ring starved below its fitted range stops rather than running backwards
        return max(curve.hz(start) * span + curve.gain(start) * (area - start * span), 0.0)

    def _trial(self, span, gear, cpen, pre):
        """Ring cycles over span, the ring frequency and the state at its end; the state is kept."""
        state = self.state.copy()
        cycles = self._advance(span, gear, cpen, pre)
        rate, after = self.frequency_hz, self.state
        self.state = state
        return cycles, rate, after

    def _crossing(self, span, cycles, gear, cpen, pre):
        """Time within span at which the ring has run the divider's remaining cycles, and the
        state then."""
        guess = span * self._remaining / cycles
        after = None
        for _ in range(NEWTON_STEPS):
            run, rate, after = self._trial(guess, gear, cpen, pre)
            move = (run - self._remaining) / max(rate, 1e6)
            if abs(move) < 1e-16 or not 0.0 < guess - move < span:
                break
            guess -= move
        return guess, after

    def run(self, duration_s, *, ref_edges, cpen, gear, pre, code, n, divrstb):
        duration = float(duration_s)
        if not math.isfinite(duration) or duration <= 0.0:
            raise ValueError(f"duration must be positive, got {duration_s!r}")
        edges = np.asarray(ref_edges, dtype=float).ravel()
        if edges.size and (not np.all(np.isfinite(edges)) or edges.min() < 0.0 or edges.max() >= duration
                           or np.any(np.diff(edges) <= 0.0)):
            raise ValueError("REF edges must be increasing and within [0, duration)")
        self._check_code(code)
        self.code = code

        # The gear switch dumps its channel charge on C2 as it opens
        if self.gear and not gear and not pre:
            self.state[1] += self.parameters.gear_exit_charge_c / self.parameters.c2
        self.gear = bool(gear)
        if int(n) != self.n:
            self._remaining += int(n) - self.n
            self.n = int(n)
        if not cpen:
            self.up = self.down = False
            self._reset_at = None
        if not divrstb:
            self._fb_pending = []
            self._remaining = float(self.n)

        start = self.time
        end = start + duration
        references = list(start + edges)
        fb_edges = []
        while True:
            # next event inside the span
            stop = end
            if references:
                stop = min(stop, references[0])
            if self._fb_pending and self._fb_pending[0] < end:
                stop = min(stop, self._fb_pending[0])
            if self._reset_at is not None and self._reset_at < end:
                stop = min(stop, self._reset_at)
            span = stop - self.time

            # divider count reached first
            if divrstb and span > 0.0:
                cycles, _, after = self._trial(span, gear, cpen, pre)
                if cycles >= self._remaining:
                    step, self.state = self._crossing(span, cycles, gear, cpen, pre)
                    self.time += step
                    self._fb_pending.append(self.time + self.parameters.divider_delay)
                    self._remaining = float(self.n)
                    continue
                self._remaining -= cycles
                self.state = after
            else:
                self._advance(span, gear, cpen, pre)
            self.time = stop
            if stop >= end:
                break

            # events at this time
            if references and references[0] <= stop:
                references.pop(0)
                self.up = self.up or bool(cpen)
            if self._fb_pending and self._fb_pending[0] <= stop:
                fb_edges.append(self._fb_pending.pop(0) - start)
                self.down = self.down or bool(cpen)
            if self._reset_at is not None and self._reset_at <= stop:
                self.up = self.down = False
                self._reset_at = None
            if self.up and self.down and self._reset_at is None:
                self._reset_at = stop + self.parameters.pfd_reset
        self.time = end
        return fb_edges


# ------------------------------------------------------------------------------------------
# Sequence from release
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Acquisition:
    lock_ns: float
    codes: tuple
    error: bool
    vctrl: float
    locked: bool


OFFSET_KEYS = ("ldo", "window_lo", "window_hi")


def edge_errors(ref_times, fb_times):
    """FB minus REF for every REF edge, a whole period where no FB edge is within half of one.

    Unlike the paired measure this keeps the REF edges of a cycle slip, which an
    acquisition can have, so that the lock time is counted past them.
    """
    reference = np.asarray(ref_times, dtype=float)
    feedback = np.asarray(fb_times, dtype=float)
    if feedback.size == 0:
        return np.full(reference.size, TREF_S)
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late, early = feedback[after] - reference, feedback[before] - reference
    error = np.where(np.abs(early) < np.abs(late), early, late)
    return np.where(np.abs(error) < 0.5 * TREF_S, error, TREF_S)


def _offsets(offsets):
    values = dict.fromkeys(OFFSET_KEYS, 0.0)
    for key, value in (offsets or {}).items():
        if key not in values:
            raise ParameterError(f"unknown offset {key!r}; known are {', '.join(OFFSET_KEYS)}")
        try:
            values[key] = float(value)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"offset {key}: not a number ({value!r})") from error
        if not math.isfinite(values[key]):
            raise ParameterError(f"offset {key}: not finite")
    return values


def acquire(parameters, n, code, start_phase_s=0.0, offsets=None, max_cycles=MAX_ACQUIRE_CYCLES):
    """The sequence from the first valid REF edge, with the preset held until release.

    The dividers and PFD are released start_phase_s after the REF edge that follows
    REF_EDGES_BEFORE_RELEASE edges, so the first compared FB edge lags REF by about that
    much plus the divider delay. lock_ns is infinite when the run ends in ERR or unlocked.
    """
    if abs(start_phase_s) >= TREF_S:
        raise ValueError("start phase must be within one reference period")
    shifts = _offsets(offsets)
    plant = Plant(parameters, n, code, parameters.vpreset, ldo_offset=shifts["ldo"])

    # preset held over the counted REF edges
    edge = plan.REF_EDGES_BEFORE_RELEASE * TREF_S
    release = edge + start_phase_s
    plant.run(min(edge, release), ref_edges=np.arange(plan.REF_EDGES_BEFORE_RELEASE) * TREF_S,
              cpen=False, gear=False, pre=True, code=code, n=n, divrstb=False)

    # The PFD is enabled just after the releasing REF edge and the dividers start_phase_s
    # from it, so the first edge that the PFD compares is the next REF edge.
    codes = [code]
    ref_times, fb_times = [], []

    def span(begin, finish, cpen, divrstb):
        if finish - begin > 1e-15:
            fb = plant.run(finish - begin, ref_edges=[], cpen=cpen, gear=True, pre=False, code=code, n=n,
                           divrstb=divrstb)
            fb_times.extend(begin + t for t in fb)

    if start_phase_s < 0.0:
        span(release, edge, False, True)
        span(edge, edge + TREF_S, True, True)
    else:
        span(edge, release, True, False)
        span(release, edge + TREF_S, True, True)
    settings = dict(cpen=True, pre=False, n=n, divrstb=True)

    # One span a REF edge from release on. Count k runs from REF edge k after release to
    # edge k + 1, so the comparators' sample at WCK edge w is the window after count w - 1,
    # and the logic acts on it at edge w + 3 with the new code in force from count w + 4.
    # WCK rises 3 edges after release and after the edge that applies a step.
    search = BandSearch(codes)
    samples = {}
    origin = 0
    error = locked = False
    for count in range(1, max_cycles + 1):
        ref_times.append(plant.time)
        fb = plant.run(TREF_S, ref_edges=[0.0], gear=count < search.gear_until, code=codes[-1], **settings)
        fb_times.extend(ref_times[-1] + t for t in fb)

        if (count + 1 - origin) % WCK_REF_CYCLES == WCK_FIRST_EDGE_REF:
            samples[count + 1 + WINDOW_SYNC_REF_CYCLES] = plant.window(shifts["window_lo"], shifts["window_hi"])
        if count in samples:
            low, high = samples.pop(count)
            stepped = len(codes)
            if not search.decide(count, low, high):
                error = True
                break
            if len(codes) > stepped:
                origin = count + 1
                samples.clear()

        # held inside the tolerance long enough after the gear
        if count > search.gear_until + HELD_CYCLES and count % 10 == 0:
            if np.all(np.abs(edge_errors(ref_times[-HELD_CYCLES:], fb_times)) < LOCK_TOLERANCE_S):
                locked = True
                break

    lock = math.inf
    if locked:
        lock = measure.settling_time(ref_times, edge_errors(ref_times, fb_times), LOCK_TOLERANCE_S)
    return Acquisition(lock_ns=lock * 1e9, codes=tuple(codes), error=error, vctrl=plant.vctrl, locked=locked)


class BandSearch:
    """The band check of band_step.sv, decided at REF edge counts from release.

    The window is first read CHECK_REF_CYCLES after release and STEP_CHECK_REF_CYCLES after a
    step. Once VCTRL is found inside, every sample is read until the gear ends. VCTRL
    beyond an edge moves the code toward the centre by one code, then two, then up to
    STEP_CODES_MAX while it stays beyond, and a sample inside starts again from one. ERR comes
    from both comparators high, a step against an earlier one, or a step asked for past code
    0 or 31.
    """

    def __init__(self, codes):
        self.codes = codes
        self.gear_until = plan.GEAR_REF_CYCLES
        self.ready_at = plan.CHECK_REF_CYCLES
        self.checking = True
        self.watch_until = -1
        self.size = 1
        self.direction = 0

    def decide(self, count, low, high):
        """Acts on one sample at edge count; False where the logic raises ERR."""
        if self.checking and count < self.ready_at:
            return True
        if not self.checking and count > self.watch_until:
            return True
        if low and high:
            return False
        if not (low or high):
            self.size = 1
            if self.checking:
                self.checking = False
                self.watch_until = self.gear_until
            return True
        way = 1 if low else -1
        end = 2 ** plan.BAND_BITS - 1 if way > 0 else 0
        if self.direction == -way or self.codes[-1] == end:
            return False
        following = self.codes[-1] + way * self.size
        self.codes.append(min(following, end) if way > 0 else max(following, end))
        self.direction = way
        self.size = min(2 * self.size, plan.STEP_CODES_MAX)
        self.ready_at = count + plan.STEP_CHECK_REF_CYCLES
        self.checking = True
        self.gear_until = count + plan.GEAR_REF_CYCLES
        return True


def phase_step_response(parameters, n, code, vctrl, step_s, cycles):
    """Phase errors (FB minus REF, seconds) at the REF edges after REF moves later by step_s.

    The plant starts at vctrl with FB near REF and runs SETTLE_CYCLES with GEAR low before
    the step, so the static offset of mismatch and leakage is in every value.
    """
    if abs(step_s) >= 0.5 * TREF_S or cycles < 1:
        raise ValueError("the step must be within half a reference period, and cycles positive")
    plant = Plant(parameters, n, code, vctrl)
    settings = dict(cpen=True, gear=False, pre=False, code=code, n=n, divrstb=True)
    plant._remaining = plant.frequency_hz * (TREF_S - parameters.divider_delay)
    plant.run(TREF_S, ref_edges=[], **settings)

    # settle, then one span lengthened or shortened by the step
    for _ in range(SETTLE_CYCLES):
        plant.run(TREF_S, ref_edges=[0.0], **settings)
    reference, feedback = [], []
    start = plant.time
    feedback.extend(start + t for t in plant.run(TREF_S + step_s, ref_edges=[0.0], **settings))
    for _ in range(cycles + 2):
        reference.append(plant.time)
        feedback.extend(reference[-1] + t for t in plant.run(TREF_S, ref_edges=[0.0], **settings))
    paired, errors = measure.paired_phase_error(reference, feedback, period=TREF_S)
    if paired.size < cycles or paired[0] != reference[0]:
        raise measure.MeasurementError(f"{paired.size} REF edges paired after the step, {cycles} asked")
    return errors[:cycles]


# ------------------------------------------------------------------------------------------
# Loop figures from the sampled state equations
# ------------------------------------------------------------------------------------------
def state_equations(parameters, n, code, vctrl, gear=False):
    """A, the pump's input column and the FB output row, for [V1, VCTRL, VREG, ring cycles]."""
    p = parameters
    r = p.r_gear if gear else p.r
    pole = 2.0 * math.pi * p.ldo_pole_hz
    gain = p.ring[code].gain(p.vreg(vctrl))
    a = np.array([[-1.0 / (r * p.c1), 1.0 / (r * p.c1), 0.0, 0.0],
                  [1.0 / (r * p.c2), -1.0 / (r * p.c2), 0.0, 0.0],
                  [0.0, pole * p.ldo_gain, -pole, 0.0],
                  [0.0, 0.0, gain, 0.0]])
    b = np.array([0.0, 1.0 / p.c2, 0.0, 0.0])
    c = np.array([0.0, 0.0, 0.0, TREF_S / n])
    return a, b, c


def open_loop_z(parameters, n, code, vctrl, gear=False):
    """Loop gain from one edge's phase error to the later FB edges, as a function of frequency.

    A phase error e delivers the charge Icp e at its REF edge, and the FB edge m periods later
    moves earlier by c exp(A (m T - d)) b Icp e, d being the divider delay. Summed over m on
    z = exp(j w T) this is c exp(-A d) (z I - P)^-1 P b Icp with P = exp(A T).
    """
    import scipy.linalg

    p = parameters
    a, b, c = state_equations(p, n, code, vctrl, gear)
    icp = 0.5 * ((p.icp_up_gear + p.icp_dn_gear) if gear else (p.icp_up + p.icp_dn))
    step = scipy.linalg.expm(a * TREF_S)
    row = c @ scipy.linalg.expm(-a * p.divider_delay)
    column = step @ b

    def gain(frequency):
        z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) * TREF_S)
        matrices = z.reshape(-1, 1, 1) * np.eye(4) - step
        solved = np.linalg.solve(matrices, np.broadcast_to(column, (z.size, 4))[..., None])[..., 0]
        return icp * (solved @ row).reshape(z.shape)
    return gain


def closed_loop_z(parameters, n, code, vctrl, gear=False):
    gain = open_loop_z(parameters, n, code, vctrl, gear)

    def response(frequency):
        value = gain(frequency)
        return value / (1.0 + value)
    return response


FIGURE_GRID = np.logspace(4, math.log10(0.5 * plan.FREF_HZ), 600)


def loop_figures(parameters, n, code, vctrl):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the sampled loop, GEAR low."""
    response = closed_loop_z(parameters, n, code, vctrl)
    return (behavioural.response_bandwidth_hz(response, FIGURE_GRID),
            behavioural.response_peaking_db(response, FIGURE_GRID))


# ------------------------------------------------------------------------------------------
# Sweeps and the worst case
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Case:
    value: float
    where: str
    steps: int = 0
    error: bool = False


def worst(cases, highest=True):
    """The case of highest (or lowest) value; the first one wins a tie."""
    cases = list(cases)
    if not cases:
        raise measure.MeasurementError("no case to pick the worst from")
    for case in cases:
        if not isinstance(case.value, (int, float)) or math.isnan(case.value):
            raise measure.MeasurementError(f"case {case.where}: value {case.value!r} is not a number")
    pick = max if highest else min
    return pick(cases, key=lambda case: case.value)


def bandwidth_sweep(parameters, n_values=plan.N_VALUES, spread=VCTRL_SPREAD_V):
    """Bandwidth and peaking over every N, code in use and VCTRL point."""
    bandwidths, peakings = [], []
    for n in n_values:
        for code in codes_in_use(parameters, n)[0]:
            for shift in (-spread, 0.0, spread):
                vctrl = parameters.vpreset + shift
                bandwidth, peaking = loop_figures(parameters, n, code, vctrl)
                where = f"N {n}, code {code}, VCTRL {vctrl * 1e3:.0f} mV"
                bandwidths.append(Case(bandwidth, where))
                peakings.append(Case(peaking, where))
    return bandwidths, peakings


def step_code(parameters, n, ideal):
    """The nearest preset code on each side whose locked VCTRL lies beyond the window."""
    low, high = parameters.window()
    found = []
    for direction in (-1, 1):
        code = ideal
        while code + direction in parameters.ring:
            code += direction
            try:
                vctrl = locked_vctrl(parameters, n, code)
            except measure.MeasurementError:
                break
            if not low <= vctrl <= high:
                found.append(code)
                break
    return found


def preset_codes(parameters, n, kind):
    """Preset codes of one kind for N: the ideal one, its two neighbours, the band step's, or
    for a tuple of distances the codes that far from the ideal one on either side."""
    ideal = codes_in_use(parameters, n)[1]
    if isinstance(kind, tuple):
        return [code for distance in kind for code in (ideal - distance, ideal + distance)
                if code in parameters.ring], ideal
    if kind == "ideal":
        return [ideal], ideal
    if kind == "neighbours":
        return [code for code in (ideal - 1, ideal + 1) if code in parameters.ring], ideal
    if kind == "step":
        return step_code(parameters, n, ideal), ideal
    raise ValueError(f"unknown preset kind {kind!r}")


def acquire_span_ns(max_cycles=MAX_ACQUIRE_CYCLES):
    """Time that acquire() runs at most, from the first valid REF edge."""
    return (plan.REF_EDGES_BEFORE_RELEASE + 1 + max_cycles) * TREF_S * 1e9


def lock_sweep(parameters, n_values=plan.N_VALUES, phases=START_PHASES, presets="neighbours", offsets=None):
    """Lock time of every N, preset code of the kind and start phase (in reference periods)."""
    cases = []
    for n in n_values:
        codes, ideal = preset_codes(parameters, n, presets)
        for code in codes:
            for phase in phases:
                result = acquire(parameters, n, code, phase * TREF_S, offsets)
                where = (f"N {n}, preset {code} (ideal {ideal}), start {phase:+.2f} Tref, "
                         f"codes {'-'.join(str(c) for c in result.codes)}"
                         + (", ERR" if result.error else "") + ("" if result.locked else ", not locked"))
                cases.append(Case(result.lock_ns, where, len(result.codes) - 1, result.error))
    return cases
