"""channel: the trim procedure, then one transient for each strain window with the counter in the loop, and
the model beside it."""

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import model
import sensor
import spice
import trim

ROOT = Path(__file__).resolve().parent.parent
COUNTER = ROOT / "build/rtl/sugrel_counter.vvp"
# The strain steps at clock 40 and the window opens 16 clocks later. The recovery from the operating point
# took 13 clocks at most in CI (ff_hot), and the bench fails one that takes over half of the 40.
STEP_CLOCKS = 40
SETTLE_CLOCKS = 56
WINDOW_CLOCKS = 256
LONG_CLOCKS = 1024
WINDOWS = sensor.WINDOWS
# The specification's lowest supply. Below it the bench runs the stretch row's condition, which reads the +1%
# count alone (fs_err_pct), so the window at +1% runs by itself and the model, which no row reads there,
# stays out: CI runs two windows of about 10 CPU-minutes each fewer. The datasheet gives the zero and -1%
# counts at 1.3 V from the last CI run that still made them.
SUPPLY_LOW = 1.4
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
BIT_LATE_LIMIT = 100e-9
ELEMENT_FIGURES = ["active_current", "reference_current", "difference_current"]
WAVES = ["v(clk)", "v(bit)", "v(xchannel.phi1)", "v(xchannel.vint)", "v(xchannel.vth)"]

# vint must sit inside its modulating range when a window opens. At +1% a clock with bit = 0 ramps vint down by
# (I_in + I_p) T / C_INT = 175 mV, and the bit acts half a period late, so the loop reaches 0.26 V below vth
# while it modulates. A railed integrator sits near a supply, far outside these bounds.
WINDOW_LOW = -0.27
WINDOW_HIGH = 0.32


def timeline(period, clocks=WINDOW_CLOCKS):
    """Event times in seconds of one window's transient: strain step, start pulse, opening, reading and stop.

    Every run leaves its operating point with the integrator railed and recovers at zero strain, where the
    reference current returns it fastest, before the strain steps to the window's value. clk rises at
    (k + 0.5) periods. start rises a quarter period after a falling edge, away from the edges that the analog
    cells act on, and the window's first counted edge is the one after the edge that samples start.
    """
    start = SETTLE_CLOCKS - 0.75
    opening = SETTLE_CLOCKS + 0.5
    reading = opening + clocks - 0.25
    events = dict(step=STEP_CLOCKS * period, start=start * period, open=opening * period, read=reading * period)
    return events, (reading + 0.25) * period


def strain_points(events, strain):
    """Corners of the strain waveform: zero up to the step, the window's strain 1 us later and from then on."""
    return [(0.0, 0.0), (events["step"], 0.0), (events["step"] + 1e-6, strain)]


