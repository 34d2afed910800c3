import importlib.util
import unittest
from pathlib import Path

spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches/trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def log(gain, trips, nominal=0.57):
    lines = [f"gain = {gain}"]
    for trip in trips:
        lines += [f"vnominal            =  {nominal}", f"vtrip               =  {trip} at= 1.0e-05"]
    return "\n".join(lines) + "\n"


class Thresholds(unittest.TestCase):
    def test_known_thresholds(self):
        trips = [0.57 + 30e-6 * (600 + 50 * code) for code in range(16)]
        table, gain = trim_bench.thresholds(log(30e-6, trips))
        self.assertAlmostEqual(gain, 30e-6)
        for code, value in enumerate(table):
            self.assertAlmostEqual(value, 600 + 50 * code, places=6)

    def test_gain_off_by_two_halves_thresholds(self):
        trips = [0.57 + 30e-6 * 1000] * 16
        table, _ = trim_bench.thresholds(log(60e-6, trips))
        self.assertAlmostEqual(table[8], 500, places=6)

    def test_trip_below_level_is_negative(self):
        table, _ = trim_bench.thresholds(log(30e-6, [0.567] * 16))
        self.assertAlmostEqual(table[0], -100, places=6)

    def test_missing_code_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.thresholds(log(30e-6, [0.6] * 15))

    def test_failed_measure_fails(self):
        text = log(30e-6, [0.6] * 16).replace("vtrip               =  0.6 at= 1.0e-05", "vtrip = failed", 1)
        with self.assertRaises(RuntimeError):
            trim_bench.thresholds(text)

    def test_non_positive_gain_fails(self):
        with self.assertRaises(RuntimeError):
            trim_bench.thresholds(log(-30e-6, [0.6] * 16))


if __name__ == "__main__":
    unittest.main()
