"""Array plan and unit sizing"""

import contextlib
import io
import math
import os
import tempfile
import time
import unittest
from pathlib import Path
from statistics import NormalDist
from unittest import mock

import numpy as np

from inuvar import cdac, cli, kit, mismatch, schematic, spec
from tests.test_spec import CASES, continuous_library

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


class SchematicTest(unittest.TestCase):
    """The array drawn for xschem and netlisted by it."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.small = cdac.plan(4, 2.0)

    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, plan):
        started = time.monotonic()
        path = schematic.write(plan, self.folder, self.kit)
        print(f"\nschematic: xschem netlisted {len(schematic.units(plan))} units in {time.monotonic() - started:.2f} s")
        return path.read_text()

    def fake_xschem(self, body):
        """A stand-in xschem first on PATH, which runs body with $out set to the netlist it was asked for."""
        folder = self.folder / "bin"
        folder.mkdir()
        script = folder / "xschem"
        script.write_text("#!/bin/sh\n"
                          "while [ $# -gt 0 ]; do case $1 in -o) dir=$2; shift;; -N) name=$2; shift;; esac; shift; done\n"
                          f'out="$dir/$name"\n{body}\n')
        script.chmod(0o755)
        return mock.patch.dict(os.environ, {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"})

    def assert_units(self, plan, found):
        for side in cdac.SIDES:
            for row, line in enumerate(plan.grid):
                for column, suffix in enumerate(line):
                    self.assertEqual(found[f"c.xdut.xc{side.lower()}_{row}_{column}.c1"], (f"TOP{side}", f"B{side}{suffix}"))
        dummies = [nodes for name, nodes in found.items() if name.split(".")[2].startswith("xd")]
        outer = plan.rows + 2 * plan.ring
        self.assertEqual(len(dummies), 2 * (outer * outer - plan.rows * plan.cols))
        self.assertTrue(all(nodes == ("VSS", "VSS") for nodes in dummies))

    def test_netlist(self):
        text = self.write(self.small)
        ports, found, joins = cdac.capacitors(text)
        self.assertEqual(ports, self.small.ports())
        self.assertEqual(joins, [])
        self.assertEqual(len(found), 2 * 6 * 6)
        self.assert_units(self.small, found)
        self.assertIn(f".subckt cdac {' '.join(self.small.ports())}\n", text)
        self.assertIn("XCP_0_0 TOPP BP3_0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1", text)

    def test_full_netlist(self):
        text = self.write(PLAN)
        ports, found, joins = cdac.capacitors(text)
        self.assertEqual(ports, PLAN.ports())
        self.assertEqual(len(found), 2 * 34 * 34)
        self.assert_units(PLAN, found)
        self.assertIn("XCP_0_0 TOPP BP9_7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1", text)

    def test_label_on_every_pin(self):
        drawn = schematic.drawing(self.small).splitlines()
        devices = [line for line in drawn if line.startswith(f"C {{{schematic.SYMBOL}}}")]
        labels = [line for line in drawn if line.startswith(f"C {{{schematic.LABEL}}}")]
        ports = [line.split("lab=")[1].rstrip("}") for line in drawn if line.startswith(f"C {{{schematic.PORT}}}")]
        self.assertEqual(len(devices), 72)
        self.assertEqual(len(labels), 2 * len(devices))
        self.assertEqual(ports, self.small.ports())

    def test_empty_home(self):
        home = self.folder / "home"
        home.mkdir()
        with mock.patch.dict(os.environ, {"HOME": str(home)}):
            self.write(self.small)
        self.assertTrue((home / ".xschem").is_dir())

    def test_home_not_a_folder(self):
        home = self.folder / "home"
        home.write_text("")
        with mock.patch.dict(os.environ, {"HOME": str(home)}):
            with self.assertRaisesRegex(schematic.SchematicError, "cannot create xschem's folder"):
                schematic.write(self.small, self.folder, self.kit)

    def test_error_in_a_path(self):
        # The kit's path shows in xschem's start-up lines, which must not read as errors
        root = self.folder / "missing_error"
        root.symlink_to(self.kit.root)
        path = schematic.write(self.small, self.folder / "out", kit.find(root))
        self.assertIn(str(root), (self.folder / "out" / "xschem.log").read_text())
        self.assertIn("XCP_0_0 TOPP BP3_0", path.read_text())

    def test_missing_symbol(self):
        with mock.patch.object(schematic, "SYMBOL", "sky130_fd_pr/cap_mim_m3_9.sym"):
            with self.assertRaisesRegex(schematic.SchematicError, "not found|no symbol"):
                schematic.write(self.small, self.folder, self.kit)

    def test_missing_xschem(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}):
            with self.assertRaisesRegex(schematic.SchematicError, "not on PATH"):
                schematic.write(self.small, self.folder, self.kit)

    def test_failing_xschem(self):
        with self.fake_xschem("exit 1"):
            with self.assertRaisesRegex(schematic.SchematicError, "exited with 1"):
                schematic.write(self.small, self.folder, self.kit)

    def test_no_netlist(self):
        with self.fake_xschem(": > \"$out\""):
            with self.assertRaisesRegex(schematic.SchematicError, "no netlist"):
                schematic.write(self.small, self.folder, self.kit)

    def test_cut_off_netlist(self):
        whole = self.write(self.small)
        cut = self.folder / "cut.spice"
        cut.write_text("\n".join(whole.splitlines()[:20]) + "\n")
        with self.fake_xschem(f'cp "{cut}" "$out"'):
            with self.assertRaisesRegex(schematic.SchematicError, "cut off"):
                schematic.write(self.small, self.folder, self.kit)
        self.assertFalse((self.folder / "cdac.spice").exists())

    def test_size_stops(self):
        # A failed xschem run stops inuvar size, and nothing of the run is left. The pair Monte Carlo before it
        # reads the kit's continuous files.
        errors = io.StringIO()
        with self.fake_xschem("exit 1"), mock.patch.object(kit.Kit, "lib_line", continuous_library), \
                contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = cli.main(["size", str(CASES / "good.yaml"), "--build", str(self.folder / "build")])
        written = self.folder / "build" / "good"
        print(f"\nschematic: inuvar size said: {errors.getvalue().strip()}")
        self.assertEqual(status, 1)
        self.assertIn("xschem exited with 1", errors.getvalue())
        self.assertFalse(written.parent.exists())

    def test_dropped_unit(self):
        text = self.write(self.small).replace("XCP_1_1 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1\n", "")
        with self.assertRaisesRegex(schematic.SchematicError, "lacks 1 of the plan's units, XCP_1_1"):
            schematic.check(self.small, text)

    def test_swapped_ports(self):
        text = self.write(self.small).replace(".subckt cdac TOPP TOPN", ".subckt cdac TOPN TOPP")
        with self.assertRaisesRegex(schematic.SchematicError, "ports"):
            schematic.check(self.small, text)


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

        # Size once at the kit's A_C for the two tests that read it
        cls.smallest = cdac.size_unit(cls.kit, cls.spec, 0.0064)

    def test_smallest_unit(self):
        chosen, tried = self.smallest
        self.assertEqual(chosen["unit_um"], kit.MIM_MIN_UM)
        self.assertEqual(len(tried), 1)

    def test_larger_unit_for_poor_matching(self):
        # An A_C of 0.05, about eight times the kit's, fails at 2 um and 2.5 um and passes at 3 um, so three
        # candidates of the behavioural Monte Carlo show the fall-back
        chosen, tried = cdac.size_unit(self.kit, self.spec, 0.05)
        print(f"\ncdac: A_C 0.05, units tried {[row['unit_um'] for row in tried]} um, DNL yields "
              f"{[round(float(row['dnl_yield']), 3) for row in tried]}")
        self.assertGreater(chosen["unit_um"], kit.MIM_MIN_UM)
        self.assertTrue(all(row["dnl_yield"] < self.spec.linearity_yield or row["inl_yield"] < self.spec.linearity_yield
                            for row in tried[:-1]))

    def test_ktc_of_the_unit(self):
        chosen, _ = self.smallest
        low_side = kit.mim_capacitance(self.kit, 2.0, 2.0, "low") * 1024
        self.assertAlmostEqual(chosen["ktc_lsb"], mismatch.ktc_noise_lsb(low_side, 1.62, 125.0, 10))

    def test_ktc_of_a_fixed_reference(self):
        # A VREF held at 1.2 V keeps its LSB at ss_hot, where one following the supply would have 1.08 V
        fixed = spec.load(CASES / "vref_1v2.yaml")
        chosen, _ = cdac.size_unit(self.kit, fixed, 0.0064)
        low_side = kit.mim_capacitance(self.kit, 2.0, 2.0, "low") * 1024
        print(f"\ncdac: kT/C with VREF held at 1.2 V, {chosen['ktc_lsb']:.4f} LSB at ss_hot")
        self.assertAlmostEqual(chosen["ktc_lsb"], mismatch.ktc_noise_lsb(low_side, 1.2, 125.0, 10))


if __name__ == "__main__":
    unittest.main()
