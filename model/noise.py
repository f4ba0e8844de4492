# ==========================================================================================
# noise.py  phase noise and random jitter from ISF and device noise
# ==========================================================================================
"""Every spectrum here is one-sided. Time noise is in s^2/Hz, the deviation of an edge from
its ideal time, so a source keeps the same units at the reference, at FB and at the output.
"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 125e6)
GRID_POINTS = 2000


class NoiseError(ValueError):
    """A spectrum, kick record or parameter that can't give a noise figure."""


# ------------------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------------------
def _array(name, values, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise NoiseError(f"{name}: expected a non-empty list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name}: not finite")
    if positive and np.any(array <= 0.0):
        raise NoiseError(f"{name}: must be positive")
    return array


def _scalar(name, value, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number) or (positive and number <= 0.0):
        raise NoiseError(f"{name}: must be a finite positive number, got {value!r}")
    return number


def spectrum(frequency, density):
    """Frequency and density arrays, checked: frequency increasing and positive, density
    finite and not negative."""
    frequency = _array("frequency", frequency, positive=True)
    density = _array("density", density)
    if frequency.size != density.size or frequency.size < 2:
        raise NoiseError(f"{frequency.size} frequencies against {density.size} densities")
    if np.any(np.diff(frequency) <= 0.0):
        raise NoiseError("frequency must increase")
    if np.any(density < 0.0):
        raise NoiseError("a noise density is negative")
    return frequency, density


# ------------------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------------------
def resample(frequency, density, grid):
    """Density on another grid by straight lines in log-log, zero stays zero."""
    frequency, density = spectrum(frequency, density)
    grid = _array("grid", grid, positive=True)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                         f"{grid[0]:.3g} to {grid[-1]:.3g} Hz")
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor)))
    values = np.exp(logs)
    return np.where(values <= floor * 1e3, 0.0, values)


