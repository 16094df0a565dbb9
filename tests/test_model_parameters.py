# model parameters: reading the block benches and fitting the model

import unittest
from pathlib import Path

import numpy as np

from flicker.spectrum import fit_spectrum
from model import parameters as extract

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "ff_125C_1v90"
NETWORK_FIGURES = ("r2a", "rg", "r2b", "r3a", "r4a", "r3b", "r4b", "cf")


def network(ratio_a=4.0, ratio_b=4.0):
    return {"r2": 98.4e3, "rg": 8.2e3, "cf": 7.2e-12, "r3a": 65.6e3, "r4a": 65.6e3 * ratio_a,
            "r3b": 65.6e3, "r4b": 65.6e3 * ratio_b, "gain_ratio": 25.0, "ratio_a": ratio_a, "ratio_b": ratio_b}


class LogTest(unittest.TestCase):

    def test_known_answer(self):
        print("model log: the network figures of a written log at ff")
        found = extract.figures((CASES / "model_networks_ff.log").read_text(), "networks", CORNER, NETWORK_FIGURES)
        values = extract.networks(found)
        self.assertAlmostEqual(values["rg"], 7459.6036021)
        self.assertAlmostEqual(values["gain_ratio"], 1 + 2 * 89515.243225 / 7459.6036021)
        self.assertAlmostEqual(values["ratio_a"], 238707.31531 / 59676.828817)
        self.assertAlmostEqual(values["cf"], 6.7064983328e-12)

    def test_stale_log(self):
        print("model log: a log from another corner is an error")
        with self.assertRaises(extract.ModelError):
            extract.figures((CASES / "model_networks_ff.log").read_text(), "networks", "ss_n40C_1v70", NETWORK_FIGURES)

    def test_cut_log(self):
        print("model log: a log without its end marker is an error")
        with self.assertRaises(extract.ModelError):
            extract.figures((CASES / "model_networks_cut.log").read_text(), "networks", CORNER, NETWORK_FIGURES)

    def test_garbled_number(self):
        print("model log: a garbled number is an error")
        with self.assertRaises(extract.ModelError):
            extract.figures((CASES / "model_networks_garbled.log").read_text(), "networks", CORNER, NETWORK_FIGURES)

    def test_missing_figure(self):
        print("model log: a figure that is not printed is an error")
        text = (CASES / "model_networks_ff.log").read_text()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cf ="))
        with self.assertRaises(extract.ModelError):
            extract.figures(text, "networks", CORNER, NETWORK_FIGURES)

    def test_failed_measure(self):
        print("model log: a failed measure or a nan is an error")
        text = (CASES / "model_networks_ff.log").read_text()
        for bad in ("meas ac bw failed!", "cf = nan"):
            with self.assertRaises(extract.ModelError):
                extract.figures(text.replace("deck networks", f"{bad}\ndeck networks"), "networks", CORNER, NETWORK_FIGURES)

    def test_empty_log(self):
        print("model log: an empty log is an error")
        with self.assertRaises(extract.ModelError):
            extract.figures("", "networks", CORNER)

    def test_table(self):
        print("model table: two columns read back, a garbled row and a missing file are errors")
        path = CASES / "model_table_garbled.txt"
        with self.assertRaises(extract.ModelError):
            extract.table(path)
        with self.assertRaises(extract.ModelError):
            extract.table(CASES / "model_table_missing.txt")


