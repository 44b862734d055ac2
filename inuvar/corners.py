"""Worst case over corners"""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

from . import kit as kits


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    min: float | None = None
    max: float | None = None
    unit: str = ""


@dataclass(frozen=True)
class Worst:
    figure: str
    bound: str
    limit: float
    value: float
    corner: str
    unit: str = ""

    @property
    def met(self):
        return self.value >= self.limit if self.bound == "min" else self.value <= self.limit


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_limit(figure, limit):
    if not isinstance(limit, Limit):
        raise CornerError(f"figure '{figure}' has a limit of type {type(limit).__name__}, not Limit")
    bounds = {"min": limit.min, "max": limit.max}
    if all(value is None for value in bounds.values()):
        raise CornerError(f"figure '{figure}' has neither a min nor a max")
    for bound, value in bounds.items():
        if value is not None and not _finite(value):
            raise CornerError(f"figure '{figure}' has a {bound} that is not a finite number: {value!r}")
    if limit.min is not None and limit.max is not None and limit.min > limit.max:
        raise CornerError(f"figure '{figure}' has its min {limit.min} above its max {limit.max}")


def worst(results, limits, corners=None):
    """Least value of each figure against its min and greatest against its max, with the corner of each.

    Every corner in corners (by default kit.CORNERS) must hold a finite value of every limited figure.
    """
    names = [each.name for each in kits.CORNERS] if corners is None else list(corners)
    if not names:
        raise CornerError("no corners to reduce over")
    if not limits:
        raise CornerError("no figures to reduce: the limits are empty")
    figures = ", ".join(limits)

    # Check the corners
    for name in names:
        if name not in results:
            raise CornerError(f"corner '{name}' is missing, so there is no value of {figures} there")
        if not isinstance(results[name], Mapping):
            raise CornerError(f"corner '{name}' holds {type(results[name]).__name__}, not a mapping of figures")
    for name in results:
        if name not in names:
            raise CornerError(f"corner '{name}' is not one of {', '.join(names)}, so its values of {figures} would be left out")

    rows = []
    for figure, limit in limits.items():
        _check_limit(figure, limit)

        # Gather the values
        values = {}
        for name in names:
            if figure not in results[name]:
                raise CornerError(f"corner '{name}' has no value of figure '{figure}'")
            value = results[name][figure]
            if not _finite(value):
                raise CornerError(f"figure '{figure}' at corner '{name}' is not a finite number: {value!r}")
            values[name] = value

        # Pick the worst against each bound
        if limit.min is not None:
            corner = min(values, key=values.get)
            rows.append(Worst(figure, "min", limit.min, values[corner], corner, limit.unit))
        if limit.max is not None:
            corner = max(values, key=values.get)
            rows.append(Worst(figure, "max", limit.max, values[corner], corner, limit.unit))
    return rows


def table(rows):
    """Markdown table of the worst rows for the sizing report."""
    lines = ["| Figure | Worst value | Corner | Limit | Met |", "|---|---|---|---|---|"]
    for row in rows:
        bound = "at least" if row.bound == "min" else "at most"
        unit = f" {row.unit}" if row.unit else ""
        lines.append(f"| {row.figure} | {row.value:.6g}{unit} | {row.corner} | {bound} {row.limit:g}{unit} | "
                     f"{'yes' if row.met else 'no'} |")
    return "\n".join(lines) + "\n"
