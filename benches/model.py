#!/usr/bin/env python3
"""Model agreement: the model's cutoff, fitted to gm_r2r and node runs, against the whole filter's."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# The project root goes ahead of benches/, whose model.py is this file, so that `import model`
# finds the package. Import it before testmode, which puts benches/ first again.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
import measure  # noqa: E402
import tester_run  # noqa: E402
import testmode  # noqa: E402
from tester import frame, trim  # noqa: E402

RAIL_MARGIN_V = 0.3
THD_AMPLITUDE_VPP = 0.4
NOISE_BAND_HZ = (100.0, 1e6)
REFERENCE_HZ = 1e3
GAIN_SWEEP_STEP_V = 0.025
GAIN_SWEEP_HZ = 10e3
# Node admittances and the damping copy's excess phase are read at the design cutoff.
NODE_HZ = 250e3
# Differential sweep of the DC curves, as a slow transient ramp: a DC sweep of gm_r2r falls
# back to gmin stepping at every point and costs a minute per curve.
CURVE_PEAK_V = 0.45
RAMP_S = 400e-6
RAMP_START_S = 10e-6
RAMP_STEP_S = 2e-6
HYSTERESIS_LIMIT = 0.01
FIT_RESIDUAL_LIMIT = 0.01
# The fixture's 10 kohm per input side.
SOURCE_RESISTANCE_OHM = 20e3
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa", "set skywaterpdk")
CELL_FILES = ("spice/gm_r2r.sp",)
FILTER_FILES = ("spice/gm_r2r.sp", "spice/diverserailfilter.sp")
SINGULAR = re.compile(r"(?i)^warning: singular matrix")
CURRENT = "@m.xa.xmp%s.msky130_fd_pr__pfet_01v8_lvt[id]"
CORNER_FILE = "model_corner.txt"
TRIM_SEARCH = ROOT / "build" / "benches" / "trim_cell.inc"


def common_modes(vdd):
    return (("low", RAIL_MARGIN_V), ("mid", vdd / 2), ("high", vdd - RAIL_MARGIN_V))


def spiceinit(folder):
    """Give the run folder sign-off's ngspice settings unless it has its own."""
    path = Path(folder) / ".spiceinit"
    if not path.exists():
        path.write_text("\n".join(SPICEINIT) + "\n")


def plain_deck(title, corner, files, body, control):
    """A deck of the given project files without the tester, at the model's tighter reltol."""
    return tester_run.deck(title, corner, ".option reltol=1e-4 klu\n" + body, control, files)


# Node admittances and operating point of the filter core
def nodes_deck(corner, found):
    """Two filter cores: one driven at node 1 with node 2 shorted, one the other way round.

    A 1 F floating capacitor shorts a node differentially and leaves its common mode to the CMFB.
    """
    cores = []
    for name, driven, shorted in (("a", ("n1p{0}", "n1n{0}"), ("outp{0}", "outn{0}")),
                                  ("b", ("outp{0}", "outn{0}"), ("n1p{0}", "n1n{0}"))):
        driven = [node.format(name) for node in driven]
        shorted = [node.format(name) for node in shorted]
        cores.append("""
x{0} in{0} in{0} outp{0} outn{0} ib{0} low{0} low{0} tst{0} tst{0} low{0} low{0} low{0} low{0} low{0} vdd
+ n1p{0} n1n{0} n1p{0} n1n{0}
+ outp{0} outn{0} vdd 0 diverserailfilter_core
iib{0} 0 ib{0} 1u
vin{0} in{0} 0 {{vdd/2}}
vlow{0} low{0} 0 0
vtst{0} tst{0} 0 {{vdd/2}}
cshort{0} {3} {4} 1
iinj{0}p 0 {1} dc 0 ac 0.5
iinj{0}n 0 {2} dc 0 ac 0.5 180
""".format(name, driven[0], driven[1], shorted[0], shorted[1]))
    body = "\n".join(["vdd vdd 0 {vdd}"] + cores + ["* the integrating MIMs alone", testmode.mim_lines(found)])
    currents = "\n".join("let ib_%s = %s" % (name, CURRENT % name) for name in ("in", "fw", "fb"))
    control = """
op
%s
echo "modelop $&v(xa.vref_in) $&v(xa.vref_int) $&v(xa.vhalf) $&v(n1pa) $&v(n1na) $&v(outpa) $&v(outna) $&ib_in $&ib_fw $&ib_fb"
save n1pa n1na outpb outnb i(vmim1p) i(vmim1n) i(vmim2p) i(vmim2n)
ac dec 20 100k 1meg
let y1 = 0.5 / (v(n1pa) - v(n1na))
let y2 = 0.5 / (v(outpb) - v(outnb))
let mim1 = mag(i(vmim1p) - i(vmim1n)) / 2
let mim2 = mag(i(vmim2p) - i(vmim2n)) / 2
wrdata model_nodes.txt real(y1) imag(y1) real(y2) imag(y2) mim1 mim2
""" % currents
    return plain_deck("model_nodes: node admittances and operating point of the filter core", corner,
                      FILTER_FILES, body, control)


