"""Tests of the model fit."""

import math

import numpy as np
import pytest

import fit_params as fit
import model_bench
import rfmeasure as rf

FREQUENCIES = np.array([57e9, 60.5e9, 64e9])
SWEEP_FREQUENCIES = np.linspace(57e9, 64e9, 15)
VOLTS = np.arange(0.1, 1.1, 0.01)


def known_params():
    params = {
        "vgb": 1.0, "l1": 165e-12, "l2": 120e-12,
        "coil_q": 15.0, "q_frequency": 60.5e9, "fit_frequency": 60.5e9, "frequency": 60e9,
        "cv_min": 32e-15, "cv_slope": 0.5e-15, "cv_channel": 270e-15, "v0": 0.34, "vw": 0.032,
        "q_knee": 28.0, "rs_on": 10.0, "rs_off": 16.0, "rs_peak": 5.0, "v_peak": 0.48,
        "w_peak": 0.14, "c_dispersion": -0.2, "r_dispersion": -0.6,
    }
    return params


def test_control_fit_recovers_gain_and_offset():
    print("straight control path with gain 3")
    codes = np.arange(64)
    vdac = 0.1 + 0.003125 * codes
    params, residual = fit.fit_control(vdac, 3.0 * vdac - 0.002)
    assert params["gain"] == pytest.approx(3.0, abs=1e-9)
    assert params["offset"] == pytest.approx(-0.002, abs=1e-9)
    assert params["dac_zero"] == pytest.approx(0.1, abs=1e-9)
    assert params["dac_lsb"] == pytest.approx(0.003125, abs=1e-12)
    assert residual < 1e-9
    assert fit.control_voltage(params, 63) == pytest.approx(3.0 * (0.1 + 63 * 0.003125) - 0.002)


def test_control_fit_sees_a_lower_gain():
    vdac = 0.1 + 0.003125 * np.arange(64)
    params, _ = fit.fit_control(vdac, 2.5 * vdac)
    assert params["gain"] == pytest.approx(2.5, abs=1e-9)


def test_control_fit_needs_64_codes():
    with pytest.raises(fit.FitError):
        fit.fit_control(np.zeros(63), np.zeros(63))


def series_rlc(resistance, inductance, capacitance, frequency):
    omega = 2 * math.pi * frequency
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def known_elements(frequency):
    """Cdc as a tee: series R, L and C, a shunt of 12 fF and 300 ohm, then 4 pH.
    C1 as a series R, L and C."""
    omega = 2 * math.pi * frequency
    first = series_rlc(0.6, 11e-12, 1.35e-12, frequency)
    shunt = 1 / (300 + 1 / (1j * omega * 12e-15))
    second = 1j * omega * 4e-12
    block = np.array([1 + first * shunt, first + second + first * second * shunt, shunt, 1 + second * shunt])
    return (first, shunt, second), block, series_rlc(0.4, 3e-12, 38e-15, frequency)


def probed_nodes(params, frequency, volts=VOLTS):
    """Current into RF and the node voltages for 1 V at RF, solved node by node."""
    (first, shunt, second), _, z_c1 = known_elements(frequency)
    volts = np.asarray(volts)[:, None]
    z_l1 = fit.coil_impedance(params["l1"], frequency)
    z_l2 = fit.coil_impedance(params["l2"], frequency)
    branch = (z_l1 + fit.varactor_r(params, volts, frequency)
              + fit.capacitor_impedance(fit.varactor_c(params, volts, frequency), frequency))
    inner = z_l2 + z_c1 * branch / (z_c1 + branch)
    v_tee = 1 / (1 + first * (shunt + 1 / (second + inner)))
    i_l2 = v_tee / (second + inner)
    current = (1 - v_tee) / first
    v_blocked = i_l2 * inner
    v_mid = v_blocked - i_l2 * z_l2
    v_gate = v_mid - v_mid / branch * z_l1
    return current, v_blocked, v_mid, v_gate


def test_load_elements_recover_a_known_tee_and_shunt():
    print("Cdc two-port and Z_C1 from the node voltages of a known load")
    params = known_params()
    nodes = probed_nodes(params, SWEEP_FREQUENCIES)
    block, z_c1, checks = fit.load_elements(SWEEP_FREQUENCIES, *nodes, params["l1"], params["l2"])
    _, known_block, known_c1 = known_elements(SWEEP_FREQUENCIES)
    assert np.allclose(block, known_block, rtol=1e-9, atol=1e-12)
    assert np.allclose(z_c1, known_c1, rtol=1e-9)
    assert checks["residual"] < 1e-12 and checks["reciprocity"] < 1e-12 and checks["c1_spread"] < 1e-12
    load = fit.load_impedance(params, VOLTS[:, None], SWEEP_FREQUENCIES, block, z_c1)
    assert np.allclose(load, 1 / nodes[0], rtol=1e-9)


def test_load_elements_fail_on_swapped_nodes():
    params = known_params()
    current, v_blocked, v_mid, v_gate = probed_nodes(params, FREQUENCIES)
    with pytest.raises(fit.FitError):
        fit.load_elements(FREQUENCIES, current, v_blocked, v_gate, v_mid, params["l1"], params["l2"])


