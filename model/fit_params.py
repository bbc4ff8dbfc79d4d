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
# every parameter file holds one set for each of these, and the model serves no other
SET_FREQUENCIES = (57e9, 60e9, 60.5e9, 64e9)
FREQUENCY_TOLERANCE = 1e6
CODES = 64

# the DAC's tap table, which the schematic, the layout and the benches read too
TAP_TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                         "spice", "fp_dac_taps.txt")

# The load's passive elements are linear and wrdata writes 11 digits, so their
# checks hold to about 1e-10. A coil value off by 0.1 % breaks reciprocity by 1e-3.
ELEMENT_TOLERANCE = 1e-6
# Above this the control sweep moves the inner impedance too little to separate A from B
SWEEP_CONDITION_LIMIT = 1e4

VARACTOR_NAMES = ["cv_min", "cv_slope", "cv_channel", "v0", "vw", "q_knee",
                  "rs_on", "rs_off", "rs_peak", "v_peak", "w_peak",
                  "c_dispersion", "r_dispersion"]
# reciprocal four-port, ports 1 IN, 2 THRU, 3 CPL, 4 ISO
HYBRID_NAMES = ["s11", "s21", "s31", "s41", "s22", "s32", "s42", "s33", "s43", "s44"]
TWO_PORT_NAMES = ["s11", "s21", "s22"]


def _parts(name, unit, note):
    return [(f"{name}_{part}", unit, f"{note}, {'real' if part == 're' else 'imaginary'} part")
            for part in ("re", "im")]


# Names of the file's first part, with the comment written beside each value
GLOBAL_NOTES = [
    ("vrefh", "V", "DAC top reference at its source, bench condition"),
    ("vrefl", "V", "DAC bottom reference at its source, bench condition"),
    ("reference_ohm", "ohm", "source resistance of each reference, bench condition"),
    ("string_ohm", "ohm", "resistance of one DAC string, from the control path DC sweep"),
    ("strings", "", "DAC strings on the shared references"),
    ("dac_units", "", "units of the DAC string, from the tap table"),
    ("gain", "", "buffer and filter gain from the DAC output to the control node"),
    ("offset", "V", "control node at a zero DAC output, untrimmed buffer offset included"),
    ("vgb_fit", "V", "gate bias of the varactor fit"),
    ("body", "", "shift of the C-V curve in control voltage per volt of VGB"),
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
    ("l2", "H", "series coil after the DC block, drawn value"),
    ("coil_q", "", "coil quality factor"),
    ("q_frequency", "Hz", "frequency at which coil_q holds"),
    ("ripple_h_1mhz", "", "VDD ripple to control node at 1 MHz, magnitude"),
    ("ripple_h_10mhz", "", "VDD ripple to control node at 10 MHz, magnitude"),
]
GLOBAL_ORDER = [name for name, _, _ in GLOBAL_NOTES]

# Names of each frequency set
SET_NOTES = (_parts("zc1", "ohm", "C1 cap_rfcmim with its wire at the coil junction, impedance")
             + [entry for name, unit in (("cdc_a", ""), ("cdc_b", "ohm"), ("cdc_c", "S"), ("cdc_d", ""))
                for entry in _parts(name, unit, f"DC block cap_rfcmim, two-port {name[-1].upper()} from RF to L2")]
             + [entry for name in HYBRID_NAMES for entry in _parts(name, "", f"hybrid {name.upper()}")])
SET_ORDER = [name for name, _, _ in SET_NOTES]
WIRE_NOTES = [entry for name in TWO_PORT_NAMES for entry in _parts(name, "", f"interstage {name.upper()}")]
WIRE_ORDER = [name for name, _, _ in WIRE_NOTES]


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


