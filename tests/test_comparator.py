"""Comparator sizing, mismatch and noise sources"""

import json
import math
import re
import statistics
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from inuvar import comparator, gmid, kit, ngspice, offset_trim, spec as specs

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build" / "sar10" / "comparator.json"
NETLIST = ROOT / "build" / "sar10" / "comparator.spice"
TABLES = ROOT / "build" / "sar10" / "gmid"
# Agreement of the predicted noise with the bench's .noise at tt
NOISE_FACTOR = 1.5
MISMATCH_INSTANCES = 200
MISMATCH_TOLERANCE = 0.15
SOURCE_TOLERANCE = 0.15
DECISIONS = 2000
PERIOD_S = 77.2e-9
MEMORY_LIMIT_LSB = 0.1
STANDIN = ROOT / "tests" / "cases" / "netlists" / "comparator_standin.spice"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# Memory planted in the stand-in: just past the limit, which also takes the second history's trip point past the
# first bracket of its search, and a smaller one inside that bracket
PLANTED_LSB = 0.12
SMALL_LSB = 0.05
# Plots that the bench's log counts: the seven timed periods and the noise analysis's two, then at each fine
# direction ten transients from rest, seven after the first history and five after the second, or five and then
# seven once its search widens
TRANSIENTS = 3 + 2 * (10 + 7 + 5)
WIDENED = 3 + 2 * (10 + 7 + 5 + 7)
# The memory case's bisections: ten halvings of 24 LSB from rest, seven of 1 LSB after each history
REST_RESOLUTION_LSB = 24 / 2 ** 10
MEMORY_RESOLUTION_LSB = 1 / 2 ** 7
# Agreement of the stand-in's noise and integration time with the hand
HAND_TOLERANCE = 0.01


