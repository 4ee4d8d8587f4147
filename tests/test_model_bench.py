# ----------------------------------------------------------------------
# test_model_bench.py  model bench script on stand-in ngspice logs
# ----------------------------------------------------------------------

import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
SCRIPT = os.path.join(ROOT, "scripts", "model_bench.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

KNOWN = model_fit.read_table(os.path.join(CASES, "known.coef"))

# the schedule of benches/model.sp, supply point last
CODES = [0]*5 + [1]*5 + [2]*5 + [3]*2 + [4]*5 + [5, 5, 6, 6, 7, 7, 9, 9, 10, 10, 11, 11] + [8]*5 + [4]
TUNES = ([0.2, 0.45, 0.7, 0.95, 1.2, 1.2, 0.95, 0.7, 0.45, 0.2, 0.2, 0.45, 0.7, 0.95, 1.2, 0.95, 0.45]
         + [0.2, 0.45, 0.7, 0.95, 1.2, 0.95, 0.45, 0.45, 0.95, 0.95, 0.45, 0.45, 0.95, 0.95, 0.45, 0.45,
            0.95, 1.2, 0.95, 0.7, 0.45, 0.2, 0.7])
SUPPLY_PPM = -5.58


def point_line(index, code, vtune, mhz, swing, counted=1):
    return (f"point {index}: code {code}, vtune {vtune:g} V, {mhz:.6g} MHz, swing {swing:.6g} V, "
            f"vreg drift 0.01 mV, frequency drift 0.003 %, counted {counted}\n")


def main_log(temperature=27.0):
    lines = ["settled swing: 1.35 V\n"]
    for index, (code, vtune) in enumerate(zip(CODES, TUNES)):
        mhz = model_fit.frequency_of(KNOWN, code, vtune, 1.8, temperature)/1e6
        lines.append(point_line(index, code, vtune, mhz, model_fit.swing_of(KNOWN, code, vtune)))
    lines.append(f"supply shift {SUPPLY_PPM} ppm against point 19\n")
    return "".join(lines)


def temperature_log():
    lines = ["settled swing: 1.0 V\n"]
    mhz = model_fit.frequency_of(KNOWN, 4, 0.7, 1.8, -40.0)/1e6
    for index in range(2):
        lines.append(point_line(index, 4, 0.7, mhz, model_fit.swing_of(KNOWN, 4, 0.7)))
    return "".join(lines)


def run_bench(tmp_path, main_text, temperature_text, status=0):
    """The bench script with a stand-in ngspice that prints the given logs."""
    logs = tmp_path/"logs"
    logs.mkdir()
    (logs/"model_main.log").write_text(main_text)
    (logs/"model_temperature.log").write_text(temperature_text)
    binaries = tmp_path/"bin"
    binaries.mkdir()
    fake = binaries/"ngspice"
    fake.write_text(f"#!/bin/sh\nname=$(basename \"$2\" .sp)\ncat {logs}/$name.log\nexit {status}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path/"run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{binaries}:{os.environ['PATH']}", SIGNOFF_CORNER="tt",
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures, folder


def test_bench_on_known_tank(tmp_path):
    result, figures, folder = run_bench(tmp_path, main_log(), temperature_log())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["error_pct"] < 0.01
    assert figures["unreached"] == 0
    assert len([line for line in result.stdout.splitlines() if line.startswith("point fit ")]) == 15
    assert len([line for line in result.stdout.splitlines()
                if line.startswith("point ") and not line.startswith("point fit ")]) == 24
    assert len([line for line in result.stdout.splitlines() if line.startswith("curve ")]) == 12*21
    table = model_fit.read_table(str(folder/"rostank_tt.coef"))
    assert table["supply_coefficient"] == pytest.approx(SUPPLY_PPM*1e-6/0.18, rel=1e-6)
    assert table["temperature_coefficient"] == pytest.approx(KNOWN["temperature_coefficient"], rel=0.02)
    assert table["bit3_capacitance"] == pytest.approx(KNOWN["bit3_capacitance"], rel=0.01)


def test_garbled_log_fails(tmp_path):
    with open(os.path.join(CASES, "garbled_main.log")) as handle:
        result, figures, _ = run_bench(tmp_path, handle.read(), temperature_log())
    assert result.returncode != 0
    assert "unreadable point line" in result.stdout
    assert "error_pct" not in figures


def test_uncounted_point_fails(tmp_path):
    with open(os.path.join(CASES, "uncounted_main.log")) as handle:
        result, figures, _ = run_bench(tmp_path, handle.read(), temperature_log())
    assert result.returncode != 0
    assert "did not count" in result.stdout or "were run" in result.stdout
    assert "error_pct" not in figures


def test_short_log_fails(tmp_path):
    text = "".join(main_log().splitlines(keepends=True)[:20])
    result, figures, _ = run_bench(tmp_path, text, temperature_log())
    assert result.returncode != 0
    assert "points where 40 were run" in result.stdout


def test_missing_supply_shift_fails(tmp_path):
    text = main_log().replace(f"supply shift {SUPPLY_PPM} ppm against point 19\n", "")
    result, figures, _ = run_bench(tmp_path, text, temperature_log())
    assert result.returncode != 0
    assert "no readable supply shift" in result.stdout


def test_failing_ngspice_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, main_log(), temperature_log(), status=1)
    assert result.returncode != 0
    assert "ngspice stopped" in result.stdout


def test_missing_log_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_log(str(tmp_path/"absent.log"), 40)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert "environment is incomplete" in result.stdout


def test_far_end_of_range():
    assert model_bench.far_end(1.8, (1.71, 1.98)) == 1.98
    assert model_bench.far_end(1.98, (1.71, 1.98)) == 1.71
    assert model_bench.far_end(27.0, (-40.0, 85.0)) == -40.0
    assert model_bench.far_end(-40.0, (-40.0, 85.0)) == 85.0