def deck(code, supply, period, name, strain, clocks=WINDOW_CLOCKS):
    events, stop = timeline(period, clocks)
    trims = " ".join(f"t{bit}" for bit in range(6, -1, -1))
    pins = "\n".join(
        f"vt{bit} t{bit}_source 0 {supply if code >> bit & 1 else 0}\nrt{bit} t{bit}_source t{bit} 1k" for bit in range(7)
    )
    start, opening, reading = events["start"], events["open"], events["read"]
    points = " ".join(f"{time} {value}" for time, value in strain_points(events, strain))
    measures = [
        f"meas tran vint_high max v(xchannel.vint) from={opening - 4 * period} to={opening}",
        f"meas tran vint_low min v(xchannel.vint) from={opening - 4 * period} to={opening}",
        f"meas tran vth avg v(xchannel.vth) from={opening - 4 * period} to={opening}",
        f"meas tran supply_current avg i(vsupply) from={opening} to={reading}",
        f"meas tran active_current avg i(vmeas_active) from={opening} to={reading}",
        f"meas tran reference_current avg i(vmeas_reference) from={opening} to={reading}",
        "let element_difference = i(vmeas_reference) - i(vmeas_active)",
        f"meas tran difference_current avg element_difference from={opening} to={reading}",
    ]
    measures += [f"meas tran {bit} find v(a_{bit}) at={reading}" for bit in CODE_BITS + ["ready"]]
    # echo keeps six digits, 0.1 nA of an element's 15 uA, so the element currents go through print
    echo = [f'echo "{figure} = $&{figure}"' for figure in figure_names() if figure not in ELEMENT_FIGURES]
    echo += [f"print {figure}" for figure in ELEMENT_FIGURES]
    digital = " ".join(f"d_{bit}" for bit in ["ready"] + CODE_BITS)
    analog = " ".join(f"a_{bit}" for bit in ["ready"] + CODE_BITS)
    return f"""* channel transient, window {name}
{spice.models_and_cells()}
.include {ROOT}/spice/sugrel.spice
.include {ROOT}/benches/supply.inc
.include {sensor.INCLUDE}

* STRAIN
vstrain strain 0 pwl({points})

* CLOCK AND TRIM PINS
vclock clock_source 0 pulse(0 {supply} {0.5 * period} 5n 5n {0.5 * period - 5e-9} {period})
rclock clock_source clk 1k
{pins}

* CHANNEL
xchannel vdd 0 ina inb vhold ibias irefp irefn clk {trims} bit sugrel
cbit_pin bit 0 2p

* COUNTER
* reset and start change a quarter period from the clock edges
vreset reset 0 pwl(0 0 {2.25 * period} 0 {2.25 * period + 5e-9} {supply})
vstart start 0 pwl(0 0 {start} 0 {start + 5e-9} {supply} {start + period} {supply} {start + period + 5e-9} 0)
vlong long 0 {supply if clocks == LONG_CLOCKS else 0}
* One threshold, so that no edge reaches the counter through the unknown state. d_cosim cannot take
* back an event that a rejected step sent to Icarus.
.model to_digital adc_bridge(in_low={0.5 * supply} in_high={0.5 * supply})
.model to_analog dac_bridge(out_low=0 out_high={supply})
.model counter_model d_cosim simulation="ivlng" sim_args=["{COUNTER}"]
abridge [bit long start reset clk] [d_bit d_long d_start d_reset d_clk] to_digital
* d_cosim takes each vector most significant bit first
acounter [d_bit d_long d_start d_reset d_clk] [{digital}] counter_model
aoutput [{digital}] [{analog}] to_analog

* Gear integration, because trapezoidal integration rings on the latch nodes. Device bypass is left
* off because it changed a decision. The step limit of a twentieth of a period acts only on the linear
* ramps between clock edges, where the edges' own steps are far finer.
.option method=gear klu

.control
set num_threads=1
set numdgt=12
save {" ".join(WAVES)} i(vsupply) i(vmeas_active) i(vmeas_reference) {analog}
tran 20n {stop} 0 {period / 20}
{chr(10).join(measures)}
let power_w = -supply_current * {supply}
wrdata {name}.wave {" ".join(WAVES)}
{chr(10).join(echo)}
.endc
.end
"""


def figure_names():
    return CODE_BITS + ["ready", "vint_high", "vint_low", "vth", "power_w"] + ELEMENT_FIGURES


def window_count(figures, window, supply):
    if figures["ready"] < 0.8 * supply:
        raise measure.MeasurementError(f"the counter is not ready at the end of window {window}")
    return measure.read_code([figures[name] for name in CODE_BITS], supply)


def bitstream(path, period, supply, clocks=WINDOW_CLOCKS):
    """Ones of bit at the window's sampling edges, the largest distance of a change of bit from the nearest
    fall of phi1, and the time of vint's last excursion from its modulating range before the strain step."""
    events, _ = timeline(period, clocks)
    times, (clock, bit, phi1, vint, threshold) = measure.read_waveforms(path, len(WAVES))
    half = 0.5 * supply
    edges = measure.window_edges(measure.crossings(times, clock, half, 1), events["open"], clocks, period)
    ones = measure.sampled_ones(times, bit, edges, supply)

    falls = measure.crossings(times, phi1, half, -1)
    changes = [change for change in measure.crossings(times, bit, half, 0) if falls and change > falls[0]]
    late = measure.largest_offset(changes, falls)

    offset = [value - level for value, level in zip(vint, threshold)]
    excursion = measure.last_excursion(times, offset, WINDOW_LOW, WINDOW_HIGH, events["step"])
    return ones, late, excursion


def run_window(code, supply, period, name, strain, clocks=WINDOW_CLOCKS):
    figures = spice.run(deck(code, supply, period, name, strain, clocks), f"channel_{name}", figure_names())
    ones, late, excursion = bitstream(spice.run_folder() / f"{name}.wave", period, supply, clocks)
    return figures, ones, late, excursion


def windows_at(supply):
    """The windows that the bench runs at a supply: all three within the specification's range, and the +1%
    window alone below it."""
    if supply < SUPPLY_LOW - 1e-9:
        return [(name, strain) for name, strain in WINDOWS if name == "plus"]
    return list(WINDOWS)


def counter_image(path=COUNTER):
    """The counter's compiled image for d_cosim, which only warns when it is missing."""
    if not Path(path).is_file():
        raise spice.SimulationError(f"no {path}: run make rtl")
    return Path(path)