# Read the DAC's tap table
def read_tap_file(path):
    """The tap table's string units, units below each code's tap and steepest code."""
    if not os.path.isfile(path):
        raise FitError(f"missing tap table {path}")
    units, unit, steepest, taps = None, None, None, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) == 2 and words[0] == "units" and units is None and words[1].isdigit():
                units = int(words[1])
            elif len(words) == 3 and words[0] == "unit" and unit is None:
                try:
                    unit = (float(words[1]), float(words[2]))
                except ValueError:
                    raise FitError(f"{path}:{number}: garbled unit line: {line.strip()}")
            elif len(words) == 2 and words[0] == "steepest" and steepest is None and words[1].isdigit():
                steepest = int(words[1])
            elif len(words) == 2 and all(word.isdigit() for word in words) and int(words[0]) not in taps:
                taps[int(words[0])] = int(words[1])
            else:
                raise FitError(f"{path}:{number}: garbled or repeated line: {line.strip()}")
    if units is None or unit is None or steepest is None or sorted(taps) != list(range(CODES)):
        raise FitError(f"{path} needs units, unit and steepest lines and one tap for each of the {CODES} codes")
    table = np.array([taps[code] for code in range(CODES)])
    if table[0] < 0 or table[-1] >= units or np.any(np.diff(table) <= 0):
        raise FitError(f"{path}: the taps must rise through the string's {units} units")
    if not 0 < steepest < CODES:
        raise FitError(f"{path}: steepest code {steepest} is outside 1 to {CODES - 1}")
    return {"units": units, "unit": unit, "taps": table, "steepest": steepest}


def read_taps(path):
    """(units of the string, units below each code's tap) from the tap table."""
    table = read_tap_file(path)
    return table["units"], table["taps"]


# Fit the control path on the tap table
def string_ends(params):
    """Voltages at the top and bottom of each string, after the references' source resistance."""
    current = (params["vrefh"] - params["vrefl"]) / (params["string_ohm"] / params["strings"]
                                                     + 2 * params["reference_ohm"])
    return params["vrefh"] - current * params["reference_ohm"], params["vrefl"] + current * params["reference_ohm"]


def dac_voltage(params, taps, code):
    top, bottom = string_ends(params)
    return bottom + (top - bottom) * np.asarray(taps)[np.asarray(code)] / params["dac_units"]


def fit_control(vdac, vctl, string_ohm, taps, units, vrefh=0.30, vrefl=0.10, reference_ohm=100.0):
    """vdac and vctl over the 64 codes, one string of string_ohm on the references.
    Returns the control parameters, the worst DAC error against the table and the
    worst control voltage error of the map."""
    vdac = np.asarray(vdac, float)
    vctl = np.asarray(vctl, float)
    if vdac.shape != (CODES,) or vctl.shape != (CODES,):
        raise FitError(f"the control sweep must hold {CODES} codes")
    if not string_ohm > 0:
        raise FitError(f"the string resistance {string_ohm} is not positive")
    params = {"vrefh": vrefh, "vrefl": vrefl, "reference_ohm": reference_ohm, "string_ohm": float(string_ohm),
              "strings": 1, "dac_units": units}
    table = dac_voltage(params, taps, np.arange(CODES))
    gain, offset = np.polyfit(vdac, vctl, 1)
    params.update(gain=float(gain), offset=float(offset))
    return params, float(np.max(np.abs(table - vdac))), float(np.max(np.abs(control_voltage(params, taps) - vctl)))


def control_voltage(params, taps, code=None):
    code = np.arange(CODES) if code is None else code
    return params["gain"] * dac_voltage(params, taps, code) + params["offset"]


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
        hits = np.flatnonzero(np.abs(frequency - value) < FREQUENCY_TOLERANCE)
        if hits.size != 1:
            raise FitError(f"the sweep has no single point at {value / 1e9:g} GHz")
        columns.append(int(hits[0]))
    return columns


def element_params(block, z_c1):
    params = {"zc1_re": float(np.real(z_c1)), "zc1_im": float(np.imag(z_c1))}
    for entry, value in zip("abcd", block):
        params[f"cdc_{entry}_re"] = float(np.real(value))
        params[f"cdc_{entry}_im"] = float(np.imag(value))
    return params


def model_elements(entries):
    block = np.array([entries[f"cdc_{entry}_re"] + 1j * entries[f"cdc_{entry}_im"] for entry in "abcd"])
    return block, entries["zc1_re"] + 1j * entries["zc1_im"]


# Varactor branch: channel charge, capacitance and resistance
def gate_drive(params, vctl, vgb):
    """VGS with the C-V curve moved by body times the change of VGB from the fit."""
    vgb = params["vgb_fit"] if vgb is None else vgb
    return params["vgb_fit"] + params["body"] * (vgb - params["vgb_fit"]) - np.asarray(vctl, float)


def channel_share(params, vctl, vgb=None):
    charge = np.logaddexp(0.0, (gate_drive(params, vctl, vgb) - params["v0"]) / params["vw"])
    return charge / (params["q_knee"] + charge)


