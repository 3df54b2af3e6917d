"""Measurements of the Sugrel benches: line fit, trim search, DAC steps, count reading and window check."""

import math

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


def dac_steps(currents):
    """Mean step and the largest and smallest step in units of it, for currents listed by code."""
    currents = _finite(currents, "currents")
    if len(currents) < 3:
        raise MeasurementError("steps need at least three codes")
    steps = [b - a for a, b in zip(currents, currents[1:])]
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean <= 0:
        raise MeasurementError("the currents do not rise with the code")
    return mean, max(steps) / mean, min(steps) / mean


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


# IDEAL COUNT
def element_current(hold_drop, resistance, strain, temperature, tc, baseline=0.0):
    return hold_drop / (resistance * (1 + baseline) * (1 + strain) * (1 + tc * (temperature - 27)))


def ideal_count(strain, temperature, hold_drop, resistance, tc, reference_current, clocks=256):
    """Count of a perfect channel: clocks x (1 + I_in / I_ref) / 2, I_in = I_reference - I_active."""
    difference = element_current(hold_drop, resistance, 0.0, temperature, tc) - element_current(
        hold_drop, resistance, strain, temperature, tc
    )
    return clocks * (1 + difference / reference_current) / 2


def count_error_pct(count, ideal, span=COUNT_SPAN):
    return 100.0 * (count - ideal) / span
