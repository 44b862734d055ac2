"""Comparator layout"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
METAL1 = (68, 20)
VIA1 = (68, 44)
METAL2 = (69, 20)
VIA2 = (69, 44)
METAL3 = (70, 20)
VIA3 = (70, 44)
METAL4 = (71, 20)
CAPM = (89, 44)
LABELS = {METAL3: (70, 5), METAL4: (71, 5)}
PINS = {METAL3: (70, 16), METAL4: (71, 16)}

GENERATORS = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# The input pair is drawn as two halves of each device, for ABBA
SPLIT = {"XMIP": 2, "XMIN": 2}

GRID = 0.005
GAP = 1.4
BODY_COLUMN = 0.8
ISLAND_GAP = 3.2
ISLAND_MARGIN = 0.6
# nwell must cover DNW from 1.03 um inside its edge to 0.4 um outside (nwell.5a)
DNW_INSIDE = 1.3
DNW_OUTSIDE = 0.5
# nwell keeps 4.5 um from a DNW that it does not surround (nwell.7)
DNW_CLEARANCE = 5.0
VIA1_PAD = 0.32
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
VIA2_PAD_METAL2 = 0.37
VIA3_SIZE = 0.2
LINE = 0.2
TRACK = 0.34
POWER_TRACK = 0.8
TRACK_SPACE = 0.36
TRUNK = 0.4
POWER_TRUNK = 1.6
TRUNK_SPACE = 0.4
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 0.8
MIN_CHANNEL = 3.0
COLUMN_MARGIN = 1.5
# Magic keeps a MIM 1.34 um from met3 that does not surround it (capm.11)
CAP_CLEARANCE = 2.0
STAGGER = 0.46
POWER = ("VDD", "VSS")
# Rows whose nets all leave upwards, so that their channels can be packed in mirror image
SYMMETRIC_ROWS = ("pair", "core_n", "core_p", "caps")

# Pairs whose tracks and trunks are mirrored about the axis
PAIRS = [("P", "Q"), ("X", "Y"), ("OUTP", "OUTN"), ("INP", "INN"), ("BODYP", "BODYN"),
         ("BP", "BN"), ("NA", "NB"), ("SA", "SB"), ("AL0", "AR0"), ("AL1", "AR1"),
         ("ENL0", "ENR0"), ("ENL1", "ENR1"), ("MEL0S", "MER0S"), ("MEL1S", "MER1S")]


def snap(value):
    return round(value / GRID) * GRID


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def square(x, y, size):
    x, y = snap(x), snap(y)
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def token(value):
    return f"{value:g}".replace(".", "p")


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    width: float
    length: float
    fingers: int

    @property
    def kind(self):
        if "nfet" in self.model:
            return "nfet"
        if "pfet" in self.model:
            return "pfet"
        if "res" in self.model:
            return "res"
        return "cap"

    @property
    def generator(self):
        if self.kind == "res":
            suffix = RESISTOR_WIDTHS.get(round(self.width, 2))
            if suffix is None:
                raise SystemExit(f"comparator: {self.name} is {self.width} um wide, which no res_xhigh_po cell has")
            return f"sky130_fd_pr__res_xhigh_po_{suffix}"
        return GENERATORS[self.model]


@dataclass
class Piece:
    """One drawn device: a finger or half of a schematic device, or a dummy."""
    label: str
    device: Device
    width: float
    nets: dict
    mirror: bool = False

    @property
    def cell(self):
        device = self.device
        if device.kind == "cap":
            return f"cap_w{token(device.width)}_l{token(device.length)}"
        return f"{device.kind}_w{token(self.width)}_l{token(device.length)}"


def parameter(text, name):
    found = re.search(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", text)
    return float(found.group(1)) if found else None


def read_netlist(path):
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise SystemExit(f"comparator: {path} holds more than one subcircuit")
            ports = fields[2:]
        elif fields[0][0] in "XxMmRrCc" and ports is not None:
            model = next((word for word in fields[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise SystemExit(f"comparator: {fields[0]} in {path} has no kit model")
            nodes = fields[1:fields.index(model)]
            width = parameter(line, "W")
            length = parameter(line, "L")
            fingers = parameter(line, "nf") or 1
            multiplier = (parameter(line, "m") or 1) * (parameter(line, "mult") or 1) * (parameter(line, "MF") or 1)
            if width is None or length is None:
                raise SystemExit(f"comparator: {fields[0]} in {path} has no W or L")
            if multiplier != 1:
                raise SystemExit(f"comparator: {fields[0]} has a multiplier, which the layout does not draw")
            devices[fields[0]] = Device(fields[0], model, nodes, width, length, int(fingers))
    if ports is None or not devices:
        raise SystemExit(f"comparator: no comparator subcircuit in {path}")
    return ports, devices


def pieces_of(device):
    count = SPLIT.get(device.name, device.fingers)
    if device.kind in ("nfet", "pfet"):
        drain, gate, source, body = device.nodes
        nets = {"S": source, "D": drain, "G": gate, "B": body}
    elif device.kind == "res":
        nets = {"A": device.nodes[0], "B2": device.nodes[1], "B": device.nodes[2]}
    else:
        nets = {"TOP": device.nodes[0], "BOTTOM": device.nodes[1]}
    return [Piece(f"{device.name}.{index}" if count > 1 else device.name, device, device.width / count, dict(nets))
            for index in range(count)]


# Rows from bottom to top: groups of (body net, pieces); '~' mirrors a piece, 'dummy:' ties one to its body
def symmetric(left, centre, right):
    return left + centre + ["~" + name for name in reversed(right)]


def plan_rows(devices):
    def names(pattern):
        found = [name for name in devices if re.fullmatch(pattern, name)]
        return sorted(found, key=lambda name: [int(part) if part.isdigit() else part
                                               for part in re.split(r"(\d+)", name)])

    top_ladder = names(r"XRT\d+") + names(r"XRB")
    segments = names(r"XRS\d+")
    half = (len(segments) + 1) // 2
    up_tree = names(r"XMTU\d+_\d+")
    down_tree = names(r"XMTD\d+_\d+")
    first_up = [name for name in up_tree if name.startswith("XMTU0_")]
    first_down = [name for name in down_tree if name.startswith("XMTD0_")]
    magnitude = sorted({int(match.group(1)) for name in devices if (match := re.fullmatch(r"XMAL(\d+)", name))})
    left_units_switched = [name for bit in reversed(magnitude) for name in (f"XMSL{bit}", f"XMAL{bit}")]
    right_units_switched = [name for bit in reversed(magnitude) for name in (f"XMSR{bit}", f"XMAR{bit}")]
    left_enable_n = [name for bit in magnitude for name in (f"XMEL{bit}N1", f"XMEL{bit}N2")]
    right_enable_n = [name for bit in magnitude for name in (f"XMER{bit}N1", f"XMER{bit}N2")]
    left_enable_p = [name for bit in magnitude for name in (f"XMEL{bit}P1", f"XMEL{bit}P2")]
    right_enable_p = [name for bit in magnitude for name in (f"XMER{bit}P1", f"XMER{bit}P2")]
    left_keepers = [f"XMKL{bit}" for bit in reversed(magnitude)]
    right_keepers = [f"XMKR{bit}" for bit in reversed(magnitude)]
    code_n = ["XMCSN"] + [f"XMCM{bit}N" for bit in magnitude]
    code_p = ["XMCSP"] + [f"XMCM{bit}P" for bit in magnitude]
    fine_n = names(r"XMFDN") + names(r"XMF\d+N")
    fine_p = names(r"XMFDP") + names(r"XMF\d+P")
    body_switches = names(r"XMB[PN][UD]")

    rows = [
        ("tree_down", "VSS", [("VSS", [name for name in down_tree if name not in first_down]
                                      + [name for name in body_switches if name.endswith("D")])]),
        ("tree_down_first", "VSS", [("VSS", first_down)]),
        ("ladder_low", "VSS", [("VSS", list(reversed(segments[:half])))]),
        ("ladder_top", "VSS", [("VSS", top_ladder)]),
        ("ladder_high", "VSS", [("VSS", segments[half:])]),
        ("tree_up_first", "VSS", [("VSS", first_up)]),
        ("tree_up", "VSS", [("VSS", [name for name in up_tree if name not in first_up]
                                    + [name for name in body_switches if name.endswith("U")])]),
        ("trim_n", "VSS", [("VSS", symmetric(left_enable_n, code_n + fine_n, right_enable_n))]),
        ("trim_p", "VDD", [("VDD", symmetric(left_enable_p, code_p + fine_p, right_enable_p))]),
        # The keepers sit in the deep n-well's own nwell beside the units, so each unit's source node stays short
        ("pair", "DNW", [
            ("VDD", left_keepers),
            ("VSS", left_units_switched),
            ("BODYP", ["dummy:XMIP", "XMIP.0"]),
            ("BODYN", ["XMIN.0", "~XMIN.1"]),
            ("BODYP", ["~XMIP.1", "~dummy:XMIP"]),
            ("VSS", ["~" + name for name in reversed(right_units_switched)]),
            ("VDD", ["~" + name for name in reversed(right_keepers)]),
        ]),
        ("core_n", "VSS", [("VSS", symmetric(["XMXAN2", "XMXAN1", "XMBPN", "XMOPN", "XMCP", "XMLNX"],
                                             ["XMKAN", "XMKBN", "XMT", "XMXVN1", "XMXVN2"],
                                             ["XMXBN2", "XMXBN1", "XMBNN", "XMONN", "XMCQ", "XMLNY"]))]),
        ("core_p", "VDD", [("VDD", symmetric(["XMXAP2", "XMXAP1", "XMBPP", "XMOPP", "XMRP", "XMRX", "XMLPX"],
                                             ["XMKAP", "XMKBP", "XMXVP1", "XMXVP2"],
                                             ["XMXBP2", "XMXBP1", "XMBNP", "XMONP", "XMRQ", "XMRY", "XMLPY"]))]),
        ("caps", "CAP", [(None, names(r"XCD[PN]"))]),
    ]
    return rows


def expand(rows, devices):
    pieces = {}
    for device in devices.values():
        for piece in pieces_of(device):
            pieces[piece.label] = piece
    used = set()
    laid = []
    for name, kind, groups in rows:
        laid_groups = []
        for body, entries in groups:
            laid_pieces = []
            for entry in entries:
                mirror = entry.startswith("~")
                entry = entry.lstrip("~")
                if entry.startswith("dummy:"):
                    source = devices[entry.split(":", 1)[1]]
                    template = pieces_of(source)[0]
                    piece = Piece(f"dummy{len(laid_pieces)}_{body}", source, template.width,
                                  {"S": body, "D": body, "G": body, "B": body}, mirror)
                    laid_pieces.append(piece)
                    continue
                wanted = [label for label in pieces if label == entry or label.startswith(entry + ".")]
                if not wanted:
                    raise SystemExit(f"comparator: the row plan names {entry}, which the netlist lacks")
                for label in wanted:
                    if label in used:
                        raise SystemExit(f"comparator: {label} is placed twice")
                    used.add(label)
                    piece = pieces[label]
                    piece.mirror = mirror
                    if body is not None and piece.nets.get("B") != body:
                        raise SystemExit(f"comparator: {label} has its body on {piece.nets.get('B')}, "
                                         f"not on the {body} of its group")
                    laid_pieces.append(piece)
            laid_groups.append((body, laid_pieces))
        laid.append((name, kind, laid_groups))
    missing = sorted(set(pieces) - used)
    if missing:
        raise SystemExit(f"comparator: the row plan leaves out {', '.join(missing)}")
    return laid


def device_list(netlist, output):
    _, devices = read_netlist(netlist)
    laid = expand(plan_rows(devices), devices)
    cells = {}
    for _, _, groups in laid:
        for _, pieces in groups:
            for piece in pieces:
                cells[piece.cell] = (piece.device.generator, piece.width, piece.device.length)
    lines = [f"{name} {generator} {width:g} {length:g}" for name, (generator, width, length) in sorted(cells.items())]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"comparator: {len(cells)} device cells for {sum(len(p) for _, _, g in laid for _, p in g)} devices")


class Shapes:
    """Boxes of one layer in a generator cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.dbbox() for shape in self.cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]


