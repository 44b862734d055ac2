"""StrongARM comparator sizing"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import corners as reducer
from . import gmid
from . import kit as kits
from . import ngspice
from . import schematic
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
# Budgets: the allowance holds at tt and a third more at any other corner
CORNER_NOISE_FACTOR = 4 / 3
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

# Trim: a sign and magnitude coarse code on auxiliary input devices, and a direction and 4-bit fine count on the bodies
FINE_BITS = 4
FINE_COUNT = 2 ** FINE_BITS - 1
AUX_W_UM = 0.42
# Lengths of the auxiliary units in the order tried. The longest come last, because they are needed only where the
# fine reach is short (a coarse LSB) and they take the most area.
AUX_LENGTHS_UM = (2.0, 1.5, 1.0, 3.0, 4.0)
MAGNITUDE_WIDTHS = (1, 2, 3, 4)
SWITCH_W_UM = 0.42
SWITCH_L_UM = 0.15
# A parked source's capacitance unbalances the two sides, so its switches take the smallest widths
PARK_W_UM = 0.42
RANGE_FACTOR = 1.3
COARSE_STEP_LIMIT_LSB = 7.0
FINE_STEP_LIMIT_LSB = 0.5
# Mismatch margins, in sigma, on the auxiliary devices' current and on the ladder's steps
TRIM_SIGMAS = 3.0
# The fine reach must exceed the largest coarse step by this factor, so a search that ends one coarse step past
# zero never runs out of fine codes, whatever the fine steps' spread and the comparator's noise near the toggle
REACH_MARGIN = 1.25
# The fine step is designed to this at its largest corner, below its limit by more than the ladder's mismatch
FINE_STEP_TARGET_LSB = 0.47
# Ladder from VDD: its middle tap sits at BODY_V at the nominal supply, and no tap may pass TAP_LIMIT_V at any corner
TAP_LIMIT_V = 0.2
# A coarse LSB asks for a larger tap step than the ladder can hold, so the step is capped where the top tap comes
# within 5 % of its limit at the highest supply, since the taps follow VDD
LARGEST_TAP_STEP_V = (0.95 * TAP_LIMIT_V * kits.SUPPLY_NOMINAL / max(corner.vdd for corner in kits.CORNERS)
                      - BODY_V) / FINE_COUNT
# Passes of the tap step's design against the ladder's mismatch, which grows as the segments shorten
LADDER_PASSES = 8
LADDER_LIMIT_A = 2e-6
LADDER_OHM = 1.5e6
LADDER_W_UM = 1.41
TOP_W_UM = 0.35
TOP_MAX_L_UM = 40.0
TAPS = 2 * FINE_COUNT + 1
# Decoupling on each body: pfet gates with the well at VDD, so the channel stays inverted at 0.05 V to 0.2 V
DECAP_W_UM = 4.0
DECAP_L_UM = 4.0
DECAP_FINGERS = 8


class ComparatorError(Exception):
    pass


@dataclass
class Trim:
    magnitude_bits: int
    aux_l_um: float
    # Tap spacing at the nominal supply, and the resistors that make it
    tap_step_v: float
    segment_l_um: float
    bottom_l_um: float
    top_count: int
    top_l_um: float

    @property
    def coarse_count(self):
        return 2 ** self.magnitude_bits - 1


@dataclass
class Sizes:
    input_fingers: int
    tail_fingers: int
    latch_n_fingers: int
    latch_p_fingers: int
    cap_fingers: int
    reset_fingers: int = RESET_FINGERS
    trim: Trim | None = None

    def __post_init__(self):
        if isinstance(self.trim, dict):
            self.trim = Trim(**self.trim)

    def ports(self):
        """The cell's ports: the core's, then the coarse code (sign, magnitude LSB first) and the fine code."""
        found = list(PORTS)
        if not self.trim:
            return found + ["BODYP", "BODYN"]
        found += ["CSIGN", *(f"CMAG{bit}" for bit in range(self.trim.magnitude_bits)),
                      "FDIR", *(f"FINE{bit}" for bit in range(FINE_BITS))]
        return found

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
            found += trim_devices(self.trim, fet)
        return found


def _inverter(fet, name, out, given):
    return [fet(f"{name}N", "nfet", out, given, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
            fet(f"{name}P", "pfet", out, given, "VDD", "VDD", 1, LOGIC_L_UM, SMALL["pfet"])]


def _nor(fet, name, out, first, second):
    return [fet(f"{name}P1", "pfet", f"{name}S", first, "VDD", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
            fet(f"{name}P2", "pfet", out, second, f"{name}S", "VDD", 1, LOGIC_L_UM, NAND["pfet"]),
            fet(f"{name}N1", "nfet", out, first, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"]),
            fet(f"{name}N2", "nfet", out, second, "VSS", "VSS", 1, LOGIC_L_UM, SMALL["nfet"])]


def trim_devices(trim, fet):
    """Auxiliary input devices with their decoder, and the body ladder with its two tap trees."""
    found = _inverter(fet, "MCS", "CSB", "CSIGN")

    # Bit k enables 2^k auxiliary units on the left (sign high) or the right. A disabled unit's source is held at its
    # drain, since a floating source charges from the input during evaluation and skews the decision. Every device
    # of a bit scales with its units, the park switch too, so the capacitance that a bit moves off its side is
    # binary-weighted like its current and the coarse steps stay monotonic.
    for bit in range(trim.magnitude_bits):
        units = 2 ** bit
        found += _inverter(fet, f"MCM{bit}", f"CMB{bit}", f"CMAG{bit}")
        for side, enable, drain, gate, body, sign in (("L", f"ENL{bit}", "P", "INP", "BODYP", "CSB"),
                                                      ("R", f"ENR{bit}", "Q", "INN", "BODYN", "CSIGN")):
            source = f"A{side}{bit}"
            found += _nor(fet, f"ME{side}{bit}", enable, f"CMB{bit}", sign)
            found += [fet(f"MA{side}{bit}", "nfet", drain, gate, source, body, units, trim.aux_l_um, AUX_W_UM),
                      fet(f"MS{side}{bit}", "nfet", source, enable, "T", "VSS", units, SWITCH_L_UM, SWITCH_W_UM),
                      fet(f"MK{side}{bit}", "pfet", source, enable, drain, "VDD", units, LOGIC_L_UM, PARK_W_UM)]

    # Two trees pick the taps above and below the middle for the fine count, and the direction sends one to each body
    found += _inverter(fet, "MFD", "FDB", "FDIR")
    for bit in range(FINE_BITS):
        found += _inverter(fet, f"MF{bit}", f"FNB{bit}", f"FINE{bit}")
    for tree, sense in (("U", 1), ("D", -1)):
        nodes = [f"LT{FINE_COUNT + sense * count}" for count in range(FINE_COUNT + 1)]
        for bit in range(FINE_BITS):
            merged = [f"{tree}{bit + 1}_{index}" if len(nodes) > 2 else f"TAP{tree}" for index in range(len(nodes) // 2)]
            for index, out in enumerate(merged):
                for parity, gate in ((0, f"FNB{bit}"), (1, f"FINE{bit}")):
                    found.append(fet(f"MT{tree}{bit}_{2 * index + parity}", "nfet", out, gate,
                                     nodes[2 * index + parity], "VSS", 1, SWITCH_L_UM, SWITCH_W_UM))
            nodes = merged
    found += [fet("MBPU", "nfet", "BODYP", "FDIR", "TAPU", "VSS", 1, SWITCH_L_UM, SWITCH_W_UM),
              fet("MBPD", "nfet", "BODYP", "FDB", "TAPD", "VSS", 1, SWITCH_L_UM, SWITCH_W_UM),
              fet("MBNU", "nfet", "BODYN", "FDB", "TAPU", "VSS", 1, SWITCH_L_UM, SWITCH_W_UM),
              fet("MBND", "nfet", "BODYN", "FDIR", "TAPD", "VSS", 1, SWITCH_L_UM, SWITCH_W_UM)]
    for body, side in (("BODYP", "P"), ("BODYN", "N")):
        found.append(fet(f"MD{side}", "pfet", "VDD", body, "VDD", "VDD", DECAP_FINGERS, DECAP_L_UM, DECAP_W_UM))

    # Ladder: a chain of narrow resistors from VDD to the top tap, equal segments between taps, one to VSS
    chain = ["VDD", *(f"LTOP{index}" for index in range(1, trim.top_count)), f"LT{TAPS - 1}"]
    for index in range(trim.top_count):
        found.append(Device.resistor(f"RT{index}", chain[index], chain[index + 1], "VSS", TOP_W_UM, trim.top_l_um))
    for index in range(TAPS - 1):
        found.append(Device.resistor(f"RS{index}", f"LT{index}", f"LT{index + 1}", "VSS", LADDER_W_UM,
                                     trim.segment_l_um))
    found.append(Device.resistor("RB", "VSS", "LT0", "VSS", LADDER_W_UM, trim.bottom_l_um))
    return found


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


def _table(tables, device, corner):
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

def _input_current(table, corner, tail_v):
    """Drain current of one input finger at mid-integration."""
    vgs = corner.vdd / 2 - tail_v
    vds = (1 - DROP / 2) * corner.vdd - tail_v
    return table.value("id_w", INPUT_L_UM, vgs, vds, tail_v - BODY_V) * FINGER_UM


def tail_voltage(tables, corner, sizes):
    """Tail node voltage at mid-integration, where the tail carries both input currents."""
    nfet = _table(tables, "nfet", corner)

    def excess(tail_v):
        carried = nfet.value("id_w", TAIL_L_UM, corner.vdd, tail_v, 0.0) * FINGER_UM * sizes.tail_fingers
        return carried - 2 * sizes.input_fingers * _input_current(nfet, corner, tail_v)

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


def _capacitances(tables, corner, sizes, tail_v):
    """Capacitance on each integration node and each latch output, in farads."""
    nfet, pfet = _table(tables, "nfet", corner), _table(tables, "pfet", corner)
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
        # Every auxiliary drain, and at code zero every parked source, hangs on its side's integration node
        units = sizes.trim.coarse_count
        drains = nfet.value("cdd_w", sizes.trim.aux_l_um, vdd / 2 - tail_v, mid - tail_v, vsb) * AUX_W_UM * units
        node_p += drains + sum(_parked(tables, corner, sizes.trim, tail_v, bit)
                               for bit in range(sizes.trim.magnitude_bits))

    # Latch outputs carry both latch drains, the other side's gates, a reset drain and an inverter
    drains = (nfet.value("cdd_w", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_n_fingers
              + pfet.value("cdd_w", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_p_fingers)
    gates = (nfet.value("cgg_w", LATCH_N_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_n_fingers
             + pfet.value("cgg_w", LATCH_P_L_UM, vdd / 2, vdd / 2, 0.0) * sizes.latch_p_fingers)
    inverter = (nfet.value("cgg_w", LOGIC_L_UM, vdd / 2, vdd / 2, 0.0) * INVERTER["nfet"]
                + pfet.value("cgg_w", LOGIC_L_UM, vdd / 2, vdd / 2, 0.0) * INVERTER["pfet"])
    node_x = drains + gates + reset + inverter
    return node_p, node_x


# Trim

def _parked(tables, corner, trim, tail_v, bit):
    """Capacitance that a disabled bit's source node adds to its integration node, in farads."""
    nfet, pfet = _table(tables, "nfet", corner), _table(tables, "pfet", corner)
    vdd = corner.vdd
    mid = (1 - DROP / 2) * vdd
    units = 2 ** bit
    source = nfet.value("cdb_w", trim.aux_l_um, vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V) * AUX_W_UM
    switch = nfet.value("cdb_w", SWITCH_L_UM, nfet.axes["vgs"][0], mid, 0.0) * SWITCH_W_UM
    park = pfet.value("cdd_w", LOGIC_L_UM, pfet.axes["vgs"][0], vdd - mid, 0.0) * PARK_W_UM
    return units * (source + switch + park)


