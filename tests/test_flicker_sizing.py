# Sizing step tests

import math
import os
import unittest
from unittest import mock

from flicker import budget, kit
from flicker.coefficients import Coefficients
from flicker.errors import KitError
from flicker.ngspice import Geometry, OperatingPoint
from flicker.sizing import (BOLTZMANN, Sample, binding_limit, candidates, check_mismatch, degeneration,
                            input_figures, intrinsic_gain_min, load_current, load_figures, load_terms, minimum_width,
                            mirror_pole, rank, round_width)
from flicker.spectrum import integration_factor

COX = 8.163e-3
RESISTOR = kit.ResistorModel("res_high_po", {"nom": 325.0, "high": 370.0, "low": 277.0},
                             {"nom": 345.8312, "high": 389.0601, "low": 302.6023}, -0.001, 0.247, 0.1558,
                             0.514e-3, 1.22e-6, 30.0, 0.0206)


def point(gm, vgs=0.5, gmbs=None, vdsat=0.08, cgs=2e-12, cgd=0.5e-12, cgb=0.4e-12, capbd=0.1e-12, gds=None):
    """An operating point with the figures the sizing reads; the rest are placeholders."""
    return OperatingPoint(20e-6, gm, gm / 100 if gds is None else gds, vdsat, 0.3, cgs + cgd + cgb, vgs, 0.5,
                          gm / 5 if gmbs is None else gmbs, -cgs, -cgd, -cgb, capbd)


def sample(width, length, gm, density, ef=1.0, fast=None, slow=None, fast_design=None, source=None):
    geometry = Geometry(width, length)
    coefficients = Coefficients("pfet_01v8_lvt", "saturation", geometry, 125.0, "tt", 1e-27, 1.0, ef,
                                0.0, 0.0, (1e-5, 4e-5))
    return Sample(geometry, coefficients, point(gm), slow or point(gm, vgs=0.6), fast or point(gm, vgs=0.4),
                  fast_design or point(gm, gds=gm / 400), density,
                  source or {"typical": 0.0, "slow": 0.0, "fast": 0.0})


class WidthTest(unittest.TestCase):

    def test_minimum_width_interpolates(self):
        print("minimum width: a 1/W figure crosses its limit where the algebra says")
        widths = [10, 20, 40, 80, 160]
        values = [100.0 / width for width in widths]
        width, below = minimum_width(widths, values, 100.0 / 55)
        self.assertAlmostEqual(width, 55.0, places=6)
        self.assertFalse(below)

    def test_minimum_width_edges(self):
        print("minimum width: none when the widest misses, flagged when the narrowest meets")
        self.assertEqual(minimum_width([10, 20], [5.0, 4.0], 1.0), (None, False))
        self.assertEqual(minimum_width([10, 20], [0.5, 0.4], 1.0), (10.0, True))

    def test_minimum_width_takes_last_crossing(self):
        print("minimum width: a figure that dips and rises again takes the crossing that holds for wider widths")
        width, _ = minimum_width([10, 20, 40, 80], [0.5, 2.0, 0.9, 0.5], 1.0)
        self.assertGreater(width, 20)
        self.assertLess(width, 40)

    def test_round_width(self):
        print("round width: up to the 5 um step, never below the minimum")
        self.assertEqual(round_width(940.1), 945.0)
        self.assertEqual(round_width(945.0), 945.0)
        self.assertEqual(round_width(0.3), 5.0)


class PickTest(unittest.TestCase):

    def test_binding_both_orders(self):
        print("binding limit: the larger area binds, whichever order the limits come in")
        self.assertEqual(binding_limit({"noise": 300.0, "offset": 2800.0}), "offset")
        self.assertEqual(binding_limit({"offset": 2800.0, "noise": 300.0}), "offset")
        self.assertEqual(binding_limit({"noise": 4800.0, "offset": 2800.0}), "noise")
        self.assertEqual(binding_limit({"offset": 2800.0, "noise": 4800.0}), "noise")

    def test_rank_both_orders(self):
        print("rank: the best key comes first in either input order, rows without a width drop out")
        rows = [{"length": 3.0, "width": 945.0, "key": 2.0}, {"length": 6.0, "width": 470.0, "key": 1.0},
                {"length": 2.0, "width": None, "key": 9.0}]
        for ordered in (rows, rows[::-1]):
            best = rank(ordered, lambda row: row["key"])
            self.assertEqual([row["length"] for row in best], [3.0, 6.0])

    def test_candidates_take_worst_limit_both_orders(self):
        print("candidates: the chosen width covers the stricter of two limits, in both orders")
        samples = {Geometry(width, 4.0): width for width in (10.0, 20.0, 40.0, 80.0, 160.0, 320.0)}

        def figures(width):
            return {"first": 400.0 / width, "second": 1600.0 / width}

        for limits in ({"first": 10.0, "second": 10.0}, {"second": 10.0, "first": 10.0}):
            rows = candidates(samples, figures, limits, (2.0, 20.0))
            self.assertEqual(len(rows), 1)
            self.assertAlmostEqual(rows[0]["minimum"]["first"], 40.0, places=6)
            self.assertAlmostEqual(rows[0]["minimum"]["second"], 160.0, places=6)
            self.assertEqual(rows[0]["width"], 160.0)

    def test_candidates_outside_length_range(self):
        print("candidates: lengths outside the range are not offered")
        samples = {Geometry(width, 1.0): width for width in (10.0, 20.0)}
        self.assertEqual(candidates(samples, lambda width: {"x": 1 / width}, {"x": 1.0}, (2.0, 20.0)), [])


