"""Comparator trim: sizing limits, bench output and refusals"""

import contextlib
import functools
import json
import math
import re
import tempfile
import unittest
from dataclasses import asdict, replace
from pathlib import Path

from unittest import mock

from inuvar import comparator, gmid, kit, ngspice, offset_trim, trim
from tests.test_comparator import ROOT, built

SIZED = ROOT / "build" / "sar10" / "comparator.json"
NETLIST = ROOT / "build" / "sar10" / "comparator.spice"
# Steps from the tables and from the simulation agree within this factor at every corner
STEP_FACTOR = 1.35


@functools.cache
def sized_tables():
    """The gm/ID tables of specs/sar10.yaml, loaded once."""
    folder = built(ROOT / "build" / "sar10" / "gmid")
    return {(device, corner.name): gmid.Table.load(gmid.table_path(folder, device, corner.name))
            for device in gmid.DEVICE_KEYS for corner in kit.CORNERS}


def remembered(function):
    """function with each result kept by the kit's model file and the other arguments."""
    kept = {}

    def kept_or_found(the_kit, *arguments):
        key = (the_kit.models, *arguments)
        if key not in kept:
            kept[key] = function(the_kit, *arguments)
        return kept[key]

    return kept_or_found


def ladder_from_card(kit_, trim_, corner, folder):
    """A stand-in for offset_trim.kit_ladder: the card's ladder for both models of the kit's library."""
    found = offset_trim.ladder(kit_, trim_, corner)
    taps = {"current_ua": found["current_ua"], "low_v": found["low_v"], "high_v": found["high_v"]}
    return {**taps, "models": {model: dict(taps) for model in offset_trim.KIT_LADDER_MODELS}}


@contextlib.contextmanager
def sizing_from_tables():
    """Keep the results of threshold_sigma and xhigh_po_ohm, which read the kit's files at every call, and take the
    ladder on the kit's library from the card, which saves an ngspice run of 1.5 s at each corner."""
    with mock.patch.object(comparator, "threshold_sigma", remembered(comparator.threshold_sigma)), \
            mock.patch.object(kit, "xhigh_po_ohm", remembered(kit.xhigh_po_ohm)), \
            mock.patch.object(offset_trim, "kit_ladder", ladder_from_card):
        yield


def levels_from_tables(tables):
    """A stand-in for trim.simulate_levels: coarse levels and fine step from the tables, ladder from the card."""
    def levels(kit_, sizes, predictions, reference, folder, jobs=None, corners=kit.CORNERS):
        found = {}
        for corner in corners:
            taps = offset_trim.ladder(kit_, sizes.trim, corner)
            fine = offset_trim.body_sensitivity(tables, corner, sizes) * 2 * taps["step_v"] / reference.lsb(corner)
            found[corner.name] = {"levels_lsb": offset_trim.coarse_levels(tables, corner, sizes, sizes.trim, reference),
                                  "fine_lsb": fine, "static_ua": taps["current_ua"], "tap_low_v": taps["low_v"],
                                  "tap_high_v": taps["high_v"]}
        return found

    return levels


