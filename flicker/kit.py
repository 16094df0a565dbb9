# Kit model files

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

VACUUM_PERMITTIVITY = 8.8541878128e-12

DEVICES = ("pfet_01v8", "nfet_01v8", "pfet_01v8_lvt", "nfet_01v8_lvt")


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
    subckt = re.search(r"^\.subckt\s+" + full + r"\s.*?^\.ends\s+" + full + r"\b",
                       fet_text, re.M | re.S)
    if not subckt:
        raise KitError(f"subcircuit {full} not found in the kit's models_fet.spice")
    body = subckt.group(0)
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
