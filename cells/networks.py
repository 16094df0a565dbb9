#!/usr/bin/env python3
"""Resistor networks of sicflicker

Types out cells/gain_network.sch and cells/diff_network.sch. Both networks
are strings of one res_high_po unit, so their ratios are ratios of counts.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# one unit: 16.4 kohm at the 2.85 um width that the kit's layout generator draws; its 408 um2 keep sigma
# near 0.1 % with its heads
UNIT_MODEL = "res_high_po_2p85"
UNIT_L = 143
# Cf unit: a MiM plate of 30 um x 30 um, about 1.8 pF
CAP_W = 30
CAP_L = 30
CF_UNITS = 4

HEADER = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
"""


class Sheet:
    """Devices placed in a row, each pin tied to a net label."""

    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n"), f"T {{{title}}} 0 -300 0 0 0.4 0.4 {{}}"]
        self.labels = 0
        self.x = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def pins(self, kinds):
        for row, (kind, net) in enumerate(kinds):
            self.lines.append(f"C {{{kind}.sym}} -200 {-200 + 20 * row} 0 0 {{name=p{row + 1} lab={net}}}")

    def note(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def resistor(self, name, plus, minus, body="VSS"):
        x = self.x
        self.lines.append(f"C {{sky130_fd_pr/{UNIT_MODEL}.sym}} {x} 0 0 0 "
                          f"{{name={name} L={UNIT_L} model={UNIT_MODEL} spiceprefix=X mult=1}}")
        self.label(x, -30, plus)
        self.label(x, 30, minus)
        self.label(x - 20, 0, body)
        self.x += 80

    def mim(self, name, top, bottom):
        x = self.x
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} 200 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={CAP_W} L={CAP_L} MF=1 spiceprefix=X}}")
        self.label(x, 170, top)
        self.label(x, 230, bottom)
        self.x += 80

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


def series(sheet, prefix, start, end, count):
    """count units in series from start to end."""
    nets = [start] + [f"n{prefix.lower()}_{k}" for k in range(1, count)] + [end]
    for k in range(count):
        sheet.resistor(f"R{prefix}{k + 1}", nets[k], nets[k + 1])


def gain_network():
    sheet = Sheet("gain_network: R2a = 6 u, Rg = u/2, R2b = 6 u, Cf across each R2 (typed out by networks.py)")
    sheet.pins([("iopin", "OUT1"), ("iopin", "FB1"), ("iopin", "FB2"), ("iopin", "OUT2"), ("iopin", "VSS")])

    # two end dummies on each side: the row of 18 units is as wide as the Cf columns above it
    sheet.resistor("RD1", "VSS", "VSS")
    sheet.resistor("RD2", "VSS", "VSS")
    series(sheet, "2A", "OUT1", "FB1", 6)
    sheet.note("Rg, two units in parallel: 8 kohm keeps its thermal noise under 0.5 uVrms", sheet.x, -80)
    sheet.resistor("RG1", "FB1", "FB2")
    sheet.resistor("RG2", "FB1", "FB2")
    series(sheet, "2B", "FB2", "OUT2", 6)
    sheet.resistor("RD3", "VSS", "VSS")
    sheet.resistor("RD4", "VSS", "VSS")

    # Cf at least twice the FB capacitance, R2 Cf corner above 150 kHz
    sheet.x = 0
    sheet.note(f"Cf, {CF_UNITS} MiM units: twice the FB gate load, R2 Cf corner near 250 kHz", 0, 130)
    for k in range(CF_UNITS):
        sheet.mim(f"CFA{k + 1}", "FB1", "OUT1")
    for k in range(CF_UNITS):
        sheet.mim(f"CFB{k + 1}", "FB2", "OUT2")

    # no wire estimate: the drawn cell carries its own
    sheet.write(HERE / "gain_network.sch")


def diff_network():
    sheet = Sheet("diff_network: R3 = 4 u, R4 = 16 u on each side, 40 units (typed out by networks.py)")
    sheet.pins([("iopin", "IN1"), ("iopin", "IN2"), ("iopin", "NEG"), ("iopin", "POS"),
                ("iopin", "OUT"), ("iopin", "REF"), ("iopin", "VSS")])

    sheet.resistor("RD1", "VSS", "VSS")
    series(sheet, "3A", "IN2", "NEG", 4)
    series(sheet, "4A", "NEG", "OUT", 16)
    series(sheet, "3B", "IN1", "POS", 4)
    series(sheet, "4B", "POS", "REF", 16)
    sheet.resistor("RD2", "VSS", "VSS")

    # no wire estimate: the drawn cell carries its own
    sheet.write(HERE / "diff_network.sch")


if __name__ == "__main__":
    gain_network()
    diff_network()
    print("wrote cells/gain_network.sch and cells/diff_network.sch")
