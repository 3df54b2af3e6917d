import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import buffer_dc  # noqa: E402
import channel  # noqa: E402
import collect_trim  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402

CASES = HERE / "cases"


class LineFit(unittest.TestCase):
    def test_exact_line(self):
        x = [-150 + 10 * k for k in range(31)]
        slope, intercept = measure.line_fit(x, [2.0 * value - 7 for value in x])
        self.assertAlmostEqual(slope, 2.0, places=12)
        self.assertAlmostEqual(intercept, -7.0, places=9)
        self.assertAlmostEqual(measure.nonlinearity_pct(x, [2.0 * value - 7 for value in x]), 0.0, places=9)

    def test_falling_line_keeps_its_sign(self):
        slope, _ = measure.line_fit([0, 1, 2, 3], [3, 2, 1, 0])
        self.assertAlmostEqual(slope, -1.0)

    def test_known_bend(self):
        # y = 3 x^2 at -1, 0, 1: the line is y = 2, so the worst deviation is 2 at x = 0, or 2% of 100
        self.assertAlmostEqual(measure.nonlinearity_pct([-1, 0, 1], [3, 0, 3], full_scale=100), 2.0)

    def test_worst_side_in_both_orders(self):
        x = [0, 1, 2, 3, 4]
        bump_early = [0, 1.5, 2, 3, 4]
        bump_late = [0, 1, 2, 3.5, 4]
        early = measure.nonlinearity_pct(x, bump_early, full_scale=1)
        late = measure.nonlinearity_pct(x, bump_late, full_scale=1)
        self.assertAlmostEqual(early, 35.0)
        self.assertAlmostEqual(late, 35.0)
        self.assertGreater(measure.nonlinearity_pct(x, [0, 1.5, 2, 3.2, 4], full_scale=1),
                           measure.nonlinearity_pct(x, [0, 1.2, 2, 3.2, 4], full_scale=1))
        self.assertGreater(measure.nonlinearity_pct(x, [0, 1.2, 2, 3.5, 4], full_scale=1),
                           measure.nonlinearity_pct(x, [0, 1.2, 2, 3.2, 4], full_scale=1))

    def test_bad_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.line_fit([], [])
        with self.assertRaises(measure.MeasurementError):
            measure.line_fit([1, 2, 3], [1, 2])
        with self.assertRaises(measure.MeasurementError):
            measure.line_fit([1, 2, 3], [1, float("nan"), 3])
        with self.assertRaises(measure.MeasurementError):
            measure.line_fit([1, 1, 1], [1, 2, 3])


class TrimSearch(unittest.TestCase):
    def test_two_state_average_cancels_reference_asymmetry(self):
        # buffer offset 40 nA, I_n = 200 nA sunk while bit = 1, I_p = 190 nA sourced while bit = 0
        self.assertAlmostEqual(measure.two_state_average(40 - 200, 40 + 190), 35.0)
        self.assertAlmostEqual(measure.two_state_average(40 + 190, 40 - 200), 35.0)

    def test_nearest_code_both_sides(self):
        lsb = 15.7
        below = {code: (code - 70.3) * lsb for code in range(128)}
        above = {code: (code - 70.7) * lsb for code in range(128)}
        self.assertEqual(trim.nearest_code(below), 70)
        self.assertEqual(trim.nearest_code(above), 71)

    def test_null_outside_the_range_returns_the_end(self):
        self.assertEqual(trim.nearest_code({code: (code + 5) * 15.7 for code in range(128)}), 0)
        self.assertEqual(trim.nearest_code({code: (code - 140) * 15.7 for code in range(128)}), 127)

    def test_interpolated_null(self):
        self.assertAlmostEqual(measure.interpolated_null([63, 64, 65], [-10, 30, 70]), 63.25)
        self.assertAlmostEqual(measure.interpolated_null([63, 64, 65], [10, -30, -70]), 63.25)
        with self.assertRaises(measure.MeasurementError):
            measure.interpolated_null([0, 1, 2], [1, 2, 3])

    def test_code_currents_add(self):
        currents = measure.code_currents(-1000.0, [10.0, 20.0, 40.0])
        self.assertEqual(len(currents), 8)
        self.assertAlmostEqual(currents[0], -1000.0)
        self.assertAlmostEqual(currents[5], -1000.0 + 10 + 40)
        self.assertAlmostEqual(currents[7], -930.0)

    def test_empty_choice_fails(self):
        with self.assertRaises(measure.MeasurementError):
            trim.nearest_code({})


class DacSteps(unittest.TestCase):
    def test_exact_steps(self):
        lsb, largest, smallest = measure.dac_steps([15.7 * code for code in range(128)])
        self.assertAlmostEqual(lsb, 15.7)
        self.assertAlmostEqual(largest, 1.0)
        self.assertAlmostEqual(smallest, 1.0)

    def test_wide_and_narrow_step_in_both_orders(self):
        # one step of 1.5 and one of 0.5 keep the mean at 1
        first = [0, 1, 2.5, 3, 4, 5]
        second = [0, 1, 1.5, 3, 4, 5]
        for currents in (first, second):
            lsb, largest, smallest = measure.dac_steps(currents)
            self.assertAlmostEqual(lsb, 1.0)
        self.assertAlmostEqual(measure.dac_steps(first)[1], 1.5)
        self.assertAlmostEqual(measure.dac_steps(first)[2], 0.5)
        self.assertAlmostEqual(measure.dac_steps(second)[1], 1.5)
        self.assertAlmostEqual(measure.dac_steps(second)[2], 0.5)

    def test_falling_currents_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.dac_steps([3, 2, 1, 0])


