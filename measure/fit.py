# ----------------------------------------------------------------------------
# fit.py   Model parameters from block runs
# ----------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares, nnls

from measure import MeasureError

# Every nonlinear fit stops after this many evaluations at most, never on a clock.
EVALUATIONS = 400
Z0 = 50.0


def _vector(values, what, least=1):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < least:
        raise MeasureError(f"{what}: expected a 1-D array of {least} values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: the data holds values that are not finite")
    return values


def _pair(x, y, what, least):
    x = _vector(x, what, least).astype(float)
    y = _vector(y, what, least)
    if x.shape != y.shape:
        raise MeasureError(f"{what}: {len(x)} abscissae against {len(y)} values")
    return x, y


# ----------------------------------------------------------------------------
# DAC string
# ----------------------------------------------------------------------------

def string_taps(voltages, top, units, tolerance=0.05):
    """Whole string taps of node voltages on an evenly divided string from ground to top.

    A voltage that lies more than tolerance units from a tap is not on the string, and raises.
    """
    voltages = _vector(voltages, "string_taps").astype(float)
    if not np.isfinite(top) or top <= 0 or units < 1:
        raise MeasureError("string_taps: the string top and unit count must be positive")
    position = voltages / top * units
    taps = np.rint(position).astype(int)
    off = np.abs(position - taps)
    if np.any(off > tolerance) or np.any(taps < 0) or np.any(taps > units):
        worst = int(np.argmax(off))
        raise MeasureError(f"string_taps: {voltages[worst]:.4f} V lies {off[worst]:.2f} units from the nearest "
                           f"of {units} taps under {top:.4f} V")
    return taps


def code_taps(taps):
    """Tap of code 0 and the offset of the codes above it, which take offset + code."""
    taps = _vector(taps, "code_taps", 2).astype(int)
    offset = int(taps[1] - 1)
    expected = offset + np.arange(1, len(taps))
    wrong = np.flatnonzero(taps[1:] != expected)
    if len(wrong):
        code = int(wrong[0]) + 1
        raise MeasureError(f"code_taps: code {code} takes tap {taps[code]}, not {expected[code - 1]}, "
                           "so the tree does not step one string unit a code")
    return int(taps[0]), offset


# ----------------------------------------------------------------------------
# C-V law of a MOSCAP sub-bank
# ----------------------------------------------------------------------------

def softplus(overdrive, threshold, slope):
    return np.logaddexp(0.0, (np.asarray(overdrive, dtype=float) - threshold) / slope)


def channel_capacitance(overdrive, overlap, oxide, threshold, slope, incline=0.0):
    """Gate to channel capacitance: overlap, plus oxide as the inversion charge builds.

    In the RF mode the capacitance at 2.43 GHz keeps rising in strong inversion,
    as the channel resistance falls, so incline adds a term in F/V that grows
    with the overdrive past the threshold.
    """
    charge = softplus(overdrive, threshold, slope)
    return overlap + oxide * charge / (1 + charge) + incline * slope * charge


def depleted_capacitance(overdrive, oxide, threshold, slope):
    """Oxide capacitance that the channel has not yet screened from the bulk."""
    return oxide / (1 + softplus(overdrive, threshold, slope))


def fit_channel(overdrive, capacitance):
    """Overlap, oxide, threshold and slope of one sub-bank from its channel capacitance."""
    overdrive, capacitance = _pair(overdrive, capacitance, "fit_channel", 8)
    capacitance = capacitance.astype(float)
    order = np.argsort(overdrive)
    overdrive, capacitance = overdrive[order], capacitance[order]
    low, high = capacitance.min(), capacitance.max()
    if high <= 0 or high - low < 0.2 * high:
        raise MeasureError("fit_channel: the capacitance does not rise by a fifth over the sweep, "
                           "so no threshold can be found")
    middle = overdrive[np.argmin(np.abs(capacitance - 0.5 * (low + high)))]
    scale = np.array([high, high, 1.0, 1.0, high])
    start = np.array([low, 1.1 * (high - low), middle, 0.04, 0.0]) / scale

    def error(values):
        return (channel_capacitance(overdrive, *(values * scale)) - capacitance) / high

    lower = np.array([0, 0, overdrive[0] - 1, 1e-3, 0]) / scale
    upper = np.array([high, 3 * high, overdrive[-1] + 1, 0.5, high]) / scale
    result = least_squares(error, start, bounds=(lower, upper), max_nfev=EVALUATIONS, x_scale="jac")
    overlap, oxide, threshold, slope, incline = result.x * scale
    residual = channel_capacitance(overdrive, overlap, oxide, threshold, slope, incline) - capacitance
    return dict(overlap=float(overlap), oxide=float(oxide), threshold=float(threshold), slope=float(slope),
                incline=float(incline), error=float(np.max(np.abs(residual))))


def fit_linear(columns, values, what):
    """Least-squares coefficients of values over the given columns, none negative, and the largest residual."""
    values = _vector(values, what, 2).astype(float)
    columns = [_vector(column, what, 2).astype(float) for column in columns]
    if any(len(column) != len(values) for column in columns):
        raise MeasureError(f"{what}: every column must hold {len(values)} values")
    if len(values) < len(columns):
        raise MeasureError(f"{what}: too few points for {len(columns)} coefficients")
    matrix = np.column_stack(columns)
    coefficients, _ = nnls(matrix, values)
    return coefficients, float(np.max(np.abs(matrix @ coefficients - values)))


# ----------------------------------------------------------------------------
# Coils
# ----------------------------------------------------------------------------

