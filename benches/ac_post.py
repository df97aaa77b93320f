"""Gain flatness over the input common mode, from the sweeps that benches/ac.sp wrote."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

GRID_V = 0.025
FINE_V = 0.005
FINE_SPAN_V = 0.15
STEP_V = 0.01
AGREE_DB = 0.05
RANGES = ("grid", "top", "mid")


def sweep_gains(folder, name):
    """(common modes, differential gain) of one range, from its sweeps at +5 mV and -5 mV differential."""
    plus = measure.read_columns(os.path.join(folder, "ac_%s_plus.txt" % name), 2)
    minus = measure.read_columns(os.path.join(folder, "ac_%s_minus.txt" % name), 2)
    if plus.shape != minus.shape or not np.allclose(plus[0], minus[0], atol=1e-9):
        raise measure.MeasureError("the %s sweeps do not share their common modes" % name)
    gains = (plus[1] - minus[1]) / STEP_V
    if np.any(gains <= 0):
        raise measure.MeasureError("a gain of the %s sweep is not positive" % name)
    return plus[0], gains


def deviation_db(gain, reference):
    return 20 * math.log10(gain / reference)


def flatness(folder, log):
    """(worst |gain - mid-rail gain| in dB, vref_in, largest DC/10 kHz disagreement in dB)."""
    supply = measure.read_points(log, "acmid")[-1][0]
    vref = measure.figures(log).get("vref_in_v")
    if vref is None:
        raise measure.MeasureError("the log has no vref_in_v")
    sweeps = {name: sweep_gains(folder, name) for name in RANGES}
    middle, reference = sweeps["mid"]
    if middle.size != 1 or abs(middle[0] - supply / 2) > 1e-6:
        raise measure.MeasureError("the reference point is not at mid-rail")
    reference = float(reference[0])

    commons = np.concatenate([sweeps[name][0] for name in ("grid", "top")])
    gains = np.concatenate([sweeps[name][1] for name in ("grid", "top")])
    if measure.largest_gap(commons, 0.0, supply) > GRID_V + 1e-6:
        raise measure.MeasureError("the sweep has a gap wider than 25 mV")
    low, high = max(0.0, vref - FINE_SPAN_V), min(supply, vref + FINE_SPAN_V)
    if measure.largest_gap(commons, low, high) > FINE_V + 1e-6:
        raise measure.MeasureError("the handover steps have a gap wider than 5 mV")
    worst = measure.worst_gain_deviation_db(gains, reference)

    # the same deviation at 10 kHz, where the bench measured it by AC
    middle_10k = measure.read_points(log, "ac10kmid")[-1][1]
    order = np.argsort(commons)
    disagreement = 0.0
    for common, gain in measure.read_points(log, "ac10k"):
        if not 0 <= common <= supply:
            raise measure.MeasureError("a 10 kHz point lies outside the supply")
        dc = np.interp(common, commons[order], gains[order])
        at_10k = deviation_db(gain, middle_10k)
        disagreement = max(disagreement, abs(at_10k - deviation_db(dc, reference)))
        worst = max(worst, abs(at_10k))
    if disagreement > AGREE_DB:
        raise measure.MeasureError("DC and 10 kHz deviations differ by %.3f dB" % disagreement)
    return worst, vref, disagreement


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    worst, _, disagreement = flatness(folder, log)
    print("gain_dev_10k_check_db = %.4f" % disagreement)
    print("gain_dev_db = %.4f" % worst)


if __name__ == "__main__":
    main()
