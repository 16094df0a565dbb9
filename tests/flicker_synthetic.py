# Synthetic spectra and ngspice logs for the flicker tests

import math

import numpy as np

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(-1, 6, 141)


def spectrum(s1, exponent, floor, seed, scatter=0.05, frequency=FREQUENCY):
    """Flicker over a white floor with seeded log-normal scatter."""
    rng = np.random.default_rng(seed)
    clean = s1 / np.power(frequency, exponent) + floor
    return frequency, clean * np.exp(rng.normal(0.0, scatter, len(frequency)))


def write_log(path, run, points, seed, scatter=0.05):
    """Write an ngspice-style log for run from (id, gm, s1, exponent, floor) per geometry and bias point."""
    lines = ["", "Note: synthetic log written by the flicker tests", ""]
    for j in range(len(run.bias_points)):
        for k in range(len(run.geometries)):
            current, gm, _, _, _ = points[(k, j)]
            vds = run.polarity * run.vds
            lines.append(f"@op {k} {j} {run.polarity * current:.6E} {gm:.6E} {gm / 100:.6E} 0.1 0.3 1E-13"
                         f" {run.polarity * 0.6:g} {vds:g} {gm / 5:.6E} -7E-14 -1E-15 -2E-14 1E-14")
        for k in range(len(run.geometries)):
            current, gm, s1, exponent, floor = points[(k, j)]
            frequency, density = spectrum(s1, exponent, floor, seed + 17 * k + j, scatter)
            lines += [f"@spectrum {k} {j}",
                      "                              * synthetic",
                      "                              Noise Spectral Density Curves",
                      "-" * 80,
                      "Index   frequency       onoise_spectrum inoise_spectrum",
                      "-" * 80]
            for index, (f, s) in enumerate(zip(frequency, density)):
                lines.append(f"{index}\t{f:.6e}\t{math.sqrt(s):.6e}\t{math.sqrt(s) / gm:.6e}\t")
            lines.append("@end")
    lines += ["@done", ""]
    path.write_text("\n".join(lines))


def thermal_floor(gm, temperature=125.0):
    """Channel thermal noise 4 k T (2/3) gm in A^2/Hz."""
    return 4 * BOLTZMANN * (temperature + 273.15) * (2.0 / 3.0) * gm
