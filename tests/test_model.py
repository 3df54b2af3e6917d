import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

CASES = HERE / "cases"
ZERO = 15e-6


class Sweep(unittest.TestCase):
    def test_inputs_span_the_range_evenly(self):
        inputs = model.sweep_inputs()
        self.assertEqual(len(inputs), 21)
        self.assertAlmostEqual(inputs[0], -150.0)
        self.assertAlmostEqual(inputs[-1], 150.0)
        self.assertAlmostEqual(inputs[1] - inputs[0], 15.0)
        with self.assertRaises(measure.MeasurementError):
            model.sweep_inputs(2)

    def test_full_scale(self):
        self.assertAlmostEqual(model.full_scale_counts(1024, 150, 200), 768.0)
        self.assertAlmostEqual(model.full_scale_counts(256, 150, 200), 192.0)

    def test_straight_counts_have_no_inl(self):
        inputs = model.sweep_inputs()
        counts = [512 + 2.56 * value for value in inputs]
        self.assertAlmostEqual(model.inl_pct(inputs, counts, 1024, 200), 0.0, places=9)

    def test_known_bend(self):
        # A step of d at the middle input leaves d (1 - 1/21) from the fitted line: 7.68 counts, 1% of 768.
        inputs = model.sweep_inputs()
        counts = [512 + 2.56 * value for value in inputs]
        counts[10] += 8.064
        self.assertAlmostEqual(model.inl_pct(inputs, counts, 1024, 200), 1.0, places=6)
        self.assertAlmostEqual(model.inl_pct(inputs, counts, 256, 200), 4.0, places=6)
        falling = [1024 - count for count in counts]
        self.assertAlmostEqual(model.inl_pct(inputs, falling, 1024, 200), 1.0, places=6)

    def test_worst_end_in_both_orders(self):
        inputs = model.sweep_inputs()
        counts = [512 + 2.56 * value for value in inputs]
        first, last = list(counts), list(counts)
        first[0] -= 10.0
        first[-1] -= 4.0
        last[0] -= 4.0
        last[-1] -= 10.0
        self.assertAlmostEqual(model.inl_pct(inputs, first, 1024, 200), model.inl_pct(inputs, last, 1024, 200))
        self.assertGreater(model.inl_pct(inputs, first, 1024, 200), model.inl_pct(inputs, counts[:20] + [counts[20] - 4.0], 1024, 200))

    def test_sweep_log_read(self):
        figures, counts = model.sweep_counts((CASES / "model_sweep_good.txt").read_text(), 3)
        self.assertEqual(counts, [128, 512, 895])
        self.assertEqual(figures["trim_code"], 63)
        self.assertAlmostEqual(figures["vint_high_0"], 1.057786)

    def test_bad_sweep_logs_fail(self):
        for name in ["model_sweep_garbled.txt", "model_sweep_missing.txt", "model_sweep_short.txt"]:
            with self.assertRaises((measure.MeasurementError, spice.SimulationError), msg=name):
                model.sweep_counts((CASES / name).read_text(), 3)
        with self.assertRaises(spice.SimulationError):
            model.sweep_counts("", 3)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        values = model.read_parameters(CASES / "model_parameters_good.txt")
        self.assertEqual(len(values), len(model.PARAMETERS))
        self.assertAlmostEqual(values["c_int_pf"], 22.67)
        self.assertAlmostEqual(values["dac_zero_na"], -978.9)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            model.write_parameters(path, values)
            self.assertEqual(model.read_parameters(path), values)

    def test_bad_files_fail(self):
        for name in ["model_parameters_garbled.txt", "model_parameters_missing.txt",
                     "model_parameters_unknown.txt", "model_parameters_repeated.txt", "no_such_file.txt"]:
            with self.assertRaises(measure.MeasurementError, msg=name):
                model.read_parameters(CASES / name)

    def test_missing_or_infinite_value_is_not_written(self):
        values = model.read_parameters(CASES / "model_parameters_good.txt")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            with self.assertRaises(measure.MeasurementError):
                model.write_parameters(path, {name: value for name, value in values.items() if name != "vth_v"})
            with self.assertRaises(measure.MeasurementError):
                model.write_parameters(path, dict(values, vth_v=float("nan")))


