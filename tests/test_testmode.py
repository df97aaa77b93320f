"""Tester and system benches: deck pieces, arithmetic, log checks, and whole runs on a stand-in ngspice."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import system
import tester_run
import testmode
from tester import frame

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def pwl_points(text):
    numbers = [float(word) for word in text[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def lowpass(frequency, f0, q):
    x = np.asarray(frequency) / f0
    return 1 / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


# steps and their input waveforms
def test_common_modes_start_at_mid_rail():
    assert testmode.common_modes(VDD) == (("mid", 0.9), ("low", 0.3), ("high", 1.5))


def test_inputs_carry_the_step_and_the_common_mode():
    steps = testmode.schedule(VDD, 5e-6)
    assert len(steps) == 15
    plus = pwl_points(testmode.input_pwl(steps, 1))
    minus = pwl_points(testmode.input_pwl(steps, -1))
    for _, common, dv, begin, stop in steps:
        assert stop - begin == pytest.approx(testmode.HOLD_S + (testmode.COMMON_SETTLE_S if dv == 0 else 0))
        inp = np.interp(stop - 1e-9, *plus)
        inn = np.interp(stop - 1e-9, *minus)
        assert inp - inn == pytest.approx(dv, abs=1e-9)
        assert (inp + inn) / 2 == pytest.approx(common, abs=1e-9)


def test_input_edges_are_ramps():
    times, _ = pwl_points(testmode.input_pwl(testmode.schedule(VDD, 5e-6), 1))
    assert times[0] == 0
    assert np.all(np.diff(times) > 0)
    assert np.diff(times)[1::2] == pytest.approx(testmode.RAMP_S)


# integrating capacitors
def test_mims_of_nodes_1_and_2_only():
    found = testmode.integrating_caps((CASES / "testmode_core.sp").read_text())
    assert [words[0] for words in found[1]] == ["xc1a", "xc1b"]
    assert [words[0] for words in found[2]] == ["xc2a", "xc2b"]


def test_mims_of_the_real_filter():
    found = testmode.integrating_caps((ROOT / "spice" / "diverserailfilter.sp").read_text())
    assert found[1] and found[2]


def test_a_node_without_mim_fails():
    with pytest.raises(measure.MeasureError, match="node 2"):
        testmode.integrating_caps((CASES / "testmode_core_no_c2.sp").read_text())


def test_mim_lines_keep_plates_and_drive_differentially():
    found = testmode.integrating_caps((CASES / "testmode_core.sp").read_text())
    lines = testmode.mim_lines(found).splitlines()
    assert "xc1b mim1n mim1p sky130_fd_pr__cap_mim_m3_1 W=37 L=37 MF=1 m=1" in lines
    assert "xc2a mim2p mim2n sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1 m=1" in lines
    assert "vmim1p mim1p 0 dc 0 ac 0.5" in lines
    assert "vmim1n mim1n 0 dc 0 ac 0.5 180" in lines


def test_mim_capacitance_at_the_nearest_point():
    frequency = np.logspace(3, 6, 31)
    current = 2 * math.pi * frequency * 5.5e-12
    current[frequency > 5e5] *= 2
    assert testmode.mim_capacitance(frequency, current, 250e3) == pytest.approx(5.5e-12, rel=1e-9)


def test_mim_capacitance_refuses_nan():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        testmode.mim_capacitance(frequency, np.full(31, math.nan), 250e3)


# cutoffs
def test_butterworth_cutoff_is_f0():
    frequency = np.logspace(3, math.log10(3e6), 349)
    assert testmode.cutoff(frequency, lowpass(frequency, 250e3, 1 / math.sqrt(2))) == pytest.approx(250e3, rel=1e-4)


def test_cutoff_of_a_peaking_response():
    frequency = np.logspace(3, math.log10(3e6), 349)
    gain = 0.5 * lowpass(frequency, 250e3, 1.0)
    assert testmode.cutoff(frequency, gain) == pytest.approx(1.27202 * 250e3, rel=1e-3)


@pytest.mark.parametrize("gain", [
    np.ones(50),
    np.r_[np.ones(25), np.full(25, math.nan)],
    np.r_[np.ones(25), np.zeros(25)],
    np.r_[0.5, np.ones(49)],
    np.ones(49),
], ids=["flat", "nan", "zero", "rising", "unequal"])
def test_cutoff_refuses_bad_sweeps(gain):
    with pytest.raises(measure.MeasureError):
        testmode.cutoff(np.logspace(3, 6, 50), gain)


def test_cutoff_refuses_falling_frequency():
    frequency = np.logspace(6, 3, 50)
    with pytest.raises(measure.MeasureError):
        testmode.cutoff(frequency, lowpass(frequency, 250e3, 0.7))


def test_3db_factor_is_one_for_butterworth_capacitors():
    assert testmode.half_power_ratio(5.85e-12, 11.7e-12) == pytest.approx(1.0, abs=1e-12)


def test_3db_factor_follows_q():
    assert testmode.half_power_ratio(11.7e-12, 11.7e-12) == pytest.approx(1.27202, rel=1e-5)
    low_q = testmode.half_power_ratio(5.49e-12, 11.66e-12)
    frequency = np.linspace(200e3, 300e3, 100001)
    q = math.sqrt(5.49 / 11.66)
    crossing = frequency[np.argmin(np.abs(lowpass(frequency, 250e3, q) ** 2 - 0.5))]
    assert low_q * 250e3 == pytest.approx(crossing, rel=1e-5)
    assert low_q < 1


def test_3db_factor_refuses_no_capacitance():
    with pytest.raises(ValueError):
        testmode.half_power_ratio(0.0, 11.7e-12)


# step averages
def step_waveform(steps, tau=0.0, g=13e-6, offset=1e-9):
    """Pad current difference over the steps, each approaching 2 G dV with time constant tau."""
    time = np.linspace(0, steps[-1].end + 1e-6, 400001)
    current = np.zeros_like(time)
    for index, (_, _, dv, begin, stop) in enumerate(steps):
        inside = (time >= begin) & (time < stop)
        approach = 1 - np.exp(-(time[inside] - begin) / tau) if tau else 1
        current[inside] = 2 * g * dv * approach + offset * index
    return time, current


def test_step_means():
    steps = testmode.schedule(VDD, 1e-6)
    late, early = testmode.step_currents(*step_waveform(steps), steps)
    expected = [2 * 13e-6 * dv + 1e-9 * index for index, (_, _, dv, _, _) in enumerate(steps)]
    assert late == pytest.approx(expected, abs=1e-12)
    assert early == pytest.approx(expected, abs=1e-12)


def test_gm_for_each_common_mode():
    steps = testmode.schedule(VDD, 1e-6)
    late, _ = testmode.step_currents(*step_waveform(steps, offset=0.0), steps)
    gm = testmode.gm_by_common_mode(steps, late)
    assert list(gm) == ["mid", "low", "high"]
    assert [gm[name] for name in gm] == pytest.approx([13e-6] * 3, rel=1e-6)


def test_slow_settling_moves_gm():
    steps = testmode.schedule(VDD, 1e-6)
    late, early = testmode.step_currents(*step_waveform(steps, tau=testmode.HOLD_S / 3), steps)
    late_gm = testmode.gm_by_common_mode(steps, late)["mid"]
    early_gm = testmode.gm_by_common_mode(steps, early)["mid"]
    assert (late_gm / early_gm - 1) * 100 > testmode.SETTLED_PCT


# test_en
def test_mode_check_passes_a_round_trip():
    time = np.linspace(0, 10e-6, 1001)
    test_en = np.where((time > 3e-6) & (time < 7e-6), VDD, 0.0)
    tester_run.check_mode(time, test_en, VDD, high=[(4e-6, 6e-6)], low=[(0, 2e-6), (8e-6, 10e-6)])


@pytest.mark.parametrize("entry, leave, message", [
    (100e-6, 7e-6, "not entered"),
    (3e-6, 5e-6, "not held"),
    (3e-6, 100e-6, "normal mode is due"),
    (1e-6, 7e-6, "normal mode is due"),
], ids=["never", "lost", "not_left", "early"])
def test_mode_check_fails(entry, leave, message):
    time = np.linspace(0, 10e-6, 1001)
    test_en = np.where((time > entry) & (time < leave), VDD, 0.0)
    with pytest.raises(tester_run.BenchError, match=message):
        tester_run.check_mode(time, test_en, VDD, high=[(4e-6, 6e-6)], low=[(0, 2e-6), (8e-6, 10e-6)])


def test_mode_check_fails_without_samples():
    with pytest.raises(measure.MeasureError):
        tester_run.check_mode([0, 1e-6], [0, 0], VDD, high=[(4e-6, 6e-6)], low=[])


# ngspice logs and output files
def test_clean_log_passes():
    tester_run.check_log("testmode_ac", (CASES / "testmode_log_good.txt").read_text(), 0)


@pytest.mark.parametrize("case", ["testmode_log_controller_dead.txt", "testmode_log_model_fatal.txt"])
def test_failed_runs_are_caught_despite_exit_0(case):
    with pytest.raises(tester_run.BenchError):
        tester_run.check_log("testmode", (CASES / case).read_text(), 0)


def test_exit_code_alone_fails_a_run():
    with pytest.raises(tester_run.BenchError, match="exit 1"):
        tester_run.check_log("testmode", (CASES / "testmode_log_good.txt").read_text(), 1)


@pytest.mark.parametrize("case", ["testmode_ac_garbled.txt", "testmode_ac_text.txt", "testmode_tran_empty.txt",
                                  "no_such_file.txt"])
def test_garbled_output_files_fail(case):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / case, 4)


def test_environment_must_be_complete(tmp_path):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(CASES / "testmode_core.sp"),
               "SIGNOFF_NETLIST": str(CASES / "testmode_core.sp"), "SIGNOFF_DIR": str(tmp_path / "run")}
    assert tester_run.corner_from_environment(environ).vdd == 1.8
    for name in environ:
        with pytest.raises(tester_run.BenchError):
            tester_run.corner_from_environment({**environ, name: ""})
    with pytest.raises(tester_run.BenchError):
        tester_run.corner_from_environment({**environ, "SIGNOFF_VDD": "1,8"})
    with pytest.raises(tester_run.BenchError):
        tester_run.corner_from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})


def test_top_level_has_no_root_left():
    text = tester_run.top_level()
    assert "$ROOT" not in text
    assert str(ROOT / "build" / "logic" / "test_ctrl.vvp") in text


# whole benches on a stand-in ngspice that copies prepared results
FAKE_NGSPICE = """#!%s
import os, shutil, sys
name = sys.argv[-1][:-3]
source = os.path.join(os.environ["FAKE_RESULTS"], name + ".txt")
if os.path.exists(source):
    shutil.copy(source, name + ".txt")
