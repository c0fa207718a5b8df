"""Peer comparison (issue 3, part 3): the pure logic only, fast. The CharLib run itself
(`evade cells-peer`, tens of minutes) is not part of the test suite."""
import ast
import re

import numpy as np
import pytest

from evade import EvadeError
from evade.cells.char import ArcData
from evade.cells.peer import (charlib_function, compare_cell, full_ramps, liberty_slews,
                              peer_points, read_peer, render_cell, render_launcher)


def _yaml_list(text, key):
    m = re.search(rf"^\s*{key}:\s*\[([^\]]*)\]", text, re.M)
    return [float(x) for x in m.group(1).split(",")]


def _yaml_value(text, key):
    return re.search(rf"^\s*{key}:\s*(\S+)", text, re.M).group(1)


def test_config_carries_header_thresholds_and_full_ramps(kit, tmp_path):
    conv = kit.conventions
    slews, loads = peer_points(kit, "nand2_1", 3)
    pc = render_cell(kit, "nand2_1", slews, loads, tmp_path)
    y = pc.config.read_text()
    assert float(_yaml_value(y, "low")) == conv.slew_lower_rise
    assert float(_yaml_value(y, "high")) == conv.slew_upper_rise
    assert float(_yaml_value(y, "low_to_high")) == conv.output_threshold_rise
    assert float(_yaml_value(y, "high_to_low")) == conv.output_threshold_fall
    assert float(_yaml_value(y, "slew_lower_threshold_pct_rise")) == 100 * conv.slew_lower_rise
    # a Liberty slew s (between the slew thresholds, x derate) is a full ramp of
    # s * derate / (hi - lo): for this kit's 20-80% and derate 1, s / 0.6
    ramps = _yaml_list(y, "slews")
    want = slews * conv.slew_derate / (conv.slew_upper_rise - conv.slew_lower_rise)
    assert np.allclose(ramps, want, rtol=1e-5)
    assert np.allclose(ramps, slews / 0.6, rtol=1e-5)
    assert np.allclose(_yaml_list(y, "loads"), loads)
    assert np.allclose(liberty_slews(conv, ramps), slews, rtol=1e-5)
    assert "Y=((!A))|((!B))" in y
    assert str(kit.path("model_lib")) in y


def test_slew_conversion_follows_a_modified_header(kit, tmp_path):
    from evade.kit import Kit
    from evade.kit.kit import _header_text
    text = _header_text(kit.liberty)
    for name, value in {"slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_rise": 90,
                        "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90,
                        "slew_derate_from_library": 0.5}.items():
        text, n = re.subn(rf"(\b{name}\s*:\s*)[^;]+;", rf"\g<1>{value};", text)
        assert n == 1
    hdr = tmp_path / "hdr.lib"
    hdr.write_text(text)
    k2 = Kit(liberty_override=hdr)
    conv = k2.conventions
    ramps = full_ramps(conv, [0.1, 1.0])
    assert np.allclose(ramps, [0.1 * 0.5 / 0.8, 1.0 * 0.5 / 0.8])
    assert np.allclose(liberty_slews(conv, ramps), [0.1, 1.0])
    pc = render_cell(k2, "inv_1", np.array([0.1, 1.0]), np.array([0.01]), tmp_path / "b")
    y = pc.config.read_text()
    assert float(_yaml_value(y, "low")) == 0.1 and float(_yaml_value(y, "high")) == 0.9
    assert np.allclose(_yaml_list(y, "slews"), [0.0625, 0.625])


