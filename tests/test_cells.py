import os
import shutil

import numpy as np
import pytest

import cells_post
import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
SWEEP = np.arange(-0.2, 0.2 + 1e-9, 0.005)


def cubic(g, bend, sweep=SWEEP):
    return g * (sweep + bend * sweep ** 3)


def write_transfers(path, sweep, currents):
    with open(path, "w") as handle:
        for index, x in enumerate(sweep):
            handle.write(" ".join("%.9e %.9e" % (x, current[index]) for current in currents) + "\n")


def test_slope_reads_the_linear_term():
    assert cells_post.slope(SWEEP, cubic(13e-6, 0.5)) == pytest.approx(13e-6, rel=1e-4)


def test_slope_keeps_the_sign():
    assert cells_post.slope(SWEEP, cubic(-13e-6, 0.5)) == pytest.approx(-13e-6, rel=1e-4)


@pytest.mark.parametrize("bend, expected", [(0.5, 1.999), (-0.5, -1.999), (-1.0, -3.998), (0.0, 0.0)])
def test_deviation_of_a_cubic(bend, expected):
    # chord at 0.2 V over the slope at zero: 1 + bend * 0.04, less the slope's own small bend
    assert cells_post.deviation_pct(SWEEP, cubic(13e-6, bend)) == pytest.approx(expected, abs=2e-3)


def test_deviation_does_not_depend_on_the_output_sign():
    assert cells_post.deviation_pct(SWEEP, cubic(-13e-6, -0.5)) == pytest.approx(-1.999, abs=2e-3)


def test_deviation_needs_the_full_sweep():
    short = np.arange(-0.1, 0.1 + 1e-9, 0.005)
    with pytest.raises(measure.MeasureError):
        cells_post.deviation_pct(short, cubic(13e-6, 0.5, short))


def test_flat_transfer_fails():
    with pytest.raises(measure.MeasureError):
        cells_post.deviation_pct(SWEEP, np.zeros_like(SWEEP))


def test_nan_in_transfer_fails():
    current = cubic(13e-6, 0.5)
    current[3] = np.nan
    with pytest.raises(measure.MeasureError):
        cells_post.slope(SWEEP, current)


def test_transfers_must_share_one_sweep(tmp_path):
    path = tmp_path / "transfer.txt"
    with open(path, "w") as handle:
        for x in SWEEP:
            handle.write("%.6e 1e-6 %.6e 2e-6\n" % (x, x + 0.01))
    with pytest.raises(measure.MeasureError):
        cells_post.read_transfers(str(path), 2)


def test_garbled_transfer_fails():
    with pytest.raises(measure.MeasureError):
        cells_post.read_transfers(os.path.join(CASES, "cells_transfer_garbled.txt"), 2)


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        cells_post.read_transfers(str(tmp_path / "transfer_work.txt"), 4)


def run_post(tmp_path, log_case, capsys, monkeypatch):
    shutil.copy(os.path.join(CASES, log_case), tmp_path / "run.log")
    write_transfers(tmp_path / "transfer_work.txt", SWEEP,
                    [cubic(-13e-6, -0.5), cubic(13e-6, 0.25), cubic(6.5e-6, -0.2), cubic(6.5e-6, 0.4)])
    write_transfers(tmp_path / "transfer_rail.txt", SWEEP, [cubic(-12.35e-6, -0.5), cubic(12.87e-6, 0.25)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cells_post.main()
    return measure.figures(capsys.readouterr().out)


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    figures = run_post(tmp_path, "cells_run_log.txt", capsys, monkeypatch)
    assert figures["sqn_g_us"] == pytest.approx(13.0, abs=2e-3)
    assert figures["sqp_over_sqn"] == pytest.approx(1.0, abs=1e-3)
    assert figures["sqn_deviation_pct"] == pytest.approx(-1.999, abs=2e-3)
    assert figures["sqp_deviation_pct"] == pytest.approx(1.0, abs=2e-3)
    assert figures["cell_deviation_gap_pct"] == pytest.approx(3.0, abs=4e-3)
    assert figures["bare_deviation_gap_pct"] == pytest.approx(2.4, abs=4e-3)
    assert figures["sqn_rail_g_pct"] == pytest.approx(-5.0, abs=0.01)
    assert figures["sqp_rail_g_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["sqn_m3_margin_mv"] == pytest.approx(142.0)
    assert figures["sqp_m1_margin_mv"] == pytest.approx(65.5)
    # a lag of 3.8 degrees behind an inverting transconductor reads as -3.8
    assert figures["sqn_phase_deg"] == pytest.approx(-3.51)
    assert figures["sqp_phase_deg"] == pytest.approx(-3.8)
    assert figures["sqn_clamp_gate_mv"] == pytest.approx(0.002)
    assert figures["sqp_clamp_gate_mv"] == pytest.approx(0.031)
    assert figures["sqp_shifter_ua"] == pytest.approx(1.69)
    assert figures["sqn_off_supply_na"] == pytest.approx(4.2)
    assert figures["sqp_off_output_na"] == pytest.approx(0.6)
    assert figures["sqn_off_supply_1ms_na"] == pytest.approx(1.3)
    assert figures["sqp_off_supply_1ms_na"] == pytest.approx(0.35)


def test_garbled_log_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, "cells_run_log_garbled.txt", capsys, monkeypatch)


def test_log_without_off_state_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, "cells_run_log_no_offstate.txt", capsys, monkeypatch)


def test_off_state_without_late_readings_fails(tmp_path, capsys, monkeypatch):
    lines = open(os.path.join(CASES, "cells_run_log.txt")).read().splitlines()
    short = [" ".join(line.split()[:7]) if line.startswith("offstate") else line for line in lines]
    (tmp_path / "short.txt").write_text("\n".join(short) + "\n")
    with pytest.raises(measure.MeasureError):
        run_post(tmp_path, str(tmp_path / "short.txt"), capsys, monkeypatch)
