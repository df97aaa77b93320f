"""The filter model's equations, and the model bench's reading of its runs."""
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# benches/ is on the path too, and its model.py is the bench, not the package.
sys.path.insert(0, str(ROOT))
if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
    del sys.modules["model"]
import model  # noqa: E402
import measure  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

G = 13e-6
C2 = 11.7e-12
C1 = C2 / 2
KT_27C = 1.380649e-23 * 300.15


def butterworth(g_in=G, g_fw=G, g_fb=G, g_d=G, c1=C1, c2=C2, **keywords):
    cells = [model.Transconductor(value, keywords.pop(name, None), name)
             for name, value in (("gm_in", g_in), ("gm_fw", g_fw), ("gm_fb", g_fb), ("damping", g_d))]
    return model.Biquad(*cells, c1=c1, c2=c2, **keywords)


# cutoff
def test_butterworth_cutoff_is_f0():
    assert butterworth().cutoff() == pytest.approx(G / (2 * math.pi * math.sqrt(C1 * C2)), rel=1e-6)


def test_cutoff_follows_g_and_c():
    base = butterworth().cutoff()
    assert butterworth(g_in=2 * G, g_fw=2 * G, g_fb=2 * G, g_d=2 * G).cutoff() == pytest.approx(2 * base, rel=1e-6)
    assert butterworth(c1=4 * C1, c2=4 * C2).cutoff() == pytest.approx(base / 4, rel=1e-6)


def test_unequal_integrators_keep_butterworth_with_matched_damping():
    g_fw, g_fb = 16e-6, 9e-6
    # Q = sqrt(C1 C2 G_fw G_fb) / (G_d C2) = 1/sqrt(2)
    g_d = math.sqrt(2 * C1 * C2 * g_fw * g_fb) / C2
    for forward, feedback in ((g_fw, g_fb), (g_fb, g_fw)):
        biquad = butterworth(g_fw=forward, g_fb=feedback, g_d=g_d)
        f0 = math.sqrt(g_fw * g_fb / (C1 * C2)) / (2 * math.pi)
        assert biquad.cutoff() == pytest.approx(f0, rel=1e-6)
        assert biquad.natural_frequency(1e3) == pytest.approx(f0, rel=1e-9)


def test_dc_gain_is_g_in_over_g_fb():
    assert butterworth(g_in=2 * G).response(1e-3) == pytest.approx(2, rel=1e-6)
    assert butterworth(g_fb=2 * G).response(1e-3) == pytest.approx(0.5, rel=1e-6)


def test_phase_of_the_damping_moves_the_peak():
    # G_d = G exp(-j phi) adds G C2 w sin(phi) to the real part of the denominator, so a lag
    # flattens the response and a lead peaks it.
    frequency = np.geomspace(1e4, 1e6, 2001)
    plain = np.max(np.abs(butterworth().response(frequency)))
    lag = np.max(np.abs(butterworth(g_d=G * np.exp(-1j * math.radians(10))).response(frequency)))
    lead = np.max(np.abs(butterworth(g_d=G * np.exp(1j * math.radians(10))).response(frequency)))
    assert plain == pytest.approx(1, abs=1e-5)
    assert lead > 1.05 and lag < plain


def test_complex_g_is_read_at_each_frequency():
    frequency = [1e3, 1e5, 1e7]
    damping = model.Spectrum(frequency, [G, G * np.exp(-0.1j), G * np.exp(-10j)], "damping")
    biquad = butterworth(g_d=damping)
    s = 2j * math.pi * 1e5
    expected = G * G / (C1 * C2 * s ** 2 + G * np.exp(-0.1j) * C2 * s + G * G)
    assert biquad.response(1e5) == pytest.approx(expected, rel=1e-9)


def test_cutoff_outside_the_tables_fails():
    narrow = model.Spectrum([1e3, 1e5], [G, G], "gm_fw")
    with pytest.raises(ValueError, match="3 dB"):
        butterworth(g_fw=narrow).cutoff(reference=1e3)


