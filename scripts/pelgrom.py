#!/usr/bin/env python3
"""Pelgrom constants of the four SIAQ devices from a Monte Carlo of diode pairs.

Each pair is two diodes of one size fed by equal currents near threshold, so the
difference of their gate voltages is the threshold mismatch. One operating point
of the kit's mismatch library (tt_mm, fixed seed) gives every pair its own draw.
"""

import argparse
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "pelgrom"

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", +1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1),
}
# W and L in um; the current density is 0.05 uA per square, near threshold
SIZES = ((2.0, 2.0), (8.0, 8.0))
DENSITY = 0.05e-6
PAIRS = 200
SEED = 1


def deck(model, polarity, width, length):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk / "sky130A/libs.tech/combined/sky130.lib.spice"
    current = DENSITY * width / length
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    geometry = f"w={width} l={length} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    lines = [f"* {model} pairs, W = {width} um, L = {length} um", f".lib {library} tt_mm",
             f".option seed={SEED}", ".temp 27", "vdd vdd 0 1.8"]
    for pair in range(PAIRS):
        for side in "ab":
            node = f"d{pair}{side}"
            if polarity > 0:
                lines += [f"i{pair}{side} vdd {node} {current}",
                          f"x{pair}{side} {node} {node} 0 0 {model} {geometry}"]
            else:
                lines += [f"i{pair}{side} {node} 0 {current}",
                          f"x{pair}{side} {node} {node} vdd vdd {model} {geometry}"]
    lines += [".control", "op", "set wr_singlescale", "set wr_vecnames",
              "wrdata pairs.txt " + " ".join(f"v(d{pair}a)-v(d{pair}b)" for pair in range(PAIRS)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(name, width, length):
    model, polarity = DEVICES[name]
    folder = OUT / f"{name}_{width:g}x{length:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pairs.sp").write_text(deck(model, polarity, width, length))
    result = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "pairs.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'pairs.log'}")
    # one scale column, then one column a pair
    rows = (folder / "pairs.txt").read_text().split("\n")
    values = np.array([float(value) for value in rows[1].split()[1:]])
    if values.size != PAIRS:
        raise RuntimeError(f"{name}: {values.size} pairs in pairs.txt, expected {PAIRS}")
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma * np.sqrt(width * length)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    print(f"{'device':15s} {'W x L (um)':>11s} {'sigma dVT (mV)':>15s} {'A_VT (mV um)':>13s}")
    for name in DEVICES:
        for width, length in SIZES:
            sigma, constant = measure(name, width, length)
            print(f"{name:15s} {f'{width:g} x {length:g}':>11s} {sigma * 1e3:15.2f} {constant * 1e3:13.2f}")


if __name__ == "__main__":
    main()
