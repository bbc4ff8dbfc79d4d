"""Tests of the compression and phase-curve reductions."""

import os

import numpy as np
import pytest

import cpu_post
import p1db_post
import rfmeasure as rf
import step_post


def test_compression_point_interpolates():
    print("gain falls 0.5 dB at 4 dBm and 1.5 dB at 6 dBm")
    powers = [-10, 2, 4, 6]
    gains = [-6.0, -6.0, -6.5, -7.5]
    assert p1db_post.compression_point(powers, gains) == pytest.approx(5.0)


def test_compression_point_reference_is_the_first_point():
    powers = [-10, 0, 10]
    assert p1db_post.compression_point(powers, [-5.0, -5.5, -7.0]) == pytest.approx(3.333333, abs=1e-5)
    assert p1db_post.compression_point(powers, [-5.0, -5.5, -5.9]) is None


def test_compression_at_the_lowest_power_fails():
    with pytest.raises(rf.MeasurementError):
        p1db_post.compression_point([0, 2], [-5.0, -5.0], drop_db=-1.0)


def test_bracket_is_the_same_in_either_order():
    print("points run out of order pick the same first crossing")
    powers = [-10, 4, 8, 5.5, 5.0]
    gains = [-6.0, -6.6, -7.7, -7.1, -6.9]
    low, high, fraction = p1db_post.compression_bracket(powers, gains)
    assert (powers[low], powers[high]) == (5.0, 5.5)
    assert fraction == pytest.approx(0.5)
    reverse = p1db_post.compression_bracket(powers[::-1], gains[::-1])
    assert (powers[::-1][reverse[0]], powers[::-1][reverse[1]]) == (5.0, 5.5)
    assert p1db_post.compression_point(powers[::-1], gains[::-1]) == pytest.approx(5.25)


def test_bracket_takes_the_first_crossing():
    print("compression that falls back below 1 dB keeps the lower crossing")
    powers = [-10, 2, 3, 6, 7]
    gains = [-6.0, -6.9, -7.2, -6.8, -7.5]
    assert p1db_post.compression_point(powers, gains) == pytest.approx(2 + 1 / 3)
    assert p1db_post.compression_point(powers[::-1], gains[::-1]) == pytest.approx(2 + 1 / 3)


def test_bracket_refuses_garbled_sweeps():
    for powers, gains in (([-10, 4, 4], [-6, -7, -7.5]), ([-10, 4], [-6, np.nan]),
                          ([-10, 4, 6], [-6, -7]), ([-10], [-6])):
        with pytest.raises(rf.MeasurementError):
            p1db_post.compression_bracket(powers, gains)


def test_window_mean_of_offset_tone():
    print("mean of 0.3 V plus a 60 GHz tone on an uneven grid")
    time = np.sort(np.concatenate([np.linspace(0, 0.6e-9, 1201), np.linspace(0.3e-9, 0.6e-9, 377)]))
    signal = 0.3 + 0.5 * np.sin(2 * np.pi * 60e9 * time) + (time < 0.3e-9) * 1.0
    assert p1db_post.window_mean(time, signal, 0.3e-9) == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(rf.MeasurementError):
        p1db_post.window_mean(time, signal, 0.7e-9)


def test_gain_error_sign_and_size():
    print("0.1 dB more gain for 50 mV more gate is 2 dB/V")
    slope, error = p1db_post.gain_error(-5.9, -6.0, 0.05, 0.0, -0.010, 0.005)
    assert slope == pytest.approx(2.0)
    assert error == pytest.approx(-0.03)
    slope, error = p1db_post.gain_error(-5.9, -6.0, 0.0, -0.05, 0.005, -0.010)
    assert slope == pytest.approx(2.0)
    assert error == pytest.approx(0.03)
    with pytest.raises(rf.MeasurementError):
        p1db_post.gain_error(-5.9, -6.0, 0.0002, 0.0, -0.01, 0.0)


def test_cpu_post_prints_the_run_time(tmp_path, capsys):
    print("the shared post script on a run log and on a folder without one")
    log = os.path.join(os.path.dirname(__file__), "cases", "ngspice_rusage.log")
    with open(log) as handle:
        (tmp_path / "run.log").write_text(handle.read())
    cpu_post.main(str(tmp_path))
    assert "cpu_s = 10.938" in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    with pytest.raises(rf.MeasurementError, match="missing"):
        cpu_post.main(str(tmp_path))


def write_point(path, power, gain_db, gate=1.0, control=0.6, swing=0.2, source_scale=1.0):
    """A 10-column wrdata file of one transient with a known gain and gate."""
    time = np.linspace(0, 0.6e-9, 1201)
    tone = np.sin(2 * np.pi * 60e9 * time)
    source = np.sqrt(0.4 * 10 ** (power / 10)) * source_scale
    out = source * 10 ** (gain_db / 20) / 2
    columns = [out * tone, gate + swing * tone, source * tone, control + 0 * time, power + 0 * time]
    with open(path, "w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{time[row]:.8e} {column[row]:.8e}" for column in columns) + "\n")


def write_sweep(folder, code, points, shifted=None):
    for step, (power, gain_db, gate, control) in enumerate(points):
        write_point(os.path.join(folder, f"p1db_{code}_{step}.dat"), power, gain_db, gate, control)
    if shifted is not None:
        write_point(os.path.join(folder, f"p1db_{code}_shifted.dat"), *shifted)