@dataclass
class Geometry:
    """Terminal places of a generator cell, in its own coordinates."""
    bbox: db.DBox
    ring_bottom: float = 0.0
    ring_left: db.DBox = None
    ring_right: db.DBox = None
    terminals: dict = field(default_factory=dict)
    gate: db.DBox = None

    @classmethod
    def read(cls, layout, cell, kind):
        shapes = Shapes(layout, cell)
        geometry = cls(cell.dbbox())
        if kind == "cap":
            plates = sorted(shapes(METAL4), key=lambda piece: piece.area(), reverse=True)
            if len(plates) != 2:
                raise SystemExit(f"comparator: {cell.name} must hold two met4 pieces")
            geometry.terminals = {"TOP": plates[0], "BOTTOM": plates[1]}
            return geometry
        local = shapes(LI)
        geometry.ring_bottom = min(piece.bottom for piece in local)
        geometry.ring_left = min(local, key=lambda piece: piece.left)
        geometry.ring_right = max(local, key=lambda piece: piece.right)
        metal = shapes(METAL1)
        if kind == "res":
            heads = sorted(metal, key=lambda piece: piece.bottom)
            if len(heads) != 2:
                raise SystemExit(f"comparator: {cell.name} must hold two met1 heads")
            geometry.terminals = {"A": heads[0], "B2": heads[1]}
            return geometry
        diffusion = shapes(DIFF)
        if len(diffusion) != 1:
            raise SystemExit(f"comparator: {cell.name} must hold one diffusion")
        top = diffusion[0].top
        gates = [piece for piece in metal if piece.bottom > top]
        stripes = sorted((piece for piece in metal if piece.bottom <= top), key=lambda piece: piece.center().x)
        if len(gates) != 1 or len(stripes) != 2:
            raise SystemExit(f"comparator: {cell.name} must hold one gate contact and two stripes on met1")
        geometry.gate = gates[0]
        geometry.terminals = {"S": stripes[0], "D": stripes[1], "top": top}
        return geometry


