"""Specification and kit checks"""

import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path

from inuvar import cli, kit, ngspice, spec

CASES = Path(__file__).parent / "cases" / "specs"


class SpecTest(unittest.TestCase):
    def refused(self, name, *words):
        with self.assertRaises(spec.SpecError) as caught:
            spec.load(CASES / name)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_good(self):
        loaded = spec.load(CASES / "good.yaml")
        self.assertEqual(loaded.resolution, 10)
        self.assertAlmostEqual(loaded.lsb, 3.515625e-3)

    def test_missing_field(self):
        self.refused("missing_field.yaml", "missing field 'linearity_yield'")

    def test_misspelled_field(self):
        self.refused("misspelled_field.yaml", "unknown field 'sampel_rate'", "sample_rate")

    def test_garbled_yaml(self):
        self.refused("garbled.yaml", "not valid YAML")

    def test_not_a_mapping(self):
        self.refused("not_mapping.yaml", "mapping")

    def test_missing_file(self):
        self.refused("no_such_spec.yaml", "cannot read")

    def test_yield_out_of_range(self):
        self.refused("yield_high.yaml", "'linearity_yield' = 1.2")

    def test_yield_just_past_limit(self):
        self.refused("yield_just_high.yaml", "'linearity_yield' = 1.0001")

    def test_yield_at_limit(self):
        self.assertEqual(spec.load(CASES / "yield_at_limit.yaml").linearity_yield, 1.0)

    def test_resolution_out_of_range(self):
        self.refused("resolution_low.yaml", "'resolution' = 3")

    def test_vref_above_supply(self):
        self.refused("vref_above_supply.yaml", "'vref' = 1.81", "nominal supply")


class KitTest(unittest.TestCase):
    def test_kit_found(self):
        found = kit.find()
        self.assertTrue(found.models.is_file())
        self.assertAlmostEqual(kit.mim_capacitance(found, 2, 2) * 1e15, 9.245, places=3)

    def test_unit_against_model(self):
        # A second simulation: ngspice evaluates the kit's card for one 2 um plate at tt
        found = kit.find()
        deck = "\n".join(["* one unit", found.lib_line("tt"), "V1 a 0 0", f"X1 a 0 {found.devices['mim']} w=2 l=2",
                          ".control", "op", "show c : capacitance", ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            listed = ngspice.show_table(ngspice.run(deck, folder).text, "capacitance")
        self.assertAlmostEqual(listed["c.x1.c1"], kit.mim_capacitance(found, 2, 2), delta=1e-18)

    def test_root_without_kit(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(kit.KitError) as caught:
                kit.find(root, "sky130A")
            self.assertIn(str(Path(root) / "sky130A"), str(caught.exception))

    def test_made_up_kit(self):
        with self.assertRaises(kit.KitError) as caught:
            kit.find(None, "nokit")
        self.assertIn("nokit", str(caught.exception))

    def test_no_root(self):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            with self.assertRaises(kit.KitError):
                kit.find(None)
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved


class StopsBeforeWritingTest(unittest.TestCase):
    """Bad input stops inuvar size with a message, and nothing is written."""

    def run_size(self, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = cli.main(["size", *arguments, "--build", folder])
            return status, errors.getvalue(), list(Path(folder).iterdir())

    def test_bad_field(self):
        status, message, written = self.run_size(str(CASES / "yield_high.yaml"))
        self.assertEqual(status, 1)
        self.assertIn("linearity_yield", message)
        self.assertEqual(written, [])

    def test_made_up_kit(self):
        status, message, written = self.run_size(str(CASES / "nokit.yaml"))
        self.assertEqual(status, 1)
        self.assertIn("nokit", message)
        self.assertEqual(written, [])

    def test_root_without_kit(self):
        with tempfile.TemporaryDirectory() as root:
            status, message, written = self.run_size(str(CASES / "good.yaml"), "--pdk-root", root)
        self.assertEqual(status, 1)
        self.assertIn(root, message)
        self.assertEqual(written, [])


if __name__ == "__main__":
    unittest.main()
