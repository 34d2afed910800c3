import unittest

from taypix.codes import lsb, nearest_code


class NearestCode(unittest.TestCase):
    def test_known_table(self):
        table = [600 + 50 * code for code in range(16)]
        self.assertEqual(nearest_code(table, 1000), 8)
        self.assertEqual(nearest_code(table, 1020), 8)
        self.assertEqual(nearest_code(table, 1030), 9)

    def test_unequal_distances_both_orders(self):
        self.assertEqual(nearest_code([980, 1030], 1000), 0)
        self.assertEqual(nearest_code([1030, 980], 1000), 1)

    def test_reversed_code_order(self):
        table = [600 + 50 * code for code in range(16)]
        self.assertEqual(nearest_code(table[::-1], 1000), 7)

    def test_tie_takes_lower_code(self):
        self.assertEqual(nearest_code([975, 1025], 1000), 0)

    def test_garbled_input_fails(self):
        for table in ([], [float("nan"), 1000], [1000, None], ["1000"]):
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


if __name__ == "__main__":
    unittest.main()
