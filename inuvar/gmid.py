"""gm/ID tables"""

import bisect
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit as kits
from . import ngspice

GENERATOR = "inuvar.gmid"
FORMAT = 1
DEVICE_KEYS = ("nfet", "pfet")
# The kit's models are binned in L at 0.18, 0.25, 0.5, 1, 2 and 4 um for a 1 um finger, and a bin holds
# from its lower edge. ID is not continuous across an edge at the ss and ff corners (25 % for the
# pfet at 0.25 um at ss_cold), so every edge is sampled on both sides, 0.1 nm apart, and no
# interpolation spans two bins. The threshold bends within a bin, more for the pfet, which is
# why the pfet takes more lengths.
LENGTHS_UM = {
    "nfet": (0.15, 0.165, 0.1799, 0.18, 0.215, 0.2499, 0.25, 0.28, 0.315, 0.35, 0.39, 0.44, 0.4999,
             0.5, 0.57, 0.65, 0.75, 0.87, 0.9999, 1.0, 1.25, 1.5, 1.75, 1.9999, 2.0, 2.5, 3.0, 3.5, 3.9999, 4.0),
    "pfet": (0.15, 0.1575, 0.165, 0.1725, 0.1799, 0.18, 0.19, 0.2, 0.215, 0.23, 0.24, 0.2499, 0.25, 0.27, 0.29,
             0.315, 0.35, 0.38, 0.41, 0.445, 0.47, 0.4999, 0.5, 0.53, 0.56, 0.63, 0.75, 0.87, 0.9999, 1.0),
}
# The comparator's pfets have their bodies at their sources, so the pfet takes fewer
SOURCE_BODY_V = {"nfet": (-0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4), "pfet": (0.0, 0.2)}
WIDTH_UM = 1.0
GATE_STEP_V = 0.025
DRAIN_STEP_V = 0.05
# Start the drain axis near zero, so a switch in deep triode can be looked up
DRAIN_FIRST_V = 0.01
# Diffusion of one finger as the kit's xschem symbols netlist it
DIFFUSION_UM = 0.29

# Per um of width: id_w in A/um, gm_w, gds_w and gmbs_w in S/um, capacitances in F/um. Then gm_id
# in 1/V, ft in Hz, vth in V and gm_gds as a ratio.
QUANTITIES = ("id_w", "gm_id", "gm_gds", "ft", "gm_w", "gds_w", "gmbs_w", "vth",
              "cgg_w", "cgs_w", "cgd_w", "cdd_w", "cdb_w")
