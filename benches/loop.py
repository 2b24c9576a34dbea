"""Phase margin of every squarer loop, by Tian's double injection at the break pins.

Each squarer has two loops: the input loop (amplifier output BRA to cascode gate BRB)
and the translinear loop (loop node LOOP to the loop-sink gate BSB). The output mirror
has two more, the boosters of its nfet cascodes. The deck wires the blocks as siaq_top
does, with a probe in every break.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from siaq import loopgain
from siaq.spice import NgSpice
from siaq.testbench import ROOT, stimulus

# each squarer sees u = -20, 0 and +20 uA across these points
POINTS = [(0, 0), (10, 10), (-10, -10), (10, -10)]

WIRING = """.subckt siaq_top_open VDD VSS IBIAS IX IY IOUT G0 G1 G2 G3 OS0 OS1 OS2 OS3 OS4 OS5
+ BRA1 BRB1 BRA2 BRB2 BRA3 BRB3 BRA4 BRB4 LOOP1 LOOP2 LOOP3 LOOP4 BSB1 BSB2 BSB3 BSB4
+ BOA BOB BDA BDB
Xbias VDD VSS IBIAS PBIAS VCP VCPO VCNO IX IY S1 S2
+ IF1 IF2 IF3 IF4 LOOP1 LOOP2 LOOP3 LOOP4 IGAIN IOFS siaq_bias
Xsplit VDD VSS IX IY S1 S2 S3 S4 VCP VCNO siaq_splitter
Xcore VDD VSS S1 S2 S3 S4 LOOP1 LOOP2 LOOP3 LOOP4 IF1 IF2 IF3 IF4 PB VCB PBIAS
+ IOUT SUMP SUMN VCPO VCNO VCP BRA1 BRB1 BRA2 BRB2 BRA3 BRB3 BRA4 BRB4 BSB1 BSB2 BSB3 BSB4
+ BOA BOB BDA BDB siaq_core
Xgain VDD VSS IGAIN G0 G1 G2 G3 PB VCB siaq_gain_dac
Xofs VDD VSS IOFS OS0 OS1 OS2 OS3 OS4 OS5 SUMP SUMN siaq_offset_dac
.ends siaq_top_open
"""


def probes():
    lines = ["* Tian probes, vi from the load side to the driver side, ii into the driver side"]
    for k in range(1, 5):
        lines += [f"via{k} bb{k} ba{k} dc 0 ac 0", f"iia{k} 0 ba{k} dc 0 ac 0",
                  f"vis{k} sb{k} lp{k} dc 0 ac 0", f"iis{k} 0 lp{k} dc 0 ac 0"]
    lines += ["vio bob boa dc 0 ac 0", "iio 0 boa dc 0 ac 0", "vid bdb bda dc 0 ac 0", "iid 0 bda dc 0 ac 0"]
    return lines


def build(vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = ["* SIAQ squarer loop gains", f".include {header}", f".include {netlist}"]
    lines += (ROOT / "cells/siaq_core.spice").read_text().splitlines()
    lines += WIRING.splitlines()
    body = stimulus(vdd)
    pins = " ".join([f"ba{k} bb{k}" for k in range(1, 5)] + [f"lp{k}" for k in range(1, 5)]
                    + [f"sb{k}" for k in range(1, 5)] + ["boa bob bda bdb"])
    body = [line.replace("siaq_top", f"{pins} siaq_top_open") if line.startswith("xdut") else line
            for line in body]
    lines += body + probes() + [".end"]
    return lines


def margin(spice, voltage_source, current_source):
    driver, load = PROBES[voltage_source]
    spice.alter(voltage_source, 1, "acmag")
    spice.run("ac dec 20 1k 10g")
    voltage_run = spice.current_plot()
    spice.alter(voltage_source, 0, "acmag")
    spice.alter(current_source, 1, "acmag")
    spice.run("ac dec 20 1k 10g")
    spice.alter(current_source, 0, "acmag")

    # ngspice hands real vectors only, so the ratios come over as real and imaginary parts
    spice.command(f"let tv = -{voltage_run}.v({driver})/{voltage_run}.v({load})")
    spice.command(f"let ti = -(1 + i({voltage_source}))/i({voltage_source})")
    for name in ("tv", "ti"):
        spice.command(f"let {name}_re = real({name})")
        spice.command(f"let {name}_im = imag({name})")
    spice.command("let fr = real(frequency)")
    frequency = spice.vector("fr")
    tv = spice.vector("tv_re") + 1j * spice.vector("tv_im")
    ti = spice.vector("ti_re") + 1j * spice.vector("ti_im")
    return loopgain.phase_margin(frequency, loopgain.combine(tv, ti))


# probe source: (driver node, load node)
PROBES = {"vio": ("boa", "bob"), "vid": ("bda", "bdb")}
for _k in range(1, 5):
    PROBES[f"via{_k}"] = (f"ba{_k}", f"bb{_k}")
    PROBES[f"vis{_k}"] = (f"lp{_k}", f"sb{_k}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice = NgSpice()
    spice.load_lines(build(vdd))
    input_margin = []
    loop_margin = []
    boost_margin = []
    for ix, iy in POINTS:
        spice.alter("iix", ix * 1e-6, "dc")
        spice.alter("iiy", iy * 1e-6, "dc")
        for k in range(1, 5):
            input_margin.append(margin(spice, f"via{k}", f"iia{k}"))
            loop_margin.append(margin(spice, f"vis{k}", f"iis{k}"))
        boost_margin.append(margin(spice, "vio", "iio"))
        boost_margin.append(margin(spice, "vid", "iid"))
    print(f"pm_deg = {min(input_margin):.2f}")
    print(f"pm_translinear_deg = {min(loop_margin):.2f}")
    print(f"pm_boost_deg = {min(boost_margin):.2f}")


if __name__ == "__main__":
    main()
