# ----------------------------------------------------------------------
# test_flow_figures.py  flow figures on known report excerpts
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def case_text(name):
    with open(case(name)) as handle:
        return handle.read()


def run(tmp_path, timing="timing.rpt", route="route.log", antenna="antenna.log", cells="cells.log",
        edits=None):
    """Run the script on the cases; edits maps a case to (old, new) replacements of every match."""
    paths = {}
    for name in (timing, route, antenna, cells):
        text = case_text(name)
        for old, new in (edits or {}).get(name, []):
            assert old in text, f"{old!r} not in {name}"
            text = text.replace(old, new)
        paths[name] = tmp_path / name
        paths[name].write_text(text)
    result = subprocess.run(
        [sys.executable, SCRIPT, "--timing", str(paths[timing]), "--route-log", str(paths[route]),
         "--antenna-log", str(paths[antenna]), "--cell-log", str(paths[cells])],
        capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, values, result.stderr


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

# the worst setup path is the second of the slow corner's, the worst hold
# path the second of the fast corner's
def test_clean_run(tmp_path):
    status, values, _ = run(tmp_path)
    assert status == 0
    assert values == {"setup_slack_ns": "3.5338", "hold_slack_ns": "0.2505", "violations": "0",
                      "derate_pct": "5.00", "cells": "193", "area_um2": "2047.0"}


# corners swapped and each section's paths reversed: the same worst
def test_worst_in_either_order(tmp_path):
    status, values, _ = run(tmp_path, timing="timing_swapped.rpt")
    assert status == 0
    assert values["setup_slack_ns"] == "3.5338"
    assert values["hold_slack_ns"] == "0.2505"


def test_violated_hold_is_the_worst(tmp_path):
    edits = {"timing.rpt": [("0.634822   slack (MET)", "-0.120000   slack (VIOLATED)")]}
    status, values, _ = run(tmp_path, edits=edits)
    assert status == 0
    assert values["hold_slack_ns"] == "-0.1200"


def test_half_derate_at_one_corner(tmp_path):
    edits = {"timing.rpt": [("6.851569   data arrival time", "6.688436   data arrival time")]}
    status, values, _ = run(tmp_path, edits=edits)
    assert status == 0
    assert values["derate_pct"] == "2.50"


# an early derate that lengthens the path counts as negative
def test_early_derate_sign(tmp_path):
    edits = {"timing.rpt": [("0.514823   data arrival time", "0.465792   data arrival time")]}
    status, values, _ = run(tmp_path, edits=edits)
    assert status == 0
    assert values["derate_pct"] == "-5.00"


def test_route_and_antenna_violations_add(tmp_path):
    edits = {"route.log": [("Number of violations = 0.", "Number of violations = 3.")],
             "antenna.log": [("Found 0 net violations.", "Found 2 net violations.")]}
    status, values, _ = run(tmp_path, edits=edits)
    assert status == 0
    assert values["violations"] == "5"


def test_cells_leave_out_fill_and_taps():
    cells, area = flow_figures.cell_usage(case_text("cells.log"))
    assert cells == 766 - 503 - 70
    assert area == pytest.approx(5139.93 - 3005.38 - 87.58)


# ----------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------

GARBLED = {
    "missing section": {"timing.rpt": [("section hold fast", "section hold typical")]},
    "no path": {"timing.rpt": [("section setup fast\n", "section setup fast\nNo paths found.\n\nsection spare\n")]},
    "cut slack": {"timing.rpt": [("11.849204   slack (MET)", "")]},
    "wrong corner": {"timing.rpt": [("Corner: fast", "Corner: slow")]},
    "wrong path type": {"timing.rpt": [("Path Type: min", "Path Type: max")]},
    "text before sections": {"timing.rpt": [("section setup slow", "report_checks\nsection setup slow")]},
    "section twice": {"timing.rpt": [("section early fast plain", "section early fast derated")]},
    "other plain path": {"timing.rpt": [("section late slow plain\nStartpoint: band_offset[10]",
                                         "section late slow plain\nStartpoint: band_offset[11]")]},
    "route cut short": {"route.log": [("[INFO DRT-0198] Complete detail routing.", "")]},
    "no route count": {"route.log": [("[INFO DRT-0199]   Number of violations", "violations")]},
    "no antenna count": {"antenna.log": [("Found 0 net violations.", "Found no nets.")]},
    "no cell total": {"cells.log": [("  Total     ", "  Sum     ")]},
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, name):
    status, values, error = run(tmp_path, edits=GARBLED[name])
    assert status != 0
    assert values == {}
    assert error.startswith("flow_figures: ")


@pytest.mark.parametrize("missing", ["timing", "route-log", "antenna-log", "cell-log"])
def test_missing_file_fails(tmp_path, missing):
    arguments = {"timing": case("timing.rpt"), "route-log": case("route.log"),
                 "antenna-log": case("antenna.log"), "cell-log": case("cells.log")}
    arguments[missing] = str(tmp_path / "absent")
    command = [sys.executable, SCRIPT]
    for name, path in arguments.items():
        command += [f"--{name}", path]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
