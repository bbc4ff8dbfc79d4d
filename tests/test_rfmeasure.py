"""Tests of the shifter measurements."""

from pathlib import Path

import numpy as np
import pytest

import rfmeasure as rf


def write_two_port(path, frequencies, s21, s11=0.1):
    with open(path, "w") as handle:
        for frequency, value in zip(frequencies, s21):
            columns = []
            for s in (s11, value, value, s11):
                s = complex(s)
                columns += [frequency, s.real, s.imag]
            handle.write(" ".join(f"{c:.9e}" for c in columns) + "\n")


def make_sweep(folder, phases_deg, magnitude=0.5, codes=64):
    frequencies = np.linspace(57e9, 64e9, 15)
    for code in range(codes):
        s21 = magnitude * np.exp(1j * np.radians(phases_deg[code])) * np.ones(len(frequencies))
        write_two_port(folder / f"code_{code}.dat", frequencies, s21)


def test_range_of_known_ramp(tmp_path):
    print("ramp of 90 degrees over 64 codes")
    phases = np.linspace(0, -90, 64)
    make_sweep(tmp_path, phases)
    networks = rf.read_code_sweep(tmp_path)
    phase = rf.phase_by_code(networks, 60.5e9)
    assert rf.phase_range(phase) == pytest.approx(90, abs=1e-6)
    assert rf.reversals(phase) == 0


def test_range_unwraps_across_180(tmp_path):
    phases = np.linspace(150, 250, 64)
    make_sweep(tmp_path, phases)
    phase = rf.phase_by_code(rf.read_code_sweep(tmp_path), 57e9)
    assert rf.phase_range(phase) == pytest.approx(100, abs=1e-6)


def test_steering_figures_sum_reversals(tmp_path, capsys):
    print("ramp of 90 degrees with one code stepping back")
    phases = np.linspace(0, -90, 64)
    phases[40] = phases[38]
    make_sweep(tmp_path, phases)
    rf.print_steering(rf.read_code_sweep(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["range_57_deg"]) == pytest.approx(90, abs=1e-6)
    assert float(lines["range_64_deg"]) == pytest.approx(90, abs=1e-6)
    # the same reversal at each of the three frequencies
    assert int(lines["reversals"]) == 3


def test_loss_and_match(tmp_path):
    make_sweep(tmp_path, np.zeros(64), magnitude=0.5)
    networks = rf.read_code_sweep(tmp_path)
    assert rf.worst_high(rf.insertion_loss_db(networks)) == pytest.approx(6.0206, abs=1e-3)
    assert rf.worst_low(rf.return_loss_db(networks)) == pytest.approx(20.0, abs=1e-3)


def test_reversal_counted_against_direction():
    assert rf.reversals([0, -10, -5, -20]) == 1
    assert rf.reversals([0, 10, 5, 20]) == 1
    assert rf.reversals([0, 10, 20, 30]) == 0


def test_largest_step_either_sign():
    print("largest code step, falling and rising curves")
    assert rf.largest_step([0, -1.5, -9.0, -10.0]) == pytest.approx(7.5)
    assert rf.largest_step([0, 1.5, 9.0, 10.0]) == pytest.approx(7.5)
    assert rf.largest_step([0, 7.5, 8.0, 1.0]) == pytest.approx(7.5)


def test_largest_step_refuses_short_or_garbled_curves():
    with pytest.raises(rf.MeasurementError):
        rf.largest_step([3.0])
    with pytest.raises(rf.MeasurementError):
        rf.largest_step([0.0, float("nan"), 2.0])


def test_worst_of_in_both_orders():
    assert rf.worst_high([3.0, 9.5]) == 9.5
    assert rf.worst_high([9.5, 3.0]) == 9.5
    assert rf.worst_low([12.0, 8.0]) == 8.0
    assert rf.worst_low([8.0, 12.0]) == 8.0


def test_local_slope_sign():
    assert rf.local_slope(10.0, 30.0, 0.5, 0.6) == pytest.approx(200.0)
    assert rf.local_slope(30.0, 10.0, 0.5, 0.6) == pytest.approx(-200.0)


def test_tone_amplitude_known_sine():
    time = np.linspace(0, 5e-6, 20001)
    signal = 0.6 + 0.75e-3 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 1e3 * time * 1e-3
    assert rf.tone_amplitude(time, signal, 1e6, 2e-6) == pytest.approx(0.75e-3, rel=1e-3)


def test_settling_time_of_known_exponential():
    time = np.linspace(0, 4e-6, 40001)
    phase = 90 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.2e-6))
    expected = 0.2e-6 * np.log(90.0)
    assert rf.settling_time(time, phase, 1e-6, 1.0, 0.5e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_never_reached_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(rf.MeasurementError):
        rf.settling_time(time, 100 * time / 1e-6, 0, 1.0, 0.2e-6)


def test_missing_code_fails(tmp_path):
    make_sweep(tmp_path, np.zeros(64))
    (tmp_path / "code_17.dat").unlink()
    with pytest.raises(rf.MeasurementError, match="missing"):
        rf.read_code_sweep(tmp_path)


def test_garbled_file_fails(tmp_path):
    make_sweep(tmp_path, np.zeros(64))
    (tmp_path / "code_3.dat").write_text("5.7e10 nan-ish 0\n")
    with pytest.raises(rf.MeasurementError):
        rf.read_code_sweep(tmp_path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("1 2 3\n")
    with pytest.raises(rf.MeasurementError, match="columns"):
        rf.read_columns(path, 12)


def test_frequency_off_grid_fails(tmp_path):
    make_sweep(tmp_path, np.zeros(64))
    with pytest.raises(rf.MeasurementError):
        rf.phase_by_code(rf.read_code_sweep(tmp_path), 61.3e9)


RUSAGE_LOG = Path(__file__).parent / "cases" / "ngspice_rusage.log"


def test_cpu_seconds_reads_the_elapsed_time_of_the_run():
    print("bare rusage after the last analysis, elapsed and analysis times unequal")
    assert rf.cpu_seconds(str(RUSAGE_LOG)) == pytest.approx(10.938)


def test_cpu_seconds_takes_the_last_elapsed_time(tmp_path):
    text = RUSAGE_LOG.read_text()
    log = tmp_path / "run.log"
    first = text.index("Doing analysis", text.index("Doing analysis") + 1)
    log.write_text(text[:first] + "Total elapsed time (seconds) = 4.25 \n" + text[first:])
    assert rf.cpu_seconds(str(log)) == pytest.approx(10.938)


def test_cpu_seconds_refuses_a_figure_before_the_last_analysis(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RUSAGE_LOG.read_text() + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(rf.MeasurementError, match="after"):
        rf.cpu_seconds(str(log))


@pytest.mark.parametrize("value", ["nan-ish", "nan", "0.000", "-3.5"])
def test_cpu_seconds_refuses_a_garbled_time(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text(RUSAGE_LOG.read_text().replace("= 10.938 ", f"= {value} "))
    with pytest.raises(rf.MeasurementError):
        rf.cpu_seconds(str(log))


def test_cpu_seconds_refuses_a_missing_log_or_time(tmp_path):
    with pytest.raises(rf.MeasurementError, match="missing"):
        rf.cpu_seconds(str(tmp_path / "run.log"))
    log = tmp_path / "run.log"
    log.write_text(RUSAGE_LOG.read_text().replace("Total elapsed", "Total analysed"))
    with pytest.raises(rf.MeasurementError, match="no elapsed"):
        rf.cpu_seconds(str(log))
