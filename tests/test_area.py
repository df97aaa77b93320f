"""The datasheet's area table: device footprints, the drawn cells' report and the flow's area."""
from pathlib import Path

import pytest

import area

CASES = Path(__file__).resolve().parent / "cases"

FILTER = """
.subckt sqn a vdd vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
.ends sqn
.subckt sqp a vdd vss
xm1 a a vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 m=2
.ends sqp
.subckt cmbias a vdd vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=9 W=4.5 nf=1 m=1
.ends cmbias
.subckt gm_r2r a vdd vss
xn a vdd vss sqn
xp a vdd vss sqp
xbias a vdd vss cmbias
.ends gm_r2r
.subckt cmfb a vdd vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
xcc a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends cmfb
.subckt diverserailfilter_core a vdd vss
xgin a vdd vss gm_r2r
xgfw a vdd vss gm_r2r
xgfb a vdd vss gm_r2r
xcm1 a vdd vss cmfb
xcm2 a vdd vss cmfb
xc1a a vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xr1 a vss vss sky130_fd_pr__res_high_po_0p35 L=10.55 mult=1 m=1
cw1 a vss 10f
.ends diverserailfilter_core
"""
DRAWN = {"sqn": 100.0, "sqp": 200.0, "cmbias": 250.0}


# footprints
def test_footprints_of_a_known_netlist():
    cells = area.parse_netlist((CASES / "area_netlist.sp").read_text())
    # (2 + 0.5) (4 + 1), once and twice, the second line continued
    assert area.totals(cells, "drawn") == pytest.approx((37.5, 0.0))
    # resistor (0.35 + 1.1) (10 + 4), two 4 um fingers of (4.5) (2), and a 10 by 5 MIM plate
    assert area.totals(cells, "plain") == pytest.approx((20.3 + 18.0, 50.0))
    # xschem's quoted junction expressions hold spaces and names
    assert area.totals(cells, "quoted") == pytest.approx((12.5, 0.0))


def test_instances_add_their_cells():
    cells = area.parse_netlist(FILTER)
    # sqn 12.5, sqp 25, cmbias 5.0 * 10 = 50, three times each; cmfb 12.5 and a 100 um2 MIM, twice
    footprint, mim = area.totals(cells, "diverserailfilter_core")
    assert footprint == pytest.approx(3 * 87.5 + 2 * 12.5 + 1.45 * 14.55)
    assert mim == pytest.approx(200 + 400)


@pytest.mark.parametrize("line", [
    "xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=4 nf=1",
    "xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=4 W=two",
    "xm1 a a vss vss sky130_fd_pr__nfet_01v8 L=4 W=-2",
    "xd1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "q1 a b vss npn",
])
def test_garbled_or_unknown_device_fails(line):
    with pytest.raises(area.AreaError):
        area.parse_netlist(".subckt bad a vss\n%s\n.ends bad\n" % line)


def test_missing_subcircuit_fails():
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.totals(area.parse_netlist(FILTER.replace("cmbias a vdd vss\nxm1", "other a vdd vss\nxm1")), "gm_r2r")


# the table
def test_table_scales_undrawn_blocks_by_the_drawn_cells():
    cells = area.parse_netlist(FILTER)
    rows, (factor, low, high) = area.table(cells, DRAWN, (3600.0, 612.0, 0.24))
    # drawn 550 um2 against 87.5 um2 of footprint; sqp 200 over 25 and cmbias 250 over 50
    assert factor == pytest.approx(550 / 87.5)
    assert (low, high) == pytest.approx((5.0, 8.0))
    found = {row[0]: row for row in rows}
    assert found["sqn (in gm_in, gm_fw, gm_fb)"][1:] == (3, "extracted layout", 300.0)
    assert found["cmbias (in gm_in, gm_fw, gm_fb)"][3] == 750.0
    assert found["cmfb"][3] == pytest.approx(2 * (factor * 12.5 + 100))
    assert found["integrating capacitors C1, C2"][3] == pytest.approx(400)
    assert found["reference ladder and tap filters"][3] == pytest.approx(factor * 1.45 * 14.55)
    assert found["test_ctrl"][3] == 3600.0


def test_top_level_device_in_no_block_fails():
    cells = area.parse_netlist(FILTER.replace("xr1 a vss", "xstray a vss"))
    with pytest.raises(area.AreaError, match="xstray"):
        area.table(cells, DRAWN, None)


# the reports
def test_drawn_areas_from_the_report():
    report = {"verdict": "PASS", "figures": {"sqn.area_um2": 14288.8, "sqp.area_um2": 11476.8,
                                             "cmbias.area_um2": 116722.1, "sqn.wiring_fF": 838.5}}
    assert area.drawn_areas(report) == {"sqn": 14288.8, "sqp": 11476.8, "cmbias": 116722.1}


@pytest.mark.parametrize("report", [
    {"verdict": "FAIL", "figures": {"sqn.area_um2": 1.0, "sqp.area_um2": 1.0, "cmbias.area_um2": 1.0}},
    {"verdict": "PASS", "figures": {"sqn.area_um2": 1.0, "sqp.area_um2": 1.0}},
    {"verdict": "PASS", "figures": {"sqn.area_um2": 1.0, "sqp.area_um2": "n/a", "cmbias.area_um2": 1.0}},
    {"verdict": "PASS"},
])
def test_report_without_every_drawn_area_fails(report):
    with pytest.raises(area.AreaError):
        area.drawn_areas(report)


CONFIG = "export DIE_AREA = 0 0 60 50\nexport CORE_AREA = 5 5 55 45\n"


def test_controller_area_from_the_flow_report():
    assert area.controller_area((CASES / "flow_report_area.log").read_text(), CONFIG) == (3000.0, 612.0, 0.24)


def test_flow_report_without_an_area_fails():
    with pytest.raises(area.AreaError, match="no design area"):
        area.controller_area((CASES / "flow_report_no_area.log").read_text(), CONFIG)


@pytest.mark.parametrize("config", ["", "export DIE_AREA = 0 0 60\n", "export DIE_AREA = 0 0 60 0\n",
                                    CONFIG + CONFIG])
def test_flow_configuration_without_one_die_fails(config):
    with pytest.raises(area.AreaError, match="DIE_AREA|empty"):
        area.controller_area((CASES / "flow_report_area.log").read_text(), config)


def test_script_without_its_report_fails(tmp_path):
    assert area.main([str(tmp_path / "report.json"), "--out", str(tmp_path / "area.rst")]) == 1
    assert not (tmp_path / "area.rst").exists()
