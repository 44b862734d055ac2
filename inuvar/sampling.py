"""Sampling bench of the switches and the array"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cdac, gmid, ngspice
from . import switches as sw

# The fastest allowed clock, whose half period the MSB trial has after the start edge
FASTEST_CLOCK_HZ = 12.95e6
TRACK_NS = 113.8
SAMPLE_DELAY_NS = 2.0
STEP_READ_NS = 29.0
EDGE_NS = 0.1
# Largest time step. Without a cap the solver's points lie nanoseconds apart on the settling plates, and at tt
# the held levels read 0.021 LSB off a run with a cap of 0.2 ns, where this cap reads within 0.006 LSB on every
# figure for nearly twice the time points.
MAX_STEP_NS = 1.0
# Gaps of the bench's own sequence: TOPS closes before SAMPLE rises, the code is set while the drivers are off,
# and each settled value is read just before the next change
TOPS_LEAD_NS = 3.0
CODE_SET_NS = 5.0
SETTLED_NS = 150.0
HOLD_READ_NS = 100.0
INPUT_CHANGE_NS = 10.0
# The rest of each conversion walks the remaining trials to the input's code, closer than the clock, since each
# step settles in a few time constants and only its own transient matters
WALK_NS = 20.0
HOLD_LEVELS = tuple(round(-0.9 + 0.225 * index, 3) for index in range(9))
# Gain of the top plates to a DAC step, against the ideal, outside which the array or the reading is broken
GAIN_RANGE = (0.5, 1.05)
FIGURES = ("settling_lsb", "dac_settling_lsb", "msb_settling_lsb", "oxide_stress_ratio", "hold_error_lsb")


class SamplingError(Exception):
    pass


@dataclass
class Cycle:
    name: str
    input_fs: float
    codes: tuple
    final: int


def ideal_code(level, resolution):
    """Code whose DAC voltage VREF (2D - 2^N + 1) / 2^N is nearest a differential input of level times VREF."""
    full = 2 ** resolution - 1
    return min(full, max(0, round((level * 2 ** resolution + full) / 2)))


def trials(target, resolution):
    """Codes of a successive approximation of target: each trial sets the next bit and keeps the last if it held."""
    code, found = 0, []
    for bit in range(resolution - 1, -1, -1):
        trial = code | (1 << bit)
        found.append(trial)
        if trial <= target:
            code = trial
    if found[-1] != target:
        found.append(target)
    return found


def cycles(resolution):
    """The bench's conversions: the worst transition each way with its settled reference, then the hold levels.

    Each code after the first is the second trial of a conversion at that input, whose settling is read
    STEP_READ_NS after it. It is a step of a quarter of the side's units up after a kept MSB, and down after a
    rejected one.
    """
    full = 2 ** resolution - 1
    middle = 2 ** (resolution - 1)
    quarter = 2 ** (resolution - 2)
    found = [Cycle("up", 1.0, (middle, middle + quarter), full), Cycle("up_settled", 1.0, (middle,), full),
             Cycle("down", -1.0, (middle, middle - quarter), 0), Cycle("down_settled", -1.0, (middle,), 0)]
    found += [Cycle(f"hold_{level:+.3f}", level, (middle,), ideal_code(level, resolution)) for level in HOLD_LEVELS]
    return found


@dataclass
class Timeline:
    events: list
    reads: dict
    stop_ns: float


def timeline(resolution):
    """Edges of SAMPLE, TOPS, the input and the code, and the times at which the top plates are read."""
    half_period = 0.5e9 / FASTEST_CLOCK_HZ
    events, reads = [], {}
    time = 2.0
    for cycle in cycles(resolution):
        final = cycle.final
        events.append(("input", time - INPUT_CHANGE_NS, cycle.input_fs))
        events.append(("tops", time, 1))
        events.append(("sample", time + TOPS_LEAD_NS, 1))
        events.append(("code", time + TOPS_LEAD_NS + CODE_SET_NS, cycle.codes[0]))
        start = time + TOPS_LEAD_NS + TRACK_NS
        events.append(("tops", start, 0))
        events.append(("sample", start + SAMPLE_DELAY_NS, 0))
        reads[f"{cycle.name}:msb"] = start + half_period
        settle = HOLD_READ_NS if cycle.name.startswith("hold") else SETTLED_NS
        now = start + SAMPLE_DELAY_NS + settle
        reads[f"{cycle.name}:settled:0"] = now
        for index, code in enumerate(cycle.codes[1:], 1):
            events.append(("code", now, code))
            reads[f"{cycle.name}:step:{index}"] = now + STEP_READ_NS
            now += SETTLED_NS
            reads[f"{cycle.name}:settled:{index}"] = now

        # Walk the remaining trials to the code of the input
        for code in trials(final, resolution)[len(cycle.codes):]:
            events.append(("code", now, code))
            now += WALK_NS
        time = now + 2 * INPUT_CHANGE_NS
    return Timeline(events, reads, time)


def _pwl(points):
    """A pwl source from (time in ns, value) pairs, each change taking EDGE_NS."""
    words, last = [], None
    for time, value in points:
        if last is not None and value != last:
            words.append(f"{time:.4f}n {last}")
            words.append(f"{time + EDGE_NS:.4f}n {value}")
        elif last is None:
            words.append(f"0 {value}")
        last = value
    return "pwl(" + " ".join(words) + ")"


def _bits(code, plan, side):
    """Logic level of each net's D input for a code: P takes the code, N its complement, and T stays low."""
    levels = {}
    for net in plan.nets:
        if net.bit < 0:
            levels[net.suffix] = 0
            continue
        bit = (code >> net.bit) & 1
        levels[net.suffix] = bit if side == "P" else 1 - bit
    return levels


