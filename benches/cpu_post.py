"""Time of a deck's run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf


def main(folder):
    log = os.path.join(folder, "run.log")
    print(f"reading the run time from {log}", flush=True)
    rf.print_figure("cpu_s", rf.cpu_seconds(log))


if __name__ == "__main__":
    rf.run(main, "cpu_post")
