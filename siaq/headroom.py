"""Saturation margin (VDS - VDsat) of the transistors in a netlist."""

import re

KIT = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_\w+)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """Map each subcircuit name to its instance lines, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)

    result = {}
    current = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1].lower()
            result[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and keyword.startswith("x"):
            result[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return result


def transistors(text, top, prefix):
    """Paths of every kit transistor below subcircuit `top`, as ngspice names them.

    Returns (path, device type) pairs, e.g. ("m.xdut.xcore.xsq1.xm3.msky130_fd_pr__nfet_01v8_lvt",
    "nfet_01v8_lvt"), for an instance of `top` named `prefix` (e.g. "xdut").
    """
    library = subcircuits(text)
    if top.lower() not in library:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(name, path):
        for words in library[name]:
            instance = words[0].lower()
            model = next((word for word in words[1:] if "=" not in word and
                          (word.lower() in library or KIT.match(word))), None)
            if model is None:
                raise NetlistError(f"instance {instance} in {name} has no known subcircuit or device")
            match = DEVICE.match(model)
            if KIT.match(model) and not match:
                continue
            # a layout's dummies have drain and source on one net and never conduct
            pins = [word.lower() for word in words[1:] if "=" not in word]
            if match and len(pins) > 3 and pins[0] == pins[2]:
                continue
            if match:
                kind = match.group(1).lower()
                found.append((f"m.{path}.{instance}.msky130_fd_pr__{kind}", kind))
            else:
                walk(model.lower(), f"{path}.{instance}")

    walk(top.lower(), prefix.lower())
    return found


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
