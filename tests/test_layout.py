"""The layout spine in CI (issue 17): the 8-bit (1,2,4) p1 adder placed and routed
bit-sliced, DRC, extraction, LVS, both SPEF read by OpenSTA, STA against ngspice on the
extracted netlists. Every check has its planted miss here, not in the product: a deliberate
test bug applied to a copy of the artifact the spine produced (the routed DEF, the schematic,
each SPEF), then the product's own check run on that copy."""
import re
from pathlib import Path

import pytest

from evade import EvadeError
from evade.layout.spine import CHECKS, adder_point, failed_checks, run_spine
from evade.spec.gates import GATES

PLANTS = Path(__file__).parent / "cases" / "plants"
# the net the SPEF plants remove or break: a level-2 lateral net of the 8-bit adders
CUT_NET = "G2_4"
SPEFS = ("magic", "openrcx")


# the committed effort fits (our ngspice runs, the same decks `make run` runs): the spine
# then needs nothing of the main job and runs beside it (tests/conftest.py BESIDE_MAIN_JOB)
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


@pytest.fixture(scope="module")
def item(kit):
    from evade.sizing.run import load_fits
    return adder_point(kit, load_fits(FITS), 8, (1, 2, 4), "p1")


@pytest.fixture(scope="module")
def spine(kit, item, tmp_path_factory):
    return run_spine(kit, item, tmp_path_factory.mktemp("layout") / item.cell,
                     progress=False, spice_launches="sta")


# ---- the plants: deliberate test bugs, each applied to a copy of a spine artifact ----------

def with_plant_def(def_text: str, plant: Path) -> str:
    """Deliberate test bug: the DEF with the plant file's special nets (its lines that are
    not comments) added to SPECIALNETS, the count raised. Magic DRC must catch them."""
    if not re.search(r"^UNITS DISTANCE MICRONS 1000 ;$", def_text, re.M):
        raise EvadeError("the plant's coordinates are DEF units at 1000 per micron")
    nets = [ln for ln in plant.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    m = re.search(r"^SPECIALNETS (\d+) ;$", def_text, re.M)
    end = def_text.find("\nEND SPECIALNETS")
    if not m or end < 0:
        raise EvadeError("no SPECIALNETS section in the DEF")
    out = def_text[:end] + "\n" + "\n".join(nets) + def_text[end:]
    return out.replace(m.group(0), f"SPECIALNETS {int(m.group(1)) + len(nets)} ;", 1)


def pick_two_inputs(adder) -> tuple[str, str, str]:
    """(instance, pin, pin): two inputs of one instance on different nets. A1/B1 first (a
    series and a parallel input: no symmetry of the cell hides the swap)."""
    fallback = None
    for inst, d in sorted(adder.cells()):
        pins = {p: n for p, n in d["pins"].items() if p != d["out_pin"]}
        if pins.get("A1") and pins.get("B1") and pins["A1"] != pins["B1"]:
            return inst, "A1", "B1"
        ins = sorted(pins)
        for i, p in enumerate(ins):
            for q in ins[i + 1:]:
                if fallback is None and pins[p] != pins[q]:
                    fallback = (inst, p, q)
    if fallback is None:
        raise EvadeError("no instance with two inputs on different nets")
    return fallback


def swap_pins(text: str, inst: str, cell_ports, p1: str, p2: str) -> str:
    """Deliberate test bug: the SPICE text with the nets on pins p1 and p2 of instance X<inst>
    swapped (pins in `cell_ports` order). Netgen LVS must not match it."""
    i, j = cell_ports.index(p1) + 1, cell_ports.index(p2) + 1
    out, done = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split()
        if tok and tok[0] == f"X{inst}":
            tok[i], tok[j] = tok[j], tok[i]
            line, done = " ".join(tok), True
        out.append(line)
    if not done:
        raise EvadeError(f"instance X{inst} not in the schematic")
    return "\n".join(out) + "\n"


def _spef_key(text: str, net: str) -> str:
    """net's name on its *D_NET line: its *NAME_MAP index if the SPEF has one."""
    for idx, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M):
        if name.replace("\\", "") == net:
            return idx
    return net


def cut_net(text: str, net: str) -> str:
    """Deliberate test bug: the SPEF text without net's *D_NET block. OpenSTA must leave net,
    and only it, unannotated; the missing-net check must name it, and only it."""
    key = _spef_key(text, net)
    out, n = re.subn(rf"^\*D_NET {re.escape(key)} .*?^\*END[ \t]*\n?", "", text,
                     flags=re.M | re.S)
    if n != 1:
        raise EvadeError(f"net {net} ({key}) has {n} *D_NET blocks")
    return out


