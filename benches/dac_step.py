"""Offset step and range at IOUT and the gain step of every gain code, at the corner's condition."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import grid
from siaq import trim
from siaq.testbench import corner, nominal_codes


def main():
    here = corner()
    gain_code = nominal_codes()[0]
    bench = grid.Bench(here.vdd)

    # offset code, OS[5] the sign, gain code at its nominal value, zero input
    def iout(offset_code):
        return bench.measure(gain_code, offset_code, 0.0, 0.0)

    base = iout(0)
    up1 = iout(1) - base
    down1 = base - iout(33)
    up31 = iout(31) - base
    down31 = base - iout(63)
    print(f"offset_step_na = {1e9 * (up1 + down1) / 2:.4f}")
    print(f"offset_range_ua = {1e6 * min(up31, down31):.5f}")

    # gain of every code from IOUT(10, 10) - IOUT(10, -10), offset code at zero
    gains = [trim.measured_gain(bench.measure, code) for code in range(trim.GAIN_CODES)]
    steps = [100 * (gains[code] - gains[code + 1]) / gains[code] for code in range(trim.GAIN_CODES - 1)]
    print(f"gain_step_min_pct = {min(steps):.5f}")
    print(f"gain_step_max_pct = {max(steps):.5f}")


if __name__ == "__main__":
    main()