class Builder:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.layers = {}

    def add(self, layer, shape):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        if isinstance(shape, db.DBox):
            shape = box(shape.left, shape.bottom, shape.right, shape.top)
        self.top.shapes(self.layers[layer]).insert(shape)

    def via1(self, x, y):
        self.add(METAL1, square(x, y, VIA1_PAD))
        self.add(VIA1, square(x, y, VIA1_SIZE))
        self.add(METAL2, square(x, y, VIA1_PAD))

    def via2(self, x, y, width):
        self.add(METAL2, square(x, y, VIA2_PAD_METAL2))
        self.add(VIA2, square(x, y, VIA2_SIZE))
        self.add(METAL3, box(x - 0.19, y - width / 2, x + 0.19, y + width / 2))

    def via3(self, x, y, width):
        self.add(METAL3, box(x - 0.2, y - width / 2, x + 0.2, y + width / 2))
        self.add(VIA3, square(x, y, VIA3_SIZE))
        self.add(METAL4, square(x, y, 0.34))

    def tap(self, x, bottom, top, well):
        # A contacted tap strip on li and met1
        self.add(TAP, box(x - 0.205, bottom, x + 0.205, top))
        self.add(NSDM if well else PSDM, box(x - 0.33, bottom - 0.125, x + 0.33, top + 0.125))
        self.add(LI, box(x - 0.205, bottom, x + 0.205, top))
        count = int((top - bottom - 0.24 + 0.17) / 0.34)
        start = (bottom + top) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.add(LICON, square(x, start + index * 0.34, 0.17))
        count = int((top - bottom - 0.24 + 0.19) / 0.36)
        start = (bottom + top) / 2 - (count - 1) * 0.18
        for index in range(count):
            self.add(MCON, square(x, start + index * 0.36, 0.17))
        self.add(METAL1, box(x - 0.16, bottom + 0.06, x + 0.16, top - 0.06))


