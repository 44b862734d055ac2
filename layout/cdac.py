"""CDAC array layout"""

import json
import math
import sys
import time
from pathlib import Path

import klayout.db as db

METAL1 = (68, 20)
VIA1 = (68, 44)
METAL2 = (69, 20)
VIA2 = (69, 44)
METAL3 = (70, 20)
METAL4 = (71, 20)
CAPM = (89, 44)
LABELS = {METAL1: (68, 5), METAL2: (69, 5), METAL3: (70, 5), METAL4: (71, 5)}

# Magic capm.11 keeps a MIM 1.34 um from any met3 that does not surround it
MIM_TO_METAL3 = 1.34
# met3.3d spaces met3 wider than 3 um, as every stretched plate is, by 0.4 um
METAL3_SPACE = 0.4
PITCH_MARGIN = 0.1
PITCH_STEP = 0.1
METAL4_SPACE = 0.35
VIA1_SIZE = 0.15
VIA1_ENCLOSURE = 0.085
VIA2_SIZE = 0.2
STUB_WIDTH = 0.4
RING_HALF = 0.4
TRACK_WIDTH = 0.26
TRACK_PITCH = 0.4
WIDE_TRACK = 0.3
# capm.10 forbids a met1 or met2 edge inside a MIM, so every track and ring keeps this far from one
MIM_CLEARANCE = 0.1
PLATE_OVERHANG = 0.15
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
TOP_STUB_WIDTH = 0.6
LINE_WIDTH = 0.6
ROW_LINE_WIDTH = 0.3
GAP_SHIELD = 0.3
BAR_WIDTH = 1.0
SPINE_WIDTH = 1.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Unit:
    """Shapes of the generator's unit, relative to its origin."""

    def __init__(self, layout, cell):
        def boxes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            return [shape.dbbox() for shape in cell.shapes(index).each()]

        if len(boxes(CAPM)) != 1 or len(boxes(METAL3)) != 1:
            raise SystemExit("cdac: the unit must hold one MIM on one met3 plate")
        self.layout, self.cell = layout, cell
        self.capm = boxes(CAPM)[0]
        self.plate = boxes(METAL3)[0]
        pieces = boxes(METAL4)
        self.top = next(piece for piece in pieces if piece.overlaps(self.capm))
        self.strip = next(piece for piece in pieces if not piece.overlaps(self.capm))

        # Drop the bottom plate beside the MIM, clear of the via3 column
        self.stub_left = self.capm.right + 0.18
        self.via_x = self.stub_left + STUB_WIDTH / 2

    def grow(self, reach):
        """Stretch the met3 plate in y to reach this far past both MIM edges, in a cell around the generator's own."""
        self.plate = box(self.plate.left, self.capm.bottom - reach, self.plate.right, self.capm.top + reach)
        self.placed = self.layout.create_cell("cdac_unit_plate")
        self.placed.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans()))
        self.placed.shapes(self.layout.layer(*METAL3)).insert(self.plate)


