# Tests of the long records' measurements

import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from records import lf_noise, linearity, model_deck, trim_codes  # noqa: E402
from records.model_deck import RecordError  # noqa: E402


class LinearityTest(unittest.TestCase):

    def test_quadratic_deviation(self):
        inputs = np.linspace(-5e-3, 5e-3, 101)
        bow = 2.0
        deviations, slope = linearity.deviation(inputs, 100 * inputs + bow * inputs ** 2)
        self.assertAlmostEqual(slope, 100, places=9)
        expected = bow * (inputs ** 2 - np.mean(inputs ** 2))
        np.testing.assert_allclose(deviations, expected, atol=1e-12)
        self.assertGreater(deviations[0], 0)

    def test_sign_of_bow_kept(self):
        inputs = np.linspace(-5e-3, 5e-3, 11)
        deviations, _ = linearity.deviation(inputs, 100 * inputs - 2.0 * inputs ** 2)
        self.assertLess(deviations[0], 0)
        self.assertGreater(deviations[5], 0)

    def test_worst_point_both_orders(self):
        self.assertEqual(linearity.worst_point([3e-6, -5e-6, 1e-6]), 1)
        self.assertEqual(linearity.worst_point([-5e-6, 3e-6, 1e-6]), 0)
        self.assertEqual(linearity.worst_point([1e-6, 3e-6, -5e-6]), 2)

    def test_too_few_points(self):
        with self.assertRaises(RecordError):
            linearity.deviation([0.0, 1.0], [0.0, 1.0])


class NoiseRecordTest(unittest.TestCase):

    frequency = np.geomspace(1e-3, 1e3, 121)

    def test_band_limit_keeps_only_the_band(self):
        rate, count = 200.0, 40000
        time = np.arange(count) / rate
        inside = 1e-6 * np.sin(2 * np.pi * 1.0 * time)
        samples = inside + 3e-6 * np.sin(2 * np.pi * 0.05 * time) + 2e-6 * np.sin(2 * np.pi * 30 * time)
        np.testing.assert_allclose(lf_noise.band_limit(samples, rate), inside, atol=1e-12)

    def test_peak_to_peak_per_window(self):
        rate = 100.0
        size = int(lf_noise.WINDOW_S * rate)
        amplitudes = [0.0, 1e-6, 3e-6, 2e-6, 0.0]
        time = np.arange(size) / rate
        samples = np.concatenate([amplitude * np.sin(2 * np.pi * 1.0 * time) for amplitude in amplitudes])
        spread = lf_noise.peak_to_peak(samples, rate, 3)
        np.testing.assert_allclose(spread, [2e-6, 6e-6, 4e-6], rtol=1e-3)
        backwards = lf_noise.peak_to_peak(samples[::-1].copy(), rate, 3)
        np.testing.assert_allclose(backwards, [4e-6, 6e-6, 2e-6], rtol=1e-3)

    def test_white_record_variance(self):
        density = np.full(self.frequency.size, 10e-9)
        rate, count = 200.0, 200000
        samples = lf_noise.gaussian_record(count, rate, self.frequency, density, 1)
        expected = (10e-9) ** 2 * rate / 2
        self.assertAlmostEqual(np.var(samples) / expected, 1, delta=0.02)

    def test_flicker_record_band(self):
        density = 100e-9 / np.sqrt(self.frequency)
        rate, count = 200.0, 72000
        samples = lf_noise.gaussian_record(count, rate, self.frequency, density, 1)
        band = lf_noise.band_limit(samples, rate)
        expected = 100e-9 * math.sqrt(math.log(100))
        scatter = lf_noise.record_scatter(count / rate, self.frequency, density)
        self.assertLess(abs(np.std(band) / expected - 1), 4 * scatter)

    def test_density_outside_the_sweep(self):
        with self.assertRaises(RecordError):
            lf_noise.density_at([1e4], self.frequency, np.ones(self.frequency.size))

    def test_sizing_from_the_spectrum(self):
        density = 100e-9 / np.sqrt(self.frequency)
        rate, windows = lf_noise.size_record(self.frequency, density)
        self.assertEqual(rate, 200.0)
        length = (windows + 2 * lf_noise.GUARD_WINDOWS) * lf_noise.WINDOW_S
        self.assertLessEqual(lf_noise.record_scatter(length, self.frequency, density), lf_noise.RECORD_SCATTER)
        shorter = length - lf_noise.WINDOW_S
        self.assertGreater(lf_noise.record_scatter(shorter, self.frequency, density), lf_noise.RECORD_SCATTER)


