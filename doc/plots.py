#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sicflicker.toml"
LIMITS = ROOT / "signoff" / "sicflicker.limits.toml"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
TYPICAL = "tt_027C_1v80"
SAMPLES = 30
CORES = 3
SIZE_INCHES = (6.4, 4.0)
DPI = 100
SIZE_LIMIT = 100_000
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CELL_NOTE = re.compile(r"^\*\s+(\w+)(,\s+extracted by \w+)?\s*$")
MICROVOLTS = {"V": 1e6, "mV": 1e3, "uV": 1.0}


class PlotError(Exception):
    """A run or a file that can't give a plot."""


def say(text):
    print(f"plots: {text}", flush=True)


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def read_table(path, columns, least_rows):
    """Rows of a wrdata file, each with exactly `columns` numbers."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        where = f"{path.relative_to(ROOT)} line {number}"
        if len(fields) != columns:
            raise PlotError(f"{where}: {len(fields)} columns, expected {columns}")
        rows.append([finite(field, where) for field in fields])
    if len(rows) < least_rows:
        raise PlotError(f"{path.relative_to(ROOT)}: {len(rows)} rows, expected at least {least_rows}")
    return rows


def read_figures(path, names):
    """The named 'name = number' figures that a bench printed in its log."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise PlotError(f"{path.relative_to(ROOT)}: {match[1]} printed twice")
            found[match[1]] = finite(match[2], f"{path.relative_to(ROOT)}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path.relative_to(ROOT)}: no figure {', '.join(missing)}")
    return found


def read_source(folders):
    """Which cells a run simulated from extracted layout and which from schematic."""
    sources = set()
    for folder in folders:
        lines = read_text(folder / "cells.spice").splitlines()
        extracted, schematic = [], []
        for note, following in zip(lines, lines[1:]):
            match = CELL_NOTE.match(note)
            if match and following.lower().startswith(f".subckt {match[1].lower()} "):
                (extracted if match[2] else schematic).append(match[1])
        if not extracted and not schematic:
            raise PlotError(f"{(folder / 'cells.spice').relative_to(ROOT)} names no cell")
        sources.add((tuple(extracted), tuple(schematic)))
    if len(sources) != 1:
        raise PlotError(f"the runs under {folders[0].parent.relative_to(ROOT)} simulated different netlists")
    extracted, schematic = sources.pop()
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"extracted layout of {', '.join(extracted)}, schematic of the other cells"


def interpolate(x, y, at, logx=True, logy=True):
    """y at `at` on the piecewise-straight curve through (x, y)."""
    scale_x = math.log10 if logx else float
    scale_y = math.log10 if logy else float
    for index in range(1, len(x)):
        if x[index - 1] <= at <= x[index]:
            share = (scale_x(at) - scale_x(x[index - 1])) / (scale_x(x[index]) - scale_x(x[index - 1]))
            value = scale_y(y[index - 1]) + share * (scale_y(y[index]) - scale_y(y[index - 1]))
            return 10 ** value if logy else value
    raise PlotError(f"{at:g} lies outside the sweep, {x[0]:g} to {x[-1]:g}")


def falling_crossing(x, y, level, logy):
    """x where y first falls through `level`, on a log x axis."""
    scale_y = math.log10 if logy else float
    for index in range(1, len(x)):
        if y[index - 1] > level >= y[index]:
            share = (scale_y(y[index - 1]) - scale_y(level)) / (scale_y(y[index - 1]) - scale_y(y[index]))
            return 10 ** (math.log10(x[index - 1]) + share * (math.log10(x[index]) - math.log10(x[index - 1])))
    raise PlotError(f"the curve never falls through {level:g}")


