"""Tests of the cascade reductions."""

import os
import shutil

import numpy as np
import pytest
import skrf

import cascade_post as cp
import rfmeasure as rf
from printed import figures

# Ideal lines have no reflection, whose dB value skrf still computes
pytestmark = pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")

GRID = np.linspace(57e9, 64e9, 15)
STEP = 0.05e-12
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# ngspice's sp of the case: C to ground, R and L in series, C to ground, and a shunt R at port 1
CASE_R, CASE_L, CASE_C, CASE_SHUNT = 0.1, 25e-12, 4e-15, 10e3


def line(delay, loss_db, frequencies=GRID, reflection=0.0):
    """Matched-ish line of given delay and loss as a two-port."""
    t = 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * frequencies * delay)
    s = np.zeros((len(frequencies), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = t
    s[:, 0, 0] = s[:, 1, 1] = reflection
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50)


def stage(delays, losses, reflection=0.0):
    return [line(d, l, reflection=reflection) for d, l in zip(delays, losses)]


def thru():
    return line(0, 0)


def case_abcd(frequencies):
    """ABCD of the interstage case, element by element."""
    omega = 2 * np.pi * np.asarray(frequencies, float)
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    y_in = 1j * omega * CASE_C + 1 / CASE_SHUNT
    y_out = 1j * omega * CASE_C
    z = CASE_R + 1j * omega * CASE_L
    shunt_in = np.moveaxis(np.array([[one, zero], [y_in, one]]), -1, 0)
    series = np.moveaxis(np.array([[one, z], [zero, one]]), -1, 0)
    shunt_out = np.moveaxis(np.array([[one, zero], [y_out, one]]), -1, 0)
    return shunt_in @ series @ shunt_out


def case_s(frequencies, z0=50.0):
    """S11, S21, S12 and S22 of the case from its ABCD."""
    abcd = case_abcd(frequencies)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    total = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / total, 2 / total, 2 * (a * d - b * c) / total,
            (-a + b / z0 - c * z0 + d) / total)


def case_network():
    return cp.read_interstage(CASES, "interstage_pi_shunt.dat")


def write_two_port(path, network):
    with open(path, "w") as handle:
        for index, frequency in enumerate(network.f):
            columns = []
            for row, col in [(0, 0), (1, 0), (0, 1), (1, 1)]:
                value = network.s[index, row, col]
                columns += [frequency, value.real, value.imag]
            handle.write(" ".join(f"{c:.12e}" for c in columns) + "\n")


def write_zeros(path, pairs, frequencies=GRID, value=0.0):
    with open(path, "w") as handle:
        for frequency in frequencies:
            handle.write(" ".join(f"{c:.6e}" for c in [frequency, value, 0.0] * pairs) + "\n")


def write_run(folder, stage_a, stage_b, drop="12.5"):
    """A run folder as the decks leave it, the connected pair equal to the cascade."""
    for code in range(64):
        write_two_port(folder / f"stagea_{code}.dat", stage_a[code])
        write_two_port(folder / f"stageb_{code}.dat", stage_b[code])
        write_zeros(folder / f"coupling_{code}.dat", 4)
    shutil.copy(os.path.join(CASES, "interstage_pi_shunt.dat"), folder / "interstage.dat")
    interstage = cp.read_interstage(str(folder))
    for state in cp.CONNECTED_STATES:
        write_two_port(folder / f"pair_{state}.dat", cp.cascade_states(stage_a, stage_b, interstage, [state])[0])
    (folder / "cascade_stages.log").write_text("rf_path_ohm = 2.5\nNo. of Data Rows : 15\n")
    (folder / "cascade_pair.log").write_text(f"reference_drop_high_mv = {drop}\nreference_drop_low_mv = 1.5\n")


# Known answers
def test_interstage_case_against_hand_abcd():
    print("ngspice's pi section with 10 kohm at port 1, against its ABCD")
    network = case_network()
    assert network.f == pytest.approx(GRID)
    s11, s21, s12, s22 = case_s(GRID)
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-8)
    assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-8)
    assert network.s[:, 0, 1] == pytest.approx(s12, abs=1e-8)
    assert network.s[:, 1, 1] == pytest.approx(s22, abs=1e-8)

    # the shunt sits at port 1 only, so a swap of S11 and S22 shows
    assert abs(s11 - s22).min() > 5e-4


