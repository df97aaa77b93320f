"""Figures of the P trim from what benches/trim.sp printed."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODES = 64
UNTRIMMED = 32


def read_ratios(text):
    """G_P and G_N at code 32, keyed by condition ('27' or 'corner') and cell ('p' or 'n')."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "trimratio":
            continue
        if len(words) != 4 or words[1] not in ("27", "corner") or words[2] not in ("p", "n"):
            raise measure.MeasureError("garbled trimratio line: %r" % line)
        key = (words[1], words[2])
        if key in values:
            raise measure.MeasureError("trimratio %s %s printed twice" % key)
        try:
            values[key] = float(words[3])
        except ValueError:
            raise measure.MeasureError("garbled trimratio line: %r" % line) from None
    for condition in ("27", "corner"):
        for cell in ("p", "n"):
            if (condition, cell) not in values:
                raise measure.MeasureError("no trimratio %s %s line" % (condition, cell))
            if not np.isfinite(values[(condition, cell)]) or values[(condition, cell)] <= 0:
                raise measure.MeasureError("trimratio %s %s is not a positive number" % (condition, cell))
    return values


def by_code(points, tag):
    """The one value per code of rows (code, value), checked for codes 0 to 63 in order."""
    if len(points) != CODES or any(len(point) != 2 for point in points):
        raise measure.MeasureError("expected %d %s rows of two numbers" % (CODES, tag))
    codes = np.array([point[0] for point in points])
    if not np.array_equal(codes, np.arange(CODES)):
        raise measure.MeasureError("%s codes are not 0 to 63 in order" % tag)
    return np.array([point[1] for point in points])


def trim_figures(points, currents):
    """Range and steps of G_P over the code, from (code, G_P) and (code, I_P) rows."""
    conductance = by_code(points, "trimpoint")
    current = by_code(currents, "trimcurrent")
    if not np.all(np.isfinite(conductance)) or np.any(conductance <= 0):
        raise measure.MeasureError("a G_P that is not a positive number")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise measure.MeasureError("a P output current that is not a positive number")
    middle = conductance[UNTRIMMED]
    steps = np.diff(conductance) / conductance[:-1]
    return {
        "gp_code32_us": middle,
        "ip_code32_ua": current[UNTRIMMED],
        "trim_low_pct": (conductance[0] / middle - 1) * 100,
        "trim_high_pct": (conductance[-1] / middle - 1) * 100,
        "trim_step_min_pct": float(steps.min()) * 100,
        "trim_step_max_pct": float(steps.max()) * 100,
        "trim_step_max_code": int(np.argmax(steps)),
    }


def main():
    log = open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")).read()
    figures = trim_figures(measure.read_points(log, "trimpoint"), measure.read_points(log, "trimcurrent"))
    ratios = read_ratios(log)
    figures["pn_ratio_27c"] = ratios[("27", "p")] / ratios[("27", "n")]
    figures["pn_ratio_corner"] = ratios[("corner", "p")] / ratios[("corner", "n")]
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    main()