def break_line(text: str, net: str) -> str:
    """Deliberate test bug: the SPEF text with net's *D_NET line cut short (its total
    capacitance gone). OpenSTA's read must print (a syntax error)."""
    key = _spef_key(text, net)
    out, n = re.subn(rf"^(\*D_NET {re.escape(key)}) \S+[ \t]*$", r"\1", text, flags=re.M)
    if n != 1:
        raise EvadeError(f"net {net} ({key}) has {n} *D_NET lines")
    return out


def test_plant_edits_on_small_texts():
    """The edit functions change what they say and nothing else."""
    def_text = ("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nSPECIALNETS 2 ;\n"
                "- VGND ( * VGND ) + USE GROUND ;\n- VPWR ( * VPWR ) + USE POWER ;\n"
                "END SPECIALNETS\nNETS 0 ;\nEND NETS\nEND DESIGN\n")
    plant = PLANTS / "layout_drc_met1_sliver.def"
    assert plant.read_text().startswith("# deliberate test bug")
    out = with_plant_def(def_text, plant)
    assert "SPECIALNETS 3 ;\n" in out and "SPECIALNETS 2" not in out
    assert ("+ USE POWER ;\n- evade_test_sliver + ROUTED met1 100 ( 500 550 ) ( 600 550 ) ;\n"
            "END SPECIALNETS\n") in out
    assert out.replace("SPECIALNETS 3", "SPECIALNETS 2").replace(
        "- evade_test_sliver + ROUTED met1 100 ( 500 550 ) ( 600 550 ) ;\n", "") == def_text
    with pytest.raises(EvadeError, match="1000 per micron"):
        with_plant_def(def_text.replace("1000", "2000"), plant)

    schem = ("* adder\n.subckt top a_0 a_1 b_0 cin s_0 cout VPWR VGND\n"
             "XI1 a_0 b_0 VGND VGND VPWR VPWR G0_1 cell_nand2\n"
             "XI2 G0_1 a_1\n+ cin VGND VGND VPWR VPWR s_0 cell_a21oi\n.ends top\n")
    ports = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "XI2 cin a_1 G0_1 VGND VGND VPWR VPWR s_0 cell_a21oi" in swap_pins(
        schem, "I2", ports, "A1", "B1")
    with pytest.raises(EvadeError):
        swap_pins(schem, "nope", ports, "A1", "B1")
    from types import SimpleNamespace
    cells = [("X1", {"pins": {"A": "n1", "B": "n1", "Y": "o"}, "out_pin": "Y"}),
             ("X2", {"pins": {"A": "n1", "B": "n2", "Y": "o2"}, "out_pin": "Y"}),
             ("X3", {"pins": {"A1": "p", "A2": "q", "B1": "r", "Y": "o3"}, "out_pin": "Y"})]
    assert pick_two_inputs(SimpleNamespace(cells=lambda: cells)) == ("X3", "A1", "B1")
    assert pick_two_inputs(SimpleNamespace(cells=lambda: cells[:2])) == ("X2", "A", "B")
    with pytest.raises(EvadeError):
        pick_two_inputs(SimpleNamespace(cells=lambda: cells[:1]))

    ours = ("*C_UNIT 1 FF\n\n*D_NET G2_4 1.5\n*CONN\n*I u1:Y O\n*CAP\n1 u1:Y 1.5\n*END\n\n"
            "*D_NET G2_40 0.5\n*CONN\n*I u2:Y O\n*END\n")
    assert cut_net(ours, "G2_4") == "*C_UNIT 1 FF\n\n\n*D_NET G2_40 0.5\n*CONN\n*I u2:Y O\n*END\n"
    assert break_line(ours, "G2_4") == ours.replace("*D_NET G2_4 1.5\n", "*D_NET G2_4\n")
    rcx = ("*C_UNIT 1 PF\n*NAME_MAP\n*1 G2_40\n*2 G2_4\n\n*D_NET *1 0.0005\n*END\n\n"
           "*D_NET *2 0.0015\n*CONN\n*END\n")
    assert cut_net(rcx, "G2_4") == rcx.replace("*D_NET *2 0.0015\n*CONN\n*END\n", "")
    assert break_line(rcx, "G2_4") == rcx.replace("*D_NET *2 0.0015", "*D_NET *2")
    with pytest.raises(EvadeError):
        cut_net(rcx, "G9_9")


# ---- the spine's checks, and each plant caught by the same check on a copy -------------------

def test_spine_checks_hold(spine, evidence):
    """DRC 0, LVS match, no cell moved off its bit column, the netlist kept, both SPEF read
    silently with every net annotated."""
    for k, v in spine["checks"].items():
        if not isinstance(v, list):
            evidence.record(f"layout.{k}", v)
    for k, v in spine["steps"].items():
        evidence.record(f"layout.seconds.{k}", v)
    assert failed_checks(spine["checks"]) == []


