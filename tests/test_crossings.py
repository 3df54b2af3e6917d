import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import crossings  # noqa: E402

CASES = HERE / "cases"


class RowLines(unittest.TestCase):
    def test_known_rows(self):
        rows = crossings.parse((CASES / "crossings_good.txt").read_text(), "slow_cold")
        self.assertEqual([row["row"] for row in rows],
                         ["integrator_phase_margin", "ota_gain", "decisions", "ota_pair_margin"])
        self.assertEqual([row["verdict"] for row in rows], ["met", "missed", "met", "not measured"])
        self.assertEqual((rows[0]["value"], rows[0]["unit"], rows[0]["limit"]), ("95.2", "deg", "at least 60"))
        self.assertEqual((rows[1]["value"], rows[1]["unit"]), ("58.5", "dB"))
        self.assertEqual((rows[2]["value"], rows[2]["unit"], rows[2]["limit"]), ("0", "", "at most 0"))
        self.assertIn("swing_low found nothing", rows[3]["reason"])
        self.assertEqual(rows[1]["reason"], "missed on the schematic")

    def test_garbled_row_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.parse((CASES / "crossings_garbled.txt").read_text(), "slow_cold")

    def test_output_without_rows_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.parse((CASES / "crossings_no_rows.txt").read_text(), "slow_cold")
        with self.assertRaises(crossings.CrossingError):
            crossings.parse("", "slow_cold")

    def test_row_at_another_corner_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.parse((CASES / "crossings_other_corner.txt").read_text(), "slow_cold")

    def test_failure_keeps_its_reason(self):
        row = crossings.failure("signoff exited with 2: no such bench")[0]
        self.assertEqual(row["verdict"], "failed")
        self.assertIn("no such bench", row["reason"])


if __name__ == "__main__":
    unittest.main()
