#!/usr/bin/env python3
"""Turn an xschem top-level netlist into a subcircuit, with estimated wire loads unless the cell is drawn."""
import re
import sys

# Estimated wire load of a schematic net, to vss: a fixed part for the route
# plus a part for every device terminal it reaches.
BASE_FF = 1.0
PER_PIN_FF = 0.5
SUPPLIES = {"vdd", "vss"}


def parse(text):
    """Return (name, ports, device lines) of the one subcircuit in an xschem netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    header = [l for l in lines if re.match(r"^\*\*?\.subckt\s", l)]
    if len(header) != 1:
        raise ValueError("expected exactly one .subckt line, found %d" % len(header))
    words = header[0].split()
    name, ports = words[1], words[2:]
    devices = [l for l in lines if l and l[0].upper() in "XMRCDQV"]
    if not devices:
        raise ValueError("subcircuit %s has no devices" % name)
    return name, ports, devices


def device_nets(line):
    """Nets of one kit device line: the words before its model name."""
    words = line.split()
    nets = []
    for word in words[1:]:
        if word.startswith("sky130_fd_pr__") or "=" in word:
            break
        nets.append(word)
    return nets


def wire_loads(ports, devices):
    pins = {}
    for line in devices:
        for net in device_nets(line):
            pins[net] = pins.get(net, 0) + 1
    vss = "vss" if "vss" in ports else None
    if vss is None:
        raise ValueError("no vss port to hang the wire loads on")
    loads = []
    for index, net in enumerate(sorted(pins)):
        if net.lower() in SUPPLIES:
            continue
        farads = (BASE_FF + PER_PIN_FF * pins[net]) * 1e-15
        loads.append("Cwire%d %s %s %.3g" % (index, net, vss, farads))
    return loads


def subcircuit(text, loads=True):
    """The cell as a subcircuit, with estimated wire loads unless it is drawn."""
    name, ports, devices = parse(text)
    if loads:
        lines = ["* %s: xschem netlist with estimated wire loads (written by scripts/wireload.py)" % name]
    else:
        lines = ["* %s: xschem netlist of a drawn cell, without wire loads (written by scripts/wireload.py)" % name]
    lines.append(".subckt %s %s" % (name, " ".join(ports)))
    lines.extend(devices)
    if loads:
        lines.append("* estimated wire loads")
        lines.extend(wire_loads(ports, devices))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def main(arguments):
    loads = "--drawn" not in arguments
    paths = [word for word in arguments if word != "--drawn"]
    if len(paths) != 1:
        raise SystemExit("usage: wireload.py [--drawn] NETLIST")
    with open(paths[0]) as handle:
        sys.stdout.write(subcircuit(handle.read(), loads))


if __name__ == "__main__":
    main(sys.argv[1:])