def increasing(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{where}: the sweep is not increasing")


def agree(value, printed, tolerance, what):
    if abs(value - printed) > tolerance * abs(printed):
        raise PlotError(f"{what}: the curve gives {value:.6g}, the bench printed {printed:.6g}")


def revision():
    """The commit of the tree, and whether the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git can't name the commit: {error}") from None
    return {"commit": commit, "changed": bool(changes)}


def simulate(bench, corners, samples, cores):
    """Run one bench through signoff sim into build/plots/BENCH."""
    out = BUILD / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    say(" ".join(command))
    record = revision()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise PlotError(f"signoff can't be started: {error}") from None
    for line in process.stdout:
        print(f"    {line.rstrip()}", flush=True)
    if process.wait():
        raise PlotError(f"signoff sim {bench} exited with {process.returncode}")
    record["command"] = " ".join(command)
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")


def run_name(*benches):
    """The run folders and the commit that they were made at, for a title."""
    records = {}
    for bench in benches:
        path = BUILD / bench / "run.json"
        try:
            record = json.loads(read_text(path))
            commit, changed = record["commit"], record["changed"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise PlotError(f"{path.relative_to(ROOT)} is garbled") from None
        state = " with uncommitted changes" if changed else ""
        records.setdefault(f"commit {commit}{state}", []).append(f"build/plots/{bench}")
    return "\n".join(f"{'runs' if len(folders) > 1 else 'run'} {' and '.join(folders)}, {tree}"
                     for tree, folders in records.items())


def read_limits():
    try:
        return tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS.relative_to(ROOT)} is garbled: {error}") from None


def spec_row(name):
    for row in read_limits()["spec"]:
        if row["name"] == name:
            return row
    raise PlotError(f"the specification has no row {name}")


def limits_uv(row):
    if row.get("unit") not in MICROVOLTS or "min" not in row or "max" not in row:
        raise PlotError(f"the specification's row {row['name']} has no limits in volts")
    return [row["min"] * MICROVOLTS[row["unit"]], row["max"] * MICROVOLTS[row["unit"]]]


def run_folder(bench, corner):
    return BUILD / bench / "spec" / bench / corner


# Read each plot's data

def noise_data():
    folder = run_folder("noise", TYPICAL)
    table = read_table(folder / "noise_spectrum.txt", 2, 20)
    frequency = [row[0] for row in table]
    density = [row[1] * 1e9 for row in table]
    increasing(frequency, "noise_spectrum.txt")
    if min(frequency) <= 0 or min(density) <= 0:
        raise PlotError("noise_spectrum.txt: a frequency or density is not positive")
    printed = read_figures(folder / "run.log", ["vn_uvrms", "vn_1khz_nv"])

    # check the file against the printed spot density, then find the corner
    white = interpolate(frequency, density, 1e3)
    agree(white, printed["vn_1khz_nv"], 1e-3, "noise density at 1 kHz")
    corner = falling_crossing(frequency, density, white * math.sqrt(2), logy=True)
    return {"frequency": frequency, "density": density, "white": white, "corner": corner,
            "total": printed["vn_uvrms"], "source": read_source([folder]), "run": run_name("noise")}


def ac_data(corners):
    curves = {}
    for corner in corners:
        folder = run_folder("ac", corner)
        table = read_table(folder / "ac_response.txt", 2, 20)
        frequency = [row[0] for row in table]
        gain = [row[1] for row in table]
        increasing(frequency, f"ac_response.txt at {corner}")
        printed = read_figures(folder / "run.log", ["flat_db", "bw_khz"])

        # find the -3 dB point on the curve and hold it to the printed figure
        agree(gain[0], printed["flat_db"], 1e-6, f"flat gain at {corner}")
        point = falling_crossing(frequency, gain, gain[0] - 3, logy=False)
        agree(point, printed["bw_khz"] * 1e3, 5e-3, f"-3 dB point at {corner}")
        curves[corner] = {"frequency": frequency, "gain": gain, "flat": gain[0], "point": printed["bw_khz"] * 1e3}
    return {"curves": curves, "limit_khz": spec_row("bandwidth")["min"],
            "source": read_source([run_folder("ac", corner) for corner in corners]), "run": run_name("ac")}


def offset_data():
    # before trim: the offset figure of each sample's own log
    base = BUILD / "offset" / "spec" / "offset"
    folders = [base / f"{TYPICAL}_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    extra = sorted(set(base.glob(f"{TYPICAL}_sample_*")) - set(folders))
    if extra:
        raise PlotError(f"unexpected run folder {extra[0].relative_to(ROOT)}")
    before_row = spec_row("offset")
    before = [read_figures(folder / "run.log", ["vos_mv"])["vos_mv"] * 1e3 for folder in folders]

    # after trim: the trim bench's figure, one line a sample in values.csv
    after_row = spec_row("offset_trimmed")
    path = BUILD / "trim" / "spec" / "values.csv"
    after = {}
    try:
        for line in csv.DictReader(read_text(path).splitlines()):
            if line["row"] != "offset_trimmed" or not line["where"].startswith(TYPICAL):
                continue
            sample = re.search(r"\bsample (\d+)$", line["where"])
            if not sample or line["unit"] != after_row["unit"] or int(sample[1]) in after:
                raise PlotError(f"{path.relative_to(ROOT)}: garbled line {line}")
            after[int(sample[1])] = finite(line["value"], f"{path.relative_to(ROOT)} {line['where']}")
    except (csv.Error, KeyError) as error:
        raise PlotError(f"{path.relative_to(ROOT)} is garbled: {error}") from None
    if sorted(after) != list(range(1, SAMPLES + 1)):
        raise PlotError(f"{path.relative_to(ROOT)}: offset_trimmed has samples {sorted(after)}, expected 1 to {SAMPLES}")
    trim_folders = sorted((BUILD / "trim" / "spec" / "trim").glob(f"{TYPICAL}*_sample_*"))
    if len(trim_folders) != SAMPLES:
        raise PlotError(f"build/plots/trim holds {len(trim_folders)} sample runs, expected {SAMPLES}")

    sources = {read_source(folders), read_source(trim_folders)}
    if len(sources) != 1:
        raise PlotError("the offset and trim runs simulated different netlists")
    return {"before": before, "after": [after[sample] for sample in sorted(after)],
            "before_limit": limits_uv(before_row), "after_limit": limits_uv(after_row),
            "source": sources.pop(), "run": run_name("offset", "trim")}


def trim_data():
    folder = run_folder("trim_transfer", TYPICAL)
    table = read_table(folder / "trim_transfer.txt", 2, 64)
    codes = [row[0] for row in table]
    if codes != list(range(64)):
        raise PlotError("trim_transfer.txt: the codes are not 0 to 63")
    correction = [row[1] for row in table]
    printed = read_figures(folder / "run.log", ["correction_code0_uv", "correction_code63_uv", "lsb_uv",
                                                "step_max_uv", "dnl_max_lsb", "inl_max_lsb"])
    agree(correction[0], printed["correction_code0_uv"], 1e-6, "correction at code 0")
    agree(correction[63], printed["correction_code63_uv"], 1e-6, "correction at code 63")
    return {"codes": codes, "correction": correction, "printed": printed,
            "source": read_source([folder]), "run": run_name("trim_transfer")}


# Draw the plots

def titled(axes, title, source, corner, run):
    axes.set_title(f"{title}, {corner}\n{source}\n{run}", fontsize=7.5, loc="left")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {SIZE_LIMIT}")
    say(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def draw_noise(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    axes.loglog(data["frequency"], data["density"], color="C0",
                label=f"input-referred density, {data['total']:.3g} µVrms from 0.1 Hz to 1 kHz")
    axes.axhline(data["white"], color="C1", linestyle="--", linewidth=1,
                 label=f"level at 1 kHz, {data['white']:.1f} nV/√Hz")
    axes.axvline(data["corner"], color="C2", linestyle=":", linewidth=1.2,
                 label=f"1/f corner (density √2 × the 1 kHz level), {data['corner']:.0f} Hz")
    axes.plot([1e3], [data["white"]], "o", color="C1")
    axes.plot([data["corner"]], [data["white"] * math.sqrt(2)], "o", color="C2")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7.5)
    titled(axes, "Input-referred noise density, bench noise", data["source"], TYPICAL, data["run"])
    figure.tight_layout()
    save(figure, "noise_density.png")
    pyplot.close(figure)


def draw_ac(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    for index, (corner, curve) in enumerate(data["curves"].items()):
        color = f"C{index}"
        axes.semilogx(curve["frequency"], curve["gain"], color=color,
                      label=f"{corner}, -3 dB at {curve['point'] / 1e3:.1f} kHz")
        axes.plot([curve["point"]], [curve["flat"] - 3], "o", color=color)
    axes.axvline(data["limit_khz"] * 1e3, color="grey", linestyle="--", linewidth=1,
                 label=f"specification: at least {data['limit_khz']:g} kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain OUT - REF over INP - INN (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7.5, loc="lower left")
    titled(axes, "Gain into 10 pF, bench ac", data["source"], "three corners", data["run"])
    figure.tight_layout()
    save(figure, "gain_response.png")
    pyplot.close(figure)


def span(limits):
    """A pair of limits in microvolts as legend text."""
    low, high = limits
    scale, unit = (1e3, "mV") if max(abs(low), abs(high)) >= 1e3 else (1, "µV")
    if low == -high:
        return f"±{high / scale:g} {unit}"
    return f"{low / scale:g} to {high / scale:g} {unit}"


def draw_offset(pyplot, data):
    before, after = data["before"], data["after"]
    mean = sum(before) / len(before)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in before) / (len(before) - 1))
    worst = max(after, key=abs)
    reach = max(abs(value) for value in data["before_limit"] + before) * 1.1
    edges = [-reach + step * 50 for step in range(int(2 * reach / 50) + 2)]

    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    axes.hist(before, bins=edges, color="C0", alpha=0.7,
              label=f"before trim, code 32: 3σ about the mean {mean - 3 * sigma:.0f} to {mean + 3 * sigma:.0f} µV")
    axes.hist(after, bins=edges, color="C1", alpha=0.8,
              label=f"after the 27 °C trim: worst {worst:.1f} µV")
    for index, value in enumerate(data["before_limit"]):
        axes.axvline(value, color="C0", linestyle="--", linewidth=1,
                     label=f"specification before trim: 3σ within {span(data['before_limit'])}" if index == 0 else None)
    for index, value in enumerate(data["after_limit"]):
        axes.axvline(value, color="C1", linestyle="--", linewidth=1,
                     label=f"specification after trim: every sample within {span(data['after_limit'])}" if index == 0 else None)
    axes.set_xlim(-reach, reach)
    axes.set_ylim(0, 1.9 * max(max(axes.get_ylim()), 1))
    axes.set_xlabel("Input offset (µV)")
    axes.set_ylabel(f"Samples of {SAMPLES}")
    axes.legend(fontsize=7, loc="upper left")
    titled(axes, f"Offset over {SAMPLES} fixed-seed samples, benches offset and trim", data["source"],
           TYPICAL, data["run"])
    figure.tight_layout()
    save(figure, "offset_histogram.png")
    pyplot.close(figure)


def draw_trim(pyplot, data):
    printed = data["printed"]
    millivolts = [value / 1e3 for value in data["correction"]]
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    axes.step(data["codes"], millivolts, where="mid", color="C0", linewidth=1,
              label=(f"step {printed['lsb_uv']:.1f} µV (largest {printed['step_max_uv']:.1f} µV), "
                     f"DNL {printed['dnl_max_lsb']:.3f} LSB, INL {printed['inl_max_lsb']:.2f} LSB"))
    axes.plot(data["codes"], millivolts, ".", color="C0", markersize=3)
    axes.axvline(32, color="grey", linestyle=":", linewidth=1, label="code 32, zero correction")
    axes.set_xlim(-1, 64)
    axes.set_xlabel("Trim code TRIM[5:0]")
    axes.set_ylabel("Correction at the input (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7.5, loc="upper left")
    titled(axes, "Trim correction, no mismatch, bench trim_transfer", data["source"], TYPICAL, data["run"])
    figure.tight_layout()
    save(figure, "trim_transfer.png")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the benches")
    parser.add_argument("--draw-only", action="store_true", help="draw from the runs already in build/plots")
    arguments = parser.parse_args()

    try:
        corners = [corner["name"] for corner in read_limits()["corner"]]

        # run the benches, at most three cores at a time
        if not arguments.draw_only:
            BUILD.mkdir(parents=True, exist_ok=True)
            simulate("noise", [TYPICAL], 0, 1)
            simulate("ac", corners, 0, min(CORES, len(corners)))
            simulate("offset", [TYPICAL], SAMPLES, CORES)
            simulate("trim", [TYPICAL], SAMPLES, CORES)
            simulate("trim_transfer", [TYPICAL], 0, 1)

        # read every file before drawing any plot
        say("reading the runs in build/plots")
        noise = noise_data()
        ac = ac_data(corners)
        offset = offset_data()
        trim = trim_data()

        # draw
        try:
            import matplotlib
        except ImportError:
            raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
        matplotlib.use("Agg")
        from matplotlib import pyplot
        draw_noise(pyplot, noise)
        draw_ac(pyplot, ac)
        draw_offset(pyplot, offset)
        draw_trim(pyplot, trim)
    except PlotError as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
