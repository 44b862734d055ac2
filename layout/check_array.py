"""Capacitor array check"""

import sys
import time
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from check_capm import CheckError, drawn, read
from inuvar.cdac import BOTTOM

CAPM = (89, 44)
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}
CONTACT, LABEL = 44, 5
LIMIT_PITCHES = 0.25
SIDES = ("P", "N")
DIRECTIONS = {(-1, 0): "left", (1, 0): "right", (0, -1): "below", (0, 1): "above"}
# Distances are taken between every pair of MIMs, so work through them this many rows at a time
BLOCK = 256
SHOWN = 5


def labels(layout, cell, number):
    found = db.Texts()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype == LABEL:
            found += db.Texts(cell.begin_shapes_rec(index))
    return found


def extract(layout, cell, capm):
    """Nets of the flattened layout, and the met3 region to probe them on."""
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    metal = {name: drawn(layout, cell, number, None) for name, number in METALS.items()}
    via = {name: drawn(layout, cell, number, (CONTACT,))
           for name, number in zip(("via1", "via2", "via3"), METALS.values())}

    # Split via3: on a MIM it lands the top plate on met4, elsewhere the bottom plate
    via["via3 on capm"] = via["via3"] & capm
    via["via3"] = via["via3"] - capm
    layers = {**metal, **via, "capm": capm}
    for name, layer in layers.items():
        extractor.register(layer, name)
        extractor.connect(layer)

    # Connect the stack
    chain = ["met1", "via1", "met2", "via2", "met3", "via3", "met4"]
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(capm, layers["via3 on capm"])
    extractor.connect(layers["via3 on capm"], metal["met4"])

    # Attach each metal's labels
    for name, number in METALS.items():
        texts = labels(layout, cell, number)
        extractor.register(texts, f"{name} labels")
        extractor.connect(metal[name], texts)

    extractor.extract_netlist()
    return extractor, metal["met3"]


def mode(values):
    found, counts = np.unique(values, return_counts=True)
    return found[counts.argmax()]


def step(centres, axis):
    """Most common distance from a MIM to its nearest MIM that lies further along the axis than across it."""
    far = np.iinfo(np.int64).max
    nearest = []
    for start in range(0, len(centres), BLOCK):
        offsets = np.abs(centres[None, :, :] - centres[start:start + BLOCK, None, :])
        along = np.where(offsets[..., axis] > offsets[..., 1 - axis], offsets[..., axis], far)
        nearest.append(along.min(axis=1))
    nearest = np.concatenate(nearest)
    nearest = nearest[nearest < far]
    return mode(nearest) if nearest.size else 0


def nearest(points, others):
    """Index of the nearest of others to each point."""
    found = []
    for start in range(0, len(points), BLOCK):
        offsets = (points[start:start + BLOCK, None, :] - others[None, :, :]).astype(float)
        found.append(np.hypot(offsets[..., 0], offsets[..., 1]).argmin(axis=1))
    return np.concatenate(found) if found else np.zeros(0, dtype=int)


def listed(places):
    return ", ".join(places[:SHOWN])


def named(bit):
    return "T" if bit == "T" else f"bit {bit}"


@dataclass
class Mims:
    """Every MIM's centre in database units and the net of its bottom plate."""

    unit: float
    centres: np.ndarray
    names: list
    kinds: np.ndarray
    sides: np.ndarray
    bits: list
    findings: list

    def at(self, point):
        return f"({point[0] * self.unit:.3f}, {point[1] * self.unit:.3f}) um"


def mims(path):
    layout, cell = read(path)
    capm = drawn(layout, cell, CAPM[0], (CAPM[1],))
    if capm.is_empty():
        raise CheckError(f"{path}: no MIM (capm {CAPM[0]}/{CAPM[1]}) to check")
    extractor, plate = extract(layout, cell, capm)

    # Name every net that carries two labels
    findings = []
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            if "," in net.name:
                findings.append(f"short: one net carries the labels {', '.join(sorted(net.name.split(',')))}")

    # Sort the MIMs by their bottom plate's label
    centres, names, kinds, sides, bits = [], [], [], [], []
    unread = {}
    for mim in capm.each_merged():
        centre = mim.bbox().center()
        net = extractor.probe_net(plate, centre)
        name = net.name if net else None
        match = BOTTOM.match(name) if name else None
        if match:
            kind, side, bit = "active", match[1].upper(), "T" if match[3] else int(match[2])
        elif name and name.upper() == "VSS":
            kind, side, bit = "dummy", None, None
        else:
            kind, side, bit = "other", None, None
            if net is None:
                unread.setdefault("no met3 under their centre", []).append(centre)
            elif not name:
                unread.setdefault("a bottom plate that reaches no label", []).append(centre)
            elif "," not in name:
                unread.setdefault(f"a bottom plate on {name}, neither a bottom-plate net nor VSS", []).append(centre)
        centres.append((centre.x, centre.y))
        names.append(name)
        kinds.append(kind)
        sides.append(side)
        bits.append(bit)

    found = Mims(layout.dbu, np.array(centres, dtype=np.int64), names, np.array(kinds), np.array(sides, dtype=object),
                 bits, findings)
    for reason, places in unread.items():
        findings.append(f"MIMs with {reason}: {len(places)}, first at "
                        f"{listed([found.at((place.x, place.y)) for place in places])}")
    return found


