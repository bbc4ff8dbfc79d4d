"""Draw the datasheet plots from a typical sparams run and a typical step run."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "..", "benches"))
import rfmeasure as rf
import step_post


def phase_and_loss(folder, output):
    networks = rf.read_code_sweep(folder)
    codes = np.arange(64)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for frequency in (57e9, 60.5e9, 64e9):
        phase = rf.phase_by_code(networks, frequency)
        top.plot(codes, phase - phase[0], label=f"{frequency / 1e9:g} GHz")
        index = rf.frequency_index(networks[0], frequency)
        bottom.plot(codes, rf.insertion_loss_db(networks)[:, index], label=f"{frequency / 1e9:g} GHz")
    top.set_ylabel("relative phase (deg)")
    bottom.set_ylabel("insertion loss (dB)")
    bottom.set_xlabel("code")
    top.legend()
    top.grid(True)
    bottom.grid(True)
    top.set_title("fencephase, extracted core, typical corner (sparams bench)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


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
    top.set_ylabel("control voltage (V)")
    bottom.set_ylabel("phase at 60.5 GHz (deg)")
    bottom.set_xlabel("time (us)")
    top.grid(True)
    bottom.grid(True)
    top.set_title("codes 0, 63, 0 via controller, extracted core, typical (step)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    sparams_folder, step_folder = sys.argv[1:3]
    phase_and_loss(sparams_folder, os.path.join(here, "phase_loss.png"))
    step(step_folder, os.path.join(here, "step.png"))
