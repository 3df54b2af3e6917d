"""startup post: settling of ina, inb and the summing-node current against their operating-point levels."""

import measure
import spice

BAND_VOLTS = 1e-4
BAND_AMPS = 7.85e-9
SIGNALS = [("ina", BAND_VOLTS), ("inb", BAND_VOLTS), ("sum", BAND_AMPS)]


def settling(times, errors, band):
    """Last time an error lies outside its band, wherever it starts: 0 if never, the run's end if it ends outside."""
    return measure.last_excursion(times, errors, -band, band, times[-1])


def figures(times, errors):
    """Settling times (us) of each level, the inputs' and the worst, and how many levels end off the operating point."""
    settle = {name: settling(times, values, band) for (name, band), values in zip(SIGNALS, errors)}
    ends_off = sum(abs(values[-1]) > band for (_, band), values in zip(SIGNALS, errors))
    return [
        ("settle_inputs_us", 1e6 * max(settle["ina"], settle["inb"])),
        ("settle_sum_us", 1e6 * settle["sum"]),
        ("settle_us", 1e6 * max(settle.values())),
        ("off_operating_point", ends_off),
    ]


def main():
    times, errors = measure.read_waveforms(spice.run_folder() / "startup.wave", len(SIGNALS))
    for name, value in figures(times, errors):
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main("startup_settle", main, (measure.MeasurementError,))
