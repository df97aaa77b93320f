"""The cutoff bench's measurement, on known filter cores in place of diverserailfilter_core."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def run_bench(tmp_path, core):
    """benches/cutoff.sp with `core` for the filter's netlists, the fixture as it is, at 1.8 V."""
    deck = (ROOT / "benches" / "cutoff.sp").read_text()
    lines = deck.splitlines()
    assert lines[1] == ".include $ROOT/spice/gm_r2r.sp" and lines[2] == ".include $ROOT/spice/diverserailfilter.sp"
    lines[1] = ".param vdd = 1.8"
    lines[2] = ".include %s" % (CASES / core)
    text = "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def printed(output, name):
    found = re.findall(r"^%s = (%s)\s*$" % (name, NUMBER), output, re.M)
    return [float(value) for value in found]


def biquad_cutoff_hz(g, c1, c2):
    """The -3 dB frequency of G^2 / (C1 C2 s^2 + G C2 s + G^2) against its DC gain of 1."""
    f0 = g / (2 * math.pi * math.sqrt(c1 * c2))
    frequency = np.linspace(0.2 * f0, 5 * f0, 200001)
    s = 2j * math.pi * frequency
    gain = np.abs(g ** 2 / (c1 * c2 * s ** 2 + g * c2 * s + g ** 2))
    return frequency[np.argmax(gain < 1 / math.sqrt(2))]


def test_known_biquad_with_and_without_the_load(tmp_path):
    output = run_bench(tmp_path, "cutoff_known_core.sp")
    loaded, unloaded = printed(output, "fc_khz"), printed(output, "fc_no_load_khz")
    assert len(loaded) == 1 and len(unloaded) == 1, output[-2000:]
    # differential G = 6.5 uS; the two 1 pF loads add 0.5 pF across node 2
    expected_loaded = biquad_cutoff_hz(6.5e-6, 2.93e-12, 5.35e-12 + 0.5e-12) / 1e3
    expected_unloaded = biquad_cutoff_hz(6.5e-6, 2.93e-12, 5.35e-12) / 1e3
    assert 240 < expected_loaded < 260 and expected_unloaded > expected_loaded * 1.04
    assert loaded[0] == pytest.approx(expected_loaded, rel=0.005)
    assert unloaded[0] == pytest.approx(expected_unloaded, rel=0.005)


def test_a_core_that_never_rolls_off_prints_no_cutoff(tmp_path):
    output = run_bench(tmp_path, "cutoff_flat_core.sp")
    assert printed(output, "fc_khz") == [] and printed(output, "fc_no_load_khz") == []
    assert re.search(r"error|fail", output, re.I)
