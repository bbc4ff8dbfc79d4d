"""Fit the fencephase model at one corner and hold it to the transistors."""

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

DECKS = ["model_control.sp", "model_load.sp", "model_hybrid.sp", "model_circuit.sp"]
VGB = 1.00


# Run one deck behind the corner header and the cells
def simulate(folder, deck, header, netlist):
    rf.simulate(folder, os.path.join(ROOT, "benches", deck),
                [header, netlist, os.path.join(ROOT, "spice", "fp_load.spice"),
                 os.path.join(ROOT, "spice", "fencephase.spice")])


def complex_columns(data, first, count):
    return [data[:, first + 2 * k] + 1j * data[:, first + 2 * k + 1] for k in range(count)]


# Reduce the control path
def control(folder):
    dc = rf.read_columns(os.path.join(folder, "control_dc.dat"), 5)
    if len(dc) != 64:
        raise rf.MeasurementError(f"control_dc.dat holds {len(dc)} codes, not 64")
    vdac, vctla, vctlb = dc[:, 1], dc[:, 3], dc[:, 4]
    params, residual = fit.fit_control(vdac, 0.5 * (vctla + vctlb))
    ripple = rf.read_columns(os.path.join(folder, "control_ripple.dat"), 7)
    if len(ripple) != 2 or abs(ripple[0, 0] - 1e6) > 1 or abs(ripple[1, 0] - 10e6) > 1:
        raise rf.MeasurementError("control_ripple.dat does not hold 1 and 10 MHz")
    _, node_a, node_b = complex_columns(ripple, 1, 3)
    worst = np.maximum(np.abs(node_a), np.abs(node_b))
    params["ripple_h_1mhz"], params["ripple_h_10mhz"] = float(worst[0]), float(worst[1])
    return params, residual, float(np.max(np.abs(vctla - vctlb)))


# Reduce the load sweep to impedance and probed elements
def loads(folder, coils):
    bias = rf.read_columns(os.path.join(folder, "load_bias.dat"), 3)
    node_a = rf.read_columns(os.path.join(folder, "load_a.dat"), 9)
    node_b = rf.read_columns(os.path.join(folder, "load_b.dat"), 3)
    points = len(bias)
    count = len(node_a) // points
    if points < 50 or len(node_a) != count * points or len(node_b) != count * points:
        raise rf.MeasurementError("the load sweep files disagree in length")
    frequency = node_a[:count, 0]
    for data in (node_a, node_b):
        if not np.allclose(data[:, 0].reshape(points, count), frequency, rtol=1e-9, atol=0):
            raise rf.MeasurementError("the load sweep does not repeat its frequencies at every control voltage")
    shape = (points, count)
    current_a, v_blocked, v_mid, v_gate = (values.reshape(shape) for values in complex_columns(node_a, 1, 4))
    current_b = complex_columns(node_b, 1, 1)[0].reshape(shape)
    load_a = 1 / -current_a
    load_b = 1 / -current_b
    block, z_c1, checks = fit.load_elements(frequency, -current_a, v_blocked, v_mid, v_gate,
                                            coils["l1"], coils["l2"])
    mismatch = float(np.max(np.abs(np.degrees(np.angle(fit.reflection(load_a) / fit.reflection(load_b))))))
    return 0.5 * (bias[:, 1] + bias[:, 2]), frequency, 0.5 * (load_a + load_b), block, z_c1, checks, mismatch


# Take the hybrid at the model frequency
def hybrid(folder):
    data = rf.read_columns(os.path.join(folder, "hybrid_s.dat"), 33)
    row = np.flatnonzero(np.abs(data[:, 0] - fit.MODEL_FREQUENCY) < 1e6)
    if row.size != 1:
        raise rf.MeasurementError("hybrid_s.dat has no point at 60 GHz")
    values = data[row[0], 1:]
    return (values[0::2] + 1j * values[1::2]).reshape(4, 4)


