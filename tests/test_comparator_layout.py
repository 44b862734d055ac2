"""Comparator layout: row plan, routing and the half-width fault"""

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import comparator as layout  # noqa: E402

NETLIST = ROOT / "build" / "sar10" / "comparator.spice"
CELLS = ROOT / "build" / "gds" / "comparator"
GDS = ROOT / "build" / "gds" / "comparator.gds"
PATCH = ROOT / "tests" / "faults" / "comparator_half_width.patch"
# Netgen's tolerance on a device's size after parallel devices are merged
LVS_TOLERANCE = 0.01


def needs_build(*paths):
    for path in paths:
        if not path.exists():
            raise AssertionError(f"no {path}; run make first")


def drawn_widths(module, netlist):
    _, devices = module.read_netlist(netlist)
    widths = {}
    for _, _, groups in module.expand(module.plan_rows(devices), devices):
        for _, pieces in groups:
            for piece in pieces:
                if not piece.label.startswith("dummy"):
                    widths[piece.device.name] = widths.get(piece.device.name, 0.0) + piece.width
    return devices, widths


class PlanTest(unittest.TestCase):
    """The row plan against the sized netlist."""

    @classmethod
    def setUpClass(cls):
        needs_build(NETLIST)
        cls.text = NETLIST.read_text()

    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "comparator.spice"
        path.write_text(text)
        return path

    def test_every_device_drawn_at_its_width(self):
        devices, widths = drawn_widths(layout, NETLIST)
        print(f"\ncomparator layout: {len(devices)} devices of the netlist in the row plan")
        self.assertEqual(set(widths), set(devices))
        for name, device in devices.items():
            self.assertAlmostEqual(widths.get(name, 0.0), device.width, places=9, msg=name)

    def test_input_pair_in_halves_with_dummies(self):
        _, devices = layout.read_netlist(NETLIST)
        rows = {name: groups for name, _, groups in layout.expand(layout.plan_rows(devices), devices)}
        labels = [[piece.label for piece in pieces] for _, pieces in rows["pair"]]
        bodies = [body for body, _ in rows["pair"]]
        self.assertEqual(bodies, ["VDD", "VSS", "BODYP", "BODYN", "BODYP", "VSS", "VDD"])
        self.assertEqual(labels[2][1], "XMIP.0")
        self.assertEqual(labels[3], ["XMIN.0", "XMIN.1"])
        self.assertEqual(labels[4][0], "XMIP.1")
        self.assertTrue(labels[2][0].startswith("dummy") and labels[4][1].startswith("dummy"))

    def test_device_left_out_of_the_plan(self):
        text = self.text.replace(".ends", "XMEXTRA VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1\n.ends")
        with self.assertRaisesRegex(SystemExit, "leaves out XMEXTRA"):
            drawn_widths(layout, self.write(text))

    def test_device_the_plan_names_is_missing(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("XMT "))
        with self.assertRaisesRegex(SystemExit, "names XMT"):
            drawn_widths(layout, self.write(text))

    def test_body_on_the_wrong_well(self):
        text = re.sub(r"^XMIP P INP T BODYP", "XMIP P INP T VSS", self.text, flags=re.M)
        self.assertNotEqual(text, self.text)
        with self.assertRaisesRegex(SystemExit, "XMIP.0 has its body on VSS"):
            drawn_widths(layout, self.write(text))

    def test_garbled_netlists(self):
        cases = {
            "no comparator subcircuit": self.text.replace(".subckt", "*subckt"),
            "has no W or L": re.sub(r"^(XMT .*?) W=5", r"\1", self.text, flags=re.M),
            "multiplier": re.sub(r"^(XMT .*)$", r"\1 m=2", self.text, count=1, flags=re.M),
            "has no kit model": re.sub(r"^(XMT .*?) sky130_fd_pr__nfet_01v8", r"\1 nmos", self.text, flags=re.M),
        }
        for message, text in cases.items():
            with self.subTest(message), self.assertRaisesRegex(SystemExit, message):
                drawn_widths(layout, self.write(text))
        with self.assertRaises(SystemExit):
            layout.read_netlist(self.write(""))

    def test_resistor_width_without_a_cell(self):
        text = re.sub(r"^(XRB .*?) W=1.41", r"\1 W=1.0", self.text, flags=re.M)
        _, devices = layout.read_netlist(self.write(text))
        with self.assertRaisesRegex(SystemExit, "which no res_xhigh_po cell has"):
            devices["XRB"].generator


