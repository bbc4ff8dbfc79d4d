"""fencephase model fit"""

import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

Z0 = 50.0
COIL_Q = 15.0
Q_FREQUENCY = 60.5e9
FIT_FREQUENCY = 60.5e9
MODEL_FREQUENCY = 60e9

VARACTOR_NAMES = ["cv_min", "cv_slope", "cv_channel", "v0", "vw", "q_knee",
                  "rs_on", "rs_off", "rs_peak", "v_peak", "w_peak",
                  "c_dispersion", "r_dispersion"]
HYBRID_NAMES = ["s21", "s31", "s41", "s42", "s43", "s22", "s23", "s32", "s33"]

# Order of the parameter file, with the comment written beside each value
PARAMETER_NOTES = [
    ("dac_zero", "V", "DAC output at code 0, DC sweep of the control path"),
    ("dac_lsb", "V", "DAC step, DC sweep of the control path"),
    ("gain", "", "buffer and filter gain from the DAC output to the control node"),
    ("offset", "V", "control node at a zero DAC output, untrimmed buffer offset included"),
    ("vgb", "V", "gate bias, bench condition"),
    ("cv_min", "F", "varactor branch capacitance with the channel off, at VGS = 0"),
    ("cv_slope", "F/V", "change of that capacitance with VGS"),
    ("cv_channel", "F", "channel capacitance scale"),
    ("v0", "V", "VGS at which the channel charge turns on"),
    ("vw", "V", "width of the turn-on"),
    ("q_knee", "", "channel charge at which half of cv_channel is reached"),
    ("rs_on", "ohm", "series resistance with the channel fully on"),
    ("rs_off", "ohm", "series resistance with the channel off"),
    ("rs_peak", "ohm", "added resistance at the peak in the transition"),
    ("v_peak", "V", "VGS of the resistance peak"),
    ("w_peak", "V", "width of the resistance peak"),
    ("c_dispersion", "", "relative change of capacitance per relative change of frequency"),
    ("r_dispersion", "", "relative change of resistance per relative change of frequency"),
    ("fit_frequency", "Hz", "frequency at which the dispersion terms vanish"),
    ("l1", "H", "coil to the varactor gate, drawn value"),
    ("c1", "F", "shunt capacitance at the coil junction, cap_cmim and wire"),
    ("l2", "H", "series coil after the DC block, drawn value"),
    ("cdc", "F", "DC block cap_cmim"),
    ("coil_q", "", "coil quality factor"),
    ("q_frequency", "Hz", "frequency at which coil_q holds"),
    ("frequency", "Hz", "frequency of the model and of the hybrid S-parameters"),
] + [(f"{name}_{part}", "", f"hybrid {name.upper()}, {'real' if part == 're' else 'imaginary'} part")
     for name in HYBRID_NAMES for part in ("re", "im")] + [
    ("ripple_h_1mhz", "", "VDD ripple to control node at 1 MHz, magnitude"),
    ("ripple_h_10mhz", "", "VDD ripple to control node at 10 MHz, magnitude"),
]
PARAMETER_ORDER = [name for name, _, _ in PARAMETER_NOTES]


class FitError(Exception):
    pass


# Parse the drawn coils of fp_load
def read_load_coils(path):
    if not os.path.isfile(path):
        raise FitError(f"missing {path}")
    coils = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*X(l[12])\s+\S+\s+\S+\s+fp_coil\s+inductance=([0-9.]+)p\s*$", line, re.I)
            if match:
                coils[match.group(1).lower()] = float(match.group(2)) * 1e-12
    if sorted(coils) != ["l1", "l2"]:
        raise FitError(f"{path} does not give both coils as fp_coil inductance=...p")
    return coils


# Fit the DAC and the buffer as straight lines
def fit_control(vdac, vctl):
    vdac = np.asarray(vdac, float)
    vctl = np.asarray(vctl, float)
    if vdac.shape != (64,) or vctl.shape != (64,):
        raise FitError("the control sweep must hold 64 codes")
    codes = np.arange(64)
    dac_lsb, dac_zero = np.polyfit(codes, vdac, 1)
    gain, offset = np.polyfit(vdac, vctl, 1)
    predicted = gain * (dac_zero + dac_lsb * codes) + offset
    return {"dac_zero": dac_zero, "dac_lsb": dac_lsb, "gain": gain, "offset": offset}, \
        float(np.max(np.abs(predicted - vctl)))


