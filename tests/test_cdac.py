"""Array plan and unit sizing"""

import math
import unittest
from statistics import NormalDist

import numpy as np

from inuvar import cdac, kit, mismatch, spec
from tests.test_spec import CASES

PLAN = cdac.plan(10, 2.0)


class PlanTest(unittest.TestCase):
    def test_units(self):
        found = {}
        for line in PLAN.grid:
            for suffix in line:
                found[suffix] = found.get(suffix, 0) + 1
        self.assertEqual(sum(found.values()), 1024)
        self.assertEqual(found, PLAN.weights())
        bits = {}
        for net in PLAN.nets:
            bits[net.bit] = bits.get(net.bit, 0) + net.units
        self.assertEqual(bits, {bit: 2 ** bit for bit in range(10)} | {-1: 1})

    def test_nets(self):
        self.assertEqual(len(PLAN.nets), 22)
        self.assertLessEqual(max(net.units for net in PLAN.nets), cdac.MAX_NET_UNITS)
        self.assertEqual(len(PLAN.ports()), 2 + 44 + 1)

    def test_centroids(self):
        for bit in range(1, 10):
            cells = [(column, row) for row, line in enumerate(PLAN.grid) for column, suffix in enumerate(line)
                     if suffix == str(bit) or suffix.startswith(f"{bit}_")]
            x = np.mean([cell[0] for cell in cells]) - 15.5
            y = np.mean([cell[1] for cell in cells]) - 15.5
            self.assertLessEqual(math.hypot(x, y), 0.25, f"bit {bit}")

    def test_single_units_on_a_diagonal(self):
        centre = {(row, column): PLAN.grid[row][column] for row in (15, 16) for column in (15, 16)}
        self.assertEqual(centre, {(15, 15): "0", (16, 16): "T", (15, 16): "1", (16, 15): "1"})

    def test_odd_resolution_refused(self):
        with self.assertRaises(cdac.PlanError):
            cdac.plan(9, 2.0)

    def test_twelve_bits_refused(self):
        with self.assertRaisesRegex(cdac.PlanError, "more than 64"):
            cdac.plan(12, 2.0)

    def test_netlist(self):
        text = cdac.netlist(PLAN)
        ports, found, joins = cdac.capacitors(text)
        self.assertEqual(joins, [])
        self.assertEqual(ports, PLAN.ports())
        self.assertEqual(len(found), 2 * 34 * 34)
        self.assertIn("XCP_0_0 TOPP BP9_7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2", text)


class PredictionTest(unittest.TestCase):
    def test_hand_calculation(self):
        # Code 511 is bit 9 less bits 8..0, so its error holds 1023 unit errors, and each side carries half
        sigma = 0.0022
        found = cdac.predicted_sigma(10, sigma)
        self.assertEqual(found["dnl_code"], 511)
        self.assertAlmostEqual(found["dnl_sigma_lsb"], sigma * math.sqrt(1023 / 2), delta=0.01 * found["dnl_sigma_lsb"])

    def test_against_monte_carlo(self):
        # A second calculation: the sampled spread of DNL and INL at the predicted codes in the behavioural Monte Carlo
        sigma, kept = 0.01, []
        cdac.yield_estimate(10, sigma, samples=400, seed=5, keep=kept)
        predicted = cdac.predicted_sigma(10, sigma)
        for index, figure in enumerate(("dnl", "inl")):
            code = predicted[f"{figure}_code"]
            sampled = float(np.std([sample[index][code - 1] for sample in kept], ddof=1))
            expected = predicted[f"{figure}_sigma_lsb"]
            print(f"\ncdac: {figure.upper()} sigma at code {code}, predicted {expected:.4f} LSB, sampled {sampled:.4f} LSB")
            self.assertLess(abs(sampled / expected - 1), 0.10)


    def test_yield_against_independent_codes(self):
        # A second calculation: the product over codes of each code's chance to meet the limit, from the linear sigma
        sigma = 0.012
        dnl_sigma, _ = cdac.sigma_by_code(10, sigma)
        normal = NormalDist()
        product = float(np.prod([2 * normal.cdf(0.5 / value) - 1 for value in dnl_sigma[dnl_sigma > 0]]))
        sampled, _ = cdac.yield_estimate(10, sigma, samples=400, seed=3)
        print(f"\ncdac: DNL yield at a unit sigma of {sigma}, sampled {sampled:.4f}, product of codes {product:.4f}")
        self.assertLess(abs(sampled - product), 0.04)


class SizingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.spec = spec.load(CASES / "good.yaml")

    def test_smallest_unit(self):
        chosen, tried = cdac.size_unit(self.kit, self.spec, 0.0064)
        self.assertEqual(chosen["unit_um"], kit.MIM_MIN_UM)
        self.assertEqual(len(tried), 1)

    def test_larger_unit_for_poor_matching(self):
        chosen, tried = cdac.size_unit(self.kit, self.spec, 0.2)
        self.assertGreater(chosen["unit_um"], kit.MIM_MIN_UM)
        self.assertTrue(all(row["dnl_yield"] < self.spec.linearity_yield or row["inl_yield"] < self.spec.linearity_yield
                            for row in tried[:-1]))

    def test_ktc_of_the_unit(self):
        chosen, _ = cdac.size_unit(self.kit, self.spec, 0.0064)
        low_side = kit.mim_capacitance(self.kit, 2.0, 2.0, "low") * 1024
        self.assertAlmostEqual(chosen["ktc_lsb"], mismatch.ktc_noise_lsb(low_side, 1.62, 125.0, 10))


if __name__ == "__main__":
    unittest.main()
