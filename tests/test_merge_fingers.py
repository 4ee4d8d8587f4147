# ----------------------------------------------------------------------
# test_merge_fingers.py  finger merge of the extracted core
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


# broken input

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
