"""Test controller: power-up in Icarus, the self-checking testbench, its runner and d_cosim."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tester import frame

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RTL = ROOT / "rtl" / "test_ctrl.sv"
BENCH = ROOT / "benches" / "logic.py"


def run_bench(*args, env=None):
    return subprocess.run([sys.executable, str(BENCH), *args], capture_output=True, text=True,
                          timeout=600, env=env)


def icarus(tmp_path, *sources):
    image = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return result.stdout


def mutant(tmp_path, *edits):
    """The controller with a fault put in, which the testbench must catch."""
    text = RTL.read_text()
    for old, new in edits:
        assert old in text, "the edit no longer applies to %s" % RTL
        text = text.replace(old, new)
    path = tmp_path / "test_ctrl.sv"
    path.write_text(text)
    return path


def figures(stdout):
    return dict((name, int(value)) for name, value in
                (line.split(" = ") for line in stdout.splitlines()))


# power-up (R8)
def test_power_up_in_reset_without_edges(tmp_path):
    values = {}
    for line in icarus(tmp_path, RTL, CASES / "power_up_tb.sv").splitlines():
        if " test_en = " in line:
            name, value = line.split(" test_en = ")
            values[name] = value
    assert values == {"power_up": "0", "released": "0", "stop": "1", "exit": "0"}


# the testbench itself
def test_bench_passes(tmp_path):
    result = run_bench(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "test_ctrl_tb.vvp").exists()


FAULTS = {
    "wrapping_4_bit_count": [("logic [4:0]  count;", "logic [3:0]  count;"), ("count != TOO_LONG", "1'b1"),
                             ("5'd1;", "4'd1;"), ("count == 5'd16 &&", "count == 4'd0 &&")],
    "wrapping_5_bit_count": [("count != TOO_LONG", "1'b1")],
    "long_frame_accepted": [("count == 5'd16 &&", "count >= 5'd16 &&")],
    "lsb_first": [("KEY[4'd15 - count[3:0]]", "KEY[count[3:0]]")],
    "sticky_mismatch_lost": [("mismatch <= 1'b1;", "mismatch <= 1'b0;")],
    "stop_ignores_sclk": [("else if (sclk && !stopped)", "else if (!stopped)")],
    "no_lockout": [("stopped <= 1'b1;", "stopped <= 1'b0;")],
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_sees_a_broken_controller(tmp_path, fault):
    result = run_bench("--rtl", str(mutant(tmp_path, *FAULTS[fault])))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_bench_sees_a_reset_that_needs_an_edge(tmp_path):
    result = run_bench("--rtl", str(mutant(tmp_path, ("always_comb clear_n = rst_n;", "assign clear_n = rst_n;"))))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] > 0


# garbled inputs
def test_bench_fails_on_rtl_syntax_error():
    result = run_bench("--rtl", str(CASES / "test_ctrl_syntax_error.sv"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_fails_on_missing_rtl(tmp_path):
    result = run_bench("--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode != 0


@pytest.mark.parametrize("log", ["logic_log_missing.txt", "logic_log_garbled.txt", "logic_log_twice.txt"])
def test_bench_fails_on_bad_log(log):
    result = run_bench("--log", str(CASES / log))
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_reads_a_good_log():
    result = run_bench("--log", str(CASES / "logic_log_good.txt"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 2", "unknown_outputs = 0"]


# d_cosim in ngspice
def cosim(tmp_path, entry, stop_at):
    image = tmp_path / "test_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL)], check=True)
    lines = (CASES / "controller_cosim.spice").read_text().replace("@IMAGE@", str(image))
    deck = tmp_path / "cosim.cir"
    deck.write_text(f"""* controller frame through d_cosim
.param vdd=1.8
vsup vdd 0 {{vdd}}
vsclk sclk_src 0 {entry.sclk.pwl()}
vsdi sdi_src 0 {entry.sdi.pwl()}
vrst rst_src 0 {entry.rst_n.pwl()}
rsclk sclk_src sclk 1k
rsdi sdi_src sdi 1k
rrst rst_src rst_n 1k
csclk sclk 0 1p
csdi sdi 0 1p
crst rst_n 0 1p
{lines}
cload test_en 0 20f
.control
set num_threads=1
tran 1n 12u
meas tran before max v(test_en) from=0 to={stop_at - 2e-9}
meas tran during min v(test_en) from={stop_at + 50e-9} to=9.9u
meas tran after max v(test_en) from=10.05u to=12u
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("before", "during", "after") and words[1] == "=":
            measured[words[0]] = float(words[2])
    assert set(measured) == {"before", "during", "after"}, result.stdout[-2000:]
    return measured


def test_cosim_key_frame_enters_and_reset_leaves(tmp_path):
    entry = frame.key_frame(1.8, 400e-9, release=1e-6, start=2e-6, exit_time=10e-6)
    measured = cosim(tmp_path, entry, entry.stop_time)
    assert measured["before"] < 0.01
    assert measured["during"] > 1.79
    assert measured["after"] < 0.01


def test_cosim_wrong_frame_stays_out(tmp_path):
    bits = frame.key_bits()
    bits[3] ^= 1
    entry = frame.wrong_frame(bits, 1.8, 400e-9, release=1e-6, start=2e-6, exit_time=10e-6)
    measured = cosim(tmp_path, entry, entry.stop_time)
    assert max(measured.values()) < 0.01