# gain over common mode
def test_worst_gain_deviation_in_both_orders():
    common = [0.0, 0.9, 1.8]
    up = 10 ** (1 / 20)
    down = 10 ** (-2 / 20)
    for values in ([up * G, G, down * G], [down * G, G, up * G]):
        table = model.Table(common, values, "G_in")
        assert model.gain_deviation_db(table, 0.9) == pytest.approx(2.0, rel=1e-9)


def test_gain_deviation_is_relative_to_the_reference_point():
    table = model.Table([0.0, 0.9, 1.8], [G, 2 * G, G], "G_in")
    assert model.gain_deviation_db(table, 0.9) == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_gain_deviation_rejects_a_negative_g():
    with pytest.raises(ValueError, match="not positive"):
        model.gain_deviation_db(model.Table([0.0, 1.8], [-G, G]), 0.9)


# distortion
def line(gain=G, reach=0.45):
    inputs = np.linspace(-reach, reach, 181)
    return model.fit_curve(inputs, gain * inputs)


def test_pure_cubic_thd():
    inputs = np.linspace(-0.45, 0.45, 181)
    cubic = model.fit_curve(inputs, G * (inputs + inputs ** 3))
    peak = 0.2
    expected = 20 * math.log10((peak ** 3 / 4) / (peak + 3 * peak ** 3 / 4))
    assert model.filter_thd_db(cubic, line(), 2 * peak) == pytest.approx(expected, abs=0.01)


def test_pure_square_thd_and_its_sign():
    inputs = np.linspace(-0.45, 0.45, 181)
    peak = 0.1
    expected = 20 * math.log10(0.5 * peak / 2)
    for sign in (1, -1):
        square = model.fit_curve(inputs, G * (inputs + sign * 0.5 * inputs ** 2))
        assert model.filter_thd_db(square, line(), 2 * peak) == pytest.approx(expected, abs=0.02)


def test_feedback_cubic_is_inverted():
    inputs = np.linspace(-0.45, 0.45, 181)
    feedback = model.fit_curve(inputs, G * (inputs + inputs ** 3))
    output = model.output_waveform(line(), feedback, 0.4)
    # fb(V2) = G Vin, so V2 + V2^3 = Vin
    drive = 0.2 * np.sin(2 * math.pi * np.arange(output.size) / output.size)
    assert output + output ** 3 == pytest.approx(drive, abs=1e-6)


def test_single_ended_drive_moves_g_in_with_half_the_signal():
    slope = 0.5
    table = model.Table([0.0, 1.8], [G * (1 - slope * 0.9), G * (1 + slope * 0.9)], "G_in")
    peak = 0.2
    # i = G v (1 + slope v / 2), a second harmonic of slope A / 4
    expected = 20 * math.log10(slope * peak / 4)
    single = model.filter_thd_db(line(), line(), 2 * peak, common_mode=0.9, common_mode_gain=table)
    assert single == pytest.approx(expected, abs=0.05)
    assert model.filter_thd_db(line(), line(), 2 * peak) < -100


def test_feedback_that_can_not_balance_fails():
    with pytest.raises(ValueError, match="can't balance"):
        model.output_waveform(line(2 * G), line(G, reach=0.3), 0.5)


def test_amplitude_beyond_the_curve_fails():
    with pytest.raises(ValueError, match="covers"):
        model.output_waveform(line(reach=0.2), line(), 0.8)


def test_single_ended_without_common_mode_fails():
    table = model.Table([0.0, 1.8], [G, G])
    with pytest.raises(ValueError, match="common mode"):
        model.output_waveform(line(), line(), 0.4, common_mode_gain=table)


