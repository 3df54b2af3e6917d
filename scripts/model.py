"""model: block runs at the corner, the real-number model's parameters and its INL sweep."""

import csv
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import sensor
import spice
import trim

ROOT = Path(__file__).resolve().parent.parent
SWEEP_IMAGE = ROOT / "build/model/model_sweep.vvp"
TOP = ROOT / "spice/sugrel.spice"
SWEEP_POINTS = 21
SWEEP_SPAN_NA = 150.0
PLUS_STRAIN = sensor.STRAIN
SHORT_CLOCKS = 256
LONG_CLOCKS = 1024
SUM_STEP = 0.01
SWING_GAIN_DB = 20.0
PARAMETER_WORKERS = 4
HOLD_FIGURES = ["supply_to_hold_mv", "hold_error_a_uv", "hold_error_b_uv"]
HOLD_STATES = {"zero_high": 0.0, "plus": PLUS_STRAIN, "minus": -PLUS_STRAIN}
ELEMENT_TOLERANCE = 0.5e-9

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
    "q_rise_fc", "q_fall_fc",
]

# Differences of vint from vth in the clocked transient, one per decision. The first four clocks move
# bit both ways for its delays, and the rest bracket the comparator's offset from both sides.
LARGE_STEP = 0.05
OFFSET_STEPS = [-2.75e-3, 2.75e-3, -2.25e-3, 2.25e-3, -1.75e-3, 1.75e-3, -1.25e-3, 1.25e-3,
                -0.75e-3, 0.75e-3, -0.25e-3, 0.25e-3]
CLOCKED_STEPS = [-LARGE_STEP, LARGE_STEP, -LARGE_STEP, LARGE_STEP] + OFFSET_STEPS
CLOCKED_WAVES = ["v(clk)", "v(phi1)", "v(bit)", "v(inn)", "v(vth)"]

# Decisions of the transition deck, one a clock: bit held at 1, then at 0, then toggling. Window k runs
# from the clk rise that takes decision k to the next rise, so it holds the change of bit from decision
# k - 1 to decision k near its middle.
TRANSITION_DECISIONS = [1] * 6 + [0] * 6 + [1, 0] * 8
TRANSITION_WAVES = ["v(clk)", "v(bit)", "i(vmeas_sum)"]
TOP_PARTS = ["xbias", "xclock", "xcompare", "xflop", "xswitch", "cbit", "cbitb"]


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


