"""Comparator offset trim"""

import collections
import math
import unittest

import numpy as np

from inuvar import calibration
from inuvar.calibration import CalibrationError, Codes, Part, background, playback, stepped_part, trim

NOISE_LSB = 0.15
SEED = 3
CONVERSIONS = 512
PARTS = 2000
# All 30 samples of residual_offset pass with probability share**30, held at 0.9 or more
WITHIN_SHARE = 0.9 ** (1 / 30)


def report(text):
    print(f"\ncalibration: {text}", end=" ", flush=True)


def simple(offset, coarse_step=4.0, fine_step=0.5, magnitude_bits=2):
    return stepped_part(offset, coarse_step, fine_step, magnitude_bits)


def levels(steps):
    """Symmetric coarse levels from the steps away from code 0."""
    away = np.cumsum(steps)
    return np.concatenate((away[::-1], [0.0], -away))


class ForegroundTest(unittest.TestCase):
    def check(self, result, codes, residual, status=calibration.TRIMMED):
        report(f"{result.codes} residual {result.residual_lsb:+.3f} LSB, {result.status}, "
               f"{result.comparisons} comparisons")
        self.assertEqual(result.codes, codes)
        self.assertAlmostEqual(result.residual_lsb, residual, places=9)
        self.assertEqual(result.status, status)

    def test_hand_example(self):
        # Offset +5.3 LSB, coarse step 4, fine step 0.5, M = 3, no noise:
        #   c = 0: trip +5.3, decision -1, so d0 = -1 and c counts up
        #   c = 1: trip +1.3, -1; c = 2: trip -2.7, +1, toggled
        #   s = d0 = -1, so trip = -2.7 + 0.5 f: f = 5 gives -0.2 (+1), f = 6 gives +0.3 (-1, back to d0)
        #   |-0.2| < |+0.3| keeps f = 5, and 9 decisions of 15 comparisons were taken
        result = trim(simple(5.3))
        self.check(result, Codes(2, -1, 5), -0.2)
        self.assertEqual(result.comparisons, 135)
        self.assertEqual(result.offset_lsb, 5.3)

    def test_hand_example_mirrored(self):
        # Offset -5.3: c = -2 gives +2.7, s = +1, f = 5 gives +0.2 and f = 6 gives -0.3
        self.check(trim(simple(-5.3)), Codes(-2, 1, 5), 0.2)

    def test_just_inside_coarse_range(self):
        # c = 3 leaves -0.3, and f = 1 gives +0.2
        self.check(trim(simple(11.7)), Codes(3, -1, 1), 0.2)
        self.check(trim(simple(-11.7)), Codes(-3, 1, 1), -0.2)

    def test_just_past_coarse_range(self):
        # c = 3 still leaves +0.3, so the part stays untrimmed
        self.check(trim(simple(12.3)), Codes(0, -1, 0), 12.3, calibration.BEYOND_COARSE)
        self.check(trim(simple(-12.3)), Codes(0, 1, 0), -12.3, calibration.BEYOND_COARSE)

    def test_unequal_coarse_steps(self):
        # Steps 3 then 5: c = 2 leaves -3.9, f = 8 gives +0.1 and f = 7 gives -0.4
        # Steps 5 then 3: c = 1 leaves -0.9, f = 2 gives +0.1 and f = 1 gives -0.4
        fine = np.arange(16) * 0.5
        cases = [((3, 5, 4), 4.1, Codes(2, -1, 8), 0.1), ((5, 3, 4), 4.1, Codes(1, -1, 2), 0.1),
                 ((3, 5, 4), -4.1, Codes(-2, 1, 8), -0.1), ((5, 3, 4), -4.1, Codes(-1, 1, 2), -0.1)]
        for steps, offset, codes, residual in cases:
            with self.subTest(steps=steps, offset=offset):
                self.check(playback(offset, levels(steps), fine, fine), codes, residual)

    def test_unequal_fine_steps(self):
        # Growing steps 0.20, 0.25, ... reach 1.1 at f = 4 and 1.5 at f = 5
        # Shrinking steps 0.90, 0.85, ... reach 0.9 at f = 1 and 1.75 at f = 2
        # Offset +2.6 leaves -1.4 at c = 1 and counts the down table, -2.6 counts the up table
        growing = np.concatenate(([0.0], np.cumsum(0.2 + 0.05 * np.arange(15))))
        shrinking = np.concatenate(([0.0], np.cumsum(0.9 - 0.05 * np.arange(15))))
        coarse = levels((4, 4, 4))
        cases = [(growing, shrinking, 2.6, Codes(1, -1, 2), 0.35), (shrinking, growing, 2.6, Codes(1, -1, 5), 0.1),
                 (growing, shrinking, -2.6, Codes(-1, 1, 5), -0.1), (shrinking, growing, -2.6, Codes(-1, 1, 2), -0.35)]
        for up, down, offset, codes, residual in cases:
            with self.subTest(offset=offset, up_first_step=up[1]):
                self.check(playback(offset, coarse, up, down), codes, residual)

    def test_residual_choice(self):
        # Offset +5.3 ends between -0.2 (f = 5) and +0.3 (f = 6), offset +5.1 between -0.4 and +0.1
        self.check(trim(simple(5.3), choose="residual"), Codes(2, -1, 5), -0.2)
        self.check(trim(simple(5.1), choose="residual"), Codes(2, -1, 6), 0.1)

    def test_share_choice(self):
        # Offset +5.35 ends between -0.15 (f = 5) and +0.35 (f = 6), offset +5.15 between -0.35 and +0.15
        generator = np.random.default_rng(SEED)
        self.check(trim(simple(5.35), NOISE_LSB, generator), Codes(2, -1, 5), -0.15)
        self.check(trim(simple(5.15), NOISE_LSB, generator), Codes(2, -1, 6), 0.15)

    def test_share_without_noise_keeps_later_code(self):
        # Both shares are 0 or 1 without noise, so the tie keeps f = 6 although f = 5 is nearer
        result = trim(simple(5.3), choose="share")
        self.check(result, Codes(2, -1, 6), 0.3)
        self.assertEqual(result.comparisons, 135 + 128)

    def test_step_back_turns_a_long_count(self):
        # Coarse step 9: c = 1 leaves -8.9, f = 8 still -4.9, so c steps back to 0 and the count turns:
        # trip 0.1 - 0.5 f gives -0.4 at f = 1, and |0.1| at f = 0 is the better code
        self.check(trim(simple(0.1, coarse_step=9.0)), Codes(0, 1, 0), 0.1)
        self.check(trim(simple(-0.1, coarse_step=9.0)), Codes(0, -1, 0), -0.1)

    def test_step_back_point(self):
        # Coarse step 6 and fine step 0.5, so eight fine steps reach 4 LSB:
        #   offset +2.1: c = 1 leaves -3.9, and f = 8 gives +0.1, just short of the step back
        #   offset +1.9: c = 1 leaves -4.1, f = 8 gives -0.1, so c = 0 and 1.9 - 0.5 f gives -0.1 at f = 4
        cases = [(2.1, Codes(1, -1, 8), 0.1), (1.9, Codes(0, 1, 4), -0.1),
                 (-2.1, Codes(-1, 1, 8), -0.1), (-1.9, Codes(0, -1, 4), 0.1)]
        for offset, codes, residual in cases:
            with self.subTest(offset=offset):
                result = trim(simple(offset, coarse_step=6.0))
                self.check(result, codes, residual)

    def test_step_back_from_a_larger_code(self):
        # Offset +7.9 with coarse step 6: c = 2 leaves -4.1, f = 8 gives -0.1, so c = 1 leaves +1.9 and the count
        # turns: 1.9 - 0.5 f gives -0.1 at f = 4
        self.check(trim(simple(7.9, coarse_step=6.0)), Codes(1, 1, 4), -0.1)
        self.check(trim(simple(-7.9, coarse_step=6.0)), Codes(-1, -1, 4), 0.1)

    def test_fine_reach_exhausted(self):
        # Coarse step 12: offset +7.8 leaves -4.2 at c = 1 and -0.2 at f = 8, so c = 0 and the count turns, but
        # 7.8 - 0.5 f is still +0.3 at f = 15
        self.check(trim(simple(7.8, coarse_step=12.0)), Codes(0, 1, 15), 0.3, calibration.FINE_EXHAUSTED)
        self.check(trim(simple(-7.8, coarse_step=12.0)), Codes(0, -1, 15), -0.3, calibration.FINE_EXHAUSTED)


