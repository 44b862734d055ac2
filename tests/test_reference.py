"""Comparator sized in the LSB of each specification"""

import json
import tempfile
import unittest
from dataclasses import asdict
from pathlib import Path
from unittest import mock

from inuvar import comparator, kit, ngspice, offset_trim, schematic, trim
from inuvar import spec as specs
from tests.test_comparator import ROOT, built
from tests.test_trim import levels_from_tables, sized_tables, sizing_from_tables

CASES = ROOT / "tests" / "cases" / "specs"
NOMINAL = ROOT / "build" / "sar10"
# Core sizes of specs/sar10.yaml from inuvar size at commit a78be27, before the LSB came from the specification,
# which the trim's redesign to 4 LSB coarse steps kept
SAR10_CORE = {"input_fingers": 4, "tail_fingers": 5, "latch_n_fingers": 2, "latch_p_fingers": 2, "cap_fingers": 3,
              "reset_fingers": 1}
SAR10_TAP_STEP_V = 0.003502143193116083
# Simulated figures of specs/sar10.yaml with the trim of 4 LSB coarse steps, from inuvar size
SAR10_SIMULATED = {"tt": (0.140216, 1.3813), "ss_cold": (0.113923, 3.1938), "ss_hot": (0.1782887, 2.3587),
                   "ff_cold": (0.1143253, 0.8245), "ff_hot": (0.1694202, 0.9299)}
# Figures of a rerun agree with the recorded ones to this share
RERUN = 1e-4
# Steps from the tables and from the simulation agree within this factor, as for specs/sar10.yaml
STEP_FACTOR = 1.35
# The levels run at 1.2 V bisects to this, which moves the fine step by 4 % at most, so a ratio of 1.5 from a
# wrong LSB still falls well outside STEP_FACTOR
LEVELS_RESOLUTION_LSB = 0.25


def nominal():
    return json.loads(built(NOMINAL / "comparator.json").read_text())


class Nominal(unittest.TestCase):
    def test_unchanged(self):
        data = nominal()
        print("\nreference: the comparator of specs/sar10.yaml against its core at a78be27 and its recorded figures")
        self.assertEqual(data["reference"], {"vref": 1.8, "resolution": 10, "follows_supply": True})
        self.assertEqual({key: data["sizes"][key] for key in SAR10_CORE}, SAR10_CORE)
        self.assertEqual(data["sizes"]["trim"]["tap_step_v"], SAR10_TAP_STEP_V)
        for corner, (noise, decision) in SAR10_SIMULATED.items():
            run = data["simulated"][corner]
            print(f"reference: {corner}: noise {run['noise_lsb']:.6g} LSB, decision {run['decision_ns']:.6g} ns")
            self.assertAlmostEqual(run["noise_lsb"] / noise, 1, delta=RERUN)
            self.assertAlmostEqual(run["decision_ns"] / decision, 1, delta=RERUN)

    def test_report_names_the_lsb(self):
        report = built(NOMINAL / "report.md").read_text()
        section = report.split("\n## Comparator\n")[1].split("\n## ")[0]
        rows = {line.split("|")[1].strip(): line.split("|")[2].strip() for line in section.splitlines()
                if line.startswith("| ") and line.count("|") > 10}
        print(f"\nreference: LSB column of the comparator's table: {rows}")
        self.assertEqual(rows["Corner"], "LSB (mV)")
        self.assertEqual([rows[corner.name] for corner in kit.CORNERS],
                         ["3.5156", "3.1641", "3.1641", "3.8672", "3.8672"])
        self.assertIn("2 VREF / 1024, where VREF follows the supply", report)


