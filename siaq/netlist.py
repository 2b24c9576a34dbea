"""Subcircuit parsing and flattening of the project's SPICE netlists."""

import re
from dataclasses import dataclass

KIT = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_\w+)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


def definitions(text):
    """Map each subcircuit name to (its port names, its instance lines), continuation lines joined."""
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
            result[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and keyword.startswith("x"):
            result[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return result


def subcircuits(text):
    """Map each subcircuit name to its instance lines."""
    return {name: instances for name, (_ports, instances) in definitions(text).items()}


def flatten(text, top, prefix, nodes=None):
    """Every kit transistor below subcircuit `top`, instantiated as `prefix`, as ngspice names it.

    nodes gives the deck's nets on the ports of `top`; without it they keep the port names.
    Inner nets are named by their path, as ngspice does (xdut.xbody.s1).
    """
    library = definitions(text)
    if top.lower() not in library:
        raise NetlistError(f"no subcircuit {top}")
    ports = library[top.lower()][0]
    nodes = [node.lower() for node in nodes] if nodes else ports
    if len(nodes) != len(ports):
        raise NetlistError(f"{top} has {len(ports)} ports, {len(nodes)} nodes given")
    found = []

    def walk(name, path, mapping):
        for words in library[name][1]:
            instance = words[0].lower()
            model = next((word for word in words[1:] if "=" not in word and
                          (word.lower() in library or KIT.match(word))), None)
            if model is None:
                raise NetlistError(f"instance {instance} in {name} has no known subcircuit or device")
            position = words.index(model)
            nets = [mapping.get(net.lower(), f"{path}.{net.lower()}") for net in words[1:position]]
            match = DEVICE.match(model)
            if KIT.match(model) and not match:
                continue
            if match:
                kind = match.group(1).lower()
                values = dict(word.lower().split("=", 1) for word in words[position + 1:] if "=" in word)
                found.append(Transistor(f"m.{path}.{instance}.msky130_fd_pr__{kind}", kind,
                                        nets[0], nets[1], nets[2],
                                        float(values.get("w", "nan")), float(values.get("l", "nan"))))
            else:
                inner_ports = library[model.lower()][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"instance {instance} in {name} has {len(nets)} nets for "
                                       f"{len(inner_ports)} ports of {model}")
                walk(model.lower(), f"{path}.{instance}", dict(zip(inner_ports, nets)))

    walk(top.lower(), prefix.lower(), {port: node for port, node in zip(ports, nodes)})
    return found
