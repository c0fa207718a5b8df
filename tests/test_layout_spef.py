"""Our SPEF from Magic's netlist: name mapping, a tiny design written and read back, the
missing-net check. Pure Python, no tools."""
import pytest

from evade import EvadeError
from evade.layout import spef as S

VERILOG = """\
// two inverters on a 2-bit bus
module tiny (
    input  wire [1:0] a,
    output wire y
);
    wire n1;
    cellinv u1 (
        .A(a[1]), .Y(n1)
    );
    cellnand u2 (.A(n1), .B(a[0]), .Y(y));
endmodule
"""

# ext2spice's shape: cells first, then the top with the wiring's C (Magic names a bus bit
# a_0_ where a DEF had a[0]; VGND is a supply; u2/x is a cell's inner node)
MAGIC = """\
* NGSPICE file created from tiny.ext - technology: sky130A

.subckt cellinv VGND VPWR A Y
C0 A Y 0.1f
.ends

.subckt cellnand VGND VPWR A B Y u_x#
C0 A Y 0.2f
.ends

.subckt tiny VGND VPWR a_0_ a[1] y
Xu1 VGND VPWR a[1] n1 cellinv
Xu2 VGND VPWR n1 a_0_ y u2/x#
+ cellnand
C0 n1 VGND 1.5f
C1 a[1] n1 0.25f
C2 y VGND 0.75f
C3 a_0_ u2/x# 0.5f
C4 a[1] VGND 1e-15
C5 n1 y -0.05f
C6 VPWR VGND 3f
.ends
"""

DIRS = {"cellinv": {"A": "I", "Y": "O"}, "cellnand": {"A": "I", "B": "I", "Y": "O"}}


@pytest.fixture
def tiny(tmp_path):
    v = tmp_path / "tiny.v"
    v.write_text(VERILOG)
    m = tmp_path / "tiny.spice"
    m.write_text(MAGIC)
    return v, m


def test_names_by_rule():
    nets = {"a[0]", "a[12]", "G0_1", "x_3_"}
    assert S.verilog_net_name("a_0_", nets) == "a[0]"
    assert S.verilog_net_name("a_12_", nets) == "a[12]"
    assert S.verilog_net_name("a\\[12\\]", nets) == "a[12]"
    assert S.verilog_net_name("a[0]", nets) == "a[0]"
    assert S.verilog_net_name("G0_1", nets) == "G0_1"     # no trailing _: a scalar
    assert S.verilog_net_name("x_3_", nets) == "x_3_"     # a net of that very name
    assert S.verilog_net_name("b_3_", nets) == "b_3_"     # no bus bit b[3] in the netlist
    assert S.verilog_net_name("b_3_") == "b[3]"           # rule alone
    assert S.spef_name("a[0]") == "a[0]"
    assert S.spef_name("u/x:y") == "u\\/x\\:y"
    assert S.spice_value("0.5f") == pytest.approx(0.5e-15)
    assert S.spice_value("1.2meg") == pytest.approx(1.2e6)


def test_structural(tiny):
    st = S.read_structural(tiny[0])
    assert st.top == "tiny"
    assert st.ports == {"a[1]": "input", "a[0]": "input", "y": "output"}
    assert st.insts["u2"] == ("cellnand", {"A": "n1", "B": "a[0]", "Y": "y"})
    assert st.nets() == ["a[1]", "a[0]", "y", "n1"]


def test_magic_caps(tiny):
    st = S.read_structural(tiny[0])
    mt = S.read_magic_spice(tiny[1], "tiny")
    assert [i for i, _, _ in mt.insts] == ["u1", "u2"]
    assert S.connection_mismatches(mt, st) == []
    ground, coupling, facts = S.magic_parasitics(mt, st.nets(), {"VPWR", "VGND"})
    f = 1e-15
    assert ground["n1"] == pytest.approx(1.5 * f - 0.05 * f)     # negative coupling to ground
    assert ground["y"] == pytest.approx(0.75 * f - 0.05 * f)
    assert ground["a[0]"] == pytest.approx(0.5 * f)               # cell's inner node
    assert coupling == {("a[1]", "n1"): pytest.approx(0.25 * f)}
    assert facts["negative"] == 1 and facts["foreign"] == []


