#!/usr/bin/env python3
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/sugrel_crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.csv"
RUNS = ROOT / "build" / "crossings"
PARALLEL = 3

# CROSSINGS
CROSSINGS = {
    "slow_cold": "ss, 1.4 V, 0 C, high R and C",
    "fast_hot_low_supply": "ff, 1.4 V, 70 C, low R and C",
    "slow_low_rc": "ss, 1.4 V, 0 C, low R and C",
    "fast_high_rc": "ff, 1.6 V, 70 C, high R and C",
}

# SHORTEST BENCH OF EACH BLOCK
BENCHES = [
    ("fvf_buffer", "fvf_loop"),
    ("fvf_buffer", "buffer_dc"),
    ("bias, trim_dac", "dac_steps"),
    ("ota", "ota_loop"),
    ("ref_switch", "ref_switch"),
    ("comparator, dff, clockgen", "clocked_check"),
    ("bias, fvf_buffer, trim_dac", "startup"),
]

FIELDS = ["crossing", "conditions", "block", "bench", "row", "verdict", "value", "unit", "limit", "reason"]
NOTE = [
    "# Written by scripts/crossings.py (make crossings) from signoff sim runs, on the extracted fvf_buffer and trim_dac and the other cells' schematics.",
    "# The corners are stated in crossings/sugrel_crossings.toml. The channel transient (three windows,",
    "# about 10 minutes a corner) is left out.",
]

MEASURED = re.compile(r"^row (\w+), (met|missed) on the (\w+): (\S+)(?: ([^(]+?))? \((.+)\) at (\S+)$")
NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.+)$")


class CrossingError(ValueError):
    pass


def parse(text, corner):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        measured = MEASURED.match(line)
        if measured:
            name, verdict, netlist, value, unit, limit, where = measured.groups()
            if not where.startswith(corner):
                raise CrossingError(f"row {name} was run at {where}, not at {corner}")
            try:
                float(value)
            except ValueError:
                raise CrossingError(f"row {name} has no number: {line}") from None
            rows.append({"row": name, "verdict": verdict, "value": value, "unit": unit or "",
                         "limit": limit, "reason": "" if verdict == "met" else f"missed on the {netlist}"})
            continue
        missing = NOT_MEASURED.match(line)
        if missing:
            rows.append({"row": missing.group(1), "verdict": "not measured", "value": "", "unit": "",
                         "limit": "", "reason": missing.group(2)})
            continue
        raise CrossingError(f"unparsed line: {line}")
    if not rows:
        raise CrossingError("no row line in the output")
    return rows


def failure(reason):
    return [{"row": "", "verdict": "failed", "value": "", "unit": "", "limit": "", "reason": reason}]


def run(corner, block, bench):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(RUNS / corner / bench)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        rows = failure(f"signoff did not start: {error}")
    else:
        text = result.stdout + result.stderr
        if result.returncode != 0:
            last = text.strip().splitlines()[-1] if text.strip() else "no output"
            rows = failure(f"signoff exited with {result.returncode}: {last}")
        else:
            try:
                rows = parse(text, corner)
            except CrossingError as error:
                rows = failure(str(error))
    for row in rows:
        row.update({"crossing": corner, "conditions": CROSSINGS[corner], "block": block, "bench": bench})
    return rows


def write(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(NOTE) + "\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    jobs = [(corner, block, bench) for corner in CROSSINGS for block, bench in BENCHES]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    rows = [row for result in results for row in result]
    write(rows, OUTPUT)
    misses = [row for row in rows if row["verdict"] != "met"]
    for row in misses:
        print(f"{row['crossing']} {row['bench']} {row['row'] or '-'}: {row['verdict']} {row['value']} "
              f"{row['unit']} {row['reason']}".rstrip())
    print(f"{len(rows) - len(misses)} of {len(rows)} crossing rows met; table in {OUTPUT.relative_to(ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
