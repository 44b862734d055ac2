"""Transistor-level cells drawn for xschem"""

import os
import re
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

from inuvar import kit, schematic
from inuvar.schematic import Device, SchematicError

# Diffusion that the kit's symbols write in the simulation form
DIFFUSION = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
             "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
NAME = "nand_inv"
PORTS = ["A", "B", "Y", "VDD", "VSS", "VBN"]
# An inverter driving one input of a NAND, with the n-channel bodies on VBN rather than a supply
DEVICES = [
    Device.mos("MIP", "pfet", "AN", "A", "VDD", "VDD", 0.84, 0.15, fingers=2),
    Device.mos("MIN", "nfet", "AN", "A", "VSS", "VBN", 0.42, 0.15),
    Device.mos("MNPA", "pfet", "Y", "AN", "VDD", "VDD", 4, 0.15, fingers=4),
    Device.mos("MNPB", "pfet", "Y", "B", "VDD", "VDD", 2, 0.15, mult=2),
    Device.mos("MNNA", "nfet", "Y", "AN", "MID", "VBN", 4, 0.15, fingers=2),
    Device.mos("MNNB", "nfet", "MID", "B", "VSS", "VBN", 4, 0.5, fingers=2),
]


class CellTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        started = time.monotonic()
        cls.path = schematic.write_cell(NAME, PORTS, DEVICES, cls.folder, cls.kit)
        cls.text = cls.path.read_text()
        print(f"\ncell: xschem netlisted {NAME}, {len(DEVICES)} devices, in {time.monotonic() - started:.2f} s")

    def refused(self, text, pattern, ports=PORTS, devices=DEVICES):
        with self.assertRaisesRegex(SchematicError, pattern) as caught:
            schematic.check_cell(NAME, ports, devices, text)
        print(f"\ncell: refused: {caught.exception}")

    def block(self, instance):
        """An instance's lines, continuation joined"""
        match = re.search(rf"^{instance} .*\n(?:\+.*\n)*", self.text, re.M)
        self.assertIsNotNone(match, instance)
        return match[0].replace("\n+ ", " ").replace("  ", " ")

    def edited(self, old, new):
        self.assertIn(old, self.text)
        return self.text.replace(old, new)

    def test_netlist(self):
        self.assertEqual(self.path, self.folder / f"{NAME}.spice")
        self.assertIn(f".subckt {NAME} A B Y VDD VSS VBN\n", self.text)
        self.assertEqual(self.block("XMNNA"), "XMNNA Y AN MID VBN sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 " + DIFFUSION
                         + " mult=1 m=1\n")
        self.assertEqual(self.block("XMIN"), "XMIN AN A VSS VBN sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 " + DIFFUSION
                         + " mult=1 m=1\n")
        self.assertEqual(self.block("XMNPB"), "XMNPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 " + DIFFUSION
                         + " mult=2 m=2\n")
        self.assertFalse((self.folder / f"{NAME}.rejected.spice").exists())

    def test_numbers_not_strings(self):
        text = self.edited(" W=4 nf=2", " W=4.0 nf=2").replace(" W=0.42 ", " W=0.420 ").replace(" L=0.5 ", " L=5e-1 ")
        schematic.check_cell(NAME, PORTS, DEVICES, text)

    def test_label_on_every_pin(self):
        drawn = schematic.cell_drawing(NAME, PORTS, DEVICES).splitlines()
        labels = [line for line in drawn if line.startswith(f"C {{{schematic.LABEL}}}")]
        ports = [line.split("lab=")[1].rstrip("}") for line in drawn if line.startswith(f"C {{{schematic.PORT}}}")]
        placed = [line for line in drawn if line.startswith("C {sky130_fd_pr/")]
        wires = [line for line in drawn if line.startswith("N ")]
        self.assertEqual(len(labels), 4 * len(DEVICES))
        self.assertEqual(len(wires), len(DEVICES))
        self.assertEqual(ports, PORTS)
        self.assertEqual(len(placed), len(DEVICES))
        self.assertIn("name=MNNB L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X", placed[-1])

    def test_missing_device(self):
        self.refused(self.edited("XMNPA ", "*XMNPA "), "lacks 1 of cell nand_inv's devices, XMNPA")

    def test_extra_device(self):
        line = re.search(r"^XMNNB .*\n(?:\+.*\n)*", self.text, re.M)[0]
        self.refused(self.edited(line, line + line.replace("XMNNB", "XMNNC")), "1 elements not in cell")

    def test_repeated_device(self):
        line = re.search(r"^XMNNB .*\n(?:\+.*\n)*", self.text, re.M)[0]
        self.refused(self.edited(line, line + line), "XMNNB twice")

    def test_wrong_net(self):
        self.refused(self.edited("XMNNB MID B VSS VBN", "XMNNB MID B VSS VSS"), "connected XMNNB to MID B VSS VSS")

    def test_wrong_model(self):
        text = self.edited("XMNNB MID B VSS VBN sky130_fd_pr__nfet_01v8", "XMNNB MID B VSS VBN sky130_fd_pr__pfet_01v8")
        self.refused(text, "as sky130_fd_pr__pfet_01v8")

    def test_wrong_width(self):
        self.refused(self.edited(" W=0.42 ", " W=0.43 "), "W=0.43 for XMIN, not 0.42")

    def test_width_just_past(self):
        # Twelve digits carry a part in 1e-9 of 0.42, a part in 1e-10 does not count
        self.refused(self.edited(" W=0.42 ", " W=0.42000000042 "), "W=0.42000000042 for XMIN")
        schematic.check_cell(NAME, PORTS, DEVICES, self.edited(" W=0.42 ", " W=0.420000000042 "))

    def test_wrong_fingers_and_mult(self):
        self.refused(self.edited("MID VBN sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2", "MID VBN sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1"),
                     "nf=1 for XMNNA, not 2")
        self.refused(self.edited("mult=2 m=2", "mult=2 m=1"), "m=1 for XMNPB, not 2")
        self.refused(self.edited("mult=2 m=2", "mult=1 m=2"), "mult=1 for XMNPB, not 2")

    def test_sizes_out_of_order(self):
        self.refused(self.edited("L=0.15 W=0.42 nf=1", "W=0.42 L=0.15 nf=1"), "sizes W L nf ad .* for XMIN")

    def test_swapped_ports(self):
        self.refused(self.edited(f".subckt {NAME} A B Y", f".subckt {NAME} B A Y"), "ports B A Y")
        self.refused(self.text, "ports A B Y VDD VSS VBN, not B A Y", ports=["B", "A", "Y", "VDD", "VSS", "VBN"])

    def test_cut_off(self):
        self.refused("\n".join(self.text.splitlines()[:5]) + "\n", "cut off or garbled")
        self.refused("", "cut off or garbled")

    def test_garbled_line(self):
        self.refused(self.edited(" W=0.42 ", " W=0.4x2 "), "'W=0.4x2' in XMIN")
        self.refused(self.edited(" W=0.42 nf=1", " W=0.42 nf=1 nf=1"), "'nf=1' in XMIN")
        line = re.search(r"^XMIN .*\n(?:\+.*\n)*", self.text, re.M)[0]
        self.refused(self.edited(line, "XMIN AN A VSS\n"), "connected XMIN to AN A VSS, not AN A VSS VBN")

    def test_missing_symbol_in_text(self):
        self.refused(self.text + "* sky130_fd_pr/nfet_01v9.sym IS MISSING !!!!\n", "found no symbol")