print("Note: Simulation executed from .control section")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
""" % sys.executable


def run_bench(tmp_path, script, results, exit_code=0):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    environ = {**os.environ, "PATH": "%s:%s" % (folder, os.environ["PATH"]), "FAKE_RESULTS": str(results),
               "FAKE_EXIT": str(exit_code), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27",
               "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(CASES / "testmode_core.sp"),
               "SIGNOFF_NETLIST": str(CASES / "testmode_core.sp"), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                            env=environ, cwd=ROOT, timeout=120)
    return result.returncode, measure.figures(result.stdout), result.stderr


def ideal_testmode_results(folder, g=13e-6, f0=250e3, enter=True, leave=True):
    """AC and transient results of an ideal filter: Butterworth totals 5.85 pF and 11.7 pF."""
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(3, math.log10(3e6), 349)
    mim1 = 5.85e-12 - testmode.PARASITIC_C1_F
    mim2 = 11.7e-12 - testmode.PARASITIC_C2_F - testmode.LOAD_F / 2
    np.savetxt(folder / "testmode_ac.txt", np.c_[frequency, lowpass(frequency, f0, 1 / math.sqrt(2)),
                                                 2 * math.pi * frequency * mim1, 2 * math.pi * frequency * mim2])

    _, entry, steps = testmode.deck(tester_run.Corner("tt", VDD, None, None, folder),
                                    testmode.integrating_caps((CASES / "testmode_core.sp").read_text()))
    exit_time = steps[-1].end + testmode.RAMP_S
    time = np.linspace(0, exit_time + testmode.TAIL_S, 40001)
    test_en = np.where((time > entry.stop_time + 10e-9) & ((time < exit_time + 10e-9) | (not leave)), VDD, 0.0)
    if not enter:
        test_en[:] = 0.0
    difference = np.zeros_like(time)
    for _, _, dv, begin, stop in steps:
        inside = (time >= begin) & (time < stop)
        difference[inside] = 2 * g * dv + 3e-9 + 2e-6 * dv ** 2 - 1.5e-3 * dv ** 3
    np.savetxt(folder / "testmode_tran.txt", np.c_[time, test_en, 0.7e-6 + difference / 2, 0.7e-6 - difference / 2])
    return folder


def test_testmode_bench_known_answer(tmp_path):
    code, figures, stderr = run_bench(tmp_path, "testmode.py", ideal_testmode_results(tmp_path / "results"))
    assert code == 0, stderr
    assert figures["gm_test_mid_us"] == pytest.approx(13.0, rel=1e-3)
    assert figures["c1_pf"] == pytest.approx(5.85, rel=1e-3)
    assert figures["c2_pf"] == pytest.approx(11.7, rel=1e-3)
    assert figures["fc_pred_khz"] == pytest.approx(250.09, rel=1e-3)
    assert figures["fc_sim_khz"] == pytest.approx(250.0, rel=1e-3)
    assert figures["fc_error_pct"] < 0.2


def test_testmode_bench_sees_a_gm_error(tmp_path):
    code, figures, stderr = run_bench(tmp_path, "testmode.py", ideal_testmode_results(tmp_path / "results", g=11.7e-6))
    assert code == 0, stderr
    assert figures["fc_pred_khz"] == pytest.approx(225.08, rel=1e-3)
    assert figures["fc_error_pct"] == pytest.approx(9.97, abs=0.05)


@pytest.mark.parametrize("options", [{"enter": False}, {"leave": False}, {"g": -13e-6}])
def test_testmode_bench_fails_on_a_bad_round_trip(tmp_path, options):
    code, figures, _ = run_bench(tmp_path, "testmode.py", ideal_testmode_results(tmp_path / "results", **options))
    assert code != 0
    assert "fc_error_pct" not in figures


def test_testmode_bench_fails_without_results(tmp_path):
    (tmp_path / "empty").mkdir()
    code, figures, stderr = run_bench(tmp_path, "testmode.py", tmp_path / "empty")
    assert code != 0 and not figures
    assert "testmode_ac.txt" in stderr


def test_testmode_bench_fails_when_ngspice_does(tmp_path):
    code, figures, _ = run_bench(tmp_path, "testmode.py", ideal_testmode_results(tmp_path / "results"), exit_code=1)
    assert code != 0 and not figures


def ideal_system_results(folder, before=1.0, after=1.0, enter=True, stop=None):
    folder.mkdir(exist_ok=True)
    stop = stop or system.AFTER_S[1]
    time = np.linspace(0, stop, 50001)
    source = system.TONE_PEAK_V * np.sin(2 * math.pi * system.TONE_HZ * time)
    gain = np.where(time < system.RELEASE_S, before, after)
    output = gain * system.TONE_PEAK_V * np.sin(2 * math.pi * system.TONE_HZ * time - 0.3)
    inside = (time > system.FRAME_START_S + 16 * system.BIT_PERIOD_S) & (time < system.EXIT_S + 10e-9)
    test_en = np.where(inside & enter, VDD, 0.0)
    np.savetxt(folder / "system.txt", np.c_[time, output, source, test_en])
    return folder


def test_system_bench_known_answer(tmp_path):
    results = ideal_system_results(tmp_path / "results", before=0.9, after=10 ** (0.5 / 20))
    code, figures, stderr = run_bench(tmp_path, "system.py", results)
    assert code == 0, stderr
    assert figures["gain_before_db"] == pytest.approx(-0.9151, abs=1e-3)
    assert figures["gain_after_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0.9151, abs=1e-3)


@pytest.mark.parametrize("options", [{"enter": False}, {"stop": 200e-6}])
def test_system_bench_fails(tmp_path, options):
    code, figures, _ = run_bench(tmp_path, "system.py", ideal_system_results(tmp_path / "results", **options))
    assert code != 0 and not figures


def test_system_key_frame_ends_in_normal_mode():
    _, entry = system.deck(tester_run.Corner("tt", VDD, Path("h"), Path("n"), Path(".")))
    assert entry.rst_n.values[-1] == VDD
    assert entry.rst_n.times[-1] == pytest.approx(system.RELEASE_AGAIN_S + frame.EDGE)
    assert entry.stop_time < system.EXIT_S < system.RELEASE_AGAIN_S < system.AFTER_S[0]
