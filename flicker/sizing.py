# Input pair and load sizing from the fitted coefficients

import math
from dataclasses import dataclass, field

import numpy as np

from . import budget, kit
from .coefficients import extract
from .errors import KitError, SizingError
from .extraction import simulate_all
from .ngspice import Geometry, Run
from .spectrum import integration_factor

BOLTZMANN = 1.380649e-23
GRID_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
GRID_ASPECTS = (2.5, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
SIZING_CURRENTS = (10e-6, 14e-6, 20e-6, 28e-6, 40e-6)
DESIGN_INDEX = SIZING_CURRENTS.index(budget.DESIGN_CURRENT)
FINGER_WIDTH = 50.0
VERIFY_TRIES = 6
SOURCE_TOLERANCE = 0.005


@dataclass
class Sample:
    """One geometry: fitted coefficients at tt, 125 C, and operating points there and at the crossings.

    typical is the design current at tt, 125 C; slow and fast are the crossing currents at ss, -40 C and
    ff, 125 C; fast_design is the design current at ff, 125 C (input device only). source holds the
    source-to-bulk voltage that each of the three runs was made at.
    """
    geometry: Geometry
    coefficients: object
    typical: object
    slow: object
    fast: object
    fast_design: object
    current_noise: float
    source: dict = field(default_factory=lambda: {"typical": 0.0, "slow": 0.0, "fast": 0.0})

    @property
    def gm(self):
        return abs(self.typical.gm)

    @property
    def gds(self):
        return abs(self.typical.gds)

    @property
    def cgg(self):
        return abs(self.typical.cgg)

    def vgs(self, corner, source):
        """|Vgs| at a corner moved to another source-to-bulk voltage, to first order through gmbs/gm."""
        point = getattr(self, corner)
        return abs(point.vgs) + abs(point.gmbs / point.gm) * (source - self.source[corner])


@dataclass
class Degeneration:
    """Source resistors of the loads: drawn size, value at tt, 27 C, and the source voltage at each corner."""
    width: float
    length: float
    resistance: float
    source: dict
    bound: str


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


def corner_current(corner):
    """First-stage device current at a crossing, as the bias cell delivers it."""
    return budget.DESIGN_CURRENT * budget.CORNER_CURRENT[corner]


def load_current(corner):
    """Current of A1's loads at a crossing, with their share of the trim pair."""
    return corner_current(corner) * (1 + budget.TRIM_SHARE)


def intrinsic_gain_min():
    """gm/gds that the input device needs at ff, 125 C for the loaded open-loop gain."""
    first_stage = 10 ** ((budget.OPEN_LOOP_GAIN_DB - budget.SECOND_STAGE_GAIN_DB) / 20)
    return first_stage * (1 + budget.LOAD_OUTPUT_SHARE)


def input_runs(geometries, tag):
    """The tt noise run at 125 C and the crossing runs, each with the well at its own supply."""
    return [
        Run(budget.INPUT_DEVICE, "saturation", budget.TEMPERATURE, budget.OPERATING_VDS, geometries,
            currents=list(SIZING_CURRENTS), bulk_to_gate=budget.SUPPLY_TYPICAL - budget.VCM_TYPICAL,
            name=f"{tag}_{budget.INPUT_DEVICE}_tt_125C"),
        Run(budget.INPUT_DEVICE, "saturation", -40.0, budget.OPERATING_VDS, geometries,
            currents=[corner_current("ss")], corner="ss", noise=False,
            bulk_to_gate=budget.SUPPLY_LOW - budget.VCM_HIGH, name=f"{tag}_{budget.INPUT_DEVICE}_ss_m40C"),
        Run(budget.INPUT_DEVICE, "saturation", 125.0, budget.OPERATING_VDS, geometries,
            currents=[budget.DESIGN_CURRENT, corner_current("ff")], corner="ff", noise=False,
            bulk_to_gate=budget.SUPPLY_HIGH - budget.VCM_LOW, name=f"{tag}_{budget.INPUT_DEVICE}_ff_125C"),
    ]


def load_runs(geometries, tag, source=None):
    """The same three runs of the load at its drain-source voltage, its source lifted above the bulk by the resistor."""
    source = source or {"typical": 0.0, "slow": 0.0, "fast": 0.0}
    return [
        Run(budget.LOAD_DEVICE, "saturation", budget.TEMPERATURE, budget.LOAD_VDS["tt"], geometries,
            currents=list(SIZING_CURRENTS), source_to_bulk=source["typical"],
            name=f"{tag}_{budget.LOAD_DEVICE}_tt_125C"),
        Run(budget.LOAD_DEVICE, "saturation", -40.0, budget.LOAD_VDS["ss"], geometries,
            currents=[load_current("ss")], corner="ss", noise=False, source_to_bulk=source["slow"],
            name=f"{tag}_{budget.LOAD_DEVICE}_ss_m40C"),
        Run(budget.LOAD_DEVICE, "saturation", 125.0, budget.LOAD_VDS["ff"], geometries,
            currents=[load_current("ff")], corner="ff", noise=False, source_to_bulk=source["fast"],
            name=f"{tag}_{budget.LOAD_DEVICE}_ff_125C"),
    ]


def collect(results, cox, source=None):
    """Samples of every geometry that all three runs of a device accepted, and the rejections."""
    typical, slow, fast = results
    samples, rejected = {}, {}
    for k, geometry in enumerate(typical.run.geometries):
        reasons = [result.rejected[k] for result in results if k in result.rejected]
        if reasons:
            rejected[geometry] = reasons[0]
            continue
        coefficients = extract(typical, k, cox)

        # predict the 1 Hz density at the design current from the fitted line
        density = coefficients.current_density(budget.DESIGN_CURRENT, cox)
        design = fast.points[(k, 0)] if len(fast.run.bias_points) > 1 else None
        crossing = fast.points[(k, len(fast.run.bias_points) - 1)]
        samples[geometry] = Sample(geometry, coefficients, typical.points[(k, DESIGN_INDEX)], slow.points[(k, 0)],
                                   crossing, design, density,
                                   dict(source or {"typical": 0.0, "slow": 0.0, "fast": 0.0}))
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
    """Input-referred flicker of the four input devices, the pair offset sigma, headroom and gain."""
    factor = integration_factor(sample.coefficients.ef, *budget.BAND)
    gate = sample.current_noise / sample.gm ** 2
    return {
        "noise": math.sqrt(budget.NOISE_DEVICES * gate * factor),
        "offset": pair / math.sqrt(sample.geometry.area),
        "gm": sample.gm,
        "vsg_slow_cold": abs(sample.slow.vgs),
        "inverse_gain": abs(sample.fast_design.gds / sample.fast_design.gm),
    }


def _other_capacitance(sample, input_sample):
    """Capacitance at the diode node besides the loads' gate-source capacitance.

    The diode side's gate-drain current comes back to the node through its cascode, so only the output
    side's Cgd counts, with both gate-bulk capacitances, the input device's drain and the wiring.
    """
    point = sample.typical
    return abs(point.cgd) + 2 * abs(point.cgb) + abs(input_sample.typical.capbd) \
        + abs(input_sample.typical.cgd) + budget.DIODE_NODE_WIRING


def mirror_pole(sample, input_sample, resistance):
    """Mirror pole with source resistors of a resistance at tt, 125 C.

    The loads' gate-source capacitance keeps the pole at gm/(2 Cgs), while every other capacitance at the
    diode node sees the degenerated diode's impedance (1 + (gm + gmbs) R)/gm.
    """
    gm = sample.gm
    loop = 1 + (gm + abs(sample.typical.gmbs)) * resistance
    return gm / (2 * math.pi * (2 * abs(sample.typical.cgs) + loop * _other_capacitance(sample, input_sample)))


def degeneration(sample, input_sample, resistor):
    """The largest source resistors that the headroom at ff, 125 C allows, sized for matching.

    The pair's drain on the diode side sits at the source drop plus the load's own Vgs, which holds the
    cascode's Vds as well, because the mirror's gate is taken from the cascode's drain. On the output side
    the load and its cascode must fit below the second stage's Vgs, both at ff, 125 C. Returns None when
    no resistor of the minimum length fits.
    """
    slope = abs(sample.fast.gmbs / sample.fast.gm)
    base = abs(sample.fast.vgs) - slope * sample.source["fast"]
    limits = {
        "diode": (budget.VCM_LOW + abs(input_sample.fast.vgs) - budget.SATURATION_MARGIN - base) / (1 + slope),
        "output": budget.FIRST_STAGE_OUTPUT_FF - budget.CASCODE_VDS - budget.LOAD_VDS["ff"],
    }
    current = load_current("ff")
    loop_gm = sample.gm + abs(sample.typical.gmbs)
    fitted = None
    for width in budget.RESISTOR_WIDTHS:

        # longest length on the step that keeps both headroom limits; a width too narrow for the minimum
        # length gives way to the next
        lengths = {name: resistor.length_for(drop / current, width, budget.RESISTOR_CORNER["ff"], 125.0)
                   for name, drop in limits.items()}
        bound = min(lengths, key=lengths.get)
        length = budget.RESISTOR_LENGTH_STEP * math.floor(lengths[bound] / budget.RESISTOR_LENGTH_STEP + 1e-9)
        if length < budget.RESISTOR_MIN_LENGTH:
            continue
        hot = resistor.resistance(width, length, "nom", budget.TEMPERATURE)
        fitted = (width, length, hot, bound)
        referral = loop_gm / (1 + loop_gm * hot) / input_sample.gm
        share = resistor.sigma_pair / math.sqrt(width * length) * budget.DESIGN_CURRENT * hot * referral
        if share <= budget.RESISTOR_OFFSET:
            break
    if fitted is None:
        return None
    width, length, hot, bound = fitted
    source = {
        "typical": budget.DESIGN_CURRENT * hot,
        "slow": load_current("ss") * resistor.resistance(width, length, budget.RESISTOR_CORNER["ss"], -40.0),
        "fast": current * resistor.resistance(width, length, budget.RESISTOR_CORNER["ff"], 125.0),
    }
    return Degeneration(width, length, resistor.resistance(width, length), source, bound)


def load_terms(sample, input_sample, pair, resistor):
    """Flicker, thermal noise and offset of the loads and their resistors, referred to the input, with headroom.

    A threshold step of the load moves its drain current by gm/(1 + (gm + gmbs) R) and a step of the
    resistor's drop by (gm + gmbs)/(1 + (gm + gmbs) R). Both are referred to the input through gm_input.
    """
    chosen = degeneration(sample, input_sample, resistor)
    hot = resistor.resistance(chosen.width, chosen.length, "nom", budget.TEMPERATURE) if chosen else 0.0
    source = chosen.source if chosen else {"typical": 0.0, "slow": 0.0, "fast": 0.0}
    gm = sample.gm
    loop_gm = gm + abs(sample.typical.gmbs)
    loop = 1 + loop_gm * hot
    input_gm = input_sample.gm

    # noise of four loads and four resistors
    factor = integration_factor(sample.coefficients.ef, *budget.BAND)
    flicker = math.sqrt(budget.NOISE_DEVICES * sample.current_noise * factor) / loop / input_gm
    kelvin = budget.TEMPERATURE + 273.15
    width = budget.BAND[1] - budget.BAND[0]
    thermal = math.sqrt(budget.NOISE_DEVICES * 4 * BOLTZMANN * kelvin * hot * width) * loop_gm / loop / input_gm

    # offset of the load pair and the resistor pair
    device = pair / math.sqrt(sample.geometry.area) * gm / loop / input_gm
    area = chosen.width * chosen.length if chosen else 1.0
    mismatch = resistor.sigma_pair / math.sqrt(area) * budget.DESIGN_CURRENT * hot * loop_gm / loop / input_gm

    return {
        "noise": math.hypot(flicker, thermal),
        "offset": math.hypot(device, mismatch),
        "gm": gm,
        "pole": mirror_pole(sample, input_sample, hot),
        "vdsat_fast_hot": abs(sample.fast.vdsat),
        "vgs_slow_cold": sample.vgs("slow", source["slow"]),
        "pair_drain_fast_hot": source["fast"] + sample.vgs("fast", source["fast"]),
        "output_stack_fast_hot": source["fast"] + budget.LOAD_VDS["ff"] + budget.CASCODE_VDS,
        "flicker": flicker,
        "thermal": thermal,
        "device_offset": device,
        "resistor_offset": mismatch,
        "degeneration": chosen,
    }


LOAD_FIGURES = ("noise", "offset", "gm", "pole", "vdsat_fast_hot", "vgs_slow_cold", "pair_drain_fast_hot",
                "output_stack_fast_hot")


def load_figures(sample, input_sample, pair, resistor):
    """The load figures that the width search reads, each positive so that it interpolates on a log scale."""
    terms = load_terms(sample, input_sample, pair, resistor)
    return {name: terms[name] for name in LOAD_FIGURES}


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
        "inverse_gain": 1 / intrinsic_gain_min(),
    }


