"""Comparator trim bench"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, schematic
from . import kit as kits
from .offset_trim import BODY_V, FINE_BITS, FINE_COUNT, STEP_BACK, TAP_LIMIT_V, TAPS, TrimBenchError
from .spec import RESOLUTIONS

RESOLUTION_LSB = 0.02
# Brackets of the bisections, in LSB: the untrimmed offset, a trimmed code, and the drifted offset
OFFSET_SPAN_LSB = 16.0
RANGE_SPAN_LSB = 24.0
TRIMMED_SPAN_LSB = 1.0
# The trip point at the code where the coarse search toggled lies within one coarse step past zero
TOGGLE_SPAN_LSB = 10.0
DRIFT_SPAN_LSB = 4.0
# A trip point between two known ones is sought this far past them on each side
MARGIN_LSB = 0.5
# Each comparison starts from the reset state and evaluates for this many decision times of the corner
WINDOW_DECISIONS = 4.0
WINDOW_MIN_NS = 3.0
# Below this window the corner is fast, and its transients take a tighter truncation error; at tt and ss the trip
# points of 200 ps steps agree with those of 20 ps steps within 0.02 LSB without it
FAST_WINDOW_NS = 5.0
CLOCK_EDGE_NS = 1.0
# A comparison that has not resolved within the clock's high phase at the fastest clock of the trim window fails.
# The window above sets only the largest time step, the default one of a run that long, so that the trip points
# do not move, while an extracted cell, slower than its schematic, still has the whole phase to decide.
HIGH_PHASE_NS = 72.2
TIME_STEP_PS = 200
MAX_HALVINGS = 16
# Tracking phases of the background loop, as on silicon, where the fine count steps once every VOTES decisions
DRIFT_CONVERSIONS = 512
VOTES = 15
DRIFT_TEMPS = (-40.0, 125.0)
# ngspice prints to a file, since its log mixes standard output and standard error in mid-line
FIGURES_FILE = "figures.txt"
FIGURES = ("offset_lsb", "half_range_lsb", "offset_over_range", "residual_lsb")
DETAILS = ("coarse_code", "fine_direction", "fine_code", "toggle_code", "toggle_level_lsb", "previous_level_lsb",
           "coarse_level_lsb", "fine_step_lsb", "stepped_back", "static_ua", "tap_low_v", "tap_high_v", "comparisons")




def plan(sized):
    """The coarse code's width, the tap step at the nominal supply, the decision times by corner and the
    specification's reference, from the sizer's comparator.json."""
    try:
        data = json.loads(Path(sized).read_text())
        trim = data["sizes"]["trim"]
        decisions = {corner: run["decision_ns"] for corner, run in data["simulated"].items()}
        bits = int(trim["magnitude_bits"])
        step = float(trim["tap_step_v"])
        reference = kits.Reference(float(data["reference"]["vref"]), int(data["reference"]["resolution"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimBenchError(f"{sized} holds no trim plan: {type(error).__name__}: {error}") from None
    if not 1 <= bits <= 8:
        raise TrimBenchError(f"{sized}: {bits} magnitude bits is not a coarse code")
    if not 0 < step * FINE_COUNT < BODY_V:
        raise TrimBenchError(f"{sized}: a tap step of {step} V does not fit the ladder")
    if not (0 < reference.vref <= kits.SUPPLY_NOMINAL and math.isfinite(reference.vref)):
        raise TrimBenchError(f"{sized}: a reference of {reference.vref} V is not one that the sizer accepts")
    if reference.resolution not in RESOLUTIONS:
        raise TrimBenchError(f"{sized}: a resolution of {reference.resolution} bits is not one that the sizer accepts")
    return bits, step, decisions, reference


def window_ns(decisions, corner):
    if corner not in decisions:
        raise TrimBenchError(f"the sizer simulated no decision time at corner '{corner}'")
    return max(WINDOW_MIN_NS, WINDOW_DECISIONS * decisions[corner])


class Script:
    """Control lines of one ngspice run, built block by block."""

    def __init__(self, bits, stop_ns, temperature=False):
        self.bits = bits
        self.stop_ns = stop_ns
        self.lines = []
        self.temperature = temperature

    def add(self, *lines):
        self.lines += lines

    def declared(self):
        """Every vector the script assigns, made at the start in the constant plot, since a vector made after an
        analysis belongs to that analysis's plot and goes with it."""
        names = dict.fromkeys(re.findall(r"^\s*let (\w+) =", "\n".join(self.lines), re.M))
        return [f"let {name} = 0" for name in names]

    def apply(self):
        """Set the code bits from the vectors c, s and f, then reset, which keeps the sample's mismatch."""
        self.add("let mag = abs(c)", "let sign_bit = (c gt 0)", "let dir_bit = (s gt 0)",
                 "alterparam csign = $&sign_bit", "alterparam fdir = $&dir_bit")
        for bit in range(self.bits):
            self.add(f"let code_bit = floor(mag/{2 ** bit}) - 2*floor(mag/{2 ** (bit + 1)})",
                     f"alterparam cmag{bit} = $&code_bit")
        for bit in range(FINE_BITS):
            self.add(f"let code_bit = floor(f/{2 ** bit}) - 2*floor(f/{2 ** (bit + 1)})",
                     f"alterparam fine{bit} = $&code_bit")

        # A reset drops the breakpoint and the temperature, so both are set again
        self.add("reset", "stop when v(valid) > $&half_supply")
        if self.temperature:
            self.add("option temp = $&temp_now")

    def compare(self, volts):
        """One comparison at the differential input held in vector volts; dec is +1 when OUTP wins.

        The input moves by alter, which needs no reset, and the transient stops once VALID rises.
        """
        self.add(f"let vin_now = {volts}", "let side_v = vin_now/2", "alter vp dc = $&side_v",
                 "let side_v = -vin_now/2", "alter vn dc = $&side_v",
                 f"tran {TIME_STEP_PS}p {CLOCK_EDGE_NS + HIGH_PHASE_NS:.4g}n 0 "
                 f"{min(TIME_STEP_PS / 1000, (CLOCK_EDGE_NS + self.stop_ns) / 50):.4g}n",
                 "let final_point = length(time) - 1",
                 "if v(valid)[final_point] < half_supply",
                 "  echo \"Error: a comparison at $&vin_now V did not resolve\"",
                 "  quit",
                 "end",
                 f"if v(xdut.lt0)[0] < 0 | v(xdut.lt{TAPS - 1})[0] > {TAP_LIMIT_V}",
                 "  echo \"Error: the operating point at $&vin_now V put the ladder outside 0 V to "
                 f"{TAP_LIMIT_V} V\"",
                 "  quit",
                 "end",
                 "let dec = 2*(v(outp)[final_point] gt v(outn)[final_point]) - 1",
                 "let count = count + 1",
                 "destroy all")

    def bisect(self, name, low, high):
        """Trip point at the present codes, in volts, by bisection of the bracket low .. high (vector expressions)
        to RESOLUTION_LSB. A result at an end of the bracket means the trip point lies outside it, which fails."""
        self.add(f"let lo = {low}", f"let hi = {high}", "let low_end = lo", "let high_end = hi",
                 "let halving = 0",
                 f"while hi - lo > {RESOLUTION_LSB}*lsb_v & halving < {MAX_HALVINGS}",
                 "let mid = (lo + hi)/2")
        self.compare("mid")
        self.add("if dec > 0", "let hi = mid", "else", "let lo = mid", "end", "let halving = halving + 1", "end",
                 f"let {name} = (lo + hi)/2",
                 f"if hi - lo > {RESOLUTION_LSB}*lsb_v | {name} - low_end < {RESOLUTION_LSB}*lsb_v"
                 f" | high_end - {name} < {RESOLUTION_LSB}*lsb_v",
                 f"  echo \"Error: the trip point {name} lies outside its bracket of $&low_end V to $&high_end V\"",
                 "  quit",
                 "end")