@dataclass(eq=False)
class Pin:
    net: str
    x: float
    y: float
    down: bool = False
    via: bool = True
    channels: list = field(default_factory=list)
    row: int = 0


def place(laid, geometries):
    """Give each piece its x and each row its width; pins in row coordinates (y from the ring's bottom).

    A group has a column at each end and its body contact in one of them: on the right where every piece is
    mirrored, so that mirrored groups are drawn in mirror image.
    """
    rows = []
    for name, kind, groups in laid:
        x = 0.0
        placed, pins, straps, islands = [], [], [], []
        for group_index, (body, pieces) in enumerate(groups):
            if group_index:
                x += ISLAND_GAP if kind == "DNW" else GAP
            start = x
            if kind == "CAP":
                for piece in pieces:
                    geometry = geometries[piece.cell]
                    placed.append((piece, x - geometry.bbox.left, geometry))
                    x += geometry.bbox.width() + 4.0
                islands.append((body, start, x))
                continue
            x += BODY_COLUMN + GAP
            rings = []
            for piece in pieces:
                geometry = geometries[piece.cell]
                width = geometry.bbox.width()
                origin = x + width / 2 - (geometry.bbox.center().x * (-1 if piece.mirror else 1))
                placed.append((piece, origin, geometry))
                ring_left = geometry.ring_left if not piece.mirror else mirrored(geometry.ring_right)
                ring_right = geometry.ring_right if not piece.mirror else mirrored(geometry.ring_left)
                rings.append((origin + ring_left.left, origin + ring_right.right))
                x += width + GAP
            end = x + BODY_COLUMN
            pad = end - BODY_COLUMN / 2 if all(piece.mirror for piece in pieces) else start + BODY_COLUMN / 2
            pins.append(Pin(body, pad, 0.085))
            straps.append(("pad", pad))
            for (_, right), (left, _) in zip(rings, rings[1:]):
                straps.append(("bridge", right - 0.17, left + 0.17))
            if pad < rings[0][0]:
                straps.append(("bridge", pad, rings[0][0] + 0.17))
            else:
                straps.append(("bridge", rings[-1][1] - 0.17, pad))
            x = end
            islands.append((body, start, x))
        rows.append({"name": name, "kind": kind, "width": x, "placed": placed, "pins": pins,
                     "straps": straps, "islands": islands})
    return rows


def mirrored(shape):
    return db.DBox(-shape.right, shape.bottom, -shape.left, shape.top)


def piece_pins(piece, origin, geometry, base):
    """Terminal pins and the met1 that reaches them, in row coordinates."""
    sign = -1 if piece.mirror else 1
    shift = base - geometry.ring_bottom
    pins, metal = [], []
    terminals = geometry.terminals
    if piece.device.kind in ("nfet", "pfet"):
        top = terminals["top"] + shift
        drain_y = top - 0.16 - VIA1_PAD / 2 + 0.0
        source_y = drain_y - STAGGER
        for name, y in (("S", source_y), ("D", drain_y)):
            stripe = terminals[name]
            x = origin + sign * stripe.center().x
            half = stripe.width() / 2
            metal.append(box(x - half, min(y, stripe.bottom + shift), x + half, max(y, stripe.top + shift)))
            pins.append(Pin(piece.nets[name], x, y))
        gate = geometry.gate
        gate_y = gate.center().y + shift
        if piece.mirror:
            line = origin - geometry.bbox.right - 0.45
            metal.append(box(line - 0.16, gate.bottom + shift, origin - gate.left, gate.top + shift))
        else:
            line = origin + geometry.bbox.right + 0.45
            metal.append(box(origin + gate.left, gate.bottom + shift, line + 0.16, gate.top + shift))
        pins.append(Pin(piece.nets["G"], line, gate_y))
    elif piece.device.kind == "res":
        for name, offset in (("A", -0.4), ("B2", 0.4)):
            head = terminals[name]
            pins.append(Pin(piece.nets[name], origin + sign * (head.center().x + offset), head.center().y + shift))
    else:
        plate, strip = terminals["TOP"], terminals["BOTTOM"]
        pins.append(Pin(piece.nets["TOP"], origin + plate.center().x, plate.bottom + shift, True, False))
        pins.append(Pin(piece.nets["BOTTOM"], origin + strip.center().x, strip.bottom + shift, True, False))
    return pins, metal


