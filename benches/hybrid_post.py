#!/usr/bin/env python3
"""Hybrid four-port reduction"""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

PORTS = 4
BAND_HZ = (57e9, 64e9)
SPOT_HZ = 60e9
DATA_NAME = "hybrid_s.txt"


def read_s_matrix(path):
    """Read the wrdata table of the .sp run into frequencies and an S array of shape (n, 4, 4)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no S-parameter data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two frequency points")

    # check the header: frequency, then a real and an imaginary column per S_i_j
    header = lines[0]
    expected = ["frequency"]
    for i in range(1, PORTS + 1):
        for j in range(1, PORTS + 1):
            expected += [f"S_{i}_{j}"] * 2
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise ValueError(f"{path}: unexpected header {' '.join(header[:6])} ...")

    # parse the rows
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise ValueError(f"{path}: rows do not all have {len(expected)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")

    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies are not ascending")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return frequency, values.reshape(len(frequency), PORTS, PORTS)


def to_network(frequency, s):
    """Wrap the S matrix in a 50 ohm scikit-rf network."""
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def worst_min(values):
    return float(np.min(values))


def worst_max(values):
    return float(np.max(values))


def in_band(network):
    low, high = BAND_HZ
    f = network.f
    if f[0] > low * (1 + 1e-6) or f[-1] < high * (1 - 1e-6):
        raise ValueError(f"data spans {f[0]/1e9:.3f} to {f[-1]/1e9:.3f} GHz, not {low/1e9:g} to {high/1e9:g} GHz")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return network[keep]


def figures(network):
    """Reduce the hybrid (1 IN, 2 THRU, 3 CPL, 4 ISO) to its figures, worst over the band."""
    band = in_band(network)
    s = band.s

    # floor the magnitudes so that a perfect null prints a number, not inf
    magnitude = np.maximum(np.abs(s), 1e-15)

    # match at every port
    return_loss = -20 * np.log10(np.max([magnitude[:, n, n] for n in range(PORTS)], axis=0))

    # isolation and pass loss from IN
    isolation = -20 * np.log10(magnitude[:, 3, 0])
    pass_loss = -10 * np.log10(magnitude[:, 1, 0] ** 2 + magnitude[:, 2, 0] ** 2)

    # quadrature error between THRU and CPL, either sense
    difference = np.degrees(np.angle(s[:, 1, 0] / s[:, 2, 0]))
    quadrature_error = np.abs(np.abs(difference) - 90)

    # split at the spot frequency
    thru_db = np.interp(SPOT_HZ, band.f, 20 * np.log10(magnitude[:, 1, 0]))
    cpl_db = np.interp(SPOT_HZ, band.f, 20 * np.log10(magnitude[:, 2, 0]))

    return {
        "hybrid_rl_min_db": worst_min(return_loss),
        "hybrid_iso_min_db": worst_min(isolation),
        "hybrid_thru_db_60": float(thru_db),
        "hybrid_cpl_db_60": float(cpl_db),
        "hybrid_quad_err_deg": worst_max(quadrature_error),
        "hybrid_loss_db": worst_max(pass_loss),
    }


def run_folder():
    return Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))


def main():
    folder = run_folder()
    path = folder / DATA_NAME
    print(f"hybrid_post: reading {path}")
    try:
        frequency, s = read_s_matrix(path)
        network = to_network(frequency, s)
        results = figures(network)
    except (OSError, ValueError) as error:
        print(f"hybrid_post: error: {error}", file=sys.stderr)
        return 1

    # keep a Touchstone copy for the shifter model
    network.write_touchstone(str(folder / "hybrid"))
    print(f"hybrid_post: {len(frequency)} points, wrote {folder / 'hybrid.s4p'}")

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


def print_cpu_time():
    """Print the run's time from run.log, kept out of main so that main reduces a table alone."""
    try:
        rf.print_figure("cpu_s", rf.cpu_seconds(str(run_folder() / "run.log")))
    except rf.MeasurementError as error:
        print(f"hybrid_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    if status == 0:
        status = print_cpu_time()
    sys.exit(status)
