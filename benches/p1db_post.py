"""Reduce the p1db bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

# 10 dBm stopped the slow_cold run with a timestep failure at the control node
POWERS_DBM = np.array([-10] + list(range(-4, 9)))
FREQUENCY = 60e9
WINDOW = 0.3e-9


def compression_point(powers_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen by drop_db from the first point."""
    powers_dbm = np.asarray(powers_dbm, float)
    gain_db = np.asarray(gain_db, float)
    compression = gain_db[0] - gain_db
    above = np.nonzero(compression >= drop_db)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        raise rf.MeasurementError("compressed already at the lowest power")
    fraction = (drop_db - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(powers_dbm[k - 1] + fraction * (powers_dbm[k] - powers_dbm[k - 1]))


def main(folder):
    points = []
    for code in (0, 32, 63):
        print(f"code {code}", flush=True)
        gains, swing = [], None
        for index, power in enumerate(POWERS_DBM):
            data = rf.read_columns(os.path.join(folder, f"p1db_{code}_{index}.dat"), 6)
            time = data[:, 0]
            settle = time[-1] - WINDOW
            out = rf.tone_amplitude(time, data[:, 1], FREQUENCY, settle)
            source = rf.tone_amplitude(time, data[:, 5], FREQUENCY, settle)
            available_w = source ** 2 / (8 * 50)
            expected_w = 1e-3 * 10 ** (power / 10)
            if abs(available_w / expected_w - 1) > 0.01:
                raise rf.MeasurementError(f"source at {power} dBm gives {available_w:.3g} W")
            gains.append(10 * np.log10(out ** 2 / (2 * 50) / available_w))
            if power == 4:
                gate = data[time >= settle, 3]
                swing = float(gate.max() - gate.min()) / 2
        rf.print_figure(f"gate_swing_4dbm_code{code}_mv", 1e3 * swing)
        rf.print_figure(f"gain_small_code{code}_db", gains[0])
        point = compression_point(POWERS_DBM, gains)
        if point is None:
            print(f"code {code}: under 1 dB of compression up to {POWERS_DBM[-1]} dBm", flush=True)
            point = float(POWERS_DBM[-1])
        rf.print_figure(f"p1db_code{code}_dbm", point)
        points.append(point)
    rf.print_figure("in_p1db_dbm", rf.worst_low(points))


if __name__ == "__main__":
    rf.run(main, "p1db_post")
