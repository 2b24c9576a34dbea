"""Fit the Verilog-A model from block runs at this corner and compare it with the transistors' grid."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import grid
from siaq import error, model_fit, record
from siaq.spice import NgSpice
from siaq.testbench import DUT, ROOT, corner, deck, nominal_codes

MODEL_SOURCE = ROOT / "model" / "siaq.va"
FULL_SCALE = model_fit.FULL_SCALE

# The output goes into the bench load through rlink, or is forced through rforce for its
# impedance. Swapping the two resistors keeps one settled deck for every run.
DUT_LINKED = DUT.replace(" iout ", " dout ")
OUTPUT_SWITCH = [
    "* output into the load, or forced",
    "rlink dout iout 1e-3",
    "rforce dout force 1e12",
    "vforce force 0 dc 0.85 ac 0",
]
ROUT_LEVEL = 0.85
FORCED_LEVELS = np.array([0.5, 0.6, 0.7, 0.8, ROUT_LEVEL, 0.9, 1.0, 1.1, 1.2])

PIN_SWEEP = "ac dec 10 1 100meg"
RESPONSE_SWEEP = "ac dec 20 1k 1g"
# iy levels of the bandwidth row; the pole is fitted where the transistors are slowest
RESPONSE_LEVELS = (-10, -5, 0, 5, 10)
RECORD_CORNER = "tt"
POLE_ROUNDS = 3


def write_table(path, header, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, delimiter=",", header=",".join(header), comments="", fmt="%.9g")


def complex_vector(spice, name):
    spice.command(f"let part_re = real({name})")
    spice.command(f"let part_im = imag({name})")
    return spice.vector("part_re") + 1j * spice.vector("part_im")


def frequency(spice):
    spice.command("let part_f = real(frequency)")
    return spice.vector("part_f")


# transistor runs

def sweeps(spice):
    """Each input swept over -10 to 10 uA with the other at -10, 0 and 10 uA."""
    runs = []
    for swept, other in (("ix", "iy"), ("iy", "ix")):
        for level in model_fit.LEVELS:
            spice.alter(f"i{other}", float(level), "dc")
            spice.dc(f"i{swept}", -FULL_SCALE, FULL_SCALE, FULL_SCALE / 20)
            source = spice.vector("i-sweep")
            sources = {swept: source, other: np.full_like(source, level)}
            runs.append(model_fit.Sweep(
                swept, level, source,
                model_fit.pin_current(sources["ix"], spice.vector("v(ix)")),
                model_fit.pin_current(sources["iy"], spice.vector("v(iy)")),
                spice.vector("i(vmeas)")))
            spice.command(f"destroy {spice.current_plot()}")
        spice.alter(f"i{other}", 0.0, "dc")
    return runs


def pin_impedances(spice):
    """Impedance of IX and IY from DC to 100 MHz at zero input."""
    result = {}
    for pin in ("ix", "iy"):
        spice.alter(f"i{pin}", 1.0, "acmag")
        spice.run(PIN_SWEEP)
        result[pin] = model_fit.pin_impedance(frequency(spice), complex_vector(spice, f"v({pin})"))
        result["frequency"] = frequency(spice)
        spice.command(f"destroy {spice.current_plot()}")
        spice.alter(f"i{pin}", 0.0, "acmag")
    return result


def iy_response(spice, level=0.0):
    """Output current for 1 A of ac on iy, ix at 10 uA and iy at level."""
    spice.alter("iix", FULL_SCALE, "dc")
    spice.alter("iiy", level, "dc")
    spice.alter("iiy", 1.0, "acmag")
    spice.run(RESPONSE_SWEEP)
    response = np.abs(complex_vector(spice, "i(vmeas)"))
    result = frequency(spice), response
    spice.command(f"destroy {spice.current_plot()}")
    spice.alter("iiy", 0.0, "acmag")
    spice.alter("iiy", 0.0, "dc")
    spice.alter("iix", 0.0, "dc")
    return result


def output_impedance(spice):
    """Output impedance at 1 kHz with IOUT forced over the compliance range, inputs at zero."""
    spice.alter("rlink", 1e12)
    spice.alter("rforce", 1e-3)
    spice.alter("vforce", 1.0, "acmag")
    impedance = []
    for level in FORCED_LEVELS:
        spice.alter("vforce", float(level), "dc")
        spice.run("ac lin 1 1k 1k")
        impedance.append(1.0 / abs(complex_vector(spice, "i(vforce)")[0]))
        spice.command(f"destroy {spice.current_plot()}")
    spice.alter("vforce", 0.0, "acmag")
    spice.alter("vforce", ROUT_LEVEL, "dc")
    spice.alter("rforce", 1e12)
    spice.alter("rlink", 1e-3)
    return np.array(impedance)


# model runs

def compile_model(folder):
    osdi = folder / "siaq.osdi"
    run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if run.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed on {MODEL_SOURCE}:\n{run.stdout}\n{run.stderr}")
    return osdi


def fit_pole(spice, parameters, target, level):
    """Move the model's pole until its iy response has the transistors' -3 dB frequency."""
    for _ in range(POLE_ROUNDS):
        found = model_fit.corner_frequency(*iy_response(spice, level))
        parameters["fpole"] *= target / found
        # altermod takes one parameter a command: ngspice 45 drops the rest without a word
        spice.command(f"altermod siaqm fpole={parameters['fpole']!r}")
    found = model_fit.corner_frequency(*iy_response(spice, level))
    if abs(found / target - 1) > 0.01:
        raise RuntimeError(f"model pole did not reach {target:.4g} Hz, gave {found:.4g} Hz")
    return found


def main():
    here = corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    osdi = compile_model(folder)

    # transistors at the nominal codes
    bench = grid.Bench(here.vdd, lines=deck("SIAQ model fit", DUT_LINKED, grid.path_sources() + OUTPUT_SWITCH))
    bench.set_codes(*nominal_codes())
    measured, _, levels = bench.grid()
    runs = sweeps(bench.spice)
    pins = pin_impedances(bench.spice)
    responses = {level: iy_response(bench.spice, level * 1e-6) for level in RESPONSE_LEVELS}
    bandwidths = {level: model_fit.corner_frequency(*response) for level, response in responses.items()}
    slowest = min(bandwidths, key=bandwidths.get)
    response_frequency, response = responses[slowest]
    zout = output_impedance(bench.spice)
    bench.spice.alter("iix", 0.0, "dc")
    bench.spice.alter("iiy", 0.0, "dc")
    bench.spice.op()
    vin = {pin: bench.spice.value(f"v({pin})") for pin in ("ix", "iy")}

    np.savez(folder / "runs.npz", **{f"{run.swept}_{run.level * 1e6:+.0f}": np.column_stack(
        [run.source, run.x, run.y, run.iout]) for run in runs})

    # parameters, each from its own run
    fit = model_fit.fit_transfer(runs)
    parameters = dict(fit.parameters)
    for pin, name in (("ix", "x"), ("iy", "y")):
        resistance = float(pins[pin][0].real)
        level = vin[pin] - resistance * float(model_fit.pin_current(0.0, vin[pin]))
        run = next(run for run in runs if run.swept == pin and run.level == 0.0)
        current = run.x if pin == "ix" else run.y
        curvature = model_fit.fit_pin(model_fit.pin_voltage(run.source, current), current, resistance, level)
        parameters.update({f"rin{name}": resistance, f"vin{name}": level,
                           f"p{name}2": curvature[0], f"p{name}3": curvature[1]})
    parameters["rout"] = float(zout[np.flatnonzero(FORCED_LEVELS == ROUT_LEVEL)[0]])
    parameters["vout0"] = ROUT_LEVEL
    bandwidth = bandwidths[slowest]
    parameters["fpole"] = bandwidth
    NgSpice().command(f"osdi {osdi}")

    # the model over the same grid, and the record
    model_bench = grid.Bench(here.vdd, lines=record.deck(parameters, extra=grid.path_sources()))
    model_bandwidth = fit_pole(model_bench.spice, parameters, bandwidth, slowest * 1e-6)
    card = model_fit.model_card("siaqm", parameters)
    (folder / "siaq_model.spice").write_text(
        f"* SIAQ model parameters at {here.name}, {here.vdd} V, {here.temp} C, nominal codes\n"
        f"* fitted by benches/model.py from transistor runs at this corner\n{card}\n")
    predicted, _, _ = model_bench.grid()
    agreement = model_fit.agreement(predicted, measured)
    model_frequency, model_response_values = iy_response(model_bench.spice, slowest * 1e-6)
    power_factor = record.run(model_bench.spice) if here.name == RECORD_CORNER else None

    # data for the datasheet's curves
    steps = error.AXIS * 1e6
    ix_grid, iy_grid = np.meshgrid(steps, steps, indexing="ij")
    write_table(folder / "grid.csv", ["ix_ua", "iy_ua", "iout_transistor_ua", "iout_model_ua"],
                [ix_grid.ravel(), iy_grid.ravel(), measured.iout.ravel() * 1e6, predicted.iout.ravel() * 1e6])
    write_table(folder / "pin_impedance.csv", ["frequency_hz", "zx_ohm", "zy_ohm"],
                [pins["frequency"], np.abs(pins["ix"]), np.abs(pins["iy"])])
    write_table(folder / "iy_response.csv", ["frequency_hz", "transistor_a_per_a", "model_a_per_a"],
                [response_frequency, response, np.interp(response_frequency, model_frequency, model_response_values)])
    write_table(folder / "output_impedance.csv", ["iout_v", "zout_mohm"], [FORCED_LEVELS, zout / 1e6])

    print(f"agree_pct = {agreement.agree_pct:.4f}")
    print(f"agree_worst_ix_ua = {agreement.worst_ix * 1e6:.1f}")
    print(f"agree_worst_iy_ua = {agreement.worst_iy * 1e6:.1f}")
    print(f"fit_residual_pct = {fit.residual_pct:.4f}")
    print(f"gain = {parameters['gain']:.6f}")
    print(f"offset_na = {parameters['c0'] * FULL_SCALE * 1e9:.3f}")
    for name in model_fit.TRANSFER[2:]:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"vin_x_v = {parameters['vinx']:.4f}")
    print(f"vin_y_v = {parameters['viny']:.4f}")
    print(f"rin_x_ohm = {parameters['rinx']:.1f}")
    print(f"rin_y_ohm = {parameters['riny']:.1f}")
    for name in ("px2", "px3", "py2", "py3"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"rout_mohm = {parameters['rout'] / 1e6:.2f}")
    print(f"pole_mhz = {parameters['fpole'] / 1e6:.3f}")
    print(f"bw_transistor_mhz = {bandwidth / 1e6:.3f}")
    print(f"bw_model_mhz = {model_bandwidth / 1e6:.3f}")
    print(f"bw_iy_ua = {slowest}")
    print(f"vout_min_v = {levels['vout_min_v']:.3f}")
    print(f"vout_max_v = {levels['vout_max_v']:.3f}")
    if power_factor is not None:
        write_table(folder / "record.csv", ["time_s", "ix_ua", "iy_ua", "iout_ua", "unfolded_ua"],
                    [power_factor.time, power_factor.ix * 1e6, power_factor.iy * 1e6, power_factor.iout * 1e6,
                     power_factor.unfolded * 1e6])
        for step, value in zip(power_factor.steps, power_factor.thd_pct):
            print(f"thd_{step * 1e6:.0f}ua_pct = {value:.4f}")
        print(f"thd_pct = {power_factor.worst_pct:.4f}")


if __name__ == "__main__":
    main()
