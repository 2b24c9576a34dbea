#!/usr/bin/env python3
"""Gain of SIAQ at the five sign-off corners, split into the ratios that make it up.

Schematic, nominal codes. The gain is the four-point product term of the grid's
corners, and it is the product of

    split^2   the splitter's copy of ix + iy into squarer 1, squared
    mirror    the output mirror, IOUT over 2.5 (SUMP - SUMN)
    core      SUMP - SUMN per u^2, which the servo sets from I_x / u_ref^2

The core term is split again into the reference ratio I_x / u_ref^2 (the gain DAC's
and the bias array's copies), the replica's settled law against its I_x, and what is
left: how the squarers' law follows the replica's. Every ratio is printed as a change
from tt in percent, so that the parts add up to the gain's drift to first order.
"""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siaq.netlist import flatten
from siaq.spice import NgSpice
from siaq.testbench import CELLS, DUT, HIERARCHY, deck, local_environment

OUT = ROOT / "build" / "gain_drift"
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.62), "ss_hot": ("ss", 125, 1.62),
           "ff_cold": ("ff", -40, 1.98), "ff_hot": ("ff", 125, 1.98)}
POINTS = [(10, 10), (10, -10), (-10, 10), (-10, -10)]
FULL_SCALE = 10e-6
MIRROR = 2.5
WORKERS = 3

SPLIT_COPIES = [f"xsplit.{name}" for name in ("xpxm1ak", "xpxm1bk", "xpym1ak", "xpym1bk")]


def transistor_paths(folder):
    """ngspice name of every transistor in the deck, keyed by its path below siaq_body (xcore.xsq1.xm3)."""
    text = (folder / "cells.spice").read_text() + "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    devices = flatten(text, "siaq_top", "xdut", DUT.split()[1:-1])
    return {device.path.split(".", 3)[3].rsplit(".", 1)[0]: device.path for device in devices}


def current(spice, paths, path):
    line = spice.command(f"print @{paths[path]}[id]")[-1]
    name, equals, number = line.partition(" = ")
    if not equals:
        raise RuntimeError(f"no current printed for {path}: {line!r}")
    return abs(float(number))


def patched_cells(patch):
    """A copy of cells/ with a design experiment applied, as local_environment sources."""
    folder = OUT / "cells"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "cells", folder)
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(Path(patch).resolve())], cwd=OUT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{patch} does not apply to cells/: {result.stdout}{result.stderr}")
    return [folder / f"{cell}.spice" for cell in CELLS]


def measure(name, sources=None):
    process, temp, vdd = CORNERS[name]
    local_environment(OUT / name, process, temp, vdd, sources=sources)
    paths = transistor_paths(OUT / name)
    spice = NgSpice()
    spice.load_lines(deck(f"SIAQ gain parts at {name}"))
    point = {}
    for ix, iy in POINTS:
        spice.alter("iix", ix * 1e-6, "dc")
        spice.alter("iiy", iy * 1e-6, "dc")
        spice.op()
        squarers = [current(spice, paths, f"xcore.xsq{k}.xm3o") for k in (1, 2, 3, 4)]
        point[ix, iy] = {
            "iout": spice.value("i(vmeas)"),
            "split": sum(current(spice, paths, path) for path in SPLIT_COPIES),
            "sum": squarers[0] + squarers[1] - squarers[2] - squarers[3],
            "copy": squarers[0] / current(spice, paths, "xcore.xsq1.xm3"),
        }
    servo = {device: current(spice, paths, f"xcore.xservo.{device}") for device in ("xm1r", "xm2r", "xm3r", "xm4r")}
    unit_x = current(spice, paths, "xcore.xservo.xpx1")
    unit_u = current(spice, paths, "xbias.xpu")
    copies = {device: current(spice, paths, f"xcore.xservo.{device}")
              for device in ("xpb1", "xpb2", "xpba", "xpbb", "xpxa", "xpxb", "xpua", "xnucb")}

    def product(key):
        values = [point[p][key] for p in POINTS]
        return (values[0] - values[1] - values[2] + values[3]) / 4

    split = (point[10, 10]["split"] - point[-10, -10]["split"]) / 40e-6
    core = product("sum")
    law = servo["xm3r"] + servo["xm4r"] - servo["xm1r"] - servo["xm2r"]
    return {
        "gain": product("iout") / FULL_SCALE,
        "split2": split ** 2,
        "mirror": product("iout") / core / MIRROR,
        "reference": unit_x / unit_u ** 2,
        "replica": law / (2 * unit_x),
        "core": core / split ** 2,
        "copy": point[10, 10]["copy"],
        "unit": unit_u,
        "ib_error": copies["xpba"] + copies["xpbb"] - copies["xpb1"] - copies["xpb2"],
        "ix_error": copies["xpxa"] + copies["xpxb"] - 2 * unit_x,
        "u_error": copies["xpua"] - copies["xnucb"],
        "law": law,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--patch", help="design experiment to apply to a copy of cells/ first")
    args = parser.parse_args()
    sources = patched_cells(args.patch) if args.patch else None
    with ProcessPoolExecutor(WORKERS) as pool:
        results = dict(zip(CORNERS, pool.map(measure, CORNERS, [sources] * len(CORNERS))))
    if args.patch:
        print(f"schematic with {args.patch} applied")
    typical = results["tt"]

    def drift(values, key):
        return 100 * (values[key] / typical[key] - 1)

    print(f"gain at tt {typical['gain']:.4f}, output copy M3o/M3 of squarer 1 at (10, 10) {typical['copy']:.4f}")
    print(f"{'corner':8} {'gain':>7} {'split2':>7} {'mirror':>7} {'core':>7} {'ref':>7} {'replica':>8} {'tracking':>9} {'copy':>7}")
    tracking_tt = typical["core"] / (typical["reference"] * typical["replica"])
    for name, values in results.items():
        tracking = values["core"] / (values["reference"] * values["replica"])
        print(f"{name:8} {drift(values, 'gain'):7.2f} {drift(values, 'split2'):7.2f} {drift(values, 'mirror'):7.2f} "
              f"{drift(values, 'core'):7.2f} {drift(values, 'reference'):7.2f} {drift(values, 'replica'):8.2f} "
              f"{100 * (tracking / tracking_tt - 1):9.2f} {drift(values, 'copy'):7.2f}")
    print("changes from tt in percent; tracking is core / (ref x replica), and copy is one part of it")
    print()
    print("replica law against the errors of the copies into its nodes, in nA (an error in the law's terms)")
    print(f"{'corner':8} {'unit uA':>8} {'law':>7} {'IB':>6} {'I_x':>6} {'u_ref':>6}")
    for name, values in results.items():
        print(f"{name:8} {values['unit'] * 1e6:8.3f} {values['law'] * 1e9:7.1f} {values['ib_error'] * 1e9:6.1f} "
              f"{values['ix_error'] * 1e9:6.1f} {values['u_error'] * 1e9:6.1f}")
    print("unit is the bias array's u_ref unit from IBIAS = 10 uA; IB and I_x are copies into the replica less their")
    print("references, u_ref is the turned-around half into RLA less the half sunk from SVA")


if __name__ == "__main__":
    main()
