#!/usr/bin/env python3
"""Comparator offset trim bench"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from inuvar import kit, ngspice, trim  # noqa: E402

SIZED = ROOT / "build" / "sar10" / "comparator.json"
CONFIG = ROOT / "signoff" / "adc_core.toml"
DRIFT_ROW = "offset_drift"


def drift_samples(config):
    """Corners and sample count of the drift row, which only the first samples at those corners run."""
    try:
        rows = tomllib.loads(Path(config).read_text())["spec"]
        row = next(each for each in rows if each.get("name") == DRIFT_ROW)
        return set(row["corners"]), int(row["samples"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise trim.TrimBenchError(f"{config} holds no row {DRIFT_ROW} with corners and samples: "
                                  f"{type(error).__name__}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="offset, coarse range and residual of one comparator sample")
    parser.add_argument("--netlist", help="netlist holding subcircuit comparator (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--seed", type=int, help="mismatch sample outside signoff")
    parser.add_argument("--drift", action="store_true", help="run the background loop at -40 C and 125 C outside signoff")
    parser.add_argument("--sized", default=str(SIZED), help="the sizer's comparator.json")
    arguments = parser.parse_args()

    netlist = Path(arguments.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "build/bench/comparator_trim"))
    if not netlist.is_file():
        raise trim.TrimBenchError(f"no netlist at '{netlist}'")
    folder.mkdir(parents=True, exist_ok=True)
    bits, step, decisions, reference = trim.plan(arguments.sized)

    # Take the corner from signoff, or write one
    if os.environ.get("SIGNOFF_HEADER"):
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
        sampled = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header_path.read_text()) is not None
        corners, samples = drift_samples(CONFIG)
        drift = sampled and corner in corners and 1 <= seed <= samples
    else:
        named = kit.corner(arguments.corner or "tt")
        header_path = trim.header(kit.find(), named, arguments.seed, reference, folder / "header.spice")
        corner, seed, drift = named.name, arguments.seed, arguments.drift
    print(f"comparator_trim bench: corner {corner}, seed {seed or 'none'}, background loop {'on' if drift else 'off'}, "
          f"netlist {netlist}")

    # One ngspice run plays the whole search on this sample
    text = trim.deck(bits, step, trim.window_ns(decisions, corner), drift, header_path.resolve(), netlist.resolve())
    values = trim.read(trim.figures(ngspice.run(text, folder / "trim", seed=None)), drift)
    for name in (*trim.FIGURES, *trim.DETAILS):
        print(f"{name} = {values[name]:.6g}")
    for row in values.get("drift", []):
        print(f"comparator_trim bench: at {row['temp']:g} C the offset moved to {row['before_lsb']:+.3f} LSB, "
              f"and the background loop left {row['residual_lsb']:.3f} LSB at codes {row['coarse']:+.0f}, {row['fine']:.0f}")
        print(f"drift_residual_lsb = {row['residual_lsb']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimBenchError, ngspice.NgspiceError, kit.KitError) as error:
        print(f"comparator_trim bench: error: {error}", file=sys.stderr)
        sys.exit(1)
