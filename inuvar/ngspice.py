"""ngspice runner"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unable to open|could not find a valid modelname|^\s*undefined parameter|"
    r"too (few|many) parameters for subcircuit|unknown subckt|is not a valid .* line|singular matrix|"
    r"measure .* failed",
    re.IGNORECASE,
)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class NgspiceError(Exception):
    pass


@dataclass
class Result:
    text: str
    values: dict
    folder: Path

    def need(self, *names):
        """The values of names, in order. A missing or non-numeric value is an error."""
        found = []
        for name in names:
            if name.lower() not in self.values:
                raise NgspiceError(f"ngspice printed no value for {name}; see {self.folder / 'run.log'}")
            found.append(self.values[name.lower()])
        return found


def parse_values(text):
    """{name: float} of the 'name = number' lines. A name printed with a non-number is an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            raise NgspiceError(f"{name} = {word} is not a number")
        number = float(word)
        if math.isnan(number) or math.isinf(number):
            raise NgspiceError(f"{name} = {word} is not a finite number")
        values[name] = number
    return values


def printed_once(text, names):
    """{name: float} of names that the text prints exactly once each, as 'name = number' on a line of its own.
    A missing, repeated, garbled or infinite figure fails, with a message that starts with its name."""
    values = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise NgspiceError(f"{name} {len(matches)} times, not once")
        try:
            values[name] = float(matches[0])
        except ValueError:
            raise NgspiceError(f"{name} = {matches[0]}, which is no number") from None
        if not math.isfinite(values[name]):
            raise NgspiceError(f"{name} = {matches[0]}")
    return values


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def run(deck, folder, seed=1):
    """Run one deck in folder, with one thread and a fixed seed, and return its printed values.

    With seed None the deck must carry its own, as signoff's header does.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    # Keep signoff's start-up file where there is one, so its settings hold
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    environment["OMP_NUM_THREADS"] = "1"
    text = deck if seed is None or re.search(r"(?im)^\.option\s+seed", deck) else _with_seed(deck, seed)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout)
    if found := errors(done.stdout):
        raise NgspiceError(f"ngspice: {found[0]}; see {folder / 'run.log'}")
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return Result(done.stdout, parse_values(done.stdout), folder)


def _with_seed(deck, seed):
    lines = deck.split("\n")
    return "\n".join([lines[0], f".option seed={int(seed)}", *lines[1:]])


def show_table(text, parameter):
    """{device: value} from the tables that 'show' prints, for one parameter row."""
    table, devices = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices = words[1:]
        elif words[0] == parameter and devices:
            if len(words) - 1 != len(devices):
                raise NgspiceError(f"show printed {len(words) - 1} values for {len(devices)} devices")
            for device, word in zip(devices, words[1:]):
                if not re.fullmatch(NUMBER, word):
                    raise NgspiceError(f"{device}: {parameter} = {word} is not a number")
                table[device.lower()] = float(word)
            devices = []
    return table
