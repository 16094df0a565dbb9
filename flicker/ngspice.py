# ngspice single-device runs

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import NgspiceOutputError

SWEEP_STEP = 0.005
SUPPLY = 1.8
FREQUENCY_START = 0.1
FREQUENCY_STOP = 1e6
POINTS_PER_DECADE = 20

OP_FIELDS = ("id", "gm", "gds", "vdsat", "vth", "cgg", "vgs", "vds", "gmbs", "cgs", "cgd", "cgb", "capbd")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Geometry:
    """Drawn width and length in um, with the finger count."""
    w: float
    l: float
    nf: int = 1

    @property
    def area(self):
        return self.w * self.l

    @property
    def label(self):
        text = f"W={self.w:g} L={self.l:g}"
        return text if self.nf == 1 else text + f" nf={self.nf}"

    def junctions(self):
        """Drain and source areas and perimeters in um^2 and um (0.29 um diffusion)."""
        finger = self.w / self.nf
        drains = (self.nf + 1) // 2
        sources = (self.nf + 2) // 2
        return {
            "ad": drains * finger * 0.29,
            "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29),
            "ps": 2 * sources * (finger + 0.29),
        }


@dataclass
class Run:
    """One ngspice run: one device, one region, one corner and temperature.

    The bulk sits at the source unless one of two biases is given, both as reverse-bias magnitudes in V.
    bulk_to_gate holds the bulk that far beyond the gate, as for a pfet whose well is tied to the supply
    while its gate sits at the common mode. source_to_bulk lifts the source above the bulk by a fixed
    amount, as for a device over a degeneration resistor.
    """
    device: str
    region: str
    temperature: float
    vds: float
    geometries: list
    currents: list = None
    gate_voltages: list = None
    corner: str = "tt"
    noise: bool = True
    name: str = ""
    bulk_to_gate: float = None
    source_to_bulk: float = 0.0

    def __post_init__(self):
        if (self.currents is None) == (self.gate_voltages is None):
            raise ValueError("give either drain currents or gate voltages for the bias points")
        if not self.geometries:
            raise ValueError("a run needs at least one geometry")
        if self.bulk_to_gate is not None and self.source_to_bulk:
            raise ValueError("give the bulk either against the gate or against the source, not both")
        if (self.bulk_to_gate is not None and self.bulk_to_gate <= 0) or self.source_to_bulk < 0:
            raise ValueError("the bulk bias is a reverse bias and must be positive")
        if not self.name:
            temperature = f"{self.temperature:g}".replace("-", "m")
            self.name = f"{self.device}_{self.region}_{self.corner}_{temperature}C"

    @property
    def polarity(self):
        return -1 if self.device.startswith("pfet") else 1

    @property
    def bias_points(self):
        return list(self.currents if self.currents is not None else self.gate_voltages)

    @property
    def instance(self):
        return "sky130_fd_pr__" + self.device


@dataclass
class OperatingPoint:
    id: float
    gm: float
    gds: float
    vdsat: float
    vth: float
    cgg: float
    vgs: float
    vds: float
    gmbs: float
    cgs: float
    cgd: float
    cgb: float
    capbd: float


@dataclass
class Spectrum:
    """Drain-current and gate-referred noise of one bias point."""
    frequency: np.ndarray
    current: np.ndarray
    gate: np.ndarray


@dataclass
class RunResult:
    run: Run
    points: dict = field(default_factory=dict)
    spectra: dict = field(default_factory=dict)
    rejected: dict = field(default_factory=dict)