def _load_limits(input_sample):
    return {
        "noise": budget.LOAD_NOISE,
        "offset": budget.LOAD_OFFSET,
        "vgs_slow_cold": budget.LOAD_VGS_CAP,
        "vdsat_fast_hot": budget.LOAD_VDS["ff"] - budget.LOAD_VDS_MARGIN,
        "pair_drain_fast_hot": budget.VCM_LOW + abs(input_sample.fast.vgs) - budget.SATURATION_MARGIN,
        "output_stack_fast_hot": budget.FIRST_STAGE_OUTPUT_FF,
    }


def rank(rows, key):
    """Rows that have a width, best (largest key) first."""
    return sorted((row for row in rows if row["width"] is not None), key=key, reverse=True)


def binding_limit(areas):
    """Name of the limit that asks for the largest area."""
    return max(areas, key=areas.get)


def _load_key(row):
    """The smallest area among lengths whose mirror pole reaches the target, or else the highest pole."""
    wanted = budget.MIRROR_POLE_RATIO * budget.GBW
    return min(row["estimate"]["pole"], wanted), -row["length"] * row["width"]


def _settle(rows, key, what, verify, figures, limits, log):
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
            sample, runs = verify(geometry)
            tries += runs
            result = figures(sample)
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


def _verify_input(geometry, folder, jobs, cox, log):
    results = simulate_all(input_runs([geometry], "verify"), folder, jobs=jobs, strict=True, log=log)
    samples, _ = collect(results, cox)
    return samples[geometry], 1


