# ----------------------------------------------------------------------
# test_model_bench.py  model benches on stand-in ngspice logs
# ----------------------------------------------------------------------

import os
import shutil
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from test_frequency_step import F_BASE, write_case  # noqa: E402

KNOWN = model_fit.read_table(os.path.join(CASES, "known.coef"))
COMMITTED_SUPPLY = 2.5e-05

# the schedules of benches/model.sp and benches/model_temperature.sp
CODES = [0]*5 + [1]*5 + [2]*5 + [3]*2 + [4]*5 + [5, 5, 6, 6, 7, 7, 9, 9, 10, 10, 11, 11, 11] + [8]*5
TUNES = ([0.2, 0.45, 0.7, 0.95, 1.2, 1.2, 0.95, 0.7, 0.45, 0.2, 0.2, 0.45, 0.7, 0.95, 1.2, 0.95, 0.45]
         + [0.2, 0.45, 0.7, 0.95, 1.2, 0.95, 0.45, 0.45, 0.95, 0.95, 0.45, 0.45, 0.95, 0.95, 0.45, 0.45,
            0.2, 0.95, 1.2, 0.95, 0.7, 0.45, 0.2])
FAR_FIT = [(0, 1.2), (0, 0.7), (0, 0.2), (8, 0.2), (8, 0.7), (11, 0.7)]
FAR_CHECK = [(1, 0.7), (3, 0.45), (6, 0.95), (11, 0.2), (10, 0.45)]


# ----------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------

def point_line(index, code, vtune, mhz, swing, counted=1):
    return (f"point {index}: code {code}, vtune {vtune:g} V, {mhz:.9g} MHz, swing {swing:.6g} V, "
            f"vreg drift 0.01 mV, frequency drift 0.003 %, counted {counted}\n")


def log_of(settings, temperature, errors=None):
    """Points of the known tank, each off by errors[index] percent."""
    errors = errors or {}
    lines = ["settled swing: 1.35 V\n"]
    for index, (code, vtune) in enumerate(settings):
        mhz = model_fit.frequency_of(KNOWN, code, vtune, 1.8, temperature)/1e6*(1 + errors.get(index, 0)/100)
        swing = model_fit.swing_of(KNOWN, code, vtune, temperature - 27.0)
        lines.append(point_line(index, code, vtune, mhz, swing))
    return "".join(lines)


def main_log():
    return log_of(list(zip(CODES, TUNES)), 27.0)


def project_copy(tmp_path, committed=None):
    """The files that the bench reads, in a tree of its own, so that its
    committed tables are the test's."""
    root = tmp_path/"project"
    for folder, names in (("scripts", ["model_bench.py", "model_fit.py", "name_value.py", "frequency_step.py"]),
                          ("model", ["rostank_model.sv"]), ("benches", ["model_tb.sv"]),
                          ("spice", ["rostank_inductor.spice"])):
        (root/folder).mkdir(parents=True)
        for name in names:
            shutil.copy(os.path.join(ROOT, folder, name), root/folder/name)
    (root/"model"/"coefficients").mkdir()
    if committed is not None:
        (root/"model"/"coefficients"/"rostank_tt.coef").write_text(committed)
    return root


def table_text(table):
    return "".join(f"{name} {table[name]:.10g}\n" for name in model_fit.NAMES)


def committed_known(**changes):
    return table_text(dict(KNOWN, supply_coefficient=COMMITTED_SUPPLY, **changes))


def run_bench(tmp_path, logs, committed=committed_known(), arguments=(), status=0):
    """A bench with a stand-in ngspice that prints the given logs by deck name."""
    root = project_copy(tmp_path, committed)
    folder = tmp_path/"logs"
    folder.mkdir()
    for name, text in logs.items():
        (folder/f"{name}.log").write_text(text)
    binaries = tmp_path/"bin"
    binaries.mkdir()
    fake = binaries/"ngspice"
    fake.write_text(f"#!/bin/sh\nname=$(basename \"$2\" .sp)\ncat {folder}/$name.log\nexit {status}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run = tmp_path/"run"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{binaries}:{os.environ['PATH']}", SIGNOFF_CORNER="tt",
                       SIGNOFF_DIR=str(run), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(root/"scripts"/"model_bench.py"), *arguments],
                            capture_output=True, text=True, cwd=root, env=environment, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures, run


def model_logs(**changes):
    logs = {"model_main": main_log(), "model_temperature": log_of(FAR_FIT, -40.0)}
    logs.update(changes)
    return logs


def worst_curve_shift(table, other):
    worst = 0.0
    for temperature in (27.0, -40.0):
        for code in range(12):
            for step in range(21):
                vtune = 0.2 + 0.05*step
                ratio = (model_fit.frequency_of(other, code, vtune, 1.8, temperature)
                         / model_fit.frequency_of(table, code, vtune, 1.8, temperature))
                worst = max(worst, abs(ratio - 1)*100)
    return worst


