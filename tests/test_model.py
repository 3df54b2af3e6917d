import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402
import sensor  # noqa: E402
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


class ChannelTop(unittest.TestCase):
    def test_parts_of_the_transition_deck(self):
        lines = model.top_lines(model.TOP.read_text(), model.TOP_PARTS)
        self.assertEqual([line.split()[0] for line in lines], model.TOP_PARTS)
        self.assertEqual(lines[4].split()[5:7], ["bit", "bitb"])

    def test_continuation_joined_and_other_subcircuits_left_out(self):
        text = ("xswitch outside\n.subckt sugrel vdd vss bit\nxswitch vdd vss irefp irefn\n+ bit bitb sum vdump "
                "ref_switch\n* xflop commented\nxflop vdd vss decision phi1b bit bitb dff\n.ends sugrel\n")
        lines = model.top_lines(text, ["xflop", "xswitch"])
        self.assertEqual(lines[1], "xswitch vdd vss irefp irefn bit bitb sum vdump ref_switch")
        self.assertTrue(lines[0].startswith("xflop vdd vss decision"))

    def test_missing_or_repeated_part_fails(self):
        text = ".subckt sugrel a\nxflop a b\nxflop a c\n.ends\n"
        with self.assertRaises(measure.MeasurementError):
            model.top_lines(text, ["xflop"])
        with self.assertRaises(measure.MeasurementError):
            model.top_lines(".subckt sugrel a\nxflop a b\n.ends\n", ["xflop", "xswitch"])
        with self.assertRaises(measure.MeasurementError):
            model.top_lines("xflop a b\n", ["xflop"])


class TransitionWave(unittest.TestCase):
    """A made-up transient of the transition deck at a 10 us clock: the held node takes +200 nA while bit = 0
    and -200 nA while bit = 1, bit follows clk's fall after a rise delay and a fall delay, and a
    triangle of known charge follows each change of bit."""

    PERIOD = 10e-6
    SUPPLY = 1.5

    def write(self, path, q_rise, q_fall, rise_delay=5, fall_delay=5, decisions=None):
        """Delays in steps of the 10 ns grid, 1000 steps a clock."""
        decisions = decisions or model.TRANSITION_DECISIONS
        step = self.PERIOD / 1000
        changes = []
        for index, decision in enumerate(decisions):
            previous = decisions[index - 1] if index else decision
            if decision != previous:
                delay = rise_delay if decision else fall_delay
                changes.append((1000 * (index + 1) + delay, decision, q_rise if decision else q_fall))
        rows = []
        for index in range(int(1000 * (len(decisions) + 0.6)) + 1):
            clock = self.SUPPLY if index % 1000 >= 500 else 0.0
            level = decisions[0]
            extra = 0.0
            for moment, value, charge in changes:
                if index >= moment:
                    level = value
                # a triangle 200 ns wide and charge / 100 ns high
                if moment <= index <= moment + 20:
                    extra += charge / (10 * step) * (1 - abs(index - moment - 10) / 10)
            current = (-200e-9 if level else 200e-9) + extra
            time = index * step
            rows.append(f"{time:.12e} {clock:.6e} {time:.12e} {self.SUPPLY * level:.6e} {time:.12e} {current:.9e}\n")
        Path(path).write_text("".join(rows))

    def charges(self, *arguments, **keywords):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "transition.wave"
            self.write(path, *arguments, **keywords)
            times, (clock, bit, current) = measure.read_waveforms(path, 3)
            return model.transition_charges(times, clock, bit, current, self.SUPPLY)

    def test_known_charges_in_both_orders(self):
        figures = self.charges(30e-15, -10e-15)
        self.assertAlmostEqual(figures["q_rise"], 30e-15, delta=0.1e-15)
        self.assertAlmostEqual(figures["q_fall"], -10e-15, delta=0.1e-15)
        self.assertAlmostEqual(figures["held_high"], -200e-9, delta=1e-12)
        self.assertAlmostEqual(figures["held_low"], 200e-9, delta=1e-12)
        swapped = self.charges(-10e-15, 30e-15)
        self.assertAlmostEqual(swapped["q_rise"], -10e-15, delta=0.1e-15)
        self.assertAlmostEqual(swapped["q_fall"], 30e-15, delta=0.1e-15)

    def test_clean_switch_reads_nothing(self):
        figures = self.charges(0.0, 0.0)
        self.assertAlmostEqual(figures["q_rise"], 0.0, delta=0.05e-15)
        self.assertAlmostEqual(figures["q_fall"], 0.0, delta=0.05e-15)
        self.assertAlmostEqual(figures["delay"], 50e-9, delta=2e-9)

    def test_late_rise_is_a_charge_of_each_pair(self):
        # bit = 0 lasts 10 ns longer at each rise, so each pair gains 10 ns x 400 nA = 4 fC
        figures = self.charges(0.0, 0.0, rise_delay=6, fall_delay=5)
        self.assertAlmostEqual(figures["q_rise"] + figures["q_fall"], 4e-15, delta=0.1e-15)
        self.assertAlmostEqual(figures["q_rise"], 2e-15, delta=0.1e-15)
        self.assertAlmostEqual(figures["delay"], 55e-9, delta=2e-9)

    def test_window_kinds(self):
        decisions = [1, 1, 1, 0, 0, 0, 1, 0, 1]
        kinds = [model.window_kind(decisions, index) for index in range(len(decisions))]
        self.assertEqual(kinds, [None, None, "held", None, None, "held", None, "fall", "rise"])

    def test_bit_that_does_not_follow_fails(self):
        stuck = [1] * len(model.TRANSITION_DECISIONS)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "transition.wave"
            self.write(path, 0.0, 0.0, decisions=stuck)
            times, (clock, bit, current) = measure.read_waveforms(path, 3)
            with self.assertRaises(measure.MeasurementError):
                model.transition_charges(times, clock, bit, current, self.SUPPLY)

    def test_short_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "transition.wave"
            self.write(path, 0.0, 0.0, decisions=model.TRANSITION_DECISIONS[:10])
            times, (clock, bit, current) = measure.read_waveforms(path, 3)
            with self.assertRaises(measure.MeasurementError):
                model.transition_charges(times, clock, bit, current, self.SUPPLY)
        with self.assertRaises(measure.MeasurementError):
            measure.read_waveforms(CASES / "wave_garbled.txt", 3)


