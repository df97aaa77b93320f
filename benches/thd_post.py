"""THD at the two common modes of the run that benches/thd.sp wrote, one period each after 50 us."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FUNDAMENTAL = 20e3
WINDOWS = {"low": (50e-6, 100e-6), "high": (150e-6, 200e-6)}


def main():
    time, value = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "thd.txt"), 2)
    for case, window in WINDOWS.items():
        print("thd_%s_db = %.2f" % (case, measure.thd_db(time, value, FUNDAMENTAL, *window)))


if __name__ == "__main__":
    main()
