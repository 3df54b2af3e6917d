import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import datasheet_plots as plots  # noqa: E402
import measure  # noqa: E402

CASES = HERE / "cases"


class TrimCounts(unittest.TestCase):
    def test_counts_by_window(self):
        record = plots.read_trim_counts(CASES / "plots_trim_good.csv")
        self.assertEqual(record["corner"], "tt")
        self.assertEqual(record["code"], 64)
        self.assertEqual(record["counts"], {"minus": 30, "zero": 128, "plus": 224})

    def test_garbled_missing_or_short_fails(self):
        for name in ["plots_trim_garbled.csv", "plots_trim_no_minus.csv", "plots_absent.csv", "plots_sweep_good.txt"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_trim_counts(CASES / name)


class Header(unittest.TestCase):
    def test_corner_settings(self):
        settings = plots.read_header(CASES / "plots_header_ff_hot.spice")
        self.assertEqual(settings["temp"], 70)
        self.assertEqual(settings["vdd"], 1.6)
        self.assertEqual(settings["iref"], 2e-7)
        self.assertEqual(settings["fclk"], 1e5)

    def test_input_current_sign_and_size(self):
        # 150 mV across 10 kOhm at 70 C, 2e-3/K: 13.81 uA, and +1% strain takes 136.7 nA from it
        settings = plots.read_header(CASES / "plots_header_ff_hot.spice")
        self.assertAlmostEqual(1e9 * plots.input_current(0.01, settings), 136.75, delta=0.05)
        self.assertAlmostEqual(1e9 * plots.input_current(-0.01, settings), -139.5, delta=0.05)
        self.assertEqual(plots.input_current(0.0, settings), 0.0)

    def test_missing_parameter_or_file_fails(self):
        with self.assertRaises(measure.MeasurementError):
            plots.read_header(CASES / "plots_header_no_iref.spice")
        with self.assertRaises(measure.MeasurementError):
            plots.read_header(CASES / "plots_absent.spice")


class ModelSweep(unittest.TestCase):
    def test_points_in_input_order(self):
        inputs, counts = plots.read_model_sweep(CASES / "plots_model_sweep.csv")
        self.assertEqual(inputs, [-150, 0, 150])
        self.assertEqual(counts, [64, 512, 960])

    def test_garbled_or_missing_fails(self):
        for name in ["plots_model_garbled.csv", "plots_absent.csv", "plots_trim_good.csv"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_model_sweep(CASES / name)


class BufferSweep(unittest.TestCase):
    def test_residual_of_known_bumps(self):
        # sum = 0.99 x + 2 nA + e, where e is orthogonal to the line, so the fit leaves e
        difference, current = plots.read_buffer_sweep(CASES / "plots_sweep_good.txt")
        self.assertEqual([round(value, 6) for value in difference], [-100, -50, 0, 50, 100])
        residual = plots.buffer_residual(difference, current)
        for found, expected in zip(residual, [0.1, -0.2, 0.2, -0.2, 0.1]):
            self.assertAlmostEqual(found, expected, delta=1e-6)

    def test_short_line_or_missing_fails(self):
        for name in ["plots_sweep_short.txt", "plots_absent.txt", "plots_trim_good.csv"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_buffer_sweep(CASES / name)


class MismatchNulls(unittest.TestCase):
    def test_samples_of_the_row(self):
        samples = plots.read_mismatch_nulls(CASES / "plots_values.csv")
        self.assertEqual([value for _, value in samples], [12.5, 50.8, 11.0, 48.1])
        self.assertEqual([plots.sample_of(where) for where, _ in samples], [1, 2, 1, 2])
        self.assertEqual([plots.temperature_of(where) for where, _ in samples], [0, 0, 70, 70])

    def test_no_row_garbled_or_missing_fails(self):
        for name in ["plots_values_no_row.csv", "plots_values_garbled.csv", "plots_absent.csv"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_mismatch_nulls(CASES / name)

    def test_where_without_sample_fails(self):
        with self.assertRaises(measure.MeasurementError):
            plots.sample_of("tt temp=0 vdd=1.4")
        with self.assertRaises(measure.MeasurementError):
            plots.temperature_of("tt vdd=1.4 sample 3")


class NoiseDensity(unittest.TestCase):
    def test_density_in_pa(self):
        frequencies, density = plots.read_noise_density(CASES / "plots_noise_density.txt")
        self.assertEqual(frequencies, [0.1, 1.0, 10.0])
        for found, expected in zip(density, [1500, 500, 200]):
            self.assertAlmostEqual(found, expected, delta=1e-6)

    def test_falling_garbled_or_missing_fails(self):
        for name in ["plots_noise_falling.txt", "plots_noise_garbled.txt", "plots_absent.txt", "plots_sweep_good.txt"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_noise_density(CASES / name)


class Largest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(plots.largest([1.5, 0.75]), (0, 1.5))
        self.assertEqual(plots.largest([0.75, 1.5]), (1, 1.5))
        self.assertEqual(plots.largest([-3.0, -1.0]), (1, -1.0))

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasurementError):
            plots.largest([])


class DacCodes(unittest.TestCase):
    def write(self, rows):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "dac_codes.txt"
        path.write_text("".join(f" {index:.10e} {code:.10e} {index:.10e} {current:.10e}\n" for index, code, current in rows))
        return path

    def test_currents_by_code(self):
        currents = [1e-9 * (-1000 + 15.625 * code) for code in range(128)]
        path = self.write([(code, code, current) for code, current in enumerate(currents)])
        found = plots.read_dac_codes(path)
        self.assertAlmostEqual(found[0], -1000, delta=1e-6)
        self.assertAlmostEqual(found[127], 984.375, delta=1e-6)

    def test_short_or_unordered_table_fails(self):
        short = self.write([(code, code, 0.0) for code in range(127)])
        swapped = [(code, code, 0.0) for code in range(128)]
        swapped[3], swapped[4] = (3, 4, 0.0), (4, 3, 0.0)
        for path in [short, self.write(swapped)]:
            with self.assertRaises(measure.MeasurementError):
                plots.read_dac_codes(path)

    def test_steps_in_lsb(self):
        # mean step 40/3, so the steps are 0.75, 0.75 and 1.5 LSB; a DAC that does not rise fails
        mean, steps = measure.dac_step_sizes([0, 10, 20, 40])
        self.assertAlmostEqual(mean, 40 / 3)
        self.assertEqual([round(step, 9) for step in steps], [0.75, 0.75, 1.5])
        for currents in ([40, 30, 20, 0], [5, 5, 5]):
            with self.assertRaises(measure.MeasurementError):
                measure.dac_step_sizes(currents)


class Linearity(unittest.TestCase):
    def test_table_in_input_order_with_its_notes(self):
        notes, table = plots.read_linearity(CASES / "plots_linearity_good.csv")
        self.assertEqual(len(notes), 2)
        self.assertIn("a test table", notes[0])
        self.assertEqual(table["difference_na"], [-151.2, 0.4, 149.1])
        self.assertEqual(table["transistor_count"], [124, 512, 894])
        self.assertEqual(table["model_residual"], [-0.25, -0.125, 0.25])

    def test_inl_of_the_largest_residual_either_sign(self):
        # 3.072 counts of the 768-count span are 0.4%, and the sign of the residual does not matter
        self.assertAlmostEqual(plots.linearity_pct([-1.5, 0.5, 3.072]), 0.4, places=9)
        self.assertAlmostEqual(plots.linearity_pct([-3.072, 0.5, 1.5]), 0.4, places=9)

    def test_garbled_short_or_missing_fails(self):
        for name in ["plots_linearity_garbled.csv", "plots_linearity_no_model.csv", "plots_absent.csv",
                     "plots_trim_good.csv"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                plots.read_linearity(CASES / name)


class LastClocks(unittest.TestCase):
    def test_stretch_and_time_origin(self):
        period = 1e-5
        times = [index * 1e-6 for index in range(201)]
        wave = [float(index) for index in range(201)]
        kept, (values,) = plots.last_clocks(times, [wave], period, clocks=10)
        self.assertAlmostEqual(kept[0], 0.0)
        self.assertAlmostEqual(kept[-1], 100.0)
        self.assertEqual(values[0], 100.0)
        self.assertEqual(values[-1], 200.0)

    def test_too_short_fails(self):
        times = [index * 1e-6 for index in range(50)]
        with self.assertRaises(measure.MeasurementError):
            plots.last_clocks(times, [times], 1e-5, clocks=10)


class RunFolders(unittest.TestCase):
    def test_missing_plot_input_fails_and_model_is_optional(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        self.assertIsNone(plots.find([folder], "model", "tt", "model_sweep.csv", required=False))
        with self.assertRaises(measure.MeasurementError):
            plots.find([folder], "channel", "tt", "trim.csv")
        output = io.StringIO()
        with contextlib.redirect_stderr(output):
            self.assertEqual(plots.main([str(folder), str(folder / "plots")]), 1)
        self.assertIn("plot_counts", output.getvalue())
        self.assertEqual(list((folder / "plots").iterdir()), [])

    def test_values_table_that_holds_the_row(self):
        folders = [Path(tempfile.mkdtemp()) for _ in range(3)]
        for folder in folders:
            self.addCleanup(shutil.rmtree, folder)
            (folder / "spec").mkdir()
        shutil.copy(CASES / "plots_values_no_row.csv", folders[0] / "spec" / "values.csv")
        shutil.copy(CASES / "plots_values.csv", folders[2] / "spec" / "values.csv")
        path, samples = plots.mismatch_samples(folders)
        self.assertEqual(path, folders[2] / "spec" / "values.csv")
        self.assertEqual(len(samples), 4)
        with self.assertRaises(measure.MeasurementError):
            plots.mismatch_samples(folders[:2])
        path, drift = plots.mismatch_samples(folders, "zero_drift_mismatch")
        self.assertEqual(path, folders[2] / "spec" / "values.csv")
        self.assertEqual([(plots.sample_of(where), value) for where, value in drift], [(1, 11.943), (2, -18.731)])

    def test_first_folder_holding_the_file(self):
        first, second = Path(tempfile.mkdtemp()), Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, first)
        self.addCleanup(shutil.rmtree, second)
        target = second / "spec" / "buffer_dc" / "tt"
        target.mkdir(parents=True)
        (target / "sweep.txt").write_text("1 2 3\n")
        self.assertEqual(plots.find([first, second], "buffer_dc", "tt", "sweep.txt"), target / "sweep.txt")
        self.assertEqual(plots.run_name(target / "sweep.txt"), "buffer_dc/tt")


if __name__ == "__main__":
    unittest.main()
