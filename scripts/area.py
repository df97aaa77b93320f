#!/usr/bin/env python3
"""Write doc/datasheet_area.rst, the filter's area by block: drawn cells from the core's sign-off
report, the rest estimated from their devices, and the controller from the flow's report.

usage: scripts/area.py build/signoff/diverserailfilter_core/report.json build/flow/logs/sky130hd/test_ctrl/base/6_report.log
"""
import argparse
import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ("spice/diverserailfilter.sp", "spice/gm_r2r.sp", "build/cells/sqn.spice", "build/cells/sqp.spice",
            "build/cells/cmbias.spice", "build/cells/outcopy.spice", "build/cells/cmfb.spice",
            "build/cells/tgate.spice")
TOP = "diverserailfilter_core"
DRAWN = ("sqn", "sqp", "cmbias")
MIM_FF_PER_UM2 = 2.0
# Footprint of one device before wells, taps and wiring, in um: a transistor's gate grows by
# its source and drain contacts along L and by the diffusion's enclosure across W; a
# res_high_po_0p35 leg by its two contact heads and the spacing to the next leg.
MOS_EXTRA_L_UM = 1.0
MOS_EXTRA_W_UM = 0.5
RESISTOR_WIDTH_UM = 0.35
RESISTOR_EXTRA_L_UM = 4.0
RESISTOR_EXTRA_W_UM = 1.1

# top-level devices of the filter core by block, by instance name
TOP_BLOCKS = (
    ("integrating capacitors C1, C2", r"xc[12][ab]$"),
    ("input common-mode sense", r"xrs[pn]\d+$"),
    ("bias mirrors", r"xm(ib|fold|pdiode|pin|pfw|pfb|pcm\d|pref)$"),
    ("reference ladder and tap filters", r"x(r\d+|cf[1-3])$"),
    ("vref_in replicas and divider", r"x(mrep|rrep|mrepp|mreps\d|rmid\d|cf4)$"),
    ("test-mode inverter, rst_n pull-down", r"x(inv[pn]|mpd\d)$"),
)


class AreaError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AreaError("%s: %r is not a number" % (where, text)) from None
    if not (math.isfinite(value) and value > 0):
        raise AreaError("%s: %r is not a positive size" % (where, text))
    return value


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise AreaError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def parse_netlist(text, subcircuits=None):
    """{subcircuit: {"devices": [(name, model, footprint_um2, mim_um2)], "instances": [(name, subcircuit)]}}."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for line in _lines(text):
        words = re.sub(r"'[^']*'", "''", line).split()
        head = words[0].lower()
        if head == ".subckt":
            current = subcircuits.setdefault(words[1], {"devices": [], "instances": []})
            continue
        if head.startswith(".ends"):
            current = None
            continue
        if current is None or head.startswith(".") or head[0] in "abceghirv":
            continue
        if head[0] != "x":
            raise AreaError("%s: no area rule for this element" % words[0])
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if not model.startswith("sky130_fd_pr__"):
            current["instances"].append((words[0], model))
            continue
        current["devices"].append((words[0], model) + device_area(words[0], model, parameters(line)))
    return subcircuits


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}


def device_area(name, model, found):
    """(footprint, MIM plate area) of one kit device line, in um2."""
    count = 1.0
    for key in ("m", "mult", "mf"):
        if key in found:
            count *= _number(found[key], "%s %s" % (name, key))
    if "cap_mim" in model:
        plate = _number(found.get("w", "?"), name + " W") * _number(found.get("l", "?"), name + " L")
        return 0.0, count * plate
    if "res_" in model:
        length = _number(found.get("l", "?"), name + " L")
        return count * (RESISTOR_WIDTH_UM + RESISTOR_EXTRA_W_UM) * (length + RESISTOR_EXTRA_L_UM), 0.0
    if "fet" in model:
        width = _number(found.get("w", "?"), name + " W")
        length = _number(found.get("l", "?"), name + " L")
        fingers = _number(found.get("nf", "1"), name + " nf")
        footprint = (width / fingers + MOS_EXTRA_W_UM) * fingers * (length + MOS_EXTRA_L_UM)
        return count * footprint, 0.0
    raise AreaError("%s: no area rule for %s" % (name, model))


def totals(subcircuits, name):
    """Summed device footprint and MIM plate area of a subcircuit and everything under it."""
    if name not in subcircuits:
        raise AreaError("no subcircuit %s in the netlists" % name)
    cell = subcircuits[name]
    footprint = sum(device[2] for device in cell["devices"])
    mim = sum(device[3] for device in cell["devices"])
    for _, child in cell["instances"]:
        more = totals(subcircuits, child)
        footprint += more[0]
        mim += more[1]
    return footprint, mim


def drawn_areas(report):
    """CELL.area_um2 of each drawn cell from the core's sign-off report, which must have passed."""
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise AreaError("the core's sign-off run ended %r" % report.get("verdict"))
    figures = report.get("figures") or {}
    areas = {}
    for cell in DRAWN:
        value = figures.get("%s.area_um2" % cell)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AreaError("the core's report gives no area for %s" % cell)
        areas[cell] = float(value)
    return areas


