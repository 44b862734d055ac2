"""Writes the gm/ID tables of tests/cases/gmid/capacitor_step/ from the tables that make sweeps.

Run from the repository root after make, as `python -m tests.cases.gmid.crop`. It plays the integration
capacitor step of tests/test_comparator.py (class CapacitorStep) on the full tables of specs/sar10.yaml and notes,
for every lookup, the quantity and the 16 grid points that it interpolates between. Along each axis it keeps only
the points noted, and within the kept grid it keeps each quantity's value only at the points that the step read,
writing 1.0 everywhere else, so that the files compress to a size that can be committed. A lookup of the step on
these tables falls between the same points as on the full ones and gives the same value; any other lookup gives
nothing that the kit's models say. Each file records this generator under `cropped_by`.
"""

import sys
from collections import defaultdict
from pathlib import Path
from unittest import mock

import numpy as np

from inuvar import gmid
from inuvar import kit as kits

ROOT = Path(__file__).resolve().parents[3]
FULL = ROOT / "build" / "sar10" / "gmid"
OUT = Path(__file__).resolve().parent / "capacitor_step"
GENERATOR = "tests/cases/gmid/crop.py"


def main():
    from tests import test_comparator

    tables = {(device, corner.name): gmid.Table.load(gmid.table_path(FULL, device, corner.name))
              for device in gmid.DEVICE_KEYS for corner in kits.CORNERS}
    noted = defaultdict(lambda: defaultdict(set))
    read = defaultdict(set)
    original = gmid.Table.value

    def noting(table, quantity, l, vgs, vds, vsb=0.0):
        found = [table._locate(axis, value) for axis, value in (("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs))]
        for axis, (index, _) in zip(gmid.AXES, found):
            noted[table.path][axis].update((index, index + 1))
        corners = np.stack(np.meshgrid(*([index, index + 1] for index, _ in found), indexing="ij"), -1).reshape(-1, 4)
        read[table.path, quantity].update(map(tuple, corners.tolist()))
        return original(table, quantity, l, vgs, vds, vsb)

    with mock.patch.object(gmid.Table, "value", noting):
        test_comparator.CapacitorStep.play(tables)

    OUT.mkdir(exist_ok=True)
    for (device, corner), table in sorted(tables.items()):
        kept = {axis: sorted(noted[table.path][axis]) for axis in gmid.AXES}
        if not all(kept.values()):
            sys.exit(f"crop: the step looked nothing up in {device} at {corner}")
        with np.load(table.path, allow_pickle=False) as stored:
            columns = {}
            for name in gmid.QUANTITIES:
                values = np.ones(tuple(len(kept[axis]) for axis in gmid.AXES))
                position = [{index: place for place, index in enumerate(kept[axis])} for axis in gmid.AXES]
                for point in read[table.path, name]:
                    values[tuple(where[index] for where, index in zip(position, point))] = stored[name][point]
                columns[name] = values
            axes = {f"axis_{axis}": stored[f"axis_{axis}"][kept[axis]] for axis in gmid.AXES}
            meta = {name: stored[name] for name in gmid.META}
        path = gmid.table_path(OUT, device, corner)
        np.savez_compressed(path, **axes, **columns, **meta, cropped_by=np.array(GENERATOR))
        print(f"crop: {path.relative_to(ROOT)}: {' x '.join(str(len(kept[axis])) for axis in gmid.AXES)} points, "
              f"{path.stat().st_size} bytes")


if __name__ == "__main__":
    main()
