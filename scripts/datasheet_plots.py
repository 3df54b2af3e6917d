import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "#1f5fa8", "ss_cold": "#2a8a3a", "ff_hot": "#c0392b"}
WINDOWS = {"minus": -0.01, "zero": 0.0, "plus": 0.01}
TRIM_COLUMNS = ["corner", "trim_code", "residual_lsb", "zero_count", "plus_count", "minus_count"]
HEADER_PARAMETERS = ["vdd", "hold_drop", "rsensor", "sensor_tc", "iref", "fclk"]
WAVES = ["v(clk)", "v(bit)", "v(xchannel.phi1)", "v(xchannel.vint)", "v(xchannel.vth)"]
WAVE_CLOCKS = 10
NULL_ROW = "trim_range_mismatch"
DRIFT_ROW = "zero_drift_mismatch"
DRIFT_LIMIT_NA = 12.0
DAC_CODES = 128
# the views that signoff/sugrel.toml gives the channel's benches, named in each plot's subtitle
VIEWS = "schematic cells, buffer and DAC extracted"


# READERS
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error


def read_csv(path, columns):
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
        raise measure.MeasurementError(f"{path} lacks the columns {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise measure.MeasurementError(f"{path} holds no rows")
    return rows


def number(text, path, kind=float):
    try:
        value = kind(text)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: garbled value {text!r}") from error
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{path}: value {text!r} is not finite")
    return value


def read_header(path):
    """Temperature and corner parameters of a run from its header.spice."""
    text = read_text(path)
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE)
    if len(temperatures) != 1:
        raise measure.MeasurementError(f"{path} holds {len(temperatures)} .temp lines, not one")
    settings = {"temp": number(temperatures[0], path)}
    for name in HEADER_PARAMETERS:
        values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasurementError(f"{path} holds {len(values)} values of {name}, not one")
        settings[name] = number(values[0], path)
    return settings


def read_trim_counts(path):
    """Trim code and the 256-clock counts at -1%, zero and +1% from a channel run's trim.csv."""
    rows = read_csv(path, TRIM_COLUMNS)
    if len(rows) != 1:
        raise measure.MeasurementError(f"{path} holds {len(rows)} rows, not one")
    row = rows[0]
    counts = {name: number(row[f"{name}_count"], path, int) for name in WINDOWS}
    for name, count in counts.items():
        if not 0 <= count <= 256:
            raise measure.MeasurementError(f"{path}: {name} count {count} lies outside 0 to 256")
    return {"corner": row["corner"], "code": number(row["trim_code"], path, int), "counts": counts}


def read_model_sweep(path):
    """Input current (nA) and 1024-clock count of each point of the model's sweep, in input order."""
    rows = read_csv(path, ["input_na", "count_1024"])
    points = sorted((number(row["input_na"], path), number(row["count_1024"], path)) for row in rows)
    if len(points) < 2:
        raise measure.MeasurementError(f"{path} holds fewer than two points")
    return [point[0] for point in points], [point[1] for point in points]


def read_buffer_sweep(path):
    """Difference current and sum current in nA from buffer_dc's sweep.txt (strain, difference, sum)."""
    rows = measure.read_table(path, 3)
    if len(rows) < 3:
        raise measure.MeasurementError(f"{path} holds fewer than three points")
    return [1e9 * row[1] for row in rows], [1e9 * row[2] for row in rows]


def buffer_residual(difference, current):
    """Deviation of the sum current from its best-fit line, in nA."""
    slope, intercept = measure.line_fit(difference, current)
    return [value - (slope * x + intercept) for x, value in zip(difference, current)]


def read_mismatch_nulls(path, row_name=NULL_ROW):
    """Every sample's value of one row in a signoff values.csv, as (where, value) in file order."""
    rows = read_csv(path, ["row", "where", "value"])
    found = [(row["where"], number(row["value"], path)) for row in rows if row["row"] == row_name]
    if not found:
        raise measure.MeasurementError(f"{path} holds no values of {row_name}")
    return found


def sample_of(where):
    match = re.search(r"sample\s*(\d+)", where)
    if not match:
        raise measure.MeasurementError(f"no sample number in {where!r}")
    return int(match.group(1))


def temperature_of(where):
    match = re.search(r"temp\s*=?\s*(-?[0-9.]+)", where)
    if not match:
        raise measure.MeasurementError(f"no temperature in {where!r}")
    return float(match.group(1))


