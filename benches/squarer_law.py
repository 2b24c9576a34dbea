#!/usr/bin/env python3
"""Law coefficient of the matched translinear loop over inversion level and corner."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "law"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
IB = 12.5e-6
LENGTH = 3.0
WIDTHS = [float(w) for w in os.environ.get("LAW_WIDTHS", "1.2 1.5 2.25 3 4.5 6 9.75 12 18").split()]

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}

# node levels of the squarer at zero input
V_GROUND_SIDE = 0.25
V_LOOP = 0.9
V_RETURN = 0.6
V_OUT = 0.9


def device(name, drain, gate, source, width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} 0 {NFET} w={width:g} l={LENGTH:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def loop(index, width):
    """One matched loop whose Ia - Ib = u is closed by an ideal high-gain sink at X."""
    k = index
    return [
        f"* level {k}, W = {width} um",
        f"vs{k} s{k} 0 dc {V_GROUND_SIDE}",
        f"ib1_{k} 0 g1_{k} dc {IB}",
        f"ib2_{k} 0 g2_{k} dc {IB}",
        device(f"m1_{k}", f"g1_{k}", f"g1_{k}", f"s{k}", width),
        device(f"m2_{k}", f"g2_{k}", f"g2_{k}", f"x{k}", width),
        device(f"m3_{k}", f"d3_{k}", f"g1_{k}", f"x{k}", width),
        device(f"m4_{k}", f"d4_{k}", f"g2_{k}", f"s{k}", width),
        device(f"m3o_{k}", f"do_{k}", f"g1_{k}", f"x{k}", width),
        f"vd3_{k} d3_{k} 0 dc {V_LOOP}",
        f"vd4_{k} d4_{k} 0 dc {V_RETURN}",
        f"vdo_{k} do_{k} 0 dc {V_OUT}",
        f"fu{k} 0 e{k} vu 1",
        f"be{k} 0 e{k} i=i(vd3_{k}) - i(vd4_{k})",
        f"re{k} e{k} 0 1meg",
        f"gx{k} x{k} 0 e{k} 0 1",
    ]


def build(corner):
    process, temp = CORNERS[corner]
    lines = [f"* SIAQ squarer law at {corner}", f".lib {LIBRARY} {process}", f".temp {temp}",
             ".options reltol=1e-6 abstol=1e-15"]
    lines += ["* one input, copied into every loop", "iu 0 u dc 0", "vu u 0 dc 0"]
    for index, width in enumerate(WIDTHS):
        lines += loop(index, width)
    outputs = " ".join(f"i(vdo_{k})" for k in range(len(WIDTHS)))
    overdrive = " ".join(f"v(g1_{k})-v(s{k}) @m.xm1_{k}.m{NFET}[vth]" for k in range(len(WIDTHS)))
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"print {overdrive}",
        "dc iu -20u 20u 1u",
        f"wrdata {FOLDER / corner}.txt {outputs}",
        ".endc",
        ".end",
    ]
    return lines


def run(corner):
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / f"law_{corner}.sp"
    path.write_text("\n".join(build(corner)) + "\n")
    table = FOLDER / f"{corner}.txt"
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed at {corner}: {result.stderr[-400:]}")
    return parse(result.stdout, table.read_text(), corner)


def parse(text, table, corner):
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            values.setdefault(name.strip().lower(), []).append(float(value.split()[0]))
        except ValueError:
            continue
    count = len(WIDTHS)
    overdrive = []
    for k in range(count):
        gate = values.get(f"v(g1_{k})-v(s{k})")
        threshold = values.get(f"@m.xm1_{k}.m{NFET.lower()}[vth]")
        if not gate or not threshold:
            raise RuntimeError(f"no operating point for level {k} at {corner}")
        overdrive.append(gate[0] - threshold[0])
    data = np.loadtxt(table.splitlines(), ndmin=2)
    if data.shape != (41, 2 * count):
        raise RuntimeError(f"truncated input sweep at {corner}: {data.shape}")
    inputs = data[:, 0]
    outputs = -data[:, 1::2].T
    return np.array(overdrive), inputs, outputs


def coefficient(inputs, output, u):
    """c = (O(+u) + O(-u) - 2 O(0)) O(0) / u^2, 0.125 for the square law."""
    at = {round(x * 1e6): y for x, y in zip(inputs, output)}
    zero = at[0]
    return (at[u] + at[-u] - 2 * zero) * zero / (u * 1e-6) ** 2


def shape(inputs, output):
    """Largest residual of the multiplier grid after a bilinear fit, in %FS of 10 uA."""
    at = {round(x * 1e6): y for x, y in zip(inputs, output)}
    grid = np.arange(-10, 11)
    ix, iy = np.meshgrid(grid, grid, indexing="ij")
    ix = ix.ravel()
    iy = iy.ravel()
    surface = np.array([2.5 * (at[a + b] + at[-(a + b)] - at[a - b] - at[-(a - b)])
                        for a, b in zip(ix, iy)])
    basis = np.column_stack([np.ones_like(ix), ix, iy, ix * iy]).astype(float)
    fit, *_ = np.linalg.lstsq(basis, surface, rcond=None)
    return 100 * np.max(np.abs(surface - basis @ fit)) / 10e-6


def main():
    global LENGTH
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, default=LENGTH, help="loop device length in um")
    LENGTH = parser.parse_args().length
    corners = list(CORNERS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(run, corners)))

    print(f"loop devices nfet_01v8_lvt L = {LENGTH:g} um, IB = {IB * 1e6:g} uA")
    print(f"{'W':>5} {'Vov_tt':>7} {'corner':>8} {'Vov':>6} {'I0/IB':>7} "
          f"{'c(10)':>7} {'c(20)':>7} {'c20/tt':>7} {'shape':>6}")
    for k, width in enumerate(WIDTHS):
        typical = None
        for corner in corners:
            overdrive, inputs, outputs = results[corner]
            output = outputs[k]
            zero = output[list(np.round(inputs * 1e6)).index(0)]
            c10 = coefficient(inputs, output, 10)
            c20 = coefficient(inputs, output, 20)
            if typical is None:
                typical = c20
            print(f"{width:5.2f} {results['tt'][0][k]:7.3f} {corner:>8} {overdrive[k]:6.3f} "
                  f"{zero / IB:7.4f} {c10:7.4f} {c20:7.4f} {100 * (c20 / typical - 1):+6.1f}% "
                  f"{shape(inputs, output):6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
