#!/usr/bin/env python3
"""Datasheet figures and model parameter table from the model bench runs of `make datasheet`."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siaq.model_fit import pin_voltage  # noqa: E402
from siaq.testbench import BenchError, nominal_codes  # noqa: E402

FIGURES = ROOT / "doc" / "figures"
DATASHEET = ROOT / "doc" / "datasheet.rst"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORD_CORNER = "tt"
COLOURS = {"tt": "#202020", "ss_cold": "#1f5fbf", "ss_hot": "#8c4fbf", "ff_cold": "#2a9d5a", "ff_hot": "#d0442c"}

FULL_SCALE_UA = 10.0
GRID_AXIS_UA = np.linspace(-FULL_SCALE_UA, FULL_SCALE_UA, 21)
RECORD_STEPS_UA = (2, 5, 8)

PARAMETERS_MARKERS = (".. model-parameters:begin", ".. model-parameters:end")
LEVELS_MARKERS = (".. input-levels:begin", ".. input-levels:end")
FINISHED = "Not a sign-off."

SIZE = (5.0, 3.5)
DPI = 100

NUMBERS = ("agree_pct", "fit_residual_pct", "bw_transistor_mhz", "bw_iy_ua")
RECORD_NUMBERS = tuple(f"thd_{step}ua_pct" for step in RECORD_STEPS_UA) + ("thd_pct",)

TABLES = {
    "grid.csv": ("ix_ua", "iy_ua", "iout_transistor_ua", "iout_model_ua"),
    "pin_impedance.csv": ("frequency_hz", "zx_ohm", "zy_ohm"),
    "iy_response.csv": ("frequency_hz", "transistor_a_per_a", "model_a_per_a"),
    "output_impedance.csv": ("iout_v", "zout_mohm"),
}
RECORD_TABLE = ("record.csv", ("time_s", "ix_ua", "iy_ua", "iout_ua", "unfolded_ua"))

# dc sweeps of benches/model.py: source, x, y, iout in A, the other input at -10, 0 and 10 uA
SWEEPS = tuple(f"{pin}_{level}" for pin in ("ix", "iy") for level in ("-10", "+0", "+10"))
SWEEP_POINTS = 41

# card parameter, shown as, unit, scale from the card's own unit
PARAMETERS = (
    ("gain", "gain", "", 1.0),
    ("c0", "c0 (as offset at IOUT)", "nA", FULL_SCALE_UA * 1e3),
    ("kx2", "kx2", "10^-3", 1e3),
    ("kx3", "kx3", "10^-3", 1e3),
    ("ky2", "ky2", "10^-3", 1e3),
    ("ky3", "ky3", "10^-3", 1e3),
    ("ex1", "ex1", "10^-3", 1e3),
    ("ex2", "ex2", "10^-3", 1e3),
    ("ex3", "ex3", "10^-3", 1e3),
    ("ey1", "ey1", "10^-3", 1e3),
    ("ey2", "ey2", "10^-3", 1e3),
    ("ey3", "ey3", "10^-3", 1e3),
    ("vinx", "vinx", "V", 1.0),
    ("viny", "viny", "V", 1.0),
    ("rinx", "rinx", "ohm", 1.0),
    ("riny", "riny", "ohm", 1.0),
    ("px2", "px2", "", 1.0),
    ("px3", "px3", "", 1.0),
    ("py2", "py2", "", 1.0),
    ("py3", "py3", "", 1.0),
    ("rout", "rout", "Mohm", 1e-6),
    ("vout0", "vout0 (fixed)", "V", 1.0),
    ("fpole", "fpole", "MHz", 1e-6),
)


class RunError(Exception):
    pass


# reading the runs

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


def read_log(path, corner):
    if not path.is_file():
        raise RunError(f"{path}: missing, the run at {corner} was not started")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(FINISHED):
        raise RunError(f"{path}: does not end with '{FINISHED}', the run at {corner} is unfinished or failed")


def read_numbers(path, names):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise RunError(f"{path}: {name} printed twice")
        found[name] = number(text, f"{path}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_table(path, header, least_rows):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(field.strip() for field in rows[0]) != header:
        raise RunError(f"{path}: header is {rows[0] if rows else 'empty'}, expected {','.join(header)}")
    body = [row for row in rows[1:] if row]
    if len(body) < least_rows:
        raise RunError(f"{path}: {len(body)} rows, expected at least {least_rows}")
    values = np.empty((len(body), len(header)))
    for index, row in enumerate(body):
        if len(row) != len(header):
            raise RunError(f"{path}: row {index + 2} has {len(row)} fields, expected {len(header)}")
        values[index] = [number(field, f"{path}: row {index + 2}") for field in row]
    return {name: values[:, column] for column, name in enumerate(header)}


def read_card(path, corner):
    if not path.is_file():
        raise RunError(f"{path}: missing")
    text = path.read_text(errors="replace")
    title = re.search(r"^\* SIAQ model parameters at (\w+), ([\d.]+) V, (-?[\d.]+) C\b", text, re.M)
    if not title:
        raise RunError(f"{path}: no title line naming the corner")
    if title.group(1) != corner:
        raise RunError(f"{path}: card is for {title.group(1)}, found in the folder of {corner}")
    card = re.search(r"^\.model\s+siaqm\s+siaq\s+(.*)$", text, re.M)
    if not card:
        raise RunError(f"{path}: no .model siaqm siaq line")
    parameters = {}
    for field in card.group(1).split():
        name, equals, value = field.partition("=")
        if not equals:
            raise RunError(f"{path}: {field!r} is not name=value")
        parameters[name] = number(value, f"{path}: {name}")
    missing = [name for name, *_ in PARAMETERS if name not in parameters]
    if missing:
        raise RunError(f"{path}: card has no {', '.join(missing)}")
    vdd = float(title.group(2))
    temperature = float(title.group(3))
    return parameters, f"{corner}, {vdd:g} V, {temperature:g} C"


def rising(values, path, name):
    if np.any(np.diff(values) <= 0):
        raise RunError(f"{path}: {name} does not rise")


def not_falling(values, path, name):
    if np.any(np.diff(values) < 0):
        raise RunError(f"{path}: {name} falls")


def positive(values, path, name):
    if np.any(values <= 0):
        raise RunError(f"{path}: {name} holds a value that is not positive")


def read_levels(path):
    """Pin voltage of each swept input, rebuilt from its source current and the current into the pin."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    try:
        with np.load(path) as stored:
            sweeps = {name: np.asarray(stored[name], dtype=float) for name in SWEEPS}
    except KeyError as missing:
        raise RunError(f"{path}: no sweep {missing.args[0]}") from None
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: does not read as a numpy archive ({error})") from None
    levels = {}
    for name, sweep in sweeps.items():
        if sweep.shape != (SWEEP_POINTS, 4) or not np.all(np.isfinite(sweep)):
            raise RunError(f"{path}: sweep {name} is {sweep.shape}, expected {SWEEP_POINTS} finite rows of 4")
        pin = name.split("_")[0]
        current = sweep[:, 1] if pin == "ix" else sweep[:, 2]
        levels[name] = pin_voltage(sweep[:, 0], current)
    middle = SWEEP_POINTS // 2
    for name in ("ix_+0", "iy_+0"):
        if abs(sweeps[name][middle, 0]) > 1e-12:
            raise RunError(f"{path}: sweep {name} is not at zero source current at its middle point")
    return {
        "ix_zero": float(levels["ix_+0"][middle]),
        "iy_zero": float(levels["iy_+0"][middle]),
        "least": float(min(np.min(values) for values in levels.values())),
        "greatest": float(max(np.max(values) for values in levels.values())),
    }


