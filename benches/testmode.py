#!/usr/bin/env python3
"""Production test of the filter in ngspice: G from test-mode pad currents, and the cutoff it predicts."""
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tester_run  # noqa: E402
from tester import fit, frame  # noqa: E402

STEPS_V = (0.0, 0.025, -0.025, 0.05, -0.05)
RAIL_MARGIN_V = 0.3
HOLD_S = 8e-6
COMMON_SETTLE_S = 6e-6
RAMP_S = 100e-9
BIT_PERIOD_S = 200e-9
RELEASE_S = 1e-6
FRAME_START_S = 1.5e-6
TAIL_S = 1e-6
SETTLED_PCT = 0.5
HALF_POWER_DB = -10 * math.log10(2)

# Differential node capacitance besides the MIMs, from each node's admittance at 250 kHz
# (tt, schematic, the other node AC-grounded) less its MIMs and half its 1 pF loads.
# Node 1 comes out slightly negative because the damping copy's excess phase reads as one.
PARASITIC_C1_F = -0.03e-12
PARASITIC_C2_F = 0.28e-12
LOAD_F = 1e-12

Step = namedtuple("Step", "name common dv begin end")


def common_modes(vdd):
    """Input common modes of the test, mid-rail first because the prediction uses it."""
    return (("mid", vdd / 2), ("low", RAIL_MARGIN_V), ("high", vdd - RAIL_MARGIN_V))


def schedule(vdd, start):
    """Every DC step, as Step(common mode name, common mode, dV, begin, end).

    The first step at each common mode is longer, because the bias generator takes
    several microseconds to follow a common-mode change when its devices mismatch.
    """
    steps = []
    begin = start
    for name, common in common_modes(vdd):
        for index, dv in enumerate(STEPS_V):
            length = HOLD_S + (COMMON_SETTLE_S if index == 0 else 0)
            steps.append(Step(name, common, dv, begin, begin + length))
            begin += length
    return steps


def input_pwl(steps, sign):
    """inp (sign +1) or inn (sign -1) over the steps, from the first step's level at 0 s."""
    levels = [step.common + sign * step.dv / 2 for step in steps]
    points = [(0.0, levels[0])]
    for level, step in zip(levels[1:], steps[1:]):
        points += [(step.begin, points[-1][1]), (step.begin + RAMP_S, level)]
    return "pwl(%s)" % " ".join("%.12g %.6g" % point for point in points)


def integrating_caps(text):
    """The MIM instance lines across node 1 (n1p n1n) and node 2 (outp outn) of the filter core."""
    found = {1: [], 2: []}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "diverserailfilter_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 3 and words[0].lower().startswith("x") and "cap_mim" in words[3]:
            nodes = set(words[1:3])
            if nodes == {"n1p", "n1n"}:
                found[1].append(words)
            elif nodes == {"outp", "outn"}:
                found[2].append(words)
    for node, lines in found.items():
        if not lines:
            raise measure.MeasureError("no MIM across node %d in the filter core" % node)
    return found


def mim_lines(found):
    """The integrating MIMs alone on nodes mim1p/mim1n and mim2p/mim2n, driven with 1 V differential AC."""
    rename = {"n1p": "mim1p", "n1n": "mim1n", "outp": "mim2p", "outn": "mim2n"}
    lines = []
    for node, instances in found.items():
        lines += ["vmim%dp mim%dp 0 dc 0 ac 0.5" % (node, node),
                  "vmim%dn mim%dn 0 dc 0 ac 0.5 180" % (node, node)]
        for words in instances:
            lines.append(" ".join([words[0], rename[words[1]], rename[words[2]]] + words[3:]))
    return "\n".join(lines)


def cutoff(frequency, gain):
    """First frequency where the gain falls to half power (-3.01 dB) under its value at the
    lowest frequency, interpolated in dB over log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 2 or frequency.size != gain.size or not np.all(np.isfinite(gain)):
        raise measure.MeasureError("the AC sweep is short or garbled")
    if np.any(np.diff(frequency) <= 0) or np.any(gain <= 0):
        raise measure.MeasureError("the AC sweep is not rising in frequency or holds a gain <= 0")
    relative = 20 * np.log10(gain / gain[0])
    below = np.flatnonzero(relative <= HALF_POWER_DB)
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the response does not fall 3 dB inside the sweep")
    high = below[0]
    low = high - 1
    share = (HALF_POWER_DB - relative[low]) / (relative[high] - relative[low])
    return float(10 ** (math.log10(frequency[low]) + share * math.log10(frequency[high] / frequency[low])))


def half_power_ratio(c1, c2):
    """Half-power frequency over f0 of G^2 / (C1 C2 s^2 + G C2 s + G^2), whose Q is sqrt(C1/C2); 1 at C1 = C2/2."""
    if not (c1 > 0 and c2 > 0):
        raise ValueError("capacitances must be positive")
    bend = 2 - c2 / c1
    return math.sqrt((bend + math.sqrt(bend ** 2 + 4)) / 2)


def mim_capacitance(frequency, current, at):
    """Capacitance from the current into a MIM driven with 1 V differential, at the sweep point nearest `at`."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / at))))
    capacitance = current[index] / (2 * math.pi * frequency[index])
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise measure.MeasureError("MIM current %r at %.4g Hz gives no capacitance" % (current[index], frequency[index]))
    return float(capacitance)


