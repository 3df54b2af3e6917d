"""Measurements of the Sugrel benches: line fit, trim search, DAC steps, counts, waveforms and window check."""

import bisect
import math
from pathlib import Path

FULL_SCALE_NA = 300.0
COUNT_SPAN = 192.0


class MeasurementError(ValueError):
    pass


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError(f"no {what}")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"{what} holds {value}")
    return values


# LINE FIT
def line_fit(x, y):
    """Least-squares line through (x, y): returns slope and intercept."""
    x = _finite(x, "x values")
    y = _finite(y, "y values")
    if len(x) != len(y):
        raise MeasurementError(f"{len(x)} x values against {len(y)} y values")
    if len(x) < 3:
        raise MeasurementError("a fit needs at least three points")
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasurementError("x does not vary")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(x, y, full_scale=FULL_SCALE_NA):
    """Largest deviation from the best-fit line, in percent of full scale."""
    slope, intercept = line_fit(x, y)
    worst = max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))
    return 100.0 * worst / full_scale


# TRIM SEARCH
def two_state_average(bit_high, bit_low):
    """Summing-node current at the d = 0.5 balance, from the two held bit states."""
    bit_high, bit_low = _finite([bit_high, bit_low], "bit-state currents")
    return 0.5 * (bit_high + bit_low)


def interpolated_null(codes, currents):
    """Code, interpolated between the two codes around it, at which the current crosses zero."""
    codes = _finite(codes, "codes")
    currents = _finite(currents, "currents")
    if len(codes) != len(currents):
        raise MeasurementError("codes and currents differ in length")
    pairs = sorted(zip(codes, currents))
    for (code_a, value_a), (code_b, value_b) in zip(pairs, pairs[1:]):
        if value_a == 0:
            return code_a
        if (value_a < 0) != (value_b < 0) or value_b == 0:
            return code_a + (code_b - code_a) * (-value_a) / (value_b - value_a)
    raise MeasurementError("the current does not cross zero within the codes given")


def code_currents(zero_code_current, bit_currents):
    """Currents at every code from the all-off current and each bit's own increment (out held, so they add)."""
    zero_code_current = _finite([zero_code_current], "all-off current")[0]
    bit_currents = _finite(bit_currents, "bit currents")
    width = len(bit_currents)
    return [
        zero_code_current + sum(bit_currents[bit] for bit in range(width) if code >> bit & 1)
        for code in range(1 << width)
    ]


def dac_step_sizes(currents):
    """Mean step and every step between adjacent codes in units of it, for currents listed by code."""
    currents = _finite(currents, "currents")
    if len(currents) < 3:
        raise MeasurementError("steps need at least three codes")
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean <= 0:
        raise MeasurementError("the currents do not rise with the code")
    return mean, [(b - a) / mean for a, b in zip(currents, currents[1:])]


def dac_steps(currents):
    """Mean step and the largest and smallest step in units of it, for currents listed by code."""
    mean, steps = dac_step_sizes(currents)
    return mean, max(steps), min(steps)


# COUNT AND WINDOW
def read_code(levels, supply, margin=0.2):
    """Code from the counter's output levels, most significant bit first; a level between the rails fails."""
    levels = _finite(levels, "output levels")
    code = 0
    for level in levels:
        if level > (1 - margin) * supply:
            bit = 1
        elif level < margin * supply:
            bit = 0
        else:
            raise MeasurementError(f"output level {level} V is neither 0 nor 1 at {supply} V")
        code = 2 * code + bit
    return code


def window_excursion(samples, low, high):
    """How far samples go outside [low, high] (0 when inside): positive volts of the worse side."""
    samples = _finite(samples, "samples")
    if low >= high:
        raise MeasurementError(f"empty range {low} .. {high}")
    return max(0.0, max(samples) - high, low - min(samples))


