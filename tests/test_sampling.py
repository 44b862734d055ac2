"""Sampling bench tests"""

import unittest

import numpy as np

from inuvar import cdac, sampling

VREF = 1.8
LSB = 2 * VREF / 1024
GAIN = 0.97


def settled_values(errors=None):
    """Readings of a bench whose top plates follow an ideal DAC with GAIN, plus errors in LSB by read name."""
    values = {}
    for cycle in sampling.cycles(10):
        level = cycle.input_fs * VREF
        for index, code in enumerate(cycle.codes):
            dac = VREF * (2 * code - 1023) / 1024
            values[f"{cycle.name}:settled:{index}"] = GAIN * (dac - level)
            if index:
                values[f"{cycle.name}:step:{index}"] = GAIN * (dac - level)
        values[f"{cycle.name}:msb"] = values[f"{cycle.name}:settled:0"]
    for name, error in (errors or {}).items():
        values[name] += error * GAIN * LSB
    return values


class Figures(unittest.TestCase):
    def test_ideal_bench_reads_zero_error(self):
        print("sampling: an ideal bench reads no error and the gain of its top plates")
        found = sampling.figures(settled_values(), VREF, 10)
        self.assertAlmostEqual(found["gain"], GAIN, places=9)
        for name in ("settling_lsb", "dac_settling_lsb", "msb_settling_lsb", "hold_error_lsb"):
            self.assertAlmostEqual(found[name], 0.0, places=6)

    def test_settling_takes_the_worse_transition_in_either_order(self):
        print("sampling: settling error picks the worse of the two transitions, either way round")
        first = sampling.figures(settled_values({"up:settled:0": 0.3, "down:settled:0": -0.1}), VREF, 10)
        second = sampling.figures(settled_values({"up:settled:0": 0.1, "down:settled:0": -0.3}), VREF, 10)
        self.assertAlmostEqual(first["settling_lsb"], 0.3, places=3)
        self.assertAlmostEqual(second["settling_lsb"], 0.3, places=3)

    def test_dac_settling_takes_the_worst_trial(self):
        print("sampling: DAC settling is the worst of the MSB trial and the quarter-scale steps")
        found = sampling.figures(settled_values({"up:msb": 0.26, "down:step:1": -0.1}), VREF, 10)
        self.assertAlmostEqual(found["dac_settling_lsb"], 0.26, places=6)
        self.assertAlmostEqual(found["msb_settling_lsb"], 0.26, places=6)
        found = sampling.figures(settled_values({"up:msb": 0.05, "down:step:1": -0.24}), VREF, 10)
        self.assertAlmostEqual(found["dac_settling_lsb"], 0.24, places=6)
        self.assertAlmostEqual(found["msb_settling_lsb"], 0.05, places=6)

    def test_hold_error_after_a_straight_line(self):
        print("sampling: a bow of 0.3 LSB at mid-scale survives the straight line, a tilt does not")
        tilt = {f"hold_{level:+.3f}:settled:0": 2.0 * level for level in sampling.HOLD_LEVELS}
        self.assertAlmostEqual(sampling.figures(settled_values(tilt), VREF, 10)["hold_error_lsb"], 0.0, places=3)
        bow = {f"hold_{level:+.3f}:settled:0": 0.3 * (1 - (level / 0.9) ** 2) for level in sampling.HOLD_LEVELS}
        found = sampling.figures(settled_values(bow), VREF, 10)["hold_error_lsb"]
        self.assertGreater(found, 0.15)
        self.assertLess(found, 0.3)

    def test_missing_step_fails(self):
        print("sampling: a DAC step that did not move the top plates fails")
        values = settled_values()
        values["up:settled:1"] = values["up:settled:0"]
        with self.assertRaisesRegex(sampling.SamplingError, "no step was found"):
            sampling.figures(values, VREF, 10)

    def test_unsampled_input_fails(self):
        print("sampling: held values that ignore the input fail")
        values = settled_values()
        for level in sampling.HOLD_LEVELS:
            values[f"hold_{level:+.3f}:settled:0"] = 0.01
        with self.assertRaisesRegex(sampling.SamplingError, "not sampled"):
            sampling.figures(values, VREF, 10)

    def test_missing_reading_fails(self):
        print("sampling: a missing reading fails")
        values = settled_values()
        del values["down:msb"]
        with self.assertRaises(KeyError):
            sampling.figures(values, VREF, 10)


