"""buffer_dc: difference-current gain and nonlinearity after trim, against the measured element currents."""

import measure
import spice
import trim

SPAN_NA = 150.0


def sweep(code):
    """Sum current against I_reference - I_active over a strain sweep, at a trim code with bit = 1 held."""
    control = [line for line in trim.state_lines("unused", code, 1, 0.0) if not line.startswith(("op", "let", "echo"))]
    control += [
        "dc vstrain -0.012 0.012 0.0004",
        "let difference = i(vmeas_reference) - i(vmeas_active)",
        "let sum_current = i(vmeas_sum)",
        "wrdata sweep.txt difference sum_current",
        "let sweep_points = length(difference)",
        'echo "sweep_points = $&sweep_points"',
    ]
    deck = f"* buffer_dc sweep\n{trim.circuit()}\n.control\nset num_threads=1\nset wr_singlescale\n"
    deck += "\n".join(control) + "\n.endc\n.end\n"
    spice.run(deck, "buffer_sweep", ["sweep_points"])
    rows = measure.read_table(spice.run_folder() / "sweep.txt", 3)
    points = [(1e9 * row[1], 1e9 * row[2]) for row in rows if abs(1e9 * row[1]) <= SPAN_NA]
    if len(points) < 20:
        raise measure.MeasurementError(f"only {len(points)} sweep points inside +-{SPAN_NA} nA")
    return [point[0] for point in points], [point[1] for point in points]


def main():
    code, residual, _ = trim.procedure()
    difference, current = sweep(code)
    gain, _ = measure.line_fit(difference, current)
    print(f"gain = {gain:.5f}")
    print(f"nl_pct = {measure.nonlinearity_pct(difference, current):.4f}")
    print(f"trim_code = {code}")
    print(f"residual_lsb = {residual:.4f}")


if __name__ == "__main__":
    spice.bench_main("buffer_dc", main, (measure.MeasurementError,))
