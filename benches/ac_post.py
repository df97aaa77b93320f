"""Gain flatness over the input common mode, from the transient that benches/ac.sp ran.

The deck holds the input common mode at each point for a settling time and one period of a
10 kHz differential tone, and prints 'acpoint COMMON START STOP' for each measuring window.
The gain at a point is the tone's amplitude at the output over its amplitude at the input, over
that window. The first point is mid-rail, the reference. The deck then measures the points that
deviate most again by an operating point and an AC analysis ('acstatic COMMON GAIN'), because the
transient lags the static gain where it changes fastest; those points count with their static
gain against the mid-rail AC gain.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TONE_HZ = 10e3
GRID_V = 0.025
FINE_V = 0.005
FINE_SPAN_V = 0.15
AGREE_DB = 0.05
STATIC_POINTS = 4


def point_gains(time, differential_in, differential_out, windows):
    """Gain at each (common mode, start, stop) window: output tone over input tone."""
    return np.array([measure.tone_gain(time, differential_out, differential_in, TONE_HZ, start, stop)
                     for _, start, stop in windows])


def read_transient(path):
    """(time, differential input, differential output) from the deck's wrdata file."""
    columns = measure.read_columns(path, 4)
    if not np.allclose(columns[0], columns[2], rtol=0, atol=1e-15):
        raise measure.MeasureError("the two columns of %s do not share their times" % path)
    return columns[0], columns[1], columns[3]


def window_gains(folder, log):
    """(common modes, gains) of every measuring window in the deck's order, mid-rail first."""
    windows = measure.read_points(log, "acpoint")
    if any(len(window) != 3 for window in windows):
        raise measure.MeasureError("an acpoint line does not hold a common mode, a start and a stop")
    time, differential_in, differential_out = read_transient(os.path.join(folder, "ac_tran.txt"))
    return np.array([window[0] for window in windows]), point_gains(time, differential_in, differential_out, windows)


def with_static_gains(log, commons, gains):
    """The gains with those of the acstatic lines in place, scaled from the mid-rail AC gain to
    the transient's, so that each static point keeps its gain against mid-rail."""
    found = measure.read_points(log, "acstatic")
    if len(found) != STATIC_POINTS or any(len(point) != 2 for point in found):
        raise measure.MeasureError("expected %d acstatic lines of a common mode and a gain, found %d"
                                   % (STATIC_POINTS, len(found)))
    ac_gain = measure.read_points(log, "ac10kmid")[-1][1]
    gains = np.array(gains, dtype=float)
    for common, gain in found:
        matches = np.flatnonzero(np.abs(commons - common) < 1e-9)
        if matches.size == 0 or matches[-1] == 0:
            raise measure.MeasureError("acstatic at %.6g V is not a point of the sweep" % common)
        if not gain > 0:
            raise measure.MeasureError("acstatic at %.6g V gives a gain of %r" % (common, gain))
        gains[matches[-1]] = gain * gains[0] / ac_gain
    return gains


def flatness(folder, log):
    """(worst |gain - mid-rail gain| in dB, vref_in, |transient - AC| at mid-rail in dB,
    worst of the transient alone in dB)."""
    supply = measure.read_points(log, "acmid")[-1][0]
    vref = measure.figures(log).get("vref_in_v")
    if vref is None:
        raise measure.MeasureError("the log has no vref_in_v")
    commons, gains = window_gains(folder, log)

    if abs(commons[0] - supply / 2) > 1e-6:
        raise measure.MeasureError("the first point is not at mid-rail")
    reference = gains[0]
    static = with_static_gains(log, commons, gains)
    commons = commons[1:]
    if np.any(commons < -1e-9) or np.any(commons > supply + 1e-9):
        raise measure.MeasureError("a point lies outside 0 V to VDD")
    if measure.largest_gap(commons, 0.0, supply) > GRID_V + 1e-6:
        raise measure.MeasureError("the points leave a gap wider than 25 mV")
    low, high = max(0.0, vref - FINE_SPAN_V), min(supply, vref + FINE_SPAN_V)
    if measure.largest_gap(commons, low, high) > FINE_V + 1e-6:
        raise measure.MeasureError("the handover points leave a gap wider than 5 mV")
    transient = measure.worst_gain_deviation_db(gains[1:], reference)

    # the transient's mid-rail gain against the AC analysis at the same point and frequency
    ac_gain = measure.read_points(log, "ac10kmid")[-1][1]
    disagreement = abs(20 * np.log10(reference / ac_gain))
    if disagreement > AGREE_DB:
        raise measure.MeasureError("transient and AC gains at mid-rail differ by %.3f dB" % disagreement)

    return measure.worst_gain_deviation_db(static[1:], reference), vref, disagreement, transient


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    worst, _, disagreement, transient = flatness(folder, log)
    print("gain_dev_10k_check_db = %.4f" % disagreement)
    print("gain_dev_transient_db = %.4f" % transient)
    print("gain_dev_db = %.4f" % worst)


if __name__ == "__main__":
    main()
