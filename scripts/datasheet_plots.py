import csv
import math
import re
import sys
from html import escape
from pathlib import Path

import measure
import svg_to_png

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
PICTURE_WIDTH = 900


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


# SVG CHARTS
def ticks(low, high, count=6):
    span = high - low
    raw = span / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= raw)
    first = math.ceil(low / step - 1e-9) * step
    values = []
    value = first
    while value <= high + 1e-9 * span:
        values.append(0.0 if abs(value) < 1e-12 * span else value)
        value += step
    return values


def decades(low, high):
    return list(range(math.ceil(low - 1e-9), math.floor(high + 1e-9) + 1))


def label(value):
    return f"{value:g}"


def padded(values, fraction=0.06):
    low, high = min(values), max(values)
    if high == low:
        high, low = high + 1, low - 1
    margin = fraction * (high - low)
    return low - margin, high + margin


class Panel:
    def __init__(self, xlabel, ylabel, x_range, y_range, top, height, width=PICTURE_WIDTH, legend_outside=False, logarithmic=False,
                 legend_low=False):
        self.xlabel, self.ylabel = xlabel, ylabel
        self.x_range, self.y_range = x_range, y_range
        self.logarithmic = logarithmic  # both axes hold log10 of the values
        self.legend_outside, self.legend_low = legend_outside, legend_low
        self.left, self.right = 80, width - (100 if legend_outside else 20)
        self.top, self.bottom = top, top + height
        self.items, self.legend = [], []

    def x(self, value):
        low, high = self.x_range
        return self.left + (value - low) / (high - low) * (self.right - self.left)

    def y(self, value):
        low, high = self.y_range
        return self.bottom - (value - low) / (high - low) * (self.bottom - self.top)

    def line(self, xs, ys, color, name=None, dash=None, width=1.6):
        path = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in zip(xs, ys))
        pattern = f' stroke-dasharray="{dash}"' if dash else ""
        self.items.append(f'<polyline points="{path}" fill="none" stroke="{color}" stroke-width="{width}"{pattern}/>')
        if name:
            self.legend.append((name, color, "line", dash))

    def points(self, xs, ys, color, name=None, size=4, hollow=False):
        fill = "white" if hollow else color
        for a, b in zip(xs, ys):
            self.items.append(f'<circle cx="{self.x(a):.1f}" cy="{self.y(b):.1f}" r="{size}" fill="{fill}" stroke="{color}" stroke-width="1.4"/>')
        if name:
            self.legend.append((name, color, "hollow" if hollow else "point", None))

    def svg(self):
        parts = [f'<rect x="{self.left}" y="{self.top}" width="{self.right - self.left}" height="{self.bottom - self.top}" fill="none" stroke="#333"/>']
        x_ticks, y_ticks = (decades(*self.x_range), decades(*self.y_range)) if self.logarithmic else (
            ticks(*self.x_range), ticks(*self.y_range, count=5))
        shown = (lambda value: label(10 ** value)) if self.logarithmic else label
        for value in x_ticks:
            position = self.x(value)
            parts.append(f'<line x1="{position:.1f}" y1="{self.top}" x2="{position:.1f}" y2="{self.bottom}" stroke="#ddd"/>')
            parts.append(f'<text x="{position:.1f}" y="{self.bottom + 16}" text-anchor="middle">{shown(value)}</text>')
        for value in y_ticks:
            position = self.y(value)
            parts.append(f'<line x1="{self.left}" y1="{position:.1f}" x2="{self.right}" y2="{position:.1f}" stroke="#ddd"/>')
            parts.append(f'<text x="{self.left - 6}" y="{position + 4:.1f}" text-anchor="end">{shown(value)}</text>')
        middle = (self.top + self.bottom) / 2
        parts.append(f'<text x="{(self.left + self.right) / 2}" y="{self.bottom + 36}" text-anchor="middle">{escape(self.xlabel)}</text>')
        parts.append(f'<text x="18" y="{middle}" text-anchor="middle" transform="rotate(-90 18 {middle})">{escape(self.ylabel)}</text>')
        parts.append(f'<svg x="{self.left}" y="{self.top}" width="{self.right - self.left}" height="{self.bottom - self.top}" '
                     f'viewBox="{self.left} {self.top} {self.right - self.left} {self.bottom - self.top}" overflow="hidden">')
        parts += self.items
        parts.append("</svg>")
        first = self.bottom - 18 * len(self.legend) - 4 if self.legend_low and not self.legend_outside else self.top
        if self.legend and not self.legend_outside:
            longest = max(len(name) for name, _, _, _ in self.legend)
            parts.append(f'<rect x="{self.left + 4}" y="{first + 4}" width="{44 + 7.5 * longest:.0f}" height="{18 * len(self.legend) + 4}" '
                         'fill="white" fill-opacity="0.85" stroke="#bbb"/>')
        for index, (name, color, kind, dash) in enumerate(self.legend):
            y = first + 16 + 18 * index
            x = self.right + 8 if self.legend_outside else self.left + 12
            if kind == "line":
                pattern = f' stroke-dasharray="{dash}"' if dash else ""
                parts.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 24}" y2="{y - 4}" stroke="{color}" stroke-width="2"{pattern}/>')
            else:
                fill = "white" if kind == "hollow" else color
                parts.append(f'<circle cx="{x + 12}" cy="{y - 4}" r="4" fill="{fill}" stroke="{color}" stroke-width="1.4"/>')
            parts.append(f'<text x="{x + 32}" y="{y}">{escape(name)}</text>')
        return "\n".join(parts)


