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

    def test_noise_density(self):
        print("model: the input-referred density at 1 Hz is the white floor plus the 1 Hz flicker value")
        found = run(["noise v(out) vp dec 10 1 10", "setplot noise1", "let density = inoise_spectrum[0]",
                     "print density"])
        self.assertAlmostEqual(found["density"] / (4e-16 + 2e-13) ** 0.5, 1, delta=1e-3)

    def test_supply_current(self):
        print("model: the supply draws idd")
        found = run(["op", "let supply = -i(vdd)", "print supply"])
        self.assertAlmostEqual(found["supply"], 250e-6, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
