"""channel: the trim procedure, then one transient with the counter in the loop and a 256-clock window at each strain."""

import csv
from pathlib import Path

import measure
import spice
import trim

ROOT = Path(__file__).resolve().parent.parent
SETTLE_CLOCKS = 64
WINDOW_CLOCKS = 256
WINDOWS = [("zero", 0.0), ("plus", 0.01), ("minus", -0.01)]
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]

# vint must sit inside its modulating range when a window opens. At +1% a clock with bit = 0 ramps vint down by
# (I_in + I_p) T / C_INT = 175 mV, and the bit acts half a period late, so the loop reaches 0.26 V below vth
# while it modulates. A railed integrator sits near a supply, far outside these bounds.
WINDOW_LOW = -0.27
WINDOW_HIGH = 0.32


def timeline(period):
    """Event times in seconds for each window: start pulse, opening, reading and the strain step before it.

    Clock edges rise at (k + 0.5) periods. start rises half a period before the edge that samples it, and the
    window opens on the edge after that, so every window follows at least SETTLE_CLOCKS clocks of settling.
    """
    events = []
    step = 0.0
    for name, strain in WINDOWS:
        start = (step if step else 0.0) + SETTLE_CLOCKS - 1
        opening = start + 1.5
        reading = opening + WINDOW_CLOCKS + 1.5
        events.append(dict(name=name, strain=strain, step=step * period, start=start * period,
                           open=opening * period, read=reading * period))
        step = reading
    return events, (step + 1) * period


def strain_points(events):
    """Corners of the strain waveform: each window's strain, reached 1 us after its step and held to the next."""
    points = [(0.0, events[0]["strain"])]
    for event in events[1:]:
        points += [(event["step"], points[-1][1]), (event["step"] + 1e-6, event["strain"])]
    return points


def deck(code, supply, period):
    events, stop = timeline(period)
    trims = " ".join(f"t{bit}" for bit in range(6, -1, -1))
    pins = "\n".join(
        f"vt{bit} t{bit}_source 0 {supply if code >> bit & 1 else 0}\nrt{bit} t{bit}_source t{bit} 1k" for bit in range(7)
    )
    strain = [f"{time} {value}" for time, value in strain_points(events)]
    start = ["0 0"]
    measures = []
    for event in events:
        start.append(f"{event['start']} 0 {event['start'] + 5e-9} {supply} {event['start'] + period} {supply} "
                     f"{event['start'] + period + 5e-9} 0")
        name, opening = event["name"], event["open"]
        measures += [
            f"meas tran vint_high_{name} max v(xchannel.vint) from={opening - 4 * period} to={opening}",
            f"meas tran vint_low_{name} min v(xchannel.vint) from={opening - 4 * period} to={opening}",
            f"meas tran vth_{name} avg v(xchannel.vth) from={opening - 4 * period} to={opening}",
        ]
        measures += [f"meas tran {bit}_{name} find v(a_{bit}) at={event['read']}" for bit in CODE_BITS + ["ready"]]
    plus = next(event for event in events if event["name"] == "plus")
    measures.append(f"meas tran supply_current avg i(vsupply) from={plus['open']} to={plus['read']}")
    echo = [f'echo "{name} = $&{name}"' for name in figure_names()]
    digital = " ".join(f"d_{name}" for name in ["ready"] + CODE_BITS)
    analog = " ".join(f"a_{name}" for name in ["ready"] + CODE_BITS)
    return f"""* channel transient
{spice.models_and_cells()}
.include {ROOT}/spice/sugrel.spice
.include {ROOT}/benches/supply.inc
.include {ROOT}/benches/sensor.inc

* STRAIN
vstrain strain 0 pwl({" ".join(strain)})

* CLOCK AND TRIM PINS
vclock clock_source 0 pulse(0 {supply} {0.5 * period} 5n 5n {0.5 * period - 5e-9} {period})
rclock clock_source clk 1k
{pins}

* CHANNEL
xchannel vdd 0 ina inb vhold ibias irefp irefn clk {trims} bit sugrel
cbit_pin bit 0 2p

* COUNTER
vreset reset 0 pwl(0 0 {2 * period} 0 {2 * period + 5e-9} {supply})
vstart start 0 pwl({" ".join(start)})
vlong long 0 0
.model to_digital adc_bridge(in_low={0.3 * supply} in_high={0.7 * supply})
.model to_analog dac_bridge(out_low=0 out_high={supply})
.model counter_model d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/sugrel_counter.vvp"]
abridge [bit long start reset clk] [d_bit d_long d_start d_reset d_clk] to_digital
* d_cosim takes each vector most significant bit first
acounter [d_bit d_long d_start d_reset d_clk] [{digital}] counter_model
aoutput [{digital}] [{analog}] to_analog

* Trapezoidal integration rings on the latch and flip-flop nodes, and with it the bit fell to the
* latch's reset level in some clocks at ss_cold. Gear integration costs no time here.
.option method=gear

.control
set num_threads=1
save v(xchannel.vint) v(xchannel.vth) v(bit) i(vsupply) {analog}
tran 20n {stop} 0 {period / 40}
{chr(10).join(measures)}
let power_w = -supply_current * {supply}
{chr(10).join(echo)}
.endc
.end
"""


