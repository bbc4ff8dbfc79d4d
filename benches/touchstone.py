"""Touchstone files from a sparams or cascade run."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf
import cascade_post

CODES = 64


def touchstone_name(corner, code):
    return f"fencephase_{corner}_code{code:02d}.s2p"


def write_codes(run_folder, out_folder, corner):
    """Write one .s2p file per code and return their paths."""
    print(f"reading {CODES} codes from {run_folder}", flush=True)
    networks = rf.read_code_sweep(run_folder, codes=CODES)

    comments = [f" fencephase code {code} at corner {corner}, sparams run in {run_folder}"
                for code in range(CODES)]
    return write_networks(networks, out_folder, [touchstone_name(corner, code) for code in range(CODES)], comments)


def write_networks(networks, out_folder, names, comments):
    """Write each network in GHz under its name, its comment above the port line."""
    os.makedirs(out_folder, exist_ok=True)
    paths = []
    for network, name, comment in zip(networks, names, comments, strict=True):
        network.frequency.unit = "ghz"
        network.comments = f"{comment}\n port 1 RFIN, port 2 RFOUT"
        path = os.path.join(out_folder, name)
        network.write_touchstone(path, skrf_comment=False)
        paths.append(path)
    print(f"wrote {len(paths)} files to {out_folder}", flush=True)
    return paths


def state_name(corner, state):
    return f"fencephase2_{corner}_p{state:03d}.s2p"


def write_states(run_folder, out_folder, corner, netlist=None):
    """Write one .s2p file per phase word of fencephase2 and return their paths."""
    print(f"reading {CODES} codes of each stage from {run_folder}", flush=True)
    stage_a = rf.read_code_sweep(run_folder, codes=CODES, prefix="stagea_")
    stage_b = rf.read_code_sweep(run_folder, codes=CODES, prefix="stageb_")
    cascade_post.check_grid(stage_a, "stage A code")
    cascade_post.check_grid(stage_b, "stage B code")
    r, l, c = cascade_post.read_wire(netlist)
    wire = cascade_post.wire_network(stage_a[0].frequency, r, l, c)
    states = cascade_post.cascade_states(stage_a, stage_b, wire)

    comments = []
    for state in range(len(states)):
        code_a, code_b = cascade_post.sequential_codes(state)
        comments.append(f" fencephase2 phase word {state} (CODEA {code_a}, CODEB {code_b}) at corner {corner},\n"
                        f" stages of the cascade run in {run_folder} cascaded with the interstage wire\n"
                        f" ({r:g} ohm, {l * 1e12:g} pH, {c * 1e15:g} fF); P = 127 is held at 126")
    return write_networks(states, out_folder, [state_name(corner, state) for state in range(len(states))], comments)


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the sparams or cascade bench's states as Touchstone files.")
    parser.add_argument("run", help="folder with code_0.dat to code_63.dat, or stagea_ and stageb_ files with --cascade")
    parser.add_argument("out", help="folder for the .s2p files")
    parser.add_argument("--corner", help="corner name for the files (default: the run folder's name)")
    parser.add_argument("--cascade", action="store_true", help="write the 127 phase words of fencephase2")
    options = parser.parse_args(arguments)
    corner = options.corner or os.path.basename(os.path.normpath(options.run))
    try:
        if options.cascade:
            write_states(options.run, options.out, corner)
        else:
            write_codes(options.run, options.out, corner)
    except rf.MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
