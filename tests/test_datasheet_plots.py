# ----------------------------------------------------------------------
# test_datasheet_plots.py  log parsing and figures of the datasheet plots
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
BENCHES = os.path.join(ROOT, "benches")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots  # noqa: E402


def lines_of(name):
    return datasheet_plots.read_log_file(os.path.join(CASES, name))


def make_run(folder, model="model_tt.log", whole="whole_tt.log", extracted=True):
    """A run folder laid out as the sign-off leaves it."""
    if model:
        bench = folder / "spec" / "model" / "tt"
        bench.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, model), bench / "command.log")
    if whole:
        bench = folder / "spec" / "whole" / "tt"
        bench.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, whole), bench / "run.log")
        header = "* rostank_vco, extracted by the project\n" if extracted else "* rostank_bias\n"
        (bench / "cells.spice").write_text(header)
    return folder


# ----------------------------------------------------------------------
# Model curves and points
# ----------------------------------------------------------------------

def test_model_curves_and_points():
    curves, points = datasheet_plots.parse_model(lines_of("model_tt.log"))
    assert sorted(curves) == [0, 8, 11]
    assert curves[0][0] == (0.2, 4913.1)
    assert curves[11][-1] == (1.2, 3358.9)
    assert len(curves[8]) == 5
    assert [point["fit"] for point in points].count(True) == 4
    compared = [point for point in points if not point["fit"]]
    assert [(point["code"], point["vtune"]) for point in compared] == [(0, 0.45), (8, 0.45), (11, 0.95)]
    assert compared[1]["spice_mhz"] == 3701.5
    assert compared[1]["error_pct"] == -0.059


@pytest.mark.parametrize("case", ["model_garbled.log", "model_no_curves.log",
                                  "model_short_point.log"])
def test_model_bad_log_fails(case):
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_model(lines_of(case))


def test_model_point_without_curve_fails():
    lines = lines_of("model_tt.log") + [("case", 1, "point 5 0.45 4101.2 4100.0 -0.029")]
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_model(lines)


def test_model_code_out_of_range_fails():
    lines = lines_of("model_tt.log") + [("case", 1, "curve 16 0.2 3000.0")]
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_model(lines)


def test_channels_from_the_model_log():
    channels = datasheet_plots.parse_channels(lines_of("model_tt.log"))
    assert len(channels) == 27
    assert channels[0] == (9, 0.615)
    assert channels[12] == (1, 0.44)
    assert channels[26] == (0, 0.645)


def test_channel_rows_name_output_and_vco_frequency():
    channels = datasheet_plots.parse_channels(lines_of("channels_unreached.log"))
    assert channels[26] is None
    rows = datasheet_plots.channel_rows(channels).splitlines()
    assert rows[:6] == ["   * - 0", "     - 868.3", "     - /4", "     - 3473.2",
                        "     - 9", "     - 0.615"]
    assert rows[6*11:6*11 + 4] == ["   * - 11", "     - 2405", "     - /2", "     - 4810"]
    assert rows[-2:] == ["     - unreached", "     - unreached"]


@pytest.mark.parametrize("case", ["channels_missing.log", "channels_wrong_target.log"])
def test_channels_bad_log_fails(case):
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_channels(lines_of(case))


def test_channel_outside_tuning_range_fails():
    lines = [line for line in lines_of("model_tt.log") if not line[2].startswith("channel 3 ")]
    lines.append(("case", 1, "channel 3 3640.0 8 1.350"))
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_channels(lines)


def test_channel_given_twice_fails():
    lines = lines_of("model_tt.log") + [("case", 1, "channel 4 3648.0 8 0.620")]
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_channels(lines)


# ----------------------------------------------------------------------
# Start-up envelope
# ----------------------------------------------------------------------

def test_envelope_and_figures():
    envelope, figures = datasheet_plots.parse_envelope(lines_of("whole_tt.log"))
    assert len(envelope) == 14
    assert envelope[0] == (4.0, 0.0056)
    assert envelope[-1] == (56.0, 0.61)
    assert figures == {"final_swing_v": 0.61, "t80_ns": 32.0}


@pytest.mark.parametrize("case", ["whole_garbled.log", "whole_unordered.log",
                                  "whole_no_envelope.log"])
