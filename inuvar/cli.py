"""Command line"""

import argparse
import sys
import time
from pathlib import Path

from . import cdac, comparator, gmid, mismatch, schematic, spec as specs
from . import kit as kits
from . import ngspice


def size(arguments):
    started = time.monotonic()

    # Check every input before anything is written
    spec = specs.load(arguments.spec)
    kit = kits.find(arguments.pdk_root, spec.kit)
    folder = Path(arguments.build) / spec.name
    print(f"inuvar: {spec.path} with kit {kit.name} at {kit.root}, results in {folder}")

    # Fit the MIM mismatch law
    print(f"inuvar: pair Monte Carlo, {mismatch.PAIRS} pairs at {', '.join(f'{size:g}' for size in mismatch.SIZES_UM)} um")
    fit = mismatch.measure(kit, folder / "mismatch")
    for line in fit.lines():
        print(f"inuvar:   {line}")

    # Size the unit and plan the array
    chosen, tried = cdac.size_unit(kit, spec, fit.a_c)
    plan = cdac.plan(spec.resolution, chosen["unit_um"])
    prediction = cdac.predicted_sigma(spec.resolution, chosen["sigma_unit"])
    print(f"inuvar: unit {chosen['unit_um']:g} um square, {len(plan.nets)} bottom-plate nets a side")

    # Draw the schematic and netlist it with xschem
    drawn = time.monotonic()
    netlist = schematic.write(plan, folder, kit)
    print(f"inuvar: xschem wrote {netlist} from {folder / 'cdac.sch'}, {len(schematic.units(plan))} units, "
          f"in {time.monotonic() - drawn:.1f} s")

    # Sweep the gm/ID tables at every corner
    swept = time.monotonic()
    tables = gmid.sweep_all(kit, folder / "gmid")
    print(f"inuvar: gm/ID tables of {len(tables)} device and corner pairs in {time.monotonic() - swept:.1f} s")

    # Size the comparator, draw it and run its bench on the schematic at every corner
    sizes, predictions = comparator.size(kit, spec, tables, folder / "comparator")
    cell = schematic.write_cell("comparator", comparator.PORTS, sizes.devices(), folder, kit)
    simulated = comparator.simulate(kit, cell, comparator.BENCH, folder / "comparator" / "bench")
    comparator.write(sizes, predictions, simulated, folder)
    for each in predictions:
        run = simulated[each.corner]
        print(f"inuvar:   comparator at {each.corner}: noise {each.noise_lsb:.3f} LSB predicted, "
              f"{run['noise_lsb']:.3f} simulated; decision {each.decision_ns:.2f} ns predicted, "
              f"{run['decision_ns']:.2f} simulated")

    # Write the plan last, since make takes it as the sign that sizing finished
    cdac.write(plan, folder, prediction)
    report = folder / "report.md"
    report.write_text(cdac.report(spec, kit, fit, chosen, tried, plan, prediction)
                      + comparator.report(spec, sizes, predictions, simulated, gmid.threshold_report(tables)))
    print(f"inuvar: wrote {folder / 'cdac_plan.json'} and {report} in {time.monotonic() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="inuvar", description="Size the SAR ADC core and its clock on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size every block of a specification")
    sizing.add_argument("spec", help="YAML specification, such as specs/sar10.yaml")
    sizing.add_argument("--pdk-root", help="folder that holds the kit (default $PDK_ROOT)")
    sizing.add_argument("--build", default="build", help="folder for results (default build)")
    arguments = parser.parse_args(argv)
    try:
        return size(arguments)
    except (specs.SpecError, kits.KitError, mismatch.FitError, cdac.PlanError, ngspice.NgspiceError,
            schematic.SchematicError, gmid.GmidError, comparator.ComparatorError) as error:
        print(f"inuvar: error: {error}", file=sys.stderr)
        return 1
