# ----------------------------------------------------------------------
# test_frequency_step.py  settled pushing measurement on known signals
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
KNOWN_TABLE = os.path.join(ROOT, "tests", "cases", "model", "known.coef")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import frequency_step  # noqa: E402
import model_fit  # noqa: E402

F_BASE = 4.8e9
STEP_PPM = 62.0
T_STEP = 400e-9
WINDOWS = {"before_start": 285e-9, "before_end": 395e-9,
           "early_start": 500e-9, "early_end": 610e-9,
           "late_start": 615e-9, "late_end": 725e-9,
           "cycles": 500, "agreement_mhz_per_v": 0.5, "code": 1, "vtune": 0.72}


def write_case(folder, ppm, supply_step, tail_ppm=0.0, tail_ns=10.0, windows=WINDOWS):
    """Sine whose frequency moves by ppm when the supply steps at T_STEP,
    plus a tail of tail_ppm that dies away with a time constant of tail_ns.

    Samples fall 1.5 to 2.5 ps apart; a zero crossing is nearly straight,
    so this reads the same as the bench's 1 ps steps.
    """
    generator = random.Random(7)
    f_after = F_BASE*(1 + ppm*1e-6)
    tail_hz = F_BASE*tail_ppm*1e-6
    tau = tail_ns*1e-9
    rows = []
    moment = 280e-9
    while moment < 730e-9:
        if moment < T_STEP:
            phase = F_BASE*moment
            supply = 1.8
        else:
            since = moment - T_STEP
            phase = (F_BASE*T_STEP + f_after*since
                     + tail_hz*tau*(1 - math.exp(-since/tau)))
            supply = 1.8 + supply_step
        tank = 0.6*math.sin(2*math.pi*phase)
        rows.append(f"{moment:.15e} {tank:.9e} {moment:.15e} {supply:.9e}\n")
        moment += generator.uniform(1.5e-12, 2.5e-12)
    with open(os.path.join(folder, "push_wave.txt"), "w") as handle:
        handle.writelines(rows)
    with open(os.path.join(folder, "push_windows.txt"), "w") as handle:
        for key, value in windows.items():
            handle.write(f"{key} {value}\n")


def expected_pushing(ppm, supply_step):
    return F_BASE*ppm*1e-6/supply_step/1e6


def run_command(folder, table=KNOWN_TABLE, temp="27", environment=None):
    arguments = [folder] + ([table, temp] if table else [])
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                            env=environment, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# ----------------------------------------------------------------------
# known steps, both directions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ppm,supply_step", [
    (STEP_PPM, 0.05), (-STEP_PPM, 0.05), (STEP_PPM, -0.05), (-STEP_PPM, -0.05)])
def test_known_step(tmp_path, ppm, supply_step):
    write_case(str(tmp_path), ppm, supply_step)
    figures = frequency_step.measure(str(tmp_path))
    target = expected_pushing(ppm, supply_step)
    assert figures["settled"]
    assert figures["pushing_late_mhz_per_v"] == pytest.approx(target, rel=0.05)
    assert figures["pushing_early_mhz_per_v"] == pytest.approx(target, rel=0.05)
    assert figures["f_mhz"] == pytest.approx(F_BASE/1e6, rel=1e-6)
    assert figures["supply_step_mv"] == pytest.approx(supply_step*1e3, rel=1e-3)


def test_no_step_reads_near_zero(tmp_path):
    write_case(str(tmp_path), 0.0, 0.05)
    figures = frequency_step.measure(str(tmp_path))
    assert abs(figures["pushing_late_mhz_per_v"]) < 0.1*expected_pushing(STEP_PPM, 0.05)


def test_command_prints_settled_figure(tmp_path):
    write_case(str(tmp_path), -STEP_PPM, 0.05)
    result, figures = run_command(str(tmp_path))
    assert result.returncode == 0
    target = expected_pushing(-STEP_PPM, 0.05)
    assert figures["pushing_signed_mhz_per_v"] == pytest.approx(target, rel=0.05)
    assert figures["pushing_mhz_per_v"] == pytest.approx(abs(target), rel=0.05)


# ----------------------------------------------------------------------
# the model's pushing at the bench's setting
# ----------------------------------------------------------------------

def table_pushing(table, vdd_before, vdd_after):
    return (model_fit.frequency_of(table, 1, 0.72, vdd_after, 27.0)
            - model_fit.frequency_of(table, 1, 0.72, vdd_before, 27.0))/(vdd_after - vdd_before)/1e6


@pytest.mark.parametrize("ppm,supply_step", [(STEP_PPM, 0.05), (-STEP_PPM, 0.05), (STEP_PPM, -0.05)])
def test_model_pushing_beside_the_measured_one(tmp_path, ppm, supply_step):
    write_case(str(tmp_path), ppm, supply_step)
    result, figures = run_command(str(tmp_path))
    assert result.returncode == 0, result.stderr
    table = model_fit.read_table(KNOWN_TABLE)
    model = table_pushing(table, 1.8, 1.8 + supply_step)
    assert model < -0.1
    assert figures["model_pushing_mhz_per_v"] == pytest.approx(model, rel=1e-3)
    measured = figures["pushing_signed_mhz_per_v"]
    assert figures["model_supply_error_mhz_per_v"] == pytest.approx(abs(model - measured), rel=1e-3)


