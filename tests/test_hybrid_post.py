"""Hybrid post script tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("hybrid_post", ROOT / "benches" / "hybrid_post.py")
hybrid_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hybrid_post)

FREQUENCY = np.linspace(57e9, 64e9, 71)


def ideal_hybrid(thru=-1j / np.sqrt(2), cpl=-1 / np.sqrt(2), iso=0.02, match=0.01):
    """Symmetric reciprocal hybrid, ports IN THRU CPL ISO, the same at every frequency."""
    one = np.array([
        [match, thru, cpl, iso],
        [thru, match, iso, cpl],
        [cpl, iso, match, thru],
        [iso, cpl, thru, match],
    ], dtype=complex)
    return np.repeat(one[np.newaxis], len(FREQUENCY), axis=0)


def write_table(path, frequency, s):
    names = ["frequency"]
    for i in range(1, 5):
        for j in range(1, 5):
            names += [f"S_{i}_{j}"] * 2
    rows = [" ".join(names)]
    for f, matrix in zip(frequency, s):
        values = [f]
        for z in matrix.reshape(-1):
            values += [z.real, z.imag]
        rows.append(" ".join(f"{v:.9e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def reduce(s):
    return hybrid_post.figures(hybrid_post.to_network(FREQUENCY, s))


def test_ideal_hybrid():
    print("reducing an ideal quadrature hybrid")
    result = reduce(ideal_hybrid())
    assert result["hybrid_rl_min_db"] == pytest.approx(40.0, abs=1e-6)
    assert result["hybrid_iso_min_db"] == pytest.approx(33.9794, abs=1e-3)
    assert result["hybrid_thru_db_60"] == pytest.approx(-3.0103, abs=1e-3)
    assert result["hybrid_cpl_db_60"] == pytest.approx(-3.0103, abs=1e-3)
    assert result["hybrid_quad_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["hybrid_loss_db"] == pytest.approx(0.0, abs=1e-6)


def test_lossy_unbalanced_hybrid():
    print("reducing a lossy hybrid with 80 deg between its outputs")
    thru = 0.7 * np.exp(-1j * np.radians(80))
    cpl = -0.6
    result = reduce(ideal_hybrid(thru=thru, cpl=cpl))
    assert result["hybrid_thru_db_60"] == pytest.approx(20 * np.log10(0.7), abs=1e-6)
    assert result["hybrid_cpl_db_60"] == pytest.approx(20 * np.log10(0.6), abs=1e-6)
    assert result["hybrid_quad_err_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result["hybrid_loss_db"] == pytest.approx(-10 * np.log10(0.49 + 0.36), abs=1e-6)
    assert result["hybrid_loss_db"] > 0


def test_isolation_and_quadrature_in_either_sense():
    print("checking that the sense of quadrature does not matter")
    lead = reduce(ideal_hybrid(thru=1j / np.sqrt(2)))
    lag = reduce(ideal_hybrid(thru=-1j / np.sqrt(2)))
    assert lead["hybrid_quad_err_deg"] == pytest.approx(0.0, abs=1e-6)
    assert lag["hybrid_quad_err_deg"] == pytest.approx(0.0, abs=1e-6)

    print("checking that a halved isolation wave moves the figure by 6 dB")
    half = reduce(ideal_hybrid(iso=0.01))
    assert half["hybrid_iso_min_db"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_worst_picks(order):
    print(f"checking worst-of picks, {order}")
    s = ideal_hybrid()
    iso = np.full(len(FREQUENCY), 0.01, dtype=complex)
    match = np.full(len(FREQUENCY), 0.01, dtype=complex)
    thru = np.full(len(FREQUENCY), -1j / np.sqrt(2))
    worst, best = (10, 60) if order == "low_first" else (60, 10)
    iso[worst] = 0.05
    match[best] = 0.03
    thru[worst] = -0.5j
    thru[best] = 0.7 * np.exp(-1j * np.radians(95))
    s[:, 3, 0] = s[:, 0, 3] = iso
    s[:, 2, 2] = match
    s[:, 1, 0] = s[:, 0, 1] = thru

    result = reduce(s)
    assert result["hybrid_iso_min_db"] == pytest.approx(-20 * np.log10(0.05), abs=1e-6)
    assert result["hybrid_rl_min_db"] == pytest.approx(-20 * np.log10(0.03), abs=1e-6)
    assert result["hybrid_loss_db"] == pytest.approx(-10 * np.log10(0.25 + 0.5), abs=1e-6)
    assert result["hybrid_quad_err_deg"] == pytest.approx(5.0, abs=1e-6)

    assert hybrid_post.worst_min([3.0, 1.0]) == 1.0
    assert hybrid_post.worst_min([1.0, 3.0]) == 1.0
    assert hybrid_post.worst_max([3.0, 1.0]) == 3.0
    assert hybrid_post.worst_max([1.0, 3.0]) == 3.0


def test_round_trip_through_file(tmp_path):
    print("reading back a written table")
    s = ideal_hybrid()
    write_table(tmp_path / "hybrid_s.txt", FREQUENCY, s)
    frequency, read = hybrid_post.read_s_matrix(tmp_path / "hybrid_s.txt")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read, s, atol=1e-8)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("running the script on a written table")
    write_table(tmp_path / "hybrid_s.txt", FREQUENCY, ideal_hybrid())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["hybrid_post.py"])
    assert hybrid_post.main() == 0
    printed = capsys.readouterr().out
    assert "hybrid_iso_min_db = 33.9794" in printed
    assert (tmp_path / "hybrid.s4p").is_file()


def test_missing_file_fails(tmp_path, monkeypatch):
    print("checking that a missing table fails")
    with pytest.raises(FileNotFoundError):
        hybrid_post.read_s_matrix(tmp_path / "hybrid_s.txt")
    monkeypatch.setattr("sys.argv", ["hybrid_post.py", str(tmp_path)])
    assert hybrid_post.main() != 0


@pytest.mark.parametrize("damage", ["empty", "header", "number", "short_row", "nan", "order"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"checking that a garbled table fails ({damage})")
    path = tmp_path / "hybrid_s.txt"
    write_table(path, FREQUENCY, ideal_hybrid())
    lines = path.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "header":
        lines[0] = lines[0].replace("S_4_1", "S_4_9")
    elif damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-2])
    elif damage == "nan":
        fields = lines[5].split()
        fields[3] = "nan"
        lines[5] = " ".join(fields)
    elif damage == "order":
        lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        hybrid_post.read_s_matrix(path)


def test_narrow_band_fails():
    print("checking that data short of the band fails")
    frequency = np.linspace(58e9, 64e9, 61)
    s = np.repeat(ideal_hybrid()[:1], len(frequency), axis=0)
    with pytest.raises(ValueError):
        hybrid_post.figures(hybrid_post.to_network(frequency, s))