def operating_point(log):
    values = measure.read_points(log, "modelop")[-1]
    if len(values) != 10:
        raise measure.MeasureError("the operating point line holds %d values, not 10" % len(values))
    vref_in, vref_int, vhalf, n1p, n1n, outp, outn, ib_in, ib_fw, ib_fb = values
    point = {"vref_in": vref_in, "vref_int": vref_int, "vhalf": vhalf, "node1": (n1p + n1n) / 2,
             "node2": (outp + outn) / 2, "ib_in": abs(ib_in), "ib_fw": abs(ib_fw), "ib_fb": abs(ib_fb)}
    for name, value in point.items():
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError("operating point %s = %r" % (name, value))
    return point


# gm_r2r alone at the filter's operating point
def ramp():
    start, peak = RAMP_START_S, CURVE_PEAK_V / 2
    points = [(0, 0), (start, 0), (start + RAMP_S, peak), (start + 3 * RAMP_S, -peak), (start + 4 * RAMP_S, 0)]
    return "pwl(%s)" % " ".join("%.9g %.6g" % point for point in points)


def transconductor(name, inputs_at, vcm, vref, ib, outputs_at, drive=""):
    """gm_r2r driven differentially around inputs_at, outputs held by sources at outputs_at.

    inp = cm + v(vd), inn = cm - v(vd), so vd's AC of 0.5 is 1 V differential. Each output
    source's current is copied to a node (1 V per A) for the noise analysis.
    """
    return """
vcm_{0} cm_{0} 0 {1:.6g}
vd_{0} inp_{0} cm_{0} dc 0 ac 0.5 {6}
ed_{0} inn_{0} cm_{0} inp_{0} cm_{0} -1
iib_{0} 0 ib_{0} {4:.6g}
vop_{0} op_{0} 0 {5:.6g}
von_{0} on_{0} 0 {5:.6g}
hop_{0} sop_{0} 0 vop_{0} 1
hon_{0} son_{0} 0 von_{0} 1
x{0} inp_{0} inn_{0} op_{0} on_{0} {2} {3} ib_{0} 0 0 0 0 0 vdd
+ sn1_{0} sn2_{0} sp1_{0} sp2_{0} vdd 0 gm_r2r
""".format(name, inputs_at, vcm, vref, ib, outputs_at, drive)


def references(point):
    return ["vdd vdd 0 {vdd}",
            "vref_in vref_in 0 %.6g" % point["vref_in"],
            "vref_int vref_int 0 %.6g" % point["vref_int"],
            "vhalf vhalf 0 %.6g" % point["vhalf"]]


def input_cell(name, common, point, drive=""):
    """gm_in at one input common mode, its vcm port on the input's own."""
    return transconductor(name, common, "cm_%s" % name, "vref_in", point["ib_in"], point["node1"], drive)


def integrator_cells(point, drive=""):
    """gm_fw with its damping copy, and gm_fb, at the integrator nodes' common modes."""
    return [transconductor("fw", point["node1"], "vhalf", "vref_int", point["ib_fw"], point["node2"]),
            "xcopy sn1_fw sn2_fw sp1_fw sp2_fw ocp ocn vdd 0 outcopy",
            "vocp ocp 0 %.6g" % point["node1"],
            "vocn ocn 0 %.6g" % point["node1"],
            "hocp socp 0 vocp 1",
            "hocn socn 0 vocn 1",
            transconductor("fb", point["node2"], "vhalf", "vref_int", point["ib_fb"], point["node1"], drive)]


