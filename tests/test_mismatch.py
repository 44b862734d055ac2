"""MIM mismatch fit and kT/C"""

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from inuvar import kit, mismatch
from tests.test_spec import continuous_library

AREAS = np.array([4.0, 16.0, 64.0, 256.0])
NARROW = np.array([4.0, 5.0, 6.0, 7.0])


class FitTest(unittest.TestCase):
    """The A_C fit from the kit's own Monte Carlo, held to the card's single-device law. The pair deck reads the
    kit's continuous model files in place of its combined library."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.folder = tempfile.TemporaryDirectory()
        print(f"\nmismatch: {mismatch.PAIRS} pairs at each of {mismatch.SIZES_UM} um, seed {mismatch.SEED}")
        with mock.patch.object(kit.Kit, "lib_line", continuous_library):
            cls.fit = mismatch.measure(cls.kit, Path(cls.folder.name) / "mismatch")
        for line in cls.fit.lines():
            print(f"mismatch: {line}")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_a_c_near_card(self):
        # The card gives 0.47 %um for one device on effective area, so sqrt(2) * 0.47 * 2 / 2.15 on a 2 um drawn pair
        hand = np.sqrt(2) * 0.0047 * 2.0 / 2.15
        self.assertAlmostEqual(mismatch.hand_value(self.kit, 2.0), hand, places=9)
        self.assertLess(abs(self.fit.a_c / hand - 1), 0.10, f"A_C {self.fit.a_c:.5f} against {hand:.5f}")

    def test_exponent(self):
        self.assertLessEqual(abs(self.fit.exponent + 0.5), 0.1)

    def test_residual(self):
        self.assertLessEqual(self.fit.residual, 0.10)


class LimitTest(unittest.TestCase):
    def test_exact_law(self):
        fitted = mismatch.fit(AREAS, 0.0064 * AREAS ** -0.5)
        self.assertAlmostEqual(fitted.a_c, 0.0064)
        self.assertAlmostEqual(fitted.exponent, -0.5)
        self.assertAlmostEqual(fitted.residual, 0.0)

    def test_residual_just_inside(self):
        fitted = mismatch.fit(AREAS, 0.0064 * AREAS ** -0.5 * np.array([1.097, 0.903, 0.903, 1.097]))
        self.assertGreater(fitted.residual, 0.095)

    def test_residual_just_past(self):
        with self.assertRaisesRegex(mismatch.FitError, "residual"):
            mismatch.fit(AREAS, 0.0064 * AREAS ** -0.5 * np.array([1.103, 0.897, 0.897, 1.103]))

    def test_exponent_just_inside(self):
        for exponent in (-0.59, -0.41):
            self.assertAlmostEqual(mismatch.fit(NARROW, 0.0064 * NARROW ** exponent).exponent, exponent)

    def test_exponent_just_past(self):
        for exponent in (-0.61, -0.39):
            with self.assertRaisesRegex(mismatch.FitError, "exponent"):
                mismatch.fit(NARROW, 0.0064 * NARROW ** exponent)

    def test_wrong_law(self):
        with self.assertRaisesRegex(mismatch.FitError, "the law does not hold"):
            mismatch.fit(AREAS, 0.0064 / AREAS)

    def test_garbled_input(self):
        for areas, sigmas in ((AREAS, [0.01, 0.005, np.nan, 0.001]), (AREAS, [0.01, 0.005, 0.002]), (AREAS, [0.01, -0.005, 0.002, 0.001])):
            with self.assertRaises(mismatch.FitError):
                mismatch.fit(areas, sigmas)

    def test_missing_device_in_listing(self):
        with self.assertRaisesRegex(mismatch.FitError, "no value"):
            mismatch.pair_sigmas(" device  c.xa2000_0.c1\ncapacitance 9e-15\n", sizes=(2.0,), pairs=1)


class NoiseTest(unittest.TestCase):
    def test_ktc_hand_value(self):
        # sqrt(2 * 1.380649e-23 * 398.15 / 9.47e-12) = 34.07 uV, and an LSB at 1.62 V is 3.1641 mV
        self.assertAlmostEqual(mismatch.ktc_noise_lsb(9.47e-12, 1.62, 125.0, 10), 34.07e-6 / 3.1641e-3, delta=2e-5)


if __name__ == "__main__":
    unittest.main()