def _tail_with(tables, corner, sizes, extra_um, aux_l_um):
    """Tail voltage at mid-integration with extra auxiliary width on one side, and the auxiliary current."""
    nfet = _table(tables, "nfet", corner)
    vdd = corner.vdd

    def aux(tail_v):
        return nfet.value("id_w", aux_l_um, vdd / 2 - tail_v, (1 - DROP / 2) * vdd - tail_v, tail_v - BODY_V) * extra_um

    def excess(tail_v):
        carried = nfet.value("id_w", TAIL_L_UM, vdd, tail_v, 0.0) * FINGER_UM * sizes.tail_fingers
        return carried - 2 * sizes.input_fingers * _input_current(nfet, corner, tail_v) - aux(tail_v)

    low, high = nfet.axes["vds"][0], min(vdd / 2 - 0.05, BODY_V + nfet.axes["vsb"][-1])
    if excess(low) > 0:
        return low, aux(low)
    if excess(high) < 0:
        raise ComparatorError(f"{corner.name}: the tail cannot carry the input pair and the trim devices")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    return (low + high) / 2, aux((low + high) / 2)


def coarse_levels(tables, corner, sizes, trim, reference):
    """Trip point in LSB at each coarse magnitude 0 .. M with the sign high, from the tables.

    An enabled unit adds its current to the left side, and the parked units of the same bits on the right
    add their capacitance there. Both move the trip point negative, by their share over gm/ID.
    """
    nfet = _table(tables, "nfet", corner)
    vdd, lsb = corner.vdd, reference.lsb(corner)
    mid = (1 - DROP / 2) * vdd
    base_tail = tail_voltage(tables, corner, sizes)
    node_p, _ = _capacitances(tables, corner, Sizes(**{**asdict(sizes), "trim": trim}), base_tail)
    levels = []
    for magnitude in range(trim.coarse_count + 1):
        bits = [bit for bit in range(trim.magnitude_bits) if magnitude >> bit & 1]
        tail_v, extra = _tail_with(tables, corner, sizes, AUX_W_UM * magnitude, trim.aux_l_um)
        main = _input_current(nfet, corner, tail_v) * sizes.input_fingers
        gm_id = nfet.value("gm_id", INPUT_L_UM, vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V)
        parked = sum(_parked(tables, corner, trim, tail_v, bit) for bit in bits)
        levels.append(-(extra / main + parked / node_p) / gm_id / lsb)
    return levels


