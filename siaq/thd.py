"""THD of the current reference, unfolded with the line's polarity."""

import math

import numpy as np

LINE_FREQUENCY = 50.0
HARMONICS = 40

# Each period of the highest harmonic must hold this many raw points. Linear
# interpolation onto the uniform grid then loses at most about 5 % of its amplitude.
POINTS_PER_PERIOD = 8
SAMPLES_PER_CYCLE = 4096

# A window may miss a whole number of cycles, or the record its ends, by this much
# (seconds). It covers rounding in the simulator's time vector and nothing more.
TIME_TOLERANCE = 1e-9

# A fundamental below this share of the signal's rms counts as none
FUNDAMENTAL_FLOOR = 1e-9


class RecordError(ValueError):
    """The record is truncated, garbled or too coarse for the THD window."""


def _arrays(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise RecordError(f"record does not read as numbers: {exc}") from None
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size:
        raise RecordError(f"time and values must be two vectors of one length, got {time.shape} and {values.shape}")
    if time.size < 2:
        raise RecordError(f"record has {time.size} points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise RecordError("record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise RecordError(f"time does not increase after point {index} ({time[index]:.9g} s)")
    return time, values


def _cycles(window, frequency):
    try:
        start, stop = (float(edge) for edge in window)
    except (TypeError, ValueError):
        raise RecordError(f"window must be (start, stop) in seconds, got {window!r}") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise RecordError(f"window {window!r} is empty or not finite")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > TIME_TOLERANCE * frequency:
        raise RecordError(f"window of {stop - start:.9g} s is {cycles:.6f} line cycles, not a whole number")
    return start, stop, whole


def unfold(time, iout, frequency=LINE_FREQUENCY):
    """IOUT times the sign of the line, sin(2 pi f t), whose phase is 0 at t = 0."""
    time, iout = _arrays(time, iout)
    return iout * np.sign(np.sin(2 * np.pi * frequency * time))


def _spectrum(time, signal, window, frequency, count):
    time, signal = _arrays(time, signal)
    start, stop, cycles = _cycles(window, frequency)

    # coverage and resolution
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise RecordError(f"record spans {time[0]:.9g} to {time[-1]:.9g} s and does not cover "
                          f"the window {start:.9g} to {stop:.9g} s")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    allowed = 1 / (count * frequency * POINTS_PER_PERIOD)
    if widest > allowed:
        raise RecordError(f"record has a step of {widest * 1e6:.3g} us in the window, too coarse for "
                          f"harmonic {count} (at most {allowed * 1e6:.3g} us)")

    # uniform grid and transform
    samples = SAMPLES_PER_CYCLE * cycles
    grid = start + (stop - start) * np.arange(samples) / samples
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) / samples
    amplitudes = 2 * np.abs(spectrum[cycles * np.arange(1, count + 1)])
    return amplitudes, float(np.sqrt(np.mean(uniform ** 2)))


def harmonics(time, signal, window, frequency=LINE_FREQUENCY, count=HARMONICS):
    """Peak amplitudes of harmonics 1 to count of the line frequency over the window, as given.

    The window (start, stop) must span a whole number of line cycles inside the record.
    The signal is interpolated onto a uniform grid over the window before the transform.
    """
    return _spectrum(time, signal, window, frequency, count)[0]


def thd_pct(time, signal, window, frequency=LINE_FREQUENCY):
    """THD in percent of harmonics 2 to 40 over the window, of the signal as given."""
    amplitudes, rms = _spectrum(time, signal, window, frequency, HARMONICS)
    fundamental = amplitudes[0]
    if rms == 0 or fundamental <= FUNDAMENTAL_FLOOR * rms:
        raise RecordError(f"fundamental is zero ({fundamental:.3g} against an rms of {rms:.3g})")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)


def reference_thd_pct(time, iout, window, frequency=LINE_FREQUENCY):
    """THD in percent of the current reference, IOUT unfolded with the line's polarity."""
    return thd_pct(time, unfold(time, iout, frequency), window, frequency)


def worst(thd_by_step):
    """The step with the largest THD, as (step, thd), from a mapping of step to THD."""
    if not thd_by_step:
        raise RecordError("no steps to pick the worst THD from")
    values = {}
    for step, value in thd_by_step.items():
        try:
            values[step] = float(value)
        except (TypeError, ValueError):
            raise RecordError(f"THD of step {step!r} is {value!r}") from None
        if not math.isfinite(values[step]) or values[step] < 0:
            raise RecordError(f"THD of step {step!r} is {value!r}")
    step = max(values, key=values.get)
    return step, values[step]
