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


class OutsideScan(unittest.TestCase):
    def test_one_side_of_half(self):
        self.assertEqual(trim.outside_scan([(300, 100, 90), (100, 100, 50), (200, 100, 100)]), trim.Outside(True, 100))
        self.assertEqual(trim.outside_scan([(300, 100, 49), (100, 100, 0), (200, 100, 10)]), trim.Outside(False, 300))

    def test_curves_that_cross_half(self):
        falling = [(charge, injections, injections - hits) for charge, injections, hits in HalfPoint.POINTS]
        for points in (HalfPoint.POINTS, falling, HalfPoint.POINTS[2:3]):
            with self.subTest(points=points):
                self.assertIsNone(trim.outside_scan(points))

    def test_least_distance(self):
        self.assertEqual(trim.Outside(True, 700).least_distance(1000), 300)
        self.assertEqual(trim.Outside(True, 1200).least_distance(1000), 0)
        self.assertEqual(trim.Outside(False, 1300).least_distance(1000), 300)
        self.assertEqual(trim.Outside(False, 800).least_distance(1000), 0)

    def test_text(self):
        self.assertEqual(str(trim.Outside(True, 700)), "occupancy at or above 50% at every charge from 700 e")
        self.assertEqual(str(trim.Outside(False, 2500)), "occupancy below 50% at every charge up to 2500 e")