def _codes(bits):
    return ["csign", *(f"cmag{bit}" for bit in range(bits)), "fdir", *(f"fine{bit}" for bit in range(FINE_BITS))]


def _circuit(title, bits, step, stop_ns, header, netlist):
    codes = _codes(bits)
    lines = [title]
    if header:
        lines.append(f'.include "{header}"')
    if netlist:
        lines.append(f'.include "{netlist}"')
    return lines + [
        ".param " + " ".join(f"{code}=0" for code in codes),
        "* vref and bits come from the header, which holds the sizer's reference",
        ".csparam lsb_volts={2*vref/2**bits}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vcm cm 0 {vdd/2}",
        "Vp inp cm dc 0",
        "Vn inn cm dc 0",
        *(f"V{code} {code} 0 {{{code}*vdd}}" for code in codes),
        f"Vclk clk 0 pulse(0 {{vdd}} {CLOCK_EDGE_NS:g}n 50p 50p 1u 2u)",
        f"Xdut vdd vss clk inp inn outp outn valid {' '.join(codes)} comparator",
        "Cp outp 0 10f",
        "Cn outn 0 10f",
        "* Keep only what the search reads, since every comparison is a transient of its own",
        f".save outp outn valid vdd vdd#branch xdut.lt0 xdut.lt{TAPS - 1}",
        ".option noinit",
        "* A shunt of 1 Tohm on every node keeps the first Newton step of an operating point from a singular matrix,",
        "* which the ladder's behavioural resistors cause at ff_cold with the fine direction high",
        ".option rshunt=1e12",
        *(["* A decision hangs on a millivolt between two nodes near 1.5 V, which the default truncation error",
           "* lets drift by 0.05 LSB at the fast corners with steps of 200 ps; trtol=1 holds the trip points of a",
           "* 20 ps run there", ".option trtol=1"] if stop_ns < FAST_WINDOW_NS else []),
        "* The resistors' voltage coefficient turns their resistance negative at some ten volts, which gives the",
        "* operating point false roots with the ladder at tens of volts, so every tap starts from its design value",
        *(f".nodeset v(xdut.lt{tap})={{({BODY_V}{(tap - FINE_COUNT) * step:+.6g})*vdd/"
          f"{kits.SUPPLY_NOMINAL}}}" for tap in range(TAPS)),
    ]