def deck(run, library):
    """Write the ngspice deck of one run."""
    sign = run.polarity
    full = run.instance
    lines = [f"* flicker extraction {run.device} {run.region} {run.corner} {run.temperature:g} C",
             f".lib {library} {run.corner}",
             f".temp {run.temperature:g}",
             "Vsweep gsw 0 dc 0"]

    # one isolated device per geometry, its drain current sensed as a voltage
    for k, geometry in enumerate(run.geometries):
        junction = geometry.junctions()
        lines += [
            f"Vg{k} g{k} gsw dc 0 ac 1",
            f"Vd{k} dd{k} 0 dc {sign * run.vds:g}",
            f"Vm{k} dd{k} d{k} dc 0",
        ]

        # hold the bulk on the sweep without the ac drive, or at a fixed reverse bias
        if run.bulk_to_gate is not None:
            lines.append(f"Vb{k} b{k} gsw dc {-sign * run.bulk_to_gate:g}")
            bulk = f"b{k}"
        elif run.source_to_bulk:
            lines.append(f"Vb{k} b{k} 0 dc {-sign * run.source_to_bulk:g}")
            bulk = f"b{k}"
        else:
            bulk = "0"
        lines += [
            f"X{k} d{k} g{k} 0 {bulk} {full} w={geometry.w:g} l={geometry.l:g} nf={geometry.nf}"
            f" ad={junction['ad']:.6g} as={junction['as']:.6g}"
            f" pd={junction['pd']:.6g} ps={junction['ps']:.6g}",
            f"H{k} out{k} 0 Vm{k} {sign}",
        ]

    lines += [".control", "set num_threads=1", "set nobreak", "set width=200", "option noacct"]

    # gate voltage of each current target from one shared sweep
    if run.currents is not None:
        lines.append(f"dc Vsweep 0 {sign * SUPPLY:g} {sign * SWEEP_STEP:g}")
        for k in range(len(run.geometries)):
            for j, current in enumerate(run.currents):
                lines += [f"meas dc vgs_{k}_{j} find v(gsw) when i(vm{k})={sign * current:.6g}",
                          f'set vgs_{k}_{j} = "$&vgs_{k}_{j}"']
        lines.append("destroy all")

    decade = POINTS_PER_DECADE
    for j, bias in enumerate(run.bias_points):
        for k in range(len(run.geometries)):
            value = f"$vgs_{k}_{j}" if run.currents is not None else f"{sign * bias:g}"
            lines.append(f"alter vg{k} dc={value}")
            if run.bulk_to_gate is not None:
                lines += [f"let bulk = {value} + {-sign * run.bulk_to_gate:g}", f"alter vb{k} dc=$&bulk"]
        lines.append("op")
        for k in range(len(run.geometries)):
            device = f"@m.x{k}.m{full}"
            lines += [f"let op_id = i(vm{k})", f"let op_gm = {device}[gm]",
                      f"let op_gds = {device}[gds]", f"let op_vdsat = {device}[vdsat]",
                      f"let op_vth = {device}[vth]", f"let op_cgg = {device}[cgg]",
                      f"let op_vgs = v(g{k})", f"let op_vds = v(d{k})",
                      f"let op_gmbs = {device}[gmbs]", f"let op_cgs = {device}[cgs]",
                      f"let op_cgd = {device}[cgd]", f"let op_cgb = {device}[cgb]",
                      f"let op_capbd = {device}[capbd]",
                      f'echo "@op {k} {j} $&op_id $&op_gm $&op_gds $&op_vdsat $&op_vth'
                      f' $&op_cgg $&op_vgs $&op_vds $&op_gmbs $&op_cgs $&op_cgd $&op_cgb $&op_capbd"']
        lines.append("destroy all")
        if not run.noise:
            continue
        for k in range(len(run.geometries)):
            lines += [f"noise v(out{k}) vg{k} dec {decade} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
                      "setplot previous",
                      f'echo "@spectrum {k} {j}"',
                      "print frequency onoise_spectrum inoise_spectrum",
                      'echo "@end"',
                      "destroy all"]
    lines += ["echo @done", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, folder, library, strict=True, timeout=None):
    """Run one deck in its own folder and return the parsed result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{run.name}.sp"
    log_path = folder / f"{run.name}.log"
    deck_path.write_text(deck(run, library))
    with open(log_path, "w") as log:
        completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if completed.returncode != 0:
        raise NgspiceOutputError(f"ngspice exited with code {completed.returncode} on {deck_path}; see {log_path}")
    return parse_log(log_path, run, strict)


def _numbers(text, count, path, line_number):
    fields = text.split()
    if len(fields) != count:
        raise NgspiceOutputError(f"{path}:{line_number}: expected {count} values, found {len(fields)}: {text.strip()!r}")
    values = []
    for item in fields:
        if not re.fullmatch(NUMBER, item):
            raise NgspiceOutputError(f"{path}:{line_number}: non-numeric value {item!r} in {text.strip()!r}")
        value = float(item)
        if not math.isfinite(value):
            raise NgspiceOutputError(f"{path}:{line_number}: value {item!r} is not finite")
        values.append(value)
    return values


def parse_log(path, run, strict=True):
    """Read operating points and noise spectra from an ngspice log.

    A bias point off its target current or outside its region raises in strict mode.
    Otherwise its geometry is listed in the result's rejected map with the reason.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"ngspice log {path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NgspiceOutputError(f"ngspice log {path} is empty")

    result = RunResult(run)
    lines = text.splitlines()
    index = 0
    done = False
    while index < len(lines):
        line = lines[index]
        stripped = line.strip()
        index += 1
        if re.match(r"(?i)^error\b", stripped) or "simulation(s) aborted" in stripped:
            raise NgspiceOutputError(f"{path}:{index}: ngspice reported {stripped!r}")
        if stripped == "@done":
            done = True
        elif stripped.startswith("@op "):
            values = _numbers(stripped[4:], 2 + len(OP_FIELDS), path, index)
            key = (int(values[0]), int(values[1]))
            result.points[key] = OperatingPoint(*values[2:])
        elif stripped.startswith("@spectrum "):
            key = tuple(int(value) for value in _numbers(stripped[10:], 2, path, index))
            rows = []
            while True:
                if index >= len(lines):
                    raise NgspiceOutputError(f"{path}: spectrum {key} has no end marker")
                row = lines[index].strip()
                index += 1
                if row == "@end":
                    break
                if not row or row.startswith("---") or row.startswith("Index") \
                        or "Noise Spectral Density" in row or row.startswith("*"):
                    continue
                rows.append(_numbers(row, 4, path, index)[1:])
            if not rows:
                raise NgspiceOutputError(f"{path}: spectrum {key} holds no noise vectors")
            table = np.array(rows)
            result.spectra[key] = Spectrum(table[:, 0], table[:, 1] ** 2, table[:, 2] ** 2)

    # every geometry and bias point must be present
    expected = {(k, j) for k in range(len(run.geometries)) for j in range(len(run.bias_points))}
    if not result.points:
        raise NgspiceOutputError(f"no operating points in ngspice log {path}")
    if run.noise and not result.spectra:
        raise NgspiceOutputError(f"no noise vectors in ngspice log {path}")
    missing = sorted(expected - set(result.points))
    if missing:
        raise NgspiceOutputError(f"operating points {missing} missing from ngspice log {path}")
    if run.noise:
        missing = sorted(expected - set(result.spectra))
        if missing:
            raise NgspiceOutputError(f"noise spectra {missing} missing from ngspice log {path}")
    if not done:
        raise NgspiceOutputError(f"ngspice log {path} ends before the run finished")
    for (k, j), problem in _bias_problems(result):
        if strict:
            raise NgspiceOutputError(f"{path}: {problem}")
        result.rejected.setdefault(k, problem)
    return result