def test_planted_drc_sliver_is_caught(kit, spine, tmp_path, evidence):
    """A copy of the routed DEF with a 0.1 um met1 square (below met1's width and area rules),
    through the spine's Magic DRC: errors, met1's rules named and no other layer's (the
    original gave 0)."""
    from evade.layout import magic as MAG
    src = Path(spine["artifacts"]["def_path"])
    planted = tmp_path / src.name
    planted.write_text(with_plant_def(src.read_text(), PLANTS / "layout_drc_met1_sliver.def"))
    r = MAG.drc(kit, spine["top"], planted, tmp_path)
    other = [x for x in r["rules"] if not x.startswith("met1.")]
    evidence.record("layout.plant.drc_errors", r["errors"])
    evidence.record("layout.plant.drc_other_rules", len(other))
    assert spine["checks"]["drc_errors"] == 0
    assert GATES["drc_plant_errors"].passes(r["errors"]), r
    assert {"met1.1", "met1.6"} & set(r["rules"]) and other == [], r["rules"]


def test_planted_lvs_swap_is_caught(kit, item, spine, tmp_path, evidence):
    """A copy of the schematic the spine's LVS matched, two input nets of one instance swapped,
    through the same Netgen LVS against the same layout netlist: no match."""
    from evade.layout import lvs as LVS
    art = spine["artifacts"]
    src = Path(art["schematic"])
    inst, p, q = pick_two_inputs(item.adder)
    cell = dict(item.adder.cells())[inst]["cell"]
    planted = tmp_path / src.name
    planted.write_text(swap_pins(src.read_text(), inst, list(kit.subckt_ports(cell)), p, q))
    r = LVS.netgen(kit, spine["top"], art["lvs_netlist"], planted, tmp_path)
    evidence.record("layout.plant.lvs_match", int(r["match"]))
    assert spine["checks"]["lvs_match"] == 1
    assert GATES["lvs_miswire_match"].passes(int(r["match"])), (inst, p, q, r["result"])


def test_every_spef_written_is_read_silently(spine, evidence):
    """Every SPEF file the spine wrote is one OpenSTA read, and each read printed nothing."""
    art = spine["artifacts"]
    written = {p.resolve() for p in Path(art["work"]).rglob("*.spef")}
    read = {Path(p).resolve() for p in art["spefs"].values()}
    evidence.record("ci.spef_unread", len(written - read))
    for tag, r in spine["reads"].items():
        evidence.record(f"ci.sta_lines.spef.{tag}", r["lines_printed"])
    assert set(spine["reads"]) == set(SPEFS) and written == read
    for tag, r in spine["reads"].items():
        assert GATES["readers_silent"].passes(r["lines_printed"]), (tag, r["printed"])
        assert r["unannotated"] == 0, (tag, r["unannotated_nets"])


@pytest.mark.parametrize("tag", SPEFS)
def test_planted_spef_net_removed_is_named(kit, spine, tmp_path, evidence, tag):
    """A copy of the SPEF without one lateral net: OpenSTA's read leaves that net, and only it,
    unannotated, and the missing-net check names it, and only it (none on the original)."""
    from evade.layout.spef import spef_missing_nets
    from evade.layout.sta import read_spef_check
    art = spine["artifacts"]
    src, verilog = Path(art["spefs"][tag]), Path(art["verilog"])
    planted = tmp_path / src.name
    planted.write_text(cut_net(src.read_text(), CUT_NET))
    supplies = {kit.layout["power_net"], kit.layout["ground_net"]}
    missing = spef_missing_nets(planted, verilog, supplies)
    r = read_spef_check(kit, verilog, spine["top"], planted, tmp_path, tag=f"cut_{tag}")
    evidence.record(f"ci.sta_cut_named.{tag}", int(r["unannotated_nets"] == [CUT_NET]))
    if tag == "magic":
        evidence.record("layout.plant.spef_named", int(missing == [CUT_NET]))
    assert spef_missing_nets(src, verilog, supplies) == []
    assert missing == [CUT_NET]
    assert r["unannotated_nets"] == [CUT_NET], (r["unannotated_nets"], r["printed"])


@pytest.mark.parametrize("tag", SPEFS)
def test_planted_spef_line_broken_makes_opensta_print(kit, spine, tmp_path, evidence, tag):
    """A copy of the SPEF with one *D_NET line cut short: OpenSTA's read prints (the check of
    lines printed fails), never a silent pass."""
    from evade.layout.sta import read_spef_check
    art = spine["artifacts"]
    src = Path(art["spefs"][tag])
    planted = tmp_path / src.name
    planted.write_text(break_line(src.read_text(), CUT_NET))
    r = read_spef_check(kit, Path(art["verilog"]), spine["top"], planted, tmp_path,
                        tag=f"broken_{tag}")
    evidence.record(f"ci.sta_lines.spef_broken.{tag}", r["lines_printed"])
    assert not GATES["readers_silent"].passes(r["lines_printed"]), r["printed"]


