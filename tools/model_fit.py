"""Parameters of the Verilog-A model from block simulations of the guard core and the demodulator."""

import itertools
import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """Block results that give no model."""


# READING NGSPICE OUTPUT

def read_sweep(path):
    """An ac wrdata file (wr_vecnames, wr_singlescale) as frequency and {name: complex array}.

    Each vector must come as a real and an imaginary column under its name.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"can't read {path}: {error}") from None
    if len(header) < 3 or header[0].lower() != "frequency" or len(header) % 2 == 0:
        raise FitError(f"{path}: the header {header} is not frequency and pairs of columns")
    names = header[1::2]
    if [name.lower() for name in names] != [name.lower() for name in header[2::2]]:
        raise FitError(f"{path}: the columns of {header} are not real and imaginary pairs")
    if data.size == 0 or data.shape[1] != len(header):
        raise FitError(f"{path}: {len(header)} names but {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds values that are not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequencies do not increase from above zero")
    return frequency, {name.lower(): data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


# CORE AS A TWO-PORT
# The core's currents leave it at SENSE and FB. Two runs with independent drives (the aggressor,
# then a test current into FB) give its admittance matrix, whatever loads the rings.

def two_port(first, second):
    """Admittance matrices [[Y11, Y12], [Y21, Y22]] into the core at each frequency.

    Each run is a dict of complex arrays v(sense), v(fb), i(vsense), i(vfb), the currents leaving
    the core at its pins.
    """
    names = ("v(sense)", "v(fb)", "i(vsense)", "i(vfb)")
    for run in (first, second):
        missing = [name for name in names if name not in run]
        if missing:
            raise FitError(f"a core run lacks {missing}")
    size = len(first["v(sense)"])
    if any(len(run[name]) != size for run in (first, second) for name in names):
        raise FitError("the two core runs differ in length")
    voltages = np.empty((size, 2, 2), dtype=complex)
    currents = np.empty((size, 2, 2), dtype=complex)
    for column, run in enumerate((first, second)):
        voltages[:, 0, column], voltages[:, 1, column] = run["v(sense)"], run["v(fb)"]
        currents[:, 0, column], currents[:, 1, column] = -run["i(vsense)"], -run["i(vfb)"]
    conditions = np.linalg.cond(voltages)
    if not np.all(np.isfinite(conditions)) or np.max(conditions) > 1e8:
        raise FitError(f"the two drives are not independent (condition {np.max(conditions):.3g})")
    return currents @ np.linalg.inv(voltages)


# MODEL EQUATIONS
# The same equations as models/tether_guard.va, in the frequency domain.

def sense_admittance(parameters, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (parameters["input_conductance"] + parameters["bias_conductance"] / (1 + s / (2 * np.pi * parameters["bias_pole"]))
            + s * parameters["input_capacitance"])


def ring_drive(parameters, frequency, code):
    """Open-circuit V(FB) over V(SENSE) at a code."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w = {name: 2 * np.pi * parameters[name] for name in ("doublet_zero", "doublet_pole", "zero", "zero_pole", "pole1", "pole2")}
    gain = parameters["gain_code0"] + parameters["gain_per_code"] * code
    doublet = (1 + s / w["doublet_zero"]) / (1 + s / w["doublet_pole"])
    mr_zero = (1 + s / w["zero"]) / (1 + s / w["zero_pole"])
    poles = (1 + s * (1 + parameters["pole1_per_code"] * code) / w["pole1"]) * (1 + s / w["pole2"])
    return -gain * doublet * mr_zero / poles


# FITS

def _check_codes(frequency, table, what):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 8 or np.any(frequency <= 0):
        raise FitError(f"{what}: need at least 8 positive frequencies")
    if len(table) < 3:
        raise FitError(f"{what}: need at least 3 codes, not {len(table)}")
    for code, values in table.items():
        values = np.asarray(values)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise FitError(f"{what}: the values at code {code} are missing, not finite or zero")
    return frequency


def fit_sense(frequency, admittances):
    """input_conductance, bias_conductance, bias_pole and input_capacitance from Y11 at several codes.

    Linear least squares for each bias pole on a grid, relative error, every code alike.
    """
    frequency = _check_codes(frequency, admittances, "sense fit")
    measured = np.concatenate([np.asarray(values) for values in admittances.values()])
    frequencies = np.tile(frequency, len(admittances))
    s = 2j * np.pi * frequencies
    best = None
    for pole in np.logspace(4, 10, 241):
        basis = np.stack([np.ones_like(s), 1 / (1 + s / (2 * np.pi * pole)), s], axis=1) / np.abs(measured)[:, None]
        target = measured / np.abs(measured)
        real_basis = np.concatenate([basis.real, basis.imag])
        real_target = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(real_basis, real_target, rcond=None)
        error = np.sum((real_basis @ solution - real_target) ** 2)
        if best is None or error < best[0]:
            best = (error, pole, solution)
    _, pole, (conductance, bias, capacitance) = best
    if conductance <= 0:
        raise FitError(f"the sense stage's input conductance fits as {conductance:.3g} S")
    return {"input_conductance": float(conductance), "bias_conductance": float(bias), "bias_pole": float(pole),
            "input_capacitance": float(max(capacitance, 0.0))}


CHAIN_FREQUENCIES = ("doublet_zero", "doublet_pole", "zero", "zero_pole", "pole1", "pole2")


def _chain_parameters(vector):
    gain_code0, gain_per_code, per_code, *logs = vector
    parameters = {"gain_code0": gain_code0, "gain_per_code": gain_per_code, "pole1_per_code": per_code}
    parameters.update({name: 10.0 ** value for name, value in zip(CHAIN_FREQUENCIES, logs)})
    return parameters


