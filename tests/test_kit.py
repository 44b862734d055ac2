"""Kit corners against the limits file"""

import tempfile
import tomllib
import unittest
from pathlib import Path

from inuvar import kit, ngspice

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "adc_core.limits.toml"


class Corners(unittest.TestCase):
    def test_corners_match_the_limits_file(self):
        print("kit: corners against the limits file")
        locked = tomllib.loads(LIMITS.read_text())["corner"]
        self.assertEqual([each["name"] for each in locked], [each.name for each in kit.CORNERS])
        for row in locked:
            corner = kit.corner(row["name"])
            self.assertEqual((corner.process, corner.vdd, corner.temp), (row["process"], row["vdd"], row["temp"]))
            self.assertEqual(corner.passives, row.get("cap", "nom"))

    def test_lsb_follows_the_supply(self):
        print("kit: LSB of a reference at the nominal supply")
        reference = kit.Reference(1.8, 10)
        self.assertTrue(reference.follows_supply)
        self.assertAlmostEqual(reference.lsb(kit.corner("tt")) * 1e3, 3.5156, places=4)
        self.assertAlmostEqual(reference.lsb(kit.corner("ss_cold")) * 1e3, 3.1641, places=4)
        self.assertAlmostEqual(reference.lsb(kit.corner("ff_hot")) * 1e3, 3.8672, places=4)

    def test_fixed_lsb(self):
        print("kit: LSB of a fixed reference and of 8 bits")
        fixed = kit.Reference(1.2, 10)
        self.assertFalse(fixed.follows_supply)
        for corner in kit.CORNERS:
            self.assertAlmostEqual(fixed.lsb(corner) * 1e3, 2.34375, places=6)
        self.assertAlmostEqual(kit.Reference(1.8, 8).lsb(kit.corner("ss_hot")) * 1e3, 12.65625, places=6)

    def test_reference_in_a_deck(self):
        # ngspice evaluates the lines that every bench includes: 2*1.62/1024 at 1.62 V, 2*1.2/256 fixed
        print("kit: reference lines evaluated by ngspice")
        for reference, vdd, expected in ((kit.Reference(1.8, 10), 1.62, 3.1640625e-3),
                                         (kit.Reference(1.2, 8), 1.98, 9.375e-3)):
            deck = "\n".join(["* reference lines", f".param vdd={vdd}", reference.spice("a test"),
                              ".csparam lsb_volts={2*vref/2**bits}", "R1 a 0 1", ".control", "op", "print lsb_volts",
                              ".endc", ".end", ""])
            with tempfile.TemporaryDirectory() as folder:
                found = ngspice.run(deck, folder).need("lsb_volts")[0]
            self.assertAlmostEqual(found, expected, delta=expected * 1e-6)

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(kit.KitError, "no corner named 'sf'"):
            kit.corner("sf")


if __name__ == "__main__":
    unittest.main()
