import contextlib
import importlib.util
import io
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from taypix import trim

CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("trim_generate", CASES / "trim_generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def trimmed(name, codes=16, target=1000):
    return trim.trim(trim.read_scurves(CASES / name, codes), target, codes)


def run(*arguments):
    """Exit status and standard error of the command line."""
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = trim.main([str(argument) for argument in arguments])
    return status, errors.getvalue()


class Generated(unittest.TestCase):
    def test_cases_match_generator(self):
        for name, text in generate.cases().items():
            self.assertEqual((CASES / name).read_text(), text, f"{name} is stale; run tests/cases/trim_generate.py")


class HalfPoint(unittest.TestCase):
    POINTS = [(0, 100, 0), (100, 100, 40), (200, 100, 60), (300, 100, 100)]

    def test_line_between_bracketing_points(self):
        self.assertAlmostEqual(trim.half_point(self.POINTS), 150)
        self.assertAlmostEqual(trim.half_point(self.POINTS[::-1]), 150)

    def test_unequal_counts(self):
        self.assertAlmostEqual(trim.half_point([(0, 50, 0), (100, 200, 80), (200, 40, 32), (300, 10, 10)]), 125)

    def test_crossings(self):
        self.assertEqual(trim.crossings(self.POINTS[::-1]), [150])
        self.assertEqual(trim.crossings([(0, 10, 0), (100, 10, 6), (200, 10, 4), (300, 10, 9)]), [50, 150, 250])

    def test_point_on_half(self):
        self.assertAlmostEqual(trim.half_point([(0, 100, 0), (120, 100, 50), (300, 100, 100)]), 120)

    def test_swapped_edge_fails(self):
        with self.assertRaisesRegex(ValueError, "falls"):
            trim.half_point([(charge, injections, injections - hits) for charge, injections, hits in self.POINTS])

    def test_charge_sign_fails(self):
        with self.assertRaisesRegex(ValueError, "falls"):
            trim.half_point([(-charge, injections, hits) for charge, injections, hits in self.POINTS])

    def test_no_bracket_fails(self):
        with self.assertRaisesRegex(ValueError, "no point below"):
            trim.half_point(self.POINTS[2:])
        with self.assertRaisesRegex(ValueError, "no point at or above"):
            trim.half_point(self.POINTS[:2])
        with self.assertRaises(ValueError):
            trim.half_point(self.POINTS[:1])


class FromFiles(unittest.TestCase):
    def assertThresholds(self, result, channels, scale, tolerance):
        for channel, thresholds in channels.items():
            for code, threshold in enumerate(thresholds):
                self.assertAlmostEqual(result.thresholds[channel][code], scale * threshold, delta=tolerance, msg=f"channel {channel} code {code}")

    def test_synthetic_scurves(self):
        result = trimmed("trim_erf.csv")
        self.assertThresholds(result, generate.RISING, 1, 2)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 14, 1: 9, 2: 6})
        self.assertEqual(result.warnings, [])

    def test_gain_off_by_two(self):
        result = trimmed("trim_gain_double.csv")
        self.assertThresholds(result, generate.RISING, 2, 4)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 4, 1: 1, 2: 0})
        self.assertEqual(len(result.warnings), 1)
        self.assertIn("channel 2: target 1000 e is outside", result.warnings[0])

    def test_reversed_code_order(self):
        result = trimmed("trim_reversed.csv")
        self.assertThresholds(result, generate.REVERSED, 1, 2)
        self.assertEqual(result.table[0][0], 9)
        self.assertEqual(result.table[1][0], 9)
        self.assertIn("channel 0: thresholds fall as the code rises, at every step", result.warnings[0])
        self.assertIn("channel 1: thresholds do not rise from code 8 to 9", result.warnings[1])
        self.assertEqual(len(result.warnings), 2)

    def test_unequal_distances_both_orders(self):
        result = trimmed("trim_two_codes.csv", codes=2)
        self.assertThresholds(result, generate.TWO_CODES, 1, 2)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 0, 1: 1, 2: 1, 3: 0})

    def test_drawn_scurves(self):
        # 1000 injections a point leave about 4 e rms on each threshold
        result = trimmed("trim_drawn.csv")
        self.assertThresholds(result, {0: generate.RISING[1]}, 1, 20)
        self.assertEqual(result.table[0][0], 9)

    def test_glitch_reported(self):
        text = (CASES / "trim_erf.csv").read_text().replace("\n0,3,100,100,0\n", "\n0,3,100,100,60\n")
        result = trim.trim(trim.parse_scurves(text))
        self.assertAlmostEqual(result.thresholds[0][3], 450, delta=2)
        self.assertEqual(result.warnings, ["channel 0 code 3: occupancy crosses 50% 3 times between 75 and 425 e, threshold taken at 450.0 e"])

    def test_target(self):
        result = trimmed("trim_erf.csv", target=800)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 10, 1: 6, 2: 2})


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.out = self.folder / "codes.csv"
        self.addCleanup(shutil.rmtree, self.folder)

    def test_writes_table(self):
        status, errors = run(CASES / "trim_erf.csv", "--target", 1000, "--out", self.out)
        self.assertEqual((status, errors), (0, ""))
        target, table = trim.read_table(self.out)
        self.assertEqual(target, 1000)
        self.assertEqual({channel: code for channel, (code, _) in table.items()}, {0: 14, 1: 9, 2: 6})
        self.assertAlmostEqual(table[1][1], 989.4, delta=2)
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["codes.csv"])

    def test_table_readable_like_any_new_file(self):
        umask = os.umask(0o022)
        try:
            run(CASES / "trim_erf.csv", "--out", self.out)
        finally:
            os.umask(umask)
        self.assertEqual(self.out.stat().st_mode & 0o777, 0o644)

    def test_warnings_do_not_stop_the_table(self):
        status, errors = run(CASES / "trim_reversed.csv", "--out", self.out)
        self.assertEqual(status, 0)
        self.assertIn("wired in reverse", errors)
        self.assertEqual(trim.read_table(self.out)[1][0][0], 9)

    def test_missing_input_fails(self):
        status, errors = run(self.folder / "absent.csv", "--out", self.out)
        self.assertEqual(status, 1)
        self.assertFalse(self.out.exists())