def figure_names():
    names = [f"{bit}_{name}" for name, _ in WINDOWS for bit in CODE_BITS + ["ready", "vint_high", "vint_low", "vth"]]
    return names + ["power_w"]


def window_count(figures, window, supply):
    if figures[f"ready_{window}"] < 0.8 * supply:
        raise measure.MeasurementError(f"the counter is not ready at the end of window {window}")
    return measure.read_code([figures[f"{name}_{window}"] for name in CODE_BITS], supply)


def main():
    supply = spice.corner_parameter("vdd")
    period = 1 / spice.corner_parameter("fclk")
    temperature = spice.corner_parameter("temp")
    hold_drop = spice.corner_parameter("hold_drop")
    resistance = spice.corner_parameter("rsensor")
    tc = spice.corner_parameter("sensor_tc")
    reference = spice.corner_parameter("iref")

    # TRIM
    code, residual, lsb = trim.procedure()

    # TRANSIENT
    figures = spice.run(deck(code, supply, period), "channel", figure_names())
    counts, excursions = {}, {}
    for name, strain in WINDOWS:
        threshold = figures[f"vth_{name}"]
        samples = [figures[f"vint_high_{name}"], figures[f"vint_low_{name}"]]
        excursions[name] = measure.window_excursion(samples, threshold + WINDOW_LOW, threshold + WINDOW_HIGH)
        counts[name] = window_count(figures, name, supply)
    ideal = {
        name: measure.ideal_count(strain, temperature, hold_drop, resistance, tc, reference) for name, strain in WINDOWS
    }

    print(f"trim_code = {code}")
    print(f"residual_lsb = {residual:.4f}")
    print(f"lsb_na = {lsb:.4f}")
    for name, _ in WINDOWS:
        print(f"{name}_count = {counts[name]}")
    print(f"zero_err_pct = {measure.count_error_pct(counts['zero'], ideal['zero']):.4f}")
    print(f"fs_err_pct = {measure.count_error_pct(counts['plus'], ideal['plus']):.4f}")
    print(f"minus_err_pct = {measure.count_error_pct(counts['minus'], ideal['minus']):.4f}")
    print(f"power_uw = {1e6 * figures['power_w']:.3f}")
    print(f"window_excursion_mv = {1e3 * max(excursions.values()):.3f}")

    record = spice.run_folder() / "trim.csv"
    with open(record, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["corner", "trim_code", "residual_lsb"] + [f"{name}_count" for name, _ in WINDOWS])
        writer.writerow([spice.environment("SIGNOFF_CORNER"), code, f"{residual:.4f}"] + [counts[name] for name, _ in WINDOWS])

    for window, excursion in excursions.items():
        if excursion > 0:
            raise measure.MeasurementError(
                f"vint is {1e3 * excursion:.1f} mV outside its modulating range when window {window} opens"
            )


if __name__ == "__main__":
    spice.bench_main("channel", main, (measure.MeasurementError,))
