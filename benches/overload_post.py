"""Recovery from input overload, from the run that benches/overload.sp wrote."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.020
RELEASES = {"low": 121e-6, "high": 361e-6}
AFTER = {"low": (150e-6, 250e-6), "high": (400e-6, 500e-6)}
HELD = {"low": (21e-6, 120e-6), "high": (261e-6, 360e-6)}


def main():
    columns = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "overload.txt"), 12)
    time, cm1, cm2, reference, output, source, idd = (columns[0], columns[1], columns[3], columns[5],
                                                       columns[7], columns[9], columns[11])
    for case, release in RELEASES.items():
        start, stop = AFTER[case]
        late = (time >= stop - 10e-6) & (time <= stop)
        settle = 0.0
        error = 0.0
        for common in (cm1, cm2):
            final = float(np.mean(common[late]))
            after = (time >= release) & (time <= stop)
            settle = max(settle, measure.settle_time(time[after], common[after], final, BAND) - release)
            error = max(error, abs(final - float(np.mean(reference[late]))))
        gain = abs(measure.tone(time, output, 20e3, start, stop)) / abs(measure.tone(time, source, 20e3, start, stop))
        held = (time >= HELD[case][0]) & (time <= HELD[case][1])
        print("overload_%s_idd_max_ua = %.2f" % (case, float(np.max(idd[held])) * 1e6))
        print("overload_%s_recovery_us = %.2f" % (case, settle * 1e6))
        print("overload_%s_cm_error_mv = %.2f" % (case, error * 1e3))
        print("overload_%s_gain_error_pct = %.3f" % (case, abs(gain - 1) * 100))


if __name__ == "__main__":
    main()