def test_envelope_bad_log_fails(case):
    with pytest.raises(datasheet_plots.LogError):
        datasheet_plots.parse_envelope(lines_of(case))


def test_envelope_include_on_a_known_rise(tmp_path):
    # swing 0.6 (1 - exp(-t/20 ns)) after release at 2.1 ns; each 2 ns
    # slice reads near its end
    deck = tmp_path / "case.sp"
    deck.write_text(
        "* envelope case\n"
        "btank tank 0 v = 0.6*(1 - exp(-max(time - 2.1n, 0)/20n))*sin(2*pi*3.1e9*time)\n"
        ".control\nset num_threads=1\ntran 2p 130n 0 2p\n"
        "let vtank = v(tank)\nlet t_release = 2.1n\nlet tslice = 2n\n"
        "let envelope_step = 4n\nlet envelope_end = 120n\n"
        f".include {BENCHES}/envelope.inc\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=str(tmp_path), timeout=120)
    lines = [("case", number, line) for number, line in enumerate(result.stdout.splitlines(), 1)]
    envelope, _ = datasheet_plots.parse_envelope(lines)
    assert [time for time, _ in envelope] == [4.0*k for k in range(1, 31)]
    for time, swing in envelope:
        assert swing == pytest.approx(0.6*(1 - 2.718281828**(-time/20)), abs=0.012)


def test_envelope_include_without_tank_prints_nothing(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text(
        "* envelope case\nbtank tank 0 v = 0\n"
        ".control\nset num_threads=1\ntran 10p 20n 0 10p\n"
        "let t_release = 2.1n\nlet tslice = 2n\n"
        "let envelope_step = 4n\nlet envelope_end = 16n\n"
        f".include {BENCHES}/envelope.inc\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=str(tmp_path), timeout=120)
    assert not [line for line in result.stdout.splitlines() if line.startswith("envelope ")]


# ----------------------------------------------------------------------
# Run folders and the command line
# ----------------------------------------------------------------------

def test_plots_from_a_run_folder(tmp_path):
    run = make_run(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main([str(run), "--out", str(out), "--label", "case run"]) == 0
    for name in ("rostank_tuning_curves.png", "rostank_startup.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < datasheet_plots.LARGEST_PNG_BYTES


def test_netlist_kind(tmp_path):
    run = make_run(tmp_path / "run", model=None)
    assert datasheet_plots.netlist_kind(run / "spec" / "whole" / "tt") == "extracted core"
    plain = make_run(tmp_path / "plain", model=None, extracted=False)
    assert datasheet_plots.netlist_kind(plain / "spec" / "whole" / "tt") == "schematic"


def test_netlist_kind_of_every_block(tmp_path):
    bench = tmp_path / "whole"
    bench.mkdir()
    core = ".subckt rostank_vco vreg vss\n.ends\n"
    regulator = ".subckt rostank_ldo vdd vss\n.ends\n"
    (bench / "cells.spice").write_text("* rostank_vco, extracted by the project\n" + core
                                       + "* rostank_ldo, extracted by the project\n" + regulator)
    assert datasheet_plots.netlist_kind(bench) == "extracted IP"
    (bench / "cells.spice").write_text("* rostank_ldo\n" + regulator
                                       + "* rostank_vco, extracted by the project\n" + core)
    assert datasheet_plots.netlist_kind(bench) == "extracted core"
    (bench / "cells.spice").write_text("* rostank_ldo, extracted by the project\n" + regulator
                                       + "* rostank_vco\n" + core)
    assert datasheet_plots.netlist_kind(bench) == "schematic"


def test_missing_model_run_fails(tmp_path):
    run = make_run(tmp_path / "run", model=None)
    assert datasheet_plots.main([str(run), "--out", str(tmp_path)]) == 1
    assert datasheet_plots.main([str(run), "--out", str(tmp_path), "--only", "startup"]) == 0


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path / "run", model=None)
    os.remove(run / "spec" / "whole" / "tt" / "run.log")
    assert datasheet_plots.main([str(run), "--out", str(tmp_path), "--only", "startup"]) == 1


def test_garbled_run_fails(tmp_path):
    run = make_run(tmp_path / "run", whole="whole_garbled.log")
    assert datasheet_plots.main([str(run), "--out", str(tmp_path), "--only", "startup"]) == 1
    assert not (tmp_path / "rostank_startup.png").exists()
