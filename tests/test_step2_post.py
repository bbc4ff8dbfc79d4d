"""Tests of the step2 reductions."""

import os
import shutil

import numpy as np
import pytest
import skrf

import cascade_post
import rfmeasure as rf
import step2_post
from printed import figures

CODES = 64
LOW = 0.3
STEP_V = 0.01
SLOPE_DEG = -2.0
TAU = 0.2e-6
GRID = 5e-9
FREQUENCY = skrf.Frequency.from_f([60.5e9], unit="hz")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def curve_control(code):
    return LOW + STEP_V * code


def line_matrix(phase_deg, magnitude=0.5):
    """S-matrix of a matched line of given phase."""
    t = magnitude * np.exp(1j * np.radians(phase_deg))
    return np.array([[0, t], [t, 0]], complex)


def write_matrix(path, matrix):
    columns = []
    for row, col in [(0, 0), (1, 0), (0, 1), (1, 1)]:
        columns += [60.5e9, matrix[row, col].real, matrix[row, col].imag]
    path.write_text(" ".join(f"{c:.12e}" for c in columns) + "\n")


def thru():
    return skrf.Network(frequency=FREQUENCY, s=line_matrix(0, magnitude=1)[np.newaxis], z0=50)


def write_curve(folder):
    """Curve files of two matched lines whose phase falls 2 degrees a code, and a thru between them."""
    for code in range(CODES):
        a = b = curve_control(code)
        (folder / f"curve_op_{code}.dat").write_text(
            " ".join(f"{v:.10e}" for v in (1.2, a, 1.2, a, 1.2, b, 1.2, b)) + "\n")
        for stage in "ab":
            write_matrix(folder / f"curve_stage{stage}_{code}.dat", line_matrix(SLOPE_DEG * code))
    write_matrix(folder / "curve_interstage.dat", line_matrix(0, magnitude=1))


def control_trace(time, targets, shift=0.0, tau=TAU):
    """Controls that settle exponentially to each state's target from its update edge."""
    control = np.full(time.size, curve_control(0))
    level = curve_control(0)
    edges = [load + step2_post.UPDATE_DELAY for _, load, _ in step2_post.STATES]
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else np.inf
        inside = (time >= edge) & (time < stop)
        target = targets[index] + (shift if index == len(edges) - 1 else 0.0)
        control[inside] = target + (level - target) * np.exp(-(time[inside] - edge) / tau)
        level = target + (level - target) * np.exp(-(stop - edge) / tau) if np.isfinite(stop) else target
    return control


def bit_trace(time, codes):
    """A code bit of each state, switching 1 ns after each update edge."""
    bits = np.zeros(time.size)
    for (_, load, _), code in zip(step2_post.STATES, codes):
        bits[time >= load + step2_post.UPDATE_DELAY + 1e-9] = 1.2 * (code & 1)
    return bits


def write_transient(folder, shift_127=0.0, end=step2_post.END, bits_late=False, tau=TAU):
    time = np.arange(0, end + GRID / 2, GRID)
    codes = [step2_post.mapped_codes(word) for _, _, word in step2_post.STATES]
    control_a = control_trace(time, [curve_control(a) for a, _ in codes], tau=tau)
    control_b = control_trace(time, [curve_control(b) for _, b in codes], shift=shift_127, tau=tau)
    bit_time = time - 40e-9 if bits_late else time
    codea0 = bit_trace(bit_time, [a for a, _ in codes])
    codeb0 = bit_trace(bit_time, [b for _, b in codes])
    with open(folder / "step2_tran.dat", "w") as handle:
        for row in range(time.size):
            values = [control_a[row], control_a[row], control_b[row], control_b[row], codea0[row], codeb0[row]]
            handle.write(" ".join(f"{time[row]:.10e} {value:.10e}" for value in values) + "\n")


def wrapped(degrees):
    return step2_post.wrapped_deg(degrees)


def expected_settle(volts):
    """Time for a step of the summed control voltages to come within 1 degree."""
    return TAU * np.log(abs(SLOPE_DEG / STEP_V) * volts / step2_post.TOLERANCE_DEG)


@pytest.fixture
def run_folder(tmp_path):
    write_curve(tmp_path)
    write_transient(tmp_path)
    return tmp_path


