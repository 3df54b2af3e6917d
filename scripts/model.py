"""model: block runs at the corner, the real-number model's parameters, its INL sweep and its count at +1%."""

import csv
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import channel
import measure
import spice
import trim

ROOT = Path(__file__).resolve().parent.parent
SWEEP_IMAGE = ROOT / "build/model/model_sweep.vvp"
TOP = ROOT / "spice/sugrel.spice"
SWEEP_POINTS = 21
SWEEP_SPAN_NA = 150.0
PLUS_STRAIN = 0.01
SHORT_CLOCKS = 256
LONG_CLOCKS = 1024
SUM_STEP = 0.01
SWING_GAIN_DB = 20.0

# Order and units of the model's parameter file
PARAMETERS = [
    "buffer_gain", "buffer_offset_na",
    "dac_zero_na", "dac_bit0_na", "dac_bit1_na", "dac_bit2_na", "dac_bit3_na", "dac_bit4_na", "dac_bit5_na",
    "dac_bit6_na",
    "ref_p_gain", "ref_n_gain",
    "c_int_pf", "ota_gain_db", "ota_balance_v", "ota_swing_low_v", "ota_swing_high_v",
    "sum_conductance_ns",
    "vth_v", "comparator_offset_mv",
    "phi1_rise_ns", "phi1_fall_ns", "bit_delay_ns",
]

# Differences of vint from vth in the clocked transient, one per decision. The first four clocks move
# bit both ways for its delays, and the rest bracket the comparator's offset from both sides.
LARGE_STEP = 0.05
OFFSET_STEPS = [-2.75e-3, 2.75e-3, -2.25e-3, 2.25e-3, -1.75e-3, 1.75e-3, -1.25e-3, 1.25e-3,
                -0.75e-3, 0.75e-3, -0.25e-3, 0.25e-3]
CLOCKED_STEPS = [-LARGE_STEP, LARGE_STEP, -LARGE_STEP, LARGE_STEP] + OFFSET_STEPS
CLOCKED_WAVES = ["v(clk)", "v(phi1)", "v(bit)", "v(inn)", "v(vth)"]