def _start(script):
    """Supply current of the cell at rest, which is the ladder's and leakage, and the ladder's end taps."""
    script.add("op", "let supply = v(vdd)", "let half_supply = supply/2", "let lsb_v = lsb_volts",
               "let count = 0", "let static_ua = -i(vdd)*1e6", "let tap_low_v = v(xdut.lt0)",
               f"let tap_high_v = v(xdut.lt{TAPS - 1})", "destroy all")


def levels_deck(bits, step, stop_ns, header="", netlist="", part=0, parts=1):
    """Trip points without mismatch at every coarse magnitude with the sign high, and at the full fine count.

    With parts above one the bisections are shared among that many decks, which run side by side, and the first
    prints the cell's figures at rest.
    """
    lines = _circuit("Comparator trim levels", bits, step, stop_ns, header, netlist)
    script = Script(bits, stop_ns)
    _start(script)
    searches = [(f"level_{magnitude}", magnitude, 0) for magnitude in range(2 ** bits)] + [("fine_full", 0, FINE_COUNT)]
    names = []
    for name, magnitude, fine in searches[part::parts]:
        script.add(f"let c = {magnitude}", "let s = 1", f"let f = {fine}")
        script.apply()
        script.bisect(name, f"-{RANGE_SPAN_LSB}*lsb_v", f"{MARGIN_LSB}*lsb_v")
        names.append(name)
    script.add(*(f"let {name}_lsb = {name}/lsb_v" for name in names))
    script.add("print " + " ".join(f"{name}_lsb" for name in names)
               + (" static_ua tap_low_v tap_high_v" if part == 0 else "") + f" > {FIGURES_FILE}")
    return "\n".join(lines + [".control", *script.declared(), *script.lines, ".endc", ".end", ""])


