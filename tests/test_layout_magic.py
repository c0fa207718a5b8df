"""Pure-Python parts of the Magic / Netgen / KLayout layout steps: name mapping, report
parsing (no tool runs here; the plants' edit functions are in tests/test_layout.py)."""
from types import SimpleNamespace

import pytest

from evade import EvadeError
from evade.layout import kdrc, lvs, magic

KIT = SimpleNamespace(layout={"power_net": "VPWR", "ground_net": "VGND"},
                      power_pins={"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"})

SCHEM = """* adder
.subckt top a_0 a_1 b_0 cin s_0 cout VPWR VGND
XI1 a_0 b_0 VGND VGND VPWR VPWR G0_1 cell_nand2
XI2 G0_1 a_1
+ cin VGND VGND VPWR VPWR s_0 cell_a21oi
.ends top
.subckt other a_0 x
XJ a_0 x cell_inv
.ends
"""


def test_bus_names_from_layout_ports():
    assert lvs.bus_names(["VGND", "a[0]", "a[1]", "s[7]", "cin", "q[x]"]) == {"a", "s"}


@pytest.mark.parametrize("net, want", [
    ("a_0", "a[0]"), ("s_12", "s[12]"), ("cin", "cin"),
    ("G0_1", "G0_1"),          # internal net, no bus of the layout
    ("a_x", "a_x"), ("VSS", "VGND"), ("VDD", "VPWR")])
def test_layout_name(net, want):
    assert lvs.layout_name(net, {"a", "s"}, {"VSS": "VGND", "VDD": "VPWR"}) == want


def test_supply_map_by_kind():
    ports = ["a_0", "VPWR", "VGND", "VNB"]
    assert lvs.supply_map(KIT, ports) == {"VPWR": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    other = SimpleNamespace(layout={"power_net": "VDD", "ground_net": "VSS"},
                            power_pins=KIT.power_pins)
    assert lvs.supply_map(other, ports) == {"VPWR": "VDD", "VGND": "VSS", "VNB": "VSS"}


def test_rename_nets_only_in_the_top():
    out = lvs.rename_nets(SCHEM, "top", lambda n: lvs.layout_name(n, {"a", "b", "s"}, {}))
    assert ".subckt top a[0] a[1] b[0] cin s[0] cout VPWR VGND" in out
    assert "XI1 a[0] b[0] VGND VGND VPWR VPWR G0_1 cell_nand2" in out
    assert "XI2 G0_1 a[1] cin VGND VGND VPWR VPWR s[0] cell_a21oi" in out   # joined
    assert "XJ a_0 x cell_inv" in out                                        # other subckt
    assert magic.spice_ports(out, "top")[:2] == ["a[0]", "a[1]"]


REPORT_OK = """Subcircuit summary:
Number of devices: 59                      |Number of devices: 59
Number of nets: 78                         |Number of nets: 78
Cell pin lists are equivalent.

Final result: Circuits match uniquely.
.
"""
LOG_BAD = """Circuit 1 contains 59 devices, Circuit 2 contains 59 devices.
Circuit 1 contains 78 nets,    Circuit 2 contains 79 nets.

Final result: 
Netlists do not match.
.
Logging to file "x" disabled
LVS Done.
"""
LOG_PROP = """Final result: 
Circuits match uniquely.
Property errors were found.
.
"""


def test_parse_netgen():
    ok = lvs.parse_netgen(REPORT_OK)
    assert ok == dict(match=True, result="Circuits match uniquely.", devices=(59, 59),
                      nets=(78, 78))
    bad = lvs.parse_netgen(LOG_BAD)
    assert not bad["match"] and bad["result"] == "Netlists do not match."
    assert bad["nets"] == (78, 79)
    assert not lvs.parse_netgen(LOG_PROP)["match"]
    assert lvs.parse_netgen("netgen crashed")["result"] is None
    # a cell matched uniquely earlier, the top did not: the last verdict counts
    assert not lvs.parse_netgen("Final result: Circuits match uniquely.\n.\n" + LOG_BAD)["match"]


def test_drc_kinds(tmp_path):
    p = tmp_path / "drc_kinds.txt"
    p.write_text("1\tMetal1 minimum area < 0.083um^2 (met1.6)\n"
                 "2\tMetal1 width < 0.14um (met1.1)\n")
    kinds = magic.read_kinds(p)
    assert kinds == {"Metal1 minimum area < 0.083um^2 (met1.6)": 1,
                     "Metal1 width < 0.14um (met1.1)": 2}
    assert magic.rule_names(kinds) == ["met1.6", "met1.1"]
    p.write_text("")
    assert magic.read_kinds(p) == {}


RC = """* flat
.subckt top_flat VGND VPWR a[0]
+ s[0]
X0 s[0].t1 a[0].t2 VGND.t3 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 s[0] a[0] VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 a[0] VGND SUM_7.VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 a[0].t2 a[0] 12.5
C0 a[0] VGND 1.5f
C1 a[0] s[0] -0.02f
C2 a[0] s[0] -0
.ends
"""


def test_netlist_facts():
    assert magic.spice_ports(RC, "top_flat") == ["VGND", "VPWR", "a[0]", "s[0]"]
    with pytest.raises(EvadeError):
        magic.spice_ports(RC, "top")
    assert magic.substrate_nodes(RC, "top_flat") == ["SUM_7.VNB"]
    c = magic.netlist_counts(RC)
    assert (c["x"], c["r"], c["c"], c["c_neg"]) == (3, 1, 3, 1)
    assert c["c_neg_ff"] == pytest.approx(-0.02)


def test_read_lyrdb(tmp_path):
    p = tmp_path / "r.lyrdb"
    p.write_text("<report-database><items>"
                 "<item><category>'m1.1'</category></item>"
                 "<item><category>'m1.1'</category></item>"
                 "<item><category>'m1.6'</category></item>"
                 "</items></report-database>")
    assert kdrc.read_lyrdb(p) == {"m1.1": 2, "m1.6": 1}
    p.write_text("<report-database>")
    with pytest.raises(EvadeError):
        kdrc.read_lyrdb(p)
