"""fp_dac tap table from the sparams and cascade runs."""

import argparse
import os
import sys
import textwrap

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import cascade_post
import fit_params
import rfmeasure as rf

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CODES = 64
FREQUENCY = 60.5e9

# The rows' limits on the largest step, fencephase and fencephase2
STEP_LIMIT = {"fencephase": 3.0, "fencephase2": 4.0}


def corner_curves(spec, corner):
    """Relative phase against code of fencephase and of each half of fencephase2's states."""
    single = rf.phase_by_code(rf.read_code_sweep(os.path.join(spec, "sparams", corner)), FREQUENCY)
    folder = os.path.join(spec, "cascade", corner)
    stage_a = rf.read_code_sweep(folder, codes=CODES, prefix="stagea_")
    stage_b = rf.read_code_sweep(folder, codes=CODES, prefix="stageb_")
    interstage = cascade_post.read_interstage(folder)
    double = rf.phase_by_code(cascade_post.cascade_states(stage_a, stage_b, interstage), FREQUENCY)
    return {
        ("fencephase", corner): np.abs(single - single[0]),
        ("fencephase2 A", corner): np.abs(double[:CODES] - double[0]),
        ("fencephase2 B", corner): np.abs(double[CODES - 1:] - double[CODES - 1]),
    }


def read_runs(runs):
    """Each curve as a monotone interpolation against the fraction of the string below the tap."""
    points = {}
    for spec, table_path in runs:
        units, taps = fit_params.read_taps(table_path)
        fraction = taps / units
        print(f"reading {spec} with the taps of {table_path}", flush=True)
        for corner in CORNERS:
            for key, phase in corner_curves(spec, corner).items():
                if rf.reversals(phase):
                    raise rf.MeasurementError(f"{spec} {key}: the phase reverses, so it has no inverse")
                points.setdefault(key, []).append((fraction, phase))
    curves = {}
    for key, pairs in points.items():
        fraction = np.concatenate([pair[0] for pair in pairs])
        phase = np.concatenate([pair[1] for pair in pairs])
        fraction, index = np.unique(fraction, return_index=True)
        curves[key] = PchipInterpolator(fraction, phase[index])
    return curves


def limit(key):
    return STEP_LIMIT[key[0].split()[0]]


def farthest_taps(phases, top, scale):
    """Taps as far apart as every curve allows, each step within scale times its limit."""
    taps = [0]
    while taps[-1] < top:
        here = taps[-1]
        reach = top
        for key, phase in phases.items():
            bound = phase[here] + scale * limit(key)
            reach = min(reach, int(np.searchsorted(phase, bound, side="right")) - 1)
        if reach <= here:
            return None
        taps.append(reach)
    return taps


def balance(phases, taps, rounds=20):
    """Move each inner tap to even out the worst of its two steps."""
    taps = list(taps)
    for _ in range(rounds):
        moved = False
        for code in range(1, len(taps) - 1):
            low, high = taps[code - 1], taps[code + 1]

            def worst(tap):
                return max(max(phase[tap] - phase[low], phase[high] - phase[tap]) / limit(key)
                           for key, phase in phases.items())

            best = min(range(low + 1, high), key=lambda tap: (worst(tap), abs(tap - taps[code])))
            if best != taps[code]:
                taps[code], moved = best, True
        if not moved:
            break
    return taps


def design(curves, units):
    """The taps with the smallest largest step, relative to each row's limit, over all curves."""
    top = round(units * (CODES - 1) / CODES)
    grid = np.arange(top + 1) / units
    phases = {key: np.maximum.accumulate(curve(grid)) for key, curve in curves.items()}
    low, high = 0.1, 4.0
    for _ in range(40):
        middle = 0.5 * (low + high)
        taps = farthest_taps(phases, top, middle)
        if taps is not None and len(taps) <= CODES:
            high = middle
        else:
            low = middle
    taps = farthest_taps(phases, top, high)

    # Spend the codes left over on the largest steps, then even the steps out.
    while len(taps) < CODES:
        steps = [max((phase[b] - phase[a]) / limit(key) for key, phase in phases.items()) if b - a > 1 else 0
                 for a, b in zip(taps, taps[1:])]
        widest = int(np.argmax(steps))
        taps.insert(widest + 1, (taps[widest] + taps[widest + 1]) // 2)
    return np.array(balance(phases, taps))


def predicted_steps(curves, taps, units):
    return {key: float(np.max(np.diff(curve(taps / units)))) for key, curve in curves.items()}


def steepest_code(curves, taps, units):
    """The typical fencephase code with the largest phase change per unit of control voltage."""
    curve = curves[("fencephase", "typical")]
    return int(np.argmax(curve.derivative()(taps / units)))


def write_table(path, units, unit_size, taps, steepest, source, predicted):
    with open(path, "w") as handle:
        handle.write("# fp_dac tap table\n")
        words = f"Written by benches/dac_taps.py from the phase at 60.5 GHz of the sparams and cascade runs of {source}."
        for line in textwrap.wrap(words, 92):
            handle.write(f"# {line}\n")
        handle.write("# Each code line gives the code and the units of the string between VREFL and its tap.\n")
        handle.write("# The string of xschem/fp_dac.sch and layout/fp_dac.tcl is units equal rppd units of\n")
        handle.write("# unit width and length in um. Steepest is the code with the largest typical phase slope.\n")
        handle.write("# Largest step that the interpolated curves give with these taps:\n")
        for key, step in sorted(predicted.items()):
            handle.write(f"#   {key[0]:<14} {key[1]:<10} {step:.2f} deg\n")
        handle.write(f"units {units}\n")
        handle.write(f"unit {unit_size[0]:g} {unit_size[1]:g}\n")
        handle.write(f"steepest {steepest}\n")
        for code, tap in enumerate(taps):
            handle.write(f"{code} {tap}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", nargs=2, metavar=("SPEC", "TABLE"), required=True,
                        help="a run's spec folder with sparams/ and cascade/ at every corner, and the tap table it ran on")
    parser.add_argument("--units", type=int, required=True)
    parser.add_argument("--unit", type=float, nargs=2, metavar=("W", "L"), required=True)
    parser.add_argument("--source", required=True, help="the runs and their taps, in words, for the table's header")
    parser.add_argument("--out", default=fit_params.TAP_TABLE)
    options = parser.parse_args()

    curves = read_runs(options.run)
    print(f"placing {CODES} taps on {options.units} units", flush=True)
    taps = design(curves, options.units)
    predicted = predicted_steps(curves, taps, options.units)
    for key, step in sorted(predicted.items()):
        print(f"{key[0]:<14} {key[1]:<10} largest step {step:.2f} deg")
    gaps = np.diff(taps)
    print(f"gaps from {gaps.min()} to {gaps.max()} units")
    steepest = steepest_code(curves, taps, options.units)
    print(f"steepest code {steepest}")
    write_table(options.out, options.units, options.unit, taps, steepest, options.source, predicted)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