class CountAndWindow(unittest.TestCase):
    def test_read_code_msb_first(self):
        self.assertEqual(measure.read_code([1.5, 0, 1.5], 1.5), 5)
        self.assertEqual(measure.read_code([0, 1.5, 1.5], 1.5), 3)
        self.assertEqual(measure.read_code([0] * 2 + [1.5] + [0] * 7, 1.5), 128)

    def test_level_between_rails_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_code([1.5, 0.75, 0], 1.5)
        with self.assertRaises(measure.MeasurementError):
            measure.read_code([], 1.5)

    def test_window_excursion(self):
        self.assertEqual(measure.window_excursion([0.9, 1.1], 0.8, 1.2), 0.0)
        self.assertAlmostEqual(measure.window_excursion([0.7, 1.1], 0.8, 1.2), 0.1)
        self.assertAlmostEqual(measure.window_excursion([0.9, 1.45], 0.8, 1.2), 0.25)
        self.assertAlmostEqual(measure.window_excursion([0.75, 1.45], 0.8, 1.2), 0.25)
        self.assertAlmostEqual(measure.window_excursion([0.5, 1.25], 0.8, 1.2), 0.3)
        with self.assertRaises(measure.MeasurementError):
            measure.window_excursion([1.0], 1.2, 0.8)

    def test_ideal_counts(self):
        arguments = dict(temperature=27, hold_drop=0.15, resistance=1e4, tc=2e-3, reference_current=2e-7)
        self.assertAlmostEqual(measure.ideal_count(0.0, **arguments), 128.0)
        self.assertAlmostEqual(measure.ideal_count(0.01, **arguments), 223.05, places=1)
        self.assertAlmostEqual(measure.ideal_count(-0.01, **arguments), 31.03, places=1)
        cold = dict(arguments, temperature=0)
        self.assertGreater(measure.ideal_count(0.01, **cold), measure.ideal_count(0.01, **arguments))

    def test_count_error(self):
        self.assertAlmostEqual(measure.count_error_pct(129.92, 128), 1.0)
        self.assertAlmostEqual(measure.count_error_pct(126.08, 128), -1.0)

    def test_timeline_windows(self):
        events, stop = channel.timeline(1.0)
        self.assertEqual([event["name"] for event in events], ["zero", "plus", "minus"])
        previous_read = 0.0
        for event in events:
            self.assertGreaterEqual(event["open"] - 0.5 - event["step"], channel.SETTLE_CLOCKS - 0.5)
            self.assertEqual((event["open"] - 0.5) % 1, 0)
            self.assertGreater(event["read"], event["open"] + channel.WINDOW_CLOCKS - 1)
            self.assertGreaterEqual(event["step"], previous_read)
            previous_read = event["read"]
        self.assertGreater(stop, previous_read)

    def test_strain_held_through_each_window(self):
        events, _ = channel.timeline(1e-5)
        points = channel.strain_points(events)
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))

        def strain_at(moment):
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= moment <= t1:
                    return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
            return points[-1][1]

        for event in events:
            for moment in [event["open"], 0.5 * (event["open"] + event["read"]), event["read"]]:
                self.assertAlmostEqual(strain_at(moment), event["strain"], places=12)


class Logs(unittest.TestCase):
    def test_figures_read(self):
        figures = spice.read_figures((CASES / "log_good.txt").read_text(), ["off_high_na", "off_high_offset"])
        self.assertAlmostEqual(figures["off_high_na"], -1.005e-6)

    def test_missing_and_garbled_figures_fail(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_figures((CASES / "log_good.txt").read_text(), ["off_low_na"])
        with self.assertRaises(spice.SimulationError):
            spice.read_figures((CASES / "log_garbled.txt").read_text(), ["off_high_na"])

    def test_error_in_log_fails(self):
        spice.check_log((CASES / "log_good.txt").read_text())
        with self.assertRaises(spice.SimulationError):
            spice.check_log((CASES / "log_error.txt").read_text())

    def test_short_cosim_reversal_passes(self):
        spice.check_log((CASES / "log_short_reversal.txt").read_text())

    def test_long_or_garbled_cosim_reversal_fails(self):
        # 500 ns back, and a "reversal" that goes forward
        for name in ["log_long_reversal.txt", "log_forward_reversal.txt"]:
            with self.assertRaises(spice.SimulationError):
                spice.check_log((CASES / name).read_text())

    def test_sweep_table(self):
        rows = buffer_dc.read_table(CASES / "sweep_good.txt", 3)
        self.assertEqual(len(rows), 3)
        self.assertAlmostEqual(rows[2][2], 1.51e-7)
        with self.assertRaises(measure.MeasurementError):
            buffer_dc.read_table(CASES / "sweep_garbled.txt", 3)
        with self.assertRaises(measure.MeasurementError):
            buffer_dc.read_table(CASES / "sweep_text.txt", 3)

    def test_missing_environment_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.environment("SIGNOFF_NOT_SET_ANYWHERE")


if __name__ == "__main__":
    unittest.main()


class TrimTable(unittest.TestCase):
    RECORDS = CASES / "trim_records"

    def test_corners_in_order(self):
        header, rows = collect_trim.collect(self.RECORDS, ["ss_cold", "tt"])
        self.assertEqual(header[:2], ["corner", "trim_code"])
        self.assertEqual([row[0] for row in rows], ["ss_cold", "tt"])
        self.assertEqual([row[1] for row in rows], ["62", "64"])

    def test_missing_corner_fails(self):
        with self.assertRaises(SystemExit):
            collect_trim.collect(self.RECORDS, ["tt", "nocorner"])

    def test_record_of_another_corner_fails(self):
        # the ff_hot folder holds a tt record
        with self.assertRaises(SystemExit):
            collect_trim.collect(self.RECORDS, ["tt", "ff_hot"])
