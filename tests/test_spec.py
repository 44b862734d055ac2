"""Specification and kit checks"""

import contextlib
import io
import os
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

from inuvar import cli, kit, ngspice, spec

CASES = Path(__file__).parent / "cases" / "specs"
SIZED = Path(__file__).resolve().parent.parent / "build" / "sar10"


def continuous_library(the_kit, process="tt", mismatch=False):
    """Stand-in for Kit.lib_line: the kit's continuous model files, as the benches include them. The combined
    library holds the same models of the project's devices, and its legacy models take 5 s of every start."""
    return "\n".join(kit.library(the_kit, kit.corner(process), mismatch))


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

    def test_noise_at_limit(self):
        self.assertEqual(spec.load(CASES / "noise_at_limit.yaml").comparator_noise_lsb, 0.3)

    def test_noise_just_past_limit(self):
        self.refused("noise_just_high.yaml", "'comparator_noise_lsb' = 0.3001", "limit of 0.3 LSB")

    def test_noise_garbled(self):
        self.refused("noise_garbled.yaml", "'comparator_noise_lsb' must be a number", "'0.2 LSB'")

    def test_noise_missing(self):
        self.refused("noise_missing.yaml", "missing field 'comparator_noise_lsb'")

    def test_example_noise(self):
        # The example specification allows the SNDR budget's figure at the worst corner
        self.assertEqual(spec.load(Path(__file__).resolve().parent.parent / "specs" / "sar10.yaml")
                         .comparator_noise_lsb, 0.2)

    def test_resolution_out_of_range(self):
        self.refused("resolution_low.yaml", "'resolution' = 3")

    def test_vref_above_supply(self):
        self.refused("vref_above_supply.yaml", "'vref' = 1.81", "nominal supply")

    def test_fixed_vref_above_lowest_supply(self):
        self.refused("vref_fixed_above_lowest_supply.yaml", "'vref' = 1.7 V", "held fixed", "1.62 V")

    def test_fixed_vref_just_above_lowest_supply(self):
        self.refused("vref_fixed_just_above_lowest_supply.yaml", "'vref' = 1.621 V", "1.62 V")

    def test_fixed_vref_at_lowest_supply(self):
        loaded = spec.load(CASES / "vref_fixed_at_lowest_supply.yaml")
        self.assertFalse(loaded.reference.follows_supply)
        self.assertAlmostEqual(loaded.reference.lsb(kit.corner("ff_hot")), 2 * 1.62 / 1024)

    def test_fixed_vref(self):
        loaded = spec.load(CASES / "vref_1v2.yaml")
        self.assertAlmostEqual(loaded.lsb, 2.34375e-3)
        self.assertEqual(loaded.reference, kit.Reference(1.2, 10))


