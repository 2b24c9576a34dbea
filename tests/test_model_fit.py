import numpy as np
import pytest

from siaq import model_fit
from siaq.error import SweepError, multiplication_error
from siaq.model_fit import FULL_SCALE, Sweep

# a surface with every term different, so that a swapped input shows
KNOWN = {"gain": 0.97, "c0": 0.004, "kx2": 0.011, "kx3": -0.023, "ky2": -0.006, "ky3": 0.017,
         "ex1": 0.003, "ex2": -0.002, "ex3": 0.0015, "ey1": -0.004, "ey2": 0.0025, "ey3": -0.001}

# pin levels of the synthetic macro, so the pin currents differ from the sources
PIN_LEVEL = {"ix": 0.66, "iy": 0.64}
PIN_RESISTANCE = 3.2e3


def pin_currents(source_x, source_y):
    """Currents into the pins of a macro whose pins are a level behind a resistance."""
    currents = []
    for source, pin in ((source_x, "ix"), (source_y, "iy")):
        # i = s - (v - 0.65)/1M with v = level + R i
        currents.append((source - (PIN_LEVEL[pin] - model_fit.RETURN_LEVEL) / model_fit.SOURCE_RESISTANCE)
                        / (1 + PIN_RESISTANCE / model_fit.SOURCE_RESISTANCE))
    return currents


def synthetic_sweeps(parameters, swap=False):
    source = np.linspace(-FULL_SCALE, FULL_SCALE, model_fit.SWEEP_POINTS)
    runs = []
    for swept, level in model_fit.REQUIRED:
        other = np.full_like(source, level)
        sx, sy = (source, other) if swept == "ix" else (other, source)
        x, y = pin_currents(sx, sy)
        iout = model_fit.transfer(parameters, x, y)
        if swap:
            x, y = y, x
        runs.append(Sweep(swept, level, source, x, y, iout))
    return runs


def grid_result(parameters):
    axis = np.linspace(-FULL_SCALE, FULL_SCALE, 21)
    sx, sy = (values.ravel() for values in np.meshgrid(axis, axis, indexing="ij"))
    return multiplication_error(sx, sy, model_fit.transfer(parameters, *pin_currents(sx, sy)))


def test_known_surface_is_recovered():
    fit = model_fit.fit_transfer(synthetic_sweeps(KNOWN))
    for name, value in KNOWN.items():
        assert fit.parameters[name] == pytest.approx(value, abs=1e-9), name
    assert fit.residual_pct < 1e-7


def test_recovered_model_agrees_with_its_grid():
    fit = model_fit.fit_transfer(synthetic_sweeps(KNOWN))
    assert model_fit.agreement(grid_result(fit.parameters), grid_result(KNOWN)).agree_pct < 1e-6


def test_doubled_gain_is_caught():
    doubled = dict(KNOWN, gain=2 * KNOWN["gain"])
    fit = model_fit.fit_transfer(synthetic_sweeps(doubled))
    assert fit.parameters["gain"] == pytest.approx(2 * KNOWN["gain"], rel=1e-9)
    # a model fitted on the doubled sweeps misses the true grid by about the product
    result = model_fit.agreement(grid_result(fit.parameters), grid_result(KNOWN))
    assert result.agree_pct > 90


def test_swapped_input_is_caught():
    fit = model_fit.fit_transfer(synthetic_sweeps(KNOWN, swap=True))
    assert fit.parameters["kx3"] == pytest.approx(KNOWN["ky3"], abs=1e-6)
    assert fit.parameters["ky3"] == pytest.approx(KNOWN["kx3"], abs=1e-6)
    assert fit.parameters["ex1"] == pytest.approx(KNOWN["ey1"], abs=1e-6)
    result = model_fit.agreement(grid_result(fit.parameters), grid_result(KNOWN))
    assert result.agree_pct > 0.5


def test_agreement_picks_the_worst_point_in_both_orders():
    base = grid_result(KNOWN)
    bumped = dict(KNOWN, ex3=KNOWN["ex3"] + 0.01)
    first = model_fit.agreement(grid_result(bumped), base)
    second = model_fit.agreement(base, grid_result(bumped))
    assert first.agree_pct == pytest.approx(second.agree_pct)
    assert first.agree_pct == pytest.approx(1.0, rel=1e-2)
    assert abs(first.worst_ix) == pytest.approx(FULL_SCALE)


