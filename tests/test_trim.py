import math

import pytest

from siaq.trim import (
    GAIN_CODES,
    TrimError,
    bias_ratio,
    code_to_offset,
    code_to_steps,
    find_gain_code,
    find_offset_code,
    measured_gain,
    offset_to_code,
    steps_to_code,
    find_trim,
)

FS = 10e-6
NA = 1e-9

# A near-linear model takes about a dozen calls, and a full scan 32 + 63.
CALL_LIMIT = 16


class Multiplier:
    """IOUT = k(G)*ix*iy/10u + offset - polarity*dac(OS), with k(G) = k0/(IB/IB0)."""

    def __init__(self, k0, offset, polarity=1, gains=None):
        self.k0 = k0
        self.offset = offset
        self.polarity = polarity
        self.gains = gains
        self.calls = []

    def gain(self, gain_code):
        if self.gains is not None:
            return self.gains[gain_code]
        return self.k0 / bias_ratio(gain_code)

    def __call__(self, gain_code, offset_code, ix, iy):
        self.calls.append((gain_code, offset_code, ix, iy))
        return (
            self.gain(gain_code) * ix * iy / FS
            + self.offset
            - self.polarity * code_to_offset(offset_code)
        )


def best_gain_code(model):
    # lowest code among the nearest, by a scan of every code
    distance = [abs(measured_gain(model, code) - 1.0) for code in range(GAIN_CODES)]
    return min(range(GAIN_CODES), key=lambda code: (distance[code], code))


def best_offset_code(model, gain_code):
    distance = {
        steps: abs(model(gain_code, steps_to_code(steps), 0.0, 0.0)) for steps in range(-31, 32)
    }
    least = min(distance.values())
    tied = [steps for steps in distance if distance[steps] - least <= 1e-15]
    return steps_to_code(min(tied, key=lambda steps: (abs(steps), steps < 0)))


# offset code conversions

def test_every_code_round_trips():
    for code in range(64):
        steps = code_to_steps(code)
        assert offset_to_code(code_to_offset(code)) == (0 if code == 32 else code)
        assert steps_to_code(steps) == (0 if code == 32 else code)
    assert code_to_offset(31) == pytest.approx(1.55e-6)
    assert code_to_offset(63) == pytest.approx(-1.55e-6)
    assert code_to_offset(33) == pytest.approx(-50 * NA)


@pytest.mark.parametrize(
    "correction, code",
    [
        (0.0, 0),
        (120 * NA, 2),
        (-120 * NA, 34),
        (130 * NA, 3),
        (24.9 * NA, 0),
        (25 * NA, 0),
        (-25 * NA, 0),
        (125 * NA, 2),
        (-125 * NA, 34),
        (1.55e-6, 31),
        (-1.55e-6, 63),
        (1.6e-6, 31),
        (-5e-6, 63),
    ],
)
def test_offset_to_code(correction, code):
    assert offset_to_code(correction) == code


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_offset_to_code_refuses_non_finite(bad):
    with pytest.raises(TrimError):
        offset_to_code(bad)


@pytest.mark.parametrize("bad", [-1, 64, 1.0, "3", None])
def test_code_to_offset_refuses_bad_codes(bad):
    with pytest.raises(TrimError):
        code_to_offset(bad)


@pytest.mark.parametrize("bad", [32, -32, 0.5])
def test_steps_to_code_refuses_bad_steps(bad):
    with pytest.raises(TrimError):
        steps_to_code(bad)


@pytest.mark.parametrize("bad", [-1, 16, 3.0])
def test_bad_gain_code(bad):
    with pytest.raises(TrimError):
        bias_ratio(bad)


# gain search

@pytest.mark.parametrize("code", range(GAIN_CODES))
def test_gain_exactly_one_at_each_code(code):
    model = Multiplier(k0=bias_ratio(code), offset=0.0)
    found, gains, everything = find_gain_code(model)
    assert found == code
    assert gains[code] == pytest.approx(1.0, rel=1e-12)
    assert not everything


@pytest.mark.parametrize(
    "k0, code",
    [
        (0.80, 0),
        (0.9249, 0),
        (0.9251, 1),
        (0.9849, 6),
        (0.9851, 7),
        (1.0649, 14),
        (1.0651, 15),
        (1.20, 15),
    ],
    ids=["below-range", "near-0", "near-1", "near-6", "near-7", "near-14", "near-15", "above-range"],
)
def test_gain_between_codes(k0, code):
    model = Multiplier(k0=k0, offset=0.0)
    assert best_gain_code(model) == code
    assert find_gain_code(Multiplier(k0=k0, offset=0.0))[0] == code


@pytest.mark.parametrize(
    "upper, lower, code",
    [(1.005, 0.996, 8), (1.004, 0.995, 7), (1.005, 0.995, 7), (1.006, 0.994, 7)],
    ids=["higher-code-nearer", "lower-code-nearer", "tie", "tie-rounding-favours-high"],
)
def test_gain_straddling_pair(upper, lower, code):
    # gains fall by 0.01 per code on either side of the pair at codes 7 and 8
    gains = [upper + 0.01 * (7 - index) for index in range(8)]
    gains += [lower - 0.01 * (index - 8) for index in range(8, 16)]
    model = Multiplier(k0=None, offset=0.0, gains=gains)
    assert find_gain_code(model)[0] == code


def test_gain_search_ignores_offset():
    model = Multiplier(k0=bias_ratio(11), offset=1.3e-6)
    assert find_gain_code(model)[0] == 11
    assert all(call[1] == 0 for call in model.calls)


