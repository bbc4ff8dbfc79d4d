"""Fit the fencephase and fencephase2 models at one corner and hold them to the transistors."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_params as fit
import rfmeasure as rf

DECKS = ["model_control.sp", "model_load.sp", "model_hybrid.sp", "model_circuit.sp", "model_circuit2.sp"]
VGB = 1.00
SECOND_VGB = 1.05
VGB_TOLERANCE = (0.98, 1.02)
BAND_EDGES = (57e9, 64e9)
# codes whose control voltages the circuit decks print
BIAS_CODES = (0, 32, 63)
STRINGS = {"fencephase": 1, "fencephase2": 2}
MODEL_FILES = [os.path.join(ROOT, "model", "fencephase_model.sv")]
# VDD ripple terms of a parameter file, which the static phase does not show
RIPPLE_TERMS = ("ripple_h_1mhz", "ripple_h_10mhz")
# the committed typical files, which the logic benches read
COMMITTED = {name: os.path.join(ROOT, "model", f"typical{suffix}.params")
             for name, suffix in (("single", ""), ("stage_a", "_stage_a"), ("stage_b", "_stage_b"),
                                  ("wire", "_interstage"))}


def complex_columns(data, first, count):
    return [data[:, first + 2 * k] + 1j * data[:, first + 2 * k + 1] for k in range(count)]


def rows_at(frequency, wanted, name):
    try:
        return fit.frequency_columns(frequency, wanted)
    except fit.FitError as error:
        raise rf.MeasurementError(f"{name}: {error}")


# Reduce the control path
def control(folder):
    dc = rf.read_columns(os.path.join(folder, "control_dc.dat"), 8)
    if len(dc) != fit.CODES:
        raise rf.MeasurementError(f"control_dc.dat holds {len(dc)} codes, not {fit.CODES}")
    vdac, vctla, vctlb, top, bottom, current = dc[:, 1], dc[:, 3], dc[:, 4], dc[:, 5], dc[:, 6], dc[:, 7]
    string_ohm = float(np.mean((top - bottom) / np.abs(current)))
    units, taps = fit.read_taps(fit.TAP_TABLE)
    params, dac_error, control_error = fit.fit_control(vdac, 0.5 * (vctla + vctlb), string_ohm, taps, units)
    ripple = rf.read_columns(os.path.join(folder, "control_ripple.dat"), 7)
    if len(ripple) != 2 or abs(ripple[0, 0] - 1e6) > 1 or abs(ripple[1, 0] - 10e6) > 1:
        raise rf.MeasurementError("control_ripple.dat does not hold 1 and 10 MHz")
    _, node_a, node_b = complex_columns(ripple, 1, 3)
    worst = np.maximum(np.abs(node_a), np.abs(node_b))
    params["ripple_h_1mhz"], params["ripple_h_10mhz"] = float(worst[0]), float(worst[1])
    return params, taps, {"dac_table_error_mv": 1e3 * dac_error, "control_fit_error_mv": 1e3 * control_error,
                          "control_branch_mismatch_mv": 1e3 * float(np.max(np.abs(vctla - vctlb)))}


# Reduce one probed load sweep to its impedance and elements
def probed_load(folder, name, points, coils):
    data = rf.read_columns(os.path.join(folder, name), 9)
    count = len(data) // points
    if len(data) != count * points:
        raise rf.MeasurementError(f"{name} does not hold {points} control voltages")
    frequency = data[:count, 0]
    if not np.allclose(data[:, 0].reshape(points, count), frequency, rtol=1e-9, atol=0):
        raise rf.MeasurementError(f"{name} does not repeat its frequencies at every control voltage")
    current, v_blocked, v_mid, v_gate = (values.reshape(points, count) for values in complex_columns(data, 1, 4))
    block, z_c1, checks = fit.load_elements(frequency, -current, v_blocked, v_mid, v_gate, coils["l1"], coils["l2"])
    return frequency, 1 / -current, block, z_c1, checks


def plain_load(folder, name, points, frequency):
    data = rf.read_columns(os.path.join(folder, name), 3)
    if len(data) != points * len(frequency) or not np.allclose(
            data[:, 0].reshape(points, -1), frequency, rtol=1e-9, atol=0):
        raise rf.MeasurementError(f"{name} does not match the first load's sweep")
    return 1 / -(data[:, 1] + 1j * data[:, 2]).reshape(points, len(frequency))


def control_bias(folder, name):
    bias = rf.read_columns(os.path.join(folder, name), 3)
    if len(bias) < 50:
        raise rf.MeasurementError(f"{name} holds only {len(bias)} control voltages")
    return 0.5 * (bias[:, 1] + bias[:, 2])


# Take the hybrid and the interstage two-port at the set frequencies
def passives(folder):
    data = rf.read_columns(os.path.join(folder, "hybrid_s.dat"), 33)
    rows = rows_at(data[:, 0], fit.SET_FREQUENCIES, "hybrid_s.dat")
    hybrids = {f: (data[row, 1::2] + 1j * data[row, 2::2]).reshape(4, 4)
               for f, row in zip(fit.SET_FREQUENCIES, rows)}
    wire = rf.read_columns(os.path.join(folder, "interstage_s.dat"), 13)
    rows = rows_at(wire[:, 0], fit.SET_FREQUENCIES, "interstage_s.dat")
    s55, s65, s56, s66, s51, s64 = complex_columns(wire, 1, 6)
    if np.max(np.abs(np.concatenate([s51, s64]))) > 1e-6:
        raise rf.MeasurementError("the interstage ports are not separate from the hybrid's")
    wires = {f: fit.two_port_params(s55[row], s65[row], s56[row], s66[row])
             for f, row in zip(fit.SET_FREQUENCIES, rows)}
    return hybrids, wires


# Read the transistors
def circuit(folder):
    bias = rf.read_columns(os.path.join(folder, "circuit_bias.dat"), 3)
    data = rf.read_columns(os.path.join(folder, "circuit_s.dat"), 9)
    if len(bias) != len(BIAS_CODES) or len(data) != 15 * fit.CODES:
        raise rf.MeasurementError("the circuit sweep does not hold 64 codes from 57 to 64 GHz")
    frequency = data[:15, 0]
    s11, s21, _, s22 = (values.reshape(fit.CODES, 15) for values in complex_columns(data, 1, 4))
    columns = dict(zip((57e9, 60e9, 64e9), rows_at(frequency, (57e9, 60e9, 64e9), "circuit_s.dat")))
    result = {"vctl": 0.5 * (bias[:, 1] + bias[:, 2]), "s11": s11[:, columns[60e9]], "s22": s22[:, columns[60e9]]}
    for value, column in columns.items():
        result[value] = s21[:, column]
    for bias_value, name in zip(VGB_TOLERANCE, ("circuit_vgb_low.dat", "circuit_vgb_high.dat")):
        tolerance = rf.read_columns(os.path.join(folder, name), 3)
        if len(tolerance) != fit.CODES or not np.allclose(tolerance[:, 0], fit.MODEL_FREQUENCY):
            raise rf.MeasurementError(f"{name} does not hold 64 codes at 60 GHz")
        result[bias_value] = tolerance[:, 1] + 1j * tolerance[:, 2]
    return result


def circuit2(folder):
    bias = rf.read_columns(os.path.join(folder, "stages_bias.dat"), 3)
    data = rf.read_columns(os.path.join(folder, "stages_s.dat"), 17)
    biases = (VGB,) + VGB_TOLERANCE
    if len(bias) != len(BIAS_CODES) or len(data) != len(biases) * fit.CODES \
            or not np.allclose(data[:, 0], fit.MODEL_FREQUENCY):
        raise rf.MeasurementError("the stage sweep does not hold 64 codes at three gate biases at 60 GHz")
    entries = [values.reshape(fit.CODES, len(biases)) for values in complex_columns(data, 1, 8)]
    stages = {}
    for index, value in enumerate(biases):
        a11, a21, a12, a22, b11, b21, b12, b22 = (entry[:, index] for entry in entries)
        stages[value] = ((a11, 0.5 * (a21 + a12), a22), (b11, 0.5 * (b21 + b12), b22))
    return bias[:, 1], bias[:, 2], stages


def pair_states(stage_a, stage_b, link):
    """S21 of the 127 states from the stages' (S11, S21, S22) over the codes."""
    states = []
    for word in range(2 * fit.CODES - 1):
        code_a, code_b = fit.sequential_codes(word)
        first = tuple(entry[code_a] for entry in stage_a)
        second = tuple(entry[code_b] for entry in stage_b)
        states.append(fit.cascade(fit.cascade(first, link), second)[1])
    return np.array(states)