def read_run(runs, corner):
    read_log(runs / f"{corner}.log", corner)
    folder = runs / corner / "spec" / "model" / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: missing, the model bench left no results at {corner}")
    run = {}
    names = NUMBERS + (RECORD_NUMBERS if corner == RECORD_CORNER else ())
    run["numbers"] = read_numbers(folder / "command.log", names)
    run["parameters"], run["label"] = read_card(folder / "siaq_model.spice", corner)
    run["levels"] = read_levels(folder / "runs.npz")

    # grid, row by row in ix then iy
    path = folder / "grid.csv"
    grid = read_table(path, TABLES["grid.csv"], GRID_AXIS_UA.size ** 2)
    if grid["ix_ua"].size != GRID_AXIS_UA.size ** 2:
        raise RunError(f"{path}: {grid['ix_ua'].size} rows, expected {GRID_AXIS_UA.size ** 2}")
    ix, iy = np.meshgrid(GRID_AXIS_UA, GRID_AXIS_UA, indexing="ij")
    if np.max(np.abs(grid["ix_ua"] - ix.ravel())) > 1e-6 or np.max(np.abs(grid["iy_ua"] - iy.ravel())) > 1e-6:
        raise RunError(f"{path}: points are not the 21 by 21 grid of -10 to 10 uA, ix outer")
    product = ix * iy / FULL_SCALE_UA
    run["error_transistor"] = 100 * (grid["iout_transistor_ua"].reshape(ix.shape) - product) / FULL_SCALE_UA
    run["error_model"] = 100 * (grid["iout_model_ua"].reshape(ix.shape) - product) / FULL_SCALE_UA

    # the grid must give the agreement the bench printed
    agreement = float(np.max(np.abs(run["error_model"] - run["error_transistor"])))
    if abs(agreement - run["numbers"]["agree_pct"]) > 2e-4:
        raise RunError(f"{path}: model and transistor grids differ by {agreement:.4f} %FS, "
                       f"the bench printed agree_pct = {run['numbers']['agree_pct']}")

    # small-signal runs
    path = folder / "pin_impedance.csv"
    run["pins"] = read_table(path, TABLES["pin_impedance.csv"], 10)
    rising(run["pins"]["frequency_hz"], path, "frequency_hz")
    for name in ("zx_ohm", "zy_ohm"):
        positive(run["pins"][name], path, name)

    path = folder / "iy_response.csv"
    run["response"] = read_table(path, TABLES["iy_response.csv"], 10)
    rising(run["response"]["frequency_hz"], path, "frequency_hz")
    for name in ("transistor_a_per_a", "model_a_per_a"):
        positive(run["response"][name], path, name)

    path = folder / "output_impedance.csv"
    run["zout"] = read_table(path, TABLES["output_impedance.csv"], 2)
    rising(run["zout"]["iout_v"], path, "iout_v")
    positive(run["zout"]["zout_mohm"], path, "zout_mohm")

    if corner == RECORD_CORNER:
        name, header = RECORD_TABLE
        path = folder / name
        run["record"] = read_table(path, header, 1000)
        # the transient may land twice on a source breakpoint, such as a zero of the line
        not_falling(run["record"]["time_s"], path, "time_s")
    return run


