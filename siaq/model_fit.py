"""Parameters of the behavioural model from block runs, and its agreement with a measured grid."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .error import SweepError

FULL_SCALE = 10e-6
SWEEP_POINTS = 41

# bench source network at each input pin: 1 Mohm || 200 fF returned to 0.65 V
SOURCE_RESISTANCE = 1e6
SOURCE_CAPACITANCE = 200e-15
RETURN_LEVEL = 0.65

# transfer parameters of model/siaq.va, in its own names
TRANSFER = ("gain", "c0", "kx2", "kx3", "ky2", "ky3", "ex1", "ex2", "ex3", "ey1", "ey2", "ey3")

# each input is swept with the other at both ends and at zero
LEVELS = (-FULL_SCALE, 0.0, FULL_SCALE)
REQUIRED = tuple((swept, level) for swept in ("ix", "iy") for level in LEVELS)

# the pin's cubic holds within this many full scales, its tangent beyond
PIN_SPAN = 2.0

# a swept source current within this of its grid value counts as that value
SOURCE_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Sweep:
    """One dc sweep: the swept input's source current and what the pins and the output read.

    x and y are the currents that flow into the IX and IY pins, iout the output
    current, all in amperes.
    """

    swept: str
    level: float
    source: np.ndarray
    x: np.ndarray
    y: np.ndarray
    iout: np.ndarray


def pin_current(source, pin_voltage):
    """Current into a pin from a bench source at DC, less what its 1 Mohm returns."""
    return np.asarray(source, dtype=float) - (np.asarray(pin_voltage, dtype=float) - RETURN_LEVEL) / SOURCE_RESISTANCE


def transfer(parameters, x, y):
    """IOUT of the model for pin currents x and y, all in amperes, as model/siaq.va computes it."""
    p = parameters
    x = np.asarray(x, dtype=float) / FULL_SCALE
    y = np.asarray(y, dtype=float) / FULL_SCALE
    fx = x * (1.0 + p["kx2"] * x + p["kx3"] * x * x)
    fy = y * (1.0 + p["ky2"] * y + p["ky3"] * y * y)
    product = (p["gain"] * fx * fy + p["c0"]
               + x * (p["ex1"] + x * (p["ex2"] + x * p["ex3"]))
               + y * (p["ey1"] + y * (p["ey2"] + y * p["ey3"])))
    return FULL_SCALE * product


def check_sweeps(sweeps):
    """Every required sweep once, complete, finite and on its source path."""
    found = {}
    for sweep in sweeps:
        key = next(((swept, level) for swept, level in REQUIRED
                    if swept == sweep.swept and abs(level - sweep.level) <= SOURCE_TOLERANCE), None)
        if key is None:
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA is not one the fit takes")
        if key in found:
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA given twice")
        found[key] = sweep

        arrays = [np.asarray(values, dtype=float) for values in (sweep.source, sweep.x, sweep.y, sweep.iout)]
        if len({values.size for values in arrays}) != 1:
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA has vectors of unequal length")
        if arrays[0].size != SWEEP_POINTS:
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA has {arrays[0].size} points, "
                             f"expected {SWEEP_POINTS}")
        if not all(np.all(np.isfinite(values)) for values in arrays):
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA holds a value that is not finite")
        expected = np.linspace(-FULL_SCALE, FULL_SCALE, SWEEP_POINTS)
        if np.max(np.abs(arrays[0] - expected)) > SOURCE_TOLERANCE:
            raise SweepError(f"sweep of {sweep.swept} at {sweep.level * 1e6:g} uA does not run from -10 to 10 uA "
                             f"in {SWEEP_POINTS} even steps")

    missing = [key for key in REQUIRED if key not in found]
    if missing:
        swept, level = missing[0]
        raise SweepError(f"sweep of {swept} at {level * 1e6:g} uA is missing")
    return [found[key] for key in REQUIRED]


@dataclass(frozen=True)
class TransferFit:
    parameters: dict
    residual_pct: float


def fit_transfer(sweeps):
    """Least-squares fit of the transfer parameters to the six sweeps.

    The sweeps with the other input at its ends carry gain and the bend of each
    input, the sweeps with the other input at zero carry the offset and each
    input's own error term. residual_pct is the largest misfit over the sweeps.
    """
    sweeps = check_sweeps(sweeps)
    x = np.concatenate([sweep.x for sweep in sweeps])
    y = np.concatenate([sweep.y for sweep in sweeps])
    iout = np.concatenate([sweep.iout for sweep in sweeps])

    def residual(values):
        return (transfer(dict(zip(TRANSFER, values)), x, y) - iout) / FULL_SCALE

    start = np.zeros(len(TRANSFER))
    start[TRANSFER.index("gain")] = 1.0
    solution = least_squares(residual, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=2000)
    if not solution.success:
        raise SweepError(f"transfer fit did not converge: {solution.message}")
    parameters = dict(zip(TRANSFER, (float(value) for value in solution.x)))
    return TransferFit(parameters, 100.0 * float(np.max(np.abs(solution.fun))))


def pin_voltage(source, current):
    """Pin voltage at DC from a bench source current and the current into the pin."""
    return RETURN_LEVEL + (np.asarray(source, dtype=float) - np.asarray(current, dtype=float)) * SOURCE_RESISTANCE


def fit_pin(voltage, current, resistance, level):
    """Curvature of a pin: i = s (1 + p2 s + p3 s^2) with s = (v - level)/(resistance IFS), i in IFS.

    resistance and level come from the small-signal run and the operating point, so
    the fit takes only what a resistance alone leaves. Returns (p2, p3).
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float) / FULL_SCALE
    if voltage.size != current.size or voltage.size < 4:
        raise SweepError("pin voltage and current must be matching vectors of four points or more")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise SweepError("pin sweep holds a value that is not finite")
    if not resistance > 0:
        raise SweepError(f"pin resistance {resistance!r} is not positive")
    linear = (voltage - level) / (resistance * FULL_SCALE)
    (p2, p3), *_ = np.linalg.lstsq(np.column_stack([linear**2, linear**3]), current - linear, rcond=None)
    span = np.linspace(-PIN_SPAN, PIN_SPAN, 401)
    if np.any(1.0 + 2.0 * p2 * span + 3.0 * p3 * span**2 <= 0):
        raise SweepError(f"pin curvature p2 = {p2:.4g}, p3 = {p3:.4g} turns round within {PIN_SPAN:g} times full scale")
    return float(p2), float(p3)


