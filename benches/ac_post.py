"""Gain flatness over the input common mode, from the points that benches/ac.sp printed."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    log = open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read()
    supply = measure.read_points(log, "acmid")[-1][0]
    points = measure.read_points(log, "acpoint")
    common_modes = [point[0] for point in points]
    gains = [point[1] for point in points]

    # the deck runs the grid, then mid-rail, then VDD
    middle = points[-2]
    if abs(middle[0] - supply / 2) > 1e-6 or common_modes[0] != 0 or abs(common_modes[-1] - supply) > 1e-6:
        raise measure.MeasureError("the sweep misses mid-rail or a rail")
    if max(abs(b - a) for a, b in zip(common_modes[:-2], common_modes[1:-2] + [supply])) > 0.025 + 1e-6:
        raise measure.MeasureError("the sweep has a gap wider than 25 mV")
    print("gain_dev_db = %.4f" % measure.worst_gain_deviation_db(gains, middle[1]))


if __name__ == "__main__":
    main()
