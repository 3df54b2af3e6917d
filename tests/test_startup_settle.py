import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402
import startup_settle  # noqa: E402

CASES = HERE / "cases"
TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


def figures(ina, inb, current):
    return dict(startup_settle.figures(TIMES, [ina, inb, current]))


class Settling(unittest.TestCase):
    def test_level_that_starts_inside_its_band(self):
        # the summing-node current starts at its operating point, leaves the band at 2 and 3 us and returns
        current = [0.0, 2e-9, -9e-9, 12e-9, 1e-9, -3e-9]
        result = figures([0.0] * 6, [0.0] * 6, current)
        self.assertAlmostEqual(result["settle_sum_us"], 3.0)
        self.assertAlmostEqual(result["settle_us"], 3.0)
        self.assertEqual(result["settle_inputs_us"], 0.0)

    def test_worst_input_in_either_order(self):
        early = [-1.35, -2e-4, 5e-5, 0.0, 0.0, 0.0]
        late = [-1.35, -0.5, -0.3, -2e-4, 1e-5, 0.0]
        self.assertAlmostEqual(figures(early, late, [0.0] * 6)["settle_inputs_us"], 3.0)
        self.assertAlmostEqual(figures(late, early, [0.0] * 6)["settle_inputs_us"], 3.0)

    def test_bands_are_not_swapped(self):
        # 0.5 mV is outside the voltage band, 5 nA inside the current band
        result = figures([5e-4, 0.0, 0.0, 0.0, 0.0, 0.0], [0.0] * 6, [0.0, 5e-9, 0.0, 0.0, 0.0, 0.0])
        self.assertAlmostEqual(result["settle_inputs_us"], 0.0)
        self.assertAlmostEqual(result["settle_sum_us"], 0.0)
        result = figures([0.0, 5e-5, 0.0, 0.0, 0.0, 0.0], [0.0] * 6, [0.0, 0.0, 8e-9, 0.0, 0.0, 0.0])
        self.assertAlmostEqual(result["settle_inputs_us"], 0.0)
        self.assertAlmostEqual(result["settle_sum_us"], 2.0)

    def test_level_that_ends_off_its_operating_point(self):
        result = figures([0.0] * 6, [-1.35, -0.1, -1e-3, -5e-4, -2e-4, -2e-4], [0.0] * 6)
        self.assertAlmostEqual(result["settle_us"], 5.0)
        self.assertEqual(result["off_operating_point"], 1)

    def test_empty_band_fails(self):
        with self.assertRaises(measure.MeasurementError):
            startup_settle.settling(TIMES, [0.0] * 6, 0.0)


class Post(unittest.TestCase):
    def run_post(self, case):
        with tempfile.TemporaryDirectory() as folder:
            if case is not None:
                (Path(folder) / "startup.wave").write_text((CASES / case).read_text())
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, str(SCRIPTS / "startup_settle.py")], env=environment,
                                  capture_output=True, text=True)

    def test_good_record(self):
        result = self.run_post("startup_good.wave")
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(printed["settle_inputs_us"]), 2.0)
        self.assertAlmostEqual(float(printed["settle_sum_us"]), 3.0)
        self.assertAlmostEqual(float(printed["settle_us"]), 3.0)
        self.assertEqual(printed["off_operating_point"], "0")

    def test_garbled_record_fails(self):
        result = self.run_post("startup_garbled.wave")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled", result.stderr)

    def test_missing_record_fails(self):
        result = self.run_post(None)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