def sigma_deck(model_kit, device, w_um, l_um, count):
    """Deck that lists the threshold of count mismatch draws of one device."""
    name = model_kit.devices[device]
    lines = [f"Threshold spread of {count} {device} devices", model_kit.lib_line("tt", mismatch=True),
             "Vg g 0 0.9", "Vd d 0 0.9"]
    for index in range(count):
        lines.append(f"X{index} d g 0 0 {name} W={w_um:g} L={l_um:g} nf=1")
    lines += [".control", "op"]
    lines += [f"print @m.x{index}.m{name}[vth]" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class ThresholdMismatch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()

    def test_hand_value(self):
        # The nfet's card scales 3.356 mV um by (0.008*8/L + 0.992)(0.035*7/W + 0.965)(0.001*56/(WL) + 0.999)
        hand = 3.356e-3 * (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 2 + 0.999) / math.sqrt(2)
        found = comparator.threshold_sigma(self.kit, "nfet", 4, 0.5)
        print(f"\ncomparator: nfet 4/0.5 threshold sigma {found * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
        self.assertAlmostEqual(found, hand, delta=hand * 1e-9)

        # The pfet's mismatch term carries no geometric factor
        found = comparator.threshold_sigma(self.kit, "pfet", 2, 0.25)
        self.assertAlmostEqual(found, 5.856e-3 / math.sqrt(0.5), delta=1e-12)

    def test_against_monte_carlo(self):
        for device, w_um, l_um in (("nfet", 1.0, 0.5), ("pfet", 1.0, 0.25)):
            with tempfile.TemporaryDirectory() as folder:
                result = ngspice.run(sigma_deck(self.kit, device, w_um, l_um, MISMATCH_INSTANCES), folder, seed=3)
            name = self.kit.devices[device]
            values = [result.values[f"@m.x{index}.m{name}[vth]"] for index in range(MISMATCH_INSTANCES)]
            sampled = statistics.stdev(values)
            predicted = comparator.threshold_sigma(self.kit, device, w_um, l_um)
            print(f"\ncomparator: {device} {w_um:g}/{l_um:g} threshold sigma {sampled * 1e3:.3f} mV over "
                  f"{MISMATCH_INSTANCES} draws, {predicted * 1e3:.3f} mV predicted")
            self.assertLess(abs(sampled / predicted - 1), MISMATCH_TOLERANCE)

    def test_garbled_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            models = Path(folder) / "combined" / "sky130.lib.spice"
            (models.parent / "continuous").mkdir(parents=True)
            models.write_text("* empty\n")
            (models.parent / "continuous" / "models_global.spice").write_text(".param sw_mm_vth0_x = 1e-3\n")
            fake = kit.Kit(Path(folder), "nokit", models, Path(folder) / "magicrc")
            with self.assertRaisesRegex(comparator.ComparatorError, "cannot read the kit's models"):
                comparator.threshold_sigma(fake, "nfet", 1, 0.5)
            (models.parent / "continuous" / "models_fet.spice").write_text(
                ".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {swx_vth*2}\n.ends\n")
            with self.assertRaisesRegex(comparator.ComparatorError, "no expression for swx_vth"):
                comparator.threshold_sigma(fake, "nfet", 1, 0.5)
            (models.parent / "continuous" / "models_fet.spice").write_text(
                ".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {0.01*import_os}\n.ends\n")
            with self.assertRaisesRegex(comparator.ComparatorError, "no unit Gaussian draw"):
                comparator.threshold_sigma(fake, "nfet", 1, 0.5)


class TransientNoise(unittest.TestCase):
    """The transient noise source, sized from the .noise result, against the decisions of an ideal comparator."""

    def decisions(self, sigma, offset, folder):
        """Share of ones of an ideal comparator sampled just after every clock edge."""
        source = comparator.noise_line("Vnoise", "in", "dc", sigma, PERIOD_S)
        deck = "\n".join([
            "Ideal comparator with transient noise",
            f"Vdc dc 0 {offset:.6g}",
            source,
            "Bdecide out 0 v = v(in) > 0 ? 1 : 0",
            ".control",
            f"tran {PERIOD_S / 8:.6g} {PERIOD_S * (DECISIONS + 1):.6g}",
            "wrdata decisions.txt v(out)",
            ".endc",
            ".end",
            "",
        ])
        ngspice.run(deck, folder, seed=5)
        data = np.loadtxt(Path(folder) / "decisions.txt")
        # Sample 1 ns after each edge, as a comparator that integrates just after its clock
        instants = np.arange(1, DECISIONS + 1) * PERIOD_S + 1e-9
        return float(np.mean(np.interp(instants, data[:, 0], data[:, 1]) > 0.5))

    def test_sigma_from_decisions(self):
        noise_lsb = json.loads(built(SIZED).read_text())["simulated"]["tt"]["noise_lsb"]
        sigma = noise_lsb * specs.load(ROOT / "specs" / "sar10.yaml").reference.lsb(kit.corner("tt"))
        level = 0.6745 * sigma
        with tempfile.TemporaryDirectory() as folder:
            above = self.decisions(sigma, level, Path(folder) / "above")
            below = self.decisions(sigma, -level, Path(folder) / "below")

        # Both levels sit at the quartiles, so the spread of the normal quantiles gives sigma
        spread = statistics.NormalDist().inv_cdf(above) - statistics.NormalDist().inv_cdf(below)
        found = 2 * level / spread
        print(f"\ncomparator: ideal comparator over {DECISIONS} clocks: {above:.3f} and {below:.3f} ones, "
              f"sigma {found * 1e3:.4f} mV against {sigma * 1e3:.4f} mV")
        self.assertLess(abs(found / sigma - 1), SOURCE_TOLERANCE)

    def test_repeats_with_its_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            first = self.decisions(0.5e-3, 0.3e-3, Path(folder) / "first")
            second = self.decisions(0.5e-3, 0.3e-3, Path(folder) / "second")
        print(f"\ncomparator: two runs with one seed give {first:.4f} and {second:.4f} ones")
        self.assertEqual(first, second)

    def test_refused_source(self):
        for sigma, period in ((0.0, PERIOD_S), (1e-3, 0.0), (float("nan"), PERIOD_S), (1e-3, -PERIOD_S)):
            with self.assertRaises(comparator.ComparatorError):
                comparator.noise_line("Vnoise", "a", "b", sigma, period)


def built(path):
    if not path.exists():
        raise AssertionError(f"{path} is missing; run make first")
    return path


class Sizing(unittest.TestCase):
    """The sizer against its own targets, from the tables that make swept."""

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.spec = specs.load(ROOT / "specs" / "sar10.yaml")
        cls.tables = {(device, corner.name): gmid.Table.load(gmid.table_path(built(TABLES), device, corner.name))
                      for device in gmid.DEVICE_KEYS for corner in kit.CORNERS}
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))

        # The sizes and noise factors of the last sizing run, so the trim's simulations are not repeated here
        data = json.loads(built(SIZED).read_text())
        cls.sizes = offset_trim.load_sizes(data["sizes"])
        cls.factors = {each["corner"]: each["gamma"] for each in data["predicted"]}
        cls.predictions = [comparator.predict(cls.kit, cls.tables, cls.sizes, corner, cls.spec.reference,
                                              cls.factors[corner.name], comparator.noise_target(cls.spec, corner))
                           for corner in kit.CORNERS]
        print(f"\ncomparator: sized {cls.sizes}")

    def predicted(self, sizes):
        return [comparator.predict(self.kit, self.tables, sizes, corner, self.spec.reference, self.factors[corner.name])
                for corner in kit.CORNERS]

    def test_targets_met(self):
        for each in self.predictions:
            print(f"\ncomparator: {each.corner}: noise {each.noise_lsb:.4f} LSB against {each.noise_target_lsb:.4f}, "
                  f"offset {each.offset_sigma_lsb:.3f} LSB, tail {each.tail_v:.3f} V")
            self.assertLessEqual(each.noise_lsb, each.noise_target_lsb)
            self.assertLessEqual(each.offset_sigma_lsb, comparator.OFFSET_TARGET_LSB)
            self.assertLessEqual(each.tail_v, comparator.TAIL_DROP_V)

    def test_one_capacitor_finger_less_misses(self):
        fewer = replace(self.sizes, cap_fingers=self.sizes.cap_fingers - 1)
        missed = [each.corner for each in self.predicted(fewer) if each.noise_lsb > comparator.noise_target(
            self.spec, kit.corner(each.corner))]
        print(f"\ncomparator: {fewer.cap_fingers} capacitor fingers miss the noise target at {', '.join(missed)}")
        self.assertTrue(missed)

    def test_smaller_pair_misses_offset(self):
        smaller = replace(self.sizes, input_fingers=self.sizes.input_fingers - 2)
        worst = max(each.offset_sigma_lsb for each in self.predicted(smaller))
        print(f"\ncomparator: {smaller.input_fingers} input fingers give {worst:.3f} LSB of offset")
        self.assertGreater(worst, comparator.OFFSET_TARGET_LSB)

    def test_weaker_tail_misses(self):
        weaker = replace(self.sizes, tail_fingers=self.sizes.tail_fingers - 1)
        self.assertFalse(comparator._tail_met(self.tables, weaker, weaker.tail_fingers))

    def test_cropped_tables_agree(self):
        # The cropped tables hold filler away from the points that the capacitor step read when they were written,
        # so a step that reads other points must fail here rather than pass on filler
        full = CapacitorStep.play(self.tables)
        cropped = CapacitorStep.play(cropped_tables())
        for name in full:
            print(f"\ncomparator: {name}: {full[name][1]} fingers on the sweeps, {cropped[name][1]} on the cropped tables")
            self.assertEqual(full[name][1], cropped[name][1])
            for ours, theirs in zip(full[name][2] + full[name][3], cropped[name][2] + cropped[name][3]):
                # A prediction without an allowance holds NaN there, which equals nothing
                self.assertEqual(replace(ours, noise_target_lsb=0.0), replace(theirs, noise_target_lsb=0.0))
                self.assertEqual(str(ours.noise_target_lsb), str(theirs.noise_target_lsb))

    def test_unreachable_allowance(self):
        tight = specs.Spec(**{**self.spec.__dict__, "comparator_noise_lsb": 0.01})
        with self.assertRaisesRegex(comparator.ComparatorError, "no integration capacitor"):
            comparator.size_core(self.kit, tight, self.tables, self.folder / "tight")

    def test_missing_table(self):
        partial = {key: table for key, table in self.tables.items() if key != ("pfet", "ss_hot")}
        with self.assertRaisesRegex(comparator.ComparatorError, "no gm/ID table of pfet at ss_hot"):
            comparator.predict(self.kit, partial, self.sizes, kit.corner("ss_hot"), self.spec.reference, 2.0)


