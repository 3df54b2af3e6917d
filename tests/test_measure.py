import sys
import tempfile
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

    def test_ideal_count_follows_the_baseline(self):
        # at a -0.7% baseline the active element carries 15 uA / 0.993, so the +1% step is 149.56 nA, not 148.51
        arguments = dict(temperature=27, hold_drop=0.15, resistance=1e4, tc=2e-3, reference_current=2e-7)
        low = dict(arguments, baseline=-0.007)
        self.assertAlmostEqual(measure.ideal_count(0.0, **low), 128.0)
        self.assertAlmostEqual(measure.ideal_count(0.01, **low), 223.72, places=2)
        self.assertAlmostEqual(measure.ideal_count(-0.01, **low), 31.67 - 1.0, places=0)
        self.assertAlmostEqual(measure.ideal_count(0.01, **low) - measure.ideal_count(0.01, **arguments), 0.67, places=2)
        high = dict(arguments, baseline=0.007)
        self.assertLess(measure.ideal_count(0.01, **high), measure.ideal_count(0.01, **arguments))
        self.assertGreater(measure.ideal_count(-0.01, **high), measure.ideal_count(-0.01, **arguments))

    def test_count_error(self):
        self.assertAlmostEqual(measure.count_error_pct(129.92, 128), 1.0)
        self.assertAlmostEqual(measure.count_error_pct(126.08, 128), -1.0)

    def test_timeline_of_a_window(self):
        events, stop = channel.timeline(1.0)
        # start changes a quarter period from a falling edge, and the first counted edge follows the one
        # that samples it
        self.assertAlmostEqual(events["start"] % 1, 0.25)
        self.assertAlmostEqual(events["open"] % 1, 0.5)
        self.assertAlmostEqual(events["open"] - events["start"], 1.25)
        self.assertGreaterEqual(events["open"] - events["step"], 8)
        self.assertAlmostEqual(events["read"] - events["open"], channel.WINDOW_CLOCKS - 0.25)
        self.assertGreater(stop, events["read"])

    def test_strain_held_through_the_window(self):
        events, _ = channel.timeline(1e-5)
        points = channel.strain_points(events, -0.01)
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertEqual(points[-1][1], -0.01)
        self.assertLess(points[-1][0], events["open"])


def square(period, cycles, supply, delay=0.0):
    """A clock with 1% edges that rises at (k + 0.5) periods and falls at (k + 1) periods, plus delay."""
    times, values = [0.0], [0.0]
    for k in range(cycles):
        for fraction, level in [(0.5, 0), (0.51, supply), (1.0, supply), (1.01, 0)]:
            times.append((k + fraction) * period + delay)
            values.append(level)
    return times, values


def write_wave(path, times, *signals):
    """An ngspice wrdata file: each signal in its own time and value columns."""
    with open(path, "w") as output:
        for index, time in enumerate(times):
            output.write(" ".join(f"{time:.9e} {signal[index]:.9e}" for signal in signals) + "\n")