def unit_current_sigma(kit, tables, corner, sizes, trim):
    """Relative sigma of one auxiliary unit's current from its threshold mismatch."""
    nfet = _table(tables, "nfet", corner)
    tail_v = tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * corner.vdd
    gm_id = nfet.value("gm_id", trim.aux_l_um, corner.vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V)
    return gm_id * threshold_sigma(kit, "nfet", AUX_W_UM, trim.aux_l_um)


def step_sigmas(magnitude_bits, unit_sigma):
    """Relative sigma of each coarse step c -> c + 1, in units of one unit's current, from the bits that switch."""
    found = []
    for code in range(2 ** magnitude_bits - 1):
        switched = [bit for bit in range(magnitude_bits) if (code ^ (code + 1)) >> bit & 1]
        found.append(unit_sigma * math.sqrt(sum(2 ** bit for bit in switched)))
    return found


def body_sensitivity(tables, corner, sizes):
    """Trip point moved by one volt of differential body voltage, gmbs over gm of the input device."""
    nfet = _table(tables, "nfet", corner)
    tail_v = tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * corner.vdd
    bias = (INPUT_L_UM, corner.vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V)
    return nfet.value("gmbs_w", *bias) / nfet.value("gm_w", *bias)


def ladder(kit, trim, corner):
    """Static current and lowest, middle and highest tap of the ladder at a corner, from the card."""
    def ohm(width, length, count=1):
        return kits.xhigh_po_ohm(kit, width, length, corner.passives) * count

    top = ohm(TOP_W_UM, trim.top_l_um, trim.top_count)
    segment = ohm(LADDER_W_UM, trim.segment_l_um)
    bottom = ohm(LADDER_W_UM, trim.bottom_l_um)
    current = corner.vdd / (top + segment * (TAPS - 1) + bottom)
    return {"current_ua": current * 1e6, "low_v": current * bottom,
            "middle_v": current * (bottom + segment * FINE_COUNT), "high_v": current * (bottom + segment * (TAPS - 1)),
            "step_v": current * segment}


