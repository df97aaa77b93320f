"""Passband gain and stopband attenuation from the two-tone run of benches/func.sp."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WINDOW = (50e-6, 100e-6)


def gain_db(time, output, source, frequency):
    return 20 * math.log10(measure.tone_gain(time, output, source, frequency, *WINDOW))


def main():
    time, output, _, source = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "func.txt"), 4)
    print("gain_error_db = %.4f" % abs(gain_db(time, output, source, 20e3)))
    print("stop_atten_db = %.2f" % -gain_db(time, output, source, 1e6))


if __name__ == "__main__":
    main()
