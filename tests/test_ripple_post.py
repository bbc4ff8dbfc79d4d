"""Tests of the reference ripple reduction."""

import pytest

import rfmeasure as rf
import ripple_post


def write_ac(path, gate_a, control_a, gate_b, control_b, frequency=1e6):
    columns = []
    for value in (gate_a, control_a, gate_b, control_b):
        columns += [frequency, value.real, value.imag]
    path.write_text(" ".join(f"{value:.9e}" for value in columns) + "\n")


def test_deviation_adds_gate_and_control_terms(tmp_path):
    write_ac(tmp_path / "ac_vgb.dat", 0.5 + 0j, 0.2 + 0j, 0.1 + 0j, 0.4 + 0j)
    deviation = ripple_post.reference_deviation(str(tmp_path), "vgb", 300.0, -400.0)
    assert deviation == pytest.approx(130.0)


def test_deviation_takes_the_worse_load_in_either_order(tmp_path):
    write_ac(tmp_path / "ac_vrefh.dat", 0.1 + 0j, 0.4 + 0j, 0.5 + 0j, 0.2 + 0j)
    assert ripple_post.reference_deviation(str(tmp_path), "vrefh", 300.0, -400.0) == pytest.approx(130.0)


def test_deviation_keeps_the_phase_of_each_transfer(tmp_path):
    write_ac(tmp_path / "ac_vrefl.dat", 0.3j, 0.4 + 0j, 0j, 0j)
    assert ripple_post.reference_deviation(str(tmp_path), "vrefl", 100.0, 100.0) == pytest.approx(50.0)


def test_deviation_needs_1_mhz(tmp_path):
    write_ac(tmp_path / "ac_vgb.dat", 0.5 + 0j, 0.2 + 0j, 0.1 + 0j, 0.4 + 0j, frequency=10e6)
    with pytest.raises(rf.MeasurementError):
        ripple_post.reference_deviation(str(tmp_path), "vgb", 300.0, -400.0)


def test_deviation_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(rf.MeasurementError):
        ripple_post.reference_deviation(str(tmp_path), "vgb", 300.0, -400.0)
    (tmp_path / "ac_vgb.dat").write_text("1e6 0.5 nan\n")
    with pytest.raises(rf.MeasurementError):
        ripple_post.reference_deviation(str(tmp_path), "vgb", 300.0, -400.0)
