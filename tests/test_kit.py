"""Kit corners against the limits file"""

import tomllib
import unittest
from pathlib import Path

from inuvar import kit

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
        self.assertAlmostEqual(kit.corner("tt").lsb(10) * 1e3, 3.5156, places=4)
        self.assertAlmostEqual(kit.corner("ss_cold").lsb(10) * 1e3, 3.1641, places=4)

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(kit.KitError, "no corner named 'sf'"):
            kit.corner("sf")


if __name__ == "__main__":
    unittest.main()