def ladder_sigma(trim):
    """Relative sigma of one fine step, which moves one tap up a segment and the other down one."""
    body = 4.64e-2 / math.sqrt(LADDER_W_UM * trim.segment_l_um)
    head = 6.3e-2 / math.sqrt(LADDER_W_UM)
    return math.hypot(body, head * 0.05) / math.sqrt(2)


def design_ladder(kit, tap_step_v):
    """Resistor lengths for the tap step at the nominal supply, with the middle tap at BODY_V."""
    current = kits.SUPPLY_NOMINAL / LADDER_OHM
    bottom_v = BODY_V - FINE_COUNT * tap_step_v
    top_v = kits.SUPPLY_NOMINAL - BODY_V - FINE_COUNT * tap_step_v
    if bottom_v <= 0:
        raise ComparatorError(f"a tap step of {tap_step_v * 1e3:.2f} mV takes the lowest tap below VSS")
    top_count = math.ceil(kits.xhigh_po_length(kit, TOP_W_UM, top_v / current) / TOP_MAX_L_UM)
    return {"tap_step_v": tap_step_v,
            "segment_l_um": kits.xhigh_po_length(kit, LADDER_W_UM, tap_step_v / current),
            "bottom_l_um": kits.xhigh_po_length(kit, LADDER_W_UM, bottom_v / current),
            "top_count": top_count,
            "top_l_um": kits.xhigh_po_length(kit, TOP_W_UM, top_v / current / top_count)}