def test_interstage_between_matched_lines():
    print("matched lines either side of the interstage case")
    first, second = line(1e-12, 1.0), line(2e-12, 2.0)
    s21 = (first ** case_network() ** second).s[:, 1, 0]
    expected = 10 ** (-3 / 20) * np.exp(-2j * np.pi * GRID * 3e-12) * case_s(GRID)[1]
    assert s21 == pytest.approx(expected, abs=1e-8)


def test_cascade_of_two_lines():
    print("127 states of two stepped lines")
    codes = np.arange(64)
    stage_a = stage(codes * STEP, 5 + 0.02 * codes)
    stage_b = stage(codes * 2 * STEP, 6 + 0.03 * codes)
    states = cp.cascade_states(stage_a, stage_b, thru())
    assert len(states) == 127

    # the last 63 states step stage B, whose step is twice as long
    phase = rf.phase_by_code(states, 60.5e9)
    assert rf.phase_range(phase) == pytest.approx(360 * 60.5e9 * (63 + 126) * STEP, abs=1e-6)
    assert rf.reversals(phase) == 0
    loss = rf.insertion_loss_db(states)[:, 0]
    assert loss[0] == pytest.approx(11, abs=1e-9)
    assert loss[63] == pytest.approx(11 + 0.02 * 63, abs=1e-9)
    assert loss[64] == pytest.approx(11 + 0.02 * 63 + 0.03, abs=1e-9)
    assert loss[126] == pytest.approx(11 + 0.05 * 63, abs=1e-9)


def test_output_return_loss_reads_s22():
    network = line(0, 3)
    network.s[:, 1, 1] = 0.1
    network.s[:, 0, 0] = 0.01
    assert cp.output_return_loss_db([network])[0, 0] == pytest.approx(20, abs=1e-9)
    assert rf.return_loss_db([network])[0, 0] == pytest.approx(40, abs=1e-9)


def test_stage_loss_figures():
    losses = np.full(64, 6.0)
    losses[0], losses[63], losses[30] = 5.0, 6.5, 8.5
    first, last, spread = cp.stage_loss_figures(stage(np.zeros(64), losses), 6)
    assert (first, last, spread) == pytest.approx((5.0, 6.5, 3.5), abs=1e-9)


# Sequential map
def test_sequential_map():
    assert cp.sequential_codes(0) == (0, 0)
    assert cp.sequential_codes(32) == (32, 0)
    assert cp.sequential_codes(63) == (63, 0)
    assert cp.sequential_codes(64) == (63, 1)
    assert cp.sequential_codes(95) == (63, 32)
    assert cp.sequential_codes(126) == (63, 63)


@pytest.mark.parametrize("state", [-1, 127, 3.5])
def test_sequential_map_rejects(state):
    with pytest.raises(rf.MeasurementError):
        cp.sequential_codes(state)


# Reversals over 127 states
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("planted", ["a", "b"])
def test_reversal_planted(sign, planted):
    print(f"one step against a {'rising' if sign > 0 else 'falling'} curve in stage {planted.upper()}")
    delays = -sign * np.arange(64) * STEP
    bumped = delays.copy()
    bumped[40] = bumped[38]
    stage_a = stage(bumped if planted == "a" else delays, np.full(64, 5.0))
    stage_b = stage(bumped if planted == "b" else delays, np.full(64, 5.0))
    states = cp.cascade_states(stage_a, stage_b, thru())
    for frequency in (57e9, 60.5e9, 64e9):
        phase = rf.phase_by_code(states, frequency)
        assert np.sign(phase[-1] - phase[0]) == sign
        assert rf.reversals(phase) == 1