def cells_deck(corner, point):
    """G against frequency and output noise of gm_in at mid-rail, gm_fw, its copy and gm_fb."""
    parts = references(point) + [input_cell("mid", corner.vdd / 2, point)] + integrator_cells(point)
    # Noise first: a save list keeps the noise vectors out of later analyses. KLU, which the
    # header and plain_deck select, stops .noise, so this run goes back to Sparse.
    control = """
option sparse
noise v(sop_mid, son_mid) vd_mid dec 20 %(low)g %(high)g
setplot previous
wrdata model_noise_in.txt onoise_spectrum
noise v(sop_fw, son_fw) vd_fw dec 20 %(low)g %(high)g
setplot previous
wrdata model_noise_fw.txt onoise_spectrum
noise v(socp, socn) vd_fw dec 20 %(low)g %(high)g
setplot previous
wrdata model_noise_copy.txt onoise_spectrum
noise v(sop_fb, son_fb) vd_fb dec 20 %(low)g %(high)g
setplot previous
wrdata model_noise_fb.txt onoise_spectrum

save i(vop_mid) i(von_mid) i(vop_fw) i(von_fw) i(vocp) i(vocn) i(vop_fb) i(von_fb)
ac dec 20 %(low)g 10meg
let g_in = (i(vop_mid) - i(von_mid)) / 2
let g_fw = (i(vop_fw) - i(von_fw)) / 2
let g_copy = (i(vocp) - i(vocn)) / 2
let g_fb = (i(vop_fb) - i(von_fb)) / 2
wrdata model_conductance.txt real(g_in) imag(g_in) real(g_fw) imag(g_fw) real(g_copy) imag(g_copy) real(g_fb) imag(g_fb)
""" % {"low": NOISE_BAND_HZ[0], "high": NOISE_BAND_HZ[1]}
    return plain_deck("model_cells: G and noise of gm_r2r and outcopy at the filter's operating point", corner,
                      CELL_FILES, "\n".join(parts), control)


def common_mode_sweep(corner, source, pads, label):
    """Control text: G at 10 kHz on every point of the common-mode grid, printed as LABEL lines.

    Every operating point starts from gmin stepping, because plain Newton iteration fails at
    the common modes where one cell's bias is zero and its failed try only costs time.
    """
    grid = " ".join("%.6g" % value for value in gain_sweep_grid(corner.vdd))
    return """
option noopiter
save i(%(p)s) i(%(n)s)
setplot const
compose commons values %(grid)s
let index = 0
let common = 0
while index < length(commons)
  setplot const
  let common = commons[index]
  alter %(source)s dc = $&common
  ac lin 1 %(hz)g %(hz)g
  let g_real = real(i(%(p)s) - i(%(n)s)) / 2
  echo "%(label)s $&const.common $&g_real"
  setplot const
  destroy all
  let index = index + 1
end
""" % {"grid": grid, "hz": GAIN_SWEEP_HZ, "source": source, "p": pads[0], "n": pads[1], "label": label}


def common_mode_deck(corner, point):
    """G of gm_in at 10 kHz over the input common mode, from 0 V to VDD."""
    parts = references(point) + [input_cell("mid", corner.vdd / 2, point)]
    control = common_mode_sweep(corner, "vcm_mid", ("vop_mid", "von_mid"), "modelcm")
    return plain_deck("model_common_mode: G of gm_in over the input common mode", corner,
                      CELL_FILES, "\n".join(parts), control)


def trim_deck(corner, point, search):
    """G of gm_in at 10 kHz over the input common mode after the tester's P trim search.

    The search drives the tester's names (vcmin, vdiff, vptrim0 to vptrim5, the pads vop and
    von) and hands the corner back with its code applied.
    """
    trims = ["vptrim%d ptrim%d 0 0" % (bit, bit) for bit in range(5)] + ["vptrim5 ptrim5 0 {vdd}"]
    parts = references(point) + ["""
vcmin cm 0 {vdd/2}
vdiff inp cm dc 0 ac 0.5
ediff inn cm inp cm -1
iib 0 ib %(ib).6g
vop outp 0 %(node).6g
von outn 0 %(node).6g
xin inp inn outp outn cm vref_in ib ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 sn1 sn2 sp1 sp2 vdd 0
+ gm_r2r
""" % {"ib": point["ib_in"], "node": point["node1"]}] + trims + [search]
    control = common_mode_sweep(corner, "vcmin", ("vop", "von"), "modeltrim")
    return plain_deck("model_trim: G of gm_in over the input common mode after the P trim search", corner,
                      CELL_FILES, "\n".join(parts), control)


