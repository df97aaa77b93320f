import pytest

import wireload

NETLIST = """** sch_path: /somewhere/cell.sch
**.subckt cell a b vdd vss
*.ipin a
XM1 b a vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='0.29*W'
+ ps='2' m=1
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
**.ends
.end
"""


def test_subcircuit_and_loads():
    name, ports, devices = wireload.parse(NETLIST)
    assert (name, ports) == ("cell", ["a", "b", "vdd", "vss"])
    assert len(devices) == 2 and "ps='2'" in devices[0]
    loads = wireload.wire_loads(ports, devices)
    # a and b each reach two device pins: 1 fF + 2 x 0.5 fF; the supplies get none
    assert sorted(loads) == ["Cwire0 a vss 2e-15", "Cwire1 b vss 2e-15"]


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        wireload.parse("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1\n")
    with pytest.raises(ValueError):
        wireload.parse("**.subckt cell a vss\n**.ends\n")
    with pytest.raises(ValueError):
        wireload.wire_loads(["a"], ["XM1 a a a a sky130_fd_pr__nfet_01v8 L=1"])


def test_drawn_cell_has_no_loads():
    drawn = wireload.subcircuit(NETLIST, loads=False)
    assert ".subckt cell a b vdd vss" in drawn and "XM2 b a vdd vdd" in drawn
    assert "Cwire" not in drawn
    schematic = wireload.subcircuit(NETLIST)
    assert schematic.count("Cwire") == 2
