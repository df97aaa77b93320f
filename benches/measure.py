"""Measurements on ngspice results, shared by the bench post-scripts."""
import math
import re

import numpy as np


class MeasureError(ValueError):
    """A result that can't be measured: missing, garbled or too short."""


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("%s is empty" % name)
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds a non-finite value" % name)
    return array


def read_columns(path, count):
    """Read a wrdata file: rows of numbers, `count` columns each."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError("can't read %s: %s" % (path, error)) from None
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise MeasureError("%s line %d has %d columns, expected %d" % (path, number, len(words), count))
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError("%s line %d is not numeric" % (path, number)) from None
    if not rows:
        raise MeasureError("%s holds no data" % path)
    return np.array(rows).T


def read_points(text, tag):
    """Rows printed by a deck as 'TAG a b c ...', returned as float tuples."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                points.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise MeasureError("garbled %s line: %r" % (tag, line)) from None
    if not points:
        raise MeasureError("no %s lines in the log" % tag)
    return points


def uniform(time, value, start, stop, count):
    """Resample a transient waveform on `count` even steps over [start, stop)."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("window %.3g to %.3g s lies outside the run (%.3g to %.3g s)" % (start, stop, time[0], time[-1]))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop, count=4096):
    """Complex amplitude of one tone over a window holding whole periods of it."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasureError("the window holds %.4f periods of %.4g Hz, not a whole number" % (periods, frequency))
    grid, samples = uniform(time, value, start, stop, count)
    phase = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.mean(samples * phase)


def tone_gain(time, output, source, frequency, start, stop):
    """|output tone| over |source tone| over one window of whole periods."""
    into = abs(tone(time, source, frequency, start, stop))
    if not into > 0:
        raise MeasureError("no %.4g Hz tone at the input from %.4g s to %.4g s" % (frequency, start, stop))
    return abs(tone(time, output, frequency, start, stop)) / into


def thd_db(time, value, fundamental, start, stop, harmonics=range(2, 10)):
    """Total harmonic distortion in dB: harmonics 2 to 9 against the fundamental."""
    first = abs(tone(time, value, fundamental, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(tone(time, value, order * fundamental, start, stop)) ** 2 for order in harmonics)
    return 10 * math.log10(power / first ** 2) if power > 0 else -math.inf


def worst_gain_deviation_db(gains, reference):
    """Largest |gain - reference| in dB over a sweep, gains and reference as magnitudes."""
    gains = _finite(gains, "gains")
    if np.any(gains <= 0) or not reference > 0:
        raise MeasureError("a gain is not positive")
    return float(np.max(np.abs(20 * np.log10(gains / reference))))


def largest_gap(points, start, stop):
    """Largest spacing of the sample points over [start, stop], counting both ends."""
    points = np.sort(_finite(points, "points"))
    if not stop > start:
        raise MeasureError("the range %.4g to %.4g is empty" % (start, stop))
    tolerance = 1e-9 * max(1.0, abs(stop))
    if points[0] > start + tolerance or points[-1] < stop - tolerance:
        raise MeasureError("the points from %.4g to %.4g do not reach %.4g to %.4g"
                           % (points[0], points[-1], start, stop))
    inside = points[(points > start) & (points < stop)]
    edges = np.concatenate(([start], inside, [stop]))
    return float(np.max(np.diff(edges)))


def settle_time(time, value, final, band):
    """Time after which `value` stays within `band` of `final`; the run's end if it never settles."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if band <= 0:
        raise MeasureError("band must be positive")
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return float(time[-1])
    return float(time[last + 1])


def overshoot_pct(time, value, step_time, settle_from):
    """Overshoot of a step response, in % of the step, from the level before `step_time`
    and the mean after `settle_from`; the sign follows the step's direction."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    before = value[time < step_time]
    after = value[time >= settle_from]
    if before.size == 0 or after.size == 0:
        raise MeasureError("no samples before the step or after settling")
    initial, final = before[-1], float(np.mean(after))
    step = final - initial
    if step == 0:
        raise MeasureError("the step response does not move")
    window = value[time >= step_time]
    peak = np.max(window) if step > 0 else np.min(window)
    return float(max(0.0, (peak - final) / step * 100))


def figures(text):
    """'name = number' lines of a log, as a dict; a repeated name keeps its last value."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def _transfer(inputs, outputs):
    inputs = _finite(inputs, "inputs")
    outputs = _finite(outputs, "outputs")
    if inputs.size != outputs.size or inputs.size < 5:
        raise MeasureError("a transfer curve needs at least 5 matching points")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the transfer curve's inputs do not rise")
    return inputs, outputs


def transfer_thd_db(inputs, outputs, peak, harmonics=range(2, 10), count=1024):
    """THD in dB of a static transfer curve driven by a sine of the given peak."""
    inputs, outputs = _transfer(inputs, outputs)
    if peak <= 0 or -peak < inputs[0] - 1e-12 or peak > inputs[-1] + 1e-12:
        raise MeasureError("the curve does not cover +-%.3g" % peak)
    angle = 2 * math.pi * np.arange(count) / count
    spectrum = np.fft.rfft(np.interp(peak * np.sin(angle), inputs, outputs)) / count
    first = abs(spectrum[1])
    if first == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(spectrum[order]) ** 2 for order in harmonics)
    return 10 * math.log10(power / first ** 2) if power > 0 else -math.inf


def chord_over_slope(inputs, outputs, half_step):
    """Chord (y(+d) - y(-d)) / 2d over the slope at zero, both from one transfer curve."""
    inputs, outputs = _transfer(inputs, outputs)
    if not 0 < half_step <= min(-inputs[0], inputs[-1]):
        raise MeasureError("the curve does not cover +-%.3g" % half_step)
    spacing = float(np.min(np.diff(inputs)))
    slope = (np.interp(spacing, inputs, outputs) - np.interp(-spacing, inputs, outputs)) / (2 * spacing)
    if slope == 0:
        raise MeasureError("the curve is flat at zero")
    chord = (np.interp(half_step, inputs, outputs) - np.interp(-half_step, inputs, outputs)) / (2 * half_step)
    return float(chord / slope)
