"""Tests of the spectrum of the sampling-path record."""

import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from spectrum import SpectrumError, analyse, read_samples  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


class KnownSine(unittest.TestCase):
    # bin 15 of 32, HD3 planted at -50 dBc (folds to bin 13), HD2 at -60 dBc (bin 2)
    def test_third_harmonic(self):
        result = analyse(read_samples(case("spectrum_hd3.log")))
        self.assertEqual(result["signal_bin"], 15)
        self.assertAlmostEqual(result["hd3_dbc"], -50.0, delta=0.5)

    def test_sndr_counts_every_harmonic(self):
        result = analyse(read_samples(case("spectrum_hd3.log")))
        expected = -10 * math.log10(10 ** -5 + 10 ** -6)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.05)

    def test_sign_and_offset_do_not_matter(self):
        samples = read_samples(case("spectrum_hd3.log"))
        inverted = [1.0 - x for x in samples]
        self.assertAlmostEqual(analyse(inverted)["sndr_db"], analyse(samples)["sndr_db"], places=6)

    def test_doubled_error_reads_6_db_lower(self):
        samples = read_samples(case("spectrum_hd3.log"))
        ideal = [0.01 + 0.5 * math.sin(2 * math.pi * 15 * i / 32 + 0.3) for i in range(32)]
        doubled = [a + (a - b) for a, b in zip(samples, ideal)]
        self.assertAlmostEqual(analyse(samples)["sndr_db"] - analyse(doubled)["sndr_db"],
                               20 * math.log10(2), delta=0.05)


class BadInput(unittest.TestCase):
    def test_missing_sample_fails(self):
        with self.assertRaises(SpectrumError):
            read_samples(case("spectrum_missing.log"))

    def test_garbled_sample_fails(self):
        with self.assertRaises(SpectrumError):
            read_samples(case("spectrum_garbled.log"))

    def test_repeated_sample_fails(self):
        with self.assertRaises(SpectrumError):
            read_samples(case("spectrum_hd3.log") + "sample_3 = 0.1\n")

    def test_command_fails_on_missing_file(self):
        status = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "no_such_run.log")],
                                capture_output=True).returncode
        self.assertNotEqual(status, 0)

    def test_command_fails_on_garbled_file(self):
        status = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "spectrum_garbled.log")],
                                capture_output=True).returncode
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
