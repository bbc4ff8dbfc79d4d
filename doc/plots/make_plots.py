"""Datasheet plots"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "..", "benches"))
import cascade_post
import rfmeasure as rf
import step_post


def finish(figure, upper, lower, xlabel, title, output):
    """Label and grid both panels, then write the figure."""
    for axes, ylabel in (upper, lower):
        axes.set_ylabel(ylabel)
        axes.grid(True)
    lower[0].set_xlabel(xlabel)
    upper[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def phase_and_loss(folder, output):
    networks = rf.read_code_sweep(folder)
    codes = np.arange(64)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for frequency in (57e9, 60.5e9, 64e9):
        phase = rf.phase_by_code(networks, frequency)
        top.plot(codes, phase - phase[0], label=f"{frequency / 1e9:g} GHz")
        index = rf.frequency_index(networks[0], frequency)
        bottom.plot(codes, rf.insertion_loss_db(networks)[:, index], label=f"{frequency / 1e9:g} GHz")
    top.legend()
    finish(figure, (top, "relative phase (deg)"), (bottom, "insertion loss (dB)"), "code",
           "fencephase, extracted core, typical corner (sparams bench, signoff run)", output)


def ripple(folder, output):
    data = rf.read_columns(os.path.join(folder, "ripple_1mhz.dat"), 8)
    time = data[:, 0]
    keep = time > 3e-6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(1e6 * time[keep], data[keep, 7])
    for column, label in ((1, "vctla"), (3, "vctlb")):
        trace = data[keep, column]
        bottom.plot(1e6 * time[keep], 1e6 * (trace - np.mean(trace)), label=label)
    bottom.legend()
    finish(figure, (top, "VDD (V)"), (bottom, "control node, AC part (uV)"), "time (us)",
           "50 mV at 1 MHz on VDD, code 32, extracted core, typical (ripple bench, signoff run)", output)


def model(folders, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in folders:
        table = np.loadtxt(os.path.join(folder, "model_against_circuit.txt"), skiprows=1)
        if table.shape != (64, 6):
            raise rf.MeasurementError(f"{folder}: model_against_circuit.txt is not 64 codes")
        codes, model_phase, circuit_phase = table[:, 0], table[:, 2], table[:, 3]
        line, = top.plot(codes, circuit_phase, label=corner)
        top.plot(codes, model_phase, ":", color=line.get_color())
        error = (model_phase - circuit_phase + 180) % 360 - 180
        bottom.plot(codes, error, color=line.get_color(), label=corner)
    top.legend(fontsize=8)
    finish(figure, (top, "S21 phase at 60 GHz (deg)"), (bottom, "model minus transistors (deg)"), "code",
           "model (dotted) and transistors, extracted core (model bench, signoff run)", output)


def step(folder, output):
    controls, phases = step_post.read_curve(folder)
    data = rf.read_columns(os.path.join(folder, "step_tran.dat"), 8)
    time = data[:, 0]
    control = (data[:, 1] + data[:, 3]) / 2
    phase = step_post.phase_of_control(control, controls, phases)
    keep = (time > 2.5e-6) & (time < 11e-6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(1e6 * time[keep], control[keep])
    bottom.plot(1e6 * time[keep], phase[keep] - phases[0])
    finish(figure, (top, "control voltage (V)"), (bottom, "phase at 60.5 GHz (deg)"), "time (us)",
           "codes 0, 63, 0 via controller, extracted core, typical (step bench, signoff run)", output)


def cascade_states(folder):
    stage_a = rf.read_code_sweep(folder, prefix="stagea_")
    stage_b = rf.read_code_sweep(folder, prefix="stageb_")
    return cascade_post.cascade_states(stage_a, stage_b, cascade_post.read_interstage(folder))


def cascade(folders, output):
    words = np.arange(cascade_post.STATES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in folders:
        states = cascade_states(folder)
        if corner == "typical":
            for frequency in (57e9, 60.5e9, 64e9):
                phase = rf.phase_by_code(states, frequency)
                top.plot(words, phase - phase[0], label=f"{frequency / 1e9:g} GHz")
        index = rf.frequency_index(states[0], 60.5e9)
        bottom.plot(words, rf.insertion_loss_db(states)[:, index], label=corner)
    top.legend(fontsize=8, title="typical", title_fontsize=8)
    bottom.legend(fontsize=7, ncol=2, title="60.5 GHz", title_fontsize=8)
    finish(figure, (top, "relative phase (deg)"), (bottom, "insertion loss (dB)"), "phase word P",
           "fencephase2, stages on the extracted core, cascaded (cascade bench)", output)


def accuracy(spec, output):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex="col")
    for corner in CORNERS:
        single = rf.phase_by_code(rf.read_code_sweep(os.path.join(spec, "sparams", corner)), 60.5e9)
        double = rf.phase_by_code(cascade_states(os.path.join(spec, "cascade", corner)), 60.5e9)
        for column, phase in enumerate((single, double)):
            phase = np.abs(phase - phase[0])
            axes[0, column].plot(np.arange(phase.size), phase, label=corner)
            axes[1, column].plot(np.arange(1, phase.size), np.diff(phase), label=corner)
    for column, (name, limit, xlabel) in enumerate((("fencephase", 3, "code"),
                                                    ("fencephase2", 4, "phase word P"))):
        axes[1, column].axhline(limit, color="black", linewidth=0.8)
        axes[0, column].set_title(f"{name}, 60.5 GHz", fontsize=9)
        axes[1, column].set_xlabel(xlabel)
        for row in axes[:, column]:
            row.grid(True)
    axes[0, 0].set_ylabel("relative phase (deg)")
    axes[1, 0].set_ylabel("step from the code below (deg)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("tap table of spice/fp_dac_taps.txt, extracted core (sparams and cascade benches)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_plots.py SPEC_FOLDER (build/signoff/fencephase/spec of a signoff run)")
    spec = sys.argv[1]
    try:
        phase_and_loss(os.path.join(spec, "sparams", "typical"), os.path.join(here, "phase_loss.png"))
        step(os.path.join(spec, "step", "typical"), os.path.join(here, "step.png"))
        ripple(os.path.join(spec, "ripple", "typical"), os.path.join(here, "ripple.png"))
        model([(corner, os.path.join(spec, "model", corner)) for corner in CORNERS],
              os.path.join(here, "model.png"))
        cascade([(corner, os.path.join(spec, "cascade", corner)) for corner in CORNERS],
                os.path.join(here, "cascade_phase_loss.png"))
        accuracy(spec, os.path.join(here, "phase_accuracy.png"))
    except (rf.MeasurementError, OSError) as error:
        sys.exit(f"make_plots: {error}")
