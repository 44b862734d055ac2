"""StrongARM comparator sizing"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import corners as reducer
from . import gmid
from . import kit as kits
from . import ngspice
from .spec import NOISE_LIMIT_LSB
from .schematic import Device

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "VALID")
FINGER_UM = 1.0
INPUT_L_UM = 0.5
TAIL_L_UM = 0.15
LATCH_N_L_UM = 0.25
LATCH_P_L_UM = 0.25
# Logic and reset switches take L = 0.18 um, since a 0.15 um pfet of 2 um leaks about 0.4 uA at ff_hot
LOGIC_L_UM = 0.18
CAP_L_UM = 1.0
# Both bodies sit at the fine-trim ladder's middle tap while the fine code is zero
BODY_V = 0.1
# Integration ends when the integration nodes have fallen by this share of the supply
DROP = 0.3
# The tail node may sit this far above VSS at mid-integration, at any corner
TAIL_DROP_V = 0.05
OFFSET_TARGET_LSB = 2.0
# Read the input device's noise factor far above its flicker corner
NOISE_FREQUENCY_HZ = 1e9
MAX_FINGERS = 64
# Widths of the logic devices, one finger each
INVERTER = {"nfet": 1.0, "pfet": 2.0}
SMALL = {"nfet": 0.42, "pfet": 0.84}
NAND = {"nfet": 0.84, "pfet": 0.84}
RESET_FINGERS = 1
OUTPUT_LOAD_F = 10e-15
# Two clock buffers, the output inverter, its buffer and two levels of NAND, each one gate's delay
LOGIC_STAGES = 6
GATE_LOAD_F = 3e-15
INPUT_STEP_LSB = 0.5
BENCH = Path(__file__).resolve().parent.parent / "benches" / "comparator.spice"
BENCH_INSTANCE = re.compile(r"^Xdut\s.*\scomparator\s*$", re.I)
# The memory case takes most of the bench's time, so the sizer's own runs stop before it and signoff runs it
MEMORY_CASE = "* Memory:"

class ComparatorError(Exception):
    pass


@dataclass
class Sizes:
    input_fingers: int
    tail_fingers: int
    latch_n_fingers: int
    latch_p_fingers: int
    cap_fingers: int
    reset_fingers: int = RESET_FINGERS
    # The offset trim (offset_trim.Trim), which gives its own ports, devices and load on the integration nodes
    trim: object = None

    def ports(self):
        """The cell's ports: the core's, then the trim's, or the bodies where there is no trim."""
        return list(PORTS) + (self.trim.ports() if self.trim else ["BODYP", "BODYN"])

    def devices(self):
        """Every device of the cell, with its nets and size."""
        def fet(name, kind, drain, gate, source, body, fingers, length, width=FINGER_UM):
            return Device(name, kind, (drain, gate, source, body), round(fingers * width, 3), length, fingers)

        # Buffer the clock, so the cell's input loads its driver with one small gate
        found = [
            fet("MKAN", "nfet", "CLKB", "CLK", "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
            fet("MKAP", "pfet", "CLKB", "CLK", "VDD", "VDD", 1, LOGIC_L_UM, SMALL["pfet"]),
            fet("MKBN", "nfet", "CLKI", "CLKB", "VSS", "VSS", 1, LOGIC_L_UM, INVERTER["nfet"]),
            fet("MKBP", "pfet", "CLKI", "CLKB", "VDD", "VDD", 1, LOGIC_L_UM, INVERTER["pfet"]),
        ]

        # Latch
        found += [
            fet("MT", "nfet", "T", "CLKI", "VSS", "VSS", self.tail_fingers, TAIL_L_UM),
            fet("MIP", "nfet", "P", "INP", "T", "BODYP", self.input_fingers, INPUT_L_UM),
            fet("MIN", "nfet", "Q", "INN", "T", "BODYN", self.input_fingers, INPUT_L_UM),
            fet("MLNX", "nfet", "X", "Y", "P", "VSS", self.latch_n_fingers, LATCH_N_L_UM),
            fet("MLNY", "nfet", "Y", "X", "Q", "VSS", self.latch_n_fingers, LATCH_N_L_UM),
            fet("MLPX", "pfet", "X", "Y", "VDD", "VDD", self.latch_p_fingers, LATCH_P_L_UM),
            fet("MLPY", "pfet", "Y", "X", "VDD", "VDD", self.latch_p_fingers, LATCH_P_L_UM),
        ]
        for node in ("X", "Y", "P", "Q"):
            found.append(fet(f"MR{node}", "pfet", node, "CLKI", "VDD", "VDD", self.reset_fingers, LOGIC_L_UM))
        # Integration capacitors, which a coarse LSB may not need
        if self.cap_fingers:
            for node in ("P", "Q"):
                found.append(fet(f"MC{node}", "nfet", "VSS", node, "VSS", "VSS", self.cap_fingers, CAP_L_UM))

        # Output inverters and the buffers behind them
        for node, out, buffered in (("X", "OUTP", "BP"), ("Y", "OUTN", "BN")):
            side = out[-1]
            found += [
                fet(f"MO{side}N", "nfet", out, node, "VSS", "VSS", 1, LOGIC_L_UM, INVERTER["nfet"]),
                fet(f"MO{side}P", "pfet", out, node, "VDD", "VDD", 1, LOGIC_L_UM, INVERTER["pfet"]),
                fet(f"MB{side}N", "nfet", buffered, out, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
                fet(f"MB{side}P", "pfet", buffered, out, "VDD", "VDD", 1, LOGIC_L_UM, SMALL["pfet"]),
            ]

        # VALID is the exclusive or of the outputs, from three NANDs, so it waits until one is high and the other low
        for gate, first, second in (("A", "OUTP", "BN"), ("B", "OUTN", "BP"), ("V", "NA", "NB")):
            out = "VALID" if gate == "V" else f"N{gate}"
            found += [
                fet(f"MX{gate}P1", "pfet", out, first, "VDD", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
                fet(f"MX{gate}P2", "pfet", out, second, "VDD", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
                fet(f"MX{gate}N1", "nfet", out, first, f"S{gate}", "VSS", 1, LOGIC_L_UM, NAND["nfet"]),
                fet(f"MX{gate}N2", "nfet", f"S{gate}", second, "VSS", "VSS", 1, LOGIC_L_UM, NAND["nfet"]),
            ]
        if self.trim:
            found += self.trim.devices(fet)
        return found


def inverter(fet, name, out, given):
    return [fet(f"{name}N", "nfet", out, given, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
            fet(f"{name}P", "pfet", out, given, "VDD", "VDD", 1, LOGIC_L_UM, SMALL["pfet"])]


def nor(fet, name, out, first, second):
    return [fet(f"{name}P1", "pfet", f"{name}S", first, "VDD", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
            fet(f"{name}P2", "pfet", out, second, f"{name}S", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
            fet(f"{name}N1", "nfet", out, first, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
            fet(f"{name}N2", "nfet", out, second, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"])]


@dataclass
class Prediction:
    corner: str
    tail_v: float
    id_ua: float
    gm_id: float
    gamma: float
    cap_ff: float
    tint_ns: float
    noise_lsb: float
    noise_target_lsb: float
    offset_sigma_lsb: float
    decision_ns: float
    lsb_mv: float
    extra: dict = field(default_factory=dict)


def table(tables, device, corner):
    try:
        return tables[(device, corner.name)]
    except KeyError:
        raise ComparatorError(f"no gm/ID table of {device} at {corner.name}") from None


# Kit mismatch

def _subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ComparatorError(f"the kit's models hold no subcircuit {name}")
    return match[0]


def _expression(text, name, where):
    match = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", text)
    if not match:
        raise ComparatorError(f"no expression for {name} in {where}")
    return match[1]


class _Zero(dict):
    def __missing__(self, name):
        return math.sqrt if name == "sqrt" else 0.0


def _evaluate(expression, names):
    if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
        raise ComparatorError(f"cannot evaluate the kit's expression {expression}")
    try:
        return float(eval(compile(expression, "kit", "eval"), {"__builtins__": {}}, names))
    except Exception as error:  # noqa: BLE001, any failure of a foreign expression is a kit error
        raise ComparatorError(f"cannot evaluate the kit's expression {expression}: {error}") from None


def threshold_sigma(kit, device, w_um, l_um, mult=1):
    """Sigma of one device's threshold from the kit's mismatch term, in volts.

    The kit's delvto expression is evaluated with its Gaussian draw at one and at zero, with every
    corner parameter at zero, so the difference is the term that one sigma of mismatch adds.
    """
    folder = kit.models.parent / "continuous"
    try:
        models = (folder / "models_fet.spice").read_text()
        constants = (folder / "models_global.spice").read_text()
    except OSError as error:
        raise ComparatorError(f"cannot read the kit's models: {error}") from None
    name = kit.devices[device]
    block = _subcircuit(models, name)
    delvto = _expression(block, "delvto", name)
    if "swx_vth" in delvto:
        delvto = delvto.replace("swx_vth", f"({_expression(block, 'swx_vth', name)})")
    gauss = re.compile(r"AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)
    if not gauss.search(delvto):
        raise ComparatorError(f"{name}: no unit Gaussian draw in its delvto expression")
    coefficient = re.search(rf"\bsw_mm_vth0_{name}\s*=\s*([-+0-9.eE]+)", constants)
    if not coefficient:
        raise ComparatorError(f"no threshold mismatch coefficient for {name} in {folder / 'models_global.spice'}")
    names = _Zero(l=l_um, w=w_um, mult=mult, mismatch_factor=1.0, MC_MM_SWITCH=1.0)
    names[f"sw_mm_vth0_{name}"] = float(coefficient[1])
    drawn = _evaluate(gauss.sub("1.0", delvto), names) - _evaluate(gauss.sub("0.0", delvto), names)
    return abs(drawn)


# Operating point of the integration phase

def input_current(table, corner, tail_v):
    """Drain current of one input finger at mid-integration."""
    vgs = corner.vdd / 2 - tail_v
    vds = (1 - DROP / 2) * corner.vdd - tail_v
    return table.value("id_w", INPUT_L_UM, vgs, vds, tail_v - BODY_V) * FINGER_UM


def tail_voltage(tables, corner, sizes):
    """Tail node voltage at mid-integration, where the tail carries both input currents."""
    nfet = table(tables, "nfet", corner)

    def excess(tail_v):
        carried = nfet.value("id_w", TAIL_L_UM, corner.vdd, tail_v, 0.0) * FINGER_UM * sizes.tail_fingers
        return carried - 2 * sizes.input_fingers * input_current(nfet, corner, tail_v)

    # A tail that carries more than the pair at the table's lowest drain voltage is taken at that voltage
    low, high = nfet.axes["vds"][0], min(corner.vdd / 2 - 0.05, BODY_V + nfet.axes["vsb"][-1])
    if excess(low) > 0:
        return low
    if excess(high) < 0:
        raise ComparatorError(f"{corner.name}: the tail cannot carry the input pair's current")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    return (low + high) / 2


def capacitances(tables, corner, sizes, tail_v):
    """Capacitance on each integration node and each latch output, in farads."""
    nfet, pfet = table(tables, "nfet", corner), table(tables, "pfet", corner)
    vdd = corner.vdd
    mid = (1 - DROP / 2) * vdd
    small = nfet.axes["vds"][0]
    vsb = tail_v - BODY_V
    pair = nfet.value("cdd_w", INPUT_L_UM, vdd / 2 - tail_v, mid - tail_v, vsb) * sizes.input_fingers
    latch_source = (nfet.value("cgs_w", LATCH_N_L_UM, small, small, 0.0) + nfet.value("cdb_w", LATCH_N_L_UM, small, small, 0.0))
    reset = pfet.value("cdd_w", LOGIC_L_UM, small, vdd - mid, 0.0) * sizes.reset_fingers
    cap = nfet.value("cgg_w", CAP_L_UM, mid, small, 0.0) * sizes.cap_fingers
    node_p = pair + latch_source * sizes.latch_n_fingers + reset + cap
    if sizes.trim:
        node_p += sizes.trim.integration_load(tables, corner, tail_v)

    # Latch outputs carry both latch drains, the other side's gates, a reset drain and an inverter
    drains = (nfet.value("cdd_w", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_n_fingers
              + pfet.value("cdd_w", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_p_fingers)
    gates = (nfet.value("cgg_w", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_n_fingers
             + pfet.value("cgg_w", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_p_fingers)
    inverter = (nfet.value("cgg_w", LOGIC_L_UM, vdd / 2, vdd / 2, 0.0) * INVERTER["nfet"]
                + pfet.value("cgg_w", LOGIC_L_UM, vdd / 2, vdd / 2, 0.0) * INVERTER["pfet"])
    node_x = drains + gates + reset + inverter
    return node_p, node_x


# Noise factor of the input device

def gamma_deck(kit, corner, tail_v):
    """Deck that prints the input finger's drain noise over 4kT gm at mid-integration."""
    vdd = corner.vdd
    mid = (1 - DROP / 2) * vdd
    name = kit.devices["nfet"]
    kelvin = corner.temp + KELVIN
    return "\n".join([
        f"Input device noise factor at {corner.name}",
        *gmid.fet_library(kit, corner.process),
        f".temp {corner.temp}",
        f"Vg g 0 dc {vdd / 2:.6g} ac 1",
        f"Vs s 0 {tail_v:.6g}",
        f"Vb b 0 {BODY_V:.6g}",
        f"Vh h 0 {mid:.6g}",
        "* Read the drain noise as a voltage across one noiseless ohm",
        "Rd d h 1 noisy=0",
        f"X1 d g s b {name} W={FINGER_UM:g} L={INPUT_L_UM:g} nf=1",
        ".control",
        "op",
        f"let gm = @m.x1.m{name}[gm]",
        f"noise v(d) vg lin 2 {NOISE_FREQUENCY_HZ:g} {2 * NOISE_FREQUENCY_HZ:g}",
        "setplot noise1",
        f"let gamma = onoise_spectrum[0]^2/(4*{BOLTZMANN}*{kelvin}*op1.gm)",
        "print gamma",
        ".endc",
        ".end",
        "",
    ])


def gamma(kit, corner, tail_v, folder):
    value, = ngspice.run(gamma_deck(kit, corner, tail_v), folder).need("gamma")
    if not 0.3 < value < 10:
        raise ComparatorError(f"{corner.name}: noise factor {value:.3g} of the input device is not plausible")
    return value


# Predictions

def predict(kit, tables, sizes, corner, reference, gamma_value, noise_target_lsb=None):
    """Noise, offset and decision time of one corner from the tables, in the reference's LSB."""
    nfet, pfet = table(tables, "nfet", corner), table(tables, "pfet", corner)
    vdd, lsb = corner.vdd, reference.lsb(corner)
    tail_v = tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * vdd
    vgs, vds, vsb = vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V
    current = input_current(nfet, corner, tail_v) * sizes.input_fingers
    gm_id = nfet.value("gm_id", INPUT_L_UM, vgs, vds, vsb)
    node_p, node_x = capacitances(tables, corner, sizes, tail_v)

    # Noise of the integration: sigma^2 = 4 kT gamma / (gm Tint)
    tint = node_p * DROP * vdd / current
    kelvin = corner.temp + KELVIN
    noise = math.sqrt(4 * BOLTZMANN * kelvin * gamma_value / (gm_id * current * tint)) / lsb

    # Offset: the input pair, and the NMOS latch pair over the integration gain. The PMOS pair conducts only
    # once the outputs have parted, so its mismatch is left out.
    gain = gm_id * DROP * vdd
    pair = threshold_sigma(kit, "nfet", sizes.input_fingers * FINGER_UM, INPUT_L_UM)
    latch_n = threshold_sigma(kit, "nfet", sizes.latch_n_fingers * FINGER_UM, LATCH_N_L_UM)
    offset = math.sqrt(2 * pair ** 2 + 2 * latch_n ** 2 / gain ** 2) / lsb

    # Decision: P falls until the latch NMOS conducts, X falls until the PMOS does, then regeneration
    threshold_n = nfet.value("vth", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0)
    threshold_p = pfet.value("vth", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0)
    falling = (node_p * threshold_n + (node_p + node_x) * threshold_p) / current
    gm_latch = (nfet.value("gm_w", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_n_fingers
                + pfet.value("gm_w", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_p_fingers) * FINGER_UM
    tau = node_x / gm_latch
    # Regeneration starts from the input's share of the common-mode fall, gm/ID times the input
    start = gm_id * INPUT_STEP_LSB * lsb * (threshold_n + threshold_p)
    regeneration = tau * math.log(vdd / 2 / start)
    drive = nfet.value("id_w", LOGIC_L_UM, vdd, vdd / 2, 0.0) * INVERTER["nfet"]
    gates = (OUTPUT_LOAD_F + (LOGIC_STAGES - 1) * GATE_LOAD_F) * vdd / 2 / drive
    decision = falling + regeneration + gates

    target = noise_target_lsb if noise_target_lsb is not None else float("nan")
    return Prediction(corner.name, tail_v, current * 1e6, gm_id, gamma_value, node_p * 1e15, tint * 1e9, noise,
                      target, offset, decision * 1e9, lsb * 1e3,
                      {"tail_at_table_floor": bool(tail_v <= nfet.axes["vds"][0]), "node_x_ff": node_x * 1e15,
                       "tau_ps": tau * 1e12, "falling_ns": falling * 1e9, "regeneration_ns": regeneration * 1e9,
                       "gain": gain})


def noise_target(spec, corner):
    """The specification's noise allowance, which holds at every corner in that corner's LSB."""
    return spec.comparator_noise_lsb


def _smallest(check, start, step=1):
    for count in range(start, MAX_FINGERS + 1, step):
        if check(count):
            return count
    return None


def size_core(kit, spec, tables, folder, jobs=None):
    """Input pair, tail and integration capacitors without the trim, their predictions, and the function that
    sizes the capacitors again for a trim."""
    folder = Path(folder)
    reference = spec.reference
    sizes = Sizes(input_fingers=2, tail_fingers=2, latch_n_fingers=2, latch_p_fingers=2, cap_fingers=0)

    # Input pair, with the tail that it needs, for the offset target at every corner
    def offset_met(count):
        sizes.input_fingers = count
        sizes.tail_fingers = _smallest(lambda tail: _tail_met(tables, sizes, tail), 1)
        if sizes.tail_fingers is None:
            raise ComparatorError(f"no tail of up to {MAX_FINGERS} fingers holds the tail node to {TAIL_DROP_V} V "
                                  f"under {count} input fingers")
        return all(predict(kit, tables, sizes, corner, reference, 1.0).offset_sigma_lsb <= OFFSET_TARGET_LSB
                   for corner in kits.CORNERS)

    if _smallest(offset_met, 2, 2) is None:
        raise ComparatorError(f"no input pair of up to {MAX_FINGERS} fingers meets {OFFSET_TARGET_LSB} LSB of offset")

    # Noise factor of the input device at each corner
    count = jobs or len(os.sched_getaffinity(0))
    biases = {corner.name: tail_voltage(tables, corner, sizes) for corner in kits.CORNERS}
    with ThreadPoolExecutor(max_workers=count) as pool:
        factors = dict(zip(biases, pool.map(
            lambda corner: gamma(kit, corner, biases[corner.name], folder / "gamma" / corner.name), kits.CORNERS)))

    # Integration capacitors for the noise allowance at every corner, with whatever trim the cell holds
    def capacitors(trim):
        sizes.trim = trim
        return integration_capacitors(kit, spec, tables, sizes, factors)

    return sizes, capacitors(None), capacitors


def integration_capacitors(kit, spec, tables, sizes, factors):
    """Set sizes.cap_fingers to the fewest fingers whose predicted noise is at most the specification's allowance
    at every corner, in that corner's LSB, and return the predictions. factors holds the input device's noise
    factor at each corner."""
    reference = spec.reference

    def noise_met(count):
        sizes.cap_fingers = count
        return all(predict(kit, tables, sizes, corner, reference, factors[corner.name]).noise_lsb
                   <= noise_target(spec, corner) for corner in kits.CORNERS)

    if _smallest(noise_met, 0) is None:
        sizes.cap_fingers = MAX_FINGERS
        worst = max((predict(kit, tables, sizes, corner, reference, factors[corner.name]) for corner in kits.CORNERS),
                    key=lambda each: each.noise_lsb)
        raise ComparatorError(f"no integration capacitor of up to {MAX_FINGERS} fingers holds the noise to the "
                              f"allowance of {spec.comparator_noise_lsb:g} LSB at every corner; {MAX_FINGERS} fingers "
                              f"give {worst.noise_lsb:.3f} LSB at {worst.corner}")
    return [predict(kit, tables, sizes, corner, reference, factors[corner.name], noise_target(spec, corner))
            for corner in kits.CORNERS]


def _tail_met(tables, sizes, count):
    trial = replace(sizes, tail_fingers=count)
    try:
        return all(tail_voltage(tables, corner, trial) <= TAIL_DROP_V for corner in kits.CORNERS)
    except ComparatorError:
        return False


# Comparator noise in transients

def noise_line(name, positive, negative, sigma_v, period_s):
    """A source in series with the input that holds one Gaussian value for each clock period.

    It is a trrandom source rather than trnoise, because ngspice draws trnoise's values afresh on every run
    whatever the seed, so a bench that used it would not repeat.
    """
    if not (sigma_v > 0 and period_s > 0 and math.isfinite(sigma_v) and math.isfinite(period_s)):
        raise ComparatorError(f"the noise source needs a positive sigma and period, not {sigma_v!r} and {period_s!r}")
    return f"{name} {positive} {negative} dc 0 trrandom(2 {period_s:.6g} 0 {sigma_v:.6g} 0)"


# Bench on the schematic

def bench_deck(kit, corner, netlist, bench, reference, instance, memory=True):
    """The comparator bench with the transistor models, temperature, supply and reference of one corner, and its
    instance of the cell written for the cell's ports. Without memory the deck ends before its memory case."""
    text = Path(bench).read_text()
    if not memory:
        head, found, _ = text.partition(MEMORY_CASE)
        if not found:
            raise ComparatorError(f"{bench} holds no line '{MEMORY_CASE}' before its memory case")
        text = head + ".endc\n.end\n"
    lines = [instance if BENCH_INSTANCE.match(line) else line for line in text.split("\n")]
    return "\n".join([lines[0], *kits.library(kit, corner), f".temp {corner.temp}",
                      f".param vdd={corner.vdd}", reference.spice("the specification"),
                      f'.include "{Path(netlist).resolve()}"', *lines[1:]])


def bench_instance(bench):
    """The bench's one instance of the cell; none or more than one stops the sizer."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise ComparatorError(f"cannot read the bench {bench}: {error.strerror}") from None
    found = [line for line in text.split("\n") if BENCH_INSTANCE.match(line)]
    if len(found) != 1:
        raise ComparatorError(f"{bench} holds {len(found)} instances Xdut of comparator, not one")
    return found[0]


FIGURES = ("noise_lsb", "decision_ns", "tint_ns", "small_ns", "energy_pj", "clock_ff")


def simulate(kit, netlist, bench, reference, instance, folder, jobs=None):
    """Run the bench without its memory case at every corner and return {corner: {figure: value}}."""
    folder = Path(folder)
    count = jobs or len(os.sched_getaffinity(0))

    def one(corner):
        deck = bench_deck(kit, corner, netlist, bench, reference, instance, memory=False)
        return corner.name, dict(zip(FIGURES, ngspice.run(deck, folder / corner.name).need(*FIGURES)))

    with ThreadPoolExecutor(max_workers=count) as pool:
        return dict(pool.map(one, kits.CORNERS))


LIMITS = {"noise_lsb": reducer.Limit(max=NOISE_LIMIT_LSB, unit="LSB"), "decision_ns": reducer.Limit(max=40.0, unit="ns")}


def write(sizes, predictions, simulated, trim, reference, folder):
    """comparator.json, with the trim's choice as the trim module gives it."""
    data = {"reference": reference.to_json(), "sizes": asdict(sizes),
            "predicted": [asdict(each) for each in predictions], "simulated": simulated, "trim": trim}
    (Path(folder) / "comparator.json").write_text(json.dumps(data, indent=1) + "\n")


def report(spec, sizes, predictions, simulated, thresholds):
    lines = ["", "## Comparator", "",
             f"StrongARM with an NMOS input pair of {sizes.input_fingers} fingers of {FINGER_UM:g} um at "
             f"L = {INPUT_L_UM:g} um, sized for at most {spec.comparator_noise_lsb:g} LSB of noise at every corner, and "
             f"an offset sigma of at most {OFFSET_TARGET_LSB:g} LSB.", "",
             f"Every figure in LSB is in the LSB of its own corner, 2 VREF / {2 ** spec.resolution}, where VREF "
             + ("follows the supply." if spec.reference.follows_supply else f"is held at {spec.vref:g} V."), "",
             "| Device | Type | W (um) | L (um) | Fingers |", "|---|---|---|---|---|"]
    for device in sizes.devices():
        lines.append(f"| {device.name} | {device.kind} | {device.w_um:g} | {device.l_um:g} | {device.fingers} |")
    lines += ["", "| Corner | LSB (mV) | Tail (V) | ID (uA) | gm/ID (1/V) | gamma | C (fF) | Tint predicted (ns) | "
                  "Tint simulated (ns) | Noise allowance (LSB) | Noise predicted (LSB) | Noise simulated (LSB) | "
                  "Offset sigma (LSB) | Decision predicted (ns) | Decision simulated (ns) | Decision at 0.001 LSB (ns) | "
                  "Energy a decision (pJ) | Clock load (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for each in predictions:
        run = simulated[each.corner]
        tail = f"< {each.tail_v:.3f}" if each.extra["tail_at_table_floor"] else f"{each.tail_v:.3f}"
        lines.append(f"| {each.corner} | {each.lsb_mv:.4f} | {tail} | {each.id_ua:.1f} | {each.gm_id:.2f} | {each.gamma:.2f} | "
                     f"{each.cap_ff:.1f} | {each.tint_ns:.3f} | {run['tint_ns']:.3f} | {each.noise_target_lsb:g} | "
                     f"{each.noise_lsb:.3f} | {run['noise_lsb']:.3f} | {each.offset_sigma_lsb:.2f} | {each.decision_ns:.2f} | "
                     f"{run['decision_ns']:.2f} | {run['small_ns']:.2f} | {run['energy_pj']:.3f} | {run['clock_ff']:.2f} |")
    lines += ["", "Worst corner of each simulated figure, against the specification's rows:", "",
              reducer.table(reducer.worst(simulated, LIMITS)), "",
              "Thresholds of one 1 um finger from the gm/ID tables, at VGS = VDS = VDD/2 and VSB = 0:", "",
              thresholds]
    return "\n".join(lines)
