"""Comparator offset trim sizing"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import calibration, comparator, ngspice
from . import kit as kits
from .comparator import BODY_V, DROP, FINGER_UM, INPUT_L_UM, LOGIC_L_UM, TAIL_L_UM, ComparatorError
from .schematic import Device

# Coarse code: sign and magnitude on auxiliary input devices. Fine code: direction and a 4-bit count on the bodies.
FINE_BITS = 4
FINE_COUNT = 2 ** FINE_BITS - 1
STEP_BACK = calibration.STEP_BACK
# The specification's coarse step at tt. No smaller step is tried, because it would not be the trim that the
# specification describes.
COARSE_STEP_TARGET_LSB = 4.0
# A simulated mean step at tt within this share of the target is taken as the target
STEP_TOLERANCE = 0.03
WIDTH_CORRECTIONS = 3
AUX_MIN_W_UM = 0.42
AUX_MAX_W_UM = 4.0
# Halvings of the width bracket, to under 0.01 um
WIDTH_HALVINGS = 10
# Lengths of the auxiliary units in the order tried, shortest first, since a longer unit is wider for the same step
# and only its lower mismatch can make it worth the area
AUX_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
MAGNITUDE_WIDTHS = (1, 2, 3, 4)
SWITCH_L_UM = 0.15
# A parked source's capacitance unbalances the two sides, so its switches take the smallest widths
PARK_W_UM = 0.42
TAP_SWITCH_W_UM = 0.42
RANGE_FACTOR = 1.3
COARSE_STEP_LIMIT_LSB = 7.0
FINE_STEP_LIMIT_LSB = 0.5
# Mismatch margins, in sigma, on the auxiliary devices' current and on the ladder's steps
TRIM_SIGMAS = 3.0
# The fine reach must exceed the largest distance that the search counts by this factor, so it never runs out of
# fine codes, whatever the fine steps' spread and the comparator's noise near the toggle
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
# Every ladder resistor is 1.41 um wide, where sign-off's library and the kit's own agree within 4 %
LADDER_W_UM = 1.41
TOP_MAX_L_UM = 60.0
TAPS = 2 * FINE_COUNT + 1
# Each body is decoupled to VSS by a MIM capacitor, so it neither follows VDD nor needs a bias to hold its value
DECAP_UM = 22.0
# Resistor models of the kit's own ngspice library at each resistor corner, which keep the temperature coefficients
KIT_RESISTORS = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
KIT_LADDER_MODELS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_1p41")


class TrimBenchError(Exception):
    """A trim bench's run failed or printed a figure that cannot be used."""


