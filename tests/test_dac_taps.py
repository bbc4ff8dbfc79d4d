"""Tests of the tap table generator and the DAC reduction."""

import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

import dac_post
import dac_taps
import rfmeasure as rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "xschem"))
import fp_dac_sch


def s_curve(middle, width, span=95.0):
    fraction = np.arange(64) / 64
    return PchipInterpolator(fraction, span / (1 + np.exp(-(fraction - middle) / width)))


def synthetic_curves():
    curves = {}
    for corner, middle in zip(dac_taps.CORNERS, (0.55, 0.44, 0.53, 0.6, 0.7)):
        curves[("fencephase", corner)] = s_curve(middle, 0.06)
        curves[("fencephase2 A", corner)] = s_curve(middle + 0.01, 0.06, 100.0)
        curves[("fencephase2 B", corner)] = s_curve(middle + 0.02, 0.05, 110.0)
    return curves


def test_taps_hold_every_curve_below_the_uniform_string():
    print("five S curves whose transitions move over the string")
    curves = synthetic_curves()
    taps = dac_taps.design(curves, 448)
    uniform = np.round(np.arange(64) * 448 / 64).astype(int)
    placed = dac_taps.predicted_steps(curves, taps, 448)
    straight = dac_taps.predicted_steps(curves, uniform, 448)
    for key in curves:
        print(f"{key}: {straight[key]:.2f} deg uniform, {placed[key]:.2f} deg placed")
        assert placed[key] < 0.8 * straight[key]
    assert taps[0] == 0 and taps[-1] == round(448 * 63 / 64)
    assert len(taps) == 64 and np.all(np.diff(taps) > 0)


def test_taps_even_out_a_single_curve():
    print("one curve only: the placed steps come out near equal")
    curve = s_curve(0.5, 0.08)
    curves = {("fencephase", "typical"): curve}
    taps = dac_taps.design(curves, 2048)
    steps = np.diff(curve(taps / 2048))
    assert steps.max() < 1.1 * steps.mean()


def test_more_units_never_need_a_coarser_step_by_much():
    curves = synthetic_curves()
    coarse = max(dac_taps.predicted_steps(curves, dac_taps.design(curves, 128), 128).values())
    fine = max(dac_taps.predicted_steps(curves, dac_taps.design(curves, 1024), 1024).values())
    print(f"largest step {coarse:.2f} deg on 128 units, {fine:.2f} deg on 1024")
    assert fine < coarse


def test_steepest_code_sits_on_the_typical_transition():
    curves = synthetic_curves()
    taps = dac_taps.design(curves, 448)
    code = dac_taps.steepest_code(curves, taps, 448)
    print(f"steepest code {code} at {taps[code] / 448:.3f} of the string")
    assert abs(taps[code] / 448 - 0.55) < 0.03


def test_table_levels_follow_the_taps():
    taps = np.array([0, 5, 7] + list(range(10, 71)))
    levels = 0.1 + 0.002 * taps
    expected, unit = dac_post.table_levels(levels, taps)
    assert unit == pytest.approx(0.002)
    assert np.allclose(expected, levels)


def test_dac_levels_fail_on_a_short_or_garbled_list(tmp_path, each_fails):
    good = [f"{code} {0.1 + 0.003 * code}" for code in range(64)]
    cases = {"short": good[:-1], "repeated": good + ["3 0.2"], "garbled": good[:5] + ["5 volts"] + good[6:],
             "not_a_number": good[:5] + ["5 nan"] + good[6:]}
    path = tmp_path / "good.txt"
    path.write_text("\n".join(good) + "\n")
    assert dac_post.read_levels(path)[63] == pytest.approx(0.1 + 0.003 * 63)
    each_fails(cases, dac_post.read_levels, rf.MeasurementError, "level list")


def test_committed_schematic_is_the_generators_output(tmp_path):
    print("regenerating xschem/fp_dac.sch from spice/fp_dac_taps.txt")
    out = tmp_path / "fp_dac.sch"
    subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "fp_dac_sch.py"), "--out", str(out)],
                   check=True)
    with open(os.path.join(ROOT, "xschem", "fp_dac.sch")) as handle:
        assert out.read_text() == handle.read()


def test_schematic_taps_the_table_nodes():
    table = {"units": 72, "unit": (3.0, 0.5), "steepest": 20,
             "taps": np.array([0, 5, 7] + list(range(10, 71)))[:64]}
    text = fp_dac_sch.schematic(table)
    assert "name=RU[71:0] w=3e-6 l=0.5e-6" in text
    tap_line = next(line for line in text.splitlines() if "name=p14 " in line)
    nets = tap_line.split("lab=")[1].rstrip("}").split(",")
    assert nets[-1] == "VREFL" and nets[-2] == "S[5]" and nets[0] == f"S[{table['taps'][-1]}]"
    assert len(nets) == 64
