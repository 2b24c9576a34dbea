#!/usr/bin/env python3
"""Mismatch budget of SIAQ: every transistor's sigma at IOUT, from its own sensitivity.

Each device's drain current error is gm * sigma(VT), with sigma(VT) from the Pelgrom
constants of `make pelgrom` and the device's own area. A small current injected from
its drain to its source gives the sensitivity of IOUT to that error at three input
points: zero (offset), ix = 10 uA and iy = 10 uA (the linear feedthrough left once
offset is trimmed). Devices are summed in quadrature by group, at tt, 1.8 V and 27 C.
"""

import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siaq.netlist import flatten
from siaq.spice import NgSpice
from siaq.testbench import DUT, HIERARCHY, deck, local_environment

OUT = ROOT / "build" / "budget"

# A_VT of a pair (mV um) from make pelgrom; one device carries A / sqrt(2)
PAIR_AVT_MV_UM = {"nfet_01v8": 5.0, "nfet_01v8_lvt": 7.3, "pfet_01v8": 8.3, "pfet_01v8_lvt": 14.2}

# switches and code inverters are off or in triode; their mismatch does not reach IOUT
SKIP = (".xbuf_", ".xinv_", ".xsteer", ".xdump", ".xsign_")
INJECTION = 100e-9
POINTS = {"offset": (0.0, 0.0), "ix": (10e-6, 0.0), "iy": (0.0, 10e-6)}

# libngspice holds one circuit a process, so the devices are shared out among processes
WORKERS = 4


def group(path):
    """Group name of a device: its block and its name with unit and squarer numbers folded."""
    parts = path.split(".")[2:-1]
    block = ".".join(part for part in parts[:-1] if part not in ("xbody",))
    block = re.sub(r"xsq\d", "xsq#", block)
    name = re.sub(r"(\d)[a-d](k?)$", r"\1\2", parts[-1])
    return f"{block}.{re.sub(r'[0-9]+', '#', name)}"


def devices_of_macro():
    text = Path(OUT / "cells.spice").read_text() + "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    nodes = DUT.split()[1:-1]
    return [device for device in flatten(text, "siaq_top", "xdut", nodes)
            if not any(word in device.path for word in SKIP)]


def measure(share):
    """gm and the IOUT sensitivities of one share of the devices, in a process of its own."""
    local_environment(OUT, "tt", 27, 1.8)
    devices = devices_of_macro()
    chosen = [(index, device) for index, device in enumerate(devices) if index % WORKERS == share]
    probes = [f"iinj{index} {device.drain} {device.source} dc 0" for index, device in chosen]
    spice = NgSpice()
    spice.load_lines(deck("SIAQ mismatch budget", extra=probes))
    gm, sensitivity = {}, {}
    for point, (ix, iy) in POINTS.items():
        spice.alter("iix", ix, "dc")
        spice.alter("iiy", iy, "dc")
        spice.op()
        base = spice.value("i(vmeas)")
        if point == "offset":
            for _index, device in chosen:
                line = spice.command(f"print @{device.path}[gm]")[-1]
                gm[device.path] = abs(float(line.split("=")[1]))
        for index, device in chosen:
            spice.alter(f"iinj{index}", INJECTION, "dc")
            spice.op()
            sensitivity[(device.path, point)] = (spice.value("i(vmeas)") - base) / INJECTION
            spice.alter(f"iinj{index}", 0.0, "dc")
            spice.command("destroy all")
    return gm, sensitivity


def main():
    local_environment(OUT, "tt", 27, 1.8)
    devices = devices_of_macro()
    gm, sensitivity = {}, {}
    with ProcessPoolExecutor(WORKERS) as pool:
        for share_gm, share_sensitivity in pool.map(measure, range(WORKERS)):
            gm.update(share_gm)
            sensitivity.update(share_sensitivity)

    groups = {}
    for device in devices:
        sigma_vt = PAIR_AVT_MV_UM[device.kind] * 1e-3 / math.sqrt(2 * device.width * device.length)
        sigma_id = gm[device.path] * sigma_vt
        offset = sensitivity[(device.path, "offset")]
        terms = (offset * sigma_id,
                 (sensitivity[(device.path, "ix")] - offset) * sigma_id,
                 (sensitivity[(device.path, "iy")] - offset) * sigma_id)
        entry = groups.setdefault(group(device.path), [0, 0.0, 0.0, 0.0])
        entry[0] += 1
        for position, term in enumerate(terms, start=1):
            entry[position] += term * term

    rows = sorted(groups.items(), key=lambda item: -item[1][1])
    lines = ["group devices offset_na ix_feedthrough_na iy_feedthrough_na"]
    totals = [0.0, 0.0, 0.0]
    for name, (count, *squares) in rows:
        lines.append(f"{name} {count} " + " ".join(f"{math.sqrt(value) * 1e9:.1f}" for value in squares))
        totals = [total + value for total, value in zip(totals, squares)]
    lines.append(f"total {len(devices)} " + " ".join(f"{math.sqrt(value) * 1e9:.1f}" for value in totals))
    (OUT / "budget.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