def ladder_for(kit, tables, sizes, reference):
    """Ladder for the fine target at the corner where the body moves the trip point most.

    The tap step is capped where the taps would leave their range, and shortened until the fine step stays within
    its limit at +3 sigma of the ladder's mismatch, which grows as the segments shorten.
    """
    largest = max(body_sensitivity(tables, corner, sizes) * 2 * corner.vdd / kits.SUPPLY_NOMINAL
                  / reference.lsb(corner) for corner in kits.CORNERS)
    step = min(FINE_STEP_TARGET_LSB / largest, LARGEST_TAP_STEP_V)
    for _ in range(LADDER_PASSES):
        resistors = design_ladder(kit, step)
        trim = Trim(0, 0.0, **resistors)
        high = max(body_sensitivity(tables, corner, sizes) * 2 * ladder(kit, trim, corner)["step_v"]
                   / reference.lsb(corner) for corner in kits.CORNERS) * (1 + TRIM_SIGMAS * ladder_sigma(trim))
        if high <= FINE_STEP_LIMIT_LSB:
            return resistors
        step *= 0.999 * FINE_STEP_LIMIT_LSB / high
    raise ComparatorError(f"no tap step holds the fine step within {FINE_STEP_LIMIT_LSB:g} LSB at "
                          f"+{TRIM_SIGMAS:g} sigma after {LADDER_PASSES} passes")


@dataclass
class TrimPrediction:
    corner: str
    levels_lsb: list
    steps_lsb: list
    step_high_lsb: list
    range_lsb: float
    range_low_lsb: float
    needed_lsb: float
    fine_lsb: float
    fine_low_lsb: float
    fine_high_lsb: float
    reach_lsb: float
    offset_sigma_lsb: float
    unit_sigma: float
    ladder: dict
    simulated_ladder: dict | None = None


def predict_trim(kit, tables, sizes, trim, corner, reference, offset_sigma_lsb, levels=None, fine=None):
    """Steps, range and reach at a corner, from the tables or from simulated levels and fine step when given."""
    levels = levels if levels is not None else coarse_levels(tables, corner, sizes, trim, reference)
    unit = -levels[1] if len(levels) > 1 else 0.0
    unit_sigma = unit_current_sigma(kit, tables, corner, sizes, trim)
    steps = [levels[index] - levels[index + 1] for index in range(len(levels) - 1)]
    high = [step + TRIM_SIGMAS * sigma * unit for step, sigma in zip(steps, step_sigmas(trim.magnitude_bits, unit_sigma))]
    spread = TRIM_SIGMAS * unit_sigma * unit * math.sqrt(trim.coarse_count)
    taps = ladder(kit, trim, corner)
    if fine is None:
        fine = body_sensitivity(tables, corner, sizes) * 2 * taps["step_v"] / reference.lsb(corner)
    fine_sigma = TRIM_SIGMAS * ladder_sigma(trim)
    return TrimPrediction(corner.name, levels, steps, high, -levels[-1], -levels[-1] - spread,
                          RANGE_FACTOR * 3 * offset_sigma_lsb, fine, fine * (1 - fine_sigma), fine * (1 + fine_sigma),
                          FINE_COUNT * fine * (1 - fine_sigma), offset_sigma_lsb, unit_sigma, taps)


def trim_faults(each):
    """What a predicted corner misses, in words, or an empty list."""
    faults = []
    if min(each.steps_lsb) <= 0:
        faults.append(f"the coarse steps {' '.join(f'{step:.2f}' for step in each.steps_lsb)} LSB are not monotonic")
    if each.range_low_lsb < each.needed_lsb:
        faults.append(f"coarse range {each.range_low_lsb:.2f} LSB at -{TRIM_SIGMAS:g} sigma is short of "
                      f"{RANGE_FACTOR:g} times 3 sigma of offset, {each.needed_lsb:.2f} LSB")
    if max(each.step_high_lsb) >= COARSE_STEP_LIMIT_LSB:
        faults.append(f"a coarse step of {max(each.step_high_lsb):.2f} LSB at +{TRIM_SIGMAS:g} sigma is not below "
                      f"{COARSE_STEP_LIMIT_LSB:g} LSB")
    if max(each.step_high_lsb) * REACH_MARGIN > each.reach_lsb:
        faults.append(f"a coarse step of {max(each.step_high_lsb):.2f} LSB takes more than 1/{REACH_MARGIN:g} of "
                      f"the fine reach of {each.reach_lsb:.2f} LSB")
    if each.fine_high_lsb > FINE_STEP_LIMIT_LSB:
        faults.append(f"the fine step of {each.fine_high_lsb:.3f} LSB at +{TRIM_SIGMAS:g} sigma is above "
                      f"{FINE_STEP_LIMIT_LSB:g} LSB")
    for where, ladder in (("card", each.ladder), ("simulation", each.simulated_ladder)):
        if ladder is None:
            continue
        if ladder["high_v"] > TAP_LIMIT_V or ladder["low_v"] <= 0:
            faults.append(f"the taps span {ladder['low_v']:.3f} V to {ladder['high_v']:.3f} V by the {where}, "
                          f"outside 0 V to {TAP_LIMIT_V:g} V")
        if ladder["current_ua"] * 1e-6 > LADDER_LIMIT_A:
            faults.append(f"the ladder draws {ladder['current_ua']:.2f} uA by the {where}, more than "
                          f"{LADDER_LIMIT_A * 1e6:g} uA")
    return faults


