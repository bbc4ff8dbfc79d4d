"""Tests of the model fit."""

import math
import subprocess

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
        "vgb_fit": 1.0, "body": 0.7, "l1": 165e-12, "l2": 120e-12,
        "coil_q": 15.0, "q_frequency": 60.5e9, "fit_frequency": 60.5e9,
        "cv_min": 32e-15, "cv_slope": 0.5e-15, "cv_channel": 270e-15, "v0": 0.34, "vw": 0.032,
        "q_knee": 28.0, "rs_on": 10.0, "rs_off": 16.0, "rs_peak": 5.0, "v_peak": 0.48,
        "w_peak": 0.14, "c_dispersion": -0.2, "r_dispersion": -0.6,
    }
    return params


UNIFORM = (64, np.arange(64))


def test_control_fit_recovers_gain_and_offset():
    print("uniform string of 29 kohm behind 100 ohm references, gain 3")
    current = 0.2 / (29e3 + 200)
    bottom, top = 0.1 + 100 * current, 0.3 - 100 * current
    vdac = bottom + (top - bottom) * np.arange(64) / 64
    params, dac_error, control_error = fit.fit_control(vdac, 3.0 * vdac - 0.002, 29e3, UNIFORM[1], 64)
    assert params["gain"] == pytest.approx(3.0, abs=1e-9)
    assert params["offset"] == pytest.approx(-0.002, abs=1e-9)
    assert params["strings"] == 1 and params["dac_units"] == 64
    assert dac_error < 1e-12 and control_error < 1e-9
    assert fit.control_voltage(params, UNIFORM[1], 63) == pytest.approx(3.0 * vdac[63] - 0.002)


def test_control_voltage_counts_every_string_on_the_references():
    print("two strings double the drop across each 100 ohm reference")
    params = {"vrefh": 0.3, "vrefl": 0.1, "reference_ohm": 100.0, "string_ohm": 29e3, "strings": 2,
              "dac_units": 64, "gain": 3.0, "offset": 0.0}
    current = 0.2 / (14.5e3 + 200)
    assert fit.dac_voltage(params, UNIFORM[1], 0) == pytest.approx(0.1 + 100 * current, abs=1e-12)
    assert fit.dac_voltage(params, UNIFORM[1], 63) == pytest.approx(
        0.1 + 100 * current + (0.2 - 200 * current) * 63 / 64, abs=1e-12)
    one = dict(params, strings=1)
    assert fit.dac_voltage(params, UNIFORM[1], 0) - 0.1 == pytest.approx(
        2 * (fit.dac_voltage(one, UNIFORM[1], 0) - 0.1), rel=0.02)


def test_control_voltage_follows_the_tap_table():
    print("a table with a wider gap in the middle moves only the codes above it")
    params = {"vrefh": 0.3, "vrefl": 0.1, "reference_ohm": 0.0, "string_ohm": 1e4, "strings": 1,
              "dac_units": 70, "gain": 1.0, "offset": 0.0}
    taps = np.where(np.arange(64) < 32, np.arange(64), np.arange(64) + 6)
    volts = fit.control_voltage(params, taps)
    assert volts[31] == pytest.approx(0.1 + 0.2 * 31 / 70)
    assert volts[32] - volts[31] == pytest.approx(0.2 * 7 / 70)


def test_control_fit_fails_on_bad_input():
    vdac = np.linspace(0.1, 0.3, 64)
    with pytest.raises(fit.FitError):
        fit.fit_control(vdac[:63], vdac[:63], 29e3, *UNIFORM[::-1])
    with pytest.raises(fit.FitError):
        fit.fit_control(vdac, vdac, 0.0, UNIFORM[1], 64)


def test_tap_table_of_the_drawn_string():
    table = fit.read_tap_file(fit.TAP_TABLE)
    print(f"{table['units']} units, taps {table['taps'][0]} to {table['taps'][-1]}")
    assert table["taps"][0] == 0 and table["taps"][-1] < table["units"]
    assert np.all(np.diff(table["taps"]) > 0) and 0 < table["steepest"] < 64