def test_garbled_curves_fail():
    with pytest.raises(ValueError):
        model.fit_curve([0.0, 0.1, 0.2], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        model.fit_curve(np.linspace(-1, 1, 50), np.full(50, np.nan))


# noise
def test_white_noise_integral():
    frequency = np.geomspace(100, 1e6, 57)
    assert model.integrate(frequency, np.full(57, 4e-16), 100, 1e6) == pytest.approx(math.sqrt(4e-16 * (1e6 - 100)))
    assert model.integrate(frequency, np.full(57, 4e-16), 1e3, 1e4) == pytest.approx(math.sqrt(4e-16 * 9e3))


def test_input_cell_noise_is_referred_by_g_in():
    density = 1e-24
    biquad = butterworth(g_in=2 * G, gm_in=density, gm_fw=0.0, gm_fb=0.0, damping=0.0)
    assert model.band_noise(biquad, 100, 1e6) == pytest.approx(math.sqrt(density / (2 * G) ** 2 * (1e6 - 100)), rel=1e-6)


def test_forward_cell_noise_rises_above_f0():
    density = 1e-24
    biquad = butterworth(gm_in=0.0, gm_fw=density, gm_fb=0.0, damping=0.0)
    for frequency in (1e3, 1e6):
        s = 2j * math.pi * frequency
        expected = density * abs(C1 * s + G) ** 2 / G ** 4
        assert biquad.input_noise(frequency) == pytest.approx(expected, rel=1e-9)


def test_source_resistance_noise():
    biquad = butterworth(gm_in=0.0, gm_fw=0.0, gm_fb=0.0, damping=0.0, source_resistance=20e3, temperature_c=27.0)
    assert biquad.input_noise(1e4) == pytest.approx(4 * KT_27C * 20e3, rel=1e-6)


def test_snr():
    assert model.snr_db(2 * math.sqrt(2), 1e-3) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        model.snr_db(0.4, 0.0)


def test_noise_without_a_density_fails():
    with pytest.raises(ValueError, match="no noise"):
        model.band_noise(butterworth(), 100, 1e6)


def test_garbled_noise_fails():
    with pytest.raises(ValueError):
        model.integrate([1e3, 1e2], [1.0, 1.0], 1e2, 1e3)
    with pytest.raises(ValueError):
        model.integrate([1e2, 1e3], [1.0, -1.0], 1e2, 1e3)
    with pytest.raises(ValueError, match="covers"):
        model.integrate([1e2, 1e3], [1.0, 1.0], 10, 1e3)


# tables
def test_tables_refuse_garbled_points():
    with pytest.raises(ValueError, match="rise"):
        model.Spectrum([1e3, 1e3, 1e4], [1, 2, 3])
    with pytest.raises(ValueError, match="NaN"):
        model.Spectrum([1e3, 1e4], [1, np.nan])
    with pytest.raises(ValueError, match="positive"):
        model.Spectrum([0.0, 1e4], [1, 2])
    with pytest.raises(ValueError, match="covers"):
        model.Spectrum([1e3, 1e4], [1, 2]).at(2e4)
    with pytest.raises(ValueError):
        model.Biquad(*(model.Transconductor(G) for _ in range(4)), c1=-C1, c2=C2)


def test_spectrum_interpolates_over_log_frequency():
    spectrum = model.Spectrum([1e3, 1e5], [1.0, 3.0])
    assert spectrum.at(1e4) == pytest.approx(2.0)


# the bench's reading of its runs
def write_run(folder, vdd=1.8, noise=1e-24, cubic=1.0, mims=(5.5e-12, 11.0e-12)):
    """Run files of a known filter: G = 13 uS everywhere, C1 = C2 / 2 = 5.85 pF in total."""
    folder = Path(folder)
    (folder / bench.CORNER_FILE).write_text("corner = tt\nvdd = %g\ntemperature = 27\n" % vdd)

    frequency = np.geomspace(100, 1e7, 101)
    columns = [frequency] + [G * np.ones(101), np.zeros(101)] * 4
    np.savetxt(folder / "model_conductance.txt", np.array(columns).T)
    for name in ("in", "fw", "copy", "fb"):
        density = 2 * math.sqrt(noise) if name != "fw" else 0.0
        np.savetxt(folder / ("model_noise_%s.txt" % name), np.array([frequency, np.full(101, density)]).T)

    nodes = np.geomspace(1e5, 1e6, 21)
    omega = 2 * math.pi * nodes
    columns = [nodes, G * np.ones(21), omega * C1, np.zeros(21), omega * (C2 - bench.testmode.LOAD_F / 2),
               omega * mims[0], omega * mims[1]]
    np.savetxt(folder / "model_nodes.txt", np.array(columns).T)

    common = bench.gain_sweep_grid(vdd)
    (folder / "model_common_mode.log").write_text(
        "".join("modelcm %g %g\n" % (value, G * (1 + 0.01 * (value - vdd / 2))) for value in common))
    (folder / "model_trim.log").write_text(
        "trim_code = 19\n" + "".join("modeltrim %g %g\n" % (value, G * (1 - 0.002 * (value - vdd / 2)))
                                      for value in common))

    time = np.linspace(0, 4, 801)
    drive = np.interp(time, [0, 1, 3, 4], [0, 0.45, -0.45, 0])
    columns = [time]
    for name in ("low", "mid", "high", "fb"):
        columns += [drive, G * (drive + cubic * drive ** 3) if name == "low" else G * drive]
    np.savetxt(folder / "model_curves.txt", np.array(columns).T)


def test_fit_of_a_known_run(tmp_path):
    write_run(tmp_path)
    fitted = bench.fit(tmp_path)
    biquad = fitted["biquad"]
    assert biquad.c1 == pytest.approx(C1, rel=1e-6)
    assert biquad.c2 == pytest.approx(C2, rel=1e-6)
    assert biquad.cutoff(bench.REFERENCE_HZ) == pytest.approx(G / (2 * math.pi * math.sqrt(C1 * C2)), rel=1e-4)
    figures = dict(bench.model_figures(fitted))
    assert figures["model_parasitic_c1_pf"] == pytest.approx(0.35, rel=1e-6)
    assert figures["model_parasitic_c2_pf"] == pytest.approx(0.2, rel=1e-6)
    # three node-1 cells of 1e-24 A^2/Hz each, and the 20 kohm source
    density = 4 * KT_27C * 20e3 + 3e-24 / G ** 2
    assert figures["model_noise_uvrms"] == pytest.approx(1e6 * math.sqrt(density * (1e6 - 100)), rel=1e-4)
    assert figures["model_thd_low_db"] == pytest.approx(20 * math.log10(0.002 / 0.206), abs=0.01)
    assert figures["model_gain_dev_db"] == pytest.approx(-20 * math.log10(1 - 0.009), rel=1e-3)
    # the trimmed sweep falls to 0.9982 G at VDD and rises to 1.0018 G at 0 V
    assert figures["model_gain_dev_trimmed_db"] == pytest.approx(-20 * math.log10(1 - 0.0018), rel=1e-3)
    assert figures["model_trim_code"] == 19


@pytest.mark.parametrize("text, match", [
    ("trim_saturated = 0\n", "no code"),
    ("trim_code = 19.5\n", "no code"),
    ("trim_code = 64\n", "no code"),
    ("trim_code = nan\n", "no code"),
])
def test_fit_without_a_trim_code_fails(tmp_path, text, match):
    write_run(tmp_path)
    path = tmp_path / "model_trim.log"
    path.write_text(text + "".join(line for line in path.read_text().splitlines(keepends=True)
                                   if line.startswith("modeltrim")))
    with pytest.raises(measure.MeasureError, match=match):
        bench.fit(tmp_path)


def test_fit_without_trimmed_points_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model_trim.log").write_text("trim_code = 19\n")
    with pytest.raises(measure.MeasureError, match="modeltrim"):
        bench.fit(tmp_path)


def test_fit_of_a_run_without_noise_files_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model_noise_fb.txt").unlink()
    with pytest.raises(measure.MeasureError):
        bench.fit(tmp_path)


@pytest.mark.parametrize("case", ["model_conductance_nan.txt", "model_conductance_short_row.txt"])
def test_fit_of_garbled_conductance_fails(tmp_path, case):
    write_run(tmp_path)
    (tmp_path / "model_conductance.txt").write_text((CASES / case).read_text())
    with pytest.raises(ValueError):
        bench.fit(tmp_path)


def test_fit_without_common_mode_points_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model_common_mode.log").write_text((CASES / "model_common_mode_log_missing.txt").read_text())
    with pytest.raises(measure.MeasureError, match="modelcm"):
        bench.fit(tmp_path)


@pytest.mark.parametrize("log, cut", [("model_common_mode.log", 1), ("model_trim.log", 3)])
def test_fit_of_a_sweep_that_misses_a_rail_fails(tmp_path, log, cut):
    write_run(tmp_path)
    path = tmp_path / log
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-cut]))
    with pytest.raises(measure.MeasureError, match="VDD"):
        bench.fit(tmp_path)


