# Kit model files

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

VACUUM_PERMITTIVITY = 8.8541878128e-12

DEVICES = ("pfet_01v8", "nfet_01v8", "pfet_01v8_lvt", "nfet_01v8_lvt")
RESISTORS = ("res_high_po",)
RESISTOR_CORNERS = ("nom", "high", "low")


@dataclass(frozen=True)
class DeviceModel:
    device: str
    model: str
    polarity: int
    toxe: float
    epsrox: float
    mismatch_vth0: float

    @property
    def cox(self):
        """Oxide capacitance per area in F/m^2 (epsrox eps0 / toxe)."""
        return self.epsrox * VACUUM_PERMITTIVITY / self.toxe

    @property
    def sigma_vth_single(self):
        """Threshold mismatch of one device in V um (sigma times sqrt(W L))."""
        return self.mismatch_vth0

    @property
    def sigma_vth_pair(self):
        """Threshold mismatch of a pair in V um."""
        return math.sqrt(2.0) * self.mismatch_vth0


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return Path(root)


def combined_dir():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise KitError(f"kit model folder {path} does not exist")
    return path


def library_file():
    path = combined_dir() / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit model library {path} does not exist")
    return path


def _read(path):
    if not path.is_file():
        raise KitError(f"kit model file {path} does not exist")
    return path.read_text(errors="replace")


def _parameter(block, name):
    match = re.search(r"(?<![\w.])" + name + r"\s*=\s*([-+0-9.eE]+)", block)
    return float(match.group(1)) if match else None


def _subcircuit(text, full, filename):
    found = re.search(r"^\.subckt\s+" + full + r"\s.*?^\.ends\s+" + full + r"\b", text, re.M | re.S)
    if not found:
        raise KitError(f"subcircuit {full} not found in the kit's {filename}")
    return found.group(0)


