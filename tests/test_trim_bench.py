# trim bench: reading the ngspice log of the trim search

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


class TrimLogTest(unittest.TestCase):

    def test_known_answer(self):
        print("trim log: the five figures of a written log, past ngspice's gmin-stepping warning")
        found = trim.figures((CASES / "trim_ok.log").read_text())
        self.assertEqual(found["code"], 34)
        self.assertAlmostEqual(found["gain"], 99.71)
        self.assertAlmostEqual(found["vos_uv"], 7.512)
        self.assertAlmostEqual(found["vos_cold_uv"], 31.8)
        self.assertAlmostEqual(found["vos_hot_uv"], -107.7)

    def test_garbled_number(self):
        print("trim log: a garbled number is an error, not a figure")
        with self.assertRaises(trim.TrimError):
            trim.figures((CASES / "trim_garbled.log").read_text())

    def test_aborted_run(self):
        print("trim log: an aborted operating point voids the figures printed after it")
        with self.assertRaises(trim.TrimError):
            trim.figures((CASES / "trim_aborted.log").read_text())

    def test_missing_figure(self):
        print("trim log: a figure that is not printed is an error")
        text = (CASES / "trim_ok.log").read_text()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("vos_hot_uv"))
        with self.assertRaises(trim.TrimError):
            trim.figures(text)

    def test_empty_log(self):
        print("trim log: an empty log is an error")
        with self.assertRaises(trim.TrimError):
            trim.figures("")

    def test_code_out_of_range(self):
        print("trim log: a code outside 0 to 63 is an error")
        text = (CASES / "trim_ok.log").read_text().replace("code = 3.400000e+01", "code = 6.400000e+01")
        with self.assertRaises(trim.TrimError):
            trim.figures(text)

    def test_deck(self):
        print("trim deck: header, netlist, fixture, the search and both temperature ends")
        text = trim.deck("/run/header.spice", "/run/netlist.spice")
        self.assertIn('.include "/run/header.spice"', text)
        self.assertIn('.include "/run/netlist.spice"', text)
        self.assertIn("fixture.spice", text)
        self.assertIn("set num_threads=1", text)
        self.assertIn("foreach temperature -40 125", text)
        self.assertIn("Xdut vdd 0 inp inn ref out trim0 trim1 trim2 trim3 trim4 trim5 ina", text)


if __name__ == "__main__":
    unittest.main()
