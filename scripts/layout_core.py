#!/usr/bin/env python3
"""Draws siaq_core from its netlist in SKY130 and writes build/gds/siaq_core.gds."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "siaq_core"

# kit layers, (number, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

MOS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# drawing rules in nm, with margin over the kit's minima
GRID = 5
SD = 290
GATE_END = 150
PAD_GAP = 300
PAD = 500
UNIT_GAP = 700
GROUP_GAP = 1500
STRAP = 260
RING = 500
RING_GAP = 800
MIN_UNIT_W = 420
# A matched device is split in two only where each half stays 2 um wide. Narrower halves
# moved the gain code of the extracted core by four steps, from the models' narrow-width terms.
MIN_SPLIT_W = 2000
MAX_UNIT_W = 20000
TRACK = 300
TRACK_PITCH = 800
CHANNEL_GAP = 1000
ROW_GAP = 1500
TRUNK = 400
TRUNK_PITCH = 1000
CAP_GAP = 3000
CAP_MARGIN = 300
CAP_LANDING = 2000


def snap(value):
    return int(round(value / GRID)) * GRID


# netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def micron_to_nm(text, what):
    value = spice_number(text)
    if value < 1e-3:
        value *= 1e6
    size = round(value * 1000)
    if abs(size - value * 1000) > 0.01 or size % GRID:
        raise SystemExit(f"{what} = {text} is not on the {GRID} nm grid")
    return size


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        cards = []
        for raw in path.read_text().splitlines():
            line = re.split(r"[;$]", raw)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            line = re.sub(r"\s*=\s*", "=", line.strip())
            if line.startswith("+") and cards:
                cards[-1] += " " + line[1:].strip()
            else:
                cards.append(line)
        current = None
        for card in cards:
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"name": words[1], "ports": [w for w in words[2:] if "=" not in w], "elements": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current["elements"].append(words)
    return subcircuits


@dataclass
class Device:
    name: str
    cell: str
    local: str
    model: str
    w: int
    l: int
    nets: dict
    group: tuple = ()


def flatten(subcircuits, top):
    devices = []
    uses = defaultdict(int)

    def walk(key, nets, path, cell):
        definition = subcircuits[key]
        local = dict(zip((port.lower() for port in definition["ports"]), nets))

        def net(name):
            return local.get(name.lower(), f"{path}{name.lower()}")

        for words in definition["elements"]:
            element = words[0]
            where = f"{path}{element.lower()}"
            if element[0] not in "xX":
                raise SystemExit(f"{where}: only kit devices and subcircuits can be drawn")
            pins = [word for word in words[1:] if "=" not in word]
            values = {k.lower(): v for k, v in (word.split("=", 1) for word in words[1:] if "=" in word)}
            model, pins = pins[-1].lower(), [net(pin) for pin in pins[:-1]]
            if model in subcircuits:
                if not path:
                    uses[model] += 1
                walk(model, pins, f"{where}.", cell if path else (model, element.lower()))
                continue
            count = int(spice_number(values.get("m", "1")))
            if model in MOS:
                if len(pins) != 4 or spice_number(values.get("nf", "1")) != 1:
                    raise SystemExit(f"{where}: a MOS device needs four pins and nf = 1")
                terminals = dict(zip("dgsb", pins))
                size = micron_to_nm(values["w"], f"{where} w"), micron_to_nm(values["l"], f"{where} l")
            elif model == MIM:
                if len(pins) != 2:
                    raise SystemExit(f"{where}: a MIM capacitor has two pins")
                terminals = dict(zip(("top", "bottom"), pins))
                size = micron_to_nm(values["w"], f"{where} w"), micron_to_nm(values["l"], f"{where} l")
            else:
                raise SystemExit(f"{where}: no drawing for model {model}")
            for copy in range(count):
                name = where + (f"#{copy}" if copy else "")
                devices.append(Device(name, cell[0], where[len(cell[1]) + 1:] if cell[1] else where, model, *size, terminals))

    definition = subcircuits[top.lower()]
    walk(top.lower(), list(definition["ports"]), "", (top.lower(), ""))
    for device in devices:
        size = (device.model, device.w, device.l)
        device.group = (device.cell, device.local, *size) if uses[device.cell] > 1 else (device.cell, *size)
    return definition["ports"], devices


def supplies(devices):
    bodies = {kind: {d.nets["b"] for d in devices if MOS.get(d.model, ("",))[0] == kind} for kind in "np"}
    for kind, found in bodies.items():
        if len(found) > 1:
            raise SystemExit(f"every {kind}fet body must be one net, found {sorted(found)}")
    return bodies["n"].pop() if bodies["n"] else None, bodies["p"].pop() if bodies["p"] else None


# shapes

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(TOP)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


def spread(start, stop, size, pitch):
    """Centres of cuts of one size at least a pitch apart, centred in [start, stop]."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