@dataclass
class Trim:
    magnitude_bits: int
    aux_w_um: float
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

    @property
    def switch_w_um(self):
        return max(AUX_MIN_W_UM, self.aux_w_um)

    def ports(self):
        """The coarse code (sign, magnitude LSB first) and the fine code (direction, count LSB first)."""
        return ["CSIGN", *(f"CMAG{bit}" for bit in range(self.magnitude_bits)),
                "FDIR", *(f"FINE{bit}" for bit in range(FINE_BITS))]

    def devices(self, fet):
        """Auxiliary input devices with their decoder, the body ladder with its two tap trees, and the decoupling."""
        found = comparator.inverter(fet, "MCS", "CSB", "CSIGN")

        # Bit k enables 2^k auxiliary units on the left (sign high) or the right. A disabled unit's source is held
        # at its drain, since a floating source charges from the input during evaluation and skews the decision.
        # Every device of a bit scales with its units, the park switch too, so the capacitance that a bit moves
        # off its side is binary-weighted like its current and the coarse steps stay monotonic. The units sit in
        # the substrate, outside the input devices' wells, so their drains do not kick the bodies.
        for bit in range(self.magnitude_bits):
            units = 2 ** bit
            found += comparator.inverter(fet, f"MCM{bit}", f"CMB{bit}", f"CMAG{bit}")
            for side, enable, drain, gate, sign in (("L", f"ENL{bit}", "P", "INP", "CSB"),
                                                    ("R", f"ENR{bit}", "Q", "INN", "CSIGN")):
                source = f"A{side}{bit}"
                found += comparator.nor(fet, f"ME{side}{bit}", enable, f"CMB{bit}", sign)
                found += [fet(f"MA{side}{bit}", "nfet", drain, gate, source, "VSS", units, self.aux_l_um, self.aux_w_um),
                          fet(f"MS{side}{bit}", "nfet", source, enable, "T", "VSS", units, SWITCH_L_UM,
                              self.switch_w_um),
                          fet(f"MK{side}{bit}", "pfet", source, enable, drain, "VDD", units, LOGIC_L_UM, PARK_W_UM)]

        # Two trees pick the taps above and below the middle for the fine count, and the direction sends one to each
        found += comparator.inverter(fet, "MFD", "FDB", "FDIR")
        for bit in range(FINE_BITS):
            found += comparator.inverter(fet, f"MF{bit}", f"FNB{bit}", f"FINE{bit}")
        for tree, sense in (("U", 1), ("D", -1)):
            nodes = [f"LT{FINE_COUNT + sense * count}" for count in range(FINE_COUNT + 1)]
            for bit in range(FINE_BITS):
                merged = [f"{tree}{bit + 1}_{index}" if len(nodes) > 2 else f"TAP{tree}"
                          for index in range(len(nodes) // 2)]
                for index, out in enumerate(merged):
                    for parity, gate in ((0, f"FNB{bit}"), (1, f"FINE{bit}")):
                        found.append(fet(f"MT{tree}{bit}_{2 * index + parity}", "nfet", out, gate,
                                         nodes[2 * index + parity], "VSS", 1, SWITCH_L_UM, TAP_SWITCH_W_UM))
                nodes = merged
        found += [fet("MBPU", "nfet", "BODYP", "FDIR", "TAPU", "VSS", 1, SWITCH_L_UM, TAP_SWITCH_W_UM),
                  fet("MBPD", "nfet", "BODYP", "FDB", "TAPD", "VSS", 1, SWITCH_L_UM, TAP_SWITCH_W_UM),
                  fet("MBNU", "nfet", "BODYN", "FDB", "TAPU", "VSS", 1, SWITCH_L_UM, TAP_SWITCH_W_UM),
                  fet("MBND", "nfet", "BODYN", "FDIR", "TAPD", "VSS", 1, SWITCH_L_UM, TAP_SWITCH_W_UM)]
        for body, side in (("BODYP", "P"), ("BODYN", "N")):
            found.append(Device.capacitor(f"CD{side}", body, "VSS", DECAP_UM, DECAP_UM))

        # Ladder: a chain of resistors from VDD to the top tap, equal segments between taps, one to VSS
        chain = ["VDD", *(f"LTOP{index}" for index in range(1, self.top_count)), f"LT{TAPS - 1}"]
        for index in range(self.top_count):
            found.append(Device.resistor(f"RT{index}", chain[index], chain[index + 1], "VSS", LADDER_W_UM,
                                         self.top_l_um))
        for index in range(TAPS - 1):
            found.append(Device.resistor(f"RS{index}", f"LT{index}", f"LT{index + 1}", "VSS", LADDER_W_UM,
                                         self.segment_l_um))
        found.append(Device.resistor("RB", "VSS", "LT0", "VSS", LADDER_W_UM, self.bottom_l_um))
        return found

    def integration_load(self, tables, corner, tail_v):
        """Capacitance that the trim hangs on each integration node at code zero, in farads: every auxiliary
        drain, and every parked source."""
        nfet = comparator.table(tables, "nfet", corner)
        mid = (1 - DROP / 2) * corner.vdd
        drains = nfet.value("cdd_w", self.aux_l_um, corner.vdd / 2 - tail_v, mid - tail_v, tail_v) * self.aux_w_um
        return drains * self.coarse_count + sum(self.parked(tables, corner, tail_v, bit)
                                                for bit in range(self.magnitude_bits))

    def parked(self, tables, corner, tail_v, bit):
        """Capacitance that a disabled bit's source node adds to its integration node, in farads."""
        nfet, pfet = comparator.table(tables, "nfet", corner), comparator.table(tables, "pfet", corner)
        vdd = corner.vdd
        mid = (1 - DROP / 2) * vdd
        source = nfet.value("cdb_w", self.aux_l_um, vdd / 2 - tail_v, mid - tail_v, tail_v) * self.aux_w_um
        switch = nfet.value("cdb_w", SWITCH_L_UM, nfet.axes["vgs"][0], mid, 0.0) * self.switch_w_um
        park = pfet.value("cdd_w", LOGIC_L_UM, pfet.axes["vgs"][0], vdd - mid, 0.0) * PARK_W_UM
        return 2 ** bit * (source + switch + park)


def load_sizes(data):
    """Comparator sizes from the sizer's JSON, with the trim as a Trim."""
    trim = data.get("trim")
    return comparator.Sizes(**{**data, "trim": Trim(**trim) if isinstance(trim, dict) else trim})


def _join(core, trim):
    """The core's sizes with this trim."""
    return replace(core, trim=trim)


# Coarse levels from the tables

def _tail_with(tables, corner, sizes, extra_um, aux_l_um):
    """Tail voltage at mid-integration with extra auxiliary width on one side, and the auxiliary current."""
    nfet = comparator.table(tables, "nfet", corner)
    vdd = corner.vdd

    def aux(tail_v):
        return nfet.value("id_w", aux_l_um, vdd / 2 - tail_v, (1 - DROP / 2) * vdd - tail_v, tail_v) * extra_um

    def excess(tail_v):
        carried = nfet.value("id_w", TAIL_L_UM, vdd, tail_v, 0.0) * FINGER_UM * sizes.tail_fingers
        return carried - 2 * sizes.input_fingers * comparator.input_current(nfet, corner, tail_v) - aux(tail_v)

    # The units' bodies are at VSS, so the tail voltage is their VSB and must stay on the table
    low, high = nfet.axes["vds"][0], min(vdd / 2 - 0.05, nfet.axes["vsb"][-1])
    if excess(low) > 0:
        return low, aux(low)
    if excess(high) < 0:
        raise ComparatorError(f"{corner.name}: the tail cannot carry the input pair and the trim devices")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (low, middle) if excess(middle) > 0 else (middle, high)
    return (low + high) / 2, aux((low + high) / 2)


def coarse_levels(tables, corner, sizes, trim, reference, magnitudes=None):
    """Trip point in LSB at each coarse magnitude 0 .. M with the sign high, or at the magnitudes given, from the
    tables.

    An enabled unit adds its current to the left side, and the parked units of the same bits on the right
    add their capacitance there. Both move the trip point negative, by their share over gm/ID.
    """
    nfet = comparator.table(tables, "nfet", corner)
    vdd, lsb = corner.vdd, reference.lsb(corner)
    mid = (1 - DROP / 2) * vdd
    base_tail = comparator.tail_voltage(tables, corner, sizes)
    node_p, _ = comparator.capacitances(tables, corner, _join(sizes, trim), base_tail)
    levels = []
    for magnitude in range(trim.coarse_count + 1) if magnitudes is None else magnitudes:
        bits = [bit for bit in range(trim.magnitude_bits) if magnitude >> bit & 1]
        tail_v, extra = _tail_with(tables, corner, sizes, trim.aux_w_um * magnitude, trim.aux_l_um)
        main = comparator.input_current(nfet, corner, tail_v) * sizes.input_fingers
        gm_id = nfet.value("gm_id", INPUT_L_UM, vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V)
        parked = sum(trim.parked(tables, corner, tail_v, bit) for bit in bits)
        levels.append(-(extra / main + parked / node_p) / gm_id / lsb)
    return levels


def mean_step(levels):
    return -levels[-1] / (len(levels) - 1)


def unit_current_sigma(kit, tables, corner, sizes, trim):
    """Relative sigma of one auxiliary unit's current from its threshold mismatch."""
    nfet = comparator.table(tables, "nfet", corner)
    tail_v = comparator.tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * corner.vdd
    gm_id = nfet.value("gm_id", trim.aux_l_um, corner.vdd / 2 - tail_v, mid - tail_v, tail_v)
    return gm_id * comparator.threshold_sigma(kit, "nfet", trim.aux_w_um, trim.aux_l_um)


def step_sigmas(magnitude_bits, unit_sigma):
    """Relative sigma of each coarse step c -> c + 1, in units of one unit's current, from the bits that switch."""
    found = []
    for code in range(2 ** magnitude_bits - 1):
        switched = [bit for bit in range(magnitude_bits) if (code ^ (code + 1)) >> bit & 1]
        found.append(unit_sigma * math.sqrt(sum(2 ** bit for bit in switched)))
    return found


def body_sensitivity(tables, corner, sizes):
    """Trip point moved by one volt of differential body voltage, gmbs over gm of the input device."""
    nfet = comparator.table(tables, "nfet", corner)
    tail_v = comparator.tail_voltage(tables, corner, sizes)
    mid = (1 - DROP / 2) * corner.vdd
    bias = (INPUT_L_UM, corner.vdd / 2 - tail_v, mid - tail_v, tail_v - BODY_V)
    return nfet.value("gmbs_w", *bias) / nfet.value("gm_w", *bias)


# Ladder

def ladder(kit, trim, corner):
    """Static current and lowest, middle and highest tap of the ladder at a corner, from sign-off's card."""
    def ohm(length, count=1):
        return kits.xhigh_po_ohm(kit, LADDER_W_UM, length, corner.passives) * count

    top = ohm(trim.top_l_um, trim.top_count)
    segment = ohm(trim.segment_l_um)
    bottom = ohm(trim.bottom_l_um)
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
    top_count = math.ceil(kits.xhigh_po_length(kit, LADDER_W_UM, top_v / current) / TOP_MAX_L_UM)
    return {"tap_step_v": tap_step_v,
            "segment_l_um": kits.xhigh_po_length(kit, LADDER_W_UM, tap_step_v / current),
            "bottom_l_um": kits.xhigh_po_length(kit, LADDER_W_UM, bottom_v / current),
            "top_count": top_count,
            "top_l_um": kits.xhigh_po_length(kit, LADDER_W_UM, top_v / current / top_count)}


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
        trim = Trim(0, AUX_MIN_W_UM, 1.0, **resistors)
        high = max(body_sensitivity(tables, corner, sizes) * 2 * ladder(kit, trim, corner)["step_v"]
                   / reference.lsb(corner) for corner in kits.CORNERS) * (1 + TRIM_SIGMAS * ladder_sigma(trim))
        if high <= FINE_STEP_LIMIT_LSB:
            return resistors
        step *= 0.999 * FINE_STEP_LIMIT_LSB / high
    raise ComparatorError(f"no tap step holds the fine step within {FINE_STEP_LIMIT_LSB:g} LSB at "
                          f"+{TRIM_SIGMAS:g} sigma after {LADDER_PASSES} passes")


def kit_ladder(kit, trim, corner, folder):
    """Current and end taps of the ladder on the kit's own library, the worse of its two models."""
    if corner.passives not in KIT_RESISTORS:
        raise ComparatorError(f"the kit's library has no resistor corner '{corner.passives}' for {corner.name}")
    folder = Path(folder)
    run_folder = folder / corner.name
    library = kit.root / kit.name / "libs.tech" / "ngspice"
    models = KIT_RESISTORS[corner.passives]
    lines = [f"Trim ladder on the kit's ngspice library at {corner.name}",
             ".param mc_mm_switch=0 mc_pr_switch=0",
             f'.include "{library / "r+c" / models}.spice"',
             f'.include "{library / "r+c" / models}__lin.spice"',
             f'.include "{library / "sky130_fd_pr__model__linear.model.spice"}"',
             f".temp {corner.temp:g}"]
    names = []
    for index, model in enumerate(KIT_LADDER_MODELS):
        width = "" if model.endswith("1p41") else f" w={LADDER_W_UM:g}"
        lines.append(f"V{index} supply{index} 0 {corner.vdd:g}")
        chain = [f"supply{index}", *(f"top{index}_{each}" for each in range(1, trim.top_count)), f"high{index}"]
        for each in range(trim.top_count):
            lines.append(f"Xt{index}_{each} {chain[each]} {chain[each + 1]} 0 {model}{width} l={trim.top_l_um:g}")
        taps = [f"low{index}", *(f"tap{index}_{each}" for each in range(1, TAPS - 1)), f"high{index}"]
        for each in range(TAPS - 1):
            lines.append(f"Xs{index}_{each} {taps[each]} {taps[each + 1]} 0 {model}{width} l={trim.segment_l_um:g}")
        lines.append(f"Xb{index} low{index} 0 0 {model}{width} l={trim.bottom_l_um:g}")
        names += [f"current{index}_ua", f"low{index}_v", f"high{index}_v"]
    lines += [".control", "op"]
    for index in range(len(KIT_LADDER_MODELS)):
        lines += [f"let current{index}_ua = -i(v{index})*1e6", f"let low{index}_v = v(low{index})",
                  f"let high{index}_v = v(high{index})"]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    values = dict(zip(names, ngspice.run("\n".join(lines), run_folder, seed=None).need(*names)))
    models = {model: {"current_ua": values[f"current{index}_ua"], "low_v": values[f"low{index}_v"],
                      "high_v": values[f"high{index}_v"]} for index, model in enumerate(KIT_LADDER_MODELS)}
    return {"current_ua": max(each["current_ua"] for each in models.values()),
            "low_v": min(each["low_v"] for each in models.values()),
            "high_v": max(each["high_v"] for each in models.values()), "models": models}


# Predictions and checks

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
    kit_ladder: dict | None = None

    @property
    def search_lsb(self):
        """The largest distance that the fine count must cover: up to STEP_BACK steps before it turns, and
        after it turns, the largest coarse step less the STEP_BACK smallest steps already counted."""
        return max(STEP_BACK * self.fine_high_lsb, max(self.step_high_lsb) - STEP_BACK * self.fine_low_lsb)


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
    if each.search_lsb * REACH_MARGIN > each.reach_lsb:
        faults.append(f"the search counts up to {each.search_lsb:.2f} LSB of fine steps, more than 1/{REACH_MARGIN:g} "
                      f"of the fine reach of {each.reach_lsb:.2f} LSB")
    if each.fine_high_lsb > FINE_STEP_LIMIT_LSB:
        faults.append(f"the fine step of {each.fine_high_lsb:.3f} LSB at +{TRIM_SIGMAS:g} sigma is above "
                      f"{FINE_STEP_LIMIT_LSB:g} LSB")
    for where, found in (("card", each.ladder), ("simulation", each.simulated_ladder),
                         ("kit's own library", each.kit_ladder)):
        if found is None:
            continue
        if found["high_v"] > TAP_LIMIT_V or found["low_v"] <= 0:
            faults.append(f"the taps span {found['low_v']:.3f} V to {found['high_v']:.3f} V by the {where}, "
                          f"outside 0 V to {TAP_LIMIT_V:g} V")
        if found["current_ua"] * 1e-6 > LADDER_LIMIT_A:
            faults.append(f"the ladder draws {found['current_ua']:.2f} uA by the {where}, more than "
                          f"{LADDER_LIMIT_A * 1e6:g} uA")
    return faults


# Sizing

@dataclass
class TrimChoice:
    predicted: list
    simulated: list
    # (magnitude bits, unit length, unit width or None, judged by, faults) of each candidate in the order tried
    tried: list
    target_lsb: float


def unit_width(tables, sizes, trim, reference, target_lsb):
    """Auxiliary unit width, to 0.01 um, whose mean coarse step at tt from the tables is the target, or None when
    no width from AUX_MIN_W_UM to AUX_MAX_W_UM gives it."""
    corner = kits.corner("tt")

    # A width whose current the tail cannot carry steps too far. The mean step needs the top level alone, which
    # saves the lower ones in every halving.
    def step(width):
        trial = Trim(**{**asdict(trim), "aux_w_um": width})
        try:
            top, = coarse_levels(tables, corner, sizes, trial, reference, [trial.coarse_count])
        except ComparatorError:
            return math.inf
        return -top / trial.coarse_count

    low, high = AUX_MIN_W_UM, AUX_MAX_W_UM
    if step(low) > target_lsb or step(high) < target_lsb:
        return None
    for _ in range(WIDTH_HALVINGS):
        middle = (low + high) / 2
        low, high = (middle, high) if step(middle) < target_lsb else (low, middle)
    return round((low + high) / 2, 2)


# How far a candidate got, from the tables alone to the simulation at every corner
STAGES = ("tables", "simulation at tt", "simulation")
# Faults from the tables that say only that a unit cannot give the step or that its bits give too short a range,
# which every short candidate shows and which name no check of the trim
COMMON_FAULTS = ("coarse range", "no unit")


def size_trim(kit, tables, sizes, predictions, reference, folder, simulate_levels, jobs=None, capacitors=None):
    """Coarse code and auxiliary unit for the specification's coarse step at tt, and the ladder, for every corner.

    The fewest magnitude bits and then the shortest unit win. The tables hold 1 um fingers, and the auxiliary units
    are narrower, in another of the kit's width bins, so a candidate that the tables accept has its width corrected
    by simulation at tt until its mean step is on target, and is then simulated without mismatch at every corner,
    where the simulated levels and fine step decide with the predicted mismatch margins. When no candidate passes,
    the sizer stops with the check that limited the nearest one. simulate_levels(kit, sizes, predictions,
    reference, folder, jobs, corners) runs the trim bench's levels deck.
    """
    folder = Path(folder)
    sigma = {each.corner: each.offset_sigma_lsb for each in predictions}
    resistors = ladder_for(kit, tables, sizes, reference)
    tt = kits.corner("tt")
    target = COARSE_STEP_TARGET_LSB
    tried = []

    for width in MAGNITUDE_WIDTHS:
        for length in AUX_LENGTHS_UM:
            start = Trim(width, AUX_MIN_W_UM, length, **resistors)
            unit = unit_width(tables, sizes, start, reference, target)
            if unit is None:
                tried.append((width, length, None, "tables",
                              [f"tt: no unit {length:g} um long steps by {target:g} LSB between "
                               f"{AUX_MIN_W_UM:g} um and {AUX_MAX_W_UM:g} um wide"]))
                continue
            trim = Trim(width, unit, length, **resistors)
            try:
                found = [predict_trim(kit, tables, sizes, trim, corner, reference, sigma[corner.name])
                         for corner in kits.CORNERS]
            except ComparatorError as error:
                tried.append((width, length, unit, "tables", [str(error)]))
                continue
            if faults := [f"{each.corner}: {fault}" for each in found for fault in trim_faults(each)]:
                tried.append((width, length, unit, "tables", faults))
                continue

            # Correct the width at tt until the simulated mean step is on target
            name = f"trim_{target:g}_{width}_{length:g}"
            for correction in range(WIDTH_CORRECTIONS + 1):
                loaded = capacitors(trim) if capacitors else predictions
                try:
                    run = simulate_levels(kit, _join(sizes, trim), loaded, reference,
                                          folder / f"{name}_{correction}", jobs, corners=(tt,))["tt"]
                except (ngspice.NgspiceError, TrimBenchError) as error:
                    run = None
                    failed = f"tt: the levels run failed: {error}"
                    break
                simulated = mean_step(run["levels_lsb"])
                print(f"inuvar:   trim {width} bits, unit {trim.aux_w_um:g} um by {length:g} um: mean step "
                      f"{simulated:.3f} LSB at tt against {target:g}", flush=True)
                if abs(simulated / target - 1) <= STEP_TOLERANCE:
                    break
                wider = round(trim.aux_w_um * target / simulated, 2)
                if correction == WIDTH_CORRECTIONS or not AUX_MIN_W_UM <= wider <= AUX_MAX_W_UM:
                    run = None
                    failed = (f"tt: the mean step stays {simulated:.3f} LSB after {correction} corrections, and the "
                              f"next would take the unit to {wider:g} um wide")
                    break
                trim = Trim(**{**asdict(trim), "aux_w_um": wider})
            if run is None:
                tried.append((width, length, trim.aux_w_um, "simulation at tt", [failed]))
                continue

            # Every other corner, with the ladder on both libraries; the last run at tt had this width and these
            # loads. A run that cannot measure a level turns the candidate down, as a failed check does.
            loaded = capacitors(trim) if capacitors else predictions
            others = [corner for corner in kits.CORNERS if corner.name != tt.name]
            try:
                levels = {tt.name: run, **simulate_levels(kit, _join(sizes, trim), loaded, reference, folder / name,
                                                          jobs, corners=others)}
            except (ngspice.NgspiceError, TrimBenchError) as error:
                tried.append((width, length, trim.aux_w_um, "simulation at tt",
                              [f"the levels run failed: {error}"]))
                continue
            checked = [predict_trim(kit, tables, sizes, trim, corner, reference, sigma[corner.name],
                                    levels[corner.name]["levels_lsb"], levels[corner.name]["fine_lsb"])
                       for corner in kits.CORNERS]
            with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
                ladders = list(pool.map(lambda corner: kit_ladder(kit, trim, corner, folder / f"{name}_kit"),
                                        kits.CORNERS))
            for each, ladder in zip(checked, ladders):
                run = levels[each.corner]
                each.simulated_ladder = {"current_ua": run["static_ua"], "low_v": run["tap_low_v"],
                                         "high_v": run["tap_high_v"]}
                each.kit_ladder = ladder
            faults = [f"{each.corner}: {fault}" for each in checked for fault in trim_faults(each)]
            tried.append((width, length, trim.aux_w_um, "simulation", faults))
            if not faults:
                return trim, TrimChoice(found, checked, tried, target)
    raise ComparatorError(f"no trim steps by the specification's {target:g} LSB coarse step at tt: {_nearest(tried)}")


def _nearest(tried):
    """The check that limited the candidate nearest to passing, in words. A candidate simulated at every corner is
    nearer than one that failed its simulation at tt, which is nearer than one turned down by the tables, and one
    whose faults from the tables are only COMMON_FAULTS comes last. Among equals, the one with fewer faults is
    nearer, and then the one tried first."""
    def rank(row):
        place, (_, _, _, by, faults) = row
        common = by == "tables" and all(any(word in fault for word in COMMON_FAULTS) for fault in faults)
        return (-1 if common else STAGES.index(by), -len(faults), -place)

    rows = [row for row in enumerate(tried) if row[1][4]]
    if not rows:
        return "no candidate was turned down by a check" if tried else "no candidate was tried"
    _, (width, length, unit, by, faults) = max(rows, key=rank)
    shape = f"{unit:g} um by {length:g} um" if unit is not None else f"{length:g} um long"
    more = f", and {len(faults) - 1} more" if len(faults) > 1 else ""
    bits = f"{width} magnitude bit{'' if width == 1 else 's'}"
    counted = f"{len(tried)} candidate{'' if len(tried) == 1 else 's'}"
    return (f"of {counted}, the nearest, {bits} of units {shape}, judged by the "
            f"{by}, failed {faults[0]}{more}")


def size(kit, spec, tables, folder, simulate_levels, jobs=None):
    """Sizes and per-corner predictions of the StrongARM and its trim for the specification's noise allowance."""
    sizes, predictions, capacitors = comparator.size_core(kit, spec, tables, folder, jobs)

    # Trim for the predicted offset. Its devices load the integration nodes, so each candidate gets its own
    # capacitors before it is simulated.
    trim, choice = size_trim(kit, tables, sizes, predictions, spec.reference, Path(folder) / "trim", simulate_levels,
                             jobs, capacitors)
    return sizes, capacitors(trim), choice


def choice_json(choice):
    return {"target_lsb": choice.target_lsb,
            "predicted": [asdict(each) for each in choice.predicted],
            "simulated": [asdict(each) for each in choice.simulated],
            "tried": [{"magnitude_bits": width, "aux_l_um": length, "aux_w_um": unit, "by": by, "faults": faults}
                      for width, length, unit, by, faults in choice.tried]}


def report(sizes, choice):
    """The trim's sizes, and its predicted and simulated steps at every corner, in Markdown."""
    chosen = sizes.trim
    tt = next(each for each in choice.simulated if each.corner == "tt")
    lines = ["", "## Comparator trim", "",
             f"Coarse code of a sign and {chosen.magnitude_bits} magnitude bits on auxiliary units of "
             f"{chosen.aux_w_um:g} um by {chosen.aux_l_um:g} um, and a fine code of a direction and {FINE_BITS} bits on "
             f"a ladder of {TAPS} taps {chosen.tap_step_v * 1e3:.3f} mV apart at {kits.SUPPLY_NOMINAL:g} V (segments "
             f"{LADDER_W_UM:g} um by {chosen.segment_l_um:g} um, {chosen.top_count} resistors of {LADDER_W_UM:g} um by "
             f"{chosen.top_l_um:g} um to VDD, {LADDER_W_UM:g} um by {chosen.bottom_l_um:g} um to VSS). Each body is "
             f"decoupled to VSS by a {DECAP_UM:g} um square MIM capacitor.", ""]
    lines += [f"The coarse step is the specification's {choice.target_lsb:g} LSB at tt (simulated mean "
              f"{mean_step(tt.levels_lsb):.2f} LSB).", ""]
    lines += ["Candidates in the order tried:", "",
              "| Magnitude bits | W (um) | L (um) | Judged by | First fault |", "|---|---|---|---|---|"]
    for width, length, unit, by, faults in choice.tried:
        shown = f"{unit:g}" if unit is not None else "-"
        lines.append(f"| {width} | {shown} | {length:g} | {by} | {faults[0] if faults else 'none, chosen'} |")
    lines += ["", "Steps in the corner's LSB, predicted from the tables and simulated without mismatch. High is the "
                  f"largest coarse step at +{TRIM_SIGMAS:g} sigma of the auxiliary units' mismatch, and the range is "
                  f"taken at -{TRIM_SIGMAS:g} sigma. Search is the largest distance that the fine count covers, with "
                  f"the coarse code stepped back after {STEP_BACK} fine steps without a toggle. The ladder's current "
                  "is given from sign-off's library and from the kit's own, with its temperature coefficients.", "",
              "| Corner | Offset sigma | Needed range | Coarse steps predicted | Coarse steps simulated | High simulated | "
              "Range simulated | Fine step predicted | Fine step simulated | Search | Fine reach | Ladder (uA) | "
              "Ladder, kit's library (uA) | Taps (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for guess, run in zip(choice.predicted, choice.simulated):
        lines.append(f"| {run.corner} | {run.offset_sigma_lsb:.2f} | {run.needed_lsb:.2f} | "
                     f"{' '.join(f'{step:.2f}' for step in guess.steps_lsb)} | "
                     f"{' '.join(f'{step:.2f}' for step in run.steps_lsb)} | {max(run.step_high_lsb):.2f} | "
                     f"{run.range_low_lsb:.2f} | {guess.fine_lsb:.3f} | {run.fine_lsb:.3f} | {run.search_lsb:.2f} | "
                     f"{run.reach_lsb:.2f} | {run.simulated_ladder['current_ua']:.2f} | "
                     f"{run.kit_ladder['current_ua']:.2f} | {run.simulated_ladder['low_v']:.3f} to "
                     f"{run.simulated_ladder['high_v']:.3f} |")
    return "\n".join(lines) + "\n"


# The comparator bench's instance of the cell

def bench_instance(ports):
    """The comparator bench's instance of the cell, with the coarse code held at zero and the fine code's bits
    tied together, so the bench drives the full count or none."""
    nets = ["vss" if port == "CSIGN" or port.startswith("CMAG") else "fine" if port.startswith("FINE") else port.lower()
            for port in ports]
    return f"Xdut {' '.join(nets)} comparator"
