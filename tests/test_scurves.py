import importlib.util
import math
import statistics
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("scurves", ROOT / "scripts/scurves.py")
scurves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scurves)


def sample(offset, excess, step):
    return {"untrimmed_e": offset, "trimmed_e": 760.0, "fired_trimmed_e": 760.0 + excess, "range_above_mid_e": 7 * step}


# Offsets 1000 +- 100 e, excess 250 +- 50 e in step with them, DAC step 110 or 130 e.
SAMPLES = [sample(1000 + 100 * sign, 250 + 50 * sign, 120 + 10 * sign) for sign in (1, -1) * 6]


class Figures(unittest.TestCase):
    def test_known_values(self):
        found = scurves.figures("a = 1.5\nnoise\nb = -2e3\n", ("b", "a"), "text")
        self.assertEqual(found, {"a": 1.5, "b": -2000.0})

    def test_missing_repeated_or_garbled_fail(self):
        for text, pattern in (("a = 1\n", "0 lines of b"), ("a = 1\nb = 2\nb = 3\n", "2 lines of b"),
                              ("a = 1\nb = x\n", "b is not a number"), ("a = 1\nb = inf\n", "b is not finite")):
            with self.subTest(text=text), self.assertRaisesRegex(scurves.ScurveError, pattern):
                scurves.figures(text, ("a", "b"), "text")


class Samples(unittest.TestCase):
    def test_read_in_sample_order(self):
        found = scurves.read_samples(CASES / "scurves_samples")
        self.assertEqual([round(one["untrimmed_e"], 1) for one in found], [792.9, 1182.0, 538.9])
        self.assertAlmostEqual(found[0]["fired_trimmed_e"], 994.10)

    def test_garbled_sample_fails(self):
        with self.assertRaisesRegex(scurves.ScurveError, "fired_trimmed_e is not finite"):
            scurves.read_samples(CASES / "scurves_samples_garbled")

    def test_known_spread(self):
        found = scurves.sample_spread(SAMPLES)
        self.assertAlmostEqual(found.offset_e, statistics.stdev([1100, 900] * 6))
        self.assertAlmostEqual(found.offset_e, 104.45, places=2)
        self.assertAlmostEqual(found.comparator_e, found.offset_e / 2)
        self.assertAlmostEqual(found.correlation, 1.0)
        self.assertAlmostEqual(found.step, statistics.stdev([130, 110] * 6) / 120)

    def test_spread_scales_and_signs(self):
        double = [sample(2 * one["untrimmed_e"], 2 * (one["fired_trimmed_e"] - one["trimmed_e"]), one["range_above_mid_e"] / 7) for one in SAMPLES]
        self.assertAlmostEqual(scurves.sample_spread(double).offset_e, 2 * scurves.sample_spread(SAMPLES).offset_e)
        against = [sample(one["untrimmed_e"], 500 - (one["fired_trimmed_e"] - one["trimmed_e"]), 120) for one in SAMPLES]
        self.assertAlmostEqual(scurves.sample_spread(against).correlation, -1.0)

    def test_too_few_or_flat_samples_fail(self):
        with self.assertRaisesRegex(scurves.ScurveError, "9 samples"):
            scurves.sample_spread(SAMPLES[:9])
        with self.assertRaisesRegex(scurves.ScurveError, "do not differ"):
            scurves.sample_spread([sample(1000, 250 + 50 * sign, 120) for sign in (1, -1) * 6])
        with self.assertRaisesRegex(scurves.ScurveError, "not positive"):
            scurves.sample_spread(SAMPLES[:-1] + [sample(1000, 250, 0)])


class Noise(unittest.TestCase):
    def test_enc_row(self):
        self.assertAlmostEqual(scurves.read_enc(CASES / "scurves_values.csv"), 121.842, places=3)

    def test_missing_or_garbled_enc_fails(self):
        text = (CASES / "scurves_values.csv").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            for changed, pattern in ((text.replace("\nenc,", "\nenc_warm,"), "0 rows of enc"),
                                     (text.replace("121.84199594", "x"), "no value"),
                                     (text.replace("121.84199594", "-121.8"), "not a noise"),
                                     (text + text.splitlines()[1] + "\n", "2 rows of enc")):
                path.write_text(changed)
                with self.subTest(pattern=pattern), self.assertRaisesRegex(scurves.ScurveError, pattern):
                    scurves.read_enc(path)