def fit_chain(frequency, drives):
    """Gains, doublet, MR zero and poles of the chain from the open-circuit drive at several codes.

    The error is the complex log of the ratio (magnitude and phase alike), every point alike;
    several starts, the best kept.
    """
    frequency = _check_codes(frequency, drives, "chain fit")
    codes = sorted(drives)
    measured = {code: np.asarray(drives[code]) for code in codes}
    low = [abs(measured[code][0]) for code in codes]
    slope, intercept = np.polyfit(codes, low, 1)

    def residual(vector):
        parameters = _chain_parameters(vector)
        if 1 + parameters["pole1_per_code"] * max(codes) <= 0:
            return np.full(2 * len(codes) * frequency.size, 1e3)
        error = np.concatenate([np.log(ring_drive(parameters, frequency, code) / measured[code]) for code in codes])
        return np.concatenate([error.real, error.imag])

    lower = [-np.inf, -np.inf, -0.5 / max(codes)] + [5.0] * 6
    upper = [np.inf, np.inf, 1.0] + [10.5] * 6
    best = None
    for doublet_zero, doublet_pole, zero, zero_pole in itertools.product((6.5, 6.9), (6.5, 6.9), (7.2, 8.5), (7.2, 8.5)):
        start = [intercept, slope, 0.01, doublet_zero, doublet_pole, zero, zero_pole, 9.0, 9.3]
        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    parameters = {name: float(value) for name, value in _chain_parameters(best.x).items()}
    ratios = np.concatenate([ring_drive(parameters, frequency, code) / measured[code] for code in codes])
    parameters["fit_rms_pct"] = float(100 * np.sqrt(np.mean(np.abs(ratios - 1) ** 2)))
    return parameters


def fit_drive(frequency, output_admittances, highest=100e6):
    """The follower's output conductance at FB: Re(Y22) up to `highest`, mean over the codes."""
    frequency = _check_codes(frequency, output_admittances, "drive fit")
    band = frequency <= highest
    if not band.any():
        raise FitError(f"no frequency at or below {highest:g} Hz")
    conductance = float(np.mean([np.asarray(values)[band].real for values in output_admittances.values()]))
    if conductance <= 0:
        raise FitError(f"the output conductance at FB fits as {conductance:.3g} S")
    return {"output_conductance": conductance}


def fit_levels(operating_points, output_conductance):
    """DC of the model: M1's current into SENSE, SENSE's level and FB's open-circuit level.

    operating_points: {code: {"i(vsense)", "i(vfb)", "v(sense)", "v(fb)"}}, means over the codes.
    """
    names = ("i(vsense)", "i(vfb)", "v(sense)", "v(fb)")
    if not operating_points:
        raise FitError("no operating points")
    for code, values in operating_points.items():
        if any(name not in values or not math.isfinite(values[name]) for name in names):
            raise FitError(f"the operating point at code {code} lacks one of {names}")
    mean = {name: float(np.mean([values[name] for values in operating_points.values()])) for name in names}
    opens = [values["v(fb)"] + values["i(vfb)"] / output_conductance for values in operating_points.values()]
    return {"sense_current": mean["i(vsense)"], "sense_level": mean["v(sense)"], "open_level": float(np.mean(opens))}


def fit_demodulator(positive_mv, negative_mv, amplitude_uv, window_s, capacitance, ref_factor):
    """Gain and offset from one window with +amplitude and one with -amplitude of in-phase tone at MON.

    Returns the gain in mV at the output per uV of peak tone, the offset referred to MON in uV
    (the in-phase peak that reads zero), and the model's transconductance and offset current for
    an integration capacitance of `capacitance` on each output. ref_factor is the in-phase share of
    MON less REF at the tone.
    """
    values = (positive_mv, negative_mv, amplitude_uv, window_s, capacitance, ref_factor)
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise FitError(f"demodulator results are not finite numbers: {values}")
    if amplitude_uv <= 0 or window_s <= 0 or capacitance <= 0 or not 0 < ref_factor <= 1:
        raise FitError(f"amplitude, window, capacitance and REF share must be positive: {values}")
    gain = (positive_mv - negative_mv) / (2 * amplitude_uv)
    if gain <= 0:
        raise FitError(f"the demodulator's outputs {positive_mv} and {negative_mv} mV have the wrong sign")
    offset_uv = (positive_mv + negative_mv) / 2 / gain
    # a tone of peak a in phase with the steering averages to 2a/pi
    transconductance = 1e3 * gain * capacitance * math.pi / (2 * window_s * ref_factor)
    offset_current = 1e3 * gain * 1e-6 * offset_uv * capacitance / window_s
    return {"demod_gain_mv_per_uv": gain, "demod_offset_uv": offset_uv,
            "demod_transconductance": transconductance, "demod_offset": offset_current}


def ref_share(frequency, resistance, capacitance, source):
    """In-phase share of MON less REF, over the tone at the source, for REF's RC low-pass fed through `source` ohm."""
    s = 2j * math.pi * frequency
    return (resistance / (source + resistance + 1 / (s * capacitance))).real


# FIGURES

def improvements_db(victim, baseline):
    """20 log10 |baseline / victim| for each code."""
    victim, baseline = np.abs(np.asarray(victim)), np.abs(np.asarray(baseline))
    if victim.shape != baseline.shape or victim.size == 0 or np.any(victim == 0) or np.any(baseline == 0) \
            or not np.all(np.isfinite(victim)) or not np.all(np.isfinite(baseline)):
        raise FitError("victim and baseline amplitudes give no ratio")
    return 20 * np.log10(baseline / victim)


def best_code(improvement):
    """The code of the largest improvement; of equal ones, the lowest."""
    values = np.asarray(improvement, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"improvements are not a list of finite numbers: {improvement!r}")
    return int(np.argmax(values))