class BackgroundTest(unittest.TestCase):
    def track(self, part, start, **options):
        result = background(part, start, CONVERSIONS, NOISE_LSB, np.random.default_rng(SEED), **options)
        report(f"{start} to {result.codes}, residual {result.residual_before_lsb:+.2f} to "
               f"{result.residual_after_lsb:+.2f} LSB, {result.held_at_bound} steps held at the bound")
        return result

    def crossing(self, offset, start, upward):
        # Fine step 0.5 and coarse step 4 with M = 3, so the restart lands 3.5 LSB back and the count goes on
        result = self.track(simple(offset), start)
        direction = start.direction
        moves = [index for index in range(1, len(result.trace)) if result.trace[index][0] != result.trace[index - 1][0]]
        self.assertEqual(len(moves), 1, result.trace)
        before, after = result.trace[moves[0] - 1], result.trace[moves[0]]
        if upward:
            self.assertEqual((before[1], after), (15, (before[0] + direction, 0)))
        else:
            self.assertEqual((before[1], after), (0, (before[0] - direction, 15)))
        self.assertLessEqual(abs(result.residual_after_lsb), 0.5)
        self.assertEqual(result.held_at_bound, 0)

    def test_past_top_positive_direction(self):
        # Trip +2.3 at (0, +1, 12), so f counts up and c becomes 1
        self.crossing(8.3, Codes(0, 1, 12), upward=True)

    def test_past_bottom_positive_direction(self):
        # Trip -2.2 at (1, +1, 2), so f counts down and c becomes 0
        self.crossing(2.8, Codes(1, 1, 2), upward=False)

    def test_past_top_negative_direction(self):
        # Trip -2.3 at (0, -1, 12), so f counts up and c becomes -1
        self.crossing(-8.3, Codes(0, -1, 12), upward=True)

    def test_past_bottom_negative_direction(self):
        # Trip +2.2 at (-1, -1, 2), so f counts down and c becomes 0
        self.crossing(-2.8, Codes(-1, -1, 2), upward=False)

    def test_ramp_across_top(self):
        # Trip 0 at (0, +1, 14), then the offset rises by 3.1 LSB over the run
        result = self.track(simple(7.0), Codes(0, 1, 14), drift=np.linspace(0.0, 3.1, CONVERSIONS))
        self.assertIn((1, 0), result.trace)
        self.assertEqual(result.codes.coarse, 1)
        self.assertLessEqual(abs(result.residual_after_lsb), 0.5)

    def test_held_at_top_bound(self):
        # Trip +1.0 at (3, +1, 15) with c already at M
        result = self.track(simple(20.5), Codes(3, 1, 13))
        self.assertEqual(result.codes, Codes(3, 1, 15))
        self.assertGreater(result.held_at_bound, 0)
        self.assertAlmostEqual(result.residual_after_lsb, 1.0)

    def test_held_at_bottom_bound(self):
        # Trip +1.0 at (3, -1, 0): f counts down and c + 1 is past M
        result = self.track(simple(13.0), Codes(3, -1, 2))
        self.assertEqual(result.codes, Codes(3, -1, 0))
        self.assertGreater(result.held_at_bound, 0)
        self.assertAlmostEqual(result.residual_after_lsb, 1.0)

    def test_temperature(self):
        # Trim at 27 C, then scale the coarse levels with absolute temperature at -40 C and 125 C. An offset of
        # -5.0 LSB ends the search at c = -2 without a step back, so the drift moves two coarse steps.
        nominal = stepped_part(-5.0, 4.0, 0.42, 3)
        trimmed = trim(nominal, NOISE_LSB, np.random.default_rng(SEED))
        for celsius in (-40.0, 125.0):
            with self.subTest(celsius=celsius):
                scale = (celsius + 273.15) / 300.15
                moved = Part(nominal.offset, nominal.coarse * scale, nominal.fine[1], nominal.fine[-1])
                report(f"{celsius:+.0f} C, trimmed at 27 C to {trimmed.codes}:")
                result = self.track(moved, trimmed.codes)
                self.assertGreater(abs(result.residual_before_lsb), 1.0)
                self.assertLessEqual(abs(result.residual_after_lsb), 0.42)