def model_windows(parameters, extras, condition):
    """The model's 256-clock counts at the windows' strains, trimmed as the transistors are, and its code."""
    inputs = model.element_inputs(condition, extras["drops"], [strain for _, strain in WINDOWS])
    figures, counts = model.run_sweep(parameters, "model_windows", inputs, extras["trim_point"], condition.reference,
                                      model.SHORT_CLOCKS)
    return dict(zip([name for name, _ in WINDOWS], counts)), int(figures["trim_code"])


def main():
    counter_image()
    supply = spice.corner_parameter("vdd")
    period = 1 / spice.corner_parameter("fclk")
    condition = sensor.conditions()
    windows = windows_at(supply)
    with_model = len(windows) == len(WINDOWS)

    # The model's decks run one at a time beside the trim and the transients, so at most four ngspice
    # processes run at once.
    with ThreadPoolExecutor(max_workers=1) as side:
        derived = side.submit(model.prepare, supply, period, condition, 1) if with_model else None

        # TRIM
        code, residual, lsb = trim.procedure()

        # TRANSIENTS
        # one ngspice process for each window, each on one thread
        with ThreadPoolExecutor(max_workers=len(windows)) as pool:
            jobs = {name: pool.submit(run_window, code, supply, period, name, strain) for name, strain in windows}
            results = {name: job.result() for name, job in jobs.items()}
        if with_model:
            parameters, values, extras = derived.result()

    counts, ones, late, recovery, excursions = {}, {}, {}, {}, {}
    for name, _ in windows:
        figures, ones[name], late[name], last_out = results[name]
        threshold = figures["vth"]
        samples = [figures["vint_high"], figures["vint_low"]]
        excursions[name] = measure.window_excursion(samples, threshold + WINDOW_LOW, threshold + WINDOW_HIGH)
        counts[name] = window_count(figures, name, supply)
        recovery[name] = math.ceil(last_out / period)
    ideal = {
        name: measure.ideal_count(strain, condition.temperature, condition.hold_drop, condition.resistance,
                                  condition.tc, condition.reference, condition.baseline_a)
        for name, strain in windows
    }
    mismatch = max(abs(counts[name] - ones[name]) for name, _ in windows)

    print(f"trim_code = {code}")
    print(f"residual_lsb = {residual:.4f}")
    print(f"lsb_na = {lsb:.4f}")
    for name, _ in windows:
        print(f"{name}_count = {counts[name]}")
        print(f"{name}_ones = {ones[name]}")
    errors = {"zero": "zero_err_pct", "plus": "fs_err_pct", "minus": "minus_err_pct"}
    for name, _ in windows:
        print(f"{errors[name]} = {measure.count_error_pct(counts[name], ideal[name]):.4f}")
    print(f"power_uw = {1e6 * results['plus'][0]['power_w']:.3f}")
    print(f"window_excursion_mv = {1e3 * max(excursions.values()):.3f}")
    print(f"count_mismatch = {mismatch}")
    print(f"bit_late_ns = {1e9 * max(late.values()):.2f}")
    print(f"recovery_clocks = {max(recovery.values())}")

    # MODEL
    if with_model:
        model_counts, model_code = model_windows(parameters, extras, condition)
        print(f"model_diff = {model_counts['plus'] - counts['plus']}")
        for name, _ in WINDOWS:
            print(f"model_{name}_count = {model_counts[name]}")
        print(f"model_trim_code = {model_code}")
        model.print_parameters(values, extras)

    record = spice.run_folder() / "trim.csv"
    with open(record, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["corner", "trim_code", "residual_lsb"] + [f"{name}_count" for name, _ in windows])
        writer.writerow([spice.environment("SIGNOFF_CORNER"), code, f"{residual:.4f}"] + [counts[name] for name, _ in windows])

    # CHECKS
    problems = []
    for name, _ in windows:
        if excursions[name] > 0:
            problems.append(f"vint is {1e3 * excursions[name]:.1f} mV outside its modulating range when window {name} opens")
        if counts[name] != ones[name]:
            problems.append(f"window {name}: the counter read {counts[name]}, the bitstream holds {ones[name]} ones")
        if late[name] > BIT_LATE_LIMIT:
            problems.append(f"window {name}: bit changed {1e9 * late[name]:.0f} ns away from a fall of phi1")
        if 2 * recovery[name] > STEP_CLOCKS:
            problems.append(f"window {name}: vint took {recovery[name]} clocks to recover, more than half the clocks before the strain step")
    if problems:
        raise measure.MeasurementError("; ".join(problems))


if __name__ == "__main__":
    spice.bench_main("channel", main, (measure.MeasurementError,))
