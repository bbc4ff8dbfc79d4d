"""Reduce the vgb bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf


def main(folder):
    for limit, name in [("0.98", "low"), ("1.02", "high")]:
        print(f"reading VGB = {limit} V", flush=True)
        networks = rf.read_code_sweep(folder, prefix=f"vgb_{limit}_")
        ranges, reversal_count = [], 0
        for frequency in (57e9, 60.5e9, 64e9):
            phase = rf.phase_by_code(networks, frequency)
            ranges.append(rf.phase_range(phase))
            reversal_count += rf.reversals(phase)
        rf.print_figure(f"range_vgb_{name}_deg", rf.worst_low(ranges))
        rf.print_figure(f"reversals_vgb_{name}", reversal_count)
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "vgb_post")
