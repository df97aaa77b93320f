#!/usr/bin/env python3
"""THD against amplitude, SNR and dynamic range from the model, fitted to the runs that benches/model.py left in its folders."""
import argparse
import csv
import math
import sys
import tomllib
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
DRIVES = ("differential", "single_ended")
# The quasi-static model does not follow a single-ended tone that moves the input common mode
# through the handover at the signal rate, so its mid-rail single-ended dynamic range is not given.
WITHDRAWN = ("mid", "single_ended")
WITHDRAWN_NOTE = ("The mid single-ended entry is withdrawn: with single-ended drive at mid-rail, where the tone "
                  "moves the common mode through the handover, the model's THD and dynamic range do not hold; on "
                  "transistors a 400 mVpp single-ended tone at mid-rail fails -40 dB.")
LIMITS = ROOT / "signoff" / "diverserailfilter.limits.toml"
THD_ROW = "thd_low_cm"


def load_bench():
    """benches/model.py by path, since `model` is the package's name."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def thd_limit_db(path=LIMITS, row=THD_ROW):
    """The THD bound of the specification's row, which the dynamic range is taken against."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == row:
            if not isinstance(spec.get("max"), (int, float)):
                raise ValueError("row %s in %s has no max" % (row, path))
            return float(spec["max"])
    raise ValueError("no row %s in %s" % (row, path))


def thd_or_none(*arguments, **keywords):
    try:
        return model.filter_thd_db(*arguments, **keywords)
    except ValueError:
        return None


def largest_clean_amplitude(amplitudes, thds, limit_db):
    """The largest amplitude up to which every THD is at or under limit_db.

    A missing THD (None) counts as a miss. Returns (amplitude or None, whether the sweep ended
    before the THD missed, so that the amplitude is only a lower bound).
    """
    amplitudes = [float(value) for value in amplitudes]
    if len(amplitudes) != len(thds) or not amplitudes:
        raise ValueError("each amplitude needs one THD")
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise ValueError("the amplitudes do not rise")
    clean = None
    for amplitude, thd in zip(amplitudes, thds):
        if thd is None or math.isnan(thd) or thd > limit_db:
            return clean, False
        clean = amplitude
    return clean, True


def sweep(fitted, common_modes):
    """THD of every drive and common mode at every amplitude: {(drive, name): [thd or None]}.

    Single-ended drive moves gm_in along its G over common mode after the trim search, as in a
    trimmed part. The curves themselves are taken at code 32.
    """
    curves = fitted["curves"]
    table = {}
    for name, common in common_modes:
        for drive in DRIVES:
            values = []
            for amplitude in AMPLITUDES_VPP:
                if drive == "differential":
                    values.append(thd_or_none(curves[name], curves["fb"], amplitude))
                else:
                    values.append(thd_or_none(curves[name], curves["fb"], amplitude, common_mode=common,
                                              common_mode_gain=fitted["trimmed_gain"]))
            table[(drive, name)] = values
    return table


def corner_name(folder):
    return Path(folder).name


def record(folder, bench, limit_db):
    """The records of one corner's run folder, or raise if the model can't be fitted there."""
    fitted = bench.fit(folder)
    common_modes = bench.common_modes(fitted["vdd"])
    noise = model.band_noise(fitted["biquad"], *bench.NOISE_BAND_HZ)
    if not (math.isfinite(noise) and noise > 0):
        raise ValueError("the model's noise is %r" % noise)
    thds = sweep(fitted, common_modes)
    ranges = {}
    for key, values in thds.items():
        amplitude, open_ended = largest_clean_amplitude(AMPLITUDES_VPP, values, limit_db)
        snr = None if amplitude is None else model.snr_db(amplitude, noise)
        ranges[key] = (amplitude, open_ended, snr)
    trim = {"code": fitted["trim_code"]}
    for key, table in (("before", fitted["common_mode_gain"]), ("after", fitted["trimmed_gain"])):
        trim[key] = worst_gain_error(table, fitted["vdd"] / 2)
    return {"corner": corner_name(folder), "vdd": fitted["vdd"], "common_modes": common_modes, "noise": noise,
            "snr": [(amplitude, model.snr_db(amplitude, noise)) for amplitude in SNR_AMPLITUDES_VPP],
            "thd": thds, "range": ranges, "trim": trim}