def _same_source(first, second):
    if first is None or second is None:
        return first is second
    return abs(first["fast"] - second["fast"]) <= SOURCE_TOLERANCE


def _verify_load(geometry, nearest, input_sample, resistor, folder, jobs, cox, log):
    """Simulate the load at the source drop of its resistor, again if the drop moves with the exact Vgs."""
    chosen = degeneration(nearest, input_sample, resistor)
    source = chosen.source if chosen else None
    for attempt in range(2):
        tag = "verify" if attempt == 0 else "verify_again"
        results = simulate_all(load_runs([geometry], tag, source), folder, jobs=jobs, strict=True, log=log)
        samples, _ = collect(results, cox, source)
        sample = samples[geometry]
        moved = degeneration(sample, input_sample, resistor)
        new = moved.source if moved else None
        if _same_source(source, new):
            break
        log(f"  source drop at ff moves from {source['fast'] if source else 0:.3f} V"
            f" to {new['fast'] if new else 0:.3f} V; simulating again")
        source = new
    return sample, attempt + 1


def _nearest(samples, geometry):
    """The grid sample of the same length whose width is closest to a geometry's."""
    same = [item for item in samples if item.l == geometry.l]
    return samples[min(same, key=lambda item: abs(math.log(item.w / geometry.w)))]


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
        "fingers": geometry.nf,
        "fingers_simulated": geometry.nf,
        "junctions_um": {name: round(value, 4) for name, value in geometry.junctions().items()},
        "min_area_noise_um2": round(areas["noise"], 1),
        "min_area_noise_below_grid": row["below_grid"]["noise"],
        "min_area_offset_um2": round(areas["offset"], 1),
        "min_area_um2": round(areas[binding], 1),
        "binding": binding,
        "widths_missed": [{"width_um": width, "misses": misses} for width, misses in row.get("misses", [])],
        "design_current_a": budget.DESIGN_CURRENT,
        "gm_s": sample.gm,
        "gds_s": sample.gds,
        "gmbs_s": abs(sample.typical.gmbs),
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
    """Size the input pair, the mirror loads and their source resistors.

    Returns the record for sizing.json and the coefficients of every geometry simulated,
    grid and sized devices alike.
    """
    devices = kit.read_devices([budget.INPUT_DEVICE, budget.LOAD_DEVICE])
    check_mismatch(devices)
    resistor = kit.read_resistor(budget.RESISTOR)
    cox_input = devices[budget.INPUT_DEVICE].cox
    cox_load = devices[budget.LOAD_DEVICE].cox
    geometries = grid_geometries()

    # simulate the grid of both devices
    log(f"sizing grid: {len(geometries)} geometries of each device, L {GRID_LENGTHS[0]:g} to {GRID_LENGTHS[-1]:g} um")
    runs = input_runs(geometries, "grid") + load_runs(geometries, "grid")
    results = simulate_all(runs, folder, jobs=jobs, strict=False, log=log)
    input_samples, input_rejected = collect(results[:3], cox_input)
    load_samples, load_rejected = collect(results[3:], cox_load)
    for rejected in (input_rejected, load_rejected):
        for reason in rejected.values():
            log(f"  grid point left out: {reason}")

    # input pair: maximum gm at the binding area among the lengths with the gain, which also lowers the loads' share
    limits = _input_limits()
    input_pair = devices[budget.INPUT_DEVICE].sigma_vth_pair
    load_pair = devices[budget.LOAD_DEVICE].sigma_vth_pair
    figures = lambda sample: input_figures(sample, input_pair)
    input_rows = candidates(input_samples, figures, limits, budget.LENGTH_RANGE)
    verify = lambda geometry: _verify_input(geometry, folder, jobs, cox_input, log)
    chosen, input_geometry, input_sample, input_result = _settle(
        input_rows, lambda row: row["estimate"]["gm"], "input pair", verify, figures, limits, log)

    # loads: smallest area that meets noise, offset and headroom with the largest resistor that keeps the pole
    load_limits = _load_limits(input_sample)
    figures = lambda sample: load_figures(sample, input_sample, load_pair, resistor)
    load_rows = candidates(load_samples, figures, load_limits, budget.LENGTH_RANGE)
    verify = lambda geometry: _verify_load(geometry, _nearest(load_samples, geometry), input_sample, resistor,
                                           folder, jobs, cox_load, log)
    chosen_load, load_geometry, load_sample, load_result = _settle(
        load_rows, _load_key, "load", verify, figures, load_limits, log)

    terms = load_terms(load_sample, input_sample, load_pair, resistor)
    record = _record(input_rows, chosen, input_geometry, input_sample, input_result, limits,
                     load_rows, chosen_load, load_geometry, load_sample, load_result, load_limits, terms, resistor,
                     input_rejected, load_rejected)
    coefficients = [sample.coefficients for sample in input_samples.values()]
    coefficients += [sample.coefficients for sample in load_samples.values()]
    return record, coefficients, (input_sample.coefficients, load_sample.coefficients)


