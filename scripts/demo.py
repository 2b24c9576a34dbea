"""Trim SIAQ at 1.8 V and 27 C on the typical corner, print its error and plot the error surface."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from grid import Bench
from siaq import trim
from siaq.testbench import local_environment

OUT = ROOT / "build" / "demo"


def main():
    local_environment(OUT)
    bench = Bench(1.8, 27)
    found = trim.find_trim(bench.measure)
    bench.set_codes(found.gain_code, found.offset_code)
    result, fit, _pins = bench.grid()
    print(f"gain code {found.gain_code}, offset code {found.offset_code}")
    print(f"error_pct = {result.error_pct:.3f} (worst at ix = {result.worst_ix * 1e6:.0f} uA, "
          f"iy = {result.worst_iy * 1e6:.0f} uA)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    axis = result.axis * 1e6
    figure, panel = plt.subplots(figsize=(5.2, 4.2), dpi=90)
    image = panel.pcolormesh(axis, axis, 100 * result.error.T / 10e-6, shading="nearest", cmap="RdBu_r")
    figure.colorbar(image, label="error (% of 10 uA full scale)")
    panel.set_xlabel("ix (uA)")
    panel.set_ylabel("iy (uA)")
    panel.set_title(f"After trim, tt 1.8 V 27 C, schematic, max {result.error_pct:.2f} %", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "error_surface.png")
    np.savetxt(OUT / "grid.txt", np.column_stack([np.repeat(result.axis, 21), np.tile(result.axis, 21),
                                                  result.iout.ravel()]))
    print(f"plot written to {OUT / 'error_surface.png'}")


if __name__ == "__main__":
    main()
