"""Touchstone files from a sparams or cascade run."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf
import cascade_post

CODES = 64

# sweeps of the benches: start and stop in Hz, points
BANDS = {"narrow": (57e9, 64e9, 15), "wide": (40e9, 80e9, 81)}


def band_text(band):
    start, stop, points = BANDS[band]
    return f"{start / 1e9:g} to {stop / 1e9:g} GHz in {points} points"


def check_grid(network, name, band):
    """Fail unless the network holds exactly the band's frequencies."""
    start, stop, points = BANDS[band]
    grid = np.linspace(start, stop, points)
    found = network.f
    if len(found) != len(grid) or not np.allclose(found, grid, rtol=0, atol=1e3):
        raise rf.MeasurementError(f"{name} holds {len(found)} frequencies from {found[0] / 1e9:g} to "
                                  f"{found[-1] / 1e9:g} GHz, expected {band_text(band)}")


def band_suffix(band):
    return "" if band == "narrow" else f"_{band}"


def touchstone_name(corner, code, band="narrow"):
    return f"fencephase_{corner}{band_suffix(band)}_code{code:02d}.s2p"


def write_codes(run_folder, out_folder, corner, band="narrow"):
    """Write one .s2p file per code and return their paths."""
    print(f"reading {CODES} codes from {run_folder}, {band_text(band)}", flush=True)
    networks = rf.read_code_sweep(run_folder, codes=CODES)
    for code, network in enumerate(networks):
        check_grid(network, f"code_{code}.dat", band)

    comments = [f" fencephase code {code} at corner {corner}, sparams run in {run_folder}"
                for code in range(CODES)]
    names = [touchstone_name(corner, code, band) for code in range(CODES)]
    return write_networks(networks, out_folder, names, comments)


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


def state_name(corner, state, band="narrow"):
    return f"fencephase2_{corner}{band_suffix(band)}_p{state:03d}.s2p"


def write_states(run_folder, out_folder, corner, band="narrow"):
    """Write one .s2p file per phase word of fencephase2 and return their paths."""
    print(f"reading {CODES} codes of each stage and the interstage net from {run_folder}, {band_text(band)}",
          flush=True)
    stage_a = rf.read_code_sweep(run_folder, codes=CODES, prefix="stagea_")
    stage_b = rf.read_code_sweep(run_folder, codes=CODES, prefix="stageb_")
    for prefix, networks in (("stagea_", stage_a), ("stageb_", stage_b)):
        for code, network in enumerate(networks):
            check_grid(network, f"{prefix}{code}.dat", band)
    interstage = cascade_post.read_interstage(run_folder)
    check_grid(interstage, "interstage.dat", band)
    states = cascade_post.cascade_states(stage_a, stage_b, interstage)

    comments = []
    for state in range(len(states)):
        code_a, code_b = cascade_post.sequential_codes(state)
        comments.append(f" fencephase2 phase word {state} (CODEA {code_a}, CODEB {code_b}) at corner {corner},\n"
                        f" stage A, the interstage net (fp_interstage) and stage B of the cascade run in\n"
                        f" {run_folder}, cascaded; P = 127 is held at 126")
    names = [state_name(corner, state, band) for state in range(len(states))]
    return write_networks(states, out_folder, names, comments)


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the sparams or cascade bench's states as Touchstone files.")
    parser.add_argument("run", help="folder with code_0.dat to code_63.dat, or the stage and interstage files with --cascade")
    parser.add_argument("out", help="folder for the .s2p files")
    parser.add_argument("--corner", help="corner name for the files (default: the run folder's name)")
    parser.add_argument("--cascade", action="store_true", help="write the 127 phase words of fencephase2")
    parser.add_argument("--band", choices=sorted(BANDS), default="narrow",
                        help="sweep that the run must hold: narrow is " + band_text("narrow")
                        + ", wide is " + band_text("wide") + " and adds _wide to the file names")
    options = parser.parse_args(arguments)
    corner = options.corner or os.path.basename(os.path.normpath(options.run))
    try:
        if options.cascade:
            write_states(options.run, options.out, corner, options.band)
        else:
            write_codes(options.run, options.out, corner, options.band)
    except rf.MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