def read_device(device, fet_text=None, global_text=None):
    """Read one device's oxide and threshold mismatch from the kit's model files."""
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r}; known devices are {', '.join(DEVICES)}")
    directory = combined_dir() / "continuous"
    if fet_text is None:
        fet_text = _read(directory / "models_fet.spice")
    if global_text is None:
        global_text = _read(directory / "models_global.spice")
    full = "sky130_fd_pr__" + device

    # find the device subcircuit and its model
    body = _subcircuit(fet_text, full, "models_fet.spice")
    instance = re.search(r"^M" + full + r"\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if not instance:
        raise KitError(f"transistor line of {full} not found")
    model = instance.group(1)

    # the mismatch term must scale as 1/sqrt(l w), with l and w in um
    term = "sw_mm_vth0_" + full + r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
    if not re.search(term, body.replace(" ", "")):
        raise KitError(f"threshold mismatch of {full} is not written as a coefficient over sqrt(l*w)")
    mismatch = _parameter(global_text, "sw_mm_vth0_" + full)
    if mismatch is None:
        raise KitError(f"sw_mm_vth0_{full} not found in the kit's models_global.spice")

    # every bin of the model must share one oxide
    blocks = re.findall(r"^\.model\s+" + re.escape(model) + r"\.\d+\s+\w+\s*\n(.*?)(?=^\.model|\Z)",
                        fet_text, re.M | re.S)
    if not blocks:
        raise KitError(f"no bins of model {model} found")
    oxides = set()
    for block in blocks:
        toxe = _parameter(block, "toxe")
        epsrox = _parameter(block, "epsrox")
        if toxe is None:
            raise KitError(f"a bin of {model} has no toxe")
        oxides.add((toxe, 3.9 if epsrox is None else epsrox))
    if len(oxides) != 1:
        raise KitError(f"bins of {model} differ in oxide: {sorted(oxides)}")
    toxe, epsrox = oxides.pop()

    polarity = -1 if device.startswith("pfet") else 1
    return DeviceModel(device, model, polarity, toxe, epsrox, mismatch)


def read_devices(devices=DEVICES):
    directory = combined_dir() / "continuous"
    fet_text = _read(directory / "models_fet.spice")
    global_text = _read(directory / "models_global.spice")
    return {device: read_device(device, fet_text, global_text) for device in devices}


@dataclass(frozen=True)
class ResistorModel:
    """Body and head of a poly resistor: R = head / (weff + head_width) + rsh (1 + tc) (l + length_offset) / weff."""
    device: str
    sheet: dict
    head: dict
    width_offset: float
    length_offset: float
    head_width: float
    tc1: float
    tc2: float
    tnom: float
    mismatch: float

    def resistance(self, width, length, corner="nom", temperature=27.0):
        """Resistance in ohm of a width and length in um at a resistor corner and temperature."""
        if corner not in self.sheet:
            raise KitError(f"{self.device} has no resistor corner {corner!r}")
        weff = width + self.width_offset
        delta = temperature - self.tnom
        body = self.sheet[corner] * (1 + self.tc1 * delta + self.tc2 * delta ** 2) * (length + self.length_offset) / weff
        return self.head[corner] / (weff + self.head_width) + body

    def length_for(self, resistance, width, corner="nom", temperature=27.0):
        """Drawn length in um that gives a resistance at a width."""
        weff = width + self.width_offset
        delta = temperature - self.tnom
        body = resistance - self.head[corner] / (weff + self.head_width)
        return body * weff / (self.sheet[corner] * (1 + self.tc1 * delta + self.tc2 * delta ** 2)) - self.length_offset

    @property
    def sigma_pair(self):
        """Relative mismatch of a resistor pair in um (sigma times sqrt(W L))."""
        return math.sqrt(2.0) * self.mismatch


def _corner_value(text, name, path):
    match = re.search(r"^\.param\s+" + name + r"\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
                      text, re.M)
    if not match:
        raise KitError(f"{name} not found in the kit's {path}")
    return float(match.group(1)) + float(match.group(2))


def read_resistor(device="res_high_po", resistor_text=None, global_text=None, corner_texts=None):
    """Read a poly resistor's sheet resistance at each corner, its heads, temperature coefficients and mismatch."""
    if device not in RESISTORS:
        raise KitError(f"unknown resistor {device!r}; known resistors are {', '.join(RESISTORS)}")
    directory = combined_dir() / "continuous"
    if resistor_text is None:
        resistor_text = _read(directory / "models_resistors.spice")
    if global_text is None:
        global_text = _read(directory / "models_global.spice")
    if corner_texts is None:
        corner_texts = {corner: _read(directory / f"parameters_res_{corner}.spice") for corner in RESISTOR_CORNERS}
    full = "sky130_fd_pr__" + device
    body = _subcircuit(resistor_text, full, "models_resistors.spice").replace(" ", "")

    # read the body and head offsets at zero poly bias
    found = {}
    patterns = {
        "width_offset": r"rbody_dw=\{([-+0-9.eE]+)\+sw_polycd\*",
        "head_sheet": r"rhead_ps=([-+0-9.eE]+)",
        "length_offset": r"leff=\{l\+([-+0-9.eE]+)\}",
        "head_width": r"rheadr0rbrhead_modelw=\{weff\+([-+0-9.eE]+)\}l=1\b",
    }
    for name, pattern in patterns.items():
        match = re.search(pattern, body)
        if not match:
            raise KitError(f"{name.replace('_', ' ')} of {full} not found in the kit's models_resistors.spice")
        found[name] = float(match.group(1))
    term = "rsh={sw_" + full + "_rs*(1+sw_mm_" + full + "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}"
    if term not in body:
        raise KitError(f"body mismatch of {full} is not written as a coefficient over sqrt(w*l)")
    tc1 = _parameter(resistor_text, "tc1sky130_fd_pr__res_generic_pobody")
    tc2 = _parameter(resistor_text, "tc2sky130_fd_pr__res_generic_pobody")
    tnom = re.search(r"tc2=\{tc2sky130_fd_pr__res_generic_pobody\}tnom=([-+0-9.eE]+)", body)
    if tc1 is None or tc2 is None or not tnom:
        raise KitError(f"temperature coefficients of {full} not found in the kit's models_resistors.spice")
    mismatch = _parameter(global_text, "sw_mm_" + full)
    if mismatch is None:
        raise KitError(f"sw_mm_{full} not found in the kit's models_global.spice")

    sheet, head = {}, {}
    for corner in RESISTOR_CORNERS:
        if corner not in corner_texts:
            raise KitError(f"the kit's parameters_res_{corner}.spice is missing")
        path = f"parameters_res_{corner}.spice"
        sheet[corner] = _corner_value(corner_texts[corner], f"sw_{full}_rs", path)
        head[corner] = found["head_sheet"] * _corner_value(corner_texts[corner], "sw_poly_head_res", path)
    return ResistorModel(device, sheet, head, found["width_offset"], found["length_offset"], found["head_width"],
                         tc1, tc2, float(tnom.group(1)), mismatch)
