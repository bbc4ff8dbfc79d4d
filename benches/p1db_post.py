"""Reduce the p1db bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

# 10 dBm stopped the slow_cold run with a timestep failure at the control node
HIGHEST_DBM = 8.0
REFERENCE_DBM = -10.0
SWING_DBM = 4.0
FREQUENCY = 60e9
WINDOW = 0.3e-9
COLUMNS = 10
# the deck stops at 1 dB, so a wider bracket means a lost point
WIDEST_BRACKET_DB = 1.0
CODES = (0, 32, 63)


def compression_bracket(powers_dbm, gain_db, drop_db=1.0):
    """Indices of the points either side of the first drop_db of compression, and the fraction between them.

    The points may come in any order. The lowest power is the reference.
    Returns None when no point reaches drop_db.
    """
    powers_dbm = np.asarray(powers_dbm, float)
    gain_db = np.asarray(gain_db, float)
    if powers_dbm.size < 2 or powers_dbm.shape != gain_db.shape:
        raise rf.MeasurementError("a compression sweep needs a power and a gain for each of two points")
    if not np.all(np.isfinite(powers_dbm)) or not np.all(np.isfinite(gain_db)):
        raise rf.MeasurementError("a compression sweep holds a non-finite value")
    order = np.argsort(powers_dbm, kind="stable")
    if np.any(np.diff(powers_dbm[order]) <= 0):
        raise rf.MeasurementError("two points of a compression sweep share a power")
    compression = gain_db[order[0]] - gain_db[order]
    above = np.nonzero(compression >= drop_db)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        raise rf.MeasurementError("compressed already at the lowest power")
    fraction = (drop_db - compression[k - 1]) / (compression[k] - compression[k - 1])
    return int(order[k - 1]), int(order[k]), float(fraction)


def compression_point(powers_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen by drop_db from the lowest-power point."""
    bracket = compression_bracket(powers_dbm, gain_db, drop_db)
    if bracket is None:
        return None
    low, high, fraction = bracket
    return float(powers_dbm[low] + fraction * (powers_dbm[high] - powers_dbm[low]))


