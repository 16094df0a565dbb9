# opamp_in first-stage sizes against the sizing output

import json
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "opamp_in.sch"
SIZING = ROOT / "build" / "flicker" / "sizing.json"

DEVICES = {"M1": ("input", "pfet_01v8_lvt"), "M2": ("input", "pfet_01v8_lvt"),
           "M3": ("load", "nfet_01v8_lvt"), "M4": ("load", "nfet_01v8_lvt")}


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


def components(text):
    """Symbol and attributes of every component line of an xschem schematic."""
    found = []
    for match in re.finditer(r"^C \{", text, re.M):
        symbol, after = _block(text, match.end() - 1)
        brace = text.index("{", after)
        attributes, _ = _block(text, brace)
        found.append((symbol, _attributes(attributes)))
    return found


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


if __name__ == "__main__":
    unittest.main()
