#!/usr/bin/env python3
"""THD against amplitude and SNR from the model, fitted to the runs that benches/model.py left in a folder."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
import importlib.util  # noqa: E402
import measure  # noqa: E402

AMPLITUDES_VPP = np.round(np.arange(0.05, 0.8001, 0.05), 3)
SNR_AMPLITUDES_VPP = (0.1, 0.4, 0.8)


def load_bench():
    """benches/model.py by path, since `model` is the package's name."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def thd_or_none(*arguments, **keywords):
    try:
        return model.filter_thd_db(*arguments, **keywords)
    except ValueError:
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of benches/model.py at one corner")
    folder = Path(parser.parse_args().folder)
    bench = load_bench()
    try:
        fitted = bench.fit(folder)
        vdd = fitted["vdd"]
        curves = fitted["curves"]
        noise = model.band_noise(fitted["biquad"], *bench.NOISE_BAND_HZ)
    except (measure.MeasureError, ValueError, OSError) as problem:
        print("model sweeps: %s" % problem, file=sys.stderr)
        return 1

    print("# THD in dB against amplitude, from the model fitted to %s" % folder)
    print("# '-' is an amplitude that the fitted curves do not cover or that gm_fb can't balance")
    header = ["amplitude_mvpp"]
    columns = []
    for name, common in bench.common_modes(vdd):
        for drive in ("differential", "single_ended"):
            header.append("%s_%s" % (drive, name))
            columns.append((name, common, drive))
    print(" ".join("%16s" % word for word in header))
    missing = 0
    for amplitude in AMPLITUDES_VPP:
        row = ["%16.0f" % (amplitude * 1e3)]
        for name, common, drive in columns:
            if drive == "differential":
                value = thd_or_none(curves[name], curves["fb"], amplitude)
            else:
                value = thd_or_none(curves[name], curves["fb"], amplitude, common_mode=common,
                                    common_mode_gain=fitted["common_mode_gain"])
            missing += value is None
            row.append("%16s" % ("-" if value is None else "%.2f" % value))
        print(" ".join(row))

    print()
    print("input_noise_uvrms = %.4g" % (noise * 1e6))
    for amplitude in SNR_AMPLITUDES_VPP:
        print("snr_%.0fmvpp_db = %.4g" % (amplitude * 1e3, model.snr_db(amplitude, noise)))
    if missing:
        print("model sweeps: %d points have no THD" % missing, file=sys.stderr)
    return 0 if math.isfinite(noise) else 1


if __name__ == "__main__":
    sys.exit(main())
