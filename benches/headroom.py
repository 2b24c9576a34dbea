"""Least VDS - VDsat over the transistors that must stay saturated, at four input points."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from siaq.headroom import least_margin, transistors
from siaq.spice import NgSpice
from siaq.testbench import HIERARCHY, ROOT, deck

POINTS = [(0, 0), (10, 10), (-10, -10), (10, -10)]

# Switches, dumps and code inverters work in triode or off. The bottom device of the
# squarer's self-cascode reference (Mrb) works in triode by design.
SKIP = (".xbuf_", ".xinv_", ".xsteer", ".xdump", ".xsign_", ".xmrb.")
BATCH = 5


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text += "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    paths = [path for path, _kind in transistors(text, "siaq_top", "xdut")
             if not any(word in path for word in SKIP)]

    spice = NgSpice()
    spice.load_lines(deck("SIAQ headroom", vdd))
    worst = None
    worst_squarer = None
    for ix, iy in POINTS:
        spice.alter("iix", ix * 1e-6, "dc")
        spice.alter("iiy", iy * 1e-6, "dc")
        spice.op()
        values = {}
        for start in range(0, len(paths), BATCH):
            batch = paths[start:start + BATCH]
            names = [f"@{path}[{quantity}]" for path in batch for quantity in ("vds", "vdsat")]
            printed = {}
            for line in spice.command("print " + " ".join(names)):
                name, equals, number = line.partition(" = ")
                if equals:
                    printed[name.strip().lower()] = abs(float(number))
            for path in batch:
                vds = printed.get(f"@{path}[vds]")
                vdsat = printed.get(f"@{path}[vdsat]")
                if vds is None or vdsat is None:
                    raise RuntimeError(f"ngspice printed no vds or vdsat for {path}")
                values[path] = (vds, vdsat)
        margin, path = least_margin(values)
        if worst is None or margin < worst[0]:
            worst = (margin, path, ix, iy)
        margin, path = least_margin({key: value for key, value in values.items() if ".xsq" in key})
        if worst_squarer is None or margin < worst_squarer[0]:
            worst_squarer = (margin, path, ix, iy)

    margin, path, ix, iy = worst
    print(f"headroom_mv = {margin * 1000:.1f}")
    print(f"# worst device {path} at ix = {ix} uA, iy = {iy} uA")
    margin, path, ix, iy = worst_squarer
    print(f"# worst squarer device {path}, {margin * 1000:.1f} mV at ix = {ix} uA, iy = {iy} uA")


if __name__ == "__main__":
    main()