def _printed(text, run, names):
    """Each name printed once as a finite number; an error line, a missing or garbled figure fails."""
    if found := ngspice.errors(text):
        raise TrimBenchError(f"the {run} run failed: {found[0]}")
    try:
        return ngspice.printed_once(text, names)
    except ngspice.NgspiceError as error:
        raise TrimBenchError(f"the {run} run printed {error}") from None


def read_levels(text, bits):
    """Levels from the untrimmed trip point, the fine step, and the ladder figures of a levels run."""
    values = _printed(text, "levels", (*(f"level_{magnitude}_lsb" for magnitude in range(2 ** bits)),
                                        "fine_full_lsb", "static_ua", "tap_low_v", "tap_high_v"))
    base = values["level_0_lsb"]
    return {"levels_lsb": [values[f"level_{magnitude}_lsb"] - base for magnitude in range(2 ** bits)],
            "fine_lsb": (base - values["fine_full_lsb"]) / FINE_COUNT,
            "static_ua": values["static_ua"], "tap_low_v": values["tap_low_v"], "tap_high_v": values["tap_high_v"]}


def deck(bits, step, stop_ns, drift=False, header="", netlist=""):
    """The trim bench: offset, the search of the reference's Fig. 4, residual, and the background loop when asked."""
    lines = _circuit("Comparator offset trim on one mismatch sample", bits, step, stop_ns, header, netlist)
    script = Script(bits, stop_ns, temperature=False)
    magnitude = 2 ** bits - 1

    _start(script)

    # Untrimmed offset
    script.add("let c = 0", "let s = 1", "let f = 0")
    script.apply()
    script.bisect("trip_offset", f"-{OFFSET_SPAN_LSB}*lsb_v", f"{OFFSET_SPAN_LSB}*lsb_v")

    # Coarse range alone, on the side that the search steps toward; the search's first decision is the offset's sign
    script.add("let first = 2*(trip_offset lt 0) - 1", f"let c = -first*{magnitude}")
    script.apply()
    script.add(f"let far_end = trip_offset + first*{RANGE_SPAN_LSB}*lsb_v", "let near_end = trip_offset")
    script.bisect("trip_full", "(near_end lt far_end)*near_end + (near_end ge far_end)*far_end",
                  "(near_end lt far_end)*far_end + (near_end ge far_end)*near_end")
    script.add("let half_range = abs(trip_full - trip_offset)")

    # Coarse search: step against the reported sign until the output toggles
    script.add("let c = 0", "let f = 0")
    script.apply()
    script.compare("0")
    script.add("let first = dec", "let toggled = 0", "let tried = 0", f"while tried < {magnitude}",
               "let tried = tried + 1", "let c = c - first")
    script.apply()
    script.compare("0")
    script.add("if dec <> first", "let toggled = 1", "break", "end", "end")
    script.add("if toggled = 0",
               "  echo \"trim: the offset lies beyond the coarse range, so the part is left untrimmed\"",
               "  let c = 0", "  let f = 0", "  let residual = trip_offset", "  let coarse_level = 0",
               "  let toggle_code = 0", "  let toggle_level = 0", "  let previous_level = 0", "  let fine_step = 0",
               "  let stepped_back = 0",
               "else")

    # Trip point at the toggle code, which lies past zero, and at the code before it, between the offset and zero
    margin = f"{MARGIN_LSB}*lsb_v"
    span = f"{TOGGLE_SPAN_LSB}*lsb_v"
    script.add("let toggle_code = c")
    script.apply()
    script.bisect("trip_toggle", f"(first gt 0)*(-{margin}) - (first lt 0)*{span}",
                  f"(first gt 0)*{span} + (first lt 0)*{margin}")
    script.add("let toggle_level = trip_toggle - trip_offset")
    script.add("let previous_level = 0", "if abs(c) > 1", "let c = c + first")
    script.apply()
    script.bisect("trip_previous", f"(trip_offset lt 0)*(trip_offset - {margin}) - (trip_offset ge 0)*{margin}",
                  f"(trip_offset lt 0)*{margin} + (trip_offset ge 0)*(trip_offset + {margin})")
    script.add("let previous_level = trip_previous - trip_offset", "let c = c - first", "end")

    # Fine search: count up from zero in the other direction until the output toggles back
    script.add("let s = first", "let stepped_back = 0", "let toggled_back = 0", "let tried = 0",
               f"while tried < {STEP_BACK}", "let tried = tried + 1", "let f = tried")
    script.apply()
    script.compare("0")
    script.add("if dec = first", "let toggled_back = 1", "break", "end", "end")

    # Without a toggle, step the coarse code back and count from zero the other way until the output toggles again
    script.add("if toggled_back = 0", "let stepped_back = 1", "let c = c + first", "let s = -first", "let tried = 0",
               f"while tried < {FINE_COUNT}", "let tried = tried + 1", "let f = tried")
    script.apply()
    script.compare("0")
    script.add("if dec = s", "break", "end", "end", "end")

    # Keep the better of the last two fine codes by their measured trip points
    script.apply()
    script.bisect("trip_last", f"-{TRIMMED_SPAN_LSB}*lsb_v", f"{TRIMMED_SPAN_LSB}*lsb_v")
    script.add("let f = f - 1")
    script.apply()
    script.bisect("trip_before", f"-{TRIMMED_SPAN_LSB}*lsb_v", f"{TRIMMED_SPAN_LSB}*lsb_v")

    # The level of the final coarse code follows from the fine step, since the fine steps are equal to the ladder's match
    script.add("let fine_step = abs(trip_last - trip_before)", "let residual = trip_before",
               "let coarse_level = trip_before + s*f*fine_step - trip_offset",
               "if abs(trip_last) <= abs(trip_before)", "let f = f + 1", "let residual = trip_last", "end", "end")

    # Figures in the corner's LSB
    script.add("let offset_lsb = trip_offset/lsb_v", "let half_range_lsb = half_range/lsb_v",
               "let offset_over_range = offset_lsb/half_range_lsb", "let residual_lsb = abs(residual)/lsb_v",
               "let coarse_code = c", "let fine_direction = s", "let fine_code = f",
               "let toggle_level_lsb = toggle_level/lsb_v", "let coarse_level_lsb = coarse_level/lsb_v",
               "let previous_level_lsb = previous_level/lsb_v", "let fine_step_lsb = fine_step/lsb_v",
               "let comparisons = count")
    figures = " ".join([*FIGURES, *DETAILS])
    script.add(f"print {figures} > {FIGURES_FILE}")

    if drift:
        _drift(script, magnitude)
    return "\n".join(lines + [".control", *script.declared(), *script.lines, ".endc", ".end", ""])


