# ----------------------------------------------------------------------
# test_tank_balance.py  tank side capacitance of the extracted core
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tank_balance.py")
CASES = os.path.join(ROOT, "tests", "cases", "tank_balance")


def run(case, p_nets="tankp,bankp", n_nets="tankn,bankn", limit="1"):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), p_nets, n_nets, limit],
                          capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        found[key] = float(value)
    return found


# known answer

def test_known_sides():
    result = run("known.spice")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["tankp_fF"] == pytest.approx(151.0, abs=1e-3)
    assert found["tankn_fF"] == pytest.approx(150.5, abs=1e-3)
    assert found["difference_pct"] == pytest.approx(100 * 0.5 / 150.75, abs=1e-3)
    assert found["behind_tankp_fF"] == pytest.approx(23.0, abs=1e-3)
    assert found["behind_tankn_fF"] == pytest.approx(23.1, abs=1e-3)
    assert found["behind_difference_pct"] == pytest.approx(-100 * 0.1 / 23.05, abs=1e-3)


def test_capacitance_inside_a_side_is_left_out():
    # with bankp outside the side, its 50 fF to tankp counts
    found = figures(run("known.spice", p_nets="tankp", n_nets="tankn"))
    assert found["tankp_fF"] == pytest.approx(161.0, abs=1e-3)
    assert found["tankn_fF"] == pytest.approx(160.0, abs=1e-3)


# unequal sides in both orders

@pytest.mark.parametrize("case, sign", [("tankp_heavy.spice", 1), ("tankn_heavy.spice", -1)])
def test_unequal_sides_fail(case, sign):
    result = run(case)
    assert result.returncode == 1
    assert figures(result)["difference_pct"] == pytest.approx(sign * 100 * 3.5 / 152.25, abs=1e-3)
    assert "difference_pct over 1 %" in result.stderr


def test_unequal_sides_pass_a_wider_limit():
    assert run("tankp_heavy.spice", limit="2.5").returncode == 0
    assert run("tankn_heavy.spice", limit="2.5").returncode == 0


def test_unequal_nodes_behind_fail():
    result = run("behind_unequal.spice")
    assert result.returncode == 1
    assert figures(result)["behind_difference_pct"] == pytest.approx(-100 * 2.1 / 24.05, abs=1e-3)
    assert "behind_difference_pct" in result.stderr


# missing or garbled input

@pytest.mark.parametrize("args", [
    ("missing.spice",),
    ("garbled.spice",),
    ("no_mim.spice",),
    ("known.spice", "tankp,bankq"),
    ("known.spice", "tankp,bankp", ""),
    ("known.spice", "tankp,bankp", "tankn,bankn", "one"),
])
def test_bad_input_fails(args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("tank_balance:")
