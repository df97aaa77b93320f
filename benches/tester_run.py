"""Whole-filter decks with the production tester attached, and their ngspice runs."""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ("spice/gm_r2r.sp", "spice/diverserailfilter.sp", "benches/fixture.sp")
TEST_EN = "xdut.test_en"
TIMEOUT_S = 1800

# Lines that void a run although ngspice may still exit with 0. Icarus runs once per
# process, and a second analysis leaves the controller dead with only a message.
FAILURES = re.compile(r"(?im)^.*(error|fatal|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"singular matrix|can't find|can not be reused|co-simulator).*$")


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environ=os.environ):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError("%s not set" % ", ".join(missing))
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number: %r" % environ["SIGNOFF_VDD"]) from None
    if not 1.0 < vdd < 2.5:
        raise BenchError("SIGNOFF_VDD = %g V is no supply of this filter" % vdd)
    corner = Corner(environ["SIGNOFF_CORNER"], vdd, Path(environ["SIGNOFF_HEADER"]).resolve(),
                    Path(environ["SIGNOFF_NETLIST"]).resolve(), Path(environ["SIGNOFF_DIR"]).resolve())
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError("%s does not exist" % path)
    corner.folder.mkdir(parents=True, exist_ok=True)
    return corner


def top_level(root=ROOT, files=TOP_LEVEL):
    """The filter above its cells (or the given files), with $ROOT filled in as plain decks get it from sign-off."""
    parts = []
    for name in files:
        text = (root / name).read_text()
        parts.append("* from %s\n%s" % (name, text.replace("$ROOT", str(root))))
    return "\n".join(parts)


def tester(entry):
    """Supply, the filter in its fixture, controller pins from a frame, and the force-measure units.

    The force units hold both pads at VDD/2 through 100 ohm for the whole run, and their
    currents are read as vforcep#branch and vforcen#branch (positive out of the chip).
    """
    return """
vdd vdd 0 {vdd}
xdut inp inn outp outn ib sclk sdi rst_n tstp tstn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 vdd 0
+ diverserailfilter

* controller pins
vsclk sclk_src 0 %s
vsdi sdi_src 0 %s
vrst rst_src 0 %s

* force-measure units on the test pads
vforcep forcep 0 {vdd/2}
vforcen forcen 0 {vdd/2}
rforcep tstp forcep 100
rforcen tstn forcen 100
""" % (entry.sclk.pwl(), entry.sdi.pwl(), entry.rst_n.pwl())


def deck(title, corner, body, control, files=TOP_LEVEL):
    return "\n".join([
        title,
        ".include %s" % corner.header,
        ".include %s" % corner.netlist,
        top_level(files=files),
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def run(corner, name, text):
    """Run NAME.sp in the corner's folder and return the log; any sign of failure raises."""
    (corner.folder / (name + ".sp")).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=corner.folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError("%s.sp ran longer than %d s" % (name, TIMEOUT_S)) from None
    log = result.stdout + result.stderr
    (corner.folder / (name + ".log")).write_text(log)
    check_log(name, log, result.returncode)
    return log


def check_log(name, log, returncode):
    failures = [match.group(0).strip() for match in FAILURES.finditer(log)]
    if returncode != 0 or failures:
        tail = failures or log.strip().splitlines()[-10:]
        raise BenchError("%s.sp failed (exit %d):\n%s" % (name, returncode, "\n".join(tail[:10])))


def check_mode(time, test_en, vdd, high, low):
    """Raise unless test_en is above 0.9 VDD over every window in high and under 0.1 VDD over every one in low."""
    time = np.asarray(time)
    test_en = np.asarray(test_en)
    for windows, wanted in ((high, True), (low, False)):
        for start, stop in windows:
            inside = test_en[(time >= start) & (time <= stop)]
            if inside.size == 0:
                raise measure.MeasureError("no test_en samples from %.3g to %.3g s" % (start, stop))
            if wanted and np.min(inside) < 0.9 * vdd:
                raise BenchError("test mode was not entered or not held: test_en falls to %.3f V "
                                 "between %.3g and %.3g s" % (np.min(inside), start, stop))
            if not wanted and np.max(inside) > 0.1 * vdd:
                raise BenchError("the filter is in test mode where normal mode is due: test_en reaches "
                                 "%.3f V between %.3g and %.3g s" % (np.max(inside), start, stop))


def report(bench, figures):
    """Print each (name, value) as 'name = value' and return 0; a value that is not finite fails."""
    if not all(math.isfinite(value) for _, value in figures):
        print("%s bench: a figure is not finite: %r" % (bench, figures), file=sys.stderr)
        return 1
    for name, value in figures:
        print("%s = %.4g" % (name, value))
    return 0
