"""Reduce the step bench's phase curve and transient."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

TOLERANCE_DEG = 1.0
HOLD = 0.5e-6
STEPS = [("rise", 3.03e-6, 7.0e-6, 63), ("fall", 7.03e-6, 11.0e-6, 0)]
SINGLE_BITS = [(1, 11.03e-6), (2, 13.03e-6), (4, 15.03e-6), (8, 17.03e-6), (16, 19.03e-6), (32, 21.03e-6)]
SEGMENT = 2.0e-6


def read_curve(folder):
    controls, phases = [], []
    for code in range(64):
        row = rf.read_columns(os.path.join(folder, f"curve_op_{code}.dat"), 4)[0]
        network = rf.read_two_port(os.path.join(folder, f"curve_sp_{code}.dat"))
        controls.append((row[1] + row[3]) / 2)
        phases.append(np.angle(network.s[0, 1, 0]))
    return np.array(controls), np.degrees(np.unwrap(phases))


def phase_of_control(control, curve_controls, curve_phases):
    """Interpolate the curve, extending its end slopes past the swept range."""
    if np.any(np.diff(curve_controls) <= 0):
        raise rf.MeasurementError("the control voltage is not monotonic in the code")
    phase = np.interp(control, curve_controls, curve_phases)
    low = control < curve_controls[0]
    high = control > curve_controls[-1]
    slope_low = (curve_phases[1] - curve_phases[0]) / (curve_controls[1] - curve_controls[0])
    slope_high = (curve_phases[-1] - curve_phases[-2]) / (curve_controls[-1] - curve_controls[-2])
    phase[low] = curve_phases[0] + slope_low * (control[low] - curve_controls[0])
    phase[high] = curve_phases[-1] + slope_high * (control[high] - curve_controls[-1])
    return phase


def settle_and_hold(time, phase, start, end):
    """Settling time from start, and the mask and mean phase of the hold window before end."""
    window = (time >= start) & (time <= end)
    settle = rf.settling_time(time[window], phase[window], start, TOLERANCE_DEG, HOLD)
    tail = window & (time >= end - HOLD)
    return settle, tail, phase[tail].mean()


def half_steps(controls):
    """Half the control step from each code to its nearer neighbour, which the tap table sets."""
    steps = np.abs(np.diff(np.asarray(controls, float)))
    if steps.size < 1 or not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise rf.MeasurementError("the control curve needs distinct finite codes")
    nearer = np.minimum(np.append(steps, np.inf), np.insert(steps, 0, np.inf))
    return nearer / 2


def main(folder):
    print("reading the 64-code phase curve", flush=True)
    curve_controls, curve_phases = read_curve(folder)
    slopes = np.diff(curve_phases) / np.diff(curve_controls)
    rf.print_figure("slope_max_deg_per_v", rf.worst_high(abs(slopes)))

    print("reading the transient", flush=True)
    data = rf.read_columns(os.path.join(folder, "step_tran.dat"), 8)
    time = data[:, 0]
    control = (data[:, 1] + data[:, 3]) / 2
    phase = phase_of_control(control, curve_controls, curve_phases)

    # full-scale steps
    settled = {}
    times = []
    for name, start, end, code in STEPS:
        settle, _, settled[code] = settle_and_hold(time, phase, start, end)
        rf.print_figure(f"settle_{name}_us", 1e6 * settle)
        times.append(settle)
        expected = curve_phases[code]
        rf.print_figure(f"phase_error_code{code}_deg", abs(settled[code] - expected))
    rf.print_figure("settle_us", 1e6 * rf.worst_high(times))
    rf.print_figure("span_deg", abs(settled[63] - settled[0]))

    # one bit at a time through the controller
    errors = []
    for code, start in SINGLE_BITS:
        tail = (time >= start + SEGMENT - 0.3e-6) & (time <= start + SEGMENT - 0.05e-6)
        if np.count_nonzero(tail) < 2:
            raise rf.MeasurementError(f"no samples at the end of code {code}")
        errors.append(abs(control[tail].mean() - curve_controls[code]))
    bounds = half_steps(curve_controls)[[code for code, _ in SINGLE_BITS]]
    rf.print_figure("code_check_worst_mv", 1e3 * rf.worst_high(errors))
    rf.print_figure("code_check_errors", int(np.count_nonzero(np.array(errors) > bounds)))