def read_dac_codes(path):
    """Current in nA at each of the 128 codes from dac_steps' dac_codes.txt."""
    rows = measure.read_table(path, 4)
    if len(rows) != DAC_CODES:
        raise measure.MeasurementError(f"{path} holds {len(rows)} codes, not {DAC_CODES}")
    codes = [row[1] for row in rows]
    if codes != list(range(DAC_CODES)):
        raise measure.MeasurementError(f"{path}: the codes do not run 0 to {DAC_CODES - 1} in order")
    return [1e9 * row[3] for row in rows]


def largest(values):
    """Index and value of the largest entry, the first one where several are equal."""
    if not values:
        raise measure.MeasurementError("nothing to pick the largest from")
    index = max(range(len(values)), key=lambda position: (values[position], -position))
    return index, values[index]


def read_noise_density(path):
    """Frequency (Hz) and input-referred density (pA/sqrt(Hz)) from the noise bench's noise_density.txt."""
    rows = measure.read_table(path, 2)
    frequencies = [row[0] for row in rows]
    if len(rows) < 2 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise measure.MeasurementError(f"{path}: the frequencies do not rise")
    if any(row[0] <= 0 or row[1] <= 0 for row in rows):
        raise measure.MeasurementError(f"{path} holds a frequency or density that is not positive")
    return frequencies, [1e12 * row[1] for row in rows]


LINEARITY_COLUMNS = ["strain", "difference_na", "transistor_count", "model_count", "transistor_residual",
                     "model_residual"]
LINEARITY_SPAN = 768.0


def read_linearity(path):
    """The comment lines of a linearity table, and its columns as numbers in input order."""
    lines = read_text(path).splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or any(name not in rows[0] for name in LINEARITY_COLUMNS):
        raise measure.MeasurementError(f"{path} lacks the columns {', '.join(LINEARITY_COLUMNS)}")
    if len(rows) < 3:
        raise measure.MeasurementError(f"{path} holds fewer than three inputs")
    table = {name: [number(row[name], path) for row in rows] for name in LINEARITY_COLUMNS}
    order = sorted(range(len(rows)), key=lambda index: table["difference_na"][index])
    return notes, {name: [values[index] for index in order] for name, values in table.items()}


def linearity_pct(residuals):
    """Largest residual of a 1024-clock table in percent of its 768-count span."""
    return 100.0 * max(abs(value) for value in residuals) / LINEARITY_SPAN


def read_waves(path):
    return measure.read_waveforms(path, len(WAVES))


def last_clocks(times, waves, period, clocks=WAVE_CLOCKS):
    """The last clocks of a transient, with times in us from the start of that stretch."""
    start = times[-1] - clocks * period
    if start < times[0]:
        raise measure.MeasurementError(f"the waveforms hold less than {clocks} clocks")
    keep = [index for index, time in enumerate(times) if time >= start]
    return [1e6 * (times[index] - start) for index in keep], [[wave[index] for index in keep] for wave in waves]


# RUN FOLDERS
def find(runs, *parts, required=True):
    for run in runs:
        path = Path(run, "spec", *parts)
        if path.is_file():
            return path
    if required:
        raise measure.MeasurementError(f"no spec/{'/'.join(parts)} in {', '.join(str(run) for run in runs)}")
    return None


def run_name(path):
    """A short name for the plot titles: bench/corner of a spec file."""
    parts = Path(path).parts
    index = len(parts) - 1 - parts[::-1].index("spec")
    return "/".join(parts[index + 1:-1])


# FIGURES
def padded(values, fraction=0.06):
    low, high = min(values), max(values)
    if high == low:
        high, low = high + 1, low - 1
    margin = fraction * (high - low)
    return low - margin, high + margin


def new_figure(title, subtitle, panels=1, heights=None, size=(9.0, 4.9)):
    figure, axes = pyplot.subplots(panels, 1, figsize=size, sharex=panels > 1, squeeze=False,
                                   gridspec_kw={"height_ratios": heights} if heights else None)
    figure.suptitle(title, fontsize=13, y=0.985)
    figure.subtitle = figure.text(0.5, 0.935, subtitle, ha="center", va="top", fontsize=8, color="#555555", wrap=True)
    for axis in axes[:, 0]:
        axis.grid(True, color="#dddddd", linewidth=0.8)
    return figure, list(axes[:, 0])


