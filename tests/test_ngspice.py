"""ngspice runner"""

import os
import tempfile
import unittest
from pathlib import Path

from inuvar import ngspice

DIVIDER = """* divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
print v(b)
echo half = 0.9
.endc
.end
"""


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_values(self):
        result = ngspice.run(DIVIDER, Path(self.folder.name) / "divider")
        self.assertAlmostEqual(result.need("v(b)")[0], 1.2, places=6)
        self.assertEqual(result.need("half"), [0.9])
        self.assertIn(".option seed=1", (Path(self.folder.name) / "divider" / "run.sp").read_text())

    def test_missing_value(self):
        result = ngspice.run(DIVIDER, Path(self.folder.name) / "missing")
        with self.assertRaises(ngspice.NgspiceError):
            result.need("gain")

    def test_error_line(self):
        deck = DIVIDER.replace("R2 b 0 2k", "X2 b 0 nosuchcell")
        with self.assertRaisesRegex(ngspice.NgspiceError, "unknown subckt"):
            ngspice.run(deck, Path(self.folder.name) / "error")

    def test_nonzero_exit(self):
        deck = DIVIDER.replace(".endc", "quit 3\n.endc")
        with self.assertRaisesRegex(ngspice.NgspiceError, "exited with 3"):
            ngspice.run(deck, Path(self.folder.name) / "exit")

    def test_no_ngspice(self):
        saved = os.environ["PATH"]
        os.environ["PATH"] = self.folder.name
        try:
            with self.assertRaisesRegex(ngspice.NgspiceError, "not on PATH"):
                ngspice.run(DIVIDER, Path(self.folder.name) / "nopath")
        finally:
            os.environ["PATH"] = saved


class ParseTest(unittest.TestCase):
    def test_garbled_value(self):
        with self.assertRaisesRegex(ngspice.NgspiceError, "not a number"):
            ngspice.parse_values("gain = 12.5.3\n")

    def test_nan_value(self):
        with self.assertRaisesRegex(ngspice.NgspiceError, "not a number"):
            ngspice.parse_values("gain = nan\n")

    def test_show_table(self):
        text = """ device                    c4               c.x3.c1
      model                     C                     C
capacitance                 1e-15            5.2163e-13
 device               c.x1.c1
capacitance           9.26287e-15
"""
        self.assertEqual(ngspice.show_table(text, "capacitance"), {"c4": 1e-15, "c.x3.c1": 5.2163e-13, "c.x1.c1": 9.26287e-15})

    def test_show_table_short_row(self):
        with self.assertRaises(ngspice.NgspiceError):
            ngspice.show_table(" device  c1 c2\ncapacitance 1e-15\n", "capacitance")

    def test_show_table_garbled(self):
        with self.assertRaises(ngspice.NgspiceError):
            ngspice.show_table(" device  c1\ncapacitance 1e-15x\n", "capacitance")


class SeedTest(unittest.TestCase):
    def test_seed_left_to_the_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            ngspice.run(DIVIDER, folder, seed=None)
            self.assertNotIn("seed", (Path(folder) / "run.sp").read_text())


class PrintedOnceTest(unittest.TestCase):
    TEXT = "Circuit: figures\noffset_lsb = -1.25\nfine_code = 7\nresidual_lsb=0.12\nnot_alone = 1 2\n"

    def test_each_once(self):
        found = ngspice.printed_once(self.TEXT, ("offset_lsb", "fine_code", "residual_lsb"))
        self.assertEqual(found, {"offset_lsb": -1.25, "fine_code": 7.0, "residual_lsb": 0.12})

    def test_missing_and_repeated(self):
        with self.assertRaisesRegex(ngspice.NgspiceError, "^memory_lsb 0 times, not once"):
            ngspice.printed_once(self.TEXT, ("memory_lsb",))
        with self.assertRaisesRegex(ngspice.NgspiceError, "^fine_code 2 times"):
            ngspice.printed_once(self.TEXT + "fine_code = 3\n", ("fine_code",))
        with self.assertRaisesRegex(ngspice.NgspiceError, "^not_alone 0 times"):
            ngspice.printed_once(self.TEXT, ("not_alone",))

    def test_garbled_and_infinite(self):
        with self.assertRaisesRegex(ngspice.NgspiceError, "^offset_lsb = -1.2x5, which is no number"):
            ngspice.printed_once(self.TEXT.replace("-1.25", "-1.2x5"), ("offset_lsb",))
        for word in ("nan", "inf", "-inf"):
            with self.assertRaisesRegex(ngspice.NgspiceError, f"^offset_lsb = {word}$"):
                ngspice.printed_once(self.TEXT.replace("-1.25", word), ("offset_lsb",))


if __name__ == "__main__":
    unittest.main()
