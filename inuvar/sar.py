"""Transition levels, INL and DNL of the differential SAR"""

from dataclasses import dataclass

import numpy as np


class LinearityError(Exception):
    pass


@dataclass
class Weights:
    """Capacitance on each top plate, LSB first, in any one unit.

    p_bits and p_term are the P side's bottom-plate nets to TOPP, n_bits and n_term the N side's to TOPN.
    p_cross and n_cross are the P nets to TOPN and the N nets to TOPP (bits, then the terminating net).
    p_fixed and n_fixed hold every other capacitance on a top plate, and between joins the two tops.
    """

    p_bits: np.ndarray
    p_term: float
    n_bits: np.ndarray
    n_term: float
    p_fixed: float = 0.0
    n_fixed: float = 0.0
    between: float = 0.0
    p_cross: np.ndarray = None
    n_cross: np.ndarray = None

    def __post_init__(self):
        self.p_bits = np.asarray(self.p_bits, dtype=float)
        self.n_bits = np.asarray(self.n_bits, dtype=float)
        bits = self.p_bits.size
        if bits < 2 or self.n_bits.size != bits:
            raise LinearityError(f"the two sides need the same number of bits, not {self.p_bits.size} and {self.n_bits.size}")
        self.p_cross = np.zeros(bits + 1) if self.p_cross is None else np.asarray(self.p_cross, dtype=float)
        self.n_cross = np.zeros(bits + 1) if self.n_cross is None else np.asarray(self.n_cross, dtype=float)
        values = np.concatenate([self.p_bits, self.n_bits, self.p_cross, self.n_cross,
                                 [self.p_term, self.n_term, self.p_fixed, self.n_fixed, self.between]])
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise LinearityError("a capacitance is negative or not a number")
        if np.any(self.p_bits <= 0) or np.any(self.n_bits <= 0):
            raise LinearityError("every bit needs a capacitance to its own top plate")


def transitions(weights):
    """Differential input at each code transition 1 .. 2^N - 1, in LSB of 2 VREF / 2^N.

    Conventional switching: the P bits take the code, the N bits its complement, both terminating
    nets go to VSS, and the input common mode is VREF / 2. Charge on both top plates is conserved
    from sampling to each trial, which solves to a transition level for each trial code.
    """
    bits = weights.p_bits.size
    codes = np.arange(1, 2 ** bits)
    levels = (codes[:, None] >> np.arange(bits)) & 1
    vref, vcm = 1.0, 0.5

    # Sum each top plate's capacitance
    to_p_nets = np.array([weights.p_bits.sum() + weights.p_term, weights.p_cross.sum()])
    to_n_nets = np.array([weights.n_cross.sum(), weights.n_bits.sum() + weights.n_term])
    fixed = np.array([weights.p_fixed, weights.n_fixed])
    total = to_p_nets + to_n_nets + fixed + weights.between

    # Drive each trial code onto the top plates
    drive_p = vref * (levels @ weights.p_bits + (1 - levels) @ weights.n_cross[:-1])
    drive_n = vref * (levels @ weights.p_cross[:-1] + (1 - levels) @ weights.n_bits)

    offset = vcm * fixed
    spread = to_p_nets - to_n_nets
    gain_p, gain_n = total[1] - weights.between, total[0] - weights.between
    numerator = gain_p * (offset[0] + drive_p) - gain_n * (offset[1] + drive_n)
    denominator = gain_p * spread[0] - gain_n * spread[1]
    if denominator == 0:
        raise LinearityError("the input does not reach the top plates")
    volts = 2 * numerator / denominator
    return volts / (2 * vref / 2 ** bits)


def linearity(levels):
    """DNL of codes 1 .. 2^N - 2 and INL of codes 1 .. 2^N - 1, in LSB, with an end-point fit.

    DNL[k - 1] is the width of code k (from transition k to k + 1) less one LSB.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise LinearityError("transition levels must be a finite list of at least three")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise LinearityError("the end-point transitions are not in order")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(levels.size)
    return dnl, inl


def worst(values):
    """Largest magnitude and its code (index + 1)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to reduce")
    index = int(np.abs(values).argmax())
    return float(abs(values[index])), index + 1


def ideal(bits):
    units = 2.0 ** np.arange(bits)
    return Weights(units, 1.0, units, 1.0)
