# opamp_in first-stage sizes against the sizing output

import json
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "opamp_in.sch"
TRIM = ROOT / "cells" / "trim_dac.sch"
SIZING = ROOT / "build" / "flicker" / "sizing.json"

DEVICES = {"M1": ("input", "pfet_01v8_lvt"), "M2": ("input", "pfet_01v8_lvt"),
           "M3": ("load", "nfet_01v8_lvt"), "M4": ("load", "nfet_01v8_lvt")}
RESISTORS = ("R3", "R4")
AUXILIARY = ("MAP", "MAN")

# bulk pin of an unrotated, unmirrored kit transistor symbol, from its origin
BULK_PIN = (20, 0)


def _block(text, start):
    """Text inside the brace block opening at start, honouring backslash escapes."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise ValueError("unbalanced braces in schematic")


def _attributes(text):
    attributes = {}
    for match in re.finditer(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', text):
        value = match.group(2)
        if value.startswith('"'):
            value = value[1:-1]
        attributes[match.group(1)] = value
    return attributes


def resistor_width(symbol, attributes):
    """Drawn width of a poly resistor, from its W or from a fixed-width symbol such as res_high_po_5p73."""
    fixed = re.search(r"_(\d+)p(\d+)\.sym$", symbol)
    if fixed:
        return float(f"{fixed.group(1)}.{fixed.group(2)}")
    return float(attributes["W"])


def placed(text):
    """Symbol, origin, rotation, mirror and attributes of every component line of an xschem schematic."""
    found = []
    for match in re.finditer(r"^C \{", text, re.M):
        symbol, after = _block(text, match.end() - 1)
        brace = text.index("{", after)
        x, y, rotation, mirror = (float(value) for value in text[after:brace].split())
        attributes, _ = _block(text, brace)
        found.append((symbol, (x, y), int(rotation), int(mirror), _attributes(attributes)))
    return found


def components(text):
    """Symbol and attributes of every component line of an xschem schematic."""
    return [(symbol, attributes) for symbol, _, _, _, attributes in placed(text)]


def labels(text):
    """Net name of every lab_pin, by its position."""
    return {origin: attributes.get("lab") for symbol, origin, _, _, attributes in placed(text)
            if symbol == "lab_pin.sym"}


def bulk_net(text, name):
    """Net on the bulk pin of an unrotated transistor, or None when the device is rotated or mirrored."""
    for symbol, (x, y), rotation, mirror, attributes in placed(text):
        if attributes.get("name") == name:
            if rotation or mirror:
                return None
            return labels(text).get((x + BULK_PIN[0], y + BULK_PIN[1]))
    return None


class OpampSizesTest(unittest.TestCase):

    def setUp(self):
        print("opamp_in: first-stage W and L against build/flicker/sizing.json")
        if not SCHEMATIC.is_file():
            self.fail(f"{SCHEMATIC.relative_to(ROOT)} does not exist, so its sizes cannot be checked")
        if not SIZING.is_file():
            self.fail(f"{SIZING.relative_to(ROOT)} does not exist; run make flicker first")
        self.sizing = json.loads(SIZING.read_text())
        self.devices = {attributes.get("name"): (symbol, attributes)
                        for symbol, attributes in components(SCHEMATIC.read_text())}

    def test_first_stage_devices(self):
        for name, (role, model) in DEVICES.items():
            with self.subTest(device=name):
                self.assertIn(name, self.devices, f"{name} is not in opamp_in.sch")
                symbol, attributes = self.devices[name]
                self.assertIn(model, symbol + " " + attributes.get("model", ""),
                              f"{name} is not a {model}")
                sizes = self.sizing[role]
                width = float(attributes["W"])
                length = float(attributes["L"])
                self.assertAlmostEqual(length, sizes["length_um"], places=6,
                                       msg=f"{name} L = {length:g} um, sizing gives {sizes['length_um']:g} um")
                self.assertGreaterEqual(width * length, sizes["min_area_um2"] - 1e-6,
                                        f"{name} W*L = {width * length:g} um2 is below the minimum"
                                        f" {sizes['min_area_um2']:g} um2")
                self.assertAlmostEqual(width, sizes["width_um"], places=6,
                                       msg=f"{name} W = {width:g} um, sizing chose {sizes['width_um']:g} um")
                self.assertEqual(float(attributes.get("mult", "1")), 1.0, f"{name} must keep mult=1")
                self.assertEqual(int(attributes["nf"]), sizes["fingers"], f"{name} nf differs from the sizing")
                for pin, value in sizes["junctions_um"].items():
                    self.assertAlmostEqual(float(attributes[pin]), value, delta=1e-3,
                                           msg=f"{name} {pin} = {attributes[pin]}, sizing gives {value:g}")

    def test_bulk_as_sized(self):
        text = SCHEMATIC.read_text()
        for name, (role, _) in DEVICES.items():
            with self.subTest(device=name):
                wanted = self.sizing[role]["bulk"]
                self.assertEqual(bulk_net(text, name), wanted, f"{name} must have its bulk at {wanted}")

    def test_source_resistors(self):
        sizes = self.sizing["degeneration"]
        self.assertIsNotNone(sizes, "the sizing placed no source resistors")
        for name in RESISTORS:
            with self.subTest(device=name):
                self.assertIn(name, self.devices, f"{name} is not in opamp_in.sch")
                symbol, attributes = self.devices[name]
                self.assertIn(sizes["device"], symbol, f"{name} is not a {sizes['device']}")
                self.assertAlmostEqual(resistor_width(symbol, attributes), sizes["width_um"], places=6,
                                       msg=f"{name} W")
                self.assertAlmostEqual(float(attributes["L"]), sizes["length_um"], places=6, msg=f"{name} L")
                self.assertEqual(float(attributes.get("mult", "1")), 1.0, f"{name} must keep mult=1")

    def test_trim_pair(self):
        text = TRIM.read_text()
        devices = {attributes.get("name"): (symbol, attributes) for symbol, attributes in components(text)}
        width = self.sizing["input"]["width_um"] / 10
        for name in AUXILIARY:
            with self.subTest(device=name):
                symbol, attributes = devices[name]
                self.assertIn(self.sizing["input"]["device"], symbol)
                self.assertAlmostEqual(float(attributes["W"]), width, places=6,
                                       msg=f"{name} W must be a tenth of the input device's")
                self.assertAlmostEqual(float(attributes["L"]), self.sizing["input"]["length_um"], places=6,
                                       msg=f"{name} L must equal the input device's")
                self.assertEqual(bulk_net(text, name), self.sizing["input"]["bulk"],
                                 f"{name} must have its bulk where the input device has it")


class SchematicParserTest(unittest.TestCase):

    def test_parses_multiline_attributes(self):
        print("opamp_in: the schematic reader takes multi-line and quoted attributes")
        text = ('v {xschem version=3.4.5 file_version=1.2}\n'
                'C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1\nW=945\nL=3\n'
                'ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')"\nmodel=pfet_01v8_lvt\n}\n'
                'C {lab_pin.sym} 20 0 0 0 {name=l1 lab=INP}\n')
        found = components(text)
        self.assertEqual(len(found), 2)
        symbol, attributes = found[0]
        self.assertEqual(symbol, "sky130_fd_pr/pfet_01v8_lvt.sym")
        self.assertEqual(attributes["W"], "945")
        self.assertEqual(attributes["L"], "3")
        self.assertEqual(found[1][1]["lab"], "INP")

    def test_reads_resistor_width(self):
        print("opamp_in: a fixed-width resistor symbol gives its width, a generic one its W")
        self.assertEqual(resistor_width("sky130_fd_pr/res_high_po_5p73.sym", {"L": "86"}), 5.73)
        self.assertEqual(resistor_width("sky130_fd_pr/res_high_po_0p35.sym", {"L": "10"}), 0.35)
        self.assertEqual(resistor_width("sky130_fd_pr/res_high_po.sym", {"W": "6", "L": "90"}), 6.0)
        with self.assertRaises(KeyError):
            resistor_width("sky130_fd_pr/res_high_po.sym", {"L": "90"})

    def test_reads_bulk_pin(self):
        print("opamp_in: the bulk net is read from the label on the bulk pin, and not for a rotated device")
        text = ('C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 W=475 L=6}\n'
                'C {lab_pin.sym} 20 500 0 0 {name=l1 lab=VDD}\n'
                'C {lab_pin.sym} 20 470 0 0 {name=l2 lab=TAIL}\n'
                'C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 1 0 {name=M2 W=475 L=6}\n'
                'C {lab_pin.sym} 420 500 0 0 {name=l3 lab=VDD}\n')
        self.assertEqual(bulk_net(text, "M1"), "VDD")
        self.assertIsNone(bulk_net(text, "M2"))
        self.assertIsNone(bulk_net(text, "M9"))


if __name__ == "__main__":
    unittest.main()