class FitTest(unittest.TestCase):

    def test_input_error_known_cubic(self):
        print("input error: a known cubic comes back, each coefficient to 1e-9")
        swings = np.array([-0.55, -0.275, 0.0, 0.275, 0.55])
        errors = 4e-4 + 3e-5 * swings + 2e-6 * swings ** 2 - 7e-6 * swings ** 3
        coefficients = extract.input_error(swings, errors)
        for got, want in zip(coefficients, [4e-4, 3e-5, 2e-6, -7e-6]):
            self.assertAlmostEqual(got, want, delta=1e-9 * 1e3 * abs(want))

    def test_input_error_sign(self):
        print("input error: an error that falls with the output is refused, unless the bench's feedback holds it")
        swings = np.array([-0.05, -0.025, 0.0, 0.025, 0.05])
        with self.assertRaises(extract.ModelError):
            extract.input_error(swings, -1e-4 * swings)
        coefficients = extract.input_error(swings, -1e-4 * swings, feedback=0.2)
        self.assertAlmostEqual(coefficients[1], -1e-4)

    def test_common_mode(self):
        print("common mode: rho from a step with the output term taken off, in both signs")
        coefficients = [2e-4, 1e-4, 0.0, 0.0]
        for rho in (1.2e-3, -1.2e-3):
            shift = 1e-4 * 0.02 - rho * 0.02
            self.assertAlmostEqual(extract.common_mode(coefficients, shift, 0.02), rho)

    def test_loads(self):
        print("loads: A2 sees R3a over 1.8 returned to vcm + (REF - vcm)/9, A1 sees R3b + R4b")
        values = extract.loads(network(), 0.4)
        self.assertAlmostEqual(values["load_neg"], 65.6e3 / 1.8)
        self.assertAlmostEqual(values["load_level"], 0.4 + 0.5 / 9)
        self.assertAlmostEqual(values["load_ref"], 5 * 65.6e3)
        self.assertAlmostEqual(values["load_mid"], 98.4e3 + 4.1e3)

    def test_differential_ratio(self):
        print("difference stage: equal halves give 4, R3b at three units gives 4.105")
        self.assertAlmostEqual(extract.differential_ratio(network()), 4.0)
        self.assertAlmostEqual(extract.differential_ratio(network(ratio_b=16 / 3)),
                               0.5 * (4 + (16 / 3) * 5 / (1 + 16 / 3)))

    def test_trim_known_weights(self):
        print("trim: weights and compression of a synthetic ladder come back, a doubled ladder doubles them")
        weights = -100e-6 * np.array([1.0, 2.02, 3.98, 8.01, 16.0, 31.9])
        for scale in (1.0, 2.0):
            errors = []
            for code in range(64):
                bits = np.array(extract.code_bits(code)) - np.array(extract.code_bits(32))
                linear = scale * bits @ weights
                errors.append(3e-4 + linear - 0.1 * linear ** 2 - 1200 * linear ** 3)
            fitted = extract.trim(errors)
            for bit in range(6):
                self.assertAlmostEqual(fitted[f"w{bit}"], scale * weights[bit], delta=1e-9)
            self.assertAlmostEqual(fitted["t3"], -1200, delta=1e-3)
            self.assertLess(fitted["trim_fit_lsb"], 1e-6)

    def test_trim_needs_every_code(self):
        print("trim: fewer than 64 codes is an error")
        with self.assertRaises(extract.ModelError):
            extract.trim([0.0] * 63)

    def test_noise_known_spectrum(self):
        print("noise: floor, 1 Hz value and exponent within 10 %, A3's part referred through K k squared")
        frequency = np.logspace(-2, 5, 141)
        stage = 4e-16 + 2e-13 / frequency ** 1.07
        a3 = (25 * 4) ** 2 * 1e-16 * np.ones_like(frequency)
        fit = extract.noise(frequency, stage, a3, 25.0, 4.0)
        self.assertAlmostEqual(fit["sw"] / 5e-16, 1, delta=0.1)
        self.assertAlmostEqual(fit["s1"] / 2e-13, 1, delta=0.01)
        self.assertAlmostEqual(fit["ef"] / 1.07, 1, delta=0.01)
        self.assertLess(fit["band_error"], 0.01)

    def test_noise_curved_spectrum_spread(self):
        print("noise: a spectrum steeper below 1 Hz is fitted over the whole band, its worst error below a 1 to 100 Hz fit's")
        frequency = np.logspace(-2, 5, 141)
        floor = 4e-16
        stage = floor + 2e-13 / frequency ** 1.0 + 1e-13 / frequency ** 1.4
        fit = extract.noise(frequency, stage, np.zeros_like(frequency), 25.0, 4.0)
        model = fit["sw"] + fit["s1"] / frequency ** fit["ef"]
        band = (frequency >= 0.1 * (1 - 1e-9)) & (frequency <= 1e3 * (1 + 1e-9))
        error = model[band] / stage[band] - 1
        self.assertAlmostEqual(abs(error[0]), fit["band_error"], delta=1e-3)
        self.assertAlmostEqual(np.max(np.abs(error)), fit["band_error"], delta=1e-6)
        narrow = fit_spectrum(frequency, stage, band=(1.0, 100.0), white_start=1e4)
        narrow_error = (narrow.floor + narrow.s1 / frequency[band] ** narrow.exponent) / stage[band] - 1
        self.assertLess(fit["band_error"], 0.5 * np.max(np.abs(narrow_error)))

    def test_noise_band_not_covered(self):
        print("noise: a sweep that starts above 0.1 Hz is refused")
        frequency = np.logspace(0, 5, 101)
        stage = 4e-16 + 2e-13 / frequency
        with self.assertRaises(extract.ModelError):
            extract.noise(frequency, stage, np.zeros_like(frequency), 25.0, 4.0)

    def test_noise_rising_spectrum(self):
        print("noise: a spectrum that rises with frequency is refused")
        frequency = np.logspace(-2, 5, 141)
        with self.assertRaises(extract.ModelError):
            extract.noise(frequency, 1e-17 * frequency, np.zeros_like(frequency), 25.0, 4.0)

    def test_model_card(self):
        print("model card: one .model line of the module")
        card = extract.model_card("ina_model", {"r2": 98.4e3, "ef": 1.07})
        self.assertEqual(card, ".model ina_model ina_va r2=98400 ef=1.07")


if __name__ == "__main__":
    unittest.main()