def alone(name, channel, codes=2):
    """Trim of one channel of a case file."""
    return trim.trim([row for row in trim.read_scurves(CASES / name, codes) if row[0] == channel], codes=codes)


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

    def test_codes_outside_the_scan_far_from_target(self):
        result = trimmed("trim_outside.csv")
        for channel, thresholds in generate.OUTSIDE.items():
            inside = {code: threshold for code, threshold in enumerate(thresholds) if 0 < threshold < 2500}
            self.assertEqual(sorted(result.thresholds[channel]), sorted(inside), f"channel {channel}")
            self.assertEqual(sorted(result.outside[channel]), sorted(set(range(16)) - set(inside)), f"channel {channel}")
            for code, threshold in inside.items():
                self.assertAlmostEqual(result.thresholds[channel][code], threshold, delta=2, msg=f"channel {channel} code {code}")
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 14, 1: 9, 2: 9, 3: 9, 4: 10})
        self.assertEqual(result.table[2], (9, 550))
        self.assertEqual(result.warnings, [
            "channel 0: no 50% point in the scan for codes 0-1 (occupancy below 50% at every charge up to 2500 e), not chosen",
            "channel 1: no 50% point in the scan for code 0 (occupancy at or above 50% at every charge from 0 e) "
            "and codes 14-15 (occupancy below 50% at every charge up to 2500 e), not chosen",
            "channel 2: no 50% point in the scan for codes 10-15 (occupancy below 50% at every charge up to 2500 e), not chosen",
            "channel 2: target 1000 e is outside its thresholds (100.0 to 550.0 e), code 9 is at the end of the range",
            "channel 3: no 50% point in the scan for code 0 (occupancy below 50% at every charge up to 2500 e), not chosen",
            "channel 3: thresholds fall as the code rises, at every step (DAC wired in reverse?)",
            "channel 4: no 50% point in the scan for code 9 (occupancy below 50% at every charge up to 2500 e), not chosen",
            "channel 4: thresholds do not rise from code 8 to 10 (1050.0 to 1000.0 e)",
        ])

    def test_chosen_code_just_nearer_than_the_bound(self):
        # the codes outside each scan could lie 300 e from the target, the chosen ones are 290 e away
        for name, expected in (("trim_bound_from_700.csv", 1290), ("trim_bound_up_to_1300.csv", 710)):
            for channel, code in ((0, 1), (3, 0)):
                with self.subTest(name=name, channel=channel):
                    result = alone(name, channel)
                    self.assertEqual(result.table[channel][0], code)
                    self.assertAlmostEqual(result.table[channel][1], expected, delta=2)
                    self.assertEqual(list(result.outside[channel]), [1 - code])
                    self.assertIn("not chosen", result.warnings[0])

    def test_outside_code_that_could_be_nearer_refused(self):
        # the chosen codes are 310 e from the target, 10 e beyond the bound of the code outside the scan
        for name, seen, chosen in (("trim_bound_from_700.csv", "at or above 50% at every charge from 700 e", "1310.0"),
                                   ("trim_bound_up_to_1300.csv", "below 50% at every charge up to 1300 e", "690.0")):
            for channel, code in ((1, 0), (2, 1)):
                with self.subTest(name=name, channel=channel):
                    with self.assertRaises(trim.TrimError) as caught:
                        alone(name, channel)
                    self.assertEqual(str(caught.exception), f"channel {channel}: no 50% point in the scan for code {1 - code} "
                                                            f"(occupancy {seen}), so code {code} at {chosen} e may not be the nearest")

    def test_every_code_outside_refused(self):
        with self.assertRaisesRegex(trim.TrimError, r"^channel 4: no 50% point in the scan for code 0 \(occupancy at or above 50% at every charge from 700 e\) "
                                                    r"and code 1 \(occupancy below 50% at every charge up to 2500 e\), so no code can be chosen$"):
            alone("trim_bound_from_700.csv", 4)
        with self.assertRaisesRegex(trim.TrimError, "^channel 4: .*so no code can be chosen$"):
            alone("trim_bound_up_to_1300.csv", 4)

    def test_every_refused_channel_listed(self):
        with self.assertRaises(trim.TrimError) as caught:
            trimmed("trim_bound_up_to_1300.csv", codes=2)
        self.assertEqual([line.partition(":")[0] for line in str(caught.exception).splitlines()], ["channel 1", "channel 2", "channel 4"])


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

    def accepted(self, text, codes=2):
        """Standard error and code table of a run that passes on text."""
        source = self.folder / "scurves.csv"
        source.write_text(text)
        out = self.folder / "whole.csv"
        status, errors = run(source, "--codes", codes, "--out", out)
        self.assertEqual(status, 0, errors)
        table = trim.read_table(out)[1]
        out.unlink()
        return errors, table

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
        noisy = [f"{line.rpartition(',')[0]},100" for line in lines_of(1, 0)]
        errors, table = self.accepted(GOOD.replace("\n".join(lines_of(1, 0)), "\n".join(noisy)))
        self.assertEqual(table[1][0], 1)
        self.assertIn("warning: channel 1: no 50% point in the scan for code 0 (occupancy at or above 50% at every charge from 0 e), not chosen", errors)

        # a scan that starts above the target could hide a code on it
        kept = [line for line in lines_of(1, 0) if int(line.split(",")[4]) >= 50]
        self.refused(GOOD.replace("\n".join(lines_of(1, 0)), "\n".join(kept)),
                     r"channel 1: no 50% point in the scan for code 0 \(occupancy at or above 50% at every charge from 1050 e\), so code 1 at 98\d\.\d e may not")

    def test_no_point_above_half(self):
        silent = [f"{line.rpartition(',')[0]},0" for line in lines_of(1, 1)]
        errors, table = self.accepted(GOOD.replace("\n".join(lines_of(1, 1)), "\n".join(silent)))
        self.assertEqual(table[1][0], 0)
        self.assertIn("warning: channel 1: no 50% point in the scan for code 1 (occupancy below 50% at every charge up to 2500 e), not chosen", errors)

        # a scan that stops below the target could hide a code on it
        kept = [line for line in lines_of(1, 1) if int(line.split(",")[4]) < 50]
        self.refused(GOOD.replace("\n".join(lines_of(1, 1)), "\n".join(kept)),
                     r"channel 1: no 50% point in the scan for code 1 \(occupancy below 50% at every charge up to 950 e\), so code 0 at 102\d\.\d e may not")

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
        with self.assertRaisesRegex(trim.TrimError, r"^channel 0: no 50% point in the scan for codes 0-4 \(occupancy at or above 50% at every charge from 500 e\), "
                                                    r"so code 5 at 5[45]\d\.\d e may not be the nearest$"):
            trim.trim_live(measure, [0], target=400, low_e=500)
        self.assertEqual(calls[:3], [(0, 0, 500), (0, 0, 3000), (0, 1, 500)])

    def test_codes_outside_the_range(self):
        measure, calls = model(generate.OUTSIDE)
        result, rows = trim.trim_live(measure, [0, 1], steps=12)
        self.assertEqual(calls[:5], [(0, 0, 0), (0, 0, 3000), (0, 1, 0), (0, 1, 3000), (0, 2, 0)])
        self.assertEqual(len(calls), 2 * 2 + 14 * 14 + 3 * 2 + 13 * 14)
        self.assertEqual(len(rows), len(calls))
        self.assertEqual(sorted(result.thresholds[1]), list(range(1, 14)))
        self.assertAlmostEqual(result.thresholds[1][9], 989.4, delta=2)
        self.assertEqual({channel: code for channel, (code, _) in result.table.items()}, {0: 14, 1: 9})
        self.assertEqual(result.warnings, [
            "channel 0: no 50% point in the scan for codes 0-1 (occupancy below 50% at every charge up to 3000 e), not chosen",
            "channel 1: no 50% point in the scan for code 0 (occupancy at or above 50% at every charge from 0 e) "
            "and codes 14-15 (occupancy below 50% at every charge up to 3000 e), not chosen",
        ])

        path = Path(tempfile.mkdtemp()) / "scurves.csv"
        self.addCleanup(shutil.rmtree, path.parent)
        trim.write_scurves(path, rows)
        again = trim.trim(trim.read_scurves(path), channels=2)
        self.assertEqual((again.thresholds, again.outside, again.table, again.warnings), (result.thresholds, result.outside, result.table, result.warnings))

    def test_swapped_hits_fail(self):
        measure, calls = model(generate.RISING)
        with self.assertRaisesRegex(trim.TrimError, "^channel 0 code 0: occupancy falls from 0.99 at 0 e to 0.00 at 3000 e as the charge rises$"):
            trim.trim_live(lambda channel, code, charge: (100, 100 - measure(channel, code, charge)[1]), [0])
        self.assertEqual(len(calls), 2)

    def test_bad_counts_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "hits 120 above injections 100"):
            trim.trim_live(lambda channel, code, charge: (100, 120), [0])
        with self.assertRaisesRegex(trim.TrimError, "channel 0 code 0 at 0 e: injections is below 1"):
            trim.trim_live(lambda channel, code, charge: (0, 0), [0])


if __name__ == "__main__":
    unittest.main()