def test_fit_of_a_ramp_that_is_not_static_fails(tmp_path):
    write_run(tmp_path)
    columns = np.loadtxt(tmp_path / "model_curves.txt").T
    columns[2][:200] *= 1.05
    np.savetxt(tmp_path / "model_curves.txt", columns.T)
    with pytest.raises(measure.MeasureError, match="not static"):
        bench.fit(tmp_path)


def test_operating_point_from_the_log():
    point = bench.operating_point((CASES / "model_nodes_log_good.txt").read_text())
    assert point["vref_in"] == pytest.approx(0.743171)
    assert point["node1"] == pytest.approx(1.07708)
    assert point["ib_fw"] == pytest.approx(1.03139e-6)


@pytest.mark.parametrize("case", ["model_nodes_log_garbled.txt", "model_nodes_log_short.txt"])
def test_garbled_operating_point_fails(case):
    with pytest.raises(measure.MeasureError):
        bench.operating_point((CASES / case).read_text())


def test_common_mode_grid_ends_at_both_rails():
    grid = bench.gain_sweep_grid(1.71)
    assert grid[0] == 0 and grid[-1] == pytest.approx(1.71)
    assert max(np.diff(grid)) <= bench.GAIN_SWEEP_STEP_V + 1e-12


def test_decks_drive_each_cell_at_the_filter_point():
    class Corner:
        name, vdd, header, netlist = "tt", 1.8, Path("/header.spice"), Path("/cells.spice")

    point = bench.operating_point((CASES / "model_nodes_log_good.txt").read_text())
    cells = bench.cells_deck(Corner, point)
    assert "xfw inp_fw inn_fw op_fw on_fw vhalf vref_int ib_fw" in cells
    assert "vcm_fb cm_fb 0 1.07748" in cells
    assert "vop_fb op_fb 0 1.07708" in cells
    assert "ed_mid inn_mid cm_mid inp_mid cm_mid -1" in cells
    assert cells.count("noise v(") == 4
    curves = bench.curves_deck(Corner, point)
    assert "vcm_low cm_low 0 0.3" in curves and "vcm_high cm_high 0 1.5" in curves
    trimmed = bench.trim_deck(Corner, point, "* the search")
    assert "vop outp 0 1.07708" in trimmed and "vptrim5 ptrim5 0 {vdd}" in trimmed
    assert trimmed.index("* the search") < trimmed.index(".control")


def test_bench_without_its_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "not set" in result.stderr


class _Corner:
    def __init__(self, folder):
        self.folder = Path(folder)


@pytest.mark.parametrize("lines, passes", [
    (["Warning: singular matrix:  check nodes xmid.xn.vcn", "Note: Simulation executed from .control section"], True),
    (["Warning: singular matrix:  check nodes xmid.xn.vcn", "Error: no such vector g_real",
      "Note: Simulation executed from .control section"], False),
    (["Warning: singular matrix:  check nodes xmid.xn.vcn"], False),
])
def test_common_mode_sweep_lets_only_singular_warnings_through(tmp_path, monkeypatch, lines, passes):
    (tmp_path / "model_common_mode.log").write_text("\n".join(lines) + "\n")

    def failing_run(corner, name, text):
        raise bench.tester_run.BenchError("%s.sp failed" % name)

    monkeypatch.setattr(bench.tester_run, "run", failing_run)
    if passes:
        assert "singular" in bench.run_common_mode(_Corner(tmp_path), "")
    else:
        with pytest.raises(bench.tester_run.BenchError):
            bench.run_common_mode(_Corner(tmp_path), "")