# ----------------------------------------------------------------------
# model bench
# ----------------------------------------------------------------------

def test_bench_on_known_tank(tmp_path):
    result, figures, run = run_bench(tmp_path, model_logs())
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["error_pct"] < 0.01
    assert figures["unreached"] == 0
    assert figures["table_shift_pct"] < 0.01
    lines = result.stdout.splitlines()
    assert len([line for line in lines if line.startswith("point fit ")]) == 16
    assert len([line for line in lines if line.startswith("far_point fit ")]) == 6
    assert len([line for line in lines if line.startswith("point ") and line.split()[1] != "fit"]) == 24
    assert "far temperature -40 C" in lines
    assert len([line for line in lines if line.startswith("curve ")]) == 12*21
    table = model_fit.read_table(str(run/"rostank_tt.coef"))
    assert table["supply_coefficient"] == COMMITTED_SUPPLY
    for name in model_fit.TEMPERATURE_NAMES:
        assert table[name] == pytest.approx(KNOWN[name], rel=0.05), name
    assert table["bit3_capacitance"] == pytest.approx(KNOWN["bit3_capacitance"], rel=0.01)


@pytest.mark.parametrize("changes", [{"bit3_capacitance": 1.01*KNOWN["bit3_capacitance"]},
                                     {"varactor_center_per_kelvin": 0.5*KNOWN["varactor_center_per_kelvin"]}])
def test_table_shift_of_a_changed_table(tmp_path, changes):
    result, figures, _ = run_bench(tmp_path, model_logs(), committed=committed_known(**changes))
    assert result.returncode == 0, result.stdout + result.stderr
    expected = worst_curve_shift(KNOWN, dict(KNOWN, **changes))
    assert expected > 0.1
    assert figures["table_shift_pct"] == pytest.approx(expected, rel=0.05, abs=0.005)


def test_no_committed_table_gives_no_table_shift(tmp_path):
    result, figures, run = run_bench(tmp_path, model_logs(), committed=None)
    assert "no supply term" in result.stdout
    assert figures["error_pct"] < 0.01
    assert "table_shift_pct" not in figures
    assert (run/"rostank_tt.coef").exists()


def test_committed_table_of_the_old_format_gives_its_supply_term_only(tmp_path):
    old = committed_known().replace("swing_per_kelvin", "temperature_coefficient")
    result, figures, run = run_bench(tmp_path, model_logs(), committed=old)
    assert "no table shift" in result.stdout
    assert "table_shift_pct" not in figures
    assert model_fit.read_table(str(run/"rostank_tt.coef"))["supply_coefficient"] == COMMITTED_SUPPLY


def test_garbled_log_fails(tmp_path):
    with open(os.path.join(CASES, "garbled_main.log")) as handle:
        result, figures, _ = run_bench(tmp_path, model_logs(model_main=handle.read()))
    assert result.returncode != 0
    assert "unreadable point line" in result.stdout
    assert "error_pct" not in figures


def test_uncounted_point_fails(tmp_path):
    with open(os.path.join(CASES, "uncounted_main.log")) as handle:
        result, figures, _ = run_bench(tmp_path, model_logs(model_main=handle.read()))
    assert result.returncode != 0
    assert "did not count" in result.stdout or "were run" in result.stdout
    assert "error_pct" not in figures


def test_short_log_fails(tmp_path):
    text = "".join(main_log().splitlines(keepends=True)[:20])
    result, _, _ = run_bench(tmp_path, model_logs(model_main=text))
    assert result.returncode != 0
    assert "points where 40 were run" in result.stdout


def test_short_far_log_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, model_logs(model_temperature=log_of(FAR_FIT[:4], -40.0)))
    assert result.returncode != 0
    assert "points where 6 were run" in result.stdout
    assert "error_pct" not in figures


def test_failing_ngspice_fails(tmp_path):
    result, _, _ = run_bench(tmp_path, model_logs(), status=1)
    assert result.returncode != 0
    assert "ngspice stopped" in result.stdout


def test_missing_log_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_log(str(tmp_path/"absent.log"), 40)