class BlockFigures(unittest.TestCase):
    def test_buffer_gain_and_sign(self):
        self.assertAlmostEqual(model.buffer_gain(149.0, -151.0, 150.0, -150.0), 1.0)
        self.assertAlmostEqual(model.buffer_gain(-151.0, 149.0, 150.0, -150.0), -1.0)
        self.assertAlmostEqual(model.buffer_gain(74.0, -76.0, 150.0, -150.0), 0.5)
        with self.assertRaises(measure.MeasurementError):
            model.buffer_gain(1.0, 2.0, 5.0, 5.0)

    def test_dc_figures(self):
        # currents in A as printed; the cells push into the summing node, which the holder returns
        nano = 1e-9
        figures = {"vth": 0.9}
        for label, strain_na in [("zero_high", 0.0), ("zero_low", 0.0), ("plus", 150.0), ("minus", -150.0)]:
            figures[f"{label}_ina"] = ZERO - strain_na * nano
            figures[f"{label}_inb"] = ZERO
            figures[f"{label}_buffer_na"] = (2.0 + 0.99 * strain_na) * nano
            figures[f"{label}_dac_na"] = -1000.0 * nano
        figures["zero_high_na"] = (2.0 - 1000.0 - 201.0) * nano
        figures["zero_low_na"] = (2.0 - 1000.0 + 199.0) * nano
        for index in range(7):
            figures[f"bit{index}_ina"] = figures[f"bit{index}_inb"] = ZERO
            figures[f"bit{index}_buffer_na"] = 2.0 * nano
            figures[f"bit{index}_dac_na"] = (-1000.0 + 15.0 * (1 << index)) * nano
        # 1 nS: the current falls by 10 pA for each 10 mV that the node rises
        figures["raised_na"] = figures["raised_low_na"] = -0.01 * nano
        figures["lowered_na"] = figures["lowered_low_na"] = 0.01 * nano
        values, sourced, sunk = model.dc_parameters(figures)
        self.assertAlmostEqual(values["buffer_gain"], 0.99)
        self.assertAlmostEqual(values["buffer_offset_na"], 2.0)
        self.assertAlmostEqual(values["dac_zero_na"], -1000.0)
        self.assertAlmostEqual(values["dac_bit0_na"], 15.0)
        self.assertAlmostEqual(values["dac_bit6_na"], 960.0)
        self.assertAlmostEqual(sourced, 199.0)
        self.assertAlmostEqual(sunk, 201.0)
        self.assertAlmostEqual(values["sum_conductance_ns"], 1.0)
        self.assertAlmostEqual(values["vth_v"], 0.9)

    def test_comparator_offset_in_both_orders(self):
        decisions = [(-0.75e-3, True), (0.75e-3, False), (-0.25e-3, True), (0.25e-3, False)]
        self.assertAlmostEqual(model.comparator_offset(decisions), 0.0)
        self.assertAlmostEqual(model.comparator_offset(decisions[::-1]), 0.0)
        shifted = [(0.25e-3, True), (0.75e-3, False), (-0.25e-3, True), (1.25e-3, False)]
        self.assertAlmostEqual(model.comparator_offset(shifted), 0.5e-3)
        self.assertAlmostEqual(model.comparator_offset(shifted[::-1]), 0.5e-3)

    def test_undecided_or_overlapping_offset_fails(self):
        with self.assertRaises(measure.MeasurementError):
            model.comparator_offset([(-1e-3, True), (1e-3, True)])
        with self.assertRaises(measure.MeasurementError):
            model.comparator_offset([(0.5e-3, True), (0.25e-3, False)])
        with self.assertRaises(measure.MeasurementError):
            model.comparator_offset([])

    def test_mean_delay(self):
        self.assertAlmostEqual(model.mean_delay([0.0, 10.0, 20.0], [1.0, 13.0]), 2.0)
        self.assertAlmostEqual(model.mean_delay([20.0, 0.0, 10.0], [13.0, 1.0]), 2.0)
        with self.assertRaises(measure.MeasurementError):
            model.mean_delay([5.0], [1.0])
        with self.assertRaises(measure.MeasurementError):
            model.mean_delay([5.0], [])

    def test_capacitor_plates_from_the_channel_top(self):
        lines = model.capacitor_lines(model.TOP.read_text())
        self.assertEqual(len(lines), 8)
        self.assertTrue(all(" a b sky130_fd_pr__cap_mim_m3_1 " in line for line in lines))
        with self.assertRaises(measure.MeasurementError):
            model.capacitor_lines("xcint1 vint sum sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4\n")