def _drift(script, magnitude):
    """Move the trimmed sample to each temperature extreme and run the background loop there."""
    script.temperature = True
    script.add("let trimmed_c = c", "let trimmed_f = f")
    for index, temp in enumerate(DRIFT_TEMPS):
        script.add(f"let temp_now = {temp:g}", "let c = trimmed_c", "let f = trimmed_f")
        script.apply()
        script.bisect(f"drift_before_{index}", f"-{DRIFT_SPAN_LSB}*lsb_v", f"{DRIFT_SPAN_LSB}*lsb_v")

        # With no noise the fifteen decisions of a step agree, so one comparison stands for them
        script.add("let step = 0", f"while step < {DRIFT_CONVERSIONS // VOTES}")
        script.apply()
        script.compare("0")
        script.add("let move = -dec*s",
                   f"if f + move > {FINE_COUNT}",
                   f"  if abs(c + s) <= {magnitude}", "    let c = c + s", "    let f = 0", "  end",
                   "else",
                   "  if f + move < 0",
                   f"    if abs(c - s) <= {magnitude}", f"      let c = c - s", f"      let f = {FINE_COUNT}",
                   "    end",
                   "  else", "    let f = f + move", "  end",
                   "end",
                   "let step = step + 1", "end")
        script.apply()
        script.bisect(f"drift_after_{index}", f"-{DRIFT_SPAN_LSB}*lsb_v", f"{DRIFT_SPAN_LSB}*lsb_v")
        script.add(f"let drift_before_lsb = drift_before_{index}/lsb_v",
                   f"let drift_residual_lsb = abs(drift_after_{index})/lsb_v",
                   f"let drift_temp = {temp:g}", "let drift_coarse = c", "let drift_fine = f",
                   f"print drift_temp drift_before_lsb drift_residual_lsb drift_coarse drift_fine >> {FIGURES_FILE}")


