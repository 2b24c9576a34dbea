"""Gain and offset trim search for SIAQ, and the offset code conversions."""

import math
from dataclasses import dataclass

FULL_SCALE = 10e-6

GAIN_CODES = 16
OFFSET_STEP = 50e-9
OFFSET_MAX_STEPS = 31
OFFSET_SIGN_BIT = 0b100000

# Two candidates whose distance from the target differs by no more than this
# are a tie. A tie in gain goes to the lower code, a tie in offset to the
# smaller correction. Both are far below simulator noise.
GAIN_TIE = 1e-9
OFFSET_TIE = 1e-15


class TrimError(ValueError):
    """A code is out of range or a measurement is not a finite number."""


@dataclass(frozen=True)
class TrimResult:
    gain_code: int
    offset_code: int
    gain: float
    residual: float
    calls: int
    gains: dict
    residuals: dict
    exhaustive: bool

    @property
    def offset_correction(self):
        return code_to_offset(self.offset_code)


def bias_ratio(gain_code):
    """IB/IB0 for a gain code. A higher code gives a higher IB and a lower gain."""
    check_gain_code(gain_code)
    return 0.92 + 0.01 * gain_code


def check_gain_code(gain_code):
    if not isinstance(gain_code, int) or not 0 <= gain_code < GAIN_CODES:
        raise TrimError(f"gain code {gain_code!r} is not an integer from 0 to {GAIN_CODES - 1}")


def code_to_steps(offset_code):
    """Signed offset correction of a 6-bit code in 50 nA steps.

    OS[5] set means a negative correction and OS[4:0] is the magnitude, so
    codes 0 and 32 both mean zero.
    """
    if not isinstance(offset_code, int) or not 0 <= offset_code < 64:
        raise TrimError(f"offset code {offset_code!r} is not an integer from 0 to 63")
    magnitude = offset_code & OFFSET_MAX_STEPS
    return -magnitude if offset_code & OFFSET_SIGN_BIT else magnitude


def steps_to_code(steps):
    """6-bit code for a signed correction in steps. Zero gives code 0, never 32."""
    if not isinstance(steps, int) or abs(steps) > OFFSET_MAX_STEPS:
        raise TrimError(f"offset of {steps!r} steps is not an integer from -31 to 31")
    return OFFSET_SIGN_BIT | -steps if steps < 0 else steps


def code_to_offset(offset_code):
    """Correction of a code in amperes at IOUT."""
    return code_to_steps(offset_code) * OFFSET_STEP


def offset_to_code(correction):
    """Code for a wanted correction in amperes at IOUT.

    The correction is the current taken off IOUT, so an output offset of
    +120 nA wants a correction of +120 nA, which gives code 2 (100 nA).
    The value is rounded to the nearest step, half a step rounds toward zero,
    and anything beyond 1.55 uA is clamped to code 31 or 63.
    """
    correction = float(correction)
    if not math.isfinite(correction):
        raise TrimError(f"offset correction {correction} is not finite")
    steps = abs(correction) / OFFSET_STEP
    # the small margin keeps exact halves from rounding up on float noise
    magnitude = min(OFFSET_MAX_STEPS, max(0, math.ceil(steps - 0.5 - 1e-9)))
    return steps_to_code(-magnitude if correction < 0 else magnitude)


class _CountingMeasure:
    def __init__(self, measure):
        self.measure = measure
        self.calls = 0

    def __call__(self, gain_code, offset_code, ix, iy):
        self.calls += 1
        value = self.measure(gain_code, offset_code, ix, iy)
        try:
            value = float(value)
        except (TypeError, ValueError) as exc:
            raise TrimError(f"measure returned {value!r}") from exc
        if not math.isfinite(value):
            raise TrimError(
                f"measure returned {value} at gain code {gain_code}, offset code {offset_code}, "
                f"ix = {ix} A, iy = {iy} A"
            )
        return value


def measured_gain(measure, gain_code, offset_code=0):
    high = measure(gain_code, offset_code, FULL_SCALE, FULL_SCALE)
    low = measure(gain_code, offset_code, FULL_SCALE, -FULL_SCALE)
    return (high - low) / (2 * FULL_SCALE)


def _is_monotone(values):
    codes = sorted(values)
    steps = [values[b] - values[a] for a, b in zip(codes, codes[1:])]
    return all(step > 0 for step in steps) or all(step < 0 for step in steps)