def instance_name(side, suffix):
    return f"xsw{side.lower()}{suffix.lower()}"


def deck(header, array_netlist, cell_netlists, plan, resolution, raw_name, saved, max_step_ns=None):
    """The bench's ngspice deck: one transient of every cycle, and the nodes of every switch written raw, with a
    largest step of MAX_STEP_NS unless max_step_ns is given."""
    line = timeline(resolution)
    lines = ["* Sampling bench of the switches and the extracted array",
             f'.include "{header}"', f'.include "{array_netlist}"',
             *(f'.include "{path}"' for path in cell_netlists),
             ".param vcm={vdd/2}",
             "Vdd vdd 0 {vdd}", "Vref vref 0 {vref}", "Vcm vcm 0 {vcm}"]

    # Input, SAMPLE and TOPS
    inputs = [(time, level) for kind, time, level in line.events if kind == "input"]
    for side, sign in (("p", 1), ("n", -1)):
        points = [(max(time, 0.0), f"{{vcm+({sign * level / 2:g})*vref}}") for time, level in inputs]
        lines.append(f"Vin{side} vin{side} 0 {_pwl(points)}")
    for kind in ("sample", "tops"):
        points = [(0.0, 0)] + [(time, level) for name, time, level in line.events if name == kind]
        lines.append(f"V{kind} {kind} 0 {_pwl([(time, '{vdd}' if level else 0) for time, level in points])}")

    # Code on every bottom-plate net, the first conversion's input at full scale down from code 0
    codes = [(0.0, 0)] + [(time, code) for kind, time, code in line.events if kind == "code"]
    for side in cdac.SIDES:
        for net in plan.nets:
            points = [(time, "{vdd}" if _bits(code, plan, side)[net.suffix] else 0) for time, code in codes]
            lines.append(f"Vd{side.lower()}{net.suffix.lower()} d{side.lower()}{net.suffix.lower()} 0 {_pwl(points)}")

    # Array, bootstraps, top-plate switches and one switch cell a net
    ports = [port.lower() if port != "VSS" else "0" for port in plan.ports()]
    lines.append(f"Xarray {' '.join(ports)} cdac")
    for side in ("p", "n"):
        lines.append(f"Xboot{side} vin{side} boot{side} body{side} sample hold{side} vdd 0 bootstrap")
        lines.append(f"Xtop{side} top{side} vcm tops vdd 0 top_switch")
        for net in plan.nets:
            plate = cdac.net_name(side.upper(), net.suffix).lower()
            lines.append(f"{instance_name(side, net.suffix)} {plate} vin{side} boot{side} body{side} "
                         f"d{side}{net.suffix.lower()} hold{side} vref vdd 0 switch_cell")

    # The previous conversion left the top plates at VCM
    lines += [".ic v(topp)={vcm} v(topn)={vcm}",
              ".control", "set num_threads=1", "option rshunt=1e12",
              f"tran {EDGE_NS}n {line.stop_ns:.4f}n 0 {max_step_ns or MAX_STEP_NS:.4f}n",
              "set filetype=binary",
              f"write {raw_name} time v(topp) v(topn) {' '.join(f'v({node})' for node in saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines), line


def devices(plan, sizes):
    """Every transistor of the bench, as (instance path, kind, drain, gate, source, body, is a switch), with the
    nodes named as ngspice names them."""
    cells = sizes.cells()

    def place(prefix, cell, nets):
        ports, found = cells[cell]
        mapping = dict(zip(ports, nets))
        placed = []
        for device in found:
            if device.kind not in ("nfet", "pfet"):
                continue
            pins = [mapping.get(net, f"{prefix}.{net.lower()}") for net in device.pins]
            placed.append((f"{prefix}.x{device.name.lower()}", device.kind, *pins,
                           device.name in sw.SWITCH_DEVICES[cell]))
        return placed

    found = []
    for side in ("p", "n"):
        boot = ("vin" + side, "boot" + side, "body" + side, "sample", "hold" + side, "vdd", "0")
        found += place(f"xboot{side}", "bootstrap", boot)
        top = (f"top{side}", "vcm", "tops", "vdd", "0")
        found += place(f"xtop{side}", "top_switch", top)
        for instance, cell, nets in sizes.top_switch_parts():
            mapping = dict(zip(sw.CELL_PORTS["top_switch"], top))
            found += place(f"xtop{side}.{instance.lower()}", cell,
                           [mapping.get(net, f"xtop{side}.{net.lower()}") for net in nets])
        for net in plan.nets:
            plate = cdac.net_name(side.upper(), net.suffix).lower()
            found += place(instance_name(side, net.suffix), "switch_cell",
                           (plate, "vin" + side, "boot" + side, "body" + side, f"d{side}{net.suffix.lower()}",
                            "hold" + side, "vref", "vdd", "0"))
    return found


def saved_nodes(found):
    return sorted({node for device in found for node in device[2:6] if node != "0"} | {"holdp", "holdn"})


def oxide(vectors, found, vdd, start_s):
    """Largest gate-to-source, gate-to-drain and gate-to-body voltage over vdd after start_s, of the switches and of
    the logic apart, each with its device, terminal and time."""
    time = vectors["time"]
    window = time >= start_s
    if not window.any():
        raise SamplingError(f"the run ends before {start_s * 1e9:.1f} ns, where the oxide window starts")

    def node(name):
        if name == "0":
            return np.zeros(int(window.sum()))
        key = f"v({name})"
        if key not in vectors:
            raise SamplingError(f"the run wrote no vector {key}")
        return vectors[key][window]

    worst = {True: None, False: None}
    for name, kind, drain, gate, source, body, switch in found:
        gate_v = node(gate)
        for terminal, other in (("source", source), ("drain", drain), ("body", body)):
            across = np.abs(gate_v - node(other))
            index = int(np.argmax(across))
            entry = (float(across[index]) / vdd, name, terminal, float(time[window][index]))
            if worst[switch] is None or entry[0] > worst[switch][0]:
                worst[switch] = entry
    if worst[True] is None:
        raise SamplingError("the bench holds no switch")
    return worst[True], worst[False]


def gate_lead(vectors, plan, vdd, start_s):
    """Largest lead of a side's boosted gate over its plates and its input while it is high, over vdd, with the
    node and the time. This is the stress that the bootstrap's pacing bounds."""
    time = vectors["time"]
    worst = None
    for side in ("p", "n"):
        needed = [f"v(boot{side})", f"v(hold{side})", f"v(vin{side})"]
        needed += [f"v({cdac.net_name(side.upper(), net.suffix).lower()})" for net in plan.nets]
        if missing := [name for name in needed if name not in vectors]:
            raise SamplingError(f"the run wrote no vector {missing[0]}")
        sampling = (vectors[f"v(hold{side})"] < vdd / 2) & (time >= start_s)
        if not sampling.any():
            raise SamplingError(f"the {side.upper()} side never sampled after {start_s * 1e9:.1f} ns")
        for name in needed[2:]:
            lead = vectors[f"v(boot{side})"][sampling] - vectors[name][sampling]
            index = int(np.argmax(lead))
            entry = (float(lead[index]) / vdd, name[2:-1], float(time[sampling][index]))
            if worst is None or entry[0] > worst[0]:
                worst = entry
    return worst


def _value(vectors, node, time_s):
    time = vectors["time"]
    if not time[0] <= time_s <= time[-1]:
        raise SamplingError(f"the run holds no point at {time_s * 1e9:.2f} ns")
    return float(np.interp(time_s, time, vectors[f"v({node})"]))


def readings(vectors, reads):
    """{read name: differential top-plate voltage} at each read time in ns."""
    return {name: _value(vectors, "topp", time * 1e-9) - _value(vectors, "topn", time * 1e-9)
            for name, time in reads.items()}


def figures(values, vref, resolution):
    """The bench's figures from the differential top-plate readings, in LSB of the input."""
    lsb = 2 * vref / 2 ** resolution

    # Gain of the top plates from the quarter-scale steps: a quarter of the side's units moves the difference by VREF/2
    steps = [values["up:settled:1"] - values["up:settled:0"], values["down:settled:0"] - values["down:settled:1"]]
    gains = [step / (vref / 2) for step in steps]
    for gain in gains:
        if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            raise SamplingError(f"a quarter-scale DAC step moved the top plates by {gain:.3f} of its ideal size, "
                                f"outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}, so no step was found")
    gain = sum(gains) / len(gains)
    scale = gain * lsb

    # Sampling error against the settled references, and the trials against their settled values
    settling = max(abs(values["up:settled:0"] - values["up_settled:settled:0"]),
                   abs(values["down:settled:0"] - values["down_settled:settled:0"])) / scale
    msb = max(abs(values[f"{name}:msb"] - values[f"{name}:settled:0"]) for name in ("up", "down")) / scale
    steps = [abs(values[f"{name}:step:1"] - values[f"{name}:settled:1"]) for name in ("up", "down")]
    dac = max(msb, max(steps) / scale)

    # Hold error after removing a straight line through the nine levels
    levels = np.array(HOLD_LEVELS) * vref
    held = np.array([values[f"hold_{level:+.3f}:settled:0"] for level in HOLD_LEVELS])
    slope, offset = np.polyfit(levels, held, 1)
    if not GAIN_RANGE[0] <= -slope <= GAIN_RANGE[1]:
        raise SamplingError(f"the held value follows the input with a gain of {-slope:.3f}, outside "
                            f"{GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}, so the input was not sampled")
    hold = float(np.max(np.abs(held - (slope * levels + offset)))) / (abs(slope) * lsb)
    return {"settling_lsb": settling, "dac_settling_lsb": dac, "msb_settling_lsb": msb, "hold_error_lsb": hold,
            "gain": gain}


def run(header, array_netlist, cell_netlists, plan, sizes, resolution, vdd, vref, folder, max_step_ns=None):
    """Run the bench once and return its figures and the worst oxide entries."""
    folder = Path(folder)
    found = devices(plan, sizes)
    text, line = deck(header, array_netlist, cell_netlists, plan, resolution, "sampling.raw", saved_nodes(found),
                      max_step_ns)
    ngspice.run(text, folder, seed=None)
    try:
        vectors = gmid.read_raw(folder / "sampling.raw")
    except gmid.GmidError as error:
        raise SamplingError(str(error)) from None
    values = readings(vectors, line.reads)
    result = figures(values, vref, resolution)
    first = min(time for kind, time, level in line.events if kind == "sample" and level == 1)
    switch, logic = oxide(vectors, found, vdd, first * 1e-9)
    result["oxide_stress_ratio"] = switch[0]
    result["lead"] = gate_lead(vectors, plan, vdd, first * 1e-9)
    return result, switch, logic, values
