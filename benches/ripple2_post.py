"""Reduce the ripple2 bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf
import ripple_post

# phase word against the codes of stage A and stage B
STATES = [(32, 32, 0), (95, 63, 32)]
STAGES = ("a", "b")
LAST_CODE = 63
NODES = ("a_vctla", "a_vctlb", "b_vctla", "b_vctlb")
TONES = [("1mhz", 1e6, 3e-6), ("10mhz", 10e6, 1.5e-6)]
# the held stage may drift this far while the other steps
HOLD_V = 0.5e-3


def point_tag(code_a, code_b):
    return f"a{code_a}_b{code_b}"


def slope_codes(code):
    """Three codes around a stage's code, stepping inwards at an end."""
    if not 0 <= code <= LAST_CODE:
        raise rf.MeasurementError(f"code {code} is outside 0 to {LAST_CODE}")
    low = min(max(code - 1, 0), LAST_CODE - 2)
    return low, low + 1, low + 2


def stage_slope(volts, phases, at):
    """Phase slope in degrees per volt at one control voltage, from the parabola through three points.

    The parabola keeps the slope at an end code, where the points lie on one side.
    """
    volts = np.asarray(volts, float)
    phases = np.asarray(phases, float)
    if volts.shape != (3,) or phases.shape != (3,):
        raise rf.MeasurementError("a stage slope needs three points")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(phases)) or not np.isfinite(at):
        raise rf.MeasurementError("a stage slope holds a non-finite value")
    if np.min(np.abs(np.diff(np.sort(volts)))) < 1e-6:
        raise rf.MeasurementError("two points of a stage slope share a control voltage")
    phases = ripple_post.unwrap_pair(phases[0], phases)
    return float(np.polyfit(volts - at, phases, 2)[1])


def stage_slopes(folder, code_a, code_b):
    """Slope of each stage at its code on the connected pair, the other stage held."""
    base, _ = ripple_post.read_point(folder, point_tag(code_a, code_b), nodes=4)
    slopes = []
    for stage in range(2):
        own = slice(2 * stage, 2 * stage + 2)
        held = slice(2 - 2 * stage, 4 - 2 * stage)
        volts, phases = [], []
        for code in slope_codes((code_a, code_b)[stage]):
            codes = [code_a, code_b]
            codes[stage] = code
            controls, phase = ripple_post.read_point(folder, point_tag(*codes), nodes=4)
            drift = np.max(np.abs(controls[held] - base[held]))
            if drift > HOLD_V:
                raise rf.MeasurementError(f"stage {STAGES[1 - stage].upper()} moved {1e3 * drift:.3g} mV "
                                          f"at {point_tag(*codes)}")
            volts.append(controls[own].mean())
            phases.append(phase)
        slopes.append(stage_slope(volts, phases, base[own].mean()))
    return slopes


def phase_waveform(waveforms, slopes):
    """Phase against time in degrees, each load taking half of its stage's slope."""
    phase = 0
    for stage, slope in zip(STAGES, slopes):
        phase = phase + slope * (waveforms[f"{stage}_vctla"] + waveforms[f"{stage}_vctlb"]) / 2
    return phase


def state_deviation(path, slopes, frequency, settle):
    """Phase deviation of one state and the worse control node ripple of each stage."""
    time, waveforms = ripple_post.read_waveforms(path, NODES + ("vdd",))
    ripple_post.check_supply(rf.tone_amplitude(time, waveforms["vdd"], frequency, settle), path)
    deviation = rf.tone_amplitude(time, phase_waveform(waveforms, slopes), frequency, settle)
    controls = []
    for stage in STAGES:
        controls.append(rf.worst_high([rf.tone_amplitude(time, waveforms[f"{stage}_{node}"], frequency, settle)
                                       for node in ("vctla", "vctlb")]))
    return deviation, controls


def main(folder):
    worst = {tag: [] for tag, _, _ in TONES}
    for word, code_a, code_b in STATES:
        print(f"reading the slopes at P = {word} (A {code_a}, B {code_b})", flush=True)
        slopes = stage_slopes(folder, code_a, code_b)
        for stage, slope in zip(STAGES, slopes):
            rf.print_figure(f"slope_p{word}_{stage}_deg_per_v", slope)

        for tag, frequency, settle in TONES:
            print(f"fitting the {tag} tone at P = {word}", flush=True)
            path = os.path.join(folder, f"ripple_{point_tag(code_a, code_b)}_{tag}.dat")
            deviation, controls = state_deviation(path, slopes, frequency, settle)
            for stage, control in zip(STAGES, controls):
                rf.print_figure(f"ripple_vctl_p{word}_{stage}_{tag}_uv", 1e6 * control)
            rf.print_figure(f"phase_p{word}_{tag}_deg", deviation)
            worst[tag].append(deviation)

    for tag, deviations in worst.items():
        rf.print_figure(f"phase_{tag}_deg", rf.worst_high(deviations))
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "ripple2_post")
