"""Predicted linearity against sign-off's samples of the extracted array"""

import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from inuvar import cdac, sar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cdac_montecarlo  # noqa: E402

CASE = ROOT / "tests" / "cases" / "samples"
PREDICTION = {"dnl_sigma_lsb": 0.05, "dnl_code": 3, "inl_sigma_lsb": 0.02, "inl_code": 2}


class SampledSigmaTest(unittest.TestCase):
    def test_sigma_at_codes(self):
        found = cdac.sampled_sigma(PREDICTION, [0.1, -0.1, 0.0], [0.04, 0.0, -0.04])
        self.assertAlmostEqual(found["dnl"]["sampled_lsb"], 0.1, places=12)
        self.assertAlmostEqual(found["dnl"]["ratio"], 2.0, places=12)
        self.assertAlmostEqual(found["inl"]["sampled_lsb"], 0.04, places=12)
        self.assertEqual((found["dnl"]["code"], found["inl"]["code"]), (3, 2))

    def test_one_run_refused(self):
        with self.assertRaisesRegex(cdac.PlanError, "at least two"):
            cdac.sampled_sigma(PREDICTION, [0.1], [0.1, 0.2])
        with self.assertRaisesRegex(cdac.PlanError, "at least two"):
            cdac.sampled_sigma(PREDICTION, [0.1, 0.2], [0.1])

    def test_no_spread_refused(self):
        with self.assertRaises(cdac.PlanError):
            cdac.sampled_sigma(PREDICTION, [0.1, 0.1], [0.1, -0.1])

    def test_garbled_sample_refused(self):
        with self.assertRaises(cdac.PlanError):
            cdac.sampled_sigma(PREDICTION, [0.1, float("nan")], [0.1, -0.1])


class BenchFigureTest(unittest.TestCase):
    def test_codes_of_the_largest_sigma(self):
        # The bench prints DNL and INL at the codes whose predicted sigma is largest, which the plan names
        prediction = cdac.predicted_sigma(10, 0.002)
        found = cdac.figures(sar.ideal(10))
        self.assertIn(cdac.sampled_name("dnl", prediction["dnl_code"]), found)
        self.assertIn(cdac.sampled_name("inl", prediction["inl_code"]), found)
        print(f"\nprediction: the bench prints {', '.join(name for name in found if '_at_' in name)}")

    def test_value_at_the_code(self):
        # An MSB of 511.4 units on the P side widens code 511 by half its error, 0.2 LSB, as in the linearity tests
        units = 2.0 ** np.arange(10)
        larger = units.copy()
        larger[-1] += 0.4
        found = cdac.figures(sar.Weights(larger, 1.0, units, 1.0))
        self.assertAlmostEqual(found[cdac.sampled_name("dnl", 511)], 0.2, delta=0.002)


class ReportTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.report = Path(self.folder.name) / "report.md"

    def test_added_then_replaced(self):
        self.report.write_text("# Sizing report\n\n## Array\n\ntext\n")
        cdac_montecarlo.keep_in_report(self.report, f"{cdac_montecarlo.SECTION}\n\nfirst\n")
        cdac_montecarlo.keep_in_report(self.report, f"{cdac_montecarlo.SECTION}\n\nsecond\n")
        text = self.report.read_text()
        self.assertEqual(text.count(cdac_montecarlo.SECTION), 1)
        self.assertIn("## Array\n\ntext\n", text)
        self.assertNotIn("first", text)
        self.assertTrue(text.endswith("second\n"))

    def test_later_section_kept(self):
        self.report.write_text(f"# Sizing report\n\n{cdac_montecarlo.SECTION}\n\nold\n\n## Array\n\nkept\n")
        cdac_montecarlo.keep_in_report(self.report, f"{cdac_montecarlo.SECTION}\n\nnew\n")
        text = self.report.read_text()
        self.assertIn("## Array\n\nkept", text)
        self.assertNotIn("old", text)


class ScriptInputTest(unittest.TestCase):
    """The comparison script on a small copy of a sign-off run: three array samples of a row that names three."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copytree(CASE, self.folder, dirs_exist_ok=True)
        # The cases keep what each sample printed under another name, since the repository ignores logs
        for printed in self.folder.glob("spec/*/*/printed.txt"):
            printed.rename(printed.with_name("command.log"))

    def run_script(self):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_montecarlo.py"), "--signoff",
                               str(self.folder), "--config", str(self.folder / "adc_core.toml"), "--sized",
                               str(self.folder)], capture_output=True, text=True, cwd=ROOT)

    def test_by_hand(self):
        # DNL of 0.1, -0.1 and 0 LSB at code 511 have a sigma of 0.1 LSB, twice the 0.05 LSB predicted
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        found = json.loads((self.folder / "montecarlo.json").read_text())
        print(f"\nprediction: {done.stdout.strip()}")
        self.assertEqual(found["samples"], 3)
        self.assertAlmostEqual(found["dnl"]["ratio"], 2.0, places=9)
        self.assertAlmostEqual(found["inl"]["sampled_lsb"], 0.04, places=9)
        self.assertIn(cdac_montecarlo.SECTION, (self.folder / "report.md").read_text())

    def test_fewer_samples_than_the_row(self):
        shutil.rmtree(self.folder / "spec" / "cdac" / "tt_sample_3")
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("tt_sample_3", done.stderr)

    def test_row_counts_other_samples(self):
        values = self.folder / "spec" / "values.csv"
        values.write_text(values.read_text().replace("mean of 3 samples", "mean of 2 samples"))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("measured 2 samples of row dnl", done.stderr)

    def test_figure_missing(self):
        log = self.folder / "spec" / "cdac" / "tt_sample_2" / "command.log"
        log.write_text(log.read_text().replace("inl_at_510_lsb", "inl_at_509_lsb"))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("inl_at_510_lsb 0 times", done.stderr)

    def test_garbled_figure(self):
        log = self.folder / "spec" / "cdac" / "tt_sample_1" / "command.log"
        log.write_text(log.read_text().replace("= 0.100000", "= 0.1x"))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("no number", done.stderr)

    def test_no_signoff_run(self):
        (self.folder / "spec" / "values.csv").unlink()
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("values.csv", done.stderr)

    def test_plan_without_prediction(self):
        (self.folder / "cdac_plan.json").write_text(json.dumps({"resolution": 10}))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("no readable prediction", done.stderr)

    def test_garbled_plan(self):
        (self.folder / "cdac_plan.json").write_text("{ not json")
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("no readable prediction", done.stderr)


if __name__ == "__main__":
    unittest.main()
