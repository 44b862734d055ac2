"""Switch sizer tests"""

import json
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from inuvar import cdac, gmid, kit, ngspice, spec as specs, switches

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sar10" / "gmid"


def load_tables():
    found = {}
    for device in gmid.DEVICE_KEYS:
        for corner in kit.CORNERS:
            found[(device, corner.name)] = gmid.Table.load(TABLES / f"{device}_{corner.name}.npz")
    return found


class Sizing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("switches: loading the gm/ID tables that make wrote", flush=True)
        cls.kit = kit.find()
        cls.spec = specs.load(ROOT / "specs" / "sar10.yaml")
        cls.tables = load_tables()
        cls.plan = cdac.plan(10, kit.MIM_MIN_UM)
        cls.sizes = switches.size(cls.kit, cls.spec, cls.tables, cls.plan)
        cls.corner = kit.corner(switches.SIZING_CORNER)

    def budget(self):
        limits = switches.tau_limits(10)
        return {path: value * switches.DESIGN_SHARE for path, value in limits.items()}

    def test_input_switch_is_the_narrowest_that_meets_its_share(self):
        print("switches: input switch against its share of the time constant")
        load = switches.loads(self.kit, self.plan, self.corner)
        budget = self.budget()["input"]
        top = switches.on_resistance_um(self.tables, "nfet", self.corner, switches.BOOST * self.corner.vdd)
        left = budget - top / self.sizes.top_w * load["top_ff"] * 1e-6
        tau = top / self.sizes.input_w * load["group_ff"] * 1e-6
        self.assertLessEqual(tau, left)
        if self.sizes.input_w > switches.MIN_W_UM:
            narrower = self.sizes.input_w - switches.WIDTH_STEP_UM
            self.assertGreater(top / narrower * load["group_ff"] * 1e-6, left)

    def test_top_switch_just_narrower_misses(self):
        print("switches: top-plate switch one step narrower misses its share")
        load = switches.loads(self.kit, self.plan, self.corner)
        share = self.budget()["input"] * switches.TOP_SHARE
        resistance = switches.on_resistance_um(self.tables, "nfet", self.corner, switches.BOOST * self.corner.vdd)
        self.assertLessEqual(resistance / self.sizes.top_w * load["top_ff"] * 1e-6, share)
        narrower = self.sizes.top_w - switches.WIDTH_STEP_UM
        self.assertGreater(resistance / narrower * load["top_ff"] * 1e-6, share)

    def test_every_corner_meets_the_timing(self):
        print("switches: predicted time constants at every corner")
        predictions = switches.predict(self.kit, self.spec, self.tables, self.plan, self.sizes)
        switches.check(predictions, 10)
        limits = switches.tau_limits(10)
        for each in predictions:
            self.assertLess(each.input_tau_ns, limits["input"])
            self.assertLess(each.dac_settle_ns, switches.SETTLE_NS["dac"])
            self.assertGreater(each.boost, 0.85)

    def test_unreachable_load_names_the_path_and_corner(self):
        print("switches: a top plate that no width can drive stops the sizer")
        wiring = dict(switches.ARRAY_WIRING_FF, top=1e7)
        with mock.patch.dict(switches.ARRAY_WIRING_FF, wiring):
            with self.assertRaisesRegex(switches.SwitchError, r"top-plate switch to VCM needs .* at ss_cold"):
                switches.size(self.kit, self.spec, self.tables, self.plan)

    def test_control_inputs_within_the_limit(self):
        print("switches: control inputs load their drivers with at most 10 fF")
        controls = switches.control_loads_ff(self.tables, self.corner, self.sizes)
        self.assertEqual(set(controls), {"switch_cell.D", "switch_cell.HOLD", "bootstrap.S"})
        switches.check_controls(controls)

    def test_cells_list_each_device_once(self):
        print("switches: the three cells' devices")
        for name, (ports, devices) in self.sizes.cells().items():
            names = [device.name for device in devices]
            self.assertEqual(len(names), len(set(names)), name)
            self.assertEqual(tuple(ports), switches.CELL_PORTS[name])
        self.assertTrue(all(name in [device.name for device in self.sizes.cells()[cell][1]]
                            for cell, found in switches.SWITCH_DEVICES.items() for name in found))


