"""fencephase2 phase-word steps through the controller gates, judged in phase."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf
import step2_post


def main(folder):
    circuit = rf.circuit_includes("fp_load.spice", "fencephase.spice", "fencephase2.spice")

    # stage curves, then the connected pair under the controller
    rf.simulate(folder, os.path.join(ROOT, "benches", "step2_curve.sp"), circuit)
    curve_s = rf.child_cpu_seconds()
    rf.simulate(folder, os.path.join(ROOT, "benches", "step2_tran.sp"),
                circuit + [os.path.join(ROOT, "build", "ctrl", "fencephase2_ctrl.spice")])
    tran_s = rf.child_cpu_seconds() - curve_s

    # reduce both
    step2_post.main(folder)
    rf.print_figure("cpu_curve_s", curve_s)
    rf.print_figure("cpu_tran_s", tran_s)
    rf.print_figure("cpu_s", rf.child_cpu_seconds())


if __name__ == "__main__":
    rf.environment("SIGNOFF_DIR")
    rf.run(main, "step2_bench")