# The integration capacitor step on gm/ID tables cropped to the points that it looks up, with the core of
# specs/sar10.yaml and the input device's noise factors that inuvar size found for it, so that no simulation runs
CROPPED = ROOT / "tests" / "cases" / "gmid" / "capacitor_step"
CORE = {"input_fingers": 4, "tail_fingers": 5, "latch_n_fingers": 2, "latch_p_fingers": 2, "cap_fingers": 0}
GAMMA = {"tt": 2.06, "ss_cold": 1.94, "ss_hot": 2.22, "ff_cold": 2.00, "ff_hot": 2.09}
# The example specification, and VREF held at 1.3 V with 0.25 LSB, whose comparator the tt-only allowance sized
# to 0.327 LSB at ff_hot
ALLOWANCES = (ROOT / "specs" / "sar10.yaml", ROOT / "tests" / "cases" / "specs" / "vref_1v3.yaml")


def cropped_tables():
    return {(device, corner.name): gmid.Table.load(gmid.table_path(CROPPED, device, corner.name))
            for device in gmid.DEVICE_KEYS for corner in kit.CORNERS}


class CapacitorStep(unittest.TestCase):
    """The step that chooses the integration capacitors holds the allowance at every corner, in its own LSB."""

    @staticmethod
    def play(tables):
        """For each specification of ALLOWANCES: the allowance, the chosen fingers, their predictions, and the
        predictions with one finger fewer."""
        the_kit = kit.find()
        found = {}
        for path in ALLOWANCES:
            spec = specs.load(path)
            sizes = comparator.Sizes(**CORE)
            chosen = comparator.integration_capacitors(the_kit, spec, tables, sizes, GAMMA)
            fewer = replace(sizes, cap_fingers=sizes.cap_fingers - 1)
            below = [comparator.predict(the_kit, tables, fewer, corner, spec.reference, GAMMA[corner.name])
                     for corner in kit.CORNERS] if fewer.cap_fingers >= 0 else []
            found[path.name] = (spec.comparator_noise_lsb, sizes.cap_fingers, chosen, below)
        return found

    @classmethod
    def setUpClass(cls):
        cls.found = cls.play(cropped_tables())

    def test_every_corner_within_allowance(self):
        for name, (allowance, fingers, chosen, _) in self.found.items():
            print(f"\ncomparator: {name}: {fingers} capacitor fingers for {allowance:g} LSB; noise "
                  + ", ".join(f"{each.corner} {each.noise_lsb:.4f}" for each in chosen))
            self.assertEqual(len(chosen), len(kit.CORNERS))
            for each in chosen:
                self.assertEqual(each.noise_target_lsb, allowance)
                self.assertLessEqual(each.noise_lsb, allowance)

    def test_one_finger_fewer_misses(self):
        for name, (allowance, fingers, _, below) in self.found.items():
            missed = [each.corner for each in below if each.noise_lsb > allowance]
            print(f"\ncomparator: {name}: {fingers - 1} fingers miss {allowance:g} LSB at {', '.join(missed)}")
            self.assertGreater(fingers, 0)
            self.assertTrue(missed)

    def test_binding_corner_is_not_tt(self):
        # The tt-only allowance would have stopped at a finger count that meets tt alone
        for name, (allowance, _, _, below) in self.found.items():
            tt = next(each for each in below if each.corner == "tt")
            self.assertLessEqual(tt.noise_lsb, allowance, name)