def control_voltage(params, code):
    return params["gain"] * (params["dac_zero"] + np.asarray(code) * params["dac_lsb"]) + params["offset"]


def coil_impedance(inductance, frequency, q=COIL_Q, q_frequency=Q_FREQUENCY):
    return 2 * math.pi * q_frequency * inductance / q + 2j * math.pi * frequency * inductance


def capacitor_impedance(capacitance, frequency):
    return 1 / (2j * math.pi * frequency * capacitance)


# Take Cdc and C1 from the probed nodes of the load
def load_elements(frequency, current, v_blocked, v_mid, v_gate, l1):
    """Drive of 1 V at RF; current into RF; node voltages of fp_load."""
    frequency = np.asarray(frequency, float)
    omega = 2 * math.pi * frequency
    z_cdc = (1.0 - np.asarray(v_blocked)) / np.asarray(current)
    i_l1 = (np.asarray(v_mid) - np.asarray(v_gate)) / coil_impedance(l1, frequency)
    y_c1 = (np.asarray(current) - i_l1) / np.asarray(v_mid)
    cdc = -1 / (omega * z_cdc.imag)
    c1 = y_c1.imag / omega
    for name, values in (("cdc", cdc), ("c1", c1)):
        if not np.all(values > 0) or np.ptp(values) > 0.02 * np.median(values):
            raise FitError(f"{name} from the probed nodes is not one capacitance: "
                           f"{np.min(values):.4g} to {np.max(values):.4g} F")
    return float(np.median(cdc)), float(np.median(c1))


# Varactor branch: channel charge, capacitance and resistance
def channel_share(params, vctl):
    vgs = params["vgb"] - np.asarray(vctl, float)
    charge = np.logaddexp(0.0, (vgs - params["v0"]) / params["vw"])
    return charge / (params["q_knee"] + charge)


def varactor_c(params, vctl, frequency):
    vgs = params["vgb"] - np.asarray(vctl, float)
    share = channel_share(params, vctl)
    spread = 1 + params["c_dispersion"] * (np.asarray(frequency) / params["fit_frequency"] - 1)
    return (params["cv_min"] + params["cv_slope"] * vgs + params["cv_channel"] * share) * spread


def varactor_r(params, vctl, frequency):
    vgs = params["vgb"] - np.asarray(vctl, float)
    share = channel_share(params, vctl)
    # sech^2 written with exp(-2|x|), which cannot overflow
    decay = np.exp(-2 * np.abs((vgs - params["v_peak"]) / params["w_peak"]))
    peak = params["rs_peak"] * 4 * decay / (1 + decay) ** 2
    spread = 1 + params["r_dispersion"] * (np.asarray(frequency) / params["fit_frequency"] - 1)
    return (params["rs_off"] + (params["rs_on"] - params["rs_off"]) * share + peak) * spread


def load_impedance(params, vctl, frequency):
    q, fq = params["coil_q"], params["q_frequency"]
    branch = (varactor_r(params, vctl, frequency)
              + capacitor_impedance(varactor_c(params, vctl, frequency), frequency)
              + coil_impedance(params["l1"], frequency, q, fq))
    shunt = capacitor_impedance(params["c1"], frequency)
    middle = branch * shunt / (branch + shunt)
    return capacitor_impedance(params["cdc"], frequency) + coil_impedance(params["l2"], frequency, q, fq) + middle


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