class FigureTest(unittest.TestCase):

    def test_input_noise_and_offset(self):
        print("input figures: four devices of S_id/gm^2 integrated with EF, pair offset over sqrt(WL), gds/gm at ff")
        item = sample(945, 3, 300e-6, 4e-21, ef=0.88)
        figures = input_figures(item, 15.4e-3)
        expected = math.sqrt(4 * 4e-21 / 300e-6 ** 2 * integration_factor(0.88))
        self.assertAlmostEqual(figures["noise"] / expected, 1.0, places=9)
        self.assertAlmostEqual(figures["offset"], 15.4e-3 / math.sqrt(2835), places=12)
        self.assertAlmostEqual(figures["inverse_gain"], 1 / 400, places=12)
        self.assertAlmostEqual(figures["vsg_slow_cold"], 0.6, places=12)

    def test_gain_criterion(self):
        print("gain criterion: 1.1 times the first-stage gain left by the second stage, 296 for 80 and 31.4 dB")
        self.assertAlmostEqual(intrinsic_gain_min(), 1.1 * 10 ** ((80 - 31.4) / 20), places=9)
        self.assertAlmostEqual(intrinsic_gain_min(), 296.07, places=2)

    def test_load_referral(self):
        print("load figures: referred through gm/(1 + (gm + gmbs) R)/gm_input, so a larger gm_input lowers both")
        load = sample(375, 2, 400e-6, 1e-21, ef=1.2, fast=point(500e-6, vgs=0.38, vdsat=0.07))
        low = sample(475, 6, 200e-6, 1e-21, fast=point(200e-6, vgs=0.54))
        high = sample(475, 6, 400e-6, 1e-21, fast=point(400e-6, vgs=0.54))
        first = load_terms(load, low, 7.7e-3, RESISTOR)
        second = load_terms(load, high, 7.7e-3, RESISTOR)
        self.assertLess(second["noise"], first["noise"])
        self.assertLess(second["offset"], first["offset"])

        # the algebra at the chosen resistor
        chosen = first["degeneration"]
        hot = RESISTOR.resistance(chosen.width, chosen.length, "nom", 125.0)
        loop = 1 + (400e-6 + 80e-6) * hot
        flicker = math.sqrt(4 * 1e-21 * integration_factor(1.2)) / loop / 200e-6
        thermal = math.sqrt(4 * 4 * BOLTZMANN * 398.15 * hot * 999.9) * 480e-6 / loop / 200e-6
        device = 7.7e-3 / math.sqrt(750) * 400e-6 / loop / 200e-6
        mismatch = math.sqrt(2) * 0.0206 / math.sqrt(chosen.width * chosen.length) * 20e-6 * hot * 480e-6 / loop / 200e-6
        self.assertAlmostEqual(first["flicker"] / flicker, 1.0, places=9)
        self.assertAlmostEqual(first["thermal"] / thermal, 1.0, places=9)
        self.assertAlmostEqual(first["noise"] / math.hypot(flicker, thermal), 1.0, places=9)
        self.assertAlmostEqual(first["offset"] / math.hypot(device, mismatch), 1.0, places=9)
        self.assertEqual(set(load_figures(load, low, 7.7e-3, RESISTOR)) - set(first), set())

    def test_mirror_pole(self):
        print("mirror pole: gm over 2 pi (2 Cgs + (1 + (gm + gmbs) R) C_node), C_node with one Cgd and two Cgb")
        load = sample(375, 2, 400e-6, 1e-21)
        entry = sample(475, 6, 250e-6, 1e-21)
        node = 0.5e-12 + 2 * 0.4e-12 + 0.1e-12 + 0.5e-12 + budget.DIODE_NODE_WIRING
        self.assertAlmostEqual(mirror_pole(load, entry, 0.0) / (400e-6 / (2 * math.pi * (4e-12 + node))), 1.0, places=9)
        loop = 1 + 480e-6 * 5e3
        self.assertAlmostEqual(mirror_pole(load, entry, 5e3) / (400e-6 / (2 * math.pi * (4e-12 + loop * node))), 1.0,
                               places=9)
        self.assertLess(mirror_pole(load, entry, 5e3), mirror_pole(load, entry, 0.0))


