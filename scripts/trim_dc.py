"""trim_dc: untrimmed nulling code with the active element's baseline at +1%, the offset and the DAC steps."""

import measure
import spice
import trim

BASELINE = 0.01


def main():
    # The active element's baseline enters its resistance as (1 + baseline)(1 + strain), so a +1% baseline
    # is applied through the strain source.
    extra = [("mid_high", 64, 1, 0.0), ("mid_low", 64, 0, 0.0)]
    scan, currents, figures = trim.code_scan(BASELINE, "trim_dc", extra)
    null = measure.interpolated_null(range(len(scan)), scan)
    lsb, step_max, step_min = measure.dac_steps(scan)
    offset = measure.two_state_average(currents["mid_high"], currents["mid_low"])
    print(f"use_pct = {100 * abs(null - 63.5) / 63.5:.4f}")
    print(f"null_code = {null:.3f}")
    print(f"offset_na = {offset:.3f}")
    print(f"hold_offset_mv = {1e3 * figures['mid_high_offset']:.4f}")
    print(f"lsb_na = {lsb:.4f}")
    print(f"dac_step_max_lsb = {step_max:.4f}")
    print(f"dac_step_min_lsb = {step_min:.4f}")


if __name__ == "__main__":
    spice.bench_main("trim_dc", main, (measure.MeasurementError,))