def curves_deck(corner, point):
    """Large-signal curves of gm_in at three common modes and of gm_fb, by a slow ramp."""
    parts = references(point)
    for name, common in common_modes(corner.vdd):
        parts.append(input_cell(name, common, point, ramp()))
    parts.append(transconductor("fb", point["node2"], "vhalf", "vref_int", point["ib_fb"], point["node1"], ramp()))
    names = [name for name, _ in common_modes(corner.vdd)] + ["fb"]
    saves = " ".join("inp_{0} inn_{0} i(vop_{0}) i(von_{0})".format(name) for name in names)
    lets = "\n".join("let d_{0} = v(inp_{0}) - v(inn_{0})\nlet i_{0} = (i(vop_{0}) - i(von_{0})) / 2".format(name)
                     for name in names)
    columns = " ".join("d_{0} i_{0}".format(name) for name in names)
    control = """
save %s
tran %g %g 0 %g
%s
wrdata model_curves.txt %s
""" % (saves, RAMP_STEP_S, RAMP_START_S + 4 * RAMP_S, RAMP_STEP_S, lets, columns)
    return plain_deck("model_curves: DC curves of gm_in and gm_fb by a slow differential ramp", corner,
                      CELL_FILES, "\n".join(parts), control)


def gain_sweep_grid(vdd):
    count = int(math.floor(vdd / GAIN_SWEEP_STEP_V + 1e-9))
    grid = [index * GAIN_SWEEP_STEP_V for index in range(count + 1)]
    if vdd - grid[-1] > 1e-9:
        grid.append(vdd)
    return grid


# The whole filter with its controller in reset, for the transistor cutoff
def filter_deck(corner):
    still = frame.Waveform([0.0], [0.0])
    reset = frame.Frame(still, still, still, 0.0, 0.0)
    body = "\n".join([
        tester_run.tester(reset),
        "* inputs at mid-rail, 1 V differential AC",
        "vip ip_src 0 dc {vdd/2} ac 0.5",
        "vin in_src 0 dc {vdd/2} ac 0.5 180",
        ".option reltol=1e-4 klu",
    ])
    # One analysis only, because Icarus runs in the first analysis of an ngspice process.
    control = """
save outp outn
ac dec 200 1k 3meg
let gain = mag(v(outp) - v(outn))
wrdata model_filter.txt gain
"""
    return tester_run.deck("model_filter: whole filter in normal mode, AC at mid-rail", corner, body, control)


def run_common_mode(corner, text, name="model_common_mode"):
    """Run a common-mode sweep, letting singular-matrix warnings through and nothing else.

    Where the N cell's bias is zero (low common mode at ss_cold) its diode vcn carries nothing,
    and the operating point passes a singular matrix before gmin stepping converges. A point
    that does not converge aborts the run with an error, which still fails here, and fit()
    checks that every point of the grid came back.
    """
    try:
        return tester_run.run(corner, name, text)
    except tester_run.BenchError:
        log = (corner.folder / (name + ".log")).read_text()
        failures = [match.group(0).strip() for match in tester_run.FAILURES.finditer(log)]
        if not failures or not all(SINGULAR.match(line) for line in failures) or "Simulation executed" not in log:
            raise
        print("model bench: %d singular-matrix warnings in %s, every point converged"
              % (len(failures), name), file=sys.stderr)
        return log


# Fit
def common_mode_table(log, tag, vdd, name):
    """G_in against the input common mode from a sweep's TAG lines, which must span 0 V to VDD."""
    sweep = np.array(measure.read_points(log, tag))
    if sweep.ndim != 2 or sweep.shape[1] != 2:
        raise measure.MeasureError("garbled %s sweep" % tag)
    count = len(gain_sweep_grid(vdd))
    if sweep.shape[0] != count or abs(sweep[0, 0]) > 1e-9 or abs(sweep[-1, 0] - vdd) > 1e-6:
        raise measure.MeasureError("the %s sweep does not run from 0 V to VDD in %d points" % (tag, count))
    return model.Table(sweep[:, 0], sweep[:, 1], name)


def trim_result(log):
    """The code that the trim search printed, which must be a whole number from 0 to 63."""
    found = measure.figures(log)
    code = found.get("trim_code")
    if code is None or not math.isfinite(code) or code != round(code) or not 0 <= code <= trim.TOP:
        raise measure.MeasureError("the trim search gave no code (trim_code = %r)" % code)
    return int(code)


