#!/usr/bin/env python3
"""Capacitor DAC linearity bench"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from inuvar import cdac, kit, ngspice, sar  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="INL and DNL of the cdac cell from its capacitors")
    parser.add_argument("--netlist", help="netlist holding subcircuit cdac (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, help="mismatch sample outside signoff")
    arguments = parser.parse_args()

    netlist = Path(arguments.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "build/bench/cdac"))
    if not netlist.is_file():
        raise SystemExit(f"cdac bench: no netlist at '{netlist}'")
    folder.mkdir(parents=True, exist_ok=True)

    # Take the corner from signoff, or write one
    if os.environ.get("SIGNOFF_HEADER"):
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        header_path = folder / "header.spice"
        header_path.write_text(cdac.bench_header(kit.find(), arguments.seed))
        corner = "tt"
    print(f"cdac bench: corner {corner}, seed {os.environ.get('SIGNOFF_SEED') or arguments.seed or 'none'}, netlist {netlist}")

    # List every capacitor at one operating point
    weights, found, listed = cdac.measure(netlist, header_path, folder / "op")
    print(f"cdac bench: {found} capacitors in the netlist, {listed} listed")

    # Reduce to transition levels and linearity
    for name, value in cdac.figures(weights).items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cdac.PlanError, ngspice.NgspiceError, sar.LinearityError, kit.KitError) as error:
        print(f"cdac bench: error: {error}", file=sys.stderr)
        sys.exit(1)