def worst_gain_error(table, reference):
    """(common mode, signed dB) of the largest |20 log10(G_in(vcm) / G_in(reference))| over a sweep."""
    errors = 20 * np.log10(np.real(table.y) / np.real(table.at(reference)))
    index = int(np.argmax(np.abs(errors)))
    if abs(errors[index]) != model.gain_deviation_db(table, reference):
        raise ValueError("the worst gain error does not agree with the model's")
    return float(table.x[index]), float(errors[index])


def print_record(found, limit_db, out=sys.stdout):
    print("# %s: THD in dB against amplitude, from the model" % found["corner"], file=out)
    print("# '-' is an amplitude that the fitted curves do not cover or that gm_fb can't balance", file=out)
    keys = [(drive, name) for name, _ in found["common_modes"] for drive in DRIVES]
    print(" ".join("%16s" % word for word in ["amplitude_mvpp"] + ["%s_%s" % key for key in keys]), file=out)
    for index, amplitude in enumerate(AMPLITUDES_VPP):
        row = ["%16.0f" % (amplitude * 1e3)]
        for key in keys:
            value = found["thd"][key][index]
            row.append("%16s" % ("-" if value is None else "%.2f" % value))
        print(" ".join(row), file=out)
    print(file=out)
    print("trim_code = %d" % found["trim"]["code"], file=out)
    for key in ("before", "after"):
        print("gain_error_%s_trim_db = %.4g" % (key, found["trim"][key][1]), file=out)
        print("gain_error_%s_trim_at_v = %.4g" % (key, found["trim"][key][0]), file=out)
    print("input_noise_uvrms = %.4g" % (found["noise"] * 1e6), file=out)
    for amplitude, snr in found["snr"]:
        print("snr_%.0fmvpp_db = %.4g" % (amplitude * 1e3, snr), file=out)
    for key in keys:
        amplitude, open_ended, snr = found["range"][key]
        if amplitude is None:
            print("# %s_%s: THD above %g dB from the smallest amplitude, no dynamic range" % (key + (limit_db,)),
                  file=out)
            continue
        print("dynamic_range_%s_%s_db = %.4g" % (key + (snr,)), file=out)
        print("clean_amplitude_%s_%s_mvpp = %.0f" % (key + (amplitude * 1e3,)), file=out)
        if open_ended:
            print("# %s_%s: THD stays under %g dB to the end of the sweep, a lower bound" % (key + (limit_db,)),
                  file=out)
    print(file=out)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append("   * - " + cells[0])
        lines.extend("     - " + cell for cell in cells[1:])
    return lines + [""]


def write_rst(path, records, failures, run, limit_db):
    lines = [".. Generated by benches/model_sweeps.py from the model bench's run folders; do not edit.", "",
             "Records of ``%s``, from the model fitted to runs of the extracted core (sqn, sqp and cmbias as "
             "extracted, outcopy, cmfb and tgate as schematics) at each corner." % run, ""]
    for found in records:
        names = [name for name, _ in found["common_modes"]]
        levels = ", ".join("%s %.3g V" % (name, common) for name, common in found["common_modes"])
        lines += ["%s" % found["corner"], "~" * len(found["corner"]), "",
                  "THD in dB against the peak-to-peak input amplitude (common modes: %s). A dash is an "
                  "amplitude that the fitted curves do not cover or that gm_fb can't balance." % levels, ""]
        header = ["mVpp"] + ["%s %s" % (name, "diff." if drive == "differential" else "s.e.")
                             for name in names for drive in DRIVES]
        rows = []
        for index, amplitude in enumerate(AMPLITUDES_VPP):
            cells = ["%.0f" % (amplitude * 1e3)]
            for name in names:
                for drive in DRIVES:
                    value = found["thd"][(drive, name)][index]
                    cells.append("-" if value is None else "%.1f" % value)
            rows.append(cells)
        lines += rst_table(header, rows)
        snr = ", ".join("%.1f dB at %.0f mVpp" % (value, amplitude * 1e3) for amplitude, value in found["snr"])
        lines += ["Input-referred noise %.0f uVrms (100 Hz to 1 MHz), SNR %s." % (found["noise"] * 1e6, snr), ""]
        rows = []
        for name in names:
            for drive in DRIVES:
                amplitude, open_ended, value = found["range"][(drive, name)]
                if (name, drive) == WITHDRAWN:
                    rows.append([name, drive.replace("_", "-"), "withdrawn", "withdrawn"])
                elif amplitude is None:
                    rows.append([name, drive.replace("_", "-"), "none", "none"])
                else:
                    rows.append([name, drive.replace("_", "-"),
                                 "%.0f%s" % (amplitude * 1e3, " or more" if open_ended else ""),
                                 "%.1f%s" % (value, " or more" if open_ended else "")])
        lines += ["Dynamic range: the largest amplitude up to which THD stays at or under %g dB, over the "
                  "noise." % limit_db, ""]
        lines += rst_table(["common mode", "drive", "amplitude (mVpp)", "dynamic range (dB)"], rows)
        lines += [WITHDRAWN_NOTE, ""]
    for corner, reason in failures:
        lines += ["The model could not be fitted at %s: %s" % (corner, reason), ""]
    Path(path).write_text("\n".join(lines))