def track_width(net):
    return POWER_TRACK if net in POWER else TRACK


def assign_tracks(spans, partner, below):
    """Left-edge packing of net spans onto tracks, bottom up, with each net above the nets listed under it.

    Mirrored pairs share a track where they do not overlap.
    """
    tracks, placed = [], set()

    def fits(track, left, right):
        return all(right + 0.8 < other_left or left - 0.8 > other_right for other_left, other_right in track["spans"])

    while len(placed) < len(spans):
        ready = [net for net in spans if net not in placed and below.get(net, set()) <= placed]
        if not ready:
            return {net for net in spans if net not in placed}
        ready.sort(key=lambda net: (net not in POWER, spans[net][0]))
        track = {"width": track_width(ready[0]), "spans": [], "nets": []}
        for net in ready:
            if net in track["nets"] or track_width(net) != track["width"] or not fits(track, *spans[net]):
                continue
            track["spans"].append(spans[net])
            track["nets"].append(net)
            mate = partner.get(net)
            if mate in ready and mate not in track["nets"] and fits(track, *spans[mate]):
                track["spans"].append(spans[mate])
                track["nets"].append(mate)
        tracks.append(track)
        placed.update(track["nets"])
    return tracks


def connect(rows, rows_of, forced):
    """Channels of every pin: rows next to each other meet in the channel between them, other runs meet on a trunk."""
    channel_pins = [[] for _ in rows]
    trunk_nets = []
    for net in rows_of:
        found = sorted(set(rows_of[net]))
        runs = [[found[0]]]
        for index in found[1:]:
            local = not any(rows[row]["name"] in SYMMETRIC_ROWS for row in (index, runs[-1][-1]))
            if index == runs[-1][-1] + 1 and net not in forced and local:
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            for index in run:
                pins = [pin for pin in rows[index]["all_pins"] if pin.net == net]
                for number, pin in enumerate(pins):
                    if rows[index]["kind"] == "CAP" or (index == run[-1] and len(run) > 1):
                        pin.channels = [index - 1]
                    elif index == run[0] or number:
                        pin.channels = [index]
                    else:
                        pin.channels = [index - 1, index]
                    for channel in pin.channels:
                        channel_pins[channel].append(pin)
        if len(runs) > 1:
            trunk_nets.append(net)
    return channel_pins, trunk_nets


def place_trunks(trunk_nets, channel_pins, partner, half_width):
    """Trunk places: power on either side of the rows, every other trunk on met4 over the rows near the middle of
    its pins, with mirrored pairs at mirrored places. Trunks whose channels overlap keep a pitch apart, and none
    lands on a cap's met4 drop in a channel that it reaches."""
    extent = {}
    for index, pins in enumerate(channel_pins):
        for pin in pins:
            if pin.net in trunk_nets:
                low, high = extent.get(pin.net, (index, index))
                extent[pin.net] = (min(low, index), max(high, index))
    drops = [(pin.x, index) for index, pins in enumerate(channel_pins) for pin in pins if pin.down]
    taken = []

    def free(x, net):
        low, high = extent[net]
        if any(abs(x - other) < TRUNK_PITCH and not (high < other_low or low > other_high)
               for other, (other_low, other_high) in taken):
            return False
        return all(abs(x - drop) >= TRUNK_PITCH or not low <= index <= high for drop, index in drops)

    trunk_x = {}
    edges = {"left": half_width, "right": half_width}
    for net in sorted(trunk_nets, key=lambda name: (name not in POWER, -(extent[name][1] - extent[name][0]), name)):
        if net in trunk_x:
            continue
        if net in POWER:
            side = "left" if net == "VSS" else "right"
            centre = edges[side] + POWER_TRUNK / 2
            trunk_x[net] = (-centre if side == "left" else centre, POWER_TRUNK)
            edges[side] += POWER_TRUNK + TRUNK_SPACE
            continue
        xs = [pin.x for pins in channel_pins for pin in pins if pin.net == net]
        mate = partner.get(net)
        paired = mate in trunk_nets and mate not in trunk_x
        wanted = sum(xs) / len(xs)
        if paired:
            wanted = -abs(wanted) if (net, mate) in PAIRS else abs(wanted)
        wanted = round(wanted / TRUNK_PITCH) * TRUNK_PITCH
        for step in range(400):
            for x in ((wanted - step * TRUNK_PITCH, wanted + step * TRUNK_PITCH) if step else (wanted,)):
                if paired and (abs(x) < TRUNK_PITCH or not free(-x, mate)):
                    continue
                if free(x, net):
                    break
            else:
                continue
            break
        else:
            raise SystemExit(f"comparator: no place for the trunk of {net}")
        trunk_x[net] = (x, TRUNK)
        taken.append((x, extent[net]))
        if paired:
            trunk_x[mate] = (-x, TRUNK)
            taken.append((-x, extent[mate]))
    return trunk_x


