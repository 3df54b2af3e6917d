"""Sensor conditions of the benches: the elements' baselines from the sensor include and the corner's values."""

import re
from dataclasses import dataclass
from pathlib import Path

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches/sensor.inc"
BASELINES = ("baseline_a", "baseline_b")
STRAIN = 0.01  # full scale, +1% on the active element
WINDOWS = [("zero", 0.0), ("plus", STRAIN), ("minus", -STRAIN)]


@dataclass(frozen=True)
class Conditions:
    temperature: float
    hold_drop: float
    resistance: float
    tc: float
    reference: float
    baseline_a: float
    baseline_b: float


def read_baselines(path=None):
    """baseline_a and baseline_b from the .param lines of the sensor include; each must be given exactly once."""
    path = INCLUDE if path is None else path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if not re.match(r"^\s*\.param\b", line, re.I):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            name = name.lower()
            if name not in BASELINES:
                continue
            if name in found:
                raise measure.MeasurementError(f"{name} is given twice in {path}")
            try:
                found[name] = float(value)
            except ValueError as error:
                raise measure.MeasurementError(f"{name} in {path} is not a number: {value}") from error
    missing = [name for name in BASELINES if name not in found]
    if missing:
        raise measure.MeasurementError(f"{path} does not set " + ", ".join(missing))
    return found["baseline_a"], found["baseline_b"]


def conditions(path=None):
    """The corner's temperature, hold drop, element resistance and coefficient, reference current, and the baselines."""
    values = [spice.corner_parameter(name) for name in ("temp", "hold_drop", "rsensor", "sensor_tc", "iref")]
    return Conditions(*values, *read_baselines(path))


def element_currents(condition, strain, drop_active=None, drop_reference=None):
    """Currents of the active and reference elements at a strain, with the voltage across each element.

    Without a measured voltage an element takes the bench's nominal hold drop.
    """
    drop_active = condition.hold_drop if drop_active is None else drop_active
    drop_reference = condition.hold_drop if drop_reference is None else drop_reference
    active = measure.element_current(drop_active, condition.resistance, strain, condition.temperature, condition.tc,
                                     condition.baseline_a)
    reference = measure.element_current(drop_reference, condition.resistance, 0.0, condition.temperature,
                                        condition.tc, condition.baseline_b)
    return active, reference
