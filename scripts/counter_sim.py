"""Compiles one of the counter's SystemVerilog benches with Icarus, runs it and relays its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench name: the figure that must close its log, and the sources beside the bench
BENCHES = {
    "counter_bench": ("failures", ["rtl/sugrel_counter.sv", "model/sugrel_model.sv"]),
    "counter_reset": ("unknown_outputs", ["rtl/sugrel_counter.sv"]),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
STOPS = ("FATAL", "ERROR", "VVP ERROR", "$fatal", "Assertion failed")


class BenchError(Exception):
    pass


def final_figure(text, name):
    """The value of the log's last figure, which must be NAME and a count: anything else means the run stopped early."""
    for line in text.splitlines():
        if any(line.startswith(stop) or f" {stop}" in line for stop in STOPS):
            raise BenchError(f"the simulation stopped: {line.strip()}")
    figures = [FIGURE.match(line.strip()) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures:
        raise BenchError(f"no figure in the log, so {name} was never printed")
    last, value = figures[-1].groups()
    if last != name:
        raise BenchError(f"the log ends on {last}, not on {name}")
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name} = {value} is not a count")
    return int(value)


def run(bench, folder, replace):
    figure, sources = BENCHES[bench]
    paths = [ROOT / "benches" / f"{bench}.sv"] + [ROOT / source for source in sources]
    paths = [Path(replace.get(path.name, path)) for path in paths]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"no source {path}")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in paths],
                              capture_output=True, text=True)
    (folder / f"{bench}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = simulated.stdout + simulated.stderr
    (folder / f"{bench}.log").write_text(log)
    sys.stdout.write(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}")
    return final_figure(log, figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/BENCH)")
    parser.add_argument("--replace", action="append", default=[], metavar="PATH",
                        help="a source that stands in for the project's file of the same name")
    options = parser.parse_args(argv[1:])

    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / options.bench).resolve()
    replace = {Path(path).name: Path(path).resolve() for path in options.replace}
    try:
        run(options.bench, folder, replace)
    except BenchError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
