"""Capacitor DAC sizing and array plan"""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kits
from . import mismatch, ngspice, sar

MAX_NET_UNITS = 64
SIDES = ("P", "N")
# kT/C allowance, differential rms at the hot corner with the low cap and the smallest LSB
KTC_BUDGET_LSB = 0.05
KTC_CORNER = "ss_hot"
DNL_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 1.0
YIELD_SAMPLES = 2000
YIELD_SEED = 1
# Unit sides tried, as multiples of the kit's smallest plate
CANDIDATE_STEPS = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)


class PlanError(Exception):
    pass


@dataclass
class Net:
    suffix: str
    bit: int
    units: int
    rows: list = field(default_factory=list)


@dataclass
class Plan:
    resolution: int
    unit_um: float
    rows: int
    cols: int
    nets: list
    grid: list
    ring: int = 1

    def names(self, side):
        return [net_name(side, net.suffix) for net in self.nets]

    def ports(self):
        return ["TOPP", "TOPN", *self.names("P"), *self.names("N"), "VSS"]

    def weights(self):
        """Units on each net suffix, the terminating unit under T."""
        return {net.suffix: net.units for net in self.nets}

    def to_json(self):
        return {
            "resolution": self.resolution,
            "unit": {"w_um": self.unit_um, "l_um": self.unit_um},
            "rows": self.rows, "cols": self.cols, "ring": self.ring,
            "sides": list(SIDES),
            "nets": [{"suffix": net.suffix, "bit": net.bit, "units": net.units, "rows": net.rows} for net in self.nets],
            "grid": self.grid,
            "ports": self.ports(),
        }


def net_name(side, suffix):
    return f"B{side}{suffix}"


def _ruler(distance):
    """Trailing zero count of a positive integer."""
    return (distance & -distance).bit_length() - 1


def check(resolution):
    """Refuse a resolution that the array plan cannot hold, before any simulation runs."""
    plan(resolution, kits.MIM_MIN_UM)