def test_tap_table_fails_on_a_missing_or_garbled_file(tmp_path, each_fails):
    lines = ["units 70", "unit 3 0.5", "steepest 37"] + [f"{code} {code}" for code in range(64)]
    path = tmp_path / "good.txt"
    path.write_text("\n".join(lines) + "\n")
    assert fit.read_tap_file(path)["unit"] == (3.0, 0.5)
    cases = {
        "missing_code": lines[:-1],
        "repeated_code": lines + ["5 5"],
        "falling": lines[:12] + ["9 3"] + lines[13:],
        "past_the_string": lines[:-1] + ["63 70"],
        "garbled": lines[:7] + ["4 four"] + lines[8:],
        "no_units": lines[1:],
        "no_unit_size": lines[:1] + lines[2:],
        "garbled_unit_size": lines[:1] + ["unit 3 wide"] + lines[2:],
        "no_steepest": lines[:2] + lines[3:],
        "steepest_past_the_codes": lines[:2] + ["steepest 64"] + lines[3:],
    }
    each_fails(cases, fit.read_taps, fit.FitError, "garbled table")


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
    fixed = {name: params[name] for name in ("vgb_fit", "l1", "l2", "coil_q", "q_frequency", "fit_frequency")}
    varactor, error = fit.fit_varactor(fixed, VOLTS, FREQUENCIES, impedance, (0.27, 0.91), block, z_c1)
    assert error < 0.05
    fitted = dict(fixed, body=1.0, **varactor)
    grid = np.linspace(0.3, 0.88, 30)
    assert np.allclose(fit.varactor_c(fitted, grid, 60e9), fit.varactor_c(params, grid, 60e9), rtol=5e-3)


def test_body_fit_recovers_a_known_coefficient():
    print("load at VGB 1.05 V made with body 0.7, fitted from 0.7 apart")
    params = known_params()
    _, block, z_c1 = known_elements(FREQUENCIES)
    for body in (0.7, 0.9):
        impedance = fit.load_impedance(dict(params, body=body), VOLTS[:, None], FREQUENCIES[None, :], block, z_c1,
                                       1.05)
        fitted, error = fit.fit_body(dict(params, body=0.0), 1.05, VOLTS, FREQUENCIES, impedance, (0.27, 0.91),
                                     block, z_c1)
        assert fitted == pytest.approx(body, abs=1e-4) and error < 1e-3
    with pytest.raises(fit.FitError):
        fit.fit_body(params, 1.0, VOLTS, FREQUENCIES, impedance, (0.27, 0.91), block, z_c1)


def test_body_moves_the_curve_by_its_share_of_the_gate_bias():
    params = known_params()
    shifted = fit.varactor_c(params, 0.5 - 0.7 * 0.02, 60e9, 0.98)
    assert shifted == pytest.approx(fit.varactor_c(params, 0.5, 60e9, 1.0), rel=1e-12)


def test_varactor_fit_needs_points_in_the_window():
    params = known_params()
    _, block, z_c1 = known_elements(FREQUENCIES)
    impedance = fit.load_impedance(params, VOLTS[:, None], FREQUENCIES[None, :], block, z_c1)
    with pytest.raises(fit.FitError):
        fit.fit_varactor(params, VOLTS, FREQUENCIES, impedance, (0.5, 0.6), block, z_c1)
    with pytest.raises(fit.FitError):
        fit.fit_varactor(params, VOLTS, FREQUENCIES, impedance, (0.27, 0.91), block[:, :2], z_c1)


def ideal_hybrid(leak=0.0, match=0.0):
    root = math.sqrt(2)
    s = np.zeros((4, 4), complex)
    s[1, 0], s[2, 0], s[3, 0] = -1j / root, -1 / root, leak
    s[3, 1], s[3, 2] = -1 / root, -1j / root
    s[1, 1] = s[2, 2] = match
    return s + s.T - np.diag(np.diag(s))


def test_transmission_of_ideal_hybrid():
    print("ideal hybrid with 0.1 leaked to ISO and Gamma = 0.5")
    assert fit.transmission(ideal_hybrid(0.1), 0.5, 0.5) == pytest.approx(0.1 + 0.5j, abs=1e-12)
    assert fit.transmission(ideal_hybrid(0.0, 0.2), 1.0, 1.0) == pytest.approx(1.25j, abs=1e-12)


def test_reflections_of_ideal_hybrid():
    print("equal loads cancel at IN and ISO, opposite loads reflect fully")
    s = ideal_hybrid()
    assert abs(fit.reduced(s, 0.5, 0.5, 0, 0)) < 1e-12
    assert abs(fit.reduced(s, 0.5, 0.5, 3, 3)) < 1e-12
    assert fit.reduced(s, 0.5, -0.5, 0, 0) == pytest.approx(-0.5, abs=1e-12)
    assert fit.reduced(s, -0.5, 0.5, 0, 0) == pytest.approx(0.5, abs=1e-12)