class LadderDesign(unittest.TestCase):
    """The tap step against its cap and the fine step's limit, on the comparator of specs/sar10.yaml."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.enterClassContext(sizing_from_tables())
        cls.tables = sized_tables()
        cls.sizes = offset_trim.load_sizes({**nominal()["sizes"], "trim": None})

    def fine_high(self, resistors, reference):
        trial = offset_trim.Trim(1, offset_trim.AUX_MIN_W_UM, 2.0, **resistors)
        steps = [offset_trim.predict_trim(self.kit, self.tables, self.sizes, trial, corner, reference, 1.0,
                                         levels=[0.0, -1.0]).fine_high_lsb for corner in kit.CORNERS]
        return max(steps)

    def test_nominal_step_kept(self):
        resistors = offset_trim.ladder_for(self.kit, self.tables, self.sizes, kit.Reference(1.8, 10))
        print(f"\nreference: tap step {resistors['tap_step_v'] * 1e3:.4f} mV for specs/sar10.yaml")
        self.assertEqual(resistors["tap_step_v"], SAR10_TAP_STEP_V)

    def test_shortened_for_mismatch(self):
        reference = kit.Reference(1.2, 10)
        resistors = offset_trim.ladder_for(self.kit, self.tables, self.sizes, reference)
        first = offset_trim.design_ladder(self.kit, resistors["tap_step_v"] / 0.99)
        print(f"\nreference: tap step {resistors['tap_step_v'] * 1e3:.4f} mV at 1.2 V, fine step at +3 sigma "
              f"{self.fine_high(resistors, reference):.4f} LSB, and {self.fine_high(first, reference):.4f} LSB "
              f"for a step 1 % longer")
        self.assertLessEqual(self.fine_high(resistors, reference), offset_trim.FINE_STEP_LIMIT_LSB)
        self.assertGreater(self.fine_high(first, reference), offset_trim.FINE_STEP_LIMIT_LSB)

    def test_capped_for_a_coarse_lsb(self):
        resistors = offset_trim.ladder_for(self.kit, self.tables, self.sizes, kit.Reference(1.8, 8))
        trial = offset_trim.Trim(0, offset_trim.AUX_MIN_W_UM, 1.0, **resistors)
        highest = max(offset_trim.ladder(self.kit, trial, corner)["high_v"] for corner in kit.CORNERS)
        lowest = min(offset_trim.ladder(self.kit, trial, corner)["low_v"] for corner in kit.CORNERS)
        print(f"\nreference: tap step {resistors['tap_step_v'] * 1e3:.4f} mV at 8 bits, taps from {lowest:.4f} V "
              f"to {highest:.4f} V over the corners")
        self.assertEqual(resistors["tap_step_v"], offset_trim.LARGEST_TAP_STEP_V)
        self.assertLess(highest, offset_trim.TAP_LIMIT_V)
        self.assertGreater(lowest, 0)


class FixedReference(unittest.TestCase):
    """A VREF held at 1.2 V, sized with the tables of specs/sar10.yaml. The trim is chosen with levels from the
    tables, its levels are simulated at tt, and the comparator bench runs at tt."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.spec = specs.load(CASES / "vref_1v2.yaml")
        folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        tt = kit.corner("tt")
        print("\nreference: sizing the comparator and its trim for a VREF held at 1.2 V, with the trim's levels from "
              "the tables", flush=True)
        tables = sized_tables()
        with sizing_from_tables():
            cls.sizes, cls.predictions, cls.trim = offset_trim.size(cls.kit, cls.spec, tables, folder / "comparator",
                                                                    levels_from_tables(tables))

        # Levels of the chosen trim at tt, where the LSB of 1.2 V is that of the supply over 1.5
        print(f"reference: simulating the trim's levels at tt to {LEVELS_RESOLUTION_LSB:g} LSB", flush=True)
        with mock.patch.object(trim, "RESOLUTION_LSB", LEVELS_RESOLUTION_LSB):
            cls.levels = trim.simulate_levels(cls.kit, cls.sizes, cls.predictions, cls.spec.reference,
                                              folder / "levels", corners=(tt,))["tt"]

        netlist = schematic.write_cell("comparator", cls.sizes.ports(), cls.sizes.devices(), folder, cls.kit)
        print("reference: running the comparator bench at tt, without its memory case", flush=True)
        deck = comparator.bench_deck(cls.kit, tt, netlist, comparator.BENCH, cls.spec.reference,
                                     offset_trim.bench_instance(cls.sizes.ports()), memory=False)
        cls.simulated = ngspice.run(deck, folder / "bench").need("noise_lsb", "decision_ns")
        cls.tt = next(each for each in cls.predictions if each.corner == "tt")

    def test_noise_at_tt(self):
        print(f"\nreference: noise at tt {self.tt.noise_lsb:.4f} LSB predicted, {self.simulated[0]:.4f} LSB simulated, "
              f"of {self.tt.lsb_mv:.4f} mV; integration capacitors of {self.sizes.cap_fingers} fingers, "
              f"{self.tt.cap_ff:.1f} fF")
        self.assertAlmostEqual(self.tt.lsb_mv, 2 * 1.2 / 1024 * 1e3, places=9)
        self.assertLessEqual(self.tt.noise_lsb, self.spec.comparator_noise_lsb)
        self.assertLessEqual(self.simulated[0], self.spec.comparator_noise_lsb)

    def test_larger_capacitors(self):
        fingers = nominal()["sizes"]["cap_fingers"]
        print(f"\nreference: {self.sizes.cap_fingers} capacitor fingers at 1.2 V against {fingers} at 1.8 V")
        self.assertGreater(self.sizes.cap_fingers, fingers)

    def test_lsb_of_every_corner(self):
        for each in self.predictions:
            self.assertAlmostEqual(each.lsb_mv, 2.34375, places=9)

    def test_trim_steps_against_simulation(self):
        # A levels run that took another LSB than the sizer would put both simulated steps off by that ratio
        guess = next(each for each in self.trim.predicted if each.corner == "tt")
        levels = self.levels["levels_lsb"]
        ratios = ((levels[0] - levels[1]) / guess.steps_lsb[0], self.levels["fine_lsb"] / guess.fine_lsb)
        print(f"\nreference: tt: first coarse step and fine step simulated over predicted {ratios[0]:.3f} "
              f"{ratios[1]:.3f}")
        for ratio in ratios:
            self.assertLess(max(ratio, 1 / ratio), STEP_FACTOR)


