import unittest

from taypix.codes import estimated_code, interpolated, lsb, nearest_code


class NearestCode(unittest.TestCase):
    def test_known_table(self):
        table = [600 + 50 * code for code in range(16)]
        self.assertEqual(nearest_code(table, 1000), 8)
        self.assertEqual(nearest_code(table, 1020), 8)
        self.assertEqual(nearest_code(table, 1030), 9)

    def test_unequal_distances_both_orders(self):
        self.assertEqual(nearest_code([980, 1030], 1000), 0)
        self.assertEqual(nearest_code([1030, 980], 1000), 1)

    def test_measured_codes_only(self):
        self.assertEqual(nearest_code({7: 960, 8: 1030, 9: 1100}, 1000), 8)
        self.assertEqual(nearest_code({9: 1100, 8: 1030, 7: 985}, 1000), 7)

    def test_reversed_code_order(self):
        table = [600 + 50 * code for code in range(16)]
        self.assertEqual(nearest_code(table[::-1], 1000), 7)

    def test_tie_takes_lower_code(self):
        self.assertEqual(nearest_code([975, 1025], 1000), 0)

    def test_garbled_input_fails(self):
        for table in ([], [float("nan"), 1000], [1000, None], ["1000"], {3: True}):
            with self.assertRaises(ValueError):
                nearest_code(table, 1000)


class Step(unittest.TestCase):
    def test_known_step(self):
        self.assertAlmostEqual(lsb([600 + 50 * code for code in range(16)]), 50)

    def test_sign_follows_order(self):
        self.assertAlmostEqual(lsb([1350 - 50 * code for code in range(16)]), -50)

    def test_one_code_fails(self):
        with self.assertRaises(ValueError):
            lsb([1000])


class Estimate(unittest.TestCase):
    KNOWN = {0: 100, 8: 740, 15: 1300}

    def test_line_between_and_beyond(self):
        self.assertAlmostEqual(interpolated(self.KNOWN, 4), 420)
        self.assertAlmostEqual(interpolated(self.KNOWN, 12), 1060)
        self.assertAlmostEqual(interpolated({0: 100, 8: 740}, 15), 1300)

    def test_code_nearest_target(self):
        self.assertEqual(estimated_code(self.KNOWN, 770), 8)
        self.assertEqual(estimated_code(self.KNOWN, 1000), 11)

    def test_reversed_slope(self):
        self.assertEqual(estimated_code({0: 1300, 15: 100}, 1000), 4)

    def test_target_out_of_range_clips(self):
        self.assertEqual(estimated_code(self.KNOWN, 5000), 15)
        self.assertEqual(estimated_code(self.KNOWN, -5000), 0)

    def test_one_code_fails(self):
        with self.assertRaises(ValueError):
            estimated_code({8: 740}, 770)


if __name__ == "__main__":
    unittest.main()
