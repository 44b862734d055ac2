"""Switches, drivers and bootstraps"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import cdac
from . import kit as kits
from . import schematic
from .schematic import Device

SIZING_CORNER = "ss_cold"
# The DAC step has 29 ns after a decision at 40 ns and 3 ns of logic; tracking lasts at least 113.8 ns
SETTLE_NS = {"dac": 29.0, "input": 113.8}
SETTLE_LSB = 0.25
# Size for half of each time constant that the timing allows, which leaves the other half for the wiring of the
# switch row and for the bootstraps' paced rise
DESIGN_SHARE = 0.5
# Of the input's time constant, the top-plate switch takes at most this share. It carries the whole side, and the
# top plate must not be kicked far from VCM when every plate of a side moves one way as sampling starts.
TOP_SHARE = 0.25
# The boosted gate is VDD times this over its input, after the gate load has shared the bootstrap's charge
BOOST = 0.9
# The bootstrap's bottom plate rises this many times slower than a bottom-plate group settles, so the boosted
# gates never lead the plates that they drive by more than VDD. The sampling bench prints the largest lead.
PACE = 3.0
SWITCH_L_UM = 0.15
LOGIC_L_UM = 0.15
MIN_W_UM = 0.42
MAX_W_UM = 50.0
MAX_PACE_L_UM = 16.0
WIDTH_STEP_UM = 0.01
# Each inverter drives at most four times its own input
FANOUT = 4.0
CONTROL_LOAD_LIMIT_FF = 10.0
# Delay of the bootstrap's sequencing: the boosted gate falls before the plates are driven, and the bottom plate
# is held at VSS until the gate has taken its charge. Each delay inverter drives a gate capacitor, because a
# long-channel inverter driven by a sharp edge kicks its output about 0.3 V past the rails.
DELAY_CAP_UM = (2.0, 4.0)
LOGIC = {"nfet": 0.42, "pfet": 0.84}
# Wiring of the array from its extraction (cell cdac, parasitics c): every capacitance on one bottom-plate net of
# 64 units but its MIMs, and on one top plate. tests/after_signoff.py compares them with each sign-off's extraction.
ARRAY_WIRING_FF = {"group": 320.0, "top": 2260.0}
GROUP_UNITS = 64
CELL_PORTS = {
    "switch_cell": ("BP", "VIN", "BOOT", "BODY", "D", "HOLD", "VREF", "VDD", "VSS"),
    "bootstrap": ("VIN", "BOOT", "BODY", "S", "HOLD", "VDD", "VSS"),
    "top_switch": ("TOP", "VCM", "TOPS", "VDD", "VSS"),
}

# The devices whose oxide the bench holds to the supply; the rest are logic gates
SWITCH_DEVICES = {
    "switch_cell": ("MIN", "MINP", "MREF", "MGND"),
    "bootstrap": ("MT", "MTG", "MPT", "MP1", "MP2", "MB2", "MB1W", "MB1", "MG1", "MG2"),
    "top_switch": ("MTOP",),
}


class SwitchError(Exception):
    pass


@dataclass
class Sizes:
    input_w: float
    reference_w: float
    ground_w: float
    top_w: float
    chain_w: dict
    boot_cap_um: float
    pace_l: float
    groups: int
    boot_devices: dict = field(default_factory=dict)

    def cells(self):
        """{cell: (ports, devices)} of the three cells, each device with its nets and size."""
        return {"switch_cell": (list(CELL_PORTS["switch_cell"]), self.switch_cell()),
                "bootstrap": (list(CELL_PORTS["bootstrap"]), self.bootstrap()),
                "top_switch": (list(CELL_PORTS["top_switch"]), self.top_switch())}

    def switch_cell(self):
        def fet(name, kind, drain, gate, source, body, w_um, l_um=LOGIC_L_UM):
            return Device.mos(name, kind, drain, gate, source, body, round(w_um, 3), l_um)

        chain = self.chain_w
        return [
            # Paths to the input, the reference and ground
            fet("MIN", "nfet", "BP", "BOOT", "VIN", "BODY", self.input_w, SWITCH_L_UM),
            # A plate left above the input starts tracking through this one, before the boosted gate has risen
            fet("MINP", "pfet", "BP", "HOLD", "VIN", "VDD", 2 * self.input_w, SWITCH_L_UM),
            fet("MREF", "pfet", "BP", "PG", "VREF", "VDD", self.reference_w, SWITCH_L_UM),
            fet("MGND", "nfet", "BP", "NG", "VSS", "VSS", self.ground_w, SWITCH_L_UM),
            # Enable
            fet("MHN", "nfet", "HOLDB", "HOLD", "VSS", "VSS", LOGIC["nfet"]),
            fet("MHP", "pfet", "HOLDB", "HOLD", "VDD", "VDD", LOGIC["pfet"]),
            # NAND of the bit and HOLD for the reference path
            fet("MAP1", "pfet", "PA", "D", "VDD", "VDD", LOGIC["pfet"]),
            fet("MAP2", "pfet", "PA", "HOLD", "VDD", "VDD", LOGIC["pfet"]),
            fet("MAN1", "nfet", "PA", "D", "PX", "VSS", 2 * LOGIC["nfet"]),
            fet("MAN2", "nfet", "PX", "HOLD", "VSS", "VSS", 2 * LOGIC["nfet"]),
            # NOR of the bit and HOLDB for the ground path
            fet("MOP1", "pfet", "NX", "D", "VDD", "VDD", 2 * LOGIC["pfet"]),
            fet("MOP2", "pfet", "NA", "HOLDB", "NX", "VDD", 2 * LOGIC["pfet"]),
            fet("MON1", "nfet", "NA", "D", "VSS", "VSS", LOGIC["nfet"]),
            fet("MON2", "nfet", "NA", "HOLDB", "VSS", "VSS", LOGIC["nfet"]),
            # Inverter chains to the path gates
            fet("MP1N", "nfet", "PB", "PA", "VSS", "VSS", chain["reference"][0]),
            fet("MP1P", "pfet", "PB", "PA", "VDD", "VDD", 2 * chain["reference"][0]),
            fet("MP2N", "nfet", "PG", "PB", "VSS", "VSS", chain["reference"][1]),
            fet("MP2P", "pfet", "PG", "PB", "VDD", "VDD", 2 * chain["reference"][1]),
            fet("MN1N", "nfet", "NB", "NA", "VSS", "VSS", chain["ground"][0]),
            fet("MN1P", "pfet", "NB", "NA", "VDD", "VDD", 2 * chain["ground"][0]),
            fet("MN2N", "nfet", "NG", "NB", "VSS", "VSS", chain["ground"][1]),
            fet("MN2P", "pfet", "NG", "NB", "VDD", "VDD", 2 * chain["ground"][1]),
        ]

    def bootstrap(self):
        def fet(name, kind, drain, gate, source, body, w_um, l_um=LOGIC_L_UM):
            return Device.mos(name, kind, drain, gate, source, body, round(w_um, 3), l_um)

        size = self.boot_devices
        found = [
            Device.capacitor("CB", "T", "BODY", self.boot_cap_um, self.boot_cap_um),
            # Charge the capacitor to VDD between samples, and put it between the input and the gates while sampling
            fet("MT", "pfet", "T", "BOOT", "VDD", "T", size["MT"]),
            fet("MTG", "pfet", "BOOT", "P", "T", "T", size["MTG"]),
            fet("MPT", "pfet", "P", "BOOT", "T", "T", MIN_W_UM),
            fet("MP1", "nfet", "P", "SI", "BODY", "VSS", MIN_W_UM),
            fet("MP2", "nfet", "P", "BOOT", "BODY", "BODY", MIN_W_UM),
            # The bottom plate follows the input through a long device, which paces the gates' rise
            fet("MB2", "nfet", "VIN", "BOOT", "BODY", "BODY", MIN_W_UM, self.pace_l),
            # Release the bottom plate slowly and then hold it
            fet("MB1W", "nfet", "BODY", "SB", "VSS", "VSS", MIN_W_UM),
            fet("MB1", "nfet", "BODY", "BG", "VSS", "VSS", size["MB1"]),
            # Pull the gates down through a cascode, so no device sees the boosted gate across its oxide
            fet("MG1", "nfet", "BOOT", "VDD", "X", "VSS", size["MG"]),
            fet("MG2", "nfet", "X", "GG", "VSS", "VSS", size["MG"]),
        ]

        # Sequencing: SAMPLE buffered, two delays of it, the hold of the bottom plate, the gate pulldown and HOLD
        def inverter(name, out, given, l_um=LOGIC_L_UM):
            return [fet(f"{name}N", "nfet", out, given, "VSS", "VSS", LOGIC["nfet"], l_um),
                    fet(f"{name}P", "pfet", out, given, "VDD", "VDD", LOGIC["pfet"], l_um)]

        def nor(name, out, first, second):
            return [fet(f"{name}P1", "pfet", f"{name}X", first, "VDD", "VDD", 2 * LOGIC["pfet"]),
                    fet(f"{name}P2", "pfet", out, second, f"{name}X", "VDD", 2 * LOGIC["pfet"]),
                    fet(f"{name}N1", "nfet", out, first, "VSS", "VSS", LOGIC["nfet"]),
                    fet(f"{name}N2", "nfet", out, second, "VSS", "VSS", LOGIC["nfet"])]

        found += inverter("MS", "SB", "S") + inverter("MSI", "SI", "SB")
        found += inverter("MD1", "D1", "SI") + inverter("MD2", "SD1", "D1")
        found += inverter("MD3", "D3", "SD1") + inverter("MD4", "SD2", "D3")
        found += [fet(f"MC{index}", "nfet", "VSS", node, "VSS", "VSS", *DELAY_CAP_UM)
                  for index, node in enumerate(("D1", "SD1", "D3", "SD2"), 1)]
        found += inverter("MBG", "BG", "SD1")
        found += nor("MGG", "GG", "SI", "SD1") + nor("MH", "HOLD", "SI", "SD2")
        return found

    def top_switch(self):
        return [Device.mos("MTOP", "nfet", "TOP", "GT", "VCM", "BT", round(self.top_w, 3), SWITCH_L_UM)]

    def top_switch_parts(self):
        """Sub-cells of the top-plate switch: (instance, cell, nets in the cell's port order)."""
        return [("XB", "bootstrap", ("VCM", "GT", "BT", "TOPS", "HOLDT", "VDD", "VSS"))]


@dataclass
class Prediction:
    corner: str
    unit_ff: float
    group_ff: float
    dac_ff: float
    top_ff: float
    gate_ff: float
    boost: float
    input_ohm: float
    top_ohm: float
    reference_ohm: float
    ground_ohm: float
    input_tau_ns: float
    dac_tau_ns: float
    pace_tau_ns: float
    input_settle_ns: float
    dac_step_63_ns: float
    dac_settle_ns: float


def tau_limits(resolution):
    """Largest time constants that settle a full-scale step to SETTLE_LSB in each window, in ns."""
    steps = math.log(2 ** resolution / SETTLE_LSB)
    return {path: time / steps for path, time in SETTLE_NS.items()}


def table(tables, device, corner):
    key = (device, getattr(corner, "name", corner))
    if key not in tables:
        raise SwitchError(f"no gm/ID table of the {device} at {corner}")
    return tables[key]


def on_resistance_um(tables, device, corner, vgs, vsb=0.0, l_um=SWITCH_L_UM):
    """Resistance times width (ohm um) of a switch in deep triode, from the table's lowest drain voltage."""
    found = table(tables, device, corner)
    vds = float(found.axes["vds"][0])
    vsb_axis = found.axes["vsb"]
    vsb = min(max(vsb, float(vsb_axis[0])), float(vsb_axis[-1]))
    vgs = min(vgs, float(found.axes["vgs"][-1]))
    return vds / found.value("id_w", min(l_um, float(found.axes["l"][-1])), vgs, vds, vsb) * max(1.0, l_um / float(found.axes["l"][-1]))


def gate_ff_um(tables, device, corner, vgs, l_um=SWITCH_L_UM):
    """Gate capacitance per um of width (fF/um) of a switch that is on."""
    found = table(tables, device, corner)
    l_table = min(l_um, float(found.axes["l"][-1]))
    vgs = min(vgs, float(found.axes["vgs"][-1]))
    return found.value("cgg_w", l_table, vgs, float(found.axes["vds"][0])) * 1e15 * l_um / l_table


def step_63_ns(tables, corner, device, w_um, vgs, swing, load_ff, vsb=0.0, l_um=SWITCH_L_UM):
    """Time for a switch to take a load 63 % of a step of swing volts, from the table's current at each drain
    voltage along the step, in ns."""
    found = table(tables, device, corner)
    floor = float(found.axes["vds"][0])
    vsb_axis = found.axes["vsb"]
    vsb = min(max(vsb, float(vsb_axis[0])), float(vsb_axis[-1]))
    points = 200
    total = 0.0
    for index in range(points):
        moved = 0.632 * swing * (index + 0.5) / points
        vds = max(swing - moved, floor)
        current = found.value("id_w", l_um, min(vgs, float(found.axes["vgs"][-1])), vds, vsb) * w_um
        if not current > 0:
            raise SwitchError(f"the {device} table gives no current at VDS {vds:.3f} V at {found.corner}")
        total += load_ff * 1e-15 * 0.632 * swing / points / current
    return total * 1e9


def dac_settle_ns(tables, corner, device, w_um, vgs, swing, load_ff, resolution, vsb=0.0):
    """Time for a DAC path to settle a full step to SETTLE_LSB: the table's large-signal time to 63 %, then the
    deep-triode time constant for the rest."""
    early = step_63_ns(tables, corner, device, w_um, vgs, swing, load_ff, vsb)
    tail = on_resistance_um(tables, device, corner, vgs, vsb) / w_um * load_ff * 1e-6
    return early + tail * math.log((1 - 0.632) * 2 ** resolution / SETTLE_LSB)


def loads(kit, plan, corner):
    """Capacitances in fF at a corner: a unit, the largest bottom-plate net while sampling and as the DAC drives it,
    and one top plate. The wiring scales with the units, from the array's extraction."""
    unit = kits.mim_capacitance(kit, plan.unit_um, plan.unit_um, corner.passives) * 1e15
    largest = max(net.units for net in plan.nets)
    side = sum(net.units for net in plan.nets)
    wiring = ARRAY_WIRING_FF["group"] / GROUP_UNITS * largest
    return {"unit_ff": unit, "group_ff": largest * unit + wiring,
            "dac_ff": largest * unit * (1 - largest / side) + wiring,
            "top_ff": side * unit + ARRAY_WIRING_FF["top"] / 2 ** 10 * side}


def _width(resistance_um, budget_ohm, what, corner):
    """Smallest width on the grid whose resistance is at most budget_ohm."""
    if budget_ohm <= 0:
        raise SwitchError(f"the {what} has no time left at {corner}: the other paths take the whole time constant")
    width = max(MIN_W_UM, math.ceil(resistance_um / budget_ohm / WIDTH_STEP_UM) * WIDTH_STEP_UM)
    if width > MAX_W_UM:
        raise SwitchError(f"the {what} needs {width:.1f} um at {corner}, more than the limit of {MAX_W_UM:g} um: "
                          f"{resistance_um:.0f} ohm um against {budget_ohm:.0f} ohm")
    return round(width, 3)


def _inverter_input_ff_um(tables, corner):
    """Input capacitance of an inverter per um of its nfet's width, the pfet twice as wide."""
    vdd = kits.corner(corner).vdd
    return (gate_ff_um(tables, "nfet", corner, vdd, LOGIC_L_UM) + 2 * gate_ff_um(tables, "pfet", corner, vdd, LOGIC_L_UM))


def _chain(load_ff, input_ff_um):
    """nfet widths of the two inverters before a path gate, each driving at most FANOUT times its input."""
    last = max(LOGIC["nfet"], load_ff / (FANOUT * input_ff_um))
    first = max(LOGIC["nfet"], last / FANOUT)
    return [round(math.ceil(first / WIDTH_STEP_UM) * WIDTH_STEP_UM, 3), round(math.ceil(last / WIDTH_STEP_UM) * WIDTH_STEP_UM, 3)]


def _mim_side(kit, capacitance_ff):
    """Side of the smallest square MIM on a 0.1 um grid that holds capacitance_ff at the low cap corner."""
    values = kit.mim["low"]
    side = math.sqrt(capacitance_ff * 1e-15 / values["ca_f_um2"]) - values["dw_um"]
    return max(kits.MIM_MIN_UM, math.ceil(side * 10 - 1e-9) / 10)


def _gate_load_ff(tables, corner, switch_w_um, pace_l, vgs):
    """Capacitance on one bootstrap's gate net: the switches it drives, of switch_w_um in all, and its own devices
    on that net."""
    unit = gate_ff_um(tables, "nfet", corner, vgs)
    own = (gate_ff_um(tables, "nfet", corner, vgs, pace_l) + unit) * MIN_W_UM
    own += gate_ff_um(tables, "pfet", corner, kits.corner(corner).vdd) * (1.0 + MIN_W_UM)
    return switch_w_um * unit + own


def _resistances(tables, corner, vref, sizes):
    boosted = BOOST * corner.vdd
    return {
        "input_ohm": on_resistance_um(tables, "nfet", corner.name, boosted) / sizes.input_w,
        "top_ohm": on_resistance_um(tables, "nfet", corner.name, boosted) / sizes.top_w,
        "reference_ohm": on_resistance_um(tables, "pfet", corner.name, vref, corner.vdd - vref) / sizes.reference_w,
        "ground_ohm": on_resistance_um(tables, "nfet", corner.name, corner.vdd) / sizes.ground_w,
        "pace_ohm": on_resistance_um(tables, "nfet", corner.name, boosted, 0.0, sizes.pace_l) / MIN_W_UM,
    }


def size(kit, spec, tables, plan):
    """Sizes of the three cells at the sizing corner, each path to its share of the time that the timing allows."""
    corner = kits.corner(SIZING_CORNER)
    vref = spec.reference.volts(corner)
    limits = tau_limits(spec.resolution)
    design = {path: limit * DESIGN_SHARE * 1e-9 for path, limit in limits.items()}
    load = {name: value * 1e-15 for name, value in loads(kit, plan, corner).items()}
    boosted = BOOST * corner.vdd
    where = f"{corner.name} with the high cap corner"

    # Top-plate switch, then the input switch in what is left
    top_um = on_resistance_um(tables, "nfet", corner.name, boosted)
    top_w = _width(top_um, design["input"] * TOP_SHARE / load["top_ff"], "top-plate switch to VCM", where)
    left = design["input"] - top_um / top_w * load["top_ff"]
    input_um = on_resistance_um(tables, "nfet", corner.name, boosted)
    input_w = _width(input_um, left / load["group_ff"], "input switch", where)

    # Paths of the DAC, each widened until its large-signal step also settles in its share of the time
    reference_um = on_resistance_um(tables, "pfet", corner.name, vref, corner.vdd - vref)
    reference_w = _width(reference_um, design["dac"] / load["dac_ff"], "switch to VREF", where)
    ground_w = _width(on_resistance_um(tables, "nfet", corner.name, corner.vdd), design["dac"] / load["dac_ff"],
                      "switch to VSS", where)
    widths = {}
    for path, device, width, vgs, vsb in (("switch to VREF", "pfet", reference_w, vref, corner.vdd - vref),
                                         ("switch to VSS", "nfet", ground_w, corner.vdd, 0.0)):
        while dac_settle_ns(tables, corner, device, width, vgs, vref, load["dac_ff"] * 1e15, spec.resolution,
                            vsb) > SETTLE_NS["dac"] * DESIGN_SHARE:
            width = round(width * 1.05 + WIDTH_STEP_UM, 3)
            if width > MAX_W_UM:
                raise SwitchError(f"the {path} needs more than {MAX_W_UM:g} um to settle a step in "
                                  f"{SETTLE_NS['dac'] * DESIGN_SHARE:g} ns at {where}")
        widths[path] = width
    reference_w, ground_w = widths["switch to VREF"], widths["switch to VSS"]

    # Inverter chains to the path gates
    input_ff_um = _inverter_input_ff_um(tables, corner.name)
    chain = {"reference": _chain(reference_w * gate_ff_um(tables, "pfet", corner.name, corner.vdd), input_ff_um),
             "ground": _chain(ground_w * gate_ff_um(tables, "nfet", corner.name, corner.vdd), input_ff_um)}

    # Bootstrap for the larger of its two loads, paced by the input branch, whose plates follow the gates
    groups = len(plan.nets)
    branch = input_um / input_w * load["group_ff"]
    pace_l = None
    for step in range(1, int(MAX_PACE_L_UM / 0.5) + 1):
        length = step * 0.5
        gate = max(_gate_load_ff(tables, corner.name, groups * input_w, length, boosted),
                   _gate_load_ff(tables, corner.name, top_w, length, boosted))
        capacitor = gate * BOOST / (1 - BOOST)
        series = gate * capacitor / (gate + capacitor) * 1e-15
        if on_resistance_um(tables, "nfet", corner.name, boosted, 0.0, length) / MIN_W_UM * series >= PACE * branch:
            pace_l = length
            break
    if pace_l is None:
        raise SwitchError(f"the bootstrap's bottom-plate device paces the gates {PACE:g} times slower than a group "
                          f"settles only with L above {MAX_PACE_L_UM:g} um at {where}")
    return Sizes(input_w, reference_w, ground_w, top_w, chain, _mim_side(kit, capacitor), pace_l, groups,
                 {"MT": 1.0, "MTG": 2.0, "MB1": 2.0, "MG": 2.0})


def control_loads_ff(tables, corner, sizes):
    """Gate capacitance on each control input of the switch cell and the bootstrap, in fF."""
    name = corner.name
    found = {}
    devices = {"switch_cell": sizes.switch_cell(), "bootstrap": sizes.bootstrap()}
    for cell, inputs in (("switch_cell", ("D", "HOLD")), ("bootstrap", ("S",))):
        for net in inputs:
            total = 0.0
            for device in devices[cell]:
                if device.kind in ("nfet", "pfet") and device.net("G") == net:
                    total += device.w_um * gate_ff_um(tables, device.kind, name, corner.vdd, device.l_um)
            found[f"{cell}.{net}"] = total
    return found


def check_controls(controls):
    """Stop when a control input loads its driver with more than the limit."""
    for name, load in controls.items():
        if load > CONTROL_LOAD_LIMIT_FF:
            raise SwitchError(f"input {name} loads its driver with {load:.1f} fF, more than {CONTROL_LOAD_LIMIT_FF:g} fF")


def predict(kit, spec, tables, plan, sizes):
    """The loads, resistances and time constants of every path at every corner."""
    found = []
    for corner in kits.CORNERS:
        vref = spec.reference.volts(corner)
        load = loads(kit, plan, corner)
        ohm = _resistances(tables, corner, vref, sizes)
        boosted = BOOST * corner.vdd
        gate = max(_gate_load_ff(tables, corner.name, sizes.groups * sizes.input_w, sizes.pace_l, boosted),
                   _gate_load_ff(tables, corner.name, sizes.top_w, sizes.pace_l, boosted))
        capacitor = kits.mim_capacitance(kit, sizes.boot_cap_um, sizes.boot_cap_um, corner.passives) * 1e15
        boost = capacitor / (capacitor + gate)
        input_tau = (ohm["input_ohm"] * load["group_ff"] + ohm["top_ohm"] * load["top_ff"]) * 1e-6
        dac_tau = max(ohm["reference_ohm"], ohm["ground_ohm"]) * load["dac_ff"] * 1e-6
        steps = math.log(2 ** spec.resolution / SETTLE_LSB)
        paths = (("pfet", sizes.reference_w, vref, corner.vdd - vref), ("nfet", sizes.ground_w, corner.vdd, 0.0))
        early = max(step_63_ns(tables, corner, device, width, vgs, vref, load["dac_ff"], vsb)
                    for device, width, vgs, vsb in paths)
        settle = max(dac_settle_ns(tables, corner, device, width, vgs, vref, load["dac_ff"], spec.resolution, vsb)
                     for device, width, vgs, vsb in paths)
        found.append(Prediction(corner.name, load["unit_ff"], load["group_ff"], load["dac_ff"], load["top_ff"], gate,
                                boost, ohm["input_ohm"], ohm["top_ohm"], ohm["reference_ohm"], ohm["ground_ohm"],
                                input_tau, dac_tau, ohm["pace_ohm"] * gate * capacitor / (gate + capacitor) * 1e-6,
                                input_tau * steps, early, settle))
    return found


def check(predictions, resolution):
    """Stop when a path misses its time constant or a DAC step its time at any corner, naming the path and the
    corner."""
    limits = tau_limits(resolution)
    for each in predictions:
        if each.dac_settle_ns > SETTLE_NS["dac"]:
            raise SwitchError(f"a DAC step settles in {each.dac_settle_ns:.1f} ns at {each.corner}, more than "
                              f"{SETTLE_NS['dac']:g} ns")
        for path, tau in (("input", each.input_tau_ns), ("dac", each.dac_tau_ns)):
            if tau > limits[path]:
                raise SwitchError(f"the {'input switches' if path == 'input' else 'DAC drivers'} settle with a time "
                                  f"constant of {tau:.2f} ns at {each.corner}, more than the {limits[path]:.2f} ns "
                                  f"that {SETTLE_NS[path]:g} ns allows")


def write(sizes, predictions, controls, reference, plan, folder):
    data = {"reference": reference.to_json(), "unit_um": plan.unit_um, "sizes": asdict(sizes),
            "predicted": [asdict(each) for each in predictions], "control_loads_ff": controls}
    (Path(folder) / "switches.json").write_text(json.dumps(data, indent=1) + "\n")


def read(path):
    """Sizes, predictions, reference and array plan that inuvar size wrote in switches.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        reference = kits.Reference(float(data["reference"]["vref"]), int(data["reference"]["resolution"]))
        plan = cdac.plan(reference.resolution, float(data["unit_um"]))
        return Sizes(**data["sizes"]), [Prediction(**each) for each in data["predicted"]], reference, plan
    except (OSError, ValueError, KeyError, TypeError, cdac.PlanError) as error:
        raise SwitchError(f"cannot read the switches' sizes from {path}: {type(error).__name__}: {error}") from None


def write_schematics(sizes, folder, kit, templates=schematic.TEMPLATES):
    """Size the drawn sheets of the three cells into folder and netlist them, {cell: netlist path}.

    The bootstrap goes first, because the top-plate switch's sheet instantiates the sized one. Its netlist
    then holds subcircuit bootstrap as well, so a bench that includes it must not include bootstrap.spice.
    """
    cells = sizes.cells()
    found = {}
    for cell in ("bootstrap", "switch_cell", "top_switch"):
        ports, devices = cells[cell]
        parts = sizes.top_switch_parts() if cell == "top_switch" else ()
        found[cell] = schematic.write_template(cell, Path(templates) / f"{cell}.sch", ports, devices, folder, kit,
                                               parts)
    return found


def body_beyond_tables(spec, tables):
    """The largest body bias of the switch to VREF over the pfet tables' range, in V, or None within it."""
    corner = max(kits.CORNERS, key=lambda each: each.vdd - spec.reference.volts(each))
    bias = corner.vdd - spec.reference.volts(corner)
    reach = float(table(tables, "pfet", corner).axes["vsb"][-1])
    return (bias, corner.name, reach) if bias > reach + 1e-9 else None


def report(spec, sizes, predictions, controls, beyond=None):
    limits = tau_limits(spec.resolution)
    lines = ["", "## Switches and drivers", "",
             f"Each of the {sizes.groups} bottom-plate nets of a side has a switch cell, and each side has a bootstrap "
             f"for its input switches and a top-plate switch with a bootstrap of its own. The paths are sized at "
             f"{SIZING_CORNER} with the high cap corner to {DESIGN_SHARE:g} of the time constant that the timing "
             f"allows: {limits['input']:.2f} ns for the input in {SETTLE_NS['input']:g} ns of tracking and "
             f"{limits['dac']:.2f} ns for a DAC step in {SETTLE_NS['dac']:g} ns, each to {SETTLE_LSB:g} LSB.", "",
             "| Cell | Device | Type | W (um) | L (um) |", "|---|---|---|---|---|"]
    for cell, (_, devices) in sizes.cells().items():
        for device in devices:
            kind = "mim" if device.kind == "mim" else device.kind
            lines.append(f"| {cell} | {device.name} | {kind} | {device.w_um:g} | {device.l_um:g} |")
    lines += ["", "| Corner | Unit (fF) | Group (fF) | DAC load (fF) | Top plate (fF) | Gate load (fF) | Boost | "
                  "Input (ohm) | Top (ohm) | VREF path (ohm) | VSS path (ohm) | Input tau (ns) | DAC tau (ns) | "
                  "Pace tau (ns) | DAC step to 63 % (ns) | DAC step settled (ns) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for each in predictions:
        lines.append(f"| {each.corner} | {each.unit_ff:.2f} | {each.group_ff:.0f} | {each.dac_ff:.0f} | {each.top_ff:.0f} | "
                     f"{each.gate_ff:.1f} | {each.boost:.3f} | {each.input_ohm:.0f} | {each.top_ohm:.0f} | "
                     f"{each.reference_ohm:.0f} | {each.ground_ohm:.0f} | {each.input_tau_ns:.2f} | "
                     f"{each.dac_tau_ns:.2f} | {each.pace_tau_ns:.2f} | {each.dac_step_63_ns:.2f} | "
                     f"{each.dac_settle_ns:.1f} |")
    if beyond:
        lines += ["", f"The switch to VREF has its body {beyond[0]:.2f} V above its source at {beyond[1]}, beyond the "
                      f"pfet tables' {beyond[2]:g} V, so its resistance is read at {beyond[2]:g} V and is "
                      f"predicted low."]
    lines += ["", "Gate capacitance on each control input, against 10 fF:", "",
              "| Input | Load (fF) |", "|---|---|"]
    lines += [f"| {name} | {value:.2f} |" for name, value in controls.items()]
    return "\n".join(lines) + "\n"


def array_wiring(text, plan, side="P"):
    """{"group": fF, "top": fF} of an extracted array: every capacitor but the MIMs on the largest bottom-plate net
    of 64 units and on one top plate, in the form ARRAY_WIRING_FF holds."""
    largest = next((net for net in plan.nets if net.units == GROUP_UNITS), None)
    if largest is None:
        raise SwitchError(f"the plan has no net of {GROUP_UNITS} units to compare")
    nets = {"group": cdac.net_name(side, largest.suffix).lower(), "top": f"top{side.lower()}"}
    found = dict.fromkeys(nets, 0.0)
    counted = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        try:
            value = float(words[3].lower().removesuffix("f")) * (1e-15 if words[3].lower().endswith("f") else 1)
        except ValueError:
            raise SwitchError(f"the extracted array holds a capacitor that is not read: {line.strip()}") from None
        counted += 1
        for key, net in nets.items():
            if net in (words[1].lower(), words[2].lower()):
                found[key] += value * 1e15
    if not counted or not all(found.values()):
        raise SwitchError("the extracted array holds no wiring capacitance on the nets that the sizer uses")
    found["top"] *= 2 ** 10 / sum(net.units for net in plan.nets)
    return found
