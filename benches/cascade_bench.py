"""fencephase2 cascade: both stages over 64 codes, the interstage net and the connected pair."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rfmeasure as rf
import cascade_post


DECKS = ("cascade_stages.sp", "cascade_interstage.sp", "cascade_pair.sp")


def main(folder, touchstone=False):
    circuit = rf.circuit_includes("fp_load.spice", "fencephase.spice", "fencephase2.spice")

    # Run the stages, the interstage net and the pair as separate decks, because one
    # matrix holding all of them took three times as long as the decks together.
    # Leave out the pair and the reduction for the Touchstone files, because the
    # files use neither and the reduction holds the sweep to 57 to 64 GHz.
    decks = DECKS[:2] if touchstone else DECKS
    for deck in decks:
        rf.simulate(folder, os.path.join(ROOT, "benches", deck), circuit)

    # reduce all three
    if not touchstone:
        cascade_post.main(folder)
    rf.print_figure("cpu_s", rf.bench_cpu_seconds())


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Run the cascade bench in $SIGNOFF_DIR.")
    parser.add_argument("--touchstone", action="store_true",
                        help="run the stages and the interstage net only, for benches/touchstone.py")
    options = parser.parse_args()
    rf.environment("SIGNOFF_DIR")
    rf.run(lambda folder: main(folder, options.touchstone), "cascade_bench")
