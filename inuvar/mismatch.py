"""MIM mismatch fit and kT/C noise"""

import math
from dataclasses import dataclass

import numpy as np

from . import kit as kits
from . import ngspice

BOLTZMANN = 1.380649e-23
SIZES_UM = (2.0, 4.0, 8.0, 16.0)
PAIRS = 200
SEED = 1
LAW_EXPONENT = -0.5
EXPONENT_TOLERANCE = 0.1
RESIDUAL_LIMIT = 0.10


class FitError(Exception):
    pass


@dataclass
class Fit:
    a_c: float
    exponent: float
    residual: float
    areas: tuple
    sigmas: tuple

    def lines(self):
        rows = [f"A_C = {self.a_c * 100:.4f} %um (pair, drawn area)",
                f"free exponent = {self.exponent:.4f}",
                f"rms residual = {self.residual * 100:.2f} %"]
        rows += [f"  {math.sqrt(area):5.1f} um square: sigma(dC/C) = {sigma * 100:.4f} %, law {sigma_pair(self.a_c, area) * 100:.4f} %"
                 for area, sigma in zip(self.areas, self.sigmas)]
        return rows


def sigma_pair(a_c, area_um2):
    """Sigma of the relative difference of a pair, from the fitted law on drawn area."""
    return a_c * area_um2 ** LAW_EXPONENT


def sigma_unit(a_c, area_um2):
    """Sigma of one device: a pair's difference holds two independent errors."""
    return sigma_pair(a_c, area_um2) / math.sqrt(2)


def hand_value(kit, width_um):
    """Pair coefficient on drawn area that the card's single-device law gives at one square size."""
    grown = width_um + kit.mim["nom"]["dw_um"]
    return math.sqrt(2) * kit.mim["mismatch_um"] * width_um / grown


def fit(areas, sigmas):
    """Fit sigma = A_C * area^-0.5 in log space, and a free power law beside it. Raises FitError on a poor fit."""
    areas, sigmas = np.asarray(areas, dtype=float), np.asarray(sigmas, dtype=float)
    if areas.size < 3 or areas.size != sigmas.size:
        raise FitError(f"need at least three areas with a sigma each, got {areas.size} and {sigmas.size}")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0) or np.any(areas <= 0):
        raise FitError("every area and sigma must be a positive number")
    logs, log_areas = np.log(sigmas), np.log(areas)
    a_c = float(np.exp(np.mean(logs - LAW_EXPONENT * log_areas)))
    exponent = float(np.polyfit(log_areas, logs, 1)[0])
    residual = float(np.sqrt(np.mean((sigmas / sigma_pair(a_c, areas) - 1) ** 2)))
    result = Fit(a_c, exponent, residual, tuple(areas), tuple(sigmas))
    if abs(exponent - LAW_EXPONENT) > EXPONENT_TOLERANCE:
        raise FitError(f"free exponent {exponent:.3f} is more than {EXPONENT_TOLERANCE} from {LAW_EXPONENT}: the law does not hold")
    if residual > RESIDUAL_LIMIT:
        raise FitError(f"rms residual {residual * 100:.1f} % is above {RESIDUAL_LIMIT * 100:.0f} %: the law does not hold")
    return result


def deck(kit, sizes=SIZES_UM, pairs=PAIRS):
    device = kit.devices["mim"]
    lines = ["* cap_mim_m3_1 pair mismatch", kit.lib_line("tt", mismatch=True), f".option seed={SEED}", "Vplate top 0 0"]
    for size in sizes:
        for pair in range(pairs):
            for half in "ab":
                lines.append(f"X{half}{int(size * 1000)}_{pair} top 0 {device} w={size:g} l={size:g}")
    lines += [".control", "op", "show c : capacitance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit, folder, sizes=SIZES_UM, pairs=PAIRS):
    """Run the pair Monte Carlo at tt and fit it."""
    result = ngspice.run(deck(kit, sizes, pairs), folder, seed=SEED)
    return fit(*pair_sigmas(result.text, sizes, pairs))


def pair_sigmas(text, sizes=SIZES_UM, pairs=PAIRS):
    values = ngspice.show_table(text, "capacitance")
    areas, sigmas = [], []
    for size in sizes:
        differences = []
        for pair in range(pairs):
            names = [f"c.x{half}{int(size * 1000)}_{pair}.c1" for half in "ab"]
            if any(name not in values for name in names):
                raise FitError(f"ngspice listed no value for {names[0]} or its pair")
            first, second = (values[name] for name in names)
            differences.append((first - second) / ((first + second) / 2))
        areas.append(size * size)
        sigmas.append(float(np.std(differences, ddof=1)))
    return areas, sigmas


def ktc_noise_lsb(side_farads, vref, temp_c, resolution):
    """Differential kT/C noise of two sides that each sample on side_farads, in LSB of 2 VREF / 2^N."""
    volts = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / side_farads)
    return volts / (2 * vref / 2 ** resolution)