# PARAMETER FILE
def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise measure.MeasurementError("no value for " + ", ".join(missing))
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise measure.MeasurementError(f"{name} is {values[name]}")
    lines = [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The name-value pairs of a parameter file; an unknown, repeated, missing or garbled entry fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in values:
            raise measure.MeasurementError(f"{path} line {number} is garbled: {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise measure.MeasurementError(f"{path} line {number} is garbled: {line.strip()}") from error
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{path} line {number} holds {fields[1]}")
        values[fields[0]] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise measure.MeasurementError(f"{path} lacks " + ", ".join(missing))
    return values


# SWEEP AND INL
def sweep_inputs(points=SWEEP_POINTS, span=SWEEP_SPAN_NA):
    """Input currents in nA, evenly from -span to +span."""
    if points < 3:
        raise measure.MeasurementError("a sweep needs at least three points")
    return [-span + 2 * span * index / (points - 1) for index in range(points)]


def full_scale_counts(clocks, span_na, reference_na):
    """Ideal count span of a window over -span..+span: clocks x span / reference."""
    return clocks * span_na / reference_na


def inl_pct(inputs, counts, clocks, reference_na, span=SWEEP_SPAN_NA):
    """Largest deviation of the counts from their best-fit line, in percent of the ideal count span."""
    return measure.nonlinearity_pct(inputs, counts, full_scale_counts(clocks, span, reference_na))


def sweep_counts(text, windows):
    """Trim code, residual and the counts of an Icarus sweep log, in input order; any missing line fails."""
    names = ["trim_code", "trim_residual_na", "windows"]
    names += [f"{kind}_{index}" for index in range(windows) for kind in ("count", "vint_high", "vint_low")]
    figures = spice.read_figures(text, names)
    if figures["windows"] != windows:
        raise measure.MeasurementError(f"the sweep ran {figures['windows']:g} windows, not {windows}")
    counts = [figures[f"count_{index}"] for index in range(windows)]
    if any(count != int(count) or not 0 <= count <= 1023 for count in counts):
        raise measure.MeasurementError("a count is not a 10-bit integer")
    return figures, [int(count) for count in counts]


# BLOCK FIGURES
def buffer_gain(buffer_plus, buffer_minus, difference_plus, difference_minus):
    """Change of the buffer's output over the change of inb - ina between two strains."""
    spread = difference_plus - difference_minus
    if spread == 0:
        raise measure.MeasurementError("the input difference did not change between the strains")
    return (buffer_plus - buffer_minus) / spread


def comparator_offset(decisions):
    """Offset (V) from (vint - vth, bit) pairs: bit is 1 below vth + offset.

    The offset lies between the largest difference read as 1 and the smallest read as 0. Pairs that
    overlap, or that all read alike, fail.
    """
    ones = [difference for difference, bit in decisions if bit]
    zeros = [difference for difference, bit in decisions if not bit]
    if not ones or not zeros:
        raise measure.MeasurementError("the decisions do not bracket the comparator's threshold")
    if max(ones) >= min(zeros):
        raise measure.MeasurementError(
            f"a difference of {max(ones):.6g} V read 1 and one of {min(zeros):.6g} V read 0")
    return 0.5 * (max(ones) + min(zeros))


def mean_delay(starts, ends):
    """Mean time from each end's latest preceding start; an end with none before it fails."""
    if not ends:
        raise measure.MeasurementError("no edges to time")
    delays = []
    for end in ends:
        before = [start for start in starts if start <= end]
        if not before:
            raise measure.MeasurementError(f"no reference edge before {end} s")
        delays.append(end - max(before))
    return sum(delays) / len(delays)


def clocked_figures(path, period, supply):
    """Clock-phase and bit delays, and the decisions of the clocked transient's steps."""
    times, (clock, phi1, bit, vint, threshold) = measure.read_waveforms(path, len(CLOCKED_WAVES))
    half = 0.5 * supply
    clock_rises = measure.crossings(times, clock, half, 1)
    clock_falls = measure.crossings(times, clock, half, -1)
    phi1_rises = measure.crossings(times, phi1, half, 1)
    phi1_falls = measure.crossings(times, phi1, half, -1)
    changes = [change for change in measure.crossings(times, bit, half, 0) if phi1_falls and change > phi1_falls[0]]
    if len(changes) < 3:
        raise measure.MeasurementError(f"bit changed {len(changes)} times after the first fall of phi1")
    decisions = []
    for index, _ in enumerate(CLOCKED_STEPS):
        moment = (index + 0.5) * period - 10e-9
        difference = measure.value_at(times, vint, moment) - measure.value_at(times, threshold, moment)
        level = measure.value_at(times, bit, (index + 1.25) * period)
        if level > 0.8 * supply:
            decisions.append((difference, True))
        elif level < 0.2 * supply:
            decisions.append((difference, False))
        else:
            raise measure.MeasurementError(f"bit is {level:.3f} V after decision {index}")
    return dict(
        phi1_rise=mean_delay(clock_rises, phi1_rises),
        phi1_fall=mean_delay(clock_falls, phi1_falls),
        bit_delay=mean_delay(phi1_falls, changes),
        decisions=decisions,
    )


def capacitor_lines(text):
    """C_INT's plates from the channel top, between nodes a and b."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*(xcint\S*)\s+sum\s+vint\s+(.+)$", line, re.I)
        if match:
            lines.append(f"{match.group(1)} a b {match.group(2)}")
    if not lines:
        raise measure.MeasurementError("no C_INT plates (xcint ... sum vint) in the channel top")
    return lines


# DECKS
def bias_lines(supply):
    return f"""vbias_source bias_vdd 0 {supply}
ibias_source bias_vdd ibias 2u
rbias_source bias_vdd ibias 1G
cbias_source bias_vdd ibias 1p
xbias bias_vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
"""


def dc_deck(supply):
    """Buffer, DAC, reference switch and bias around the held summing node, as in the trim procedure."""
    states = [("zero_high", 0, 1, 0.0), ("zero_low", 0, 0, 0.0),
              ("plus", 0, 1, PLUS_STRAIN), ("minus", 0, 1, -PLUS_STRAIN)]
    states += [(f"bit{index}", 1 << index, 1, 0.0) for index in range(len(trim.BITS))]
    control = []
    for label, code, bit, strain in states:
        control += trim.state_lines(label, code, bit, strain, supply, probes=True)
        control += [
            "let active_current = i(vmeas_active)",
            "let reference_current = i(vmeas_reference)",
            f'echo "{label}_ina = $&active_current"',
            f'echo "{label}_inb = $&reference_current"',
        ]
    control += [f"alter vmeas_sum dc={SUM_STEP}"]
    control += trim.state_lines("raised", 64, 1, 0.0, supply)
    control += trim.state_lines("raised_low", 64, 0, 0.0, supply)
    control += [f"alter vmeas_sum dc={-SUM_STEP}"]
    control += trim.state_lines("lowered", 64, 1, 0.0, supply)
    control += trim.state_lines("lowered_low", 64, 0, 0.0, supply)
    control += ["let threshold = v(vth)", 'echo "vth = $&threshold"']
    labels = [state[0] for state in states]
    expected = [f"{label}_{kind}" for label in labels for kind in ("na", "buffer_na", "dac_na", "ina", "inb")]
    expected += [f"{label}_na" for label in ("raised", "raised_low", "lowered", "lowered_low")] + ["vth"]
    deck = f"* model_dc: summing node held at vsum\n{trim.circuit(supply, probes=True)}\n.control\nset num_threads=1\n"
    return deck + "\n".join(control) + "\n.endc\n.end\n", expected


def dc_parameters(figures):
    """Buffer, DAC, reference and summing-node figures from the DC deck (currents printed in A)."""
    nano = {name: 1e9 * value for name, value in figures.items()}
    difference = {label: nano[f"{label}_inb"] - nano[f"{label}_ina"] for label in ("plus", "minus", "zero_high")}
    gain = buffer_gain(nano["plus_buffer_na"], nano["minus_buffer_na"], difference["plus"], difference["minus"])
    values = {
        "buffer_gain": gain,
        "buffer_offset_na": nano["zero_high_buffer_na"] - gain * difference["zero_high"],
        "dac_zero_na": nano["zero_high_dac_na"],
    }
    for index in range(len(trim.BITS)):
        values[f"dac_bit{index}_na"] = nano[f"bit{index}_dac_na"] - nano["zero_high_dac_na"]
    cells = {label: nano[f"{label}_buffer_na"] + nano[f"{label}_dac_na"] for label in ("zero_high", "zero_low")}
    sunk = cells["zero_high"] - nano["zero_high_na"]
    sourced = nano["zero_low_na"] - cells["zero_low"]
    slope = (nano["raised_na"] + nano["raised_low_na"] - nano["lowered_na"] - nano["lowered_low_na"]) / 2
    values["sum_conductance_ns"] = -slope / (2 * SUM_STEP)
    values["vth_v"] = figures["vth"]
    return values, sourced, sunk


def ota_deck(supply):
    return f"""* model_ota: integrator OTA alone, output shifted from its balance
{spice.models_and_cells()}
vsupply vdd 0 {supply}
{bias_lines(supply)}
* The 1 TH inductor closes the loop at DC only, so vshift sets the output's distance from vsum, and
* the AC drive reaches inn through 1 F.
xota vdd 0 inn vsum out vbn_ota ota
cload out 0 10f
lloop out shifted 1T
vshift shifted inn dc 0
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
op
let balance = v(out)
echo "balance_v = $&balance"
ac dec 10 1m 10
let open_db = db(v(out)/v(inn))
meas ac dc_gain find open_db at=1m
echo "dc_gain_db = $&dc_gain"
* The small input steps need the tighter tolerances.
option reltol=1e-6 vntol=1e-9
dc vshift {-supply} 0.5 5m
let local_db = db(abs(deriv(v(out)))/(abs(deriv(v(inn))) + 1e-15) + 1e-6)
meas dc swing_low find v(out) when local_db={SWING_GAIN_DB} rise=1
meas dc swing_high find v(out) when local_db={SWING_GAIN_DB} fall=last
echo "swing_low_v = $&swing_low"
echo "swing_high_v = $&swing_high"
.endc
.end
"""


def clocked_deck(supply, period):
    points = ["0 0"]
    for index, step in enumerate(CLOCKED_STEPS):
        moment = (index + 0.2) * period
        previous = CLOCKED_STEPS[index - 1] if index else 0.0
        points.append(f"{moment} {previous} {moment + 10e-9} {step}")
    stop = (len(CLOCKED_STEPS) + 1.5) * period
    return f"""* model_clocked: clockgen, comparator and dff as wired in the channel
{spice.models_and_cells()}
vsupply vdd 0 {supply}
{bias_lines(supply)}
vclock clock_source 0 pulse(0 {supply} {0.5 * period} 5n 5n {0.5 * period - 5e-9} {period})
rclock clock_source clk 1k

* vint - vth, each value from 0.3 periods before its decision
vsteps steps 0 pwl({' '.join(points)})
bintegrator integrator 0 v=v(vth)+v(steps)
rintegrator integrator inn 1k
cintegrator inn 0 20p

xclock vdd 0 clk phi1 phi1b phi2 phi2b clockgen
xcompare vdd 0 vth inn phi1 phi2 decision decisionb vbn_cmp comparator
xflop vdd 0 decision phi1b bit bitb dff
cbit bit 0 20f
cbit_pin bit 0 2p
cbitb bitb 0 10f
.option method=gear klu

.control
set num_threads=1
save {' '.join(CLOCKED_WAVES)}
tran 1n {stop} 0 {period / 200}
wrdata clocked.wave {' '.join(CLOCKED_WAVES)}
echo "done = 1"
.endc
.end
"""


def capacitor_deck():
    plates = "\n".join(capacitor_lines(TOP.read_text()))
    return f"""* model_cint: C_INT's plates as drawn in the channel top
{spice.models_and_cells()}
{plates}
vdrive a 0 dc 0 ac 1
vreturn b 0 0
.control
set num_threads=1
ac lin 1 1k 1k
let capacitance = imag(i(vreturn))/(2*pi*1e3)
echo "c_int = $&capacitance"
.endc
.end
"""


# RUNS
def run_sweep(parameters, name, inputs_na, zero, reference, clocks):
    """Runs the model over the inputs (nA of inb - ina) and returns its figures and counts."""
    if not SWEEP_IMAGE.is_file():
        raise spice.SimulationError(f"no {SWEEP_IMAGE}: run make rtl")
    folder = spice.run_folder()
    inputs = folder / f"{name}_inputs.txt"
    inputs.write_text("".join(f"{zero - 1e-9 * value:.12e} {zero:.12e}\n" for value in inputs_na))
    command = ["vvp", "-n", str(SWEEP_IMAGE), f"+params={parameters}", f"+inputs={inputs}",
               f"+zero={zero:.12e}", f"+iref={reference:.12e}"]
    if clocks == LONG_CLOCKS:
        command.append("+long")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise spice.SimulationError(f"the model's sweep failed; see {log}")
    return sweep_counts(text, len(inputs_na))


def transistor_window(supply, period):
    code, residual, _ = trim.procedure()
    figures, ones, _, _ = channel.run_window(code, supply, period, "plus", PLUS_STRAIN)
    count = channel.window_count(figures, "plus", supply)
    if count != ones:
        raise measure.MeasurementError(f"the counter read {count}, the bitstream holds {ones} ones")
    return code, residual, count


def block_parameters(supply, period):
    dc_text, dc_expected = dc_deck(supply)
    dc = spice.run(dc_text, "model_dc", dc_expected)
    values, sourced, sunk = dc_parameters(dc)
    reference = 1e9 * spice.corner_parameter("iref")
    values["ref_p_gain"] = sourced / reference
    values["ref_n_gain"] = sunk / reference

    ota = spice.run(ota_deck(supply), "model_ota", ["balance_v", "dc_gain_db", "swing_low_v", "swing_high_v"])
    values["ota_gain_db"] = ota["dc_gain_db"]
    values["ota_balance_v"] = ota["balance_v"]
    values["ota_swing_low_v"] = ota["swing_low_v"]
    values["ota_swing_high_v"] = ota["swing_high_v"]
    if not ota["swing_low_v"] < ota["swing_high_v"]:
        raise measure.MeasurementError("the OTA's swing is empty")

    capacitance = spice.run(capacitor_deck(), "model_cint", ["c_int"])["c_int"]
    if capacitance <= 0:
        raise measure.MeasurementError(f"C_INT reads {capacitance} F")
    values["c_int_pf"] = 1e12 * capacitance

    spice.run(clocked_deck(supply, period), "model_clocked", ["done"])
    clocked = clocked_figures(spice.run_folder() / "clocked.wave", period, supply)
    values["comparator_offset_mv"] = 1e3 * comparator_offset(clocked["decisions"])
    values["phi1_rise_ns"] = 1e9 * clocked["phi1_rise"]
    values["phi1_fall_ns"] = 1e9 * clocked["phi1_fall"]
    values["bit_delay_ns"] = 1e9 * clocked["bit_delay"]
    return values, sourced, sunk


def main():
    channel.counter_image()
    supply = spice.corner_parameter("vdd")
    period = 1 / spice.corner_parameter("fclk")
    temperature, hold_drop, resistance, tc, reference = channel.sensor_conditions()

    # The transistors' window is the longest run, so it starts first and the rest runs beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(transistor_window, supply, period)
        try:
            values, sourced, sunk = block_parameters(supply, period)
            parameters = spice.run_folder() / "model_parameters.txt"
            write_parameters(parameters, values)
            read_parameters(parameters)

            zero = measure.element_current(hold_drop, resistance, 0.0, temperature, tc)
            plus = zero - measure.element_current(hold_drop, resistance, PLUS_STRAIN, temperature, tc)
            inputs = sweep_inputs()
            long_figures, long_counts = run_sweep(parameters, "model_sweep", inputs, zero, reference, LONG_CLOCKS)
            short_figures, short_counts = run_sweep(parameters, "model_plus", [1e9 * plus], zero, reference,
                                                    SHORT_CLOCKS)
        finally:
            transistor_code, transistor_residual, transistor_count = transistors.result()

    nonlinearity = inl_pct(inputs, long_counts, LONG_CLOCKS, 1e9 * reference)
    with open(spice.run_folder() / "model_sweep.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["input_na", "count_1024"])
        writer.writerows([f"{value:g}", count] for value, count in zip(inputs, long_counts))

    print(f"inl_pct = {nonlinearity:.4f}")
    print(f"count_diff = {short_counts[0] - transistor_count}")
    print(f"model_count_plus = {short_counts[0]}")
    print(f"transistor_count_plus = {transistor_count}")
    print(f"model_trim_code = {int(short_figures['trim_code'])}")
    print(f"model_residual_na = {short_figures['trim_residual_na']:.4f}")
    print(f"transistor_trim_code = {transistor_code}")
    print(f"transistor_residual_lsb = {transistor_residual:.4f}")
    print(f"plus_input_na = {1e9 * plus:.4f}")
    print(f"iref_p_na = {sourced:.4f}")
    print(f"iref_n_na = {sunk:.4f}")
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")
    highs = [long_figures[f"vint_high_{index}"] for index in range(len(inputs))]
    lows = [long_figures[f"vint_low_{index}"] for index in range(len(inputs))]
    print(f"sweep_vint_high_v = {max(highs):.4f}")
    print(f"sweep_vint_low_v = {min(lows):.4f}")


if __name__ == "__main__":
    spice.bench_main("model", main, (measure.MeasurementError,))