class KitTest(unittest.TestCase):
    def test_kit_found(self):
        found = kit.find()
        self.assertTrue(found.models.is_file())
        self.assertAlmostEqual(kit.mim_capacitance(found, 2, 2) * 1e15, 9.245, places=3)

    def test_unit_against_model(self):
        # A second simulation: ngspice evaluates the kit's card for one 2 um plate at tt, from the continuous files
        found = kit.find()
        deck = "\n".join(["* one unit", continuous_library(found), "V1 a 0 0", f"X1 a 0 {found.devices['mim']} w=2 l=2",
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
    """Bad input or a failed step stops inuvar size with a message, and nothing is written."""

    def run_size(self, *arguments, build=None):
        with contextlib.ExitStack() as stack:
            folder = build or stack.enter_context(tempfile.TemporaryDirectory())
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = cli.main(["size", *arguments, "--build", str(folder)])
            return status, errors.getvalue(), sorted(path.name for path in Path(folder).iterdir())

    def test_bad_field(self):
        status, message, written = self.run_size(str(CASES / "yield_high.yaml"))
        self.assertEqual(status, 1)
        self.assertIn("linearity_yield", message)
        self.assertEqual(written, [])

    def test_noise_above_limit(self):
        with mock.patch.object(ngspice, "run", side_effect=AssertionError("ngspice ran")) as runner:
            status, message, written = self.run_size(str(CASES / "noise_high.yaml"))
        self.assertEqual(status, 1)
        self.assertIn("'comparator_noise_lsb' = 0.5 LSB is above the specification's limit of 0.3 LSB", message)
        runner.assert_not_called()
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

    def test_refused_resolution(self):
        # The plan refuses 12 bits, and it must do so before the pair Monte Carlo runs
        started = time.monotonic()
        with mock.patch.object(ngspice, "run", side_effect=AssertionError("ngspice ran")) as runner:
            status, message, written = self.run_size(str(CASES / "resolution_12.yaml"))
        print(f"\nspec: 12 bits refused in {time.monotonic() - started:.2f} s: {message.strip()}")
        self.assertEqual(status, 1)
        self.assertIn("resolution 12: a row pair holds 128 units, more than 64 on one net", message)
        runner.assert_not_called()
        self.assertEqual(written, [])

    def test_build_folder_not_made(self):
        with tempfile.TemporaryDirectory() as folder:
            build = Path(folder) / "new" / "build"
            with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
                status = cli.main(["size", str(CASES / "resolution_12.yaml"), "--build", str(build)])
            self.assertEqual(status, 1)
            self.assertEqual(list(Path(folder).iterdir()), [])

    @staticmethod
    def failing_run(deck, folder, seed=1):
        """Stand-in for the runner that starts a run folder as ngspice would, then fails."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        (folder / "run.log").write_text("stand-in ngspice output\nError: stand-in failure\n")
        raise ngspice.NgspiceError(f"ngspice: Error: stand-in failure; see {folder / 'run.log'}")

    def test_failed_simulation(self):
        with mock.patch.object(ngspice, "run", side_effect=self.failing_run):
            status, message, written = self.run_size(str(CASES / "good.yaml"))
        print(f"\nspec: a failed ngspice run said: {message.strip()}")
        self.assertEqual(status, 1)
        self.assertIn("stand-in failure", message)
        self.assertIn("last 2 lines of mismatch/run.log", message)
        self.assertEqual(written, [])

    def test_earlier_results_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            earlier = Path(folder) / "good" / "cdac_plan.json"
            earlier.parent.mkdir()
            earlier.write_text("{}\n")
            with mock.patch.object(ngspice, "run", side_effect=self.failing_run):
                status, _, written = self.run_size(str(CASES / "good.yaml"), build=folder)
            self.assertEqual(status, 1)
            self.assertEqual(written, ["good"])
            self.assertEqual([path.name for path in earlier.parent.iterdir()], ["cdac_plan.json"])
            self.assertEqual(earlier.read_text(), "{}\n")

    def test_failed_sweep_halfway(self):
        # The real pair Monte Carlo, on the continuous files, and xschem run first, so the run's folder holds results
        # when the sweep fails
        real = ngspice.run

        def sweep_fails(deck, folder, seed=1):
            if "gmid" in Path(folder).parts:
                return self.failing_run(deck, folder, seed)
            return real(deck, folder, seed)

        with mock.patch.object(ngspice, "run", side_effect=sweep_fails) as runner, \
                mock.patch.object(kit.Kit, "lib_line", continuous_library):
            status, message, written = self.run_size(str(CASES / "good.yaml"))
        self.assertEqual(status, 1)
        self.assertIn("stand-in failure", message)
        self.assertGreater(runner.call_count, 1)
        self.assertEqual(written, [])

    def test_sized_folder_names_itself(self):
        # The netlists and decks of the last sizing run name build/sar10, never the hidden folder they were written in
        self.assertTrue((SIZED / "cdac_plan.json").is_file(), f"{SIZED} holds no sizing run; run make size first")
        checked = 0
        for path in SIZED.rglob("*"):
            if path.suffix in (".spice", ".sp") and path.is_file():
                text = path.read_text()
                self.assertNotIn(".partial-", text, path)
                checked += "sar10" in text
        print(f"\nspec: {checked} netlists and decks under {SIZED} name it and no hidden folder")
        self.assertGreater(checked, 0)


if __name__ == "__main__":
    unittest.main()
