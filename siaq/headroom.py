"""Saturation margin (VDS - VDsat) of the transistors in a netlist."""

from .netlist import NetlistError, flatten, subcircuits  # noqa: F401


def transistors(text, top, prefix):
    """Paths of every kit transistor below subcircuit `top`, as ngspice names them.

    Returns (path, device type) pairs, e.g. ("m.xdut.xcore.xsq1.xm3.msky130_fd_pr__nfet_01v8_lvt",
    "nfet_01v8_lvt"), for an instance of `top` named `prefix` (e.g. "xdut").
    """
    # a layout's dummies have drain and source on one net and never conduct
    return [(device.path, device.kind) for device in flatten(text, top, prefix) if device.drain != device.source]


def saturated(text, top, prefix):
    """Paths of the transistors below `top` that must stay saturated.

    Left out: a layout's dummies (drain and source on one net), and the bottom device
    of a self-cascode, which works in triode by design. That one is found by its
    wiring: another device with the same gate has its source on this one's drain.
    """
    devices = [device for device in flatten(text, top, prefix) if device.drain != device.source]
    bottoms = {device.path for device in devices
               if any(other.gate == device.gate and other.source == device.drain for other in devices)}
    return [device.path for device in devices if device.path not in bottoms]


def least_margin(values, skip=()):
    """Smallest VDS - VDsat over the devices, leaving out paths that contain any of `skip`.

    values maps a path to (vds, vdsat), both as magnitudes. Returns (margin, path).
    """
    judged = {path: pair for path, pair in values.items() if not any(word in path for word in skip)}
    if not judged:
        raise NetlistError("no device left to judge")
    worst = min(judged, key=lambda path: judged[path][0] - judged[path][1])
    vds, vdsat = judged[worst]
    return vds - vdsat, worst