def size_trim(kit, tables, sizes, predictions, reference, folder, jobs=None, capacitors=None):
    """Coarse code width and auxiliary unit, and the ladder, for every corner; the fewest magnitude bits win.

    The tables hold 1 um fingers, and the auxiliary units are 0.42 um wide, in another of the kit's width bins,
    so a candidate that the tables accept is then simulated without mismatch at every corner, and the simulated
    levels and fine step decide, with the predicted mismatch margins.
    """
    sigma = {each.corner: each.offset_sigma_lsb for each in predictions}

    resistors = ladder_for(kit, tables, sizes, reference)

    tried = []
    for width in MAGNITUDE_WIDTHS:
        for length in AUX_LENGTHS_UM:
            trim = Trim(width, length, **resistors)
            found = [predict_trim(kit, tables, sizes, trim, corner, reference, sigma[corner.name])
                     for corner in kits.CORNERS]
            if any(trim_faults(each) for each in found):
                tried.append((width, length, "tables", [f"{each.corner}: {fault}" for each in found
                                                         for fault in trim_faults(each)]))
                continue
            # Time each comparison from the candidate's own decision time, which its devices slow
            loaded = capacitors(trim) if capacitors else predictions
            simulated = simulate_levels(kit, Sizes(**{**asdict(sizes), "trim": trim}), loaded, reference,
                                        Path(folder) / f"trim_{width}_{length:g}", jobs)
            checked = [predict_trim(kit, tables, sizes, trim, corner, reference, sigma[corner.name],
                                    simulated[corner.name]["levels_lsb"], simulated[corner.name]["fine_lsb"])
                       for corner in kits.CORNERS]
            for each in checked:
                run = simulated[each.corner]
                each.simulated_ladder = {"current_ua": run["static_ua"], "low_v": run["tap_low_v"],
                                         "high_v": run["tap_high_v"]}
            faults = [f"{each.corner}: {fault}" for each in checked for fault in trim_faults(each)]
            tried.append((width, length, "simulation", faults))
            if not faults:
                return trim, found, checked, tried
    last = tried[-1]
    raise ComparatorError(f"no coarse code of up to {MAGNITUDE_WIDTHS[-1]} magnitude bits meets the trim's limits; "
                          f"with {last[0]} bits and L = {last[1]:g} um, by {last[2]}: {last[3][0]}")


def simulate_levels(kit, sizes, predictions, reference, folder, jobs=None, corners=kits.CORNERS):
    """Trip points at every coarse magnitude and the fine step, without mismatch, at every corner."""
    # The bench module reads this one's constants, so it is imported here
    from . import trim as bench
    folder = Path(folder)
    netlist = schematic.write_cell("comparator", sizes.ports(), sizes.devices(), folder, kit)
    decisions = {each.corner: each.decision_ns for each in predictions}
    count = jobs or len(os.sched_getaffinity(0))

    def one(corner):
        run = folder / corner.name
        run.mkdir(parents=True, exist_ok=True)
        header = bench.header(kit, corner, None, reference, run / "header.spice")
        text = bench.levels_deck(sizes.trim.magnitude_bits, sizes.trim.tap_step_v, bench.window_ns(decisions, corner.name),
                                 header.resolve(), netlist.resolve())
        return corner.name, bench.read_levels(bench.figures(ngspice.run(text, run / "levels", seed=1)),
                                              sizes.trim.magnitude_bits)

    with ThreadPoolExecutor(max_workers=count) as pool:
        return dict(pool.map(one, corners))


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
    nfet, pfet = _table(tables, "nfet", corner), _table(tables, "pfet", corner)
    vdd, lsb = corner.vdd, reference.lsb(corner)
    tail_v = tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * vdd
    vgs, vds, vsb = vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V
    current = _input_current(nfet, corner, tail_v) * sizes.input_fingers
    gm_id = nfet.value("gm_id", INPUT_L_UM, vgs, vds, vsb)
    node_p, node_x = _capacitances(tables, corner, sizes, tail_v)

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
    return spec.comparator_noise_lsb * (1.0 if corner.name == "tt" else CORNER_NOISE_FACTOR)


def _smallest(check, start, step=1):
    for count in range(start, MAX_FINGERS + 1, step):
        if check(count):
            return count
    return None


