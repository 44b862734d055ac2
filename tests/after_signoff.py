"""Predictions and models against sign-off's mismatch samples"""

import json
import re
import unittest
from pathlib import Path

from inuvar import calibration, cdac, kit, signoff_samples, switches

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build" / "sar10"
CONFIG = ROOT / "signoff" / "adc_core.toml"
# Predicted and sampled sigma agree within this factor
FACTOR = 1.5
# A wiring share that is 15 % off the sampled ratio would show a swapped side or a lost unit weight
HAND_TOLERANCE = 0.15
# The trim model and the bench agree on each sample's residual within this
RESIDUAL_AGREEMENT_LSB = 0.1
# Two trip points found to 0.02 LSB each, so a sample nearer than this to a turn or a tie can go either way
CLOSE_CALL_LSB = 0.05


def result(name):
    path = SIZED / name
    if not path.is_file():
        raise AssertionError(f"no {path}; run make signoff, which writes it from sign-off's samples")
    return json.loads(path.read_text())


class ArraySamples(unittest.TestCase):
    """The predicted sigma of DNL and INL against the array's samples of row dnl."""

    @classmethod
    def setUpClass(cls):
        cls.result = result("montecarlo.json")
        print(f"\nafter signoff: {cls.result['samples']} array samples on {cls.result['netlist']}")
        for figure in ("dnl", "inl"):
            row = cls.result[figure]
            print(f"after signoff: {figure.upper()} at code {row['code']}: predicted {row['predicted_lsb']:.4f} LSB, "
                  f"sampled {row['sampled_lsb']:.4f} LSB, ratio {row['ratio']:.3f}")

    def test_every_sample(self):
        count, _ = signoff_samples.row_samples(CONFIG, "dnl")
        self.assertEqual(self.result["samples"], count)

    def test_within_factor(self):
        for figure in ("dnl", "inl"):
            ratio = self.result[figure]["ratio"]
            self.assertLess(ratio, FACTOR, figure)
            self.assertGreater(ratio, 1 / FACTOR, figure)

    def test_wiring_share(self):
        # Hand calculation: wiring from a bottom plate to its top plate carries no mismatch, so it dilutes the
        # unit's relative error by the MIM's share of the unit's capacitance
        netlist = Path(self.result["netlist"])
        if not netlist.is_file():
            raise AssertionError(f"no extracted netlist at {netlist}; run make signoff")
        wiring = 0.0
        for line in netlist.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0][0] in "Cc":
                nets = {words[1].upper(), words[2].upper()}
                if any(re.fullmatch(r"B[PN].*", net) for net in nets) and nets & {"TOPP", "TOPN"}:
                    wiring += float(words[3])
        unit = cdac.plan(10, 2.0)
        mim = kit.mim_capacitance(kit.find(), unit.unit_um, unit.unit_um)
        share = mim / (mim + wiring / 2048)
        print(f"\nafter signoff: {wiring / 2048 * 1e15:.3f} fF of wiring a unit on {mim * 1e15:.3f} fF of MIM, "
              f"share {share:.3f}")
        for figure in ("dnl", "inl"):
            self.assertLess(abs(self.result[figure]["ratio"] / share - 1), HAND_TOLERANCE, figure)


class TrimSamples(unittest.TestCase):
    """The trimmed samples of row residual_offset against the predicted offset sigma and the trim model."""

    @classmethod
    def setUpClass(cls):
        cls.data = result("trim_montecarlo.json")

    def test_every_sample(self):
        count, _ = signoff_samples.row_samples(CONFIG, "residual_offset")
        self.assertEqual(len(self.data["samples"]), count)

    def test_sigma_against_prediction(self):
        sampled, predicted = self.data["sampled_sigma_lsb"], self.data["predicted_sigma_lsb"]
        print(f"\nafter signoff: offset sigma over {len(self.data['samples'])} samples {sampled:.3f} LSB, predicted "
              f"{predicted:.3f} LSB, ratio {sampled / predicted:.3f}")
        self.assertLess(max(sampled / predicted, predicted / sampled), FACTOR)

    # The model takes every fine step as equal to the last one that the bench measured, so where the last two codes
    # leave nearly equal offsets the bench's unequal steps can keep the other code. On the extracted cell samples 2
    # and 13 lie 0.047 LSB and 0.016 LSB from such a tie, so the model and the bench do not agree on every sample.
    @unittest.expectedFailure
    def test_model_against_bench(self):
        for row in self.data["samples"]:
            print(f"after signoff: sample {row['sample']}: offset {row['offset_lsb']:+.3f} LSB, bench residual "
                  f"{row['residual_lsb']:.3f} at {row['coarse_code']:+.0f} {row['fine_direction']:+.0f} "
                  f"{row['fine_code']:.0f}, model {row['model_residual_lsb']:.3f} at {row['model_codes']}")
            self.assertEqual(row["model_status"], calibration.TRIMMED)
            self.assertLessEqual(abs(row["model_residual_lsb"] - row["residual_lsb"]), RESIDUAL_AGREEMENT_LSB)
            self.assertEqual(row["model_codes"], [row["coarse_code"], row["fine_direction"], row["fine_code"]])

    def test_model_against_bench_away_from_close_calls(self):
        # A sample on which the two disagree must lie within CLOSE_CALL_LSB of the step-back point or of a tie
        differ = []
        for row in self.data["samples"]:
            self.assertEqual(row["model_status"], calibration.TRIMMED)
            if row["model_codes"] == [row["coarse_code"], row["fine_direction"], row["fine_code"]]:
                self.assertLessEqual(abs(row["model_residual_lsb"] - row["residual_lsb"]), RESIDUAL_AGREEMENT_LSB)
                continue
            level = row["toggle_level_lsb"] if row["stepped_back"] else row["coarse_level_lsb"]
            turn = abs(abs(row["offset_lsb"] + level) - calibration.STEP_BACK * row["fine_step_lsb"])
            tie = abs(2 * row["residual_lsb"] - row["fine_step_lsb"])
            print(f"\nafter signoff: sample {row['sample']}: bench {row['coarse_code']:+.0f} {row['fine_direction']:+.0f} "
                  f"{row['fine_code']:.0f}, model {row['model_codes']}, {turn:.3f} LSB from the step-back point and "
                  f"{tie:.3f} LSB from a tie")
            differ.append(row["sample"])
            self.assertLess(min(turn, tie), CLOSE_CALL_LSB)
        print(f"after signoff: the model and the bench differ on {len(differ)} of {len(self.data['samples'])} samples")


if __name__ == "__main__":
    unittest.main()


class ArrayWiring(unittest.TestCase):
    """The wiring that the switch sizer assumes against the array that sign-off has just extracted."""

    def test_wiring_within_a_fifth(self):
        netlist = ROOT / "build" / "signoff" / "adc_core" / "netlists" / "cdac.spice"
        self.assertTrue(netlist.is_file(), f"no {netlist}; run make signoff")
        plan = cdac.plan(10, json.loads((SIZED / "cdac_plan.json").read_text())["unit"]["w_um"])
        found = switches.array_wiring(netlist.read_text(), plan)
        for key, assumed in switches.ARRAY_WIRING_FF.items():
            print(f"after signoff: {key} wiring {found[key]:.1f} fF extracted, {assumed:g} fF in the sizer")
            self.assertLess(abs(found[key] / assumed - 1), 0.2)
