"""Runs ngspice decks for the command benches and reads back their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERRORS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\bfailed\b"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
)

# d_cosim's Icarus shim reports a time reversal whenever ngspice rejects a step that Icarus had already run.
# The counter's inputs change only at clock edges, half a period away from the edge that samples them, so a
# reversal shorter than REVERSAL_LIMIT cannot move a count. A longer one still fails.
REVERSAL = re.compile(r"^\s*Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")
REVERSAL_LIMIT = 100e-9


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def corner_parameter(name):
    return float(environment("SIGNOFF_" + name.upper()))


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def models_and_cells():
    return f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"


def read_figures(text, expected):
    """Returns the 'name = number' lines of a log for the names expected; any missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"garbled figure line: {line.strip()}") from error
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError("missing from the log: " + ", ".join(missing))
    return found


# A failed stepping method is only a warning when a later method completes the operating point. With no
# completion after it, the operating point failed, and ngspice would go on from a transient start.
STEPPING_METHODS = "(True gmin|Dynamic gmin|gmin|Source)"
STEPPING_FAILED = re.compile(rf"^\s*Warning: {STEPPING_METHODS} stepping failed\s*$", re.IGNORECASE)
STEPPING_DONE = re.compile(rf"^\s*Note: {STEPPING_METHODS} stepping completed\s*$", re.IGNORECASE)


def check_log(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if STEPPING_FAILED.match(line) and any(STEPPING_DONE.match(later) for later in lines[index + 1:]):
            continue
        reversal = REVERSAL.match(line)
        if reversal and 0 <= float(reversal.group(1)) - float(reversal.group(2)) < REVERSAL_LIMIT:
            continue
        for pattern in ERRORS:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported: {line.strip()}")


def run(deck, name, expected, folder=None):
    """Writes deck as NAME.sp in the run folder, runs ngspice in batch and returns the figures expected.

    No time limit of its own: the bench's time-out in its signoff configuration (``minutes``) stops a run
    that hangs. A limit of one hour here stopped the 1024-clock windows of ``make linearity`` when two such
    runs shared the machine."""
    folder = Path(folder) if folder else run_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    # Line-buffered, because a block-buffered stdout let a note on stderr land inside a figure's line.
    with open(log, "w") as output:
        result = subprocess.run(
            ["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; see {log}")
    check_log(text)
    return read_figures(text, expected)


def bench_main(name, main, errors=()):
    """Runs a command bench's main; a failed simulation or measurement prints its reason and exits 1."""
    try:
        main()
    except (SimulationError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