def coil(freq, impedance):
    """Inductance and series resistance of a coil from its impedance at one frequency."""
    impedance = complex(impedance)
    if not np.isfinite(impedance) or freq <= 0 or impedance.imag <= 0:
        raise MeasureError("coil: the impedance must be finite and inductive")
    return impedance.imag / (2 * np.pi * freq), impedance.real


# ----------------------------------------------------------------------------
# LNA two-port
# ----------------------------------------------------------------------------
# The input is a series R-L-C with a shunt capacitance at the port, the gate
# voltage is the voltage on its capacitance, and a transconductance with a
# first-order delay drives the drain. The drain and output match are the
# drawn network: drain coil, drain resistor and capacitance, series match
# capacitor, output coil, output resistor and capacitance. The reverse path is
# left out.

INPUT = ("lna_input_resistance", "lna_input_inductance", "lna_input_capacitance", "lna_input_shunt_capacitance")
OUTPUT = ("lna_drain_capacitance", "lna_drain_conductance", "lna_output_capacitance")
FORWARD = ("lna_transconductance", "lna_transconductance_delay")


def reflection(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def _series_input(freq, p):
    s = 2j * np.pi * np.asarray(freq)
    return p["lna_input_resistance"] + s * p["lna_input_inductance"] + 1 / (s * p["lna_input_capacitance"])


def lna_input_impedance(freq, p):
    s = 2j * np.pi * np.asarray(freq)
    return 1 / (1 / _series_input(freq, p) + s * p["lna_input_shunt_capacitance"])


def _drain_admittance(freq, p):
    s = 2j * np.pi * np.asarray(freq)
    return (1 / (p["lna_drain_coil_resistance"] + s * p["lna_drain_inductance"]) + 1 / p["lna_drain_resistance"]
            + p["lna_drain_conductance"] + s * p["lna_drain_capacitance"])


def _load_admittance(freq, p):
    s = 2j * np.pi * np.asarray(freq)
    return (1 / (p["lna_output_coil_resistance"] + s * p["lna_output_inductance"]) + 1 / p["lna_output_resistance"]
            + s * p["lna_output_capacitance"])


def lna_output_admittance(freq, p):
    s = 2j * np.pi * np.asarray(freq)
    return 1 / (1 / _drain_admittance(freq, p) + 1 / (s * p["lna_match_capacitance"])) + _load_admittance(freq, p)


def lna_s21(freq, p, z0=Z0):
    """Forward transmission between two z0 ports."""
    s = 2j * np.pi * np.asarray(freq)
    port = lna_input_impedance(freq, p)
    gate = (port / (port + z0)) / _series_input(freq, p) / (s * p["lna_input_capacitance"])
    current = p["lna_transconductance"] / (1 + s * p["lna_transconductance_delay"]) * gate
    drain, match, load = _drain_admittance(freq, p), s * p["lna_match_capacitance"], _load_admittance(freq, p) + 1 / z0
    output = -current * match / ((drain + match) * (match + load) - match * match)
    return 2 * output


def _fit(error, start, lower, upper):
    start = np.asarray(start, dtype=float)
    scale = np.where(start != 0, np.abs(start), 1.0)
    result = least_squares(lambda values: error(values * scale), start / scale,
                           bounds=(np.asarray(lower) / scale, np.asarray(upper) / scale),
                           max_nfev=EVALUATIONS, x_scale="jac")
    return result.x * scale


def _complex_error(model, measured):
    difference = model - measured
    return np.concatenate([difference.real, difference.imag])


def fit_lna(freq, s11, s21, s22, known):
    """The LNA's two-port parameters, given its coils, resistors and match capacitor in known.

    The input is fitted to s11, the drain and output to s22, and the transconductance to s21.
    Returns the parameters and, at every frequency, the vector error of s11 and s22 and the error of
    s21 in dB.
    """
    freq, s11 = _pair(freq, s11, "fit_lna", 10)
    for name, values in (("s21", s21), ("s22", s22)):
        _pair(freq, values, f"fit_lna {name}", 10)
    s21, s22 = np.asarray(s21), np.asarray(s22)
    p = dict(known)
    omega = 2 * np.pi * freq[np.argmin(np.abs(s11))]

    # input match
    inductance = p.get("lna_input_inductance", 10e-9)
    start = [Z0, inductance, 1 / (omega * omega * inductance), 50e-15]

    def input_error(values):
        return _complex_error(reflection(lna_input_impedance(freq, dict(zip(INPUT, values)))), s11)

    lower, upper = [1, 0.1 * inductance, 1e-15, 0], [1e3, 10 * inductance, 1e-10, 1e-12]
    p.update(zip(INPUT, _fit(input_error, start, lower, upper)))

    # drain and output
    def output_error(values):
        trial = dict(p, **dict(zip(OUTPUT, values)))
        return _complex_error(reflection(1 / lna_output_admittance(freq, trial)), s22)

    p.update(zip(OUTPUT, _fit(output_error, [100e-15, 1e-3, 10e-15], [0, 0, 0], [5e-12, 0.1, 5e-12])))

    # transconductance
    def forward_error(values):
        return _complex_error(lna_s21(freq, dict(p, **dict(zip(FORWARD, values)))), s21)

    p.update(zip(FORWARD, _fit(forward_error, [0.05, 10e-12], [1e-4, 0], [1.0, 200e-12])))

    errors = {
        "s11": np.abs(reflection(lna_input_impedance(freq, p)) - s11),
        "s21": np.abs(20 * np.log10(np.abs(lna_s21(freq, p) / s21))),
        "s22": np.abs(reflection(1 / lna_output_admittance(freq, p)) - s22),
    }
    return p, errors
