import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPTS = HERE.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import flow_report  # noqa: E402

CASES = HERE / "cases"


def case(name):
    return (CASES / name).read_text()


def retitle(text, corner):
    """A timing report whose numbers are kept and whose corner line is CORNER."""
    lines = text.splitlines(keepends=True)
    return f"corner {corner}\n" + "".join(lines[1:])


class FlowFolder:
    """A flow folder laid out as counter.sh leaves it, from the report cases."""

    def __init__(self, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt", route=None,
                 klayout="flow_drc_clean.lyrdb", derate="flow_derate_good.sdc"):
        self.folder = Path(tempfile.mkdtemp())
        reports = self.folder / flow_report.REPORTS
        reports.mkdir(parents=True)
        (reports / "5_route_drc.rpt").write_text(case(route) if route else "")
        if klayout:
            shutil.copy(CASES / klayout, reports / "6_drc.lyrdb")
        for corner, name in (("slow", slow), ("fast", fast)):
            if name:
                (self.folder / f"sta_{corner}.rpt").write_text(retitle(case(name), corner))
            (self.folder / f"sta_{corner}.sdc").write_text(case(derate))

    def __enter__(self):
        return self.folder

    def __exit__(self, *exception):
        shutil.rmtree(self.folder)


class KnownAnswer(unittest.TestCase):
    def test_clean_flow(self):
        with FlowFolder() as folder:
            result = flow_report.figures(folder)
        self.assertEqual(result["drc_violations"], 0)
        self.assertAlmostEqual(result["setup_slack_slow_ns"], 2495.618)
        self.assertAlmostEqual(result["hold_slack_slow_ns"], 1.545)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 2499.063)
        self.assertAlmostEqual(result["hold_slack_fast_ns"], 0.328)
        self.assertAlmostEqual(result["setup_slack_ns"], 2495.618)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.328)

    def test_violations_of_both_checkers_add(self):
        with FlowFolder(route="flow_route_drc_two.rpt", klayout="flow_drc_one.lyrdb") as folder:
            result = flow_report.figures(folder)
        self.assertEqual(result["route_drc"], 2)
        self.assertEqual(result["klayout_drc"], 1)
        self.assertEqual(result["drc_violations"], 3)


class WorstCorner(unittest.TestCase):
    def test_worst_in_either_order(self):
        # setup binds at whichever corner holds the slow numbers, hold at the one holding the fast ones
        for slow, fast in (("flow_timing_slow.rpt", "flow_timing_fast.rpt"),
                           ("flow_timing_fast.rpt", "flow_timing_slow.rpt")):
            with FlowFolder(slow=slow, fast=fast) as folder:
                result = flow_report.figures(folder)
            self.assertAlmostEqual(result["setup_slack_ns"], 2495.618)
            self.assertAlmostEqual(result["hold_slack_ns"], 0.328)
        self.assertAlmostEqual(result["hold_slack_slow_ns"], 0.328)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 2495.618)

    def test_negative_slack_stays_negative(self):
        with FlowFolder(fast="flow_timing_negative.rpt") as folder:
            result = flow_report.figures(folder)
        self.assertAlmostEqual(result["hold_slack_ns"], -0.120)
        self.assertAlmostEqual(result["setup_slack_ns"], 2495.618)


class Refusals(unittest.TestCase):
    def assert_refused(self, says, **files):
        with FlowFolder(**files) as folder:
            with self.assertRaisesRegex(flow_report.FlowReportError, says):
                flow_report.figures(folder)

    def test_missing_corner(self):
        self.assert_refused("sta_fast.rpt", fast=None)

    def test_report_of_the_other_corner(self):
        with FlowFolder() as folder:
            (folder / "sta_fast.rpt").write_text(retitle(case("flow_timing_fast.rpt"), "slow"))
            with self.assertRaisesRegex(flow_report.FlowReportError, "fast corner"):
                flow_report.figures(folder)

    def test_garbled_slack(self):
        self.assert_refused("unreadable slack", slow="flow_timing_garbled.rpt")

    def test_missing_hold_section(self):
        self.assert_refused("no hold section", fast="flow_timing_no_hold.rpt")

    def test_unclocked_pin(self):
        self.assert_refused("check_setup", slow="flow_timing_unclocked.rpt")

    def test_empty_report(self):
        with FlowFolder() as folder:
            (folder / "sta_slow.rpt").write_text("")
            with self.assertRaises(flow_report.FlowReportError):
                flow_report.figures(folder)

    def test_short_derate(self):
        self.assert_refused("short of 5%", derate="flow_derate_short.sdc")

    def test_no_derate(self):
        self.assert_refused("no -early", derate="flow_derate_none.sdc")

    def test_derate_on_cells_alone(self):
        self.assert_refused("no -early -net_delay", derate="flow_derate_cells_only.sdc")

    def test_garbled_route_report(self):
        self.assert_refused("no violation entry", route="flow_route_drc_garbled.rpt")

    def test_truncated_klayout_report(self):
        self.assert_refused("not a KLayout report", klayout="flow_drc_truncated.lyrdb")

    def test_missing_klayout_report(self):
        self.assert_refused("6_drc.lyrdb", klayout=None)


class CommandLine(unittest.TestCase):
    def run_report(self, folder):
        return subprocess.run([sys.executable, str(SCRIPTS / "flow_report.py"), str(folder)],
                              capture_output=True, text=True)

    def test_figures_printed(self):
        with FlowFolder(fast="flow_timing_negative.rpt") as folder:
            done = self.run_report(folder)
        self.assertEqual(done.returncode, 0)
        self.assertIn("hold_slack_ns = -0.120", done.stdout.splitlines())
        self.assertIn("drc_violations = 0", done.stdout.splitlines())

    def test_failure_prints_no_figure(self):
        with FlowFolder(slow="flow_timing_garbled.rpt") as folder:
            done = self.run_report(folder)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("unreadable slack", done.stderr)


if __name__ == "__main__":
    unittest.main()
