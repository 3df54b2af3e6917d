"""Trim procedure: the summing node held at vsum, the code nearest the d = 0.5 balance."""

from pathlib import Path

import measure
import sensor
import spice

ROOT = Path(__file__).resolve().parent.parent
BITS = ["t0", "t1", "t2", "t3", "t4", "t5", "t6"]


def circuit(supply=None, header=None, probes=False):
    """Bias, buffer, DAC and reference switch around a summing node that a bench source holds at vsum.

    A header other than the corner's sets another temperature or supply, and probes add 0 V sources in the
    buffer's and the DAC's outputs.
    """
    supply = spice.corner_parameter("vdd") if supply is None else supply
    models = spice.models_and_cells() if header is None else (
        f".include {header}\n.include {spice.environment('SIGNOFF_NETLIST')}\n")
    pins = "\n".join(f"v{bit} {bit}_source 0 0\nr{bit} {bit}_source {bit} 1k" for bit in BITS)
    buffer_out, dac_out = ("buffer_out", "dac_out") if probes else ("sum", "sum")
    meters = "vmeas_buffer buffer_out sum 0\nvmeas_dac dac_out sum 0\n" if probes else ""
    return f"""{models}
.include {ROOT}/benches/supply.inc
.include {sensor.INCLUDE}
vstrain strain 0 0

* CELLS
xbias vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd 0 ina inb vhold vbn {buffer_out} fvf_buffer
xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 {dac_out} trim_dac
{meters}xswitch vdd 0 irefp irefn bit bitb sum vdump ref_switch

* SUMMING NODE HELD AT VSUM
ehold held 0 vsum 0 1
vmeas_sum sum held 0

* HELD BIT AND TRIM PINS
vbit bit_source 0 {supply}
rbit bit_source bit 1k
vbitb bitb_source 0 0
rbitb bitb_source bitb 1k
{pins}
"""


def state_lines(label, code, bit, strain, supply=None, probes=False):
    """Control lines for one operating point: the sum current, hold offset and vsum under a label."""
    supply = spice.corner_parameter("vdd") if supply is None else supply
    lines = [f"alter vstrain dc={strain}", f"alter vbit dc={supply if bit else 0}", f"alter vbitb dc={0 if bit else supply}"]
    for index, name in enumerate(BITS):
        lines.append(f"alter v{name} dc={supply if code >> index & 1 else 0}")
    lines += [
        "op",
        "let sum_current = i(vmeas_sum)",
        "let hold_offset = v(ina) - v(inb)",
        "let summing_level = v(vsum)",
        f'echo "{label}_na = $&sum_current"',
        f'echo "{label}_offset = $&hold_offset"',
        f'echo "{label}_vsum = $&summing_level"',
    ]
    if probes:
        lines += [
            "let buffer_current = i(vmeas_buffer)",
            "let dac_current = i(vmeas_dac)",
            f'echo "{label}_buffer_na = $&buffer_current"',
            f'echo "{label}_dac_na = $&dac_current"',
        ]
    return lines


def operating_points(states, strain, name, supply=None, header=None, probes=False):
    """Runs one deck with an operating point per (label, code, bit) and returns each sum current in nA.

    A state may carry its own strain as a fourth entry; the others take the strain given. With probes, the
    figures also hold LABEL_buffer_na and LABEL_dac_na (in A, as printed).
    """
    control = []
    for state in states:
        label, code, bit = state[:3]
        control += state_lines(label, code, bit, state[3] if len(state) > 3 else strain, supply, probes)
    deck = f"* {name}: summing node held at vsum\n{circuit(supply, header, probes)}\n.control\nset num_threads=1\n"
    deck += "\n".join(control) + "\n.endc\n.end\n"
    labels = [state[0] for state in states]
    kinds = ("na", "offset", "vsum") + (("buffer_na", "dac_na") if probes else ())
    expected = [f"{label}_{kind}" for label in labels for kind in kinds]
    figures = spice.run(deck, name, expected)
    currents = {label: figures[f"{label}_na"] * 1e9 for label in labels}
    return currents, figures


def code_scan(strain, name="trim_scan", extra=(), supply=None, header=None):
    """Two-state average at every code, from all bits off and each bit alone (the held node makes them add)."""
    states = [("off_high", 0, 1), ("off_low", 0, 0)]
    states += [(f"bit{index}", 1 << index, 1) for index in range(len(BITS))]
    currents, figures = operating_points(states + list(extra), strain, name, supply, header)
    zero = measure.two_state_average(currents["off_high"], currents["off_low"])
    increments = [currents[f"bit{index}"] - currents["off_high"] for index in range(len(BITS))]
    return measure.code_currents(zero, increments), currents, figures


def nearest_code(averages):
    """The code whose average is nearest zero, from a map of code to two-state average."""
    if not averages:
        raise measure.MeasurementError("no codes to choose from")
    return min(sorted(averages), key=lambda code: abs(averages[code]))


def procedure(strain=0.0, supply=None, header=None):
    """Scan, then confirm the best code and its neighbours directly. Returns code, residual (LSB) and LSB (nA)."""
    scan, _, _ = code_scan(strain, supply=supply, header=header)
    lsb, _, _ = measure.dac_steps(scan)
    estimate = nearest_code(dict(enumerate(scan)))
    codes = [code for code in (estimate - 1, estimate, estimate + 1) if 0 <= code <= 127]
    states = [(f"code{code}_{bit}", code, bit) for code in codes for bit in (1, 0)]
    currents, _ = operating_points(states, strain, "trim_confirm", supply, header)
    averages = {
        code: measure.two_state_average(currents[f"code{code}_1"], currents[f"code{code}_0"]) for code in codes
    }
    code = nearest_code(averages)
    return code, averages[code] / lsb, lsb