# Read the transistors at 60 GHz
def circuit(folder):
    bias = rf.read_columns(os.path.join(folder, "circuit_bias.dat"), 3)
    data = rf.read_columns(os.path.join(folder, "circuit_s.dat"), 5)
    if len(bias) != 64 or len(data) != 64 or not np.allclose(data[:, 0], fit.MODEL_FREQUENCY):
        raise rf.MeasurementError("the circuit sweep does not hold 64 codes at 60 GHz")
    s21 = data[:, 3] + 1j * data[:, 4]
    return 0.5 * (bias[:, 1] + bias[:, 2]), np.degrees(np.angle(s21)), -20 * np.log10(np.abs(s21))


# Run the model over every code in Icarus
def run_model(folder, params_path):
    program = os.path.join(folder, "model_sweep.vvp")
    log = os.path.join(folder, "model_sweep.log")
    print("running the model in Icarus", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "fencephase_model_sweep_tb", "-o", program,
                            os.path.join(ROOT, "model", "fencephase_model.sv"),
                            os.path.join(ROOT, "tb", "fencephase_model_sweep_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise rf.MeasurementError(f"iverilog failed: {build.stdout}{build.stderr}")
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", program, f"+fencephase_params={params_path}"],
                                cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    codes, ripple = {}, {}
    with open(log) as handle:
        text = handle.read()
    for match in re.finditer(r"^code (\d+) vctl (\S+) phase (\S+) loss (\S+)$", text, re.M):
        codes[int(match.group(1))] = [float(value) for value in match.group(2, 3, 4)]
    for match in re.finditer(r"^ripple (\d+) phase (\S+)$", text, re.M):
        ripple[int(match.group(1))] = abs(float(match.group(2)))
    if status != 0 or sorted(codes) != list(range(64)) or sorted(ripple) != [1000000, 10000000] \
            or not re.search(r"^done$", text, re.M):
        raise rf.MeasurementError(f"the model sweep failed (exit {status}); see {log}")
    table = np.array([codes[code] for code in range(64)])
    return table[:, 0], table[:, 1], table[:, 2], ripple


def main(folder):
    rf.environment("SIGNOFF_DIR")
    header = rf.environment("SIGNOFF_HEADER")
    netlist = rf.environment("SIGNOFF_NETLIST")
    corner = rf.environment("SIGNOFF_CORNER")
    for deck in DECKS:
        simulate(folder, deck, header, netlist)

    # control path and ripple
    print("fitting the control path", flush=True)
    params, control_error, branch_mismatch = control(folder)
    rf.print_figure("buffer_gain", params["gain"])
    rf.print_figure("dac_lsb_mv", 1e3 * params["dac_lsb"])
    rf.print_figure("control_offset_mv", 1e3 * params["offset"])
    rf.print_figure("control_fit_error_mv", 1e3 * control_error)
    rf.print_figure("control_branch_mismatch_mv", 1e3 * branch_mismatch)

    # whole load, varactor branch fitted inside it
    print("fitting the load", flush=True)
    coils = fit.read_load_sizes(os.path.join(ROOT, "spice", "fp_load.spice"))
    rf.print_figure("fitted_l1_ph", 1e12 * coils["l1"])
    rf.print_figure("fitted_c1_um", 1e6 * coils["c1"])
    rf.print_figure("fitted_l2_ph", 1e12 * coils["l2"])
    volts, frequency, impedance, block, z_c1, checks, load_mismatch = loads(folder, coils)
    params.update(vgb=VGB, l1=coils["l1"], l2=coils["l2"], coil_q=fit.COIL_Q,
                  q_frequency=fit.Q_FREQUENCY, fit_frequency=fit.FIT_FREQUENCY,
                  frequency=fit.MODEL_FREQUENCY)
    codes = np.arange(64)
    controls = fit.control_voltage(params, codes)
    window = (float(np.min(controls)) - 0.03, float(np.max(controls)) + 0.03)
    columns = fit.frequency_columns(frequency, fit.FIT_FREQUENCIES)
    varactor, load_error = fit.fit_varactor(params, volts, frequency[columns], impedance[:, columns], window,
                                            block[:, columns], z_c1[columns])
    params.update(varactor)
    model_column, = fit.frequency_columns(frequency, [fit.MODEL_FREQUENCY])
    params.update(fit.element_params(block[:, model_column], z_c1[model_column]))
    params.update(fit.hybrid_params(hybrid(folder)))
    cdc_b, cdc_c, zc1 = block[1, model_column], block[2, model_column], z_c1[model_column]
    rf.print_figure("cdc_b_re_ohm", cdc_b.real)
    rf.print_figure("cdc_b_im_ohm", cdc_b.imag)
    rf.print_figure("cdc_c_im_ms", 1e3 * cdc_c.imag)
    rf.print_figure("cdc_fit_residual", checks["residual"])
    rf.print_figure("cdc_reciprocity_error", checks["reciprocity"])
    rf.print_figure("zc1_re_ohm", zc1.real)
    rf.print_figure("zc1_im_ohm", zc1.imag)
    rf.print_figure("zc1_spread", checks["c1_spread"])
    rf.print_figure("load_fit_error_deg", load_error)
    rf.print_figure("load_pair_mismatch_deg", load_mismatch)

    # parameter file for this corner
    params_path = os.path.join(folder, f"fencephase_{corner}.params")
    fit.write_params(params_path, params, [
        f"fencephase model parameters, corner {corner}",
        "",
        "Written by benches/model_bench.py from the block runs of this corner:",
        "the control path DC sweep and VDD ripple (model_control.sp), both loads",
        "against control voltage from 57 to 64 GHz in 0.5 GHz steps (model_load.sp)",
        "and the hybrid four-port at 60 GHz (model_hybrid.sp). The Cdc two-port and",
        "Z_C1 are measured on the probed load, the varactor branch is fitted at 57,",
        "60.5 and 64 GHz. SI units."])

    # model against the transistors
    model_vctl, model_phase, model_loss, model_ripple = run_model(folder, params_path)
    circuit_vctl, circuit_phase, circuit_loss = circuit(folder)
    python_phase = np.degrees(np.angle([fit.shifter_transmission(params, v) for v in controls]))
    rf.print_figure("model_equation_mismatch_deg", fit.phase_error(model_phase, python_phase))
    rf.print_figure("model_vctl_error_mv", 1e3 * float(np.max(np.abs(model_vctl - circuit_vctl))))
    rf.print_figure("model_loss_error_db", float(np.max(np.abs(model_loss - circuit_loss))))
    rf.print_figure("model_loss_max_db", float(np.max(model_loss)))
    rf.print_figure("circuit_loss_max_db", float(np.max(circuit_loss)))
    rf.print_figure("model_ripple_1mhz_deg", model_ripple[1000000])
    rf.print_figure("model_ripple_10mhz_deg", model_ripple[10000000])
    with open(os.path.join(folder, "model_against_circuit.txt"), "w") as handle:
        handle.write("code vctl_model vctl_circuit phase_model phase_circuit loss_model loss_circuit\n")
        for code in codes:
            handle.write(f"{code} {model_vctl[code]:.6f} {circuit_vctl[code]:.6f} {model_phase[code]:.4f} "
                         f"{circuit_phase[code]:.4f} {model_loss[code]:.4f} {circuit_loss[code]:.4f}\n")
    rf.print_figure("phase_error_deg", fit.phase_error(model_phase, circuit_phase))
    rf.print_figure("cpu_s", rf.bench_cpu_seconds())


def checked(folder):
    try:
        main(folder)
    except fit.FitError as error:
        raise rf.MeasurementError(str(error))


if __name__ == "__main__":
    rf.run(checked, "model_bench")
