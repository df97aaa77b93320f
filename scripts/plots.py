#!/usr/bin/env python3
"""Plot the gain and gm sweeps of a sign-off run into doc/ (needs matplotlib).

usage: scripts/plots.py build/signoff/diverserailfilter
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ac_post  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]


def sweep(run, bench, tag, corner):
    log = os.path.join(run, "spec", bench, corner, "run.log")
    if not os.path.exists(log):
        return None
    points = measure.read_points(open(log).read(), tag)
    # the deck runs the grid, then mid-rail, then VDD; the grid alone makes the curve
    grid = points[:-2]
    return np.array([point[0] for point in grid]), np.array([point[1] for point in grid]), points[-2][1]


def ac_sweep(run, bench, tag, corner):
    """The ac bench's points from its transient: mid-rail first, then the sweep."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.exists(os.path.join(folder, "ac_tran.txt")):
        return None
    commons, gains = ac_post.window_gains(folder, open(os.path.join(folder, "run.log")).read())
    return commons[1:], gains[1:], gains[0]


def plot(run, bench, tag, label, scale, name, points=sweep):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        found = points(run, bench, tag, corner)
        if found is not None:
            common, value, middle = found
            axes.plot(common, scale(value, middle), label=corner)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel(label)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join("doc", name))


def main(run):
    plot(run, "ac", "acpoint", "gain - mid-rail gain at 10 kHz (dB)",
         lambda value, middle: 20 * np.log10(value / middle), "gain_vs_common_mode.png", ac_sweep)
    plot(run, "gm", "gmpoint", "gm of gm_r2r (uS)", lambda value, middle: value, "gm_vs_common_mode.png")


if __name__ == "__main__":
    main(sys.argv[1])
