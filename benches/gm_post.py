"""gm flatness of the input transconductor from the sweep that benches/gm.sp printed."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    log = open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read()
    supply = measure.read_points(log, "gmmid")[-1][0]
    points = measure.read_points(log, "gmpoint")
    gm = np.array([point[1] for point in points])

    # the deck runs the grid, then mid-rail, then VDD
    if abs(points[-2][0] - supply / 2) > 1e-6 or np.any(gm <= 0):
        raise measure.MeasureError("no mid-rail point, or a gm that is not positive")
    reference = gm[-2]
    print("gm_mid_us = %.4f" % reference)
    print("gm_dev_pct = %.3f" % float(np.max(np.abs(gm - reference)) / reference * 100))


if __name__ == "__main__":
    main()
