# Model parameters from the block benches

import math
import re
from pathlib import Path

import numpy as np

from flicker.errors import SpectrumError
from flicker.spectrum import fit_spectrum

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector"
                   r"|failed!?\s*$|not available|singular matrix", re.I)
# ngspice's own notes on the way to an operating point ("Warning: Dynamic gmin stepping failed")
# are not errors: a point that is not found aborts the run, which the patterns above catch.
ADVISORY = re.compile(r"^\s*(warning|note)\b", re.I)
END = re.compile(r"^deck (\w+) done at (\S+)\s*$", re.M)

BITS = 6
MIDSCALE = 32
REFERENCE_V = 0.9
NOISE_BAND = (0.1, 1000.0)
NOISE_WHITE_START = 1e4
NOISE_EXPONENTS = np.arange(0.5, 2.0005, 0.0005)
NOISE_SEARCH_STEPS = 200


class ModelError(Exception):
    """A block bench gave no trustworthy figure, or the figures do not make a model."""


def end_marker(deck, corner):
    """The line that closes every block deck, so that a stale or cut log is caught."""
    return f"echo deck {deck} done at {corner}"


def figures(text, deck, corner, wanted=()):
    """The 'name = number' lines of one ngspice log, checked for errors and for its end marker."""
    if not text.strip():
        raise ModelError(f"{deck}: ngspice printed nothing")
    for line in text.splitlines():
        if ERROR.search(line) and not ADVISORY.match(line):
            raise ModelError(f"{deck}: ngspice: {line.strip()}")
    ends = END.findall(text)
    if not ends:
        raise ModelError(f"{deck}: the log has no end marker, so the run was cut short")
    if ends[-1] != (deck, corner):
        raise ModelError(f"{deck}: the log ends as deck {ends[-1][0]} at {ends[-1][1]}, not {deck} at {corner}")

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{deck}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{deck}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"{deck}: no value for {', '.join(missing)}")
    return found


def table(path, columns=2):
    """Columns of a wrdata file (x, y pairs), as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ModelError(f"{path.name}, line {number}: not a row of numbers") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path.name}, line {number}: expected {columns} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path.name} holds fewer than two rows")
    return [np.array(column) for column in zip(*rows)]


def networks(found):
    """Resistors and Cf of both networks, and the ratios that they set."""
    for name in ("r2a", "rg", "r2b", "r3a", "r4a", "r3b", "r4b"):
        if found[name] <= 0:
            raise ModelError(f"networks: {name} is {found[name]:g} ohm")
    values = {name: found[name] for name in ("rg", "r3a", "r4a", "r3b", "r4b")}
    values["r2"] = 0.5 * (found["r2a"] + found["r2b"])
    values["cf"] = max(found["cf"], 0.0)
    values["gain_ratio"] = 1 + (found["r2a"] + found["r2b"]) / found["rg"]
    values["ratio_a"] = found["r4a"] / found["r3a"]
    values["ratio_b"] = found["r4b"] / found["r3b"]
    return values


def loads(network, vcm):
    """Resistive loads that A1 and A2 see for a differential signal.

    A1 drives R2 and half of Rg to the virtual midpoint, and R3b and R4b to REF. A2 drives the
    same R2 path, and R3a into A3's virtual ground, which moves against OUT2 by R4b/(R3b + R4b),
    so R3a looks like R3a (1 + kb)/(1 + 2 kb) returned to vcm + (REF - vcm)/(1 + 2 kb).
    """
    ratio_b = network["ratio_b"]
    return {
        "load_mid": network["r2"] + 0.5 * network["rg"],
        "load_ref": network["r3b"] + network["r4b"],
        "load_neg": network["r3a"] * (1 + ratio_b) / (1 + 2 * ratio_b),
        "load_level": vcm + (REFERENCE_V - vcm) / (1 + 2 * ratio_b),
    }


def input_error(swings, errors, feedback=0.0):
    """Cubic e0 + e1 s + e2 s^2 + e3 s^3 of an amplifier's input error against its output swing.

    feedback is the share of the output that the amplifier's bench feeds back to its inputs. A
    slope below -feedback would make that loop positive. A3 read on its network can show a small
    negative slope, because the network moves its input common mode with the output.
    """
    swings = np.asarray(swings, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if swings.shape != errors.shape or len(swings) < 5:
        raise ModelError("an input-error fit needs at least five output levels")
    if np.any(np.diff(np.sort(swings)) <= 0):
        raise ModelError("two output levels coincide, so the amplifier did not follow its servo")
    coefficients = np.polyfit(swings, errors, 3)[::-1]
    if coefficients[1] <= -feedback:
        raise ModelError(f"the input error falls with the output (slope {coefficients[1]:.3g}) "
                         f"faster than the feedback of {feedback:.3g} returns it, so the loop is not negative")
    return [float(value) for value in coefficients]


def common_mode(coefficients, error_shift, cm_shift):
    """Input-referred common-mode coefficient rho, with e = E(s) - rho (vc - vq).

    The servo moves the output with the input, so the measured shift of the input error holds
    E(cm_shift) - E(0) as well, and that part is taken off.
    """
    if cm_shift == 0:
        raise ModelError("the common-mode step is zero")
    output_part = sum(value * cm_shift ** order for order, value in enumerate(coefficients) if order)
    return (output_part - error_shift) / cm_shift


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def trim(errors):
    """Per-bit weights and the compression of the trim, fitted to A1's input error at all 64 codes.

    The correction is t + t2 t^2 + t3 t^3 with t = sum of w_i (bit_i - bit_i at code 32): the ladder
    is linear in the bits, and the auxiliary pair compresses its output.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (2 ** BITS,):
        raise ModelError(f"the trim fit needs {2 ** BITS} codes, not {errors.size}")
    bits = np.array([code_bits(code) for code in range(2 ** BITS)], dtype=float)
    bits -= np.array(code_bits(MIDSCALE), dtype=float)
    shift = errors - errors[MIDSCALE]

    # fit the bits alone, then the compression on the linear sum, until the weights settle
    weights = np.linalg.lstsq(np.column_stack([np.ones(len(bits)), bits]), shift, rcond=None)[0][1:]
    for _ in range(20):
        linear = bits @ weights
        design = np.column_stack([bits, linear ** 2, linear ** 3])
        solution = np.linalg.lstsq(design, shift, rcond=None)[0]
        settled = np.allclose(solution[:BITS], weights, rtol=1e-9, atol=0)
        weights = solution[:BITS]
        if settled:
            break
    linear = bits @ weights
    fitted = linear + solution[BITS] * linear ** 2 + solution[BITS + 1] * linear ** 3
    step = abs(weights[0])
    if step == 0:
        raise ModelError("the least significant trim bit moves nothing")
    return {
        **{f"w{bit}": float(weights[bit]) for bit in range(BITS)},
        "t2": float(solution[BITS]),
        "t3": float(solution[BITS + 1]),
        "trim_fit_lsb": float(np.max(np.abs(fitted - shift)) / step),
        "trim_lsb_uv": float(step * 1e6),
        "trim_range_uv": float((shift.max() - shift.min()) * 1e6),
    }


