"""zero_drift: summing-node current at the code trimmed at 27 C and 1.5 V, taken to 0 C, 1.4 V and 70 C, 1.6 V."""

import math
import re

import measure
import spice
import trim

TRIM_CONDITION = ("trim", 27, 1.5)
CONDITIONS = [("cold", 0, 1.4), ("hot", 70, 1.6)]


def condition_header(text, temperature, supply):
    """The corner's header with its temperature and supply replaced; each must stand on exactly one line."""
    lines = text.splitlines()
    temperature_lines = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\s+\S+\s*$", line, re.I)]
    supply_lines = [index for index, line in enumerate(lines) if re.match(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", line, re.I)]
    if len(temperature_lines) != 1:
        raise measure.MeasurementError(f"{len(temperature_lines)} .temp lines in the header, where one was expected")
    if len(supply_lines) != 1:
        raise measure.MeasurementError(f"{len(supply_lines)} vdd parameters in the header, where one was expected")
    others = [line for line in lines if re.search(r"\btemp\s*=", line, re.I) and not line.lstrip().startswith("*")]
    if others:
        raise measure.MeasurementError(f"the header sets the temperature elsewhere: {others[0].strip()}")
    lines[temperature_lines[0]] = f".temp {temperature:g}"
    lines[supply_lines[0]] = f".param vdd={supply:g}"
    return "\n".join(lines) + "\n"


def check_temperature(log, temperature):
    """Every analysis in an ngspice log ran at the temperature given, and there was at least one."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if not found:
        raise measure.MeasurementError("the log names no analysis temperature")
    wrong = [value for value in found if abs(value - temperature) > 1e-6]
    if wrong:
        raise measure.MeasurementError(f"an analysis ran at {wrong[0]} C where {temperature} C was set")


def larger(first, second):
    """The value of larger magnitude, with its sign; a tie keeps the first."""
    for value in (first, second):
        if not math.isfinite(value):
            raise measure.MeasurementError(f"drift value {value}")
    return second if abs(second) > abs(first) else first


def write_header(label, temperature, supply):
    text = open(spice.environment("SIGNOFF_HEADER")).read()
    path = spice.run_folder() / f"header_{label}.spice"
    path.write_text(condition_header(text, temperature, supply))
    return path


def held_code(label, code, temperature, supply):
    """Two-state averages (nA) of the summing node, the buffer alone and the DAC alone at one condition."""
    header = write_header(label, temperature, supply)
    states = [(f"{label}_high", code, 1), (f"{label}_low", code, 0)]
    currents, figures = trim.operating_points(states, 0.0, f"zero_drift_{label}", supply, header, probes=True)
    check_temperature((spice.run_folder() / f"zero_drift_{label}.log").read_text(), temperature)
    total = measure.two_state_average(currents[f"{label}_high"], currents[f"{label}_low"])
    parts = {
        part: measure.two_state_average(1e9 * figures[f"{label}_high_{part}_na"], 1e9 * figures[f"{label}_low_{part}_na"])
        for part in ("buffer", "dac")
    }
    return total, parts


def summary(code, residual, trimmed, results):
    """Figure lines from the trimmed condition's (total, parts) and each condition's (total, parts) by label."""
    total, parts = trimmed
    lines = [("trim_code", f"{code}"), ("trim_na", f"{total:.3f}"), ("residual_lsb", f"{residual:.4f}")]
    for label, _, _ in CONDITIONS:
        if label not in results:
            raise measure.MeasurementError(f"no result at the {label} condition")
        lines.append((f"{label}_na", f"{results[label][0]:.3f}"))
        for part in ("buffer", "dac"):
            lines.append((f"{label}_{part}_shift_na", f"{results[label][1][part] - parts[part]:.3f}"))
    lines.append(("drift_na", f"{larger(results['cold'][0], results['hot'][0]):.3f}"))
    return lines


def main():
    label, temperature, supply = TRIM_CONDITION
    code, residual, _ = trim.procedure(0.0, supply, write_header(label, temperature, supply))
    trimmed = held_code(label, code, temperature, supply)
    results = {label: held_code(label, code, temperature, supply) for label, temperature, supply in CONDITIONS}
    for name, value in summary(code, residual, trimmed, results):
        print(f"{name} = {value}")


if __name__ == "__main__":
    spice.bench_main("zero_drift", main, (measure.MeasurementError,))