class TrimTest(unittest.TestCase):

    def test_uniform_codes(self):
        corrections = np.arange(-32, 32) * 100e-6
        residual, _, _ = trim_codes.worst_residual(corrections)
        self.assertAlmostEqual(residual, 50e-6, delta=1e-6)

    def test_residual_sign(self):
        corrections = np.array([0.0, 100e-6, 300e-6])
        residuals, best = trim_codes.best_residuals(corrections, np.array([-100e-6, -300e-6]))
        np.testing.assert_allclose(residuals, [0.0, 0.0], atol=1e-15)
        np.testing.assert_array_equal(best, [1, 2])

    def test_widest_gap_either_order(self):
        rising = np.array([0.0, 100e-6, 400e-6, 500e-6])
        falling = -rising[::-1]
        for corrections in (rising, falling):
            residual, _, _ = trim_codes.worst_residual(corrections)
            self.assertAlmostEqual(residual, 150e-6, delta=1e-6)

    def test_coverage(self):
        inside, within = trim_codes.coverage(np.linspace(-1e-3, 1e-3, 64))
        self.assertAlmostEqual(inside, 0.5, places=6)
        self.assertAlmostEqual(within, 0.65, delta=0.001)

    def test_clean_transfer_either_direction(self):
        print("records: a uniform 99 uV transfer passes, rising or falling")
        rising = np.arange(-32, 32) * 99e-6
        self.assertEqual(trim_codes.transfer_faults(rising), [])
        self.assertEqual(trim_codes.transfer_faults(-rising), [])

    def test_transfer_turning_back_fails(self):
        print("records: a transfer that turns back at one code fails, rising or falling")
        rising = np.arange(-32, 32) * 99e-6
        rising[40] = rising[38]
        for corrections, in ((rising,), (-rising,)):
            faults = trim_codes.transfer_faults(corrections)
            self.assertTrue(any("not monotonic" in fault and "40" in fault for fault in faults), faults)

    def test_step_outside_limits_fails(self):
        print("records: a step of 40 or 160 uV fails, and the worse one is named")
        for size, code in ((40e-6, 10), (160e-6, 50)):
            steps = np.full(63, 99e-6)
            steps[code - 1] = size
            corrections = np.concatenate([[0.0], np.cumsum(steps)])
            faults = trim_codes.transfer_faults(corrections)
            self.assertEqual(len(faults), 1, faults)
            self.assertIn(f"{size * 1e6:.1f} uV into code {code}", faults[0])
        steps = np.full(63, 99e-6)
        steps[9], steps[49] = 45e-6, 200e-6
        faults = trim_codes.transfer_faults(np.concatenate([[0.0], np.cumsum(steps)]))
        self.assertIn("2 steps", faults[0])
        self.assertIn("200.0 uV into code 50", faults[0])


class DeckTest(unittest.TestCase):

    def corner(self, folder, card, header=".temp 27\n.param vdd=1.8\n.param vcm=0.6\n"):
        place = Path(folder) / "tt_027C_1v80"
        place.mkdir()
        if card is not None:
            (place / "ina_model.spice").write_text(card)
        (place / "header.spice").write_text(header)
        with mock.patch.object(model_deck, "CARDS", Path(folder)):
            return model_deck.Corner("tt_027C_1v80")

    def test_card_read(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder, "* card\n.model ina_model ina_va r2=98000 rg=8.2e3\n")
            self.assertEqual(corner.parameters["rg"], 8.2e3)
            self.assertEqual(corner.vcm, 0.6)

    def test_missing_card(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.corner(folder, None)

    def test_garbled_card(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.corner(folder, "* card\n.model ina_model ina_va r2=9x8k=\n.model ina_model ina_va\n")

    def test_header_without_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.corner(folder, ".model ina_model ina_va r2=1\n", header=".temp 27\n")

    def run_deck(self, folder, control):
        corner = mock.Mock()
        corner.name = "tt_027C_1v80"
        text = "\n".join(["* deck test", "V1 a 0 1", "R1 a 0 1k", ".control", *control, ".endc", ".end", ""])
        return model_deck.simulate(Path(folder), "probe", text, corner, ("level",))

    def test_ngspice_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            found = self.run_deck(folder, ["op", "let level = v(a)*2", "print level",
                                           "echo deck probe done at tt_027C_1v80"])
            self.assertAlmostEqual(found["level"], 2.0)

    def test_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.run_deck(folder, ["op", "print nothing_here", "echo deck probe done at tt_027C_1v80"])

    def test_cut_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.run_deck(folder, ["op", "let level = v(a)", "print level"])

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                self.run_deck(folder, ["op", "echo level = nan", "echo deck probe done at tt_027C_1v80"])

    def test_nan_figure_refused(self):
        record = model_deck.Record.__new__(model_deck.Record)
        record.figures = {}
        with self.assertRaises(RecordError):
            record.add("worst_dev_uv", float("nan"))


if __name__ == "__main__":
    unittest.main()
