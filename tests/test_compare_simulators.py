"""Tests of the Icarus and Verilator table comparison."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "compare_simulators.py")
CASES = os.path.join(ROOT, "tests", "cases")
ICARUS = os.path.join(CASES, "model_sweep_icarus.log")
VERILATOR = os.path.join(CASES, "model_sweep_verilator.log")
ICARUS2 = os.path.join(CASES, "model2_sweep_icarus.log")
VERILATOR2 = os.path.join(CASES, "model2_sweep_verilator.log")


def compare(first, second):
    result = subprocess.run([sys.executable, SCRIPT, "compare", str(first), str(second)],
                            capture_output=True, text=True)
    print(result.stdout, end="")
    return result


def largest(output):
    """The printed largest difference of each quantity."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if line.startswith("  ") and len(words) == 3:
            values[f"{words[0]} {words[1]}"] = float(words[2])
    return values


def edited(tmp_path, case, old, new):
    """A copy of a case log with one piece of text replaced."""
    with open(case) as handle:
        text = handle.read()
    assert text.count(old) == 1
    path = tmp_path / f"edited_{os.path.basename(case)}"
    path.write_text(text.replace(old, new))
    return path


def test_agreeing_tables_pass():
    print("single-stage logs one print step apart in one phase")
    result = compare(ICARUS, VERILATOR)
    assert result.returncode == 0
    values = largest(result.stdout)
    assert values["fencephase phase"] == pytest.approx(1e-9, rel=0.01)
    assert values["fencephase loss"] == 0.0
    assert set(values) == {f"fencephase {name}" for name in ("vctl", "phase", "loss", "s11", "s22", "ripple")}

    print("two-stage logs one print step apart in one loss")
    result = compare(ICARUS2, VERILATOR2)
    assert result.returncode == 0
    values = largest(result.stdout)
    assert values["fencephase2 loss"] == pytest.approx(1e-9, rel=0.01)
    assert set(values) == {f"fencephase2 {name}" for name in ("s11", "s21", "s22", "vctl", "phase", "loss")}


def test_difference_over_tolerance_fails_in_either_order(tmp_path):
    print("a band loss 2e-6 dB off")
    changed = edited(tmp_path, VERILATOR, "loss 5.954730224", "loss 5.954732224")
    for first, second in ((ICARUS, changed), (changed, ICARUS)):
        result = compare(first, second)
        assert result.returncode == 1
        assert "FAIL 'band 57000000000 code 5' loss differs by 2e-06" in result.stdout

    print("a stage S21 term 5e-7 off stays within the tolerance")
    changed = edited(tmp_path, VERILATOR2, "0.003823751", "0.003824251")
    assert compare(ICARUS2, changed).returncode == 0


def test_phase_is_compared_on_the_circle(tmp_path):
    print("the same phase printed as 180 and -180 deg")
    first = edited(tmp_path, ICARUS2, "phase 6.489348260", "phase 180.000000000")
    second = edited(tmp_path, VERILATOR2, "phase 6.489348260", "phase -180.000000000")
    result = compare(first, second)
    assert result.returncode == 0
    assert largest(result.stdout)["fencephase2 phase"] == 0.0


def test_line_missing_from_one_fails(tmp_path):
    print("the 10 MHz ripple line only in the Icarus log")
    changed = edited(tmp_path, VERILATOR, "ripple 10000000 phase 0.039453558\n", "")
    for first, second in ((ICARUS, changed), (changed, ICARUS)):
        result = compare(first, second)
        assert result.returncode == 1
        assert f"FAIL 'ripple 10000000' only in {ICARUS}" in result.stdout


@pytest.mark.parametrize("old, new", [
    ("loss 5.727481528 s11", "loss 5.7274x1528 s11"),
    ("phase 53.066168808", "phaze 53.066168808"),
    (" s22 0.033834395 -0.060994633\n", " s22 0.033834395\n"),
    ("phase 0.081490445", "phase nan"),
    ("ripple 1000000 ", "%Warning: ripple 1000000 "),
])
def test_garbled_line_fails(tmp_path, old, new):
    print(f"'{old.strip()}' garbled to '{new.strip()}'")
    changed = edited(tmp_path, VERILATOR, old, new)
    result = compare(ICARUS, changed)
    assert result.returncode == 1
    assert "unparsed line" in result.stdout


def test_repeated_line_fails(tmp_path):
    print("a state line printed twice")
    line = "state 0 vgb 1.000 vctl 0.297793999 0.297793999 phase -94.052787463 loss 12.034664427\n"
    changed = edited(tmp_path, VERILATOR2, line, line + line)
    result = compare(ICARUS2, changed)
    assert result.returncode == 1
    assert "repeated line" in result.stdout


def test_missing_done_fails(tmp_path):
    print("a log cut short before done")
    changed = edited(tmp_path, VERILATOR, "done\n", "")
    result = compare(ICARUS, changed)
    assert result.returncode == 1
    assert "no done line" in result.stdout


def test_missing_file_fails(tmp_path):
    print("a log that was never written")
    for first, second in ((ICARUS, tmp_path / "absent.log"), (tmp_path / "absent.log", ICARUS)):
        result = compare(first, second)
        assert result.returncode == 1
        assert "cannot read" in result.stdout