def plan(resolution, unit_um):
    """Common-centroid map of one side. Row 0 is at the bottom and column 0 at the outer edge."""
    if resolution % 2:
        raise PlanError(f"resolution {resolution}: the square array needs an even resolution")
    rows = cols = 2 ** (resolution // 2)
    group = 2 * cols
    if group > MAX_NET_UNITS:
        raise PlanError(f"resolution {resolution}: a row pair holds {group} units, more than {MAX_NET_UNITS} on one net")
    grid = [[None] * cols for _ in range(rows)]
    nets, pairs = [], rows // 2 - 1
    low, high = rows // 2 - 1, rows // 2

    # Deal row pairs to the large bits from the centre out
    counts = {}
    for distance in range(1, pairs + 1):
        bit = resolution - 1 - _ruler(distance)
        index = counts.get(bit, 0)
        counts[bit] = index + 1
        suffix = f"{bit}_{index}"
        pair = [low - distance, high + distance]
        for row in pair:
            grid[row] = [suffix] * cols
        nets.append(Net(suffix, bit, group, pair))
    for bit, count in counts.items():
        if count * group != 2 ** bit:
            raise PlanError(f"bit {bit} got {count} row pairs for {2 ** bit} units")

    # Fill the central row pair with the small bits
    small = resolution - 1 - _ruler(pairs + 1)
    centre_low, centre_high = cols // 2 - 1, cols // 2
    row = [None] * cols
    for distance in range(1, cols // 2):
        bit = small - _ruler(distance)
        row[centre_low - distance] = str(bit)
        row[centre_high + distance] = str(bit)
    row[centre_low], row[centre_high] = "0", "1"
    grid[low] = row
    grid[high] = [row[cols - 1 - column] for column in range(cols)]
    grid[high][centre_high] = "T"
    for bit in range(small, -1, -1):
        nets.append(Net(str(bit), bit, 2 ** bit, [low, high]))
    nets.append(Net("T", -1, 1, [low, high]))

    nets.sort(key=lambda net: (-net.bit, net.suffix))
    found = {}
    for line in grid:
        for suffix in line:
            found[suffix] = found.get(suffix, 0) + 1
    for net in nets:
        if found.get(net.suffix) != net.units:
            raise PlanError(f"net {net.suffix} has {found.get(net.suffix)} units, not {net.units}")
    return Plan(resolution, unit_um, rows, cols, nets, grid)


def centroid(plan, suffix):
    """Centroid of one net's cells, in pitches from the array centre (x, y)."""
    cells = [(column, row) for row, line in enumerate(plan.grid) for column, name in enumerate(line) if name == suffix]
    x = sum(cell[0] for cell in cells) / len(cells) - (plan.cols - 1) / 2
    y = sum(cell[1] for cell in cells) / len(cells) - (plan.rows - 1) / 2
    return x, y


def bit_units(resolution):
    """Units of each bit, LSB first, and the terminating unit."""
    return [2 ** bit for bit in range(resolution)], 1


def sigma_by_code(resolution, sigma_unit):
    """Sigma of DNL (codes 1 .. 2^N - 2) and INL (codes 1 .. 2^N - 1) in LSB, to first order in the unit errors."""
    bits, terminating = bit_units(resolution)
    units = np.array(bits + [terminating], dtype=float)
    nominal = sar.Weights(units[:-1], units[-1], units[:-1], units[-1])
    base_dnl, base_inl = sar.linearity(sar.transitions(nominal))
    variance_dnl, variance_inl = np.zeros_like(base_dnl), np.zeros_like(base_inl)
    step = 1e-3
    for side in (0, 1):
        for index in range(resolution + 1):
            moved = units.copy()
            moved[index] += step
            plus = sar.Weights(*(moved[:-1], moved[-1], units[:-1], units[-1]) if side == 0 else (units[:-1], units[-1], moved[:-1], moved[-1]))
            dnl, inl = sar.linearity(sar.transitions(plus))

            # Scale by the net's unit count
            scale = sigma_unit * math.sqrt(units[index])
            variance_dnl += ((dnl - base_dnl) / step * scale) ** 2
            variance_inl += ((inl - base_inl) / step * scale) ** 2
    return np.sqrt(variance_dnl), np.sqrt(variance_inl)


def predicted_sigma(resolution, sigma_unit):
    """Worst-code sigma of DNL and INL in LSB, with their codes."""
    sigma_dnl, sigma_inl = sigma_by_code(resolution, sigma_unit)
    return {
        "dnl_sigma_lsb": float(sigma_dnl.max()), "dnl_code": int(sigma_dnl.argmax()) + 1,
        "inl_sigma_lsb": float(sigma_inl.max()), "inl_code": int(sigma_inl.argmax()) + 1,
    }


def yield_estimate(resolution, sigma_unit, samples=YIELD_SAMPLES, seed=YIELD_SEED, keep=None):
    """Share of arrays whose worst DNL and INL meet their limits, from a behavioural Monte Carlo.

    keep, a list, gets each sample's DNL and INL.
    """
    bits, terminating = bit_units(resolution)
    units = np.array(bits + [terminating], dtype=float)
    generator = np.random.default_rng(seed)
    dnl_pass = inl_pass = 0
    for _ in range(samples):
        sides = [units + generator.normal(0.0, 1.0, units.size) * sigma_unit * np.sqrt(units) for _ in SIDES]
        weights = sar.Weights(sides[0][:-1], sides[0][-1], sides[1][:-1], sides[1][-1])
        dnl, inl = sar.linearity(sar.transitions(weights))
        if keep is not None:
            keep.append((dnl, inl))
        dnl_pass += np.abs(dnl).max() <= DNL_LIMIT_LSB
        inl_pass += np.abs(inl).max() <= INL_LIMIT_LSB
    return dnl_pass / samples, inl_pass / samples


def size_unit(kit, spec, a_c):
    """Smallest square unit that meets the linearity yield and the kT/C allowance."""
    tried = []
    hot = kits.corner(KTC_CORNER)
    for step in CANDIDATE_STEPS:
        unit_um = kits.MIM_MIN_UM * step
        sigma = mismatch.sigma_unit(a_c, unit_um * unit_um)
        dnl_yield, inl_yield = yield_estimate(spec.resolution, sigma)
        low_cap = kits.mim_capacitance(kit, unit_um, unit_um, hot.passives) * 2 ** spec.resolution
        ktc = mismatch.ktc_noise_lsb(low_cap, spec.reference.volts(hot), hot.temp, spec.resolution)
        row = {"unit_um": unit_um, "sigma_unit": sigma, "dnl_yield": dnl_yield, "inl_yield": inl_yield, "ktc_lsb": ktc}
        tried.append(row)
        if dnl_yield >= spec.linearity_yield and inl_yield >= spec.linearity_yield and ktc <= KTC_BUDGET_LSB:
            return row, tried
    raise PlanError(f"no unit up to {kits.MIM_MIN_UM * CANDIDATE_STEPS[-1]:g} um meets a yield of {spec.linearity_yield} and {KTC_BUDGET_LSB} LSB of kT/C")


def write(plan, folder, prediction):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cdac_plan.json").write_text(json.dumps(plan.to_json() | {"prediction": prediction}, indent=1) + "\n")


def report(spec, kit, fit, chosen, tried, plan, prediction):
    """Sizing report of the array in Markdown."""
    unit = plan.unit_um
    nominal = kits.mim_capacitance(kit, unit, unit, "nom")
    low = kits.mim_capacitance(kit, unit, unit, "low")
    high = kits.mim_capacitance(kit, unit, unit, "high")
    side = 2 ** spec.resolution
    lines = [
        f"# Sizing report for {spec.path.name}",
        "",
        "Written by `inuvar size`. Every figure below comes from the run that wrote this file.",
        "",
        "## MIM mismatch fit",
        "",
        f"One ngspice deck at tt with mismatch, {mismatch.PAIRS} pairs at each size, seed {mismatch.SEED}.",
        "",
        "| Size (um) | sigma(dC/C) measured (%) | law (%) |",
        "|---|---|---|",
    ]
    for area, sigma in zip(fit.areas, fit.sigmas):
        lines.append(f"| {area ** 0.5:g} | {sigma * 100:.4f} | {mismatch.sigma_pair(fit.a_c, area) * 100:.4f} |")
    lines += [
        "",
        f"A_C is {fit.a_c * 100:.4f} %um on drawn area, the free exponent is {fit.exponent:.4f} "
        f"and the rms residual is {fit.residual * 100:.2f} %. "
        f"The card gives {mismatch.hand_value(kit, unit) * 100:.4f} %um at the unit's size.",
        "",
        "## Unit size",
        "",
        "| Unit (um) | sigma of a unit (%) | DNL yield | INL yield | kT/C at 125 C, low cap (LSB rms) |",
        "|---|---|---|---|---|",
    ]
    for row in tried:
        lines.append(f"| {row['unit_um']:g} | {row['sigma_unit'] * 100:.4f} | {row['dnl_yield']:.4f} | "
                     f"{row['inl_yield']:.4f} | {row['ktc_lsb']:.4f} |")
    lines += [
        "",
        f"The unit is {unit:g} um square, the smallest that meets a yield of {spec.linearity_yield} "
        f"({YIELD_SAMPLES} behavioural arrays, seed {YIELD_SEED}) and {KTC_BUDGET_LSB} LSB of kT/C. "
        f"It holds {nominal * 1e15:.3f} fF ({low * 1e15:.3f} fF to {high * 1e15:.3f} fF over the cap corners), "
        f"so a side holds {side * nominal * 1e12:.3f} pF.",
        "",
        "## Predicted linearity",
        "",
        "| Figure | sigma (LSB) | at code |",
        "|---|---|---|",
        f"| DNL | {prediction['dnl_sigma_lsb']:.4f} | {prediction['dnl_code']} |",
        f"| INL | {prediction['inl_sigma_lsb']:.4f} | {prediction['inl_code']} |",
        "",
        "## Array",
        "",
        f"Each side is a {plan.rows} x {plan.cols} grid inside a ring of dummies {plan.ring} unit wide. "
        "Row 0 is at the bottom and column 0 at the outer edge.",
        "",
        "| Net suffix | Bit | Units | Rows |",
        "|---|---|---|---|",
    ]
    for net in plan.nets:
        bit = "terminating" if net.bit < 0 else str(net.bit)
        lines.append(f"| {net.suffix} | {bit} | {net.units} | {', '.join(map(str, net.rows))} |")
    return "\n".join(lines) + "\n"


BOTTOM = re.compile(r"^B([PN])(?:(\d+)(?:_\d+)?|(T))$", re.IGNORECASE)


def subcircuit(text, cell="cdac"):
    """Ports and element lines of one subcircuit in a SPICE text, continuations joined."""
    lines, joined = [], []
    for line in text.splitlines():
        line = line.split("$ ")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    inside, ports = False, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise PlanError(f"no complete subcircuit {cell} in the netlist")


def capacitors(text, instance="xdut", cell="cdac", device=kits.DEVICES["mim"]):
    """Ports, {name in ngspice's listing: (node, node)} of every capacitor, and the resistors' node pairs."""
    ports, lines = subcircuit(text, cell)
    found, joins = {}, []
    for line in lines:
        words = line.split()
        name, kind = words[0].lower(), words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            found[f"c.{instance}.{name}"] = (words[1], words[2])
        elif kind == "r" and len(words) >= 4:
            joins.append((words[1], words[2]))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 3 or nodes[-1].lower() != device.lower():
                raise PlanError(f"unexpected instance in {cell}: {line[:80]}")
            found[f"c.{instance}.{name}.c1"] = (nodes[0], nodes[1])
        else:
            raise PlanError(f"unexpected element in {cell}: {line[:80]}")
    if not found:
        raise PlanError(f"{cell} holds no capacitor")
    return ports, found, joins


def _node_names(ports, joins):
    """Each node's name after resistors join it to others: the port or ground that its group holds."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in joins:
        parent[root(first.upper())] = root(second.upper())
    # A top plate or bottom-plate net must stay apart; fixed nodes such as VSS and ground may merge
    named = {}
    for node in [*ports, "0"]:
        group, node = root(node.upper()), node.upper()
        switched = node in ("TOPP", "TOPN") or BOTTOM.match(node)
        if group in named and (switched or named[group][1]):
            raise PlanError(f"a resistor joins {named[group][0]} to {node}")
        named.setdefault(group, (node, bool(switched)))
    return lambda node: named.get(root(node.upper()), (node.upper(),))[0]


def weights_from(ports, found, values, joins=()):
    """Weights of both sides from every capacitor's value and nodes. Resistors join nodes into one."""
    bottoms = {}
    for port in ports:
        if match := BOTTOM.match(port):
            bottoms[port.upper()] = (match[1].upper(), -1 if match[3] else int(match[2]))
    bits = max((bit for _, bit in bottoms.values()), default=-1) + 1
    for side in SIDES:
        present = {bit for name, (where, bit) in bottoms.items() if where == side}
        if present != set(range(-1, bits)) or bits < 2:
            raise PlanError(f"side {side} lacks a bottom-plate net of bits {sorted(set(range(-1, bits)) - present)}")
    if not {"TOPP", "TOPN"} <= {port.upper() for port in ports}:
        raise PlanError("the cell has no TOPP or TOPN port")
    name_of = _node_names(ports, joins)

    to_top = {top: {side: np.zeros(bits + 1) for side in SIDES} for top in SIDES}
    fixed, between = {side: 0.0 for side in SIDES}, 0.0
    for name, nodes in found.items():
        if name not in values:
            raise PlanError(f"the operating point listed no value for {name}")
        value = values[name]
        upper = [name_of(node) for node in nodes]
        tops = [node[3] for node in upper if node in ("TOPP", "TOPN")]
        if len(tops) == 2:
            if tops[0] != tops[1]:
                between += value
            continue
        if not tops:
            continue
        other = upper[0] if upper[1] in ("TOPP", "TOPN") else upper[1]
        if other in bottoms:
            side, bit = bottoms[other]
            to_top[tops[0]][side][bit] += value
        else:
            fixed[tops[0]] += value

    return sar.Weights(
        p_bits=to_top["P"]["P"][:bits], p_term=to_top["P"]["P"][-1],
        n_bits=to_top["N"]["N"][:bits], n_term=to_top["N"]["N"][-1],
        p_fixed=fixed["P"], n_fixed=fixed["N"], between=between,
        p_cross=to_top["N"]["P"], n_cross=to_top["P"]["N"],
    )


def figures(weights):
    """The cdac bench's figures from one set of weights, with DNL and INL at the codes of the largest predicted
    sigma, which the comparison with the prediction reads from each mismatch sample."""
    dnl, inl = sar.linearity(sar.transitions(weights))
    found = figures_of(dnl, inl)
    codes = predicted_sigma(weights.p_bits.size, 1.0)
    found[sampled_name("dnl", codes["dnl_code"])] = float(dnl[codes["dnl_code"] - 1])
    found[sampled_name("inl", codes["inl_code"])] = float(inl[codes["inl_code"] - 1])
    return found


def sampled_name(figure, code):
    return f"{figure}_at_{code}_lsb"


def figures_of(dnl, inl):
    dnl_max, dnl_code = sar.worst(dnl)
    inl_max, inl_code = sar.worst(inl)
    return {
        "dnl_max_lsb": dnl_max, "inl_max_lsb": inl_max, "dnl_code": dnl_code, "inl_code": inl_code,
        "dnl_pass": int(dnl_max <= DNL_LIMIT_LSB), "inl_pass": int(inl_max <= INL_LIMIT_LSB),
    }


def bench_header(kit, seed=None):
    """Models, seed and temperature of a run at tt outside signoff, with mismatch when seeded."""
    lines = [kit.lib_line("tt", mismatch=seed is not None), f".option seed={seed or 1}", ".temp 27"]
    return "\n".join(lines) + "\n"


def bench_deck(header_path, netlist_path, ports):
    sources = [f"Vport{index} {port} 0 0" for index, port in enumerate(ports)]
    return "\n".join([
        "* cdac weights from one operating point",
        f'.include "{header_path}"',
        f'.include "{netlist_path}"',
        ".option rshunt=1e12",
        f"Xdut {' '.join(ports)} cdac",
        *sources,
        ".control",
        "op",
        "show c : capacitance",
        ".endc",
        ".end",
        "",
    ])


def measure(netlist_path, header_path, folder):
    """Weights of the cdac cell in a netlist from one operating point, and the counts of capacitors found and listed."""
    ports, found, joins = capacitors(Path(netlist_path).read_text())
    result = ngspice.run(bench_deck(Path(header_path).resolve(), Path(netlist_path).resolve(), ports), folder, seed=None)
    values = ngspice.show_table(result.text, "capacitance")
    return weights_from(ports, found, values, joins), len(found), len(values)


def sampled_sigma(prediction, dnl_values, inl_values):
    """Sampled sigma of DNL and INL at the predicted codes, against the prediction, from each run's value there."""
    found = {}
    for figure, values in (("dnl", dnl_values), ("inl", inl_values)):
        if len(values) < 2:
            raise PlanError(f"{len(values)} Monte Carlo runs; a sigma needs at least two")
        code = prediction[f"{figure}_code"]
        sigma = float(np.std(values, ddof=1))
        predicted = prediction[f"{figure}_sigma_lsb"]
        if not math.isfinite(sigma) or sigma <= 0 or predicted <= 0:
            raise PlanError(f"{figure.upper()} at code {code}: sampled sigma {sigma} against {predicted}")
        found[figure] = {"code": code, "predicted_lsb": predicted, "sampled_lsb": sigma, "ratio": sigma / predicted}
    return found
