"""Tests of the Touchstone export."""

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

import rfmeasure as rf
import touchstone

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "touchstone.py")
FREQUENCIES = np.linspace(57e9, 64e9, 15)


def known_s(code):
    """S11, S21, S12, S22 of a lossy, code-dependent two-port."""
    s11 = 0.1 * np.exp(1j * np.radians(30 + code))
    s21 = 0.4 * np.exp(-1j * np.radians(2.0 * code + 10 * (FREQUENCIES - 57e9) / 1e9))
    s12 = 0.9 * s21
    s22 = 0.2 * np.exp(-1j * np.radians(45))
    return [s11 * np.ones(len(FREQUENCIES)), s21, s12, s22 * np.ones(len(FREQUENCIES))]


def write_codes(folder, codes=64):
    for code in range(codes):
        with open(folder / f"code_{code}.dat", "w") as handle:
            for index, frequency in enumerate(FREQUENCIES):
                columns = []
                for s in known_s(code):
                    columns += [frequency, s[index].real, s[index].imag]
                handle.write(" ".join(f"{c:.12e}" for c in columns) + "\n")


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


def write_stages(folder, codes=64):
    """Stage files as the cascade bench writes them, stage B offset from stage A."""
    for prefix, offset in (("stagea_", 0), ("stageb_", 100)):
        for code in range(codes):
            with open(folder / f"{prefix}{code}.dat", "w") as handle:
                for index, frequency in enumerate(FREQUENCIES):
                    columns = []
                    for s in known_s(code + offset):
                        columns += [frequency, s[index].real, s[index].imag]
                    handle.write(" ".join(f"{c:.12e}" for c in columns) + "\n")


def write_netlist(path, line=".param interstage_r=0.5 interstage_l=40p interstage_c=6f"):
    path.write_text(f"* wire for the test\n{line}\n")
    return str(path)


def chain(s11, s21, s12, s22):
    """ABCD matrices of a two-port in 50 ohm."""
    z0 = 50.0
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.moveaxis(np.array([[a, b], [c, d]]), -1, 0)


def test_cascade_states_match_a_hand_cascade(tmp_path):
    print("127 phase words from two known stages and a pi wire")
    run = tmp_path / "typical"
    run.mkdir()
    write_stages(run)
    netlist = write_netlist(tmp_path / "wire.spice")
    paths = touchstone.write_states(str(run), str(tmp_path / "out"), "typical", netlist)
    assert len(paths) == 127
    assert os.path.basename(paths[95]) == "fencephase2_typical_p095.s2p"

    # Chain stage A at min(P, 63), the wire and stage B at P - CODEA by hand.
    omega = 2 * np.pi * FREQUENCIES
    z, y = 0.5 + 1j * omega * 40e-12, 1j * omega * 6e-15
    shunt = np.moveaxis(np.array([[np.ones_like(y), 0 * y], [y, np.ones_like(y)]]), -1, 0)
    series = np.moveaxis(np.array([[np.ones_like(z), z], [0 * z, np.ones_like(z)]]), -1, 0)
    for state, code_a, code_b in ((0, 0, 0), (40, 40, 0), (63, 63, 0), (64, 63, 1), (126, 63, 63)):
        total = chain(*known_s(code_a)) @ shunt @ series @ shunt @ chain(*known_s(code_b + 100))
        a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
        s21 = 2 / (a + b / 50 + c * 50 + d)
        network = skrf.Network(paths[state])
        assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-9)

    print("comment names the phase word, its codes and the hold at 126")
    with open(paths[64]) as handle:
        head = handle.read(400)
    assert "phase word 64 (CODEA 63, CODEB 1)" in head and "127 is held at 126" in head


def test_cascade_without_wire_fails(tmp_path):
    write_stages(tmp_path)
    netlist = write_netlist(tmp_path / "wire.spice", ".param interstage_r=0.5 interstage_l=40p")
    with pytest.raises(rf.MeasurementError, match="interstage_c"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical", netlist)
    assert not (tmp_path / "out").exists()


def test_cascade_missing_stage_file_fails(tmp_path):
    write_stages(tmp_path)
    (tmp_path / "stageb_63.dat").unlink()
    with pytest.raises(rf.MeasurementError, match="stageb_63"):
        touchstone.write_states(str(tmp_path), str(tmp_path / "out"), "typical")