def curve_segments(inputs, currents):
    """The falling ramp (+peak to -peak) as a rising curve, and its misfit against the rising start."""
    top, bottom = int(np.argmax(inputs)), int(np.argmin(inputs))
    if not 0 < top < bottom:
        raise measure.MeasureError("the ramp does not rise and then fall")
    falling = slice(top, bottom + 1)
    order = np.argsort(inputs[falling])
    x, y = inputs[falling][order], currents[falling][order]
    if np.any(np.diff(x) <= 0):
        keep = np.concatenate(([True], np.diff(x) > 0))
        x, y = x[keep], y[keep]
    rising_x, rising_y = inputs[:top + 1], currents[:top + 1]
    ahead = rising_x > 0.1 * x[-1]
    if not np.any(ahead):
        raise measure.MeasureError("the ramp's rising start is missing")
    hysteresis = float(np.max(np.abs(np.interp(rising_x[ahead], x, y) - rising_y[ahead])) / np.max(np.abs(y)))
    return x, y, hysteresis


def write_corner(corner, temperature):
    (corner.folder / CORNER_FILE).write_text("corner = %s\nvdd = %.6g\ntemperature = %.6g\n"
                                             % (corner.name, corner.vdd, temperature))


def read_corner(folder):
    found = measure.figures((Path(folder) / CORNER_FILE).read_text())
    for name in ("vdd", "temperature"):
        if name not in found or not math.isfinite(found[name]):
            raise measure.MeasureError("%s has no %s" % (CORNER_FILE, name))
    return found["vdd"], found["temperature"]


def node_capacitances(folder, damping):
    """Total differential C of each node from its admittance, with the damping copy's part of Y1 taken out."""
    frequency, y1_real, y1_imag, y2_real, y2_imag, mim1, mim2 = measure.read_columns(Path(folder) / "model_nodes.txt", 7)
    omega = 2 * math.pi * NODE_HZ
    y1 = np.interp(NODE_HZ, frequency, y1_imag)
    y2 = np.interp(NODE_HZ, frequency, y2_imag)
    c1 = (y1 - damping.at(NODE_HZ).imag) / omega
    c2 = y2 / omega + testmode.LOAD_F / 2
    mims = (testmode.mim_capacitance(frequency, mim1, NODE_HZ), testmode.mim_capacitance(frequency, mim2, NODE_HZ))
    return c1, c2, mims


def fit(folder):
    """The model of one corner from the files its runs left in `folder`."""
    folder = Path(folder)
    vdd, temperature = read_corner(folder)

    columns = measure.read_columns(folder / "model_conductance.txt", 9)
    frequency = columns[0]
    conductance = {name: model.Spectrum(frequency, columns[1 + 2 * index] + 1j * columns[2 + 2 * index], name)
                   for index, name in enumerate(("gm_in", "gm_fw", "damping", "gm_fb"))}
    noise = {}
    for name, file in (("gm_in", "in"), ("gm_fw", "fw"), ("damping", "copy"), ("gm_fb", "fb")):
        noise_frequency, density = measure.read_columns(folder / ("model_noise_%s.txt" % file), 2)
        # The output is v(sop) - v(son) at 1 V per A, i_outp - i_outn, twice the differential current.
        noise[name] = model.Spectrum(noise_frequency, (density / 2) ** 2, name)
    cells = {name: model.Transconductor(conductance[name], noise[name], name) for name in conductance}
    if any(cells[name].conductance.y[0].real <= 0 for name in cells):
        raise measure.MeasureError("a transconductance is not positive at low frequency")

    c1, c2, mims = node_capacitances(folder, cells["damping"])
    biquad = model.Biquad(cells["gm_in"], cells["gm_fw"], cells["gm_fb"], cells["damping"], c1, c2,
                          SOURCE_RESISTANCE_OHM, temperature)

    common_mode_gain = common_mode_table((folder / "model_common_mode.log").read_text(), "modelcm", vdd,
                                         "G_in over common mode")
    trim_log = (folder / "model_trim.log").read_text()
    trimmed_gain = common_mode_table(trim_log, "modeltrim", vdd, "G_in over common mode after the trim")
    trim_code = trim_result(trim_log)

    columns = measure.read_columns(folder / "model_curves.txt", 9)
    curves, quality = {}, {}
    for index, name in enumerate(("low", "mid", "high", "fb")):
        x, y, hysteresis = curve_segments(columns[1 + 2 * index], columns[2 + 2 * index])
        curves[name] = model.fit_curve(x, y)
        quality[name] = (hysteresis, model.fit_residual(curves[name], x, y))
        if hysteresis > HYSTERESIS_LIMIT or quality[name][1] > FIT_RESIDUAL_LIMIT:
            raise measure.MeasureError("the %s curve is not static or not fitted: hysteresis %.3g, misfit %.3g"
                                       % (name, hysteresis, quality[name][1]))
    return {"vdd": vdd, "biquad": biquad, "common_mode_gain": common_mode_gain, "trimmed_gain": trimmed_gain,
            "trim_code": trim_code, "curves": curves, "quality": quality, "mims": mims}


