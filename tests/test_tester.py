"""Tester arithmetic and frame waveforms: known answers and garbled inputs."""
import math

import numpy as np
import pytest

from tester import fit, frame

G = 13e-6
STEPS = [-0.05, -0.025, 0.0, 0.025, 0.05]


def pad_currents(dv, g=G, offset=40e-9, square=2e-6, cube=-1.5e-3):
    """I_tstp - I_tstn of a cell whose outp carries +G dv and outn -G dv, with an offset and bends."""
    dv = np.asarray(dv)
    outp = g * dv + offset + square * dv**2 + cube * dv**3
    outn = -g * dv
    return list(outp - outn)


# gm_from_steps
def test_gm_of_a_bent_cell():
    assert fit.gm_from_steps(STEPS, pad_currents(STEPS)) == pytest.approx(G, rel=1e-3)


def test_gm_is_not_the_chord():
    currents = pad_currents(STEPS)
    chord = (currents[-1] - currents[0]) / (2 * (STEPS[-1] - STEPS[0]))
    assert abs(chord / G - 1) > 0.05
    assert fit.gm_from_steps(STEPS, currents) == pytest.approx(G, rel=1e-3)


def test_gm_keeps_the_sign():
    negated = [-current for current in pad_currents(STEPS)]
    assert fit.gm_from_steps(STEPS, negated) == pytest.approx(-G, rel=1e-3)


def test_gm_of_a_linear_cell_is_half_the_slope():
    currents = [2 * G * step for step in STEPS]
    assert fit.gm_from_steps(STEPS, currents) == pytest.approx(G, rel=1e-9)


def test_gm_least_squares_over_noisy_steps():
    steps = np.linspace(-0.05, 0.05, 21)
    ripple = 5e-10 * np.cos(np.arange(steps.size) * 2.1)
    currents = np.array(pad_currents(steps)) + ripple
    assert fit.gm_from_steps(steps, currents) == pytest.approx(G, rel=1e-3)


def test_gm_order_of_steps_does_not_matter():
    order = [3, 0, 4, 1, 2]
    steps = [STEPS[i] for i in order]
    currents = [pad_currents(STEPS)[i] for i in order]
    assert fit.gm_from_steps(steps, currents) == pytest.approx(G, rel=1e-3)


@pytest.mark.parametrize("dv, i_diff", [
    ([], []),
    (STEPS, pad_currents(STEPS)[:4]),
    (STEPS[:3], pad_currents(STEPS[:3])),
    ([-0.05, -0.05, 0.0, 0.05, 0.05], pad_currents([-0.05, -0.05, 0.0, 0.05, 0.05])),
    ([-0.05, -0.025, math.nan, 0.025, 0.05], pad_currents(STEPS)),
    (STEPS, pad_currents(STEPS)[:4] + [math.nan]),
    (STEPS, pad_currents(STEPS)[:4] + [math.inf]),
    (STEPS, ["a", 1, 2, 3, 4]),
    (None, pad_currents(STEPS)),
    ([STEPS, STEPS], [pad_currents(STEPS), pad_currents(STEPS)]),
], ids=["empty", "unequal", "three_points", "three_distinct", "nan_step", "nan_current",
        "infinite_current", "text", "none", "nested"])
def test_gm_refuses_garbled_input(dv, i_diff):
    with pytest.raises(ValueError):
        fit.gm_from_steps(dv, i_diff)


# predict_fc and fc_error_pct
def test_predicted_cutoff_of_the_butterworth_capacitors():
    assert fit.predict_fc(13e-6, 5.85e-12, 11.7e-12) == pytest.approx(250.09e3, rel=1e-4)


def test_predicted_cutoff_follows_g_and_capacitance():
    base = fit.predict_fc(13e-6, 6e-12, 12e-12)
    assert fit.predict_fc(26e-6, 6e-12, 12e-12) == pytest.approx(2 * base)
    assert fit.predict_fc(13e-6, 24e-12, 12e-12) == pytest.approx(base / 2)


@pytest.mark.parametrize("g, c1, c2", [
    (13e-6, 0.0, 11.7e-12),
    (13e-6, 5.85e-12, -11.7e-12),
    (13e-6, math.nan, 11.7e-12),
    (13e-6, 5.85e-12, math.inf),
    (0.0, 5.85e-12, 11.7e-12),
    (-13e-6, 5.85e-12, 11.7e-12),
    (math.nan, 5.85e-12, 11.7e-12),
    ("13u", 5.85e-12, 11.7e-12),
    (None, 5.85e-12, 11.7e-12),
])
def test_predicted_cutoff_refuses_garbled_input(g, c1, c2):
    with pytest.raises(ValueError):
        fit.predict_fc(g, c1, c2)


def test_cutoff_error_is_absolute_and_relative_to_simulation():
    assert fit.fc_error_pct(255e3, 250e3) == pytest.approx(2.0)
    assert fit.fc_error_pct(245e3, 250e3) == pytest.approx(2.0)
    assert fit.fc_error_pct(250e3, 200e3) == pytest.approx(25.0)


