# ----------------------------------------------------------------------
# test_model_icarus.py  rostank_model and its testbench in Icarus
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    return model_bench.compile_model(str(folder))


def run(binary, table, tmp_path, points=((0, 0.45), (11, 0.95))):
    points_file = tmp_path/"points.txt"
    points_file.write_text("".join(f"{code} {vtune}\n" for code, vtune in points))
    return subprocess.run(["vvp", "-n", binary, f"+coefficients={table}", "+vdd=1.8", "+temp=27",
                           f"+points={points_file}"], capture_output=True, text=True, timeout=120)


def read(result, tmp_path):
    log = tmp_path/"model.log"
    log.write_text(result.stdout)
    return model_bench.read_model_log(str(log))


# ----------------------------------------------------------------------
# the equations match the fit's copy of them
# ----------------------------------------------------------------------

def test_model_matches_fit_equations(binary, tmp_path):
    table_path = os.path.join(CASES, "known.coef")
    table = model_fit.read_table(table_path)
    settings = [(0, 0.2), (1, 0.45), (5, 0.7), (10, 0.95), (11, 1.2), (15, 0.6)]
    result = run(binary, table_path, tmp_path, settings)
    assert result.returncode == 0, result.stdout + result.stderr
    values, curves, _ = read(result, tmp_path)
    assert len(values) == len(settings)
    for (code, vtune, mhz) in values:
        assert mhz == pytest.approx(model_fit.frequency_of(table, code, vtune, 1.8, 27.0)/1e6, rel=1e-7)
    assert len(curves) == 12*21


def test_supply_and_temperature_terms(binary, tmp_path):
    table_path = os.path.join(CASES, "known.coef")
    table = model_fit.read_table(table_path)
    points_file = tmp_path/"points.txt"
    points_file.write_text("4 0.7\n")
    result = subprocess.run(["vvp", "-n", binary, f"+coefficients={table_path}", "+vdd=1.98",
                             "+temp=85", f"+points={points_file}"], capture_output=True, text=True)
    values, _, _ = read(result, tmp_path)
    assert values[0][2] == pytest.approx(model_fit.frequency_of(table, 4, 0.7, 1.98, 85.0)/1e6, rel=1e-7)
    assert values[0][2] < model_fit.frequency_of(table, 4, 0.7, 1.8, 27.0)/1e6


@pytest.mark.parametrize("name", model_fit.TEMPERATURE_NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_each_temperature_term(binary, tmp_path, name, sign):
    # one term alone, at both ends of the temperature range
    table = model_fit.read_table(os.path.join(CASES, "known.coef"))
    for other in model_fit.TEMPERATURE_NAMES:
        table[other] = 0.0
    table[name] = sign*model_fit.read_table(os.path.join(CASES, "known.coef"))[name]
    table_path = tmp_path/"one_term.coef"
    model_fit.write_table(str(table_path), table, ["one_term.coef"])
    points_file = tmp_path/"points.txt"
    points_file.write_text("8 1.2\n11 0.45\n")
    for temp in (-40.0, 85.0):
        result = subprocess.run(["vvp", "-n", binary, f"+coefficients={table_path}", "+vdd=1.8",
                                 f"+temp={temp}", f"+points={points_file}", "+points_only"],
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        log = tmp_path/"model.log"
        log.write_text(result.stdout)
        values, _, _ = model_bench.read_model_log(str(log), 0, 0)
        for code, vtune, mhz in values:
            nominal = model_fit.frequency_of(table, code, vtune, 1.8, 27.0)/1e6
            expected = model_fit.frequency_of(table, code, vtune, 1.8, temp)/1e6
            assert mhz == pytest.approx(expected, rel=1e-7)
            assert abs(expected/nominal - 1) > 1e-4


def test_curves_without_channels(binary, tmp_path):
    result = subprocess.run(["vvp", "-n", binary, f"+coefficients={os.path.join(CASES, 'known.coef')}",
                             "+vdd=1.8", "+temp=27", "+no_channels"], capture_output=True, text=True, timeout=120)
    log = tmp_path/"model.log"
    log.write_text(result.stdout)
    _, curves, channels = model_bench.read_model_log(str(log), 12*21, 0)
    assert len(curves) == 12*21 and not channels
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model_log(str(log))


# ----------------------------------------------------------------------
# channel table
# ----------------------------------------------------------------------

def reference_channel(table, target):
    """Code and tuning voltage nearest 0.7 V that meet target, on a 1 mV scan."""
    best = None
    for code in range(12):
        tunes = [0.2 + 0.001*step for step in range(1001)]
        values = [model_fit.frequency_of(table, code, vtune, 1.8, 27.0)/1e6 - target for vtune in tunes]
        for low, high, before, after in zip(tunes, tunes[1:], values, values[1:]):
            if before*after <= 0 and before != after:
                crossing = low + (high - low)*before/(before - after)
                if best is None or abs(crossing - 0.7) < abs(best[1] - 0.7):
                    best = (code, crossing)
    return best


def test_channels_nearest_the_middle(binary, tmp_path):
    table_path = os.path.join(CASES, "known.coef")
    table = model_fit.read_table(table_path)
    _, _, channels = read(run(binary, table_path, tmp_path), tmp_path)
    assert len(channels) == 27
    for channel, target, code, vtune in channels:
        expected_code, expected_vtune = reference_channel(table, target)
        assert code == expected_code, channel
        assert vtune == pytest.approx(expected_vtune, abs=1e-4)


def test_channel_outside_every_range_is_unreached(binary, tmp_path):
    result = run(binary, os.path.join(CASES, "narrow.coef"), tmp_path)
    assert result.returncode == 0
    _, _, channels = read(result, tmp_path)
    assert [channel for channel, _, code, _ in channels if code is None] == [0, 10, 11]
    assert "channel 0 3473.2 unreached" in result.stdout
    assert "channel 10 3696.0 unreached" in result.stdout
    assert "channel 11 4810.0 unreached" in result.stdout


# ----------------------------------------------------------------------
# load task
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case,message", [
    ("absent.coef", "cannot open"),
    ("garbled.coef", "is not a number"),
    ("extra_word.coef", "expected a name and a value"),
    ("unknown_name.coef", "unknown name varactor_slope"),
    ("missing_name.coef", "supply_coefficient is missing"),
    ("twice.coef", "given twice"),
])
def test_load_fails(binary, tmp_path, case, message):
    result = run(binary, os.path.join(CASES, case), tmp_path)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
    assert "curve" not in result.stdout
