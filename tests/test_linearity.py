"""Transition levels, INL and DNL"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from inuvar import cdac, sar

ROOT = Path(__file__).resolve().parent.parent
SMALL = Path(__file__).parent / "cases" / "netlists" / "cdac_small.spice"
SEEDS = Path(__file__).parent / "cases" / "cdac_bench"


def binary(bits, msb_error=0.0):
    units = 2.0 ** np.arange(bits)
    units[-1] += msb_error
    return units


class TransitionTest(unittest.TestCase):
    def test_ideal_levels(self):
        levels = sar.transitions(sar.ideal(10))
        self.assertEqual(levels.size, 1023)
        np.testing.assert_allclose(np.diff(levels), 1.0, atol=1e-9)
        dnl, inl = sar.linearity(levels)
        self.assertLess(np.abs(dnl).max(), 1e-9)
        self.assertLess(np.abs(inl).max(), 1e-9)

    def test_msb_one_unit_short(self):
        # Hand calculation: bit 9 holds 511 units against 511 below it, so the transitions into 511 and 512 coincide
        units = binary(10, -1.0)
        dnl, _ = sar.linearity(sar.transitions(sar.Weights(units, 1.0, units, 1.0)))
        self.assertAlmostEqual(dnl[511 - 1], -1.0, places=9)
        self.assertEqual(sar.worst(dnl), (1.0, 511))

    def test_top_plate_parasitics_do_not_bend(self):
        units = binary(10)
        weights = sar.Weights(units, 1.0, units, 1.0, p_fixed=40.0, n_fixed=40.0, between=3.0)
        dnl, inl = sar.linearity(sar.transitions(weights))
        self.assertLess(max(np.abs(dnl).max(), np.abs(inl).max()), 1e-9)

    def test_msb_error_on_either_side(self):
        # A larger MSB on either side widens code 511 by half its error, since each side carries half the input
        units, larger = binary(10), binary(10, 0.4)
        dnl_p, _ = sar.linearity(sar.transitions(sar.Weights(larger, 1.0, units, 1.0)))
        dnl_n, _ = sar.linearity(sar.transitions(sar.Weights(units, 1.0, larger, 1.0)))
        self.assertAlmostEqual(dnl_p[510], 0.2, delta=0.002)
        self.assertAlmostEqual(dnl_p[510], dnl_n[510], places=3)

    def test_garbled_weights(self):
        units = binary(10)
        for bad in (dict(p_bits=units[:-1]), dict(p_term=np.nan), dict(n_bits=-units)):
            arguments = dict(p_bits=units, p_term=1.0, n_bits=units, n_term=1.0) | bad
            with self.assertRaises(sar.LinearityError):
                sar.Weights(**arguments)


class FlagTest(unittest.TestCase):
    def levels(self, shift=0.0, bow=0.0):
        codes = np.arange(1, 1024, dtype=float)
        levels = codes + bow * np.sin(np.pi * (codes - 1) / 1022)
        levels[511:] += shift
        return levels

    def test_dnl_just_past(self):
        found = cdac.figures_of(*sar.linearity(self.levels(shift=0.506)))
        self.assertTrue(0.5 < found["dnl_max_lsb"] < 0.51, found)
        self.assertEqual(found["dnl_pass"], 0)
        self.assertEqual(found["dnl_code"], 511)

    def test_dnl_just_inside(self):
        found = cdac.figures_of(*sar.linearity(self.levels(shift=0.495)))
        self.assertTrue(0.49 < found["dnl_max_lsb"] <= 0.5, found)
        self.assertEqual(found["dnl_pass"], 1)

    def test_inl_just_past(self):
        found = cdac.figures_of(*sar.linearity(self.levels(bow=1.005)))
        self.assertTrue(1.0 < found["inl_max_lsb"] < 1.01, found)
        self.assertEqual((found["inl_pass"], found["dnl_pass"]), (0, 1))

    def test_inl_just_inside(self):
        found = cdac.figures_of(*sar.linearity(self.levels(bow=0.995)))
        self.assertEqual(found["inl_pass"], 1)

    def test_worst_first_or_last(self):
        self.assertEqual(sar.worst([0.3, -0.1, 0.2]), (0.3, 1))
        self.assertEqual(sar.worst([0.2, -0.1, 0.3]), (0.3, 3))
        self.assertEqual(sar.worst([-0.4, 0.3]), (0.4, 1))
        self.assertEqual(sar.worst([0.3, -0.4]), (0.4, 2))

    def test_garbled_levels(self):
        for levels in ([1.0, 2.0], [3.0, 2.0, 1.0], [1.0, np.nan, 3.0]):
            with self.assertRaises(sar.LinearityError):
                sar.linearity(levels)
        with self.assertRaises(sar.LinearityError):
            sar.worst([])


class NetlistTest(unittest.TestCase):
    def test_small_array(self):
        ports, found, joins = cdac.capacitors(SMALL.read_text())
        self.assertEqual(len(found), 22)
        values = {name: 9.245e-15 for name in found if name.count(".") == 3}
        values |= {"c.xdut.c0": 2.1e-15, "c.xdut.c1": 2.1e-15, "c.xdut.c2": 0.05e-15, "c.xdut.c3": 0.3e-15, "c.xdut.c4": 0.01e-15}
        weights = cdac.weights_from(ports, found, values)
        np.testing.assert_allclose(weights.p_bits, [9.295e-15, 2 * 9.245e-15, 4 * 9.245e-15])
        self.assertAlmostEqual(weights.p_fixed, 2.1e-15)
        self.assertAlmostEqual(weights.between, 0.01e-15)
        found_figures = cdac.figures(weights)
        self.assertGreater(found_figures["dnl_max_lsb"], 0.0)

    def test_missing_value(self):
        ports, found, joins = cdac.capacitors(SMALL.read_text())
        with self.assertRaisesRegex(cdac.PlanError, "no value"):
            cdac.weights_from(ports, found, {})

    def test_missing_subcircuit(self):
        with self.assertRaisesRegex(cdac.PlanError, "no complete subcircuit"):
            cdac.capacitors(SMALL.read_text().replace(".ends", ""))

    def test_unexpected_element(self):
        with self.assertRaisesRegex(cdac.PlanError, "unexpected"):
            cdac.capacitors(SMALL.read_text().replace("C3 BP1", "L3 BP1"))

    def test_substrate_tie(self):
        # signoff ties the substrate to ground through resistors; its capacitance then counts as fixed
        ports, found, joins = cdac.capacitors(SMALL.read_text().replace("C1 TOPN VSS", "C1 TOPN sub").replace(".ends", "Rtie sub 0 1m\n.ends"))
        weights = cdac.weights_from(ports, found, dict.fromkeys(found, 1e-15), joins)
        self.assertAlmostEqual(weights.n_fixed, 1e-15)

    def test_resistor_joining_fixed_nets(self):
        ports, found, joins = cdac.capacitors(SMALL.read_text().replace(".ends", "Rtie VSS 0 1m\n.ends"))
        weights = cdac.weights_from(ports, found, dict.fromkeys(found, 1e-15), joins)
        self.assertAlmostEqual(weights.p_fixed, 1e-15)

    def test_resistor_joining_named_nets(self):
        ports, found, joins = cdac.capacitors(SMALL.read_text().replace(".ends", "Rbad TOPP BP1 1\n.ends"))
        with self.assertRaisesRegex(cdac.PlanError, "joins"):
            cdac.weights_from(ports, found, dict.fromkeys(found, 1e-15), joins)

    def test_missing_bit(self):
        text = SMALL.read_text().replace(" BN1 BN0", " BN0")
        ports, found, joins = cdac.capacitors(text)
        with self.assertRaisesRegex(cdac.PlanError, "side N lacks"):
            cdac.weights_from(ports, found, {name: 1e-15 for name in found})


class BenchTest(unittest.TestCase):
    """The bench script as signoff runs it, outside signoff. It simulates the small array once, with seed 1, and
    the outputs of seeds 1 and 2 that it printed before are kept in tests/cases/cdac_bench."""

    @classmethod
    def setUpClass(cls):
        print("\nlinearity: running the cdac bench on the small array with seed 1", flush=True)
        cls.seeded = cls.bench(SMALL, "--seed", "1")

    @staticmethod
    def bench(netlist, *extra):
        with tempfile.TemporaryDirectory() as folder:
            return subprocess.run([sys.executable, str(ROOT / "benches" / "cdac.py"), "--netlist", str(netlist), "--folder", folder, *extra],
                                  capture_output=True, text=True, cwd=ROOT)

    @staticmethod
    def printed(seed):
        lines = (SEEDS / f"small_seed_{seed}.txt").read_text().splitlines(keepends=True)
        return "".join(line for line in lines if not line.startswith("#"))

    def test_missing_netlist(self):
        done = self.bench("no_such_netlist.spice")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no netlist", done.stdout + done.stderr)

    def test_garbled_netlist(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as garbled:
            garbled.write("* not a cdac\n.subckt other a b\nR1 a b 1k\n.ends\n")
            garbled.flush()
            done = self.bench(garbled.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no complete subcircuit cdac", done.stderr)

    def test_small_array(self):
        # The seeded run, since the bench is simulated once
        self.assertEqual(self.seeded.returncode, 0, self.seeded.stderr)
        self.assertIn("dnl_pass = ", self.seeded.stdout)

    def test_seeds(self):
        # Each seed is its own mismatch sample, and the same seed gives the same sample as an earlier run
        run = self.seeded.stdout.split("\n", 1)[1]
        print(f"linearity: seed 1 printed {run.splitlines()[1:3]}")
        self.assertEqual(run, self.printed(1))
        self.assertNotEqual(run, self.printed(2))


if __name__ == "__main__":
    unittest.main()