def test_hybrid_parameters_round_trip():
    s = ideal_hybrid(0.02, 0.05) + 0.01j
    back = fit.hybrid_matrix(fit.hybrid_params(s))
    assert np.allclose(back, s, atol=1e-15)
    assert np.allclose(back, back.T)


def test_cascade_against_scikit_rf():
    print("two reciprocal two-ports chained by hand and by scikit-rf, both orders")
    import skrf
    frequency = skrf.Frequency(60, 60, 1, unit="GHz")
    first = (0.1 + 0.05j, 0.7 - 0.3j, -0.2 + 0.1j)
    second = (0.3j, -0.5 + 0.4j, 0.05)

    def network(terms):
        s11, s21, s22 = terms
        return skrf.Network(frequency=frequency, s=np.array([[[s11, s21], [s21, s22]]]), z0=50)

    for one, two in ((first, second), (second, first)):
        chained = (network(one) ** network(two)).s[0]
        result = fit.cascade(one, two)
        assert result[0] == pytest.approx(chained[0, 0], abs=1e-12)
        assert result[1] == pytest.approx(chained[1, 0], abs=1e-12)
        assert result[2] == pytest.approx(chained[1, 1], abs=1e-12)


def test_phase_error_wraps_and_takes_the_worst():
    assert fit.phase_error([179.0], [-179.0]) == pytest.approx(2.0)
    assert fit.phase_error([-179.0], [179.0]) == pytest.approx(2.0)
    assert fit.phase_error([10.0, 20.0], [11.0, 23.0]) == pytest.approx(3.0)
    assert fit.phase_error([20.0, 10.0], [23.0, 11.0]) == pytest.approx(3.0)
    with pytest.raises(fit.FitError):
        fit.phase_error([1.0, 2.0], [1.0])


def full_params(leak=0.02):
    params = known_params()
    params.update(vrefh=0.3, vrefl=0.1, reference_ohm=100.0, string_ohm=29e3, strings=1, dac_units=64,
                  gain=3.0, offset=0.0, ripple_h_1mhz=3e-3, ripple_h_10mhz=1.6e-3)
    params["sets"] = {}
    for frequency in fit.SET_FREQUENCIES:
        _, block, z_c1 = known_elements(frequency)
        entries = fit.hybrid_params(ideal_hybrid(leak * frequency / 60e9, 0.05))
        entries.update(fit.element_params(block, z_c1))
        params["sets"][frequency] = entries
    return params


def wire_sets():
    return {frequency: fit.two_port_params(0.01 + 0.002j, 0.99 - 0.1j * frequency / 60e9, 0.99 - 0.1j, 0.01)
            for frequency in fit.SET_FREQUENCIES}


def test_parameter_file_read_by_the_model(tmp_path):
    print("a written parameter file run through the SystemVerilog model in Icarus")
    params = full_params()
    path = str(tmp_path / "corner.params")
    fit.write_params(path, params, UNIFORM[1], ["test corner"])
    model = model_bench.run_model(str(tmp_path), path)
    controls = fit.control_voltage(params, UNIFORM[1])
    assert np.allclose(model["vctl"], controls, atol=1e-8)
    assert fit.phase_error(model["phase"], fit.stage_phases(params, UNIFORM[1])) < 1e-6
    terms = np.array([fit.stage_sparameters(params, v, 60e9) for v in controls])
    assert np.allclose(model["loss"], -20 * np.log10(np.abs(terms[:, 1])), atol=1e-6)
    assert np.allclose(model["s11"], terms[:, 0], atol=1e-8) and np.allclose(model["s22"], terms[:, 2], atol=1e-8)
    for frequency in model_bench.BAND_EDGES:
        assert fit.phase_error(model[frequency], fit.stage_phases(params, UNIFORM[1], frequency)) < 1e-6
    for bias in model_bench.VGB_TOLERANCE:
        assert fit.phase_error(model[bias], fit.stage_phases(params, UNIFORM[1], 60e9, bias)) < 1e-6
    assert fit.phase_error(model[0.98], model["phase"]) > 0.1
    assert model["ripple"][1000000] > model["ripple"][10000000] > 0
    back, taps = fit.read_params(path)
    assert list(taps) == list(UNIFORM[1]) and back["sets"][60.5e9] == pytest.approx(params["sets"][60.5e9])


