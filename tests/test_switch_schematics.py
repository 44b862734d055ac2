"""Drawn sheets of the switch cells"""

import importlib.util
import re
import shutil
import tempfile
import time
import unittest
from pathlib import Path

from inuvar import kit, schematic, switches
from inuvar.schematic import SchematicError
from inuvar.switches import Sizes

TEMPLATES = schematic.TEMPLATES
SIZES = Sizes(input_w=0.42, reference_w=3.04, ground_w=0.57, top_w=9.2,
              chain_w={"reference": [0.42, 0.42], "ground": [0.42, 0.42]}, boot_cap_um=18.2, pace_l=15.0, groups=22,
              boot_devices={"MT": 1.0, "MTG": 2.0, "MB1": 2.0, "MG": 2.0})
SIZE_ATTRIBUTE = re.compile(r" (W|L|nf|mult|MF)=[^ }]+")


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.startswith("C {") and f"{{name={name} " in line)


class SizedSheetsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        started = time.monotonic()
        cls.paths = switches.write_schematics(SIZES, cls.folder, cls.kit)
        cls.texts = {cell: path.read_text() for cell, path in cls.paths.items()}
        print(f"\nswitch sheets: xschem netlisted {', '.join(cls.paths)} in {time.monotonic() - started:.2f} s")

    def test_netlists_pass_the_check(self):
        for cell, (ports, devices) in SIZES.cells().items():
            parts = SIZES.top_switch_parts() if cell == "top_switch" else ()
            print(f"switch sheets: {cell}, {len(devices)} devices and {len(parts)} parts")
            self.assertEqual(self.paths[cell], self.folder / f"{cell}.spice")
            self.assertIn(f".subckt {cell} {' '.join(ports)}\n", self.texts[cell])
            schematic.check_cell(cell, ports, devices, self.texts[cell], parts)
            self.assertFalse((self.folder / f"{cell}.rejected.spice").exists())

    def test_top_switch_holds_the_sized_bootstrap(self):
        print("switch sheets: top_switch defines bootstrap once, as bootstrap.spice does")
        text = self.texts["top_switch"]
        self.assertEqual(schematic.subcircuit_names(text), ["top_switch", "bootstrap"])
        self.assertEqual(schematic.subcircuit_names(self.texts["bootstrap"]), ["bootstrap"])
        self.assertIn("\nXB VCM GT BT TOPS HOLDT VDD VSS bootstrap\n", text)
        self.assertIn(f"** sch_path: {(self.folder / 'bootstrap.sch').resolve()}\n", text)
        bootstrap = text[text.index(".subckt bootstrap"):]
        self.assertEqual(bootstrap[:bootstrap.index(".ends")],
                         self.texts["bootstrap"][self.texts["bootstrap"].index(".subckt bootstrap"):].split(".ends")[0])

    def test_sized_copy_shows_the_sizes(self):
        print("switch sheets: the sized copies differ from the templates in the sizes alone")
        sized = (self.folder / "bootstrap.sch").read_text()
        self.assertIn("{name=MB2 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}", instance_line(sized, "MB2"))
        self.assertIn("{name=CB W=18.2 L=18.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}", instance_line(sized, "CB"))
        switch_cell = (self.folder / "switch_cell.sch").read_text()
        self.assertIn(" L=0.15 W=3.04 nf=1 mult=1 ", instance_line(switch_cell, "MREF"))
        self.assertIn(" L=0.15 W=9.2 ", instance_line((self.folder / "top_switch.sch").read_text(), "MTOP"))
        for cell in SIZES.cells():
            template = (TEMPLATES / f"{cell}.sch").read_text().splitlines()
            copy = (self.folder / f"{cell}.sch").read_text().splitlines()
            self.assertEqual(len(template), len(copy))
            for given, written in zip(template, copy):
                self.assertEqual(SIZE_ATTRIBUTE.sub("", given), SIZE_ATTRIBUTE.sub("", written))
            self.assertEqual((TEMPLATES / f"{cell}.sym").read_text(), (self.folder / f"{cell}.sym").read_text())
        self.assertFalse(list(self.folder.glob(".*")))

    def test_failed_check_moves_the_netlist_aside(self):
        print("switch sheets: a device on a net that the sheet does not draw")
        ports, devices = SIZES.cells()["switch_cell"]
        devices = [schematic.Device.mos("MIN", "nfet", "BP", "BOOT", "VREF", "BODY", 0.42, 0.15)
                   if device.name == "MIN" else device for device in devices]
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        pattern = "connected XMIN to BP BOOT VIN BODY, not BP BOOT VREF BODY.*kept as"
        with self.assertRaisesRegex(SchematicError, pattern):
            schematic.write_template("switch_cell", TEMPLATES / "switch_cell.sch", ports, devices, folder, self.kit)
        self.assertTrue((folder / "switch_cell.rejected.spice").is_file())
        self.assertFalse((folder / "switch_cell.spice").exists())


