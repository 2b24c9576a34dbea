"""Least VDS - VDsat over the transistors that must stay saturated, at five input points."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from siaq.headroom import least_margin, saturated
from siaq.spice import NgSpice
from siaq.testbench import CODE_NODES, HIERARCHY, ROOT, corner, deck, nominal_codes

# (10, -10) and (-10, 10) put full and least current on opposite splitter copies
POINTS = [(0, 0), (10, 10), (-10, -10), (10, -10), (-10, 10)]

# every DAC bit set, so each trim unit and switch carries current
FULL_CODES = (15, 63)

# Switches, dumps and code inverters work in triode or off by design. The bottom devices
# of self-cascodes are found by their wiring, so they are left out of an extracted core too.
SKIP = (".xbuf_", ".xinv_", ".xsteer", ".xdump", ".xsign_")
BATCH = 5
TARGET = 0.05


def set_codes(spice, vdd, gain_code, offset_code):
    for bit in range(4):
        spice.alter(f"vg{bit}", float(vdd if gain_code >> bit & 1 else 0.0), "dc")
    for bit in range(6):
        spice.alter(f"vos{bit}", float(vdd if offset_code >> bit & 1 else 0.0), "dc")


def margins(spice, paths):
    """VDS and VDsat of every device, as magnitudes."""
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
    return values


def block(path):
    """Block of a device path, e.g. xsplit or xcore.xsq2."""
    parts = path.split(".")[2:-2]
    return ".".join(part for part in parts if part != "xbody") or "top"


def main():
    vdd = corner().vdd
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text += "\n".join((ROOT / name).read_text() for name in HIERARCHY)
    paths = [path for path in saturated(text, "siaq_top", "xdut") if not any(word in path for word in SKIP)]

    spice = NgSpice()
    spice.load_settled(deck("SIAQ headroom"), skip=CODE_NODES)
    worst = None
    short = {}
    least = {}
    for codes in (nominal_codes(), FULL_CODES):
        set_codes(spice, vdd, *codes)
        for ix, iy in POINTS:
            spice.alter("iix", ix * 1e-6, "dc")
            spice.alter("iiy", iy * 1e-6, "dc")
            spice.op()
            values = margins(spice, paths)
            margin, path = least_margin(values)
            if worst is None or margin < worst[0]:
                worst = (margin, path, ix, iy, codes)
            for device, (vds, vdsat) in values.items():
                name = block(device)
                if name not in least or vds - vdsat < least[name][0]:
                    least[name] = (vds - vdsat, device, ix, iy, codes)
                if vds - vdsat < min(TARGET, short.get(device, TARGET)):
                    short[device] = vds - vdsat

    margin, path, ix, iy, codes = worst
    print(f"headroom_mv = {margin * 1000:.1f}")
    print(f"# worst device {path} at ix = {ix} uA, iy = {iy} uA, G = {codes[0]}, OS = {codes[1]}")
    for name in sorted(least):
        value, device, ix, iy, codes = least[name]
        print(f"# least in {name}: {value * 1000:.1f} mV, {device.split('.')[-2]} at ({ix}, {iy}) uA, "
              f"G = {codes[0]}, OS = {codes[1]}")
    for device in sorted(short, key=short.get):
        print(f"# under {TARGET * 1000:.0f} mV: {device} {short[device] * 1000:.1f}")


if __name__ == "__main__":
    main()
