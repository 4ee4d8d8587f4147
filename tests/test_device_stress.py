# ----------------------------------------------------------------------
# test_device_stress.py  terminal voltages beyond the supply, known cases
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "device_stress.py")
CASES = os.path.join(ROOT, "tests", "cases", "device_stress")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import device_stress  # noqa: E402

NODES = ["vdd", "vss", "in", "out", "xdut.mid", "xdut.xinner.k"]
QUIET = {"vdd": 1.8, "vss": 0.0, "in": 0.9, "out": 0.4, "xdut.mid": 1.0, "xdut.xinner.k": 0.5}


def write_case(folder, rows, nodes=NODES, cells="cells.spice"):
    """Copy the case netlist and write rows of {node: volts} as wrdata does."""
    shutil.copy(os.path.join(CASES, "run.sp"), os.path.join(folder, "run.sp"))
    shutil.copy(os.path.join(CASES, cells), os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, "stress_wave.txt"), "w") as handle:
        handle.write(" time " + " ".join(f"v({node})" for node in nodes) + "\n")
        for index, row in enumerate(rows):
            levels = dict(QUIET, **row)
            values = " ".join(f"{levels[node]:.6e}" for node in nodes)
            handle.write(f" {index * 1e-9:.6e} {values}\n")


def run(folder, *instances):
    result = subprocess.run([sys.executable, SCRIPT, "--folder", str(folder)]
                            + list(instances or ["xdut"]),
                            capture_output=True, text=True, timeout=60)
    figure = None
    for line in result.stdout.splitlines():
        if line.startswith("device_stress_mv = "):
            figure = float(line.split("=")[1])
    return result.returncode, figure, result.stdout


def test_device_map_through_two_levels(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    top, subcircuits = device_stress.read_netlist(
        [str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")])
    devices = device_stress.resolve("xdut", top, subcircuits)
    assert devices == {
        "xdut.xmout": ["out", "xdut.mid", "vss", "vss"],
        "xdut.xinner.xmp": ["xdut.mid", "in", "vdd", "vdd"],
        "xdut.xinner.xc1": ["xdut.mid", "xdut.xinner.k"],
        "xdut.xinner.xr1": ["xdut.xinner.k", "vss", "vss"],
    }


def test_quiet_circuit_has_no_excess(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    code, figure, _ = run(tmp_path, "xdut", "xdut.xinner")
    assert code == 0
    # the pfet's source at vdd and the nfet's drain at 0.4 V: 1.8 V less 0.8 V
    assert figure == pytest.approx(-800, abs=0.5)


def test_node_above_vdd(tmp_path):
    # mid 0.15 V above vdd: the pfet sees 1.95 V against the quiet 0.4 V out
    write_case(str(tmp_path), [{}, {"xdut.mid": 1.95}, {}])
    code, figure, output = run(tmp_path, "xdut", "xdut.xinner")
    assert code == 0
    assert figure == pytest.approx(150, abs=0.5)
    assert "xdut.xmout" in output


def test_node_below_vss(tmp_path):
    # k 0.1 V below vss: the resistor's body at vss, its other end at k
    write_case(str(tmp_path), [{}, {"xdut.xinner.k": -0.1, "xdut.mid": 1.75}, {}])
    code, figure, output = run(tmp_path, "xdut.xinner")
    assert code == 0
    # the capacitor holds 1.75 V against -0.1 V, 50 mV over the supply
    assert figure == pytest.approx(50, abs=0.5)
    assert "xdut.xinner.xc1" in output


def test_supply_taken_at_the_same_instant(tmp_path):
    # 1.75 V across the pfet while vdd has dipped to 1.7 V counts 50 mV; a
    # larger 1.78 V at full supply counts -20 mV
    write_case(str(tmp_path), [{"xdut.mid": 0.0, "in": 1.75, "vdd": 1.7},
                               {"xdut.mid": 0.0, "in": 1.78},
                               {}])
    code, figure, _ = run(tmp_path, "xdut.xinner")
    assert code == 0
    assert figure == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("first,second,worst", [(1.9, 2.0, "xdut.xmout"), (2.0, 1.9, "xdut.xinner.xmp")])
def test_worst_device_in_both_orders(tmp_path, first, second, worst):
    # out drives only the nfet, in only the pfet; mid sits at 0 V
    write_case(str(tmp_path), [{"xdut.mid": 0.0, "in": first}, {"xdut.mid": 0.0, "out": second}, {}])
    code, figure, output = run(tmp_path, "xdut", "xdut.xinner")
    assert code == 0
    assert figure == pytest.approx(200, abs=0.5)
    assert f"worst device {worst}:" in output


def test_missing_node_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}], nodes=[n for n in NODES if n != "xdut.xinner.k"])
    code, figure, _ = run(tmp_path, "xdut.xinner")
    assert code != 0 and figure is None


def test_missing_pin_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}], nodes=[n for n in NODES if n != "vss"])
    code, figure, _ = run(tmp_path, "xdut")
    assert code != 0 and figure is None


def test_garbled_value_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    path = tmp_path / "stress_wave.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("1.800000e+00", "1.8O0000e+00", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figure, _ = run(tmp_path, "xdut")
    assert code != 0 and figure is None


def test_short_row_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    path = tmp_path / "stress_wave.txt"
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, figure, _ = run(tmp_path, "xdut")
    assert code != 0 and figure is None


def test_missing_wave_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    os.remove(tmp_path / "stress_wave.txt")
    code, figure, _ = run(tmp_path, "xdut")
    assert code != 0 and figure is None


def test_unknown_instance_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}])
    code, figure, _ = run(tmp_path, "xdut.xother")
    assert code != 0 and figure is None


def test_unknown_element_fails(tmp_path):
    write_case(str(tmp_path), [{}, {}, {}], cells="cells_unknown.spice")
    code, figure, _ = run(tmp_path, "xdut")
    assert code != 0 and figure is None
