#!/usr/bin/env python3
"""Capacitor DAC Monte Carlo against the prediction"""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inuvar import cdac, kit, ngspice, sar  # noqa: E402

SEEDS = range(1, 41)
SECTION = "## Prediction against Monte Carlo"


def run_seed(kit_found, netlist, folder, seed):
    """DNL and INL of one mismatch sample at tt, in its own folder."""
    folder = folder / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(cdac.bench_header(kit_found, seed))
    weights, _, _ = cdac.measure(netlist, header, folder / "op")
    return sar.linearity(sar.transitions(weights))


def section(netlist, found):
    lines = [
        SECTION,
        "",
        f"Written by `benches/cdac_montecarlo.py` from {len(SEEDS)} runs of the `cdac` bench at tt with mismatch "
        f"(seeds {SEEDS[0]} to {SEEDS[-1]}) on `{netlist}`, the netlist that `signoff extract` wrote.",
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
    parser = argparse.ArgumentParser(description="sigma of DNL and INL at the predicted codes over 40 mismatch runs")
    parser.add_argument("--netlist", default="build/extracted/cdac.spice")
    parser.add_argument("--sized", default="build/sar10", help="folder of the sizer's results")
    parser.add_argument("--folder", default="build/montecarlo/cdac", help="run folders, one a seed")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args()
    netlist, sized, folder = Path(arguments.netlist), Path(arguments.sized), Path(arguments.folder)
    started = time.monotonic()

    # Read the prediction and the extracted netlist
    plan_path = sized / "cdac_plan.json"
    if not netlist.is_file():
        raise cdac.PlanError(f"no netlist at {netlist}; run signoff extract first")
    if not plan_path.is_file():
        raise cdac.PlanError(f"no plan at {plan_path}; run inuvar size first")
    try:
        prediction = json.loads(plan_path.read_text())["prediction"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise cdac.PlanError(f"{plan_path} holds no readable prediction ({error})") from None
    print(f"cdac montecarlo: {len(SEEDS)} runs of {netlist} on {arguments.jobs} workers")

    # Run every seed, one folder and one ngspice thread each
    kit_found = kit.find()
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        samples = list(pool.map(lambda seed: run_seed(kit_found, netlist, folder, seed), SEEDS))

    # Compare at the predicted codes
    found = cdac.sampled_sigma(prediction, samples)
    for figure, row in found.items():
        print(f"cdac montecarlo: {figure.upper()} at code {row['code']}: predicted sigma {row['predicted_lsb']:.4f} LSB, "
              f"sampled {row['sampled_lsb']:.4f} LSB, ratio {row['ratio']:.3f}")

    # Keep the figures beside the sizing report
    (sized / "montecarlo.json").write_text(json.dumps({"netlist": str(netlist), "seeds": list(SEEDS), **found}, indent=1) + "\n")
    keep_in_report(sized / "report.md", section(netlist, found))
    print(f"cdac montecarlo: wrote {sized / 'montecarlo.json'} and its section of {sized / 'report.md'} "
          f"in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cdac.PlanError, ngspice.NgspiceError, sar.LinearityError, kit.KitError) as error:
        print(f"cdac montecarlo: error: {error}", file=sys.stderr)
        sys.exit(1)
