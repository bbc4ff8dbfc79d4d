"""Tests of the model fit."""

import math

import numpy as np
import pytest

import fit_params as fit
import model_bench
import rfmeasure as rf

FREQUENCIES = np.array([57e9, 60.5e9, 64e9])


def known_params():
    params = {
        "vgb": 1.0, "l1": 190e-12, "l2": 110e-12, "c1": 38e-15, "cdc": 1.35e-12,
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


def probed_nodes(params, frequency):
    """Node voltages of the load for 1 V at RF, by hand."""
    branch = (fit.varactor_r(params, 0.6, frequency)
              + fit.capacitor_impedance(fit.varactor_c(params, 0.6, frequency), frequency)
              + fit.coil_impedance(params["l1"], frequency))
    total = fit.load_impedance(params, 0.6, frequency)
    current = 1 / total
    v_blocked = 1 - current * fit.capacitor_impedance(params["cdc"], frequency)
    v_mid = v_blocked - current * fit.coil_impedance(params["l2"], frequency)
    v_gate = v_mid - (v_mid / branch) * fit.coil_impedance(params["l1"], frequency)
    return current, v_blocked, v_mid, v_gate


def test_load_elements_from_probed_nodes():
    print("Cdc and C1 from the node voltages of a known load")
    params = known_params()
    nodes = probed_nodes(params, FREQUENCIES)
    cdc, c1 = fit.load_elements(FREQUENCIES, *nodes, params["l1"])
    assert cdc == pytest.approx(params["cdc"], rel=1e-9)
    assert c1 == pytest.approx(params["c1"], rel=1e-9)


def test_load_elements_fail_on_swapped_nodes():
    params = known_params()
    current, v_blocked, v_mid, v_gate = probed_nodes(params, FREQUENCIES)
    with pytest.raises(fit.FitError):
        fit.load_elements(FREQUENCIES, current, v_blocked, v_gate, v_mid, params["l1"])


def test_varactor_fit_recovers_a_known_load():
    print("fit of a load made from the model's own equations")
    params = known_params()
    volts = np.arange(0.1, 1.1, 0.01)
    impedance = fit.load_impedance(params, volts[:, None], FREQUENCIES[None, :])
    fixed = {name: params[name] for name in
             ("vgb", "l1", "l2", "c1", "cdc", "coil_q", "q_frequency", "fit_frequency")}
    varactor, error = fit.fit_varactor(fixed, volts, FREQUENCIES, impedance, (0.27, 0.91))
    assert error < 0.05
    fitted = dict(fixed, **varactor)
    grid = np.linspace(0.3, 0.88, 30)
    assert np.allclose(fit.varactor_c(fitted, grid, 60e9), fit.varactor_c(params, grid, 60e9), rtol=5e-3)


def test_varactor_fit_needs_points_in_the_window():
    params = known_params()
    volts = np.arange(0.1, 1.1, 0.01)
    impedance = fit.load_impedance(params, volts[:, None], FREQUENCIES[None, :])
    with pytest.raises(fit.FitError):
        fit.fit_varactor(params, volts, FREQUENCIES, impedance, (0.5, 0.6))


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
    del incomplete["cdc"]
    with pytest.raises(fit.FitError):
        fit.write_params(path, incomplete, ["test corner"])


def test_coils_of_the_drawn_load(tmp_path):
    coils = fit.read_load_coils(fit.os.path.join(fit.os.path.dirname(fit.__file__), "..", "spice", "fp_load.spice"))
    assert coils == {"l1": pytest.approx(165e-12), "l2": pytest.approx(120e-12)}
    path = tmp_path / "fp_load.spice"
    path.write_text("Xl2 blocked mid fp_coil inductance=110p\n")
    with pytest.raises(fit.FitError):
        fit.read_load_coils(path)
    with pytest.raises(fit.FitError):
        fit.read_load_coils(tmp_path / "none.spice")
