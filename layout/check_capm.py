"""MIM straddle check"""

import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
# capm.10 forbids these layers from straddling a MIM; covering it whole or staying clear is legal.
# The rule table names the metals around the MIM one level low elsewhere (met2 and via2 for met3 and
# via3), and Magic reads capm.8 that way, so met2 is held too. Metals count every datatype but their
# labels (5) and contacts (44), as the kit's KLayout deck reads them.
UNDER = {"nwell": (64, (20,)), "diff": (65, (20,)), "tap": (65, (44,)), "poly": (66, (20,)),
         "li1": (67, None), "met1": (68, None), "met2": (69, None)}
NOT_METAL = (5, 44)
SHOWN = 5


class CheckError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def drawn(layout, cell, number, datatypes):
    """Every shape of a GDS layer number on the given datatypes, or on all but labels and contacts."""
    found = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and (info.datatype in datatypes if datatypes else info.datatype not in NOT_METAL):
            found += db.Region(cell.begin_shapes_rec(index))
    return found


def straddles(path):
    """{layer name: edges of that layer that lie inside a MIM}, the number of MIMs and the database unit."""
    layout, cell = read(path)
    capm = drawn(layout, cell, CAPM[0], (CAPM[1],)).merged()
    if capm.is_empty():
        raise CheckError(f"{path}: no MIM (capm {CAPM[0]}/{CAPM[1]}) to check")
    found = {}
    for name, (number, datatypes) in UNDER.items():
        inside = (drawn(layout, cell, number, datatypes) & capm).edges() - capm.edges()
        if not inside.is_empty():
            found[name] = inside
    return found, capm.count(), layout.dbu


def main(paths):
    if not paths:
        print("usage: python3 layout/check_capm.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            found, count, unit = straddles(path)
        except CheckError as error:
            print(f"check_capm: error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"check_capm: {path}: {count} MIMs against {', '.join(UNDER)}")
        for name, edges in found.items():
            places = ", ".join(str(edge.to_dtype(unit)) for edge in list(edges.each())[:SHOWN])
            print(f"check_capm: {path}: capm.10: {edges.count()} {name} edges inside a MIM, first at {places}")
            failed = True
        if not found:
            print(f"check_capm: {path}: no layer straddles a MIM")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
