"""Reading sign-off's mismatch samples"""

import json
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from inuvar import signoff_samples as samples

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "samples"


class Folder(unittest.TestCase):
    """A copy of the small sign-off run in tests/cases/samples, with each printed.txt as the command.log that
    sign-off writes, since the repository ignores logs."""

    def setUp(self):
        print(f"samples: {self._testMethodName.removeprefix('test_').replace('_', ' ')}")
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copytree(CASE, self.folder, dirs_exist_ok=True)
        for printed in self.folder.glob("spec/*/*/printed.txt"):
            printed.rename(printed.with_name(samples.LOG))
        self.config = self.folder / "adc_core.toml"
        self.values = self.folder / "spec" / "values.csv"

    def write_values(self, *lines):
        self.values.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


class RowsTest(Folder):
    def test_included_rows(self):
        top = self.folder / "top.toml"
        top.write_text(f'include = "{self.config}"\n[[spec]]\nname = "own"\nsamples = 4\n')
        self.assertEqual(samples.row_samples(top, "dnl"), (3, ["tt"]))
        self.assertEqual(samples.row_samples(top, "own"), (4, ["tt"]))

    def test_missing_row(self):
        with self.assertRaisesRegex(samples.SampleError, "no row inl"):
            samples.row_samples(self.config, "inl")

    def test_row_without_samples(self):
        self.assertEqual(samples.row_samples(self.config, "residual_offset_extremes"), (1, ["ss_hot"]))
        for count in ("0", "2.5", "true"):
            self.config.write_text(f'[[spec]]\nname = "dnl"\nsamples = {count}\n')
            with self.assertRaisesRegex(samples.SampleError, "no sample count"):
                samples.row_samples(self.config, "dnl")
        self.config.write_text('[[spec]]\nname = "dnl"\n')
        with self.assertRaisesRegex(samples.SampleError, "no sample count"):
            samples.row_samples(self.config, "dnl")

    def test_unreadable_configuration(self):
        self.config.write_text("[[spec]\nname = ")
        with self.assertRaisesRegex(samples.SampleError, "cannot read"):
            samples.rows(self.config)
        with self.assertRaisesRegex(samples.SampleError, "cannot read"):
            samples.rows(self.folder / "none.toml")


class MeasuredTest(Folder):
    def test_sample_lines(self):
        self.assertEqual(samples.measured(self.values, "residual_offset", "tt"), 2)
        self.assertEqual(samples.measured(self.values, "residual_offset_extremes", "ss_hot"), 1)

    def test_statistic(self):
        self.assertEqual(samples.measured(self.values, "dnl", "tt"), 3)

    def test_other_corner_and_schematic_ignored(self):
        self.write_values("residual_offset,tt sample 1,0.1,LSB,layout", "residual_offset,tt sample 2,0.1,LSB,layout",
                          "residual_offset,ss_hot sample 3,0.1,LSB,layout",
                          "residual_offset,tt sample 3,0.1,LSB,schematic")
        self.assertEqual(samples.measured(self.values, "residual_offset", "tt"), 2)

    def test_gap(self):
        self.write_values("residual_offset,tt sample 1,0.1,LSB,layout", "residual_offset,tt sample 3,0.1,LSB,layout")
        with self.assertRaisesRegex(samples.SampleError, r"samples \[1, 3\]"):
            samples.measured(self.values, "residual_offset", "tt")

    def test_both_kinds(self):
        self.write_values("dnl,\"tt, mean of 3 samples\",1.0,yield,layout", "dnl,tt sample 1,1,yield,layout")
        with self.assertRaisesRegex(samples.SampleError, "both"):
            samples.measured(self.values, "dnl", "tt")

    def test_no_line(self):
        with self.assertRaisesRegex(samples.SampleError, "no sample of row inl"):
            samples.measured(self.values, "inl", "tt")

    def test_missing_table(self):
        self.values.unlink()
        with self.assertRaisesRegex(samples.SampleError, "values.csv"):
            samples.measured(self.values, "dnl", "tt")


