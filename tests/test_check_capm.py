"""capm.10 straddle check"""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import check_capm  # noqa: E402

MET1, MET1_PIN, MET1_LABEL, MET2, POLY = (68, 20), (68, 16), (68, 5), (69, 20), (66, 20)


def write(folder, name, shapes, top_cells=1):
    """A GDS with a 2 um MIM at the origin and the given (layer, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for extra in range(top_cells - 1):
        layout.create_cell(f"other{extra}").shapes(layout.layer(*MET1)).insert(db.DBox(10, 10, 11, 11))
    path = Path(folder) / name
    layout.write(str(path))
    return path


MIM = (check_capm.CAPM, (0, 0, 2, 2))


class StraddleTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def layers(self, *shapes):
        found, count, _ = check_capm.straddles(write(self.folder.name, "case.gds", [MIM, *shapes]))
        self.assertEqual(count, 1)
        return sorted(found)

    def test_clear(self):
        self.assertEqual(self.layers((MET1, (3, 0, 4, 2))), [])

    def test_track_under_mim(self):
        self.assertEqual(self.layers((MET1, (-1, 0.8, 3, 1.2))), ["met1"])

    def test_edge_just_inside(self):
        self.assertEqual(self.layers((MET1, (1.995, 0, 3, 2))), ["met1"])

    def test_edge_on_mim_edge(self):
        self.assertEqual(self.layers((MET1, (2.0, 0, 3, 2))), [])

    def test_cover(self):
        self.assertEqual(self.layers((MET1, (-0.5, -0.5, 2.5, 2.5))), [])

    def test_pin_shape(self):
        self.assertEqual(self.layers((MET1_PIN, (-1, 0.8, 3, 1.2))), ["met1"])

    def test_label_layer_ignored(self):
        self.assertEqual(self.layers((MET1_LABEL, (-1, 0.8, 3, 1.2))), [])

    def test_met2(self):
        self.assertEqual(self.layers((MET2, (1.0, -1, 1.5, 3))), ["met2"])

    def test_two_layers(self):
        self.assertEqual(self.layers((POLY, (1, -1, 1.5, 3)), (MET1, (-1, 0.8, 3, 1.2))), ["met1", "poly"])

    def test_main_exit(self):
        clean = write(self.folder.name, "clean.gds", [MIM])
        bad = write(self.folder.name, "bad.gds", [MIM, (MET1, (-1, 0.8, 3, 1.2))])
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(check_capm.main([str(clean)]), 0)
            self.assertEqual(check_capm.main([str(clean), str(bad)]), 1)
        self.assertIn("capm.10: 2 met1 edges inside a MIM", printed.getvalue())


class BadInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def refused(self, path, words):
        with self.assertRaisesRegex(check_capm.CheckError, words):
            check_capm.straddles(path)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(check_capm.main([str(path)]), 1)

    def test_missing(self):
        self.refused(Path(self.folder.name) / "none.gds", "no such file")

    def test_garbled(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02 not a stream file")
        self.refused(path, "not a readable layout")

    def test_no_mim(self):
        self.refused(write(self.folder.name, "plain.gds", [(MET1, (0, 0, 1, 1))]), "no MIM")

    def test_two_top_cells(self):
        self.refused(write(self.folder.name, "two.gds", [MIM], top_cells=2), "2 top cells")

    def test_no_arguments(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(check_capm.main([]), 2)


if __name__ == "__main__":
    unittest.main()
