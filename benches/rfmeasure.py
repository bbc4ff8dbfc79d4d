"""Shifter measurements from ngspice data files."""

import os
import re
import resource
import subprocess
import sys

import numpy as np
import skrf


class MeasurementError(Exception):
    pass


def read_columns(path, count):
    """Read a wrdata file as rows of floats with exactly count columns."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()[:60]}")
            if len(values) != count:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {count}")
            rows.append(values)
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a non-finite value")
    return data


def read_two_port(path):
    """Read wrdata of s_1_1 s_2_1 s_1_2 s_2_2 into a scikit-rf network."""
    data = read_columns(path, 12)
    frequency = data[:, 0]
    s = np.empty((len(frequency), 2, 2), complex)
    for index, (row, col) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        s[:, row, col] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def read_code_sweep(folder, codes=64, prefix="code_"):
    """Read one two-port file per code; every code must be there."""
    networks = []
    for code in range(codes):
        networks.append(read_two_port(os.path.join(folder, f"{prefix}{code}.dat")))
    reference = networks[0].f
    for code, network in enumerate(networks):
        if len(network.f) != len(reference) or not np.allclose(network.f, reference):
            raise MeasurementError(f"code {code} has another frequency grid")
    return networks


def frequency_index(network, frequency, tolerance=1e6):
    """Index of a grid point, which must exist."""
    index = int(np.argmin(abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > tolerance:
        raise MeasurementError(f"{frequency / 1e9:g} GHz is not on the grid")
    return index


def phase_by_code(networks, frequency):
    """Unwrapped S21 phase in degrees against code at one frequency."""
    index = frequency_index(networks[0], frequency)
    s21 = np.array([network.s[index, 1, 0] for network in networks])
    return np.degrees(np.unwrap(np.angle(s21)))


def phase_range(phase):
    """Span of an unwrapped phase curve."""
    phase = np.asarray(phase, float)
    if phase.size < 2:
        raise MeasurementError("a phase curve needs two points")
    return float(phase.max() - phase.min())


def reversals(phase):
    """Code steps whose phase moves against the end-to-end direction."""
    steps = np.diff(np.asarray(phase, float))
    direction = np.sign(steps.sum())
    if direction == 0:
        return len(steps)
    return int(np.count_nonzero(steps * direction < 0))


STEER_FREQUENCIES = [(57e9, "57"), (60.5e9, "60p5"), (64e9, "64")]


def print_steering(networks):
    """Print the range at each steering frequency and the reversals summed over them."""
    reversal_count = 0
    for frequency, name in STEER_FREQUENCIES:
        phase = phase_by_code(networks, frequency)
        print_figure(f"range_{name}_deg", phase_range(phase))
        reversal_count += reversals(phase)
    print_figure("reversals", reversal_count)


def largest_step(phase):
    """Largest phase change between adjacent codes, either sign."""
    phase = np.asarray(phase, float)
    if phase.size < 2 or not np.all(np.isfinite(phase)):
        raise MeasurementError("a phase curve needs two finite points")
    return float(np.max(np.abs(np.diff(phase))))


def line_deviation_rms(phase):
    """Rms distance of a phase curve from its least-squares straight line against code."""
    phase = np.asarray(phase, float)
    if phase.size < 3 or not np.all(np.isfinite(phase)):
        raise MeasurementError("a straight-line fit needs three finite points")
    codes = np.arange(phase.size)
    residual = phase - np.polyval(np.polyfit(codes, phase, 1), codes)
    return float(np.sqrt(np.mean(residual ** 2)))


def insertion_loss_db(networks):
    """Insertion loss in dB, codes by frequencies."""
    return np.array([-network.s_db[:, 1, 0] for network in networks])


def return_loss_db(networks):
    """Input return loss in dB, codes by frequencies."""
    return np.array([-network.s_db[:, 0, 0] for network in networks])


def worst_high(values):
    """Largest value, for a figure with a maximum."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to judge")
    return float(values.max())