class DegenerationTest(unittest.TestCase):

    def drop(self, chosen):
        return load_current("ff") * RESISTOR.resistance(chosen.width, chosen.length, "low", 125.0)

    def test_output_side_binds(self):
        print("source resistor: the output side binds, and the drop is within one length step of its limit")
        load = sample(375, 2, 400e-6, 1e-21, fast=point(500e-6, vgs=0.38, vdsat=0.07))
        entry = sample(475, 6, 250e-6, 1e-21, fast=point(340e-6, vgs=0.54))
        chosen = degeneration(load, entry, RESISTOR)
        limit = budget.FIRST_STAGE_OUTPUT_FF - budget.CASCODE_VDS - budget.LOAD_VDS["ff"]
        self.assertEqual(chosen.bound, "output")
        self.assertLessEqual(self.drop(chosen), limit)
        step = load_current("ff") * RESISTOR.resistance(chosen.width, chosen.length + budget.RESISTOR_LENGTH_STEP,
                                                        "low", 125.0)
        self.assertGreater(step, limit)
        self.assertAlmostEqual(chosen.source["fast"], self.drop(chosen), places=12)

    def test_diode_side_binds(self):
        print("source resistor: a small input Vsg makes the diode side bind, with the body effect of the load")
        load = sample(375, 2, 400e-6, 1e-21, fast=point(500e-6, vgs=0.38, vdsat=0.07))
        entry = sample(475, 6, 250e-6, 1e-21, fast=point(340e-6, vgs=0.30))
        chosen = degeneration(load, entry, RESISTOR)
        self.assertEqual(chosen.bound, "diode")
        room = budget.VCM_LOW + 0.30 - budget.SATURATION_MARGIN
        self.assertLessEqual(self.drop(chosen) + load.vgs("fast", self.drop(chosen)), room + 1e-12)

    def test_narrow_width_gives_way(self):
        print("source resistor: a drawn width too narrow for the minimum length gives way to a wider one")
        load = sample(375, 2, 400e-6, 1e-21, fast=point(500e-6, vgs=0.38, vdsat=0.07))
        entry = sample(475, 6, 250e-6, 1e-21, fast=point(340e-6, vgs=0.54))
        limit = budget.FIRST_STAGE_OUTPUT_FF - budget.CASCODE_VDS - budget.LOAD_VDS["ff"]
        narrowest = RESISTOR.length_for(limit / load_current("ff"), budget.RESISTOR_WIDTHS[0], "low", 125.0)
        self.assertLess(narrowest, budget.RESISTOR_MIN_LENGTH)
        chosen = degeneration(load, entry, RESISTOR)
        self.assertIn(chosen.width, budget.RESISTOR_WIDTHS[1:])
        self.assertGreaterEqual(chosen.length, budget.RESISTOR_MIN_LENGTH)

    def test_no_room(self):
        print("source resistor: none when the diode side leaves no drop")
        load = sample(375, 2, 400e-6, 1e-21, fast=point(500e-6, vgs=0.60, vdsat=0.07))
        entry = sample(475, 6, 250e-6, 1e-21, fast=point(340e-6, vgs=0.30))
        self.assertIsNone(degeneration(load, entry, RESISTOR))
        terms = load_terms(load, entry, 7.7e-3, RESISTOR)
        self.assertEqual(terms["thermal"], 0.0)

    def test_body_effect_to_first_order(self):
        print("sample: Vgs moves by gmbs/gm times the change of the source-to-bulk voltage")
        load = sample(375, 2, 400e-6, 1e-21, fast=point(500e-6, vgs=0.40, gmbs=100e-6),
                      source={"typical": 0.0, "slow": 0.0, "fast": 0.1})
        self.assertAlmostEqual(load.vgs("fast", 0.2), 0.42, places=12)
        self.assertAlmostEqual(load.vgs("fast", 0.1), 0.40, places=12)