class ElementInputs(unittest.TestCase):
    CONDITION = sensor.Conditions(27.0, 0.15, 1e4, 2e-3, 2e-7, 0.0, 0.0)

    def figures(self, drops):
        figures = {}
        for label, strain in model.HOLD_STATES.items():
            drop_active, drop_reference = drops[strain]
            figures[f"{label}_supply_to_hold_mv"] = 150.04
            figures[f"{label}_hold_error_a_uv"] = 1e6 * (0.15004 - drop_active)
            figures[f"{label}_hold_error_b_uv"] = 1e6 * (0.15004 - drop_reference)
            active, reference = sensor.element_currents(self.CONDITION, strain, drop_active, drop_reference)
            figures[f"{label}_ina"] = active
            figures[f"{label}_inb"] = reference
        return figures

    def test_drops_from_the_hold_errors(self):
        # pins 1.16 mV below vhold carry 0.8% more than the nominal 150 mV gives
        drops = {0.0: (0.1512, 0.1511), 0.01: (0.15121, 0.1511), -0.01: (0.15119, 0.1511)}
        read = model.element_drops(self.figures(drops))
        for strain, pair in drops.items():
            self.assertAlmostEqual(read[strain][0], pair[0], delta=1e-9)
            self.assertAlmostEqual(read[strain][1], pair[1], delta=1e-9)
        inputs = model.element_inputs(self.CONDITION, read, [0.0])
        self.assertAlmostEqual(inputs[0][0], 15.12e-6, delta=1e-12)

    def test_matching_currents_pass_and_a_baseline_gap_fails(self):
        drops = {strain: (0.1512, 0.1511) for strain in model.HOLD_STATES.values()}
        figures = self.figures(drops)
        self.assertLess(model.check_elements(self.CONDITION, model.element_drops(figures), figures), 1e-12)
        other = sensor.Conditions(27.0, 0.15, 1e4, 2e-3, 2e-7, 0.001, 0.0)
        with self.assertRaises(measure.MeasurementError):
            model.check_elements(other, model.element_drops(figures), figures)
        warm = sensor.Conditions(28.0, 0.15, 1e4, 2e-3, 2e-7, 0.0, 0.0)
        with self.assertRaises(measure.MeasurementError):
            model.check_elements(warm, model.element_drops(figures), figures)