def test_missing_sweep_fails():
    runs = synthetic_sweeps(KNOWN)
    with pytest.raises(SweepError, match="missing"):
        model_fit.fit_transfer(runs[:-1])


def test_truncated_sweep_fails():
    runs = synthetic_sweeps(KNOWN)
    cut = runs[2]
    runs[2] = Sweep(cut.swept, cut.level, cut.source[:-5], cut.x[:-5], cut.y[:-5], cut.iout[:-5])
    with pytest.raises(SweepError, match="points"):
        model_fit.fit_transfer(runs)


def test_sweep_off_its_path_fails():
    runs = synthetic_sweeps(KNOWN)
    cut = runs[0]
    runs[0] = Sweep(cut.swept, cut.level, cut.source * 0.5, cut.x, cut.y, cut.iout)
    with pytest.raises(SweepError, match="even steps"):
        model_fit.fit_transfer(runs)


def test_garbled_sweep_fails():
    runs = synthetic_sweeps(KNOWN)
    cut = runs[4]
    iout = cut.iout.copy()
    iout[7] = np.nan
    runs[4] = Sweep(cut.swept, cut.level, cut.source, cut.x, cut.y, iout)
    with pytest.raises(SweepError, match="not finite"):
        model_fit.fit_transfer(runs)


def test_sweep_given_twice_fails():
    runs = synthetic_sweeps(KNOWN)
    with pytest.raises(SweepError, match="twice"):
        model_fit.fit_transfer(runs + runs[:1])


def test_pin_impedance_of_a_known_resistance():
    frequency = np.logspace(0, 8, 17)
    resistance = 3.3e3
    # a unit ac current splits between the source network and the pin
    source = 1 / model_fit.SOURCE_RESISTANCE + 2j * np.pi * frequency * model_fit.SOURCE_CAPACITANCE
    voltage = 1 / (source + 1 / resistance)
    assert np.allclose(model_fit.pin_impedance(frequency, voltage), resistance, rtol=1e-9)


def test_corner_frequency_of_one_pole():
    frequency = np.logspace(3, 9, 121)
    pole = 12.5e6
    magnitude = 2.5 / np.abs(1 + 1j * frequency / pole)
    assert model_fit.corner_frequency(frequency, magnitude) == pytest.approx(pole, rel=5e-3)


def test_corner_frequency_without_a_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(SweepError, match="does not fall"):
        model_fit.corner_frequency(frequency, np.ones_like(frequency))


def test_model_card_lists_every_parameter():
    card = model_fit.model_card("siaqm", KNOWN)
    assert card.startswith(".model siaqm siaq ")
    assert all(f" {name}=" in card for name in KNOWN)


def test_pin_curvature_is_recovered():
    voltage = np.linspace(0.61, 0.69, 41)
    resistance, level = 3.1e3, 0.652
    current = model_fit.pin_transfer(voltage, resistance, level, -0.21, 0.043)
    assert model_fit.fit_pin(voltage, current, resistance, level) == pytest.approx((-0.21, 0.043), abs=1e-9)


def test_pin_voltage_inverts_pin_current():
    source = np.linspace(-FULL_SCALE, FULL_SCALE, 5)
    voltage = np.array([0.61, 0.63, 0.65, 0.67, 0.69])
    current = model_fit.pin_current(source, voltage)
    assert np.allclose(model_fit.pin_voltage(source, current), voltage, atol=1e-12)


def test_short_pin_sweep_fails():
    with pytest.raises(SweepError, match="four points"):
        model_fit.fit_pin([0.6, 0.7], [0.0, 1e-6], 3e3, 0.65)


def test_pin_that_turns_round_fails():
    voltage = np.linspace(0.61, 0.69, 41)
    current = model_fit.pin_transfer(voltage, 3.1e3, 0.652, 0.4, 0.0)
    with pytest.raises(SweepError, match="turns round"):
        model_fit.fit_pin(voltage, current, 3.1e3, 0.652)


def test_pin_goes_on_as_its_tangent():
    resistance, level = 3.1e3, 0.652
    step = resistance * FULL_SCALE
    inside = model_fit.pin_transfer(level + 2 * step, resistance, level, 0.1, 0.01)
    beyond = model_fit.pin_transfer(level + 3 * step, resistance, level, 0.1, 0.01)
    assert (beyond - inside) / FULL_SCALE == pytest.approx(1 + 0.4 + 0.12)