# Interpolated on a linear scale, every other quantity on a log scale. The total gate-drain
# capacitance of a short pfet in saturation can change sign, as DIBL cancels its small overlap,
# and so can the gate-source one of a long nfet with its body forward-biased at the lowest drain voltage.
LINEAR = ("vth", "cgd_w", "cgs_w")
# Mixed across VDS on a log scale as well, since gds falls exponentially with VDS at the knee in
# weak inversion. The others are mixed linearly, since ID is nearly proportional to VDS at the low
# end of the triode region.
LOG_ALONG_VDS = ("gds_w", "gm_gds")
AXES = ("l", "vsb", "vds", "vgs")
AXIS_NAMES = {"l": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS"}
AXIS_UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V"}
# Grid ends are compared with this slack, to absorb the rounding of the stored axes
EDGE = 1e-9
SERIES_SPREAD_V = 1e-4
SERIES_SPREAD = 0.02
ASKED = ("gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo")
# Asked of the first body bias of each length only, since they do not depend on it. The saved
# asks take about a third of the sweep's time.
ASKED_ONCE = ("vgs", "vds", "cgbo")
META = ("generator", "format", "kit", "device", "model", "corner", "process", "vdd", "temp", "width_um",
        "instance")


class GmidError(Exception):
    pass


def instance(name, drain, gate, source, body, model, l_um, w_um=WIDTH_UM):
    """One finger with the junction areas and squares that the xschem symbol gives it."""
    area = DIFFUSION_UM * w_um
    perimeter = 2 * (w_um + DIFFUSION_UM)
    squares = DIFFUSION_UM / w_um
    return (f"{name} {drain} {gate} {source} {body} {model} W={w_um:g} L={l_um} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}")


def fet_library(kit, process):
    """The .param and continuous model lines of one section of the kit's combined library.

    The section's legacy discrete models take about 7 s of every ngspice start and hold neither
    nfet_01v8 nor pfet_01v8, so they are left out.
    """
    path = Path(kit.models)
    try:
        text = path.read_text()
    except OSError as error:
        raise GmidError(f"cannot read the kit library {path}: {error}") from None
    section = re.search(rf"(?ims)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\b", text)
    if not section:
        raise GmidError(f"{path} has no section '{process}'")
    lines = []
    for line in section[1].splitlines():
        if re.match(r"(?i)\.param\s", line):
            lines.append(line.strip())
        elif include := re.match(r"(?i)\.include\s+\"?(continuous/[^\s\"]+)", line):
            lines.append(f'.include "{path.parent / include[1]}"')
    if not any(line.endswith('models_fet.spice"') for line in lines):
        raise GmidError(f"section '{process}' of {path} includes no continuous/models_fet.spice")
    return lines


def polarity(device):
    if device not in DEVICE_KEYS:
        raise GmidError(f"no gm/ID device '{device}'; the devices are {', '.join(DEVICE_KEYS)}")
    return 1 if device == "nfet" else -1


def grid(corner):
    """Gate and drain axes of one corner, each ending exactly at the corner's supply."""
    gate_steps = round(corner.vdd / GATE_STEP_V)
    drain_steps = round((corner.vdd - DRAIN_FIRST_V) / DRAIN_STEP_V)
    vgs = corner.vdd * np.arange(gate_steps + 1) / gate_steps
    vds = DRAIN_FIRST_V + (corner.vdd - DRAIN_FIRST_V) * np.arange(drain_steps + 1) / drain_steps
    return vgs, vds


def _labels(device):
    """(index of L, index of VSB, label) of every instance of one device."""
    return [(i, j, f"{i}_{j}") for i in range(len(LENGTHS_UM[device])) for j in range(len(SOURCE_BODY_V[device]))]


def deck(kit, device, corner):
    """One nested dc sweep of every length and body bias, the gate stepped within each drain step.

    Integer index sources drive the gate and drain through gains, so both axes end on the supply
    whatever the rounding of the steps.
    """
    sign = polarity(device)
    model = kit.devices[device]
    vgs, vds = grid(corner)
    lines = [f"* gm/ID sweep of {device} at {corner.name}", *fet_library(kit, corner.process),
             f".temp {corner.temp:g}",
             "Vgate_index gate_index 0 0",
             "Vdrain_index drain_index 0 0",
             f"Egate g 0 gate_index 0 {sign * corner.vdd / (len(vgs) - 1)!r}",
             f"Edrain drain_step 0 drain_index 0 {sign * (corner.vdd - DRAIN_FIRST_V) / (len(vds) - 1)!r}",
             f"Vdrain_first d drain_step {sign * DRAIN_FIRST_V!r}"]
    saves = ["save v(g) v(d)"]
    for i, j, label in _labels(device):
        # Point every ammeter so that the drain current reads positive
        ends = f"d d{label}" if sign > 0 else f"d{label} d"
        lines += [f"Vbody{label} b{label} 0 {-sign * SOURCE_BODY_V[device][j]:g}",
                  f"Vid{label} {ends} 0",
                  instance(f"xm{label}", f"d{label}", "g", "0", f"b{label}", model, LENGTHS_UM[device][i])]
        asked = ASKED + ASKED_ONCE * (j == 0)
        saves.append(f"save i(vid{label}) @m.xm{label}.m{model}[id] " + " ".join(f"@m.xm{label}.m{model}[{name}]" for name in asked))
    lines += [".control", *saves,
              f"dc Vgate_index 0 {len(vgs) - 1} 1 Vdrain_index 0 {len(vds) - 1} 1",
              "set filetype=binary", "write sweep.raw",
              f"echo points = {len(vgs) * len(vds)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """{vector name: array} from an ngspice binary raw file of real vectors."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise GmidError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise GmidError(f"{path} is not an ngspice binary raw file")
    head = data[:marker].decode("ascii", errors="replace")
    counts = [re.search(rf"(?m)^No\. {word}:\s*(\d+)\s*$", head) for word in ("Variables", "Points")]
    if not all(counts) or not re.search(r"(?m)^Flags:\s*real\s*$", head):
        raise GmidError(f"{path} has no real vectors with counts in its header")
    variables, points = (int(each[1]) for each in counts)
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t", head)
    if [int(index) for index, _ in names] != list(range(variables)):
        raise GmidError(f"{path} lists {len(names)} vectors where its header counts {variables}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise GmidError(f"{path} holds {len(body)} bytes of data where {variables} vectors of {points} points "
                        f"need {8 * variables * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name.lower(): values[:, column] for column, (_, name) in enumerate(names)}


def _vector(vectors, name, shape):
    # ngspice names a voltage ask v(@m...[vgs])
    for each in (name, f"v({name})"):
        if each in vectors:
            return vectors[each].reshape(shape)
    raise GmidError(f"the sweep wrote no vector {name}")


def reduce(vectors, kit, device, corner):
    """Per-width tables, shape (L, VSB, VDS, VGS), at the device's terminals.

    The gm, gds and gmbs that ngspice reports belong to the inner device. The kit's netlists add
    drain and source diffusion resistors (rsh times nrd and nrs), which degenerate the terminal
    values by up to a few percent in strong inversion. Both resistors are fitted from the inner
    voltage drops and removed with D = 1 + (gm + gds + gmbs) Rs + gds Rd. Capacitances are the
    model's, intrinsic plus overlap, without that degeneration.
    """
    sign = polarity(device)
    model = kit.devices[device]
    vgs, vds = grid(corner)
    shape = (len(vds), len(vgs))
    gate, drain = np.meshgrid(vgs, vds)
    for name, wanted in (("v(g)", gate), ("v(d)", drain)):
        swept = _vector(vectors, name, shape)
        if np.max(np.abs(sign * swept - wanted)) > 1e-6:
            raise GmidError(f"the sweep's {name} does not follow the {corner.name} grid")

    lengths, bodies = LENGTHS_UM[device], SOURCE_BODY_V[device]
    columns = {name: np.empty((len(lengths), len(bodies), *shape)) for name in QUANTITIES}
    for i, j, label in _labels(device):
        prefix = f"@m.xm{label}.m{model}"
        asked = {name: _vector(vectors, f"{prefix}[{name}]", shape) for name in ASKED + ASKED_ONCE * (j == 0)}
        terminal = _vector(vectors, f"i(vid{label})", shape)
        # Take the channel's current, since a forward-biased body adds the drain junction's to the terminal's.
        # ngspice writes it as a current vector, positive for either polarity.
        current = _vector(vectors, f"i({prefix}[id])", shape)
        where = f"{device} L {lengths[i]:g} um VSB {bodies[j]:g} V at {corner.name}"
        if np.any(current <= 0):
            raise GmidError(f"{where}: drain current not positive at some point")

        # Fit the diffusion resistors of each length from the inner voltages
        if j == 0:
            source_ohm, drain_ohm = series_resistance(gate - asked["vgs"], drain - asked["vds"], terminal, where)
            overlap_bulk = asked["cgbo"]
        gm, gds, gmbs = asked["gm"], asked["gds"], asked["gmbs"]
        degeneration = 1 + (gm + gds + gmbs) * source_ohm + gds * drain_ohm
        gm, gds, gmbs = gm / degeneration, gds / degeneration, gmbs / degeneration

        cgg = asked["cgg"] + asked["cgso"] + asked["cgdo"] + overlap_bulk
        found = {
            "id_w": current / WIDTH_UM,
            "gm_id": gm / current,
            "gm_gds": gm / gds,
            "ft": gm / (2 * math.pi * cgg),
            "gm_w": gm / WIDTH_UM,
            "gds_w": gds / WIDTH_UM,
            "gmbs_w": gmbs / WIDTH_UM,
            "vth": asked["vth"],
            "cgg_w": cgg / WIDTH_UM,
            "cgs_w": (asked["cgso"] - asked["cgs"]) / WIDTH_UM,
            "cgd_w": (asked["cgdo"] - asked["cgd"]) / WIDTH_UM,
            "cdd_w": (asked["cdd"] + asked["cgdo"] + asked["capbd"]) / WIDTH_UM,
            "cdb_w": asked["capbd"] / WIDTH_UM,
        }
        for name, values in found.items():
            columns[name][i, j] = values
    _check(columns, f"{device} at {corner.name}")
    return columns, {"l": np.array(lengths), "vsb": np.array(bodies), "vds": vds, "vgs": vgs}


def series_resistance(gate_drop, drain_drop, current, where):
    """Source and drain resistance in ohms from the drops across them, fitted by least squares.

    A drop that strays from current times resistance by more than 0.1 mV plus 2 % of the largest
    drop means the resistors are not constant, and the degeneration cannot be removed.
    """
    weight = np.sum(current ** 2)
    source_ohm = float(np.sum(gate_drop * current) / weight)
    drain_ohm = float(np.sum(drain_drop * current) / weight) - source_ohm
    limit = SERIES_SPREAD_V + SERIES_SPREAD * max(np.max(np.abs(gate_drop)), np.max(np.abs(drain_drop)))
    spread = max(np.max(np.abs(gate_drop - current * source_ohm)),
                 np.max(np.abs(drain_drop - current * (source_ohm + drain_ohm))))
    if source_ohm < 0 or drain_ohm < 0 or spread > limit:
        raise GmidError(f"{where}: the series resistance is not a constant (Rs {source_ohm:.4g} ohm, "
                        f"Rd {drain_ohm:.4g} ohm, drops stray by {spread:.3g} V where {limit:.3g} V is allowed)")
    return source_ohm, drain_ohm


def _check(columns, where):
    for name in QUANTITIES:
        values = columns[name]
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{where}: {name} is not finite at some point")
        if name not in LINEAR and np.any(values <= 0):
            raise GmidError(f"{where}: {name} is not positive at some point, so it cannot be interpolated on a log scale")


def table_path(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.npz"


def sweep(kit, device, corner, folder):
    """Run one device at one corner into folder and return its table."""
    folder = Path(folder)
    run_folder = folder / f"{device}_{corner.name}"
    result = ngspice.run(deck(kit, device, corner), run_folder)
    vgs, vds = grid(corner)
    if result.need("points") != [len(vgs) * len(vds)]:
        raise GmidError(f"{run_folder / 'run.log'}: the sweep did not report its point count")
    raw = run_folder / "sweep.raw"
    columns, axes = reduce(read_raw(raw), kit, device, corner)
    meta = {"generator": GENERATOR, "format": FORMAT, "kit": kit.name, "device": device,
            "model": kit.devices[device], "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "width_um": WIDTH_UM,
            "instance": instance("xm", "d", "g", "s", "b", kit.devices[device], "<L>")}
    path = table_path(folder, device, corner.name)
    # Write beside the table and rename, so a stopped run leaves no partial table
    partial = path.with_name(path.name + ".partial.npz")
    np.savez(partial, **{f"axis_{name}": values for name, values in axes.items()}, **columns,
             **{name: np.array(value) for name, value in meta.items()})
    partial.replace(path)
    raw.unlink()
    return Table(path, axes, columns, meta)


def sweep_all(kit, folder, jobs=None, devices=DEVICE_KEYS, corners=kits.CORNERS):
    """{(device, corner name): Table} of every device at every corner, one ngspice run each."""
    jobs = jobs or len(os.sched_getaffinity(0))
    pairs = [(device, corner) for device in devices for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(pairs)))) as pool:
        tables = list(pool.map(lambda pair: sweep(kit, pair[0], pair[1], folder), pairs))
    return {(device, corner.name): table for (device, corner), table in zip(pairs, tables)}


class Table:
    """One device at one corner, looked up by multilinear interpolation.

    Every quantity but vth and cgd_w is interpolated as its logarithm over log L, VSB and VGS,
    which follows the exponential subthreshold current between gate steps. The two VDS rows
    around a point are then mixed, on the scale that LOG_ALONG_VDS gives.
    """

    def __init__(self, path, axes, columns, meta):
        self.path = Path(path)
        self.axes = axes
        self.meta = meta
        self._stored = {name: values if name in LINEAR else np.log(values) for name, values in columns.items()}
        self._coordinates = {name: np.log(values) if name == "l" else values for name, values in axes.items()}
        # Locate points on plain lists, since numpy's calls on a single number take most of a lookup's time
        self._ends = {name: (float(values[0]), float(values[-1])) for name, values in axes.items()}
        self._listed = {name: values.tolist() for name, values in self._coordinates.items()}

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"no gm/ID table at {path}")
        # A damaged file can fail in zipfile, zlib or the npy header parser, each with its own error
        try:
            with open(path, "rb") as handle, np.load(handle, allow_pickle=False) as stored:
                contents = {name: stored[name] for name in stored.files}
        except Exception as error:
            raise GmidError(f"{path} is not a readable gm/ID table: {type(error).__name__}: {error}") from None
        missing = [name for name in (*META, *QUANTITIES, *(f"axis_{axis}" for axis in AXES)) if name not in contents]
        if missing:
            raise GmidError(f"{path} lacks {', '.join(missing)}")
        try:
            meta = {name: contents[name].item() for name in META}
        except ValueError:
            raise GmidError(f"{path}: a field of its header is not a single value") from None
        if meta["generator"] != GENERATOR or meta["format"] != FORMAT:
            raise GmidError(f"{path} was not written by {GENERATOR} format {FORMAT}")
        axes = {}
        for axis in AXES:
            values = np.asarray(contents[f"axis_{axis}"], dtype=float)
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise GmidError(f"{path}: the {AXIS_NAMES[axis]} axis is not a rising list of at least two numbers")
            axes[axis] = values
        if axes["l"][0] <= 0:
            raise GmidError(f"{path}: the L axis holds a length that is not positive")
        shape = tuple(axes[axis].size for axis in AXES)
        columns = {}
        for name in QUANTITIES:
            values = contents[name]
            if values.shape != shape or values.dtype.kind != "f":
                raise GmidError(f"{path}: {name} has shape {values.shape} where the axes give {shape}")
            columns[name] = values.astype(float)
        _check(columns, str(path))
        return cls(path, axes, columns, meta)

    def __getattr__(self, name):
        if name in META:
            return self.meta[name]
        raise AttributeError(name)

    def _where(self):
        return f"{self.meta['device']} at {self.meta['corner']}"

    def _locate(self, axis, value):
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise GmidError(f"{AXIS_NAMES[axis]} = {value!r} is not a number")
        first, last = self._ends[axis]
        if not first - EDGE <= value <= last + EDGE:
            raise GmidError(f"{AXIS_NAMES[axis]} = {value:g} {AXIS_UNITS[axis]} lies outside the table of "
                            f"{self._where()}, which spans {first:g} to {last:g} {AXIS_UNITS[axis]}")
        coordinates = self._listed[axis]
        point = math.log(max(value, first)) if axis == "l" else value
        index = min(max(bisect.bisect_right(coordinates, point) - 1, 0), len(coordinates) - 2)
        fraction = (point - coordinates[index]) / (coordinates[index + 1] - coordinates[index])
        return index, min(max(fraction, 0.0), 1.0)

    def _rows(self, quantity, l, vds, vsb):
        """The two VDS rows around vds along the whole VGS axis, interpolated in L and VSB, with their weights."""
        if quantity not in self._stored:
            raise GmidError(f"no quantity '{quantity}'; the table holds {', '.join(QUANTITIES)}")
        (length, along_l), (body, along_vsb), (drain, along_vds) = (
            self._locate(axis, value) for axis, value in (("l", l), ("vsb", vsb), ("vds", vds)))
        block = self._stored[quantity][length:length + 2, body:body + 2, drain:drain + 2]
        rows = np.einsum("i,j,ijkn->kn", [1 - along_l, along_l], [1 - along_vsb, along_vsb], block)
        return rows, np.array([1 - along_vds, along_vds])

    def _at(self, quantity, rows, weights, vgs):
        index, fraction = self._locate("vgs", vgs)
        along = rows[:, index] * (1 - fraction) + rows[:, index + 1] * fraction
        if quantity in LINEAR:
            return float(weights @ along)
        if quantity in LOG_ALONG_VDS:
            return float(np.exp(weights @ along))
        return float(weights @ np.exp(along))

    def value(self, quantity, l, vgs, vds, vsb=0.0):
        """quantity at L (um), VGS, VDS and VSB (V), magnitudes for the pfet."""
        rows, weights = self._rows(quantity, l, vds, vsb)
        return self._at(quantity, rows, weights, vgs)

    def vgs_for(self, gm_id, l, vds, vsb=0.0):
        """VGS that gives gm_id (1/V) above the gm/ID peak, where gm/ID falls as VGS rises."""
        if not isinstance(gm_id, (int, float, np.floating, np.integer)) or not gm_id > 0 or not math.isfinite(gm_id):
            raise GmidError(f"gm/ID = {gm_id!r} is not a positive number")
        rows, weights = self._rows("gm_id", l, vds, vsb)
        curve = weights @ np.exp(rows)
        peak = int(np.argmax(curve))
        falling = curve[peak:]
        if not falling.min() <= gm_id <= falling[0]:
            raise GmidError(f"gm/ID = {gm_id:g}/V is out of reach for {self._where()} at L {l:g} um, VDS {vds:g} V, "
                            f"VSB {vsb:g} V: above its peak the table gives {falling.min():.3g} to {falling[0]:.3g}/V")
        vgs = self.axes["vgs"]
        if gm_id == falling[0]:
            return float(vgs[peak])

        # Bisect the first gate step that crosses, which exists since the branch starts above gm_id
        index = peak + int(np.argmax(falling[1:] <= gm_id))
        low, high = vgs[index], vgs[index + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if self._at("gm_id", rows, weights, middle) > gm_id:
                low = middle
            else:
                high = middle
        return float((low + high) / 2)


def threshold_report(tables, lengths=(0.15, 0.5)):
    """Markdown table of vth for both devices at each corner, at VGS = VDS = VDD/2 and VSB = 0."""
    header = ["Corner", "VDD (V)", "Temp (°C)"]
    header += [f"{device} L = {length:g} um (V)" for device in DEVICE_KEYS for length in lengths]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in kits.CORNERS:
        if not any((device, corner.name) in tables for device in DEVICE_KEYS):
            continue
        cells = [corner.name, f"{corner.vdd:.2f}", f"{corner.temp:g}"]
        for device in DEVICE_KEYS:
            for length in lengths:
                table = tables.get((device, corner.name))
                half = corner.vdd / 2
                cells.append("not swept" if table is None else f"{table.value('vth', length, half, half):.3f}")
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"
