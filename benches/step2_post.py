"""Reduce the step2 bench's stage curves and transient."""

import os
import sys

import numpy as np
import skrf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cascade_post
import rfmeasure as rf
import step_post

FREQUENCY = 60.5e9
CODES = cascade_post.CODES
HELD_WORD = 126
TOLERANCE_DEG = step_post.TOLERANCE_DEG

# states of the transient: name, load time, word
# Each word is updated 30 ns after its load and holds until the next load or the end.
STATES = [("rise", 3.0e-6, 126), ("fall", 5.6e-6, 0), ("95", 8.2e-6, 95), ("127", 10.8e-6, 127)]
END = 13.4e-6
UPDATE_DELAY = 30e-9
# code bits saved by the deck, sampled this far either side of each update edge
BIT_MARGIN = 15e-9


def held(word):
    """The state that a phase word sets, P = 127 held at 126."""
    return HELD_WORD if word == 127 else word


def mapped_codes(word):
    return cascade_post.sequential_codes(held(word))


def read_stage(folder, stage):
    """Control voltage and 60.5 GHz S-matrix of one stage, by code."""
    column = {"a": 1, "b": 5}[stage]
    controls, matrices = [], []
    for code in range(CODES):
        row = rf.read_columns(os.path.join(folder, f"curve_op_{code}.dat"), 8)[0]
        network = rf.read_two_port(os.path.join(folder, f"curve_stage{stage}_{code}.dat"))
        if len(network.f) != 1:
            raise rf.MeasurementError(f"stage {stage} code {code}: {len(network.f)} frequencies, expected one")
        index = rf.frequency_index(network, FREQUENCY)
        controls.append((row[column] + row[column + 2]) / 2)
        matrices.append(network.s[index])
    return np.array(controls), np.array(matrices)


def interpolate_s(control, curve_controls, curve_s):
    """S-matrices at each control voltage, from magnitude and unwrapped phase by code."""
    control = np.atleast_1d(np.asarray(control, float))
    result = np.empty((control.size, 2, 2), complex)
    for row in range(2):
        for col in range(2):
            element = curve_s[:, row, col]
            magnitude = step_post.phase_of_control(control, curve_controls, abs(element))
            phase = step_post.phase_of_control(control, curve_controls, np.unwrap(np.angle(element)))
            result[:, row, col] = magnitude * np.exp(1j * phase)
    return result


def point_network(matrix, frequency):
    return skrf.Network(frequency=frequency, s=matrix[np.newaxis], z0=cascade_post.Z0)


def read_interstage(folder):
    """The interstage two-port at 60.5 GHz, from the curve deck."""
    network = cascade_post.read_interstage(folder, "curve_interstage.dat")
    if len(network.f) != 1:
        raise rf.MeasurementError(f"interstage: {len(network.f)} frequencies, expected one")
    rf.frequency_index(network, FREQUENCY)
    return network


def cascade_phase(s_a, s_b, interstage):
    """Unwrapped S21 phase in degrees of stage A, the interstage net and stage B, point by point."""
    if len(s_a) != len(s_b) or len(s_a) == 0:
        raise rf.MeasurementError("the two stages differ in points")
    phases = []
    for matrix_a, matrix_b in zip(s_a, s_b):
        pair = (point_network(matrix_a, interstage.frequency) ** interstage
                ** point_network(matrix_b, interstage.frequency))
        phases.append(np.angle(pair.s[0, 1, 0]))
    return np.degrees(np.unwrap(phases))


def wrapped_deg(difference):
    """A phase difference folded into -180 to 180 degrees."""
    return float(np.degrees(np.angle(np.exp(1j * np.radians(difference)))))


def curve_phase(networks_a, networks_b, interstage, word):
    """Phase of the cascade at the mapped codes of a word, from the stage curves."""
    pair = cascade_post.cascade_states(networks_a, networks_b, interstage, [held(word)])[0]
    return float(np.degrees(np.angle(pair.s[0, 1, 0])))


def bit_levels(time, bits, moment, threshold):
    return [int(np.interp(moment, time, column) > threshold) for column in bits]


