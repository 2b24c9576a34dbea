#!/usr/bin/env python3
"""Build gm/ID tables and figures from ngspice sweeps of the sky130A FETs."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
FIGURE_DIR = ROOT / "doc" / "figures"

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", +1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1),
}
CONDITIONS = {"tt": 27.0, "ss": -40.0, "ff": 125.0}
LENGTHS = (0.5, 1.0, 2.0, 4.0)

WIDTH = 4.0
# Drain and source extension past the gate, used for ad/as/pd/ps
DIFFUSION = 0.29
VDS = 0.6
VGS_MAX = 1.8
VGS_STEP = 0.005
POINTS = int(round(VGS_MAX / VGS_STEP)) + 1

# Every quantity except vgs is read from the operating point of the inner model instance
PARAMETERS = ("id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo")

COLUMNS = ("length_um", "vgs_V", "id_w_uA_um", "gm_id_S_A", "ft_Hz", "gm_ro", "vdsat_V")



class SweepError(RuntimeError):
    pass


def model_library():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"model library not found: {library}")
    return library


def vector(index, model, parameter):
    return f"@m.x{index}.m{model}[{parameter}]"


def deck(device, condition, library):
    model, polarity = DEVICES[device]
    sign = "" if polarity > 0 else "-"
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    vectors = [vector(i, model, p) for i in range(len(LENGTHS)) for p in PARAMETERS]

    lines = [
        f"* gm/ID sweep of {model}, {condition} at {CONDITIONS[condition]:g} C",
        f".lib {library} {condition}",
        f".temp {CONDITIONS[condition]:g}",
        f"vd d 0 {sign}{VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"x{index} d g 0 0 {model} w={WIDTH:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vg 0 {sign}{VGS_MAX} {sign}{VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {device}_{condition}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def run_sweep(device, condition, library, work_dir):
    name = f"{device}_{condition}"
    text, vectors = deck(device, condition, library)
    deck_path = work_dir / f"{name}.cir"
    data_path = work_dir / f"{name}.dat"
    log_path = work_dir / f"{name}.log"
    deck_path.write_text(text)
    data_path.unlink(missing_ok=True)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=work_dir, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise SweepError("ngspice not found on PATH")
    log_path.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SweepError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")

    # ngspice keeps a zero exit status when a control command fails, so scan the log too
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SweepError(f"{name}: {errors[0].strip()} (see {log_path})")

    return parse(name, data_path, vectors)


def parse(name, data_path, vectors):
    if not data_path.is_file() or data_path.stat().st_size == 0:
        raise SweepError(f"{name}: ngspice wrote no data")

    with data_path.open() as handle:
        header = handle.readline().split()
    if header[1:] != vectors:
        raise SweepError(f"{name}: unexpected columns in {data_path}")

    try:
        data = np.loadtxt(data_path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SweepError(f"{name}: unreadable data in {data_path}: {exc}")
    if data.shape != (POINTS, len(vectors) + 1):
        raise SweepError(f"{name}: expected {POINTS} points, got {data.shape[0]} (truncated run?)")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{name}: non-finite values in {data_path}")

    vgs = np.abs(data[:, 0])
    if not np.allclose(vgs, np.linspace(0.0, VGS_MAX, POINTS), atol=1e-6):
        raise SweepError(f"{name}: sweep points do not match the requested grid")

    rows = []
    width = len(PARAMETERS)
    for index, length in enumerate(LENGTHS):
        block = data[:, 1 + index * width: 1 + (index + 1) * width]
        values = dict(zip(PARAMETERS, np.abs(block.T)))
        if np.any(values["id"] <= 0) or np.any(values["gds"] <= 0):
            raise SweepError(f"{name}: zero drain current or output conductance at L={length:g}")

        # Overlap capacitances are not part of the intrinsic cgg
        cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        table = np.column_stack([
            np.full(POINTS, length),
            vgs,
            values["id"] / WIDTH * 1e6,
            values["gm"] / values["id"],
            values["gm"] / (2 * math.pi * cgg),
            values["gm"] / values["gds"],
            values["vdsat"],
        ])
        rows.append(table)
    return np.vstack(rows)


def write_table(path, table):
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="",
               fmt=["%g", "%.4f", "%.6e", "%.6e", "%.6e", "%.6e", "%.6e"])


def plot_device(device, tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (density_axis, ft_axis) = plt.subplots(1, 2, figsize=(8.5, 3.6))
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = {"tt": "-", "ss": "--", "ff": "-."}

    for condition, table in tables.items():
        for color, length in zip(colors, LENGTHS):
            block = table[table[:, 0] == length]
            label = f"L={length:g} um" if condition == "tt" else None
            density_axis.semilogy(block[:, 3], block[:, 2], styles[condition],
                                  color=color, linewidth=1, label=label)
            ft_axis.semilogy(block[:, 3], block[:, 4] / 1e9, styles[condition],
                             color=color, linewidth=1)

    density_axis.set_ylabel("ID/W (uA/um)")
    ft_axis.set_ylabel("fT (GHz)")
    for axis in (density_axis, ft_axis):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_xlim(2, 32)
        axis.grid(True, linewidth=0.3)
    density_axis.set_ylim(1e-4, 1e3)
    ft_axis.set_ylim(1e-4, 1e2)
    density_axis.legend(fontsize=7, loc="lower left")
    ft_axis.plot([], [], "k-", label="tt 27 C")
    ft_axis.plot([], [], "k--", label="ss -40 C")
    ft_axis.plot([], [], "k-.", label="ff 125 C")
    ft_axis.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"sky130_fd_pr__{device}, W=4 um, |VDS|=0.6 V (make gmid, schematic-level ngspice sweep)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice processes run at the same time")
    args = parser.parse_args()

    start = time.monotonic()
    work_dir = TABLE_DIR / "sim"
    work_dir.mkdir(parents=True, exist_ok=True)
    FIGURE_DIR.mkdir(parents=True, exist_ok=True)

    # Drop old tables first so that a failed run cannot leave them looking current
    for stale in TABLE_DIR.glob("*.csv"):
        stale.unlink()

    try:
        library = model_library()
        sweeps = [(device, condition) for device in DEVICES for condition in CONDITIONS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {sweep: pool.submit(run_sweep, *sweep, library, work_dir) for sweep in sweeps}
            try:
                results = {sweep: future.result() for sweep, future in futures.items()}
            except SweepError:
                pool.shutdown(cancel_futures=True)
                raise
    except SweepError as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1

    for (device, condition), table in results.items():
        path = TABLE_DIR / f"{device}_{condition}.csv"
        write_table(path, table)
        print(f"wrote {path.relative_to(ROOT)}")

    for device in DEVICES:
        path = FIGURE_DIR / f"gmid_{device}.png"
        plot_device(device, {c: results[(device, c)] for c in CONDITIONS}, path)
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")

    print(f"gmid: {len(results)} sweeps in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
