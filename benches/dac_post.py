"""Reduce the dac bench against the tap table."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_params
import rfmeasure as rf
CODES = 64


def read_levels(path):
    """DAC output at each code, as the deck listed it."""
    if not os.path.isfile(path):
        raise rf.MeasurementError(f"missing {path}")
    levels = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            try:
                code, level = int(float(words[0])), float(words[1])
            except (IndexError, ValueError):
                raise rf.MeasurementError(f"{path}: unreadable line: {line.strip()}")
            if code in levels or not 0 <= code < CODES or not np.isfinite(level):
                raise rf.MeasurementError(f"{path}: repeated or bad line: {line.strip()}")
            levels[code] = level
    if sorted(levels) != list(range(CODES)):
        raise rf.MeasurementError(f"{path} holds {len(levels)} of the {CODES} codes")
    return np.array([levels[code] for code in range(CODES)])


def table_levels(levels, taps):
    """Each code's level on the straight line through both end codes, at its tap."""
    unit = (levels[-1] - levels[0]) / (taps[-1] - taps[0])
    return levels[0] + unit * (taps - taps[0]), unit


def main(folder):
    levels = read_levels(os.path.join(folder, "dac_levels.txt"))
    table = fit_params.read_tap_file(fit_params.TAP_TABLE)
    expected, unit = table_levels(levels, table["taps"])

    # list every code against the table
    print(f"{'code':>4} {'units':>5} {'level V':>10} {'table V':>10} {'off uV':>8}")
    for code in range(CODES):
        print(f"{code:>4} {table['taps'][code]:>5} {levels[code]:>10.6f} {expected[code]:>10.6f} "
              f"{1e6 * (levels[code] - expected[code]):>8.2f}")
    rf.print_figure("dac_unit_mv", 1e3 * unit)
    rf.print_figure("dac_table_error_units", rf.worst_high(np.abs(levels - expected)) / unit)
    rf.print_figure("cpu_s", rf.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    rf.run(main, "dac_post")
