"""Full-scale step through the controller gates, judged in phase."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf
import step_post


def main(folder):
    shifter = rf.circuit_includes("fp_load.spice", "fencephase.spice")

    # Take the phase curve from its own deck, because a second shifter carried
    # through the transient costs most of the run.
    rf.simulate(folder, os.path.join(ROOT, "benches", "step_curve.sp"), shifter)
    rf.simulate(folder, os.path.join(ROOT, "benches", "step_tran.sp"),
                shifter + [os.path.join(ROOT, "build", "ctrl", "fencephase_ctrl.spice")])

    # reduce both
    step_post.main(folder)
    rf.print_figure("cpu_s", rf.child_cpu_seconds())


if __name__ == "__main__":
    rf.environment("SIGNOFF_DIR")
    rf.run(main, "step_bench")