# Interpolation and cascade
def test_interpolation_between_and_beyond_codes():
    print("S21 of a line 2 degrees a code, between codes and past both ends")
    controls = curve_control(np.arange(CODES))
    matrices = np.array([line_matrix(SLOPE_DEG * code, magnitude=0.5 + 0.001 * code) for code in range(CODES)])
    values = step2_post.interpolate_s([curve_control(10.5), curve_control(-2), curve_control(65)], controls, matrices)
    phases = np.degrees(np.angle(values[:, 1, 0]))
    assert phases[0] == pytest.approx(-21.0)
    assert abs(values[0, 1, 0]) == pytest.approx(0.5105)
    assert phases[1] == pytest.approx(4.0)
    assert wrapped(phases[2] - SLOPE_DEG * 65) == pytest.approx(0, abs=1e-9)
    assert abs(values[:, 0, 0]).max() == pytest.approx(0)


def test_interpolation_across_the_phase_cut():
    print("a curve that passes -180 degrees is interpolated on its unwrapped phase")
    controls = np.array([0.3, 0.4])
    matrices = np.array([line_matrix(-170), line_matrix(-190)])
    value = step2_post.interpolate_s(0.35, controls, matrices)[0, 1, 0]
    assert wrapped(np.degrees(np.angle(value)) + 180) == pytest.approx(0, abs=1e-9)
    assert abs(value) == pytest.approx(0.5)


def test_interpolation_rejects_a_folded_curve():
    matrices = np.array([line_matrix(0), line_matrix(-2), line_matrix(-4)])
    with pytest.raises(rf.MeasurementError):
        step2_post.interpolate_s(0.4, np.array([0.3, 0.5, 0.45]), matrices)


def test_cascade_phase_adds_through_a_thru():
    print("two matched lines through an ideal thru")
    s_a = np.array([line_matrix(-100), line_matrix(-150)])
    s_b = np.array([line_matrix(-60), line_matrix(-120)])
    phase = step2_post.cascade_phase(s_a, s_b, thru())
    assert wrapped(phase[0] + 160) == pytest.approx(0, abs=1e-9)
    assert phase[1] - phase[0] == pytest.approx(-110, abs=1e-9)


def test_cascade_phase_matches_skrf_with_the_interstage():
    print("a mismatched pair through the interstage case at 60.5 GHz, against skrf's own cascade")
    case = cascade_post.read_interstage(CASES, "interstage_pi_shunt.dat")
    index = rf.frequency_index(case, 60.5e9)
    interstage = skrf.Network(frequency=FREQUENCY, s=case.s[index:index + 1], z0=50)
    s_a = np.array([[[0.2 + 0.1j, 0.4 - 0.3j], [0.4 - 0.3j, -0.1 + 0.2j]]])
    s_b = np.array([[[-0.15j, 0.1 + 0.5j], [0.1 + 0.5j, 0.25]]])
    direct = (skrf.Network(frequency=FREQUENCY, s=s_a, z0=50) ** interstage
              ** skrf.Network(frequency=FREQUENCY, s=s_b, z0=50))
    phase = step2_post.cascade_phase(s_a, s_b, interstage)
    assert wrapped(phase[0] - np.degrees(np.angle(direct.s[0, 1, 0]))) == pytest.approx(0, abs=1e-9)


def test_cascade_phase_needs_equal_points():
    with pytest.raises(rf.MeasurementError):
        step2_post.cascade_phase(np.array([line_matrix(0)]), np.array([line_matrix(0)] * 2), thru())


def test_mapped_codes_hold_127():
    assert step2_post.mapped_codes(0) == (0, 0)
    assert step2_post.mapped_codes(95) == (63, 32)
    assert step2_post.mapped_codes(126) == (63, 63)
    assert step2_post.mapped_codes(127) == (63, 63)
    with pytest.raises(rf.MeasurementError):
        step2_post.mapped_codes(128)


