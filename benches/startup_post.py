"""Start-up time, final common modes and gain after start-up, from benches/startup.sp."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.020
FINAL = (230e-6, 250e-6)
TONE = (150e-6, 250e-6)


def main():
    columns = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt"), 10)
    time, cm1, cm2, reference, output, source = columns[0], columns[1], columns[3], columns[5], columns[7], columns[9]
    late = (time >= FINAL[0]) & (time <= FINAL[1])
    if not late.any():
        raise measure.MeasureError("the run ends before its final window")

    settle = []
    error = []
    for common in (cm1, cm2):
        final = float(np.mean(common[late]))
        settle.append(measure.settle_time(time, common, final, BAND))
        error.append(abs(final - float(np.mean(reference[late]))))

    gain = measure.tone_gain(time, output, source, 20e3, *TONE)
    print("settle_us = %.2f" % (max(settle) * 1e6))
    print("cm_error_mv = %.2f" % (max(error) * 1e3))
    print("gain_error_db = %.3f" % abs(20 * math.log10(gain)))


if __name__ == "__main__":
    main()
