import math
import os

import numpy as np
import pytest

import ac_post
import measure

CASES = __import__("os").path.join(__import__("os").path.dirname(__file__), "cases")


def sine(amplitude=0.2, frequency=20e3, third=0.0, second=0.0, stop=150e-6, points=30001, phase=0.3):
    time = np.linspace(0, stop, points)
    angle = 2 * math.pi * frequency * time + phase
    value = amplitude * (np.sin(angle) + third * np.sin(3 * angle) + second * np.cos(2 * angle))
    return time, value


def test_tone_amplitude():
    time, value = sine(amplitude=0.2)
    assert abs(measure.tone(time, value, 20e3, 50e-6, 150e-6)) == pytest.approx(0.2, rel=1e-3)


def test_tone_takes_one_period_despite_rounding():
    time, value = sine(amplitude=0.2)
    assert abs(measure.tone(time, value, 20e3, 100e-6, 150e-6)) == pytest.approx(0.2, rel=1e-3)


def test_tone_rejects_partial_periods():
    time, value = sine()
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 20e3, 50e-6, 140e-6)


def test_tone_rejects_window_outside_run():
    time, value = sine(stop=100e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 20e3, 50e-6, 150e-6)


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.1, -20.0), (0.005, -46.02)])
def test_thd_known_answers(third, expected):
    time, value = sine(third=third)
    assert measure.thd_db(time, value, 20e3, 50e-6, 150e-6) == pytest.approx(expected, abs=0.05)


def test_thd_adds_harmonics_in_power():
    time, value = sine(third=0.01, second=0.01)
    assert measure.thd_db(time, value, 20e3, 50e-6, 150e-6) == pytest.approx(-36.99, abs=0.05)


def test_thd_rejects_nan():
    time, value = sine()
    value[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 20e3, 50e-6, 150e-6)


def test_gain_deviation_picks_the_worst_in_either_order():
    assert measure.worst_gain_deviation_db([1.1, 1.0, 0.9], 1.0) == pytest.approx(0.9151, abs=1e-3)
    assert measure.worst_gain_deviation_db([0.9, 1.0, 1.1], 1.0) == pytest.approx(0.9151, abs=1e-3)