class Waveforms(unittest.TestCase):
    def test_read_wrdata(self):
        times, (clock, bit) = measure.read_waveforms(CASES / "wave_good.txt", 2)
        self.assertEqual(len(times), 5)
        self.assertAlmostEqual(times[2], 2e-6)
        self.assertAlmostEqual(clock[2], 1.5)
        self.assertAlmostEqual(bit[4], 0.0)

    def test_bad_wrdata_fails(self):
        for name in ["wave_garbled.txt", "wave_short_line.txt", "wave_backwards.txt", "wave_missing.txt"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                measure.read_waveforms(CASES / name, 2)

    def test_crossings_interpolate_and_keep_direction(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 1.0, 0.0, 0.0]
        self.assertEqual(measure.crossings(times, values, 0.25, 1), [0.25])
        self.assertEqual(measure.crossings(times, values, 0.25, -1), [2.75])
        self.assertEqual(measure.crossings(times, values, 0.25, 0), [0.25, 2.75])

    def test_value_at(self):
        self.assertAlmostEqual(measure.value_at([0, 1, 2], [0, 10, 30], 1.5), 20.0)
        self.assertAlmostEqual(measure.value_at([0, 1, 2], [0, 10, 30], 1.0), 10.0)
        with self.assertRaises(measure.MeasurementError):
            measure.value_at([0, 1, 2], [0, 10, 30], 2.5)

    def test_integral(self):
        times, values = [0.0, 1.0, 2.0, 4.0], [0.0, 10.0, 30.0, -10.0]
        self.assertAlmostEqual(measure.integral(times, values, 0.0, 4.0), 5.0 + 20.0 + 20.0)
        # ends between the points: from 0.5 (5) to 1 and from 1 to 1.5 (20)
        self.assertAlmostEqual(measure.integral(times, values, 0.5, 1.5), 3.75 + 7.5)
        self.assertAlmostEqual(measure.integral(times, values, 2.0, 4.0), 20.0)
        self.assertAlmostEqual(measure.integral(times, values, 2.5, 4.0), 7.5)
        with self.assertRaises(measure.MeasurementError):
            measure.integral(times, values, 1.0, 5.0)
        with self.assertRaises(measure.MeasurementError):
            measure.integral(times, values, 2.0, 1.0)

    def test_ones_at_rising_edges(self):
        # bit is high around the rising edges at 1.5 and 3.5 periods only, so falling edges would read none
        period, supply = 1e-5, 1.5
        times, clock = square(period, 6, supply)
        bit_times = [0, 1.2e-5, 1.21e-5, 1.7e-5, 1.71e-5, 3.2e-5, 3.21e-5, 3.7e-5, 3.71e-5, 6.1e-5]
        bit = [0, 0, supply, supply, 0, 0, supply, supply, 0, 0]
        edges = measure.crossings(times, clock, 0.5 * supply, 1)
        self.assertEqual(len(edges), 6)
        self.assertAlmostEqual(edges[1], 1.505e-5)
        self.assertEqual(measure.sampled_ones(bit_times, bit, edges, supply), 2)
        falls = measure.crossings(times, clock, 0.5 * supply, -1)
        self.assertEqual(measure.sampled_ones(bit_times, bit, falls, supply), 0)

    def test_level_between_rails_at_an_edge_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.sampled_ones([0, 1, 2], [0, 0.75, 1.5], [1.0], 1.5)

    def test_window_edges(self):
        edges = [(k + 0.5) for k in range(300)]
        chosen = measure.window_edges(edges, 24.5, 256, 1.0)
        self.assertEqual(len(chosen), 256)
        self.assertEqual(chosen[0], 24.5)
        self.assertEqual(chosen[-1], 279.5)
        with self.assertRaises(measure.MeasurementError):
            measure.window_edges(edges[:200], 24.5, 256, 1.0)
        with self.assertRaises(measure.MeasurementError):
            measure.window_edges(sorted(edges + [100.7]), 24.5, 256, 1.0)

    def test_largest_offset_in_both_orders(self):
        falls = [10.0, 20.0, 30.0]
        self.assertAlmostEqual(measure.largest_offset([10.05, 20.02], falls), 0.05)
        self.assertAlmostEqual(measure.largest_offset([20.02, 10.05], falls), 0.05)
        # a change 0.47 period before a fall is 4.7 from it, whichever side
        self.assertAlmostEqual(measure.largest_offset([10.01, 25.3], falls), 4.7)
        self.assertAlmostEqual(measure.largest_offset([25.3, 10.01], falls), 4.7)
        self.assertEqual(measure.largest_offset([], falls), 0.0)
        with self.assertRaises(measure.MeasurementError):
            measure.largest_offset([1.0], [])

    def test_last_excursion(self):
        times = [0, 1, 2, 3, 4, 5]
        railed = [-0.6, -0.5, -0.3, -0.1, 0.1, 0.5]
        # outside [-0.27, 0.32] at 0, 1 and 2; the 0.5 at 5 lies past the limit
        self.assertEqual(measure.last_excursion(times, railed, -0.27, 0.32, 4), 2)
        self.assertEqual(measure.last_excursion(times, railed, -0.27, 0.32, 5), 5)
        self.assertEqual(measure.last_excursion(times, [0.0] * 6, -0.27, 0.32, 5), 0)
        with self.assertRaises(measure.MeasurementError):
            measure.last_excursion(times, railed, 0.3, -0.3, 5)


class CounterImage(unittest.TestCase):
    def test_missing_image_fails(self):
        with self.assertRaises(spice.SimulationError):
            channel.counter_image(CASES / "no_such_counter.vvp")

    def test_present_image_is_returned(self):
        self.assertEqual(channel.counter_image(CASES / "log_good.txt"), CASES / "log_good.txt")


class ChannelBitstream(unittest.TestCase):
    SUPPLY = 1.5

    def wave(self, folder, early=None, late_excursion=False):
        """A channel record at a 1 s period on a 1 ms grid. clk rises over (k + 0.5, k + 0.51) and falls over
        (k, k + 0.01), phi1 is clk 4 ms late, and bit takes (k % 3 == 0) at k + 1.044. vint sits 0.6 V below vth
        up to 5 s, and with late_excursion once more for a clock after the strain step. early moves the change of
        one clock to another time."""
        supply = self.SUPPLY
        cycles = channel.SETTLE_CLOCKS + channel.WINDOW_CLOCKS + 2
        changes = {k: k + 1.044 for k in range(cycles)}
        if early is not None:
            changes[early[0]] = early[1]
        order = sorted((time, k) for k, time in changes.items())

        def clock_level(time):
            phase = time % 1.0
            if time < 0.5:
                return 0.0
            if phase < 0.01:
                return supply * (1 - phase / 0.01)
            if phase < 0.5:
                return 0.0
            if phase < 0.51:
                return supply * (phase - 0.5) / 0.01
            return supply

        times = [0.001 * step for step in range(1000 * cycles + 1)]
        bit, held, next_change = [], 0.0, 0
        for time in times:
            while next_change < len(order) and order[next_change][0] <= time + 1e-12:
                held = supply if order[next_change][1] % 3 == 0 else 0.0
                next_change += 1
            bit.append(held)
        clock = [clock_level(time) for time in times]
        phi1 = [clock_level(time - 0.004) if time >= 0.004 else 0.0 for time in times]
        threshold = [0.85] * len(times)
        step = channel.STEP_CLOCKS
        vint = [0.25 if time <= 5.0 or (late_excursion and step + 1 <= time <= step + 2) else 0.85 for time in times]
        path = Path(folder) / "window.wave"
        write_wave(path, times, clock, bit, phi1, vint, threshold)
        return path

    def test_known_stream(self):
        with tempfile.TemporaryDirectory() as folder:
            ones, late, excursion = channel.bitstream(self.wave(folder), 1.0, self.SUPPLY)
        first = channel.SETTLE_CLOCKS - 1
        self.assertEqual(ones, sum(1 for k in range(first, first + channel.WINDOW_CLOCKS) if k % 3 == 0))
        # phi1 crosses half supply at k + 1.009, bit half a grid step before its change, at k + 1.0435
        self.assertAlmostEqual(late, 0.0345, places=6)
        self.assertAlmostEqual(excursion, 5.0)

    def test_excursion_after_the_step_is_not_recovery(self):
        # vint leaves its range again after the strain step; recovery is judged up to the step only
        with tempfile.TemporaryDirectory() as folder:
            _, _, excursion = channel.bitstream(self.wave(folder, late_excursion=True), 1.0, self.SUPPLY)
        self.assertAlmostEqual(excursion, 5.0)

    def test_change_between_falls_is_late(self):
        # the change of clock 9 comes 0.47 period before the next fall of phi1
        with tempfile.TemporaryDirectory() as folder:
            _, late, _ = channel.bitstream(self.wave(folder, early=(9, 11.004 - 0.47)), 1.0, self.SUPPLY)
        self.assertAlmostEqual(late, 11.009 - 10.5335, places=6)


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

    def test_stepping_failure_passes_only_when_a_later_method_completes(self):
        spice.check_log((CASES / "log_gmin_recovered.txt").read_text())
        spice.check_log((CASES / "log_source_recovered.txt").read_text())
        for name in ["log_gmin_failed.txt", "log_gmin_completed_before.txt", "log_true_gmin_failed.txt"]:
            with self.assertRaises(spice.SimulationError):
                spice.check_log((CASES / name).read_text())

    def test_short_cosim_reversal_passes(self):
        spice.check_log((CASES / "log_short_reversal.txt").read_text())

    def test_long_or_garbled_cosim_reversal_fails(self):
        # 500 ns back, and a "reversal" that goes forward
        for name in ["log_long_reversal.txt", "log_forward_reversal.txt"]:
            with self.assertRaises(spice.SimulationError):
                spice.check_log((CASES / name).read_text())

    def test_sweep_table(self):
        rows = measure.read_table(CASES / "sweep_good.txt", 3)
        self.assertEqual(len(rows), 3)
        self.assertAlmostEqual(rows[2][2], 1.51e-7)
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(CASES / "sweep_garbled.txt", 3)
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(CASES / "sweep_text.txt", 3)
        with self.assertRaises(measure.MeasurementError):
            measure.read_table(CASES / "no_such_sweep.txt", 3)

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
