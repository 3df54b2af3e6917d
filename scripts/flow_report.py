"""Figures of the counter's flow: DRC violations and the worst slacks of the slow and fast corners."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
REPORTS = Path("reports/sky130hd/sugrel_counter/base")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
EDGES = ("-early", "-late")
KINDS = ("-cell_delay", "-net_delay")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


# DRC
def route_violations(path):
    """Violations in the detailed router's DRC report, which is empty when the routing is clean."""
    text = read_text(path)
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if text.strip() and count == 0:
        raise FlowReportError(f"{path}: no violation entry in a report that is not empty")
    return count


def klayout_violations(path):
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a KLayout report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: no item list")
    return len(items.findall("item"))


# TIMING
def sections(text, path):
    """The report's sections, keyed by the title after '=='."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise FlowReportError(f"{path}: section {title} appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def worst_slack(lines, path, title):
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"{path}: unreadable slack line in {title}: {line.strip()}")
        try:
            slacks.append(float(match.group(1)))
        except ValueError:
            raise FlowReportError(f"{path}: unreadable slack in {title}: {match.group(1)}") from None
    if not slacks:
        raise FlowReportError(f"{path}: no path in {title}")
    return min(slacks)


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowReportError(f"{path}: not a report of the {corner} corner")
    found = sections(text, path)
    for title in ("check_setup", "setup", "hold"):
        if title not in found:
            raise FlowReportError(f"{path}: no {title} section")
    problems = [line.strip() for line in found["check_setup"] if line.strip()]
    if problems:
        raise FlowReportError(f"{path}: check_setup reports {problems[0]}")
    return {check: worst_slack(found[check], path, check) for check in ("setup", "hold")}


def check_derate(path):
    """The constraints as the timer held them must derate cells and nets by 5% at least, early and late."""
    derates = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowReportError(f"{path}: unreadable derate: {line.strip()}") from None
        if len(flags) != len(words) - 2 or not flags <= set(EDGES + KINDS):
            raise FlowReportError(f"{path}: derate of a kind not read here: {line.strip()}")
        for edge in [flag for flag in EDGES if flag in flags] or EDGES:
            for kind in [flag for flag in KINDS if flag in flags] or KINDS:
                derates[(edge, kind)] = factor
    for edge in EDGES:
        for kind in KINDS:
            factor = derates.get((edge, kind))
            if factor is None:
                raise FlowReportError(f"{path}: no {edge} {kind} derate")
            if (edge == "-early" and factor > DERATE_EARLY) or (edge == "-late" and factor < DERATE_LATE):
                raise FlowReportError(f"{path}: {edge} {kind} derate of {factor} is short of 5%")


# FIGURES
def figures(folder):
    folder = Path(folder)
    route = route_violations(folder / REPORTS / "5_route_drc.rpt")
    klayout = klayout_violations(folder / REPORTS / "6_drc.lyrdb")
    result = {"route_drc": route, "klayout_drc": klayout, "drc_violations": route + klayout}

    slacks = {}
    for corner in CORNERS:
        check_derate(folder / f"sta_{corner}.sdc")
        slacks[corner] = corner_slacks(folder / f"sta_{corner}.rpt", corner)
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(slacks[corner][check] for corner in CORNERS)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
