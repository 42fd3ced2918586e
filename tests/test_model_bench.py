"""Unit tests of the model bench's own measurements: SNDR, median, offset and gain."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import model_bench  # noqa: E402


def record(cycles, harmonic_dbc=None, count=4096):
    third = 10 ** (harmonic_dbc / 20) if harmonic_dbc is not None else 0.0
    return [500 * math.sin(2 * math.pi * cycles * n / count)
            + 500 * third * math.sin(2 * math.pi * 3 * cycles * n / count + 0.3) + 512
            for n in range(count)]


class Sndr(unittest.TestCase):
    def test_third_harmonic_sets_the_figure(self):
        # 3 x 127 = 381 stays below Nyquist; 3 x 1913 folds to 4096 - 1643
        self.assertAlmostEqual(model_bench.sndr(record(127, -50), 127), 50.0, places=6)
        self.assertAlmostEqual(model_bench.sndr(record(1913, -62.5), 1913), 62.5, places=6)

    def test_ideal_quantiser(self):
        amplitude = 0.6 * 10 ** (-0.5 / 20) / (1.2 / 1024)
        codes = [math.floor(amplitude * math.sin(2 * math.pi * 1913 * n / 4096)) + 512 for n in range(4096)]
        self.assertAlmostEqual(model_bench.sndr(codes, 1913), 61.46, delta=0.1)

    def test_wrong_bin_reads_low(self):
        self.assertLess(model_bench.sndr(record(127, -50), 129), 0.0)

    def test_length_not_a_power_of_two_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.sndr(record(127, -50, count=4000), 127)

    def test_fft_matches_a_plain_dft(self):
        values = [math.sin(0.7 * n) + 0.25 * math.cos(2.1 * n) for n in range(16)]
        for k, power in enumerate(model_bench.fft_power(values)):
            re = sum(v * math.cos(2 * math.pi * k * n / 16) for n, v in enumerate(values))
            im = sum(v * math.sin(2 * math.pi * k * n / 16) for n, v in enumerate(values))
            self.assertAlmostEqual(power, re * re + im * im, places=9)


class Median(unittest.TestCase):
    def test_both_orders_and_even_count(self):
        self.assertEqual(model_bench.median([58.0, 55.8, 60.1]), 58.0)
        self.assertEqual(model_bench.median([60.1, 55.8, 58.0]), 58.0)
        self.assertEqual(model_bench.median([57.0, 59.0, 56.0, 61.0]), 58.0)


class OffsetAndGain(unittest.TestCase):
    def levels(self, shift, spread):
        return [None] + [(code - 512) * spread + shift for code in range(1, 1024)]

    def test_codes_read_high_when_transitions_sit_low(self):
        offset, gain = model_bench.offset_and_gain(self.levels(-2.0, 1.0))
        self.assertAlmostEqual(offset, 2.0, places=9)
        self.assertAlmostEqual(gain, 0.0, places=9)

    def test_wide_codes_are_a_negative_gain_error(self):
        offset, gain = model_bench.offset_and_gain(self.levels(0.5, 1.02))
        self.assertAlmostEqual(offset, -0.5 / 1.02, places=9)
        self.assertAlmostEqual(gain, 100 * (1 / 1.02 - 1), places=9)


if __name__ == "__main__":
    unittest.main()