def band_fit(frequency, density, floor, band=NOISE_BAND):
    """1 Hz value and exponent of floor + s1/f^ef with the smallest worst relative error over the band.

    One power law does not follow the stage's spectrum from 0.1 Hz to 1 kHz exactly, so the fit
    spreads its error evenly over the band instead of matching one decade. For each exponent the
    relative error is linear in s1, so its worst case is convex in s1 and a ternary search finds
    the best s1. Returns s1, ef and the worst relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9) or np.count_nonzero(inside) < 8:
        raise ModelError(f"noise: the spectrum does not cover {band[0]:g} to {band[1]:g} Hz with 8 points or more")
    frequency, density = frequency[inside], density[inside]
    if np.any(density <= floor):
        raise ModelError("noise: the density falls to the white floor inside the band, so no flicker part is left")

    # relative error of every exponent (rows) at every frequency (columns), for any s1
    shape = 1.0 / np.power(frequency[None, :], NOISE_EXPONENTS[:, None]) / density[None, :]
    offset = floor / density[None, :] - 1.0

    def worst(s1):
        return np.max(np.abs(offset + s1[:, None] * shape), axis=1)

    # bracket s1 between zero and the value that meets the highest point, then narrow it
    low = np.zeros(len(NOISE_EXPONENTS))
    high = np.max(-offset / shape, axis=1) * 2.0
    for _ in range(NOISE_SEARCH_STEPS):
        left = low + (high - low) / 3.0
        right = high - (high - low) / 3.0
        lower = worst(left) < worst(right)
        high = np.where(lower, right, high)
        low = np.where(lower, low, left)
    s1 = 0.5 * (low + high)
    errors = worst(s1)
    best = int(np.argmin(errors))
    if best in (0, len(NOISE_EXPONENTS) - 1):
        raise ModelError(f"noise: the best exponent lies at the end of the search ({NOISE_EXPONENTS[best]:.3g})")
    return float(s1[best]), float(NOISE_EXPONENTS[best]), float(errors[best])


def noise(frequency, stage_density, a3_density, gain_ratio, ratio_dm):
    """White floor, 1 Hz flicker value and exponent of the input-referred noise (V^2/Hz).

    The input stage is read at its input; A3's stage is read at OUT and referred back through the
    whole gain. The floor comes from the spectrum above NOISE_WHITE_START, the flicker part from
    the whole band.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(stage_density, dtype=float) + np.asarray(a3_density, dtype=float) / (gain_ratio * ratio_dm) ** 2
    try:
        floor = fit_spectrum(frequency, total, band=(1.0, 100.0), white_start=NOISE_WHITE_START).floor
    except SpectrumError as error:
        raise ModelError(f"noise: {error}") from None
    s1, exponent, worst = band_fit(frequency, total, floor)
    return {"sw": floor, "s1": s1, "ef": exponent, "band_error": worst}


def differential_ratio(network):
    """Gain of the difference stage for a differential input, from both halves' ratios."""
    ratio_a = network["ratio_a"]
    ratio_b = network["ratio_b"]
    return 0.5 * (ratio_a + ratio_b * (1 + ratio_a) / (1 + ratio_b))


def model_card(name, parameters):
    """An ngspice .model line for the compiled module."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} ina_va {fields}"