# Worst and best states
def test_worst_state_either_half():
    print("stage A peak against stage B peak, both orders")
    losses_a, losses_b = np.full(64, 5.0), np.full(64, 5.0)
    losses_a[30], losses_b[20] = 9.0, 8.0
    index = 6
    loss = rf.insertion_loss_db(cp.cascade_states(stage(np.zeros(64), losses_a),
                                                  stage(np.zeros(64), losses_b), thru()))[:, index]
    assert cp.worst_state(loss) == 30
    loss = rf.insertion_loss_db(cp.cascade_states(stage(np.zeros(64), losses_b),
                                                  stage(np.zeros(64), losses_a), thru()))[:, index]
    assert cp.worst_state(loss) == 63 + 30


def test_best_state_both_orders():
    assert cp.best_state([3.0, 1.0, 2.0, 4.0]) == 1
    assert cp.best_state([4.0, 2.0, 1.0, 3.0]) == 2
    assert cp.worst_state([1.0, 4.0, 2.0, 3.0]) == 1
    assert cp.worst_state([3.0, 2.0, 4.0, 1.0]) == 2


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0]])
def test_state_picking_rejects(values):
    with pytest.raises(rf.MeasurementError):
        cp.worst_state(values)
    with pytest.raises(rf.MeasurementError):
        cp.best_state(values)


# Cascade against the connected pair
def test_connected_errors_wrap_and_pick_worst():
    print("phase offsets of 359 and -2 degrees, loss offset of 0.05 dB")
    reference = [line(1e-12, 10.0), line(2e-12, 12.0)]
    shifted = [line(1e-12, 10.0), line(2e-12, 12.05)]
    shifted[0].s[:, 1, 0] *= np.exp(1j * np.radians(359))
    shifted[1].s[:, 1, 0] *= np.exp(1j * np.radians(-2))
    assert cp.phase_error_deg(reference, shifted) == pytest.approx(2, abs=1e-6)
    assert cp.phase_error_deg(shifted, reference) == pytest.approx(2, abs=1e-6)
    assert cp.loss_error_db(reference, shifted) == pytest.approx(0.05, abs=1e-9)
    assert cp.loss_error_db(shifted, reference) == pytest.approx(0.05, abs=1e-9)
    with pytest.raises((rf.MeasurementError, ValueError)):
        cp.phase_error_deg(reference, shifted[:1])


def test_connected_phase_error_across_the_cut():
    print("179.5 against -179.5 degrees")
    first, second = line(0, 10.0), line(0, 10.0)
    first.s[:, 1, 0] *= np.exp(1j * np.radians(179.5))
    second.s[:, 1, 0] *= np.exp(1j * np.radians(-179.5))
    assert cp.phase_error_deg([first], [second]) == pytest.approx(1, abs=1e-6)
    assert cp.phase_error_deg([second], [first]) == pytest.approx(1, abs=1e-6)


def test_echoed_figures(tmp_path):
    print("the last echo of a name is the deck's figure")
    log = tmp_path / "deck.log"
    log.write_text("rf_path_ohm = 3.25\nrf_path_ohm_typical = 9\nrf_path_ohm = 2.5\n")
    assert cp.read_echo(str(log), "rf_path_ohm") == 2.5
    for text in ["rf_path = 2.5\n", "rf_path_ohm = wide\n", "rf_path_ohm = nan\n"]:
        log.write_text(text)
        with pytest.raises(rf.MeasurementError):
            cp.read_echo(str(log), "rf_path_ohm")
    with pytest.raises(rf.MeasurementError):
        cp.read_echo(str(tmp_path / "absent.log"), "rf_path_ohm")


# The interstage file
def test_interstage_missing_fails(tmp_path):
    with pytest.raises(rf.MeasurementError, match="missing"):
        cp.read_interstage(str(tmp_path))


def test_interstage_garbled_fails():
    print("a wrdata line cut short")
    with pytest.raises(rf.MeasurementError, match="columns"):
        cp.read_interstage(CASES, "interstage_garbled.dat")


def test_interstage_with_gain_fails(tmp_path):
    print("S21 raised by 10 percent, which no passive net gives")
    network = case_network()
    network.s[:, 1, 0] *= 1.1
    write_two_port(tmp_path / "interstage.dat", network)
    with pytest.raises(rf.MeasurementError, match="passive"):
        cp.read_interstage(str(tmp_path))