def step_currents(time, current, steps):
    """Mean pad current over the last quarter of each step, and over the quarter before it."""
    late, early = [], []
    for step in steps:
        late.append(np.mean(measure.uniform(time, current, step.end - HOLD_S / 4, step.end, 256)[1]))
        early.append(np.mean(measure.uniform(time, current, step.end - HOLD_S / 2, step.end - HOLD_S / 4, 256)[1]))
    return np.array(late), np.array(early)


def gm_by_common_mode(steps, currents):
    return {name: fit.gm_from_steps([step.dv for step in steps if step.name == name],
                                    [current for step, current in zip(steps, currents) if step.name == name])
            for name in dict.fromkeys(step.name for step in steps)}


def deck(corner, found):
    vdd = corner.vdd
    first_step = FRAME_START_S + (frame.KEY_BITS + 2) * BIT_PERIOD_S
    steps = schedule(vdd, first_step)
    exit_time = steps[-1].end + RAMP_S
    stop = exit_time + TAIL_S
    entry = frame.key_frame(vdd, BIT_PERIOD_S, RELEASE_S, FRAME_START_S, exit_time=exit_time)
    body = "\n".join([
        tester_run.tester(entry),
        "* inputs: AC drive for the cutoff in normal mode, DC steps for the test",
        "vip ip_src 0 dc {vdd/2} ac 0.5 %s" % input_pwl(steps, 1),
        "vin in_src 0 dc {vdd/2} ac 0.5 180 %s" % input_pwl(steps, -1),
        "",
        "* the integrating MIMs alone",
        mim_lines(found),
        "",
        "* gear, because the pad currents ring for tens of ns after the bridge's 1 ns edges otherwise",
        ".option method=gear",
    ])
    # Icarus runs once per ngspice process, so the AC and the transient are two runs of one
    # circuit, which also keeps the same mismatch draw in both.
    ac = """
save outp outn i(vmim1p) i(vmim1n) i(vmim2p) i(vmim2n)
ac dec 100 1k 3meg
let gain = mag(v(outp) - v(outn))
let mim1 = mag(i(vmim1p) - i(vmim1n)) / 2
let mim2 = mag(i(vmim2p) - i(vmim2n)) / 2
wrdata testmode_ac.txt gain mim1 mim2
"""
    tran = """
save %(test_en)s i(vforcep) i(vforcen)
tran 10n %(stop).9g 0 100n
wrdata testmode_tran.txt v(%(test_en)s) i(vforcep) i(vforcen)
""" % {"test_en": tester_run.TEST_EN, "stop": stop}
    title = "testmode: key frame and DC steps in test mode, cutoff in normal mode"
    return [(name, tester_run.deck(title, corner, body, control)) for name, control in
            (("testmode_ac", ac), ("testmode_tran", tran))], entry, steps


def main():
    try:
        corner = tester_run.corner_from_environment()
        found = integrating_caps((tester_run.ROOT / "spice" / "diverserailfilter.sp").read_text())
        decks, entry, steps = deck(corner, found)
        for name, text in decks:
            tester_run.run(corner, name, text)

        frequency, gain, mim1, mim2 = measure.read_columns(corner.folder / "testmode_ac.txt", 4)
        time, test_en, current_p, current_n = measure.read_columns(corner.folder / "testmode_tran.txt", 4)
        exit_time = steps[-1].end + RAMP_S
        tester_run.check_mode(time, test_en, corner.vdd,
                              high=[(steps[0].begin, exit_time)],
                              low=[(0, entry.stop_time), (exit_time + TAIL_S / 2, time[-1])])

        # Settled means G no longer moves between the last two quarters of the steps.
        late, early = step_currents(time, current_p - current_n, steps)
        gm = gm_by_common_mode(steps, late)
        before = gm_by_common_mode(steps, early)
        settle = max(abs(gm[name] / before[name] - 1) * 100 for name in gm)
        if not settle < SETTLED_PCT:
            raise measure.MeasureError("G still moves %.3g %% over the steps' last quarter" % settle)

        fc_sim = cutoff(frequency, gain)
        c1 = mim_capacitance(frequency, mim1, fc_sim) + PARASITIC_C1_F
        c2 = mim_capacitance(frequency, mim2, fc_sim) + PARASITIC_C2_F + LOAD_F / 2
        fc_pred = fit.predict_fc(gm["mid"], c1, c2) * half_power_ratio(c1, c2)
        error = fit.fc_error_pct(fc_pred, fc_sim)
    except (tester_run.BenchError, measure.MeasureError, ValueError, OSError) as problem:
        print("testmode bench: %s" % problem, file=sys.stderr)
        return 1

    figures = [("gm_test_%s_us" % name, value * 1e6) for name, value in gm.items()]
    figures += [("gm_settle_pct", settle), ("c1_pf", c1 * 1e12), ("c2_pf", c2 * 1e12),
                ("fc_pred_khz", fc_pred / 1e3), ("fc_sim_khz", fc_sim / 1e3), ("fc_error_pct", error)]
    return tester_run.report("testmode", figures)


if __name__ == "__main__":
    sys.exit(main())
