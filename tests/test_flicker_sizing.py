# Sizing step tests

import math
import os
import unittest
from unittest import mock

from flicker import budget, kit
from flicker.coefficients import Coefficients
from flicker.errors import KitError
from flicker.ngspice import Geometry
from flicker.sizing import (Sample, binding_limit, candidates, check_mismatch, input_figures, load_figures,
                            minimum_width, rank, round_width)
from flicker.spectrum import integration_factor

COX = 8.163e-3


def sample(width, length, gm, density, ef=1.0, cgg=1e-12):
    geometry = Geometry(width, length)
    coefficients = Coefficients("pfet_01v8_lvt", "saturation", geometry, 125.0, "tt", 1e-27, 1.0, ef,
                                0.0, 0.0, (1e-5, 4e-5))
    return Sample(geometry, coefficients, gm, gm / 100, cgg, 0.5, 0.6, 0.4, density)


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
        print("input figures: four devices of S_id/gm^2 integrated with EF, pair offset over sqrt(WL)")
        item = sample(945, 3, 300e-6, 4e-21, ef=0.88)
        figures = input_figures(item, 15.4e-3)
        expected = math.sqrt(4 * 4e-21 / 300e-6 ** 2 * integration_factor(0.88))
        self.assertAlmostEqual(figures["noise"] / expected, 1.0, places=9)
        self.assertAlmostEqual(figures["offset"], 15.4e-3 / math.sqrt(2835), places=12)

    def test_load_referral(self):
        print("load figures: referred through gm_load/gm_input, so a larger gm_input lowers both")
        item = sample(970, 5, 400e-6, 1e-21, ef=1.2)
        low = load_figures(item, 200e-6, 7.7e-3)
        high = load_figures(item, 400e-6, 7.7e-3)
        self.assertAlmostEqual(low["noise"] / high["noise"], 2.0, places=9)
        self.assertAlmostEqual(high["offset"], 7.7e-3 / math.sqrt(4850), places=12)
        self.assertAlmostEqual(low["offset"], 2 * high["offset"], places=12)
        self.assertAlmostEqual(low["pole"], 400e-6 / (2 * math.pi * 2e-12), places=3)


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