@pytest.mark.parametrize("predicted, simulated", [
    (250e3, 0.0), (250e3, -250e3), (math.nan, 250e3), (250e3, math.nan), (-1.0, 250e3), (None, 250e3),
])
def test_cutoff_error_refuses_garbled_input(predicted, simulated):
    with pytest.raises(ValueError):
        fit.fc_error_pct(predicted, simulated)


# frames
VDD = 1.8
PERIOD = 400e-9


def crossings(waveform, rising=True):
    """Times at which a waveform crosses VDD/2, from its PWL points."""
    times = []
    points = list(zip(waveform.times, waveform.values))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        below, above = (v0, v1) if rising else (v1, v0)
        if below < VDD / 2 <= above:
            times.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return times


def level(waveform, time):
    return float(np.interp(time, waveform.times, waveform.values))


def sampled_bits(entry):
    return [int(level(entry.sdi, time) > VDD / 2) for time in crossings(entry.sclk)]


def test_key_frame_carries_the_key_msb_first():
    entry = frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6)
    assert sampled_bits(entry) == [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0]


def test_key_frame_stop_in_the_last_high_phase():
    entry = frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6)
    clock_rises = crossings(entry.sclk)
    clock_falls = crossings(entry.sclk, rising=False)
    data_rises = crossings(entry.sdi)
    assert len(clock_rises) == 16
    stops = [time for time in data_rises if level(entry.sclk, time) > VDD / 2]
    assert stops == [pytest.approx(entry.stop_time + frame.EDGE / 2)]
    assert clock_rises[-1] < stops[0] < clock_falls[-1]


def test_sdi_changes_only_while_sclk_is_low_except_the_stop():
    entry = frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6)
    for time, _ in zip(entry.sdi.times, entry.sdi.values):
        if abs(time - entry.stop_time) > 2 * frame.EDGE:
            assert level(entry.sclk, time) == 0.0


def test_key_frame_edges_and_levels():
    entry = frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6, exit_time=10e-6)
    for waveform in (entry.sclk, entry.sdi, entry.rst_n):
        assert all(later > earlier for earlier, later in zip(waveform.times, waveform.times[1:]))
        assert set(waveform.values) <= {0.0, VDD}
        assert waveform.values[0] == 0.0
        for index in range(1, len(waveform.times)):
            if waveform.values[index] != waveform.values[index - 1]:
                assert waveform.times[index] - waveform.times[index - 1] == pytest.approx(frame.EDGE)
    assert crossings(entry.rst_n) == [pytest.approx(1e-6 + frame.EDGE / 2)]
    assert crossings(entry.rst_n, rising=False) == [pytest.approx(10e-6 + frame.EDGE / 2)]


def test_key_frame_follows_vdd():
    entry = frame.key_frame(1.71, PERIOD, release=1e-6, start=2e-6)
    assert max(entry.sclk.values) == 1.71
    assert max(entry.rst_n.values) == 1.71


def test_wrong_frame_ending_in_one_still_stops():
    bits = frame.key_bits()
    bits[-1] = 1
    entry = frame.wrong_frame(bits, VDD, PERIOD, release=1e-6, start=2e-6)
    assert sampled_bits(entry) == bits
    stops = [time for time in crossings(entry.sdi) if level(entry.sclk, time) > VDD / 2]
    assert len(stops) == 1


def test_wrong_frame_without_stop():
    entry = frame.wrong_frame([0] * 33, VDD, PERIOD, release=1e-6, start=2e-6, stop=False)
    assert len(crossings(entry.sclk)) == 33
    assert crossings(entry.sdi) == []
    assert entry.stop_time is None


def test_pwl_text():
    entry = frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6)
    text = entry.rst_n.pwl()
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers == [0.0, 0.0, 1e-6, 0.0, 1e-6 + frame.EDGE, VDD]


@pytest.mark.parametrize("call", [
    lambda: frame.wrong_frame(frame.key_bits(), VDD, PERIOD, release=1e-6, start=2e-6),
    lambda: frame.wrong_frame([0, 2, 1], VDD, PERIOD, release=1e-6, start=2e-6),
    lambda: frame.wrong_frame([], VDD, PERIOD, release=1e-6, start=2e-6),
    lambda: frame.key_frame(VDD, 30e-9, release=1e-6, start=2e-6),
    lambda: frame.key_frame(0.0, PERIOD, release=1e-6, start=2e-6),
    lambda: frame.key_frame(math.nan, PERIOD, release=1e-6, start=2e-6),
    lambda: frame.key_frame(VDD, PERIOD, release=3e-6, start=2e-6),
    lambda: frame.key_frame(VDD, PERIOD, release=1e-6, start=2e-6, exit_time=5e-6),
], ids=["key_as_wrong", "bit_two", "empty_with_stop", "period_too_short", "zero_vdd", "nan_vdd",
        "release_after_start", "exit_inside_frame"])
def test_frame_refuses_garbled_input(call):
    with pytest.raises(ValueError):
        call()
