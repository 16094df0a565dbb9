# Spectrum fit tests

import math
import unittest

import numpy as np

from flicker.errors import SpectrumError
from flicker.spectrum import fit_spectrum, integration_factor, weighted_line
from flicker_synthetic import spectrum


class WeightedLineTest(unittest.TestCase):

    def test_exact_line(self):
        print("weighted line: exact points give back slope and intercept")
        x = np.linspace(0, 2, 9)
        intercept, slope, residual = weighted_line(x, 3.0 - 0.9 * x, 1.0 / (1 + x))
        self.assertAlmostEqual(intercept, 3.0, places=9)
        self.assertAlmostEqual(slope, -0.9, places=9)
        self.assertAlmostEqual(residual, 0.0, places=9)

    def test_weights_pull_toward_heavy_points(self):
        print("weighted line: the heavier end of a kinked set sets the slope")
        x = np.array([0.0, 1.0, 2.0, 3.0])
        y = np.array([0.0, -1.0, -2.0, -2.5])
        _, heavy_low, _ = weighted_line(x, y, [100.0, 100.0, 100.0, 1.0])
        _, heavy_high, _ = weighted_line(x, y, [1.0, 1.0, 100.0, 100.0])
        self.assertLess(heavy_low, heavy_high)
        self.assertAlmostEqual(heavy_low, -1.0, delta=0.05)

    def test_rejects_bad_weights(self):
        print("weighted line: zero weights are an error")
        with self.assertRaises(ValueError):
            weighted_line([0, 1, 2], [0, 1, 2], [1, 0, 1])


class SpectrumFitTest(unittest.TestCase):

    def test_recovers_known_flicker_over_floor(self):
        print("spectrum fit: 1 Hz value and exponent from a synthetic spectrum with floor and scatter")
        for seed, exponent in ((11, 0.88), (12, 1.0), (13, 1.2)):
            frequency, density = spectrum(4e-21, exponent, 6e-24, seed)
            fit = fit_spectrum(frequency, density)
            self.assertAlmostEqual(fit.exponent, exponent, delta=0.03 * exponent)
            self.assertLess(abs(fit.s1 / 4e-21 - 1), 0.05)
            self.assertLess(abs(fit.floor / 6e-24 - 1), 0.05)

    def test_floor_removal_matters(self):
        print("spectrum fit: a floor that crosses at 30 Hz is taken off before the fit")
        frequency, density = spectrum(1e-21, 1.0, 1e-21 / 30, 21, scatter=0.02)
        fit = fit_spectrum(frequency, density)
        self.assertAlmostEqual(fit.exponent, 1.0, delta=0.05)
        self.assertLess(abs(fit.s1 / 1e-21 - 1), 0.05)

        # without the floor the slope would read far too shallow
        band = (frequency >= 1) & (frequency <= 100)
        _, raw_slope, _ = weighted_line(np.log10(frequency[band]), np.log10(density[band]), 1 / frequency[band])
        self.assertGreater(raw_slope, -0.9)

    def test_exponent_sign(self):
        print("spectrum fit: a falling spectrum gives a positive exponent")
        frequency, density = spectrum(1e-20, 0.9, 1e-24, 31, scatter=0.0)
        self.assertGreater(fit_spectrum(frequency, density).exponent, 0.0)

    def test_rising_spectrum_rejected(self):
        print("spectrum fit: a rising spectrum must be rejected, not fitted")
        frequency, density = spectrum(1e-24, -1.0, 1e-30, 41, scatter=0.01)
        message = "rising spectrum not rejected for its slope sign"
        with self.assertRaises(SpectrumError, msg=message) as caught:
            fit_spectrum(frequency, density)
        self.assertIn("wrong sign", str(caught.exception), message)

    def test_white_only_rejected(self):
        print("spectrum fit: a flat white spectrum holds no flicker part")
        frequency, density = spectrum(0.0, 1.0, 1e-23, 51, scatter=0.01)
        with self.assertRaises(SpectrumError):
            fit_spectrum(frequency, density)

    def test_bad_input_rejected(self):
        print("spectrum fit: non-finite, negative, short or unsorted spectra raise")
        frequency, density = spectrum(1e-20, 1.0, 1e-24, 61)
        broken = density.copy()
        broken[20] = math.nan
        cases = {
            "not finite": (frequency, broken),
            "negative": (frequency, -density),
            "no white floor": (frequency[:100], density[:100]),
            "no band": (frequency[40:], density[40:]),
            "unsorted": (frequency[::-1], density[::-1]),
            "length": (frequency, density[:-1]),
        }
        for name, (f, s) in cases.items():
            with self.subTest(name):
                with self.assertRaises(SpectrumError):
                    fit_spectrum(f, s)


class IntegrationTest(unittest.TestCase):

    def test_factors(self):
        print("integration factor: 9.2 at EF = 1 and 12.8 at EF = 0.88 from 0.1 Hz to 1 kHz")
        self.assertAlmostEqual(integration_factor(1.0), math.log(1e4), places=9)
        self.assertAlmostEqual(integration_factor(0.88), 12.77, delta=0.01)
        self.assertAlmostEqual(integration_factor(1.2), 6.67, delta=0.01)

    def test_matches_numeric_integral(self):
        print("integration factor: agrees with a numeric integral")
        frequency = np.logspace(-1, 3, 20001)
        for exponent in (0.84, 1.0, 1.2):
            density = frequency ** -exponent
            numeric = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))
            self.assertAlmostEqual(integration_factor(exponent) / numeric, 1.0, places=4)


if __name__ == "__main__":
    unittest.main()
