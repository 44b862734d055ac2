#!/usr/bin/env python3
"""Comparator trim Monte Carlo against the prediction and the trim model"""

import argparse
import json
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inuvar import calibration, signoff_samples, trim  # noqa: E402

ROW = "residual_offset"
NAMES = ("offset_lsb", "residual_lsb", "coarse_code", "fine_direction", "fine_code", "toggle_code", "toggle_level_lsb",
         "previous_level_lsb", "coarse_level_lsb", "fine_step_lsb", "stepped_back")


def coarse_levels(magnitude, code, level, previous, first):
    """Levels of every signed code for the model, from the two that the bench measured on the search's path.

    Codes between zero, the code before the toggle and the toggle are interpolated, codes past the toggle
    continue its last step, and the other sign, which the search never visits, mirrors them.
    """
    visited = {0: 0.0, code: level}
    if abs(code) > 1:
        visited[code + first] = previous
    known = sorted((abs(each), abs(value)) for each, value in visited.items())
    side = []
    for step in range(magnitude + 1):
        below = max((pair for pair in known if pair[0] <= step), key=lambda pair: pair[0])
        above = [pair for pair in known if pair[0] > step]
        if above:
            upper = min(above, key=lambda pair: pair[0])
            value = below[1] + (upper[1] - below[1]) * (step - below[0]) / (upper[0] - below[0])
        else:
            lower = known[-2] if len(known) > 1 else (0, 0.0)
            slope = (known[-1][1] - lower[1]) / (known[-1][0] - lower[0])
            value = known[-1][1] + slope * (step - known[-1][0])
        side.append(value)

    # A positive code moves the trip point negative
    return [side[-code] if code < 0 else -side[code] for code in range(-magnitude, magnitude + 1)]


def playback(figures, magnitude):
    """The trim model's residual for one sample, played with the levels and fine step that the bench measured.

    Without a step back the toggle code's level is the one that the fine step implies at the final codes, as the
    model's fine steps are equal. After a step back the toggle code's level is the measured one, since the
    final codes lie one code nearer zero.
    """
    code = int(round(figures["toggle_code"]))
    if code == 0:
        return None
    first = -1 if code > 0 else 1
    level = figures["toggle_level_lsb"] if figures["stepped_back"] else figures["coarse_level_lsb"]
    levels = coarse_levels(magnitude, code, level, figures["previous_level_lsb"], first)
    fine = [step * figures["fine_step_lsb"] for step in range(calibration.FINE_TOP + 1)]
    return calibration.playback(figures["offset_lsb"], levels, fine, fine)


def main():
    parser = argparse.ArgumentParser(description="sign-off's trimmed samples at tt against the prediction and the model")
    parser.add_argument("--signoff", default="build/signoff/adc_core", help="sign-off's run folder")
    parser.add_argument("--config", default="signoff/adc_core.toml")
    parser.add_argument("--sized", default="build/sar10")
    arguments = parser.parse_args()
    signoff, sized = Path(arguments.signoff), Path(arguments.sized)
    bits, _, _, _ = trim.plan(sized / "comparator.json")
    magnitude = 2 ** bits - 1
    try:
        predicted = next(each for each in json.loads((sized / "comparator.json").read_text())["predicted"]
                         if each["corner"] == "tt")["offset_sigma_lsb"]
    except (OSError, ValueError, KeyError, TypeError, StopIteration) as error:
        raise trim.TrimBenchError(f"{sized / 'comparator.json'} holds no predicted offset at tt: {error}") from None

    # Read every sample that sign-off trimmed for the row
    samples = signoff_samples.figures(signoff, arguments.config, ROW, "comparator_trim", NAMES)
    print(f"comparator_trim_montecarlo: {len(samples)} samples of row {ROW} from {signoff}")

    # Replay each sample in the trim model
    rows = []
    for number, figures in enumerate(samples, start=1):
        model = playback(figures, magnitude)
        rows.append({"sample": number, **figures, "model_residual_lsb": abs(model.residual_lsb) if model else None,
                     "model_codes": list(model.codes) if model else None, "model_status": model.status if model else None})
        print(f"comparator_trim_montecarlo: sample {number}: offset {figures['offset_lsb']:+.3f} LSB, codes "
              f"{figures['coarse_code']:+.0f} {figures['fine_direction']:+.0f} {figures['fine_code']:.0f}"
              f"{', stepped back' if figures['stepped_back'] else ''}, residual {figures['residual_lsb']:.3f} LSB, "
              f"model {f'{abs(model.residual_lsb):.3f} LSB' if model else 'untrimmed'}")
    offsets = [row["offset_lsb"] for row in rows]
    summary = {"netlist": str(signoff / "netlists" / "comparator.spice"), "sampled_sigma_lsb": statistics.stdev(offsets),
               "mean_lsb": statistics.mean(offsets), "predicted_sigma_lsb": predicted,
               "worst_residual_lsb": max(row["residual_lsb"] for row in rows), "samples": rows}
    (sized / "trim_montecarlo.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"comparator_trim_montecarlo: offset sigma {summary['sampled_sigma_lsb']:.3f} LSB over {len(rows)} samples, "
          f"predicted {predicted:.3f} LSB; worst residual {summary['worst_residual_lsb']:.3f} LSB; "
          f"wrote {sized / 'trim_montecarlo.json'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimBenchError, calibration.CalibrationError, signoff_samples.SampleError) as error:
        print(f"comparator_trim_montecarlo: error: {error}", file=sys.stderr)
        sys.exit(1)
