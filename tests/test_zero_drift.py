import os
import sys
import unittest
from unittest import mock
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import trim  # noqa: E402
import zero_drift  # noqa: E402

CASES = HERE / "cases"


class ConditionHeader(unittest.TestCase):
    def test_temperature_and_supply_replaced(self):
        text = (CASES / "header_ss_cold.spice").read_text()
        result = zero_drift.condition_header(text, 70, 1.6)
        self.assertIn("\n.temp 70\n", result)
        self.assertIn("\n.param vdd=1.6\n", result)
        self.assertNotIn(".temp 0\n", result)
        self.assertNotIn("vdd=1.4", result)
        changed = [pair for pair in zip(text.splitlines(), result.splitlines()) if pair[0] != pair[1]]
        self.assertEqual(len(changed), 2)
        self.assertIn(".param hold_drop=0.15", result)
        self.assertIn("parameters_fet_ss.spice", result)

    def test_fractional_values_kept(self):
        result = zero_drift.condition_header((CASES / "header_ss_cold.spice").read_text(), 27, 1.45)
        self.assertIn("\n.param vdd=1.45\n", result)
        self.assertIn("\n.temp 27\n", result)

    def test_missing_doubled_or_hidden_settings_fail(self):
        for name in ["header_no_temp.spice", "header_two_supplies.spice", "header_option_temp.spice"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                zero_drift.condition_header((CASES / name).read_text(), 70, 1.6)
        with self.assertRaises(measure.MeasurementError):
            zero_drift.condition_header("", 70, 1.6)


class AnalysisTemperature(unittest.TestCase):
    def test_every_analysis_at_the_temperature_set(self):
        zero_drift.check_temperature((CASES / "log_cold_op.txt").read_text(), 0)

    def test_other_mixed_or_missing_temperature_fails(self):
        with self.assertRaises(measure.MeasurementError):
            zero_drift.check_temperature((CASES / "log_cold_op.txt").read_text(), 70)
        with self.assertRaises(measure.MeasurementError):
            zero_drift.check_temperature((CASES / "log_mixed_temperature.txt").read_text(), 0)
        with self.assertRaises(measure.MeasurementError):
            zero_drift.check_temperature((CASES / "log_no_temperature.txt").read_text(), 0)


class Drift(unittest.TestCase):
    def test_larger_magnitude_keeps_its_sign_in_both_orders(self):
        self.assertEqual(zero_drift.larger(6.0, -8.0), -8.0)
        self.assertEqual(zero_drift.larger(-8.0, 6.0), -8.0)
        self.assertEqual(zero_drift.larger(-3.0, 12.5), 12.5)
        self.assertEqual(zero_drift.larger(12.5, -3.0), 12.5)

    def test_not_a_number_fails(self):
        with self.assertRaises(measure.MeasurementError):
            zero_drift.larger(float("nan"), 1.0)
        with self.assertRaises(measure.MeasurementError):
            zero_drift.larger(1.0, float("inf"))

    def test_summary_labels_and_shifts(self):
        trimmed = (-0.9, {"buffer": 9000.0, "dac": -9100.0})
        results = {
            "cold": (-23.0, {"buffer": 8970.0, "dac": -9091.0}),
            "hot": (50.0, {"buffer": 9056.0, "dac": -9105.0}),
        }
        figures = dict(zero_drift.summary(64, -0.06, trimmed, results))
        self.assertEqual(figures["trim_code"], "64")
        self.assertEqual(float(figures["cold_na"]), -23.0)
        self.assertEqual(float(figures["hot_na"]), 50.0)
        self.assertAlmostEqual(float(figures["cold_buffer_shift_na"]), -30.0)
        self.assertAlmostEqual(float(figures["cold_dac_shift_na"]), 9.0)
        self.assertAlmostEqual(float(figures["hot_buffer_shift_na"]), 56.0)
        self.assertAlmostEqual(float(figures["hot_dac_shift_na"]), -5.0)
        self.assertEqual(float(figures["drift_na"]), 50.0)

        swapped = {"cold": results["hot"], "hot": results["cold"]}
        figures = dict(zero_drift.summary(64, -0.06, trimmed, swapped))
        self.assertEqual(float(figures["cold_na"]), 50.0)
        self.assertEqual(float(figures["drift_na"]), 50.0)

    def test_missing_condition_fails(self):
        trimmed = (0.0, {"buffer": 0.0, "dac": 0.0})
        with self.assertRaises(measure.MeasurementError):
            zero_drift.summary(64, 0.0, trimmed, {"cold": (1.0, {"buffer": 0.0, "dac": 0.0})})


class TrimCircuit(unittest.TestCase):
    ENVIRONMENT = {"SIGNOFF_HEADER": "corner_header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.5"}

    def test_default_circuit_has_no_probes(self):
        with mock.patch.dict(os.environ, self.ENVIRONMENT):
            text = trim.circuit()
        self.assertIn(".include corner_header.spice", text)
        self.assertIn("xbuffer vdd 0 ina inb vhold vbn sum fvf_buffer", text)
        self.assertIn("xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 sum trim_dac", text)
        self.assertNotIn("vmeas_buffer", text)
        self.assertIn("vbit bit_source 0 1.5", text)

    def test_condition_circuit_with_probes(self):
        with mock.patch.dict(os.environ, self.ENVIRONMENT):
            text = trim.circuit(1.6, "header_hot.spice", probes=True)
            lines = trim.state_lines("hot_high", 64, 1, 0.0, 1.6, probes=True)
        self.assertIn(".include header_hot.spice", text)
        self.assertNotIn("corner_header.spice", text)
        self.assertIn("xbuffer vdd 0 ina inb vhold vbn buffer_out fvf_buffer", text)
        self.assertIn("vmeas_buffer buffer_out sum 0", text)
        self.assertIn("vmeas_dac dac_out sum 0", text)
        self.assertIn("vbit bit_source 0 1.6", text)
        self.assertIn("alter vt6 dc=1.6", lines)
        self.assertIn("alter vt0 dc=0", lines)
        self.assertIn('echo "hot_high_buffer_na = $&buffer_current"', lines)


if __name__ == "__main__":
    unittest.main()