def figures(result):
    """The log of a finished run with the file of figures that it wrote, for read and read_levels."""
    path = Path(result.folder) / FIGURES_FILE
    if not path.is_file():
        raise TrimBenchError(f"the run in {result.folder} wrote no {FIGURES_FILE}")
    return result.text + "\n" + path.read_text()


def read(text, drift=False):
    """Figures of one run from its output; a missing or garbled figure, or an error line, fails."""
    values = _printed(text, "trim", (*FIGURES, *DETAILS))
    if values["half_range_lsb"] <= 0:
        raise TrimBenchError("the trim run measured no coarse range")
    if drift:
        rows = []
        for name in ("drift_temp", "drift_before_lsb", "drift_residual_lsb", "drift_coarse", "drift_fine"):
            matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(matches) != len(DRIFT_TEMPS):
                raise TrimBenchError(f"the trim run printed {name} {len(matches)} times, not {len(DRIFT_TEMPS)}")
            rows.append([float(each) for each in matches])
        values["drift"] = [dict(zip(("temp", "before_lsb", "residual_lsb", "coarse", "fine"), column))
                           for column in zip(*rows)]
    return values


def header(kit, corner, seed, reference, path):
    """Models, seed, temperature, supply and reference of a run outside signoff, with mismatch when seeded."""
    lines = [*kits.library(kit, corner, mismatch=seed is not None), f".option seed={seed or 1}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             reference.spice("the specification, from the sizer's results")]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def simulate_levels(kit, sizes, predictions, reference, folder, jobs=None, corners=kits.CORNERS):
    """Trip points at every coarse magnitude and the fine step of a sized cell, without mismatch, at each corner.

    Fewer corners than cores share each corner's bisections among several runs, so that a run at tt alone, as the
    width corrections make, keeps every core busy.
    """
    folder = Path(folder)
    netlist = schematic.write_cell("comparator", sizes.ports(), sizes.devices(), folder, kit)
    decisions = {each.corner: each.decision_ns for each in predictions}
    count = jobs or len(os.sched_getaffinity(0))
    bits = sizes.trim.magnitude_bits
    parts = max(1, min(count // max(1, len(corners)), 2 ** bits + 1))

    def one(job):
        corner, part = job
        run = folder / corner.name
        run.mkdir(parents=True, exist_ok=True)
        path = header(kit, corner, None, reference, run / "header.spice")
        text = levels_deck(bits, sizes.trim.tap_step_v, window_ns(decisions, corner.name), path.resolve(),
                           netlist.resolve(), part, parts)
        return figures(ngspice.run(text, run / ("levels" if parts == 1 else f"levels_{part}"), seed=1))

    jobs_list = [(corner, part) for corner in corners for part in range(parts)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        texts = list(pool.map(one, jobs_list))
    return {corner.name: read_levels("\n".join(texts[index * parts:(index + 1) * parts]), bits)
            for index, corner in enumerate(corners)}


def run_sample(kit, corner, seed, netlist, sized, folder, drift=False):
    """One sample outside signoff, in its own folder, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits, step, decisions, reference = plan(sized)
    path = header(kit, corner, seed, reference, folder / "header.spice")
    text = deck(bits, step, window_ns(decisions, corner.name), drift, path.resolve(), Path(netlist).resolve())
    return read(figures(ngspice.run(text, folder / "trim", seed=None)), drift)
