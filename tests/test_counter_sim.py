import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import counter_sim  # noqa: E402

CASES = HERE / "cases"


def log(name):
    return (CASES / name).read_text()


class FinalFigure(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(counter_sim.final_figure(log("counter_log_good.txt"), "failures"), 0)

    def test_failures_counted(self):
        self.assertEqual(counter_sim.final_figure(log("counter_log_failures.txt"), "failures"), 3)

    def test_watchdog_is_no_figure(self):
        with self.assertRaisesRegex(counter_sim.BenchError, "stopped"):
            counter_sim.final_figure(log("counter_log_watchdog.txt"), "failures")

    def test_figure_must_close_the_log(self):
        with self.assertRaisesRegex(counter_sim.BenchError, "ends on checks"):
            counter_sim.final_figure(log("counter_log_other_last.txt"), "unknown_outputs")

    def test_other_figure_name(self):
        with self.assertRaisesRegex(counter_sim.BenchError, "not on failures"):
            counter_sim.final_figure(log("counter_log_good.txt").replace("failures", "errors"), "failures")

    def test_garbled_value(self):
        with self.assertRaises(counter_sim.BenchError):
            counter_sim.final_figure(log("counter_log_garbled.txt"), "unknown_outputs")

    def test_no_figure(self):
        with self.assertRaisesRegex(counter_sim.BenchError, "no figure"):
            counter_sim.final_figure(log("counter_log_no_figure.txt"), "failures")

    def test_empty_log(self):
        with self.assertRaises(counter_sim.BenchError):
            counter_sim.final_figure("", "failures")


if __name__ == "__main__":
    unittest.main()
