# ----------------------------------------------------------------------
# test_bias_mirror.py  worst bias output error on known currents
# ----------------------------------------------------------------------

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def worst_error(folder, currents):
    """Run mirror_error.inc on the given output currents (amperes)."""
    lines = ["* mirror error case", "r1 a 0 1", ".control", "set num_threads=1"]
    lines += ["let design_ldo = 10e-6", "let design_core = 210e-6", "let design_cml = 20e-6"]
    lines += [f"let {name} = {value}" for name, value in currents.items()]
    lines += [f".include {BENCHES}/mirror_error.inc",
              'echo "current_error_pct = $&current_error_pct"', ".endc", ".end"]
    deck = os.path.join(str(folder), "case.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=str(folder), timeout=60)
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "current_error_pct":
            return float(match.group(2))
    return None


def test_exact_currents_give_no_error(tmp_path):
    error = worst_error(tmp_path, {"current_ldo": 10e-6, "current_core": 210e-6,
                                   "current_cml": 20e-6})
    assert error == pytest.approx(0.0, abs=1e-9)


def test_low_and_high_currents_count_alike(tmp_path):
    low = worst_error(tmp_path, {"current_ldo": 9e-6, "current_core": 210e-6,
                                 "current_cml": 20e-6})
    high = worst_error(tmp_path, {"current_ldo": 11e-6, "current_core": 210e-6,
                                  "current_cml": 20e-6})
    assert low == pytest.approx(10.0, rel=1e-6)
    assert high == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("core, cml, expected", [(199.5e-6, 21.6e-6, 8.0),
                                                 (226.8e-6, 20.5e-6, 8.0)])
def test_worst_output_in_both_orders(tmp_path, core, cml, expected):
    error = worst_error(tmp_path, {"current_ldo": 10.1e-6, "current_core": core,
                                   "current_cml": cml})
    assert error == pytest.approx(expected, rel=1e-6)


def test_reversed_current_is_a_large_error(tmp_path):
    error = worst_error(tmp_path, {"current_ldo": -10e-6, "current_core": 210e-6,
                                   "current_cml": 20e-6})
    assert error == pytest.approx(200.0, rel=1e-6)


def test_missing_current_prints_no_figure(tmp_path):
    error = worst_error(tmp_path, {"current_ldo": 10e-6, "current_core": 210e-6})
    assert error is None