def test_load_elements_fail_on_a_wrong_coil():
    print("L2 off by 1 % breaks reciprocity, L1 off by 1 % moves Z_C1 with control voltage")
    params = known_params()
    nodes = probed_nodes(params, FREQUENCIES)
    with pytest.raises(fit.FitError, match="reciprocal"):
        fit.load_elements(FREQUENCIES, *nodes, params["l1"], 1.01 * params["l2"])
    with pytest.raises(fit.FitError, match="Z_C1"):
        fit.load_elements(FREQUENCIES, *nodes, 1.01 * params["l1"], params["l2"])


def test_load_elements_fail_on_bad_input():
    params = known_params()
    current, v_blocked, v_mid, v_gate = probed_nodes(params, FREQUENCIES)
    garbled = v_blocked.copy()
    garbled[40, 1] = np.nan
    with pytest.raises(fit.FitError):
        fit.load_elements(FREQUENCIES, current, garbled, v_mid, v_gate, params["l1"], params["l2"])
    with pytest.raises(fit.FitError):
        fit.load_elements(FREQUENCIES, current[:, :2], v_blocked, v_mid, v_gate, params["l1"], params["l2"])
    still = [values[:1].repeat(len(VOLTS), axis=0) for values in (current, v_blocked, v_mid, v_gate)]
    with pytest.raises(fit.FitError, match="separate"):
        fit.load_elements(FREQUENCIES, *still, params["l1"], params["l2"])
    bumped = current.copy()
    bumped[40, 1] *= 1.001
    with pytest.raises(fit.FitError, match="residual"):
        fit.load_elements(FREQUENCIES, bumped, v_blocked, v_mid, v_gate, params["l1"], params["l2"])


def test_frequency_columns_need_every_frequency():
    assert fit.frequency_columns(SWEEP_FREQUENCIES, [57e9, 60e9, 64e9]) == [0, 6, 14]
    with pytest.raises(fit.FitError):
        fit.frequency_columns(FREQUENCIES, [fit.MODEL_FREQUENCY])


def test_varactor_fit_recovers_a_known_load():
    print("fit of a load made from the model's own equations")
    params = known_params()
    _, block, z_c1 = known_elements(FREQUENCIES)
    impedance = fit.load_impedance(params, VOLTS[:, None], FREQUENCIES[None, :], block, z_c1)
    fixed = {name: params[name] for name in ("vgb", "l1", "l2", "coil_q", "q_frequency", "fit_frequency")}
    varactor, error = fit.fit_varactor(fixed, VOLTS, FREQUENCIES, impedance, (0.27, 0.91), block, z_c1)
    assert error < 0.05
    fitted = dict(fixed, **varactor)
    grid = np.linspace(0.3, 0.88, 30)
    assert np.allclose(fit.varactor_c(fitted, grid, 60e9), fit.varactor_c(params, grid, 60e9), rtol=5e-3)


def test_varactor_fit_needs_points_in_the_window():
    params = known_params()
    _, block, z_c1 = known_elements(FREQUENCIES)
    impedance = fit.load_impedance(params, VOLTS[:, None], FREQUENCIES[None, :], block, z_c1)
    with pytest.raises(fit.FitError):
        fit.fit_varactor(params, VOLTS, FREQUENCIES, impedance, (0.5, 0.6), block, z_c1)
    with pytest.raises(fit.FitError):
        fit.fit_varactor(params, VOLTS, FREQUENCIES, impedance, (0.27, 0.91), block[:, :2], z_c1)


def test_transmission_of_ideal_hybrid():
    print("ideal hybrid with 0.1 leaked to ISO and Gamma = 0.5")
    root = math.sqrt(2)
    s = np.zeros((4, 4), complex)
    s[1, 0], s[2, 0], s[3, 0] = -1j / root, -1 / root, 0.1
    s[3, 1], s[3, 2] = -1 / root, -1j / root
    assert fit.transmission(s, 0.5, 0.5) == pytest.approx(0.1 + 0.5j, abs=1e-12)
    s[3, 0] = 0
    s[1, 1] = s[2, 2] = 0.2
    assert fit.transmission(s, 1.0, 1.0) == pytest.approx(1.25j, abs=1e-12)


def test_hybrid_parameters_round_trip():
    s = np.arange(16).reshape(4, 4) + 1j * np.arange(16, 32).reshape(4, 4)
    back = fit.hybrid_matrix(fit.hybrid_params(s))
    for name in fit.HYBRID_NAMES:
        row, column = int(name[1]) - 1, int(name[2]) - 1
        assert back[row, column] == s[row, column]


def test_phase_error_wraps_and_takes_the_worst():
    assert fit.phase_error([179.0], [-179.0]) == pytest.approx(2.0)
    assert fit.phase_error([-179.0], [179.0]) == pytest.approx(2.0)
    assert fit.phase_error([10.0, 20.0], [11.0, 23.0]) == pytest.approx(3.0)
    assert fit.phase_error([20.0, 10.0], [23.0, 11.0]) == pytest.approx(3.0)
    with pytest.raises(fit.FitError):
        fit.phase_error([1.0, 2.0], [1.0])


