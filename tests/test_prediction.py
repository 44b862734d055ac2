"""Predicted linearity against a Monte Carlo of the extracted array"""

import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from inuvar import cdac, kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cdac_montecarlo  # noqa: E402

RESULT = ROOT / "build" / "sar10" / "montecarlo.json"
NETLIST = ROOT / "build" / "extracted" / "cdac.spice"
FACTOR = 1.5
# A wiring share that is 15 % off the sampled ratio would show a swapped side or a lost unit weight
HAND_TOLERANCE = 0.15
PREDICTION = {"dnl_sigma_lsb": 0.05, "dnl_code": 3, "inl_sigma_lsb": 0.02, "inl_code": 2}


def runs(dnl_values, inl_values):
    """One (DNL, INL) pair of arrays a run, with the given values at codes 3 and 2."""
    return [(np.array([0.0, 0.0, dnl, 0.0]), np.array([0.0, inl, 0.0])) for dnl, inl in zip(dnl_values, inl_values)]


class ExtractedArrayTest(unittest.TestCase):
    """make montecarlo writes the result from the netlist that signoff extract wrote."""

    @classmethod
    def setUpClass(cls):
        if not RESULT.is_file():
            raise AssertionError(f"no Monte Carlo result at {RESULT}; run make montecarlo")
        cls.result = json.loads(RESULT.read_text())
        print(f"\nprediction: {len(cls.result['seeds'])} runs on {cls.result['netlist']}")
        for figure in ("dnl", "inl"):
            row = cls.result[figure]
            print(f"prediction: {figure.upper()} at code {row['code']}: predicted {row['predicted_lsb']:.4f} LSB, "
                  f"sampled {row['sampled_lsb']:.4f} LSB, ratio {row['ratio']:.3f}")

    def test_seeds(self):
        self.assertEqual(self.result["seeds"], list(range(1, 41)))

    def test_within_factor(self):
        for figure in ("dnl", "inl"):
            ratio = self.result[figure]["ratio"]
            self.assertLess(ratio, FACTOR, figure)
            self.assertGreater(ratio, 1 / FACTOR, figure)

    def test_wiring_share(self):
        # Hand calculation: wiring from a bottom plate to its top plate carries no mismatch, so it dilutes the
        # unit's relative error by the MIM's share of the unit's capacitance
        if not NETLIST.is_file():
            raise AssertionError(f"no extracted netlist at {NETLIST}; run make montecarlo")
        wiring = 0.0
        for line in NETLIST.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0][0] in "Cc":
                nets = {words[1].upper(), words[2].upper()}
                if any(re.fullmatch(r"B[PN].*", net) for net in nets) and nets & {"TOPP", "TOPN"}:
                    wiring += float(words[3])
        unit = cdac.plan(10, 2.0)
        mim = kit.mim_capacitance(kit.find(), unit.unit_um, unit.unit_um)
        share = mim / (mim + wiring / 2048)
        print(f"\nprediction: {wiring / 2048 * 1e15:.3f} fF of wiring a unit on {mim * 1e15:.3f} fF of MIM, share {share:.3f}")
        for figure in ("dnl", "inl"):
            self.assertLess(abs(self.result[figure]["ratio"] / share - 1), HAND_TOLERANCE, figure)


class SampledSigmaTest(unittest.TestCase):
    def test_sigma_at_codes(self):
        found = cdac.sampled_sigma(PREDICTION, runs([0.1, -0.1, 0.0], [0.04, 0.0, -0.04]))
        self.assertAlmostEqual(found["dnl"]["sampled_lsb"], 0.1, places=12)
        self.assertAlmostEqual(found["dnl"]["ratio"], 2.0, places=12)
        self.assertAlmostEqual(found["inl"]["sampled_lsb"], 0.04, places=12)
        self.assertEqual((found["dnl"]["code"], found["inl"]["code"]), (3, 2))

    def test_other_codes_ignored(self):
        samples = runs([0.1, -0.1], [0.01, -0.01])
        samples[0][0][0] = 5.0
        self.assertAlmostEqual(cdac.sampled_sigma(PREDICTION, samples)["dnl"]["sampled_lsb"], 0.1 * np.sqrt(2), places=12)

    def test_one_run_refused(self):
        with self.assertRaisesRegex(cdac.PlanError, "at least two"):
            cdac.sampled_sigma(PREDICTION, runs([0.1], [0.1]))

    def test_no_spread_refused(self):
        with self.assertRaises(cdac.PlanError):
            cdac.sampled_sigma(PREDICTION, runs([0.1, 0.1], [0.1, -0.1]))

    def test_garbled_sample_refused(self):
        with self.assertRaises(cdac.PlanError):
            cdac.sampled_sigma(PREDICTION, runs([0.1, np.nan], [0.1, -0.1]))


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
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "cdac_montecarlo.py"), *arguments,
                               "--folder", str(self.folder / "runs")], capture_output=True, text=True, cwd=ROOT)

    def test_missing_netlist(self):
        done = self.run_script("--netlist", str(self.folder / "none.spice"), "--sized", str(self.folder))
        self.assertEqual(done.returncode, 1)
        self.assertIn("no netlist", done.stderr)

    def test_plan_without_prediction(self):
        netlist = self.folder / "cdac.spice"
        netlist.write_text("* empty\n")
        (self.folder / "cdac_plan.json").write_text(json.dumps({"resolution": 10}))
        done = self.run_script("--netlist", str(netlist), "--sized", str(self.folder))
        self.assertEqual(done.returncode, 1)
        self.assertIn("no readable prediction", done.stderr)

    def test_garbled_plan(self):
        netlist = self.folder / "cdac.spice"
        netlist.write_text("* empty\n")
        (self.folder / "cdac_plan.json").write_text("{ not json")
        done = self.run_script("--netlist", str(netlist), "--sized", str(self.folder))
        self.assertEqual(done.returncode, 1)
        self.assertIn("no readable prediction", done.stderr)


if __name__ == "__main__":
    unittest.main()
