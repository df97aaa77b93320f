#!/usr/bin/env python3
"""Plot the gain and gm sweeps of a sign-off run, or the model's THD records, into doc/ (needs matplotlib).

usage: scripts/plots.py build/signoff/diverserailfilter
       scripts/plots.py --model-thd build/model_sweeps/thd.csv
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ac_post  # noqa: E402
import measure  # noqa: E402
import model_sweeps  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
COMMON_MODES = {"low": "0.3 V", "mid": "VDD/2", "high": "VDD - 0.3 V"}


def sweep(run, bench, tag, corner):
    log = os.path.join(run, "spec", bench, corner, "run.log")
    if not os.path.exists(log):
        return None
    points = measure.read_points(open(log).read(), tag)
    # the deck runs the grid, then mid-rail, then VDD; the grid alone makes the curve
    grid = sorted(points[:-2])
    return np.array([point[0] for point in grid]), np.array([point[1] for point in grid]), points[-2][1]


def ac_sweep(run, bench, tag, corner):
    """The ac bench's points from its transient, with its static points in place."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.exists(os.path.join(folder, "ac_tran.txt")):
        return None
    log = open(os.path.join(folder, "run.log")).read()
    commons, gains = ac_post.window_gains(folder, log)
    gains = ac_post.with_static_gains(log, commons, gains)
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


def plot_model_thd(path, name="model_thd_vs_amplitude.png", limit_db=-40):
    records = model_sweeps.read_csv(path)
    corners = [corner for corner in CORNERS if corner in records] + sorted(set(records) - set(CORNERS))
    figure, panels = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2), dpi=90, sharey=True,
                                  squeeze=False)
    for axes, corner in zip(panels[0], corners):
        for (drive, common, volts), (amplitudes, values) in sorted(records[corner].items()):
            style = "-" if drive == "differential" else "--"
            axes.plot(1e3 * np.array(amplitudes), values, style,
                      label="%s, %s" % (COMMON_MODES.get(common, common), "diff." if drive == "differential" else "s.e."))
        axes.axhline(limit_db, color="grey", linewidth=0.8)
        axes.set_title("model, %s" % corner, fontsize=9)
        axes.set_xlabel("input amplitude (mVpp)")
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("THD (dB)")
    panels[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join("doc", name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots for doc/")
    parser.add_argument("run", nargs="?", help="a sign-off run folder, for the gain and gm sweeps")
    parser.add_argument("--model-thd", help="the model's THD records (CSV of benches/model_sweeps.py)")
    arguments = parser.parse_args(argv)
    if not arguments.run and not arguments.model_thd:
        parser.error("name a run folder or --model-thd")
    if arguments.run:
        plot(arguments.run, "ac", "acpoint", "gain - mid-rail gain at 10 kHz (dB)",
             lambda value, middle: 20 * np.log10(value / middle), "gain_vs_common_mode.png", ac_sweep)
        plot(arguments.run, "gm", "gmpoint", "gm of gm_r2r (uS)", lambda value, middle: value,
             "gm_vs_common_mode.png")
    if arguments.model_thd:
        plot_model_thd(arguments.model_thd)


if __name__ == "__main__":
    main()