@pytest.mark.parametrize("arguments", [(), ("temperature",)])
def test_missing_environment_fails(arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py"), *arguments],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60)
    assert result.returncode != 0
    assert "environment is incomplete" in result.stdout


def test_far_end_of_range():
    assert model_bench.far_end(1.8, (1.71, 1.98)) == 1.98
    assert model_bench.far_end(1.98, (1.71, 1.98)) == 1.71
    assert model_bench.far_end(27.0, (-40.0, 85.0)) == -40.0
    assert model_bench.far_end(-40.0, (-40.0, 85.0)) == 85.0


# ----------------------------------------------------------------------
# model_temperature bench
# ----------------------------------------------------------------------

def test_temperature_bench_on_known_tank(tmp_path):
    result, figures, _ = run_bench(tmp_path, {"model_check": log_of(FAR_CHECK, -40.0)}, arguments=("temperature",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["error_pct"] < 1e-4
    assert len([line for line in result.stdout.splitlines() if line.startswith("far_point ")]) == 5


@pytest.mark.parametrize("errors", [{1: 0.3, 3: -0.1}, {1: -0.1, 3: 0.3}, {0: -0.3, 4: 0.1}])
def test_temperature_bench_worst_point(tmp_path, errors):
    # the model then lies 0.3 % off its worst point, whichever point and sign
    result, figures, _ = run_bench(tmp_path, {"model_check": log_of(FAR_CHECK, -40.0, errors)},
                                   arguments=("temperature",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["error_pct"] == pytest.approx(0.3/1.003 if max(errors.values()) == 0.3 else 0.3/0.997, rel=1e-3)


def test_temperature_bench_sees_a_wrong_temperature_term(tmp_path):
    committed = committed_known(varactor_center_per_kelvin=-KNOWN["varactor_center_per_kelvin"])
    result, figures, _ = run_bench(tmp_path, {"model_check": log_of(FAR_CHECK, -40.0)}, committed=committed,
                                   arguments=("temperature",))
    assert result.returncode == 0, result.stdout + result.stderr
    wrong = dict(KNOWN, varactor_center_per_kelvin=-KNOWN["varactor_center_per_kelvin"])
    expected = max(abs(model_fit.frequency_of(wrong, code, vtune, 1.8, -40.0)
                       / model_fit.frequency_of(KNOWN, code, vtune, 1.8, -40.0) - 1)*100
                   for code, vtune in FAR_CHECK)
    assert expected > 0.5
    assert figures["error_pct"] == pytest.approx(expected, rel=1e-3)


def test_temperature_bench_without_table_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, {"model_check": log_of(FAR_CHECK, -40.0)}, committed=None,
                                   arguments=("temperature",))
    assert result.returncode != 0
    assert "no committed table" in result.stdout
    assert "error_pct" not in figures


def test_temperature_bench_short_log_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, {"model_check": log_of(FAR_CHECK[:3], -40.0)},
                                   arguments=("temperature",))
    assert result.returncode != 0
    assert "points where 5 were run" in result.stdout
    assert "error_pct" not in figures


# ----------------------------------------------------------------------
# install: fresh tables with the push bench's supply term
# ----------------------------------------------------------------------

def install_case(tmp_path, pushing_ppm=62.0, supply_step=0.05, tail_ppm=0.0, corners=model_bench.CORNERS):
    root = project_copy(tmp_path)
    out = tmp_path/"out"
    for corner in model_bench.CORNERS:
        model = out/"spec"/"model"/corner
        model.mkdir(parents=True)
        model_fit.write_table(str(model/f"rostank_{corner}.coef"), dict(KNOWN, supply_coefficient=0.0), [corner])
    binary = model_bench.compile_model(str(tmp_path))
    model_bench.run_model(binary, str(out/"spec"/"model"/"tt"), "model_icarus", os.path.join(CASES, "known.coef"),
                          1.8, 27.0)
    for corner in corners:
        push = out/"spec"/"push"/corner
        push.mkdir(parents=True)
        write_case(str(push), pushing_ppm, supply_step, tail_ppm=tail_ppm, tail_ns=150.0)
    result = subprocess.run([sys.executable, str(root/"scripts"/"model_bench.py"), "install", str(out)],
                            capture_output=True, text=True, cwd=root, timeout=300)
    return result, root


@pytest.mark.parametrize("pushing_ppm,supply_step", [(62.0, 0.05), (-62.0, 0.05), (62.0, -0.05)])
def test_install_takes_the_supply_term_from_the_push_bench(tmp_path, pushing_ppm, supply_step):
    result, root = install_case(tmp_path, pushing_ppm, supply_step)
    assert result.returncode == 0, result.stdout + result.stderr
    pushing = F_BASE*pushing_ppm*1e-6/supply_step
    for corner in model_bench.CORNERS:
        table = model_fit.read_table(str(root/"model"/"coefficients"/f"rostank_{corner}.coef"))
        model = (model_fit.frequency_of(table, 1, 0.72, 1.85, 27.0)
                 - model_fit.frequency_of(table, 1, 0.72, 1.80, 27.0))/0.05
        assert model == pytest.approx(pushing, rel=0.05)
        assert table["bit3_capacitance"] == KNOWN["bit3_capacitance"]
    assert (root/"rtl"/"rostank_band_table.svh").exists()


def test_install_without_a_push_run_fails(tmp_path):
    result, root = install_case(tmp_path, corners=("tt", "ss_cold"))
    assert result.returncode != 0
    assert "no pushing" in result.stdout
    assert not (root/"model"/"coefficients"/"rostank_tt.coef").exists()


def test_install_of_an_unsettled_push_run_fails(tmp_path):
    result, root = install_case(tmp_path, tail_ppm=300.0)
    assert result.returncode != 0
    assert "not settled" in result.stdout
    assert not (root/"model"/"coefficients"/"rostank_tt.coef").exists()