def size(kit, spec, tables, folder, jobs=None):
    """Sizes and per-corner predictions of the StrongARM and its trim for the specification's noise allowance."""
    sizes, predictions, capacitors = size_core(kit, spec, tables, folder, jobs)

    # Trim for the predicted offset. Its devices load the integration nodes, so each candidate gets its own
    # capacitors before it is simulated.
    sizes.trim, predicted, simulated, tried = size_trim(kit, tables, sizes, predictions, spec.reference,
                                                        Path(folder) / "trim", jobs, capacitors)
    return sizes, capacitors(sizes.trim), TrimChoice(predicted, simulated, tried)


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

    # Integration capacitors for the noise target at every corner, with whatever trim the cell holds
    def noise_met(count):
        sizes.cap_fingers = count
        return all(predict(kit, tables, sizes, corner, reference, factors[corner.name]).noise_lsb
                   <= noise_target(spec, corner) for corner in kits.CORNERS)

    def capacitors(trim):
        sizes.trim = trim
        if _smallest(noise_met, 0) is None:
            raise ComparatorError(f"no integration capacitor of up to {MAX_FINGERS} fingers meets the noise allowance")
        return [predict(kit, tables, sizes, corner, reference, factors[corner.name], noise_target(spec, corner))
                for corner in kits.CORNERS]

    return sizes, capacitors(None), capacitors


@dataclass
class TrimChoice:
    predicted: list
    simulated: list
    tried: list


def _tail_met(tables, sizes, count):
    trial = Sizes(**{**asdict(sizes), "tail_fingers": count})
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

def bench_deck(kit, corner, netlist, bench, reference):
    """The comparator bench with the transistor models, temperature, supply and reference of one corner."""
    lines = Path(bench).read_text().split("\n")
    return "\n".join([lines[0], *kits.library(kit, corner), f".temp {corner.temp}",
                      f".param vdd={corner.vdd}", reference.spice("the specification"),
                      f'.include "{Path(netlist).resolve()}"', *lines[1:]])


