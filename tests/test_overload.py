import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import overload_post  # noqa: E402


def run(gain_low=1.0, gain_high=1.0, before=0.98, settle_us=5.0):
    """Columns of a synthetic overload run: the gain after each release and before the overload."""
    time = np.arange(0, 600e-6 + 1e-9, 50e-9)
    source = 0.05 * np.sin(2 * math.pi * 20e3 * time)
    gain = np.full_like(time, before)
    gain[time >= overload_post.RELEASES["low"]] = gain_low
    gain[time >= overload_post.RELEASES["high"]] = gain_high
    reference = np.full_like(time, 1.08)
    common = reference.copy()
    for release in overload_post.RELEASES.values():
        common += 0.2 * ((time >= release - 100e-6) & (time < release + settle_us * 1e-6))
    idd = np.full_like(time, 60e-6)
    idd[(time > 150e-6) & (time < 200e-6)] = 75e-6
    columns = []
    for value in (common, common, reference, gain * source, source, idd):
        columns += [time, value]
    return np.array(columns)


def test_gain_error_is_against_the_gain_before():
    found = dict(overload_post.figures(run(gain_low=0.98 * 1.02, gain_high=0.98)))
    assert found["overload_gain_before"] == pytest.approx(0.98, rel=1e-4)
    assert found["overload_low_gain_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert found["overload_high_gain_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_gain_error_either_way_and_either_case():
    found = dict(overload_post.figures(run(gain_low=0.98, gain_high=0.98 * 0.95)))
    assert found["overload_low_gain_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["overload_high_gain_error_pct"] == pytest.approx(5.0, abs=0.01)


def test_recovery_current_and_common_mode():
    found = dict(overload_post.figures(run(settle_us=12.0)))
    assert found["overload_low_recovery_us"] == pytest.approx(12.0, abs=0.1)
    assert found["overload_low_idd_max_ua"] == pytest.approx(75.0)
    assert found["overload_high_idd_max_ua"] == pytest.approx(60.0)
    assert found["overload_low_cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_no_tone_fails():
    columns = run()
    columns[9] = 0.0
    with pytest.raises(measure.MeasureError):
        overload_post.figures(columns)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "overload.txt"
    path.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 12)