def channel_spans(pins, trunk_x):
    spans = {}
    for pin in pins:
        left, right = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    for net in spans:
        left, right = spans[net]
        if net in trunk_x:
            left, right = min(left, trunk_x[net][0]), max(right, trunk_x[net][0])
        # Keep every track above the met3 minimum area
        if right - left < 0.4:
            middle = (left + right) / 2
            left, right = middle - 0.2, middle + 0.2
        spans[net] = (left, right)
    return spans


def vertical_constraints(pins, index):
    """A line from the row below ends under a line from the row above that passes close by."""
    below = {}
    rising = [pin for pin in pins if pin.row == index and not pin.down]
    falling = [pin for pin in pins if pin.row == index + 1 and not pin.down]
    for low in rising:
        for high in falling:
            if low.net != high.net and abs(low.x - high.x) < 0.6:
                below.setdefault(high.net, set()).add(low.net)
    return below


def assign_symmetric(spans, partner, trunk_x):
    """Tracks in mirror image: each pair lies between VSS shields, on one track or, where it overlaps, on two."""
    blocks = []
    for net in sorted(spans, key=lambda name: (not name.startswith(("AL", "AR")), name)):
        mate = partner.get(net)
        if mate in spans and (net, mate) in PAIRS:
            (left, right), (mate_left, mate_right) = spans[net], spans[mate]
            apart = right + 0.8 < mate_left or mate_right + 0.8 < left
            if not apart:
                # Give both tracks the same reach, the mirror of each other's
                hull = (min(left, -mate_right), max(right, -mate_left))
                spans[net], spans[mate] = hull, (-hull[1], -hull[0])
            blocks.append([[net, mate]] if apart else [[net], [mate]])
    paired = {net for block in blocks for track in block for net in track}
    rest = assign_tracks({net: span for net, span in spans.items() if net not in paired}, partner, {})
    if not blocks:
        return rest
    if "VSS" not in trunk_x:
        raise SystemExit("comparator: the shields need a VSS trunk")

    def reach(*members):
        nets = [net for block in members for track in block for net in track]
        return (min([spans[net][0] for net in nets] + [trunk_x["VSS"][0]]), max(spans[net][1] for net in nets))

    # The units' source nodes take the lowest tracks, since their capacitance moves the coarse step
    low = [block for block in blocks if block[0][0].startswith(("AL", "AR"))]
    high = [block for block in blocks if block not in low]
    tracks = []
    for group in (low, high):
        for number, block in enumerate(group):
            if not number:
                tracks.append({"width": TRACK, "spans": [reach(block)], "nets": ["VSS"], "shield": True})
            for members in block:
                tracks.append({"width": TRACK, "spans": [spans[net] for net in members], "nets": list(members)})
            following = group[number + 1] if number + 1 < len(group) else block
            tracks.append({"width": TRACK, "spans": [reach(block, following)], "nets": ["VSS"], "shield": True})
        if group is low:
            tracks += rest
    return tracks