class Limits(unittest.TestCase):
    def prediction(self, **changed):
        values = dict(corner="ss_cold", unit_ff=11.2, group_ff=1000, dac_ff=990, top_ff=13000, gate_ff=60,
                      boost=0.9, input_ohm=2000, top_ohm=100, reference_ohm=1500, ground_ohm=1500,
                      input_tau_ns=4.0, dac_tau_ns=1.5, pace_tau_ns=9, input_settle_ns=33, dac_step_63_ns=4,
                      dac_settle_ns=15)
        values.update(changed)
        return switches.Prediction(**values)

    def test_time_constant_just_past_the_limit(self):
        print("switches: a time constant just past each limit stops the check")
        limits = switches.tau_limits(10)
        switches.check([self.prediction(input_tau_ns=limits["input"], dac_tau_ns=limits["dac"])], 10)
        with self.assertRaisesRegex(switches.SwitchError, r"input switches .* at ss_cold"):
            switches.check([self.prediction(input_tau_ns=limits["input"] * 1.001)], 10)
        with self.assertRaisesRegex(switches.SwitchError, r"DAC drivers .* at ff_hot"):
            switches.check([self.prediction(), self.prediction(corner="ff_hot", dac_tau_ns=limits["dac"] * 1.001)], 10)
        with self.assertRaisesRegex(switches.SwitchError, r"DAC step settles in 29.1 ns at ss_cold"):
            switches.check([self.prediction(dac_settle_ns=29.05)], 10)

    def test_control_load_just_past_the_limit(self):
        print("switches: 10 fF on a control input passes, 10.01 fF stops")
        switches.check_controls({"switch_cell.D": 10.0})
        with self.assertRaisesRegex(switches.SwitchError, "switch_cell.HOLD"):
            switches.check_controls({"switch_cell.D": 1.0, "switch_cell.HOLD": 10.01})

    def test_missing_or_garbled_sizes_fail(self):
        print("switches: a missing or garbled switches.json stops the reader")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "switches.json"
            with self.assertRaisesRegex(switches.SwitchError, "cannot read"):
                switches.read(path)
            path.write_text("{\"sizes\": ")
            with self.assertRaisesRegex(switches.SwitchError, "cannot read"):
                switches.read(path)
            path.write_text(json.dumps({"reference": {"vref": 1.8, "resolution": 10}, "unit_um": 2.0,
                                        "sizes": {"input_w": 1.0}, "predicted": []}))
            with self.assertRaisesRegex(switches.SwitchError, "cannot read"):
                switches.read(path)


class DriverStep(unittest.TestCase):
    """The predicted step of one driver against a simulation of the sized cell, at tt."""

    def test_step_63_against_simulation(self):
        print("switches: driver step to 63 % at tt, table against ngspice", flush=True)
        netlist = ROOT / "build" / "sar10" / "switch_cell.spice"
        self.assertTrue(netlist.is_file(), f"no {netlist}; run make first")
        data = json.loads((ROOT / "build" / "sar10" / "switches.json").read_text())
        sizes = switches.Sizes(**data["sizes"])
        tables = load_tables()
        corner = kit.corner("tt")
        load_ff = next(each["dac_ff"] for each in data["predicted"] if each["corner"] == "tt")
        predicted = {"pfet": switches.step_63_ns(tables, corner, "pfet", sizes.reference_w, corner.vdd, corner.vdd, load_ff),
                     "nfet": switches.step_63_ns(tables, corner, "nfet", sizes.ground_w, corner.vdd, corner.vdd, load_ff)}
        deck = "\n".join([
            "* one driver step of the switch cell",
            *kit.library(kit.find(), corner), ".temp 27",
            f'.include "{netlist}"',
            "Vdd vdd 0 1.8", "Vhold hold 0 1.8", "Vin vin 0 0.9", "Vboot boot 0 0",
            "Vd d 0 pwl(0 0 5n 0 5.1n 1.8 40n 1.8 40.1n 0)",
            f"Cload bp 0 {load_ff:.3f}f",
            "Xcell bp vin boot 0 d hold vdd vdd 0 switch_cell",
            ".control", "set num_threads=1", "tran 5p 75n",
            "meas tran gate_p when v(xcell.pg)=0.9 fall=1", f"meas tran plate_p when v(bp)={0.632 * 1.8} rise=1",
            "meas tran gate_n when v(xcell.ng)=0.9 rise=1", f"meas tran plate_n when v(bp)={0.368 * 1.8} fall=1",
            ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            values = ngspice.run(deck, folder).values
        simulated = {"pfet": (values["plate_p"] - values["gate_p"]) * 1e9,
                     "nfet": (values["plate_n"] - values["gate_n"]) * 1e9}
        for device in predicted:
            print(f"switches:   {device} path: {predicted[device]:.3f} ns predicted, {simulated[device]:.3f} ns simulated")
            self.assertLess(abs(predicted[device] / simulated[device] - 1), 0.2)


if __name__ == "__main__":
    unittest.main()