GOOD = (CASES / "trim_two_codes.csv").read_text()


def lines_of(channel, code, text=GOOD):
    return [line for line in text.splitlines() if line.startswith(f"{channel},{code},")]


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.out = self.folder / "codes.csv"
        self.out.write_text("# target_e=1000\nchannel,code,threshold_e\n0,1,1003.0\n")
        self.before = self.out.read_bytes()

    def refused(self, text, pattern, codes=2, channels=None):
        """The command refuses text with a message matching pattern and leaves the earlier table alone."""
        source = self.folder / "scurves.csv"
        source.write_text(text)
        status, errors = run(source, "--codes", codes, *(["--channels", channels] if channels else []), "--out", self.out)
        self.assertEqual(status, 1, errors)
        self.assertRegex(errors, pattern)
        self.assertEqual(self.out.read_bytes(), self.before)
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["codes.csv", "scurves.csv"])

    def test_good_input_passes(self):
        source = self.folder / "scurves.csv"
        source.write_text(GOOD)
        self.assertEqual(run(source, "--codes", 2, "--out", self.out)[0], 0)

    def test_missing_column(self):
        text = "\n".join(line.rpartition(",")[0] if not line.startswith("#") else line for line in GOOD.splitlines())
        self.refused(text, "missing columns hits")

    def test_no_header(self):
        self.refused(GOOD.replace("channel,code,charge_e,injections,hits\n", ""), "missing columns")

    def test_repeated_column(self):
        self.refused(GOOD.replace("injections,hits\n", "injections,hits,hits\n"), "repeated columns hits")

    def test_empty(self):
        self.refused("", "no header")
        self.refused("channel,code,charge_e,injections,hits\n", "no points")

    def test_not_numbers(self):
        line = lines_of(0, 1)[10]
        channel, code, charge, injections, hits = line.split(",")
        for bad, pattern in ((f"{channel},{code},abc,{injections},{hits}", "charge_e is not a number"),
                             (f"{channel},{code},nan,{injections},{hits}", "charge_e is not finite"),
                             (f"{channel},{code},{charge},{injections},", "hits is not an integer"),
                             (f"{channel},1.5,{charge},{injections},{hits}", "code is not an integer"),
                             (f"x,{code},{charge},{injections},{hits}", "channel is not an integer"),
                             (f"{channel},{code},{charge},{injections}", "4 fields where the header has 5")):
            with self.subTest(bad=bad):
                self.refused(GOOD.replace(line + "\n", bad + "\n"), pattern)

    def test_hits_above_injections(self):
        line = lines_of(2, 0)[-1]
        self.refused(GOOD.replace(line + "\n", line.rpartition(",")[0] + ",101\n"), "hits 101 above injections 100")

    def test_negative_counts(self):
        line = lines_of(2, 0)[0]
        channel, code, charge, injections, hits = line.split(",")
        for bad, pattern in ((f"{channel},{code},{charge},{injections},-1", "hits is below 0"),
                             (f"{channel},{code},{charge},-100,{hits}", "injections is below 1"),
                             (f"{channel},{code},{charge},0,0", "injections is below 1"),
                             (f"-1,{code},{charge},{injections},{hits}", "channel is below 0")):
            with self.subTest(bad=bad):
                self.refused(GOOD.replace(line + "\n", bad + "\n"), pattern)

    def test_duplicate_point(self):
        line = lines_of(3, 1)[20]
        self.refused(GOOD.replace(line + "\n", line + "\n" + line + "\n"), "channel 3 code 1 at .* repeats line")

    def test_code_outside_range(self):
        self.refused(GOOD, "code 1 is outside 0 to 0", codes=1)

    def test_no_point_below_half(self):
        kept = [line for line in lines_of(1, 0) if int(line.split(",")[4]) >= 50]
        self.refused(GOOD.replace("\n".join(lines_of(1, 0)), "\n".join(kept)), "channel 1 code 0: no point below 50%")

    def test_no_point_above_half(self):
        kept = [line for line in lines_of(1, 1) if int(line.split(",")[4]) < 50]
        self.refused(GOOD.replace("\n".join(lines_of(1, 1)), "\n".join(kept)), "channel 1 code 1: no point at or above 50%")

    def test_swapped_hits_and_misses(self):
        swapped = [f"{line.rpartition(',')[0]},{100 - int(line.rpartition(',')[2])}" for line in lines_of(0, 0)]
        self.refused(GOOD.replace("\n".join(lines_of(0, 0)), "\n".join(swapped)), "channel 0 code 0: occupancy falls")

    def test_missing_code(self):
        self.refused(GOOD.replace("\n".join(lines_of(2, 1)) + "\n", ""), "channel 2: no points for codes 1")

    def test_missing_channel(self):
        source = self.folder / "scurves.csv"
        source.write_text(GOOD)
        self.assertEqual(run(source, "--codes", 2, "--channels", 4, "--out", self.folder / "whole.csv")[0], 0)
        (self.folder / "whole.csv").unlink()
        without = GOOD.replace("\n".join(lines_of(1, 0) + lines_of(1, 1)) + "\n", "")
        self.refused(without, "no points for channels 1$", codes=2, channels=4)
        self.refused(GOOD, "channels 3 are outside 0 to 2", codes=2, channels=3)
        self.refused(without, "no points for channels 1, 4-5", codes=2, channels=6)

    def test_every_problem_listed(self):
        text = GOOD.replace(lines_of(0, 0)[3], "0,0,abc,100,0").replace(lines_of(3, 1)[5], "3,1,250,100,-4")
        self.refused(text, "(?s)charge_e is not a number.*hits is below 0")