def band_grid(low=BAND_HZ[0], high=BAND_HZ[1], points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a one-sided density from low to high, log-log between the given points."""
    if not 0.0 < low < high:
        raise NoiseError(f"band {low!r} to {high!r} Hz")
    grid = band_grid(low, high)
    values = resample(frequency, density, grid)
    return float(np.trapezoid(values, grid))


def rms_jitter(frequency, time_density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """rms time jitter in seconds from a time-noise density in s^2/Hz."""
    return math.sqrt(integrate(frequency, time_density, low, high))


def phase_noise_dbc(frequency, time_density, carrier_hz):
    """Single-sideband phase noise L(f) in dBc/Hz from a time-noise density."""
    _, density = spectrum(frequency, time_density)
    phase = (2 * math.pi * _scalar("carrier", carrier_hz)) ** 2 * density
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


# ------------------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Kick:
    phase: float
    shift: float


def kick_response(edges, kick_time, period, settle_periods=1.5, fit_edges=3):
    """Phase of one kick in the period (from the last rising edge before it) and the time
    shift that it leaves on the later edges, positive when they come later.

    One line with a common period is fitted through fit_edges edges before the kick and
    fit_edges edges from settle_periods after it, with a step between the two groups.
    """
    edges = _array("edges", edges)
    period = _scalar("period", period)
    kick_time = _scalar("kick time", kick_time)
    if np.any(np.diff(edges) <= 0.0):
        raise NoiseError("edge times must increase")
    before = edges[edges < kick_time][-fit_edges:]
    after = edges[edges > kick_time + settle_periods * period][:fit_edges]
    if before.size < fit_edges or after.size < fit_edges:
        raise NoiseError(f"kick at {kick_time * 1e9:.4f} ns: {before.size} edges before and "
                         f"{after.size} after, {fit_edges} each needed")
    times = np.concatenate([before, after])
    counts = np.rint((times - before[-1]) / period)
    if np.any(np.diff(counts) < 1) or np.any(np.abs((times - before[-1]) / period - counts) > 0.25):
        raise NoiseError(f"kick at {kick_time * 1e9:.4f} ns: edges do not follow the period")
    step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
    matrix = np.column_stack([np.ones(times.size), counts, step])
    (_, fitted_period, shift), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    phase = ((kick_time - before[-1]) / fitted_period) % 1.0
    return Kick(float(phase), float(shift))


@dataclasses.dataclass(frozen=True)
class Isf:
    """Time shift per injected charge (s/C) against phase, as a Fourier series."""

    dc: float
    cosines: tuple
    sines: tuple
    residual: float

    def values(self, phases):
        phases = np.asarray(phases, dtype=float)
        value = np.full(phases.shape, self.dc)
        for order, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(2 * math.pi * order * phases) + b * np.sin(2 * math.pi * order * phases)
        return value

    @property
    def rms(self):
        return math.sqrt(self.dc ** 2 + 0.5 * sum(a * a + b * b for a, b in zip(self.cosines, self.sines)))


def isf_fit(phases, sensitivities, harmonics=3):
    """Fourier fit of the sensitivity, which needs a point more than twice the harmonics
    plus one and phases spread over the whole period."""
    phases = _array("phases", phases)
    sensitivities = _array("sensitivities", sensitivities)
    if phases.size != sensitivities.size:
        raise NoiseError(f"{phases.size} phases against {sensitivities.size} sensitivities")
    if phases.size < 2 * harmonics + 2:
        raise NoiseError(f"{phases.size} kicks can't fit {harmonics} harmonics")
    ordered = np.sort(phases % 1.0)
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
    if gaps.max() > 0.34:
        raise NoiseError(f"kick phases leave a gap of {gaps.max():.2f} of the period")
    columns = [np.ones(phases.size)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, sensitivities, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - sensitivities) ** 2)))
    return Isf(float(solution[0]), tuple(float(v) for v in solution[1::2]),
               tuple(float(v) for v in solution[2::2]), residual)


def linearity_error(small, large, ratio, scale):
    """Difference of two kicks' shifts at one phase, the larger scaled back by the ratio of
    their charges, over a typical shift (the ISF's rms times the smaller charge)."""
    small, large = float(small), float(large)
    ratio, scale = _scalar("ratio", ratio), _scalar("scale", scale)
    if not math.isfinite(small) or not math.isfinite(large):
        raise NoiseError("a shift is not finite")
    return abs(large / ratio - small) / scale


# ------------------------------------------------------------------------------------------
# Ring device noise through the ISF (Hajimiri-Lee)
# ------------------------------------------------------------------------------------------
def white_and_flicker(frequency, density, grid):
    """A current-noise density split into its white floor (the value at its highest
    frequency) and the excess on the grid, which is taken as flicker."""
    frequency, density = spectrum(frequency, density)
    white = float(density[-1])
    return white, np.maximum(resample(frequency, density, grid) - white, 0.0)


def isf_time_density(grid, sensitivity, white, flicker):
    """Free-running time noise (s^2/Hz) of one cyclostationary current source on a node.

    sensitivity holds the ISF (s/C) at M phases spread evenly over the period, white the
    source's white density (A^2/Hz) at those phases, and flicker its flicker density
    (M x grid). The white part folds in through the ISF's rms, the flicker part through its
    DC value, each weighted by the noise at that phase:
    S_x (2 pi f)^2 = mean(h^2 S_w) + mean(h sqrt(S_f))^2.
    """
    grid = _array("grid", grid, positive=True)
    sensitivity = _array("sensitivity", sensitivity)
    white = _array("white", white)
    flicker = np.asarray(flicker, dtype=float)
    if white.size != sensitivity.size or flicker.shape != (sensitivity.size, grid.size):
        raise NoiseError("ISF, white and flicker arrays do not match")
    if np.any(white < 0.0) or np.any(flicker < 0.0) or not np.all(np.isfinite(flicker)):
        raise NoiseError("a device noise density is negative or not finite")
    white_part = float(np.mean(sensitivity ** 2 * white))
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (white_part + flicker_part) / (2 * math.pi * grid) ** 2


# ------------------------------------------------------------------------------------------
# Other sources, as free-running or input time noise
# ------------------------------------------------------------------------------------------
def resistor_density(r_ohm, temp_c):
    """Thermal voltage noise 4kTR in V^2/Hz."""
    kelvin = float(temp_c) + 273.15
    if kelvin <= 0.0:
        raise NoiseError(f"temperature {temp_c!r} C")
    return 4 * BOLTZMANN * kelvin * _scalar("R", r_ohm)


def filter_divider(frequency, r, c1, c2):
    """VCTRL per volt of noise in series with R, the pump open: C2 against R and C1."""
    omega = 2j * math.pi * _array("frequency", frequency, positive=True)
    r, c1, c2 = (_scalar(name, value) for name, value in (("R", r), ("C1", c1), ("C2", c2)))
    return (1 / (omega * c2)) / (r + 1 / (omega * c1) + 1 / (omega * c2))


def regulator_transfer(frequency, gain, pole_hz):
    frequency = _array("frequency", frequency, positive=True)
    return _scalar("gain", gain) / (1 + 1j * frequency / _scalar("pole", pole_hz))


def control_time_density(frequency, voltage_density, gain_hz_per_v, carrier_hz):
    """Free-running time noise from a voltage noise that moves the ring frequency."""
    frequency = _array("frequency", frequency, positive=True)
    density = _array("voltage density", voltage_density)
    if density.size != frequency.size or np.any(density < 0.0):
        raise NoiseError("voltage density does not match the grid or is negative")
    ratio = _scalar("gain", gain_hz_per_v, positive=False) / _scalar("carrier", carrier_hz)
    return ratio ** 2 * density / (2 * math.pi * frequency) ** 2


def pump_input_density(white, flicker, duty, icp, tref):
    """Input time noise of a pump whose current noise reaches VCTRL only while it is on.

    Gating by the duty scales white noise by the duty and the slow flicker by its square.
    """
    duty = _scalar("duty", duty)
    if duty > 1.0:
        raise NoiseError(f"duty {duty:g} above one")
    white = _scalar("white", white, positive=False)
    flicker = np.asarray(flicker, dtype=float)
    if white < 0.0 or np.any(flicker < 0.0) or not np.all(np.isfinite(flicker)):
        raise NoiseError("pump noise density is negative or not finite")
    scale = (_scalar("tref", tref) / _scalar("icp", icp)) ** 2
    return scale * (duty * white + duty ** 2 * flicker)


def edge_density(white, flicker, transition, current, rate):
    """Time noise of one logic stage's edges, at one edge per 1/rate.

    An edge moves by the noise charge over its transition divided by the switching
    current. White noise averaged over the short transition folds into the band by
    1 / (transition rate); flicker passes as it is.
    """
    transition, current, rate = (_scalar(name, value) for name, value in
                                 (("transition", transition), ("current", current), ("rate", rate)))
    white = _scalar("white", white, positive=False)
    flicker = np.asarray(flicker, dtype=float)
    if white < 0.0 or np.any(flicker < 0.0) or not np.all(np.isfinite(flicker)):
        raise NoiseError("stage noise density is negative or not finite")
    if transition * rate >= 1.0:
        raise NoiseError("a transition longer than the edge period")
    return (transition / current) ** 2 * (white / (transition * rate) + flicker)


# ------------------------------------------------------------------------------------------
# Loop transfers and totals
# ------------------------------------------------------------------------------------------
def loop_transfers(open_loop, frequency):
    """|H|^2 for sources at the PFD input and |1 - H|^2 for sources at the ring, from the
    loop gain G(f) from one edge's phase error to the later FB edges."""
    frequency = _array("frequency", frequency, positive=True)
    gain = np.asarray(open_loop(frequency), dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise NoiseError("loop gain is not finite on the grid")
    closed = gain / (1 + gain)
    return np.abs(closed) ** 2, np.abs(1 - closed) ** 2


def shares(frequency, densities, low=BAND_HZ[0], high=BAND_HZ[1]):
    """rms jitter (s) of each source and of their sum, the sources taken as independent."""
    if not densities:
        raise NoiseError("no noise source")
    found = {name: rms_jitter(frequency, density, low, high) for name, density in densities.items()}
    total = math.sqrt(sum(value ** 2 for value in found.values()))
    return found, total
