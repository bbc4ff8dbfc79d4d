"""Tests of the Touchstone export."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

import rfmeasure as rf
import touchstone

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "touchstone.py")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCIES = np.linspace(57e9, 64e9, 15)
WIDE = np.linspace(40e9, 80e9, 81)


def known_s(code, frequencies=FREQUENCIES):
    """S11, S21, S12, S22 of a lossy, code-dependent two-port."""
    s11 = 0.1 * np.exp(1j * np.radians(30 + code))
    s21 = 0.4 * np.exp(-1j * np.radians(2.0 * code + 10 * (frequencies - 57e9) / 1e9))
    s12 = 0.9 * s21
    s22 = 0.2 * np.exp(-1j * np.radians(45))
    return [s11 * np.ones(len(frequencies)), s21, s12, s22 * np.ones(len(frequencies))]


def write_two_port(path, s_columns, frequencies):
    """One wrdata file of s_1_1 s_2_1 s_1_2 s_2_2, as ngspice writes it."""
    with open(path, "w") as handle:
        for index, frequency in enumerate(frequencies):
            columns = []
            for s in s_columns:
                columns += [frequency, s[index].real, s[index].imag]
            handle.write(" ".join(f"{c:.12e}" for c in columns) + "\n")


def write_codes(folder, codes=64, frequencies=FREQUENCIES):
    for code in range(codes):
        write_two_port(folder / f"code_{code}.dat", known_s(code, frequencies), frequencies)


def test_known_two_port_round_trips(tmp_path):
    print("64 codes of a known two-port to .s2p and back")
    run = tmp_path / "typical"
    run.mkdir()
    write_codes(run)
    paths = touchstone.write_codes(str(run), str(tmp_path / "out"), "typical")
    assert len(paths) == 64
    assert os.path.basename(paths[7]) == "fencephase_typical_code07.s2p"

    for code in (0, 7, 63):
        network = skrf.Network(paths[code])
        s11, s21, s12, s22 = known_s(code)
        assert network.nports == 2
        assert network.f == pytest.approx(FREQUENCIES)
        assert network.z0 == pytest.approx(50)
        assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-9)
        assert network.s[:, 0, 1] == pytest.approx(s12, abs=1e-9)
        assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-9)
        assert network.s[:, 1, 1] == pytest.approx(s22, abs=1e-9)

    print("comment line names the corner, the code and the run")
    with open(paths[7]) as handle:
        first = handle.readline()
    assert "code 7" in first and "typical" in first and str(run) in first


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "code_40.dat").unlink()
    with pytest.raises(rf.MeasurementError, match="missing"):
        touchstone.write_codes(str(tmp_path), str(tmp_path / "out"), "typical")
    assert not (tmp_path / "out").exists()


def test_short_sweep_fails_from_the_command_line(tmp_path):
    print("32 codes given to the script")
    write_codes(tmp_path, codes=32)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_32.dat" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_codes(tmp_path)
    (tmp_path / "code_12.dat").write_text("5.7e10 0.1 0.0 5.7e10 garbled\n")
    with pytest.raises(rf.MeasurementError, match="code_12"):
        touchstone.write_codes(str(tmp_path), str(tmp_path / "out"), "typical")


def write_stages(folder, codes=64, frequencies=FREQUENCIES):
    """Stage files as the cascade bench writes them, stage B offset from stage A."""
    for prefix, offset in (("stagea_", 0), ("stageb_", 100)):
        for code in range(codes):
            write_two_port(folder / f"{prefix}{code}.dat", known_s(code + offset, frequencies), frequencies)


def write_interstage(folder, case="interstage_pi_shunt.dat"):
    """The interstage file of a run: a pi section with 10 kohm at port 1, as ngspice wrote it."""
    shutil.copy(os.path.join(CASES, case), folder / "interstage.dat")


def chain(s11, s21, s12, s22):
    """ABCD matrices of a two-port in 50 ohm."""
    z0 = 50.0
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.moveaxis(np.array([[a, b], [c, d]]), -1, 0)


def pi_section(frequencies):
    """ABCD matrices of the interstage case: 10 kohm and 4 fF, 0.1 ohm and 25 pH, 4 fF."""
    omega = 2 * np.pi * frequencies
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    z, y = 0.1 + 1j * omega * 25e-12, 1j * omega * 4e-15
    shunt_in = np.moveaxis(np.array([[one, zero], [y + 1 / 10e3, one]]), -1, 0)
    series = np.moveaxis(np.array([[one, z], [zero, one]]), -1, 0)
    shunt_out = np.moveaxis(np.array([[one, zero], [y, one]]), -1, 0)
    return shunt_in @ series @ shunt_out


def scattering(abcd):
    """S11, S21, S12, S22 of ABCD matrices in 50 ohm."""
    z0 = 50.0
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    total = a + b / z0 + c * z0 + d
    return [(a + b / z0 - c * z0 - d) / total, 2 / total, 2 * (a * d - b * c) / total, (-a + b / z0 - c * z0 + d) / total]


def check_hand_cascade(paths, frequencies):
    """Chain stage A at min(P, 63), the interstage net and stage B at P - CODEA by hand."""
    for state, code_a, code_b in ((0, 0, 0), (40, 40, 0), (63, 63, 0), (64, 63, 1), (126, 63, 63)):
        total = (chain(*known_s(code_a, frequencies)) @ pi_section(frequencies)
                 @ chain(*known_s(code_b + 100, frequencies)))
        network = skrf.Network(paths[state])
        assert network.f == pytest.approx(frequencies)
        assert network.s[:, 1, 0] == pytest.approx(scattering(total)[1], abs=1e-8)


def test_cascade_states_match_a_hand_cascade(tmp_path):
    print("127 phase words from two known stages and the interstage case")
    run = tmp_path / "typical"
    run.mkdir()
    write_stages(run)
    write_interstage(run)
    paths = touchstone.write_states(str(run), str(tmp_path / "out"), "typical")
    assert len(paths) == 127
    assert os.path.basename(paths[95]) == "fencephase2_typical_p095.s2p"
    check_hand_cascade(paths, FREQUENCIES)

    print("comment names the phase word, its codes and the hold at 126")
    with open(paths[64]) as handle:
        head = handle.read(400)
    assert "phase word 64 (CODEA 63, CODEB 1)" in head and "127 is held at 126" in head


def test_cascade_without_interstage_fails(tmp_path):
    write_stages(tmp_path)
    with pytest.raises(rf.MeasurementError, match="interstage.dat"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical")
    assert not (tmp_path / "out").exists()


def test_cascade_garbled_interstage_fails(tmp_path):
    print("interstage file cut short, given to the script")
    write_stages(tmp_path)
    write_interstage(tmp_path, "interstage_garbled.dat")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out"), "--cascade"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "interstage.dat" in result.stderr
    assert not (tmp_path / "out").exists()


def test_cascade_missing_stage_file_fails(tmp_path):
    write_stages(tmp_path)
    write_interstage(tmp_path)
    (tmp_path / "stageb_63.dat").unlink()
    with pytest.raises(rf.MeasurementError, match="stageb_63"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical")


def write_wide_interstage(folder, frequencies=WIDE):
    """The interstage case computed on another grid, as the wide run would simulate it."""
    write_two_port(folder / "interstage.dat", scattering(pi_section(frequencies)), frequencies)


def test_wide_codes_round_trip(tmp_path):
    print("64 codes from 40 to 80 GHz in 81 points to .s2p and back")
    run = tmp_path / "typical"
    run.mkdir()
    write_codes(run, frequencies=WIDE)
    paths = touchstone.write_codes(str(run), str(tmp_path / "out"), "typical", "wide")
    assert len(paths) == 64
    assert os.path.basename(paths[0]) == "fencephase_typical_wide_code00.s2p"
    assert os.path.basename(paths[63]) == "fencephase_typical_wide_code63.s2p"

    for code in (0, 63):
        network = skrf.Network(paths[code])
        s11, s21, s12, s22 = known_s(code, WIDE)
        assert len(network.f) == 81
        assert network.f[0] == pytest.approx(40e9) and network.f[-1] == pytest.approx(80e9)
        assert network.f == pytest.approx(WIDE)
        assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-9)
        assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-9)


def test_wide_case_interstage_matches_the_narrow_case(tmp_path):
    print("computed interstage at 57 to 64 GHz against the file ngspice wrote")
    write_wide_interstage(tmp_path, FREQUENCIES)
    computed = rf.read_two_port(str(tmp_path / "interstage.dat"))
    simulated = rf.read_two_port(os.path.join(CASES, "interstage_pi_shunt.dat"))
    assert computed.s == pytest.approx(simulated.s, abs=1e-8)


def test_wide_cascade_states_match_a_hand_cascade(tmp_path):
    print("127 phase words from 40 to 80 GHz in 81 points")
    run = tmp_path / "typical"
    run.mkdir()
    write_stages(run, frequencies=WIDE)
    write_wide_interstage(run)
    paths = touchstone.write_states(str(run), str(tmp_path / "out"), "typical", "wide")
    assert len(paths) == 127
    assert os.path.basename(paths[0]) == "fencephase2_typical_wide_p000.s2p"
    assert os.path.basename(paths[126]) == "fencephase2_typical_wide_p126.s2p"
    check_hand_cascade(paths, WIDE)


def test_wide_band_refuses_a_narrow_run(tmp_path):
    print("57 to 64 GHz codes given to the script with --band wide")
    write_codes(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out"), "--band", "wide"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_0.dat holds 15 frequencies from 57 to 64 GHz" in result.stderr
    assert "expected 40 to 80 GHz in 81 points" in result.stderr
    assert not (tmp_path / "out").exists()


def test_narrow_band_refuses_a_wide_run(tmp_path):
    write_codes(tmp_path, frequencies=WIDE)
    with pytest.raises(rf.MeasurementError, match="expected 57 to 64 GHz in 15 points"):
        touchstone.write_codes(str(tmp_path), str(tmp_path / "out"), "typical")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("grid, found", [
    (np.linspace(40e9, 79.5e9, 80), "80 frequencies from 40 to 79.5 GHz"),
    (np.linspace(40e9, 80e9, 41), "41 frequencies from 40 to 80 GHz"),
    (np.linspace(40.5e9, 80.5e9, 81), "81 frequencies from 40.5 to 80.5 GHz"),
])
def test_wide_band_refuses_another_grid(tmp_path, grid, found):
    print(f"codes with {found}")
    write_codes(tmp_path, frequencies=grid)
    with pytest.raises(rf.MeasurementError, match=f"code_0.dat holds {found}"):
        touchstone.write_codes(str(tmp_path), str(tmp_path / "out"), "typical", "wide")


def test_wide_code_cut_short_fails(tmp_path):
    print("code 12 of a wide run stopping at 60 GHz")
    write_codes(tmp_path, frequencies=WIDE)
    path = tmp_path / "code_12.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:41]))
    with pytest.raises(rf.MeasurementError, match="code 12 has another frequency grid"):
        touchstone.write_codes(str(tmp_path), str(tmp_path / "out"), "typical", "wide")


def test_wide_garbled_stage_fails(tmp_path):
    write_stages(tmp_path, frequencies=WIDE)
    write_wide_interstage(tmp_path)
    path = tmp_path / "stagea_30.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[50] = lines[50][:70] + "\n"
    path.write_text("".join(lines))
    with pytest.raises(rf.MeasurementError, match="stagea_30.dat:51"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical", "wide")


def test_wide_cascade_refuses_a_narrow_interstage(tmp_path):
    print("wide stages with the 57 to 64 GHz interstage case, given to the script")
    write_stages(tmp_path, frequencies=WIDE)
    write_interstage(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(tmp_path / "out"), "--cascade",
                             "--band", "wide"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "interstage.dat holds 15 frequencies" in result.stderr
    assert not (tmp_path / "out").exists()


def test_wide_cascade_missing_interstage_fails(tmp_path):
    write_stages(tmp_path, frequencies=WIDE)
    with pytest.raises(rf.MeasurementError, match="interstage.dat"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical", "wide")
