"""Supply current: the largest of the three common modes that benches/idd.sp ran."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    points = measure.read_points(open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read(), "iddpoint")
    if len(points) != 3:
        raise measure.MeasureError("expected 3 common modes, found %d" % len(points))
    print("idd_ua = %.3f" % max(point[1] for point in points))


if __name__ == "__main__":
    main()