def git(*arguments):
    found = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise RunError(f"git {' '.join(arguments)} failed: {found.stderr.strip()}")
    return found.stdout.strip()


def run_commit(runs):
    """The commit that was checked out when the runs were made.

    HEAD can move between `make datasheet` and a later rerun of this script, so we
    name the newest commit on HEAD's first-parent line that is older than the first
    run to finish.
    """
    finished = min((runs / f"{corner}.log").stat().st_mtime for corner in CORNERS)
    found = git("rev-list", "-1", "--first-parent", f"--before=@{int(finished)}", "HEAD")
    revision = git("rev-parse", "--short", found)
    head = git("rev-parse", "--short", "HEAD")
    if revision != head:
        print(f"note: the runs predate HEAD ({head}), so they are named after commit {revision}")
    return revision


# figures

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def save(figure, name, source):
    figure.text(0.01, 0.01, source, fontsize=6.5, color="#555555")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    path = FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)} ({size / 1024:.0f} kB)")
    return path


def error_surface(run, codes, source):
    figure, axes = new_figure()
    error = run["error_transistor"]
    limit = float(np.max(np.abs(error)))
    image = axes.pcolormesh(GRID_AXIS_UA, GRID_AXIS_UA, error.T, shading="nearest", cmap="RdBu_r",
                            vmin=-limit, vmax=limit)
    figure.colorbar(image, label="error (%FS)")
    axes.set_aspect("equal")
    axes.set_xlabel("ix (uA)")
    axes.set_ylabel("iy (uA)")
    axes.set_title(f"Error after trim, {run['label']}, extracted core\n"
                   f"G = {codes[0]}, OS = {codes[1]}, largest {limit:.2f} %FS", fontsize=9)
    return save(figure, "error_surface_core_tt.png", source)


