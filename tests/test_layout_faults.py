"""Planted layout faults of the array"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from collections import Counter
from pathlib import Path

import numpy as np

from inuvar import cdac, sar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import check_array  # noqa: E402

PLAN = ROOT / "build" / "sar10" / "cdac_plan.json"
UNIT = ROOT / "build" / "gds" / "cdac_unit.gds"
# Netgen's tolerance on a device's size after parallel units are merged
LVS_TOLERANCE = 0.01


class DroppedUnitTest(unittest.TestCase):
    """The fault that leaves one unit out of group 9_0, built from a patched copy of the layout script."""

    @classmethod
    def setUpClass(cls):
        for needed in (PLAN, UNIT):
            if not needed.is_file():
                raise AssertionError(f"no {needed}; run make first")
        cls.folder = Path(tempfile.mkdtemp())
        shutil.copytree(ROOT / "layout", cls.folder / "layout")
        patch = ROOT / "tests" / "faults" / "cdac_dropped_unit.patch"
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(cls.folder), "-i", str(patch)], check=True)
        gds = cls.folder / "cdac.gds"
        print(f"\nlayout faults: building the array with {patch.name}")
        subprocess.run([sys.executable, str(cls.folder / "layout" / "cdac.py"), str(PLAN), str(UNIT), str(gds)],
                       check=True, stdout=subprocess.DEVNULL)
        found = check_array.mims(gds)
        cls.units = Counter(name for name, kind in zip(found.names, found.kinds) if kind == "active")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_one_unit_short_on_each_side(self):
        plan = cdac.plan(10, 2.0)
        for side in cdac.SIDES:
            for net in plan.nets:
                expected = net.units - (net.suffix == "9_0")
                self.assertEqual(self.units[cdac.net_name(side, net.suffix)], expected, f"{side} {net.suffix}")

    def test_size_error_above_lvs_tolerance(self):
        # Hand calculation: 63 units against 64 is a 1/64 = 1.56 % size error, above the 1 % that LVS allows
        error = 1 - self.units["BP9_0"] / 64
        print(f"\nlayout faults: BP9_0 holds {self.units['BP9_0']} units, a {error * 100:.2f} % size error")
        self.assertAlmostEqual(error, 1 / 64)
        self.assertGreater(error, LVS_TOLERANCE)

    def test_dnl_of_a_missing_code(self):
        # Hand calculation: bit 9 holds 511 units against 512 below it, so the transitions into codes 511 and 512
        # coincide. Code 511 is missing and the step into code 512 comes one LSB early, a DNL of -1 LSB.
        units = {side: np.zeros(10) for side in cdac.SIDES}
        terminating = {}
        for name, count in self.units.items():
            match = cdac.BOTTOM.match(name)
            if match[3]:
                terminating[match[1]] = count
            else:
                units[match[1]][int(match[2])] += count
        self.assertEqual(units["P"][9], 511)
        dnl, _ = sar.linearity(sar.transitions(sar.Weights(units["P"], terminating["P"], units["N"], terminating["N"])))
        print(f"layout faults: DNL {dnl[511 - 1]:.4f} LSB at code 511, worst {sar.worst(dnl)}")
        self.assertAlmostEqual(dnl[511 - 1], -1.0, places=9)
        self.assertEqual(sar.worst(dnl)[1], 511)


if __name__ == "__main__":
    unittest.main()
