"""Reduce the ripple bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

PHASE_LIMIT_DEG = 0.3


def read_point(folder, tag, nodes=2):
    """Control node voltages and S21 phase in degrees at 60 GHz of one operating point."""
    row = rf.read_columns(os.path.join(folder, f"op_{tag}.dat"), 2 * nodes)[0]
    network = rf.read_two_port(os.path.join(folder, f"sp_{tag}.dat"))
    index = rf.frequency_index(network, 60e9)
    return row[1::2], float(np.degrees(np.angle(network.s[index, 1, 0])))


def control_and_phase(folder, code):
    controls, phase = read_point(folder, code)
    return float(controls.mean()), phase


def unwrap_pair(first, second):
    return second - 360 * np.round((second - first) / 360)


def read_waveforms(path, labels):
    """Time and one named waveform a vector of a wrdata transient."""
    data = rf.read_columns(path, 2 * len(labels))
    if not np.all(data[:, 0::2] == data[:, :1]):
        raise rf.MeasurementError(f"{path}: the vectors have different time points")
    return data[:, 0], {label: data[:, 2 * index + 1] for index, label in enumerate(labels)}


def check_supply(amplitude, tag):
    if not 0.04 < amplitude < 0.06:
        raise rf.MeasurementError(f"supply tone at {tag} is {amplitude:.4g} V, not 50 mV")


def ripple(folder, name, frequency, settle):
    time, waveforms = read_waveforms(os.path.join(folder, name), ("vctla", "vctlb", "vbuf", "vdd"))
    return {label: rf.tone_amplitude(time, waveform, frequency, settle) for label, waveform in waveforms.items()}


def reference_deviation(folder, source, gate_slope, control_slope):
    """Phase deviation at 1 MHz per volt on a reference, worst of both loads."""
    data = rf.read_columns(os.path.join(folder, f"ac_{source}.dat"), 12)
    if len(data) != 1 or abs(data[0, 0] - 1e6) > 1:
        raise rf.MeasurementError(f"ac_{source}.dat does not hold 1 MHz alone")
    row = data[0]
    loads = []
    for gate, control in ((1, 4), (7, 10)):
        gate_ac = row[gate] + 1j * row[gate + 1]
        control_ac = row[control] + 1j * row[control + 1]
        loads.append(abs(gate_slope * gate_ac + control_slope * control_ac))
    return rf.worst_high(loads)


def main(folder):
    print("reading phase points", flush=True)
    points = {code: control_and_phase(folder, code) for code in (0, 31, 33, 63)}
    v31, p31 = points[31]
    v33, p33 = points[33]
    v0, p0 = points[0]
    v63, p63 = points[63]
    local = abs(rf.local_slope(p31, unwrap_pair(p31, p33), v31, v33))
    average = abs(rf.local_slope(p0, unwrap_pair(p0, p63), v0, v63))
    rf.print_figure("slope_local_deg_per_v", local)
    rf.print_figure("slope_average_deg_per_v", average)

    # phase per volt on the gate, control node held, from VGB at 0.99 and 1.01 V
    v_low, p_low = control_and_phase(folder, "vgb_low")
    v_high, p_high = control_and_phase(folder, "vgb_high")
    if abs(v_high - v_low) > 0.5e-3:
        raise rf.MeasurementError(f"the control node moved {1e3 * (v_high - v_low):.3g} mV with VGB")
    gate_slope = rf.local_slope(p_low, unwrap_pair(p_low, p_high), 0.99, 1.01)
    control_slope = rf.local_slope(p31, unwrap_pair(p31, p33), v31, v33)
    rf.print_figure("slope_gate_deg_per_v", abs(gate_slope))

    # ripple on each reference that gives the row's 0.3 deg at 1 MHz
    for source in ("vgb", "vrefh", "vrefl"):
        deviation = reference_deviation(folder, source, gate_slope, control_slope)
        rf.print_figure(f"phase_{source}_deg_per_mv", deviation / 1e3)
        rf.print_figure(f"ripple_limit_{source}_mv", 1e3 * PHASE_LIMIT_DEG / deviation)

    for tag, name, frequency, settle in [("1mhz", "ripple_1mhz.dat", 1e6, 3e-6),
                                         ("10mhz", "ripple_10mhz.dat", 10e6, 1.5e-6)]:
        print(f"fitting the {tag} tone", flush=True)
        amplitude = ripple(folder, name, frequency, settle)
        check_supply(amplitude["vdd"], tag)
        control = rf.worst_high([amplitude["vctla"], amplitude["vctlb"]])
        rf.print_figure(f"ripple_vctl_{tag}_uv", 1e6 * control)
        rf.print_figure(f"ripple_vbuf_{tag}_uv", 1e6 * amplitude["vbuf"])
        rf.print_figure(f"phase_{tag}_deg", local * control)
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "ripple_post")