def save(figure, target):
    figure.tight_layout(rect=(0, 0, 1, 0.92))
    figure.savefig(target, dpi=100)
    pyplot.close(figure)
    print(f"wrote {target}")


# PLOTS
def plot_counts(runs, folder):
    figure, (counts, errors) = new_figure("Channel count against input at -1%, 0 and +1% strain", "", 2, [2, 1],
                                          size=(9.0, 6.4))
    sources = []
    span = [-170, 170]
    reference = None
    for corner in CORNERS:
        path = find(runs, "channel", corner, "trim.csv")
        record = read_trim_counts(path)
        settings = read_header(path.parent / "header.spice")
        reference = 1e9 * settings["iref"]
        currents = [1e9 * input_current(strain, settings) for strain in WINDOWS.values()]
        values = [record["counts"][name] for name in WINDOWS]
        ideal = [128 * (1 + current / reference) for current in currents]
        label = f"{corner}, trim code {record['code']}: {' '.join(str(count) for count in values)}"
        counts.plot(currents, values, "o", color=COLORS[corner], label=label)
        errors.plot(currents, [count - level for count, level in zip(values, ideal)], "o", color=COLORS[corner])
        sources.append(run_name(path))

        model = find(runs, "model", corner, "model_sweep.csv", required=False)
        if model is None:
            print(f"no model_sweep.csv for {corner}: the model's counts are left out")
            continue
        inputs, long_counts = read_model_sweep(model)
        scaled = [count / 4 for count in long_counts]
        counts.plot(inputs, scaled, "-", color=COLORS[corner], linewidth=1.0, label=f"model {corner}, 1024-clock count / 4")
        errors.plot(inputs, [count - 128 * (1 + value / reference) for count, value in zip(scaled, inputs)], "-",
                    color=COLORS[corner], linewidth=1.0)
        sources.append(run_name(model))

    counts.plot(span, [128 * (1 + value / reference) for value in span], "--", color="#888888",
                label="ideal, 128 (1 + I/Iref)", zorder=0)
    counts.set_ylabel("256-clock count")
    counts.set_ylim(0, 256)
    counts.legend(fontsize=8, loc="upper left")
    errors.axhline(0, linestyle="--", color="#888888", linewidth=1)
    low, high = errors.get_ylim()
    errors.set_ylim(min(low, -2.0), max(high, 2.0))
    errors.set_xlim(*span)
    errors.set_xlabel("input current, change of the active element's current (nA)")
    errors.set_ylabel("count - ideal")
    figure.subtitle.set_text(f"{VIEWS}; runs " + ", ".join(sources))
    save(figure, Path(folder, "datasheet_counts.png"))


def input_current(strain, settings):
    """Change of the active element's current from zero strain, positive for a rising count."""
    zero = measure.element_current(settings["hold_drop"], settings["rsensor"], 0.0, settings["temp"], settings["sensor_tc"])
    strained = measure.element_current(settings["hold_drop"], settings["rsensor"], strain, settings["temp"], settings["sensor_tc"])
    return zero - strained


def plot_buffer(runs, folder):
    curves, sources = {}, []
    for corner in CORNERS:
        path = find(runs, "buffer_dc", corner, "sweep.txt")
        difference, current = read_buffer_sweep(path)
        inside = [(x, y) for x, y in zip(difference, current) if abs(x) <= 150.0]
        if len(inside) < 3:
            raise measure.MeasurementError(f"{path}: fewer than three points within 150 nA")
        xs = [point[0] for point in inside]
        curves[corner] = (xs, [1e3 * value for value in buffer_residual(xs, [point[1] for point in inside])])
        sources.append(run_name(path))
    figure, (axis,) = new_figure("Buffer residual after trim, ±150 nA (0.3% FS = 900 pA)",
                                 f"{VIEWS}; runs " + ", ".join(sources))
    for corner, (xs, residual) in curves.items():
        axis.plot(xs, residual, color=COLORS[corner], label=corner)
    axis.set_xlim(-160, 160)
    axis.set_xlabel("difference current I_ref - I_active (nA)")
    axis.set_ylabel("residual from best-fit line (pA)")
    axis.legend(fontsize=9)
    save(figure, Path(folder, "datasheet_buffer_residual.png"))


