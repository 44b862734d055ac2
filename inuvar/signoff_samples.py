"""Sign-off's mismatch samples"""

import csv
import re
import tomllib
from pathlib import Path

from . import ngspice

SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATISTIC = re.compile(r"^(\w+), \w+ of (\d+) samples$")
LOG = "command.log"


class SampleError(Exception):
    pass


def rows(config):
    """Every [[spec]] row of a sign-off configuration and of the files that it includes, by name."""
    found, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SampleError(f"cannot read the sign-off configuration {path}: {error}") from None
        included = data.get("include", [])
        pending += [Path(each) for each in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            found[row.get("name")] = row
    return found


def row_samples(config, name):
    """The sample count and the corners of a row that sign-off samples with mismatch."""
    row = rows(config).get(name)
    if row is None:
        raise SampleError(f"{config} holds no row {name}")
    count = row.get("samples")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise SampleError(f"row {name} of {config} names no sample count")
    return count, list(row.get("corners", ["tt"]))


def measured(values, name, corner):
    """How many samples sign-off's table of values holds for a row at a corner, one line a sample or one line
    for a statistic over them."""
    path = Path(values)
    if not path.is_file():
        raise SampleError(f"no {path}; run signoff run first")
    numbers, counted = set(), []
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != name or line.get("netlist") != "layout":
                continue
            where = line.get("where", "")
            if (match := SAMPLE.match(where)) and match[1] == corner:
                numbers.add(int(match[2]))
            elif (match := STATISTIC.match(where)) and match[1] == corner:
                counted.append(int(match[2]))
    if numbers and counted:
        raise SampleError(f"{path} holds row {name} at {corner} both sample by sample and as a statistic")
    if numbers:
        if numbers != set(range(1, len(numbers) + 1)):
            raise SampleError(f"{path} holds samples {sorted(numbers)} of row {name} at {corner}, not 1 to {len(numbers)}")
        return len(numbers)
    if len(counted) == 1:
        return counted[0]
    raise SampleError(f"{path} holds {len(counted)} statistics and no sample of row {name} at {corner}")


def printed(path, names):
    """Each named figure, printed exactly once as a finite number in a bench's output."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no {path}")
    try:
        return ngspice.printed_once(path.read_text(errors="replace"), names)
    except ngspice.NgspiceError as error:
        raise SampleError(f"{path} prints {error}") from None


def figures(signoff, config, row, bench, names, corner=None):
    """The named figures of every sample of a row at a corner (by default its first), as sign-off's run of the
    bench printed them. Fewer samples than the row names, a sample that sign-off did not count, or a figure that a
    sample did not print, fails."""
    signoff = Path(signoff)
    count, corners = row_samples(config, row)
    corner = corner or corners[0]
    if corner not in corners:
        raise SampleError(f"row {row} of {config} is not sampled at {corner}")
    found = measured(signoff / "spec" / "values.csv", row, corner)
    if found != count:
        raise SampleError(f"sign-off measured {found} samples of row {row} at {corner}, and the row names {count}")
    return [printed(signoff / "spec" / bench / f"{corner}_sample_{number}" / LOG, names)
            for number in range(1, count + 1)]