def varactor_c(params, vctl, frequency, vgb=None):
    vgs = gate_drive(params, vctl, vgb)
    share = channel_share(params, vctl, vgb)
    spread = 1 + params["c_dispersion"] * (np.asarray(frequency) / params["fit_frequency"] - 1)
    return (params["cv_min"] + params["cv_slope"] * vgs + params["cv_channel"] * share) * spread


def varactor_r(params, vctl, frequency, vgb=None):
    vgs = gate_drive(params, vctl, vgb)
    share = channel_share(params, vctl, vgb)
    # sech^2 written with exp(-2|x|), which cannot overflow
    decay = np.exp(-2 * np.abs((vgs - params["v_peak"]) / params["w_peak"]))
    peak = params["rs_peak"] * 4 * decay / (1 + decay) ** 2
    spread = 1 + params["r_dispersion"] * (np.asarray(frequency) / params["fit_frequency"] - 1)
    return (params["rs_off"] + (params["rs_on"] - params["rs_off"]) * share + peak) * spread


# Zload = (A Z + B) / (C Z + D), Z = ZL2 + (ZC1 || (ZL1 + Rv + ZCv))
def load_impedance(params, vctl, frequency, block, z_c1, vgb=None):
    """block: Cdc two-port (A, B, C, D) and z_c1, each at frequency."""
    q, fq = params["coil_q"], params["q_frequency"]
    branch = (varactor_r(params, vctl, frequency, vgb)
              + capacitor_impedance(varactor_c(params, vctl, frequency, vgb), frequency)
              + coil_impedance(params["l1"], frequency, q, fq))
    inner = coil_impedance(params["l2"], frequency, q, fq) + z_c1 * branch / (z_c1 + branch)
    a, b, c, d = block
    return (a * inner + b) / (c * inner + d)


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def _fit_points(vctl, impedance, window, sweep):
    """Control voltages inside the window as a column, the load's reflection there, and the mask."""
    inside = (vctl >= window[0]) & (vctl <= window[1])
    if np.count_nonzero(inside) < 20:
        raise FitError(f"only {np.count_nonzero(inside)} points of {sweep} inside {window}")
    return vctl[inside][:, None], reflection(impedance[inside]), inside