def test_gain_rising_with_code_is_also_found():
    gains = [0.93 + 0.01 * code for code in range(16)]
    assert find_gain_code(Multiplier(None, 0.0, gains=gains))[0] == 7


def test_fold_in_gain_falls_back_to_full_scan():
    gains = [1.083 - 0.01 * code for code in range(16)]
    gains[8] = 1.2
    model = Multiplier(None, 0.0, gains=gains)
    found, measured, everything = find_gain_code(model)
    assert everything
    assert len(measured) == 16
    assert found == best_gain_code(Multiplier(None, 0.0, gains=gains)) == 9


# offset search

@pytest.mark.parametrize(
    "offset, code",
    [
        (0.0, 0),
        (120 * NA, 2),
        (130 * NA, 3),
        (-120 * NA, 34),
        (-130 * NA, 35),
        (125 * NA, 2),
        (-125 * NA, 34),
        (25 * NA, 0),
        (275 * NA, 5),
        (-1325 * NA, 58),
        (1.55e-6, 31),
        (-1.55e-6, 63),
        (1.5e-6 + 26 * NA, 31),
        (-1.5e-6 - 26 * NA, 63),
        (1.5e-6 + 24 * NA, 30),
        (-1.5e-6 - 24 * NA, 62),
        (3e-6, 31),
        (-3e-6, 63),
    ],
)
def test_offset_code(offset, code):
    model = Multiplier(k0=1.0, offset=offset)
    assert best_offset_code(model, 8) == code
    found, residuals, everything = find_offset_code(Multiplier(k0=1.0, offset=offset), 8)
    assert found == code
    assert residuals[code_to_steps(code)] == pytest.approx(offset - code_to_offset(code), abs=1e-15)
    assert not everything


def test_offset_dac_of_opposite_polarity():
    model = Multiplier(k0=1.0, offset=120 * NA, polarity=-1)
    assert find_offset_code(model, 8)[0] == 34


def test_offset_search_keeps_gain_code():
    model = Multiplier(k0=1.0, offset=400 * NA)
    find_offset_code(model, 5)
    assert {call[0] for call in model.calls} == {5}
    assert {(call[2], call[3]) for call in model.calls} == {(0.0, 0.0)}


# full trim

@pytest.mark.parametrize("k0", [0.80, 0.92, 0.9449, 0.9451, 1.0, 1.0123, 1.07, 1.3])
@pytest.mark.parametrize("offset", [-3e-6, -1.55e-6, -437 * NA, 0.0, 61 * NA, 1.55e-6, 3e-6])
def test_trim_matches_full_scan(k0, offset):
    model = Multiplier(k0=k0, offset=offset)
    result = find_trim(model)
    gain_code = best_gain_code(Multiplier(k0=k0, offset=offset))
    assert result.gain_code == gain_code
    assert result.offset_code == best_offset_code(Multiplier(k0=k0, offset=offset), gain_code)
    assert result.calls == len(model.calls) <= CALL_LIMIT
    assert result.gain == pytest.approx(k0 / bias_ratio(gain_code), rel=1e-12)
    assert result.residual == pytest.approx(offset - result.offset_correction, abs=1e-15)
    assert not result.exhaustive


@pytest.mark.parametrize("start", [(0, 31), (7, 0), (8, 33), (15, 63), (15, 0)])
@pytest.mark.parametrize("k0", [0.80, 0.92, 0.9449, 1.0123, 1.07, 1.3])
@pytest.mark.parametrize("offset", [-3e-6, -1.55e-6, -437 * NA, 0.0, 61 * NA, 1.55e-6])
def test_trim_from_a_start_matches_full_scan(k0, offset, start):
    model = Multiplier(k0=k0, offset=offset)
    result = find_trim(model, start=start)
    gain_code = best_gain_code(Multiplier(k0=k0, offset=offset))
    assert result.gain_code == gain_code
    assert result.offset_code == best_offset_code(Multiplier(k0=k0, offset=offset), gain_code)
    assert result.calls == len(model.calls) <= CALL_LIMIT
    assert not result.exhaustive


def test_trim_from_the_nominal_codes_stays_near_them():
    model = Multiplier(k0=bias_ratio(9) * 1.001, offset=-120 * NA)
    result = find_trim(model, start=(8, 33))
    assert (result.gain_code, result.offset_code) == (9, 34)
    assert {call[0] for call in model.calls} <= {7, 8, 9, 10}
    assert {code_to_steps(call[1]) for call in model.calls} <= {0, -1, -2, -3}


@pytest.mark.parametrize("start", [0, 5, 15])
def test_gain_from_a_start_rising_with_code(start):
    gains = [0.93 + 0.01 * code for code in range(16)]
    assert find_gain_code(Multiplier(None, 0.0, gains=gains), start=start)[0] == 7


def test_fold_from_a_start_falls_back_to_full_scan():
    gains = [1.083 - 0.01 * code for code in range(16)]
    gains[8] = 1.2
    found, measured, everything = find_gain_code(Multiplier(None, 0.0, gains=gains), start=7)
    assert everything and len(measured) == 16 and found == 9


def test_full_scan_agrees_and_costs_more():
    model = Multiplier(k0=1.0123, offset=-437 * NA)
    quick = find_trim(model)
    full = find_trim(Multiplier(k0=1.0123, offset=-437 * NA), exhaustive=True)
    assert (quick.gain_code, quick.offset_code) == (full.gain_code, full.offset_code)
    assert full.calls == 2 * 16 + 63
    assert full.exhaustive


def test_non_finite_measurement():
    with pytest.raises(TrimError, match="nan"):
        find_trim(lambda gain_code, offset_code, ix, iy: math.nan)
