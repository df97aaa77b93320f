"""Recovery from input overload, from the run that benches/overload.sp wrote."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.020
BEFORE = (20e-6, 120e-6)
RELEASES = {"low": 221e-6, "high": 461e-6}
AFTER = {"low": (250e-6, 350e-6), "high": (500e-6, 600e-6)}
HELD = {"low": (121e-6, 220e-6), "high": (361e-6, 460e-6)}
TONE_HZ = 20e3


def figures(columns):
    """(name, value) of the overload run: gain before, then per case current, recovery, error."""
    time, cm1, cm2, reference, output, source, idd = (columns[0], columns[1], columns[3], columns[5],
                                                       columns[7], columns[9], columns[11])
    before = measure.tone_gain(time, output, source, TONE_HZ, *BEFORE)
    found = [("overload_gain_before", before)]
    for case, release in RELEASES.items():
        start, stop = AFTER[case]
        late = (time >= stop - 10e-6) & (time <= stop)
        settle = 0.0
        error = 0.0
        for common in (cm1, cm2):
            final = float(np.mean(common[late]))
            window = (time >= release) & (time <= stop)
            settle = max(settle, measure.settle_time(time[window], common[window], final, BAND) - release)
            error = max(error, abs(final - float(np.mean(reference[late]))))
        recovered = measure.tone_gain(time, output, source, TONE_HZ, start, stop)
        held = (time >= HELD[case][0]) & (time <= HELD[case][1])
        found += [("overload_%s_idd_max_ua" % case, float(np.max(idd[held])) * 1e6),
                  ("overload_%s_recovery_us" % case, settle * 1e6),
                  ("overload_%s_cm_error_mv" % case, error * 1e3),
                  ("overload_%s_gain_error_pct" % case, abs(recovered / before - 1) * 100)]
    return found


def main():
    columns = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "overload.txt"), 12)
    for name, value in figures(columns):
        print("%s = %.5g" % (name, value))


if __name__ == "__main__":
    main()