def pin_transfer(voltage, resistance, level, p2, p3):
    """Current into a pin, in amperes, as model/siaq.va computes it."""
    linear = (np.asarray(voltage, dtype=float) - level) / (resistance * FULL_SCALE)
    held = np.clip(linear, -PIN_SPAN, PIN_SPAN)
    cubic = held * (1.0 + p2 * held + p3 * held**2)
    return FULL_SCALE * (cubic + (linear - held) * (1.0 + 2.0 * p2 * held + 3.0 * p3 * held**2))


def pin_impedance(frequency, voltage):
    """Impedance of a pin driven by a unit ac current through the bench source network.

    voltage is the complex pin voltage for 1 A of ac source current; the
    source's own 1 Mohm || 200 fF takes its share before the pin.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    if frequency.size != voltage.size or frequency.size < 1:
        raise SweepError("frequency and pin voltage must be matching vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(voltage))):
        raise SweepError("pin voltage holds a value that is not finite")
    source = 1.0 / SOURCE_RESISTANCE + 2j * np.pi * frequency * SOURCE_CAPACITANCE
    return voltage / (1.0 - voltage * source)


def corner_frequency(frequency, magnitude):
    """The first frequency where a response falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size != magnitude.size or frequency.size < 2:
        raise SweepError("frequency and magnitude must be matching vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(magnitude <= 0):
        raise SweepError("response holds a value that is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise SweepError("frequency does not rise")
    level = 20 * np.log10(magnitude)
    target = level[0] - 3.0
    below = np.flatnonzero(level < target)
    if below.size == 0:
        raise SweepError(f"response does not fall 3 dB below its low-frequency value up to {frequency[-1]:.3g} Hz")
    k = below[0]
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1])))


@dataclass(frozen=True)
class Agreement:
    agree_pct: float
    worst_ix: float
    worst_iy: float


def agreement(model, transistors):
    """Largest difference in multiplication error between two grid results, in % of full scale.

    Both are ErrorResult grids over the same source currents, so the difference in
    error is the difference in IOUT. Should two points share the worst, the lower ix
    wins, then the lower iy.
    """
    if model.iout.shape != transistors.iout.shape or not np.array_equal(model.axis, transistors.axis):
        raise SweepError("the two grids are not on the same points")
    difference = np.abs(model.error - transistors.error)
    if not np.all(np.isfinite(difference)):
        raise SweepError("grid difference holds a value that is not finite")
    row, column = np.unravel_index(np.argmax(difference), difference.shape)
    return Agreement(100.0 * float(difference[row, column]) / FULL_SCALE,
                     float(model.axis[row]), float(model.axis[column]))


def model_card(name, parameters):
    """A .model line for model/siaq.va with the given parameters."""
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} siaq {fields}"