def test_matching_model_has_no_supply_error(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    table = model_fit.read_table(KNOWN_TABLE)
    table["supply_coefficient"] = 0.0
    tank = model_fit.frequency_of(table, 1, 0.72, 1.8, 27.0)
    table["supply_coefficient"] = expected_pushing(STEP_PPM, 0.05)*1e6/tank
    path = os.path.join(str(tmp_path), "matching.coef")
    model_fit.write_table(path, table, ["matching.coef"])
    result, figures = run_command(str(tmp_path), table=path)
    assert result.returncode == 0, result.stderr
    assert figures["model_supply_error_mhz_per_v"] < 0.02*expected_pushing(STEP_PPM, 0.05)


@pytest.mark.parametrize("table", [os.path.join(ROOT, "tests", "cases", "model", "absent.coef"),
                                   os.path.join(ROOT, "tests", "cases", "model", "garbled.coef"),
                                   os.path.join(ROOT, "tests", "cases", "model", "missing_name.coef")])
def test_bad_table_gives_no_model_pushing(tmp_path, table):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    result, figures = run_command(str(tmp_path), table=table)
    assert result.returncode == 0
    assert "pushing_mhz_per_v" in figures
    assert "model_supply_error_mhz_per_v" not in figures
    assert "no model pushing" in result.stderr


def test_no_table_outside_the_signoff_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result, figures = run_command(str(tmp_path), table=None, environment=environment)
    assert "pushing_mhz_per_v" in figures
    assert "model_supply_error_mhz_per_v" not in figures
    assert "no model pushing" in result.stderr


def test_corner_without_a_committed_table_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    environment = dict(os.environ, SIGNOFF_CORNER="nocorner", SIGNOFF_TEMP="27")
    result, figures = run_command(str(tmp_path), table=None, environment=environment)
    assert "pushing_mhz_per_v" in figures
    assert "no coefficient table" in result.stderr
    assert "model_supply_error_mhz_per_v" not in figures


# ----------------------------------------------------------------------
# the windows after the step must agree
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tail_ppm", [300.0, -300.0])
def test_fast_tail_is_settled(tmp_path, tail_ppm):
    # a 10 ns tail has died away 100 ns after the step
    write_case(str(tmp_path), STEP_PPM, 0.05, tail_ppm=tail_ppm, tail_ns=10.0)
    result, figures = run_command(str(tmp_path))
    assert result.returncode == 0
    assert figures["pushing_mhz_per_v"] == pytest.approx(
        expected_pushing(STEP_PPM, 0.05), rel=0.05)


@pytest.mark.parametrize("tail_ppm", [300.0, -300.0])
def test_slow_tail_fails(tmp_path, tail_ppm):
    # a 150 ns tail still moves the frequency between the two windows,
    # whichever way it runs
    write_case(str(tmp_path), STEP_PPM, 0.05, tail_ppm=tail_ppm, tail_ns=150.0)
    result, figures = run_command(str(tmp_path))
    assert result.returncode != 0
    assert "pushing_mhz_per_v" not in figures
    assert "not settled" in result.stderr
    early, late = figures["pushing_early_mhz_per_v"], figures["pushing_late_mhz_per_v"]
    assert abs(early - late) > 0.5
    # the window nearer the step sees more of the tail
    assert (early - late > 0) == (tail_ppm > 0)


# ----------------------------------------------------------------------
# missing and garbled inputs must fail
# ----------------------------------------------------------------------

def assert_fails(folder):
    result, figures = run_command(folder)
    assert result.returncode != 0
    assert "pushing_mhz_per_v" not in figures


def test_missing_window_file_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    os.remove(os.path.join(str(tmp_path), "push_windows.txt"))
    assert_fails(str(tmp_path))


@pytest.mark.parametrize("key", ["late_start", "agreement_mhz_per_v"])
def test_missing_key_fails(tmp_path, key):
    short = dict(WINDOWS)
    del short[key]
    write_case(str(tmp_path), STEP_PPM, 0.05, windows=short)
    assert_fails(str(tmp_path))


@pytest.mark.parametrize("case", ["garbled_windows.txt", "unequal_windows.txt",
                                  "overlapping_windows.txt"])
def test_bad_window_file_fails(tmp_path, case):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    shutil.copy(os.path.join(CASES, case), os.path.join(str(tmp_path), "push_windows.txt"))
    assert_fails(str(tmp_path))


@pytest.mark.parametrize("code", [1.5, 16])
def test_bad_code_fails(tmp_path, code):
    write_case(str(tmp_path), STEP_PPM, 0.05, windows=dict(WINDOWS, code=code))
    assert_fails(str(tmp_path))


def test_wave_too_short_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    shutil.copy(os.path.join(CASES, "short_wave.txt"),
                os.path.join(str(tmp_path), "push_wave.txt"))
    assert_fails(str(tmp_path))


def test_garbled_wave_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    path = os.path.join(str(tmp_path), "push_wave.txt")
    with open(path, "a") as handle:
        handle.write("7.3e-07 nan? 7.3e-07 1.85\n")
    assert_fails(str(tmp_path))


def test_dead_tank_fails(tmp_path):
    write_case(str(tmp_path), STEP_PPM, 0.05)
    path = os.path.join(str(tmp_path), "push_wave.txt")
    with open(path) as handle:
        rows = handle.readlines()
    with open(path, "w") as handle:
        for row in rows:
            words = row.split()
            if float(words[0]) > 620e-9:
                words[1] = "1e-4"
            handle.write(" ".join(words) + "\n")
    assert_fails(str(tmp_path))