def _bias_problems(result):
    """List points whose current missed its target or whose region is wrong."""
    run = result.run
    problems = []
    for (k, j), point in sorted(result.points.items()):
        where = f"{run.device} {run.geometries[k].label} bias point {j}"
        if run.currents is not None:
            target = run.currents[j]
            if abs(abs(point.id) - target) > 0.02 * target:
                problems.append(((k, j), f"{where} draws {abs(point.id):.4g} A instead of {target:.4g} A,"
                                         " so the target lies outside the gate sweep"))
                continue
        if run.bulk_to_gate is not None and abs(point.vgs) > run.bulk_to_gate:
            problems.append(((k, j), f"{where} needs |Vgs| = {abs(point.vgs):.3g} V, more than the"
                                     f" {run.bulk_to_gate:g} V from its gate to its well, so its source junction"
                                     " would conduct"))
            continue
        headroom = abs(point.vds) - abs(point.vdsat)
        if run.region == "saturation" and headroom <= 0:
            problems.append(((k, j), f"{where} is not saturated (Vds {point.vds:.3g} V, Vdsat {point.vdsat:.3g} V)"))
        if run.region == "triode" and headroom >= 0:
            problems.append(((k, j), f"{where} is not in triode (Vds {point.vds:.3g} V, Vdsat {point.vdsat:.3g} V)"))
    return problems