def build(netlist, folder, output):
    ports, devices = read_netlist(netlist)
    laid = expand(plan_rows(devices), devices)

    layout = db.Layout()
    layout.dbu = 0.001
    cells, geometries = {}, {}
    for _, kind, groups in laid:
        for _, pieces in groups:
            for piece in pieces:
                if piece.cell in cells:
                    continue
                path = Path(folder) / f"{piece.cell}.gds"
                if not path.exists():
                    raise SystemExit(f"comparator: {path} is missing; draw the device cells first")
                source = db.Layout()
                source.read(str(path))
                top_cells = list(source.top_cells())
                if len(top_cells) != 1:
                    raise SystemExit(f"comparator: {path} must hold one top cell")
                target = layout.create_cell(piece.cell)
                target.copy_tree(top_cells[0])
                cells[piece.cell] = target
                geometries[piece.cell] = Geometry.read(layout, target, piece.device.kind)

    top = layout.create_cell("comparator")
    builder = Builder(layout, top)
    rows = place(laid, geometries)

    # Pins in row coordinates, each row centred on the axis
    for row in rows:
        shift = -row["width"] / 2
        row["shift"] = shift
        base = 0.0
        pins = [Pin(pin.net, pin.x + shift, pin.y) for pin in row["pins"]]
        metal = []
        for piece, origin, geometry in row["placed"]:
            found, drawn = piece_pins(piece, origin + shift, geometry, base)
            pins += found
            metal += drawn
        row["all_pins"] = pins
        row["metal"] = metal
        row["height"] = max((geometry.bbox.height() - (geometry.ring_bottom - geometry.bbox.bottom)
                             for _, _, geometry in row["placed"]), default=0.0)
        row["depth"] = max((geometry.ring_bottom - geometry.bbox.bottom for _, _, geometry in row["placed"]),
                           default=0.0)
        if row["kind"] == "DNW":
            row["tap_x"] = row["islands"][0][1] + shift - ISLAND_MARGIN - 1.2 - DNW_INSIDE + 0.9
            row["all_pins"].append(Pin("VDD", row["tap_x"], 1.0))

    # Channels and trunks
    partner = {}
    for left, right in PAIRS:
        partner[left], partner[right] = right, left
    rows_of = {}
    for index, row in enumerate(rows):
        for pin in row["all_pins"]:
            pin.row = index
            rows_of.setdefault(pin.net, []).append(index)
    for net, found in rows_of.items():
        if len(found) < 2 and net not in ports:
            raise SystemExit(f"comparator: net {net} has a single pin")
    missing_ports = [port for port in ports if port not in rows_of]
    if missing_ports:
        raise SystemExit(f"comparator: no device reaches port {', '.join(missing_ports)}")
    half_width = max(row["width"] for row in rows) / 2 + COLUMN_MARGIN
    forced = set()
    while True:
        channel_pins, trunk_nets = connect(rows, rows_of, forced)
        trunk_x = place_trunks(trunk_nets, channel_pins, partner, half_width)
        channels, stuck = [], None
        for index, pins in enumerate(channel_pins):
            spans = channel_spans(pins, trunk_x)
            if rows[index]["name"] in SYMMETRIC_ROWS:
                tracks = assign_symmetric(spans, partner, trunk_x)
            else:
                tracks = assign_tracks(spans, partner, vertical_constraints(pins, index))
            if isinstance(tracks, set):
                stuck = tracks
                break
            channels.append(tracks)
        if stuck is None:
            break

        # Send the net that waits on most others, and its mirror, to trunks
        blocked = vertical_constraints(channel_pins[index], index)
        net = max(sorted(stuck), key=lambda name: len(blocked.get(name, set()) & stuck))
        forced.update({net, partner.get(net, net)})
        print(f"comparator: channel {index} has a cycle, so {net} goes through a trunk")

    # Rows and channels from the bottom up
    y = 0.0
    track_y = {}
    for index, row in enumerate(rows):
        if row["kind"] == "CAP":
            y += CAP_CLEARANCE
        row["base"] = y + row["depth"]
        y = row["base"] + row["height"]
        if row["kind"] == "CAP":
            break
        tracks = channels[index]
        following = rows[index + 1]["kind"] if index + 1 < len(rows) else None
        needed = MIN_CHANNEL
        if "DNW" in (row["kind"], following):
            needed = DNW_CLEARANCE + DNW_INSIDE + ISLAND_MARGIN + 1.0
        level = y + CHANNEL_MARGIN
        for track in tracks:
            centre = level + track["width"] / 2
            track["level"] = centre
            for net in track["nets"]:
                if not track.get("shield"):
                    track_y.setdefault(index, {})[net] = (centre, track["width"])
            level += track["width"] + TRACK_SPACE
        y = max(level + CHANNEL_MARGIN, y + needed)

    # Devices
    for row in rows:
        for piece, origin, geometry in row["placed"]:
            x = origin + row["shift"]
            y0 = row["base"] - geometry.ring_bottom
            if piece.mirror:
                transform = db.DCplxTrans(1, 180, True, x, y0)
            else:
                transform = db.DCplxTrans(1, 0, False, x, y0)
            top.insert(db.DCellInstArray(cells[piece.cell].cell_index(), transform))
        for shape in row["metal"]:
            builder.add(METAL1, shape.moved(db.DVector(0, row["base"])))

        # Body straps on li, and the contact that takes each group's body up
        for strap in row["straps"]:
            if strap[0] == "pad":
                x = strap[1] + row["shift"]
                builder.add(LI, square(x, row["base"] + 0.085, 0.41))
                builder.add(MCON, square(x, row["base"] + 0.085, 0.17))
            else:
                builder.add(LI, box(strap[1] + row["shift"], row["base"], strap[2] + row["shift"], row["base"] + 0.17))

        # Wells of each row
        if row["kind"] == "VDD":
            bottom = row["base"] - row["depth"]
            builder.add(NWELL, box(-row["width"] / 2 - 0.2, bottom, row["width"] / 2 + 0.2, row["base"] + row["height"]))
        if row["kind"] == "DNW":
            draw_deep_well(builder, row)

    # Pins to their tracks; same-net pins close together share one via
    drawn = {}
    for index, row in enumerate(rows):
        for pin in row["all_pins"]:
            y = pin.y + row["base"]
            if pin.via:
                builder.via1(pin.x, y)
            for channel in pin.channels:
                level, width = track_y[channel][pin.net]
                if pin.down:
                    builder.add(METAL4, box(pin.x - TRUNK / 2, level, pin.x + TRUNK / 2, y + 0.2))
                    builder.via3(pin.x, level, width)
                    continue
                builder.add(METAL2, box(pin.x - LINE / 2, min(y, level), pin.x + LINE / 2, max(y, level)))
                near = drawn.setdefault((channel, pin.net), [])
                if all(abs(pin.x - other) >= 0.6 for other in near):
                    builder.via2(pin.x, level, width)
                    near.append(pin.x)

    # Same-net pins close together share one met2 bar at their track
    for channel, pins in enumerate(channel_pins):
        by_net = {}
        for pin in pins:
            if not pin.down:
                by_net.setdefault(pin.net, []).append(pin.x)
        for net, xs in by_net.items():
            xs.sort()
            level, _ = track_y[channel][net]
            for first, second in zip(xs, xs[1:]):
                if 0 < second - first < 0.6:
                    builder.add(METAL2, box(first, level - VIA2_PAD_METAL2 / 2, second, level + VIA2_PAD_METAL2 / 2))

    # Tracks and trunks
    reach = {}
    for index, tracks in enumerate(channels):
        if index not in track_y:
            continue
        for track in tracks:
            for net, (left, right) in zip(track["nets"], track["spans"]):
                level, width = track["level"], track["width"]
                builder.add(METAL3, box(left - 0.2, level - width / 2, right + 0.2, level + width / 2))
                if net in trunk_x:
                    x, _ = trunk_x[net]
                    builder.via3(x, level, width)
                    low, high = reach.get(net, (level, level))
                    reach[net] = (min(low, level), max(high, level))
    for net, (x, width) in trunk_x.items():
        low, high = reach[net]
        builder.add(METAL4, box(x - width / 2, low - 0.3, x + width / 2, high + 0.3))

    # Port labels on a trunk, or else on the lowest track of the port
    for port in ports:
        if port in trunk_x:
            x, width = trunk_x[port]
            low, high = reach[port]
            builder.add(PINS[METAL4], box(x - width / 2, high - 0.3, x + width / 2, high + 0.3))
            top.shapes(layout.layer(*LABELS[METAL4])).insert(db.DText(port, db.DTrans(db.DPoint(x, high))))
            continue
        index = min(channel for channel in track_y if port in track_y[channel])
        level, width = track_y[index][port]
        left = next(span[0] for track in channels[index] for net, span in zip(track["nets"], track["spans"])
                    if net == port)
        builder.add(PINS[METAL3], box(left - 0.2, level - width / 2, left + 0.4, level + width / 2))
        top.shapes(layout.layer(*LABELS[METAL3])).insert(db.DText(port, db.DTrans(db.DPoint(left, level))))

    bounds = top.dbbox()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    for row in rows:
        print(f"comparator: row {row['name']}, {row['width']:.1f} um wide")
    print(f"comparator: {len(trunk_x)} trunks, {sum(len(t) for t in channels)} tracks in {len(rows) - 1} channels")
    print(f"comparator: cell of {bounds.width():.2f} x {bounds.height():.2f} um "
          f"({bounds.width() * bounds.height():.0f} um2), wrote {output}")


