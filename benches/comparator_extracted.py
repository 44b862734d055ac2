"""Comparator figures of the schematic beside those of the extracted layout"""

import argparse
import csv
import json
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
# An extracted figure that moves further than this from the schematic's is explained in the design description
NOTED_CHANGE = 0.2


def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def by_corner(values, key):
    """Each corner's value of one figure, from a mapping of corner to figures."""
    return {corner: figures[key] for corner, figures in values.items() if key in figures}


def worst(values, largest=True):
    """The worst corner and its value; the largest, or the smallest with largest=False."""
    if not values:
        raise SystemExit("comparator_extracted: a figure has no value at any corner")
    corner = (max if largest else min)(sorted(values), key=lambda name: values[name])
    return corner, values[corner]


def extracted_rows(signoff):
    """Noise and decision time of each corner from the sign-off run's table of values."""
    table = signoff / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"comparator_extracted: no {table}; run make signoff first")
    rows = {}
    with table.open() as handle:
        for row in csv.DictReader(handle):
            if row["netlist"] != "layout":
                continue
            if row["row"] in ("comparator_noise", "decision_time"):
                rows.setdefault(row["where"], {})[row["row"]] = float(row["value"])
    if not rows:
        raise SystemExit(f"comparator_extracted: {table} holds no comparator row of the layout")
    return rows


def extracted_samples(signoff):
    """The trim bench's figures of every mismatch sample, by corner."""
    folder = signoff / "spec" / "comparator_trim"
    samples = {}
    for run in sorted(folder.glob("*_sample_*")):
        match = SAMPLE.match(run.name)
        log = run / "command.log"
        if not match or not log.is_file():
            continue
        figures = printed(log)
        needed = ("offset_lsb", "residual_lsb", "half_range_lsb", "fine_step_lsb")
        if not all(name in figures for name in needed):
            raise SystemExit(f"comparator_extracted: {log} lacks one of {', '.join(needed)}")
        samples.setdefault(match[1], []).append(figures)
    if "tt" not in samples:
        raise SystemExit(f"comparator_extracted: no sample of the trim bench at tt in {folder}")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sized", default="build/sar10")
    parser.add_argument("--signoff", default="build/signoff/adc_core")
    parser.add_argument("--output", default="build/sar10/comparator_extracted.md")
    arguments = parser.parse_args()
    sized, signoff = Path(arguments.sized), Path(arguments.signoff)

    try:
        data = json.loads((sized / "comparator.json").read_text())
        montecarlo = json.loads((sized / "trim_montecarlo.json").read_text())
        bits = int(data["sizes"]["trim"]["magnitude_bits"])
        schematic = {corner: run for corner, run in data["simulated"].items()}
        levels = {each["corner"]: each for each in data["trim"]["simulated"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"comparator_extracted: the sizer's figures cannot be read: {error}") from None
    codes = 2 ** bits - 1

    rows = extracted_rows(signoff)
    samples = extracted_samples(signoff)
    coarse = {corner: statistics.mean(each["half_range_lsb"] / codes for each in found)
              for corner, found in samples.items()}
    fine = {corner: statistics.mean(each["fine_step_lsb"] for each in found) for corner, found in samples.items()}
    offsets = [each["offset_lsb"] for each in samples["tt"]]

    lines = [
        "| Figure | Schematic, worst corner | Extracted, worst corner | Change |",
        "|---|---|---|---|",
    ]

    def add(name, unit, before, after, largest=True, digits=3):
        corner_before, value_before = before
        corner_after, value_after = after
        change = value_after / value_before - 1
        mark = " *" if abs(change) > NOTED_CHANGE else ""
        lines.append(f"| {name} ({unit}) | {value_before:.{digits}f} ({corner_before}) | "
                     f"{value_after:.{digits}f} ({corner_after}) | {change * 100:+.0f} %{mark} |")

    add("Input-referred noise", "LSB rms", worst(by_corner(schematic, "noise_lsb")),
        worst(by_corner(rows, "comparator_noise")))
    add("Decision time, 0.5 LSB", "ns", worst(by_corner(schematic, "decision_ns")),
        worst(by_corner(rows, "decision_time")), digits=2)
    add("Mean coarse step", "LSB", worst({corner: sum(each["steps_lsb"]) / codes for corner, each in levels.items()}),
        worst(coarse), digits=2)
    add("Fine step", "LSB", worst(by_corner(levels, "fine_lsb")), worst(fine))
    add("Untrimmed offset sigma at tt", "LSB", ("tt", montecarlo["sampled_sigma_lsb"]), ("tt", statistics.stdev(offsets)))
    add("Untrimmed offset mean at tt", "LSB", ("tt", montecarlo["mean_lsb"]), ("tt", statistics.mean(offsets)))
    residual = {corner: max(each["residual_lsb"] for each in found) for corner, found in samples.items()}
    add("Residual after trim", "LSB", ("tt", montecarlo["worst_residual_lsb"]), worst(residual))

    count = sum(len(found) for found in samples.values())
    text = "\n".join([
        "# Comparator: schematic and extracted layout",
        "",
        f"Schematic figures are the sizer's ({sized / 'comparator.json'}, and {len(montecarlo['samples'])} trim "
        f"samples at tt in trim_montecarlo.json). Extracted figures are sign-off's, from {signoff} "
        f"({count} trim samples). Steps are mean values over the samples of each corner; the worst step is the "
        "largest. A change marked * is beyond 20 %.",
        "",
        *lines,
        "",
    ])
    Path(arguments.output).write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
