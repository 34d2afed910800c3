import math
import unittest

from taypix.noise import integrate, read_raw, shares

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xch.xcsa.xm1.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t4\tonoise_rshot\tvoltage-density
Values:
 0\t1.0e+00
\t2.0e+00
\t1.0e+00
\t1.0e+00
\t2.0e+00
 1\t2.0e+00
\t2.0e+00
\t1.0e+00
\t1.0e+00
\t2.0e+00
 2\t3.0e+00
\t2.0e+00
\t1.0e+00
\t1.0e+00
\t2.0e+00
"""


class Raw(unittest.TestCase):
    def test_reads_every_vector(self):
        vectors = read_raw(RAW)
        self.assertEqual(vectors["frequency"], [1, 2, 3])
        self.assertEqual(vectors["onoise_rshot"], [2, 2, 2])

    def test_cut_file_fails(self):
        with self.assertRaises(ValueError):
            read_raw(RAW[:-40])

    def test_not_a_raw_file_fails(self):
        with self.assertRaises(ValueError):
            read_raw("ngspice error\n")


class Integral(unittest.TestCase):
    def test_flat_density(self):
        # 2 V/rtHz over 2 Hz is sqrt(8) V.
        self.assertAlmostEqual(integrate([1, 2, 3], [2, 2, 2]), math.sqrt(8))

    def test_quarter_power_halves_rms(self):
        self.assertAlmostEqual(integrate([0, 4], [1, 1]), 2 * integrate([0, 1], [1, 1]))


class Shares(unittest.TestCase):
    def test_device_and_resistor_largest_first(self):
        table = shares(read_raw(RAW))
        self.assertEqual(list(table), ["rshot", "xch.xcsa.xm1"])
        self.assertAlmostEqual(table["rshot"], 2 * table["xch.xcsa.xm1"])


if __name__ == "__main__":
    unittest.main()
