"""Comparator offset trim"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

FINE_TOP = 15
# The fine count turns back after this many steps without a toggle, with the coarse code one step back
STEP_BACK = 8
VOTES = 15
SHARE_COMPARISONS = 64
TRIMMED = "trimmed"
BEYOND_COARSE = "beyond coarse range"
FINE_EXHAUSTED = "fine reach exhausted"


class CalibrationError(ValueError):
    pass


class Codes(NamedTuple):
    coarse: int
    direction: int
    fine: int


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{name} is not a finite number: {value}")
    return value


def _table(values, name, length, zero_at=0):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} is not a list of numbers") from None
    if table.ndim != 1 or table.size != length:
        raise CalibrationError(f"{name} has {table.size} entries, expected {length}")
    if not np.all(np.isfinite(table)):
        raise CalibrationError(f"{name} holds a value that is not a finite number")
    if table[zero_at] != 0:
        raise CalibrationError(f"{name} must be 0 at code 0")
    return table


def _whole(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def _integer(value, name, low, high):
    if not _whole(value) or not low <= value <= high:
        raise CalibrationError(f"{name} code {value!r} is not an integer in {low}..{high}")
    return int(value)


def _check_noise(noise_lsb, generator):
    noise_lsb = _finite(noise_lsb, "noise")
    if noise_lsb < 0:
        raise CalibrationError(f"noise {noise_lsb} LSB is negative")
    if noise_lsb > 0 and generator is None:
        raise CalibrationError("noise above 0 needs a numpy Generator")
    return noise_lsb


def _check_votes(votes):
    if not _whole(votes) or votes < 1 or votes % 2 == 0:
        raise CalibrationError(f"majority count {votes} must be an odd integer of at least 1")
    return int(votes)


class Part:
    """Trip point in LSB of one comparator: offset + coarse level[c] - s * fine level[s][f]."""

    def __init__(self, offset_lsb, coarse_levels, fine_up, fine_down):
        self.offset = _finite(offset_lsb, "offset")
        if isinstance(coarse_levels, dict):
            magnitude = max((abs(code) for code in coarse_levels), default=0)
            if sorted(coarse_levels) != list(range(-magnitude, magnitude + 1)):
                raise CalibrationError(f"coarse levels must cover codes -{magnitude}..{magnitude} exactly")
            coarse_levels = [coarse_levels[code] for code in range(-magnitude, magnitude + 1)]
        count = np.size(coarse_levels)
        if count < 3 or count % 2 == 0:
            raise CalibrationError(f"coarse levels have {count} entries, expected 2M+1 with M at least 1")
        self.magnitude = count // 2
        self.coarse = _table(coarse_levels, "coarse levels", count, zero_at=self.magnitude)
        self.fine = {+1: _table(fine_up, "fine up", FINE_TOP + 1),
                     -1: _table(fine_down, "fine down", FINE_TOP + 1)}

    def trip(self, coarse, direction, fine):
        coarse = _integer(coarse, "coarse", -self.magnitude, self.magnitude)
        fine = _integer(fine, "fine", 0, FINE_TOP)
        if direction not in (1, -1):
            raise CalibrationError(f"direction {direction} is neither +1 nor -1")
        return float(self.offset + self.coarse[coarse + self.magnitude] - direction * self.fine[direction][fine])

    def shifted(self, offset_lsb):
        return Part(self.offset + offset_lsb, self.coarse, self.fine[+1], self.fine[-1])


def _ladder(step, count, spread, generator):
    if spread > 0:
        if generator is None:
            raise CalibrationError("a step spread needs a numpy Generator")
        factors = 1 + spread * generator.standard_normal(count)
    else:
        factors = np.ones(count)
    return np.concatenate(([0.0], np.cumsum(step * factors)))


def stepped_part(offset_lsb, coarse_step, fine_step, magnitude_bits, coarse_spread=0.0, fine_spread=0.0,
                 generator=None):
    """Part from nominal steps, each step scaled by its own Gaussian factor of relative sigma spread."""
    magnitude = 2 ** magnitude_bits - 1
    up = _ladder(coarse_step, magnitude, coarse_spread, generator)
    down = _ladder(coarse_step, magnitude, coarse_spread, generator)
    # Mirror the ladders so that positive codes pull the trip point negative
    coarse = np.concatenate((down[:0:-1], -up))
    return Part(offset_lsb, coarse,
                _ladder(fine_step, FINE_TOP, fine_spread, generator),
                _ladder(fine_step, FINE_TOP, fine_spread, generator))


def comparisons(trip, count, noise_lsb, generator):
    """Decisions (+1 when the positive output wins) of count comparisons with both inputs equal."""
    if noise_lsb == 0:
        return np.full(count, 1 if trip < 0 else -1)
    return np.where(trip + noise_lsb * generator.standard_normal(count) < 0, 1, -1)


@dataclass
class Trim:
    codes: Codes
    residual_lsb: float
    offset_lsb: float
    status: str
    comparisons: int


def trim(part, noise_lsb=0.0, generator=None, choose=None, votes=VOTES, share_comparisons=SHARE_COMPARISONS):
    """Foreground search with the inputs shorted: coarse until a toggle, then fine until it toggles back.

    A fine count that reaches STEP_BACK without a toggle takes the coarse code back by one and counts from zero
    the other way, so a coarse step of up to 2 STEP_BACK fine steps needs no more than STEP_BACK of them.
    """
    noise_lsb = _check_noise(noise_lsb, generator)
    votes = _check_votes(votes)
    if choose is None:
        choose = "residual" if noise_lsb == 0 else "share"
    if choose not in ("share", "residual"):
        raise CalibrationError(f"choose must be 'share' or 'residual', not {choose!r}")
    if not _whole(share_comparisons) or share_comparisons < 1:
        raise CalibrationError(f"share count {share_comparisons} must be a whole number of at least 1")
    used = 0

    def decide(coarse, direction, fine):
        nonlocal used
        used += votes
        return 1 if comparisons(part.trip(coarse, direction, fine), votes, noise_lsb, generator).sum() > 0 else -1

    # Step the coarse code away from the first decision
    first = decide(0, 1, 0)
    coarse = 0
    while True:
        coarse -= first
        if decide(coarse, 1, 0) != first:
            break
        if abs(coarse) == part.magnitude:
            return Trim(Codes(0, first, 0), part.trip(0, first, 0), part.offset, BEYOND_COARSE, used)

    # Count the fine code back toward the first side
    direction = first
    fine = 0
    status = FINE_EXHAUSTED
    while fine < STEP_BACK:
        fine += 1
        if decide(coarse, direction, fine) == first:
            status = TRIMMED
            break

    # Without a toggle, step the coarse code back and count the other way until the output toggles again
    if status != TRIMMED:
        coarse += first
        direction = -first
        fine = 0
        while fine < FINE_TOP:
            fine += 1
            if decide(coarse, direction, fine) == direction:
                status = TRIMMED
                break

    # Keep the better of the last two codes
    # A tie keeps the later code. Without noise both shares are 0 or 1, so "share" then always keeps it.
    residuals = [part.trip(coarse, direction, code) for code in (fine - 1, fine)]
    if choose == "residual":
        distances = [abs(value) for value in residuals]
    else:
        used += 2 * share_comparisons
        distances = [abs(np.mean(comparisons(value, share_comparisons, noise_lsb, generator) > 0) - 0.5)
                     for value in residuals]
    if distances[0] < distances[1]:
        fine -= 1
    return Trim(Codes(coarse, direction, fine), part.trip(coarse, direction, fine), part.offset, status, used)


def playback(offset_lsb, coarse_levels, fine_up, fine_down):
    """Noise-free trim of a part given by the levels a bench measured."""
    return trim(Part(offset_lsb, coarse_levels, fine_up, fine_down), choose="residual")


@dataclass
class Tracking:
    codes: Codes
    residual_before_lsb: float
    residual_after_lsb: float
    trace: list
    held_at_bound: int


def background(part, codes, conversions, noise_lsb, generator, drift=None, votes=VOTES):
    """Background loop: one comparison per conversion, and one fine step per majority of votes decisions.

    drift, if given, holds an offset shift (LSB) for each conversion. held_at_bound counts the steps that
    wanted a coarse code beyond -M..M, where the fine count stays at its end instead.
    """
    noise_lsb = _check_noise(noise_lsb, generator)
    votes = _check_votes(votes)
    if not _whole(conversions) or conversions < 0:
        raise CalibrationError(f"conversions {conversions} must be a whole number of at least 0")
    coarse, direction, fine = codes
    part.trip(coarse, direction, fine)
    if drift is None:
        drift = np.zeros(conversions)
    drift = np.asarray(drift, dtype=float)
    if drift.shape != (conversions,) or not np.all(np.isfinite(drift)):
        raise CalibrationError(f"drift must hold {conversions} finite offsets, one for each conversion")

    before = part.trip(coarse, direction, fine) + (float(drift[0]) if conversions else 0.0)
    trace = []
    held = 0
    tally = 0
    for index in range(conversions):
        tally += comparisons(part.trip(coarse, direction, fine) + drift[index], 1, noise_lsb, generator)[0]
        if (index + 1) % votes:
            continue

        # Step the fine count toward zero offset, borrowing a coarse step at either end
        fine += -direction if tally > 0 else direction
        tally = 0
        if fine > FINE_TOP or fine < 0:
            borrow = direction if fine > FINE_TOP else -direction
            if abs(coarse + borrow) > part.magnitude:
                held += 1
                fine = min(max(fine, 0), FINE_TOP)
            else:
                coarse += borrow
                fine = 0 if fine > FINE_TOP else FINE_TOP
        trace.append((coarse, fine))

    after = part.trip(coarse, direction, fine) + (float(drift[-1]) if conversions else 0.0)
    return Tracking(Codes(coarse, direction, fine), before, after, trace, held)