def top_lines(text, names):
    """The channel top's lines for the instances named, in that order; a missing or repeated one fails."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    wanted = [name.lower() for name in names]
    found, inside = {}, False
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "sugrel"
        elif key == ".ends":
            inside = False
        elif inside and key in wanted:
            if key in found:
                raise measure.MeasurementError(f"{fields[0]} stands twice in the channel top")
            found[key] = line.strip()
    missing = [name for name in wanted if name not in found]
    if missing:
        raise measure.MeasurementError("the channel top has no " + ", ".join(missing))
    return [found[name] for name in wanted]


def window_kind(decisions, index):
    """'held' after three equal decisions, 'rise' or 'fall' in steady toggling, else None."""
    if index < 2:
        return None
    before, last, now = decisions[index - 2:index + 1]
    if before == last == now:
        return "held"
    if before != last != now:
        return "rise" if now else "fall"
    return None


def transition_charges(times, clock, bit, current, supply, decisions=TRANSITION_DECISIONS):
    """Charge into the summing node at each rise and fall of bit beyond the held currents (C), and their spread.

    The held windows give the summing-node current with bit at 1 and at 0. In a toggling window the
    expected charge is the old bit's current up to the edge and the new one's after it, with the edge
    placed at the window's fall of clk plus the mean of the rise and fall delays. A difference of the two
    delays is a charge of each pair, so it is kept in the figures.
    """
    half = 0.5 * supply
    rises = measure.crossings(times, clock, half, 1)
    falls = measure.crossings(times, clock, half, -1)
    changes = measure.crossings(times, bit, half, 0)
    if len(rises) < len(decisions) + 1:
        raise measure.MeasurementError(f"{len(rises)} rises of clk for {len(decisions)} decisions")
    held = {0: [], 1: []}
    toggles = []
    for index in range(len(decisions)):
        kind = window_kind(decisions, index)
        if kind is None:
            continue
        start, stop = rises[index], rises[index + 1]
        middle = [fall for fall in falls if start < fall < stop]
        inside = [change for change in changes if start < change < stop]
        if len(middle) != 1:
            raise measure.MeasurementError(f"{len(middle)} falls of clk in window {index}")
        charge = measure.integral(times, current, start, stop)
        if kind == "held":
            if inside:
                raise measure.MeasurementError(f"bit changed in window {index}, where it is held")
            held[decisions[index]].append(charge / (stop - start))
            continue
        if len(inside) != 1:
            raise measure.MeasurementError(f"bit changed {len(inside)} times in window {index}, where it toggles")
        level = measure.value_at(times, bit, stop)
        if (level > half) != (kind == "rise"):
            raise measure.MeasurementError(f"bit ends window {index} at {level:.3f} V after a {kind}")
        toggles.append((kind, start, stop, middle[0], inside[0] - middle[0], charge))
    if not held[0] or not held[1]:
        raise measure.MeasurementError("no held window for one of the bit states")
    kinds = [toggle[0] for toggle in toggles]
    if "rise" not in kinds or "fall" not in kinds:
        raise measure.MeasurementError("no toggling window for one of the edges")

    currents = {level: sum(values) / len(values) for level, values in held.items()}
    delays = {kind: [toggle[4] for toggle in toggles if toggle[0] == kind] for kind in ("rise", "fall")}
    delay = 0.5 * sum(sum(values) / len(values) for values in delays.values())
    extra = {"rise": [], "fall": []}
    for kind, start, stop, fall, _, charge in toggles:
        old, new = (currents[0], currents[1]) if kind == "rise" else (currents[1], currents[0])
        edge = fall + delay
        extra[kind].append(charge - old * (edge - start) - new * (stop - edge))
    return dict(
        q_rise=sum(extra["rise"]) / len(extra["rise"]),
        q_fall=sum(extra["fall"]) / len(extra["fall"]),
        rise_spread=max(extra["rise"]) - min(extra["rise"]),
        fall_spread=max(extra["fall"]) - min(extra["fall"]),
        held_high=currents[1],
        held_low=currents[0],
        delay=delay,
    )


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
        if label in HOLD_STATES:
            control += [
                "let supply_to_hold_mv = 1e3 * (v(vdd) - v(vhold))",
                "let hold_error_a_uv = 1e6 * (v(ina) - v(vhold))",
                "let hold_error_b_uv = 1e6 * (v(inb) - v(vhold))",
            ] + [f'echo "{label}_{name} = $&{name}"' for name in HOLD_FIGURES]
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
    expected += [f"{label}_{name}" for label in HOLD_STATES for name in HOLD_FIGURES]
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


def waves_control(waves, wave_file, stop, period):
    """Gear transient of a clocked deck, its waves written to wave_file."""
    return f""".option method=gear klu

.control
set num_threads=1
save {' '.join(waves)}
tran 1n {stop} 0 {period / 200}
wrdata {wave_file} {' '.join(waves)}
echo "done = 1"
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
{waves_control(CLOCKED_WAVES, "clocked.wave", stop, period)}"""


def transition_deck(supply, period, top_text):
    points = []
    for index, decision in enumerate(TRANSITION_DECISIONS):
        step = -LARGE_STEP if decision else LARGE_STEP
        if index == 0:
            points.append(f"0 {step}")
        else:
            moment = (index + 0.2) * period
            previous = -LARGE_STEP if TRANSITION_DECISIONS[index - 1] else LARGE_STEP
            points.append(f"{moment} {previous} {moment + 10e-9} {step}")
    stop = (len(TRANSITION_DECISIONS) + 0.6) * period
    # The top's vss becomes ground: a 0 V source between them left the transient at about 50 Newton
    # iterations a time point.
    parts = "\n".join(" ".join("0" if field == "vss" else field for field in line.split())
                       for line in top_lines(top_text, TOP_PARTS))
    return f"""* model_transition: clocked path and reference switch of the channel top into a held summing node
{spice.models_and_cells()}
vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 1
vclock clock_source 0 pulse(0 {supply} {0.5 * period} 5n 5n {0.5 * period - 5e-9} {period})
rclock clock_source clk 1k

* BENCH CURRENTS
ibias_source vdd ibias 2u
rbias_source vdd ibias 1G
cbias_source vdd ibias 1p
irefp_source vdd irefp {{iref}}
rrefp_source vdd irefp 10G
crefp_source vdd irefp 1p
irefn_source irefn 0 {{iref}}
rrefn_source irefn 0 10G
crefn_source irefn 0 1p