# The whole reduction on a run folder
def test_main_figures(run_folder, capsys):
    print("whole reduction on two stages settling with a 0.2 us time constant")
    step2_post.main(str(run_folder))
    values = figures(capsys.readouterr().out)
    assert values["settle_rise_us"] == pytest.approx(1e6 * expected_settle(2 * 0.63), abs=0.006)
    assert values["settle_fall_us"] == pytest.approx(1e6 * expected_settle(2 * 0.63), abs=0.006)
    assert values["settle_95_us"] == pytest.approx(1e6 * expected_settle(0.63 + 0.32), abs=0.006)
    assert values["settle_127_us"] == pytest.approx(1e6 * expected_settle(0.31), abs=0.006)
    assert values["settle_us"] == values["settle_rise_us"]
    assert values["span_deg"] == pytest.approx(252, abs=0.01)
    assert values["hold127_deg"] == pytest.approx(0, abs=0.01)
    assert values["code_errors"] == 0
    for word in (126, 0, 95, 127):
        assert values[f"phase_error_p{word}_deg"] == pytest.approx(0, abs=0.01)
    assert values["stage_a_slope_max_deg_per_v"] == pytest.approx(200)


def test_main_measures_a_wrong_hold(run_folder, capsys):
    print("word 127 settling 3 mV above word 126 on stage B")
    write_transient(run_folder, shift_127=3e-3)
    step2_post.main(str(run_folder))
    values = figures(capsys.readouterr().out)
    assert values["hold127_deg"] == pytest.approx(0.6, abs=0.01)
    assert values["phase_error_p127_deg"] == pytest.approx(0.6, abs=0.01)
    assert values["code_errors"] == 0


def test_main_counts_a_wrong_code(run_folder, capsys):
    print("word 127 settling 8 mV off, over half an LSB of 10 mV")
    write_transient(run_folder, shift_127=8e-3)
    step2_post.main(str(run_folder))
    values = figures(capsys.readouterr().out)
    assert values["code_errors"] == 1
    assert values["hold127_deg"] == pytest.approx(1.6, abs=0.01)


def test_main_reports_a_slow_step(run_folder):
    print("a time constant of 0.6 us, which leaves the hold window still moving")
    write_transient(run_folder, tau=0.6e-6)
    with pytest.raises(rf.MeasurementError, match="never settles"):
        step2_post.main(str(run_folder))


@pytest.mark.parametrize("damage", ["missing op", "missing stage", "garbled op", "garbled transient",
                                    "short transient", "late update", "folded curve", "two frequencies",
                                    "interstage at two frequencies", "garbled interstage"])
def test_main_fails(run_folder, damage):
    print(f"run folder with {damage}")
    if damage == "missing op":
        (run_folder / "curve_op_17.dat").unlink()
    elif damage == "missing stage":
        (run_folder / "curve_stageb_63.dat").unlink()
    elif damage == "garbled op":
        (run_folder / "curve_op_5.dat").write_text("1.2 0.35 1.2 0.35 1.2 0.35\n")
    elif damage == "garbled transient":
        lines = (run_folder / "step2_tran.dat").read_text().splitlines()
        lines[900] = lines[900].replace("e", "x", 1)
        (run_folder / "step2_tran.dat").write_text("\n".join(lines) + "\n")
    elif damage == "short transient":
        write_transient(run_folder, end=12e-6)
    elif damage == "late update":
        write_transient(run_folder, bits_late=True)
    elif damage == "folded curve":
        (run_folder / "curve_op_30.dat").write_text(" ".join(["1.2 0.2"] * 4) + "\n")
    elif damage == "two frequencies":
        text = (run_folder / "curve_stagea_3.dat").read_text()
        (run_folder / "curve_stagea_3.dat").write_text(text + text.replace("6.05", "6.10"))
    elif damage == "interstage at two frequencies":
        text = (run_folder / "curve_interstage.dat").read_text()
        (run_folder / "curve_interstage.dat").write_text(text + text.replace("6.05", "6.10"))
    elif damage == "garbled interstage":
        shutil.copy(os.path.join(CASES, "interstage_garbled.dat"), run_folder / "curve_interstage.dat")
    with pytest.raises(rf.MeasurementError):
        step2_post.main(str(run_folder))


def test_main_refuses_a_missing_interstage(run_folder):
    (run_folder / "curve_interstage.dat").unlink()
    with pytest.raises(rf.MeasurementError, match="curve_interstage.dat"):
        step2_post.main(str(run_folder))
