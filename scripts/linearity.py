"""linearity: 1024-clock windows on transistors over ±150 nA, with the model fed the same element currents."""

import csv
import os
from concurrent.futures import ThreadPoolExecutor

import channel
import measure
import model
import sensor
import spice
import trim

STRAINS = [-0.01, -0.005, 0.0, 0.005, 0.01]
WORKERS = 5
SPAN_NA = 150.0
COLUMNS = ["strain", "difference_na", "transistor_count", "model_count", "transistor_residual", "model_residual"]


def window_name(strain):
    return f"strain_{'minus' if strain < 0 else 'plus'}_{abs(strain) * 1e4:04.0f}"


def residuals(differences, counts):
    """Counts less their best-fit line against the difference current."""
    slope, intercept = measure.line_fit(differences, counts)
    return [count - (slope * x + intercept) for x, count in zip(differences, counts)]


def inl_pct(differences, counts, reference_na):
    """Largest residual in percent of the 1024-clock span of ±150 nA."""
    return model.inl_pct(differences, counts, model.LONG_CLOCKS, reference_na, SPAN_NA)


def transistor_window(code, supply, period, strain):
    name = window_name(strain)
    figures, ones, late, _ = channel.run_window(code, supply, period, name, strain, model.LONG_CLOCKS)
    count = channel.window_count(figures, name, supply)
    if count != ones:
        raise measure.MeasurementError(f"window {name}: the counter read {count}, the bitstream holds {ones} ones")
    if late > channel.BIT_LATE_LIMIT:
        raise measure.MeasurementError(f"window {name}: bit changed {1e9 * late:.0f} ns away from a fall of phi1")
    return count, figures["active_current"], figures["reference_current"], figures["difference_current"]


def main():
    channel.counter_image()
    supply = spice.corner_parameter("vdd")
    period = 1 / spice.corner_parameter("fclk")
    condition = sensor.conditions()
    reference_na = 1e9 * condition.reference

    # MODEL AND TRIM
    # before the windows, so that no more than five ngspice processes run at once
    parameters, values, extras = model.prepare(supply, period, condition)
    code, residual, _ = trim.procedure()

    # TRANSISTORS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(transistor_window, code, supply, period, strain) for strain in STRAINS]
        windows = [job.result() for job in jobs]

    # MODEL ON THE MEASURED ELEMENT CURRENTS
    inputs = [(active, other) for _, active, other, _ in windows]
    figures, model_counts = model.run_sweep(parameters, "model_linearity", inputs, extras["trim_point"],
                                            condition.reference, model.LONG_CLOCKS)

    differences = [1e9 * difference for _, _, _, difference in windows]
    counts = [count for count, _, _, _ in windows]
    transistor_residuals = residuals(differences, counts)
    model_residuals = residuals(differences, model_counts)
    run = os.environ.get("LINEARITY_RUN", "signoff sim signoff/sugrel.toml linearity --corner tt")
    with open(spice.run_folder() / "linearity.csv", "w", newline="") as output:
        output.write(f"# written by scripts/linearity.py (make linearity), {run}, run folder {spice.run_folder()}\n")
        output.write("# transistors at tt with the counter in the loop, and the model fed the windows' element currents\n")
        writer = csv.writer(output)
        writer.writerow(COLUMNS)
        for row in zip(STRAINS, differences, counts, model_counts, transistor_residuals, model_residuals):
            writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}", row[2], row[3], f"{row[4]:.3f}", f"{row[5]:.3f}"])

    print(f"inl_transistors_pct = {inl_pct(differences, counts, reference_na):.4f}")
    print(f"inl_model_pct = {inl_pct(differences, model_counts, reference_na):.4f}")
    print(f"trim_code = {code}")
    print(f"residual_lsb = {residual:.4f}")
    print(f"model_trim_code = {int(figures['trim_code'])}")
    print(f"q_pair_fc = {values['q_rise_fc'] + values['q_fall_fc']:.3f}")
    for strain, difference, count, model_count in zip(STRAINS, differences, counts, model_counts):
        name = window_name(strain)
        print(f"{name}_difference_na = {difference:.4f}")
        print(f"{name}_count = {count}")
        print(f"{name}_model_count = {model_count}")


if __name__ == "__main__":
    spice.bench_main("linearity", main, (measure.MeasurementError,))
