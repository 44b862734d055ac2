"""gm/ID tables against single devices"""

import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from inuvar import gmid, kit, ngspice

CASES = Path(__file__).parent / "cases" / "gmid"
TOLERANCE = 0.02
GATE_STEP = 0.005
DRAIN_STEP = 0.02
RANDOM_POINTS = 24
RANDOM_SEED = 1


def direct_deck(the_kit, device, corner, points):
    """Single devices at the points, biased as in a circuit, with gate and drain steps for central differences.

    The nfet source sits VSB above a grounded body, the pfet source at the supply with its body VBS above it.
    The models come from the kit's continuous files as the benches include them (kit.library), not from the
    combined library, whose legacy models hold neither device and take 5 s of every ngspice start.
    """
    lines = [f"* {device} operating points at {corner.name}", *kit.library(the_kit, corner), f".temp {corner.temp:g}",
             ".option reltol=1e-7 abstol=1e-16 vntol=1e-9"]
    model = the_kit.devices[device]
    names = []
    for number, (length, vgs, vds, vsb) in enumerate(points):
        steps = {"base": (0, 0), "gate_up": (GATE_STEP, 0), "gate_down": (-GATE_STEP, 0),
                 "drain_up": (0, DRAIN_STEP), "drain_down": (0, -DRAIN_STEP)}
        for step, (gate, drain) in steps.items():
            name = f"{step}{number}"
            if device == "nfet":
                source, body = vsb, 0.0
                lines += [f"Vs{name} s{name} 0 {source!r}", f"Vg{name} g{name} 0 {source + vgs + gate!r}",
                          f"Vd{name} d{name} 0 {source + vds + drain!r}", f"Vi{name} d{name} m{name} 0"]
            else:
                source = corner.vdd
                lines += [f"Vs{name} s{name} 0 {source!r}", f"Vg{name} g{name} 0 {source - vgs - gate!r}",
                          f"Vd{name} d{name} 0 {source - vds - drain!r}", f"Vi{name} m{name} d{name} 0"]
                body = source + vsb
            lines += [f"Vb{name} b{name} 0 {body!r}",
                      f"xm{name} m{name} g{name} s{name} b{name} {model} W=1 L={length!r} nf=1 "
                      "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29"]
            names.append(name)
    lines += [".control", "op", *(f"print i(vi{name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct(result, number):
    """ID, gm and gds of one point from its five currents."""
    current = {step: result.need(f"i(vi{step}{number})")[0]
               for step in ("base", "gate_up", "gate_down", "drain_up", "drain_down")}
    return (current["base"],
            (current["gate_up"] - current["gate_down"]) / (2 * GATE_STEP),
            (current["drain_up"] - current["drain_down"]) / (2 * DRAIN_STEP))


def random_points(table, corner):
    """Points off the grid in every axis, with the gate no more than 0.1 V below threshold."""
    generator = np.random.default_rng(RANDOM_SEED)
    points = []
    for _ in range(RANDOM_POINTS):
        length = float(np.exp(generator.uniform(np.log(0.15), np.log(1.0))))
        vds = float(generator.uniform(0.1, corner.vdd))
        vsb = float(generator.uniform(0.0, table.axes["vsb"][-1]))
        threshold = table.value("vth", length, corner.vdd / 2, vds, vsb)
        points.append((length, float(generator.uniform(threshold - 0.1, corner.vdd)), vds, vsb))
    return points


class DeviceTest:
    """One device at one corner: its sweep, and direct points on the grid and between grid points."""

    device = None
    corner_name = None
    # Axes of the sweep, each a subset of the sizer's that keeps every grid neighbour of the points
    lengths_um = None
    source_body_v = None

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.folder = tempfile.TemporaryDirectory()
        cls.corner = kit.corner(cls.corner_name)
        started = time.monotonic()
        lengths = cls.lengths_um or gmid.LENGTHS_UM[cls.device]
        bodies = cls.source_body_v or gmid.SOURCE_BODY_V[cls.device]
        print(f"\ngmid: sweeping {cls.device} at {cls.corner.name}, {len(lengths)} lengths and {len(bodies)} body "
              "biases")
        with mock.patch.dict(gmid.LENGTHS_UM, {cls.device: lengths}), \
                mock.patch.dict(gmid.SOURCE_BODY_V, {cls.device: bodies}):
            cls.table = gmid.sweep(cls.kit, cls.device, cls.corner, cls.folder.name)
        print(f"gmid: {cls.table.path.name} in {time.monotonic() - started:.1f} s")
        started = time.monotonic()
        cls.points = cls.choose_points(cls.table)
        cls.random = random_points(cls.table, cls.corner)
        cls.result = ngspice.run(direct_deck(cls.kit, cls.device, cls.corner, cls.points + cls.random),
                                 Path(cls.folder.name) / "direct")
        print(f"gmid: {len(cls.points) + len(cls.random)} direct points in {time.monotonic() - started:.1f} s")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def errors(self, number, point):
        """Table over direct, less one, for ID, gm and gds."""
        table = [self.table.value(name, *point) for name in ("id_w", "gm_w", "gds_w")]
        return [looked_up / simulated - 1 for looked_up, simulated in zip(table, direct(self.result, number))]

    def compare(self, number):
        length, vgs, vds, vsb = self.points[number]
        for name, error in zip(("ID", "gm", "gds"), self.errors(number, self.points[number])):
            print(f"gmid: {self.device} {self.corner.name} L {length:g} VGS {vgs:.4f} VDS {vds:.4f} VSB {vsb:g}: "
                  f"{name} {error * 100:+.2f} % from direct")
            self.assertLess(abs(error), TOLERANCE, f"{name} at point {number}")

    def test_on_grid(self):
        self.compare(0)

    def test_between_grid_points(self):
        self.compare(1)

    def test_strong_inversion(self):
        self.compare(2)

    def test_below_bin_edge(self):
        self.compare(3)

    def test_random_points(self):
        # Most, not all, random points hold the tolerance, since the threshold bends within each L bin
        first = len(self.points)
        found = np.abs([self.errors(first + number, point) for number, point in enumerate(self.random)])
        for column, name in enumerate(("ID", "gm", "gds")):
            errors = found[:, column]
            within = np.mean(errors < TOLERANCE)
            print(f"gmid: {self.device} {self.corner.name} {len(errors)} random points, {name}: median "
                  f"{np.median(errors) * 100:.2f} %, worst {errors.max() * 100:.2f} %, {within * 100:.0f} % within "
                  f"{TOLERANCE * 100:g} %")
            self.assertLess(np.median(errors), TOLERANCE / 2, name)
            self.assertGreaterEqual(within, 0.8, name)

    def test_metadata(self):
        self.assertEqual((self.table.device, self.table.corner, self.table.process),
                         (self.device, self.corner.name, self.corner.process))
        self.assertEqual((self.table.vdd, self.table.temp, self.table.width_um), (self.corner.vdd, self.corner.temp, 1.0))
        self.assertAlmostEqual(self.table.axes["vgs"][-1], self.corner.vdd)
        self.assertAlmostEqual(self.table.axes["vds"][-1], self.corner.vdd)

    def test_stored_table(self):
        stored = gmid.Table.load(self.table.path)
        for quantity in gmid.QUANTITIES:
            self.assertEqual(stored.value(quantity, 0.42, 0.8, 0.9, 0.1), self.table.value(quantity, 0.42, 0.8, 0.9, 0.1))

    def test_each_axis_refused_just_outside(self):
        axes = self.table.axes
        inside = {"l": 0.5, "vgs": 0.8, "vds": 0.8, "vsb": 0.1}
        for axis, name in (("l", "L"), ("vgs", "VGS"), ("vds", "VDS"), ("vsb", "VSB")):
            for outside in (axes[axis][0] - 1e-3, axes[axis][-1] + 1e-3):
                point = dict(inside, **{axis: outside})
                message = f"^{name} = {outside:g} .* spans {axes[axis][0]:g} to {axes[axis][-1]:g}"
                with self.subTest(axis=axis, value=outside), self.assertRaisesRegex(gmid.GmidError, message):
                    self.table.value("id_w", **point)

    def test_length_just_inside(self):
        for length, grid_length in ((0.1501, 0.15), (0.99999, 1.0)):
            near = self.table.value("id_w", length, 0.9, 0.9, 0.0)
            self.assertAlmostEqual(near / self.table.value("id_w", grid_length, 0.9, 0.9, 0.0), 1, delta=0.01)

    def test_grid_ends_accepted(self):
        vdd = self.corner.vdd
        self.assertGreater(self.table.value("id_w", 0.15, vdd, vdd, self.table.axes["vsb"][-1]), 0)
        self.assertGreater(self.table.value("id_w", 1.0, 0.0, self.table.axes["vds"][0], 0.0), 0)

    def test_vgs_for_round_trip(self):
        for gm_id in (6.0, 10.0, 15.0):
            for length in (0.15, 0.42):
                vgs = self.table.vgs_for(gm_id, length, 0.9, 0.2)
                print(f"gmid: {self.device} {self.corner.name} gm/ID {gm_id:g}/V at L {length:g} um: VGS {vgs:.4f} V")
                self.assertAlmostEqual(self.table.value("gm_id", length, vgs, 0.9, 0.2), gm_id, places=9)
                # Above the peak, so a higher gate gives a lower gm/ID
                self.assertLess(self.table.value("gm_id", length, vgs + 0.01, 0.9, 0.2), gm_id)

    def test_vgs_for_out_of_reach(self):
        for gm_id in (60.0, 1.0):
            with self.assertRaisesRegex(gmid.GmidError, f"gm/ID = {gm_id:g}/V is out of reach"):
                self.table.vgs_for(gm_id, 0.5, 0.9, 0.2)

    def test_unknown_quantity(self):
        with self.assertRaisesRegex(gmid.GmidError, "no quantity 'gain'"):
            self.table.value("gain", 0.5, 0.9, 0.9)

    def test_threshold_report(self):
        report = gmid.threshold_report({(self.device, self.corner.name): self.table})
        print(report)
        row = next(line for line in report.splitlines() if line.startswith(f"| {self.corner.name} |"))
        half = self.corner.vdd / 2
        self.assertIn(f"{self.table.value('vth', 0.15, half, half):.3f}", row)
        self.assertIn("not swept", row)


class NfetTest(DeviceTest, unittest.TestCase):
    device = "nfet"
    corner_name = "tt"
    # Sweep the sizer's lengths up to 1 um and its body biases from -0.1 V, 120 devices instead of 210, which hold
    # every point below with the grid neighbours that the full table gives it
    lengths_um = tuple(length for length in gmid.LENGTHS_UM["nfet"] if length <= 1.0)
    source_body_v = tuple(bias for bias in gmid.SOURCE_BODY_V["nfet"] if bias >= -0.1)

    @staticmethod
    def choose_points(table):
        vds = table.axes["vds"]
        return [(0.5, 0.7, float(vds[18]), 0.2), (0.42, 0.7125, 0.925, 0.15), (0.15, 1.2, 0.9, 0.0), (0.178, 0.7, 0.9, 0.2),
                (0.5, 0.875, 1.53, -0.075)]

    def test_forward_body(self):
        # The input pair's body sits above its source during integration
        self.compare(4)


class PfetTest(DeviceTest, unittest.TestCase):
    device = "pfet"
    corner_name = "ss_cold"

    @staticmethod
    def choose_points(table):
        vgs, vds = table.axes["vgs"], table.axes["vds"]
        return [(0.5, float(vgs[40]), float(vds[16]), 0.2),
                (0.3, float(vgs[40] + vgs[41]) / 2, float(vds[16] + vds[17]) / 2, 0.05),
                (0.15, float(vgs[60]), float(vds[16]), 0.0),
                (0.245, float(vgs[40]), float(vds[16]), 0.0)]


class FileTest(unittest.TestCase):
    """Broken table files fail. The good file is a small table of constant values written here."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.good = Path(cls.folder.name) / "good.npz"
        axes = {"axis_l": np.array([0.15, 0.5]), "axis_vsb": np.array([0.0, 0.2]),
                "axis_vds": np.array([0.05, 0.9, 1.8]), "axis_vgs": np.linspace(0, 1.8, 5)}
        shape = (2, 2, 3, 5)
        columns = {name: np.full(shape, 1e-6) for name in gmid.QUANTITIES}
        meta = {"generator": gmid.GENERATOR, "format": gmid.FORMAT, "kit": "sky130A", "device": "nfet",
                "model": "sky130_fd_pr__nfet_01v8", "corner": "tt", "process": "tt", "vdd": 1.8, "temp": 27,
                "width_um": 1.0, "instance": "xm"}
        cls.arrays = {**axes, **columns, **{name: np.array(value) for name, value in meta.items()}}
        np.savez_compressed(cls.good, **cls.arrays)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write(self, name, **changes):
        path = Path(self.folder.name) / name
        arrays = {key: value for key, value in dict(self.arrays, **changes).items() if value is not None}
        np.savez_compressed(path, **arrays)
        return path

    def refused(self, path, words):
        print(f"gmid: loading {path.name}")
        with self.assertRaisesRegex(gmid.GmidError, words):
            gmid.Table.load(path)

    def test_good(self):
        self.assertAlmostEqual(gmid.Table.load(self.good).value("id_w", 0.3, 0.9, 0.9, 0.1), 1e-6)

    def test_missing(self):
        self.refused(Path(self.folder.name) / "absent.npz", "no gm/ID table at")

    def test_garbled(self):
        self.refused(CASES / "garbled.npz", "not a readable gm/ID table")

    def test_truncated(self):
        path = Path(self.folder.name) / "truncated.npz"
        data = self.good.read_bytes()
        path.write_bytes(data[:len(data) // 2])
        self.refused(path, "not a readable gm/ID table")

    def test_missing_quantity(self):
        self.refused(self.write("no_gm.npz", gm_w=None), "lacks gm_w")

    def test_wrong_shape(self):
        self.refused(self.write("short.npz", id_w=np.full((2, 2, 3, 4), 1e-6)), "id_w has shape")

    def test_not_finite(self):
        values = np.full((2, 2, 3, 5), 1e-6)
        values[1, 1, 2, 4] = np.nan
        self.refused(self.write("nan.npz", gm_w=values), "gm_w is not finite")

    def test_not_positive(self):
        values = np.full((2, 2, 3, 5), 1e-6)
        values[0, 0, 0, 0] = 0.0
        self.refused(self.write("zero.npz", id_w=values), "id_w is not positive")

    def test_falling_axis(self):
        self.refused(self.write("falling.npz", axis_vds=np.array([0.05, 1.8, 0.9])), "VDS axis is not a rising list")

    def test_foreign_generator(self):
        self.refused(self.write("foreign.npz", generator=np.array("elsewhere")), "not written by inuvar.gmid")


class RawTest(unittest.TestCase):
    HEADER = ("Title: * raw\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\tv(g)\tvoltage\n\t1\ti(vid0_0)\tcurrent\nBinary:\n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def raw(self, body):
        path = Path(self.folder.name) / "sweep.raw"
        path.write_bytes(self.HEADER.encode() + body)
        return path

    def test_good(self):
        vectors = gmid.read_raw(self.raw(np.arange(6, dtype="<f8").tobytes()))
        self.assertEqual(list(vectors["i(vid0_0)"]), [1.0, 3.0, 5.0])

    def test_truncated(self):
        with self.assertRaisesRegex(gmid.GmidError, "bytes of data"):
            gmid.read_raw(self.raw(np.arange(5, dtype="<f8").tobytes()))

    def test_not_raw(self):
        path = Path(self.folder.name) / "text.raw"
        path.write_text("Title: nothing\n")
        with self.assertRaisesRegex(gmid.GmidError, "not an ngspice binary raw file"):
            gmid.read_raw(path)

    def test_missing(self):
        with self.assertRaisesRegex(gmid.GmidError, "cannot read"):
            gmid.read_raw(Path(self.folder.name) / "absent.raw")


class SeriesTest(unittest.TestCase):
    """Diffusion resistors fitted from the drops across them."""

    current = np.linspace(1e-6, 1e-4, 50)

    def drops(self, stray=0.0):
        gate = self.current * 150.0
        gate[0] += stray
        return gate, self.current * 310.0

    def limit(self):
        return gmid.SERIES_SPREAD_V + gmid.SERIES_SPREAD * 310.0 * self.current[-1]

    def test_exact(self):
        source, drain = gmid.series_resistance(*self.drops(), self.current, "exact")
        self.assertAlmostEqual(source, 150.0, places=6)
        self.assertAlmostEqual(drain, 160.0, places=6)

    def test_stray_just_inside(self):
        gmid.series_resistance(*self.drops(0.99 * self.limit()), self.current, "inside")

    def test_stray_just_past(self):
        with self.assertRaisesRegex(gmid.GmidError, "past: the series resistance is not a constant"):
            gmid.series_resistance(*self.drops(1.01 * self.limit()), self.current, "past")

    def test_negative(self):
        gate, drain = self.drops()
        with self.assertRaisesRegex(gmid.GmidError, "Rd -"):
            gmid.series_resistance(gate, drain * 0.4, self.current, "negative")


class LibraryTest(unittest.TestCase):
    def test_fet_lines(self):
        lines = gmid.fet_library(kit.find(), "ss")
        print(f"gmid: {len(lines)} lines kept from section ss")
        self.assertIn(".param corner_factor=1", lines)
        self.assertTrue(any(line.endswith('continuous/parameters_fet_ss.spice"') for line in lines))
        self.assertFalse(any("corners/" in line for line in lines))

    def test_unknown_section(self):
        with self.assertRaisesRegex(gmid.GmidError, "no section 'nosection'"):
            gmid.fet_library(kit.find(), "nosection")


if __name__ == "__main__":
    unittest.main()
