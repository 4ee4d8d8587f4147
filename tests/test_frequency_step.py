# ----------------------------------------------------------------------
# test_frequency_step.py  pushing measurement on known signals
# ----------------------------------------------------------------------

import math
import os
import random
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "frequency_step.py")
CASES = os.path.join(ROOT, "tests", "cases", "frequency_step")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import frequency_step  # noqa: E402

F_BASE = 4.8e9
STEP_PPM = 62.0
T_STEP = 400e-9
WINDOWS = {"first_start": 280e-9, "first_end": 395e-9,
           "second_start": 480e-9, "second_end": 595e-9, "cycles": 500}


def write_case(folder, ppm, supply_step, windows=WINDOWS, jitter_seed=7):
    """Sine whose frequency moves by ppm when the supply steps at T_STEP.

    Samples fall 0.6 to 1 ps apart, as the bench's adaptive steps do.
    """
    generator = random.Random(jitter_seed)
    f_after = F_BASE*(1 + ppm*1e-6)
    rows = []
    moment = 270e-9
    while moment < 600e-9:
        if moment < T_STEP:
            phase = F_BASE*moment
            supply = 1.8
        else:
            phase = F_BASE*T_STEP + f_after*(moment - T_STEP)
            supply = 1.8 + supply_step
        tank = 0.6*math.sin(2*math.pi*phase)
        rows.append(f"{moment:.15e} {tank:.9e} {moment:.15e} {supply:.9e}\n")
        moment += generator.uniform(0.6e-12, 1.0e-12)
    with open(os.path.join(folder, "push_wave.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "push_windows.txt"), "w") as handle:
        for key, value in windows.items():
            handle.write(f"{key} {value}\n")


def expected_pushing(ppm, supply_step):
    return F_BASE*ppm*1e-6/supply_step/1e6


# ----------------------------------------------------------------------
# known steps, both directions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ppm,supply_step", [
    (STEP_PPM, 0.05), (-STEP_PPM, 0.05), (STEP_PPM, -0.05), (-STEP_PPM, -0.05)])
def test_known_step(tmp_path, ppm, supply_step):
    write_case(str(tmp_path), ppm, supply_step)
    figures = frequency_step.measure(str(tmp_path))
    target = expected_pushing(ppm, supply_step)
    assert figures["pushing_signed_mhz_per_v"] == pytest.approx(target, rel=0.10)
    assert figures["pushing_mhz_per_v"] == pytest.approx(abs(target), rel=0.10)
    assert figures["f_mhz"] == pytest.approx(F_BASE/1e6, rel=1e-6)
    assert figures["supply_step_mv"] == pytest.approx(supply_step*1e3, rel=1e-3)


def test_no_step_reads_near_zero(tmp_path):
    write_case(str(tmp_path), 0.0, 0.05)
    figures = frequency_step.measure(str(tmp_path))
    assert abs(figures["pushing_mhz_per_v"]) < 0.1*expected_pushing(STEP_PPM, 0.05)


def test_command_prints_figures(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["pushing_mhz_per_v"]) == pytest.approx(
        expected_pushing(STEP_PPM, 0.05), rel=0.10)


# ----------------------------------------------------------------------
# missing and garbled inputs must fail
# ----------------------------------------------------------------------

def run_command(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def test_missing_window_file_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    os.remove(os.path.join(str(tmp_path), "push_windows.txt"))
    result = run_command(str(tmp_path))
    assert result.returncode != 0
    assert "pushing_mhz_per_v" not in result.stdout


def test_missing_second_window_fails(tmp_path):
    short = dict(WINDOWS)
    del short["second_start"]
    write_case(str(tmp_path), STEP_PPM, 0.05, windows=short)
    result = run_command(str(tmp_path))
    assert result.returncode != 0
    assert "pushing_mhz_per_v" not in result.stdout


def test_garbled_window_file_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    shutil.copy(os.path.join(CASES, "garbled_windows.txt"),
                os.path.join(str(tmp_path), "push_windows.txt"))
    assert run_command(str(tmp_path)).returncode != 0


def test_unequal_windows_fail(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    shutil.copy(os.path.join(CASES, "unequal_windows.txt"),
                os.path.join(str(tmp_path), "push_windows.txt"))
    assert run_command(str(tmp_path)).returncode != 0


def test_wave_too_short_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    shutil.copy(os.path.join(CASES, "short_wave.txt"),
                os.path.join(str(tmp_path), "push_wave.txt"))
    assert run_command(str(tmp_path)).returncode != 0


def test_garbled_wave_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    path = os.path.join(str(tmp_path), "push_wave.txt")
    with open(path, "a") as handle:
        handle.write("6.0e-07 nan? 6.0e-07 1.85\n")
    assert run_command(str(tmp_path)).returncode != 0


def test_dead_tank_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    path = os.path.join(str(tmp_path), "push_wave.txt")
    with open(path) as handle:
        rows = handle.readlines()
    with open(path, "w") as handle:
        for row in rows:
            words = row.split()
            if float(words[0]) > 450e-9:
                words[1] = "1e-4"
            handle.write(" ".join(words) + "\n")
    assert run_command(str(tmp_path)).returncode != 0
