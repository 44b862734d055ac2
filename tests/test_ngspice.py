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


if __name__ == "__main__":
    unittest.main()
