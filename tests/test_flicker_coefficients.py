# Kf and AF fit tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from flicker.coefficients import extract, fit_line
from flicker.extraction import fit_all
from flicker.errors import FitError
from flicker.ngspice import Geometry, Run, parse_log
from flicker_synthetic import thermal_floor, write_log

COX = 8.163e-3
KF = 2.3e-27
AF = 1.4
EF = 0.88


def density(current, length, kf=KF, af=AF):
    return kf * current ** af / (COX * length ** 2)


class FitLineTest(unittest.TestCase):

    def test_exact_points(self):
        print("Kf and AF line: exact power law gives back Kf and AF")
        currents = np.array([1e-6, 3e-6, 1e-5, 3e-5])
        kf, af, residual = fit_line(currents, density(currents, 4e-6), np.ones(4), COX, 4e-6)
        self.assertAlmostEqual(kf / KF, 1.0, places=6)
        self.assertAlmostEqual(af, AF, places=6)
        self.assertAlmostEqual(residual, 0.0, places=6)

    def test_slope_sign_follows_data(self):
        print("Kf and AF line: noise rising with current gives AF > 0, falling gives AF < 0")
        currents = np.array([1e-6, 3e-6, 1e-5])
        _, rising, _ = fit_line(currents, density(currents, 4e-6, af=1.5), np.ones(3), COX, 4e-6)
        _, falling, _ = fit_line(currents, density(currents, 4e-6, af=-0.5), np.ones(3), COX, 4e-6)
        self.assertAlmostEqual(rising, 1.5, places=6)
        self.assertAlmostEqual(falling, -0.5, places=6)

    def test_too_few_or_narrow_points(self):
        print("Kf and AF line: two points, one current or non-positive data raise")
        with self.assertRaises(FitError):
            fit_line([1e-6, 2e-6], [1e-21, 2e-21], [1, 1], COX, 4e-6)
        with self.assertRaises(FitError):
            fit_line([1e-6, 1.1e-6, 1.2e-6], [1e-21, 2e-21, 3e-21], [1, 1, 1], COX, 4e-6)
        with self.assertRaises(FitError):
            fit_line([1e-6, 1e-5, 1e-4], [1e-21, 0.0, 3e-21], [1, 1, 1], COX, 4e-6)


class SyntheticExtractionTest(unittest.TestCase):
    """Known Kf and AF written into an ngspice-style log, read back through the whole chain."""

    def run_chain(self, seed):
        geometries = [Geometry(20, 4), Geometry(40, 8)]
        currents = [2e-6, 5e-6, 10e-6, 20e-6, 40e-6]
        run = Run("pfet_01v8_lvt", "saturation", 125.0, 0.9, geometries, currents=currents)
        points = {}
        for k, geometry in enumerate(geometries):
            for j, current in enumerate(currents):
                gm = 15 * current
                points[(k, j)] = (current, gm, density(current, geometry.l * 1e-6), EF, thermal_floor(gm))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "synthetic.log"
            write_log(path, run, points, seed)
            result = parse_log(path, run)
        return [extract(result, k, COX) for k in range(len(geometries))]

    def test_recovers_known_kf_af_within_ten_percent(self):
        print("extraction: known Kf and AF recovered within 10 % from synthetic spectra")
        for seed in (101, 202, 303):
            for coefficients in self.run_chain(seed):
                with self.subTest(seed=seed, geometry=coefficients.geometry.label):
                    self.assertLess(abs(coefficients.kf / KF - 1), 0.10,
                                    f"Kf {coefficients.kf:.3e} is not within 10 % of {KF:.3e}")
                    self.assertLess(abs(coefficients.af / AF - 1), 0.10,
                                    f"AF {coefficients.af:.3f} is not within 10 % of {AF}")
                    self.assertAlmostEqual(coefficients.ef, EF, delta=0.03)

    def test_one_refused_row_keeps_the_others(self):
        print("extraction: a geometry whose currents span less than two to one is refused alone, with its reason")
        geometries = [Geometry(20, 4), Geometry(40, 8)]
        currents = [10e-6, 11e-6, 12e-6, 13e-6, 14e-6]
        run = Run("pfet_01v8_lvt", "triode", 125.0, 0.05, geometries, currents=currents)
        points = {}
        for k, geometry in enumerate(geometries):
            for j, current in enumerate(currents):
                # the second geometry's bias points sit a factor of three apart, the first's barely move
                current = current * 3 ** j if k == 1 else current
                gm = 15 * current
                points[(k, j)] = (current, gm, density(current, geometry.l * 1e-6), EF, thermal_floor(gm))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "synthetic.log"
            write_log(path, run, points, 505)
            result = parse_log(path, run, strict=False)

        class Device:
            cox = COX

        table, refused = fit_all([result], {"pfet_01v8_lvt": Device()})
        self.assertEqual([row.geometry.label for row in table], [geometries[1].label])
        self.assertEqual(len(refused), 1)
        self.assertIn("factor of two", refused[0])
        self.assertIn(geometries[0].label, refused[0])
        self.assertLess(abs(table[0].af / AF - 1), 0.10)

    def test_factor_two_is_caught(self):
        print("extraction: a Kf off by two would fail the 10 % check")
        coefficients = self.run_chain(404)[0]
        self.assertGreater(abs(coefficients.kf / (2 * KF) - 1), 0.10)


if __name__ == "__main__":
    unittest.main()