# Run a sweep testbench in Icarus
def run_sweep(folder, top, bench, plusargs, stem):
    program = os.path.join(folder, f"{stem}.vvp")
    log = os.path.join(folder, f"{stem}.log")
    print(f"running {top} in Icarus", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", program, *MODEL_FILES,
                            os.path.join(ROOT, "tb", bench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise rf.MeasurementError(f"iverilog failed: {build.stdout}{build.stderr}")
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", program, *plusargs], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or not re.search(r"^done$", text, re.M):
        raise rf.MeasurementError(f"{top} failed (exit {status}); see {log}")
    return text


def run_model(folder, params_path):
    """The single-stage sweep: 60 GHz table, band edges, gate bias ends and ripple."""
    text = run_sweep(folder, "fencephase_model_sweep_tb", "fencephase_model_sweep_tb.sv",
                     [f"+fencephase_params={params_path}"], "model_sweep")
    codes, band, bias, ripple = {}, {}, {}, {}
    number = r"(\S+)"
    for match in re.finditer(rf"^code (\d+) vctl {number} phase {number} loss {number} "
                             rf"s11 {number} {number} s22 {number} {number}$", text, re.M):
        codes[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    for match in re.finditer(rf"^band (\d+) code (\d+) phase {number} loss {number}$", text, re.M):
        band.setdefault(float(match.group(1)), {})[int(match.group(2))] = float(match.group(3))
    for match in re.finditer(rf"^vgb {number} code (\d+) phase {number} loss {number}$", text, re.M):
        bias.setdefault(round(float(match.group(1)), 3), {})[int(match.group(2))] = float(match.group(3))
    for match in re.finditer(rf"^ripple (\d+) phase {number}$", text, re.M):
        ripple[int(match.group(1))] = abs(float(match.group(2)))
    every = list(range(fit.CODES))
    if sorted(codes) != every or sorted(band) != list(BAND_EDGES) or sorted(bias) != list(VGB_TOLERANCE) \
            or any(sorted(table) != every for table in list(band.values()) + list(bias.values())) \
            or sorted(ripple) != [1000000, 10000000]:
        raise rf.MeasurementError(f"the model sweep printed an incomplete table; see {folder}/model_sweep.log")
    table = np.array([codes[code] for code in every])
    result = {"vctl": table[:, 0], "phase": table[:, 1], "loss": table[:, 2],
              "s11": table[:, 3] + 1j * table[:, 4], "s22": table[:, 5] + 1j * table[:, 6], "ripple": ripple}
    for key, values in list(band.items()) + list(bias.items()):
        result[key] = np.array([values[code] for code in every])
    return result


def run_model2(folder, paths):
    """The two-stage sweep: each stage's terms at every code, and the 127 states at three gate biases."""
    text = run_sweep(folder, "fencephase2_model_sweep_tb", "fencephase2_model_sweep_tb.sv",
                     [f"+fencephase2_params_a={paths['stage_a']}", f"+fencephase2_params_b={paths['stage_b']}",
                      f"+fencephase2_wire={paths['wire']}"], "model2_sweep")
    loaded = re.findall(r"^fencephase(?:2)?_model \S+: loaded (\S+)$", text, re.M)
    if sorted(loaded) != sorted(paths.values()):
        raise rf.MeasurementError(f"the two-stage model loaded {loaded}, not {sorted(paths.values())}")
    stages, states = {}, {}
    for line in re.findall(r"^stages .*$", text, re.M):
        words = line.split()
        values = [float(word) for word in words[3:9] + words[10:16]]
        stages[int(words[1])] = values
    for match in re.finditer(r"^state (\d+) vgb (\S+) vctl (\S+) (\S+) phase (\S+) loss (\S+)$", text, re.M):
        states.setdefault(round(float(match.group(2)), 3), {})[int(match.group(1))] = \
            [float(value) for value in match.groups()[2:]]
    words = list(range(2 * fit.CODES - 1))
    if sorted(stages) != list(range(fit.CODES)) or sorted(states) != sorted((VGB,) + VGB_TOLERANCE) \
            or any(sorted(table) != words for table in states.values()):
        raise rf.MeasurementError(f"the two-stage sweep printed an incomplete table; see {folder}/model2_sweep.log")
    terms = np.array([stages[code] for code in range(fit.CODES)])
    parts = [terms[:, 2 * k] + 1j * terms[:, 2 * k + 1] for k in range(6)]
    result = {"stage_a": tuple(parts[:3]), "stage_b": tuple(parts[3:])}
    for value, table in states.items():
        result[value] = np.array([table[word] for word in words])
    return result


def worst_reflection(model, circuit_values):
    return float(np.max(np.abs(np.asarray(model) - np.asarray(circuit_values))))


def main(folder):
    rf.environment("SIGNOFF_DIR")
    corner = rf.environment("SIGNOFF_CORNER")
    includes = rf.circuit_includes("fp_load.spice", "fencephase.spice", "fencephase2.spice")
    for deck in DECKS:
        rf.simulate(folder, os.path.join(ROOT, "benches", deck), includes)

    # control path on the tap table, and ripple
    print("fitting the control path", flush=True)
    control_params, taps, control_figures = control(folder)
    rf.print_figure("buffer_gain", control_params["gain"])
    rf.print_figure("control_offset_mv", 1e3 * control_params["offset"])
    rf.print_figure("string_kohm", 1e-3 * control_params["string_ohm"])
    for name, value in control_figures.items():
        rf.print_figure(name, value)

    # every load, and the varactor branch fitted inside fencephase's
    print("fitting the loads", flush=True)
    sizes = {"single": fit.read_load_sizes(os.path.join(ROOT, "spice", "fp_load.spice"))}
    for stage in ("stage_a", "stage_b"):
        sizes[stage] = fit.read_load_sizes(os.path.join(ROOT, "spice", "fencephase2.spice"), stage)
    rf.print_figure("fitted_l1_ph", 1e12 * sizes["single"]["l1"])
    rf.print_figure("fitted_c1_um", 1e6 * sizes["single"]["c1"])
    rf.print_figure("fitted_l2_ph", 1e12 * sizes["single"]["l2"])
    volts = control_bias(folder, "load_bias.dat")
    loads = {}
    for name, data in (("single", "load_a.dat"), ("stage_a", "load_stage_a.dat"), ("stage_b", "load_stage_b.dat")):
        loads[name] = probed_load(folder, data, len(volts), sizes[name])
    frequency, impedance, block, z_c1, checks = loads["single"]
    other = plain_load(folder, "load_b.dat", len(volts), frequency)
    rf.print_figure("load_pair_mismatch_deg", float(np.max(np.abs(np.degrees(
        np.angle(fit.reflection(impedance) / fit.reflection(other)))))))
    rf.print_figure("cdc_fit_residual", max(load[4]["residual"] for load in loads.values()))
    rf.print_figure("cdc_reciprocity_error", max(load[4]["reciprocity"] for load in loads.values()))
    rf.print_figure("zc1_spread", max(load[4]["c1_spread"] for load in loads.values()))
    fit_columns = rows_at(frequency, fit.FIT_FREQUENCIES, "load_a.dat")
    set_columns = dict(zip(fit.SET_FREQUENCIES, rows_at(frequency, fit.SET_FREQUENCIES, "load_a.dat")))
    model_column = set_columns[fit.MODEL_FREQUENCY]
    rf.print_figure("zc1_im_ohm", z_c1[model_column].imag)
    rf.print_figure("cdc_b_im_ohm", block[1, model_column].imag)

    fixed = {"vgb_fit": VGB, "l1": sizes["single"]["l1"], "l2": sizes["single"]["l2"], "coil_q": fit.COIL_Q,
             "q_frequency": fit.Q_FREQUENCY, "fit_frequency": fit.FIT_FREQUENCY}
    controls = fit.control_voltage(control_params, taps)
    window = (float(np.min(controls)) - 0.03, float(np.max(controls)) + 0.03)
    varactor, load_error = fit.fit_varactor(fixed, volts, frequency[fit_columns], impedance[:, fit_columns],
                                            window, block[:, fit_columns], z_c1[fit_columns])
    rf.print_figure("load_fit_error_deg", load_error)

    # body coefficient from fencephase's load at the second gate bias
    print("fitting the body coefficient", flush=True)
    second_volts = control_bias(folder, "load_vgb_bias.dat")
    second = plain_load(folder, "load_vgb.dat", len(second_volts), frequency)
    body, body_error = fit.fit_body(dict(fixed, **varactor), SECOND_VGB, second_volts, frequency[fit_columns],
                                    second[:, fit_columns], window, block[:, fit_columns], z_c1[fit_columns])
    rf.print_figure("body", body)
    rf.print_figure("body_fit_error_deg", body_error)

    # parameter files of both products
    hybrids, wires = passives(folder)
    files = {}
    for name, product in (("single", "fencephase"), ("stage_a", "fencephase2"), ("stage_b", "fencephase2")):
        _, _, stage_block, stage_z_c1, _ = loads[name]
        params = dict(control_params, **varactor)
        params.update(fixed, body=body, strings=STRINGS[product], l1=sizes[name]["l1"], l2=sizes[name]["l2"])
        params["sets"] = {f: dict(fit.element_params(stage_block[:, column], stage_z_c1[column]),
                                  **fit.hybrid_params(hybrids[f])) for f, column in set_columns.items()}
        label = "fencephase" if name == "single" else f"fencephase2 {name.replace('_', ' ')}"
        files[name] = (os.path.join(folder, f"fencephase_{corner}.params" if name == "single"
                                    else f"fencephase2_{corner}_{name}.params"), params)
        fit.write_params(files[name][0], params, taps, [
            f"{label} model parameters, corner {corner}",
            "",
            "Written by benches/model_bench.py from the block runs of this corner: the control",
            "path DC sweep and VDD ripple (model_control.sp) with the DAC's tap table",
            "(spice/fp_dac_taps.txt), the loads against control voltage from 57 to 64 GHz in",
            "0.5 GHz steps at VGB 1.00 and 1.05 V (model_load.sp), and the hybrid four-port",
            "(model_hybrid.sp). The Cdc two-port and Z_C1 are measured on the probed load, the",
            "varactor branch is fitted at 57, 60.5 and 64 GHz and the body coefficient at",
            "VGB 1.05 V. One set a frequency. SI units."])
    wire_path = os.path.join(folder, f"fencephase2_{corner}_interstage.params")
    fit.write_wire(wire_path, wires, [
        f"fencephase2 interstage two-port, corner {corner}",
        "",
        "Written by benches/model_bench.py from fp_interstage's run in model_hybrid.sp."])
    paths = {"stage_a": files["stage_a"][0], "stage_b": files["stage_b"][0], "wire": wire_path}

    # fencephase against its transistors
    single_params = files["single"][1]
    model = run_model(folder, files["single"][0])
    measured = circuit(folder)
    python_phase = fit.stage_phases(single_params, taps)
    rf.print_figure("model_equation_mismatch_deg", fit.phase_error(model["phase"], python_phase))
    rf.print_figure("model_vctl_error_mv", 1e3 * float(np.max(np.abs(model["vctl"][list(BIAS_CODES)]
                                                                   - measured["vctl"]))))
    circuit_loss = -20 * np.log10(np.abs(measured[60e9]))
    rf.print_figure("model_loss_error_db", float(np.max(np.abs(model["loss"] - circuit_loss))))
    rf.print_figure("model_loss_max_db", float(np.max(model["loss"])))
    rf.print_figure("circuit_loss_max_db", float(np.max(circuit_loss)))
    rf.print_figure("model_ripple_1mhz_deg", model["ripple"][1000000])
    rf.print_figure("model_ripple_10mhz_deg", model["ripple"][10000000])
    rf.print_figure("reflection_error", max(worst_reflection(model["s11"], measured["s11"]),
                                            worst_reflection(model["s22"], measured["s22"])))
    circuit_phase = np.degrees(np.angle(measured[60e9]))
    with open(os.path.join(folder, "model_against_circuit.txt"), "w") as handle:
        handle.write("code vctl_model phase_model phase_circuit loss_model loss_circuit\n")
        for code in range(fit.CODES):
            handle.write(f"{code} {model['vctl'][code]:.6f} {model['phase'][code]:.4f} "
                         f"{circuit_phase[code]:.4f} {model['loss'][code]:.4f} {circuit_loss[code]:.4f}\n")
    rf.print_figure("phase_error_deg", fit.phase_error(model["phase"], circuit_phase))
    for edge, name in zip(BAND_EDGES, ("phase_error_57_deg", "phase_error_64_deg")):
        rf.print_figure(name, fit.phase_error(model[edge], np.degrees(np.angle(measured[edge]))))
    for bias, name in zip(VGB_TOLERANCE, ("phase_error_vgb_low_deg", "phase_error_vgb_high_deg")):
        rf.print_figure(name, fit.phase_error(model[bias], np.degrees(np.angle(measured[bias]))))

    # fencephase2's stages and states against their transistors
    model2 = run_model2(folder, paths)
    vctl_a, vctl_b, stages = circuit2(folder)
    link = fit.two_port(wires[fit.MODEL_FREQUENCY])
    # state P = code on stage A below 64, and P = 63 + code on stage B
    rf.print_figure("model2_vctl_error_mv", 1e3 * max(
        float(np.max(np.abs(model2[VGB][list(BIAS_CODES), 0] - vctl_a))),
        float(np.max(np.abs(model2[VGB][[63 + code for code in BIAS_CODES], 1] - vctl_b)))))
    for index, name in enumerate(("stage_a", "stage_b")):
        model_terms, circuit_terms = model2[name], stages[VGB][index]
        rf.print_figure(f"{name}_phase_error_deg", fit.phase_error(np.degrees(np.angle(model_terms[1])),
                                                                   np.degrees(np.angle(circuit_terms[1]))))
        rf.print_figure(f"{name}_s11_error", worst_reflection(model_terms[0], circuit_terms[0]))
        rf.print_figure(f"{name}_s22_error", worst_reflection(model_terms[2], circuit_terms[2]))
    rf.print_figure("stage_reflection_error", max(
        worst_reflection(model2[name][part], stages[VGB][index][part])
        for index, name in enumerate(("stage_a", "stage_b")) for part in (0, 2)))
    stage_files = [fit.read_params(paths[name]) for name in ("stage_a", "stage_b")]
    python2 = np.degrees(np.angle(fit.pair_transmission(*stage_files, wires)))
    rf.print_figure("model2_equation_mismatch_deg", fit.phase_error(model2[VGB][:, 2], python2))
    for bias, name in zip((VGB,) + VGB_TOLERANCE,
                          ("phase_error2_deg", "phase_error2_vgb_low_deg", "phase_error2_vgb_high_deg")):
        circuit_states = pair_states(*stages[bias], link)
        rf.print_figure(name, fit.phase_error(model2[bias][:, 2], np.degrees(np.angle(circuit_states))))
        if bias == VGB:
            circuit_loss2 = -20 * np.log10(np.abs(circuit_states))
            rf.print_figure("model2_loss_error_db", float(np.max(np.abs(model2[bias][:, 3] - circuit_loss2))))

    # committed typical files, which the logic benches read, against this fit
    if corner == "typical":
        print("comparing the committed typical files with this fit", flush=True)
        committed = {name: fit.read_params(COMMITTED[name]) for name in ("single", "stage_a", "stage_b")}
        committed_wire = fit.read_wire(COMMITTED["wire"])
        drift = 0.0
        for f in fit.SET_FREQUENCIES:
            drift = max(drift, fit.phase_error(fit.stage_phases(*committed["single"], f),
                                               fit.stage_phases(single_params, taps, f)))
            pair = [np.degrees(np.angle(fit.pair_transmission(first, second, wire, f)))
                    for first, second, wire in ((committed["stage_a"], committed["stage_b"], committed_wire),
                                                (*stage_files, wires))]
            drift = max(drift, fit.phase_error(*pair))
        rf.print_figure("committed_params_error_deg", drift)
        # the ripple terms leave the static phase alone, so they are held on their own; the
        # model's ripple phase is in proportion to them, and moves by the same fraction
        rf.print_figure("committed_ripple_error", max(
            abs(committed[name][0][term] / files[name][1][term] - 1)
            for name in ("single", "stage_a", "stage_b") for term in RIPPLE_TERMS))
    rf.print_figure("cpu_s", rf.bench_cpu_seconds())


def checked(folder):
    try:
        main(folder)
    except fit.FitError as error:
        raise rf.MeasurementError(str(error))


if __name__ == "__main__":
    rf.run(checked, "model_bench")