def test_wrapper_ties_bulk_pins(kit, tmp_path):
    pc = render_cell(kit, "xor2_1", *peer_points(kit, "xor2_1", 2), tmp_path)
    sp = pc.netlist.read_text()
    head = re.search(r"^\.subckt PEER_XOR2_1 (.*)$", sp, re.M).group(1).split()
    assert head == ["A", "B", "X", "VPWR", "VGND"]
    inst = re.search(r"^X0 (.*)$", sp, re.M).group(1).split()
    # kit order A B VGND VNB VPB VPWR X: VNB -> VGND, VPB -> VPWR
    assert inst == ["A", "B", "VGND", "VGND", "VPWR", "VPWR", "X", "sky130_fd_sc_hd__xor2_1"]
    assert kit.subckt_text("xor2_1") in sp
    assert (pc.workdir / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_charlib_function():
    assert charlib_function("(!A)") == "((!A))"
    assert charlib_function("(A&!B) | (!A&B)") == "(A&(!B))|((!A)&B)"
    with pytest.raises(EvadeError):
        charlib_function("A&!(B|C)")


def test_launcher_reads_printed_measurements(tmp_path):
    text = render_launcher({"charlib": "1.0.0", "PySpice": "1.5"}, tmp_path).read_text()
    tree = ast.parse(text)
    ns = {"re": re}
    for node in tree.body:
        if (isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "_MEAS") or \
                (isinstance(node, ast.FunctionDef) and node.name == "measurements"):
            exec(compile(ast.Module([node], []), "launch", "exec"), ns)
    out = ns["measurements"]([
        "Note: Autostop after 1.09e-10 s", "", " Measurements for Transient Analysis", "",
        "prop_in_out         =  3.763235e-11 targ=  9.064190e-11 trig=  5.300955e-11",
        "trans_out           =  6.532632e-10 targ=  3.490420e-09 trig=  2.837157e-09",
        "", "Total analysis time (seconds) = 0.01",
        "other = 5"])
    assert out == {"prop_in_out": 3.763235e-11, "trans_out": 6.532632e-10}
    # a failed measurement prints no value: it stays missing
    assert ns["measurements"]([" Measurements for Transient Analysis",
                               "prop_in_out         =  failed!"]) == {}


def _arc(pin, side, positive, base):
    shape = (2, 2)
    return ArcData(pin, pin, side, positive,
                   {"cell_rise": np.full(shape, base), "cell_fall": np.full(shape, base / 2),
                    "rise_transition": np.full(shape, 0.2), "fall_transition": np.full(shape, 0.1)})


def test_compare_error_measure_and_state_choice():
    slews, loads = np.array([0.02, 0.9]), np.array([0.002, 0.05])
    peer = {("A", "cell_rise"): np.full((2, 2), 0.1), ("A", "rise_transition"): np.full((2, 2), 0.2),
            ("A", "cell_fall"): np.full((2, 2), 0.05), ("A", "fall_transition"): np.full((2, 2), 0.1)}
    peer[("A", "cell_rise")][1, 1] = -0.01   # a delay near zero: judged against the transition
    states = [_arc("A", (("B", 0),), True, 0.11), _arc("A", (("B", 1),), False, 0.09)]
    errs = {a.table: a for a in compare_cell("x", slews, loads, peer, states)}
    assert set(errs) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    cr = errs["cell_rise"]
    assert cr.sense == "positive_unate"           # largest mean delay (CharLib's rule)
    assert np.isclose(cr.errors[0], (0.11 - 0.1) / 0.2)      # max(|0.1|, transition 0.2)
    assert np.isclose(cr.errors[3], (0.11 + 0.01) / 0.2)
    assert np.isclose(cr.plain[3], (0.11 + 0.01) / 0.01)
    assert cr.worst_point[:2] == (0.9, 0.05)
    assert np.allclose(errs["rise_transition"].errors, 0)
    with pytest.raises(EvadeError, match="cell x, arc A cell_rise"):
        compare_cell("x", slews, loads, {k: v for k, v in peer.items() if k[1] != "cell_rise"},
                     states)


def test_read_peer_checks_points(kit, tmp_path):
    conv = kit.conventions
    slews, loads = np.array([0.0212038, 0.908829]), np.array([0.00245064, 0.0588704])
    pc = render_cell(kit, "inv_1", slews, loads, tmp_path)
    ramps = full_ramps(conv, slews)

    def lib(i1, rise_transition="0.1, 0.2"):
        vals = {"rise_transition": rise_transition}
        tabs = "".join(
            f'{t} (tmpl) {{ index_1 ("{", ".join(map(str, i1))}"); '
            f'index_2 ("{", ".join(map(str, loads))}"); '
            f'values ("{vals.get(t, "0.1, 0.2")}", "0.3, 0.4"); }}\n'
            for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
        p = tmp_path / "peer.lib"
        p.write_text(f'library (x) {{ cell (PEER_INV_1) {{ pin (Y) {{ direction : output; '
                     f'timing () {{ related_pin : "A";\n{tabs} }} }} }} }}\n')
        return p

    got = read_peer(pc, lib(ramps), conv)
    assert np.allclose(got[("A", "cell_rise")], [[0.1, 0.2], [0.3, 0.4]])
    with pytest.raises(EvadeError, match="cell inv_1, arc A cell_rise: CharLib index"):
        read_peer(pc, lib(list(slews)), conv)   # Liberty slews, not CharLib's ramps
    with pytest.raises(EvadeError, match="arc A rise_transition, point slew=0.0212038 "
                                         "load=0.0588704"):
        read_peer(pc, lib(ramps, "0.1, -0.2"), conv)


def test_report_renders_from_a_summary(kit, tmp_path):
    from evade.cells.peer import write_report
    arcs = [{"arc": f"inv_1 A negative {t}", "cell": "inv_1", "table": t, "worst": 0.01 * k,
             "median": 0.005, "worst_plain": 0.01, "worst_point": [0.02, 0.002, 0.1, 0.1],
             "errors": [0.0, 0.01 * k]}
            for k, t in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))]
    s = {"cells": [{"cell": "inv_1", "slews": [0.02], "loads": [0.002], "points": 1,
                    "charlib_s": 10.0, "charlib_sims": 2, "charlib_s_per_sim": 5.0,
                    "charlib_s_per_point": 10.0, "ours_s": 1.0, "ours_s_per_point": 1.0}],
         "n_points": 1, "charlib_wall_s": 10.0, "simulator": "ngspice-shared",
         "versions": {"charlib": "1.0.0", "PySpice": "1.5"}, "timestep_ns": 0.001, "arcs": arcs}
    rep = write_report(kit, s, tmp_path / "peer.md", tmp_path / "b")
    text = rep.read_text()
    assert "| inv_1 A negative fall_transition | 3.00% |" in text
    assert "Worst per cell: inv_1 3.00%" in text
    assert (tmp_path / "peer.png").stat().st_size > 0
    assert (tmp_path / "b" / "peer.json").exists()


def test_failure_names_arc_and_point():
    from evade.cells.peer import _last_trial
    log = ("Running input_capacitance for pin A of cell PEER_INV_1\n"
           "Running delay PEER_INV_1 A=10 Y=01 with slew=1.51471 ns, load=0.0588704 pF\n"
           "IndexError: prop_in_out\n")
    assert _last_trial(log) == ("arc A=10 Y=01, point slew=1.51471 ns, load=0.0588704 pF "
                                "(CharLib full-ramp slew)")