def test_extracted_wires_slow_every_arrival(spine, evidence):
    """Independent physics: parasitics only add load and resistance. On every output edge
    SPICE on the laid-out cells (their own parasitics, no wires) is slower than on the
    schematic, the wires' C makes it slower still, and R no faster. STA against SPICE is
    recorded (the report states it; the specification sets no limit)."""
    sp = spine["spice"]
    for key, (sch, _) in sp["schematic"].items():
        cells = sp["cells_extracted"][key][0]
        c, rc = sp["extracted_c"][key][0], sp["extracted_rc"][key][0]
        evidence.record(f"layout.wire_slowdown_pct.{key[0]}_{key[1]}", 100 * (c - cells) / cells)
        assert sch < cells < c <= rc, (key, sch, cells, c, rc)
    for (lib, sp_name), arr in spine["sta"].items():
        ref = "schematic" if sp_name == "none" else "extracted_rc"
        for key, (v, _) in arr.items():
            r = sp[ref][key][0]
            evidence.record(f"layout.sta_{lib}_{sp_name}_pct.{key[0]}_{key[1]}", 100 * (v - r) / r)


def test_each_check_fails_just_past_its_limit():
    """Every spine check, set one step past its bound on its side, is reported failed; at the
    bound it passes."""
    good = {k: g.bound for k, g in CHECKS.items()}
    assert failed_checks(good) == []
    for k, g in CHECKS.items():
        step = 0.001 if isinstance(g.bound, float) else 1
        bad = dict(good, **{k: g.bound + step if g.side == "max" else g.bound - step})
        assert [x.split(" = ")[0] for x in failed_checks(bad)] == [k]


def _adder():
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    return build_adder((1, 2, 4), (1.0, 1.0), size_in=SIZE_IN)


def test_placement_is_bit_sliced(kit):
    """Every cell inside its bit's column and its level's band; each lateral net driven at
    prefix level j spans 2^j bit pitches (read back from the computed x positions)."""
    from evade.layout.place import plan
    ad = _adder()
    pl = plan(kit, ad)
    cells = dict(ad.cells())
    col0 = min(d["col"] for d in cells.values())
    column, row = {}, {}
    for name, cell, x, y in pl.insts:
        c = int((x - pl.core[0]) // pl.pitch)
        r = round((y - pl.core[1]) / pl.row_h)
        assert c == cells[name]["col"] - col0, name
        first, n = pl.bands[cells[name]["row"]]
        assert first <= r < first + n, name
        assert x + kit.cell(cell).area / pl.row_h <= pl.core[0] + (c + 1) * pl.pitch + 1e-6
        column[name] = c
    levels = len(ad.fo)
    lateral = 0
    for name, d in cells.items():
        if d["row"] >= levels:
            continue  # the sum row's carry-in wires and the cout cell's are one pitch
        sinks = [n for n, e in cells.items() if n != name and d["out_net"] in
                 [v for p, v in e["pins"].items() if p != e["out_pin"]]]
        span = max(abs(column[s] - column[name]) for s in sinks)
        if span:
            lateral += 1
            assert span == 2 ** d["row"], (name, span)
    assert lateral >= 10


def test_power_pins_stripped_and_netlist_compared(kit):
    """The layout netlist loses every USE_POWER_PINS block and nothing else; a DEF that keeps
    the generator's connections matches, one with two pins swapped is reported by name."""
    from evade.layout.netlist import connections, netlist_mismatches, strip_power_pins
    ad = _adder()
    v = strip_power_pins(ad.verilog())
    assert ".VPWR(" not in v and "inout" not in v and "`ifdef" not in v
    assert v.count("sky130_fd_sc_hd__") == ad.verilog().count("sky130_fd_sc_hd__") == 65
    conn = connections(ad)
    comps = {n: (c, 0, 0, "N", "PLACED") for n, (c, _) in conn.items()}
    comps["TAP_0_0"] = ("sky130_fd_sc_hd__tapvpwrvgnd_1", 0, 0, "N", "FIRM")
    nets = {}
    for n, (_, pins) in conn.items():
        for p, net in pins.items():
            nets.setdefault(net, []).append((n, p))
    assert netlist_mismatches(ad, comps, nets) == []
    inst = "C1_2_G"
    a, b = sorted(conn[inst][1])[:2]
    na, nb = conn[inst][1][a], conn[inst][1][b]
    nets[na] = [(i, p if (i, p) != (inst, a) else b) for i, p in nets[na]]
    nets[nb] = [(i, p if (i, p) != (inst, b) else a) for i, p in nets[nb]]
    bad = netlist_mismatches(ad, comps, nets)
    assert len(bad) == 2 and all(inst in x for x in bad), bad
