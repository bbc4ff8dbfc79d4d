"""Reduce the sparams bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_params


def main(folder):
    print("reading 64 codes", flush=True)
    networks = rf.read_code_sweep(folder)

    # steering
    rf.print_steering(networks)

    # code step and mid-code phase at 60.5 GHz
    phase = rf.phase_by_code(networks, 60.5e9)
    rf.print_figure("max_step_deg", rf.largest_step(phase))
    rf.print_figure("line_rms_deg", rf.line_deviation_rms(phase))
    rf.print_figure("phase_code32_deg", phase[32] - phase[0])
    steepest = fit_params.read_tap_file(fit_params.TAP_TABLE)["steepest"]
    print(f"steepest code of the tap table: {steepest}", flush=True)
    rf.print_figure("phase_steep_deg", phase[steepest] - phase[0])

    # loss and match
    loss = rf.insertion_loss_db(networks)
    rf.print_figure("il_max_db", rf.worst_high(loss))
    index = rf.frequency_index(networks[0], 60e9)
    rf.print_figure("il_spread_60_db", rf.worst_high(loss[:, index]) - rf.worst_low(loss[:, index]))
    rf.print_figure("rl_min_db", rf.worst_low(rf.return_loss_db(networks)))

    # gate bias against VGB
    offsets, currents, controls = [], [], []
    for code in range(64):
        row = rf.read_columns(os.path.join(folder, f"op_{code}.dat"), 14)[0]
        gate_a, gate_b, vgb, ivgb, vctla, vctlb, vdac = row[1::2]
        offsets.append(max(abs(gate_a - vgb), abs(gate_b - vgb)))
        currents.append(abs(ivgb))
        controls.append((vctla, vctlb, vdac))
    rf.print_figure("gate_offset_mv", 1e3 * rf.worst_high(offsets))
    rf.print_figure("vgb_current_na", 1e9 * rf.worst_high(currents))
    controls = np.array(controls)
    rf.print_figure("vctl_code0_v", controls[0, 0])
    rf.print_figure("vctl_code32_v", controls[32, 0])
    rf.print_figure("vctl_code63_v", controls[63, 0])
    rf.print_figure("vctl_steep_v", controls[steepest, 0])
    rf.print_figure("vdac_steep_v", controls[steepest, 2])
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "sparams_post")