# Fit the varactor branch to the whole load at the fit's gate bias
def fit_varactor(fixed, vctl, frequency, impedance, window, block, z_c1):
    """fixed: vgb_fit, l1, l2, coil_q, q_frequency, fit_frequency.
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
    volts, target, inside = _fit_points(vctl, impedance, window, "the load sweep")

    def unpack(values):
        params = dict(fixed, body=1.0)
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
    vgs = fixed["vgb_fit"] - vctl[inside]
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


# Fit the body coefficient from the load at a second gate bias
def fit_body(params, vgb, vctl, frequency, impedance, window, block, z_c1):
    """params: a fitted varactor with vgb_fit. The load at gate bias vgb, shaped as for fit_varactor."""
    vctl = np.asarray(vctl, float)
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if impedance.shape != (vctl.size, frequency.size) or np.shape(block) != (4, frequency.size):
        raise FitError("the second load sweep does not match its frequencies")
    if abs(vgb - params["vgb_fit"]) < 0.01:
        raise FitError(f"a second gate bias of {vgb} V is too close to the fit's {params['vgb_fit']} V")
    volts, target, _ = _fit_points(vctl, impedance, window, "the second load sweep")

    def residual(values):
        trial = dict(params, body=float(values[0]))
        error = reflection(load_impedance(trial, volts, frequency[None, :], block, z_c1, vgb)) - target
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    result = least_squares(residual, [0.7], bounds=([0.0], [2.0]))
    if not result.success or not np.isfinite(result.x[0]):
        raise FitError("the body coefficient fit did not converge")
    body = float(result.x[0])
    trial = dict(params, body=body)
    model = reflection(load_impedance(trial, volts, frequency[None, :], block, z_c1, vgb))
    return body, float(np.max(np.degrees(np.abs(np.angle(model / target)))))


# Hybrid four-port reduction with both loads
def reduced(s, gamma_a, gamma_b, out, into):
    """S[out, into] of the four-port s (ports IN THRU CPL ISO, numbered 0 to 3) with
    the reflections gamma_a on THRU and gamma_b on CPL."""
    gammas = np.diag([gamma_a, gamma_b])
    inner = s[1:3, 1:3]
    waves = np.linalg.solve(np.eye(2) - inner @ gammas, s[1:3, into])
    return s[out, into] + s[out, 1:3] @ gammas @ waves


def transmission(s, gamma_a, gamma_b):
    """S from IN to ISO."""
    return reduced(s, gamma_a, gamma_b, 3, 0)


def hybrid_matrix(entries):
    s = np.zeros((4, 4), complex)
    for name in HYBRID_NAMES:
        row, column = int(name[1]) - 1, int(name[2]) - 1
        s[row, column] = s[column, row] = entries[f"{name}_re"] + 1j * entries[f"{name}_im"]
    return s


def hybrid_params(matrix):
    """The reciprocal four-port as the mean of each pair Sij and Sji."""
    params = {}
    for name in HYBRID_NAMES:
        row, column = int(name[1]) - 1, int(name[2]) - 1
        value = 0.5 * (matrix[row, column] + matrix[column, row])
        params[f"{name}_re"] = float(value.real)
        params[f"{name}_im"] = float(value.imag)
    return params


def set_of(params, frequency):
    """The frequency set of a parameter dictionary, or a FitError for a frequency it has no set for."""
    for value, entries in params["sets"].items():
        if abs(value - frequency) < FREQUENCY_TOLERANCE:
            return entries
    raise FitError(f"no parameter set for {frequency / 1e9:g} GHz")


def stage_sparameters(params, vctl, frequency, vgb=None):
    """(S11, S21, S22) of one stage, IN to ISO, at one control voltage."""
    entries = set_of(params, frequency)
    block, z_c1 = model_elements(entries)
    gamma = reflection(load_impedance(params, vctl, frequency, block, z_c1, vgb))
    s = hybrid_matrix(entries)
    return reduced(s, gamma, gamma, 0, 0), reduced(s, gamma, gamma, 3, 0), reduced(s, gamma, gamma, 3, 3)


def shifter_transmission(params, vctl, frequency=MODEL_FREQUENCY, vgb=None):
    return stage_sparameters(params, vctl, frequency, vgb)[1]


# Cascade of reciprocal two-ports given as (S11, S21, S22)
def cascade(first, second):
    s11a, s21a, s22a = first
    s11b, s21b, s22b = second
    loop = 1 - s22a * s11b
    return (s11a + s21a * s21a * s11b / loop, s21a * s21b / loop, s22b + s21b * s21b * s22a / loop)


# Compare two phase lists, wrapped, worst first
def phase_error(model_deg, circuit_deg):
    model_deg = np.asarray(model_deg, float)
    circuit_deg = np.asarray(circuit_deg, float)
    if model_deg.shape != circuit_deg.shape or model_deg.size == 0:
        raise FitError("phase lists differ in length or are empty")
    difference = (model_deg - circuit_deg + 180.0) % 360.0 - 180.0
    return float(np.max(np.abs(difference)))


# Parameter files
def _line(name, value, unit, note):
    label = f"{note} ({unit})" if unit else note
    return f"{name:<16} {value:<17.10e}  # {label}\n"


def _write_sets(handle, sets, order, notes):
    if sorted(sets) != sorted(SET_FREQUENCIES):
        raise FitError(f"the sets must be those of {', '.join(f'{f / 1e9:g}' for f in SET_FREQUENCIES)} GHz")
    for frequency in SET_FREQUENCIES:
        missing = [name for name in order if name not in sets[frequency]]
        if missing:
            raise FitError(f"set {frequency / 1e9:g} GHz lacks {' '.join(missing)}")
        handle.write(f"\nset {frequency:.6e}\n")
        for name, unit, note in notes:
            handle.write(_line(name, sets[frequency][name], unit, note))


def write_params(path, params, taps, title):
    """params: the names of GLOBAL_ORDER and sets {frequency: {names of SET_ORDER}}; taps: the table's units by code."""
    missing = [name for name in GLOBAL_ORDER if name not in params]
    if missing:
        raise FitError(f"parameters missing: {' '.join(missing)}")
    taps = np.asarray(taps)
    if taps.shape != (CODES,):
        raise FitError(f"the tap table needs {CODES} codes")
    with open(path, "w") as handle:
        for line in title:
            handle.write(f"# {line}\n" if line else "#\n")
        handle.write("\n")
        for name, unit, note in GLOBAL_NOTES:
            handle.write(_line(name, params[name], unit, note))
        handle.write("\n# DAC tap table: code, then units of the string below its tap\n")
        for code in range(CODES):
            handle.write(f"tap {code} {int(taps[code])}\n")
        _write_sets(handle, params["sets"], SET_ORDER, SET_NOTES)


