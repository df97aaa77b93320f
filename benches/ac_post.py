"""Gain flatness over the input common mode, from the points that benches/ac.sp printed."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

GRID_V = 0.025
FINE_V = 0.005
FINE_SPAN_V = 0.15


def flatness(log):
    """(worst |gain - mid-rail gain| in dB, vref_in) from the ac bench's log; a short sweep fails."""
    supply = measure.read_points(log, "acmid")[-1][0]
    vref = measure.figures(log).get("vref_in_v")
    if vref is None:
        raise measure.MeasureError("the log has no vref_in_v")
    grid = measure.read_points(log, "acpoint")
    fine = measure.read_points(log, "acfine")
    middle = measure.read_points(log, "acmidpoint")[-1]
    if abs(middle[0] - supply / 2) > 1e-6:
        raise measure.MeasureError("the reference point is not at mid-rail")

    if measure.largest_gap([point[0] for point in grid + fine], 0.0, supply) > GRID_V + 1e-6:
        raise measure.MeasureError("the sweep has a gap wider than 25 mV")
    low, high = max(0.0, vref - FINE_SPAN_V), min(supply, vref + FINE_SPAN_V)
    if measure.largest_gap([point[0] for point in fine], low, high) > FINE_V + 1e-6:
        raise measure.MeasureError("the handover steps have a gap wider than 5 mV")

    gains = [point[1] for point in grid + fine]
    return measure.worst_gain_deviation_db(gains, middle[1]), vref


def main():
    log = open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read()
    deviation, _ = flatness(log)
    print("gain_dev_db = %.4f" % deviation)


if __name__ == "__main__":
    main()
