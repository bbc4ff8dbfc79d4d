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
FIT_FREQUENCIES = (57e9, 60.5e9, 64e9)
MODEL_FREQUENCY = 60e9

# The load's passive elements are linear and wrdata writes 11 digits, so their
# checks hold to about 1e-10. A coil value off by 0.1 % breaks reciprocity by 1e-3.
ELEMENT_TOLERANCE = 1e-6
# Above this the control sweep moves the inner impedance too little to separate A from B
SWEEP_CONDITION_LIMIT = 1e4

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
    ("zc1_re", "ohm", "C1 cap_rfcmim with its wire at the coil junction, impedance at the model frequency, real part"),
    ("zc1_im", "ohm", "C1 cap_rfcmim with its wire, impedance at the model frequency, imaginary part"),
    ("l2", "H", "series coil after the DC block, drawn value"),
] + [(f"cdc_{entry}_{part}", unit, f"DC block cap_rfcmim, two-port {entry.upper()} from RF to L2 at the model "
      f"frequency, {'real' if part == 're' else 'imaginary'} part")
     for entry, unit in (("a", ""), ("b", "ohm"), ("c", "S"), ("d", "")) for part in ("re", "im")] + [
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


# Read the load sizes from their .param line
SIZE_UNITS = {"l1": ("p", 1e-12), "c1": ("u", 1e-6), "l2": ("p", 1e-12)}


def read_load_sizes(path, prefix="fp_load"):
    """Sizes of fp_load as {l1, c1, l2} in H and m, from the .param line of the
    netlist that sets {prefix}_l1, {prefix}_c1 and {prefix}_l2."""
    if not os.path.isfile(path):
        raise FitError(f"missing {path}")
    sizes = {}
    with open(path) as handle:
        text = re.sub(r"\n\s*\+", " ", handle.read())
    for line in text.splitlines():
        if not re.match(r"\s*\.param\s", line, re.I):
            continue
        for name, value, suffix in re.findall(r"(\w+)\s*=\s*([0-9.]+)([a-z]*)", line, re.I):
            key = name.lower()[len(prefix) + 1:] if name.lower().startswith(prefix.lower() + "_") else None
            if key not in SIZE_UNITS:
                continue
            unit, scale = SIZE_UNITS[key]
            if suffix.lower() != unit:
                raise FitError(f"{path}: {name} must be given in {unit}, not '{suffix}'")
            if key in sizes:
                raise FitError(f"{path} sets {name} twice")
            sizes[key] = float(value) * scale
    if sorted(sizes) != sorted(SIZE_UNITS):
        raise FitError(f"{path} does not set {prefix}_l1, {prefix}_c1 and {prefix}_l2 on a .param line")
    return sizes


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


# Measure Cdc and C1 from the probed nodes of the load
def load_elements(frequency, current, v_blocked, v_mid, v_gate, l1, l2):
    """Drive of 1 V at RF. current (into RF) and the node voltages of fp_load are
    (control voltages, frequencies). Returns the Cdc two-port (A, B, C, D) as a
    (4, frequencies) array, Z_C1 per frequency and the worst check values."""
    frequency = np.asarray(frequency, float)
    current, v_blocked, v_mid, v_gate = (np.asarray(values, complex)
                                         for values in (current, v_blocked, v_mid, v_gate))
    shape = (len(current) if current.ndim else 0, frequency.size)
    if frequency.ndim != 1 or shape[0] < 3 \
            or any(values.shape != shape for values in (current, v_blocked, v_mid, v_gate)):
        raise FitError("the probed nodes must be (control voltages, frequencies) with 3 or more voltages")
    if not all(np.all(np.isfinite(values)) for values in (frequency, current, v_blocked, v_mid, v_gate)):
        raise FitError("the probed nodes hold a non-finite value")
    i_l2 = (v_blocked - v_mid) / coil_impedance(l2, frequency)
    i_l1 = (v_mid - v_gate) / coil_impedance(l1, frequency)

    # fit [1, I_rf] = [[A, B], [C, D]] [v_blocked, I_L2] at each frequency
    block = np.empty((4, frequency.size), complex)
    residual = 0.0
    for column in range(frequency.size):
        drive = np.column_stack([v_blocked[:, column], i_l2[:, column]])
        singular = np.linalg.svd(drive, compute_uv=False)
        if singular[1] * SWEEP_CONDITION_LIMIT < singular[0]:
            raise FitError(f"the load sweep at {frequency[column] / 1e9:g} GHz does not separate "
                           f"the Cdc two-port (condition {singular[0] / max(singular[1], 1e-300):.3g})")
        for row, target in ((0, np.ones(shape[0], complex)), (1, current[:, column])):
            solution = np.linalg.lstsq(drive, target, rcond=None)[0]
            block[2 * row:2 * row + 2, column] = solution
            residual = max(residual, float(np.linalg.norm(drive @ solution - target) / np.linalg.norm(target)))
    a, b, c, d = block
    reciprocity = float(np.max(np.abs(a * d - b * c - 1)))
    if not residual <= ELEMENT_TOLERANCE:
        raise FitError(f"the Cdc two-port does not fit the sweep: relative residual {residual:.3g}")
    if not reciprocity <= ELEMENT_TOLERANCE:
        raise FitError(f"the Cdc two-port is not reciprocal: AD - BC is off 1 by {reciprocity:.3g}")

    # take C1 with its wire, which must not move with control voltage
    z_c1 = v_mid / (i_l2 - i_l1)
    centre = np.mean(z_c1, axis=0)
    spread = float(np.max(np.abs(z_c1 - centre) / np.abs(centre)))
    if not spread <= ELEMENT_TOLERANCE:
        raise FitError(f"Z_C1 from the probed nodes changes with control voltage by {spread:.3g} of itself")
    return block, centre, {"residual": residual, "reciprocity": reciprocity, "c1_spread": spread}


# Find the columns of a frequency sweep
def frequency_columns(frequency, wanted):
    frequency = np.asarray(frequency, float)
    columns = []
    for value in wanted:
        hits = np.flatnonzero(np.abs(frequency - value) < 1e6)
        if hits.size != 1:
            raise FitError(f"the load sweep has no single point at {value / 1e9:g} GHz")
        columns.append(int(hits[0]))
    return columns


def element_params(block, z_c1):
    params = {"zc1_re": float(np.real(z_c1)), "zc1_im": float(np.imag(z_c1))}
    for entry, value in zip("abcd", block):
        params[f"cdc_{entry}_re"] = float(np.real(value))
        params[f"cdc_{entry}_im"] = float(np.imag(value))
    return params


def model_elements(params):
    block = np.array([params[f"cdc_{entry}_re"] + 1j * params[f"cdc_{entry}_im"] for entry in "abcd"])
    return block, params["zc1_re"] + 1j * params["zc1_im"]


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


# Zload = (A Z + B) / (C Z + D), Z = ZL2 + (ZC1 || (ZL1 + Rv + ZCv))
def load_impedance(params, vctl, frequency, block, z_c1):
    """block: Cdc two-port (A, B, C, D) and z_c1, each at frequency."""
    q, fq = params["coil_q"], params["q_frequency"]
    branch = (varactor_r(params, vctl, frequency)
              + capacitor_impedance(varactor_c(params, vctl, frequency), frequency)
              + coil_impedance(params["l1"], frequency, q, fq))
    inner = coil_impedance(params["l2"], frequency, q, fq) + z_c1 * branch / (z_c1 + branch)
    a, b, c, d = block
    return (a * inner + b) / (c * inner + d)


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


# Fit the varactor branch to the whole load
def fit_varactor(fixed, vctl, frequency, impedance, window, block, z_c1):
    """fixed: vgb, l1, l2, coil_q, q_frequency, fit_frequency.
    vctl (n), frequency (m), impedance (n, m), block (4, m), z_c1 (m).
    Fits inside window = (low, high)."""
    vctl = np.asarray(vctl, float)
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    block = np.asarray(block, complex)
    z_c1 = np.asarray(z_c1, complex)
    if impedance.shape != (vctl.size, frequency.size) or block.shape != (4, frequency.size) \
            or z_c1.shape != frequency.shape:
        raise FitError("the load, the Cdc two-port and Z_C1 do not match the frequencies")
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
        error = reflection(load_impedance(unpack(values), volts, frequency[None, :], block, z_c1)) - target
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    # start from the de-embedded branch at the fit frequency
    column = int(np.argmin(np.abs(frequency - fixed["fit_frequency"])))
    f0 = frequency[column]
    q, fq = fixed["coil_q"], fixed["q_frequency"]
    a, b, c, d = block[:, column]
    load = impedance[inside, column]
    middle = (d * load - b) / (a - c * load) - coil_impedance(fixed["l2"], f0, q, fq)
    branch = 1 / (1 / middle - 1 / z_c1[column]) - coil_impedance(fixed["l1"], f0, q, fq)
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
    model = reflection(load_impedance(params, volts, frequency[None, :], block, z_c1))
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
    block, z_c1 = model_elements(params)
    gamma = reflection(load_impedance(params, vctl, params["frequency"], block, z_c1))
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