# The whole reduction on a run folder
@pytest.fixture
def run_folder(tmp_path):
    codes = np.arange(64)
    stage_a = stage(codes * STEP, 5 + 0.02 * codes, reflection=0.05)
    stage_b = stage(codes * STEP, 5 + 0.02 * codes, reflection=0.05)
    write_run(tmp_path, stage_a, stage_b)
    return tmp_path


def test_main_figures(run_folder, capsys):
    print("whole reduction on two stepped lines")
    cp.main(str(run_folder))
    values = figures(capsys.readouterr().out)
    assert values["range_64_deg"] == pytest.approx(360 * 64e9 * 126 * STEP, abs=0.05)
    assert values["reversals"] == 0
    assert values["stage_a_l0_db"] == pytest.approx(5.0, abs=1e-6)
    assert values["stage_b_l63_db"] == pytest.approx(5 + 0.02 * 63, abs=1e-6)
    assert values["il_worst_state"] == 126
    assert values["il_best_state"] == 0
    assert values["interstage_il_max_db"] == pytest.approx(max(-20 * np.log10(abs(case_s(GRID)[1]))), abs=1e-6)
    assert values["connected_phase_error_deg"] == pytest.approx(0, abs=1e-6)
    assert values["connected_loss_error_db"] == pytest.approx(0, abs=1e-6)
    assert values["rf_path_ohm"] == 2.5
    assert values["reference_drop_high_mv"] == 12.5


@pytest.mark.parametrize("damage", ["missing code", "short grid", "non-finite", "missing pair",
                                    "coupled", "no path", "garbled drop", "missing interstage",
                                    "garbled interstage", "short interstage", "interstage with gain"])
def test_main_fails(run_folder, damage):
    print(f"run folder with {damage}")
    if damage == "missing code":
        (run_folder / "stageb_17.dat").unlink()
    elif damage == "short grid":
        write_two_port(run_folder / "stagea_5.dat", line(0, 5, frequencies=GRID[:14]))
    elif damage == "non-finite":
        text = (run_folder / "stagea_9.dat").read_text().splitlines()
        fields = text[3].split()
        fields[4] = "nan"
        text[3] = " ".join(fields)
        (run_folder / "stagea_9.dat").write_text("\n".join(text) + "\n")
    elif damage == "missing pair":
        (run_folder / "pair_95.dat").unlink()
    elif damage == "coupled":
        write_zeros(run_folder / "coupling_40.dat", 4, value=1e-3)
    elif damage == "no path":
        (run_folder / "cascade_stages.log").write_text("No. of Data Rows : 15\n")
    elif damage == "garbled drop":
        (run_folder / "cascade_pair.log").write_text("reference_drop_high_mv = low\nreference_drop_low_mv = 1.5\n")
    elif damage == "missing interstage":
        (run_folder / "interstage.dat").unlink()
    elif damage == "garbled interstage":
        shutil.copy(os.path.join(CASES, "interstage_garbled.dat"), run_folder / "interstage.dat")
    elif damage == "short interstage":
        lines = (run_folder / "interstage.dat").read_text().splitlines()
        (run_folder / "interstage.dat").write_text("\n".join(lines[:14]) + "\n")
    elif damage == "interstage with gain":
        network = rf.read_two_port(str(run_folder / "interstage.dat"))
        network.s[:, 0, 1] *= 1.2
        write_two_port(run_folder / "interstage.dat", network)
    with pytest.raises(rf.MeasurementError):
        cp.main(str(run_folder))


def test_main_connected_mismatch_is_measured(run_folder, capsys):
    print("connected pair 1 degree and 0.2 dB off at P = 95")
    network = rf.read_two_port(str(run_folder / "pair_95.dat"))
    network.s[:, 1, 0] *= 10 ** (-0.2 / 20) * np.exp(1j * np.radians(1))
    write_two_port(run_folder / "pair_95.dat", network)
    cp.main(str(run_folder))
    values = figures(capsys.readouterr().out)
    assert values["connected_phase_error_deg"] == pytest.approx(1, abs=1e-6)
    assert values["connected_loss_error_db"] == pytest.approx(0.2, abs=1e-6)
