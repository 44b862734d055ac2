"""Command line"""

import argparse
import re
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import cdac, comparator, gmid, mismatch, offset_trim, schematic, spec as specs, switches, trim
from . import kit as kits
from . import ngspice

LOG_LINES = 20


def size(arguments):
    started = time.monotonic()

    # Check every input before anything is written
    spec = specs.load(arguments.spec)
    kit = kits.find(arguments.pdk_root, spec.kit)
    cdac.check(spec.resolution)
    build = Path(arguments.build)
    folder = build / spec.name
    print(f"inuvar: {spec.path} with kit {kit.name} at {kit.root}, results in {folder}")

    # Work in a hidden folder beside the results, moved into place only when every step has passed
    created = [parent for parent in (build, *build.parents) if not parent.exists()]
    build.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{spec.name}.partial-", dir=build))
    try:
        _size(spec, kit, work, folder)
        _move_into_place(work, folder)
    except Exception as error:
        _quote_log(error, work)
        raise
    finally:
        shutil.rmtree(work, ignore_errors=True)
        for parent in created:
            if parent.is_dir() and not any(parent.iterdir()):
                parent.rmdir()
    print(f"inuvar: wrote {folder / 'cdac_plan.json'} and {folder / 'report.md'} in {time.monotonic() - started:.1f} s")
    return 0


def _size(spec, kit, folder, final):
    # Write the reference and resolution that every bench includes
    reference = spec.reference
    (folder / "reference.spice").write_text(reference.spice(f"{spec.path.name}, written by inuvar size"))
    rule = "follows the supply" if reference.follows_supply else f"held at {spec.vref:g} V"
    lsbs = ", ".join(f"{reference.lsb(corner) * 1e3:.4f} mV at {corner.name}" for corner in kits.CORNERS)
    print(f"inuvar: {spec.resolution} bits, VREF {rule}, LSB {lsbs}")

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
    sizes, predictions, choice = offset_trim.size(kit, spec, tables, folder / "comparator", trim.simulate_levels)
    comparator.bench_instance(comparator.BENCH)
    cell = schematic.write_cell("comparator", sizes.ports(), sizes.devices(), folder, kit)
    print("inuvar: comparator bench at every corner, without its memory case, which signoff runs", flush=True)
    benched = time.monotonic()
    simulated = comparator.simulate(kit, cell, comparator.BENCH, reference, offset_trim.bench_instance(sizes.ports()),
                                   folder / "comparator" / "bench")
    comparator.write(sizes, predictions, simulated, offset_trim.choice_json(choice), reference, folder)
    for each in predictions:
        run = simulated[each.corner]
        print(f"inuvar:   comparator at {each.corner}: noise {each.noise_lsb:.3f} LSB predicted, "
              f"{run['noise_lsb']:.3f} simulated; decision {each.decision_ns:.2f} ns predicted, "
              f"{run['decision_ns']:.2f} simulated")
    print(f"inuvar: comparator bench in {time.monotonic() - benched:.1f} s")

    # Size the switches, bootstraps and drivers, and draw their cells from the templates
    sized = switches.size(kit, spec, tables, plan)
    switch_predictions = switches.predict(kit, spec, tables, plan, sized)
    switches.check(switch_predictions, spec.resolution)
    controls = switches.control_loads_ff(tables, kits.corner(switches.SIZING_CORNER), sized)
    switches.check_controls(controls)
    switches.write_schematics(sized, folder, kit)
    switches.write(sized, switch_predictions, controls, reference, plan, folder)
    worst = max(switch_predictions, key=lambda each: each.input_tau_ns)
    print(f"inuvar: switches of {sized.input_w:g} um to the input, {sized.reference_w:g} um to VREF, "
          f"{sized.ground_w:g} um to VSS and {sized.top_w:g} um to VCM; input tau {worst.input_tau_ns:.2f} ns at "
          f"{worst.corner}")

    # Write the plan last, since make takes it as the sign that sizing finished
    cdac.write(plan, folder, prediction)
    report = folder / "report.md"
    report.write_text(cdac.report(spec, kit, fit, chosen, tried, plan, prediction)
                      + comparator.report(spec, sizes, predictions, simulated, gmid.threshold_report(tables))
                      + offset_trim.report(sizes, choice) + switches.report(spec, sized, switch_predictions, controls,
                                                    switches.body_beyond_tables(spec, tables)))

    # Point the netlists and decks at the final folder, since they name the one they were written in
    for path in folder.rglob("*"):
        if path.suffix in (".spice", ".sp", ".sch") and path.is_file():
            text = path.read_text()
            if str(folder.resolve()) in text:
                path.write_text(text.replace(str(folder.resolve()), str(final.resolve())))


def _move_into_place(work, folder):
    """Swap the finished run in for the earlier results, which are removed."""
    earlier = None
    if folder.exists():
        earlier = work.with_name(work.name + ".earlier")
        folder.rename(earlier)
    work.rename(folder)
    if earlier:
        shutil.rmtree(earlier)


def _quote_log(error, work):
    """Print the end of a log that the message names inside the run's folder, which is about to go."""
    named = re.search(r"see (\S+)$", str(error))
    if not named or not Path(named.group(1)).is_file():
        return
    log = Path(named.group(1))
    if work.resolve() not in log.resolve().parents:
        return
    lines = log.read_text(errors="replace").splitlines()[-LOG_LINES:]
    if not lines:
        return
    print(f"inuvar: the run's folder is removed, so here are the last {len(lines)} lines of "
          f"{log.relative_to(work)}:", file=sys.stderr)
    for line in lines:
        print(f"inuvar:   {line}", file=sys.stderr)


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
            schematic.SchematicError, gmid.GmidError, comparator.ComparatorError, switches.SwitchError) as error:
        print(f"inuvar: error: {error}", file=sys.stderr)
        return 1
