"""Largest overshoot over the common modes that benches/loops.sp stepped."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    points = measure.read_points(open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read(), "looppoint")
    if len(points) != 6:
        raise measure.MeasureError("expected 6 common modes, found %d" % len(points))
    for common, _, step in points:
        if step <= 0:
            raise measure.MeasureError("no positive output step at %.3f V (%.4g uA)" % (common, step))
    print("overshoot_pct = %.2f" % max(max(point[1], 0.0) for point in points))


if __name__ == "__main__":
    main()