class MonteCarloTest(unittest.TestCase):
    def test_residual_distribution(self):
        generator = np.random.default_rng(SEED)
        residuals = []
        statuses = collections.Counter()
        for _ in range(PARTS):
            part = stepped_part(generator.normal(0.0, 1.4), generator.uniform(2.0, 4.0), 0.42, 3,
                                coarse_spread=0.05, fine_spread=0.05, generator=generator)
            result = trim(part, NOISE_LSB, generator)
            residuals.append(abs(result.residual_lsb))
            statuses[result.status] += 1
        residuals = np.array(residuals)
        share = np.mean(residuals <= 0.5)
        figures = ", ".join(f"p{point} {np.percentile(residuals, point):.3f}" for point in (50, 90, 99, 99.9))
        report(f"{PARTS} parts, |residual| {figures}, max {residuals.max():.3f} LSB, "
               f"{share * 100:.2f} % within 0.5 LSB (need {WITHIN_SHARE * 100:.3f} %), {dict(statuses)}")
        self.assertGreaterEqual(share, WITHIN_SHARE)


class BadInputTest(unittest.TestCase):
    def refused(self, words, call, *arguments, **options):
        with self.assertRaisesRegex(CalibrationError, words) as caught:
            call(*arguments, **options)
        report(f"refused: {caught.exception}")

    def test_code_out_of_range(self):
        part = simple(1.0)
        self.refused("coarse code 4 is not an integer in -3..3", part.trip, 4, 1, 0)
        self.refused("fine code 16", part.trip, 0, 1, 16)
        self.refused("fine code -1", part.trip, 0, 1, -1)
        self.refused("coarse code 1.5", part.trip, 1.5, 1, 0)
        self.refused("direction 0", part.trip, 0, 0, 0)

    def test_table_length(self):
        fine = np.arange(16) * 0.5
        self.refused("6 entries, expected 2M\\+1", Part, 0.0, [8, 4, 0, -4, -8, -12], fine, fine)
        self.refused("1 entries", Part, 0.0, [0.0], fine, fine)
        self.refused("fine up has 15 entries, expected 16", Part, 0.0, levels((4, 4, 4)), fine[:15], fine)
        self.refused("fine down has 17 entries", Part, 0.0, levels((4, 4, 4)), fine, np.arange(17) * 0.5)

    def test_table_zero(self):
        fine = np.arange(16) * 0.5
        self.refused("coarse levels must be 0 at code 0", Part, 0.0, levels((4, 4, 4)) + 0.1, fine, fine)
        self.refused("fine down must be 0 at code 0", Part, 0.0, levels((4, 4, 4)), fine, fine + 0.1)
        self.refused("codes -2..2 exactly", Part, 0.0, {-1: 4.0, 0: 0.0, 2: -4.0}, fine, fine)

    def test_garbled_table(self):
        fine = np.arange(16) * 0.5
        self.refused("fine up holds a value that is not a finite number", Part, 0.0, levels((4,)),
                     np.where(fine == 3.0, math.nan, fine), fine)
        self.refused("coarse levels is not a list of numbers", Part, 0.0, ["4", "zero", "-4"], fine, fine)

    def test_noise(self):
        self.refused("noise -0.1 LSB is negative", trim, simple(1.0), -0.1, np.random.default_rng(SEED))
        self.refused("noise is not a finite number", trim, simple(1.0), math.inf, np.random.default_rng(SEED))
        self.refused("noise is not a finite number", trim, simple(1.0), math.nan, np.random.default_rng(SEED))
        self.refused("needs a numpy Generator", trim, simple(1.0), NOISE_LSB)

    def test_offset(self):
        self.refused("offset is not a finite number", simple, math.nan)
        self.refused("offset is not a number: 'high'", Part, "high", levels((4,)), np.zeros(16), np.zeros(16))

    def test_majority_count(self):
        self.refused("majority count 14 must be an odd", trim, simple(1.0), votes=14)
        self.refused("majority count 0", trim, simple(1.0), votes=0)
        self.refused("majority count 16", background, simple(1.0), Codes(0, 1, 0), 32, 0.0, None, votes=16)

    def test_choice_and_drift(self):
        self.refused("choose must be", trim, simple(1.0), choose="nearest")
        self.refused("drift must hold 512 finite offsets", background, simple(1.0), Codes(0, 1, 0), 512, 0.0, None,
                     drift=np.zeros(511))
        self.refused("fine code 16", background, simple(1.0), Codes(0, 1, 16), 512, 0.0, None)
        self.refused("share count 0", trim, simple(1.0), choose="share", share_comparisons=0)


class RepeatTest(unittest.TestCase):
    def test_same_seed(self):
        part = stepped_part(0.9, 3.1, 0.42, 3, 0.05, 0.05, np.random.default_rng(SEED))
        first = trim(part, 0.4, np.random.default_rng(SEED))
        second = trim(part, 0.4, np.random.default_rng(SEED))
        self.assertEqual(first, second)
        loops = [background(part.shifted(2.0), first.codes, CONVERSIONS, 0.4, np.random.default_rng(SEED))
                 for _ in range(2)]
        self.assertEqual(loops[0], loops[1])
        report(f"seed {SEED} twice: {first.codes} residual {first.residual_lsb:+.3f}, "
               f"loop to {loops[0].codes} residual {loops[0].residual_after_lsb:+.3f} LSB")


if __name__ == "__main__":
    unittest.main()
