"""Tests of the DNL and INL reconstruction."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "inl.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
from inl import transition_levels, weights_from_counts  # noqa: E402

# The CSV carries six decimals, and a step is the difference of two of them.
TOLERANCE = 2e-6


def run(case):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run([sys.executable, str(SCRIPT), str(case)], cwd=folder,
                                capture_output=True, text=True)
        table = pathlib.Path(folder, "build", "inl", "linearity.csv")
        rows = table.read_text().splitlines() if table.exists() else None
    return result, rows


def parse(rows):
    dnl, inl = {}, {}
    for row in rows[1:]:
        code, dnl_lsb, inl_lsb = row.split(",")
        dnl[int(code)] = float(dnl_lsb)
        inl[int(code)] = float(inl_lsb)
    return dnl, inl


class TransitionLevels(unittest.TestCase):

    def test_ideal_weights_give_a_straight_line(self):
        levels = transition_levels([2 ** k for k in range(9)])
        self.assertEqual(len(levels), 1024)
        self.assertIsNone(levels[0])
        for code in range(1, 1024):
            self.assertEqual(levels[code], code - 512, code)

    def test_heavy_msb_moves_its_own_transitions(self):
        """Capacitor 8 at 258 LSB moves the bit-8 decisions to -258 and +258.

        Code 511 is 0111111111, so T(511) = -258 + 255 = -3, and code 513
        gives +3 by symmetry. Code 512 is the first decision, which uses no
        capacitor, and stays at 0. The end points move out by 2 LSB each.
        """
        levels = transition_levels([1, 2, 4, 8, 16, 32, 64, 128, 258])
        expected = {1: -513, 256: -258, 511: -3, 512: 0, 513: 3, 768: 258, 1023: 513}
        for code, level in expected.items():
            self.assertEqual(levels[code], level, code)

    def test_wrong_number_of_weights(self):
        with self.assertRaises(ValueError):
            transition_levels([2 ** k for k in range(10)])


class Weights(unittest.TestCase):

    def test_heavy_capacitor_6(self):
        """Counts 116 over an offset of 100 are 1 LSB, 148 is 3 LSB and 84 is -1 LSB.

        w6 = 3 + 63 = 66, w7 = -1 + 129 = 128, w8 = -1 + 257 = 256.
        """
        counts = [116, 116, 116, 116, 116, 116, 148, 84, 84, 100]
        self.assertEqual(weights_from_counts(counts), [1, 2, 4, 8, 16, 32, 66, 128, 256])

    def test_light_capacitor_3(self):
        """Counts 166 over an offset of 150 are 1 LSB, 150 is 0 LSB and 182 is 2 LSB.

        w3 = 0 + 7 = 7, w4 = 2 + 14 = 16, and every weight above stays binary.
        """
        counts = [166, 166, 166, 150, 182, 182, 182, 182, 182, 150]
        self.assertEqual(weights_from_counts(counts), [1, 2, 4, 7, 16, 32, 64, 128, 256])


class Reconstruction(unittest.TestCase):

    def check(self, case, width, scale, inl_points, printed):
        result, rows = run(case)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(rows[0], "code,dnl_lsb,inl_lsb")
        dnl, inl = parse(rows)
        self.assertEqual(list(dnl), list(range(1, 1023)))

        for code in range(1, 1023):
            self.assertAlmostEqual(dnl[code], width(code) * scale - 1, delta=TOLERANCE, msg=code)
        for code in range(1, 1022):
            self.assertAlmostEqual(inl[code + 1] - inl[code], width(code) * scale - 1,
                                   delta=TOLERANCE, msg=code)
        for code, value in inl_points.items():
            self.assertAlmostEqual(inl[code], value, delta=TOLERANCE, msg=code)

        self.assertEqual(result.stdout.splitlines()[:2], printed)

    def test_header_line(self):
        """The tester's header on the first line changes nothing."""
        result, rows = run(CASES / "inl_header.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(rows, run(CASES / "inl_ideal.txt")[1])

    def test_ideal_counts_give_zero(self):
        """Every transition reads 153 over an offset of 137, exactly 1 LSB."""
        result, rows = run(CASES / "inl_ideal.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        dnl, inl = parse(rows)
        self.assertEqual(len(dnl), 1022)
        for code in dnl:
            self.assertAlmostEqual(dnl[code], 0, delta=TOLERANCE, msg=code)
            self.assertAlmostEqual(inl[code], 0, delta=TOLERANCE, msg=code)

    def test_capacitor_6_two_lsb_heavy(self):
        """Capacitor 6 at 66 LSB, offset count 100.

        The transitions are m6 = 66 - 63 = 3, m7 = 128 - 129 = -1 and
        m8 = 256 - 257 = -1 LSB, the rest 1 LSB, so the counts are 148, 84, 84
        and 116. The width of code c is m(k) where bit k + 1 is the lowest set
        bit of whichever of c and c + 1 is even. Codes 127, 128, 383, 384,
        639, 640, 895 and 896 are 3 LSB wide, codes 255, 256, 511, 512, 767
        and 768 are -1 LSB wide. T(1023) - T(1) = 2 (511 + 2) = 1026, so
        L = 1026/1022 LSB and each width w gives a DNL of w 1022/1026 - 1:
        +1.988 on the heavy codes, -1.996 on the others that move and -0.004
        elsewhere.

        INL(c) is (sum of the widths of codes 1 to c - 1) 1022/1026 - (c - 1).
        It steps up by 1.988 into codes 128 and 129, where it peaks at
        132 1022/1026 - 128 = +3.485, and down by 1.996 into codes 256, 257,
        512, 513, 768 and 769. By symmetry INL(895) = -3.485, and 129 is
        printed because the lower code wins a tie.
        """
        heavy = {127, 128, 383, 384, 639, 640, 895, 896}
        moved = {255, 256, 511, 512, 767, 768}

        def width(code):
            return 3 if code in heavy else -1 if code in moved else 1

        scale = 1022 / 1026
        inl_points = {
            127: 126 * scale - 126, 128: 129 * scale - 127, 129: 132 * scale - 128,
            255: 258 * scale - 254, 256: 257 * scale - 255, 257: 256 * scale - 256,
            511: 514 * scale - 510, 512: 0.0, 513: 512 * scale - 512,
            895: -(132 * scale - 128), 1022: 1025 * scale - 1021,
        }
        printed = ["max |DNL| 1.996 LSB at code 255 (DNL -1.996)",
                   "max |INL| 3.485 LSB at code 129 (INL +3.485)"]
        for name in ("inl_heavy6_ascending.txt", "inl_heavy6_descending.txt"):
            with self.subTest(name):
                self.check(CASES / name, width, scale, inl_points, printed)

    def test_capacitor_3_one_lsb_light(self):
        """Capacitor 3 at 7 LSB, offset count 150.

        The transitions are m3 = 7 - 7 = 0 and m4 to m8 = 2 LSB (for example
        m4 = 16 - 14), the rest 1 LSB, so capacitor 3 reads 150, capacitors 4
        to 8 read 182 and the others 166.
        Codes that are 15 or 16 modulo 32 take m3 and are missing, codes that
        are 31 or 0 modulo 32 take one of m4 to m8 and are 2 LSB wide.
        T(1023) - T(1) = 2 (511 - 1) = 1020, so L = 1020/1022 LSB: DNL is -1
        on the missing codes, +1.004 on the wide ones and +0.002 elsewhere.

        INL steps down by 1 into codes 16 and 17 of every 32 and up by 1.004
        into codes 32 and 33. Its largest magnitude is
        INL(17) = 14 1022/1020 - 16 = -1.973, which ties with
        INL(1007) = 1006 1022/1020 - 1006 = +1.973.
        """
        def width(code):
            return {15: 0, 16: 0, 31: 2, 0: 2}.get(code % 32, 1)

        scale = 1022 / 1020
        inl_points = {
            15: 14 * scale - 14, 16: 14 * scale - 15, 17: 14 * scale - 16,
            31: 28 * scale - 30, 32: 30 * scale - 31, 33: 32 * scale - 32,
            512: 0.0, 1007: 1006 * scale - 1006,
        }
        printed = ["max |DNL| 1.004 LSB at code 31 (DNL +1.004)",
                   "max |INL| 1.973 LSB at code 17 (INL -1.973)"]
        for name in ("inl_light3_ascending.txt", "inl_light3_descending.txt"):
            with self.subTest(name):
                self.check(CASES / name, width, scale, inl_points, printed)


class BadFiles(unittest.TestCase):

    def check_fails(self, case, where):
        result, rows = run(case)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(where, result.stderr)
        self.assertIsNone(rows)

    def test_garbled_line(self):
        self.check_fails(CASES / "inl_garbled.txt", "inl_garbled.txt:4:")

    def test_short_file(self):
        self.check_fails(CASES / "inl_short.txt", "inl_short.txt: no line for TIDX 7")

    def test_repeated_index(self):
        self.check_fails(CASES / "inl_repeated.txt", "inl_repeated.txt:9:")

    def test_saturated_counts(self):
        self.check_fails(CASES / "inl_saturated_high.txt", "inl_saturated_high.txt:3:")
        self.check_fails(CASES / "inl_saturated_low.txt", "inl_saturated_low.txt:10:")

    def test_counts_next_to_saturation(self):
        self.check_fails(CASES / "inl_near_saturated_low.txt", "inl_near_saturated_low.txt:5: count 1")
        self.check_fails(CASES / "inl_near_saturated_high.txt", "inl_near_saturated_high.txt:9: count 254")

    def test_header_after_the_first_line(self):
        self.check_fails(CASES / "inl_header_late.txt", "inl_header_late.txt:4:")

    def test_count_out_of_range(self):
        self.check_fails(CASES / "inl_out_of_range.txt", "inl_out_of_range.txt:7:")

    def test_missing_file(self):
        case = CASES / "inl_absent.txt"
        self.check_fails(case, str(case))

    def test_no_argument(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