def controller_area(text, config):
    """(die area, cell area, utilization) from the flow's DIE_AREA and its report's last design area."""
    found = re.findall(r"Design area (\S+) um\^2 (\S+)% utilization", text)
    if not found:
        raise AreaError("the flow's report gives no design area")
    area, utilization = found[-1]
    die = re.findall(r"(?m)^\s*export\s+DIE_AREA\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", config)
    if len(die) != 1:
        raise AreaError("the flow's configuration sets DIE_AREA %d times" % len(die))
    left, bottom, right, top = (float(value) for value in die[0])
    if not (right > left and top > bottom):
        raise AreaError("the flow's die is empty")
    return (right - left) * (top - bottom), _number(area, "design area"), _number(utilization, "utilization") / 100


def top_blocks(cell):
    """Top-level devices of the core by block; a device that no block names is an error."""
    blocks = {name: [0.0, 0.0] for name, _ in TOP_BLOCKS}
    for device, _, footprint, mim in cell["devices"]:
        names = [name for name, pattern in TOP_BLOCKS if re.match(pattern, device, re.IGNORECASE)]
        if len(names) != 1:
            raise AreaError("top-level device %s belongs to %d blocks" % (device, len(names)))
        blocks[names[0]][0] += footprint
        blocks[names[0]][1] += mim
    return blocks


def table(subcircuits, drawn, controller):
    """Rows (block, count, source, area) and the layout factor taken from the drawn cells."""
    footprints = {cell: totals(subcircuits, cell)[0] for cell in DRAWN}
    if min(footprints.values()) <= 0:
        raise AreaError("a drawn cell has no devices in its netlist")
    factor = sum(drawn.values()) / sum(footprints.values())
    spread = sorted(drawn[cell] / footprints[cell] for cell in DRAWN)
    core = subcircuits.get(TOP)
    if core is None:
        raise AreaError("no subcircuit %s in the netlists" % TOP)

    rows = []
    counts = Counter(child for _, child in core["instances"])
    for child, count in sorted(counts.items()):
        if child == "gm_r2r":
            under = Counter(grandchild for _, grandchild in subcircuits["gm_r2r"]["instances"])
            if set(under) != set(DRAWN):
                raise AreaError("gm_r2r holds %s, not the drawn cells alone" % sorted(under))
            for cell in DRAWN:
                rows.append(("%s (in gm_in, gm_fw, gm_fb)" % cell, count * under[cell], "extracted layout",
                             count * under[cell] * drawn[cell]))
            continue
        footprint, mim = totals(subcircuits, child)
        rows.append((child, count, "estimate from the schematic", count * (factor * footprint + mim)))
    for name, (footprint, mim) in top_blocks(core).items():
        rows.append((name, 1, "estimate from the netlist", factor * footprint + mim))
    if controller is not None:
        rows.append(("test_ctrl", 1, "flow (die)", controller[0]))
    return rows, (factor, spread[0], spread[-1])


def write(path, rows, factors, controller, sources):
    total = sum(row[3] for row in rows)
    lines = [
        ".. Generated by scripts/area.py from %s; do not edit." % ", ".join(sources),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - copies",
        "     - source",
        "     - area (um2)",
    ]
    for name, count, source, area in rows:
        lines += ["   * - %s" % name, "     - %d" % count, "     - %s" % source, "     - %s" % format(round(area), ",")]
    lines += ["   * - total", "     - ", "     - ", "     - %s" % format(round(total), ","), ""]
    lines += ["The estimates take each device's footprint (a transistor's gate plus %.1f um along L and %.1f um "
              "across W, a resistor leg plus %.1f um along L and %.1f um across W) times %.1f, the ratio of the "
              "drawn cells' area to their own devices' footprint (%.1f to %.1f cell by cell), and add each "
              "MIM's plate area, W times L, which at the kit's %.0f fF/um2 gives its capacitance."
              % ((MOS_EXTRA_L_UM, MOS_EXTRA_W_UM, RESISTOR_EXTRA_L_UM, RESISTOR_EXTRA_W_UM) + factors
                 + (MIM_FF_PER_UM2,)), ""]
    if controller is not None:
        lines += ["The controller's figure is the die that the flow places it in. Its standard cells take "
                  "%.0f um2 of that, %.0f %% of the core area, by the flow's report." % (controller[1], 100 * controller[2]), ""]
    Path(path).write_text("\n".join(lines))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the area table of the datasheet")
    parser.add_argument("report", help="report.json of signoff run signoff/diverserailfilter_core.toml")
    parser.add_argument("flow_report", nargs="?", help="the flow's final report, with its design area")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_area.rst"))
    arguments = parser.parse_args(argv)
    try:
        drawn = drawn_areas(json.loads(Path(arguments.report).read_text()))
        subcircuits = {}
        for name in NETLISTS:
            parse_netlist((ROOT / name).read_text(), subcircuits)
        controller = None
        sources = ["the core's sign-off report", "the netlists"]
        if arguments.flow_report:
            controller = controller_area(Path(arguments.flow_report).read_text(errors="replace"),
                                         (ROOT / "flow" / "config.mk").read_text())
            sources.append("the flow's report and configuration")
        rows, factors = table(subcircuits, drawn, controller)
        total = write(arguments.out, rows, factors, controller, sources)
    except (AreaError, OSError, json.JSONDecodeError) as problem:
        print("area: %s" % problem, file=sys.stderr)
        return 1
    for name, count, source, area in rows:
        print("%-40s %3d  %-28s %10.0f" % (name, count, source, area))
    print("total_area_um2 = %.0f" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
