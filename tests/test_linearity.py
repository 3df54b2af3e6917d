import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import linearity  # noqa: E402
import measure  # noqa: E402


class Residuals(unittest.TestCase):
    def test_line_leaves_nothing(self):
        differences = [-150.0, -75.0, 0.0, 75.0, 150.0]
        counts = [512 * (1 + value / 200) for value in differences]
        for value in linearity.residuals(differences, counts):
            self.assertAlmostEqual(value, 0.0, places=9)
        self.assertAlmostEqual(linearity.inl_pct(differences, counts, 200.0), 0.0, places=9)

    def test_known_bend(self):
        # a bend of +2, -1, -2, -1, +2 counts is orthogonal to the line, so the fit leaves it whole, and
        # 2 counts of the 768-count span of ±150 nA at 1024 clocks are 0.2604%
        differences = [-150.0, -75.0, 0.0, 75.0, 150.0]
        bend = [2.0, -1.0, -2.0, -1.0, 2.0]
        counts = [512 * (1 + value / 200) + extra for value, extra in zip(differences, bend)]
        for found, expected in zip(linearity.residuals(differences, counts), bend):
            self.assertAlmostEqual(found, expected, places=9)
        self.assertAlmostEqual(linearity.inl_pct(differences, counts, 200.0), 100 * 2 / 768, places=9)

    def test_residual_sign_follows_the_count(self):
        differences = [-150.0, 0.0, 150.0, 75.0]
        counts = [128.0, 512.0, 896.0, 710.0]
        residual = linearity.residuals(differences, counts)
        self.assertGreater(residual[3], 0)
        residual = linearity.residuals(differences, counts[:3] + [690.0])
        self.assertLess(residual[3], 0)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(measure.MeasurementError):
            linearity.residuals([0.0, 1.0], [1.0, 2.0])
        with self.assertRaises(measure.MeasurementError):
            linearity.residuals([0.0, 1.0, float("nan")], [1.0, 2.0, 3.0])


class WindowNames(unittest.TestCase):
    def test_names_are_apart_and_signed(self):
        names = [linearity.window_name(strain) for strain in linearity.STRAINS]
        self.assertEqual(len(set(names)), len(names))
        self.assertEqual(linearity.window_name(-0.005), "strain_minus_0050")
        self.assertEqual(linearity.window_name(0.01), "strain_plus_0100")

    def test_inputs_span_full_scale(self):
        self.assertGreaterEqual(len(linearity.STRAINS), 5)
        self.assertEqual(min(linearity.STRAINS), -0.01)
        self.assertEqual(max(linearity.STRAINS), 0.01)


if __name__ == "__main__":
    unittest.main()
