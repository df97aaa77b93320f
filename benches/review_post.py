"""Figures of the design review's cell-level runs, from what benches/review.sp wrote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# a cell's level shifter is judged wherever its generator output is above 1 % of its full value
CARRYING = 0.01


def shifter_margins(points):
    """Smallest level-shifter margin of each cell over the points where it carries current."""
    if any(len(point) != 7 for point in points):
        raise measure.MeasureError("a shifterpoint line does not hold seven numbers")
    full_n = max(point[5] for point in points)
    full_p = max(point[6] for point in points)
    if full_n <= 0 or full_p <= 0:
        raise measure.MeasureError("a generator output never rises above zero")
    n_margin = min(min(point[1], point[2]) for point in points if point[5] > CARRYING * full_n)
    p_margin = min(min(point[3], point[4]) for point in points if point[6] > CARRYING * full_p)
    return n_margin, p_margin


def n_share_at_half(points, supply):
    """The N output at VDD/2 as a percentage of the N output at VDD."""
    outputs = {}
    for point in points:
        if len(point) != 2:
            raise measure.MeasureError("an nshare line does not hold two numbers")
        outputs[round(point[0] / supply, 6)] = point[1]
    if set(outputs) != {0.5, 1.0} or len(points) != 2:
        raise measure.MeasureError("nshare needs exactly one line at VDD/2 and one at VDD")
    if outputs[1.0] <= 0:
        raise measure.MeasureError("the full N output is not positive")
    return outputs[0.5] / outputs[1.0] * 100


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = open(os.path.join(folder, "run.log")).read()
    supply = measure.read_points(log, "reviewsupply")[-1][0]

    points = measure.read_points(log, "shifterpoint")
    n_margin, p_margin = shifter_margins(points)
    print("shifter_margin_n_mv = %.1f" % (n_margin * 1e3))
    print("shifter_margin_p_mv = %.1f" % (p_margin * 1e3))
    n_margin, p_margin = shifter_margins(measure.read_points(log, "shifterzero"))
    print("shifter_margin_n_code0_mv = %.1f" % (n_margin * 1e3))
    print("shifter_margin_p_code0_mv = %.1f" % (p_margin * 1e3))

    print("n_share_at_half_pct = %.2f" % n_share_at_half(measure.read_points(log, "nshare"), supply))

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