def draw_deep_well(builder, row):
    shift, base = row["shift"], row["base"]
    bottom = base - row["depth"] - ISLAND_MARGIN
    top = base + row["height"] + ISLAND_MARGIN
    islands = db.Region()
    for body, start, end in row["islands"]:
        if body == "VDD":
            continue
        islands.insert(db.Box(*(round(value / GRID) * 5 for value in
                                (start + shift - ISLAND_MARGIN, bottom, end + shift + ISLAND_MARGIN, top))))
    left = row["islands"][0][1] + shift - ISLAND_MARGIN - DNW_INSIDE - 1.2
    right = row["islands"][-1][2] + shift + ISLAND_MARGIN + DNW_INSIDE + 1.2
    deep = box(left, bottom - DNW_INSIDE, right, top + DNW_INSIDE)
    builder.add(DNWELL, deep)
    well = db.Region(db.Box(*(round(value / GRID) * 5 for value in
                              (deep.left - DNW_OUTSIDE, deep.bottom - DNW_OUTSIDE,
                               deep.right + DNW_OUTSIDE, deep.top + DNW_OUTSIDE))))
    well -= islands
    builder.top.shapes(builder.layout.layer(*NWELL)).insert(well)

    # Tap the well at its left end
    builder.tap(row["tap_x"], base, base + 2.0, True)


def main():
    parser = argparse.ArgumentParser(description="Lay out the comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("devices", help="write the list of device cells")
    listing.add_argument("netlist")
    listing.add_argument("output")
    assemble = commands.add_parser("assemble", help="place and wire the device cells")
    assemble.add_argument("netlist")
    assemble.add_argument("folder")
    assemble.add_argument("output")
    arguments = parser.parse_args()
    if arguments.command == "devices":
        device_list(arguments.netlist, arguments.output)
    else:
        build(arguments.netlist, arguments.folder, arguments.output)


if __name__ == "__main__":
    sys.exit(main())
