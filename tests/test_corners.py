"""Corner reducer"""

import math
import unittest

import numpy as np

from inuvar import corners, kit

NAMES = [each.name for each in kit.CORNERS]
SETTLING = corners.Limit(max=0.25, unit="LSB")
YIELD = corners.Limit(min=0.9, unit="yield")
WINDOW = corners.Limit(min=0.6, max=1.2, unit="V")


def spread(values, figure):
    return {name: {figure: value} for name, value in zip(NAMES, values)}


class WorstTest(unittest.TestCase):
    def setUp(self):
        print(f"corners: {self._testMethodName.removeprefix('test_').replace('_', ' ')}")

    def single(self, values, figure, limit):
        rows = corners.worst(spread(values, figure), {figure: limit})
        self.assertEqual(len(rows), 1)
        return rows[0]

    def picks(self, row, corner, value, met):
        self.assertEqual(row.corner, corner, f"worst corner of {row.figure} against its {row.bound}")
        self.assertEqual(row.value, value, f"value at the worst corner of {row.figure} against its {row.bound}")
        self.assertEqual(row.met, met, f"worst corner {row.corner} of {row.figure} at {row.value!r} against {row.bound} {row.limit}")

    def test_upper_limit_both_orders(self):
        cases = (((0.05, 0.10, 0.15, 0.20, 0.24), "ff_hot"),
                 ((0.24, 0.20, 0.15, 0.10, 0.05), "tt"),
                 ((0.05, 0.10, 0.24, 0.20, 0.15), "ss_hot"))
        for values, corner in cases:
            self.picks(self.single(values, "msb_settling", SETTLING), corner, 0.24, True)

    def test_lower_limit_both_orders(self):
        cases = (((0.91, 0.93, 0.95, 0.97, 1.0), "tt"),
                 ((1.0, 0.97, 0.95, 0.93, 0.91), "ff_hot"),
                 ((1.0, 0.97, 0.95, 0.91, 0.93), "ff_cold"))
        for values, corner in cases:
            self.picks(self.single(values, "dnl_pass", YIELD), corner, 0.91, True)

    def test_upper_limit_on_and_just_past(self):
        past = math.nextafter(0.25, 1.0)
        self.picks(self.single((0.1, 0.25, 0.2, 0.0, 0.1), "msb_settling", SETTLING), "ss_cold", 0.25, True)
        self.picks(self.single((0.1, past, 0.2, 0.0, 0.1), "msb_settling", SETTLING), "ss_cold", past, False)

    def test_lower_limit_on_and_just_past(self):
        past = math.nextafter(0.9, 0.0)
        self.picks(self.single((1.0, 0.95, 0.975, 0.9, 1.0), "dnl_pass", YIELD), "ff_cold", 0.9, True)
        self.picks(self.single((1.0, 0.95, 0.975, past, 1.0), "dnl_pass", YIELD), "ff_cold", past, False)

    def test_two_bounds(self):
        low, high = corners.worst(spread((0.9, 0.7, 1.1, 0.65, 1.15), "common_mode"), {"common_mode": WINDOW})
        self.picks(low, "ff_cold", 0.65, True)
        self.picks(high, "ff_hot", 1.15, True)
        low, high = corners.worst(spread((1.15, 0.65, 1.1, 0.7, 0.9), "common_mode"), {"common_mode": WINDOW})
        self.picks(low, "ss_cold", 0.65, True)
        self.picks(high, "tt", 1.15, True)
        low, high = corners.worst(spread((0.9, 0.7, 1.3, 0.65, 1.15), "common_mode"), {"common_mode": WINDOW})
        self.picks(low, "ff_cold", 0.65, True)
        self.picks(high, "ss_hot", 1.3, False)

    def test_several_figures_and_given_corners(self):
        results = {"tt": {"msb_settling": 0.1, "dnl_pass": 0.95, "unlimited": "text"},
                   "ss_cold": {"msb_settling": np.float64(0.2), "dnl_pass": 1}}
        rows = corners.worst(results, {"msb_settling": SETTLING, "dnl_pass": YIELD}, corners=["tt", "ss_cold"])
        self.assertEqual([row.figure for row in rows], ["msb_settling", "dnl_pass"])
        self.picks(rows[0], "ss_cold", 0.2, True)
        self.picks(rows[1], "tt", 0.95, True)


class RefusalTest(unittest.TestCase):
    def setUp(self):
        print(f"corners: refuses {self._testMethodName.removeprefix('test_').replace('_', ' ')}")
        self.results = spread((0.1, 0.2, 0.15, 0.05, 0.12), "msb_settling")

    def refused(self, *words, limits=None):
        with self.assertRaises(corners.CornerError) as caught:
            corners.worst(self.results, limits or {"msb_settling": SETTLING})
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_missing_corner(self):
        del self.results["ss_hot"]
        self.refused("'ss_hot'", "msb_settling", "missing")

    def test_unknown_corner(self):
        self.results["sf"] = {"msb_settling": 0.1}
        self.refused("'sf'", "msb_settling")

    def test_missing_figure(self):
        self.results["ff_cold"] = {"msb_settle": 0.05}
        self.refused("'ff_cold'", "'msb_settling'")

    def test_corner_not_a_mapping(self):
        self.results["tt"] = 0.1
        self.refused("'tt'", "mapping")

    def test_values_that_are_not_finite_numbers(self):
        for value in (math.nan, np.nan, math.inf, -math.inf, "0.1", None, True, False):
            with self.subTest(value=value):
                self.results["ff_hot"] = {"msb_settling": value}
                self.refused("'ff_hot'", "'msb_settling'", "finite")

    def test_figure_with_no_bound(self):
        self.refused("'msb_settling'", "neither", limits={"msb_settling": corners.Limit()})

    def test_garbled_limits(self):
        for limit in (corners.Limit(max=math.nan), corners.Limit(min="0.9"), corners.Limit(min=1.2, max=0.6), {"max": 0.25}):
            with self.subTest(limit=limit):
                self.refused("'msb_settling'", limits={"msb_settling": limit})

    def test_empty_limits_and_corners(self):
        with self.assertRaisesRegex(corners.CornerError, "limits are empty"):
            corners.worst(self.results, {})
        with self.assertRaisesRegex(corners.CornerError, "no corners"):
            corners.worst(self.results, {"msb_settling": SETTLING}, corners=[])


class TableTest(unittest.TestCase):
    def test_rows(self):
        print("corners: Markdown table")
        rows = [corners.Worst("msb_settling", "max", 0.25, 0.2504, "ss_cold", "LSB"),
                corners.Worst("dnl_pass", "min", 0.9, 0.9, "ff_cold")]
        self.assertEqual(corners.table(rows).splitlines(), [
            "| Figure | Worst value | Corner | Limit | Met |",
            "|---|---|---|---|---|",
            "| msb_settling | 0.2504 LSB | ss_cold | at most 0.25 LSB | no |",
            "| dnl_pass | 0.9 | ff_cold | at least 0.9 | yes |",
        ])


if __name__ == "__main__":
    unittest.main()
