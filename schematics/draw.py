"""Generator of the switch sheets and symbols in this folder"""

import sys
from pathlib import Path

from inuvar.kit import DEVICES
from inuvar.schematic import CELL_SYMBOLS
from inuvar.switches import CELL_PORTS, Sizes

FOLDER = Path(__file__).resolve().parent
VERSION = "xschem version=3.4.7 file_version=1.2"
NOTE = "* Template drawn by schematics/draw.py. inuvar writes the sizes into a copy of it."
# Any sizes will do here, since the nets do not depend on them and inuvar sizes a copy of each sheet
PLACEHOLDER = Sizes(input_w=1, reference_w=1, ground_w=1, top_w=1,
                    chain_w={"reference": [1, 1], "ground": [1, 1]}, boot_cap_um=10, pace_l=1, groups=1,
                    boot_devices={"MT": 1, "MTG": 1, "MB1": 1, "MG": 1})
TEMPLATE_SIZES = {"nfet": "L=0.15 W=1 nf=1 mult=1", "pfet": "L=0.15 W=1 nf=1 mult=1", "mim": "W=10 L=10 MF=1"}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
# Take a body this far from its pin, past the model and size texts that the MOS symbols print beside it
BODY_RUN = 80
SUPPLY_RUN = 20
PIN_PITCH = 40
LEAD = 20
BOX_HALF_WIDTH = 80

# Symbols of the cells, with the ports on each side of a box
SYMBOL_SIDES = {
    "switch_cell": {"left": ("VIN", "VREF", "BOOT", "BODY", "D", "HOLD"), "right": ("BP",),
                    "top": ("VDD",), "bottom": ("VSS",)},
    "bootstrap": {"left": ("S", "VIN"), "right": ("BOOT", "BODY", "HOLD"), "top": ("VDD",), "bottom": ("VSS",)},
    "top_switch": {"left": ("VCM", "TOPS"), "right": ("TOP",), "top": ("VDD",), "bottom": ("VSS",)},
}
DIRECTIONS = {
    "switch_cell": {"BP": "inout", "VIN": "inout", "BOOT": "in", "BODY": "in", "D": "in", "HOLD": "in",
                    "VREF": "inout", "VDD": "inout", "VSS": "inout"},
    "bootstrap": {"VIN": "inout", "BOOT": "out", "BODY": "out", "S": "in", "HOLD": "out", "VDD": "inout",
                  "VSS": "inout"},
    "top_switch": {"TOP": "inout", "VCM": "inout", "TOPS": "in", "VDD": "inout", "VSS": "inout"},
}


class DrawError(Exception):
    pass


def symbol_pins(cell):
    """{port: (x, y)} of a cell's symbol, and the box's half height."""
    sides = SYMBOL_SIDES[cell]
    rows = max(2, len(sides["left"]), len(sides["right"]))
    half_height = rows * PIN_PITCH // 2 + PIN_PITCH // 2
    pins = {}
    for side, sign in (("left", -1), ("right", 1)):
        for index, port in enumerate(sides[side]):
            pins[port] = (sign * (BOX_HALF_WIDTH + LEAD), int((index - (len(sides[side]) - 1) / 2) * PIN_PITCH))
    for side, sign in (("top", -1), ("bottom", 1)):
        for index, port in enumerate(sides[side]):
            pins[port] = (int((index - (len(sides[side]) - 1) / 2) * PIN_PITCH), sign * (half_height + LEAD))
    return pins, half_height


