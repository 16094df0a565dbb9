# ngspice deck and log tests

import dataclasses
import tempfile
import unittest
from pathlib import Path

from flicker.coefficients import extract
from flicker.errors import NgspiceOutputError
from flicker.ngspice import Geometry, Run, deck, parse_log

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "ngspice_pfet_lvt_saturation.log"
GARBLED = CASES / "ngspice_garbled.log"


def case_run(**changes):
    """The run that wrote the kept log (one pfet_01v8_lvt, 5, 10 and 20 uA at 125 C), with any changes."""
    run = Run("pfet_01v8_lvt", "saturation", 125.0, 0.9, [Geometry(20, 4)],
              currents=[5e-6, 10e-6, 20e-6], name="case")
    return dataclasses.replace(run, **changes)


class DeckTest(unittest.TestCase):

    def test_deck_contents(self):
        print("deck: one thread, kit library, temperature, junction areas and a bias loop with alter")
        text = deck(case_run(), "/kit/sky130.lib.spice")
        self.assertIn("set num_threads=1", text)
        self.assertIn(".lib /kit/sky130.lib.spice tt", text)
        self.assertIn(".temp 125", text)
        for name in ("ad=", "as=", "pd=", "ps="):
            self.assertIn(name, text)
        self.assertEqual(text.count("alter vg0"), 3)
        self.assertEqual(text.count("noise v(out0) vg0"), 3)
        self.assertIn("i(vm0)=-5e-06", text)

    def test_nfet_polarity(self):
        print("deck: an nfet is driven with positive gate and drain")
        run = Run("nfet_01v8_lvt", "triode", 27.0, 0.05, [Geometry(20, 4)], gate_voltages=[0.8, 1.8])
        text = deck(run, "/kit/sky130.lib.spice")
        self.assertIn("Vd0 dd0 0 dc 0.05", text)
        self.assertIn("alter vg0 dc=1.8", text)

    def test_well_follows_gate(self):
        print("deck: a pfet well tied to the supply follows the gate sweep and each bias point, without the ac drive")
        run = Run("pfet_01v8_lvt", "saturation", 125.0, 0.5, [Geometry(20, 4)], currents=[5e-6, 10e-6],
                  bulk_to_gate=1.2)
        text = deck(run, "/kit/sky130.lib.spice")
        self.assertIn("Vb0 b0 gsw dc 1.2", text)
        self.assertIn("X0 d0 g0 0 b0 sky130_fd_pr__pfet_01v8_lvt", text)
        self.assertIn("let bulk = $vgs_0_1 + 1.2", text)
        self.assertEqual(text.count("alter vb0 dc=$&bulk"), 2)
        self.assertIn("Vg0 g0 gsw dc 0 ac 1", text)

    def test_source_above_bulk(self):
        print("deck: an nfet over a source resistor has its bulk held below its source")
        run = Run("nfet_01v8_lvt", "saturation", 125.0, 0.11, [Geometry(20, 4)], currents=[20e-6],
                  source_to_bulk=0.15)
        text = deck(run, "/kit/sky130.lib.spice")
        self.assertIn("Vb0 b0 0 dc -0.15", text)
        self.assertIn("X0 d0 g0 0 b0 sky130_fd_pr__nfet_01v8_lvt", text)
        self.assertNotIn("alter vb0", text)
        self.assertIn("X0 d0 g0 0 0 sky130", deck(Run("nfet_01v8_lvt", "saturation", 125.0, 0.11, [Geometry(20, 4)],
                                                        currents=[20e-6]), "/kit/sky130.lib.spice"))

    def test_bulk_biases_checked(self):
        print("run: both bulk biases at once, or a forward bias, are refused")
        with self.assertRaises(ValueError):
            Run("pfet_01v8_lvt", "saturation", 125.0, 0.5, [Geometry(20, 4)], currents=[1e-6], bulk_to_gate=1.2,
                source_to_bulk=0.1)
        with self.assertRaises(ValueError):
            Run("pfet_01v8_lvt", "saturation", 125.0, 0.5, [Geometry(20, 4)], currents=[1e-6], bulk_to_gate=-0.2)
        with self.assertRaises(ValueError):
            Run("nfet_01v8_lvt", "saturation", 125.0, 0.5, [Geometry(20, 4)], currents=[1e-6], source_to_bulk=-0.1)

    def test_run_needs_one_bias_kind(self):
        print("run: currents and gate voltages together are refused")
        with self.assertRaises(ValueError):
            Run("nfet_01v8", "triode", 27.0, 0.05, [Geometry(1, 1)], currents=[1e-6], gate_voltages=[1.0])


class LogTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.text = GOOD.read_text()

    def write(self, text):
        path = Path(self.folder.name) / "run.log"
        path.write_text(text)
        return path

    def test_good_log(self):
        print("log: the kept pfet_01v8_lvt log gives three bias points of 141 frequencies")
        result = parse_log(GOOD, case_run())
        self.assertEqual(sorted(result.points), [(0, 0), (0, 1), (0, 2)])
        self.assertEqual(len(result.spectra[(0, 2)].frequency), 141)
        self.assertAlmostEqual(abs(result.points[(0, 2)].id), 20e-6, delta=0.2e-6)
        coefficients = extract(result, 0, 8.163e-3)
        self.assertGreater(coefficients.af, 1.0)
        self.assertAlmostEqual(coefficients.ef, 0.88, delta=0.02)

    def test_missing_log(self):
        print("log: a missing file is an error")
        with self.assertRaisesRegex(NgspiceOutputError, "does not exist"):
            parse_log(Path(self.folder.name) / "absent.log", case_run())

    def test_empty_log(self):
        print("log: an empty file is an error")
        with self.assertRaisesRegex(NgspiceOutputError, "is empty"):
            parse_log(self.write(""), case_run())

    def test_log_without_noise_vectors(self):
        print("log: a log with operating points but no noise vectors is an error")
        kept = []
        skipping = False
        for line in self.text.splitlines():
            if line.startswith("@spectrum"):
                skipping = True
            if not skipping:
                kept.append(line)
            if line.startswith("@end"):
                skipping = False
        with self.assertRaisesRegex(NgspiceOutputError, "no noise vectors"):
            parse_log(self.write("\n".join(kept)), case_run())

    def test_empty_spectrum_block(self):
        print("log: a spectrum block with no rows is an error")
        text = self.text.replace("@spectrum 0 1\n", "@spectrum 0 1\n@end\n@spectrum 9 9\n", 1)
        with self.assertRaises(NgspiceOutputError):
            parse_log(self.write(text), case_run())

    def test_non_numeric_values(self):
        print("log: the kept garbled log with a non-numeric density is an error")
        with self.assertRaisesRegex(NgspiceOutputError, "non-numeric value '3.4e-1l'"):
            parse_log(GARBLED, case_run())

    def test_non_finite_value(self):
        print("log: a nan density is an error")
        lines = self.text.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("30\t"))
        fields = lines[index].split("\t")
        fields[2] = "nan"
        lines[index] = "\t".join(fields)
        with self.assertRaises(NgspiceOutputError):
            parse_log(self.write("\n".join(lines)), case_run())

    def test_ngspice_error_line(self):
        print("log: an ngspice error line is an error")
        text = self.text.replace("@done", "Error: measure  vgs_0_0  find(AT) : out of interval\n@done")
        with self.assertRaisesRegex(NgspiceOutputError, "out of interval"):
            parse_log(self.write(text), case_run())

    def test_truncated_log(self):
        print("log: a log cut short is an error")
        with self.assertRaises(NgspiceOutputError):
            parse_log(self.write(self.text[: len(self.text) // 2]), case_run())
        with self.assertRaisesRegex(NgspiceOutputError, "ends before"):
            parse_log(self.write(self.text.replace("@done", "")), case_run())

    def test_missing_bias_point(self):
        print("log: a run that expects more bias points than the log holds is an error")
        run = case_run(currents=[5e-6, 10e-6, 20e-6, 40e-6])
        with self.assertRaisesRegex(NgspiceOutputError, "missing"):
            parse_log(GOOD, run)

    def test_current_off_target(self):
        print("log: a current off its target fails in strict mode and is listed otherwise")
        run = case_run(currents=[5e-6, 10e-6, 30e-6])
        with self.assertRaisesRegex(NgspiceOutputError, "instead of"):
            parse_log(GOOD, run)
        result = parse_log(GOOD, run, strict=False)
        self.assertIn(0, result.rejected)

    def test_beyond_the_well(self):
        print("log: a bias point whose |Vgs| passes the gate-to-well voltage fails in strict mode and is listed otherwise")
        run = case_run(bulk_to_gate=0.7)
        with self.assertRaisesRegex(NgspiceOutputError, "would conduct"):
            parse_log(GOOD, run)
        result = parse_log(GOOD, run, strict=False)
        self.assertIn("bias point 2", result.rejected[0])

    def test_operating_point_fields(self):
        print("log: the kept log gives gmbs, the gate capacitances and the drain junction of each point")
        result = parse_log(GOOD, case_run())
        point = result.points[(0, 2)]
        self.assertGreater(point.gmbs, 0)
        self.assertLess(point.cgs, 0)
        self.assertGreater(point.capbd, 0)
        self.assertAlmostEqual(abs(point.cgs) + abs(point.cgd) + abs(point.cgb), point.cgg, delta=0.02 * point.cgg)

    def test_short_operating_point(self):
        print("log: an operating point with a field missing is an error")
        lines = self.text.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("@op 0 1"))
        lines[index] = lines[index].rsplit(" ", 1)[0]
        with self.assertRaisesRegex(NgspiceOutputError, "expected 15 values"):
            parse_log(self.write("\n".join(lines)), case_run())

    def test_wrong_region(self):
        print("log: saturated points read as triode are refused")
        run = case_run(region="triode")
        with self.assertRaisesRegex(NgspiceOutputError, "not in triode"):
            parse_log(GOOD, run)


if __name__ == "__main__":
    unittest.main()