class Pixels(unittest.TestCase):
    SPREAD = scurves.Spread(offset_e=200.0, comparator_e=80.0, correlation=-0.4, step=0.03)

    def test_fixed_seed(self):
        self.assertEqual(scurves.draw_pixels(5, self.SPREAD), scurves.draw_pixels(5, self.SPREAD))
        self.assertNotEqual(scurves.draw_pixels(5, self.SPREAD), scurves.draw_pixels(5, self.SPREAD, seed=3))

    def test_drawn_spread(self):
        pixels = scurves.draw_pixels(20000, self.SPREAD)
        offsets, comparators, scales = ([pixel[index] for pixel in pixels] for index in (1, 2, 3))
        self.assertAlmostEqual(statistics.stdev(offsets), 200, delta=5)
        self.assertAlmostEqual(statistics.stdev(comparators), 80, delta=2)
        self.assertAlmostEqual(statistics.correlation(offsets, comparators), -0.4, delta=0.03)
        self.assertAlmostEqual(statistics.mean(scales), 1.0, delta=0.002)
        self.assertAlmostEqual(statistics.stdev(scales), 0.03, delta=0.002)
        self.assertEqual(len({pixel[0] for pixel in pixels}), 20000)

    def test_pixel_file(self):
        text = scurves.pixel_file(scurves.draw_pixels(3, self.SPREAD), 120.0)
        self.assertEqual(text.count("channel_model #("), 3)
        self.assertEqual(text.count(".inject(charge_e)"), 3)
        self.assertIn(".TRIM(trim[2]), .COMP(), .HIT(hit[2])", text)
        self.assertIn(".ENC_E(120.000)", text)


class Results(unittest.TestCase):
    def test_known_spread(self):
        for values in ([900.0, 1100.0, 1030.0], [1030.0, 1100.0, 900.0]):
            mean, sigma, rms = scurves.spread(values, 1000)
            self.assertAlmostEqual(mean, 1010)
            self.assertAlmostEqual(sigma, statistics.stdev(values))
            self.assertAlmostEqual(rms, math.sqrt((100 ** 2 + 100 ** 2 + 30 ** 2) / 3))
        self.assertAlmostEqual(scurves.spread([900.0, 1100.0], 1200)[2], math.sqrt((300 ** 2 + 100 ** 2) / 2))

    def test_too_few_or_not_finite_fail(self):
        with self.assertRaises(scurves.ScurveError):
            scurves.spread([1000.0], 1000)
        with self.assertRaises(scurves.ScurveError):
            scurves.spread([1000.0, math.nan], 1000)

    def test_firing_spread_leaves_out_silent_channels(self):
        firing = {0: (8, 900.0), 1: (8, -1.0), 2: (8, 1100.0), 3: (9, 40000.0)}
        (mean, sigma, rms), silent = scurves.firing_spread(firing, 1000)
        self.assertEqual(silent, 2)
        self.assertAlmostEqual(mean, 1000)
        self.assertAlmostEqual(sigma, statistics.stdev([900, 1100]))
        self.assertAlmostEqual(rms, 100)

    def test_half_points(self):
        rows = [(0, 5, 900.0, 100, 20), (0, 5, 1000.0, 100, 70), (1, 9, 1100.0, 100, 90), (1, 9, 1000.0, 100, 10)]
        self.assertEqual({channel: round(value, 3) for channel, value in scurves.half_points(rows).items()}, {0: 960.0, 1: 1050.0})
        with self.assertRaisesRegex(scurves.ScurveError, "channel 0 has 2 codes"):
            scurves.half_points(rows + [(0, 6, 1000.0, 100, 70)])
        with self.assertRaisesRegex(scurves.ScurveError, "channel 1"):
            scurves.half_points([(1, 9, 1100.0, 100, 10), (1, 9, 1000.0, 100, 90)])

    def test_firing_list(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "firing.csv"
            path.write_text("channel,code,firing_e\n1,7,990.5\n0,8,-1.00\n")
            self.assertEqual(scurves.read_firing(path, 2), {0: (8, -1.0), 1: (7, 990.5)})
            for text, pattern in (("channel,code,firing_e\n0,8,990.5\n", "1 channels, 2 expected"),
                                  ("channel,code,firing_e\n0,8,990.5\n1,x,2\n", "garbled"),
                                  ("channel,firing_e\n0,990.5\n1,2\n", "not a firing list")):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaisesRegex(scurves.ScurveError, pattern):
                    scurves.read_firing(path, 2)

    def test_merged_headers_must_agree(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second, target = (Path(folder) / name for name in ("a.csv", "b.csv", "all.csv"))
            first.write_text("channel,code\n0,1\n")
            second.write_text("channel,code\n1,2\n")
            scurves.merged([first, second], target)
            self.assertEqual(target.read_text(), "channel,code\n0,1\n1,2\n")
            second.write_text("code,channel\n2,1\n")
            with self.assertRaisesRegex(scurves.ScurveError, "another header"):
                scurves.merged([first, second], target)


if __name__ == "__main__":
    unittest.main()