class Side:
    """One side's units and wiring, with column 0 at the outer edge on the left and row 0 at the bottom."""

    def __init__(self, plan, unit, layout, cell):
        self.plan, self.unit, self.layout, self.cell = plan, unit, layout, cell
        self.ring = plan["ring"]
        self.columns = plan["cols"] + 2 * self.ring
        self.rows = plan["rows"] + 2 * self.ring
        self.first, self.last = self.ring, self.columns - 1 - self.ring
        self.active_rows = range(self.first, self.rows - self.ring)
        self.counts = {}
        self.ports = {}

        # List each row's nets, largest first
        order = [net["suffix"] for net in plan["nets"]]
        self.row_nets = {row: sorted({self.suffix(column, row) for column in range(self.first, self.last + 1)},
                                     key=order.index)
                         for row in self.active_rows}

        # Grow the plates over a band of tracks above and below every MIM
        band = max(self.band_span(len(nets)) for nets in self.row_nets.values())
        self.reach = snap(MIM_CLEARANCE + max(band, 2 * RING_HALF) + PLATE_OVERHANG)
        unit.grow(self.reach)

        # Pick the pitch from capm.11 and the met3 spacing
        reach_x = unit.plate.right - unit.capm.left
        reach_y = unit.plate.top - unit.capm.bottom
        self.pitch_x = self.step(reach_x + MIM_TO_METAL3 + PITCH_MARGIN)
        self.pitch_y = self.step(max(reach_y + MIM_TO_METAL3 + PITCH_MARGIN, unit.plate.height() + METAL3_SPACE))

        # Place the spine beyond the inner dummy column
        inner = (self.columns - 1) * self.pitch_x
        self.spine_left = snap(inner + unit.strip.right + METAL4_SPACE + 0.1)
        self.axis = snap(self.spine_left + SPINE_WIDTH + 0.4)
        self.outer_edge = self.x(0) + unit.plate.left
        self.bottom_edge = self.y(0) + unit.plate.bottom
        self.top_edge = self.y(self.rows - 1) + unit.plate.top

    @staticmethod
    def step(value):
        return round(math.ceil(round(value / PITCH_STEP, 6)) * PITCH_STEP, 3)

    @staticmethod
    def width(tracks):
        return TRACK_WIDTH if tracks > 1 else WIDE_TRACK

    def band_span(self, tracks):
        return (math.ceil(tracks / 2) - 1) * TRACK_PITCH + self.width(tracks)

    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return row * self.pitch_y

    def suffix(self, column, row):
        """Net suffix of a unit, or None for a dummy."""
        inner_column, inner_row = column - self.ring, row - self.ring
        if 0 <= inner_column < self.plan["cols"] and 0 <= inner_row < self.plan["rows"]:
            return self.plan["grid"][inner_row][inner_column]
        return None

    def add(self, layer, shape, count):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        self.counts[count] = self.counts.get(count, 0) + 1

    def via_pair(self, column, row):
        for offset in (-0.2, 0.2):
            self.add(VIA2, square(self.x(column) + self.unit.via_x, self.y(row) + offset, VIA2_SIZE), "via2")

    def stub(self, column, row, target, count):
        """A met2 stub from a unit's via2 pair to a point above or below it."""
        x, centre = self.x(column) + self.unit.via_x, self.y(row)
        end = VIA1_SIZE / 2 + VIA1_ENCLOSURE
        low, high = min(centre - 0.4, target - end), max(centre + 0.4, target + end)
        self.add(METAL2, box(x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high), count)

    def draw(self, unit_index):
        # Place the units
        for row in range(self.rows):
            for column in range(self.columns):
                trans = db.DCplxTrans(db.DVector(self.x(column), self.y(row)))
                self.cell.insert(db.DCellInstArray(unit_index, trans))
                kind = "dummy units" if self.suffix(column, row) is None else "active units"
                self.counts[kind] = self.counts.get(kind, 0) + 1

        self.draw_dummies()
        self.draw_buses(self.draw_rows())
        self.draw_shields()
        self.draw_top()

    def draw_dummies(self):
        unit = self.unit
        top_row, inner_column = self.rows - 1, self.columns - 1

        # Run the ring in the outer bands of the dummy rows
        offset = MIM_CLEARANCE + RING_HALF
        rings = {0: self.y(0) + unit.capm.bottom - offset, top_row: self.y(top_row) + unit.capm.top + offset}

        # Tie each dummy top plate to its own bottom plate
        for row in range(self.rows):
            for column in range(self.columns):
                if self.suffix(column, row) is None:
                    top, strip = unit.top, unit.strip
                    x, y = self.x(column), self.y(row)
                    self.add(METAL4, box(x + top.right - 0.3, y + top.bottom, x + strip.left + 0.3, y + top.top),
                             "dummy ties")
                    self.via_pair(column, row)
                    if row in rings:
                        self.stub(column, row, rings[row], "VSS met2")

        # Join the dummies in a met2 ring that meets the other side at the axis
        for y in rings.values():
            self.add(METAL2, box(self.outer_edge, y - RING_HALF, self.axis, y + RING_HALF), "VSS met2")
        for column in (0, inner_column):
            left = self.x(column) + unit.stub_left
            self.add(METAL2, box(left, rings[0] - RING_HALF, left + STUB_WIDTH, rings[top_row] + RING_HALF),
                     "VSS met2")
        self.ports["VSS"] = (METAL2, db.DPoint(self.axis - 1.0, rings[0]))

    def draw_shields(self):
        # Magic extracts fringe from the top plates onto met1 that is open from above or at its side,
        # and that capacitance lands on whichever net owns the track. The plates cover the tracks in
        # their bands, and VSS met2 covers the gaps between plate columns and the gaps under the row
        # lines, so that no track is open.
        unit = self.unit
        for column in range(self.columns - 1):
            left = self.x(column) + unit.plate.right
            right = self.x(column + 1) + unit.plate.left
            self.add(METAL2, box(left, self.bottom_edge, right, self.top_edge), "met2 shields")

        # Screen the band edges under the row lines
        right = self.x(self.columns - 1) + unit.plate.right
        for row in range(self.rows - 1):
            y = (self.y(row) + self.y(row + 1)) / 2
            self.add(METAL2, box(self.outer_edge, y - GAP_SHIELD / 2, right, y + GAP_SHIELD / 2), "met2 shields")

    def draw_rows(self):
        """Drop every active plate through its own via2 pair and met2 stub to its net's met1 track."""
        unit = self.unit
        ends = {}
        for row in self.active_rows:
            suffixes = self.row_nets[row]
            centre = self.y(row)
            width = self.width(len(suffixes))

            # Deal the tracks to the bands above and below the MIMs, largest net first
            tracks = {}
            for index, suffix in enumerate(suffixes):
                depth = MIM_CLEARANCE + width / 2 + (index // 2) * TRACK_PITCH
                if index % 2 == 0:
                    tracks[suffix] = snap(centre + unit.capm.top + depth)
                else:
                    tracks[suffix] = snap(centre + unit.capm.bottom - depth)

            reach = {}
            for column in range(self.first, self.last + 1):
                suffix = self.suffix(column, row)
                track = tracks[suffix]
                x = self.x(column) + unit.via_x
                self.via_pair(column, row)
                self.stub(column, row, track, "met2 stubs")
                self.add(VIA1, square(x, track, VIA1_SIZE), "via1")
                reach[suffix] = x + 0.2
            for suffix, track in tracks.items():
                ends.setdefault(suffix, []).append((track, reach[suffix], width / 2))
        return ends

    def draw_buses(self, buses):
        """Join each net's tracks on a met2 bus beyond the outer dummy column, shortest bus nearest."""
        order = sorted(buses, key=lambda suffix: (max(y for y, _, _ in buses[suffix]) - min(y for y, _, _ in buses[suffix]),
                                                  suffix))
        for index, suffix in enumerate(order):
            centre = self.outer_edge - 0.6 - index * BUS_PITCH
            ends = buses[suffix]
            low, high = min(y for y, _, _ in ends), max(y for y, _, _ in ends)
            self.add(METAL2, box(centre - BUS_WIDTH / 2, low - 0.2, centre + BUS_WIDTH / 2, high + 0.2), "met2 buses")
            for y, right, half in ends:
                self.add(METAL1, box(centre - 0.2, y - half, right, y + half), "met1 tracks")
                self.add(VIA1, square(centre, y, VIA1_SIZE), "via1")
            self.ports[suffix] = (METAL2, db.DPoint(centre, (low + high) / 2))

    def draw_top(self):
        unit = self.unit
        spine_right = self.spine_left + SPINE_WIDTH
        bottom = self.bottom_edge - METAL4_SPACE - BAR_WIDTH
        top = self.top_edge + METAL4_SPACE + BAR_WIDTH

        # Run a met4 line down the gap right of every column that borders an active unit
        for column in range(self.first - 1, self.last + 1):
            left = self.x(column) + unit.strip.right + METAL4_SPACE
            self.add(METAL4, box(left, bottom, left + LINE_WIDTH, top), "met4 top lines")

        # Cross them with a line in every gap between rows. Without these lines the units next to the
        # dummy rows face VSS top plates across the gap and get less wiring to their own top plate.
        first_line = self.x(self.first - 1) + unit.strip.right + METAL4_SPACE
        for row in range(self.rows - 1):
            y = (self.y(row) + self.y(row + 1)) / 2
            self.add(METAL4, box(first_line, y - ROW_LINE_WIDTH / 2, spine_right, y + ROW_LINE_WIDTH / 2),
                     "met4 row lines")

        # Join each active top plate to the line on its left
        for row in self.active_rows:
            y = self.y(row)
            for column in range(self.first, self.last + 1):
                x = self.x(column)
                line_right = self.x(column - 1) + unit.strip.right + METAL4_SPACE + LINE_WIDTH
                self.add(METAL4, box(line_right - 0.3, y - TOP_STUB_WIDTH / 2, x + unit.top.left + 0.3,
                                     y + TOP_STUB_WIDTH / 2), "met4 top stubs")

        # Tie the lines to the spine with bars beyond the dummy rows
        for low in (bottom, top - BAR_WIDTH):
            self.add(METAL4, box(first_line, low, spine_right, low + BAR_WIDTH), "met4 bars")
        self.add(METAL4, box(self.spine_left, bottom, spine_right, top), "met4 spine")
        self.ports["TOP"] = (METAL4, db.DPoint(self.spine_left + SPINE_WIDTH / 2, (bottom + top) / 2))


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 layout/cdac.py PLAN UNIT_GDS OUT_GDS")
    plan_path, unit_path, out_path = (Path(argument) for argument in sys.argv[1:])
    started = time.monotonic()

    # Read the plan and the unit
    plan = json.loads(plan_path.read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(unit_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"cdac: {unit_path} has {len(tops)} top cells, not one")
    unit_cell = tops[0]
    unit = Unit(layout, unit_cell)
    wanted = (plan["unit"]["w_um"], plan["unit"]["l_um"])
    if abs(unit.capm.width() - wanted[0]) > 1e-6 or abs(unit.capm.height() - wanted[1]) > 1e-6:
        raise SystemExit(f"cdac: the unit's MIM is {unit.capm.width()} x {unit.capm.height()} um, not {wanted}")
    print(f"cdac: plan {plan_path}: {plan['rows']} x {plan['cols']} active units a side, ring {plan['ring']}, "
          f"unit {wanted[0]:g} x {wanted[1]:g} um from {unit_path}")

    # Draw one side
    side_cell = layout.create_cell("cdac_side")
    side = Side(plan, unit, layout, side_cell)
    print(f"cdac: plates reach {side.reach:g} um past each MIM edge in y")
    print(f"cdac: pitch {side.pitch_x:g} x {side.pitch_y:g} um, {side.columns} x {side.rows} units a side")
    side.draw(unit.placed.cell_index())
    for name, count in side.counts.items():
        print(f"cdac: side: {count} {name}")

    # Place side P as drawn and side N mirrored about the axis
    top = layout.create_cell("cdac")
    sides = {"P": db.DCplxTrans(), "N": db.DCplxTrans(db.DTrans(db.DTrans.M90, db.DVector(2 * side.axis, 0)))}
    for trans in sides.values():
        top.insert(db.DCellInstArray(side_cell.cell_index(), trans))

    # Label the ports
    placed = {}
    for name, trans in sides.items():
        for key, (layer, point) in side.ports.items():
            if key == "VSS":
                text = "VSS"
            elif key == "TOP":
                text = f"TOP{name}"
            else:
                text = f"B{name}{key}"
            placed[text] = (layer, trans * point)
    for text, (layer, point) in placed.items():
        top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(point - db.DPoint(0, 0))))
    missing, extra = set(plan["ports"]) - set(placed), set(placed) - set(plan["ports"])
    if missing or extra:
        raise SystemExit(f"cdac: ports missing {sorted(missing)}, not in the plan {sorted(extra)}")
    print(f"cdac: labelled {len(placed)} ports")

    # Write the GDS
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    bounds = top.dbbox()
    print(f"cdac: cell {bounds.width():.2f} x {bounds.height():.2f} um ({bounds.width() * bounds.height():.0f} um2)")
    print(f"cdac: wrote {out_path} in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
