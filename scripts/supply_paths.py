#!/usr/bin/env python3
"""Supply current of SIAQ path by path, at tt, 1.8 V, 27 C and ix = iy = 10 uA.

Every current that leaves VDD does so through a transistor whose drain or source is
on VDD, or through a poly resistor into a transistor's source. Each is read from the
operating point and summed by group, and the sum is checked against the supply's own
current.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siaq.netlist import definitions, flatten
from siaq.spice import NgSpice
from siaq.testbench import DUT, HIERARCHY, deck, local_environment

OUT = ROOT / "build" / "supply"
SUPPLY = "vddm"
# the sum of the paths must agree with the supply current to this share
AGREEMENT = 0.01


def resistor_nodes(text):
    """Local nets that a kit resistor joins to VDD, with the subcircuit they are in."""
    nodes = set()
    for name, (_ports, instances) in definitions(text).items():
        for words in instances:
            if any("res_" in word.lower() for word in words) and "vdd" in (words[1].lower(), words[2].lower()):
                other = words[2] if words[1].lower() == "vdd" else words[1]
                nodes.add((name, other.lower()))
    return nodes


def group(path):
    parts = path.split(".")[2:-1]
    block = ".".join(part for part in parts[:-1] if part != "xbody")
    block = re.sub(r"xsq\d", "xsq#", block)
    name = re.sub(r"(\d)[a-d](k?)$", r"\1\2", parts[-1])
    return f"{block}.{re.sub(r'[0-9]+', '#', name)}"


def main():
    local_environment(OUT, "tt", 27, 1.8)
    text = (OUT / "cells.spice").read_text() + "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    devices = flatten(text, "siaq_top", "xdut", DUT.split()[1:-1])
    fed = {node for _cell, node in resistor_nodes(text)}
    spice = NgSpice()
    spice.load_lines(deck("SIAQ supply paths"))
    spice.alter("iix", 10e-6, "dc")
    spice.alter("iiy", 10e-6, "dc")
    spice.op()
    total = abs(spice.value("i(vidd)"))

    paths = defaultdict(float)
    for device in devices:
        on_supply = SUPPLY in (device.drain, device.source)
        behind_resistor = device.source.split(".")[-1] in fed and device.source != SUPPLY
        if on_supply or behind_resistor:
            line = spice.command(f"print @{device.path}[id]")[-1]
            paths[group(device.path)] += abs(float(line.split("=")[1]))

    counted = sum(paths.values())
    print("group current_ua")
    for name, current in sorted(paths.items(), key=lambda item: -item[1]):
        print(f"{name} {current * 1e6:.1f}")

    blocks = defaultdict(float)
    for name, current in paths.items():
        blocks[name.rsplit(".", 1)[0]] += current
    print()
    print("block current_ua")
    for name, current in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"{name} {current * 1e6:.1f}")
    print()
    print(f"sum_of_paths {counted * 1e6:.1f}")
    print(f"supply {total * 1e6:.1f}")
    if abs(counted - total) > AGREEMENT * total:
        raise SystemExit(f"the paths sum to {counted * 1e6:.1f} uA, the supply carries {total * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