def write_wire(path, sets, title):
    """sets {frequency: {names of WIRE_ORDER}}, the interstage two-port."""
    with open(path, "w") as handle:
        for line in title:
            handle.write(f"# {line}\n" if line else "#\n")
        _write_sets(handle, sets, WIRE_ORDER, WIRE_NOTES)


def two_port_params(s11, s21, s12, s22):
    """Reciprocal two-port entries, S21 as the mean of S21 and S12."""
    params = {}
    for name, value in (("s11", s11), ("s21", 0.5 * (s21 + s12)), ("s22", s22)):
        params[f"{name}_re"] = float(np.real(value))
        params[f"{name}_im"] = float(np.imag(value))
    return params


def two_port(entries):
    return tuple(entries[f"{name}_re"] + 1j * entries[f"{name}_im"] for name in TWO_PORT_NAMES)


# Read a parameter file back, as the model does
def _read_file(path, set_order, with_globals):
    if not os.path.isfile(path):
        raise FitError(f"missing parameter file {path}")
    params, sets, taps, current = {}, {}, {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            where = f"{path}:{number}"
            try:
                if words[0] == "set" and len(words) == 2:
                    frequency = float(words[1])
                    matches = [value for value in SET_FREQUENCIES if abs(value - frequency) < FREQUENCY_TOLERANCE]
                    if not matches or matches[0] in sets:
                        raise FitError(f"{where}: unknown or repeated set {words[1]}")
                    current = sets[matches[0]] = {}
                elif words[0] == "tap" and len(words) == 3 and with_globals:
                    code, units = int(words[1]), int(words[2])
                    if code in taps or not 0 <= code < CODES:
                        raise FitError(f"{where}: repeated or unknown tap {code}")
                    taps[code] = units
                elif len(words) == 2:
                    target, names = (current, set_order) if current is not None else (params, GLOBAL_ORDER)
                    if words[0] not in names or words[0] in target or (current is None and not with_globals):
                        raise FitError(f"{where}: unknown, misplaced or repeated {words[0]}")
                    target[words[0]] = float(words[1])
                else:
                    raise FitError(f"{where}: garbled line: {line.strip()}")
            except ValueError:
                raise FitError(f"{where}: garbled line: {line.strip()}")
    if sorted(sets) != sorted(SET_FREQUENCIES) or any(sorted(entries) != sorted(set_order)
                                                        for entries in sets.values()):
        raise FitError(f"{path} lacks a set or a name of a set")
    if with_globals and (sorted(params) != sorted(GLOBAL_ORDER) or sorted(taps) != list(range(CODES))):
        raise FitError(f"{path} lacks a parameter or a tap")
    return params, sets, np.array([taps[code] for code in range(CODES)]) if with_globals else None


def read_params(path):
    """(parameters with their sets, tap table) of a stage's parameter file."""
    params, sets, taps = _read_file(path, SET_ORDER, True)
    params["sets"] = sets
    return params, taps


def read_wire(path):
    return _read_file(path, WIRE_ORDER, False)[1]


# Phase of each product over its codes or states
def stage_phases(params, taps, frequency=MODEL_FREQUENCY, vgb=None):
    controls = control_voltage(params, taps)
    return np.degrees(np.angle([shifter_transmission(params, v, frequency, vgb) for v in controls]))


def sequential_codes(word):
    code_a = min(word, CODES - 1)
    return code_a, word - code_a


def pair_transmission(stage_a, stage_b, wire, frequency=MODEL_FREQUENCY, vgb=None):
    """S21 of fencephase2 over its 127 states: stage_a and stage_b are (params, taps), wire the sets."""
    parts = []
    for params, taps in (stage_a, stage_b):
        controls = control_voltage(params, taps)
        parts.append([stage_sparameters(params, v, frequency, vgb) for v in controls])
    link = two_port(set_of({"sets": wire}, frequency))
    result = []
    for word in range(2 * CODES - 1):
        code_a, code_b = sequential_codes(word)
        result.append(cascade(cascade(parts[0][code_a], link), parts[1][code_b])[1])
    return np.array(result)