def test_magic_disagreement(tiny):
    st = S.read_structural(tiny[0])
    mt = S.read_magic_spice(tiny[1], "tiny")
    mt.insts[1] = ("u2", "cellnand", ["VGND", "VPWR", "a[1]", "a_0_", "y", "u2/x#"])
    assert S.connection_mismatches(mt, st) == ["u2.A on a[1], netlist says n1"]
    with pytest.raises(EvadeError, match="not in Magic's netlist.*lost"):
        S.magic_parasitics(mt, st.nets() + ["lost"], {"VPWR", "VGND"})


def _write(tiny, tmp_path):
    st = S.read_structural(tiny[0])
    mt = S.read_magic_spice(tiny[1], "tiny")
    ground, coupling, _ = S.magic_parasitics(mt, st.nets(), {"VPWR", "VGND"})
    recs = S.spef_nets(st, DIRS, ground, coupling)
    path = tmp_path / "tiny.spef"
    path.write_text(S.render_spef("tiny", recs))
    return path


def test_spef_written_and_read_back(tiny, tmp_path):
    path = _write(tiny, tmp_path)
    text = path.read_text()
    assert text.startswith('*SPEF "IEEE 1481-1999"')
    assert "*D_NET n1 1.7\n*CONN\n*I u1:Y O *D cellinv\n*I u2:A I *D cellnand\n" in text
    assert "*P y O\n" in text and "*P a[0] I\n" in text
    assert "2 u1:Y a[1] 0.25\n" in text                 # coupling, both nets' sides
    assert "1 a[1] u1:Y 0.25\n" not in text and "2 a[1] u1:Y 0.25\n" in text
    assert "*RES\n1 u1:Y u2:A 0.001\n" in text           # pins joined to the driver
    caps = S.read_spef_caps(path)
    assert caps == {"a[1]": pytest.approx(1.25), "a[0]": pytest.approx(0.5),
                    "y": pytest.approx(0.7), "n1": pytest.approx(1.7)}
    assert text.count("*D_NET") == 4 and text.count("*END") == 4


def test_reader_name_map_and_units(tmp_path):
    p = tmp_path / "rcx.spef"
    p.write_text('*SPEF "ieee 1481-1999"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*NAME_MAP\n'
                 '*1 n1\n*2 a[0]\n\n*PORTS\n*2 I\n\n*D_NET *1 0.0017\n*CONN\n*END\n\n'
                 '*D_NET *2 0.0005\n*END\n\n*D_NET y 0.0007\n*END\n')
    assert S.read_spef_caps(p) == {"n1": pytest.approx(1.7), "a[0]": pytest.approx(0.5),
                                   "y": pytest.approx(0.7)}


def test_missing_net_named(tiny, tmp_path):
    path = _write(tiny, tmp_path)
    assert S.spef_missing_nets(path, tiny[0]) == []
    text = path.read_text()
    start = text.index("*D_NET n1 ")
    path.write_text(text[:start] + text[text.index("*END", start) + 5:])
    assert S.spef_missing_nets(path, tiny[0]) == ["n1"]


def test_compare_caps(tiny, tmp_path):
    ours = _write(tiny, tmp_path)
    rcx = tmp_path / "rcx.spef"
    rcx.write_text('*C_UNIT 1 PF\n*NAME_MAP\n*1 a[1]\n\n*D_NET *1 0.001\n*END\n'
                   '*D_NET a[0] 0.0005\n*END\n*D_NET y 0.00035\n*END\n*D_NET n1 0.00085\n*END\n')
    rows, med = S.compare_caps(ours, rcx)
    assert [r[0] for r in rows] == ["a[0]", "a[1]", "n1", "y"]
    assert [r[3] for r in rows] == pytest.approx([1.0, 0.8, 0.5, 0.5])
    assert med == pytest.approx(0.65)
    rcx.write_text('*C_UNIT 1 PF\n*D_NET y 0.00035\n*END\n')
    with pytest.raises(EvadeError, match="different nets"):
        S.compare_caps(ours, rcx)