class TemplateFaultTest(unittest.TestCase):
    """Templates copied to a folder of their own and edited, each of which must stop before xschem runs."""

    def setUp(self):
        self.kit = kit.find()
        self.templates = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        for path in TEMPLATES.glob("*.s[cy][hm]"):
            shutil.copy(path, self.templates)

    def edit(self, cell, old, new, count=1):
        path = self.templates / f"{cell}.sch"
        text = path.read_text()
        self.assertEqual(text.count(old), count, old)
        path.write_text(text.replace(old, new))

    def refused(self, cell, pattern, template=None, parts=None):
        ports, devices = SIZES.cells()[cell]
        if parts is None:
            parts = SIZES.top_switch_parts() if cell == "top_switch" else ()
        with self.assertRaisesRegex(SchematicError, pattern) as caught:
            schematic.write_template(cell, template or self.templates / f"{cell}.sch", ports, devices, self.folder,
                                     self.kit, parts)
        print(f"\nswitch sheets: refused: {caught.exception}")
        self.assertFalse(list(self.folder.iterdir()))

    def test_deleted_device(self):
        self.edit("switch_cell", instance_line((TEMPLATES / "switch_cell.sch").read_text(), "MIN") + "\n", "")
        self.refused("switch_cell", r"switch_cell.sch has no instance of switch_cell's device MIN$")

    def test_extra_transistor(self):
        line = instance_line((TEMPLATES / "switch_cell.sch").read_text(), "MGND")
        extra = line.replace("name=MGND", "name=MEXTRA").replace(" 1040 ", " 1640 ")
        self.edit("switch_cell", line, f"{line}\n{extra}")
        self.refused("switch_cell", r"instance MEXTRA \(sky130_fd_pr/nfet_01v8.sym\) on line \d+ is neither a device "
                                    r"of switch_cell nor a listed part")

    def test_nfet_for_a_pfet(self):
        line = instance_line((TEMPLATES / "switch_cell.sch").read_text(), "MREF")
        self.edit("switch_cell", line, line.replace("pfet_01v8", "nfet_01v8"))
        self.refused("switch_cell", r"instance MREF is a sky130_fd_pr/nfet_01v8.sym, but device MREF of switch_cell is "
                                    r"a pfet \(sky130_fd_pr/pfet_01v8.sym\)")

    def test_model_of_another_kind(self):
        line = instance_line((TEMPLATES / "bootstrap.sch").read_text(), "MT")
        self.edit("bootstrap", line, line.replace("model=pfet_01v8", "model=pfet_01v8_lvt"))
        self.refused("bootstrap", r"instance MT has model=pfet_01v8_lvt, not pfet_01v8")

    def test_renamed_port_pin(self):
        self.edit("switch_cell", "{name=p7 lab=VREF}", "{name=p7 lab=VREFX}")
        self.refused("switch_cell", r"switch_cell.sch: port pin p7 is VREFX, which is no port of switch_cell")

    def test_missing_port_pin(self):
        line = next(line for line in (TEMPLATES / "bootstrap.sch").read_text().splitlines() if "lab=HOLD}" in line
                    and "opin.sym" in line)
        self.edit("bootstrap", line + "\n", "")
        self.refused("bootstrap", r"bootstrap.sch has no port pin for port HOLD of bootstrap")

    def test_missing_template(self):
        (self.templates / "top_switch.sch").unlink()
        self.refused("top_switch", r"no template .*/top_switch.sch$")

    def test_garbled_template(self):
        self.edit("bootstrap", "{name=MB2 ", "{name=MB2 {")
        path = self.templates / "bootstrap.sch"
        path.write_text(path.read_text().rstrip("}\n"))
        self.refused("bootstrap", r"bootstrap.sch is garbled: the brace opened on line \d+ is never closed")

    def test_symbol_out_of_port_order(self):
        path = self.templates / "top_switch.sym"
        lines = path.read_text().splitlines()
        pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
        lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
        path.write_text("\n".join(lines) + "\n")
        self.refused("top_switch", r"top_switch.sym has the pins VCM TOP TOPS VDD VSS, not the ports TOP VCM TOPS")

    def test_part_written_first(self):
        self.refused("top_switch", r"part XB of top_switch needs the sized cell bootstrap in .*; write bootstrap first")

    def test_part_missing_from_the_sheet(self):
        self.refused("top_switch", r"instance XB \(bootstrap.sym\) on line \d+ is neither a device of top_switch nor "
                                   r"a listed part", parts=())

    def test_writing_over_the_template(self):
        ports, devices = SIZES.cells()["bootstrap"]
        with self.assertRaisesRegex(SchematicError, "which holds its template"):
            schematic.write_template("bootstrap", self.templates / "bootstrap.sch", ports, devices, self.templates,
                                     self.kit)
        print("\nswitch sheets: refused to write over a template")