class TrackTest(unittest.TestCase):
    """Track packing in a channel."""

    def test_constraint_beats_left_edge_in_both_orders(self):
        for first, second in (("A", "B"), ("B", "A")):
            spans = {first: (0.0, 5.0), second: (1.0, 6.0)}
            tracks = layout.assign_tracks(spans, {}, {first: {second}})
            order = [track["nets"][0] for track in tracks]
            self.assertEqual(order, [second, first])

    def test_disjoint_nets_share_a_track(self):
        tracks = layout.assign_tracks({"A": (0.0, 1.0), "B": (2.0, 3.0)}, {}, {})
        self.assertEqual(len(tracks), 1)
        tracks = layout.assign_tracks({"A": (0.0, 1.0), "B": (1.5, 3.0)}, {}, {})
        self.assertEqual(len(tracks), 2)

    def test_cycle_is_returned(self):
        stuck = layout.assign_tracks({"A": (0.0, 1.0), "B": (0.0, 1.0), "C": (5.0, 6.0)}, {},
                                     {"A": {"B"}, "B": {"A"}})
        self.assertEqual(stuck, {"A", "B"})

    def test_mirrored_pairs_between_shields(self):
        trunks = {"VSS": (-30.0, 1.6)}
        spans = {"X": (-10.0, 4.0), "Y": (-6.0, 10.0), "P": (-8.0, -2.0), "Q": (2.0, 8.0), "T": (-1.0, 1.0)}
        tracks = layout.assign_symmetric(dict(spans), {"X": "Y", "Y": "X", "P": "Q", "Q": "P"}, trunks)
        names = [("shield" if track.get("shield") else "+".join(track["nets"])) for track in tracks]
        self.assertEqual(names, ["T", "shield", "P+Q", "shield", "X", "Y", "shield"])
        x, y = tracks[4]["spans"][0], tracks[5]["spans"][0]
        # X reaches as far right as Y's mirror does, and Y is X's mirror
        self.assertEqual(x, (-10.0, 6.0))
        self.assertEqual(y, (-x[1], -x[0]))


class LayoutTest(unittest.TestCase):
    """The built cell."""

    @classmethod
    def setUpClass(cls):
        needs_build(GDS, NETLIST)
        cls.layout = db.Layout()
        cls.layout.read(str(GDS))
        cls.top = cls.layout.top_cell()

    def test_every_port_labelled_on_metal(self):
        ports, _ = layout.read_netlist(NETLIST)
        found = {}
        for metal, label in layout.LABELS.items():
            index = self.layout.find_layer(*label)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found[shape.text_string] = metal
        print(f"\ncomparator layout: {len(found)} port labels in {self.top.name}")
        self.assertEqual(sorted(found), sorted(ports))

    def test_input_pair_common_centroid(self):
        centres = {"XMIP": [], "XMIN": []}
        names = {}
        _, devices = layout.read_netlist(NETLIST)
        laid = layout.expand(layout.plan_rows(devices), devices)
        geometries = {}
        for _, kind, groups in laid:
            for _, pieces in groups:
                for piece in pieces:
                    if piece.cell not in geometries:
                        source = db.Layout()
                        source.read(str(CELLS / f"{piece.cell}.gds"))
                        geometries[piece.cell] = layout.Geometry.read(source, source.top_cell(), piece.device.kind)
        rows = layout.place(laid, geometries)
        pair = next(row for row in rows if row["name"] == "pair")
        for piece, origin, _ in pair["placed"]:
            name = piece.device.name if not piece.label.startswith("dummy") else None
            if name in centres:
                centres[name].append(origin - pair["width"] / 2)
            names[piece.label] = origin - pair["width"] / 2
        mean = {name: sum(values) / len(values) for name, values in centres.items()}
        print(f"\ncomparator layout: centroids of XMIP {mean['XMIP']:+.3f} um and XMIN {mean['XMIN']:+.3f} um")
        self.assertAlmostEqual(mean["XMIP"], 0.0, places=6)
        self.assertAlmostEqual(mean["XMIN"], 0.0, places=6)
        self.assertAlmostEqual(names["XMIP.0"], -names["XMIP.1"], places=6)


class HalfWidthFaultTest(unittest.TestCase):
    """The planted fault that draws XMIP at half its width."""

    @classmethod
    def setUpClass(cls):
        needs_build(NETLIST)
        cls.folder = Path(tempfile.mkdtemp())
        shutil.copytree(ROOT / "layout", cls.folder / "layout")
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(cls.folder), "-i", str(PATCH)], check=True)
        spec = importlib.util.spec_from_file_location("patched_comparator", cls.folder / "layout" / "comparator.py")
        cls.patched = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.patched)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_patch_says_it_is_a_test_bug(self):
        self.assertTrue(PATCH.read_text().startswith("Deliberate test bug"))

    def test_size_error_above_lvs_tolerance(self):
        # Hand calculation: two halves of 1 um merge to 2 um against the schematic's 4 um, a 50 % size error,
        # fifty times the 1 % that LVS allows
        devices, widths = drawn_widths(self.patched, NETLIST)
        error = 1 - widths["XMIP"] / devices["XMIP"].width
        print(f"\ncomparator layout: the fault draws XMIP {widths['XMIP']:g} um wide, a {error * 100:.0f} % size error")
        self.assertAlmostEqual(devices["XMIP"].width, 4.0)
        self.assertAlmostEqual(error, 0.5)
        self.assertGreater(error, LVS_TOLERANCE)
        _, clean = drawn_widths(layout, NETLIST)
        self.assertAlmostEqual(clean["XMIP"], 4.0)
        self.assertAlmostEqual(widths["XMIN"], clean["XMIN"])


if __name__ == "__main__":
    unittest.main()