def test_read_point_known_gain_and_gate(tmp_path):
    print("a transient with -6 dB of gain and 0.2 V of gate swing")
    path = str(tmp_path / "p1db_0_0.dat")
    write_point(path, 4, -6.0, gate=0.98, control=0.61, swing=0.2)
    point = p1db_post.read_point(path)
    assert point["power"] == pytest.approx(4)
    assert point["gain"] == pytest.approx(-6.0, abs=1e-4)
    assert point["gate"] == pytest.approx(0.98, abs=1e-4)
    assert point["control"] == pytest.approx(0.61, abs=1e-6)
    assert point["swing"] == pytest.approx(0.2, rel=1e-3)


def test_read_point_refuses_a_wrong_source(tmp_path):
    path = str(tmp_path / "p1db_0_0.dat")
    write_point(path, 4, -6.0, source_scale=1.02)
    with pytest.raises(rf.MeasurementError):
        p1db_post.read_point(path)


def test_measure_code_interpolates_and_estimates(tmp_path):
    print("a sweep bracketing 1 dB between 5.0 and 5.5 dBm, gate 10 mV low there")
    folder = str(tmp_path)
    points = [(-10, -6.0, 1.0, 0.6), (4, -6.6, 0.995, 0.6), (8, -7.7, 0.98, 0.6),
              (5.5, -7.1, 0.988, 0.6), (5.0, -6.9, 0.992, 0.6)]
    write_sweep(folder, 63, points, shifted=(5.5, -7.06, 1.008, 0.6))
    point, estimate = p1db_post.measure_code(folder, 63)
    assert point == pytest.approx(5.25, abs=2e-3)
    values = {name: value for name, unit, value in estimate}
    assert values["gate_offset"] == pytest.approx(-10.0, abs=0.2)
    assert values["control_offset"] == pytest.approx(0.0, abs=1e-3)
    assert values["gain_slope"] == pytest.approx(2.0, abs=0.02)
    assert values["gain_error"] == pytest.approx(-0.02, abs=5e-4)
    assert values["p1db_shift"] == pytest.approx(0.05, abs=2e-3)


def test_measure_code_refuses_a_shifted_run_off_the_bracket(tmp_path):
    folder = str(tmp_path)
    points = [(-10, -6.0, 1.0, 0.6), (4, -6.6, 1.0, 0.6), (5.5, -7.1, 1.0, 0.6), (5.0, -6.9, 1.0, 0.6)]
    write_sweep(folder, 63, points, shifted=(4, -6.5, 1.02, 0.6))
    with pytest.raises(rf.MeasurementError):
        p1db_post.measure_code(folder, 63)


def test_measure_code_under_1_db_gives_the_top(tmp_path):
    folder = str(tmp_path)
    write_sweep(folder, 0, [(-10, -6.0, 1.0, 0.6), (4, -6.2, 1.0, 0.6), (8, -6.4, 1.0, 0.6)])
    point, estimate = p1db_post.measure_code(folder, 0)
    assert point == 8.0 and estimate is None


def test_measure_code_refuses_incomplete_sweeps(tmp_path):
    print("a sweep that stops short of 8 dBm, a wide bracket, a missing shifted run")
    cases = [
        [(-10, -6.0, 1.0, 0.6), (4, -6.2, 1.0, 0.6), (6, -6.4, 1.0, 0.6)],
        [(-10, -6.0, 1.0, 0.6), (4, -6.6, 1.0, 0.6), (8, -7.7, 1.0, 0.6)],
        [(-10, -6.0, 1.0, 0.6), (4, -6.6, 1.0, 0.6), (5, -7.2, 1.0, 0.6)],
        [(-10, -6.0, 1.0, 0.6), (3, -6.6, 1.0, 0.6), (4, -7.2, 1.0, 0.6)],
    ]
    for index, points in enumerate(cases):
        folder = tmp_path / f"case{index}"
        folder.mkdir()
        write_sweep(str(folder), 32, points)
        with pytest.raises(rf.MeasurementError):
            p1db_post.measure_code(str(folder), 32)


def test_phase_of_control_inside_and_beyond_the_curve():
    controls = np.array([0.3, 0.5, 0.9])
    phases = np.array([0.0, -60.0, -90.0])
    values = step_post.phase_of_control(np.array([0.4, 0.2, 1.0]), controls, phases)
    assert values[0] == pytest.approx(-30.0)
    assert values[1] == pytest.approx(30.0)
    assert values[2] == pytest.approx(-97.5)


def test_phase_of_control_rejects_a_folded_curve():
    with pytest.raises(rf.MeasurementError):
        step_post.phase_of_control(np.array([0.4]), np.array([0.3, 0.6, 0.5]), np.array([0, 1, 2]))


def test_half_steps_take_the_nearer_neighbour():
    print("control curve with a narrow gap between codes 1 and 2")
    bounds = step_post.half_steps([0.3, 0.31, 0.312, 0.33])
    assert np.allclose(bounds, [0.005, 0.001, 0.001, 0.009])
    with pytest.raises(rf.MeasurementError):
        step_post.half_steps([0.3, 0.3, 0.31])
