"""Capacitor array check"""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import check_array  # noqa: E402

CAPM, MET1, VIA1, MET2, VIA2 = (89, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
MET2_LABEL, MET3_LABEL, MET4_LABEL = (69, 5), (70, 5), (71, 5)
PITCH = 10.0
AXIS = 65.0
# Row 0 at the bottom, column 0 at the outer edge, as in the plan of resolution 4
GRID = [["3_0"] * 4, ["2", "0", "1", "2"], ["2", "1", "T", "2"], ["3_0"] * 4]


class Array:
    """Both sides of a small array at a wide pitch, every unit drawn flat with its own plate, vias and label."""

    def __init__(self, grid=GRID, sides=("P", "N")):
        self.grid, self.sides = grid, sides
        self.moves = {}
        self.missing = set()
        self.bare = set()
        self.routed = False
        self.cut = set()
        self.labels = []

    def suffix(self, column, row):
        inner_column, inner_row = column - 1, row - 1
        if 0 <= inner_row < len(self.grid) and 0 <= inner_column < len(self.grid[0]):
            return self.grid[inner_row][inner_column]
        return None

    def write(self, folder, name="case.gds", top_cells=1):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("case")
        columns, rows = len(self.grid[0]) + 2, len(self.grid) + 2
        for side in self.sides:
            trans = db.DTrans() if side == "P" else db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS, 0))

            def add(layer, left, bottom, right, top):
                cell.shapes(layout.layer(*layer)).insert(trans * db.DBox(left, bottom, right, top))

            def label(layer, text, x, y):
                cell.shapes(layout.layer(*layer)).insert(db.DText(text, trans * db.DTrans(db.DVector(x, y))))

            # Draw the units
            for row in range(rows):
                for column in range(columns):
                    suffix = self.suffix(column, row)
                    if (side, column, row) in self.missing:
                        continue
                    dx, dy = self.moves.get((side, suffix), (0, 0))
                    x, y = (column + dx) * PITCH, (row + dy) * PITCH
                    add(CAPM, x - 1, y - 1, x + 1, y + 1)
                    if (side, column, row) not in self.bare:
                        add(MET3, x - 1.5, y - 1.5, x + 2.5, y + 1.5)
                    add(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                    if suffix is None:
                        add(MET4, x - 1.1, y - 1.1, x + 2.3, y + 1.1)
                        add(VIA3, x + 1.8, y - 0.1, x + 2.0, y + 0.1)
                        label(MET4_LABEL, "VSS", x + 1.9, y)
                        continue
                    add(MET4, x - 1.1, y - 1.1, x + 1.1, y + 1.1)
                    if self.routed and suffix == "3_0":
                        if (side, column, row) not in self.cut:
                            add(VIA2, x + 1.9, y - 0.1, x + 2.1, y + 0.1)
                    else:
                        label(MET3_LABEL, f"B{side}{suffix}", x + 2.0, y)

            # Join the top plates on met4 rows and a column clear of the dummies
            line = (columns - 1.5) * PITCH
            for row in range(1, rows - 1):
                add(MET4, PITCH - 1.1, row * PITCH - 0.3, line + 0.3, row * PITCH + 0.3)
            add(MET4, line - 0.3, PITCH - 0.3, line + 0.3, (rows - 2) * PITCH + 0.3)
            label(MET4_LABEL, f"TOP{side}", line, PITCH)

            # Route bit 3 on met2 bars joined by met1, with one label
            if self.routed:
                for row in (1, rows - 2):
                    add(MET2, 0.5 * PITCH - 0.4, row * PITCH - 0.3, (columns - 2) * PITCH + 2.3, row * PITCH + 0.3)
                    add(VIA1, 0.5 * PITCH - 0.075, row * PITCH - 0.075, 0.5 * PITCH + 0.075, row * PITCH + 0.075)
                add(MET1, 0.5 * PITCH - 0.3, PITCH - 0.3, 0.5 * PITCH + 0.3, (rows - 2) * PITCH + 0.3)
                label(MET2_LABEL, f"B{side}3_0", 0.5 * PITCH, PITCH)

            for where, column, row, text in self.labels:
                if where == side:
                    label(MET3_LABEL, text, column * PITCH + 2.0, row * PITCH + 0.5)

        for extra in range(top_cells - 1):
            layout.create_cell(f"other{extra}").shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 1, 1))
        path = Path(folder) / name
        layout.write(str(path))
        return path


class ArrayTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.array = Array()

    def check(self):
        return check_array.check(self.array.write(self.folder.name))

    def findings(self, words):
        return [finding for finding in self.check()["findings"] if words in finding]

    def test_correct(self):
        result = self.check()
        self.assertEqual(result["findings"], [])
        self.assertEqual(result["mims"], 72)
        self.assertEqual(result["pitch"], (PITCH, PITCH))
        for side in ("P", "N"):
            found = result["sides"][side]
            self.assertEqual((found["active"], found["dummy"], found["grid"]), (16, 20, (4, 4)))
            self.assertEqual(sorted(found["distances"]), [1, 2, 3])
            self.assertEqual(max(found["distances"].values()), 0.0)
        self.assertEqual(result["sides"]["P"]["single"], {0: (1, 1), "T": (2, 2)})
        self.assertEqual(result["sides"]["N"]["single"], {0: (2, 1), "T": (1, 2)})

    def test_bit_just_past_limit(self):
        self.array.moves[("P", "3_0")] = (0.255, 0)
        result = self.check()
        self.assertAlmostEqual(result["sides"]["P"]["distances"][3], 0.255)
        self.assertEqual(result["pitch"], (PITCH, PITCH))
        self.assertEqual(len(result["findings"]), 1)
        self.assertIn("side P: bit 3 has its centroid 0.255 pitches", result["findings"][0])

    def test_bit_just_inside_limit(self):
        self.array.moves[("P", "3_0")] = (0.245, 0)
        result = self.check()
        self.assertAlmostEqual(result["sides"]["P"]["distances"][3], 0.245)
        self.assertEqual(result["findings"], [])

    def test_diagonal_just_past_limit(self):
        self.array.moves[("N", "2")] = (0.18, -0.18)
        self.assertEqual(len(self.findings("side N: bit 2 has its centroid 0.255 pitches")), 1)

    def test_diagonal_just_inside_limit(self):
        self.array.moves[("N", "2")] = (0.17, -0.17)
        self.assertEqual(self.check()["findings"], [])

    def test_worst_bit_either_order(self):
        for moved, worst in (({"3_0": 0.3, "2": 0.27}, 3), ({"3_0": 0.27, "2": 0.3}, 2)):
            with self.subTest(worst=worst):
                self.array.moves = {("P", suffix): (dx, 0) for suffix, dx in moved.items()}
                result = self.check()
                self.assertEqual(result["sides"]["P"]["worst"][0], worst)
                self.assertAlmostEqual(result["sides"]["P"]["worst"][1], 0.3)
                self.assertEqual(len(result["findings"]), 2)

    def test_pitch_with_moved_rows(self):
        moved = (("3_0", 0.3), ("2", 0.27))
        self.array.moves = {(side, suffix): (dx, 0) for side in ("P", "N") for suffix, dx in moved}
        result = self.check()
        self.assertEqual(result["pitch"], (PITCH, PITCH))
        self.assertEqual(len(result["findings"]), 4)

    def test_bit_zero_out_of_centre(self):
        self.array.grid = [["3_0", "0", "3_0", "3_0"], ["2", "3_0", "1", "2"], ["2", "1", "T", "2"], ["3_0"] * 4]
        result = self.check()
        self.assertEqual(len(result["findings"]), 2)
        self.assertIn("side P: bit 0 in cell (1, 0) and T in cell (2, 2)", result["findings"][0])
        self.assertIn("side N: bit 0 in cell (2, 0) and T in cell (1, 2)", result["findings"][1])

    def test_terminating_beside_bit_zero(self):
        self.array.grid = [["3_0"] * 4, ["2", "0", "1", "2"], ["2", "T", "1", "2"], ["3_0"] * 4]
        self.assertEqual(len(self.findings("bit 0 in cell (1, 1) and T in cell (1, 2)")), 1)

    def test_neighbour_missing(self):
        self.array.missing.add(("P", 0, 2))
        found = self.findings("side P: sides of active units with no unit beside them: 1")
        self.assertEqual(len(found), 1)
        self.assertIn("BP2 at (10.000, 20.000) um left", found[0])

    def test_neighbour_missing_mirrored(self):
        self.array.missing.add(("N", 2, 5))
        found = self.findings("side N: sides of active units with no unit beside them: 1")
        self.assertEqual(len(found), 1)
        self.assertIn("BN3_0 at (110.000, 40.000) um above", found[0])

    def test_corner_missing(self):
        self.array.missing.add(("P", 0, 0))
        result = self.check()
        self.assertEqual(result["findings"], [])
        self.assertEqual(result["sides"]["P"]["dummy"], 19)

    def test_routed(self):
        self.array.routed = True
        result = self.check()
        self.assertEqual(result["findings"], [])
        self.assertEqual(result["sides"]["P"]["active"], 16)
        self.assertEqual(result["sides"]["N"]["active"], 16)

    def test_unlabelled(self):
        self.array.routed = True
        self.array.cut.add(("P", 2, 4))
        found = self.findings("MIMs with a bottom plate that reaches no label: 1")
        self.assertEqual(len(found), 1)
        self.assertIn("first at (20.000, 40.000) um", found[0])

    def test_no_plate(self):
        self.array.bare.add(("P", 0, 3))
        self.assertEqual(len(self.findings("MIMs with no met3 under their centre: 1")), 1)

    def test_other_label(self):
        self.array.routed = True
        self.array.cut.add(("P", 2, 4))
        self.array.labels.append(("P", 2, 4, "CLK"))
        self.assertEqual(len(self.findings("a bottom plate on CLK, neither a bottom-plate net nor VSS")), 1)

    def test_short(self):
        self.array.labels.append(("P", 2, 2, "BP1"))
        self.assertEqual(len(self.findings("short: one net carries the labels BP0, BP1")), 1)

    def test_main_exit(self):
        good = self.array.write(self.folder.name, "good.gds")
        self.array.missing.add(("P", 0, 2))
        bad = self.array.write(self.folder.name, "bad.gds")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(check_array.main([str(good)]), 0)
            self.assertEqual(check_array.main([str(good), str(bad)]), 1)
        self.assertIn("good.gds: 72 MIMs at a pitch of 10 x 10 um", printed.getvalue())
        self.assertIn("good.gds: side N: bit 3 centroid 0.000 pitches from the centre", printed.getvalue())
        self.assertIn("good.gds: no finding", printed.getvalue())
        self.assertIn("bad.gds: 1 finding in", printed.getvalue())


class BadInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def refused(self, path, words):
        with self.assertRaisesRegex(check_array.CheckError, words):
            check_array.check(path)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(check_array.main([str(path)]), 1)

    def test_missing(self):
        self.refused(Path(self.folder.name) / "none.gds", "no such file")

    def test_garbled(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02 not a stream file")
        self.refused(path, "not a readable layout")

    def test_no_mim(self):
        layout = db.Layout()
        layout.create_cell("plain").shapes(layout.layer(*MET3)).insert(db.DBox(0, 0, 3, 3))
        path = Path(self.folder.name) / "plain.gds"
        layout.write(str(path))
        self.refused(path, "no MIM")

    def test_two_top_cells(self):
        self.refused(Array().write(self.folder.name, top_cells=2), "2 top cells")

    def test_one_side(self):
        self.refused(Array(sides=("P",)).write(self.folder.name), "side N has no active unit")

    def test_odd_grid(self):
        grid = [row + [row[-1]] for row in GRID]
        self.refused(Array(grid=grid).write(self.folder.name), "active grid of 5 x 4 cells has no central four")

    def test_no_arguments(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(check_array.main([]), 2)


if __name__ == "__main__":
    unittest.main()