def plot_nulls(runs, folder):
    path, samples = mismatch_samples(runs)
    _, worst = largest([value for _, value in samples])
    figure, (axis,) = new_figure(
        f"Untrimmed null over {len({sample_of(where) for where, _ in samples})} seeds (worst {worst:.1f}%)",
        f"trim_dc mismatch run at tt, baseline +1%, {VIEWS}; run {path.parent.parent}")
    axis.axhline(80, linestyle="--", color="#c0392b", label="limit 80%")
    temperatures = sorted({temperature_of(where) for where, _ in samples})
    for index, temperature in enumerate(temperatures):
        chosen = [(sample_of(where), value) for where, value in samples if temperature_of(where) == temperature]
        color = ["#1f5fa8", "#e67e22", "#2a8a3a"][index % 3]
        axis.plot([item[0] for item in chosen], [item[1] for item in chosen], "o", color=color,
                  markerfacecolor="white" if index else color, label=f"{temperature:g} C, 1.4 V")
    axis.set_xlim(-1, max(sample_of(where) for where, _ in samples) + 1)
    axis.set_ylim(0, 100)
    axis.set_xlabel("sample")
    axis.set_ylabel("untrimmed null, % of trim range")
    axis.legend(fontsize=9)
    save(figure, Path(folder, "datasheet_nulls.png"))


def mismatch_samples(runs, row_name=NULL_ROW):
    """The first values.csv among the run folders that holds a mismatch row, and that row's samples."""
    tables = [Path(run, "spec", "values.csv") for run in runs if Path(run, "spec", "values.csv").is_file()]
    if not tables:
        raise measure.MeasurementError(f"no spec/values.csv in {', '.join(str(run) for run in runs)}")
    for table in tables:
        if row_name in {row["row"] for row in read_csv(table, ["row", "where", "value"])}:
            return table, read_mismatch_nulls(table, row_name)
    raise measure.MeasurementError(f"no values of {row_name} in {', '.join(str(table) for table in tables)}")


def plot_drift(runs, folder):
    path, samples = mismatch_samples(runs, DRIFT_ROW)
    numbers = [sample_of(where) for where, _ in samples]
    values = [value for _, value in samples]
    outside = sum(1 for value in values if abs(value) > DRIFT_LIMIT_NA)
    figure, (axis,) = new_figure(
        f"Zero drift over {len(samples)} seeds, trimmed at 27 C and 1.5 V ({outside} outside, {'unmet' if outside else 'met'})",
        f"zero_drift mismatch run at tt, {VIEWS}; run {path.parent.parent}")
    for level in (DRIFT_LIMIT_NA, -DRIFT_LIMIT_NA):
        axis.axhline(level, linestyle="--", color="#c0392b", label=f"stretch limit ±{DRIFT_LIMIT_NA:g} nA" if level > 0 else None)
    axis.plot(numbers, values, "o", color="#1f5fa8", label="worse of 0 C, 1.4 V and 70 C, 1.6 V")
    low, high = padded(values + [-20, 20], 0.1)
    axis.set_ylim(low - 0.25 * (high - low), high)
    axis.set_xlim(-1, max(numbers) + 1)
    axis.set_xlabel("sample")
    axis.set_ylabel("zero drift after one trim (nA)")
    axis.legend(fontsize=9, loc="lower left")
    save(figure, Path(folder, "datasheet_drift.png"))


def plot_dac(runs, folder):
    path = find(runs, "dac_steps", "tt", "dac_codes.txt")
    _, steps = measure.dac_step_sizes(read_dac_codes(path))
    codes = list(range(1, DAC_CODES))
    worst, step = largest(steps)
    figure, (axis,) = new_figure(f"Trim DAC steps by code (largest {step:.3f} LSB at code {codes[worst]})",
                                 f"nominal devices, extracted DAC; run {run_name(path)}")
    axis.axhline(1.2, linestyle="--", color="#c0392b", label="limit 1.2 LSB")
    axis.axhline(1.0, linestyle=":", color="#888888", linewidth=1)
    axis.plot(codes, steps, "-o", color="#1f5fa8", markersize=2.5, linewidth=0.8, label="step, mean step = 1 LSB")
    axis.set_xlim(0, 128)
    axis.set_ylim(min(0.8, min(steps) - 0.05), max(1.3, max(steps) + 0.05))
    axis.set_xlabel("code (step from code - 1)")
    axis.set_ylabel("step (LSB)")
    axis.legend(fontsize=9)
    save(figure, Path(folder, "datasheet_dac_steps.png"))