def symbol(cell):
    pins, half_height = symbol_pins(cell)
    if sorted(pins) != sorted(CELL_PORTS[cell]):
        raise DrawError(f"symbol {cell}: its sides hold {' '.join(pins)}, not the ports {' '.join(CELL_PORTS[cell])}")
    left, right, top, bottom = -BOX_HALF_WIDTH, BOX_HALF_WIDTH, -half_height, half_height
    lines = [f"v {{{VERSION}", NOTE, "}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
             'template="name=X1"', "}", "V {}", "S {}", "E {}"]

    # Draw the box and a lead to every pin
    lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}",
              f"L 4 {right} {bottom} {left} {bottom} {{}}", f"L 4 {left} {bottom} {left} {top} {{}}"]
    for port in CELL_PORTS[cell]:
        x, y = pins[port]
        lines.append(f"L 4 {x} {y} {max(left, min(right, x))} {max(top, min(bottom, y))} {{}}")

    # Place the pin boxes in port order, which is the order of the netlist line
    for port in CELL_PORTS[cell]:
        x, y = pins[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={DIRECTIONS[cell][port]}}}")

    # Name the pins inside the box
    for port in CELL_PORTS[cell]:
        x, y = pins[port]
        if x < left:
            lines.append(f"T {{{port}}} {left + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > right:
            lines.append(f"T {{{port}}} {right - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif y < top:
            lines.append(f"T {{{port}}} {x - 12} {top + 4} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {x - 12} {bottom - 16} 0 0 0.2 0.2 {{}}")
    lines += [f"T {{@symname}} {left} {top - 22} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {left} {bottom + 4} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


class Sheet:
    def __init__(self, cell, title, parts=()):
        ports, devices = PLACEHOLDER.cells()[cell]
        self.cell = cell
        self.ports = list(ports)
        self.devices = {device.name: device for device in devices}
        self.parts = {name: (part, nets) for name, part, nets in parts}
        self.title = title
        self.instances = []
        self.segments = []
        # Pins of instances: (x, y) -> [(owner, pin, net, or None for a label)]
        self.pins = {}
        self.named = {}
        self.placed = {}
        self.port_names = []
        self.labels = 0

    # Instances
    def _pin(self, point, owner, pin, net):
        self.pins.setdefault(point, []).append((owner, pin, net))

    def device(self, name, x, y):
        device = self.devices[name]
        if name in self.placed:
            raise DrawError(f"{self.cell}: {name} is placed twice")
        symbol = CELL_SYMBOLS[device.kind]
        found = {}
        for (pin, dx, dy, _), net in zip(symbol.pins, device.pins):
            found[pin] = (x + dx, y + dy)
            self._pin(found[pin], name, pin, net)
        self.placed[name] = found
        model = DEVICES[device.kind].removeprefix("sky130_fd_pr__")
        self.instances.append(f"C {{{symbol.path}}} {x} {y} 0 0 "
                              f"{{name={name} {TEMPLATE_SIZES[device.kind]} model={model} spiceprefix=X}}")
        return found

    def part(self, name, x, y):
        cell, nets = self.parts[name]
        pins, _ = symbol_pins(cell)
        found = {}
        for port, net in zip(CELL_PORTS[cell], nets):
            found[port] = (x + pins[port][0], y + pins[port][1])
            self._pin(found[port], name, port, net)
        self.placed[name] = found
        self.instances.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        return found

    def label(self, point, net, right=False):
        """lab_pin at the end of a wire, its text to the left unless right is set."""
        self.labels += 1
        self._pin(point, f"l{self.labels}", "p", None)
        self.named.setdefault(point, []).append(net)
        self.instances.append(f"C {{lab_pin.sym}} {point[0]} {point[1]} 0 {int(right)} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire_label(self, point, net):
        """lab_wire on a wire, its text above it."""
        self.labels += 1
        self._pin(point, f"l{self.labels}", "p", None)
        self.named.setdefault(point, []).append(net)
        self.instances.append(f"C {{lab_wire.sym}} {point[0]} {point[1]} 0 0 "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, point, net, facing_left=False):
        """Port pin at the end of a wire, its arrow to the right of point unless facing_left."""
        kind = PORT_SYMBOLS[DIRECTIONS[self.cell][net]]
        # An ipin's arrow is on its left and the others' on their right
        flip = int(not facing_left) if kind == "ipin.sym" else int(facing_left)
        index = self.ports.index(net) + 1
        self._pin(point, f"p{index}", "p", None)
        self.named.setdefault(point, []).append(net)
        self.port_names.append(net)
        self.instances.append(f"C {{{kind}}} {point[0]} {point[1]} 0 {flip} {{name=p{index} lab={net}}}")

    def wire(self, *points):
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise DrawError(f"{self.cell}: the wire from {start} to {end} is not straight")
            if start == end:
                raise DrawError(f"{self.cell}: a wire of no length at {start}")
            self.segments.append((start, end))

    def pin(self, name, pin):
        return self.placed[name][pin]

    # Sources, bodies and gates
    def supply(self, name):
        """Take a source out to its supply label, with the body tied in on the way when it is on the same net."""
        device = self.devices[name]
        source = self.pin(name, "S")
        sign = -1 if device.kind == "pfet" else 1
        junction = (source[0], source[1] + sign * SUPPLY_RUN)
        end = (source[0], junction[1] + sign * SUPPLY_RUN)
        self.wire(source, junction, end)
        self.label(end, device.net("S"))
        if device.net("B") == device.net("S"):
            self.body_to(name, junction)

    def body_to(self, name, point):
        """Body out past the texts and back along a wire to point."""
        body = self.pin(name, "B")
        corner = (body[0] + BODY_RUN, body[1])
        if point[0] == corner[0]:
            self.wire(body, corner, point)
        else:
            self.wire(body, corner, (corner[0], point[1]), point)

    def body_label(self, name):
        body = self.pin(name, "B")
        end = (body[0] + BODY_RUN, body[1])
        self.wire(body, end)
        self.label(end, self.devices[name].net("B"), right=True)

    def gate_label(self, name, run=60):
        gate = self.pin(name, "G")
        end = (gate[0] - run, gate[1])
        self.wire(gate, end)
        self.label(end, self.devices[name].net("G"))

    def stub_label(self, point, net, run=40):
        end = (point[0] + run, point[1])
        self.wire(point, end)
        self.label(end, net, right=True)

    def inverter(self, prefix, x, y):
        """pfet over nfet with their gates tied: input at (x - 40, y), output at (x + 20, y)."""
        self.device(f"{prefix}P", x, y - 80)
        self.device(f"{prefix}N", x, y + 80)
        self.wire(self.pin(f"{prefix}P", "G"), (x - 40, y - 80), (x - 40, y + 80), self.pin(f"{prefix}N", "G"))
        self.wire(self.pin(f"{prefix}P", "D"), self.pin(f"{prefix}N", "D"))
        self.supply(f"{prefix}P")
        self.supply(f"{prefix}N")
        return (x - 40, y), (x + 20, y)

    def nor(self, prefix, x, y, node):
        """P1 over P2 over N2, N1 to the right: second input at (x - 40, y), output at (x + 300, y)."""
        self.device(f"{prefix}P1", x, y - 200)
        self.device(f"{prefix}P2", x, y - 80)
        self.device(f"{prefix}N2", x, y + 80)
        self.device(f"{prefix}N1", x + 280, y + 80)
        self.wire(self.pin(f"{prefix}P2", "G"), (x - 40, y - 80), (x - 40, y + 80), self.pin(f"{prefix}N2", "G"))
        self.wire(self.pin(f"{prefix}P1", "D"), self.pin(f"{prefix}P2", "S"))
        self.stub_label((x + 20, y - 140), node)
        self.wire(self.pin(f"{prefix}P2", "D"), self.pin(f"{prefix}N2", "D"))
        self.wire((x + 20, y), (x + 300, y), self.pin(f"{prefix}N1", "D"))
        for name in (f"{prefix}P1", f"{prefix}N2", f"{prefix}N1"):
            self.supply(name)
        self.body_label(f"{prefix}P2")
        self.gate_label(f"{prefix}P1")
        self.gate_label(f"{prefix}N1")
        return (x - 40, y), (x + 300, y)

    # Connectivity
    def _split(self):
        """Cut wires at every pin and wire end inside them, so that xschem joins exactly what is drawn."""
        stops = set(self.pins) | {point for segment in self.segments for point in segment}
        found = []
        for start, end in self.segments:
            inside = [point for point in stops if _inside(point, start, end)]
            points = sorted([start, end, *inside])
            found += list(zip(points, points[1:]))
        return found

    def check(self):
        """Wires with their nets, and the count of crossings, after checking every pin's net against its device."""
        segments = self._split()
        parent = {}

        def find(point):
            parent.setdefault(point, point)
            while parent[point] != point:
                parent[point] = parent[parent[point]]
                point = parent[point]
            return point

        for start, end in segments:
            parent[find(start)] = find(end)
        for index, (first_start, first_end) in enumerate(segments):
            for second_start, second_end in segments[index + 1:]:
                if _overlap(first_start, first_end, second_start, second_end):
                    raise DrawError(f"{self.cell}: the wires {first_start}-{first_end} and {second_start}-{second_end} "
                                    f"overlap")

        # Name every group from its labels and ports
        names = {}
        for point, nets in self.named.items():
            names.setdefault(find(point), set()).update(nets)
        for nets in names.values():
            if len(nets) > 1:
                raise DrawError(f"{self.cell}: the nets {' '.join(sorted(nets))} are joined")

        # Check every pin against its device's net
        touched = {point for segment in segments for point in segment}
        for point, owners in self.pins.items():
            for owner, pin, net in owners:
                if net is None:
                    continue
                given = names.get(find(point), set())
                if given != {net}:
                    raise DrawError(f"{self.cell}: pin {pin} of {owner} is on {' '.join(given) or 'no named net'}, "
                                    f"not {net}")
                if point not in touched and not self.named.get(point):
                    raise DrawError(f"{self.cell}: pin {pin} of {owner} is not connected")
        if missing := [name for name in [*self.devices, *self.parts] if name not in self.placed]:
            raise DrawError(f"{self.cell}: {missing[0]} is not placed")
        if sorted(self.port_names) != sorted(self.ports):
            raise DrawError(f"{self.cell}: the port pins are {' '.join(self.port_names)}, not {' '.join(self.ports)}")

        # Find wire ends that touch nothing
        ends = {}
        for segment in segments:
            for point in segment:
                ends[point] = ends.get(point, 0) + 1
        if loose := [point for point, count in ends.items() if count == 1 and point not in self.pins]:
            raise DrawError(f"{self.cell}: the wire end at {loose[0]} touches nothing")
        crossings = [(first, second) for index, first in enumerate(segments) for second in segments[index + 1:]
                     if _cross(*first, *second)]
        return [(start, end, min(names.get(find(start)))) for start, end in segments], crossings

    def drawing(self):
        segments, crossings = self.check()
        points = [point for segment in self.segments for point in segment] + list(self.pins)
        left, top = min(x for x, _ in points), min(y for _, y in points)
        lines = [f"v {{{VERSION}", NOTE, "}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{self.title}}} {left} {top - 60} 0 0 0.6 0.6 {{}}"]
        lines += [f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}" for start, end, net in segments]
        lines += self.instances
        return "\n".join(lines) + "\n", crossings


def _inside(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def _overlap(first_start, first_end, second_start, second_end):
    for axis in (0, 1):
        other = 1 - axis
        if first_start[axis] == first_end[axis] == second_start[axis] == second_end[axis]:
            first = sorted((first_start[other], first_end[other]))
            second = sorted((second_start[other], second_end[other]))
            return min(first[1], second[1]) > max(first[0], second[0])
    return False


def _cross(first_start, first_end, second_start, second_end):
    """True when a vertical and a horizontal wire cross inside both."""
    first, second = (first_start, first_end), (second_start, second_end)
    for (vertical_start, vertical_end), (horizontal_start, horizontal_end) in ((first, second), (second, first)):
        x, y = vertical_start[0], horizontal_start[1]
        if vertical_start[0] == vertical_end[0] and horizontal_start[1] == horizontal_end[1]:
            if (min(horizontal_start[0], horizontal_end[0]) < x < max(horizontal_start[0], horizontal_end[0])
                    and min(vertical_start[1], vertical_end[1]) < y < max(vertical_start[1], vertical_end[1])):
                return True
    return False


def switch_cell():
    sheet = Sheet("switch_cell", "Switch cell")
    upper, lower = -300, 340

    # NAND of D and HOLD
    sheet.device("MAP1", 0, upper - 80)
    sheet.device("MAN1", 0, upper + 80)
    sheet.device("MAN2", 0, upper + 200)
    sheet.device("MAP2", 280, upper - 80)
    sheet.wire(sheet.pin("MAP1", "G"), (-40, upper - 80), (-40, upper + 80), sheet.pin("MAN1", "G"))
    sheet.wire((-160, upper), (-40, upper))
    sheet.port((-160, upper), "D", facing_left=True)
    sheet.wire(sheet.pin("MAP1", "D"), sheet.pin("MAN1", "D"))
    sheet.wire(sheet.pin("MAN1", "S"), sheet.pin("MAN2", "D"))
    sheet.stub_label((20, upper + 140), "PX")
    sheet.wire(sheet.pin("MAP2", "D"), (300, upper))
    for name in ("MAP1", "MAP2", "MAN2"):
        sheet.supply(name)
    sheet.body_label("MAN1")
    sheet.gate_label("MAP2")
    sheet.gate_label("MAN2")

    # HOLD inverter and the NOR of D and HOLDB
    hold_in, hold_out = sheet.inverter("MH", -280, lower)
    sheet.wire((-440, lower), hold_in)
    sheet.port((-440, lower), "HOLD", facing_left=True)
    nor_in, nor_out = sheet.nor("MO", 0, lower, "NX")
    sheet.wire(hold_out, nor_in)
    sheet.wire_label((-140, lower), "HOLDB")

    # Inverter chains to the path gates
    for prefix, row, start, names in (("MP", upper, (20, upper), ("PA", "PB", "PG")),
                                      ("MN", lower, nor_out, ("NA", "NB", "NG"))):
        given = start
        for index, name in enumerate(names[:2]):
            chain_in, chain_out = sheet.inverter(f"{prefix}{index + 1}", 480 + 240 * index, row)
            sheet.wire(given, chain_in)
            sheet.wire_label((chain_in[0] - 60, row), name)
            given = chain_out
        sheet.wire(given, (1020, row))
        sheet.wire_label((920, row), names[2])

    # Paths to VREF, VSS and VIN on the plate
    sheet.device("MREF", 1040, upper)
    sheet.device("MGND", 1040, lower)
    sheet.device("MIN", 1300, 60)
    sheet.wire(sheet.pin("MREF", "S"), (1060, upper - 100), (1240, upper - 100))
    sheet.port((1240, upper - 100), "VREF")
    sheet.body_label("MREF")
    sheet.supply("MGND")
    sheet.wire(sheet.pin("MREF", "D"), sheet.pin("MGND", "D"))
    sheet.wire((1060, 0), (1320, 0), sheet.pin("MIN", "D"))
    sheet.wire((1320, 0), (1480, 0))
    sheet.port((1480, 0), "BP")
    sheet.wire((1180, 60), sheet.pin("MIN", "G"))
    sheet.port((1180, 60), "BOOT", facing_left=True)
    sheet.wire(sheet.pin("MIN", "B"), (1480, 60))
    sheet.port((1480, 60), "BODY")
    sheet.wire(sheet.pin("MIN", "S"), (1320, 160), (1480, 160))
    sheet.port((1480, 160), "VIN")
    sheet.device("MINP", 1300, 300)
    sheet.wire(sheet.pin("MINP", "S"), (1320, 160))
    sheet.stub_label(sheet.pin("MINP", "D"), "BP")
    sheet.gate_label("MINP")
    sheet.body_label("MINP")

    # Supplies
    sheet.port((-440, -560), "VDD")
    sheet.port((-440, -520), "VSS")
    return sheet


def bootstrap():
    sheet = Sheet("bootstrap", "Bootstrap")
    top, bottom = -160, 200

    # Capacitor and its top plate T
    sheet.device("CB", 0, 0)
    sheet.wire(sheet.pin("CB", "c0"), (0, top), (940, top))
    sheet.wire_label((100, top), "T")
    sheet.device("MT", 400, -260)
    sheet.wire(sheet.pin("MT", "D"), (420, top))
    sheet.supply("MT")
    sheet.body_to("MT", (500, top))
    sheet.gate_label("MT")
    for name, x in (("MPT", 200), ("MTG", 840)):
        sheet.device(name, x, -60)
        sheet.wire(sheet.pin(name, "S"), (x + 20, top))
        sheet.body_to(name, (x + 100, top))
    sheet.gate_label("MPT")

    # Gate switch control P
    sheet.device("MP1", 200, 90)
    sheet.device("MP2", 560, 90)
    sheet.wire(sheet.pin("MPT", "D"), (220, 0), (780, 0), (780, -60), sheet.pin("MTG", "G"))
    sheet.wire(sheet.pin("MP1", "D"), (220, 0))
    sheet.wire(sheet.pin("MP2", "D"), (580, 0))
    sheet.wire_label((360, 0), "P")
    sheet.body_label("MP1")
    sheet.gate_label("MP1")
    sheet.gate_label("MP2")

    # Bottom plate BODY
    sheet.wire(sheet.pin("CB", "c1"), (0, bottom))
    sheet.device("MB2", -240, 90)
    sheet.wire(sheet.pin("MB2", "D"), (-220, 0), (-400, 0))
    sheet.port((-400, 0), "VIN", facing_left=True)
    sheet.gate_label("MB2")
    sheet.wire((-400, bottom), (660, bottom))
    sheet.port((-400, bottom), "BODY", facing_left=True)
    for name in ("MB2", "MP1", "MP2"):
        sheet.wire(sheet.pin(name, "S"), (sheet.pin(name, "S")[0], bottom))
    for name in ("MB2", "MP2"):
        sheet.body_to(name, (sheet.pin(name, "B")[0] + BODY_RUN, bottom))
    sheet.device("MB1W", 120, 290)
    sheet.device("MB1", 400, 290)
    for name in ("MB1W", "MB1"):
        sheet.wire(sheet.pin(name, "D"), (sheet.pin(name, "D")[0], bottom))
        sheet.supply(name)
        sheet.gate_label(name)

    # Gates BOOT and their cascode pulldown
    sheet.device("MG1", 840, 90)
    sheet.device("MG2", 840, 240)
    sheet.wire(sheet.pin("MTG", "D"), sheet.pin("MG1", "D"))
    sheet.wire((860, 0), (1040, 0))
    sheet.port((1040, 0), "BOOT")
    sheet.wire(sheet.pin("MG1", "S"), sheet.pin("MG2", "D"))
    sheet.stub_label((860, 165), "X")
    sheet.body_label("MG1")
    sheet.gate_label("MG1")
    sheet.gate_label("MG2")
    sheet.supply("MG2")

    # Sequencing: SAMPLE buffered, two delays, then the bottom plate's hold and the NORs
    row = 700
    given = (-160, row)
    sheet.port(given, "S", facing_left=True)
    for index, (prefix, net) in enumerate((("MS", "SB"), ("MSI", "SI"), ("MD1", "D1"), ("MD2", "SD1"), ("MD3", "D3"),
                                           ("MD4", "SD2"))):
        chain_in, chain_out = sheet.inverter(prefix, 240 * index, row)
        sheet.wire(given, chain_in)
        given = chain_out
        if index < 5:
            sheet.wire_label((chain_out[0] + 100, row), net)
    sheet.stub_label(given, "SD2", run=100)

    # Gate capacitors on the delay nodes
    for index, name in enumerate(("MC1", "MC2", "MC3", "MC4"), 2):
        x = 240 * index
        sheet.device(name, x + 180, row + 320)
        sheet.wire((x + 120, row), (x + 120, row + 320), sheet.pin(name, "G"))
        sheet.supply(name)
        sheet.stub_label(sheet.pin(name, "D"), "VSS")
    bias_in, bias_out = sheet.inverter("MBG", 1520, row)
    sheet.wire((1420, row), bias_in)
    sheet.label((1420, row), "SD1")
    sheet.stub_label(bias_out, "BG", run=60)
    for prefix, x, second, output in (("MGG", 1840, "SD1", "GG"), ("MH", 2400, "SD2", "HOLD")):
        nor_in, nor_out = sheet.nor(prefix, x, row, f"{prefix}X")
        sheet.wire((x - 100, row), nor_in)
        sheet.label((x - 100, row), second)
        if output == "HOLD":
            sheet.wire(nor_out, (nor_out[0] + 120, row))
            sheet.port((nor_out[0] + 120, row), "HOLD")
        else:
            sheet.stub_label(nor_out, output, run=60)

    # Supplies
    sheet.port((-400, -420), "VDD")
    sheet.port((-400, -380), "VSS")
    return sheet


def top_switch():
    sheet = Sheet("top_switch", "Top-plate switch", PLACEHOLDER.top_switch_parts())
    sheet.part("XB", 0, 0)
    sheet.device("MTOP", 320, -40)

    # Bootstrap and its labels
    sheet.wire(sheet.pin("XB", "S"), (-240, -20))
    sheet.port((-240, -20), "TOPS", facing_left=True)
    sheet.wire(sheet.pin("XB", "BOOT"), sheet.pin("MTOP", "G"))
    sheet.wire_label((180, -40), "GT")
    sheet.stub_label(sheet.pin("XB", "BODY"), "BT", run=60)
    sheet.stub_label(sheet.pin("XB", "HOLD"), "HOLDT", run=60)
    for port, run in (("VDD", -40), ("VSS", 40)):
        pin = sheet.pin("XB", port)
        sheet.wire(pin, (pin[0], pin[1] + run))
        sheet.label((pin[0], pin[1] + run), port)

    # Switch between the top plate and VCM
    sheet.wire(sheet.pin("MTOP", "D"), (340, -160), (480, -160))
    sheet.port((480, -160), "TOP")
    sheet.body_label("MTOP")
    sheet.wire(sheet.pin("XB", "VIN"), (-160, 20), (-160, 200), (340, 200), sheet.pin("MTOP", "S"))
    sheet.wire((-160, 200), (-240, 200))
    sheet.port((-240, 200), "VCM", facing_left=True)

    # Supplies
    sheet.port((-240, -240), "VDD")
    sheet.port((-240, -200), "VSS")
    return sheet


def main():
    for make in (switch_cell, bootstrap, top_switch):
        sheet = make()
        text, crossings = sheet.drawing()
        (FOLDER / f"{sheet.cell}.sch").write_text(text)
        (FOLDER / f"{sheet.cell}.sym").write_text(symbol(sheet.cell))
        print(f"draw: {sheet.cell}.sch, {len(sheet.devices)} devices, {len(sheet.segments)} wires, "
              f"{len(crossings)} crossings")
        for first, second in crossings:
            print(f"draw:   {first} crosses {second}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