def write_picture(panels, title, subtitle, target, height):
    body = "\n".join(panel.svg() for panel in panels)
    svg = f"""<svg xmlns="http://www.w3.org/2000/svg" width="{PICTURE_WIDTH}" height="{height}" font-family="DejaVu Sans" font-size="13">
<rect width="100%" height="100%" fill="white"/>
<text x="{PICTURE_WIDTH / 2}" y="22" text-anchor="middle" font-size="16">{escape(title)}</text>
<text x="{PICTURE_WIDTH / 2}" y="40" text-anchor="middle" font-size="11" fill="#555">{escape(subtitle)}</text>
{body}
</svg>
"""
    source = Path(target).with_suffix(".svg")
    source.write_text(svg)
    svg_to_png.render(str(source), str(target), PICTURE_WIDTH)
    source.unlink()
    print(f"wrote {target}")


# PLOTS
def plot_counts(runs, folder):
    panel = Panel("", "256-clock count", (-170, 170), (0, 256), 56, 300)
    errors = []
    sources = []
    ideal_drawn = False
    for corner in CORNERS:
        path = find(runs, "channel", corner, "trim.csv")
        record = read_trim_counts(path)
        settings = read_header(path.parent / "header.spice")
        reference = 1e9 * settings["iref"]
        currents = [1e9 * input_current(strain, settings) for strain in WINDOWS.values()]
        counts = [record["counts"][name] for name in WINDOWS]
        if not ideal_drawn:
            span = [-170, 170]
            panel.line(span, [128 * (1 + value / reference) for value in span], "#888", "ideal, 128 (1 + I/Iref)", "6,4")
            ideal_drawn = True
        panel.points(currents, counts, COLORS[corner], f"{corner}, trim code {record['code']}: {' '.join(str(c) for c in counts)}")
        errors.append(("points", corner, currents, [count - 128 * (1 + value / reference) for count, value in zip(counts, currents)]))
        sources.append(run_name(path))

        model = find(runs, "model", corner, "model_sweep.csv", required=False)
        if model is None:
            print(f"no model_sweep.csv for {corner}: the model's counts are left out")
            continue
        inputs, counts_1024 = read_model_sweep(model)
        scaled = [count / 4 for count in counts_1024]
        panel.line(inputs, scaled, COLORS[corner], f"model {corner}, 1024-clock count / 4", width=1.2)
        errors.append(("line", corner, inputs, [count - 128 * (1 + value / reference) for count, value in zip(scaled, inputs)]))
        sources.append(run_name(model))

    values = [value for _, _, _, ys in errors for value in ys]
    bottom = Panel("input current, change of the active element's current (nA)", "count - ideal", (-170, 170),
                   (min(-2.0, min(values) - 0.5), max(2.0, max(values) + 0.5)), 380, 150)
    bottom.line([-170, 170], [0, 0], "#888", None, "6,4", width=1)
    for kind, corner, xs, ys in errors:
        if kind == "points":
            bottom.points(xs, ys, COLORS[corner])
        else:
            bottom.line(xs, ys, COLORS[corner], width=1.2)
    write_picture([panel, bottom], "Channel count against input at -1%, 0 and +1% strain",
                  "transistors, buffer extracted; runs " + ", ".join(sources), Path(folder, "datasheet_counts.png"), 580)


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
    values = [value for _, residual in curves.values() for value in residual]
    panel = Panel("difference current I_ref - I_active (nA)", "residual from best-fit line (pA)", (-160, 160), padded(values, 0.15), 56, 380)
    for corner, (xs, residual) in curves.items():
        panel.line(xs, residual, COLORS[corner], corner)
    write_picture([panel], "Buffer residual after trim, ±150 nA (0.3% FS = 900 pA)",
                  "extracted buffer; runs " + ", ".join(sources), Path(folder, "datasheet_buffer_residual.png"), 490)