def test_gain_deviation_is_relative_to_the_reference():
    assert measure.worst_gain_deviation_db([2.0, 1.0], 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.worst_gain_deviation_db([2.0, 1.0], 2.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.worst_gain_deviation_db([1.0, 1.0], 1.0) == 0.0


def test_gain_deviation_needs_positive_gains():
    with pytest.raises(measure.MeasureError):
        measure.worst_gain_deviation_db([-1.0, 1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_gain_deviation_db([1.0, 1.0], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_gain_deviation_db([], 1.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.0 - np.exp(-time / 10e-6)
    # within 20 mV of 1 V once exp(-t/tau) < 0.02, that is t = tau ln 50
    assert measure.settle_time(time, value, 1.0, 0.02) == pytest.approx(10e-6 * math.log(50), rel=1e-3)


def test_settle_time_reports_the_end_when_it_never_settles():
    time = np.linspace(0, 1e-3, 1001)
    assert measure.settle_time(time, time * 1000, 0.0, 0.02) == pytest.approx(1e-3)


def test_overshoot_of_a_second_order_step():
    damping = 0.5
    omega = 2 * math.pi * 1e6
    time = np.linspace(0, 20e-6, 200001)
    after = np.clip(time - 1e-6, 0, None)
    natural = omega * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * after) * (np.cos(natural * after) +
                                                         damping / math.sqrt(1 - damping ** 2) * np.sin(natural * after))
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measure.overshoot_pct(time, 2e-6 + 3e-6 * response, 1e-6, 15e-6) == pytest.approx(expected, rel=1e-2)
    assert measure.overshoot_pct(time, 5e-6 - 3e-6 * response, 1e-6, 15e-6) == pytest.approx(expected, rel=1e-2)


def test_overshoot_of_a_flat_response_fails():
    time = np.linspace(0, 1e-5, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.ones_like(time), 1e-6, 5e-6)


def test_read_columns_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1\n 1e-6 2\n")
    time, value = measure.read_columns(good, 2)
    assert list(value) == [1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 2)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(__import__("os").path.join(CASES, "garbled_wrdata.txt"), 2)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "empty.txt", 2)


def test_read_points():
    assert measure.read_points("x\nacpoint 0.1 2\nacpoint 0.2 3\n", "acpoint") == [(0.1, 2.0), (0.2, 3.0)]
    with pytest.raises(measure.MeasureError):
        measure.read_points("nothing here", "acpoint")
    with pytest.raises(measure.MeasureError):
        measure.read_points("acpoint 0.1 nan-ish", "acpoint")


def test_figures():
    assert measure.figures("pm1_deg = 61.5\nnoise\nfc_khz = 2.5e+02\n") == {"pm1_deg": 61.5, "fc_khz": 250.0}


def test_transfer_thd_of_a_cubic():
    # y = x - x^3/3 at a 0.2 peak: third harmonic (0.2^3/12) / (0.2 - 0.2^3/4)
    inputs = np.linspace(-0.25, 0.25, 2001)
    expected = 20 * math.log10((0.2 ** 3 / 12) / (0.2 - 0.2 ** 3 / 4))
    assert measure.transfer_thd_db(inputs, inputs - inputs ** 3 / 3, 0.2) == pytest.approx(expected, abs=0.05)
    assert measure.transfer_thd_db(inputs, -(inputs - inputs ** 3 / 3), 0.2) == pytest.approx(expected, abs=0.05)


def test_transfer_thd_needs_the_range():
    inputs = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(measure.MeasureError):
        measure.transfer_thd_db(inputs, inputs, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.transfer_thd_db(inputs[::-1], inputs, 0.05)


def test_chord_over_slope():
    inputs = np.linspace(-0.1, 0.1, 2001)
    # y = x + x^3: chord at d is 1 + d^2, slope at zero is 1
    assert measure.chord_over_slope(inputs, inputs + inputs ** 3, 0.05) == pytest.approx(1.0025, abs=1e-4)
    assert measure.chord_over_slope(inputs, -2 * (inputs + inputs ** 3), 0.05) == pytest.approx(1.0025, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.chord_over_slope(inputs, inputs, 0.2)


def test_largest_gap_counts_the_ends():
    points = [0.0, 0.025, 0.05, 0.09, 0.1]
    assert measure.largest_gap(points, 0.0, 0.1) == pytest.approx(0.04)
    assert measure.largest_gap(points[::-1], 0.0, 0.1) == pytest.approx(0.04)
    assert measure.largest_gap(points, 0.02, 0.06) == pytest.approx(0.025)


def test_largest_gap_fails_short_or_garbled_sweeps():
    with pytest.raises(measure.MeasureError):
        measure.largest_gap([0.01, 0.05, 0.1], 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.largest_gap([0.0, 0.05], 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.largest_gap([0.0, float("nan"), 0.1], 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.largest_gap([], 0.0, 0.1)


# the ac bench's transient: a run written here in the deck's own format
AC_PERIOD = 100e-6
AC_SETTLE = 30e-6


def ac_schedule(supply=1.8, vref=0.74, grid=0.025, fine=0.005, span=0.15):
    """Common modes in the deck's order: mid-rail, then the grid and the handover steps upwards."""
    low, high = max(0.0, vref - span), min(supply, vref + span)
    points = [k * grid for k in range(int(low / grid + 1e-9) + 1) if k * grid < low - 1e-9]
    points += [low + k * fine for k in range(int(round((high - low) / fine)) + 1)]
    points += [k * grid for k in range(int(high / grid) + 1, int(supply / grid + 1e-9) + 1)]
    if points[-1] < supply - 1e-9:
        points.append(supply)
    return [supply / 2] + points


def write_ac_run(folder, commons, gain_at, supply=1.8, vref=0.74, ac_gain=None, garble=False, static=None):
    """run.log and ac_tran.txt of a run whose differential gain is gain_at(common mode).

    The deck's static points are the four that deviate most, at their transient gain unless
    `static` gives them (a list of (common mode, gain) lines, written as they are).
    """
    lines = ["acmid %g" % supply, "vref_in_v = %g" % vref]
    starts = AC_SETTLE + np.arange(len(commons)) * (AC_SETTLE + AC_PERIOD)
    for common, start in zip(commons, starts):
        lines.append("acpoint %.6f %.9g %.9g" % (common, start, start + AC_PERIOD))
    time = np.arange(0.0, starts[-1] + AC_PERIOD + 0.5e-6, 1e-6)
    # each point's gain takes over halfway through its settling time
    which = np.searchsorted(starts - AC_SETTLE / 2, time, side="right") - 1
    gain = np.array([gain_at(common) for common in commons])[np.maximum(which, 0)]
    level = np.array(commons)[np.maximum(which, 0)]
    into = 0.01 * np.sin(2 * math.pi * 1e4 * time)
    # an output offset that moves with the common mode, which the tone's amplitude ignores
    out = gain * into + 0.02 * level
    reference = gain_at(commons[0]) if ac_gain is None else ac_gain
    lines.append("ac10kmid %g %.9g" % (supply / 2, reference))
    if static is None:
        middle = gain_at(commons[0])
        ranked = sorted(commons[1:], key=lambda common: -abs(math.log(gain_at(common) / middle)))
        static = [(common, gain_at(common)) for common in ranked[:ac_post.STATIC_POINTS]]
    lines += ["acstatic " + " ".join("%.9g" % value for value in line) for line in static]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    rows = ["%.9e %.9e %.9e %.9e" % row for row in zip(time, into, time, out)]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    (folder / "ac_tran.txt").write_text("\n".join(rows) + "\n")
    return str(folder), (folder / "run.log").read_text()


def notch(depth, where, bump=1.0, bump_at=1.5):
    def gain(common):
        if abs(common - where) < 1e-6:
            return depth
        if abs(common - bump_at) < 1e-6:
            return bump
        return 1.0
    return gain


def test_ac_flatness_finds_a_notch_on_a_handover_step(tmp_path):
    worst, vref, disagreement, _ = ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), notch(0.95, 0.735)))
    assert vref == pytest.approx(0.74)
    assert worst == pytest.approx(-20 * math.log10(0.95), rel=1e-3)
    assert disagreement < 1e-3


@pytest.mark.parametrize("low, high", [(0.95, 1.07), (1.07, 0.95)])
def test_ac_flatness_takes_the_larger_deviation_in_either_place(tmp_path, low, high):
    worst, _, _, _ = ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), notch(low, 0.735, high, 1.5)))
    assert worst == pytest.approx(20 * math.log10(1.07), rel=1e-3)


def test_ac_flatness_is_relative_to_mid_rail(tmp_path):
    def gain(common):
        return 2.0 if abs(common - 0.9) < 1e-6 else 1.0
    worst, _, _, _ = ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), gain, ac_gain=2.0))
    assert worst == pytest.approx(20 * math.log10(2.0), rel=1e-3)


