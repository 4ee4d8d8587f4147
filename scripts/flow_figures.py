#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_figures.py  slack, derate, violations and size from the flow
# ----------------------------------------------------------------------
"""Figures of rostank_band_select after the stock flow.

The timing report holds OpenSTA path reports under lines "section TITLE":
setup and hold at each corner, and one register path late and early at
each corner, derated and plain. The derate is the ratio of that path's
arrival with and without it.
"""

import argparse
import collections
import re
import sys

CORNERS = ("slow", "fast")
PATH_TYPE = {"setup": "max", "late": "max", "hold": "min", "early": "min"}

Path = collections.namedtuple("Path", "start end corner kind arrival slack")

ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# ----------------------------------------------------------------------
# Path reports
# ----------------------------------------------------------------------

def read_sections(text):
    sections = {}
    title = None
    for line in text.splitlines():
        if line.startswith("section "):
            title = line[len("section "):].strip()
            if title in sections:
                raise ReportError(f"section {title!r} given twice")
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
        elif line.strip():
            raise ReportError(f"text before the first section: {line.strip()!r}")
    return {title: "\n".join(lines) for title, lines in sections.items()}


def read_paths(text):
    """Each path of one section, in the order of the report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    paths = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            continue
        start = block.split()[1]
        fields = dict(re.findall(r"^(Endpoint|Path Type|Corner): (\S+)", block, flags=re.MULTILINE))
        lines = block.splitlines()
        arrivals = [float(match.group(1)) for match in map(ARRIVAL.match, lines) if match]
        slacks = [float(match.group(1)) for match in map(SLACK.match, lines) if match]
        if len(fields) != 3 or not arrivals or len(slacks) != 1:
            raise ReportError(f"unreadable path from {start}")
        paths.append(Path(start, fields["Endpoint"], fields["Corner"], fields["Path Type"],
                          arrivals[0], slacks[0]))
    return paths


def section_paths(sections, title):
    """Paths of one section, each checked against the section's corner and type."""
    if title not in sections:
        raise ReportError(f"section {title!r} is missing")
    paths = read_paths(sections[title])
    if not paths:
        raise ReportError(f"section {title!r} holds no path")
    check, corner = title.split()[:2]
    for path in paths:
        if path.corner != corner or path.kind != PATH_TYPE[check]:
            raise ReportError(f"section {title!r} holds a {path.kind} path at corner {path.corner}")
    return paths


def worst_slack(sections, check):
    return min(path.slack for corner in CORNERS
               for path in section_paths(sections, f"{check} {corner}"))


def derate_pct(sections):
    """Smallest derate, late or early, at either corner, in percent."""
    derates = []
    for corner in CORNERS:
        for side in ("late", "early"):
            derated = section_paths(sections, f"{side} {corner} derated")[0]
            plain = section_paths(sections, f"{side} {corner} plain")[0]
            if (derated.start, derated.end) != (plain.start, plain.end):
                raise ReportError(f"{side} {corner}: the derated and plain paths differ")
            if plain.arrival <= 0:
                raise ReportError(f"{side} {corner}: plain arrival {plain.arrival} is not positive")
            ratio = derated.arrival/plain.arrival
            derates.append(100*(ratio - 1) if side == "late" else 100*(1 - ratio))
    return min(derates)


# ----------------------------------------------------------------------
# Violations and size
# ----------------------------------------------------------------------

def last_count(text, pattern, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"no {what} count found")
    return int(counts[-1])


def cell_usage(text):
    """Cells and their area, fill and tap cells left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("no cell type report found")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("the cell type report has no total")
    cells, area = rows["Total"]
    for physical in ("Fill cell", "Tap cell"):
        count, physical_area = rows.get(physical, (0, 0.0))
        cells -= count
        area -= physical_area
    return cells, area


def route_violations(text):
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    return last_count(text, ROUTE_COUNT, "routing violation")


def figures(timing, route_log, antenna_log, cell_log):
    sections = read_sections(read_text(timing))
    route = route_violations(read_text(route_log))
    antenna = last_count(read_text(antenna_log), ANTENNA_NETS, "antenna violation")
    cells, area = cell_usage(read_text(cell_log))
    return {
        "setup_slack_ns": f"{worst_slack(sections, 'setup'):.4f}",
        "hold_slack_ns": f"{worst_slack(sections, 'hold'):.4f}",
        "violations": f"{route + antenna}",
        "derate_pct": f"{derate_pct(sections):.2f}",
        "cells": f"{cells}",
        "area_um2": f"{area:.1f}",
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", required=True, help="sectioned OpenSTA path reports")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--antenna-log", required=True, help="log of check_antennas on the final layout")
    parser.add_argument("--cell-log", required=True, help="log holding the final cell type report")
    options = parser.parse_args(argv)
    try:
        values = figures(options.timing, options.route_log, options.antenna_log, options.cell_log)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
