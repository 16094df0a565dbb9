# Flicker fit of one noise spectrum

import math
from dataclasses import dataclass

import numpy as np

from .errors import SpectrumError

BAND = (1.0, 100.0)
WHITE_START = 1e5
ITERATIONS = 20
MIN_BAND_POINTS = 8
MIN_FLICKER_SHARE = 0.1


@dataclass
class FlickerFit:
    """Flicker part S(f) = s1 / f^exponent over a white floor."""
    s1: float
    exponent: float
    floor: float
    residual: float
    points: int

    def at(self, frequency):
        return self.s1 / np.power(frequency, self.exponent)


def weighted_line(x, y, weight):
    """Weighted least-squares line y = intercept + slope x, with the weighted rms residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if not (len(x) == len(y) == len(weight)):
        raise ValueError("x, y and weights differ in length")
    if len(x) < 2:
        raise ValueError("a line needs at least two points")
    if np.any(weight <= 0) or not np.all(np.isfinite(weight)):
        raise ValueError("weights must be positive and finite")
    design = np.column_stack([np.ones_like(x), x])
    root = np.sqrt(weight)
    solution, _, rank, _ = np.linalg.lstsq(design * root[:, None], y * root, rcond=None)
    if rank < 2:
        raise ValueError("the points do not span a line")
    intercept, slope = solution
    residual = y - (intercept + slope * x)
    rms = math.sqrt(float(np.sum(weight * residual ** 2) / np.sum(weight)))
    return float(intercept), float(slope), rms


def integration_factor(exponent, start=0.1, stop=1e3):
    """Integral of f^-exponent from start to stop (9.21 at exponent 1)."""
    if abs(exponent - 1.0) < 1e-9:
        return math.log(stop / start)
    power = 1.0 - exponent
    return (stop ** power - start ** power) / power


def _band_fit(frequency, density, floor, band):
    flicker = density - floor

    # drop points where the floor dominates, because the difference is mostly error there
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9)) \
        & (flicker > MIN_FLICKER_SHARE * density)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise SpectrumError(
            f"only {np.count_nonzero(inside)} points between {band[0]:g} and {band[1]:g} Hz rise clear of"
            f" the white floor; at least {MIN_BAND_POINTS} are needed")
    frequency = frequency[inside]

    # weight by 1/f so that each decade counts by its low end
    intercept, slope, rms = weighted_line(np.log10(frequency), np.log10(flicker[inside]), 1.0 / frequency)
    exponent = -slope
    return intercept, exponent, rms, len(frequency)


def fit_spectrum(frequency, density, band=BAND, white_start=WHITE_START):
    """Remove the white floor and fit the flicker part of a noise spectrum.

    density is a power spectral density (A^2/Hz or V^2/Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # reject unusable input before fitting
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) == 0:
        raise SpectrumError("frequency and density must be equal-length, non-empty vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpectrumError("the spectrum holds values that are not finite")
    if np.any(density <= 0):
        raise SpectrumError("the spectrum holds densities that are zero or negative")
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError("the frequencies do not rise monotonically")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1]:
        raise SpectrumError(f"the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover the fit band")
    white = frequency >= white_start
    if np.count_nonzero(white) < 3:
        raise SpectrumError(f"fewer than three points above {white_start:g} Hz, so the white floor cannot be read")

    # alternate the floor estimate and the band fit until the floor settles
    floor = 0.0
    for _ in range(ITERATIONS):
        intercept, exponent, rms, points = _band_fit(frequency, density, floor, band)
        if exponent <= 0:
            raise SpectrumError(
                f"fitted flicker exponent {exponent:.3g} has the wrong sign: the noise rises with frequency"
                " between {:g} and {:g} Hz".format(*band))
        flicker = 10.0 ** intercept / np.power(frequency[white], exponent)
        new_floor = float(np.median(density[white] - flicker))
        if new_floor <= 0:
            raise SpectrumError("the white floor is not visible: the flicker fit exceeds the high-frequency density")
        settled = abs(new_floor - floor) <= 1e-6 * new_floor
        floor = new_floor
        if settled:
            break
    else:
        raise SpectrumError(f"the white floor did not settle within {ITERATIONS} fits")
    intercept, exponent, rms, points = _band_fit(frequency, density, floor, band)

    s1 = 10.0 ** intercept
    if exponent <= 0:
        raise SpectrumError(f"fitted flicker exponent {exponent:.3g} has the wrong sign")
    if s1 <= floor:
        raise SpectrumError(
            f"the flicker part at 1 Hz ({s1:.3g}) does not rise above the white floor ({floor:.3g})")
    return FlickerFit(s1, exponent, floor, rms, points)
