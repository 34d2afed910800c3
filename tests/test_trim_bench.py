import importlib.util
import unittest
from pathlib import Path

spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches/trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def log(trips, nominal=0.57):
    lines = []
    for code, trip in trips.items():
        lines += [f"vnominal_{code}          =  {nominal}", f"vtrip_{code}             =  {trip}"]
    return "\n".join(lines) + "\n"


class RampThresholds(unittest.TestCase):
    def test_known_thresholds(self):
        trips = {code: 0.57 + 30e-6 * (600 + 50 * code) for code in (0, 8, 15)}
        table = trim_bench.ramp_thresholds(log(trips), (0, 8, 15), 30e-6)
        self.assertAlmostEqual(table[0], 600, places=6)
        self.assertAlmostEqual(table[8], 1000, places=6)
        self.assertAlmostEqual(table[15], 1350, places=6)

    def test_gain_off_by_two_halves_thresholds(self):
        table = trim_bench.ramp_thresholds(log({8: 0.57 + 30e-6 * 1000}), (8,), 60e-6)
        self.assertAlmostEqual(table[8], 500, places=6)

    def test_trip_below_level_is_negative(self):
        table = trim_bench.ramp_thresholds(log({0: 0.567}), (0,), 30e-6)
        self.assertAlmostEqual(table[0], -100, places=6)

    def test_missing_code_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.ramp_thresholds(log({0: 0.6}), (0, 8), 30e-6)

    def test_failed_measure_fails(self):
        text = log({8: 0.6}).replace("vtrip_8             =  0.6", "vtrip_8 = failed")
        with self.assertRaises(RuntimeError):
            trim_bench.ramp_thresholds(text, (8,), 30e-6)

    def test_repeated_measure_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.ramp_thresholds(log({8: 0.6}) * 2, (8,), 30e-6)


class Target(unittest.TestCase):
    TABLE = ".param vth_0=0.578 vth_1=0.585\n.param target_0=770.5 target_1=695.0\n"

    def test_each_corner_its_own(self):
        self.assertEqual(trim_bench.target(0, self.TABLE), 770.5)
        self.assertEqual(trim_bench.target("1", self.TABLE), 695.0)

    def test_missing_corner_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.target(2, self.TABLE)


class Ramp(unittest.TestCase):
    def test_span_and_rate(self):
        block = trim_bench.ramp(8, 0.010, 0.022, 4e3)
        self.assertIn("alterparam vramp0 = 0.010000", block)
        self.assertIn("alterparam vramp1 = 0.022000", block)
        self.assertIn("tran 20n 4.0000e-06", block)


def firing(low, high):
    return f"fire_low = {low:.10e}\nfire_high = {high:.10e}\n"


class Bracketed(unittest.TestCase):
    def test_inside_gives_midpoint(self):
        self.assertAlmostEqual(trim_bench.bracketed(firing(1012.5, 1017.5), 900.0, 1100.0), 1015.0)

    def test_stopped_at_top_is_none(self):
        # the deck prints the bracket as it was written, to one decimal
        self.assertIsNone(trim_bench.bracketed(firing(1153.4, 1158.4), 838.6, 1158.4))

    def test_stopped_at_bottom_is_none(self):
        self.assertIsNone(trim_bench.bracketed(firing(838.6, 843.6), 838.6, 1158.4))

    def test_swapped_ends_fail(self):
        with self.assertRaises(RuntimeError):
            trim_bench.bracketed(firing(1017.5, 1012.5), 900.0, 1100.0)

    def test_outside_bracket_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.bracketed(firing(1200.0, 1210.0), 900.0, 1100.0)

    def test_missing_end_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.bracketed("fire_low = 1012.5\n", 900.0, 1100.0)


class ProductionCode(unittest.TestCase):
    def search(self, thresholds, target=1000, offset=0):
        asked = []

        def measure(code):
            asked.append(code)
            return thresholds[code]

        predicted = {code: value + offset for code, value in enumerate(thresholds)}
        code, measured = trim_bench.production_code(measure, predicted, target)
        return code, measured, asked

    def test_known_code(self):
        code, measured, _ = self.search([600 + 50 * code for code in range(16)], 1030)
        self.assertEqual(code, 9)
        self.assertEqual(set(measured), {9, 8})

    def test_prediction_off_by_two_codes(self):
        thresholds = [600 + 50 * code for code in range(16)]
        code, _, asked = self.search(thresholds, 1000, offset=-100)
        self.assertEqual(code, 8)
        self.assertEqual(asked[0], 10)

    def test_unequal_distances_both_orders(self):
        thresholds = [500 + 100 * code for code in range(16)]
        thresholds[5], thresholds[6] = 980, 1030
        self.assertEqual(self.search(thresholds)[0], 5)
        thresholds[5], thresholds[6] = 970, 1020
        self.assertEqual(self.search(thresholds)[0], 6)

    def test_clipped_at_top_code(self):
        code, measured, _ = self.search([100 + 20 * code for code in range(16)])
        self.assertEqual(code, 15)
        self.assertNotIn(16, measured)

    def test_clipped_at_code_zero(self):
        code, _, _ = self.search([1500 + 20 * code for code in range(16)])
        self.assertEqual(code, 0)

    def test_garbled_threshold_fails(self):
        thresholds = [600 + 50 * code for code in range(16)]
        thresholds[8] = float("nan")
        with self.assertRaises(ValueError):
            self.search(thresholds)


class FiringBlock(unittest.TestCase):
    def test_in_time_window(self):
        block = trim_bench.FIRING.format(code=8, low="900.0", high="1100.0", steps=8)
        self.assertIn("alterparam tinj = 5n", block)
        self.assertIn("from=5n to=24n", block)


if __name__ == "__main__":
    unittest.main()
