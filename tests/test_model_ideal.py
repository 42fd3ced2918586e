"""Tests of the real-number model around the unchanged logic."""

import pathlib
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "horvan_adc_bench.sv", ROOT / "model" / "horvan_adc.sv",
           ROOT / "model" / "horvan_adc_model.sv", ROOT / "rtl" / "horvan_ctrl.sv"]
LSB = 1.2 / 1024


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = pathlib.Path(cls.folder.name, "bench.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.binary)] + [str(path) for path in SOURCES],
                       check=True, capture_output=True, text=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, *arguments):
        return subprocess.run(["vvp", "-n", str(self.binary)] + list(arguments), cwd=self.folder.name,
                              capture_output=True, text=True)

    def counts(self, *arguments):
        path = pathlib.Path(self.folder.name, "counts.txt")
        result = self.run_model(f"+counts={path}", *arguments)
        self.assertIn("model run finished", result.stdout, result.stdout + result.stderr)
        return {int(index): int(count) for index, count in
                (line.split() for line in path.read_text().splitlines())}

    def test_ideal_ramp_gives_every_code_four_times(self):
        # half a step off the transitions, so that no sample sits on one
        path = pathlib.Path(self.folder.name, "histogram.txt")
        step = LSB / 4
        result = self.run_model(f"+ramp_from={-514 * LSB + step / 2:.12f}", f"+ramp_step={step:.12f}",
                                f"+ramp_samples={1028 * 4}", f"+histogram={path}")
        self.assertIn("model run finished", result.stdout, result.stdout + result.stderr)
        hits = [int(line.split()[1]) for line in path.read_text().splitlines()]
        self.assertEqual(hits[1:1023], [4] * 1022)
        self.assertEqual(hits[0] + hits[1023], 1028 * 4 - 1022 * 4)

    def test_ideal_counts(self):
        self.assertEqual(self.counts(), {**{index: 144 for index in range(9)}, 9: 128})

    def test_offset_beyond_the_count_saturates(self):
        counts = self.counts(f"+params={CASES / 'model_offset_out_of_range.params'}")
        self.assertTrue(all(count in (0, 255) for count in counts.values()), counts)

    def test_unknown_name_stops_the_run(self):
        result = self.run_model(f"+params={CASES / 'model_unknown_name.params'}", "+mct=8")
        self.assertNotIn("model run finished", result.stdout)
        self.assertIn("unknown parameter bridge_width_um", result.stdout + result.stderr)

    def test_unparsed_line_stops_the_run(self):
        result = self.run_model(f"+params={CASES / 'model_garbled.params'}", "+mct=8")
        self.assertNotIn("model run finished", result.stdout)

    def test_missing_file_stops_the_run(self):
        result = self.run_model(f"+params={CASES / 'model_no_such_file.params'}", "+mct=8")
        self.assertNotIn("model run finished", result.stdout)


if __name__ == "__main__":
    unittest.main()