# WAVEFORMS
def read_table(path, columns):
    """Rows of a whitespace table of numbers, such as a wrdata file; a missing, short, garbled or empty table fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} is garbled: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def read_waveforms(path, count):
    """Times and count signals from an ngspice wrdata file, which gives each signal its own time column."""
    rows = read_table(path, 2 * count)
    for number, values in enumerate(rows, 1):
        if any(values[2 * index] != values[0] for index in range(count)):
            raise MeasurementError(f"{path} row {number} has unequal time columns")
        if number > 1 and values[0] < rows[number - 2][0]:
            raise MeasurementError(f"{path} row {number} goes back in time")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def crossings(times, values, level, direction):
    """Interpolated times at which values cross level: direction 1 rising, -1 falling, 0 either."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            start, stop = times[index - 1], times[index]
            found.append(start + (stop - start) * before / (before - after))
    return found


def value_at(times, values, moment):
    """values at moment, interpolated linearly; a moment outside the record fails."""
    if not times[0] <= moment <= times[-1]:
        raise MeasurementError(f"{moment} s is outside the record ({times[0]} to {times[-1]} s)")
    high = bisect.bisect_left(times, moment)
    if times[high] == moment or high == 0:
        return values[high]
    low = high - 1
    fraction = (moment - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def integral(times, values, start, stop):
    """Integral of values from start to stop, trapezoidal between the points and interpolated at both ends."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"{start} to {stop} s is not a span inside the record ({times[0]} to {times[-1]} s)")
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(times, values, stop)))
    return sum(0.5 * (b[1] + a[1]) * (b[0] - a[0]) for a, b in zip(points, points[1:]))


def window_edges(edges, opening, clocks, period):
    """The clocks edges from the one at opening on; fewer or extra edges in that span fail."""
    chosen = [edge for edge in edges if opening - period / 4 <= edge <= opening + (clocks - 1) * period + period / 4]
    if len(chosen) != clocks:
        raise MeasurementError(f"{len(chosen)} clock edges in a window of {clocks} clocks")
    return chosen


def sampled_ones(times, bit, edges, supply, margin=0.2):
    """Ones of bit at the edges given; a level between the rails at an edge fails."""
    ones = 0
    for edge in edges:
        level = value_at(times, bit, edge)
        if level > (1 - margin) * supply:
            ones += 1
        elif level >= margin * supply:
            raise MeasurementError(f"bit is {level:.3f} V at the sampling edge at {edge} s")
    return ones


def largest_offset(changes, references):
    """Largest distance from each change to its nearest reference time (0 without changes)."""
    if not references:
        raise MeasurementError("no reference edges")
    ordered = sorted(references)
    worst = 0.0
    for change in changes:
        index = bisect.bisect_left(ordered, change)
        nearest = min(abs(change - ordered[near]) for near in (index - 1, index) if 0 <= near < len(ordered))
        worst = max(worst, nearest)
    return worst


def last_excursion(times, values, low, high, until):
    """Last time up to until at which values lie outside [low, high] (times[0] if they start inside and stay)."""
    if low >= high:
        raise MeasurementError(f"empty range {low} .. {high}")
    last = times[0]
    for time, value in zip(times, values):
        if time > until:
            break
        if not low <= value <= high:
            last = time
    return last


# IDEAL COUNT
def element_current(hold_drop, resistance, strain, temperature, tc, baseline=0.0):
    return hold_drop / (resistance * (1 + baseline) * (1 + strain) * (1 + tc * (temperature - 27)))


def ideal_count(strain, temperature, hold_drop, resistance, tc, reference_current, baseline=0.0, clocks=256):
    """Count of a perfect channel trimmed at zero strain: clocks x (1 + I_in / I_ref) / 2.

    I_in is the change of the active element's current from zero strain, with its baseline. The trim nulls the
    zero-strain difference, so the reference element drops out.
    """
    difference = element_current(hold_drop, resistance, 0.0, temperature, tc, baseline) - element_current(
        hold_drop, resistance, strain, temperature, tc, baseline
    )
    return clocks * (1 + difference / reference_current) / 2


def count_error_pct(count, ideal, span=COUNT_SPAN):
    return 100.0 * (count - ideal) / span