class CapacitorCellTest(unittest.TestCase):
    """A cell with a MIM capacitor, as the comparator decouples its bodies."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        cls.devices = [Device.capacitor("CD", "BODY", "VSS", 22, 22),
                       Device.mos("MS", "nfet", "BODY", "G", "TAP", "VSS", 0.42, 0.15)]
        cls.ports = ["BODY", "G", "TAP", "VSS"]
        cls.text = schematic.write_cell("decap", cls.ports, cls.devices, cls.folder, kit.find()).read_text()

    def test_netlist(self):
        line = next(line for line in self.text.splitlines() if line.startswith("XCD "))
        print(f"\ncell: {line}")
        self.assertEqual(line, "XCD BODY VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1")

    def test_copies_differ(self):
        edited = self.text.replace("MF=1 m=1", "MF=2 m=1")
        with self.assertRaisesRegex(SchematicError, "MF=2 for XCD, not 1"):
            schematic.check_cell("decap", self.ports, self.devices, edited)

    def test_size_differs(self):
        edited = self.text.replace("W=22 L=22", "W=22 L=11")
        with self.assertRaisesRegex(SchematicError, "L=11 for XCD, not 22"):
            schematic.check_cell("decap", self.ports, self.devices, edited)


class CellInputTest(unittest.TestCase):
    def test_unknown_kind(self):
        with self.assertRaisesRegex(SchematicError, "no cell symbol for kind 'inductor'"):
            Device("LB", "inductor", ("P", "M"), 2, 2)

    def test_capacitor(self):
        capacitor = Device.capacitor("CD", "BODYP", "VSS", 22, 22)
        self.assertEqual((capacitor.net("c0"), capacitor.net("c1")), ("BODYP", "VSS"))
        with self.assertRaisesRegex(SchematicError, "mim symbol takes no fingers"):
            Device("CD", "mim", ("BODYP", "VSS"), 22, 22, fingers=2)
        with self.assertRaisesRegex(SchematicError, "mim takes 2 nets"):
            Device("CD", "mim", ("BODYP", "VSS", "VDD"), 22, 22)

    def test_resistor(self):
        resistor = Device.resistor("RB", "P", "M", "VSS", 0.35, 10)
        self.assertEqual((resistor.net("M"), resistor.net("P"), resistor.net("B")), ("P", "M", "VSS"))
        with self.assertRaisesRegex(SchematicError, "res symbol takes no fingers"):
            Device("RB", "res", ("P", "M", "VSS"), 0.35, 10, fingers=2)

    def test_pins(self):
        with self.assertRaisesRegex(SchematicError, "nfet takes 4 nets"):
            Device("MN", "nfet", ("D", "G", "S"), 1, 0.15)
        self.assertEqual(DEVICES[1].net("B"), "VBN")
        self.assertEqual(DEVICES[0].net("D"), "AN")

    def test_bus_net(self):
        # xschem would read a[1:0] as a bus of two nets
        with self.assertRaisesRegex(SchematicError, "not a plain SPICE name"):
            Device.mos("MN", "nfet", "a[1:0]", "G", "S", "B", 1, 0.15)

    def test_sizes(self):
        for fields in ({"w_um": 0}, {"l_um": -0.15}, {"w_um": float("nan")}, {"fingers": 0}, {"mult": 1.5}):
            arguments = {"w_um": 1, "l_um": 0.15} | fields
            with self.assertRaises(SchematicError, msg=str(fields)):
                Device.mos("MN", "nfet", "D", "G", "S", "B", **arguments)

    def test_repeated_names(self):
        twin = Device.mos("min", "nfet", "AN", "A", "VSS", "VBN", 0.42, 0.15)
        with self.assertRaisesRegex(SchematicError, "device 'min' repeats 'MIN'"):
            schematic.cell_drawing(NAME, PORTS, DEVICES + [twin])
        with self.assertRaisesRegex(SchematicError, "port 'a' repeats 'A'"):
            schematic.cell_drawing(NAME, PORTS + ["a"], DEVICES)
        stray = Device.mos("MX", "nfet", "vbn", "A", "VSS", "VBN", 0.42, 0.15)
        with self.assertRaisesRegex(SchematicError, "nets 'VBN' and 'vbn' differ only in case"):
            schematic.cell_drawing(NAME, PORTS, DEVICES + [stray])

    def test_no_devices(self):
        with self.assertRaisesRegex(SchematicError, "holds no device"):
            schematic.cell_drawing(NAME, PORTS, [])


class CellXschemTest(unittest.TestCase):
    """Runs of write_cell that fail, one of them with xschem itself."""

    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def test_missing_symbol(self):
        # Set a symbol that the kit lacks, which xschem logs as not found before it exits with an error
        nfet = schematic.CELL_SYMBOLS["nfet"]
        missing = schematic.Symbol("sky130_fd_pr/nfet_01v9.sym", nfet.pins, nfet.attributes, nfet.line)
        with mock.patch.dict(schematic.CELL_SYMBOLS, {"nfet": missing}):
            with self.assertRaisesRegex(SchematicError, "not found|no symbol") as caught:
                schematic.write_cell(NAME, PORTS, DEVICES, self.folder, kit.find())
        print(f"\ncell: xschem without the nfet symbol: {caught.exception}")
        self.assertIn("nfet_01v9.sym", str(caught.exception))
        self.assertFalse((self.folder / f"{NAME}.spice").exists())
        self.assertTrue((self.folder / f"{NAME}.rejected.spice").exists())

    def test_rejected_netlist(self):
        # A stand-in xschem writes a netlist that lacks a device, which must end up moved aside
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        script = bin_folder / "xschem"
        script.write_text("#!/bin/sh\n"
                          "while [ $# -gt 0 ]; do\n"
                          "  case $1 in -o) dir=$2; shift;; -N) name=$2; shift;; esac; shift\n"
                          "done\n"
                          f'printf ".subckt {NAME} {" ".join(PORTS)}\\n.ends\\n" > "$dir/$name"\n')
        script.chmod(0o755)
        with mock.patch.dict(os.environ, {"PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}"}):
            with self.assertRaisesRegex(SchematicError, "lacks 6 of cell nand_inv's devices, XMIP first.*rejected"):
                schematic.write_cell(NAME, PORTS, DEVICES, self.folder, kit.find())
        self.assertFalse((self.folder / f"{NAME}.spice").exists())
        self.assertIn(f".subckt {NAME} A B", (self.folder / f"{NAME}.rejected.spice").read_text())
        print(f"\ncell: the stand-in's netlist was moved to {NAME}.rejected.spice")


if __name__ == "__main__":
    unittest.main()