def check_side(path, found, side, pitch):
    """Counts and centroid distances of one side, with its findings added to the others."""
    active = found.kinds == "active"
    on_side = found.sides == side
    members = np.flatnonzero(on_side & active)
    if not members.size:
        raise CheckError(f"{path}: side {side} has no active unit")

    # Place the side's MIMs in its own grid
    origin = np.array([mode(found.centres[on_side, axis] % pitch[axis]) for axis in (0, 1)])
    position = (found.centres - origin) / pitch
    cells = np.rint(position).astype(int)
    taken = {}
    for index in np.flatnonzero(on_side):
        taken.setdefault(tuple(cells[index]), []).append(index)
    for indices in taken.values():
        if len(indices) > 1:
            found.findings.append(f"side {side}: {len(indices)} MIMs in one grid cell, at "
                                  f"{', '.join(found.at(found.centres[index]) for index in indices)}")

    # Find the centre of the active cells
    low, high = cells[members].min(axis=0), cells[members].max(axis=0)
    size = high - low + 1
    if size[0] % 2 or size[1] % 2:
        raise CheckError(f"{path}: side {side}: the active grid of {size[0]} x {size[1]} cells "
                         f"has no central four cells")
    centre = (low + high) / 2

    # Check the four neighbours of every active unit
    lonely = []
    for index in members:
        for offset, direction in DIRECTIONS.items():
            if tuple(cells[index] + offset) not in taken:
                lonely.append(f"{found.names[index]} at {found.at(found.centres[index])} {direction}")
    if lonely:
        found.findings.append(f"side {side}: sides of active units with no unit beside them: {len(lonely)}, "
                              f"first {listed(lonely)}")

    # Check each bit's centroid
    groups = {}
    for index in members:
        groups.setdefault(found.bits[index], []).append(index)
    distances = {}
    for bit in sorted(groups, key=lambda bit: -1 if bit == "T" else bit, reverse=True):
        if len(groups[bit]) < 2:
            continue
        offset = position[groups[bit]].mean(axis=0) - centre
        distances[bit] = float(np.hypot(*offset))
        if distances[bit] > LIMIT_PITCHES:
            found.findings.append(f"side {side}: bit {bit} has its centroid {distances[bit]:.3f} pitches from the "
                                  f"centre, more than {LIMIT_PITCHES}")

    # Check bit 0 and T on one diagonal of the central four
    middle = (low + high - 1) // 2
    central = {(column, row) for column in (middle[0], middle[0] + 1) for row in (middle[1], middle[1] + 1)}
    single = {}
    for bit in (0, "T"):
        count = len(groups.get(bit, []))
        if count == 1:
            single[bit] = tuple(int(value) for value in cells[groups[bit][0]] - low)
        else:
            found.findings.append(f"side {side}: {named(bit)} has {count} units, not one")
    if len(single) == 2:
        (column, row), (other_column, other_row) = single[0], single["T"]
        inside = {tuple(int(value) for value in cell - low) for cell in central}
        if not ({single[0], single["T"]} <= inside and column != other_column and row != other_row):
            found.findings.append(f"side {side}: bit 0 in cell {single[0]} and T in cell {single['T']} of the "
                                  f"active grid, not on one diagonal of the central four")

    return {
        "active": len(members), "dummy": int(np.sum(on_side & (found.kinds == "dummy"))),
        "grid": tuple(int(value) for value in size), "distances": distances,
        "worst": max(distances.items(), key=lambda item: item[1], default=None), "single": single,
    }


def check(path):
    """Counts, pitch, centroid distances and findings of both sides of the array in one GDS."""
    found = mims(path)
    pitch = np.array([step(found.centres, axis) for axis in (0, 1)])
    if not pitch.all():
        raise CheckError(f"{path}: no two MIMs side by side in x and in y, so no pitch")

    # Give every other MIM the side of its nearest active unit
    active = found.kinds == "active"
    if not active.any():
        raise CheckError(f"{path}: no MIM on a bottom-plate net")
    found.sides[~active] = found.sides[active][nearest(found.centres[~active], found.centres[active])]

    sides = {side: check_side(path, found, side, pitch) for side in SIDES}
    return {"mims": len(found.centres), "pitch": tuple(pitch * found.unit), "sides": sides, "findings": found.findings}


def main(paths):
    if not paths:
        print("usage: python3 layout/check_array.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        started = time.monotonic()
        try:
            result = check(path)
        except CheckError as error:
            print(f"check_array: error: {error}", file=sys.stderr)
            failed = True
            continue
        pitch_x, pitch_y = result["pitch"]
        print(f"check_array: {path}: {result['mims']} MIMs at a pitch of {pitch_x:g} x {pitch_y:g} um")
        for side, found in result["sides"].items():
            print(f"check_array: {path}: side {side}: {found['active']} active and {found['dummy']} dummy units, "
                  f"{found['grid'][0]} x {found['grid'][1]} active cells")
            for bit, distance in found["distances"].items():
                print(f"check_array: {path}: side {side}: bit {bit} centroid {distance:.3f} pitches from the centre")
            if found["worst"]:
                print(f"check_array: {path}: side {side}: largest centroid distance {found['worst'][1]:.3f} pitches, "
                      f"{named(found['worst'][0])}, limit {LIMIT_PITCHES}")
            for bit, cell in found["single"].items():
                print(f"check_array: {path}: side {side}: {named(bit)} in active cell {cell}")
        for finding in result["findings"]:
            print(f"check_array: {path}: {finding}")
            failed = True
        count = len(result["findings"])
        print(f"check_array: {path}: {count or 'no'} finding{'' if count < 2 else 's'} "
              f"in {time.monotonic() - started:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