class PrintedTest(Folder):
    def setUp(self):
        super().setUp()
        self.log = self.folder / "spec" / "comparator_trim" / "tt_sample_1" / samples.LOG

    def test_figures(self):
        found = samples.printed(self.log, ("offset_lsb", "fine_code"))
        self.assertEqual(found, {"offset_lsb": -1.25, "fine_code": 7.0})

    def test_printed_twice(self):
        with self.assertRaisesRegex(samples.SampleError, "drift_residual_lsb 2 times"):
            samples.printed(self.log, ("drift_residual_lsb",))

    def test_missing_figure(self):
        with self.assertRaisesRegex(samples.SampleError, "memory_lsb 0 times"):
            samples.printed(self.log, ("memory_lsb",))

    def test_garbled_figure(self):
        self.log.write_text(self.log.read_text().replace("offset_lsb = -1.25", "offset_lsb = -1.2x5"))
        with self.assertRaisesRegex(samples.SampleError, "no number"):
            samples.printed(self.log, ("offset_lsb",))

    def test_not_finite(self):
        self.log.write_text(self.log.read_text().replace("offset_lsb = -1.25", "offset_lsb = nan"))
        with self.assertRaisesRegex(samples.SampleError, "offset_lsb = nan"):
            samples.printed(self.log, ("offset_lsb",))

    def test_missing_log(self):
        self.log.unlink()
        with self.assertRaisesRegex(samples.SampleError, "no .*command.log"):
            samples.printed(self.log, ("offset_lsb",))


class FiguresTest(Folder):
    def test_every_sample(self):
        found = samples.figures(self.folder, self.config, "dnl", "cdac", ("dnl_at_511_lsb",))
        self.assertEqual([each["dnl_at_511_lsb"] for each in found], [0.1, -0.1, 0.0])

    def test_row_names_more_samples(self):
        self.config.write_text(self.config.read_text().replace("samples = 3", "samples = 4"))
        with self.assertRaisesRegex(samples.SampleError, "measured 3 samples of row dnl at tt, and the row names 4"):
            samples.figures(self.folder, self.config, "dnl", "cdac", ("dnl_at_511_lsb",))

    def test_other_corner(self):
        found = samples.figures(self.folder, self.config, "residual_offset_extremes", "comparator_trim",
                                ("offset_lsb",), "ss_hot")
        self.assertEqual(found, [{"offset_lsb": 0.7}])
        with self.assertRaisesRegex(samples.SampleError, "not sampled at ff_hot"):
            samples.figures(self.folder, self.config, "residual_offset_extremes", "comparator_trim",
                            ("offset_lsb",), "ff_hot")

    def test_sample_without_its_log(self):
        (self.folder / "spec" / "cdac" / "tt_sample_2" / samples.LOG).unlink()
        with self.assertRaisesRegex(samples.SampleError, "tt_sample_2"):
            samples.figures(self.folder, self.config, "dnl", "cdac", ("dnl_at_511_lsb",))


class TrimScriptTest(Folder):
    """The trim comparison's script on the two samples of the case."""

    def run_script(self):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_trim_montecarlo.py"), "--signoff",
                               str(self.folder), "--config", str(self.config), "--sized", str(self.folder)],
                              capture_output=True, text=True, cwd=ROOT)

    def test_by_hand(self):
        # Offsets of -1.25 and +0.75 LSB have a mean of -0.25 LSB and a sample sigma of sqrt(2) LSB
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        found = json.loads((self.folder / "trim_montecarlo.json").read_text())
        print(done.stdout.strip())
        self.assertAlmostEqual(found["sampled_sigma_lsb"], math.sqrt(2), places=9)
        self.assertAlmostEqual(found["mean_lsb"], -0.25, places=9)
        self.assertEqual(found["predicted_sigma_lsb"], 1.0)
        self.assertEqual(found["worst_residual_lsb"], 0.2)
        self.assertEqual([row["sample"] for row in found["samples"]], [1, 2])

    def test_fewer_samples_than_the_row(self):
        shutil.rmtree(self.folder / "spec" / "comparator_trim" / "tt_sample_2")
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("tt_sample_2", done.stderr)

    def test_figure_missing(self):
        log = self.folder / "spec" / "comparator_trim" / "tt_sample_2" / samples.LOG
        log.write_text(log.read_text().replace("stepped_back = 1\n", ""))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("stepped_back 0 times", done.stderr)

    def test_no_prediction(self):
        sized = self.folder / "comparator.json"
        data = json.loads(sized.read_text())
        data["predicted"] = []
        sized.write_text(json.dumps(data))
        done = self.run_script()
        self.assertEqual(done.returncode, 1)
        self.assertIn("no predicted offset", done.stderr)


if __name__ == "__main__":
    unittest.main()
