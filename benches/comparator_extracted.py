"""Comparator figures of the schematic beside those of the extracted layout"""

import argparse
import csv
import json
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inuvar import signoff_samples  # noqa: E402

ROWS = ("residual_offset", "residual_offset_extremes")
# An extracted figure that moves further than this from the schematic's is explained in the design description
NOTED_CHANGE = 0.2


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


def extracted_samples(signoff, config):
    """The trim bench's figures of every mismatch sample of the residual rows, by corner."""
    needed = ("offset_lsb", "residual_lsb", "half_range_lsb", "fine_step_lsb")
    samples = {}
    try:
        for row in ROWS:
            for corner in signoff_samples.row_samples(config, row)[1]:
                samples[corner] = signoff_samples.figures(signoff, config, row, "comparator_trim", needed, corner)
    except signoff_samples.SampleError as error:
        raise SystemExit(f"comparator_extracted: {error}") from None
    if "tt" not in samples:
        raise SystemExit(f"comparator_extracted: no sample of the trim bench at tt in {signoff}")
    return samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sized", default="build/sar10")
    parser.add_argument("--signoff", default="build/signoff/adc_core")
    parser.add_argument("--config", default="signoff/adc_core.toml")
    parser.add_argument("--output", default="build/sar10/comparator_extracted.md")
    arguments = parser.parse_args()
    sized, signoff = Path(arguments.sized), Path(arguments.signoff)

    try:
        data = json.loads((sized / "comparator.json").read_text())
        predicted = next(each for each in data["predicted"] if each["corner"] == "tt")["offset_sigma_lsb"]
        bits = int(data["sizes"]["trim"]["magnitude_bits"])
        schematic = {corner: run for corner, run in data["simulated"].items()}
        levels = {each["corner"]: each for each in data["trim"]["simulated"]}
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as error:
        raise SystemExit(f"comparator_extracted: the sizer's figures cannot be read: {error}") from None
    codes = 2 ** bits - 1

    rows = extracted_rows(signoff)
    samples = extracted_samples(signoff, arguments.config)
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
    add("Untrimmed offset sigma at tt, predicted", "LSB", ("tt", predicted), ("tt", statistics.stdev(offsets)))

    count = sum(len(found) for found in samples.values())
    text = "\n".join([
        "# Comparator: schematic and extracted layout",
        "",
        f"Schematic figures are the sizer's simulations, and the offset sigma its prediction, from "
        f"{sized / 'comparator.json'}. Extracted figures are sign-off's, from {signoff} ({count} trim samples). "
        "Steps are mean values over the samples of each corner; the worst step is the largest. A change marked * is "
        "beyond 20 %.",
        "",
        *lines,
        "",
    ])
    Path(arguments.output).write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
