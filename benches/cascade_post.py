"""Reduce the cascade bench."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeasure as rf

CODES = 64
STATES = 127
CONNECTED_STATES = (0, 32, 63, 64, 95, 126)
GRID = np.linspace(57e9, 64e9, 15)
Z0 = 50.0

# Anything between the stages above this means their ports are not separate
COUPLING_LIMIT = 1e-6

# A passive two-port's S matrix has no singular value above 1
PASSIVE_LIMIT = 1 + 1e-6


def read_interstage(folder, name="interstage.dat"):
    """The interstage two-port as the bench simulated it, which must be passive."""
    network = rf.read_two_port(os.path.join(folder, name))
    gain = np.linalg.svd(network.s, compute_uv=False).max()
    if gain > PASSIVE_LIMIT:
        raise rf.MeasurementError(f"{name} is not passive: largest singular value {gain:.6g}")
    return network


def check_grid(networks, name):
    """Every network on the 15-point grid from 57 to 64 GHz."""
    for index, network in enumerate(networks):
        if len(network.f) != len(GRID) or not np.allclose(network.f, GRID, rtol=0, atol=1e3):
            raise rf.MeasurementError(f"{name} {index}: {len(network.f)} frequencies, "
                                      f"expected {len(GRID)} from 57 to 64 GHz")


def sequential_codes(state):
    """Stage codes of phase word P in the sequential map."""
    if int(state) != state or not 0 <= state < STATES:
        raise rf.MeasurementError(f"phase word {state} is outside 0 to {STATES - 1}")
    code_a = min(int(state), CODES - 1)
    return code_a, int(state) - code_a


def cascade_states(stage_a, stage_b, interstage, states=range(STATES)):
    """Stage A at CODEA, the interstage net, stage B at CODEB, for each state."""
    if len(stage_a) != CODES or len(stage_b) != CODES:
        raise rf.MeasurementError(f"each stage needs {CODES} codes")
    networks = []
    for state in states:
        code_a, code_b = sequential_codes(state)
        networks.append(stage_a[code_a] ** interstage ** stage_b[code_b])
    return networks


def output_return_loss_db(networks):
    return np.array([-network.s_db[:, 1, 1] for network in networks])


def worst_state(values):
    """Index of the largest value."""
    rf.worst_high(values)
    return int(np.argmax(values))


def best_state(values):
    """Index of the smallest value."""
    rf.worst_low(values)
    return int(np.argmin(values))


def stage_loss_figures(networks, index):
    """Loss at code 0 and code 63 and the spread over all codes, at one grid point."""
    loss = rf.insertion_loss_db(networks)[:, index]
    return loss[0], loss[CODES - 1], rf.worst_high(loss) - rf.worst_low(loss)


def phase_error_deg(cascade, connected):
    """Worst S21 phase difference, wrapped to +-180 degrees."""
    errors = [np.abs(np.degrees(np.angle(a.s[:, 1, 0] * np.conj(b.s[:, 1, 0]))))
              for a, b in zip(cascade, connected, strict=True)]
    return rf.worst_high(errors)


def loss_error_db(cascade, connected):
    if len(cascade) != len(connected):
        raise rf.MeasurementError("the cascade and the connected circuit differ in states")
    return rf.worst_high(np.abs(rf.insertion_loss_db(cascade) - rf.insertion_loss_db(connected)))


def read_coupling(folder):
    """Largest S magnitude between the ports of the two stages."""
    magnitudes = []
    for code in range(CODES):
        data = rf.read_columns(os.path.join(folder, f"coupling_{code}.dat"), 3 * 4)
        magnitudes.append(np.hypot(data[:, 1::3], data[:, 2::3]).max())
    return rf.worst_high(magnitudes)


def read_echo(log_path, name):
    """The last "name = number" line that a deck echoed into its log."""
    if not os.path.isfile(log_path):
        raise rf.MeasurementError(f"missing log {log_path}")
    with open(log_path, errors="replace") as handle:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", handle.read(), re.M)
    if not found:
        raise rf.MeasurementError(f"{log_path} gives no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise rf.MeasurementError(f"{log_path}: {name} '{found[-1]}' is not a number")
    if not np.isfinite(value):
        raise rf.MeasurementError(f"{log_path}: {name} is {value}")
    return value


def main(folder):
    # read both stages and the interstage net
    print(f"reading {CODES} codes of each stage and the interstage net", flush=True)
    stage_a = rf.read_code_sweep(folder, codes=CODES, prefix="stagea_")
    stage_b = rf.read_code_sweep(folder, codes=CODES, prefix="stageb_")
    check_grid(stage_a, "stage A code")
    check_grid(stage_b, "stage B code")
    interstage = read_interstage(folder)
    check_grid([interstage], "interstage")

    # check that the stages are apart
    coupling = read_coupling(folder)
    print(f"largest S between the stages {coupling:.3g}", flush=True)
    if coupling > COUPLING_LIMIT:
        raise rf.MeasurementError(f"the ports of the two stages couple by {coupling:.3g}")

    # cascade the sequential states
    print(f"cascading {STATES} states", flush=True)
    states = cascade_states(stage_a, stage_b, interstage)

    # steering, and the state steps at 60.5 GHz
    rf.print_steering(states)
    phase = rf.phase_by_code(states, 60.5e9)
    rf.print_figure("max_step_deg", rf.largest_step(phase))
    rf.print_figure("line_rms_deg", rf.line_deviation_rms(phase))

    # loss and match
    loss = rf.insertion_loss_db(states)
    rf.print_figure("il_max_db", rf.worst_high(loss))
    index = rf.frequency_index(states[0], 60e9)
    rf.print_figure("il_spread_60_db", rf.worst_high(loss[:, index]) - rf.worst_low(loss[:, index]))
    rf.print_figure("il_worst_state", worst_state(loss[:, index]))
    rf.print_figure("il_best_state", best_state(loss[:, index]))
    rf.print_figure("rl_min_db", rf.worst_low(rf.return_loss_db(states)))
    rf.print_figure("rl_out_min_db", rf.worst_low(output_return_loss_db(states)))
    rf.print_figure("interstage_il_max_db", rf.worst_high(rf.insertion_loss_db([interstage])))

    # each stage at 60 GHz
    for name, networks in [("stage_a", stage_a), ("stage_b", stage_b)]:
        first, last, spread = stage_loss_figures(networks, index)
        rf.print_figure(f"{name}_l0_db", first)
        rf.print_figure(f"{name}_l63_db", last)
        rf.print_figure(f"{name}_spread_db", spread)

    # cascade against the connected pair, equal by construction
    print(f"comparing states {', '.join(map(str, CONNECTED_STATES))} with the connected pair", flush=True)
    connected = [rf.read_two_port(os.path.join(folder, f"pair_{state}.dat")) for state in CONNECTED_STATES]
    check_grid(connected, "connected state")
    cascade = [states[state] for state in CONNECTED_STATES]
    rf.print_figure("connected_phase_error_deg", phase_error_deg(cascade, connected))
    rf.print_figure("connected_loss_error_db", loss_error_db(cascade, connected))

    # the decks' own figures
    stages_log = os.path.join(folder, "cascade_stages.log")
    pair_log = os.path.join(folder, "cascade_pair.log")
    rf.print_figure("rf_path_ohm", read_echo(stages_log, "rf_path_ohm"))
    for name in ("reference_drop_high_mv", "reference_drop_low_mv"):
        rf.print_figure(name, read_echo(pair_log, name))


if __name__ == "__main__":
    if len(sys.argv) > 1:
        os.environ["SIGNOFF_DIR"] = sys.argv[1]
    rf.run(main, "cascade_post")