def worst_low(values):
    """Smallest value, for a figure with a minimum."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to judge")
    return float(values.min())


def local_slope(phase_low, phase_high, volts_low, volts_high):
    """Phase slope in degrees per volt between two codes."""
    if volts_high == volts_low:
        raise MeasurementError("the two codes give the same control voltage")
    return (phase_high - phase_low) / (volts_high - volts_low)


def tone_amplitude(time, signal, frequency, settle):
    """Peak amplitude of one tone, least squares over whole periods after settle."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    period = 1.0 / frequency
    periods = int((time[-1] - settle) / period)
    if periods < 1:
        raise MeasurementError("less than one period after settling")
    start = time[-1] - periods * period
    keep = time >= start
    t = time[keep]
    if t.size < 8:
        raise MeasurementError("too few samples in the fitted window")
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t),
                             np.ones_like(t), t - t[0]])
    coefficients, *_ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def settling_time(time, phase, start, tolerance, hold):
    """Time from start until the phase stays within tolerance of its final value.

    The final value is the mean over the last hold seconds, and every sample of
    that window must already be inside the tolerance.
    """
    time = np.asarray(time, float)
    phase = np.asarray(phase, float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("no samples after the step")
    t = time[keep]
    p = phase[keep]
    tail = t >= t[-1] - hold
    if t[-1] - hold <= start or np.count_nonzero(tail) < 2:
        raise MeasurementError("the hold window does not fit after the step")
    error = abs(p - p[tail].mean())
    if np.any(error[tail] > tolerance):
        raise MeasurementError("the phase never settles inside the window")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1] + 1] - start)


def print_figure(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def run(main, name):
    """Run a post script's main on the run folder, failing on a measurement error."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# Lines of an ngspice log that void a run
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|interrupted due to error|timestep too small|"
                   r"unable to find definition|no such command|could not find", re.I)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def circuit_includes(*spice_files):
    """The corner's header and netlist that signoff gives, then the named files of spice/."""
    spice = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice")
    return ([environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")]
            + [os.path.join(spice, name) for name in spice_files])


def simulate(folder, deck, includes):
    """Run a deck from benches/ behind the given includes, failing on any ngspice error."""
    with open(deck) as handle:
        title, body = handle.readline(), handle.read()
    name = os.path.basename(deck)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(title)
        handle.writelines(f'.include "{include}"\n' for include in includes)
        handle.write(body)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    print(f"simulating {name}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        errors = [line.strip() for line in handle if ERROR.search(line)]
    if status != 0 or errors:
        raise MeasurementError(f"{name} failed (exit {status}): {'; '.join(errors[:3])}")


def child_cpu_seconds():
    """CPU time of the simulations this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_seconds()


def cpu_seconds(log_path):
    """Seconds of a whole ngspice run, from the last "Total elapsed time" in its log.

    A bare rusage at the end of .control prints it. It runs from the start of ngspice,
    so it covers loading the netlist, every analysis and the .control work between them.
    "Total analysis time" is a running sum over every analysis so far and leaves out the
    netlist. Both are wall-clock time, because ngspice 45 as built here prints no CPU
    time, and a one-thread run on a core of its own spends the same in CPU. On a shared
    core the figure reads high. A figure printed before the last analysis is refused.
    """
    if not os.path.isfile(log_path):
        raise MeasurementError(f"missing log {log_path}")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    found = list(re.finditer(r"^Total elapsed time \(seconds\) = (\S+)", text, re.M))
    if not found:
        raise MeasurementError(f"{log_path} gives no elapsed time; end .control with rusage")
    analyses = [match.start() for match in re.finditer(r"^Doing analysis at TEMP", text, re.M)]
    if analyses and analyses[-1] > found[-1].start():
        raise MeasurementError(f"{log_path}: an analysis runs after the last elapsed time")
    try:
        seconds = float(found[-1].group(1))
    except ValueError:
        raise MeasurementError(f"{log_path}: elapsed time '{found[-1].group(1)}' is not a number")
    if not np.isfinite(seconds) or seconds <= 0:
        raise MeasurementError(f"{log_path}: elapsed time {seconds} is not positive")
    return seconds
