"""Largest squarer input impedance from DC to 1 MHz, each squarer at u = -20, 0 and 20 uA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import grid
from siaq.testbench import corner, deck, nominal_codes

# each squarer sees u = -20, 0 and +20 uA across these points (ix, iy in uA)
POINTS = [(0, 0), (10, 10), (-10, -10), (10, -10), (-10, 10)]
SQUARERS = (1, 2, 3, 4)
SWEEP = "ac dec 10 1 1meg"

TEST_SOURCES = ["* test currents into the four squarer inputs"]
TEST_SOURCES += [f"iac{k} 0 xdut.xbody.s{k} dc 0 ac 0" for k in SQUARERS]


def main():
    here = corner()
    bench = grid.Bench(here.vdd, lines=deck("SIAQ squarer input impedance", extra=TEST_SOURCES))
    bench.set_codes(*nominal_codes())
    spice = bench.spice
    largest = 0.0
    for ix, iy in POINTS:
        spice.alter("iix", ix * 1e-6, "dc")
        spice.alter("iiy", iy * 1e-6, "dc")
        for k in SQUARERS:
            spice.alter(f"iac{k}", 1.0, "acmag")
            spice.run(SWEEP)
            spice.command(f"let zin_mag = mag(v(xdut.xbody.s{k}))")
            largest = max(largest, float(np.max(spice.vector("zin_mag"))))
            spice.command(f"destroy {spice.current_plot()}")
            spice.alter(f"iac{k}", 0.0, "acmag")
    print(f"zin_ohm = {largest:.3f}")

    # IOUT pin level with the bench load, at zero input
    spice.alter("iix", 0.0, "dc")
    spice.alter("iiy", 0.0, "dc")
    spice.op()
    print(f"v(iout) = {spice.value('v(iout)'):.4f}")


if __name__ == "__main__":
    main()