class ClockedWave(unittest.TestCase):
    """A made-up transient: phi1 rises 100 ns after clk and falls 50 ns after it, bit follows 20 ns later."""

    PERIOD = 10e-6
    SUPPLY = 1.5

    def levels(self, offset):
        decisions = [step < offset for step in model.CLOCKED_STEPS]
        return decisions

    def write(self, path, offset=0.0):
        period, high = self.PERIOD, self.SUPPLY
        decisions = self.levels(offset)
        edge = 1e-9
        events = []
        for index in range(len(model.CLOCKED_STEPS) + 1):
            rise = (index + 0.5) * period
            fall = (index + 1) * period
            events += [(rise, "clk", high), (rise + 100e-9, "phi1", high), (fall, "clk", 0.0),
                       (fall + 50e-9, "phi1", 0.0)]
            if index < len(decisions):
                events.append((fall + 70e-9, "bit", high if decisions[index] else 0.0))
                events.append(((index + 0.2) * period, "inn", model.CLOCKED_STEPS[index]))
        state = dict(clk=0.0, phi1=0.0, bit=high, inn=0.0)
        rows = [(0.0, dict(state))]
        for moment, name, value in sorted(events):
            rows.append((moment, dict(state)))
            state[name] = value
            rows.append((moment + edge, dict(state)))
        rows.append(((len(model.CLOCKED_STEPS) + 1.5) * period, dict(state)))
        with open(path, "w") as output:
            for moment, values in rows:
                fields = [values["clk"], values["phi1"], values["bit"], 0.9 + values["inn"], 0.9]
                output.write(" ".join(f"{moment:.12e} {value:.9e}" for value in fields) + "\n")

    def test_known_delays_and_offset(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clocked.wave"
            self.write(path)
            figures = model.clocked_figures(path, self.PERIOD, self.SUPPLY)
        self.assertAlmostEqual(figures["phi1_rise"], 100e-9, delta=2e-9)
        self.assertAlmostEqual(figures["phi1_fall"], 50e-9, delta=2e-9)
        self.assertAlmostEqual(figures["bit_delay"], 20e-9, delta=2e-9)
        self.assertAlmostEqual(model.comparator_offset(figures["decisions"]), 0.0, delta=1e-6)

    def test_offset_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clocked.wave"
            self.write(path, offset=1.0e-3)
            figures = model.clocked_figures(path, self.PERIOD, self.SUPPLY)
        self.assertAlmostEqual(model.comparator_offset(figures["decisions"]), 1.0e-3, delta=1e-6)

    def test_garbled_wave_fails(self):
        with self.assertRaises(measure.MeasurementError):
            model.clocked_figures(CASES / "wave_garbled.txt", self.PERIOD, self.SUPPLY)
        with self.assertRaises(measure.MeasurementError):
            model.clocked_figures(CASES / "no_such.wave", self.PERIOD, self.SUPPLY)


class ModelImage(unittest.TestCase):
    """The compiled model on a short list of inputs, with and without a parameter file."""

    def run_model(self, inputs_na, parameters=None, long=False):
        with tempfile.TemporaryDirectory() as folder:
            inputs = Path(folder) / "inputs.txt"
            inputs.write_text("".join(f"{ZERO - 1e-9 * value:.12e} {ZERO:.12e}\n" for value in inputs_na))
            command = ["vvp", "-n", str(model.SWEEP_IMAGE), f"+inputs={inputs}", f"+zero={ZERO}", "+iref=2e-7"]
            if parameters:
                command.append(f"+params={parameters}")
            if long:
                command.append("+long")
            return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def test_image_built(self):
        self.assertTrue(model.SWEEP_IMAGE.is_file(), "run make rtl")

    def test_nominal_counts(self):
        result = self.run_model([-150.0, 0.0, 150.0])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        _, counts = model.sweep_counts(result.stdout, 3)
        self.assertEqual(counts, [32, 128, 224])
        result = self.run_model([-150.0, 75.0], long=True)
        _, counts = model.sweep_counts(result.stdout, 2)
        self.assertEqual(counts, [128, 704])

    def test_parameter_file_read(self):
        result = self.run_model([0.0, 150.0], CASES / "model_parameters_good.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures, counts = model.sweep_counts(result.stdout, 2)
        # code 64 adds 979.31 nA to -978.9 nA, which with the buffer's -0.8 nA leaves -0.39 nA; code 63 leaves
        # -14.8 nA
        self.assertEqual(figures["trim_code"], 64)
        self.assertAlmostEqual(figures["trim_residual_na"], -0.39 - 0.008, places=3)
        self.assertIn(counts[0], (127, 128))
        self.assertIn(counts[1], (223, 224))

    def test_clipped_output_keeps_its_charge(self):
        # vint would rise about 0.15 V above vth at -150 nA. Clipped 30 mV above vth, the summing node
        # holds the rest of the charge, so the count moves by at most one.
        with tempfile.TemporaryDirectory() as folder:
            text = (CASES / "model_parameters_good.txt").read_text()
            clipped = Path(folder) / "clipped.txt"
            clipped.write_text(text.replace("ota_swing_high_v 1.3", "ota_swing_high_v 0.944"))
            free = self.run_model([-150.0], CASES / "model_parameters_good.txt")
            held = self.run_model([-150.0], clipped)
        free_figures, free_counts = model.sweep_counts(free.stdout, 1)
        held_figures, held_counts = model.sweep_counts(held.stdout, 1)
        self.assertGreater(free_figures["vint_high_0"], 1.0)
        self.assertAlmostEqual(held_figures["vint_high_0"], 0.944, places=6)
        self.assertLessEqual(abs(held_counts[0] - free_counts[0]), 1)

    def test_bad_parameter_files_stop_the_model(self):
        for name in ["model_parameters_garbled.txt", "model_parameters_missing.txt",
                     "model_parameters_unknown.txt", "model_parameters_repeated.txt", "no_such_file.txt"]:
            result = self.run_model([0.0], CASES / name)
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("windows =", result.stdout, name)


if __name__ == "__main__":
    unittest.main()
