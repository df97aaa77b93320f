"""Large-signal curves of the transconductors and the filter's THD at low frequency."""
import math

import numpy as np
from numpy.polynomial import Polynomial

DEGREE = 9
HARMONICS = range(2, 10)
SAMPLES = 1024
INVERSE_POINTS = 4001


def fit_curve(inputs, outputs, degree=DEGREE):
    """Output current against differential input as a polynomial with odd and even terms."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.size != outputs.size:
        raise ValueError("a curve needs matching inputs and outputs")
    if inputs.size < 2 * (degree + 1):
        raise ValueError("a degree-%d fit needs at least %d points, not %d" % (degree, 2 * (degree + 1), inputs.size))
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("the curve holds NaN or infinity")
    if np.ptp(inputs) == 0:
        raise ValueError("the curve's inputs do not move")
    return Polynomial.fit(inputs, outputs, degree)


def fit_residual(curve, inputs, outputs):
    """rms misfit of a curve over its points, relative to the rms output."""
    outputs = np.asarray(outputs, dtype=float)
    return float(np.sqrt(np.mean((curve(np.asarray(inputs)) - outputs) ** 2) / np.mean(outputs ** 2)))


def thd_db(samples, harmonics=HARMONICS):
    """THD of one period of a waveform: harmonics 2 to 9 against the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * (max(harmonics) + 1):
        raise ValueError("one period needs at least %d samples" % (2 * (max(harmonics) + 1)))
    if not np.all(np.isfinite(samples)):
        raise ValueError("the waveform holds NaN or infinity")
    spectrum = np.fft.rfft(samples) / samples.size
    fundamental = abs(spectrum[1])
    if fundamental == 0:
        raise ValueError("no fundamental")
    power = sum(abs(spectrum[order]) ** 2 for order in harmonics)
    return 10 * math.log10(power / fundamental ** 2) if power > 0 else -math.inf


def invert(curve, currents):
    """Differential input that gives each current, on the curve's own fitted range."""
    low, high = curve.domain
    grid = np.linspace(low, high, INVERSE_POINTS)
    values = curve(grid)
    if np.any(np.diff(values) <= 0):
        raise ValueError("the feedback curve is not rising over %.3g to %.3g V" % (low, high))
    currents = np.asarray(currents, dtype=float)
    if np.min(currents) < values[0] or np.max(currents) > values[-1]:
        raise ValueError("the feedback transconductor can't balance %.4g to %.4g A"
                         % (np.min(currents), np.max(currents)))
    return np.interp(currents, values, grid)


def output_waveform(input_curve, feedback_curve, peak_to_peak, common_mode=None, common_mode_gain=None):
    """One period of the differential output for a sine input, well below the cutoff.

    There node 2 settles where gm_fb's current cancels gm_in's, so V2 = fb^-1(in(Vin)).
    For single-ended drive (inn held at common_mode, inp = common_mode + v) the input common
    mode moves by v / 2, and gm_in's current follows G_in(vcm) / G_in(common_mode).
    """
    if not peak_to_peak > 0:
        raise ValueError("the amplitude must be positive")
    low, high = input_curve.domain
    peak = peak_to_peak / 2
    if -peak < low - 1e-12 or peak > high + 1e-12:
        raise ValueError("the input curve covers %.3g to %.3g V, not +-%.3g V" % (low, high, peak))
    drive = peak * np.sin(2 * math.pi * np.arange(SAMPLES) / SAMPLES)
    current = input_curve(drive)
    if common_mode_gain is not None:
        if common_mode is None:
            raise ValueError("single-ended drive needs its common mode")
        scale = np.abs(common_mode_gain.at(common_mode + drive / 2)) / abs(common_mode_gain.at(common_mode))
        current = current * scale
    return invert(feedback_curve, current)


def filter_thd_db(input_curve, feedback_curve, peak_to_peak, common_mode=None, common_mode_gain=None):
    return thd_db(output_waveform(input_curve, feedback_curve, peak_to_peak, common_mode, common_mode_gain))