* vint - vth, each value from 0.3 periods before its decision
vsteps steps 0 pwl({' '.join(points)})
bintegrator integrator 0 v=v(vth)+v(steps)
rintegrator integrator vint 1k
cintegrator vint 0 20p

* SUMMING NODE HELD AT VSUM
ehold held 0 vsum 0 1
vmeas_sum sum held 0

* CHANNEL TOP
{parts}
cbit_pin bit 0 2p
{waves_control(TRANSITION_WAVES, "transition.wave", stop, period)}"""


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
def run_sweep(parameters, name, inputs, trim_point, reference, clocks):
    """Runs the model at each (ina, inb) pair of element currents (A), trimmed at trim_point, and returns its
    figures and counts."""
    if not SWEEP_IMAGE.is_file():
        raise spice.SimulationError(f"no {SWEEP_IMAGE}: run make rtl")
    folder = spice.run_folder()
    path = folder / f"{name}_inputs.txt"
    path.write_text("".join(f"{active:.12e} {other:.12e}\n" for active, other in inputs))
    command = ["vvp", "-n", str(SWEEP_IMAGE), f"+params={parameters}", f"+inputs={path}",
               f"+trim_a={trim_point[0]:.12e}", f"+trim_b={trim_point[1]:.12e}", f"+iref={reference:.12e}"]
    if clocks == LONG_CLOCKS:
        command.append("+long")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise spice.SimulationError(f"the model's sweep failed; see {log}")
    return sweep_counts(text, len(inputs))


def element_drops(figures):
    """Voltage across the active and the reference element (V) at each strain of the DC deck, from the hold
    errors. The pins move a few uV with the element current, so each strain keeps its own."""
    drops = {}
    for label, strain in HOLD_STATES.items():
        supply_to_hold = 1e-3 * figures[f"{label}_supply_to_hold_mv"]
        drops[strain] = (supply_to_hold - 1e-6 * figures[f"{label}_hold_error_a_uv"],
                         supply_to_hold - 1e-6 * figures[f"{label}_hold_error_b_uv"])
    return drops


def element_inputs(condition, drops, strains):
    """(ina, inb) element currents (A) that feed the model at each strain, with the drops read at that strain."""
    return [sensor.element_currents(condition, strain, *drops[strain]) for strain in strains]


def check_elements(condition, drops, figures):
    """The element currents that the model is fed against those that the DC deck read at its strains.

    A baseline, temperature or drop that differs between the decks and the model shows here.
    """
    worst = 0.0
    for label, strain in HOLD_STATES.items():
        [(active, other)] = element_inputs(condition, drops, [strain])
        worst = max(worst, abs(active - figures[f"{label}_ina"]), abs(other - figures[f"{label}_inb"]))
    if worst > ELEMENT_TOLERANCE:
        raise measure.MeasurementError(
            f"the model's element currents differ from the DC deck's by {1e9 * worst:.3f} nA")
    return worst


def block_parameters(supply, period, workers=PARAMETER_WORKERS):
    """Every model parameter from the block decks at this corner, and the element drops and reference currents.

    The decks run side by side on up to workers ngspice processes, the longest first.
    """
    top_text = TOP.read_text()
    dc_text, dc_expected = dc_deck(supply)
    runs = [
        ("model_transition", transition_deck(supply, period, top_text), ["done"]),
        ("model_clocked", clocked_deck(supply, period), ["done"]),
        ("model_dc", dc_text, dc_expected),
        ("model_ota", ota_deck(supply), ["balance_v", "dc_gain_db", "swing_low_v", "swing_high_v"]),
        ("model_cint", capacitor_deck(), ["c_int"]),
    ]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(spice.run, text, name, expected) for name, text, expected in runs}
        results = {name: job.result() for name, job in jobs.items()}

    dc = results["model_dc"]
    values, sourced, sunk = dc_parameters(dc)
    reference = 1e9 * spice.corner_parameter("iref")
    values["ref_p_gain"] = sourced / reference
    values["ref_n_gain"] = sunk / reference

    ota = results["model_ota"]
    values["ota_gain_db"] = ota["dc_gain_db"]
    values["ota_balance_v"] = ota["balance_v"]
    values["ota_swing_low_v"] = ota["swing_low_v"]
    values["ota_swing_high_v"] = ota["swing_high_v"]
    if not ota["swing_low_v"] < ota["swing_high_v"]:
        raise measure.MeasurementError("the OTA's swing is empty")

    capacitance = results["model_cint"]["c_int"]
    if capacitance <= 0:
        raise measure.MeasurementError(f"C_INT reads {capacitance} F")
    values["c_int_pf"] = 1e12 * capacitance

    folder = spice.run_folder()
    clocked = clocked_figures(folder / "clocked.wave", period, supply)
    values["comparator_offset_mv"] = 1e3 * comparator_offset(clocked["decisions"])
    values["phi1_rise_ns"] = 1e9 * clocked["phi1_rise"]
    values["phi1_fall_ns"] = 1e9 * clocked["phi1_fall"]
    values["bit_delay_ns"] = 1e9 * clocked["bit_delay"]

    times, (clock, bit, current) = measure.read_waveforms(folder / "transition.wave", len(TRANSITION_WAVES))
    transition = transition_charges(times, clock, bit, current, supply)
    values["q_rise_fc"] = 1e15 * transition["q_rise"]
    values["q_fall_fc"] = 1e15 * transition["q_fall"]

    extras = dict(sourced_na=sourced, sunk_na=sunk, drops=element_drops(dc), dc=dc, transition=transition)
    return values, extras


def prepare(supply, period, condition, workers=PARAMETER_WORKERS):
    """Parameters at this corner, written to the run folder, with the element currents that feed the model."""
    values, extras = block_parameters(supply, period, workers)
    extras["element_error"] = check_elements(condition, extras["drops"], extras["dc"])
    path = spice.run_folder() / "model_parameters.txt"
    write_parameters(path, values)
    read_parameters(path)
    extras["trim_point"] = element_inputs(condition, extras["drops"], [0.0])[0]
    return path, values, extras


def print_parameters(values, extras):
    drops = extras["drops"][0.0]
    print(f"iref_p_na = {extras['sourced_na']:.4f}")
    print(f"iref_n_na = {extras['sunk_na']:.4f}")
    print(f"hold_error_a_mv = {1e-3 * extras['dc']['zero_high_hold_error_a_uv']:.4f}")
    print(f"hold_error_b_mv = {1e-3 * extras['dc']['zero_high_hold_error_b_uv']:.4f}")
    print(f"drop_active_mv = {1e3 * drops[0]:.4f}")
    print(f"drop_reference_mv = {1e3 * drops[1]:.4f}")
    print(f"element_error_na = {1e9 * extras['element_error']:.4f}")
    print(f"q_pair_fc = {values['q_rise_fc'] + values['q_fall_fc']:.3f}")
    print(f"q_rise_spread_fc = {1e15 * extras['transition']['rise_spread']:.3f}")
    print(f"q_fall_spread_fc = {1e15 * extras['transition']['fall_spread']:.3f}")
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")


def main():
    supply = spice.corner_parameter("vdd")
    period = 1 / spice.corner_parameter("fclk")
    condition = sensor.conditions()
    parameters, values, extras = prepare(supply, period, condition)

    zero_active, zero_reference = extras["trim_point"]
    inputs = sweep_inputs()
    pairs = [(zero_active - 1e-9 * value, zero_reference) for value in inputs]
    figures, counts = run_sweep(parameters, "model_sweep", pairs, extras["trim_point"], condition.reference,
                                LONG_CLOCKS)
    nonlinearity = inl_pct(inputs, counts, LONG_CLOCKS, 1e9 * condition.reference)
    with open(spice.run_folder() / "model_sweep.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["input_na", "count_1024"])
        writer.writerows([f"{value:g}", count] for value, count in zip(inputs, counts))

    print(f"inl_pct = {nonlinearity:.4f}")
    print(f"model_trim_code = {int(figures['trim_code'])}")
    print(f"model_residual_na = {figures['trim_residual_na']:.4f}")
    print_parameters(values, extras)
    highs = [figures[f"vint_high_{index}"] for index in range(len(inputs))]
    lows = [figures[f"vint_low_{index}"] for index in range(len(inputs))]
    print(f"sweep_vint_high_v = {max(highs):.4f}")
    print(f"sweep_vint_low_v = {min(lows):.4f}")


if __name__ == "__main__":
    spice.bench_main("model", main, (measure.MeasurementError,))