def test_ac_flatness_takes_the_static_gain_where_the_transient_lags(tmp_path):
    # the transient still shows a notch of 0.90 at 0.735 V that the operating point does not
    gain = notch(0.90, 0.735, 1.07, 1.5)
    static = [(0.735, 0.99), (1.5, 1.07), (0.0, 1.0), (0.025, 1.0)]
    worst, _, _, transient = ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), gain, static=static))
    assert transient == pytest.approx(-20 * math.log10(0.90), rel=1e-3)
    assert worst == pytest.approx(20 * math.log10(1.07), rel=1e-3)


def test_ac_flatness_takes_a_static_notch_deeper_than_the_transient(tmp_path):
    gain = notch(0.95, 0.735)
    static = [(0.735, 0.85), (0.0, 1.0), (0.025, 1.0), (0.05, 1.0)]
    worst, _, _, transient = ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), gain, static=static))
    assert transient == pytest.approx(-20 * math.log10(0.95), rel=1e-3)
    assert worst == pytest.approx(-20 * math.log10(0.85), rel=1e-3)


@pytest.mark.parametrize("static", [
    [],
    [(0.735, 0.99), (0.0, 1.0), (0.025, 1.0)],
    [(0.736, 0.99), (0.0, 1.0), (0.025, 1.0), (0.05, 1.0)],
    [(0.735, 0.0), (0.0, 1.0), (0.025, 1.0), (0.05, 1.0)],
    [(0.735, 0.99, 3.0), (0.0, 1.0), (0.025, 1.0), (0.05, 1.0)],
])
def test_ac_flatness_fails_missing_or_garbled_static_points(tmp_path, static):
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), notch(0.95, 0.735), static=static))


def test_ac_flatness_fails_a_coarse_grid(tmp_path):
    commons = [c for c in ac_schedule() if not (1.29 < c < 1.31)]
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, commons, notch(1.0, 0.0)))


def test_ac_flatness_fails_a_hole_in_the_handover_steps(tmp_path):
    commons = [c for c in ac_schedule() if abs(c - 0.75) > 1e-6]
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, commons, notch(1.0, 0.0)))


def test_ac_flatness_fails_without_the_top_end(tmp_path):
    commons = ac_schedule()[:-1]
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, commons, notch(1.0, 0.0)))


def test_ac_flatness_fails_when_transient_and_ac_disagree(tmp_path):
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), notch(1.0, 0.0), ac_gain=1.02))


def test_ac_flatness_fails_a_garbled_transient(tmp_path):
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, ac_schedule(), notch(1.0, 0.0), garble=True))


def test_ac_flatness_fails_a_missing_transient(tmp_path):
    folder, log = write_ac_run(tmp_path, ac_schedule(), notch(1.0, 0.0))
    os.remove(os.path.join(folder, "ac_tran.txt"))
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(folder, log)


def test_ac_flatness_fails_without_mid_rail_first(tmp_path):
    with pytest.raises(measure.MeasureError):
        ac_post.flatness(*write_ac_run(tmp_path, ac_schedule()[1:], notch(1.0, 0.0)))


def test_tone_gain_is_output_over_source():
    time, source = sine(amplitude=0.1)
    _, output = sine(amplitude=0.25, phase=1.0)
    assert measure.tone_gain(time, output, source, 20e3, 50e-6, 150e-6) == pytest.approx(2.5, rel=1e-3)
    assert measure.tone_gain(time, source, output, 20e3, 50e-6, 150e-6) == pytest.approx(0.4, rel=1e-3)


def test_tone_gain_fails_without_a_source_tone():
    time, output = sine()
    with pytest.raises(measure.MeasureError):
        measure.tone_gain(time, output, np.zeros_like(time), 20e3, 50e-6, 150e-6)