def check_updates(time, bits):
    """The saved code bits must hold the old word before each update edge and the new one after."""
    threshold = 0.5 * max(column.max() for column in bits)
    if threshold < 0.25:
        raise rf.MeasurementError("the saved code bits never go high")
    previous = 0
    for _, load, word in STATES:
        edge = load + UPDATE_DELAY
        for moment, held in ((edge - BIT_MARGIN, previous), (edge + BIT_MARGIN, word)):
            expected = [code & 1 for code in mapped_codes(held)]
            if bit_levels(time, bits, moment, threshold) != expected:
                raise rf.MeasurementError(f"CODEA0 and CODEB0 at {moment * 1e6:.3f} us are not those of word {held}")
        previous = word


def read_transient(folder):
    data = rf.read_columns(os.path.join(folder, "step2_tran.dat"), 12)
    time = data[:, 0]
    if time[-1] < END - 10e-9:
        raise rf.MeasurementError(f"the transient stops at {time[-1] * 1e6:.3f} us")
    control_a = (data[:, 1] + data[:, 3]) / 2
    control_b = (data[:, 5] + data[:, 7]) / 2
    return time, control_a, control_b, [data[:, 9], data[:, 11]]


def main(folder):
    print(f"reading {CODES} codes of each stage and the interstage net", flush=True)
    curve_a = read_stage(folder, "a")
    curve_b = read_stage(folder, "b")
    interstage = read_interstage(folder)
    networks_a = [point_network(matrix, interstage.frequency) for matrix in curve_a[1]]
    networks_b = [point_network(matrix, interstage.frequency) for matrix in curve_b[1]]
    for name, (controls, matrices) in (("stage_a", curve_a), ("stage_b", curve_b)):
        phases = np.degrees(np.unwrap(np.angle(matrices[:, 1, 0])))
        if np.any(np.diff(controls) <= 0):
            raise rf.MeasurementError(f"{name}: the control voltage is not monotonic in the code")
        rf.print_figure(f"{name}_slope_max_deg_per_v", rf.worst_high(abs(np.diff(phases) / np.diff(controls))))

    print("reading the transient", flush=True)
    time, control_a, control_b, bits = read_transient(folder)
    check_updates(time, bits)

    # phase from the first load on
    # The supply ramp takes the controls far outside the curves, where the extrapolated
    # magnitude can turn negative and flip the phase.
    keep = time >= STATES[0][1]
    time, control_a, control_b = time[keep], control_a[keep], control_b[keep]
    print(f"cascading {time.size} time points", flush=True)
    phase = cascade_phase(interpolate_s(control_a, *curve_a), interpolate_s(control_b, *curve_b), interstage)

    # settling of each state and its settled phase and controls
    settled = {}
    times = []
    errors = []
    bound_a = step_post.half_steps(curve_a[0])
    bound_b = step_post.half_steps(curve_b[0])
    ends = [load for _, load, _ in STATES[1:]] + [END]
    for (name, load, word), end in zip(STATES, ends):
        start = load + UPDATE_DELAY
        settle, tail, settled[word] = step_post.settle_and_hold(time, phase, start, end)
        rf.print_figure(f"settle_{name}_us", 1e6 * settle)
        times.append(settle)

        error = wrapped_deg(settled[word] - curve_phase(networks_a, networks_b, interstage, word))
        rf.print_figure(f"phase_error_p{word}_deg", abs(error))

        code_a, code_b = mapped_codes(word)
        miss_a = abs(control_a[tail].mean() - curve_a[0][code_a])
        miss_b = abs(control_b[tail].mean() - curve_b[0][code_b])
        print(f"word {word}: codes {code_a} and {code_b}, controls off by "
              f"{1e3 * miss_a:.3f} and {1e3 * miss_b:.3f} mV", flush=True)
        errors.append(int(miss_a > bound_a[code_a] or miss_b > bound_b[code_b]))

    rf.print_figure("settle_us", 1e6 * rf.worst_high(times))
    rf.print_figure("span_deg", abs(settled[126] - settled[0]))
    rf.print_figure("hold127_deg", abs(wrapped_deg(settled[127] - settled[126])))
    rf.print_figure("code_errors", sum(errors))


if __name__ == "__main__":
    if len(sys.argv) > 1:
        os.environ["SIGNOFF_DIR"] = sys.argv[1]
    rf.run(main, "step2_post")