def check_bench(bench, sizes):
    """Stop unless the bench's instance of the cell has as many nets as the cell has ports."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise ComparatorError(f"cannot read the bench {bench}: {error.strerror}") from None
    found = re.findall(r"(?im)^X\S*\s+(.*?)\s+comparator\s*$", text)
    if len(found) != 1:
        raise ComparatorError(f"{bench} holds {len(found)} instances of comparator, not one")
    nets = found[0].split()
    if len(nets) != len(sizes.ports()):
        raise ComparatorError(f"{bench} connects {len(nets)} nets to comparator, whose ports are "
                              f"{' '.join(sizes.ports())}")


def simulate(kit, netlist, bench, reference, folder, jobs=None):
    """Run the bench at every corner and return {corner: {figure: value}}."""
    folder = Path(folder)
    count = jobs or len(os.sched_getaffinity(0))

    def one(corner):
        result = ngspice.run(bench_deck(kit, corner, netlist, bench, reference), folder / corner.name)
        names = ("noise_lsb", "decision_ns", "tint_ns", "small_ns", "energy_pj", "clock_ff")
        return corner.name, dict(zip(names, result.need(*names)))

    with ThreadPoolExecutor(max_workers=count) as pool:
        return dict(pool.map(one, kits.CORNERS))


LIMITS = {"noise_lsb": reducer.Limit(max=0.3, unit="LSB"), "decision_ns": reducer.Limit(max=40.0, unit="ns")}


def write(sizes, predictions, simulated, trim, reference, folder):
    data = {"reference": reference.to_json(), "sizes": asdict(sizes),
            "predicted": [asdict(each) for each in predictions], "simulated": simulated,
            "trim": {"predicted": [asdict(each) for each in trim.predicted],
                     "simulated": [asdict(each) for each in trim.simulated],
                     "tried": [{"magnitude_bits": width, "aux_l_um": length, "by": by, "faults": faults}
                               for width, length, by, faults in trim.tried]}}
    (Path(folder) / "comparator.json").write_text(json.dumps(data, indent=1) + "\n")


def trim_report(sizes, trim):
    """The trim's sizes, and its predicted and simulated steps at every corner, in Markdown."""
    chosen = sizes.trim
    lines = ["", "## Comparator trim", "",
             f"Coarse code of a sign and {chosen.magnitude_bits} magnitude bits on auxiliary units of "
             f"{AUX_W_UM:g} um by {chosen.aux_l_um:g} um, and a fine code of a direction and {FINE_BITS} bits on a "
             f"ladder of {TAPS} taps {chosen.tap_step_v * 1e3:.3f} mV apart at {kits.SUPPLY_NOMINAL:g} V "
             f"(segments {LADDER_W_UM:g} um by {chosen.segment_l_um:g} um, {chosen.top_count} resistors of "
             f"{TOP_W_UM:g} um by {chosen.top_l_um:g} um to VDD, {LADDER_W_UM:g} um by {chosen.bottom_l_um:g} um to VSS).",
             "", "Candidates in the order tried:", "", "| Magnitude bits | L (um) | Judged by | First fault |",
             "|---|---|---|---|"]
    for width, length, by, faults in trim.tried:
        lines.append(f"| {width} | {length:g} | {by} | {faults[0] if faults else 'none, chosen'} |")
    lines += ["", "Steps in the corner's LSB, predicted from the tables and simulated without mismatch. High is the "
                  f"largest coarse step at +{TRIM_SIGMAS:g} sigma of the auxiliary units' mismatch, and the range is "
                  f"taken at -{TRIM_SIGMAS:g} sigma.", "",
              "| Corner | Offset sigma | Needed range | Coarse steps predicted | Coarse steps simulated | High simulated | "
              "Range simulated | Fine step predicted | Fine step simulated | Fine reach | Ladder (uA) | Taps (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for guess, run in zip(trim.predicted, trim.simulated):
        lines.append(f"| {run.corner} | {run.offset_sigma_lsb:.2f} | {run.needed_lsb:.2f} | "
                     f"{' '.join(f'{step:.2f}' for step in guess.steps_lsb)} | "
                     f"{' '.join(f'{step:.2f}' for step in run.steps_lsb)} | {max(run.step_high_lsb):.2f} | "
                     f"{run.range_low_lsb:.2f} | {guess.fine_lsb:.3f} | {run.fine_lsb:.3f} | {run.reach_lsb:.2f} | "
                     f"{run.ladder['current_ua']:.2f} | {run.ladder['low_v']:.3f} to {run.ladder['high_v']:.3f} |")
    return "\n".join(lines) + "\n"


def report(spec, sizes, predictions, simulated, thresholds):
    lines = ["", "## Comparator", "",
             f"StrongARM with an NMOS input pair of {sizes.input_fingers} fingers of {FINGER_UM:g} um at "
             f"L = {INPUT_L_UM:g} um, sized for {spec.comparator_noise_lsb:g} LSB of noise at tt and "
             f"{spec.comparator_noise_lsb * CORNER_NOISE_FACTOR:.3g} LSB at the other corners, and an offset sigma of "
             f"at most {OFFSET_TARGET_LSB:g} LSB.", "",
             f"Every figure in LSB is in the LSB of its own corner, 2 VREF / {2 ** spec.resolution}, where VREF "
             + ("follows the supply." if spec.reference.follows_supply else f"is held at {spec.vref:g} V."), "",
             "| Device | Type | W (um) | L (um) | Fingers |", "|---|---|---|---|---|"]
    for device in sizes.devices():
        lines.append(f"| {device.name} | {device.kind} | {device.w_um:g} | {device.l_um:g} | {device.fingers} |")
    lines += ["", "| Corner | LSB (mV) | Tail (V) | ID (uA) | gm/ID (1/V) | gamma | C (fF) | Tint predicted (ns) | "
                  "Tint simulated (ns) | Noise predicted (LSB) | Noise simulated (LSB) | Offset sigma (LSB) | "
                  "Decision predicted (ns) | Decision simulated (ns) | Decision at 0.001 LSB (ns) | Energy a decision (pJ) | "
              "Clock load (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for each in predictions:
        run = simulated[each.corner]
        tail = f"< {each.tail_v:.3f}" if each.extra["tail_at_table_floor"] else f"{each.tail_v:.3f}"
        lines.append(f"| {each.corner} | {each.lsb_mv:.4f} | {tail} | {each.id_ua:.1f} | {each.gm_id:.2f} | {each.gamma:.2f} | "
                     f"{each.cap_ff:.1f} | {each.tint_ns:.3f} | {run['tint_ns']:.3f} | {each.noise_lsb:.3f} | "
                     f"{run['noise_lsb']:.3f} | {each.offset_sigma_lsb:.2f} | {each.decision_ns:.2f} | "
                     f"{run['decision_ns']:.2f} | {run['small_ns']:.2f} | {run['energy_pj']:.3f} | {run['clock_ff']:.2f} |")
    lines += ["", "Worst corner of each simulated figure, against the specification's rows:", "",
              reducer.table(reducer.worst(simulated, LIMITS)), "",
              "Thresholds of one 1 um finger from the gm/ID tables, at VGS = VDS = VDD/2 and VSB = 0:", "",
              thresholds]
    return "\n".join(lines)