def nearest_code(evaluate, first, last, target, tie, preference, exhaustive=False, start=None):
    """Code in first..last whose value is nearest target.

    We take the value to be strictly monotone in the code. Both end codes
    are measured first, which settles the direction and catches a target
    beyond the range (the end code nearest to it wins). Then we interpolate
    between the codes that straddle the target and try the neighbour of each
    guess across the crossing, halving the bracket whenever that does not
    close it. A near-linear DAC needs two probes beyond the ends.

    Should the probed values not be monotone, every code is measured. A fold
    between codes that were never probed cannot be seen, so pass exhaustive
    where the DAC may not be monotone.

    Given a start code, the search measures that code and its neighbour
    instead of the ends, and walks by secant from there. A part near its
    nominal code then never sees the far codes, whose operating points lie
    far from the one the simulator starts from.

    evaluate(code) is called at most once per code, and tied candidates go to
    the least preference(code). Returns the code, the values measured by
    code and whether every code was measured.
    """
    values = {}

    def value(code):
        if code not in values:
            values[code] = evaluate(code)
        return values[code]

    def pick(candidates):
        distance = {code: abs(value(code) - target) for code in candidates}
        least = min(distance.values())
        tied = [code for code in candidates if distance[code] - least <= tie]
        return min(tied, key=preference)

    def every_code():
        return pick(range(first, last + 1)), values, True

    if exhaustive:
        return every_code()
    if start is not None:
        return _walk(value, values, every_code, pick, first, last, target, start)

    # direction and range from the end codes
    low_value, high_value = value(first), value(last)
    if low_value == high_value:
        return every_code()
    sign = 1.0 if high_value > low_value else -1.0

    def side(code):
        return sign * (value(code) - target)

    if side(first) >= 0:
        candidates = [first]
    elif side(last) <= 0:
        candidates = [last]
    else:
        # close the bracket
        below, above = first, last
        probe = "interpolate"
        while above - below > 1:
            if probe == "interpolate":
                fraction = -side(below) / (side(above) - side(below))
                guess = below + round(fraction * (above - below))
                guess = min(max(guess, below + 1), above - 1)
                probe = "neighbour"
            elif probe == "neighbour":
                guess = below + 1 if previous == below else above - 1
                probe = "bisect"
            else:
                guess = (below + above) // 2
                probe = "interpolate"
            if side(guess) == 0:
                below = above = guess
            elif side(guess) < 0:
                below = guess
            else:
                above = guess
            previous = guess
        candidates = sorted({below, above})

    if not _is_monotone(values):
        return every_code()
    return pick(candidates), values, False


def _walk(value, values, every_code, pick, first, last, target, start):
    start = min(max(start, first), last)
    neighbour = start + 1 if start < last else start - 1
    if value(start) == value(neighbour):
        return every_code()
    sign = 1.0 if (value(neighbour) - value(start)) * (neighbour - start) > 0 else -1.0

    # side rises with the code
    def side(code):
        return sign * (value(code) - target)

    while True:
        exact = [code for code in values if side(code) == 0]
        if exact:
            candidates = exact
            break
        below = max((code for code in values if side(code) < 0), default=None)
        above = min((code for code in values if side(code) > 0), default=None)
        if below is None and first in values:
            candidates = [first]
            break
        if above is None and last in values:
            candidates = [last]
            break
        low = first - 1 if below is None else below
        high = last + 1 if above is None else above
        if low >= high:
            return every_code()
        if high - low == 1:
            candidates = [low, high]
            break

        # secant through the two codes nearest the crossing, else bisection
        nearest = sorted(values, key=lambda code: abs(side(code)))[:2]
        slope = (side(nearest[1]) - side(nearest[0])) / (nearest[1] - nearest[0])
        if slope > 0:
            guess = nearest[0] + round(-side(nearest[0]) / slope)
        else:
            guess = (low + high) // 2
        guess = min(max(guess, low + 1, first), high - 1, last)
        value(guess)

    if not _is_monotone(values):
        return every_code()
    return pick(candidates), values, False


def find_gain_code(measure, exhaustive=False, start=None):
    """Gain code whose gain is nearest 1 with the offset code at zero.

    The gain is [IOUT(10u,10u) - IOUT(10u,-10u)]/20uA, in which the offset
    cancels. Returns the code, the gains measured by code and whether every
    code was measured.
    """
    counted = _CountingMeasure(measure)
    code, gains, everything = nearest_code(
        lambda gain_code: measured_gain(counted, gain_code, 0),
        0,
        GAIN_CODES - 1,
        1.0,
        GAIN_TIE,
        lambda gain_code: gain_code,
        exhaustive,
        start,
    )
    return code, dict(sorted(gains.items())), everything


def find_offset_code(measure, gain_code, exhaustive=False, start=None):
    """Offset code that brings IOUT(0,0) nearest zero at the given gain code.

    Returns the 6-bit code and IOUT(0,0) for every code measured, keyed by
    the signed correction in steps.
    """
    check_gain_code(gain_code)
    counted = _CountingMeasure(measure)
    steps, residuals, everything = nearest_code(
        lambda steps: counted(gain_code, steps_to_code(steps), 0.0, 0.0),
        -OFFSET_MAX_STEPS,
        OFFSET_MAX_STEPS,
        0.0,
        OFFSET_TIE,
        lambda steps: (abs(steps), steps < 0),
        exhaustive,
        None if start is None else code_to_steps(start),
    )
    return steps_to_code(steps), dict(sorted(residuals.items())), everything


def find_trim(measure, exhaustive=False, start=None):
    """Trim codes for one part, gain first and offset second.

    measure(gain_code, offset_code, ix, iy) returns IOUT in amperes with the
    raw 6-bit offset code, at the trim condition of 1.8 V and 27 C. With the
    offset code at zero we take the gain code whose gain is nearest 1, and
    with that gain code the offset code that brings IOUT(0,0) nearest zero.
    With exhaustive set every code is measured (32 + 63 calls instead of
    about a dozen). A start of (gain code, offset code), such as the nominal
    codes, starts both searches there instead of at the range ends.
    """
    counted = _CountingMeasure(measure)
    gain_start, offset_start = (None, None) if start is None else start
    gain_code, gains, gain_everything = find_gain_code(counted, exhaustive, gain_start)
    offset_code, residuals, offset_everything = find_offset_code(counted, gain_code, exhaustive,
                                                                 offset_start)
    return TrimResult(
        gain_code=gain_code,
        offset_code=offset_code,
        gain=gains[gain_code],
        residual=residuals[code_to_steps(offset_code)],
        calls=counted.calls,
        gains=gains,
        residuals=residuals,
        exhaustive=gain_everything or offset_everything,
    )