# Fit the varactor branch to the whole load
def fit_varactor(fixed, vctl, frequency, impedance, window):
    """fixed: vgb, l1, l2, c1, cdc, coil_q, q_frequency, fit_frequency.
    vctl (n), frequency (m), impedance (n, m). Fits inside window = (low, high)."""
    vctl = np.asarray(vctl, float)
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    inside = (vctl >= window[0]) & (vctl <= window[1])
    if np.count_nonzero(inside) < 20:
        raise FitError(f"only {np.count_nonzero(inside)} load points inside {window}")
    volts = vctl[inside][:, None]
    target = reflection(impedance[inside])

    def unpack(values):
        params = dict(fixed)
        params.update(zip(VARACTOR_NAMES, values))
        params["cv_min"] *= 1e-15
        params["cv_slope"] *= 1e-15
        params["cv_channel"] *= 1e-15
        return params

    def residual(values):
        error = reflection(load_impedance(unpack(values), volts, frequency[None, :])) - target
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    # start from the de-embedded branch at the fit frequency
    column = int(np.argmin(np.abs(frequency - fixed["fit_frequency"])))
    f0 = frequency[column]
    q, fq = fixed["coil_q"], fixed["q_frequency"]
    middle = impedance[inside, column] - capacitor_impedance(fixed["cdc"], f0) - coil_impedance(fixed["l2"], f0, q, fq)
    branch = 1 / (1 / middle - 1 / capacitor_impedance(fixed["c1"], f0)) - coil_impedance(fixed["l1"], f0, q, fq)
    capacitance = -1e15 / (2 * math.pi * f0 * branch.imag)
    resistance = branch.real
    vgs = fixed["vgb"] - vctl[inside]
    low, high = float(np.min(capacitance)), float(np.max(capacitance))
    half = float(np.interp(0.5 * (low + high), np.sort(capacitance), vgs[np.argsort(capacitance)]))
    top = float(vgs[np.argmax(resistance)])

    best = None
    for knee, scale in ((30.0, 10.0), (5.0, 3.0), (1.0, 1.5)):
        start = [low, 0.0, (high - low) * scale, half - 0.1, 0.035, knee,
                 float(resistance[np.argmax(capacitance)]), float(resistance[np.argmin(capacitance)]),
                 max(float(np.max(resistance)) - float(np.max(resistance[[0, -1]])), 0.5), top, 0.15, 0.0, 0.0]
        try:
            result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
        except (ValueError, FloatingPointError):
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not np.all(np.isfinite(best.x)):
        raise FitError("the varactor fit did not converge")
    params = unpack(best.x)
    model = reflection(load_impedance(params, volts, frequency[None, :]))
    phase_error = np.degrees(np.abs(np.angle(model / target)))
    return {name: params[name] for name in VARACTOR_NAMES}, float(np.max(phase_error))


# Hybrid four-port reduction with both loads
def transmission(s, gamma_a, gamma_b):
    """s: 4x4, ports IN THRU CPL ISO; returns S from IN to ISO."""
    gammas = np.diag([gamma_a, gamma_b])
    inner = s[1:3, 1:3]
    waves = np.linalg.solve(np.eye(2) - inner @ gammas, s[1:3, 0])
    return s[3, 0] + s[3, 1:3] @ gammas @ waves


def hybrid_matrix(params):
    s = np.zeros((4, 4), complex)
    for name in HYBRID_NAMES:
        s[int(name[1]) - 1, int(name[2]) - 1] = params[f"{name}_re"] + 1j * params[f"{name}_im"]
    return s


def hybrid_params(matrix):
    params = {}
    for name in HYBRID_NAMES:
        value = matrix[int(name[1]) - 1, int(name[2]) - 1]
        params[f"{name}_re"] = float(value.real)
        params[f"{name}_im"] = float(value.imag)
    return params


def shifter_transmission(params, vctl):
    gamma = reflection(load_impedance(params, vctl, params["frequency"]))
    return transmission(hybrid_matrix(params), gamma, gamma)


# Compare two phase lists, wrapped, worst first
def phase_error(model_deg, circuit_deg):
    model_deg = np.asarray(model_deg, float)
    circuit_deg = np.asarray(circuit_deg, float)
    if model_deg.shape != circuit_deg.shape or model_deg.size == 0:
        raise FitError("phase lists differ in length or are empty")
    difference = (model_deg - circuit_deg + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(difference)))


# Parameter file
def write_params(path, params, title):
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing:
        raise FitError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        for line in title:
            handle.write(f"# {line}\n" if line else "#\n")
        handle.write("\n")
        for name, unit, note in PARAMETER_NOTES:
            label = f"{note} ({unit})" if unit else note
            handle.write(f"{name:<16} {params[name]:<17.10e}  # {label}\n")
