# Extraction runs for the datasheet table

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from .coefficients import extract
from .errors import FitError, SpectrumError
from .ngspice import Geometry, Run, simulate

TEMPERATURES = (125.0, 27.0)
SATURATION_VDS = 0.9
TRIODE_VDS = 0.05
LENGTHS = (2.0, 4.0, 8.0, 16.0)
ASPECT = 5.0
SATURATION_CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6, 20e-6)

# gate voltages well above each device's threshold, so the triode channel is formed
TRIODE_GATES = {
    "pfet_01v8": (1.2, 1.3, 1.4, 1.5, 1.65, 1.8),
    "nfet_01v8": (0.9, 1.0, 1.15, 1.3, 1.55, 1.8),
    "pfet_01v8_lvt": (0.7, 0.8, 0.95, 1.1, 1.4, 1.8),
    "nfet_01v8_lvt": (0.7, 0.8, 0.95, 1.1, 1.4, 1.8),
}


def table_runs():
    """One run for each device, region and temperature of the datasheet table."""
    runs = []
    for temperature in TEMPERATURES:
        lengths = LENGTHS if temperature == 125.0 else (4.0,)
        geometries = [Geometry(ASPECT * length, length) for length in lengths]
        for device in kit.DEVICES:
            runs.append(Run(device, "saturation", temperature, SATURATION_VDS, geometries,
                            currents=list(SATURATION_CURRENTS)))
            runs.append(Run(device, "triode", temperature, TRIODE_VDS, geometries,
                            gate_voltages=list(TRIODE_GATES[device])))
    return runs


def simulate_all(runs, folder, jobs=2, strict=True, log=print):
    """Simulate runs, at most jobs at once, each in its own folder, in the order given."""
    library = kit.library_file()
    folder = Path(folder)
    started = time.monotonic()

    def one(run):
        begin = time.monotonic()
        result = simulate(run, folder / run.name, library, strict=strict)
        log(f"  {run.name}: {len(run.geometries)} geometries x {len(run.bias_points)} bias points"
            f" in {time.monotonic() - begin:.1f} s")
        return result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, runs))
    log(f"  {len(runs)} ngspice runs done in {time.monotonic() - started:.1f} s")
    return results


def fit_all(results, devices):
    """Kf, AF and EF of every geometry of every run, and the rows whose fit was refused.

    A refused row is kept apart with its reason, so that the other rows are still fitted and
    written. The caller must fail the run when any row is refused.
    """
    table, refused = [], []
    for result in results:
        cox = devices[result.run.device].cox
        for k in range(len(result.run.geometries)):
            try:
                table.append(extract(result, k, cox))
            except (FitError, SpectrumError) as error:
                refused.append(str(error))
    return table, refused