class Atomic(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.out = self.folder / "codes.csv"
        self.out.write_text("# target_e=1000\nchannel,code,threshold_e\n0,1,1003.0\n")
        self.before = self.out.read_bytes()

    def test_failure_while_writing(self):
        result = trimmed("trim_erf.csv")
        result.table[2] = (6, None)
        with self.assertRaises(TypeError):
            trim.write_table(self.out, result)
        self.assertEqual(self.out.read_bytes(), self.before)
        self.assertEqual(os.listdir(self.folder), ["codes.csv"])

    def test_failure_at_rename(self):
        result = trimmed("trim_erf.csv")
        with mock.patch("taypix.trim.os.replace", side_effect=OSError("disk full")):
            status, errors = run(CASES / "trim_erf.csv", "--out", self.out)
            with self.assertRaises(OSError):
                trim.write_table(self.folder / "new.csv", result)
        self.assertEqual(status, 1)
        self.assertIn("disk full", errors)
        self.assertEqual(self.out.read_bytes(), self.before)
        self.assertEqual(os.listdir(self.folder), ["codes.csv"])


def model(thresholds, gain=1.0, injections=100):
    """A channel that counts hits on an error-function S-curve; the charge reaching it is charge_e / gain."""
    calls = []

    def measure(channel, code, charge_e):
        calls.append((channel, code, charge_e))
        return injections, round(injections * generate.occupancy(charge_e / gain, thresholds[channel][code]))

    return measure, calls


class Live(unittest.TestCase):
    def test_known_thresholds(self):
        measure, calls = model(generate.RISING)
        result, rows = trim.trim_live(measure, [0, 1, 2], steps=12)
        for channel, thresholds in generate.RISING.items():
            for code, threshold in enumerate(thresholds):
                self.assertAlmostEqual(result.thresholds[channel][code], threshold, delta=2)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 14, 1: 9, 2: 6})
        self.assertEqual(len(calls), 3 * 16 * 14)
        self.assertEqual(len(rows), len(calls))

    def test_gain_off_by_two(self):
        measure, _ = model(generate.RISING, gain=2.0)
        result, _ = trim.trim_live(measure, [0, 1], steps=12)
        self.assertAlmostEqual(result.thresholds[0][14], 2000, delta=4)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 4, 1: 1})

    def test_unequal_distances_both_orders(self):
        measure, _ = model(generate.TWO_CODES)
        result, _ = trim.trim_live(measure, [0, 1, 2, 3], codes=2)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 0, 1: 1, 2: 1, 3: 0})

    def test_recorded_points_trim_again(self):
        measure, _ = model(generate.REVERSED)
        result, rows = trim.trim_live(measure, [0, 1], steps=8)
        path = Path(tempfile.mkdtemp()) / "scurves.csv"
        self.addCleanup(shutil.rmtree, path.parent)
        trim.write_scurves(path, rows)
        again = trim.trim(trim.read_scurves(path))
        self.assertEqual(again.thresholds, result.thresholds)
        self.assertEqual(again.table, result.table)
        self.assertEqual(again.warnings, result.warnings)

    def test_range_not_bracketing_fails(self):
        measure, calls = model(generate.RISING)
        with self.assertRaisesRegex(trim.TrimError, "does not bracket"):
            trim.trim_live(measure, [0], low_e=500)
        self.assertEqual(len(calls), 1)

    def test_bad_counts_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "hits 120 above injections 100"):
            trim.trim_live(lambda channel, code, charge: (100, 120), [0])
        with self.assertRaisesRegex(trim.TrimError, "channel 0 code 0 at 0 e: injections is below 1"):
            trim.trim_live(lambda channel, code, charge: (0, 0), [0])


if __name__ == "__main__":
    unittest.main()
