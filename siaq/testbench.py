"""Top-level decks for the command benches, around the one hand-written testbench."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "testbench.spice"
CODES = ROOT / "benches" / "trim_codes.spice"
# siaq_core comes with the sign-off netlist, extracted from its layout
HIERARCHY = ["cells/siaq_body.spice", "cells/siaq_top.spice"]
CELLS = ["siaq_bias", "siaq_splitter", "siaq_core", "siaq_squarer", "siaq_gain_servo", "siaq_outmirror", "siaq_gain_dac",
         "siaq_offset_dac"]

DUT = "xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top"
GAIN_BITS = 4
OFFSET_BITS = 6

# Nodes that follow the code pins get no nodeset: a nodeset at the other rail from
# a changed code bit throws the first Newton pass back on gmin stepping.
CODE_NODES = re.compile(r"^(g|os)\d$|(^|\.)(xgain|xofs)\.")


class BenchError(RuntimeError):
    """The bench's environment or its code file is missing or malformed."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


def corner():
    """The corner that signoff runs this bench at."""
    try:
        return Corner(os.environ.get("SIGNOFF_CORNER", ""), float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def code_parameters(gain_code, offset_code):
    """The .param values of the code pins, one bit a pin."""
    if not 0 <= gain_code < 1 << GAIN_BITS or not 0 <= offset_code < 1 << OFFSET_BITS:
        raise BenchError(f"codes out of range: G = {gain_code}, OS = {offset_code}")
    bits = {f"g{bit}": gain_code >> bit & 1 for bit in range(GAIN_BITS)}
    bits.update({f"os{bit}": offset_code >> bit & 1 for bit in range(OFFSET_BITS)})
    return bits


def write_codes(gain_code, offset_code, path=CODES, source="the schematic"):
    bits = code_parameters(gain_code, offset_code)
    lines = [
        f"* SIAQ nominal trim codes, found at tt, 1.8 V and 27 C on {source}",
        "* written by benches/make_trim.py (make trim), do not edit",
        f".param gain_code={gain_code} offset_code={offset_code}",
        ".param " + " ".join(f"{name}={value}" for name, value in bits.items()),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def nominal_codes(path=CODES):
    """Gain and offset codes from the generated code file, checked against its bit parameters."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no trim code file, run make trim")
    values = dict(re.findall(r"\b(\w+)=(\d+)\b", path.read_text()))
    try:
        gain_code, offset_code = int(values["gain_code"]), int(values["offset_code"])
    except KeyError as missing:
        raise BenchError(f"{path}: no {missing.args[0]}") from None
    expected = code_parameters(gain_code, offset_code)
    found = {name: int(values.get(name, -1)) for name in expected}
    if found != expected:
        raise BenchError(f"{path}: bit parameters {found} do not match G = {gain_code}, OS = {offset_code}")
    return gain_code, offset_code


def deck(title, dut=DUT, extra=(), cells=True):
    """Lines of a top-level deck around the sign-off header and netlist.

    With cells=False the deck takes the header alone, for a dut that is no cell of the macro.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or (cells and not netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by signoff")
    lines = [f"* {title}", f".include {header}"]
    if cells:
        lines.append(f".include {netlist}")
        for name in HIERARCHY:
            lines += (ROOT / name).read_text().splitlines()
    lines += [f".include {CODES}", f".include {TESTBENCH}", dut, *extra]
    lines += [".options reltol=1e-5 abstol=1e-14", ".end"]
    return lines


def local_environment(folder, process="tt", temp=27, vdd=1.8, sources=None):
    """Header and netlist for runs outside signoff, with the same kit library.

    Sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP, so the
    benches' deck builders serve both.
    """
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"kit model library not found: {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {process}\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = folder / "cells.spice"
    if sources is None:
        sources = [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    netlist.write_text("\n".join(Path(source).read_text() for source in sources))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_CORNER=process, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
