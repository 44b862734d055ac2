"""Schematic and extracted comparator figures side by side"""

import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import comparator_extracted as report  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted"
SIZED = {
    "sizes": {"trim": {"magnitude_bits": 2}},
    "simulated": {"tt": {"noise_lsb": 0.14, "decision_ns": 1.38}, "ss_hot": {"noise_lsb": 0.178, "decision_ns": 2.36}},
    "trim": {"simulated": [{"corner": "tt", "steps_lsb": [4.2, 3.7, 3.9], "fine_lsb": 0.44},
                           {"corner": "ss_hot", "steps_lsb": [4.4, 4.0, 4.0], "fine_lsb": 0.43}]},
    "predicted": [{"corner": "ss_hot", "offset_sigma_lsb": 1.5}, {"corner": "tt", "offset_sigma_lsb": 1.09}],
}


class WorstTest(unittest.TestCase):
    def test_largest_in_both_orders(self):
        self.assertEqual(report.worst({"tt": 1.0, "ss_hot": 2.0}), ("ss_hot", 2.0))
        self.assertEqual(report.worst({"ss_hot": 2.0, "tt": 1.0}), ("ss_hot", 2.0))
        self.assertEqual(report.worst({"tt": 2.0, "ss_hot": 1.0}), ("tt", 2.0))

    def test_smallest_in_both_orders(self):
        self.assertEqual(report.worst({"tt": 1.0, "ss_hot": 2.0}, largest=False), ("tt", 1.0))
        self.assertEqual(report.worst({"tt": 2.0, "ss_hot": 1.0}, largest=False), ("ss_hot", 1.0))

    def test_no_value(self):
        with self.assertRaises(SystemExit):
            report.worst({})


class ReportTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.sized = self.folder / "sized"
        self.sized.mkdir()
        (self.sized / "comparator.json").write_text(json.dumps(SIZED))
        self.signoff = self.folder / "signoff"
        shutil.copytree(CASE, self.signoff)
        # The cases keep what each sample printed under another name, since the repository ignores logs
        for printed in self.signoff.glob("spec/comparator_trim/*/printed.txt"):
            printed.rename(printed.with_name("command.log"))

    def run_report(self):
        output = self.folder / "report.md"
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_extracted.py"),
                                 "--sized", str(self.sized), "--signoff", str(self.signoff), "--config",
                                 str(self.signoff / "adc_core.toml"), "--output", str(output)],
                                capture_output=True, text=True)
        return result, output

    def test_table_by_hand(self):
        result, output = self.run_report()
        self.assertEqual(result.returncode, 0, result.stderr)
        text = output.read_text()
        print("\n" + text)
        # Noise: 0.178 at ss_hot against 0.120 at ss_hot, -33 %; decision 2.36 against 9.50 ns, +303 %
        self.assertIn("| Input-referred noise (LSB rms) | 0.178 (ss_hot) | 0.120 (ss_hot) | -33 % * |", text)
        self.assertIn("| Decision time, 0.5 LSB (ns) | 2.36 (ss_hot) | 9.50 (ss_hot) | +303 % * |", text)
        # Coarse step: (11.64/3 + 12/3)/2 = 3.94 at tt and 13.2/3 = 4.40 at ss_hot; the schematic's 12.4/3 = 4.13
        self.assertIn("| Mean coarse step (LSB) | 4.13 (ss_hot) | 4.40 (ss_hot) | +6 % |", text)
        # Offset at tt: -0.5 and 1.5 give a sigma of 1.414 against the 1.09 predicted at tt, not the 1.5 at ss_hot
        self.assertIn("| Untrimmed offset sigma at tt, predicted (LSB) | 1.090 (tt) | 1.414 (tt) | +30 % * |", text)

    def test_missing_table_fails(self):
        (self.signoff / "spec" / "values.csv").unlink()
        result, _ = self.run_report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("values.csv", result.stderr)

    def test_garbled_sample_fails(self):
        log = self.signoff / "spec" / "comparator_trim" / "tt_sample_2" / "command.log"
        log.write_text(log.read_text().replace("residual_lsb = 0.3", "residual_lsb = n/a"))
        result, _ = self.run_report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("residual_lsb = n/a, which is no number", result.stderr)

    def test_missing_sample_fails(self):
        shutil.rmtree(self.signoff / "spec" / "comparator_trim" / "ss_hot_sample_1")
        result, _ = self.run_report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ss_hot_sample_1", result.stderr)

    def test_no_sample_at_tt_fails(self):
        for run in (self.signoff / "spec" / "comparator_trim").glob("tt_sample_*"):
            shutil.rmtree(run)
        result, _ = self.run_report()
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