def model_figures(fitted):
    vdd = fitted["vdd"]
    biquad = fitted["biquad"]
    curves = fitted["curves"]
    noise = model.band_noise(biquad, *NOISE_BAND_HZ)
    figures = [
        ("fc_model_khz", biquad.cutoff(REFERENCE_HZ) / 1e3),
        ("model_gain_dev_db", model.gain_deviation_db(fitted["common_mode_gain"], vdd / 2)),
        ("model_gain_dev_trimmed_db", model.gain_deviation_db(fitted["trimmed_gain"], vdd / 2)),
        ("model_trim_code", fitted["trim_code"]),
        ("model_noise_uvrms", noise * 1e6),
        ("model_thd_low_db", model.filter_thd_db(curves["low"], curves["fb"], THD_AMPLITUDE_VPP)),
        ("model_thd_high_db", model.filter_thd_db(curves["high"], curves["fb"], THD_AMPLITUDE_VPP)),
        ("model_g_in_us", abs(biquad.input.at(REFERENCE_HZ)) * 1e6),
        ("model_g_fb_us", abs(biquad.feedback.at(REFERENCE_HZ)) * 1e6),
        ("model_c1_pf", biquad.c1 * 1e12),
        ("model_c2_pf", biquad.c2 * 1e12),
        ("model_parasitic_c1_pf", (biquad.c1 - fitted["mims"][0]) * 1e12),
        ("model_parasitic_c2_pf", (biquad.c2 - fitted["mims"][1] - testmode.LOAD_F / 2) * 1e12),
    ]
    return figures


def temperature_from_environment(environ=os.environ):
    try:
        temperature = float(environ["SIGNOFF_TEMP"])
    except KeyError:
        raise tester_run.BenchError("SIGNOFF_TEMP not set") from None
    except ValueError:
        raise tester_run.BenchError("SIGNOFF_TEMP is not a number: %r" % environ["SIGNOFF_TEMP"]) from None
    if not -60 <= temperature <= 200:
        raise tester_run.BenchError("SIGNOFF_TEMP = %g C is out of range" % temperature)
    return temperature


def main():
    try:
        corner = tester_run.corner_from_environment()
        temperature = temperature_from_environment()
        spiceinit(corner.folder)
        write_corner(corner, temperature)
        found = testmode.integrating_caps((ROOT / "spice" / "diverserailfilter.sp").read_text())

        log = tester_run.run(corner, "model_nodes", nodes_deck(corner, found))
        point = operating_point(log)
        tester_run.run(corner, "model_cells", cells_deck(corner, point))
        run_common_mode(corner, common_mode_deck(corner, point))
        run_common_mode(corner, trim_deck(corner, point, TRIM_SEARCH.read_text()), "model_trim")
        tester_run.run(corner, "model_curves", curves_deck(corner, point))
        tester_run.run(corner, "model_filter", filter_deck(corner))

        fitted = fit(corner.folder)
        figures = model_figures(fitted)
        fc_model = dict(figures)["fc_model_khz"] * 1e3
        frequency, gain = measure.read_columns(corner.folder / "model_filter.txt", 2)
        fc_transistor = testmode.cutoff(frequency, gain)
        figures = [("fc_error_pct", 100 * abs(fc_model - fc_transistor) / fc_transistor),
                   ("fc_transistor_khz", fc_transistor / 1e3)] + figures
    except (tester_run.BenchError, measure.MeasureError, ValueError, OSError) as problem:
        print("model bench: %s" % problem, file=sys.stderr)
        return 1

    return tester_run.report("model", figures)


if __name__ == "__main__":
    sys.exit(main())