class Oxide(unittest.TestCase):
    def vectors(self, gate, drain):
        time = np.linspace(0, 10e-9, 11)
        return {"time": time, "v(g)": np.array(gate, dtype=float), "v(d)": np.array(drain, dtype=float),
                "v(s)": np.zeros(11)}

    def test_largest_of_switches_and_logic_apart(self):
        print("sampling: the oxide figure keeps switches and logic apart, in either order")
        vectors = self.vectors([0, 1, 2, 1.9, 1, 0, 0, 0, 0, 0, 0], [0] * 5 + [1.9] + [0] * 5)
        devices = [("xa.xm1", "nfet", "d", "g", "s", "0", True), ("xb.xm2", "nfet", "d", "s", "0", "0", False)]
        switch, logic = sampling.oxide(vectors, devices, 1.8, 0.0)
        self.assertAlmostEqual(switch[0], 2.0 / 1.8)
        self.assertEqual((switch[1], switch[2]), ("xa.xm1", "source"))
        self.assertAlmostEqual(logic[0], 1.9 / 1.8)
        switch, logic = sampling.oxide(vectors, list(reversed(devices)), 1.8, 0.0)
        self.assertEqual(switch[1], "xa.xm1")

    def test_window_leaves_out_earlier_points(self):
        print("sampling: a peak before the window does not count")
        vectors = self.vectors([2.5, 0, 0, 1.0, 0, 0, 0, 0, 0, 0, 0], [0] * 11)
        devices = [("xa.xm1", "nfet", "d", "g", "s", "0", True)]
        self.assertAlmostEqual(sampling.oxide(vectors, devices, 1.0, 2e-9)[0][0], 1.0)

    def test_missing_vector_or_window_fails(self):
        print("sampling: a missing node or a window past the run fails")
        vectors = self.vectors([0] * 11, [0] * 11)
        with self.assertRaisesRegex(sampling.SamplingError, r"no vector v\(q\)"):
            sampling.oxide(vectors, [("xa.xm1", "nfet", "q", "g", "s", "0", True)], 1.8, 0.0)
        with self.assertRaisesRegex(sampling.SamplingError, "ends before"):
            sampling.oxide(vectors, [("xa.xm1", "nfet", "d", "g", "s", "0", True)], 1.8, 1e-6)
        with self.assertRaisesRegex(sampling.SamplingError, "no switch"):
            sampling.oxide(vectors, [("xa.xm1", "nfet", "d", "g", "s", "0", False)], 1.8, 0.0)


class GateLead(unittest.TestCase):
    def vectors(self, leads):
        """Boosted gates at 2.5 V while HOLD is low in the middle of the run, every plate and input at 1.0 V but
        the plates given, which sit lower by their lead over 1.5 V."""
        plan = cdac.plan(10, 2.0)
        time = np.linspace(0, 10e-9, 11)
        hold = np.array([1.8] * 3 + [0.0] * 5 + [1.8] * 3)
        vectors = {"time": time}
        for side in ("p", "n"):
            vectors[f"v(boot{side})"] = np.where(hold < 0.9, 2.5, 0.0)
            vectors[f"v(hold{side})"] = hold
            vectors[f"v(vin{side})"] = np.full(11, 1.0)
            for net in plan.nets:
                vectors[f"v({cdac.net_name(side.upper(), net.suffix).lower()})"] = np.full(11, 1.0)
        for node, lead in leads.items():
            vectors[f"v({node})"] = np.where(hold < 0.9, 2.5 - lead, 0.0)
        return plan, vectors

    def test_worst_plate_in_either_order(self):
        print("sampling: the gate's lead takes the worst plate of either side, in either order")
        for leads in ({"bp9_0": 1.9, "bn5": 1.7}, {"bp9_0": 1.7, "bn5": 1.9}):
            plan, vectors = self.vectors(leads)
            found = sampling.gate_lead(vectors, plan, 1.8, 0.0)
            self.assertAlmostEqual(found[0], 1.9 / 1.8)
            self.assertEqual(found[1], max(leads, key=leads.get))

    def test_lead_outside_sampling_does_not_count(self):
        print("sampling: a plate far below the gate while HOLD is high does not count")
        plan, vectors = self.vectors({})
        vectors["v(bp3)"] = np.array([-3.0] * 3 + [1.0] * 8)
        self.assertAlmostEqual(sampling.gate_lead(vectors, plan, 1.8, 0.0)[0], 1.5 / 1.8)

    def test_missing_node_or_no_sampling_fails(self):
        print("sampling: a missing plate or a run that never samples fails")
        plan, vectors = self.vectors({})
        del vectors["v(bn0)"]
        with self.assertRaisesRegex(sampling.SamplingError, r"no vector v\(bn0\)"):
            sampling.gate_lead(vectors, plan, 1.8, 0.0)
        plan, vectors = self.vectors({})
        with self.assertRaisesRegex(sampling.SamplingError, "never sampled"):
            sampling.gate_lead(vectors, plan, 1.8, 9e-9)


class Timing(unittest.TestCase):
    def test_sample_instant_and_reads(self):
        print("sampling: TOPS opens 2 ns before SAMPLE falls, after 113.8 ns of tracking, and the MSB is read half "
              "a period of 12.95 MHz after the start edge")
        line = sampling.timeline(10)
        tops = [time for kind, time, level in line.events if kind == "tops" and level == 0]
        falls = [time for kind, time, level in line.events if kind == "sample" and level == 0]
        rises = [time for kind, time, level in line.events if kind == "sample" and level == 1]
        self.assertEqual(len(tops), len(sampling.cycles(10)))
        for start, fall, rise in zip(tops, falls, rises):
            self.assertAlmostEqual(fall - start, 2.0)
            self.assertAlmostEqual(start - rise, 113.8)
        self.assertAlmostEqual(line.reads["up:msb"] - tops[0], 38.61, places=2)
        steps = [time for kind, time, code in line.events if kind == "code" and code == 768]
        self.assertAlmostEqual(line.reads["up:step:1"] - steps[0], 29.0)

    def test_trials_walk_to_the_code(self):
        print("sampling: the remaining trials walk to the input's code")
        self.assertEqual(sampling.trials(1023, 10), [512, 768, 896, 960, 992, 1008, 1016, 1020, 1022, 1023])
        self.assertEqual(sampling.trials(51, 10)[-1], 51)
        self.assertEqual(sampling.trials(0, 10), [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 0])
        self.assertEqual(sampling.ideal_code(-1.0, 10), 0)
        self.assertEqual(sampling.ideal_code(1.0, 10), 1023)


if __name__ == "__main__":
    unittest.main()