def _why_input(rows, chosen):
    text = (f"L = {chosen['length']:g} um is the shortest length whose gm/gds reaches {intrinsic_gain_min():.0f}"
            " at ff, 125 C, and gives the highest gm at the binding area, which lowers the input-referred noise and"
            " offset of the loads")
    shorter = [f"L = {row['length']:g} um: {row['reason']}" for row in rows
               if row["length"] < chosen["length"] and row["width"] is None]
    return text + (f" ({'; '.join(shorter)})" if shorter else "")


def _why_load(rows, chosen):
    if chosen["estimate"]["pole"] >= budget.MIRROR_POLE_RATIO * budget.GBW * (1 - 1e-6):
        text = (f"L = {chosen['length']:g} um needs the smallest area among the lengths whose mirror pole reaches"
                f" {budget.MIRROR_POLE_RATIO:g} x GBW while they meet noise, offset and headroom")
    else:
        text = (f"L = {chosen['length']:g} um gives the highest mirror pole among the lengths that meet noise,"
                " offset and headroom at their smallest area")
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
            load_rows, chosen_load, load_geometry, load_sample, load_result, load_limits, terms, resistor,
            input_rejected, load_rejected):
    gain = 1 / input_result["inverse_gain"]
    input_record = _area_record(chosen, input_geometry, input_sample, input_result, limits)
    input_record.update({
        "bulk": budget.INPUT_BULK,
        "why_length": _why_input(input_rows, chosen),
        "vsg_ss_m40c_v": abs(input_sample.slow.vgs),
        "vsg_ff_125c_v": abs(input_sample.fast.vgs),
        "vsg_ss_m40c_cap_v": limits["vsg_slow_cold"],
        "current_ss_m40c_a": corner_current("ss"),
        "current_ff_125c_a": corner_current("ff"),
        "intrinsic_gain_ff_125c": gain,
        "intrinsic_gain_min": intrinsic_gain_min(),
        "drain_capacitance_f": abs(input_sample.typical.capbd) + abs(input_sample.typical.cgd),
        "candidates": _table_rows(input_rows),
        "grid_left_out": list(input_rejected.values()),
    })
    load_record = _area_record(chosen_load, load_geometry, load_sample, load_result, load_limits)
    pole = load_result["pole"]
    chosen_resistor = terms["degeneration"]
    load_record.update({
        "bulk": budget.LOAD_BULK,
        "why_length": _why_load(load_rows, chosen_load),
        "vgs_ss_m40c_v": load_result["vgs_slow_cold"],
        "vgs_ff_125c_v": load_sample.vgs("fast", chosen_resistor.source["fast"] if chosen_resistor else 0.0),
        "vdsat_ff_125c_v": abs(load_sample.fast.vdsat),
        "vgs_ss_m40c_cap_v": load_limits["vgs_slow_cold"],
        "current_ss_m40c_a": load_current("ss"),
        "current_ff_125c_a": load_current("ff"),
        "pair_drain_ff_125c_v": load_result["pair_drain_fast_hot"],
        "pair_drain_ff_125c_cap_v": load_limits["pair_drain_fast_hot"],
        "output_stack_ff_125c_v": load_result["output_stack_fast_hot"],
        "output_stack_ff_125c_cap_v": load_limits["output_stack_fast_hot"],
        "flicker_uvrms": terms["flicker"] * 1e6,
        "device_offset_mv": terms["device_offset"] * 1e3,
        "cgs_f": abs(load_sample.typical.cgs),
        "cgd_f": abs(load_sample.typical.cgd),
        "cgb_f": abs(load_sample.typical.cgb),
        "mirror_pole_hz": pole,
        "mirror_pole_target_hz": budget.MIRROR_POLE_RATIO * budget.GBW,
        "candidates": _table_rows(load_rows),
        "grid_left_out": list(load_rejected.values()),
    })
    if chosen_resistor:
        degeneration_record = {
            "device": budget.RESISTOR,
            "width_um": chosen_resistor.width,
            "length_um": chosen_resistor.length,
            "area_um2": chosen_resistor.width * chosen_resistor.length,
            "resistance_ohm": chosen_resistor.resistance,
            "resistance_tt_125c_ohm": resistor.resistance(chosen_resistor.width, chosen_resistor.length, "nom",
                                                          budget.TEMPERATURE),
            "source_tt_125c_v": chosen_resistor.source["typical"],
            "source_ss_m40c_v": chosen_resistor.source["slow"],
            "source_ff_125c_v": chosen_resistor.source["fast"],
            "bound": chosen_resistor.bound,
            "thermal_uvrms": terms["thermal"] * 1e6,
            "offset_mv": terms["resistor_offset"] * 1e3,
            "offset_share_mv": budget.RESISTOR_OFFSET * 1e3,
            "mismatch_pct_um": resistor.mismatch * 100,
        }
    else:
        degeneration_record = None
    offset = math.hypot(input_result["offset"], load_result["offset"])
    input_vsd = budget.VCM_LOW + abs(input_sample.fast.vgs) - load_result["pair_drain_fast_hot"]
    first_stage = 20 * math.log10(gain / (1 + budget.LOAD_OUTPUT_SHARE))
    unmet = []
    if pole < budget.MIRROR_POLE_RATIO * budget.GBW:
        unmet.append(f"mirror pole estimate {pole / 1e6:.2f} MHz is below {budget.MIRROR_POLE_RATIO:g} x GBW"
                     f" ({budget.MIRROR_POLE_RATIO * budget.GBW / 1e6:g} MHz)")
    if offset > budget.AMPLIFIER_OFFSET:
        unmet.append(f"amplifier offset sigma {offset * 1e3:.3f} mV exceeds {budget.AMPLIFIER_OFFSET * 1e3:g} mV")
    if degeneration_record is None:
        unmet.append("the headroom at ff, 125 C leaves no room for source resistors under the loads")
    for name, second in (("A1", budget.SECOND_STAGE_GAIN_DB), ("A2", budget.SECOND_STAGE_GAIN_A2_DB)):
        if first_stage + second < budget.OPEN_LOOP_GAIN_DB:
            unmet.append(f"{name}'s loaded open-loop gain estimate {first_stage + second:.1f} dB is below"
                         f" {budget.OPEN_LOOP_GAIN_DB:g} dB at ff, 125 C, because its second stage gives"
                         f" {second:g} dB on its load")
    return {
        "generator": "python3 -m flicker all --out build/flicker",
        "source": "single-device ngspice runs of the kit's models (schematic level, no layout)",
        "corner": "tt",
        "temperature_c": budget.TEMPERATURE,
        "input": input_record,
        "load": load_record,
        "degeneration": degeneration_record,
        "amplifier": {
            "offset_sigma_mv": offset * 1e3,
            "offset_budget_mv": budget.AMPLIFIER_OFFSET * 1e3,
            "flicker_uvrms": math.hypot(input_result["noise"], load_result["noise"]) * 1e6,
            "input_pair_vsd_ff_125c_vcm_0v4_v": input_vsd,
            "input_pair_vsd_min_v": budget.SATURATION_MARGIN,
            "first_stage_gain_db": first_stage,
            "second_stage_gain_db": budget.SECOND_STAGE_GAIN_DB,
            "second_stage_gain_a2_db": budget.SECOND_STAGE_GAIN_A2_DB,
            "open_loop_gain_db": first_stage + budget.SECOND_STAGE_GAIN_DB,
            "open_loop_gain_a2_db": first_stage + budget.SECOND_STAGE_GAIN_A2_DB,
            "open_loop_gain_target_db": budget.OPEN_LOOP_GAIN_DB,
        },
        "unmet": unmet,
    }