class ModelImage(unittest.TestCase):
    """The compiled model on a short list of inputs, with and without a parameter file."""

    def run_model(self, inputs_na, parameters=None, long=False, active=ZERO, trim_active=ZERO):
        with tempfile.TemporaryDirectory() as folder:
            inputs = Path(folder) / "inputs.txt"
            inputs.write_text("".join(f"{active - 1e-9 * value:.12e} {ZERO:.12e}\n" for value in inputs_na))
            command = ["vvp", "-n", str(model.SWEEP_IMAGE), f"+inputs={inputs}", f"+trim_a={trim_active}",
                       f"+trim_b={ZERO}", "+iref=2e-7"]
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

    def test_trimmed_at_the_element_currents_given(self):
        # A +0.7% baseline takes 104 nA from the active element. Trimmed there, the model reads its zero count;
        # trimmed with equal elements, it reads the 104 nA as 67 counts high.
        active = ZERO / 1.007
        result = self.run_model([0.0], active=active, trim_active=active)
        figures, counts = model.sweep_counts(result.stdout, 1)
        self.assertEqual(figures["trim_code"], 57)
        self.assertLess(abs(figures["trim_residual_na"]), 7.9)
        self.assertLessEqual(abs(counts[0] - (128 + 0.64 * figures["trim_residual_na"])), 1.5)
        result = self.run_model([0.0], active=active, trim_active=ZERO)
        _, counts = model.sweep_counts(result.stdout, 1)
        self.assertIn(counts[0], range(192, 198))

    def with_charges(self, folder, rise, fall):
        text = (CASES / "model_parameters_good.txt").read_text()
        text = text.replace("q_rise_fc -2.54", f"q_rise_fc {rise}").replace("q_fall_fc 2.75", f"q_fall_fc {fall}")
        path = Path(folder) / f"charges_{rise}_{fall}.txt"
        path.write_text(text)
        return path

    def test_charge_of_each_pair_moves_the_count(self):
        # At zero input the loop runs 0110..., a quarter of a pair a clock, so 400 fC a pair adds
        # 0.25 x 400 fC / 10 us = 10 nA and about 6.4 counts in 256 clocks, and -400 fC takes them off.
        # Equal and opposite charges only move each edge in time and leave the count.
        with tempfile.TemporaryDirectory() as folder:
            counts = {}
            for rise, fall in [(0, 0), (200, 200), (-200, -200), (-1000, 1000), (1000, -1000)]:
                result = self.run_model([0.0], self.with_charges(folder, rise, fall))
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                counts[rise, fall] = model.sweep_counts(result.stdout, 1)[1][0]
        self.assertIn(counts[200, 200] - counts[0, 0], range(5, 9))
        self.assertIn(counts[0, 0] - counts[-200, -200], range(5, 9))
        self.assertLessEqual(abs(counts[-1000, 1000] - counts[0, 0]), 1)
        self.assertLessEqual(abs(counts[1000, -1000] - counts[0, 0]), 1)

    def test_bad_parameter_files_stop_the_model(self):
        for name in ["model_parameters_garbled.txt", "model_parameters_missing.txt",
                     "model_parameters_unknown.txt", "model_parameters_repeated.txt", "no_such_file.txt"]:
            result = self.run_model([0.0], CASES / name)
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("windows =", result.stdout, name)


if __name__ == "__main__":
    unittest.main()
