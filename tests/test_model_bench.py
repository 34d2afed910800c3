import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

# The synthetic pulse: 1000 e at 30 uV/e, rise 1.5 ns, decay 6 ns, 0.8 ns dead time, arriving at 20 ns
# on a 0.6 V baseline.
ARRIVAL_S = 20e-9


def pulse():
    return model_bench.waveform(CASES / "model_pulse_1000e.txt")


class PulseParameters(unittest.TestCase):
    def test_known_gain_and_baseline(self):
        found = model_bench.pulse_parameters(*pulse(), ARRIVAL_S, 1000)
        self.assertAlmostEqual(found["baseline_v"], 0.6, places=9)
        self.assertAlmostEqual(found["gain_v_per_e"] * 1e6, 30.0, delta=0.05)

    def test_charge_off_by_two_halves_gain(self):
        found = model_bench.pulse_parameters(*pulse(), ARRIVAL_S, 2000)
        self.assertAlmostEqual(found["gain_v_per_e"] * 1e6, 15.0, delta=0.05)

    def test_known_shape(self):
        found = model_bench.fit_shape(*pulse(), ARRIVAL_S, 1000)
        self.assertAlmostEqual(found["tau_rise_ns"], 1.5, delta=0.05)
        self.assertAlmostEqual(found["tau_decay_ns"], 6.0, delta=0.1)
        self.assertAlmostEqual(found["dead_ns"], 0.8, delta=0.05)
        self.assertAlmostEqual(found["gain_v_per_e"] * 1e6, 30.0, delta=0.1)

    def test_rising_pulse_fails(self):
        times, values = pulse()
        flipped = [1.2 - value for value in values]
        with self.assertRaises(RuntimeError):
            model_bench.pulse_parameters(times, flipped, ARRIVAL_S, 1000)
        with self.assertRaises(RuntimeError):
            model_bench.fit_shape(times, flipped, ARRIVAL_S, 1000)

    def test_return_slew_of_a_ramp(self):
        # 300 mV that returns at 10 mV/ns from 25 ns
        times = [index * 0.1e-9 for index in range(700)]
        values = []
        for time in times:
            nanoseconds = time * 1e9
            if nanoseconds < 20:
                drop = 0.0
            elif nanoseconds < 25:
                drop = 0.3 * (nanoseconds - 20) / 5
            else:
                drop = max(0.0, 0.3 - 0.01 * (nanoseconds - 25))
            values.append(0.6 - drop)
        self.assertAlmostEqual(model_bench.return_slew(times, values, ARRIVAL_S), 0.01, delta=1e-4)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(RuntimeError):
            model_bench.waveform(CASES / "model_no_such_pulse.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(RuntimeError):
            model_bench.waveform(CASES / "model_pulse_garbled.txt")

    def test_short_file_fails(self):
        path = CASES / "model_pulse_1000e.txt"
        lines = path.read_text().splitlines()[:5]
        short = Path(self.id().replace(".", "_") + ".txt")
        try:
            short.write_text("\n".join(lines) + "\n")
            with self.assertRaises(RuntimeError):
                model_bench.waveform(short)
        finally:
            short.unlink(missing_ok=True)

    def test_missing_figure_fails(self):
        with self.assertRaises(RuntimeError):
            model_bench.trim.single("trip_1 = 0.59\n", "trip_0")


class DacTransfer(unittest.TestCase):
    def trips(self, steps):
        levels = [0.0]
        for step in steps:
            levels.append(levels[-1] + step)
        return {code: 0.6 - level for code, level in enumerate(levels)}

    def test_even_steps(self):
        levels, lsb, dnl = model_bench.dac_transfer(self.trips([0.003] * 15), 0.6)
        self.assertAlmostEqual(lsb, 0.003, places=9)
        self.assertAlmostEqual(dnl, 0.0, places=6)
        self.assertAlmostEqual(levels[8], 0.024, places=9)

    def test_short_bit_gives_large_dnl(self):
        # the 4-unit bit drawn with 2 units: code 4 is 2 LSB low
        units = [code & 1 | (code >> 1 & 1) * 2 | (code >> 2 & 1) * 2 | (code >> 3 & 1) * 8 for code in range(16)]
        trips = {code: 0.6 - 0.003 * units[code] for code in range(16)}
        _, _, dnl = model_bench.dac_transfer(trips, 0.6)
        self.assertGreater(dnl, 1.5)

    def test_large_step_in_either_order(self):
        one = [0.003] * 15
        one[3] = 0.0045
        two = [0.003] * 15
        two[11] = 0.0045
        for steps in (one, two):
            _, lsb, dnl = model_bench.dac_transfer(self.trips(steps), 0.6)
            self.assertAlmostEqual(dnl, 0.0045 / lsb - 1, places=6)

    def test_reversed_codes_fail(self):
        trips = self.trips([0.003] * 15)
        reversed_trips = {code: trips[15 - code] for code in range(16)}
        with self.assertRaises(RuntimeError):
            model_bench.dac_transfer(reversed_trips, 0.6)

    def test_missing_code_fails(self):
        trips = self.trips([0.003] * 15)
        del trips[7]
        with self.assertRaises(RuntimeError):
            model_bench.dac_transfer(trips, 0.6)


class DiscriminatorFit(unittest.TestCase):
    def test_known_area_and_delay(self):
        rest, pole, area, delay = 0.02, 2.0, 0.0016, 4.0
        delays = {overdrive: model_bench.area_crossing_ns(overdrive, rest, pole, area) + delay
                  for overdrive in (0.001, 0.002, 0.004, 0.008, 0.016)}
        found_area, found_delay = model_bench.fit_discriminator(delays, rest, pole)
        self.assertAlmostEqual(found_area / area, 1.0, delta=0.03)
        self.assertAlmostEqual(found_delay, delay, delta=0.1)

    def test_area_doubles_with_slower_comparator(self):
        rest, pole = 0.02, 2.0
        delays = {overdrive: model_bench.area_crossing_ns(overdrive, rest, pole, 0.0032) + 4.0
                  for overdrive in (0.001, 0.002, 0.004, 0.008, 0.016)}
        found_area, _ = model_bench.fit_discriminator(delays, rest, pole)
        self.assertAlmostEqual(found_area / 0.0032, 1.0, delta=0.03)

    def test_too_few_delays_fail(self):
        with self.assertRaises(RuntimeError):
            model_bench.fit_discriminator({0.001: 10.0, 0.002: 8.0}, 0.02, 2.0)


if __name__ == "__main__":
    unittest.main()
