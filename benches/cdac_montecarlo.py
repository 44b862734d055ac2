#!/usr/bin/env python3
"""Capacitor DAC Monte Carlo against the prediction"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inuvar import cdac, signoff_samples  # noqa: E402

ROW = "dnl"
SECTION = "## Prediction against Monte Carlo"


def section(netlist, count, found):
    lines = [
        SECTION,
        "",
        f"Written by `benches/cdac_montecarlo.py` from the {count} mismatch samples at tt that `signoff run` measured "
        f"for row `{ROW}` with the `cdac` bench on `{netlist}`, the netlist that sign-off extracted.",
        "",
        "| Figure | at code | predicted sigma (LSB) | sampled sigma (LSB) | sampled over predicted |",
        "|---|---|---|---|---|",
    ]
    for figure, row in found.items():
        lines.append(f"| {figure.upper()} | {row['code']} | {row['predicted_lsb']:.4f} | {row['sampled_lsb']:.4f} | "
                     f"{row['ratio']:.3f} |")
    return "\n".join(lines) + "\n"


def keep_in_report(report, text):
    """Replace the section in the sizing report, or add it at the end."""
    old = report.read_text()
    start = old.find(SECTION)
    if start >= 0:
        following = re.search(r"^## ", old[start + len(SECTION):], re.MULTILINE)
        end = start + len(SECTION) + following.start() if following else len(old)
        old = old[:start] + old[end:]
    report.write_text(old.rstrip("\n") + "\n\n" + text)


def main():
    parser = argparse.ArgumentParser(description="sigma of DNL and INL at the predicted codes over sign-off's samples")
    parser.add_argument("--signoff", default="build/signoff/adc_core", help="sign-off's run folder")
    parser.add_argument("--config", default="signoff/adc_core.toml")
    parser.add_argument("--sized", default="build/sar10", help="folder of the sizer's results")
    arguments = parser.parse_args()
    signoff, sized = Path(arguments.signoff), Path(arguments.sized)

    # Read the prediction
    plan_path = sized / "cdac_plan.json"
    try:
        prediction = json.loads(plan_path.read_text())["prediction"]
        codes = {figure: int(prediction[f"{figure}_code"]) for figure in ("dnl", "inl")}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise cdac.PlanError(f"{plan_path} holds no readable prediction ({type(error).__name__}: {error})") from None

    # Read every sample that sign-off measured
    names = [cdac.sampled_name(figure, code) for figure, code in codes.items()]
    samples = signoff_samples.figures(signoff, arguments.config, ROW, "cdac", names)
    print(f"cdac montecarlo: {len(samples)} samples of row {ROW} from {signoff}")

    # Compare at the predicted codes
    found = cdac.sampled_sigma(prediction, *([sample[name] for sample in samples] for name in names))
    for figure, row in found.items():
        print(f"cdac montecarlo: {figure.upper()} at code {row['code']}: predicted sigma {row['predicted_lsb']:.4f} LSB, "
              f"sampled {row['sampled_lsb']:.4f} LSB, ratio {row['ratio']:.3f}")

    # Keep the figures beside the sizing report
    netlist = signoff / "netlists" / "cdac.spice"
    (sized / "montecarlo.json").write_text(json.dumps({"netlist": str(netlist), "samples": len(samples), **found},
                                                      indent=1) + "\n")
    keep_in_report(sized / "report.md", section(netlist, len(samples), found))
    print(f"cdac montecarlo: wrote {sized / 'montecarlo.json'} and its section of {sized / 'report.md'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cdac.PlanError, signoff_samples.SampleError) as error:
        print(f"cdac montecarlo: error: {error}", file=sys.stderr)
        sys.exit(1)
