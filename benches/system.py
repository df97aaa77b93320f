#!/usr/bin/env python3
"""Whole filter with its controller: tone gain before and after a test-mode round trip."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tester_run  # noqa: E402
from tester import frame  # noqa: E402

TONE_HZ = 20e3
TONE_PEAK_V = 0.05
STEP_S = 50e-9
BEFORE_S = (10e-6, 110e-6)
RELEASE_S = 112e-6
FRAME_START_S = 113e-6
BIT_PERIOD_S = 200e-9
EXIT_S = 122e-6
RELEASE_AGAIN_S = 124e-6
AFTER_S = (150e-6, 250e-6)


def gain_db(time, output, source, window):
    return 20 * math.log10(measure.tone_gain(time, output, source, TONE_HZ, *window))


def deck(corner):
    entry = frame.key_frame(corner.vdd, BIT_PERIOD_S, RELEASE_S, FRAME_START_S, exit_time=EXIT_S)

    # rst_n rises once more after the exit, as a tester leaves the part in normal mode
    entry.rst_n.times += [RELEASE_AGAIN_S, RELEASE_AGAIN_S + frame.EDGE]
    entry.rst_n.values += [0.0, corner.vdd]

    body = "\n".join([
        tester_run.tester(entry),
        "* single-ended tone on inp, inn at mid-rail",
        "vip ip_src 0 sin({vdd/2} %g %g)" % (TONE_PEAK_V, TONE_HZ),
        "vin in_src 0 {vdd/2}",
    ])
    control = """
save outp outn ip_src in_src %(test_en)s
tran %(step)g %(stop).9g 0 %(step)g
let output = v(outp) - v(outn)
let source = v(ip_src) - v(in_src)
let test_en = v(%(test_en)s)
wrdata system.txt output source test_en
""" % {"test_en": tester_run.TEST_EN, "step": STEP_S, "stop": AFTER_S[1]}
    title = "system: 20 kHz single-ended tone in normal mode around a test-mode round trip"
    return tester_run.deck(title, corner, body, control), entry


def main():
    try:
        corner = tester_run.corner_from_environment()
        text, entry = deck(corner)
        tester_run.run(corner, "system", text)
        time, output, source, test_en = measure.read_columns(corner.folder / "system.txt", 4)
        tester_run.check_mode(time, test_en, corner.vdd,
                              high=[(entry.stop_time + 0.5e-6, EXIT_S)],
                              low=[(0, entry.stop_time), (EXIT_S + 0.5e-6, AFTER_S[1])])
        before = gain_db(time, output, source, BEFORE_S)
        after = gain_db(time, output, source, AFTER_S)
    except (tester_run.BenchError, measure.MeasureError, ValueError, OSError) as problem:
        print("system bench: %s" % problem, file=sys.stderr)
        return 1

    print("gain_before_db = %.4f" % before)
    print("gain_after_db = %.4f" % after)
    print("gain_error_db = %.4f" % max(abs(before), abs(after)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
