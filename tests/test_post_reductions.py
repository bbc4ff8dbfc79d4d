"""Tests of the compression and phase-curve reductions."""

import numpy as np
import pytest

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
