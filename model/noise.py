"""Integrated noise and signal-to-noise ratio."""
import math

import numpy as np


def integrate(frequency, density, low, high):
    """rms of a power density (units^2/Hz) from low to high, by the trapezoid rule in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != density.size:
        raise ValueError("noise needs at least two frequencies, each with a density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the noise density holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("noise frequencies must rise and densities must not be negative")
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12)):
        raise ValueError("the density covers %.4g to %.4g Hz, not %.4g to %.4g Hz"
                         % (frequency[0], frequency[-1], low, high))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(points, frequency, density)
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))


def band_noise(biquad, low=100.0, high=1e6, points_per_decade=100):
    """Input-referred rms noise of the filter from low to high, in V."""
    count = max(2, int(math.ceil(math.log10(high / low) * points_per_decade)) + 1)
    frequency = np.geomspace(low, high, count)
    return integrate(frequency, biquad.input_noise(frequency), low, high)


def snr_db(signal_peak_to_peak, noise_rms):
    """Sine of the given peak-to-peak amplitude against an rms noise, in dB."""
    if not (signal_peak_to_peak > 0 and noise_rms > 0):
        raise ValueError("signal and noise must be positive")
    return 20 * math.log10(signal_peak_to_peak / (2 * math.sqrt(2)) / noise_rms)
