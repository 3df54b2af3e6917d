"""Gathers each corner's trim record from the channel runs into one table."""

import csv
import sys
from pathlib import Path


def collect(folder, corners):
    rows, header = [], None
    for corner in corners:
        path = Path(folder) / corner / "spec" / "channel" / corner / "trim.csv"
        if not path.exists():
            raise SystemExit(f"no trim record for {corner}: {path}")
        with open(path, newline="") as source:
            records = list(csv.reader(source))
        if len(records) != 2 or records[1][0] != corner:
            raise SystemExit(f"{path} does not hold one record of {corner}")
        header = header or records[0]
        if records[0] != header:
            raise SystemExit(f"{path} has other columns than the first corner")
        rows.append(records[1])
    return header, rows


def main():
    folder, output, corners = sys.argv[1], sys.argv[2], sys.argv[3:]
    header, rows = collect(folder, corners)
    with open(output, "w", newline="") as target:
        target.write("# written by scripts/collect_trim.py (make trim) from channel runs on the extracted fvf_buffer and trim_dac and the other cells' schematics\n")
        writer = csv.writer(target)
        writer.writerow(header)
        writer.writerows(rows)


if __name__ == "__main__":
    main()