def plot_waves(runs, folder):
    path = find(runs, "channel", "tt", "plus.wave")
    settings = read_header(path.parent / "header.spice")
    times, waves = read_waves(path)
    times, (clock, bit, phi1, vint, threshold) = last_clocks(times, waves, 1 / settings["fclk"])
    figure, (levels, logic) = new_figure("Last ten clocks of the +1% window at tt",
                                         f"{VIEWS}; run {run_name(path)}", 2, [1, 1], size=(9.0, 6.2))
    levels.plot(times, vint, color="#1f5fa8", label="vint")
    levels.plot(times, threshold, "--", color="#888888", label="vth")
    levels.set_ylabel("vint, vth (V)")
    levels.legend(fontsize=9, loc="upper right")
    supply = settings["vdd"]
    logic.plot(times, [value + 2 * supply + 0.2 for value in clock], color="#555555", label="clk")
    logic.plot(times, [value + supply + 0.1 for value in phi1], color="#2a8a3a", label="phi1")
    logic.plot(times, bit, color="#c0392b", label="bit")
    logic.set_xlim(0, times[-1])
    logic.set_xlabel("time (us)")
    logic.set_ylabel("levels, stacked (V)")
    logic.legend(fontsize=9, loc="upper right")
    save(figure, Path(folder, "datasheet_waves.png"))


def plot_noise(runs, folder):
    curves, sources = {}, []
    for corner in CORNERS:
        path = find(runs, "noise", corner, "noise_density.txt")
        curves[corner] = read_noise_density(path)
        sources.append(run_name(path))
    figure, (axis,) = new_figure("Noise at the summing node, worse bit state (.noise estimate)",
                                 f"{VIEWS}; runs " + ", ".join(sources))
    for corner, (frequencies, density) in curves.items():
        axis.loglog(frequencies, density, color=COLORS[corner], label=corner)
    axis.axvline(1e5 / 512, linestyle="--", color="#888888", linewidth=1, label="fclk/512, a 256-clock count")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred current noise (pA/sqrt(Hz))")
    axis.legend(fontsize=9)
    save(figure, Path(folder, "datasheet_noise.png"))


def plot_linearity(design, fault, folder):
    """Residuals of the transistors and the model as drawn and under the planted slip, from their tables."""
    cases = [("as drawn", *read_linearity(design)), ("steering slip", *read_linearity(fault))]
    figure, (axis,) = new_figure("Residual of 1024-clock counts from their best-fit line, tt",
                                 "; ".join(notes[0] for _, notes, _ in cases if notes))
    for (name, _, table), color in zip(cases, ["#1f5fa8", "#c0392b"]):
        axis.plot(table["difference_na"], table["transistor_residual"], "o", color=color,
                  label=f"transistors, {name}: INL {linearity_pct(table['transistor_residual']):.3f}% FS")
        axis.plot(table["difference_na"], table["model_residual"], "--", color=color,
                  label=f"model, {name}: INL {linearity_pct(table['model_residual']):.3f}% FS")
    for level in (0.005 * LINEARITY_SPAN, -0.005 * LINEARITY_SPAN):
        axis.axhline(level, linestyle=":", color="#888888", label="0.5% FS" if level > 0 else None)
    axis.set_xlabel("measured difference current I_ref - I_active (nA)")
    axis.set_ylabel("count - best-fit line (counts of 1024 clocks)")
    axis.legend(fontsize=8)
    save(figure, Path(folder, "datasheet_linearity.png"))

PLOTS = [plot_counts, plot_buffer, plot_nulls, plot_drift, plot_dac, plot_waves, plot_noise]


def main(arguments):
    if arguments[:1] == ["--linearity"]:
        if len(arguments) != 4:
            raise SystemExit("usage: datasheet_plots.py --linearity DESIGN_TABLE FAULT_TABLE OUTPUT_FOLDER")
        Path(arguments[3]).mkdir(parents=True, exist_ok=True)
        try:
            plot_linearity(arguments[1], arguments[2], arguments[3])
        except measure.MeasurementError as error:
            print(f"plot_linearity: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) < 2:
        raise SystemExit("usage: datasheet_plots.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT_FOLDER")
    runs, folder = arguments[:-1], Path(arguments[-1])
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    for plot in PLOTS:
        try:
            plot(runs, folder)
        except measure.MeasurementError as error:
            failures.append(f"{plot.__name__}: {error}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
