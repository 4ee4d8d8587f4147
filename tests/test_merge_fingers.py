# ----------------------------------------------------------------------
# test_merge_fingers.py  finger and unit merge of extracted blocks
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
SCHEMATIC = os.path.join(CASES, "schematic.spice")


def run(case, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), SCHEMATIC, "pair", str(output)],
                            capture_output=True, text=True)
    return result, output


def devices(output):
    found = []
    for line in output.read_text().splitlines():
        if line.startswith("XM"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:])
            found.append((fields[1:5], {key: float(value) for key, value in sizes.items()}))
    return found


# known answer

def test_swapped_fingers_become_one_device(tmp_path):
    result, output = run("swapped.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    (nets, sizes), = devices(output)
    assert nets == ["drain", "gate", "source", "vss"]
    assert sizes["w"] == pytest.approx(8.0)
    assert sizes["nf"] == 2
    # the second finger's source area belongs to the drain once turned round
    assert sizes["ad"] == pytest.approx(0.3 + 0.6)
    assert sizes["as"] == pytest.approx(0.7 + 0.2)
    assert sizes["pd"] == pytest.approx(2.5 + 3.5)
    assert sizes["ps"] == pytest.approx(4.5 + 1.5)


def test_passives_and_ports_kept(tmp_path):
    result, output = run("swapped.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt pair drain gate source vss" in text
    assert "X2 drain vss sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8" in text
    assert "C0 drain gate 1.5f" in text


def test_lengths_stay_apart(tmp_path):
    result, output = run("two_lengths.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(output)
    assert sorted(sizes["l"] for _, sizes in found) == [0.15, 0.5]
    assert all(sizes["nf"] == 1 for _, sizes in found)


def passives(output):
    found = {}
    for line in output.read_text().splitlines():
        fields = line.split()
        if fields and "sky130_fd_pr__" in line and not fields[0].startswith("XM"):
            model_at = next(k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            sizes = dict(field.split("=") for field in fields[model_at + 1:])
            found[fields[0]] = (fields[1:model_at], sizes)
    return found


def test_parallel_units_become_one_instance(tmp_path):
    result, output = run("units.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = passives(output)
    # three 30 um units share both plates in order; the one turned round
    # has its top plate on vss and stays apart
    assert found["X1"] == (["drain", "vss"], {"l": "30", "w": "30", "m": "3"})
    assert found["X3"] == (["vss", "drain"], {"l": "30", "w": "30"})
    assert found["X5"] == (["drain", "vss"], {"l": "10", "w": "10"})
    # a resistor's ends may come either way round; its length may not differ
    assert found["X6"] == (["gate", "source", "vss"], {"l": "40", "m": "2"})
    assert found["X8"] == (["gate", "source", "vss"], {"l": "20"})
    assert set(found) == {"X1", "X3", "X5", "X6", "X8"}
    assert "8 MIM and resistor units into 5 instances" in result.stdout


# broken input

def test_multiplied_unit_fails(tmp_path):
    result, output = run("multiplied_unit.spice", tmp_path)
    assert result.returncode != 0
    assert "multiplied unit" in result.stderr
    assert not output.exists()


def test_missing_width_fails(tmp_path):
    result, output = run("no_width.spice", tmp_path)
    assert result.returncode != 0
    assert "without w" in result.stderr
    assert not output.exists()


def test_lost_port_fails(tmp_path):
    result, output = run("lost_port.spice", tmp_path)
    assert result.returncode != 0
    assert "source" in result.stderr


def test_missing_file_fails(tmp_path):
    result, output = run("absent.spice", tmp_path)
    assert result.returncode != 0
    assert not output.exists()
