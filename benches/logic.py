#!/usr/bin/env python3
"""Icarus run of the test controller's self-checking testbench, for signoff."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "test_ctrl.sv"
TESTBENCH = ROOT / "rtl" / "test_ctrl_tb.sv"
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def parse(text):
    """The two figures the testbench prints last, each exactly once."""
    values = {}
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"\s*(\w+) = (\d+)\s*", line)
        if not match:
            raise BenchError("garbled line: %r" % line)
        if name in values:
            raise BenchError("%s printed twice" % name)
        values[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError("the testbench printed no %s" % " or ".join(missing))
    return values


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-20:]
        raise BenchError("%s exited with %d:\n%s" % (command[0], result.returncode, "\n".join(tail)))
    return result.stdout


def simulate(rtl, testbench, workdir):
    image = workdir / "test_ctrl_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(testbench)], workdir / "iverilog.log")
    return run(["vvp", "-n", str(image)], workdir / "vvp.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--testbench", type=Path, default=TESTBENCH)
    parser.add_argument("--log", type=Path, help="parse this simulation log instead of running one")
    args = parser.parse_args()

    try:
        if args.log:
            text = args.log.read_text()
        elif os.environ.get("SIGNOFF_DIR"):
            text = simulate(args.rtl, args.testbench, Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as workdir:
                text = simulate(args.rtl, args.testbench, Path(workdir))
        values = parse(text)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print("logic bench: %s" % error, file=sys.stderr)
        return 1

    for name in FIGURES:
        print("%s = %d" % (name, values[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
