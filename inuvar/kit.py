"""Process kit lookup"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_NOMINAL = 1.8

DEVICES = {
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "res": "sky130_fd_pr__res_xhigh_po",
}

# Smallest plate that the kit's Magic generator draws for cap_mim_m3_1
MIM_MIN_UM = 2.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


# The specification's corners, in the order of the limits file
CORNERS = (
    Corner("tt", "tt", 1.80, 27, "nom"),
    Corner("ss_cold", "ss", 1.62, -40, "high"),
    Corner("ss_hot", "ss", 1.62, 125, "low"),
    Corner("ff_cold", "ff", 1.98, -40, "high"),
    Corner("ff_hot", "ff", 1.98, 125, "low"),
)

LOWEST_SUPPLY = min(each.vdd for each in CORNERS)


@dataclass(frozen=True)
class Reference:
    """VREF and resolution of a specification. VREF follows the supply when it is given at the nominal supply,
    and is held fixed otherwise."""

    vref: float
    resolution: int

    @property
    def follows_supply(self):
        return abs(self.vref - SUPPLY_NOMINAL) < 1e-9

    def volts(self, corner):
        return corner.vdd if self.follows_supply else self.vref

    def lsb(self, corner):
        """LSB in volts at a corner: 2 VREF / 2^N with the corner's VREF"""
        return 2 * self.volts(corner) / 2 ** self.resolution

    def spice(self, source):
        """Parameter lines for a bench, which must come after the supply's .param vdd"""
        vref = "{vdd}" if self.follows_supply else f"{self.vref:.6g}"
        rule = "follows the supply" if self.follows_supply else "is held fixed at every corner"
        return "\n".join([f"* Reference and resolution of {source}",
                          f"* VREF {rule}, and an LSB is 2*vref/2**bits",
                          f".param vref={vref} bits={self.resolution}", ""])

    def to_json(self):
        return {"vref": self.vref, "resolution": self.resolution, "follows_supply": self.follows_supply}


def corner(name):
    for each in CORNERS:
        if each.name == name:
            return each
    raise KitError(f"no corner named '{name}'; the corners are {', '.join(each.name for each in CORNERS)}")


class KitError(Exception):
    pass


@dataclass
class Kit:
    root: Path
    name: str
    models: Path
    magicrc: Path
    devices: dict = field(default_factory=lambda: dict(DEVICES))
    mim: dict = field(default_factory=dict)

    def lib_line(self, process="tt", mismatch=False):
        return f'.lib "{self.models}" {process}{"_mm" * mismatch}'


def find(root=None, name="sky130A"):
    """Return the kit at root/name, root coming from the caller or $PDK_ROOT."""
    given = root or os.environ.get("PDK_ROOT")
    if not given:
        raise KitError("no PDK root: give --pdk-root or set PDK_ROOT")
    place = Path(given) / name
    models = place / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise KitError(f"kit '{name}' not found: {models} does not exist (PDK root {given})")
    magicrc = place / "libs.tech" / "magic" / f"{name}.magicrc"
    kit = Kit(Path(given), name, models, magicrc)
    kit.mim = mim_card(models.parent)
    return kit


# Continuous model files of the combined library, in the order that its sections include them
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def library(kit, corner, mismatch=False):
    """Model lines of one corner, transistors and passives at their own corners, with mismatch when asked.

    The combined library's sections keep the passives typical and add legacy discrete models, which hold
    none of the project's devices and take seconds to read, so the lines are put together here.
    """
    folder = Path(kit.models).parent / "continuous"
    files = [f"parameters_fet_{corner.process}", f"parameters_res_{corner.passives}",
             f"parameters_cap_{corner.passives}", *MODEL_FILES]
    if missing := [name for name in files if not (folder / f"{name}.spice").is_file()]:
        raise KitError(f"{folder} lacks {missing[0]}.spice, which corner {corner.name} needs")
    lines = [f".param MC_MM_SWITCH={int(bool(mismatch))}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return lines + [f'.include "{folder / name}.spice"' for name in files]


def xhigh_po_ohm(kit, w_um, l_um, passives="nom"):
    """Resistance of one res_xhigh_po at a resistor corner from the card, without mismatch or voltage coefficient."""
    path = Path(kit.models).parent / "continuous" / f"parameters_res_{passives}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    sheet = _param(text, "sw_sky130_fd_pr__res_xhigh_po_rs", path)
    head = _param(text, "sw_poly_head_res", path)
    width = w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)
    return sheet * (l_um - 0.0592) / width + 2 * head * 188.2 / (width + 1.41)


def xhigh_po_length(kit, w_um, ohm):
    """Length of one res_xhigh_po of that width and resistance at the typical corner, to 0.01 um."""
    low, high = 0.5, 1e4
    if xhigh_po_ohm(kit, w_um, low) > ohm:
        raise KitError(f"no res_xhigh_po {w_um} um wide is as small as {ohm:.4g} ohm")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if xhigh_po_ohm(kit, w_um, middle) < ohm else (low, middle)
    return round((low + high) / 2, 2)


def _param(text, name, where):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*({number})(?:\s*\+\s*corner_factor\s*\*\s*({number}))?", text)
    if not match:
        raise KitError(f"{name} not found in {where}")
    return float(match[1]) + float(match[2] or 0)


def mim_card(folder):
    """cap_mim_m3_1 area capacitance, edge growth and mismatch coefficient at each cap corner."""
    card = {}
    for corner in ("nom", "low", "high"):
        path = folder / "continuous" / f"parameters_cap_{corner}.spice"
        if not path.is_file():
            raise KitError(f"missing {path}")
        text = path.read_text()
        card[corner] = {
            "ca_f_um2": _param(text, "sw_cap_mim_ca", path),
            "dw_um": _param(text, "sw_cap_mim_dw", path) * 1e6,
        }
    path = folder / "continuous" / "models_global.spice"
    if not path.is_file():
        raise KitError(f"missing {path}")
    card["mismatch_um"] = _param(path.read_text(), "sw_mm_cmim", path)
    return card


def mim_capacitance(kit, w_um, l_um, corner="nom"):
    """Capacitance of one plate in farads, as the model card evaluates it without mismatch."""
    values = kit.mim[corner]
    return values["ca_f_um2"] * (w_um + values["dw_um"]) * (l_um + values["dw_um"])


def mim_sigma(kit, w_um, l_um, corner="nom"):
    """Relative sigma of one plate from the card's mismatch coefficient on effective area."""
    values = kit.mim[corner]
    return kit.mim["mismatch_um"] / ((w_um + values["dw_um"]) * (l_um + values["dw_um"])) ** 0.5