class PartCheckTest(unittest.TestCase):
    """The netlist check with a sub-cell, on edited copies of a top_switch netlist."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        paths = switches.write_schematics(SIZES, cls.folder, kit.find())
        cls.text = paths["top_switch"].read_text()
        cls.ports, cls.devices = SIZES.cells()["top_switch"]
        cls.parts = SIZES.top_switch_parts()

    def refused(self, text, pattern, parts=None):
        with self.assertRaisesRegex(SchematicError, pattern) as caught:
            schematic.check_cell("top_switch", self.ports, self.devices, text, self.parts if parts is None else parts)
        print(f"\nswitch sheets: refused: {caught.exception}")

    def test_part_nets(self):
        self.refused(self.text.replace("XB VCM GT BT TOPS", "XB VCM BT GT TOPS"),
                     "not 'XB VCM GT BT TOPS HOLDT VDD VSS bootstrap'")

    def test_part_cell(self):
        self.refused(self.text.replace("HOLDT VDD VSS bootstrap\n", "HOLDT VDD VSS bootstrap2\n"), "bootstrap2")

    def test_unlisted_part(self):
        self.refused(self.text, "1 elements not in cell top_switch: XB", parts=())

    def test_missing_subcircuit(self):
        self.refused(self.text[:self.text.index("* expanding")], "lacks the subcircuit bootstrap of part XB")

    def test_subcircuit_twice(self):
        bootstrap = self.text[self.text.index(".subckt bootstrap"):]
        self.refused(self.text + bootstrap, "defines subcircuit bootstrap twice")

    def test_stray_subcircuit(self):
        self.refused(self.text + ".subckt spare A\n.ends\n", "defines subcircuit spare, which is neither")

    def test_part_ports(self):
        self.refused(self.text.replace(".subckt bootstrap VIN BOOT BODY S HOLD VDD VSS",
                                       ".subckt bootstrap VIN BOOT BODY S HOLD VDD"), "with 6 ports, but part XB has 7")

    def test_bad_parts(self):
        for parts, pattern in ((["XB"], "is not \\(instance, cell, nets\\)"),
                               ([("B1", "bootstrap", ("A",))], "must begin with X"),
                               ([("XMTOP", "bootstrap", ("A",))], "repeats an instance name"),
                               ([("XB", "top_switch", ("A",))], "is the cell itself"),
                               ([("XB", "boot strap", ("A",))], "not a plain SPICE name")):
            self.refused(self.text, pattern, parts=parts)


class TemplatesCurrentTest(unittest.TestCase):
    def test_generator_output(self):
        print("switch sheets: the committed sheets and symbols are the generator's output")
        loader = importlib.util.spec_from_file_location("draw", TEMPLATES / "draw.py")
        draw = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(draw)
        for make in (draw.switch_cell, draw.bootstrap, draw.top_switch):
            sheet = make()
            text, crossings = sheet.drawing()
            self.assertEqual(text, (TEMPLATES / f"{sheet.cell}.sch").read_text(), sheet.cell)
            self.assertEqual(draw.symbol(sheet.cell), (TEMPLATES / f"{sheet.cell}.sym").read_text(), sheet.cell)
            self.assertEqual(crossings, [], sheet.cell)


if __name__ == "__main__":
    unittest.main()
