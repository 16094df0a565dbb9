# Kf, AF and EF from fitted spectra

from dataclasses import dataclass

import numpy as np

from .errors import FitError, SpectrumError
from .spectrum import fit_spectrum, weighted_line

MIN_POINTS = 3
RESIDUAL_FLOOR = 0.01
MAX_AF = 4.0


@dataclass
class Coefficients:
    """S_id = kf Id^af / (Cox L^2 f^ef) in SI units, for one device, region and geometry."""
    device: str
    region: str
    geometry: object
    temperature: float
    corner: str
    kf: float
    af: float
    ef: float
    residual: float
    ef_spread: float
    currents: tuple

    def current_density(self, current, cox, frequency=1.0):
        """Drain-current noise density in A^2/Hz at a drain current and frequency."""
        length = self.geometry.l * 1e-6
        return self.kf * current ** self.af / (cox * length ** 2 * frequency ** self.ef)


def fit_line(currents, densities, weights, cox, length):
    """Fit log S_id(1 Hz) against log Id; return Kf, AF and the weighted rms residual in decades.

    length is in metres and cox in F/m^2.
    """
    currents = np.abs(np.asarray(currents, dtype=float))
    densities = np.asarray(densities, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if len(currents) < MIN_POINTS:
        raise FitError(f"{len(currents)} bias points given; the Kf and AF line needs at least {MIN_POINTS}")
    if np.any(currents <= 0) or np.any(densities <= 0):
        raise FitError("drain currents and noise densities must be positive")
    if np.ptp(np.log10(currents)) < 0.3:
        raise FitError("the drain currents span less than a factor of two, so AF is not defined")
    try:
        intercept, slope, residual = weighted_line(np.log10(currents), np.log10(densities), weights)
    except ValueError as error:
        raise FitError(f"the Kf and AF line cannot be fitted: {error}") from error
    if not np.isfinite(slope) or abs(slope) > MAX_AF:
        raise FitError(f"fitted AF {slope:.3g} lies outside +-{MAX_AF:g}, so the bias points do not follow one power law")
    kf = 10.0 ** intercept * cox * length ** 2
    return kf, slope, residual


def extract(run_result, k, cox):
    """Fit every bias point of geometry k of a run, then the Kf, AF and EF of the geometry."""
    run = run_result.run
    geometry = run.geometries[k]
    currents, densities, exponents, weights = [], [], [], []
    for j in range(len(run.bias_points)):
        point = run_result.points[(k, j)]
        spectrum = run_result.spectra[(k, j)]
        where = f"{run.device} {run.region} {geometry.label} at {abs(point.id):.3g} A"
        try:
            fit = fit_spectrum(spectrum.frequency, spectrum.current)
        except SpectrumError as error:
            raise SpectrumError(f"{where}: {error}") from error
        currents.append(abs(point.id))
        densities.append(fit.s1)
        exponents.append(fit.exponent)

        # weight each bias point by how well its spectrum follows a power law
        weights.append(1.0 / (fit.residual ** 2 + RESIDUAL_FLOOR ** 2))
    try:
        kf, af, residual = fit_line(currents, densities, weights, cox, geometry.l * 1e-6)
    except FitError as error:
        raise FitError(f"{run.device} {run.region} {geometry.label}: {error}") from error
    weights = np.asarray(weights)
    exponents = np.asarray(exponents)
    ef = float(np.sum(weights * exponents) / np.sum(weights))
    return Coefficients(run.device, run.region, geometry, run.temperature, run.corner,
                        kf, af, ef, residual, float(np.ptp(exponents)),
                        (min(currents), max(currents)))