def full_params():
    params = known_params()
    params.update(dac_zero=0.1, dac_lsb=0.003125, gain=3.0, offset=0.0,
                  ripple_h_1mhz=3e-3, ripple_h_10mhz=1.6e-3)
    root = math.sqrt(2)
    s = np.zeros((4, 4), complex)
    s[1, 0], s[2, 0], s[3, 0] = -1j / root, -1 / root, 0.02
    s[3, 1], s[3, 2] = -1 / root, -1j / root
    s[1, 1] = s[2, 2] = 0.05
    params.update(fit.hybrid_params(s))
    _, block, z_c1 = known_elements(60e9)
    params.update(fit.element_params(block, z_c1))
    return params


def test_parameter_file_read_by_the_model(tmp_path):
    print("a written parameter file run through the SystemVerilog model in Icarus")
    params = full_params()
    path = str(tmp_path / "corner.params")
    fit.write_params(path, params, ["test corner"])
    vctl, phase, loss, ripple = model_bench.run_model(str(tmp_path), path)
    controls = fit.control_voltage(params, np.arange(64))
    python = np.array([fit.shifter_transmission(params, v) for v in controls])
    assert np.allclose(vctl, controls, atol=1e-8)
    assert fit.phase_error(phase, np.degrees(np.angle(python))) < 1e-6
    assert np.allclose(loss, -20 * np.log10(np.abs(python)), atol=1e-6)
    assert ripple[1000000] > ripple[10000000] > 0


def test_parameter_file_rejects_bad_input(tmp_path):
    path = tmp_path / "corner.params"
    fit.write_params(path, full_params(), ["test corner"])
    text = path.read_text()
    bad = {
        "garbled": text.replace("gain  ", "gain 3.0 ", 1),
        "missing": "\n".join(line for line in text.splitlines() if not line.startswith("vw ")),
        "twice": text + "gain 3.0\n",
        "unknown": text + "gain_trim 1.0\n",
    }
    for name, content in bad.items():
        case = tmp_path / f"{name}.params"
        case.write_text(content)
        with pytest.raises(rf.MeasurementError):
            model_bench.run_model(str(tmp_path), str(case))
    with pytest.raises(rf.MeasurementError):
        model_bench.run_model(str(tmp_path), str(tmp_path / "none.params"))
    incomplete = full_params()
    del incomplete["cdc_b_im"]
    with pytest.raises(fit.FitError):
        fit.write_params(path, incomplete, ["test corner"])


def test_sizes_of_the_drawn_load():
    sizes = fit.read_load_sizes(fit.os.path.join(fit.os.path.dirname(fit.__file__), "..", "spice", "fp_load.spice"))
    assert sizes == {"l1": pytest.approx(165e-12), "c1": pytest.approx(4.75e-6), "l2": pytest.approx(120e-12)}


def test_sizes_of_a_parameterised_load(tmp_path):
    path = tmp_path / "stages.spice"
    path.write_text(".param fp_load_l1=165p fp_load_c1=4.75u fp_load_l2=120p\n"
                    ".subckt fp_load RF CTL VGB VSS l1=fp_load_l1 c1=fp_load_c1 l2=fp_load_l2\n"
                    "Xl1 mid gate fp_coil inductance={l1}\n.ends fp_load\n"
                    ".param stage_a_l1=185p stage_a_c1=4.9u\n+ stage_a_l2=110p\n"
                    ".param stage_b_l2=95p stage_b_c1=5.1u stage_b_l1=200p\n")
    assert fit.read_load_sizes(path, "stage_b") == {"l1": pytest.approx(200e-12), "c1": pytest.approx(5.1e-6),
                                                    "l2": pytest.approx(95e-12)}
    assert fit.read_load_sizes(path)["l1"] == pytest.approx(165e-12)
    assert fit.read_load_sizes(path, "stage_a")["l2"] == pytest.approx(110e-12)
    with pytest.raises(fit.FitError):
        fit.read_load_sizes(path, "stage_c")


def test_sizes_fail_on_a_missing_or_garbled_file(tmp_path):
    path = tmp_path / "fp_load.spice"
    path.write_text("Xl2 blocked mid fp_coil inductance=110p\n")
    with pytest.raises(fit.FitError):
        fit.read_load_sizes(path)
    path.write_text(".param fp_load_l1=165n fp_load_c1=4.75u fp_load_l2=120p\n")
    with pytest.raises(fit.FitError):
        fit.read_load_sizes(path)
    path.write_text(".param fp_load_l1=165p fp_load_c1=4.75u fp_load_l2=120p fp_load_l1=160p\n")
    with pytest.raises(fit.FitError):
        fit.read_load_sizes(path)
    with pytest.raises(fit.FitError):
        fit.read_load_sizes(tmp_path / "none.spice")
