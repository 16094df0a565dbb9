# Verilog-A model: its equations against hand figures

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "ina.osdi"

CARD = (".model probe ina_va a1_e1=1e-4 a2_e1=2e-4 a3_e1=3e-5 a1_rho=0 a2_rho=0 "
        "sw=4e-16 s1=2e-13 ef=1.1 idd=250e-6")


def run(control, card=CARD, code=32):
    """Run the model between ideal sources, and return the 'name = number' lines."""
    bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))
    deck = "\n".join([
        "* model equations",
        ".control", f"pre_osdi {OSDI}", ".endc",
        "Vdd vdd 0 1.8",
        "Vp inp 0 DC 0.6 AC 1",
        "Vn inn 0 0.6",
        "Vref ref 0 0.9",
        f"Nprobe vdd 0 inp inn ref out {bits} probe",
        card,
        ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "probe.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if done.returncode or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise RuntimeError(done.stdout + done.stderr)
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


class ModelEquationTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not OSDI.is_file():
            raise RuntimeError(f"{OSDI} is not built: run make model")

    def test_closed_loop_gain(self):
        print("model: the chord gain is K k over the finite-gain terms of A1, A2 and A3")
        found = run(["alter vp dc = 0.59875", "alter vn dc = 0.60125", "op", "let low = v(out)", "set first = $curplot",
                     "alter vp dc = 0.60125", "alter vn dc = 0.59875", "op", "let gain = (v(out)-{$first}.low)/5m", "print gain"])
        expected = 100 / ((1 + 25 * (1e-4 + 2e-4) / 2) * (1 + 5 * 3e-5))
        self.assertAlmostEqual(found["gain"] / expected, 1, delta=2e-5)

    def test_common_mode_term(self):
        print("model: rho of A1 and A2 raises the gain by (rho1 + rho2)/2, in its own sign")
        card = CARD.replace("a1_rho=0 a2_rho=0", "a1_rho=2e-3 a2_rho=2e-3")
        found = run(["alter vp dc = 0.59875", "alter vn dc = 0.60125", "op", "let low = v(out)", "set first = $curplot",
                     "alter vp dc = 0.60125", "alter vn dc = 0.59875", "op", "let gain = (v(out)-{$first}.low)/5m", "print gain"], card)
        plain = 100 / ((1 + 25 * (1e-4 + 2e-4) / 2) * (1 + 5 * 3e-5))
        self.assertAlmostEqual(found["gain"] / plain, 1 + 2e-3, delta=2e-5)

    def test_offsets_referred(self):
        print("model: A1's offset reaches OUT through K k, A3's through 1 + k only")
        gain = 100 / ((1 + 25 * (1e-4 + 2e-4) / 2) * (1 + 5 * 3e-5))
        found = run(["op", "let shift = v(out)-v(ref)", "print shift"], CARD + " a1_e0=1e-3")
        self.assertAlmostEqual(found["shift"] / (-gain * 1e-3), 1, delta=1e-3)
        found = run(["op", "let shift = v(out)-v(ref)", "print shift"], CARD + " a3_e0=1e-3")
        self.assertAlmostEqual(found["shift"] / (-5e-3 / (1 + 5 * 3e-5)), 1, delta=1e-3)

    def test_trim_code_zero(self):
        print("model: code 0 moves the input by minus the bits of code 32, through the compression")
        card = CARD + " w0=-1e-4 w1=-2e-4 w2=-4e-4 w3=-8e-4 w4=-1.6e-3 w5=-3.2e-3 t2=-0.1 t3=-1000"
        centre = run(["op", "let level = v(out)", "print level"], card, code=32)["level"]
        end = run(["op", "let level = v(out)", "print level"], card, code=0)["level"]
        t = 3.2e-3
        shift = t - 0.1 * t ** 2 - 1000 * t ** 3
        gain = 100 / ((1 + 25 * (1e-4 + 2e-4) / 2) * (1 + 5 * 3e-5))
        self.assertAlmostEqual((centre - end) / gain / shift, 1, delta=1e-3)

    def test_trim_single_bits(self):
        print("model: each of the two lowest bits alone moves the input by its own weight, not its neighbour's")
        card = CARD + " w0=-1.3e-4 w1=-1.7e-4 w2=-4e-4 w3=-8e-4 w4=-1.6e-3 w5=-3.2e-3"
        gain = 100 / ((1 + 25 * (1e-4 + 2e-4) / 2) * (1 + 5 * 3e-5))
        centre = run(["op", "let level = v(out)", "print level"], card, code=32)["level"]
        for code, weight in ((33, -1.3e-4), (34, -1.7e-4)):
            level = run(["op", "let level = v(out)", "print level"], card, code=code)["level"]
            self.assertAlmostEqual((centre - level) / gain / weight, 1, delta=1e-3)

    def test_noise_density(self):
        print("model: the input-referred density is the white floor plus s1/f^ef at 1 Hz, 100 Hz and 100 kHz")
        found = run(["noise v(out) vp dec 1 1 100k", "setplot noise1",
                     "let low = inoise_spectrum[0]", "let middle = inoise_spectrum[2]", "let high = inoise_spectrum[5]",
                     "print low middle high"])
        for name, frequency in (("low", 1.0), ("middle", 100.0), ("high", 1e5)):
            expected = (4e-16 + 2e-13 / frequency ** 1.1) ** 0.5
            self.assertAlmostEqual(found[name] / expected, 1, delta=1e-3, msg=f"density at {frequency:g} Hz")

    def test_input_current(self):
        print("model: INP and INN each draw ib, in its own sign")
        found = run(["op", "let drawn_p = -i(vp)", "let drawn_n = -i(vn)", "print drawn_p drawn_n"], CARD + " ib=3e-9")
        self.assertAlmostEqual(found["drawn_p"], 3e-9, delta=1e-12)
        self.assertAlmostEqual(found["drawn_n"], 3e-9, delta=1e-12)

    def test_supply_current(self):
        print("model: the supply draws idd")
        found = run(["op", "let supply = -i(vdd)", "print supply"])
        self.assertAlmostEqual(found["supply"], 250e-6, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