def printed(**figures):
    """Output of a trim run that printed these figures."""
    lines = ["Circuit: comparator offset trim on one mismatch sample"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


GOOD = {"offset_lsb": "-1.25", "half_range_lsb": "12.5", "offset_over_range": "-0.1", "residual_lsb": "0.12",
        "coarse_code": "1", "fine_direction": "1", "fine_code": "7", "toggle_code": "1", "toggle_level_lsb": "-4.1",
        "previous_level_lsb": "0", "coarse_level_lsb": "-4.1", "fine_step_lsb": "0.44", "stepped_back": "0",
        "static_ua": "1.2", "tap_low_v": "0.047", "tap_high_v": "0.152", "comparisons": "48"}


class ReadTest(unittest.TestCase):
    def setUp(self):
        print(f"trim: {self._testMethodName.removeprefix('test_').replace('_', ' ')}")

    def test_good(self):
        values = trim.read(printed(**GOOD))
        self.assertEqual(values["residual_lsb"], 0.12)
        self.assertEqual(values["offset_over_range"], -0.1)

    def test_missing_figure(self):
        figures = dict(GOOD)
        del figures["residual_lsb"]
        with self.assertRaisesRegex(trim.TrimBenchError, "residual_lsb 0 times"):
            trim.read(printed(**figures))

    def test_garbled_figure(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "offset_lsb = -1.2x5, which is no number"):
            trim.read(printed(**{**GOOD, "offset_lsb": "-1.2x5"}))

    def test_figure_twice(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "fine_code 2 times"):
            trim.read(printed(**GOOD) + "fine_code = 3\n")

    def test_error_line(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "did not resolve"):
            trim.read("Error: a comparison at 1e-06 V did not resolve\n" + printed(**GOOD))

    def test_no_range(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "no coarse range"):
            trim.read(printed(**{**GOOD, "half_range_lsb": "0"}))

    def test_not_finite(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "residual_lsb = nan"):
            trim.read(printed(**{**GOOD, "residual_lsb": "nan"}))

    def test_drift_rows(self):
        text = printed(**GOOD) + "".join(
            f"drift_temp = {temp}\ndrift_before_lsb = 1.5\ndrift_residual_lsb = 0.2\ndrift_coarse = 1\ndrift_fine = 4\n"
            for temp in trim.DRIFT_TEMPS)
        self.assertEqual([row["temp"] for row in trim.read(text, drift=True)["drift"]], list(trim.DRIFT_TEMPS))
        with self.assertRaisesRegex(trim.TrimBenchError, "drift_temp 0 times"):
            trim.read(printed(**GOOD), drift=True)
        with self.assertRaisesRegex(trim.TrimBenchError, "drift_residual_lsb 1 times, not 2"):
            trim.read(text.replace("drift_residual_lsb = 0.2\n", "", 1), drift=True)

    def test_levels_missing(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "level_1_lsb 0 times"):
            trim.read_levels(printed(level_0_lsb="0.01", fine_full_lsb="-6.5", static_ua="1.2", tap_low_v="0.05",
                                     tap_high_v="0.15"), 1)

    def test_levels_not_finite(self):
        with self.assertRaisesRegex(trim.TrimBenchError, "fine_full_lsb = nan"):
            trim.read_levels(printed(level_0_lsb="0.01", level_1_lsb="-2.1", fine_full_lsb="nan", static_ua="1.2",
                                     tap_low_v="0.05", tap_high_v="0.15"), 1)

    def test_plan_refusals(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "comparator.json"
            with self.assertRaisesRegex(trim.TrimBenchError, "holds no trim plan"):
                trim.plan(path)
            path.write_text('{"sizes": {"trim": null}, "simulated": {}}')
            with self.assertRaisesRegex(trim.TrimBenchError, "holds no trim plan"):
                trim.plan(path)
            reference = '"reference": {"vref": 1.8, "resolution": 10}'
            path.write_text('{"sizes": {"trim": {"magnitude_bits": 3, "tap_step_v": 0.01}}, "simulated": {}, '
                            + reference + '}')
            with self.assertRaisesRegex(trim.TrimBenchError, "does not fit the ladder"):
                trim.plan(path)
            good = '{"sizes": {"trim": {"magnitude_bits": 3, "tap_step_v": 0.0035}}, "simulated": {"tt": ' \
                   '{"decision_ns": 1.5}}, ' + reference + '}'
            path.write_text(good)
            self.assertEqual(trim.plan(path)[3], kit.Reference(1.8, 10))
            path.write_text(good.replace(", " + reference, ""))
            with self.assertRaisesRegex(trim.TrimBenchError, "holds no trim plan: KeyError: 'reference'"):
                trim.plan(path)
            path.write_text(good.replace('"vref": 1.8', '"vref": "high"'))
            with self.assertRaisesRegex(trim.TrimBenchError, "holds no trim plan: ValueError"):
                trim.plan(path)
            path.write_text(good.replace('"vref": 1.8', '"vref": 1.81'))
            with self.assertRaisesRegex(trim.TrimBenchError, "reference of 1.81 V"):
                trim.plan(path)
            path.write_text(good.replace('"resolution": 10', '"resolution": 9'))
            with self.assertRaisesRegex(trim.TrimBenchError, "resolution of 9 bits"):
                trim.plan(path)
            path.write_text("{garbled")
            with self.assertRaisesRegex(trim.TrimBenchError, "holds no trim plan"):
                trim.plan(path)
        with self.assertRaisesRegex(trim.TrimBenchError, "no decision time at corner 'nocorner'"):
            trim.window_ns({"tt": 1.4}, "nocorner")

    def test_every_loop_counted(self):
        # A loop that ran until a vector changed could run forever once a comparison went wrong
        text = trim.deck(3, 0.0035, 6.0, drift=True)
        loops = re.findall(r"^while (.*)$", text, re.M)
        print(f"trim: {len(loops)} loops in the bench's control script")
        self.assertTrue(loops)
        for condition in loops:
            self.assertRegex(condition, r"\b(halving|tried|step) < \d+")


class TrimLimitTest(unittest.TestCase):
    """Each of the sizer's trim limits, a case just inside and one just past."""

    @classmethod
    def setUpClass(cls):
        data = json.loads(built(SIZED).read_text())
        cls.chosen = offset_trim.TrimPrediction(**data["trim"]["simulated"][0])

    def faults(self, **changes):
        return offset_trim.trim_faults(replace(self.chosen, **changes))

    def check(self, inside, outside, words):
        print(f"trim: {words}: inside {self.faults(**inside)}, outside {self.faults(**outside)}")
        self.assertEqual(self.faults(**inside), [])
        found = self.faults(**outside)
        self.assertEqual(len(found), 1)
        self.assertIn(words, found[0])

    def test_coarse_step_of_the_specification(self):
        data = json.loads(built(SIZED).read_text())["trim"]
        tt = next(each for each in data["simulated"] if each["corner"] == "tt")
        mean = offset_trim.mean_step(tt["levels_lsb"])
        print(f"trim: coarse step aimed at {data['target_lsb']:g} LSB, mean {mean:.3f} LSB at tt")
        self.assertEqual(data["target_lsb"], offset_trim.COARSE_STEP_TARGET_LSB)
        self.assertAlmostEqual(mean / offset_trim.COARSE_STEP_TARGET_LSB, 1, delta=offset_trim.STEP_TOLERANCE)

    def test_chosen_meets_every_limit(self):
        data = json.loads(built(SIZED).read_text())
        for each in data["trim"]["simulated"]:
            found = offset_trim.trim_faults(offset_trim.TrimPrediction(**each))
            self.assertIsNotNone(each["kit_ladder"])
            print(f"trim: {each['corner']}: largest step {max(each['step_high_lsb']):.2f} LSB, range "
                  f"{each['range_low_lsb']:.2f} LSB against {each['needed_lsb']:.2f}, fine {each['fine_lsb']:.3f} LSB")
            self.assertEqual(found, [])

    def test_monotonic(self):
        steps = list(self.chosen.steps_lsb)
        self.check({"steps_lsb": [*steps[:-1], 0.01]}, {"steps_lsb": [*steps[:-1], 0.0]}, "not monotonic")

    def test_range(self):
        needed = self.chosen.needed_lsb
        self.check({"range_low_lsb": needed * 1.001}, {"range_low_lsb": needed * 0.999}, "coarse range")

    def test_coarse_step(self):
        limit = offset_trim.COARSE_STEP_LIMIT_LSB
        reach = 2 * limit * offset_trim.REACH_MARGIN
        self.check({"step_high_lsb": [limit * 0.999], "reach_lsb": reach},
                   {"step_high_lsb": [limit], "reach_lsb": reach}, "is not below")

    def test_reach(self):
        needed = self.chosen.search_lsb
        reach = needed * offset_trim.REACH_MARGIN
        self.check({"reach_lsb": reach * 1.001}, {"reach_lsb": reach * 0.999}, "of the fine reach")

    def test_search_distance_by_hand(self):
        # Fine steps of 0.4 to 0.5 LSB: eight of the largest are 4.0 LSB, and a coarse step of 6.0 LSB less eight of
        # the smallest is 2.8 LSB, so the count before the turn binds; a step of 8.0 LSB leaves 4.8 LSB after it
        short = replace(self.chosen, fine_low_lsb=0.4, fine_high_lsb=0.5, step_high_lsb=[6.0, 2.0])
        long = replace(short, step_high_lsb=[2.0, 8.0])
        print(f"trim: search distance {short.search_lsb:.2f} LSB and {long.search_lsb:.2f} LSB")
        self.assertAlmostEqual(short.search_lsb, 4.0)
        self.assertAlmostEqual(long.search_lsb, 4.8)

    def test_fine_step(self):
        limit = offset_trim.FINE_STEP_LIMIT_LSB
        self.check({"fine_high_lsb": limit}, {"fine_high_lsb": limit * 1.001}, "fine step")

    def test_tap_above_junction_limit(self):
        limit = offset_trim.TAP_LIMIT_V
        self.check({"ladder": {**self.chosen.ladder, "high_v": limit}},
                   {"ladder": {**self.chosen.ladder, "high_v": limit + 1e-4}}, "outside 0 V")

    def test_tap_below_ground(self):
        self.check({"ladder": {**self.chosen.ladder, "low_v": 1e-4}},
                   {"ladder": {**self.chosen.ladder, "low_v": 0.0}}, "outside 0 V")

    def test_ladder_current(self):
        limit = offset_trim.LADDER_LIMIT_A * 1e6
        self.check({"simulated_ladder": {**self.chosen.simulated_ladder, "current_ua": limit}},
                   {"simulated_ladder": {**self.chosen.simulated_ladder, "current_ua": limit * 1.001}},
                   "by the simulation")

    def test_ladder_current_on_kit_library(self):
        limit = offset_trim.LADDER_LIMIT_A * 1e6
        self.check({"kit_ladder": {**self.chosen.kit_ladder, "current_ua": limit}},
                   {"kit_ladder": {**self.chosen.kit_ladder, "current_ua": limit * 1.001}},
                   "by the kit's own library")

    def test_ladder_step_too_large(self):
        step = offset_trim.BODY_V / offset_trim.FINE_COUNT
        with self.assertRaisesRegex(offset_trim.ComparatorError, "below VSS"):
            offset_trim.design_ladder(kit.find(), step * 1.001)

    def test_step_sigmas_by_hand(self):
        # Code 3 to 4 of three bits turns bits 0 and 1 off and bit 2 on: 1 + 2 + 4 unit variances
        sigmas = offset_trim.step_sigmas(3, 0.1)
        self.assertAlmostEqual(sigmas[3], 0.1 * math.sqrt(7))
        self.assertAlmostEqual(sigmas[0], 0.1)
        self.assertAlmostEqual(sigmas[1], 0.1 * math.sqrt(3))


class TrimAgainstSimulation(unittest.TestCase):
    """The predicted steps and ladder against the simulation and the kit's card."""

    @classmethod
    def setUpClass(cls):
        cls.data = json.loads(built(SIZED).read_text())["trim"]

    def test_steps(self):
        for guess, run in zip(self.data["predicted"], self.data["simulated"]):
            ratios = [simulated / predicted for predicted, simulated in zip(guess["steps_lsb"], run["steps_lsb"])]
            fine = run["fine_lsb"] / guess["fine_lsb"]
            print(f"trim: {run['corner']}: coarse steps simulated over predicted "
                  f"{' '.join(f'{ratio:.2f}' for ratio in ratios)}, fine {fine:.3f}")
            for ratio in (*ratios, fine):
                self.assertLess(max(ratio, 1 / ratio), STEP_FACTOR)

    def test_first_step_and_fine(self):
        for guess, run in zip(self.data["predicted"], self.data["simulated"]):
            ratios = (run["steps_lsb"][0] / guess["steps_lsb"][0], run["range_lsb"] / guess["range_lsb"],
                      run["fine_lsb"] / guess["fine_lsb"])
            print(f"trim: {run['corner']}: first step, range and fine step simulated over predicted "
                  f"{' '.join(f'{ratio:.3f}' for ratio in ratios)}")
            for ratio in ratios:
                self.assertLess(max(ratio, 1 / ratio), STEP_FACTOR)

    def test_ladder_against_card(self):
        # The cell's current at rest is the ladder's and a little leakage, so it lies just above the card's figure
        for run in self.data["simulated"]:
            card, simulated = run["ladder"], run["simulated_ladder"]
            print(f"trim: {run['corner']}: ladder {simulated['current_ua']:.3f} uA simulated, {card['current_ua']:.3f} uA "
                  f"from the card; taps {simulated['low_v']:.4f} V to {simulated['high_v']:.4f} V, card "
                  f"{card['low_v']:.4f} V to {card['high_v']:.4f} V")
            self.assertAlmostEqual(simulated["current_ua"] / card["current_ua"], 1, delta=0.05)
            self.assertAlmostEqual(simulated["low_v"], card["low_v"], delta=0.002)
            self.assertAlmostEqual(simulated["high_v"], card["high_v"], delta=0.002)


    def test_kit_ladder_against_hand_figure(self):
        # The kit's library and sign-off's read the same sheet resistance for the generic model at 25 C. Away from
        # it the body's coefficients of the kit's card, tc1 = -1.47e-3 and tc2 = 2.7e-6, which sign-off's models
        # drop, scale the resistance by 1 + tc1 dT + tc2 dT^2: 0.880 at 125 C and 1.107 at -40 C. The ladder's
        # current on the kit's library is then the card's over that factor.
        for run in self.data["simulated"]:
            delta = kit.corner(run["corner"]).temp - 25.0
            factor = 1 / (1 - 1.47e-3 * delta + 2.7e-6 * delta ** 2)
            generic = run["kit_ladder"]["models"]["sky130_fd_pr__res_xhigh_po"]["current_ua"]
            ratio = generic / run["ladder"]["current_ua"]
            print(f"trim: {run['corner']}: ladder {generic:.3f} uA on the kit's library, {run['ladder']['current_ua']:.3f} "
                  f"uA by sign-off's card, ratio {ratio:.4f} against {factor:.4f} by hand; "
                  f"{run['kit_ladder']['current_ua']:.3f} uA with the fixed-width model")
            self.assertAlmostEqual(ratio / factor, 1, delta=0.01)


class TrimCell(unittest.TestCase):
    """The trim's devices in the sized cell."""

    @classmethod
    def setUpClass(cls):
        cls.sizes = offset_trim.load_sizes(json.loads(built(SIZED).read_text())["sizes"])
        cls.devices = cls.sizes.devices()

    def test_ladder_resistors_wide(self):
        widths = {device.w_um for device in self.devices if device.kind == "res"}
        print(f"trim: ladder resistor widths {sorted(widths)} um")
        self.assertEqual(widths, {offset_trim.LADDER_W_UM})

    def test_units_outside_the_input_wells(self):
        units = [device for device in self.devices if device.name.startswith("MA")]
        print(f"trim: {len(units)} auxiliary units, bodies {sorted({device.net('B') for device in units})}")
        self.assertEqual(len(units), 2 * self.sizes.trim.magnitude_bits)
        self.assertEqual({device.net("B") for device in units}, {"VSS"})

    def test_bodies_decoupled_to_ground(self):
        loads = {(device.pins[0], device.pins[1]) for device in self.devices if device.kind == "mim"}
        print(f"trim: decoupling {sorted(loads)}")
        self.assertEqual(loads, {("BODYP", "VSS"), ("BODYN", "VSS")})
        self.assertFalse([device.name for device in self.devices
                          if device.kind == "pfet" and device.net("G") in ("BODYP", "BODYN")])

    def test_bench_instance(self):
        # The committed bench instantiates the sized cell with the line that the sizer writes for it
        line = comparator.bench_instance(comparator.BENCH)
        print(f"trim: bench instance {line}")
        self.assertEqual(line, offset_trim.bench_instance(self.sizes.ports()))


class NearestCandidate(unittest.TestCase):
    """The check that the sizer names when no candidate meets the specification's coarse step."""

    RANGE = (1, 1.0, 0.5, "tables", ["tt: coarse range 3.4 LSB at -3 sigma is short"])
    NO_UNIT = (2, 1.0, None, "tables", ["tt: no unit 1 um long steps by 4 LSB"])
    STEP = (2, 1.5, 0.7, "tables", ["ff_hot: a coarse step of 6.0 LSB at +3 sigma is not below 5 LSB"])
    TWO = (3, 1.5, 0.7, "tables", ["ff_hot: a coarse step of 6.1 LSB at +3 sigma is not below 5 LSB",
                                   "ss_hot: a coarse step of 6.4 LSB at +3 sigma is not below 5 LSB"])
    AT_TT = (2, 2.0, 0.9, "simulation at tt", ["tt: the mean step stays 2.1 LSB after 3 corrections"])
    FIRST_RUN = (2, 3.0, 0.9, "simulation", ["ss_cold: coarse range 5.1 LSB at -3 sigma is short",
                                             "ff_hot: the search counts up to 5.2 LSB of fine steps"])
    LAST_RUN = (3, 1.0, 0.6, "simulation", ["ff_hot: the search counts up to 5.3 LSB of fine steps"])

    def named(self, rows):
        found = offset_trim._nearest(rows)
        print(f"trim: {found}")
        return found

    def test_every_corner_before_tt_before_tables(self):
        for order in ([self.STEP, self.AT_TT, self.FIRST_RUN], [self.FIRST_RUN, self.AT_TT, self.STEP]):
            self.assertIn("failed ss_cold: coarse range 5.1 LSB", self.named(order))
        for order in ([self.STEP, self.AT_TT], [self.AT_TT, self.STEP]):
            self.assertIn("judged by the simulation at tt", self.named(order))

    def test_fewer_faults_nearer(self):
        for order in ([self.FIRST_RUN, self.LAST_RUN], [self.LAST_RUN, self.FIRST_RUN]):
            self.assertIn("3 magnitude bits of units 0.6 um by 1 um", self.named(order))
        for order in ([self.TWO, self.STEP], [self.STEP, self.TWO]):
            self.assertIn("failed ff_hot: a coarse step of 6.0 LSB", self.named(order))

    def test_first_tried_among_equals(self):
        other = (3, 2.0, 0.8, "tables", ["ss_cold: the fine step of 0.52 LSB at +3 sigma is above 0.5 LSB"])
        self.assertIn("6.0 LSB", self.named([self.STEP, other]))
        self.assertIn("0.52 LSB", self.named([other, self.STEP]))

    def test_range_and_unit_last(self):
        for order in ([self.RANGE, self.NO_UNIT, self.STEP], [self.STEP, self.NO_UNIT, self.RANGE]):
            self.assertIn("6.0 LSB", self.named(order))
        self.assertIn("failed tt: coarse range 3.4 LSB", self.named([self.RANGE, self.NO_UNIT]))
        self.assertIn("of 2 candidates", self.named([self.NO_UNIT, self.RANGE]))
        self.assertIn("units 1 um long", self.named([self.NO_UNIT]))

    def test_more_faults_counted(self):
        self.assertIn("of 1 candidate, the nearest", self.named([self.TWO]))
        self.assertIn("and 1 more", self.named([self.TWO]))

    def test_none(self):
        self.assertEqual(self.named([]), "no candidate was tried")
        self.assertEqual(self.named([(2, 1.0, 0.6, "simulation", [])]), "no candidate was turned down by a check")


class StepChoice(unittest.TestCase):
    """The sizer's choice at the specification's coarse step, and its stop when none passes, with levels from the
    tables in place of the levels bench and the card's ladder in place of the kit library's, so that only the
    choice is tested."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.enterClassContext(sizing_from_tables())
        data = json.loads(built(SIZED).read_text())
        cls.tables = sized_tables()
        cls.sizes = offset_trim.load_sizes({**data["sizes"], "trim": None})
        cls.reference = kit.Reference(1.8, 10)
        factors = {each["corner"]: each["gamma"] for each in data["predicted"]}
        cls.predictions = [comparator.predict(cls.kit, cls.tables, cls.sizes, corner, cls.reference,
                                              factors[corner.name]) for corner in kit.CORNERS]
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        cls.levels = staticmethod(levels_from_tables(cls.tables))

    def size(self, name):
        return offset_trim.size_trim(self.kit, self.tables, self.sizes, self.predictions, self.reference,
                                     self.folder / name, self.levels)

    def test_specification_step(self):
        trim_, choice = self.size("specification")
        print(f"trim: with the tables' levels, {trim_.magnitude_bits} bits of {trim_.aux_w_um:g} um by "
              f"{trim_.aux_l_um:g} um at {choice.target_lsb:g} LSB")
        self.assertEqual(choice.target_lsb, offset_trim.COARSE_STEP_TARGET_LSB)
        report = offset_trim.report(offset_trim.load_sizes({**asdict(self.sizes), "trim": asdict(trim_)}), choice)
        self.assertIn("The coarse step is the specification's 4 LSB at tt", report)

    def test_stops_at_the_specification_step(self):
        # A coarse step limit of 5 LSB keeps out 4 LSB at tt, whose step at ff_hot is 5.2 LSB to 5.6 LSB before
        # mismatch, whatever the unit's length; two bits and two lengths keep the run short. No smaller step is
        # tried, so no levels run is asked for.
        asked = []

        def levels(*arguments, **options):
            asked.append(options.get("corners"))
            return self.levels(*arguments, **options)

        with mock.patch.object(offset_trim, "COARSE_STEP_LIMIT_LSB", 5.0), \
                mock.patch.object(offset_trim, "MAGNITUDE_WIDTHS", (2,)), \
                mock.patch.object(offset_trim, "AUX_LENGTHS_UM", (1.0, 3.0)), \
                self.assertRaises(offset_trim.ComparatorError) as caught:
            offset_trim.size_trim(self.kit, self.tables, self.sizes, self.predictions, self.reference,
                                  self.folder / "limited", levels)
        print(f"trim: with a coarse step limit of 5 LSB: {caught.exception}")
        self.assertRegex(str(caught.exception), r"^no trim steps by the specification's 4 LSB coarse step at tt: "
                                                r"of 2 candidates, the nearest, 2 magnitude bits .* is not below 5 LSB")
        self.assertEqual(asked, [])

    @contextlib.contextmanager
    def one_candidate(self):
        # Two bits and units 1 um long
        with mock.patch.object(offset_trim, "MAGNITUDE_WIDTHS", (2,)), \
                mock.patch.object(offset_trim, "AUX_LENGTHS_UM", (1.0,)):
            yield

    def test_failed_levels_run_turns_a_candidate_down(self):
        def failing(*arguments, **options):
            raise ngspice.NgspiceError("ngspice: Error: the trip point level_1 lies outside its bracket")

        with self.one_candidate(), \
                self.assertRaisesRegex(offset_trim.ComparatorError, "the levels run failed: ngspice"):
            offset_trim.size_trim(self.kit, self.tables, self.sizes, self.predictions, self.reference,
                                  self.folder / "failing", failing)

    def test_width_corrections_end(self):
        # Steps of 1 LSB whatever the width ask for a unit four times as wide at every correction, 2.3 um and then
        # past the widest unit
        def shallow(*arguments, **options):
            found = self.levels(*arguments, **options)
            for each in found.values():
                each["levels_lsb"] = [0.0, -1.0, -2.0, -3.0]
            return found

        with self.one_candidate(), self.assertRaisesRegex(offset_trim.ComparatorError, "after 1 corrections, and the "
                                                                                    "next would take the unit to"):
            offset_trim.size_trim(self.kit, self.tables, self.sizes, self.predictions, self.reference,
                                  self.folder / "shallow", shallow)

    def test_no_step_stops_the_sizer(self):
        # One candidate keeps the run short
        with mock.patch.object(offset_trim, "COARSE_STEP_LIMIT_LSB", 0.5), \
                mock.patch.object(offset_trim, "MAGNITUDE_WIDTHS", (2,)), \
                mock.patch.object(offset_trim, "AUX_LENGTHS_UM", (1.0,)):
            with self.assertRaisesRegex(offset_trim.ComparatorError,
                                        r"no trim steps by the specification's 4 LSB .* failed \w+: a coarse step"):
                self.size("none")


class BenchRefusals(unittest.TestCase):
    """The bench at tt on an edited copy of the comparator's netlist, and on a stand-in cell, so that the bench runs
    on the real cell once."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.netlist = built(NETLIST).read_text()
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))

    def edited(self, name, old, new):
        self.assertIn(old, self.netlist)
        path = self.folder / f"{name}.spice"
        path.write_text(self.netlist.replace(old, new, 1))
        return path

    def stand_in(self, name):
        """A cell with the comparator's ports, a resistor ladder for the taps that the bench reads, and VALID held
        at VSS by 1 ohm."""
        ports = re.search(r"^\.subckt comparator (.*)$", self.netlist, re.M | re.I)[1]
        last = offset_trim.TAPS - 1
        lines = [f".subckt comparator {ports}", f"Rtop VDD LT{last} 1meg",
                 *(f"Rs{tap} LT{tap} LT{tap + 1} 1k" for tap in range(last)), "Rbottom LT0 VSS 50k",
                 "Rp OUTP VSS 1k", "Rn OUTN VSS 1k", "Rstuck VALID VSS 1", ".ends"]
        path = self.folder / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_unresolved_comparison(self):
        # A stand-in cell whose VALID never rises, so the first comparison does not resolve
        netlist = self.stand_in("stuck")
        with self.assertRaisesRegex((ngspice.NgspiceError, trim.TrimBenchError), "did not resolve") as caught:
            trim.run_sample(self.kit, kit.corner("tt"), None, netlist, built(SIZED), self.folder / "stuck")
        print(f"trim: the stand-in's run stopped: {caught.exception}")

    def test_offset_beyond_coarse_range(self):
        # 50 mV in series with one input, past the coarse range of about 12 LSB at tt and inside the offset bracket.
        # The bisections stop at 0.25 LSB, which leaves the offset some 1.1 times the half range.
        netlist = self.edited("far", "XMIP P INP ", "VFAR FAR INP 0.05\nXMIP P FAR ")
        with mock.patch.object(trim, "RESOLUTION_LSB", 0.25):
            figures = trim.run_sample(self.kit, kit.corner("tt"), None, netlist, built(SIZED), self.folder / "far")
        print(f"trim: offset {figures['offset_lsb']:.2f} LSB, half range {figures['half_range_lsb']:.2f} LSB, "
              f"residual {figures['residual_lsb']:.2f} LSB, codes {figures['coarse_code']:+.0f} {figures['fine_code']:.0f}")
        self.assertGreater(abs(figures["offset_over_range"]), 1)
        self.assertEqual((figures["coarse_code"], figures["fine_code"]), (0, 0))
        # The bench prints six significant digits
        self.assertAlmostEqual(figures["residual_lsb"] / abs(figures["offset_lsb"]), 1, places=5)
        log = (self.folder / "far" / "trim" / "run.log").read_text()
        self.assertIn("beyond the coarse range", log)


if __name__ == "__main__":
    unittest.main()