class ResistorTest(unittest.TestCase):

    def test_kit_resistor(self):
        print("kit: res_high_po sheet 325, 370 and 277 ohm/sq, 2.06 % um, and 7967 ohm at W=6 L=146, 27 C")
        resistor = kit.read_resistor("res_high_po")
        self.assertEqual(resistor.sheet, {"nom": 325.0, "high": 370.0, "low": 277.0})
        self.assertAlmostEqual(resistor.mismatch, 0.0206, places=6)
        self.assertAlmostEqual(resistor.sigma_pair, math.sqrt(2) * 0.0206, places=9)
        self.assertAlmostEqual(resistor.resistance(6, 146), 7967.09, delta=0.05)
        self.assertAlmostEqual(resistor.resistance(6, 110), 6019.75, delta=0.05)
        self.assertAlmostEqual(resistor.length_for(resistor.resistance(6, 90, "low", 125.0), 6, "low", 125.0), 90.0,
                               places=9)

    def test_corner_ratios(self):
        print("kit: res_high_po at ff, 125 C and ss, -40 C is 0.90 and 1.11 times its tt, 27 C value")
        resistor = kit.read_resistor("res_high_po")
        typical = resistor.resistance(6, 90)
        self.assertAlmostEqual(resistor.resistance(6, 90, "low", 125.0) / typical, 0.904, delta=0.002)
        self.assertAlmostEqual(resistor.resistance(6, 90, "high", -40.0) / typical, 1.106, delta=0.002)

    def test_garbled_resistor_text(self):
        print("kit: a resistor model without its mismatch term or an unknown resistor is an error")
        good = (kit.combined_dir() / "continuous" / "models_resistors.spice").read_text()
        with self.assertRaisesRegex(KitError, "mismatch"):
            kit.read_resistor("res_high_po", resistor_text=good.replace("sw_mm_sky130_fd_pr__res_high_po", "x"))
        with self.assertRaisesRegex(KitError, "not found"):
            kit.read_resistor("res_high_po", resistor_text="* empty\n")
        with self.assertRaises(KitError):
            kit.read_resistor("nokit_res")
        with self.assertRaises(KitError):
            RESISTOR.resistance(6, 90, "nokit")


class MismatchTest(unittest.TestCase):

    def test_kit_coefficients(self):
        print("kit: single-device threshold mismatch 10.89 and 5.46 mV um, pairs 15.4 and 7.7 mV um")
        devices = kit.read_devices([budget.INPUT_DEVICE, budget.LOAD_DEVICE])
        self.assertAlmostEqual(devices["pfet_01v8_lvt"].sigma_vth_single * 1e3, 10.89, places=2)
        self.assertAlmostEqual(devices["nfet_01v8_lvt"].sigma_vth_single * 1e3, 5.46, places=2)
        self.assertAlmostEqual(devices["pfet_01v8_lvt"].sigma_vth_pair * 1e3, 15.4, places=1)
        self.assertAlmostEqual(devices["nfet_01v8_lvt"].sigma_vth_pair * 1e3, 7.7, places=1)
        check_mismatch(devices)

    def test_kit_oxide(self):
        print("kit: Cox from toxe of 4.23 and 4.148 nm")
        devices = kit.read_devices()
        self.assertAlmostEqual(devices["pfet_01v8_lvt"].cox, 3.9 * 8.8541878128e-12 / 4.23e-9, places=9)
        self.assertAlmostEqual(devices["nfet_01v8_lvt"].cox, 3.9 * 8.8541878128e-12 / 4.148e-9, places=9)

    def test_mismatch_that_disagrees(self):
        print("kit: a coefficient 10 % off the budget's is refused")
        devices = kit.read_devices([budget.INPUT_DEVICE, budget.LOAD_DEVICE])
        wrong = dict(devices)
        model = devices["pfet_01v8_lvt"]
        wrong["pfet_01v8_lvt"] = kit.DeviceModel(model.device, model.model, model.polarity, model.toxe,
                                                 model.epsrox, model.mismatch_vth0 * 1.1)
        with self.assertRaisesRegex(KitError, "pair mismatch"):
            check_mismatch(wrong)

    def test_missing_kit(self):
        print("kit: a missing kit or an unknown device is an error")
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/nonexistent/nokit"}):
            with self.assertRaises(KitError):
                kit.library_file()
        with self.assertRaises(KitError):
            kit.read_device("nokit_fet", fet_text="", global_text="")
        with self.assertRaisesRegex(KitError, "not found"):
            kit.read_device("pfet_01v8_lvt", fet_text="* empty\n", global_text="")


if __name__ == "__main__":
    unittest.main()
