"""Summaries of crossing runs from what signoff sim printed."""
import crossings

MET = """loops ff_hot_low: overshoot_pct=7.02
row loop_stability, met on the schematic: 7.02 % (at most 20) at ff_hot_low
Not a sign-off."""

MISSED = """func fs_cold_low: gain_error_db=0.2, stop_atten_db=12.1
row function_gain, met on the schematic: 0.2 dB (at most 1) at fs_cold_low
row function_stopband, missed on the schematic: 12.1 dB (at least 15) at fs_cold_low"""

CRASHED = """cmfb ss_hot_low: ngspice: Error: singular matrix
row cmfb1_phase_margin, not measured: 1 of 1 runs gave no value: at ss_hot_low, ngspice: Error"""


def test_a_met_row():
    figure, state = crossings.summarise("loops", MET)
    assert state == "met" and "7.02 %" in figure


def test_one_missed_row_makes_the_run_missed_in_either_order():
    assert crossings.summarise("func", MISSED)[1] == "missed"
    flipped = "\n".join(reversed(MISSED.splitlines()))
    assert crossings.summarise("func", flipped)[1] == "missed"


def test_a_crash_did_not_run():
    assert crossings.summarise("cmfb", CRASHED)[1] == "did not run"
    assert crossings.summarise("cmfb", "")[1] == "did not run"
    assert crossings.summarise("cmfb", "garbage\nrow nonsense")[1] == "did not run"


def test_a_bench_without_rows_gives_its_figures():
    log = "review ss_hot_low: integrator_p_bias_na=0.02, shifter_margin_n_mv=120\nNot a sign-off."
    figure, state = crossings.summarise("review", log)
    assert state == "ran (no locked row)" and "integrator_p_bias_na=0.02" in figure


def test_every_crossing_is_named(tmp_path):
    corners = crossings.crossing_corners()
    assert "ff_hot_low" in corners and "ss_cold_rc_low" in corners and len(corners) == len(set(corners))