def error_corners(runs, source):
    figure, axes = new_figure()
    position = np.arange(len(CORNERS))
    transistors = [float(np.max(np.abs(runs[corner]["error_transistor"]))) for corner in CORNERS]
    model = [float(np.max(np.abs(runs[corner]["error_model"]))) for corner in CORNERS]
    width = 0.38
    bars = axes.bar(position - width / 2, transistors, width, color="#5a6f8f", label="transistors, extracted core")
    axes.bar_label(bars, fmt="%.2f", fontsize=7)
    bars = axes.bar(position + width / 2, model, width, color="#d9a441", label="Verilog-A model")
    axes.bar_label(bars, fmt="%.2f", fontsize=7)
    axes.axhline(5.0, color="#b03030", linewidth=0.8, linestyle="--")
    axes.text(-0.45, 5.0, "limit 5 %FS", fontsize=7, color="#b03030", va="bottom")
    axes.set_xticks(position, CORNERS)
    axes.set_ylabel("largest |error| over the grid (%FS)")
    axes.set_ylim(0, max(max(transistors), max(model), 5.0) * 1.15)
    axes.set_title("Error at each corner with the typical trim codes", fontsize=9)
    axes.legend(fontsize=7, frameon=False, loc="upper left")
    return save(figure, "error_corners.png", source)


def pin_impedance(runs, source):
    figure, axes = new_figure()
    for corner in CORNERS:
        pins = runs[corner]["pins"]
        axes.semilogx(pins["frequency_hz"], pins["zx_ohm"] / 1e3, color=COLOURS[corner], label=corner)
        axes.semilogx(pins["frequency_hz"], pins["zy_ohm"] / 1e3, color=COLOURS[corner], linestyle="--")
    axes.plot([], [], color="#808080", label="IX")
    axes.plot([], [], color="#808080", linestyle="--", label="IY")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| (kohm)")
    axes.set_ylim(0, None)
    axes.set_title("IX and IY pin impedance, inputs at zero, extracted core", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, frameon=False, ncol=2)
    return save(figure, "pin_impedance.png", source)


def output_impedance(runs, source):
    figure, axes = new_figure()
    for corner in CORNERS:
        zout = runs[corner]["zout"]
        axes.semilogy(zout["iout_v"], zout["zout_mohm"], marker="o", markersize=3, color=COLOURS[corner],
                      label=corner)
    axes.axhline(20, color="#b03030", linewidth=0.8, linestyle="--")
    axes.text(0.5, 20, "limit 20 Mohm", fontsize=7, color="#b03030", va="bottom")
    axes.set_ylim(10, None)
    axes.set_xlabel("IOUT pin voltage (V)")
    axes.set_ylabel("|Zout| at 1 kHz (Mohm)")
    axes.set_title("Output impedance, inputs at zero, extracted core", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, frameon=False, ncol=3, loc="lower right")
    return save(figure, "output_impedance.png", source)


