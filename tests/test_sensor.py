import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import channel  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import sensor  # noqa: E402
import trim  # noqa: E402

CASES = HERE / "cases"
CORNER = {"SIGNOFF_TEMP": "27", "SIGNOFF_HOLD_DROP": "0.15", "SIGNOFF_RSENSOR": "10000", "SIGNOFF_SENSOR_TC": "0.002",
          "SIGNOFF_IREF": "2e-7", "SIGNOFF_VDD": "1.5", "SIGNOFF_HEADER": str(CASES / "header_ss_cold.spice")}


def parameters_seen(text, folder, inside):
    """The .param values that ngspice ends with for a deck: includes followed in order, later lines winning.

    Only includes under the folders in inside are read, which leaves out the kit's model files.
    """
    values = {}
    for line in text.splitlines():
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = Path(include.group(1))
            path = path if path.is_absolute() else Path(folder) / path
            if any(path.resolve().is_relative_to(place) for place in inside):
                values.update(parameters_seen(path.read_text(), path.parent, inside))
        elif re.match(r"^\s*\.param\b", line, re.I):
            values.update({name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)})
    return values


class Baselines(unittest.TestCase):
    def test_project_include(self):
        self.assertEqual(sensor.read_baselines(), (0.0, 0.0))

    def test_values_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sensor.inc"
            path.write_text(".param ibias_nom=2u baseline_b=-0.003\n.param baseline_a=0.007\n")
            self.assertEqual(sensor.read_baselines(path), (0.007, -0.003))
            path.write_text(".PARAM baseline_a = -0.003 baseline_b = 0.007\n")
            self.assertEqual(sensor.read_baselines(path), (-0.003, 0.007))

    def test_bad_includes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sensor.inc"
            for text in [".param baseline_a=0\n", ".param baseline_a=0 baseline_b=0\n.param baseline_a=0.01\n",
                         ".param baseline_a=1%% baseline_b=0\n", "* .param baseline_a=0 baseline_b=0\n"]:
                path.write_text(text)
                with self.assertRaises(measure.MeasurementError, msg=text):
                    sensor.read_baselines(path)
            with self.assertRaises(measure.MeasurementError):
                sensor.read_baselines(Path(folder) / "no_such.inc")

    def test_element_currents(self):
        condition = sensor.Conditions(27.0, 0.15, 1e4, 2e-3, 2e-7, 0.01, -0.01)
        active, reference = sensor.element_currents(condition, 0.0)
        self.assertAlmostEqual(active, 15e-6 / 1.01, delta=1e-15)
        self.assertAlmostEqual(reference, 15e-6 / 0.99, delta=1e-15)
        active, reference = sensor.element_currents(condition, 0.01, 0.1512, 0.1488)
        self.assertAlmostEqual(active, 0.1512 / (1e4 * 1.01 * 1.01), delta=1e-15)
        self.assertAlmostEqual(reference, 0.1488 / (1e4 * 0.99), delta=1e-15)
        hot = sensor.Conditions(77.0, 0.15, 1e4, 2e-3, 2e-7, 0.0, 0.0)
        self.assertAlmostEqual(sensor.element_currents(hot, 0.0)[0], 15e-6 / 1.1, delta=1e-15)


class OneDefinition(unittest.TestCase):
    """Baselines set once in the sensor include reach the trim deck, the window decks and the model's inputs."""

    def test_baseline_set_once_reaches_every_run(self):
        with tempfile.TemporaryDirectory() as folder:
            include = Path(folder) / "sensor.inc"
            include.write_text(sensor.INCLUDE.read_text().replace(
                ".param baseline_a=0 baseline_b=0", ".param baseline_a=0.007 baseline_b=-0.003"))
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("")
            environment = dict(CORNER, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=folder)
            with mock.patch.dict(os.environ, environment), mock.patch.object(sensor, "INCLUDE", include):
                inside = [ROOT, Path(folder).resolve()]
                decks = {"trim": trim.circuit(1.5)}
                for name, strain in channel.WINDOWS:
                    decks[name] = channel.deck(64, 1.5, 1e-5, name, strain)
                for name, text in decks.items():
                    seen = parameters_seen(text, folder, inside)
                    self.assertEqual(float(seen["baseline_a"]), 0.007, name)
                    self.assertEqual(float(seen["baseline_b"]), -0.003, name)
                    self.assertIn(str(include), text, name)

                condition = sensor.conditions()
                drops = {strain: (0.1512, 0.1511) for _, strain in channel.WINDOWS}
                inputs = model.element_inputs(condition, drops, [strain for _, strain in channel.WINDOWS])
        self.assertEqual((condition.baseline_a, condition.baseline_b), (0.007, -0.003))
        self.assertAlmostEqual(inputs[0][0], 0.1512 / (1e4 * 1.007), delta=1e-15)
        self.assertAlmostEqual(inputs[0][1], 0.1511 / (1e4 * 0.997), delta=1e-15)
        self.assertAlmostEqual(inputs[1][0], 0.1512 / (1e4 * 1.007 * 1.01), delta=1e-15)
        self.assertAlmostEqual(inputs[2][0], 0.1512 / (1e4 * 1.007 * 0.99), delta=1e-15)

    def test_an_override_after_the_include_is_seen(self):
        # the resolver above must notice a deck's own .param after the include, which ngspice would obey
        text = f".include {sensor.INCLUDE}\n.param baseline_a=0.02\n"
        self.assertEqual(parameters_seen(text, ROOT, [ROOT])["baseline_a"], "0.02")
        self.assertEqual(parameters_seen(f".include {sensor.INCLUDE}\n", ROOT, [ROOT])["baseline_a"], "0")


if __name__ == "__main__":
    unittest.main()
