"""Figures of the design review's cell-level runs, from what benches/review.sp wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# a cell counts as carrying the signal on its own side of the handover reference (0.75 V)
N_FROM = 0.80
P_UP_TO = 0.70


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = open(os.path.join(folder, "run.log")).read()
    supply = measure.read_points(log, "reviewsupply")[-1][0]

    points = measure.read_points(log, "shifterpoint")
    n_margin = min(min(point[1], point[2]) for point in points if point[0] >= N_FROM - 1e-9)
    p_margin = min(min(point[3], point[4]) for point in points if point[0] <= P_UP_TO + 1e-9)
    print("shifter_margin_n_mv = %.1f" % (n_margin * 1e3))
    print("shifter_margin_p_mv = %.1f" % (p_margin * 1e3))

    commons = {"low": 0.3, "mid": supply / 2, "high": supply - 0.3}
    for case, common in commons.items():
        swept, current = measure.read_columns(os.path.join(folder, "transfer_%s.txt" % case), 2)
        differential = 2 * (swept - common)
        print("cell_thd_%s_db = %.2f" % (case, measure.transfer_thd_db(differential, current, 0.2)))
        if case == "mid":
            print("chord50_over_gm = %.4f" % measure.chord_over_slope(differential, current, 0.05))
            print("chord20_over_gm = %.4f" % measure.chord_over_slope(differential, current, 0.02))


if __name__ == "__main__":
    main()
