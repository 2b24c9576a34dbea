"""Phase margin of every loop of the macro, by Tian's double injection at the break pins.

siaq_top joins each break pair of siaq_body; this bench instantiates siaq_body
itself, with a probe in every break, so it opens the cells' own wiring.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from siaq import loopgain
from siaq.spice import NgSpice
from siaq.testbench import deck

# each squarer sees u = -20, 0 and +20 uA across these points
POINTS = [(0, 0), (10, 10), (-10, -10), (10, -10)]

# loop: (driver pin, load pin) of each break pair, in siaq_body's port order
INPUT_LOOPS = {f"input{k}": (f"bra{k}", f"brb{k}") for k in range(1, 5)}
TRANSLINEAR_LOOPS = {f"translinear{k}": (f"loop{k}", f"bsb{k}") for k in range(1, 5)}
BOOST_LOOPS = {"boost_out": ("boa", "bob"), "boost_dif": ("bda", "bdb"), "boost_source": ("bpa", "bpb")}
SERVO_LOOPS = {"servo": ("sva", "svb")}
REPLICA_LOOPS = {"replica": ("rla", "rlb")}
LOOPS = {**INPUT_LOOPS, **TRANSLINEAR_LOOPS, **BOOST_LOOPS, **SERVO_LOOPS, **REPLICA_LOOPS}

BODY_PINS = ("bra1 brb1 bra2 brb2 bra3 brb3 bra4 brb4 loop1 loop2 loop3 loop4 bsb1 bsb2 bsb3 bsb4 "
             "boa bob bda bdb bpa bpb rla rlb sva svb")
DUT = ("xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 " + BODY_PINS + " siaq_body")


def probes():
    """A voltage probe from the load pin to the driver pin and a current probe into the driver pin."""
    lines = ["* Tian probes"]
    for name, (driver, load) in LOOPS.items():
        if name == "servo":
            lines += [f"vp_{name} {load} servo_link dc 0 ac 0", f"lo_servo servo_link {driver} 1e-12",
                      f"co_servo {load} 0 1e-18"]
        else:
            lines += [f"vp_{name} {load} {driver} dc 0 ac 0"]
        lines += [f"ip_{name} 0 {driver} dc 0 ac 0"]
    return lines


# The servo sets the replica's IB, and with the servo closed the replica loop gain turns
# around below the servo's crossover, since a higher IB both feeds RLA and takes current
# from M3r. The replica loop is therefore read with the servo opened for AC only: a large
# bench inductor in the servo's link and a large capacitor on its steering gate, which
# leave the operating point as it is.
INNER = {"replica": ("lo_servo", "co_servo")}
OPEN = {"lo_servo": (1e-12, 1e6), "co_servo": (1e-18, 1e-3)}


def margin(spice, name):
    driver, load = LOOPS[name]
    sweep = "ac dec 20 1k 10g"
    for element in INNER.get(name, ()):
        spice.alter(element, OPEN[element][1])
    voltage_source, current_source = f"vp_{name}", f"ip_{name}"
    spice.alter(voltage_source, 1, "acmag")
    spice.run(sweep)
    voltage_run = spice.current_plot()
    spice.alter(voltage_source, 0, "acmag")
    spice.alter(current_source, 1, "acmag")
    spice.run(sweep)
    spice.alter(current_source, 0, "acmag")
    for element in INNER.get(name, ()):
        spice.alter(element, OPEN[element][0])

    # ngspice hands real vectors only, so the ratios come over as real and imaginary parts
    spice.command(f"let tv = -{voltage_run}.v({driver})/{voltage_run}.v({load})")
    spice.command(f"let ti = -(1 + i({voltage_source}))/i({voltage_source})")
    for part in ("tv", "ti"):
        spice.command(f"let {part}_re = real({part})")
        spice.command(f"let {part}_im = imag({part})")
    spice.command("let fr = real(frequency)")
    frequency = spice.vector("fr")
    tv = spice.vector("tv_re") + 1j * spice.vector("tv_im")
    ti = spice.vector("ti_re") + 1j * spice.vector("ti_im")

    # Every ac plot holds all node vectors of the extracted core. Kept for all
    # 104 runs they grew a corner's process past 5 GB, and with every core busy
    # the kernel killed it for memory.
    spice.command(f"destroy {spice.current_plot()} {voltage_run}")
    return loopgain.phase_margin(frequency, loopgain.combine(tv, ti))


def main():
    spice = NgSpice()
    spice.load_settled(deck("SIAQ loop gains", DUT, probes()))
    worst = {}
    for ix, iy in POINTS:
        spice.alter("iix", ix * 1e-6, "dc")
        spice.alter("iiy", iy * 1e-6, "dc")
        for name in LOOPS:
            worst[name] = min(worst.get(name, 180.0), margin(spice, name))
    print(f"pm_deg = {min(worst[name] for name in INPUT_LOOPS):.2f}")
    print(f"pm_translinear_deg = {min(worst[name] for name in TRANSLINEAR_LOOPS):.2f}")
    print(f"pm_boost_deg = {min(worst[name] for name in BOOST_LOOPS):.2f}")
    print(f"pm_servo_deg = {min(worst[name] for name in SERVO_LOOPS):.2f}")
    print(f"pm_replica_deg = {min(worst[name] for name in REPLICA_LOOPS):.2f}")


if __name__ == "__main__":
    main()
