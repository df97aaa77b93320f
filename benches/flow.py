#!/usr/bin/env python3
"""test_ctrl through the stock OpenROAD flow on sky130hd, for signoff."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
RUN = Path("sky130hd") / "test_ctrl" / "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 1800
SLACK_TIMEOUT_S = 300


class BenchError(Exception):
    pass


# report parsing
def route_violations(log_text, report_text):
    """Violations after the detailed router's last iteration, which its DRC report must list too."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)", log_text)
    if not counts:
        raise BenchError("the route log gives no violation count")
    match = re.fullmatch(r"(\d+)\.?", counts[-1])
    if not match:
        raise BenchError("garbled violation count: %r" % counts[-1])
    count = int(match.group(1))
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if listed != count:
        raise BenchError("the route log counts %d violations and the DRC report lists %d" % (count, listed))
    return count


def slack_tables(text):
    """The slack of every path group, in ns, by (corner, check), from slack.tcl's output."""
    tables = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        header = re.fullmatch(r"corner (\w+) (setup|hold)", " ".join(words))
        if header:
            current = (header.group(1), header.group(2))
            if current in tables:
                raise BenchError("corner %s %s printed twice" % current)
            tables[current] = []
            continue
        if current is None or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(words) != 2:
            raise BenchError("garbled line: %r" % line)
        try:
            slack = float(words[1])
        except ValueError:
            raise BenchError("garbled slack: %r" % line) from None
        if not math.isfinite(slack):
            raise BenchError("no constrained path in group %s at %s %s" % ((words[0],) + current))
        tables[current].append(slack)
    return tables


def worst_slack(tables, check, corners=CORNERS):
    """The worst slack of one check over every path group at every corner."""
    values = []
    for corner in corners:
        rows = tables.get((corner, check))
        if not rows:
            raise BenchError("no %s slack at the %s corner" % (check, corner))
        values += rows
    return min(values)


# flow runs
def run(command, log, timeout):
    # abc, inside yosys, hangs without TMPDIR when TERM is unset.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, timeout=timeout)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-20:]
        raise BenchError("the flow's make exited with %d (%s):\n%s" % (result.returncode, log, "\n".join(tail)))
    return log.read_text(errors="replace")


def flow_makefile():
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise BenchError("missing tool: %s" % tool)
    makefile = Path(os.environ.get("FLOW_HOME", ""), "Makefile")
    if not os.environ.get("FLOW_HOME") or not makefile.is_file():
        raise BenchError("FLOW_HOME does not name the flow's folder")
    return makefile


def read_report(path):
    if not path.is_file():
        raise BenchError("no %s" % path)
    return path.read_text(errors="replace")


def main():
    figures = {}
    failed = False
    record = Path(os.environ.get("SIGNOFF_DIR") or WORK)

    try:
        make = ["make", "-s", "-f", str(flow_makefile()), "DESIGN_CONFIG=%s" % CONFIG]

        # Stale results would let make skip a step, so every run starts from an empty folder.
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        record.mkdir(parents=True, exist_ok=True)
        run(make, WORK / "flow.log", FLOW_TIMEOUT_S)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print("flow bench: %s" % error, file=sys.stderr)
        return 1

    # routing
    try:
        log_text = read_report(WORK / "logs" / RUN / "5_2_route.log")
        report_text = read_report(WORK / "reports" / RUN / "5_route_drc.rpt")
        figures["route_violations"] = "%d" % route_violations(log_text, report_text)
    except (BenchError, OSError) as error:
        print("flow bench: %s" % error, file=sys.stderr)
        failed = True

    # slack at both corners
    try:
        text = run(make + ["run", "RUN_SCRIPT=%s" % SLACK_SCRIPT, "RUN_LOG_NAME_STEM=slack"],
                   record / "slack.log", SLACK_TIMEOUT_S)
        tables = slack_tables(text)
        setup, hold = worst_slack(tables, "setup"), worst_slack(tables, "hold")
        figures["setup_slack_ns"] = "%.4f" % setup
        figures["hold_slack_ns"] = "%.4f" % hold
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print("flow bench: %s" % error, file=sys.stderr)
        failed = True

    for name, value in figures.items():
        print("%s = %s" % (name, value))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