def window_mean(time, signal, start):
    """Time-weighted mean of a signal from start to the end."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise rf.MeasurementError("fewer than two samples in the window")
    return float(np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def gain_error(gain_db, base_gain_db, gate_shift, control_shift, gate_offset, control_offset):
    """Gain in dB that the window's mean offsets add, from a rerun at a shifted gate.

    The varactor sees the gate less the control voltage, so the slope is taken against
    that difference and applied to the difference of the offsets.
    """
    step = gate_shift - control_shift
    if abs(step) < 1e-3:
        raise rf.MeasurementError(f"the shifted run moved the varactor by only {1e3 * step:.3g} mV")
    slope = (gain_db - base_gain_db) / step
    return slope, slope * (gate_offset - control_offset)


def read_point(path):
    """Gain, mean gate and control voltages and gate swing of one transient."""
    data = rf.read_columns(path, COLUMNS)
    time = data[:, 0]
    powers = data[:, 9]
    if np.ptp(powers) > 0:
        raise rf.MeasurementError(f"{path} holds more than one input power")
    power = float(powers[0])
    settle = time[-1] - WINDOW
    out = rf.tone_amplitude(time, data[:, 1], FREQUENCY, settle)
    source = rf.tone_amplitude(time, data[:, 5], FREQUENCY, settle)
    available_w = source ** 2 / (8 * 50)
    expected_w = 1e-3 * 10 ** (power / 10)
    if abs(available_w / expected_w - 1) > 0.01:
        raise rf.MeasurementError(f"{path}: source at {power:.3f} dBm gives {available_w:.3g} W")
    if out <= 0:
        raise rf.MeasurementError(f"{path}: no tone at the output")
    gate = data[time >= settle, 3]
    return {
        "power": power,
        "gain": 10 * np.log10(out ** 2 / (2 * 50) / available_w),
        "gate": window_mean(time, data[:, 3], settle),
        "control": window_mean(time, data[:, 7], settle),
        "swing": float(gate.max() - gate.min()) / 2,
    }


def read_sweep(folder, code):
    """Every transient of one code in the order run, the reference first and 4 dBm second."""
    points = []
    while True:
        path = os.path.join(folder, f"p1db_{code}_{len(points)}.dat")
        if not os.path.isfile(path):
            break
        points.append(read_point(path))
    if len(points) < 3:
        raise rf.MeasurementError(f"code {code}: {len(points)} transients, at least 3 expected")
    for index, expected in ((0, REFERENCE_DBM), (1, SWING_DBM)):
        if abs(points[index]["power"] - expected) > 1e-6:
            raise rf.MeasurementError(f"code {code}: transient {index} at {points[index]['power']} dBm, "
                                      f"expected {expected:g} dBm")
    return points


def measure_code(folder, code):
    """Print one code's figures and return its compression point and steady-state estimate."""
    points = read_sweep(folder, code)
    reference = points[0]
    powers = [point["power"] for point in points]
    gains = [point["gain"] for point in points]
    summary = ", ".join(f"{point['power']:.2f}" for point in points)
    print(f"code {code}: {len(points)} transients at {summary} dBm", flush=True)
    rf.print_figure(f"gate_swing_4dbm_code{code}_mv", 1e3 * points[1]["swing"])
    rf.print_figure(f"gain_small_code{code}_db", reference["gain"])

    # no compression up to the top of the sweep
    bracket = compression_bracket(powers, gains)
    if bracket is None:
        if max(powers) < HIGHEST_DBM - 1e-6:
            raise rf.MeasurementError(f"code {code}: the sweep stopped at {max(powers):.2f} dBm "
                                      "with under 1 dB of compression")
        print(f"code {code}: under 1 dB of compression up to {HIGHEST_DBM:g} dBm", flush=True)
        rf.print_figure(f"p1db_code{code}_dbm", HIGHEST_DBM)
        return HIGHEST_DBM, None

    # interpolate the bracket, which must be narrow unless it starts at the reference
    low, high, fraction = bracket
    width = powers[high] - powers[low]
    if width > WIDEST_BRACKET_DB + 1e-6 and low != 0:
        raise rf.MeasurementError(f"code {code}: bracket {powers[low]:.2f} to {powers[high]:.2f} dBm "
                                  f"is wider than {WIDEST_BRACKET_DB:g} dB")
    point = powers[low] + fraction * width
    print(f"code {code}: 1 dB between {powers[low]:.3f} and {powers[high]:.3f} dBm", flush=True)
    rf.print_figure(f"p1db_code{code}_dbm", point)

    # offsets of the window means at the compression point
    offsets = {}
    for name in ("gate", "control"):
        value = points[low][name] + fraction * (points[high][name] - points[low][name])
        offsets[name] = value - reference[name]

    # gain slope at full drive from the bracket end rerun with the gate bias raised
    shifted = read_point(os.path.join(folder, f"p1db_{code}_shifted.dat"))
    matches = [end for end in (points[low], points[high]) if abs(end["power"] - shifted["power"]) < 1e-6]
    if not matches:
        raise rf.MeasurementError(f"code {code}: shifted run at {shifted['power']:.3f} dBm is no bracket end")
    base = matches[0]
    slope, error = gain_error(shifted["gain"], base["gain"],
                              shifted["gate"] - base["gate"], shifted["control"] - base["control"],
                              offsets["gate"], offsets["control"])
    compression_slope = (gains[low] - gains[high]) / width
    estimate = [
        ("gate_offset", "mv", 1e3 * offsets["gate"]),
        ("control_offset", "mv", 1e3 * offsets["control"]),
        ("gain_slope", "db_per_v", slope),
        ("gain_error", "db", error),
        ("p1db_shift", "db", -error / compression_slope),
    ]
    for name, unit, value in estimate:
        rf.print_figure(f"steady_{name}_code{code}_{unit}", value)
    return point, estimate


def main(folder):
    points, estimates = [], []
    for code in CODES:
        point, estimate = measure_code(folder, code)
        points.append(point)
        estimates.append(estimate)
    worst = rf.worst_low(points)
    rf.print_figure("in_p1db_dbm", worst)

    # steady-state estimate at the worst code
    index = int(np.argmin(points))
    if estimates[index] is None:
        print("no code compresses 1 dB within the sweep, so no steady-state estimate", flush=True)
    else:
        print(f"steady-state estimate at code {CODES[index]}", flush=True)
        for name, unit, value in estimates[index]:
            rf.print_figure(f"steady_{name}_{unit}", value)
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "p1db_post")
