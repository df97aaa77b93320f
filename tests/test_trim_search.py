"""The P trim search: the tester's procedure and its ngspice commands, on known answers."""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from tester import trim


def ratio_line(untrimmed=0.95, step=0.005):
    """G_P/G_N rising by `step` of the untrimmed value per code, untrimmed at code 32."""
    return lambda code: untrimmed * (1 + step * (code - trim.UNTRIMMED))


# the procedure
def test_search_lands_on_the_nearest_code():
    # 1 = 0.95 (1 + 0.005 (c - 32)) at c = 42.5: 42 gives 0.9975, 43 gives 1.00225
    code, saturated, untrimmed, ratio = trim.search(ratio_line())
    assert (code, saturated) == (43, False)
    assert untrimmed == pytest.approx(0.95)
    assert ratio == pytest.approx(1.00225)


def test_search_from_a_strong_p_cell_goes_down():
    code, saturated, untrimmed, _ = trim.search(ratio_line(untrimmed=1.05))
    assert code < trim.UNTRIMMED and not saturated
    assert untrimmed == pytest.approx(1.05)
    assert abs(ratio_line(1.05)(code) - 1) <= 0.5 * 1.05 * 0.005 + 1e-12


def test_search_residual_is_half_a_step_over_many_dies():
    for untrimmed in np.linspace(0.87, 1.13, 27):
        code, saturated, _, ratio = trim.search(ratio_line(untrimmed))
        assert not saturated
        assert abs(ratio - 1) <= 0.5 * untrimmed * 0.005 + 1e-12


def test_search_first_step_is_the_untrimmed_code():
    seen = []
    trim.search(lambda code: seen.append(code) or 1.0)
    assert seen[0] == trim.UNTRIMMED
    assert len(seen) <= trim.BITS + 2


def test_search_clamps_and_flags_at_both_ends():
    assert trim.search(lambda code: 0.5)[:2] == (trim.TOP, True)
    assert trim.search(lambda code: 2.0)[:2] == (0, True)


@pytest.mark.parametrize("bad", [float("nan"), -0.9, 0.0, "0.9", None, math.inf])
def test_search_refuses_a_garbled_measurement(bad):
    with pytest.raises(ValueError):
        trim.search(lambda code: bad)


def test_code_bits_start_at_ptrim0():
    assert trim.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert trim.code_bits(32) == [0, 0, 0, 0, 0, 1]
    for bad in (-1, 64, 3.0, True, "5"):
        with pytest.raises(ValueError):
            trim.code_bits(bad)


def test_linear_weights_take_g_and_cancel_offset_and_bends():
    steps = np.array(trim.STEPS_V)
    weights = np.array(trim.linear_weights())
    g = 13e-6
    currents = 2 * g * steps + 40e-9 + 3e-6 * steps**2 - 2e-3 * steps**3
    assert weights @ (2 * g * steps) == pytest.approx(g, rel=1e-9)
    assert weights @ currents == pytest.approx(g, rel=1e-9)
    assert weights @ (-2 * g * steps) == pytest.approx(-g, rel=1e-9)

    # the outer chord alone would read the cubic bend as gain
    chord = (currents[-1] - currents[0]) / (2 * (steps[-1] - steps[0]))
    assert abs(chord / g - 1) > 0.05


# the ngspice commands
def test_control_names_the_bench_sources():
    text = trim.control(("vforcep", "vforcen"), mode="vtest")
    assert "alter vtest dc = 1.8" in text and "alter vtest dc = 0" in text
    assert "let trim_pad_p = @vforcep[dc]" in text
    assert all("alter vptrim%d" % bit in text for bit in range(trim.BITS))
    assert "vtest" not in trim.control(("vop", "von"))
    assert "ac lin 1 1k 1k" in text and "real(i(vforcep) - i(vforcen))" in text


TOY = """toy: a cell whose G_P follows the code at vcm = 0.3 V and whose G_N is fixed at 1.5 V
.temp 27
vdd vdd 0 1.71
vcmin cm 0 0.9
vdiff ip cm dc 0 ac 0.5
ediff in cm ip cm -1
vptrim0 t0 0 0
vptrim1 t1 0 0
vptrim2 t2 0 0
vptrim3 t3 0 0
vptrim4 t4 0 0
vptrim5 t5 0 1.71
vop outp 0 0.8
von outn 0 0.8
rt0 t0 0 1meg
rt1 t1 0 1meg
rt2 t2 0 1meg
rt3 t3 0 1meg
rt4 t4 0 1meg
rt5 t5 0 1meg
* the code read back at whatever supply the bits were set at
bcode code 0 v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / v(vdd)
bgain g 0 v = v(cm) < 0.9 ? RATIO * (1 + 0.005 * (v(code) - 32)) : 1
bp outp 0 i = -13e-6 * v(g) * (v(ip) - v(in)) + 1e-7 + 1e-4 * (v(ip) - v(in))^2
bn outn 0 i = 13e-6 * v(g) * (v(ip) - v(in))
rcode code 0 1meg
rg g 0 1meg
.include SEARCH
.control
setplot const
op
print v(code) v(vdd) v(outp)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a tool of the project; CI installs it")
@pytest.mark.parametrize("untrimmed, expected", [(0.95, 43), (1.05, 22)])
def test_control_runs_the_same_search_in_ngspice(tmp_path, untrimmed, expected):
    search = tmp_path / "search.inc"
    search.write_text(trim.control(("vop", "von")))
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY.replace("RATIO", repr(untrimmed)).replace("SEARCH", str(search)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert "Error" not in log, log[-2000:]
    # G_N, the six trials, and the toy's own op: both codes here were measured as trials
    assert log.count("Doing analysis") == 1 + trim.BITS + 1
    figures = dict(re.findall(r"^(trim_\w+) = (\S+)", log, re.M))
    assert int(float(figures["trim_code"])) == expected, log[-2000:]
    assert float(figures["trim_saturated"]) == 0
    assert float(figures["trim_untrimmed_ratio"]) == pytest.approx(untrimmed, rel=1e-6)
    python_code = trim.search(ratio_line(untrimmed))[0]
    assert python_code == expected
    # back at the corner: the code at the corner's supply, the pads where they were
    final = re.search(r"v\(code\) = (\S+)", log)
    assert float(final.group(1)) == pytest.approx(expected, abs=1e-6)
    assert re.search(r"v\(vdd\) = 1\.71", log) and re.search(r"v\(outp\) = 8\.0+e-01", log)
