# ==========================================================================================
# behavioural.py  behavioural charge-pump loop, linear and sampled
# ==========================================================================================
"""Ideal PFD, charge pump, R-C1-C2 filter, VREG pole, ring of gain Kvco and divider N.

The linear functions give the continuous-time loop for bandwidth, peaking and phase margin.
lock_transient() steps the same filter and VCO in time with a tri-state PFD, so it sees the
pulse widths, the fast-lock gear and the loop delay that the linear model only approximates.
"""

import argparse
import dataclasses
import math

import control
import numpy as np
import scipy.linalg
import scipy.optimize

from model import measure, plan

# ------------------------------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------------------------------
VREG_POLE_HZ = 100e6
DELAY_S = 2e-9
STEP_S = 1e-9
LOCK_TOLERANCE_S = 10e-12
KVCO_PER_F = (4.0, 5.3, 6.7)
SPREADS = ((1.0, 1.0), (0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int
    fref: float = plan.FREF_HZ
    vreg_pole_hz: float | None = VREG_POLE_HZ
    delay: float = DELAY_S


@dataclasses.dataclass(frozen=True)
class Filter:
    icp: float = plan.ICP_A
    r: float = plan.R_OHM
    c1: float = plan.C1_F
    c2: float = plan.C2_F


PLANNED = Filter()


def planned_loop(n, kvco_per_f, rspread=1.0, cspread=1.0, values=PLANNED, **options):
    """Loop at the given filter values with the R and C spread applied.

    The pump current comes from a resistor of the filter's kind, so Icp moves as 1/rspread
    and Icp*R holds.
    """
    return Loop(icp=values.icp / rspread,
                r=values.r * rspread,
                c1=values.c1 * cspread,
                c2=values.c2 * cspread,
                kvco=kvco_per_f * n * plan.FREF_HZ,
                n=n,
                **options)


def geared(loop, icp_factor=plan.GEAR_ICP, r_factor=0.5):
    return dataclasses.replace(loop, icp=loop.icp * icp_factor, r=loop.r * r_factor)


# ------------------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------------------
def filter_impedance(loop):
    """VCTRL over pump current, ohms."""
    if loop.c2 == 0.0:
        return control.tf([loop.r * loop.c1, 1.0], [loop.c1, 0.0])
    return control.tf([loop.r * loop.c1, 1.0],
                      [loop.r * loop.c1 * loop.c2, loop.c1 + loop.c2, 0.0])


def vreg_follower(loop):
    if loop.vreg_pole_hz is None:
        return control.tf([1.0], [1.0])
    return control.tf([1.0], [1.0 / (2.0 * math.pi * loop.vreg_pole_hz), 1.0])


def open_loop(loop, pade_order=None):
    """Loop gain without the delay, or with a Pade approximation of it."""
    pump = loop.icp / (2.0 * math.pi)
    vco = control.tf([2.0 * math.pi * loop.kvco], [1.0, 0.0])
    gain = pump * filter_impedance(loop) * vreg_follower(loop) * vco / loop.n
    if pade_order and loop.delay > 0.0:
        gain = gain * control.tf(*control.pade(loop.delay, pade_order))
    return gain


def open_loop_scaled(loop, unit=1e-9, pade_order=6):
    """Loop gain with s in units of 1/unit, so that time responses stay well conditioned."""
    gain = open_loop(loop)
    scale = lambda poly: [c * unit ** -power for power, c in enumerate(np.ravel(poly)[::-1])][::-1]
    scaled = control.tf(scale(gain.num[0][0]), scale(gain.den[0][0]))
    if pade_order and loop.delay > 0.0:
        scaled = scaled * control.tf(*control.pade(loop.delay / unit, pade_order))
    return scaled


def linear_step_error(loop, times, step=STEP_S, unit=1e-9):
    """Continuous phase error after a step of the given size, in seconds."""
    error = control.feedback(1, open_loop_scaled(loop, unit))
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < 0.0:
        raise ValueError("times must be non-negative")

    # even grid from zero, then interpolated, because step_response takes T[0] as zero
    grid = np.linspace(0.0, times.max(), int(times.max() / (0.05 * unit)) + 2)
    response = control.step_response(error, T=grid / unit).outputs
    return step * np.interp(times, grid, response)


def open_loop_response(loop, frequency):
    """Loop gain at the given frequencies with the delay taken exactly."""
    gain = open_loop(loop)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    numerator = np.polyval(np.ravel(gain.num[0][0]), s)
    denominator = np.polyval(np.ravel(gain.den[0][0]), s)
    return numerator / denominator * np.exp(-s * loop.delay)


def closed_loop_response(loop, frequency):
    """Output phase over N times reference phase."""
    gain = open_loop_response(loop, frequency)
    return gain / (1.0 + gain)


def natural_frequency(loop):
    """Second-order estimate, rad/s."""
    return math.sqrt(loop.icp * loop.kvco / (loop.n * (loop.c1 + loop.c2)))


def damping(loop):
    return 0.5 * loop.r * loop.c1 * natural_frequency(loop)


# ------------------------------------------------------------------------------------------
# Figures from a response
# ------------------------------------------------------------------------------------------
GRID = np.logspace(3, 10, 3501)


def response_peaking_db(response, frequency=GRID):
    """Largest gain in dB of a closed-loop response, refined around the grid's peak."""
    magnitude = lambda f: -abs(response(f))
    values = -magnitude(frequency)
    best = int(np.argmax(values))
    if 0 < best < frequency.size - 1:
        result = scipy.optimize.minimize_scalar(
            lambda x: magnitude(10.0 ** x),
            bounds=(math.log10(frequency[best - 1]), math.log10(frequency[best + 1])),
            method="bounded", options={"xatol": 1e-9})
        peak = max(values[best], -result.fun)
    else:
        peak = values[best]
    return 20.0 * math.log10(max(peak, 1.0))


def response_bandwidth_hz(response, frequency=GRID):
    """Highest frequency where a closed-loop response is still within 3 dB of unity."""
    level = lambda f: abs(response(f)) - 1.0 / math.sqrt(2.0)
    above = np.flatnonzero(level(frequency) >= 0.0)
    if above.size == 0 or above[-1] == frequency.size - 1:
        raise measure.MeasurementError("no -3 dB point on the frequency grid")
    low, high = frequency[above[-1]], frequency[above[-1] + 1]
    return scipy.optimize.brentq(level, low, high, xtol=1e-6, rtol=1e-12)


def peaking_db(loop, frequency=GRID):
    return response_peaking_db(lambda f: closed_loop_response(loop, f), frequency)


def bandwidth_hz(loop, frequency=GRID):
    return response_bandwidth_hz(lambda f: closed_loop_response(loop, f), frequency)


def phase_margin_deg(loop, frequency=GRID):
    gain = open_loop_response(loop, frequency)
    below = np.flatnonzero(np.abs(gain) < 1.0)
    if below.size == 0 or below[0] == 0:
        raise measure.MeasurementError("no unity-gain crossing on the frequency grid")
    crossing = scipy.optimize.brentq(
        lambda f: abs(open_loop_response(loop, f)) - 1.0,
        frequency[below[0] - 1], frequency[below[0]], xtol=1e-6, rtol=1e-12)

    # unwrap from low frequency, where two integrators give -180 degrees
    grid = frequency[frequency < crossing]
    phase = np.unwrap(np.angle(np.append(gain[:grid.size], open_loop_response(loop, crossing))))
    phase -= 2.0 * math.pi * round((phase[0] + math.pi) / (2.0 * math.pi))
    return 180.0 + math.degrees(phase[-1])


# ------------------------------------------------------------------------------------------
# Sampled lock transient
# ------------------------------------------------------------------------------------------
def _stepper(loop, dt):
    """Exact zero-order-hold step of [V1, VCTRL, VREG, excess FB phase in cycles]."""
    if loop.vreg_pole_hz is None or loop.c2 <= 0.0:
        raise ValueError("the transient needs C2 and a finite VREG pole")
    pole = 2.0 * math.pi * loop.vreg_pole_hz
    a = np.zeros((5, 5))
    a[0, 0], a[0, 1] = -1.0 / (loop.r * loop.c1), 1.0 / (loop.r * loop.c1)
    a[1, 0], a[1, 1], a[1, 4] = 1.0 / (loop.r * loop.c2), -1.0 / (loop.r * loop.c2), 1.0 / loop.c2
    a[2, 1], a[2, 2] = pole, -pole
    a[3, 2] = loop.kvco / loop.n
    step = scipy.linalg.expm(a * dt)
    return step[:4, :4], step[:4, 4]


@dataclasses.dataclass(frozen=True)
class Transient:
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    phase_error: np.ndarray
    error_times: np.ndarray
    lock_time: float


def lock_transient(loop, step=STEP_S, gear_time=plan.GEAR_NS * 1e-9, cycles=500,
                   steps_per_cycle=200, tolerance=LOCK_TOLERANCE_S):
    """Phase step response with an ideal tri-state PFD, FB lagging REF by step at release.

    The pump current is applied after the loop delay and in the gear that holds at that time.
    Edge times are interpolated inside a time step and the pump current is averaged over it,
    so pulses much shorter than the step are still seen.
    """
    tref = 1.0 / loop.fref
    dt = tref / steps_per_cycle
    delay_steps = max(1, int(round(loop.delay / dt)))
    normal = _stepper(loop, dt)
    fast = _stepper(geared(loop), dt)
    gear_steps = int(round(gear_time / dt))

    state = np.zeros(4)
    state[3] = -step * loop.fref
    pfd = 0
    pending = [0.0] * delay_steps
    next_fb = 1
    ref_edges = []
    fb_edges = []

    for index in range(cycles * steps_per_cycle):
        start = index * dt
        in_gear = index < gear_steps
        matrix, column = fast if in_gear else normal
        icp = loop.icp * (plan.GEAR_ICP if in_gear else 1.0)

        # filter and VCO over the step with the delayed pump current
        current = icp * pending[index % delay_steps]
        before = start * loop.fref + state[3]
        state = matrix @ state + column * current
        after = (start + dt) * loop.fref + state[3]

        # edges inside the step
        events = []
        if (index + 1) % steps_per_cycle == 0:
            events.append((start + dt, 1))
            ref_edges.append(start + dt)
        while after >= next_fb:
            time = start + dt * (next_fb - before) / (after - before)
            events.append((time, -1))
            fb_edges.append(time)
            next_fb += 1
        events.sort()

        # tri-state PFD, averaged over the step
        charge = 0.0
        mark = start
        for time, move in events:
            charge += pfd * (time - mark)
            mark = time
            pfd = max(-1, min(1, pfd + move))
        charge += pfd * (start + dt - mark)
        pending[index % delay_steps] = charge / dt

    ref_edges = np.array(ref_edges)
    fb_edges = np.array(fb_edges)
    paired, error = measure.paired_phase_error(ref_edges, fb_edges, period=tref)
    lock = measure.settling_time(paired, error, tolerance)
    return Transient(ref_edges, fb_edges, error, paired, lock)


# ------------------------------------------------------------------------------------------
# Sweep and table
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Point:
    n: int
    kvco_per_f: float
    rspread: float
    cspread: float
    damping: float
    bandwidth: float
    peaking: float
    margin: float
    lock: float
    lock_without_gear: float


def evaluate(n, kvco_per_f, rspread=1.0, cspread=1.0, values=PLANNED, **options):
    loop = planned_loop(n, kvco_per_f, rspread, cspread, values, **options)
    try:
        lock = lock_transient(loop).lock_time
    except measure.MeasurementError:
        lock = math.inf
    try:
        lock_without_gear = lock_transient(loop, gear_time=0.0).lock_time
    except measure.MeasurementError:
        lock_without_gear = math.inf
    return Point(n, kvco_per_f, rspread, cspread, damping(loop), bandwidth_hz(loop),
                 peaking_db(loop), phase_margin_deg(loop), lock, lock_without_gear)


def sweep(n_values=(min(plan.N_VALUES), max(plan.N_VALUES)), kvco_values=KVCO_PER_F,
          spreads=SPREADS, values=PLANNED):
    return [evaluate(n, kvco, rs, cs, values)
            for n in n_values for kvco in kvco_values for rs, cs in spreads]


def print_table(points):
    print(f"{'N':>3} {'Kvco/f':>7} {'rspread':>8} {'cspread':>8} {'zeta':>6} {'bw MHz':>7} "
          f"{'peak dB':>8} {'PM deg':>7} {'lock ns':>8} {'no gear':>8}")
    for p in points:
        print(f"{p.n:>3} {p.kvco_per_f:>7.2f} {p.rspread:>8.2f} {p.cspread:>8.2f} "
              f"{p.damping:>6.2f} {p.bandwidth / 1e6:>7.2f} {p.peaking:>8.3f} {p.margin:>7.1f} "
              f"{p.lock * 1e9:>8.0f} {p.lock_without_gear * 1e9:>8.0f}")


def describe(point):
    return (f"N {point.n}, Kvco/f {point.kvco_per_f:g}/V, "
            f"rspread {point.rspread:g}, cspread {point.cspread:g}")


def print_summary(points, values=PLANNED):
    loop = planned_loop(plan.N_VALUES[0], KVCO_PER_F[0], values=values)
    print()
    print(f"Filter      Icp {values.icp * 1e6:g} uA, R {values.r:g} ohm, "
          f"C1 {values.c1 * 1e12:g} pF, C2 {values.c2 * 1e12:g} pF")
    print(f"Ratios      C1/C2 {values.c1 / values.c2:.1f}, Icp*R {values.icp * values.r * 1e3:.1f} mV, "
          f"R*C1 {values.r * values.c1 * 1e9:.0f} ns")
    print(f"Loop        VREG pole {loop.vreg_pole_hz / 1e6:g} MHz, delay {loop.delay * 1e9:g} ns, "
          f"step {STEP_S * 1e9:g} ns, lock at {LOCK_TOLERANCE_S * 1e12:g} ps")

    rows = [
        ("damping", lambda p: p.damping, "{:.2f}", 1.0),
        ("bw MHz", lambda p: p.bandwidth, "{:.2f}", 1e-6),
        ("peak dB", lambda p: p.peaking, "{:.3f}", 1.0),
        ("PM deg", lambda p: p.margin, "{:.1f}", 1.0),
        ("lock ns", lambda p: p.lock, "{:.0f}", 1e9),
    ]
    for name, key, fmt, scale in rows:
        low = min(points, key=key)
        high = max(points, key=key)
        print(f"{name:<11} min {fmt.format(key(low) * scale):>7} ({describe(low)})")
        print(f"{'':<11} max {fmt.format(key(high) * scale):>7} ({describe(high)})")

    # a 1 ns step is not the preset case, so the lock lines are a guide only
    checks = [
        ("bandwidth 6 to 15 MHz", all(6e6 <= p.bandwidth <= 15e6 for p in points)),
        ("bandwidth 7.5 to 13 MHz (budget)", all(7.5e6 <= p.bandwidth <= 13e6 for p in points)),
        ("peaking at most 1.5 dB", all(p.peaking <= 1.5 for p in points)),
        ("peaking at most 1.25 dB (budget)", all(p.peaking <= 1.25 for p in points)),
        ("step lock within 1.2 us", all(p.lock <= 1.2e-6 for p in points)),
        ("step lock within 700 ns", all(p.lock <= 700e-9 for p in points)),
    ]
    print()
    for name, passed in checks:
        print(f"{name:<34} {'met' if passed else 'missed'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural loop over N, Kvco/f and spread.")
    parser.add_argument("--all-n", action="store_true", help="every N instead of the two ends")
    parser.add_argument("--icp-ua", type=float, default=plan.ICP_A * 1e6)
    parser.add_argument("--r-ohm", type=float, default=plan.R_OHM)
    parser.add_argument("--c1-pf", type=float, default=plan.C1_F * 1e12)
    parser.add_argument("--c2-pf", type=float, default=plan.C2_F * 1e12)
    args = parser.parse_args(argv)
    n_values = plan.N_VALUES if args.all_n else (min(plan.N_VALUES), max(plan.N_VALUES))
    values = Filter(args.icp_ua * 1e-6, args.r_ohm, args.c1_pf * 1e-12, args.c2_pf * 1e-12)
    print("Source: model (behavioural loop in Python)")
    points = sweep(n_values, values=values)
    print_table(points)
    print_summary(points, values)


if __name__ == "__main__":
    main()
