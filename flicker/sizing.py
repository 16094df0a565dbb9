# Input pair and load sizing from the fitted coefficients

import math
from dataclasses import dataclass

import numpy as np

from . import budget, kit
from .coefficients import extract
from .errors import KitError, SizingError
from .extraction import simulate_all
from .ngspice import Geometry, Run
from .spectrum import integration_factor

GRID_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
GRID_ASPECTS = (2.5, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
SIZING_CURRENTS = (10e-6, 14e-6, 20e-6, 28e-6, 40e-6)
DESIGN_INDEX = SIZING_CURRENTS.index(budget.DESIGN_CURRENT)
FINGER_WIDTH = 50.0
CORNERS = (("ss", -40.0), ("ff", 125.0))
VERIFY_TRIES = 6


@dataclass
class Sample:
    """One geometry at the design current: fitted coefficients and operating points."""
    geometry: Geometry
    coefficients: object
    gm: float
    gds: float
    cgg: float
    vgs: float
    vgs_slow_cold: float
    vgs_fast_hot: float
    current_noise: float


def fingers(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def grid_geometries():
    geometries = []
    for length in GRID_LENGTHS:
        for aspect in GRID_ASPECTS:
            width = aspect * length
            if width <= budget.MAX_WIDTH:
                geometries.append(Geometry(width, length, fingers(width)))
        if geometries[-1].w < budget.MAX_WIDTH:
            geometries.append(Geometry(budget.MAX_WIDTH, length, fingers(budget.MAX_WIDTH)))
    return geometries


def round_width(width):
    """Round a width up to the layout step, never below the minimum."""
    return budget.WIDTH_STEP * math.ceil(width / budget.WIDTH_STEP - 1e-9)


def check_mismatch(devices):
    """Compare the kit's pair mismatch with the coefficients that the budgets were split with."""
    for device, planned in budget.PAIR_MISMATCH.items():
        read = devices[device].sigma_vth_pair
        if abs(read - planned) > budget.MISMATCH_TOLERANCE * planned:
            raise KitError(f"{device}: the kit gives a pair mismatch of {read * 1e3:.2f} mV um,"
                           f" not the {planned * 1e3:.2f} mV um that the offset budget assumes")


def device_runs(device, geometries, tag):
    """The tt noise run at 125 C and the operating-point runs at the headroom corners."""
    runs = [Run(device, "saturation", budget.TEMPERATURE, budget.OPERATING_VDS, geometries,
                currents=list(SIZING_CURRENTS), name=f"{tag}_{device}_tt_125C")]
    for corner, temperature in CORNERS:
        label = f"{temperature:g}".replace("-", "m")
        runs.append(Run(device, "saturation", temperature, budget.OPERATING_VDS, geometries,
                        currents=[budget.DESIGN_CURRENT], corner=corner, noise=False,
                        name=f"{tag}_{device}_{corner}_{label}C"))
    return runs


def collect(results, cox):
    """Samples of every geometry that all three runs of a device accepted, and the rejections."""
    typical, slow, fast = results
    samples, rejected = {}, {}
    for k, geometry in enumerate(typical.run.geometries):
        reasons = [result.rejected[k] for result in results if k in result.rejected]
        if reasons:
            rejected[geometry] = reasons[0]
            continue
        point = typical.points[(k, DESIGN_INDEX)]
        coefficients = extract(typical, k, cox)

        # predict the 1 Hz density at the design current from the fitted line
        density = coefficients.current_density(budget.DESIGN_CURRENT, cox)
        samples[geometry] = Sample(geometry, coefficients, abs(point.gm), abs(point.gds), abs(point.cgg),
                                   abs(point.vgs), abs(slow.points[(k, 0)].vgs),
                                   abs(fast.points[(k, 0)].vgs), density)
    return samples, rejected


def minimum_width(widths, values, limit):
    """Smallest width at which a figure that falls with width meets its limit.

    Interpolates log figure against log width between grid points. Returns (width, below_grid);
    width is None when even the widest point misses.
    """
    widths = np.asarray(widths, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(widths)
    widths, values = widths[order], values[order]
    meets = values <= limit
    if not meets[-1]:
        return None, False

    # the first point from which every wider point meets the limit
    index = len(widths) - 1
    while index > 0 and meets[index - 1]:
        index -= 1
    if index == 0:
        return float(widths[0]), True
    x0, x1 = math.log(widths[index - 1]), math.log(widths[index])
    y0, y1 = math.log(values[index - 1]), math.log(values[index])
    fraction = (math.log(limit) - y0) / (y1 - y0)
    return float(math.exp(x0 + fraction * (x1 - x0))), False


def interpolate(widths, values, width):
    """Log-log interpolation of a figure at a width inside the grid."""
    widths = np.asarray(widths, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(widths)
    return float(np.exp(np.interp(math.log(width), np.log(widths[order]), np.log(values[order]))))


def input_figures(sample, pair):
    """Input-referred flicker of the four input devices, and the pair offset sigma."""
    factor = integration_factor(sample.coefficients.ef, *budget.BAND)
    gate = sample.current_noise / sample.gm ** 2
    return {
        "noise": math.sqrt(budget.NOISE_DEVICES * gate * factor),
        "offset": pair / math.sqrt(sample.geometry.area),
        "gm": sample.gm,
        "vsg_slow_cold": sample.vgs_slow_cold,
        "vsg_fast_hot": sample.vgs_fast_hot,
    }


def load_figures(sample, input_gm, pair):
    """Flicker and offset of the loads, referred to the input through gm_load / gm_input."""
    factor = integration_factor(sample.coefficients.ef, *budget.BAND)
    return {
        "noise": math.sqrt(budget.NOISE_DEVICES * sample.current_noise * factor) / input_gm,
        "offset": pair / math.sqrt(sample.geometry.area) * sample.gm / input_gm,
        "gm": sample.gm,
        "pole": sample.gm / (2 * math.pi * 2 * sample.cgg),
        "vgs_slow_cold": sample.vgs_slow_cold,
        "vgs_fast_hot": sample.vgs_fast_hot,
    }


def candidates(samples, figures, limits, length_range):
    """For every grid length, the smallest width that meets each limit and the rounded choice."""
    rows = []
    lengths = sorted({geometry.l for geometry in samples})
    for length in lengths:
        if not length_range[0] <= length <= length_range[1]:
            continue
        grid = sorted((geometry.w, figures(sample)) for geometry, sample in samples.items()
                      if geometry.l == length)
        if len(grid) < 2:
            continue
        widths = [width for width, _ in grid]
        row = {"length": length, "minimum": {}, "below_grid": {}}
        for name, limit in limits.items():
            width, below = minimum_width(widths, [values[name] for _, values in grid], limit)
            row["minimum"][name] = width
            row["below_grid"][name] = below
        needed = [width for width in row["minimum"].values()]
        if any(width is None for width in needed):
            row["width"] = None
            row["reason"] = "no width up to {:g} um meets {}".format(
                budget.MAX_WIDTH, ", ".join(name for name, width in row["minimum"].items() if width is None))
        else:
            width = round_width(max(needed))
            if width > budget.MAX_WIDTH:
                row["width"] = None
                row["reason"] = f"needs W = {width:g} um, wider than {budget.MAX_WIDTH:g} um"
            elif width < widths[0]:
                row["width"] = round_width(widths[0])
                row["reason"] = ""
            else:
                row["width"] = width
                row["reason"] = ""
        if row["width"] is not None:
            row["estimate"] = {name: interpolate(widths, [values[name] for _, values in grid], row["width"])
                               for name in grid[0][1]}
        rows.append(row)
    return rows


def _input_limits():
    return {
        "noise": budget.INPUT_NOISE,
        "offset": budget.INPUT_OFFSET,
        "vsg_slow_cold": budget.SUPPLY_LOW - budget.SATURATION_MARGIN - budget.VCM_HIGH,
    }


def _load_limits(input_vsg_fast_hot):
    return {
        "noise": budget.LOAD_NOISE,
        "offset": budget.LOAD_OFFSET,
        "vgs_slow_cold": budget.LOAD_VGS_CAP,
        "vgs_fast_hot": budget.VCM_LOW + input_vsg_fast_hot - budget.SATURATION_MARGIN,
    }


def rank(rows, key):
    """Rows that have a width, best (largest key) first."""
    return sorted((row for row in rows if row["width"] is not None), key=key, reverse=True)


def binding_limit(areas):
    """Name of the limit that asks for the largest area."""
    return max(areas, key=areas.get)


def _settle(rows, key, what, device, figures, limits, folder, jobs, cox, log):
    """Verify the best length at its own geometry, widening it or moving to the next length on a miss."""
    feasible = rank(rows, key)
    if not feasible:
        reasons = "; ".join(f"L = {row['length']:g} um: {row['reason']}" for row in rows)
        raise SizingError(f"no {what} geometry meets its budgets and caps ({reasons})")
    tries = 0
    for row in feasible:
        width = row["width"]
        row["misses"] = []
        while width <= budget.MAX_WIDTH and tries < VERIFY_TRIES:
            geometry = Geometry(width, row["length"], fingers(width))
            log(f"{what}: L = {geometry.l:g} um, W = {geometry.w:g} um; verifying at its own geometry")
            sample = _verify(device, geometry, folder, jobs, cox, log)
            result = figures(sample)
            tries += 1
            misses = [name for name, limit in limits.items() if result[name] > limit]
            if not misses:
                row["width"] = width
                return row, geometry, sample, result
            log(f"  W = {width:g} um misses {', '.join(misses)}")
            row["misses"].append((width, misses))
            width = max(width + budget.WIDTH_STEP, round_width(width * 1.02))
        if tries >= VERIFY_TRIES:
            break
        row["reason"] = f"missed its budgets when verified up to W = {budget.MAX_WIDTH:g} um"
        row["width"] = None
    raise SizingError(f"no {what} geometry passed verification within {VERIFY_TRIES} runs")


def _verify(device, geometry, folder, jobs, cox, log):
    results = simulate_all(device_runs(device, [geometry], "verify"), folder, jobs=jobs, strict=True, log=log)
    samples, _ = collect(results, cox)
    return samples[geometry]


def _area_record(row, geometry, sample, figures, limits):
    """Minimum areas of each limit, bracketed by the verification runs, and the chosen device."""
    areas = {}
    for name, width in row["minimum"].items():
        missed = [tried for tried, misses in row.get("misses", []) if name in misses]
        if missed:
            width = max(width, max(missed))
        areas[name] = min(width * row["length"], geometry.area)
    binding = binding_limit(areas)
    coefficients = sample.coefficients
    record = {
        "device": sample.coefficients.device,
        "length_um": geometry.l,
        "width_um": geometry.w,
        "area_um2": geometry.area,
        "fingers_simulated": geometry.nf,
        "min_area_noise_um2": round(areas["noise"], 1),
        "min_area_noise_below_grid": row["below_grid"]["noise"],
        "min_area_offset_um2": round(areas["offset"], 1),
        "min_area_um2": round(areas[binding], 1),
        "binding": binding,
        "widths_missed": [{"width_um": width, "misses": misses} for width, misses in row.get("misses", [])],
        "design_current_a": budget.DESIGN_CURRENT,
        "gm_s": sample.gm,
        "gds_s": sample.gds,
        "cgg_f": sample.cgg,
        "kf": coefficients.kf,
        "af": coefficients.af,
        "ef": coefficients.ef,
        "coefficient_geometry": geometry.label,
        "noise_uvrms": figures["noise"] * 1e6,
        "noise_budget_uvrms": limits["noise"] * 1e6,
        "offset_mv": figures["offset"] * 1e3,
        "offset_budget_mv": limits["offset"] * 1e3,
    }
    for name in areas:
        if name not in ("noise", "offset"):
            record[f"min_area_{name}_um2"] = round(areas[name], 1)
    return record


def size(folder, jobs=2, log=print):
    """Size the input pair and the mirror loads.

    Returns the record for sizing.json and the coefficients of every geometry simulated,
    grid and sized devices alike.
    """
    devices = kit.read_devices([budget.INPUT_DEVICE, budget.LOAD_DEVICE])
    check_mismatch(devices)
    cox_input = devices[budget.INPUT_DEVICE].cox
    cox_load = devices[budget.LOAD_DEVICE].cox
    geometries = grid_geometries()

    # simulate the grid of both devices
    log(f"sizing grid: {len(geometries)} geometries of each device, L {GRID_LENGTHS[0]:g} to {GRID_LENGTHS[-1]:g} um")
    runs = device_runs(budget.INPUT_DEVICE, geometries, "grid") + device_runs(budget.LOAD_DEVICE, geometries, "grid")
    results = simulate_all(runs, folder, jobs=jobs, strict=False, log=log)
    input_samples, input_rejected = collect(results[:3], cox_input)
    load_samples, load_rejected = collect(results[3:], cox_load)
    for device, rejected in ((budget.INPUT_DEVICE, input_rejected), (budget.LOAD_DEVICE, load_rejected)):
        for geometry, reason in rejected.items():
            log(f"  grid point left out: {reason}")

    # input pair: maximum gm at the binding area, which also lowers the loads' referred noise
    limits = _input_limits()
    input_pair = devices[budget.INPUT_DEVICE].sigma_vth_pair
    load_pair = devices[budget.LOAD_DEVICE].sigma_vth_pair
    figures = lambda sample: input_figures(sample, input_pair)
    input_rows = candidates(input_samples, figures, limits, budget.LENGTH_RANGE)
    chosen, input_geometry, input_sample, input_result = _settle(
        input_rows, lambda row: row["estimate"]["gm"], "input pair", budget.INPUT_DEVICE,
        figures, limits, folder, jobs, cox_input, log)

    # loads: smallest area that meets noise, offset and headroom, then the highest mirror pole
    input_gm = input_sample.gm
    load_limits = _load_limits(input_sample.vgs_fast_hot)
    figures = lambda sample: load_figures(sample, input_gm, load_pair)
    load_rows = candidates(load_samples, figures, load_limits, budget.LENGTH_RANGE)
    chosen_load, load_geometry, load_sample, load_result = _settle(
        load_rows, lambda row: row["estimate"]["pole"], "load", budget.LOAD_DEVICE,
        figures, load_limits, folder, jobs, cox_load, log)

    record = _record(input_rows, chosen, input_geometry, input_sample, input_result, limits,
                     load_rows, chosen_load, load_geometry, load_sample, load_result, load_limits,
                     input_rejected, load_rejected)
    coefficients = [sample.coefficients for sample in input_samples.values()]
    coefficients += [sample.coefficients for sample in load_samples.values()]
    return record, coefficients, (input_sample.coefficients, load_sample.coefficients)


def _why_input(rows, chosen):
    text = (f"L = {chosen['length']:g} um gives the highest gm at the binding area, which lowers the"
            " input-referred noise and offset of the loads; a longer input device has less gm at the same area")
    shorter = [f"L = {row['length']:g} um: {row['reason']}" for row in rows
               if row["length"] < chosen["length"] and row["width"] is None]
    return text + (f" ({'; '.join(shorter)})" if shorter else "")


def _why_load(rows, chosen):
    text = (f"L = {chosen['length']:g} um gives the highest mirror pole among the lengths that meet noise, offset"
            " and headroom at their smallest area")
    infeasible = [f"L = {row['length']:g} um: {row['reason']}" for row in rows if row["width"] is None]
    return text + (f" ({'; '.join(infeasible)})" if infeasible else "")


def _table_rows(rows):
    table = []
    for row in rows:
        entry = {"length_um": row["length"],
                 "min_width_um": {name: (None if width is None else round(width, 1))
                                  for name, width in row["minimum"].items()},
                 "width_um": row["width"], "reason": row["reason"]}
        if row["width"] is not None:
            entry["estimate"] = row["estimate"]
        table.append(entry)
    return table


def _record(input_rows, chosen, input_geometry, input_sample, input_result, limits,
            load_rows, chosen_load, load_geometry, load_sample, load_result, load_limits,
            input_rejected, load_rejected):
    input_record = _area_record(chosen, input_geometry, input_sample, input_result, limits)
    input_record.update({
        "why_length": _why_input(input_rows, chosen),
        "vsg_ss_m40c_v": input_sample.vgs_slow_cold,
        "vsg_ff_125c_v": input_sample.vgs_fast_hot,
        "vsg_ss_m40c_cap_v": limits["vsg_slow_cold"],
        "candidates": _table_rows(input_rows),
        "grid_left_out": [reason for reason in input_rejected.values()],
    })
    load_record = _area_record(chosen_load, load_geometry, load_sample, load_result, load_limits)
    pole = load_result["pole"]
    load_record.update({
        "why_length": _why_load(load_rows, chosen_load),
        "vgs_ss_m40c_v": load_sample.vgs_slow_cold,
        "vgs_ff_125c_v": load_sample.vgs_fast_hot,
        "vgs_ss_m40c_cap_v": load_limits["vgs_slow_cold"],
        "vgs_ff_125c_cap_v": load_limits["vgs_fast_hot"],
        "mirror_pole_hz": pole,
        "mirror_pole_target_hz": budget.MIRROR_POLE_RATIO * budget.GBW,
        "candidates": _table_rows(load_rows),
        "grid_left_out": [reason for reason in load_rejected.values()],
    })
    offset = math.hypot(input_result["offset"], load_result["offset"])
    input_vsd = budget.VCM_LOW + input_sample.vgs_fast_hot - load_sample.vgs_fast_hot
    unmet = []
    if pole < budget.MIRROR_POLE_RATIO * budget.GBW:
        unmet.append(f"mirror pole estimate {pole / 1e6:.2f} MHz is below {budget.MIRROR_POLE_RATIO:g} x GBW"
                     f" ({budget.MIRROR_POLE_RATIO * budget.GBW / 1e6:g} MHz)")
    if offset > budget.AMPLIFIER_OFFSET:
        unmet.append(f"amplifier offset sigma {offset * 1e3:.3f} mV exceeds {budget.AMPLIFIER_OFFSET * 1e3:g} mV")
    return {
        "generator": "python3 -m flicker all --out build/flicker",
        "source": "single-device ngspice runs of the kit's models (schematic level, no layout)",
        "corner": "tt",
        "temperature_c": budget.TEMPERATURE,
        "input": input_record,
        "load": load_record,
        "amplifier": {
            "offset_sigma_mv": offset * 1e3,
            "offset_budget_mv": budget.AMPLIFIER_OFFSET * 1e3,
            "flicker_uvrms": math.hypot(input_result["noise"], load_result["noise"]) * 1e6,
            "input_pair_vsd_ff_125c_vcm_0v4_v": input_vsd,
            "input_pair_vsd_min_v": budget.SATURATION_MARGIN,
            "first_stage_gain_db": 20 * math.log10(input_sample.gm / (input_sample.gds + load_sample.gds)),
        },
        "unmet": unmet,
    }