def iy_response(runs, source):
    figure, axes = new_figure()
    for corner in CORNERS:
        response = runs[corner]["response"]
        frequency = response["frequency_hz"]
        axes.semilogx(frequency, 20 * np.log10(response["transistor_a_per_a"]), color=COLOURS[corner],
                      label=f"{corner}, iy {runs[corner]['numbers']['bw_iy_ua']:+.0f} uA "
                            f"({runs[corner]['numbers']['bw_transistor_mhz']:.1f} MHz)")
        axes.semilogx(frequency, 20 * np.log10(response["model_a_per_a"]), color=COLOURS[corner],
                      linestyle=":")
    axes.plot([], [], color="#808080", label="transistors")
    axes.plot([], [], color="#808080", linestyle=":", label="model")
    axes.axvline(10e6, color="#b03030", linewidth=0.8, linestyle="--")
    axes.text(11e6, 2, "limit 10 MHz", fontsize=7, color="#b03030")
    axes.set_ylim(-30, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|IOUT / iy| (dB)")
    axes.set_title("Response from iy at its slowest level, ix at 10 uA", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=6.5, frameon=False, loc="lower left")
    return save(figure, "iy_response.png", source)


def power_factor_record(run, source):
    figure, axes = new_figure()
    record = run["record"]
    time = record["time_s"] * 1e3
    axes.plot(time, record["ix_ua"], color="#b0b0b0", linewidth=0.6, label="ix, rectified line")
    axes.plot(time, record["unfolded_ua"], color="#1f5fbf", linewidth=0.8, label="IOUT unfolded")
    axes.plot(time, record["iy_ua"], color="#d0442c", linewidth=1.2, label="iy")
    numbers = run["numbers"]
    hold = time[-1] / len(RECORD_STEPS_UA)
    for index, step in enumerate(RECORD_STEPS_UA):
        axes.text((index + 0.5) * hold, -11.5, f"THD {numbers[f'thd_{step}ua_pct']:.3f} %", fontsize=7,
                  ha="center")
    axes.set_ylim(-13, 12)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("current (uA)")
    axes.set_title(f"Power-factor record on the model, {run['label']}", fontsize=9)
    axes.legend(fontsize=7, frameon=False, ncol=3, loc="upper left")
    return save(figure, "power_factor_record.png", source)


# parameter table

def format_value(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def parameter_table(runs, revision):
    lines = [
        f"Written by scripts/datasheet_figures.py from the model bench runs of ``make datasheet`` "
        f"on commit {revision}.",
        "",
        ".. list-table:: Model parameters at each corner, nominal codes",
        "   :header-rows: 1",
        "   :stub-columns: 1",
        "",
        "   * - Parameter",
        "     - Unit",
    ]
    lines += [f"     - {runs[corner]['label']}" for corner in CORNERS]
    for name, shown, unit, scale in PARAMETERS:
        lines.append(f"   * - {shown}")
        lines.append(f"     - {unit}" if unit else "     -")
        lines += [f"     - {format_value(runs[corner]['parameters'][name] * scale)}" for corner in CORNERS]
    for key, shown in (("fit_residual_pct", "fit residual over the six sweeps"),
                       ("agree_pct", "agreement with the transistors over the grid")):
        lines.append(f"   * - {shown}")
        lines.append("     - %FS")
        lines += [f"     - {runs[corner]['numbers'][key]:.4f}" for corner in CORNERS]
    return lines


def levels_table(runs, revision):
    lines = [
        f"Written by scripts/datasheet_figures.py from the dc sweeps of the model bench runs of "
        f"``make datasheet`` on commit {revision} (extracted core).",
        "",
        ".. list-table:: Input pin level V_IN",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - IX at zero input (V)",
        "     - IY at zero input (V)",
        "     - Either pin, -10 to 10 uA on both inputs (V)",
    ]
    for corner in CORNERS:
        levels = runs[corner]["levels"]
        lines += [
            f"   * - {runs[corner]['label']}",
            f"     - {levels['ix_zero']:.3f}",
            f"     - {levels['iy_zero']:.3f}",
            f"     - {levels['least']:.3f} to {levels['greatest']:.3f}",
        ]
    return lines


def replace_block(page, markers, lines):
    begin, end = markers
    if page.count(begin) != 1 or page.count(end) != 1 or page.index(begin) > page.index(end):
        raise RunError(f"{DATASHEET}: needs one '{begin}' line followed by one '{end}' line")
    head, rest = page.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return head + "\n".join([begin, "", *lines, "", end]) + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the make datasheet runs (build/datasheet)")
    args = parser.parse_args()

    try:
        runs = {corner: read_run(args.runs, corner) for corner in CORNERS}
        try:
            codes = nominal_codes()
        except BenchError as error:
            raise RunError(str(error)) from None
        revision = run_commit(args.runs)
        if not DATASHEET.is_file():
            raise RunError(f"{DATASHEET}: missing")
        page = replace_block(DATASHEET.read_text(), PARAMETERS_MARKERS, parameter_table(runs, revision))
        page = replace_block(page, LEVELS_MARKERS, levels_table(runs, revision))
    except RunError as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1

    FIGURES.mkdir(parents=True, exist_ok=True)
    run_name = f"make datasheet, commit {revision}"
    error_surface(runs["tt"], codes, f"{run_name}, model bench at tt, transistors")
    error_corners(runs, f"{run_name}, model bench at the five corners, codes G = {codes[0]}, OS = {codes[1]}")
    pin_impedance(runs, f"{run_name}, model bench at the five corners, transistors")
    output_impedance(runs, f"{run_name}, model bench at the five corners, transistors")
    iy_response(runs, f"{run_name}, model bench at the five corners")
    power_factor_record(runs[RECORD_CORNER], f"{run_name}, model bench at {RECORD_CORNER}, Verilog-A model")

    DATASHEET.write_text(page)
    print(f"wrote the model parameter and input level tables into {DATASHEET.relative_to(ROOT)}")

    # worst figures, for the results table
    worst = max(CORNERS, key=lambda corner: runs[corner]["numbers"]["agree_pct"])
    print(f"model agreement worst {runs[worst]['numbers']['agree_pct']:.4f} %FS at {worst}")
    print(f"record THD at {RECORD_CORNER} {runs[RECORD_CORNER]['numbers']['thd_pct']:.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
