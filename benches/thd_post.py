"""THD of the two runs that benches/thd.sp wrote, over the last two periods."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FUNDAMENTAL = 20e3
WINDOW = (50e-6, 150e-6)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    for case in ("low", "high"):
        time, value = measure.read_columns(os.path.join(folder, "thd_%s.txt" % case), 2)
        print("thd_%s_db = %.2f" % (case, measure.thd_db(time, value, FUNDAMENTAL, *WINDOW)))


if __name__ == "__main__":
    main()