def test_two_stage_model_against_its_equations(tmp_path):
    print("two stage files and a wire file through fencephase2_model in Icarus")
    paths = {}
    for name, l1 in (("stage_a", 125e-12), ("stage_b", 210e-12)):
        paths[name] = str(tmp_path / f"{name}.params")
        fit.write_params(paths[name], dict(full_params(), strings=2, l1=l1), UNIFORM[1], [name])
    paths["wire"] = str(tmp_path / "wire.params")
    fit.write_wire(paths["wire"], wire_sets(), ["wire"])
    model = model_bench.run_model2(str(tmp_path), paths)
    stages = [fit.read_params(paths[name]) for name in ("stage_a", "stage_b")]
    python = np.degrees(np.angle(fit.pair_transmission(*stages, fit.read_wire(paths["wire"]))))
    assert fit.phase_error(model[1.0][:, 2], python) < 1e-6
    assert fit.phase_error(model[1.0][:, 2], model[0.98][:, 2]) > 0.1
    assert np.allclose(model[1.0][:63, 1], model[1.0][0, 1]) and np.allclose(model[1.0][63:, 0], model[1.0][63, 0])
    controls = fit.control_voltage(stages[1][0], UNIFORM[1])
    terms = np.array([fit.stage_sparameters(stages[1][0], v, 60e9) for v in controls])
    assert np.allclose(model["stage_b"][0], terms[:, 0], atol=1e-8)
    assert np.allclose(model["stage_b"][2], terms[:, 2], atol=1e-8)
    swapped = dict(paths, stage_a=paths["stage_b"], stage_b=paths["stage_a"])
    assert fit.phase_error(model_bench.run_model2(str(tmp_path), swapped)[1.0][:, 2], python) > 1.0


def test_parameter_file_rejects_bad_input(tmp_path):
    path = tmp_path / "corner.params"
    fit.write_params(path, full_params(), UNIFORM[1], ["test corner"])
    text = path.read_text()
    lines = text.splitlines()
    last_set = max(index for index, line in enumerate(lines) if line.startswith("set "))
    bad = {
        "garbled": text.replace("gain  ", "gain 3.0 ", 1),
        "missing": "\n".join(line for line in lines if not line.startswith("vw ")),
        "twice": text.replace("\nset ", "\ngain 3.0\nset ", 1),
        "unknown": text.replace("\nset ", "\ngain_trim 1.0\nset ", 1),
        "no_64_ghz_set": "\n".join(lines[:last_set]),
        "other_set": text.replace("set 6.050000e+10", "set 6.100000e+10"),
        "missing_tap": "\n".join(line for line in lines if line != "tap 17 17"),
    }
    for name, content in bad.items():
        case = tmp_path / f"{name}.params"
        case.write_text(content + "\n")
        print(f"model and reader on the {name} file")
        with pytest.raises(rf.MeasurementError):
            model_bench.run_model(str(tmp_path), str(case))
        with pytest.raises(fit.FitError):
            fit.read_params(case)
    with pytest.raises(rf.MeasurementError):
        model_bench.run_model(str(tmp_path), str(tmp_path / "none.params"))
    incomplete = full_params()
    del incomplete["sets"][64e9]["cdc_b_im"]
    with pytest.raises(fit.FitError):
        fit.write_params(path, incomplete, UNIFORM[1], ["test corner"])


def test_model_stops_on_a_frequency_it_has_no_set_for(tmp_path):
    print("the model asked for 62 GHz")
    path = tmp_path / "corner.params"
    fit.write_params(path, full_params(), UNIFORM[1], ["test corner"])
    bench = fit.os.path.join(fit.os.path.dirname(__file__), "cases", "model_other_frequency_tb.sv")
    program = str(tmp_path / "other.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_other_frequency_tb", "-o", program,
                            *model_bench.MODEL_FILES, bench],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", program, f"+fencephase_params={path}"], capture_output=True, text=True)
    assert "has no set for 6.2e+10 Hz" in run.stdout + run.stderr
    assert "answered" not in run.stdout
    with pytest.raises(fit.FitError):
        fit.set_of(full_params(), 62e9)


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