class EightBits(unittest.TestCase):
    """8 bits, with VREF following the supply: the comparator's core, and its trim, which is not found yet."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.enterClassContext(sizing_from_tables())
        cls.spec = specs.load(CASES / "resolution_8.yaml")
        cls.tables = sized_tables()
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        print("\nreference: sizing the comparator's core for 8 bits", flush=True)
        cls.sizes, cls.predictions, _ = comparator.size_core(cls.kit, cls.spec, cls.tables, cls.folder / "core")
        cls.tt = next(each for each in cls.predictions if each.corner == "tt")

    def test_core(self):
        data = nominal()
        print(f"\nreference: 8 bits: {self.sizes.input_fingers} input fingers, {self.sizes.cap_fingers} capacitor "
              f"fingers; at tt noise {self.tt.noise_lsb:.4f} LSB and offset sigma {self.tt.offset_sigma_lsb:.3f} LSB "
              f"of {self.tt.lsb_mv:.4f} mV")
        self.assertAlmostEqual(self.tt.lsb_mv, 2 * 1.8 / 256 * 1e3, places=9)
        self.assertLessEqual(self.tt.noise_lsb, self.spec.comparator_noise_lsb)
        self.assertLess(self.sizes.input_fingers, data["sizes"]["input_fingers"])
        self.assertLessEqual(self.sizes.cap_fingers, data["sizes"]["cap_fingers"])

    def test_figures_in_the_eight_bit_lsb(self):
        # Hand figure: noise and offset of one cell in LSB of 8 bits are a quarter of those in LSB of 10 bits
        data = nominal()
        sizes = offset_trim.load_sizes(data["sizes"])
        factors = {each["corner"]: each["gamma"] for each in data["predicted"]}
        for corner in kit.CORNERS:
            ten, eight = (comparator.predict(self.kit, self.tables, sizes, corner, kit.Reference(1.8, bits),
                                             factors[corner.name]) for bits in (10, 8))
            self.assertAlmostEqual(eight.noise_lsb * 4, ten.noise_lsb, delta=ten.noise_lsb * 1e-12)
            self.assertAlmostEqual(eight.offset_sigma_lsb * 4, ten.offset_sigma_lsb, delta=ten.offset_sigma_lsb * 1e-12)
            self.assertAlmostEqual(eight.lsb_mv, ten.lsb_mv * 4, places=12)

    def test_sizer_stops_at_the_specification_step(self):
        # The sizer with the tables' levels in place of the levels bench stops at 4 LSB and names its check
        asked = []

        def levels(*arguments, **options):
            asked.append(options.get("corners"))
            return levels_from_tables(self.tables)(*arguments, **options)

        with self.assertRaises(comparator.ComparatorError) as caught:
            offset_trim.size_trim(self.kit, self.tables, self.sizes, self.predictions, self.spec.reference,
                                  self.folder / "stop", levels)
        print(f"\nreference: 8 bits: {caught.exception}")
        self.assertIn("no trim steps by the specification's 4 LSB coarse step at tt: of 20 candidates, the nearest",
                      str(caught.exception))
        self.assertIn("the search counts up to", str(caught.exception))
        self.assertEqual(asked, [])

    # At 8 bits the ladder caps the tap step, so the fine reach is about 2.2 LSB, and at the specification's 4 LSB
    # the tables turn every candidate down because the fine search would count 3.3 LSB or more, past 1/1.25 of the
    # reach. The sizer tries no smaller step, so inuvar size stops at 8 bits with no trim found.
    @unittest.expectedFailure
    def test_first_trim_candidate_within_reach(self):
        sigma = {each.corner: each.offset_sigma_lsb for each in self.predictions}
        resistors = offset_trim.ladder_for(self.kit, self.tables, self.sizes, self.spec.reference)
        candidate = None
        for width in offset_trim.MAGNITUDE_WIDTHS:
            for length in offset_trim.AUX_LENGTHS_UM:
                start = offset_trim.Trim(width, offset_trim.AUX_MIN_W_UM, length, **resistors)
                unit = offset_trim.unit_width(self.tables, self.sizes, start, self.spec.reference,
                                              offset_trim.COARSE_STEP_TARGET_LSB)
                if unit is None:
                    continue
                trial = offset_trim.Trim(width, unit, length, **resistors)
                if not any(offset_trim.trim_faults(offset_trim.predict_trim(
                        self.kit, self.tables, self.sizes, trial, corner, self.spec.reference, sigma[corner.name]))
                        for corner in kit.CORNERS):
                    candidate = trial
                    break
            if candidate:
                break
        self.assertIsNotNone(candidate)

        # Simulate its levels at tt, as the sizer does at every corner
        sized = offset_trim.load_sizes({**asdict(self.sizes), "trim": asdict(candidate)})
        corner = kit.corner("tt")
        loaded = comparator.predict(self.kit, self.tables, sized, corner, self.spec.reference, self.tt.gamma)
        levels = trim.simulate_levels(self.kit, sized, [loaded], self.spec.reference, self.folder / "trim",
                                      corners=[corner])["tt"]
        found = offset_trim.predict_trim(self.kit, self.tables, self.sizes, candidate, corner, self.spec.reference,
                                         sigma["tt"], levels["levels_lsb"], levels["fine_lsb"])
        print(f"\nreference: 8 bits: {candidate.magnitude_bits} bits of {candidate.aux_w_um:g} um by "
              f"{candidate.aux_l_um:g} um units step by {' '.join(f'{step:.2f}' for step in found.steps_lsb)} LSB at tt, "
              f"search {found.search_lsb:.2f} LSB, fine reach {found.reach_lsb:.2f} LSB")
        self.assertEqual(offset_trim.trim_faults(found), [])


if __name__ == "__main__":
    unittest.main()