@dataclass
class Strap:
    x: int
    bottom: int
    net: str
    layer: tuple = MET1


@dataclass
class Row:
    kind: str
    straps: list = field(default_factory=list)
    top: int = 0
    right: int = 0


# matched groups

def unit_split(width):
    """Units per member: an even count where the width allows, so that the group can be mirrored."""
    for count in range(2, 129, 2):
        unit = width / count
        if unit < MIN_SPLIT_W:
            break
        if unit <= MAX_UNIT_W and unit % GRID == 0:
            return count, int(unit)
    for count in range(1, 257):
        unit = width / count
        if unit <= MAX_UNIT_W and unit % GRID == 0 and unit >= MIN_UNIT_W:
            return count, int(unit)
    raise SystemExit(f"no finger split for a width of {width} nm")


def interleave(members, count):
    order = []
    for turn in range(count):
        order += members if turn % 2 == 0 else members[::-1]
    return order


def sd_length(length):
    """Source and drain stay as short as the contact allows, to keep the junctions small, and
    grow only where a short gate would bring the three straps closer than their spacing."""
    return max(SD, -(-(2 * STRAP + 280 - length) // 10) * 10)


def mos_row(drawing, groups, y0, body):
    """One row of matched groups of one device type, each group interleaved between two dummies."""
    kind = MOS[groups[0][0].model][0]
    row = Row(kind)
    diff_bottom = y0 + RING + RING_GAP + GATE_END
    device_top = diff_bottom
    x = RING + RING_GAP
    for devices in groups:
        low_vt = MOS[devices[0].model][1]
        count, unit_w = unit_split(devices[0].w)
        length = devices[0].l
        dummy = {"d": body, "g": body, "s": body}
        units = [dummy] + [member.nets for member in interleave(devices, count)] + [dummy]
        sd = sd_length(length)
        pitch = 2 * sd + length + UNIT_GAP
        diff_top = diff_bottom + unit_w
        pad_bottom = diff_top + PAD_GAP
        pad_top = pad_bottom + PAD
        contact_y = (pad_bottom + pad_top) // 2
        device_top = max(device_top, pad_top)
        start = x
        for nets in units:
            gate_x = x + sd
            drawing.box(DIFF, x, diff_bottom, x + 2 * sd + length, diff_top)

            # gate and its pad
            centre = snap(gate_x + length / 2)
            drawing.box(POLY, gate_x, diff_bottom - GATE_END, gate_x + length, pad_bottom + GRID)
            if length < PAD:
                drawing.box(POLY, centre - PAD // 2, pad_bottom, centre + PAD // 2, pad_top)
            else:
                drawing.box(POLY, gate_x, pad_bottom, gate_x + length, pad_top)
            drawing.square(LICON, centre, contact_y, 170)
            drawing.square(NPC, centre, contact_y, 370)
            drawing.square(LI, centre, contact_y, 330)
            drawing.square(MCON, centre, contact_y, 170)
            row.straps.append(Strap(centre, contact_y - 200, nets["g"]))

            # source and drain columns
            for terminal, column in (("s", x + sd // 2), ("d", x + sd + length + sd // 2)):
                cuts = spread(diff_bottom + 60, diff_top - 60, 170, 340)
                li_bottom, li_top = cuts[0] - 165, cuts[-1] + 165
                for y in cuts:
                    drawing.square(LICON, column, y, 170)
                drawing.box(LI, column - 85, li_bottom, column + 85, li_top)
                for y in spread(li_bottom, li_top, 170, 360):
                    drawing.square(MCON, column, y, 170)
                row.straps.append(Strap(column, li_bottom - 100, nets[terminal]))
            x += pitch

        # implants of the group
        x -= UNIT_GAP
        drawing.box(NSDM if kind == "n" else PSDM, start - 130, diff_bottom - 130, x + 130, diff_top + 130)
        if low_vt:
            drawing.box(LVTN, start - 300, diff_bottom - 300, x + 300, diff_top + 300)
        x += GROUP_GAP
    right = x - GROUP_GAP

    # guard ring, tied to the body net at its top left corner
    ring_top = device_top + RING_GAP + RING
    ring_right = right + RING_GAP + RING
    drawing.ring(TAP, 0, y0, ring_right, ring_top, RING)
    drawing.ring(LI, 0, y0, ring_right, ring_top, RING)
    drawing.box(PSDM if kind == "n" else NSDM, -130, y0 - 130, ring_right + 130, y0 + RING + 130)
    drawing.box(PSDM if kind == "n" else NSDM, -130, ring_top - RING - 130, ring_right + 130, ring_top + 130)
    drawing.box(PSDM if kind == "n" else NSDM, -130, y0 - 130, RING + 130, ring_top + 130)
    drawing.box(PSDM if kind == "n" else NSDM, ring_right - RING - 130, y0 - 130, ring_right + 130, ring_top + 130)
    for x in spread(RING, ring_right - RING, 170, 500):
        drawing.square(LICON, x, y0 + RING // 2, 170)
        drawing.square(LICON, x, ring_top - RING // 2, 170)
    for y in spread(y0 + RING + 100, ring_top - RING - 100, 170, 500):
        drawing.square(LICON, RING // 2, y, 170)
        drawing.square(LICON, ring_right - RING // 2, y, 170)
    drawing.square(MCON, RING // 2, ring_top - RING // 2, 170)
    row.straps.append(Strap(RING // 2, ring_top - RING // 2 - 200, body))
    if kind == "p":
        drawing.box(NWELL, -300, y0 - 300, ring_right + 300, ring_top + 300)

    row.top, row.right = ring_top + (300 if kind == "p" else 0), ring_right
    return row


def mim_row(drawing, capacitors, y0):
    row = Row("c")
    x = CAP_GAP
    height = max(cap.l for cap in capacitors)
    bottom = y0 + CAP_MARGIN
    landing = bottom + height + CAP_LANDING
    for cap in capacitors:
        x0, x1, y1 = x, x + cap.w, bottom + cap.l
        drawing.box(CAPM, x0, bottom, x1, y1)
        drawing.box(MET3, x0 - CAP_MARGIN, bottom - CAP_MARGIN, x1 + CAP_MARGIN, y1 + CAP_MARGIN)
        for cx in spread(x0 + 400, x1 - 400, 200, 1000):
            for cy in spread(bottom + 400, y1 - 400, 200, 1000):
                drawing.square(VIA3, cx, cy, 200)

        # bottom plate tab and top plate landing, apart by the plate spacing rules
        row.straps.append(Strap(x0, y1 + CAP_MARGIN, cap.nets["bottom"], MET3))
        drawing.box(MET3, x0 - 300, y1, x0 + 300, y1 + CAP_MARGIN + 10)
        tab = max(x1 - 400, x0 + 1400)
        drawing.box(MET4, x0, bottom, max(x1, tab + 400), y1)
        drawing.box(MET4, tab - 400, y1 - 400, tab + 400, landing + 400)
        drawing.square(VIA3, tab, landing, 200)
        row.straps.append(Strap(tab, landing - 400, cap.nets["top"], MET3))
        x = max(x1, tab + 400) + CAP_GAP
    row.top, row.right = landing + 400, x
    return row


# wiring

def channel(lower, upper, y):
    """Track heights of a channel, one net a track, or None where the two rows cannot share it.

    A strap from below must end under any other net's strap from above at the same place, so
    those pairs fix the order of their tracks. Otherwise nets keep the order they first appear in.
    """
    straps = lower + upper
    nets = sorted({strap.net for strap in straps}, key=lambda net: min(s.x for s in straps if s.net == net))
    above = defaultdict(set)
    for low in lower:
        for high in upper:
            if low.layer == high.layer and low.net != high.net and abs(low.x - high.x) < STRAP + 400:
                above[low.net].add(high.net)
    order, waiting = [], {net: sum(net in above[other] for other in nets) for net in nets}
    while len(order) < len(nets):
        ready = [net for net in nets if waiting[net] == 0 and net not in order]
        if not ready:
            return None
        order.append(ready[0])
        for net in above[ready[0]]:
            waiting[net] -= 1
    return {net: y + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(order)}


def draw_straps(drawing, straps, tracks):
    vias = defaultdict(list)
    for strap in straps:
        track = tracks[strap.net]
        if strap.layer == MET1:
            low, high = min(strap.bottom, track - 200), max(strap.bottom, track + 200)
            drawing.box(MET1, strap.x - STRAP // 2, low, strap.x + STRAP // 2, high)
            # straps of one net that meet from both sides share one via
            near = [x for x in vias[track] if abs(x - strap.x) < STRAP + 400]
            vias[track].append(strap.x)
            if near:
                drawing.box(MET1, min(near + [strap.x]) - STRAP // 2, track - 200,
                            max(near + [strap.x]) + STRAP // 2, track + 200)
            else:
                drawing.square(VIA1, strap.x, track, 150)
        else:
            drawing.box(MET3, strap.x - 300, strap.bottom, strap.x + 300, track + 300)
            drawing.square(VIA2, strap.x, track, 200)


def place(drawing, scratch, row, base, flip):
    """Copies a row drawn at height zero to base, upside down where flip is set, and moves its straps."""
    def move(y):
        return base + (row.top - y if flip else y)

    for polygon in scratch.cell.polygons:
        points = [(x, move(round(y * 1000)) / 1000) for x, y in polygon.points]
        drawing.cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return [Strap(strap.x, move(strap.bottom), strap.net, strap.layer) for strap in row.straps]


def scratch_row(entry, body):
    """A row drawn on its own, its shapes between zero and its top."""
    scratch = Drawing()
    if isinstance(entry[0], Device):
        return scratch, mim_row(scratch, entry, 0)
    kind = MOS[entry[0][0].model][0]
    return scratch, mos_row(scratch, entry, 300 if kind == "p" else 0, body[kind])


def row_height(entry, body):
    _scratch, row = scratch_row(entry, body)
    tracks = len({strap.net for strap in row.straps})
    return row.top + CHANNEL_GAP + (tracks - 1) * TRACK_PITCH // 2 + ROW_GAP


def signal_nets(devices, bodies):
    return {net for device in devices for pin, net in device.nets.items() if pin != "b"} - bodies


def row_order(nets, heights, below):
    """Order of the rows, changed by single moves while the summed height span of their nets falls."""
    # Rows pair up around shared channels, after the capacitor row where there is one.
    lead = [None] if below else []

    def cost(order):
        spans, y = {}, 0
        sequence = lead + order
        for first in range(0, len(sequence), 2):
            pair = sequence[first:first + 2]
            y += sum(heights[index] for index in pair if index is not None)
            for net in set().union(*(below if index is None else nets[index] for index in pair)):
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        return sum(high - low for low, high in spans.values())

    def improve(order):
        best, improved = cost(order), True
        while improved:
            improved = False
            for index in range(len(order)):
                for place in range(len(order)):
                    trial = order[:index] + order[index + 1:]
                    trial.insert(place, order[index])
                    value = cost(trial)
                    if value < best:
                        order, best, improved = trial, value, True
        return best, order

    # a few fixed starting orders, since single moves stop in a local minimum
    starts = [list(range(len(nets))), list(reversed(range(len(nets)))),
              sorted(range(len(nets)), key=lambda index: -len(nets[index]))]
    return min(improve(start) for start in starts)[1]


def arrange(groups, body, bodies, below):
    """One row a group, in an order that keeps the nets short.

    Rows that hold several groups were tried and gave longer tracks, since the nets of an
    interleaved group already run the width of its row."""
    heights = [row_height([members], body) for members in groups]
    order = row_order([signal_nets(members, bodies) for members in groups], heights, below)
    return [[groups[index]] for index in order]


def build(netlist_dir):
    subcircuits = read_subcircuits(sorted(Path(netlist_dir).glob("*.spice")))
    if TOP not in subcircuits:
        raise SystemExit(f"no .subckt {TOP} in {netlist_dir}")
    ports, devices = flatten(subcircuits, TOP)
    ground, supply = supplies(devices)

    groups = defaultdict(list)
    for device in devices:
        groups[device.group].append(device)
    mos_groups = [members for members in groups.values() if members[0].model in MOS]
    caps = [cap for members in groups.values() if members[0].model == MIM for cap in members]
    body = {"n": ground, "p": supply}
    below = {net for cap in caps for net in cap.nets.values()} - {ground, supply}
    rows = arrange(mos_groups, body, {ground, supply}, below)

    # Rows go in pairs around a shared channel, the upper one upside down, and the
    # capacitors come first, so that no trunk on metal 3 crosses a capacitor plate.
    drawing = Drawing()
    entries = ([caps] if caps else []) + rows
    channels, obstacles, y = [], [], 0
    first = 0
    while first < len(entries):
        lower_scratch, lower = scratch_row(entries[first], body)
        straps = place(drawing, lower_scratch, lower, y, False)
        upper = scratch_row(entries[first + 1], body) if first + 1 < len(entries) else None
        tracks = channel(straps, upper[1].straps, y + lower.top) if upper else None
        if tracks is None:
            upper, tracks = None, channel(straps, [], y + lower.top)
        if entries[first] is caps:
            obstacles = [(s.x - 300, s.bottom, s.x + 300, tracks[s.net] + 300) for s in straps]
        y = max(tracks.values()) + CHANNEL_GAP
        if upper:
            straps += place(drawing, *upper, y, True)
            y += upper[1].top
        channels.append((straps, tracks))
        y += ROW_GAP
        first += 2 if upper else 1
    rights = [row.right for row in [scratch_row(entry, body)[1] for entry in entries]]

    # one trunk a net that spans channels or is a port, placed near the middle of its straps
    heights, places = defaultdict(list), defaultdict(list)
    for straps, tracks in channels:
        for net, height in tracks.items():
            heights[net].append(height)
        for strap in straps:
            places[strap.net].append(strap.x)
    port_keys = {port.lower(): port for port in ports}
    trunked = [net for net in heights if len(heights[net]) > 1 or net.lower() in port_keys]
    trunked.sort(key=lambda net: min(heights[net]) - max(heights[net]))
    taken, trunk_x = defaultdict(list), {}
    for net in trunked:
        low, high = min(heights[net]) - 400, max(heights[net]) + 400
        middle = sorted(places[net])[len(places[net]) // 2] // TRUNK_PITCH
        for column in sorted(range(1, 10000), key=lambda column: abs(column - middle)):
            x = column * TRUNK_PITCH
            clear = all(high + 1000 < y0 or low - 1000 > y1 for y0, y1 in taken[column])
            clear &= all(x + TRUNK // 2 + 400 < x0 or x - TRUNK // 2 - 400 > x1 or high + 400 < y0 or low - 400 > y1
                         for x0, y0, x1, y1 in obstacles)
            if clear:
                taken[column].append((low, high))
                trunk_x[net] = x
                break

    for straps, tracks in channels:
        draw_straps(drawing, straps, tracks)
        for net, height in tracks.items():
            xs = [strap.x for strap in straps if strap.net == net] + ([trunk_x[net]] if net in trunk_x else [])
            drawing.box(MET2, min(xs) - 300, height - TRACK // 2, max(xs) + 300, height + TRACK // 2)
            if net in trunk_x:
                drawing.square(VIA2, trunk_x[net], height, 200)

    top = y
    field_x = max(rights + list(trunk_x.values())) + 3000
    for net, x in trunk_x.items():
        low, high = min(heights[net]) - 400, max(heights[net]) + 400
        drawing.box(MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        if net.lower() in port_keys:
            drawing.box(MET3_PIN, x - TRUNK // 2, low, x + TRUNK // 2, high)
            drawing.label(port_keys[net.lower()], x, (low + high) // 2)

    # ports that reach no device still get a labelled stub
    for index, port in enumerate(port for port in ports if not any(net.lower() == port.lower() for net in heights)):
        x = field_x + index * TRUNK_PITCH
        drawing.box(MET3, x - TRUNK // 2, top, x + TRUNK // 2, top + 1000)
        drawing.box(MET3_PIN, x - TRUNK // 2, top, x + TRUNK // 2, top + 1000)
        drawing.label(port, x, top + 500)

    summary = (f"{TOP}: {len(devices)} devices in {len(mos_groups)} matched groups on {len(rows)} rows and {len(caps)} MIM capacitors, "
               f"{len(trunk_x)} trunks, {field_x / 1000:.0f} x {top / 1000:.0f} um")
    return drawing, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/siaq_core.gds"))
    args = parser.parse_args()
    drawing, summary = build(args.cells)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(summary)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
