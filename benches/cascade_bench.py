"""fencephase2 cascade: both stages over 64 codes, and the connected pair."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf
import cascade_post


def main(folder):
    circuit = rf.circuit_includes("fp_load.spice", "fencephase.spice", "fencephase2.spice")

    # Run the stages and the pair as two decks, because one matrix holding all three
    # took three times as long as both decks together.
    rf.simulate(folder, os.path.join(ROOT, "benches", "cascade_stages.sp"), circuit)
    rf.simulate(folder, os.path.join(ROOT, "benches", "cascade_pair.sp"), circuit)

    # reduce both
    cascade_post.main(folder)
    rf.print_figure("cpu_s", rf.bench_cpu_seconds())


if __name__ == "__main__":
    rf.environment("SIGNOFF_DIR")
    rf.run(main, "cascade_bench")
