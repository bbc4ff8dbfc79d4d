"""Tests of the two-stage ripple reduction."""

import numpy as np
import pytest

import rfmeasure as rf
import ripple2_post


def curve(volts):
    """Phase of a stage against its control voltage, 400 deg/V at 0.6 V and bending."""
    volts = np.asarray(volts, float)
    return -150 + 400 * (volts - 0.6) - 3000 * (volts - 0.6) ** 2


def write_point(folder, code_a, code_b, controls, phase_deg, frequency=60e9):
    tag = ripple2_post.point_tag(code_a, code_b)
    (folder / f"op_{tag}.dat").write_text(" ".join(f"1.2 {value:.12e}" for value in controls) + "\n")
    s21 = 0.4 * np.exp(1j * np.radians(phase_deg))
    columns = []
    for s in (0.1, s21, s21, 0.1):
        columns += [frequency, complex(s).real, complex(s).imag]
    (folder / f"sp_{tag}.dat").write_text(" ".join(f"{value:.12e}" for value in columns) + "\n")


def write_transient(path, a_nodes, b_nodes, supply=0.05, frequency=1e6, length=7e-6, points=7001):
    time = np.linspace(0, length, points)
    tone = np.sin(2 * np.pi * frequency * time)
    vectors = [0.6 + a_nodes[0] * tone, 0.6 + a_nodes[1] * tone, 0.3 + b_nodes[0] * tone,
               0.3 + b_nodes[1] * tone, 1.2 + supply * tone]
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows, fmt="%.12e")


def test_slope_is_exact_on_a_parabola_centred_or_at_an_end():
    print("400 deg/V at 0.6 V from points either side and from points on one side")
    assert ripple2_post.stage_slope([0.59, 0.60, 0.61], curve([0.59, 0.60, 0.61]), 0.60) == pytest.approx(400)
    assert ripple2_post.stage_slope([0.60, 0.61, 0.62], curve([0.60, 0.61, 0.62]), 0.60) == pytest.approx(400)
    assert ripple2_post.stage_slope([0.58, 0.59, 0.60], curve([0.58, 0.59, 0.60]), 0.60) == pytest.approx(400)


def test_slope_takes_the_points_in_any_order_and_across_180():
    volts = [0.61, 0.60, 0.62]
    phases = curve(volts) - 30
    wrapped = (phases + 180) % 360 - 180
    assert ripple2_post.stage_slope(volts, wrapped, 0.60) == pytest.approx(400)
    assert ripple2_post.stage_slope(volts[::-1], wrapped[::-1], 0.60) == pytest.approx(400)


def test_slope_refuses_garbled_points():
    for volts, phases in (([0.6, 0.6, 0.61], [0, 1, 2]), ([0.6, 0.61], [0, 1]),
                          ([0.6, 0.61, np.nan], [0, 1, 2]), ([0.6, 0.61, 0.62], [0, np.inf, 2])):
        with pytest.raises(rf.MeasurementError):
            ripple2_post.stage_slope(volts, phases, 0.6)


def test_slope_codes_step_inwards_at_the_ends():
    assert ripple2_post.slope_codes(32) == (31, 32, 33)
    assert ripple2_post.slope_codes(0) == (0, 1, 2)
    assert ripple2_post.slope_codes(63) == (61, 62, 63)
    with pytest.raises(rf.MeasurementError):
        ripple2_post.slope_codes(64)


def test_stage_slopes_on_the_connected_pair(tmp_path):
    print("stage A at code 32 with 400 deg/V, stage B at code 0 with -50 deg/V")
    lsb = 9.4e-3
    for code_a, code_b in [(31, 0), (32, 0), (33, 0), (32, 1), (32, 2)]:
        volt_a = 0.6 + (code_a - 32) * lsb
        volt_b = 0.3 + code_b * lsb
        phase = curve(volt_a) - 50 * (volt_b - 0.3) + 2e3 * (volt_b - 0.3) ** 2
        write_point(tmp_path, code_a, code_b, [volt_a, volt_a, volt_b, volt_b], phase)
    slope_a, slope_b = ripple2_post.stage_slopes(str(tmp_path), 32, 0)
    assert slope_a == pytest.approx(400)
    assert slope_b == pytest.approx(-50)


def test_stage_slopes_refuse_a_held_stage_that_moves(tmp_path):
    for code_a, code_b in [(31, 0), (32, 0), (33, 0), (32, 1), (32, 2)]:
        volt_b = 0.3 + code_b * 9.4e-3 + (code_a - 32) * 2e-3
        write_point(tmp_path, code_a, code_b, [0.6 + (code_a - 32) * 9.4e-3] * 2 + [volt_b] * 2, 0.0)
    with pytest.raises(rf.MeasurementError, match="moved"):
        ripple2_post.stage_slopes(str(tmp_path), 32, 0)


def test_stage_slopes_fail_on_a_missing_point(tmp_path):
    for code_a, code_b in [(31, 0), (32, 0), (33, 0), (32, 1)]:
        volt_a = 0.6 + (code_a - 32) * 9.4e-3
        volt_b = 0.3 + code_b * 9.4e-3
        write_point(tmp_path, code_a, code_b, [volt_a, volt_a, volt_b, volt_b], curve(volt_a))
    with pytest.raises(rf.MeasurementError, match="missing"):
        ripple2_post.stage_slopes(str(tmp_path), 32, 0)


def test_deviation_adds_the_stages_with_their_signs(tmp_path):
    print("100 uV on stage A at 400 deg/V and 50 uV on stage B at 100 deg/V, in and out of phase")
    path = tmp_path / "ripple.dat"
    write_transient(path, (100e-6, 100e-6), (50e-6, 50e-6))
    deviation, controls = ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    assert deviation == pytest.approx(0.045, rel=1e-3)
    assert controls == pytest.approx([100e-6, 50e-6], rel=1e-3)
    deviation, _ = ripple2_post.state_deviation(str(path), [400.0, -100.0], 1e6, 3e-6)
    assert deviation == pytest.approx(0.035, rel=1e-3)
    write_transient(path, (100e-6, 100e-6), (-50e-6, -50e-6))
    deviation, _ = ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    assert deviation == pytest.approx(0.035, rel=1e-3)


def test_deviation_gives_each_load_half_the_slope(tmp_path):
    print("ripple on one load of stage A only, worse node picked in either order")
    path = tmp_path / "ripple.dat"
    write_transient(path, (100e-6, 0.0), (0.0, 0.0))
    deviation, controls = ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    assert deviation == pytest.approx(0.02, rel=1e-3)
    assert controls[0] == pytest.approx(100e-6, rel=1e-3)
    write_transient(path, (0.0, 100e-6), (0.0, 0.0))
    _, controls = ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    assert controls[0] == pytest.approx(100e-6, rel=1e-3)


def test_deviation_needs_50_mv_on_the_supply(tmp_path):
    path = tmp_path / "ripple.dat"
    write_transient(path, (100e-6, 100e-6), (50e-6, 50e-6), supply=0.025)
    with pytest.raises(rf.MeasurementError, match="50 mV"):
        ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)


def test_deviation_fails_on_a_missing_or_garbled_file(tmp_path):
    path = tmp_path / "ripple.dat"
    with pytest.raises(rf.MeasurementError):
        ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    write_transient(path, (100e-6, 100e-6), (50e-6, 50e-6))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasurementError):
        ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
    write_transient(path, (100e-6, 100e-6), (50e-6, 50e-6))
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "1.0"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.MeasurementError, match="time points"):
        ripple2_post.state_deviation(str(path), [400.0, 100.0], 1e6, 3e-6)
