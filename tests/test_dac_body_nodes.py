"""Tests of the DAC extraction's body-node folding."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "dac_body_nodes.py")

NETLIST = """* two units and a shorted dummy
.subckt fp_dac A B VSS
X0 A M VSS rppd l=0.5u w=3u
X1 M B VSS rppd l=0.5u w=3u
X2 B B VSS rppd l=0.5u w=3u
Cw0 body0 A 2e-16
Cw1 body0 M 2e-16
Cw2 body0 VSS 4e-16
Cw3 body1 M 1e-16
Cw4 body1 B 1e-16
Cw5 body2 B 3e-16
Cw6 A VSS 1e-16
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
Rfloat2 body2 0 1e15
.ends
"""


def run(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, target


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("C"):
            name, a, b, value = line.split()
            found[name] = (a, b, float(value))
    return found


def test_bodies_fold_onto_their_units(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0
    text = target.read_text()
    assert "body" not in text and "1e15" not in text
    caps = capacitors(target)
    assert caps["Cw2_0"] == ("A", "VSS", pytest.approx(2e-16))
    assert caps["Cw2_1"] == ("M", "VSS", pytest.approx(2e-16))
    assert caps["Cw0_1"] == ("M", "A", pytest.approx(1e-16))
    assert "Cw0_0" not in caps and "Cw5_0" not in caps
    assert caps["Cw6"] == ("A", "VSS", pytest.approx(1e-16))


def test_body_without_a_unit_fails(tmp_path):
    text = NETLIST.replace("Cw3 body1 M 1e-16", "Cw3 body1 VSS 1e-16").replace("Cw4 body1 B", "Cw4 body1 VSS")
    result, _ = run(tmp_path, text)
    assert result.returncode != 0 and "no rppd unit" in result.stderr


def test_two_bodies_on_one_unit_fail(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace("Cw4 body1 B 1e-16", "Cw4 body1 A 1e-16").replace(
        "Cw3 body1 M 1e-16", "Cw3 body1 M 3e-16"))
    assert result.returncode != 0 and "two body nodes" in result.stderr


def test_missing_extraction_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_body_count_other_than_unit_count_fails(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace("Rfloat2 body2 0 1e15\n", ""))
    assert result.returncode != 0 and "2 body nodes for 3 rppd units" in result.stderr