def plot_nulls(runs, folder):
    path, samples = mismatch_samples(runs)
    panel = Panel("sample", "untrimmed null, % of trim range", (-1, max(sample_of(where) for where, _ in samples) + 1),
                  (0, 100), 56, 380)
    panel.line([-1, 1000], [80, 80], "#c0392b", "limit 80%", "6,4")
    temperatures = sorted({temperature_of(where) for where, _ in samples})
    for index, temperature in enumerate(temperatures):
        chosen = [(sample_of(where), value) for where, value in samples if temperature_of(where) == temperature]
        color = ["#1f5fa8", "#e67e22", "#2a8a3a"][index % 3]
        panel.points([item[0] for item in chosen], [item[1] for item in chosen], color, f"{temperature:g} C, 1.4 V", hollow=index > 0)
    _, worst = largest([value for _, value in samples])
    write_picture([panel], f"Untrimmed null over {len({sample_of(w) for w, _ in samples})} seeds (worst {worst:.1f}%)",
                  f"trim_dc mismatch run at tt, baseline +1%, schematic with extracted buffer; run {path.parent.parent}", Path(folder, "datasheet_nulls.png"), 490)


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
    # room below the lowest sample for the legend
    low, high = padded(values + [-20, 20], 0.1)
    panel = Panel("sample", "zero drift after one trim (nA)", (-1, max(numbers) + 1), (low - 0.25 * (high - low), high), 56, 380,
                  legend_low=True)
    panel.line([-1, 1000], [DRIFT_LIMIT_NA, DRIFT_LIMIT_NA], "#c0392b", f"stretch limit ±{DRIFT_LIMIT_NA:g} nA", "6,4")
    panel.line([-1, 1000], [-DRIFT_LIMIT_NA, -DRIFT_LIMIT_NA], "#c0392b", None, "6,4")
    panel.points(numbers, values, "#1f5fa8", "worse of 0 C, 1.4 V and 70 C, 1.6 V")
    write_picture([panel], f"Zero drift over {len(samples)} seeds, trimmed at 27 C and 1.5 V ({outside} outside, {'unmet' if outside else 'met'})",
                  f"zero_drift mismatch run at tt, schematic with extracted buffer; run {path.parent.parent}",
                  Path(folder, "datasheet_drift.png"), 490)


def plot_dac(runs, folder):
    path = find(runs, "dac_steps", "tt", "dac_codes.txt")
    _, steps = measure.dac_step_sizes(read_dac_codes(path))
    codes = list(range(1, DAC_CODES))
    panel = Panel("code (step from code - 1)", "step (LSB)", (0, 128), (min(0.8, min(steps) - 0.05), max(1.3, max(steps) + 0.05)), 56, 380)
    panel.line([0, 128], [1.2, 1.2], "#c0392b", "limit 1.2 LSB", "6,4")
    panel.line([0, 128], [1.0, 1.0], "#888", None, "2,3", width=1)
    panel.line(codes, steps, "#9bb7d9", width=1)
    panel.points(codes, steps, "#1f5fa8", "step, mean step = 1 LSB", size=2.5)
    worst, step = largest(steps)
    write_picture([panel], f"Trim DAC steps by code (largest {step:.3f} LSB at code {codes[worst]})",
                  f"schematic, nominal devices; run {run_name(path)}", Path(folder, "datasheet_dac_steps.png"), 490)


def plot_waves(runs, folder):
    path = find(runs, "channel", "tt", "plus.wave")
    settings = read_header(path.parent / "header.spice")
    times, waves = read_waves(path)
    times, (clock, bit, phi1, vint, threshold) = last_clocks(times, waves, 1 / settings["fclk"])
    span = (0, times[-1])
    top = Panel("", "vint, vth (V)", span, padded(vint + threshold, 0.1), 56, 250, legend_outside=True)
    top.line(times, vint, "#1f5fa8", "vint")
    top.line(times, threshold, "#888", "vth", "6,4")
    bottom = Panel("time (us)", "levels, stacked (V)", span, (-0.2, 3 * settings["vdd"] + 0.4), 340, 230, legend_outside=True)
    bottom.line(times, [value + 2 * settings["vdd"] + 0.2 for value in clock], "#555", "clk")
    bottom.line(times, [value + settings["vdd"] + 0.1 for value in phi1], "#2a8a3a", "phi1")
    bottom.line(times, bit, "#c0392b", "bit")
    write_picture([top, bottom], "Last ten clocks of the +1% window at tt",
                  f"transistors, buffer extracted; run {run_name(path)}", Path(folder, "datasheet_waves.png"), 620)


def plot_noise(runs, folder):
    curves, sources = {}, []
    for corner in CORNERS:
        path = find(runs, "noise", corner, "noise_density.txt")
        frequencies, density = read_noise_density(path)
        curves[corner] = ([math.log10(value) for value in frequencies], [math.log10(value) for value in density])
        sources.append(run_name(path))
    xs = [value for x, _ in curves.values() for value in x]
    ys = [value for _, y in curves.values() for value in y]
    panel = Panel("frequency (Hz)", "input-referred current noise (pA/sqrt(Hz))", (min(xs), max(xs)),
                  (math.floor(min(ys)), math.ceil(max(ys))), 56, 380, logarithmic=True)
    for corner, (x, y) in curves.items():
        panel.line(x, y, COLORS[corner], corner)
    bandwidth = math.log10(1e5 / 512)
    panel.line([bandwidth, bandwidth], list(panel.y_range), "#888", "fclk/512, a 256-clock count", "6,4", width=1)
    write_picture([panel], "Noise at the summing node, worse bit state (.noise estimate)",
                  "schematic with extracted buffer; runs " + ", ".join(sources), Path(folder, "datasheet_noise.png"), 490)


PLOTS = [plot_counts, plot_buffer, plot_nulls, plot_drift, plot_dac, plot_waves, plot_noise]


def main(arguments):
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
