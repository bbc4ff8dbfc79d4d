"""Touchstone files from a sparams run."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

CODES = 64


def touchstone_name(corner, code):
    return f"fencephase_{corner}_code{code:02d}.s2p"


def write_codes(run_folder, out_folder, corner):
    """Write one .s2p file per code and return their paths."""
    print(f"reading {CODES} codes from {run_folder}", flush=True)
    networks = rf.read_code_sweep(run_folder, codes=CODES)

    os.makedirs(out_folder, exist_ok=True)
    paths = []
    for code, network in enumerate(networks):
        network.frequency.unit = "ghz"
        network.comments = (f" fencephase code {code} at corner {corner}, sparams run in {run_folder}\n"
                            " port 1 RFIN, port 2 RFOUT")
        path = os.path.join(out_folder, touchstone_name(corner, code))
        network.write_touchstone(path, skrf_comment=False)
        paths.append(path)
        print(f"wrote {path}", flush=True)
    return paths


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the sparams bench's codes as Touchstone files.")
    parser.add_argument("run", help="folder with code_0.dat to code_63.dat")
    parser.add_argument("out", help="folder for the .s2p files")
    parser.add_argument("--corner", help="corner name for the files (default: the run folder's name)")
    options = parser.parse_args(arguments)
    corner = options.corner or os.path.basename(os.path.normpath(options.run))
    try:
        write_codes(options.run, options.out, corner)
    except rf.MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