class Bench(unittest.TestCase):
    """The comparator bench on a behavioural stand-in of the cell. It refuses a comparator that decides the wrong
    way, hangs or prints no figure, and reads the stand-in's noise, trip points and memory as the hand
    calculations of its elements give them."""

    PORTS = ".subckt comparator VDD VSS CLK INP INN OUTP OUTN"
    MEMORY = " memory=0\n"

    @classmethod
    def setUpClass(cls):
        cls.kit = kit.find()
        cls.text = STANDIN.read_text()
        cls.sized = built(NETLIST).read_text()
        cls.instance = offset_trim.bench_instance(offset_trim.load_sizes(json.loads(built(SIZED).read_text())["sizes"]).ports())
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        cls.lsb = kit.Reference(1.8, 10).lsb(kit.corner("tt"))
        if cls.text.count(cls.MEMORY) != 1:
            raise AssertionError(f"{STANDIN} holds no single '{cls.MEMORY.strip()}' to plant a memory in")
        planted = cls.text.replace(cls.MEMORY, f" memory={PLANTED_LSB * cls.lsb:.6g}\n")
        small = cls.text.replace(cls.MEMORY, f" memory={SMALL_LSB * cls.lsb:.6g}\n")
        cases = {
            "nominal": (cls.text, comparator.BENCH, kit.Reference(1.8, 10), True),
            "swapped": (cls.text.replace(cls.PORTS, ".subckt comparator VDD VSS CLK INP INN OUTN OUTP"), comparator.BENCH),
            "short_reset": (cls.text, cls.written("short_reset", "tlow=5n", "tlow=0.6n")),
            "metastable": (cls.text, cls.written("metastable", "small=0.001", "small=1e-7")),
            "no_figure": (cls.text, cls.written("no_figure", "print noise_lsb", "print inoise_total")),
            "fixed_reference": (cls.text, comparator.BENCH, kit.Reference(1.2, 10)),
            "history_sign": (cls.text, cls.written("history_sign", "rest_trip + $sign*4*lsb_m",
                                                   "rest_trip - $sign*4*lsb_m"), kit.Reference(1.8, 10), True),
            "planted_memory": (planted, comparator.BENCH, kit.Reference(1.8, 10), True),
            "small_memory": (small, comparator.BENCH, kit.Reference(1.8, 10), True),
        }

        # Run the benches at once, each with its own transients
        with ThreadPoolExecutor(max_workers=len(cases)) as pool:
            cls.outcomes = dict(zip(cases, pool.map(lambda item: cls.attempt(item[0], *item[1]), cases.items())))

    @classmethod
    def written(cls, name, old, new):
        """The bench with one piece edited, written into the class's folder."""
        text = comparator.BENCH.read_text()
        if old not in text:
            raise AssertionError(f"the bench holds no '{old}' to edit")
        bench = cls.folder / f"{name}.spice"
        bench.write_text(text.replace(old, new))
        return bench

    @classmethod
    def attempt(cls, name, netlist, bench, reference=kit.Reference(1.8, 10), memory=False):
        """The run's result, or the error that stopped it."""
        path = cls.folder / f"{name}_comparator.spice"
        path.write_text(netlist)
        try:
            deck = comparator.bench_deck(cls.kit, kit.corner("tt"), path, bench, reference, cls.instance, memory)
            return ngspice.run(deck, cls.folder / name)
        except ngspice.NgspiceError as error:
            return error

    def outcome(self, name):
        found = self.outcomes[name]
        if isinstance(found, Exception):
            raise found
        return found

    def parameter(self, name):
        """One of the stand-in's .param values, with its scale suffix."""
        match = re.search(rf"^\.param\s.*?\b{name}=({ngspice.NUMBER})(meg|[fpnumkg])?(?=\s|$)", self.text, re.M | re.I)
        if not match:
            raise AssertionError(f"{STANDIN} gives no parameter {name}")
        return float(match[1]) * SCALE[(match[2] or "").lower()]

    def trips(self, result):
        """{fine direction: (trip from rest, after high decisions, after low ones)} in LSB, as the bench echoes them."""
        found = {int(match[1]): tuple(float(word) for word in match.groups()[1:]) for match in re.finditer(
            rf"memory at fine direction (\d): trip ({ngspice.NUMBER}) LSB from rest, ({ngspice.NUMBER}) LSB after "
            rf"high decisions, ({ngspice.NUMBER}) LSB after low ones", result.text)}
        if sorted(found) != [0, 1]:
            raise AssertionError(f"the bench echoed the memory case's trip points for directions {sorted(found)}, not 0 and 1")
        return found

    def test_standin_ports(self):
        # The bench's instance is written for the sized cell's ports, so the stand-in must take them in its order
        def ports(text):
            match = re.search(r"^\.subckt\s+comparator\s+(.*)$", text, re.M | re.I)
            if not match:
                raise AssertionError("no .subckt comparator line")
            return [word for word in match[1].split() if "=" not in word]
        self.assertEqual(ports(self.text), ports(self.sized))

    def test_swapped_outputs(self):
        self.assertIn(self.PORTS, self.text)
        with self.assertRaisesRegex(ngspice.NgspiceError, "decided the wrong way"):
            self.outcome("swapped")
        print("\ncomparator: the bench refused the stand-in with swapped outputs")

    def test_short_reset(self):
        # The stand-in's latch difference decays at up to 3 V/ns, so a reset needs about 1 ns to clear the last
        # decision. A low phase of 0.95 ns was refused on this stand-in, and one of 1 ns passed.
        with self.assertRaisesRegex(ngspice.NgspiceError, "decided the wrong way"):
            self.outcome("short_reset")
        print("\ncomparator: the bench refused a reset of 0.6 ns")

    def test_metastable_input(self):
        # At 1e-7 LSB the stand-in's latch is still balanced when the integration nodes reach ground, where both
        # latch nodes sit at the output inverters' threshold, so VALID rises while the outputs are still parting
        with self.assertRaisesRegex(ngspice.NgspiceError, "VALID rose before the outputs had parted"):
            self.outcome("metastable")
        print("\ncomparator: the bench refused an input of 1e-7 LSB, where VALID rises before the outputs part")

    def test_noise_against_hand(self):
        # The stand-in's only noisy element is Rnoise, whose voltage is added to the input, so the input-referred
        # noise is flat at 4kTR. The bench integrates it up to 1/(2 Tint), with Tint = C 0.3 VDD / I.
        corner = kit.corner("tt")
        tint = self.parameter("cint") * comparator.DROP * corner.vdd / self.parameter("ihalf")
        resistor = self.parameter("rnoise")
        hand = math.sqrt(4 * comparator.BOLTZMANN * (corner.temp + comparator.KELVIN) * resistor / (2 * tint)) / self.lsb
        noise, tint_ns = self.outcome("nominal").need("noise_lsb", "tint_ns")
        print(f"\ncomparator: stand-in noise {noise:.5f} LSB, hand {hand:.5f} LSB; Tint {tint_ns:.4f} ns, hand "
              f"{tint * 1e9:.4f} ns")
        self.assertLess(abs(tint_ns / (tint * 1e9) - 1), HAND_TOLERANCE)
        self.assertLess(abs(noise / hand - 1), HAND_TOLERANCE)

    def test_fixed_reference(self):
        # Both runs are on the stand-in: the noise in volts stays, so in LSB it grows by 1.8/1.2
        nominal, = self.outcome("nominal").need("noise_lsb")
        fixed, = self.outcome("fixed_reference").need("noise_lsb")
        print(f"\ncomparator: stand-in noise {nominal:.4f} LSB with VREF following the supply, {fixed:.4f} LSB with "
              f"VREF held at 1.2 V, ratio {fixed / nominal:.4f}")
        self.assertAlmostEqual(fixed / nominal, 1.8 / 1.2, delta=0.02)

    def test_no_figure(self):
        result = self.outcome("no_figure")
        with self.assertRaisesRegex(ngspice.NgspiceError, "no value for noise_lsb"):
            result.need("noise_lsb", "decision_ns")

    def test_history_of_the_wrong_sign(self):
        # Histories placed on the wrong side of the trip point give decisions of the other sign, which the bench
        # checks at the eighth decision before it trusts the trip point that follows
        with self.assertRaisesRegex(ngspice.NgspiceError, "wrong sign"):
            self.outcome("history_sign")
        print("\ncomparator: the bench refused a memory case whose history had the wrong sign")

    def test_no_memory(self):
        # The memory case runs at the full fine count of 15 steps, which moves the stand-in's trip point down at
        # direction 1 and up at direction 0
        result = self.outcome("nominal")
        memory, = result.need("memory_lsb")
        full = 15 * self.parameter("trimstep") / self.lsb
        for direction, (rest, high, low) in sorted(self.trips(result).items()):
            hand = -full if direction else full
            print(f"\ncomparator: stand-in trip at fine direction {direction}: {rest:+.4f} LSB from rest, {high:+.4f} "
                  f"and {low:+.4f} LSB after the histories, hand {hand:+.4f} LSB")
            self.assertLessEqual(abs(rest - hand), REST_RESOLUTION_LSB / 2)
            self.assertLessEqual(abs(high - hand), MEMORY_RESOLUTION_LSB / 2)
            self.assertLessEqual(abs(low - hand), MEMORY_RESOLUTION_LSB / 2)
        print(f"\ncomparator: stand-in without memory reads {memory:.4f} LSB of memory")
        self.assertLessEqual(memory, MEMORY_RESOLUTION_LSB)

    def planted(self, case, planted_lsb):
        """The memory that the bench reads on the stand-in with planted_lsb of memory, and its transient count."""
        result = self.outcome(case)
        memory, = result.need("memory_lsb")
        transients = result.text.count("No. of Data Rows")
        print(f"\ncomparator: stand-in with {planted_lsb} LSB of memory planted reads {memory:.4f} LSB in {transients} "
              f"transients")
        self.assertLessEqual(abs(memory - planted_lsb), MEMORY_RESOLUTION_LSB)
        return memory, transients

    def test_planted_memory(self):
        # The planted memory offsets the input by half its value, with the sign of the last decision. The second
        # history's trip point then lies past the quarter-LSB bracket that its search starts from, so the search
        # widens to the first history's bracket.
        memory, transients = self.planted("planted_memory", PLANTED_LSB)
        self.assertGreater(memory, MEMORY_LIMIT_LSB)
        self.assertEqual(transients, WIDENED)

    def test_memory_inside_the_narrow_bracket(self):
        # A memory of 0.05 LSB keeps the second history's trip point inside the quarter-LSB bracket, which its
        # search needs no more than five transients to halve to the first search's grid
        _, transients = self.planted("small_memory", SMALL_LSB)
        self.assertEqual(transients, TRANSIENTS)
        self.assertEqual(self.outcome("nominal").text.count("No. of Data Rows"), TRANSIENTS)


class NoiseAgreement(unittest.TestCase):
    """The predicted noise against the bench's .noise, from the sizer's results."""

    def test_predicted_against_simulated(self):
        data = json.loads(built(SIZED).read_text())
        simulated = data["simulated"]
        for each in data["predicted"]:
            ratio = simulated[each["corner"]]["noise_lsb"] / each["noise_lsb"]
            print(f"\ncomparator: {each['corner']}: noise {each['noise_lsb']:.4f} LSB predicted, "
                  f"{simulated[each['corner']]['noise_lsb']:.4f} LSB simulated, ratio {ratio:.3f}")
        tt = next(each for each in data["predicted"] if each["corner"] == "tt")
        ratio = simulated["tt"]["noise_lsb"] / tt["noise_lsb"]
        self.assertLess(max(ratio, 1 / ratio), NOISE_FACTOR)


if __name__ == "__main__":
    unittest.main()
