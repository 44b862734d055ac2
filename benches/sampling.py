#!/usr/bin/env python3
"""Sampling bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from inuvar import kit, ngspice, sampling, switches, trim  # noqa: E402

SIZED = ROOT / "build" / "sar10"


def main():
    parser = argparse.ArgumentParser(description="input settling, DAC settling, oxide stress and hold error of the "
                                                 "switches on the array")
    parser.add_argument("--netlist", help="netlist holding subcircuit cdac (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--vdd", type=float, help="supply outside signoff, in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature outside signoff, in place of the corner's")
    parser.add_argument("--max-step", type=float, help="largest time step in ns, in place of the bench's 1 ns, for "
                                                       "a comparison run outside signoff")
    parser.add_argument("--sized", default=str(SIZED), help="the sizer's results, with switches.json and the cells' "
                                                            "netlists")
    arguments = parser.parse_args()

    netlist = Path(arguments.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "build/bench/sampling"))
    sized = Path(arguments.sized)
    if not netlist.is_file():
        raise sampling.SamplingError(f"no netlist at '{netlist}'")
    sizes, _, reference, plan = switches.read(sized / "switches.json")
    cells = [sized / "switch_cell.spice", sized / "top_switch.spice"]
    if missing := [str(path) for path in cells if not path.is_file()]:
        raise sampling.SamplingError(f"no netlist of the switches at {missing[0]}; run inuvar size first")
    folder.mkdir(parents=True, exist_ok=True)

    # Take the corner from signoff, or write one
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        named = kit.corner(arguments.corner or "tt")
        vdd = arguments.vdd or named.vdd
        named = kit.Corner(named.name, named.process, vdd, arguments.temp if arguments.temp is not None else named.temp,
                           named.passives)
        header = trim.header(kit.find(), named, None, reference, folder / "header.spice")
        corner = f"{named.name} at {vdd:g} V and {named.temp:g} C"
    vref = vdd if reference.follows_supply else reference.vref
    print(f"sampling bench: corner {corner}, array {netlist}, switches from {sized}", flush=True)

    # One transient of every conversion, then the readings
    result, switch, logic, values = sampling.run(header.resolve(), netlist.resolve(), [path.resolve() for path in cells],
                                                 plan, sizes, reference.resolution, vdd, vref, folder / "run",
                                                 arguments.max_step)
    print(f"sampling bench: top-plate gain {result['gain']:.4f} of the ideal DAC step")
    lead = result["lead"]
    print(f"sampling bench: largest lead of a boosted gate over its plates and input while sampling "
          f"{lead[0] * vdd:.3f} V ({lead[0]:.3f} of VDD), over {lead[1]} at {lead[2] * 1e9:.1f} ns")
    print(f"sampling bench: largest oxide voltage of a switch {switch[0] * vdd:.3f} V, {switch[1]} gate to "
          f"{switch[2]} at {switch[3] * 1e9:.1f} ns")
    print(f"sampling bench: largest oxide voltage of a logic gate {logic[0] * vdd:.3f} V ({logic[0]:.3f} of VDD), "
          f"{logic[1]} gate to {logic[2]} at {logic[3] * 1e9:.1f} ns, outside the row")
    for name in sampling.FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sampling.SamplingError, switches.SwitchError, ngspice.NgspiceError, kit.KitError, KeyError,
            ValueError) as error:
        print(f"sampling bench: error: {error}", file=sys.stderr)
        sys.exit(1)
