"""Figures of the cell-level runs, from what benches/cells.sp wrote."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PEAK = 0.2
SLOPE_STEP = 0.005


def slope(differential, current, step=SLOPE_STEP):
    """Small-signal transconductance at zero, from the points at +-step."""
    differential = measure._finite(differential, "differential input")
    current = measure._finite(current, "output current")
    if differential.size != current.size:
        raise measure.MeasureError("input and output differ in length")
    if differential[0] > -step or differential[-1] < step:
        raise measure.MeasureError("the sweep does not reach +-%g V" % step)
    upper = np.interp(step, differential, current)
    lower = np.interp(-step, differential, current)
    value = (upper - lower) / (2 * step)
    if value == 0:
        raise measure.MeasureError("the transfer is flat at zero")
    return value


def deviation_pct(differential, current, peak=PEAK):
    """Deviation from linear at +-peak: the chord over the small-signal slope, less one, in %."""
    differential = measure._finite(differential, "differential input")
    current = measure._finite(current, "output current")
    if differential[0] > -peak + 1e-9 or differential[-1] < peak - 1e-9:
        raise measure.MeasureError("the sweep does not reach +-%g V" % peak)
    chord = (np.interp(peak, differential, current) - np.interp(-peak, differential, current)) / (2 * peak)
    return 100 * (chord / slope(differential, current) - 1)


def read_transfers(path, count):
    """A wrdata file of `count` transfers over one sweep: the sweep and the currents."""
    columns = measure.read_columns(path, 2 * count)
    sweep = columns[0]
    for index in range(1, count):
        if not np.allclose(columns[2 * index], sweep):
            raise measure.MeasureError("%s: the transfers do not share one sweep" % path)
    return sweep, [columns[2 * index + 1] for index in range(count)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = open(os.path.join(folder, "run.log")).read()

    sweep, (cell_n, cell_p, bare_n, bare_p) = read_transfers(os.path.join(folder, "transfer_work.txt"), 4)
    rail_sweep, (rail_n, rail_p) = read_transfers(os.path.join(folder, "transfer_rail.txt"), 2)

    g_n = abs(slope(sweep, cell_n))
    g_p = abs(slope(sweep, cell_p))
    print("sqn_g_us = %.3f" % (g_n * 1e6))
    print("sqp_g_us = %.3f" % (g_p * 1e6))
    print("sqp_over_sqn = %.4f" % (g_p / g_n))

    deviations = {}
    for name, current in (("sqn", cell_n), ("sqp", cell_p), ("bare_n", bare_n), ("bare_p", bare_p)):
        deviations[name] = deviation_pct(sweep, current)
        print("%s_deviation_pct = %.3f" % (name, deviations[name]))
    print("cell_deviation_gap_pct = %.3f" % (deviations["sqp"] - deviations["sqn"]))
    print("bare_deviation_gap_pct = %.3f" % (deviations["bare_p"] - deviations["bare_n"]))

    print("sqn_rail_g_pct = %.2f" % (100 * (abs(slope(rail_sweep, rail_n)) / g_n - 1)))
    print("sqp_rail_g_pct = %.2f" % (100 * (abs(slope(rail_sweep, rail_p)) / g_p - 1)))

    (margins,) = measure.read_points(log, "railmargin")[-1:]
    if len(margins) != 4:
        raise measure.MeasureError("railmargin needs 4 values, got %d" % len(margins))
    for name, value in zip(("sqn_m1", "sqn_m3", "sqp_m1", "sqp_m3"), margins):
        print("%s_margin_mv = %.1f" % (name, value * 1e3))

    (clamps,) = measure.read_points(log, "clampgate")[-1:]
    if len(clamps) != 2:
        raise measure.MeasureError("clampgate needs 2 values, got %d" % len(clamps))
    # how far each off-state clamp gate sits from its resting rail with full bias
    print("sqn_clamp_gate_mv = %.3f" % (clamps[0] * 1e3))
    print("sqp_clamp_gate_mv = %.3f" % (clamps[1] * 1e3))

    (phases,) = measure.read_points(log, "cellphase")[-1:]
    if len(phases) != 2:
        raise measure.MeasureError("cellphase needs 2 values, got %d" % len(phases))
    # the lag behind an ideal transconductor of either sign, in degrees
    for name, value in zip(("sqn", "sqp"), phases):
        lag = (value + 90) % 180 - 90
        print("%s_phase_deg = %.3f" % (name, lag))

    (shift,) = measure.read_points(log, "shiftcurrent")[-1:]
    if len(shift) != 2:
        raise measure.MeasureError("shiftcurrent needs 2 values, got %d" % len(shift))
    print("sqn_shifter_ua = %.4f" % (shift[0] * 1e6))
    print("sqp_shifter_ua = %.4f" % (shift[1] * 1e6))

    (state,) = measure.read_points(log, "offstate")[-1:]
    if len(state) != 8:
        raise measure.MeasureError("offstate needs 8 values, got %d" % len(state))
    on_n, on_p, off_n, off_p, out_n, out_p, late_n, late_p = state
    print("sqn_on_supply_ua = %.3f" % (on_n * 1e6))
    print("sqp_on_supply_ua = %.3f" % (on_p * 1e6))
    print("sqn_off_supply_na = %.3f" % (off_n * 1e9))
    print("sqp_off_supply_na = %.3f" % (off_p * 1e9))
    print("sqn_off_output_na = %.3f" % (abs(out_n) * 1e9))
    print("sqp_off_output_na = %.3f" % (abs(out_p) * 1e9))
    print("sqn_off_supply_1ms_na = %.3f" % (late_n * 1e9))
    print("sqp_off_supply_1ms_na = %.3f" % (late_p * 1e9))


if __name__ == "__main__":
    main()