def write_trim_rst(path, records, failures, run):
    lines = [".. Generated by benches/model_sweeps.py from the model bench's run folders; do not edit.", "",
             "Gain error over the input common mode from the model (``%s``, fitted to runs of the extracted "
             "core): the largest change of G_in, and so of the passband gain, against mid-rail over 0 V to "
             "VDD in 25 mV steps, before the P trim (code 32) and after the model's own trim search." % run, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - code found", "     - before the trim (dB, at V)",
             "     - after the trim (dB, at V)"]
    for found in records:
        trim = found["trim"]
        lines += ["   * - %s" % found["corner"], "     - %d" % trim["code"]]
        lines += ["     - %.2f at %.3g" % (trim[key][1], trim[key][0]) for key in ("before", "after")]
    lines.append("")
    for corner, reason in failures:
        lines += ["The model could not be fitted at %s: %s" % (corner, reason), ""]
    Path(path).write_text("\n".join(lines))


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "drive", "common_mode", "common_mode_v", "amplitude_vpp", "thd_db"])
        for found in records:
            for name, common in found["common_modes"]:
                for drive in DRIVES:
                    for amplitude, value in zip(AMPLITUDES_VPP, found["thd"][(drive, name)]):
                        writer.writerow([found["corner"], drive, name, "%.6g" % common, "%.6g" % amplitude,
                                         "" if value is None else "%.6g" % value])


def read_csv(path):
    """{corner: {(drive, common mode, volts): (amplitudes in V, THD in dB or NaN)}} from write_csv's file."""
    records = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError("%s holds no records" % path)
    for row in rows:
        try:
            key = (row["drive"], row["common_mode"], float(row["common_mode_v"]))
            amplitude = float(row["amplitude_vpp"])
            value = float(row["thd_db"]) if row["thd_db"] != "" else math.nan
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError("garbled row in %s: %r" % (path, row)) from None
        if row["drive"] not in DRIVES or not (math.isfinite(amplitude) and amplitude > 0):
            raise measure.MeasureError("garbled row in %s: %r" % (path, row))
        amplitudes, values = records.setdefault(row["corner"], {}).setdefault(key, ([], []))
        amplitudes.append(amplitude)
        values.append(value)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders of benches/model.py, one a corner")
    parser.add_argument("--rst", help="write the records as a doc include")
    parser.add_argument("--trim-rst", help="write the gain error before and after the trim as a doc include")
    parser.add_argument("--csv", help="write THD against amplitude as CSV, for scripts/plots.py")
    parser.add_argument("--run", default="make model-sweeps", help="the command named in the doc include")
    arguments = parser.parse_args(argv)
    bench = load_bench()
    limit_db = thd_limit_db()

    records, failures = [], []
    for folder in arguments.folders:
        try:
            found = record(folder, bench, limit_db)
        except (measure.MeasureError, ValueError, OSError) as problem:
            print("model sweeps: %s: %s" % (corner_name(folder), problem), file=sys.stderr)
            failures.append((corner_name(folder), str(problem).splitlines()[0]))
            continue
        records.append(found)
        print_record(found, limit_db)
        missing = sum(value is None for values in found["thd"].values() for value in values)
        if missing:
            print("model sweeps: %s: %d points have no THD" % (found["corner"], missing), file=sys.stderr)

    if arguments.rst:
        write_rst(arguments.rst, records, failures, arguments.run, limit_db)
    if arguments.trim_rst:
        write_trim_rst(arguments.trim_rst, records, failures, arguments.run)
    if arguments.csv:
        write_csv(arguments.csv, records)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
