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
    if min(common_modes) > 1e-6 or abs(max(common_modes) - supply) > 1e-6:
        raise measure.MeasureError("the sweep does not reach both rails")
    print("gain_dev_db = %.4f" % measure.worst_gain_deviation_db(common_modes, gains, supply / 2))


if __name__ == "__main__":
    main()
