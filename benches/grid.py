"""Trim at 1.8 V and 27 C, then judge the 21 x 21 grid, all in one ngspice session.

Usage: python3 benches/grid.py typ|held|mismatch
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from siaq import error, trim
from siaq.spice import NgSpice
from siaq.testbench import CODE_NODES, corner, deck, nominal_codes

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
MISMATCH_LIMIT_PCT = 5.0


# The grid is swept as one serpentine path, ix up one row and down the next, so
# that every point starts from its neighbour. A nested dc sweep starts each row
# from scratch, which on this circuit means gmin stepping 21 times.
STEPS = np.arange(-10, 11)
PATH_IY = np.repeat(STEPS, 21)
PATH_IX = np.concatenate([STEPS if row % 2 == 0 else STEPS[::-1] for row in range(21)])


def path_sources():
    """Input sources that follow v(path): off at -1 V, grid point k at k volts."""
    lines = ["* serpentine grid path", "vpath path 0 dc -1"]
    for name, node, values in (("bix", "ix", PATH_IX), ("biy", "iy", PATH_IY)):
        points = ["-1,0"] + [f"{index},{value}e-6" for index, value in enumerate(values)]
        lines.append(f"{name} src {node} i=pwl(v(path),")
        lines += ["+ " + ", ".join(points[start:start + 12]) + ("," if start + 12 < len(points) else ")")
                  for start in range(0, len(points), 12)]
    return lines


class Bench:
    def __init__(self, vdd, temp=None, lines=None):
        self.spice = NgSpice()
        # settled at the condition the bench starts in, which is the trim's in most modes
        commands = [f"alter vdd dc = {float(vdd)!r}"]
        if temp is not None:
            commands.append(f"option temp={temp}")
        if lines is None:
            lines = deck("SIAQ trim and grid", extra=path_sources())
        self.spice.load_settled(lines, commands, CODE_NODES)
        self.codes = None
        self.set_conditions(vdd, temp)

    def set_conditions(self, vdd, temp=None):
        self.vdd = vdd
        self.known = {}
        self.spice.alter("vdd", float(vdd), "dc")
        if temp is not None:
            self.spice.command(f"option temp={temp}")
        if self.codes:
            self.set_codes(*self.codes)

    def set_codes(self, gain_code, offset_code):
        for bit in range(4):
            self.spice.alter(f"vg{bit}", float(self.vdd if gain_code >> bit & 1 else 0.0), "dc")
        for bit in range(6):
            self.spice.alter(f"vos{bit}", float(self.vdd if offset_code >> bit & 1 else 0.0), "dc")
        self.codes = (gain_code, offset_code)

    def measure(self, gain_code, offset_code, ix, iy):
        key = (gain_code, offset_code, ix, iy)
        if key in self.known:
            return self.known[key]
        self.set_codes(gain_code, offset_code)
        self.spice.alter("iix", float(ix), "dc")
        if ix == trim.FULL_SCALE and abs(iy) == trim.FULL_SCALE:
            # both gain points in one sweep, so that a code costs one cold start
            self.spice.dc("iiy", trim.FULL_SCALE, -trim.FULL_SCALE, -trim.FULL_SCALE / 10)
            iout = self.spice.vector("i(vmeas)")
            swept = self.spice.vector("i-sweep")
            if abs(swept[0] - trim.FULL_SCALE) > 1e-12 or abs(swept[-1] + trim.FULL_SCALE) > 1e-12:
                raise RuntimeError(f"gain sweep ran from {swept[0]} to {swept[-1]} A")
            self.known[(gain_code, offset_code, ix, trim.FULL_SCALE)] = float(iout[0])
            self.known[(gain_code, offset_code, ix, -trim.FULL_SCALE)] = float(iout[-1])
            return self.known[key]
        self.spice.alter("iiy", float(iy), "dc")
        self.spice.op()
        return self.spice.value("i(vmeas)")

    def grid(self):
        """Error and fit of the grid, and the least and greatest voltage of the IOUT and input pins."""
        self.spice.alter("iix", 0.0, "dc")
        self.spice.alter("iiy", 0.0, "dc")
        self.spice.dc("vpath", 0, len(PATH_IX) - 1, 1)
        ix = PATH_IX * 1e-6
        iy = PATH_IY * 1e-6
        iout = self.spice.vector("i(vmeas)")
        pins = {name: self.spice.vector(f"v({name})") for name in ("iout", "ix", "iy")}
        inputs = np.concatenate([pins["ix"], pins["iy"]])
        levels = {"vout_min_v": pins["iout"].min(), "vout_max_v": pins["iout"].max(),
                  "vin_min_v": inputs.min(), "vin_max_v": inputs.max()}
        path = self.spice.vector("v(path)")
        if path.size != ix.size or np.any(np.abs(path - np.arange(ix.size)) > 1e-9):
            raise RuntimeError(f"grid sweep gave {path.size} points off its path")
        self.spice.alter("vpath", -1.0, "dc")
        return error.multiplication_error(ix, iy, iout), error.fit_gain_offset(ix, iy, iout), levels


def report(result, fit, levels):
    print(f"error_pct = {result.error_pct:.4f}")
    print(f"worst_ix_ua = {result.worst_ix * 1e6:.1f}")
    print(f"worst_iy_ua = {result.worst_iy * 1e6:.1f}")
    print(f"gain_fit = {fit.gain:.5f}")
    print(f"offset_fit_na = {fit.offset * 1e9:.2f}")
    print(f"shape_pct = {error.bilinear_residual_pct(result):.4f}")
    for name, value in levels.items():
        print(f"{name} = {value:.3f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("typ", "held", "mismatch"):
        raise SystemExit("usage: grid.py typ|held|mismatch")
    here = corner()
    nominal = nominal_codes()

    if mode == "held":
        bench = Bench(here.vdd)
        bench.set_codes(*nominal)
        result, fit, levels = bench.grid()
        report(result, fit, levels)
        print(f"gain_error_pct = {abs(fit.gain - 1) * 100:.4f}")
        return

    bench = Bench(TRIM_VDD, TRIM_TEMP)
    found = trim.find_trim(bench.measure, start=nominal)
    bench.set_codes(found.gain_code, found.offset_code)
    if mode == "mismatch":
        bench.set_conditions(here.vdd, here.temp)
    result, fit, levels = bench.grid()
    report(result, fit, levels)
    print(f"gain_code = {found.gain_code}")
    print(f"offset_code = {found.offset_code}")
    if mode == "typ":
        drift = abs(found.gain_code - nominal[0]) + abs(
            trim.code_to_steps(found.offset_code) - trim.code_to_steps(nominal[1]))
        print(f"code_drift = {drift}")
    else:
        print(f"within = {1 if result.error_pct <= MISMATCH_LIMIT_PCT else 0}")


if __name__ == "__main__":
    main()
