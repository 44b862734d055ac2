"""Specification reader"""

import difflib
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit as kits

RESOLUTIONS = (8, 10, 12)
# The specification's limit on comparator noise, in LSB rms at every corner. An allowance above it is refused,
# because the sizer would take the comparator's predicted noise up to the allowance, past the limit.
NOISE_LIMIT_LSB = 0.3
FIELDS = {
    "kit": "name of the process kit under the PDK root",
    "resolution": "bits",
    "vref": "reference voltage in volts",
    "sample_rate": "conversions per second",
    "linearity_yield": "share of arrays that must meet the DNL and INL limits",
    "comparator_noise_lsb": "comparator noise allowance in LSB rms at every corner",
}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    resolution: int
    vref: float
    sample_rate: float
    linearity_yield: float
    comparator_noise_lsb: float

    @property
    def name(self):
        return self.path.stem

    @property
    def reference(self):
        return kits.Reference(self.vref, self.resolution)

    @property
    def lsb(self):
        """LSB at the nominal supply"""
        return self.reference.lsb(kits.corner("tt"))

    @property
    def clock_target(self):
        """Conversion clock before the trim's step error is added: one period each for sampling, reset and bits."""
        return self.sample_rate * (self.resolution + 2)


def _number(data, name, low, high, low_open=False, integer=False):
    value = data[name]
    # YAML 1.1 reads 1.0e6 as a string
    if isinstance(value, str) and not integer:
        try:
            value = float(value)
        except ValueError:
            pass
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        raise SpecError(f"field '{name}' must be a {'whole ' if integer else ''}number, not {value!r}")
    inside = (low < value if low_open else low <= value) and value <= high
    if not inside:
        bracket = "(" if low_open else "["
        raise SpecError(f"field '{name}' = {value} is out of range {bracket}{low}, {high}]")
    return value


def load(path):
    """Read and check a YAML specification. Any fault raises SpecError naming the field or file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read specification {path}: {error.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {str(error).splitlines()[0]}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping of fields, got {type(data).__name__}")

    for name in data:
        if name not in FIELDS:
            close = difflib.get_close_matches(str(name), FIELDS, n=1)
            hint = f" (did you mean '{close[0]}'?)" if close else ""
            raise SpecError(f"{path}: unknown field '{name}'{hint}")
    for name in FIELDS:
        if name not in data:
            raise SpecError(f"{path}: missing field '{name}' ({FIELDS[name]})")

    if not isinstance(data["kit"], str) or not data["kit"]:
        raise SpecError(f"field 'kit' must be a kit name, not {data['kit']!r}")
    resolution = _number(data, "resolution", RESOLUTIONS[0], RESOLUTIONS[-1], integer=True)
    if resolution not in RESOLUTIONS:
        raise SpecError(f"field 'resolution' = {resolution} is not one of {', '.join(map(str, RESOLUTIONS))}")
    vref = _number(data, "vref", 0.0, 1e9, low_open=True)
    if vref > kits.SUPPLY_NOMINAL:
        raise SpecError(f"field 'vref' = {vref} V is above the nominal supply of {kits.SUPPLY_NOMINAL} V")

    # A VREF below the nominal supply is held fixed, so it must fit under the lowest corner's supply too
    if not kits.Reference(vref, resolution).follows_supply and vref > kits.LOWEST_SUPPLY:
        raise SpecError(f"field 'vref' = {vref} V is held fixed at every corner, since it is below the nominal supply "
                        f"of {kits.SUPPLY_NOMINAL} V, and lies above the lowest corner's supply of "
                        f"{kits.LOWEST_SUPPLY} V")
    # Below zero or not a number is out of range; above the limit is named as such
    noise = _number(data, "comparator_noise_lsb", 0.0, math.inf, low_open=True)
    if noise > NOISE_LIMIT_LSB:
        raise SpecError(f"field 'comparator_noise_lsb' = {noise} LSB is above the specification's limit of "
                        f"{NOISE_LIMIT_LSB:g} LSB rms of comparator noise at every corner")
    return Spec(
        path=path,
        kit=data["kit"],
        resolution=resolution,
        vref=float(vref),
        sample_rate=float(_number(data, "sample_rate", 1e3, 10e6)),
        linearity_yield=float(_number(data, "linearity_yield", 0.0, 1.0, low_open=True)),
        comparator_noise_lsb=float(noise),
    )
