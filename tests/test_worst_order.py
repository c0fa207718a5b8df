"""Every worst, least or greatest value that is judged, reported or written to Liberty, on
unequal inputs given in both orders (issue 26, item 1c): a product that takes the first or the
last where it should take the largest, or the smallest where it should take the largest, gives
another answer in one of the two orders. Each expected value is worked out by hand here.
No ngspice: fake plans and results carry the numbers in."""
from __future__ import annotations

import json
import re
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest


ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
MACRO = "knowles_w8_fo1_2_4_p1"
ORDERS = ("as given", "reversed")

# Liberty units of the kit header: ns, pF, 1.8 V (tests/test_kit.py reads them from the kit)
CONV = NS(time_unit=1e-9, cap_unit=1e-12, nom_voltage=1.8, voltage_unit=1.0, slew_derate=1.0)


def _order(seq, order):
    seq = list(seq)
    return seq if order == "as given" else seq[::-1]


# ---- macro tables: each point the largest over the sensitising vectors --------------------

def _macro_runs(order):
    """Two vectors (variants 0 and 1) of arc a[0]->s[0] on a 2x2 grid, and the charge of
    a[0] per vector; the vector holding the larger value changes from point to point, and in
    the reversed order the two vectors swap their numbers."""
    # cell_rise (ns) per vector: v0 larger at (0,1) and (1,0), v1 at (0,0) and (1,1)
    rise = {0: [[0.10, 0.40], [0.30, 0.20]], 1: [[0.15, 0.35], [0.25, 0.50]]}
    trans = {0: [[0.05, 0.09], [0.07, 0.06]], 1: [[0.06, 0.08], [0.08, 0.05]]}
    charge = {0: 0.018, 1: 0.021}          # pF, rise edge of a[0]
    if order == "reversed":
        rise, trans, charge = ({0: d[1], 1: d[0]} for d in (rise, trans, charge))
    meas, values, labels = {}, {}, {}
    n = 0
    for var in _order((0, 1), order):
        for i in range(2):
            for j in range(2):
                for qty, tab in (("delay", rise), ("trans", trans)):
                    mid = f"m{n}"
                    n += 1
                    meas[mid] = ("a[0]", var, "s[0]", qty, "rise", i, j)
                    values[mid] = tab[var][i][j] * CONV.time_unit
                    labels[mid] = f"{qty} v{var} ({i},{j})"
        mid = f"m{n}"
        n += 1
        meas[mid] = ("a[0]", var, None, "charge", "rise", 0, 0)
        values[mid] = charge[var] * CONV.cap_unit * CONV.nom_voltage
        labels[mid] = f"charge v{var}"
    plan = NS(key="macro", slews=(0.1, 0.5), loads=(0.01, 0.05), meas=meas,
              session=NS(labels=labels))
    return [(plan, values)]


@pytest.mark.parametrize("order", ORDERS)
def test_macro_table_point_is_the_largest_over_vectors(order):
    from evade.views.deck import collect
    got = collect(_macro_runs(order), NS(conventions=CONV))
    arc = got["arcs"][("a[0]", "s[0]")]
    # by hand: the larger of the two vectors at every point
    np.testing.assert_allclose(arc["cell_rise"], [[0.15, 0.40], [0.30, 0.50]], rtol=1e-12)
    np.testing.assert_allclose(arc["rise_transition"], [[0.06, 0.09], [0.08, 0.06]],
                               rtol=1e-12)
    v0, v1 = (0, 1) if order == "as given" else (1, 0)    # the variant holding set "0"
    assert arc["worst_vector"]["cell_rise"] == [[v1, v0], [v0, v1]]
    # the pin capacitance: the larger charge of the two vectors, 0.021 pF
    assert got["caps"]["a[0]"]["rise"] == pytest.approx(0.021, rel=1e-12)


@pytest.mark.parametrize("order", ORDERS)
def test_screening_keeps_the_vector_at_the_largest_value(order):
    """select_vectors: a slot is held by the vectors within the margin of its largest value;
    at every screened point the larger vector must be kept."""
    from evade.views.run import select_vectors
    runs = _macro_runs(order)
    plan, values = runs[0]
    # screening measures no charge
    plan.meas = {k: m for k, m in plan.meas.items() if m[3] != "charge"}
    vecs = [NS(pin="a[0]", variant=0), NS(pin="a[0]", variant=1)]
    kept = select_vectors(runs, NS(conventions=CONV), vecs)
    # both vectors are largest at some point (0.15 v 0.10 and 0.40 v 0.35, 1 % apart or more)
    assert {v.variant for v in kept} == {0, 1}
    # one slot only: the point where vector "1" (as given) is 50 % above the other
    one = {k: m for k, m in plan.meas.items() if (m[5], m[6]) == (1, 1) and m[3] == "delay"}
    plan.meas = one
    kept = select_vectors(runs, NS(conventions=CONV), vecs)
    assert [v.variant for v in kept] == [1 if order == "as given" else 0]


@pytest.mark.parametrize("order", ORDERS)
def test_macro_worst_delay_is_the_largest_arc(order):
    """views/run.worst_delay (the datasheet's D, the characterise summary): largest
    cell_rise/cell_fall at the nominal point over every arc."""
    from evade.views.run import worst_delay
    arcs = {"a[0]->s[0]": {"cell_rise": [[0.30]], "cell_fall": [[0.20]]},
            "b[1]->cout": {"cell_rise": [[0.25]], "cell_fall": [[0.35]]},
            "cin->s[1]": {"cell_rise": [[0.10]], "cell_fall": [[0.33]]}}
    c = {"cell": "m", "nominal": [0, 0], "arcs": dict(_order(arcs.items(), order))}
    assert worst_delay(c) == (0.35, "b[1]->cout", "cell_fall")


@pytest.fixture(scope="module")
def kit():
    from evade.kit import Kit
    return Kit()


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_pin_capacitance_is_the_larger_edge(kit, order):
    """The macro Liberty's `capacitance` of a pin: the larger of rise and fall."""
    from evade.views.writers import liberty_text
    c = json.loads((SAMPLES / f"{MACRO}.json").read_text())
    rise, fall = _order((0.0211, 0.0198), order)
    c["caps"]["a[0]"] = {"rise": rise, "fall": fall}
    text = liberty_text(kit, "lib", [c], True, "test")
    pin = re.search(r'pin \("a\[0\]"\) \{(.*?)\}', text, re.S).group(1)
    assert re.search(r"\bcapacitance : 0\.0211;", pin), pin
    assert re.search(rf"rise_capacitance : {rise:g};", pin) and \
        re.search(rf"fall_capacitance : {fall:g};", pin)


@pytest.mark.parametrize("order", ORDERS)
def test_datasheet_worst_arc_per_output_and_pin_capacitance(kit, order, tmp_path):
    """The datasheet's arc summary: per output the largest of rise and fall over the arcs
    into it, and the input naming that arc; the pin capacitance the larger edge."""
    from evade.views.datasheet import write_datasheet
    c = json.loads((SAMPLES / f"{MACRO}.json").read_text())
    into = {"a[0]->s[0]": (0.30, 0.36), "b[0]->s[0]": (0.40, 0.20), "cin->s[0]": (0.10, 0.12)}
    arcs = {k: a for k, a in c["arcs"].items() if not k.endswith("->s[0]")}
    for k, (r, f) in _order(into.items(), order):
        r, f = _order((r, f), order)
        arcs[k] = dict(c["arcs"][k], cell_rise=[[r, r], [r, r]], cell_fall=[[f, f], [f, f]])
    c["arcs"] = dict(_order(arcs.items(), order))
    rise, fall = _order((0.0211, 0.0302), order)
    c["caps"]["b[0]"] = {"rise": rise, "fall": fall}
    text = write_datasheet(kit, {c["cell"]: c}, (1, 2, 4), tmp_path, "lib.lib", "t").read_text()
    assert re.search(r"^\| s\[0\] \| 400\.0 \| b\[0\] \|$", text, re.M), text
    assert "b[0] 0.0302" in text


@pytest.mark.parametrize("order", ORDERS)
def test_cells_report_note_names_the_worst(order):
    """The cells report's note on the arcs past the unseen gate: their worst, 9.0 %."""
    from evade.cells.run import _notes
    v = {"unseen": _order([_arc("inv_1", 0.06), _arc("nand2_1", 0.09), _arc("xor2_1", 0.01)],
                          order)}
    note = _notes(v, [{"cell": "inv_1", "session_s": 1.0}])["unseen_note"]
    assert "2 of 3 arc tables" in note and "worst 9.0%" in note, note


# ---- cell tables: the worst sensitising state, the largest pin capacitance ----------------

@pytest.mark.parametrize("order", ORDERS)
def test_cell_timing_group_is_the_worst_state(order):
    from evade.cells.char import TABLES, ArcData, group_arcs
    s1 = {t: np.array([[1.0, 5.0], [2.0, 2.0]]) for t in TABLES}
    s2 = {t: np.array([[3.0, 4.0], [1.0, 6.0]]) for t in TABLES}
    states = [ArcData("B=0", "A", (("B", 0),), False, s1),
              ArcData("B=1", "A", (("B", 1),), False, s2)]
    (g,) = group_arcs(_order(states, order))
    for t in TABLES:
        assert g.tables[t].tolist() == [[3.0, 5.0], [2.0, 6.0]]
        assert g.worst_of[t] == {"B=0": 2, "B=1": 2}


@pytest.mark.parametrize("order", ORDERS)
def test_cell_pin_capacitance_is_the_largest_state(order):
    """cells/char.pin_caps: per edge the largest over the pin's states; `capacitance` the
    mean of the two edges."""
    from evade.cells.char import pin_caps
    vals = {("A", "rise"): (0.0021, 0.0025), ("A", "fall"): (0.0024, 0.0020)}
    meas, values, labels, arcs = {}, {}, {}, []
    n = 0
    for k in _order((0, 1), order):
        arcs.append(NS(pin="A"))
        for (pin, edge), pair in vals.items():
            mid = f"m{n}"
            n += 1
            meas[mid] = (len(arcs) - 1, "capacitance", edge, 0, 0)
            values[mid] = pair[k] * CONV.cap_unit
            labels[mid] = f"A {edge} state {k}"
    plan = NS(meas=meas, arcs=arcs, short="nand2_1", session=NS(labels=labels))
    caps = pin_caps(plan, NS(values=values), CONV)
    assert caps["A"]["rise"] == pytest.approx(0.0025, rel=1e-12)
    assert caps["A"]["fall"] == pytest.approx(0.0024, rel=1e-12)
    assert caps["A"]["capacitance"] == pytest.approx(0.00245, rel=1e-12)


@pytest.mark.parametrize("order", ORDERS)
def test_arc_worst_is_the_largest_magnitude(order):
    """ArcError.worst: the largest |error| whatever its sign; the median of |error|."""
    from evade.cells.validate import ArcError
    e = np.array(_order([0.03, -0.07, 0.01], order))
    a = ArcError("inv_1", "A", "negative_unate", "cell_rise", e, (0, 0, 0, 0), e)
    assert a.worst == pytest.approx(0.07, rel=1e-12)
    assert a.median == pytest.approx(0.03, rel=1e-12)


@pytest.mark.parametrize("order", ORDERS)
def test_shipped_reference_is_the_largest_group(order, monkeypatch):
    """Where the shipped Liberty has two timing groups for one pin and sense, the reference
    is the larger lookup of the two (cells/validate.shipped_errors)."""
    from evade.cells import validate as V
    from evade.cells.char import TABLES, CellData, TimingGroup
    i1, i2 = [0.1, 0.5], [0.01, 0.05]
    lo = np.array([[1.0, 2.0], [3.0, 4.0]])
    hi = np.array([[2.0, 2.5], [3.5, 8.0]])
    groups = _order([(i1, i2, lo), (i1, i2, hi)], order)
    monkeypatch.setattr(V, "shipped_tables", lambda kit, cell, pin, sense, table: groups)
    ours = {t: np.array([[2.2, 2.5], [3.5, 6.0]]) for t in TABLES}
    g = TimingGroup("A", False, [], ours, {})
    cd = CellData("sky130_fd_sc_hd__inv_1", "inv_1", 1.0, "!A", "Y", ["A"],
                  np.array(i1), np.array(i2), [], {}, [g])
    out = {a.table: a for a in V.shipped_errors(None, [cd])}
    # transitions: (ours - hi) / hi = [0.1, 0, 0, -0.25]
    assert out["rise_transition"].errors.tolist() == pytest.approx([0.1, 0, 0, -0.25])
    # delays: scale max(|hi|, transition hi) = hi: the same numbers
    assert out["cell_fall"].errors.tolist() == pytest.approx([0.1, 0, 0, -0.25])
    assert out["cell_fall"].worst == pytest.approx(0.25)
    assert out["cell_fall"].worst_point == (0.5, 0.05, 6.0, 8.0)


def _arc(cell, worst, median=0.0):
    return {"arc": f"{cell} A negative cell_rise", "cell": cell, "table": "cell_rise",
            "worst": worst, "median": median, "worst_point": [0.1, 0.01, 1.0, 1.0]}


@pytest.mark.parametrize("order", ORDERS)
def test_cell_report_worst_and_largest(order):
    """The cells report's figures and its summary line: the worst unseen error and the
    largest shipped median, whichever arc comes first."""
    from evade.cells.run import summary_table, validation_figures
    from evade.cells.validate import ArcError

    def arc_error(cell, e):
        e = np.asarray(e, float)
        return ArcError(cell, "A", "negative_unate", "cell_rise", e, (0, 0, 0, 0), e)
    unseen = _order([arc_error("inv_1", [0.01, -0.04]), arc_error("nand2_1", [0.06, 0.0])],
                    order)
    shipped = _order([arc_error("inv_1", [0.2, 0.2, 0.2]), arc_error("nand2_1", [0.1] * 3)],
                     order)
    f = validation_figures(2, unseen, shipped, [], 10, 1.0)
    assert f["unseen_worst_pct"] == pytest.approx(6.0)
    assert f["unseen_tables_over_bound"] == 1
    assert f["shipped_median_max_pct"] == pytest.approx(20.0)
    summ = {"library": "x.lib", "wall_s": 1.0, "check": {"cells": 2, "arcs": 2}, "cells": [],
            "validation": {"sta_messages": [],
                           "unseen": _order([_arc("inv_1", 0.04), _arc("nand2_1", 0.06)], order),
                           "shipped": _order([_arc("inv_1", 0, 0.20), _arc("nand2_1", 0, 0.10)],
                                             order)}}
    line = summary_table(summ).splitlines()[-1]
    assert "worst unseen error 6.0% (nand2_1" in line, line
    assert "largest median vs shipped 20.0% (inv_1" in line, line


@pytest.mark.parametrize("order", ORDERS)
def test_peer_worst_per_cell(order):
    from evade.cells.peer import per_cell_worst
    pairs = _order([("inv_1", 2.0), ("inv_1", 5.0), ("nand2_1", 1.0), ("nand2_1", 0.5)], order)
    assert per_cell_worst(pairs) == {"inv_1": 5.0, "nand2_1": 1.0}


@pytest.mark.parametrize("order", ORDERS)
def test_cell_gate_lists_the_failing_arc_in_any_order(order):
    from evade.cells.run import shipped_fails, unseen_fails
    arcs = _order([_arc("inv_1", 0.04, 0.30), _arc("nand2_1", -0.06, 0.10),
                   _arc("xor2_1", 0.05, 0.25)], order)
    assert sorted(a["cell"] for a in unseen_fails(arcs)) == ["nand2_1"]
    assert sorted(a["cell"] for a in shipped_fails(arcs)) == ["inv_1"]


# ---- effort fits: the worst residual reported ----------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_effort_worst_residual(order):
    from evade.effort.report import fit_figures

    def edge(pct, ps):
        return {"g": 1.0, "p": 1.0, "residual": {"max_pct": pct, "max_ps": ps}}
    cells = dict(_order([
        ("sky130_fd_sc_hd__inv_1", {"A": {"edges": {"rise": edge(3.0, 1.5),
                                                    "fall": edge(7.5, 0.5)}}}),
        ("sky130_fd_sc_hd__nand2_1", {"A": {"edges": {"rise": edge(5.0, 2.5),
                                                      "fall": edge(1.0, 0.2)}}})], order))
    f = fit_figures({"cells": cells, "tau_ps": 5.0}, cells=["inv_1", "nand2_1"])
    assert (f["worst_residual_pct"], f["worst_residual_ps"]) == (7.5, 2.5)
    assert f["cells_fitted"] == 2


# ---- decks: the whole graph's worst, the three paths' critical ------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_worst_edge_is_the_slower_edge(order):
    from evade.decks.report import worst_edge
    rise, fall = _order((487.0, 500.9), order)
    assert worst_edge({"rise": rise, "fall": fall}) == 500.9


def _deck_plan(order):
    """Two paths and three whole-graph vectors of one size group; two input-slew
    measurements of a[0]. Times in seconds."""
    ps = 1e-12
    meas, v = [], {}

    def m(kind, key, edge, val):
        mid = f"m{len(meas)}"
        meas.append(NS(id=mid, kind=kind, key=key, edge=edge, label=f"{kind} {key} {edge}"))
        v[mid] = val * ps
    # paths: w1 avg (300+320)/2 = 310, w2 avg (330+280)/2 = 305 -> critical 1; max rise 330
    paths = _order([(1, 300, 320), (2, 330, 280)], order)
    for w, r, f in paths:
        m("path", (0, w), "rise", r)
        m("path", (0, w), "fall", f)
    # whole: vector 0 (cin) avg 315, 1 (a[3]) avg 330, 2 (b[0]) avg 322.5; rise max 350 (v1)
    # fall max 325 (v2)
    whole = _order([(0, 310, 320), (1, 350, 310), (2, 320, 325)], order)
    for k, r, f in whole:
        m("whole", (0, k), "rise", r)
        m("whole", (0, k), "fall", f)
    for k, val in _order([(0, 40.0), (0, 55.0)], order):
        m("slew", (0, k), "rise", val)
        m("slew", (0, k), "fall", val / 2)
    launches = ["cin", "a[3]", "b[0]"]
    vectors = [NS(launch=x, describe=lambda x=x: f"launch {x}") for x in launches]
    sized = NS(size_in=1.0, width_cdl=lambda s: 100.0,
               delay=lambda s, include_last=False: (300.0, 1, {}))
    pl = NS(window=1e-9, meas=meas, groups=[((1, 1), ["min size"])], vectors=vectors,
            points=[("min size", (1, 1))], adder="knowles_w8", fo=(1, 2, 4), sized=sized,
            point_info={"min size": NS(D=290.0)}, load_ff=10.0)
    res = [NS(values=v, wall=1.0, load_time=0.1, tran_time=0.5)]
    return pl, res


@pytest.mark.parametrize("order", ORDERS)
def test_decks_critical_path_and_worst_vector(order):
    from evade.decks.run import assemble
    pl, res = _deck_plan(order)
    g = assemble(pl, res)["groups"][0]
    assert g["three"]["critical"] == 1 and g["three"]["D"] == pytest.approx(310.0)
    assert (g["three"]["rise"], g["three"]["fall"]) == pytest.approx((330.0, 320.0))
    assert g["whole"]["D"] == pytest.approx(330.0) and g["whole"]["vector"] == "launch a[3]"
    assert (g["whole"]["rise"], g["whole"]["fall"]) == pytest.approx((350.0, 325.0))
    # the carry-in's own launches: cin 315, b[0] 322.5
    assert g["whole_low"]["D"] == pytest.approx(322.5)
    assert g["error_pct"] == pytest.approx(100 * (310 - 330) / 330)
    slews = assemble(pl, res)["slews_s"]["cin"]
    assert (slews["rise"], slews["fall"]) == pytest.approx((55e-12, 27.5e-12))


def _results(errors, order):
    """decks results: one adder whose points carry the given three-path errors (%)."""
    groups, points, W, Dm = {}, [], {}, {}
    for gi, (name, e) in enumerate(_order(errors, order)):
        D = 300.0 + gi
        groups[gi] = {"s": [1, 1], "error_pct": e,
                      "whole": {"D": D, "rise": D + 5, "fall": D - 5},
                      "whole_low": {"D": D - 10}}
        points.append((name, gi))
        W[name], Dm[name] = 100.0 + gi, 290.0
    return [{"adder": "knowles_w8", "fo": (1, 2, 4), "points": points, "groups": groups,
             "W": W, "D_model": Dm, "D_model_full": Dm, "time": {}}]


@pytest.mark.parametrize("order", ORDERS)
def test_decks_worst_three_path_error(order):
    from evade.decks.report import decks_figures, summary_stats
    res = _results([("min size", 3.0), ("min delay", -5.0), ("intermediate 1", 1.0)], order)
    st = summary_stats(res)
    assert st["max_abs"] == pytest.approx(5.0)
    assert st["mean_abs"] == pytest.approx(3.0)
    assert decks_figures(res)["three_path_vs_whole_worst_abs_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("order", ORDERS)
def test_point_order_judges_each_step_in_its_direction(order):
    """The point-order gate is about the order itself: 100 -> 102 ps rises 2 % (out of
    order), 102 -> 100 falls (in order)."""
    from evade.decks.report import out_of_order, unordered
    seq = _order([("p1", 100.0), ("p2", 102.0)], order)
    over = out_of_order(seq)
    if order == "as given":
        assert over == [("p1", "p2", pytest.approx(2.0))]
    else:
        assert over == []
    assert unordered([d for _, d in seq]) == len(over)


# ---- sizing: the critical path and the minimum delay ----------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_sizing_delay_is_the_slowest_path(order):
    from evade.sizing.model import SizedAdder
    sa = SizedAdder.__new__(SizedAdder)
    avg = dict(zip((1, 2, 3), _order((210.0, 250.0, 190.0), order)))
    sa.path_delay = lambda w, s, include_last=False: {"avg_ps": avg[w]}
    D, crit, _ = sa.delay((1, 1))
    assert D == 250.0 and crit == 2


@pytest.mark.parametrize("case", ["minimum at s=2", "minimum at s=4"])
def test_min_delay_point_is_the_least_delay(case):
    """six_points over the {1, 2, 4} lattice of one variable row (an 4-bit adder's L - 1 = 1):
    the 'min delay' point is the lattice's least D, 'min size' all ones."""
    from evade.sizing.points import six_points
    D = {1: 30.0, 2: 20.0, 4: 25.0} if case == "minimum at s=2" else \
        {1: 30.0, 2: 25.0, 4: 20.0}

    def delay(s, include_last=False):
        x = float(s[0])
        # the lattice values, joined linearly for the continuous search
        d = float(np.interp(x, [1, 2, 4], [D[1], D[2], D[4]]))
        return d, 1, {}
    sa = NS(L=2, delay=delay, width_cdl=lambda s, delivered=True: 10.0 * float(s[0]))
    pts = {p.name: p for p in six_points(sa)["points"]}
    want = 2 if case == "minimum at s=2" else 4
    assert pts["min delay"].s == (want,) and pts["min delay"].D == 20.0
    assert pts["min size"].s == (1,)
    # D x W: 300 at s=1, 400 or 500 at s=2, 1000 or 800 at s=4: min at s=1
    assert pts["min delay-width"].s == (1,)


# ---- the proof's worst ---------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_random_worst_excess(order):
    from evade.check.prove import random_summary
    rows = _order([(0.01, "a[0]->s[0]", "cell_rise", 0.2, 0.02, 1.01, 1.0, True),
                   (0.06, "b[2]->s[3]", "cell_fall", 0.2, 0.02, 1.06, 1.0, True),
                   (-0.02, "cin->s[0]", "cell_rise", 0.2, 0.02, 0.98, 1.0, False),
                   (0.04, "a[0]->s[0]", "rise_transition", 0.2, 0.02, 1.04, 1.0, True),
                   (0.09, "a[0]->s[0]", "fall_transition", 0.2, 0.02, 1.09, 1.0, True)],
                  order)
    s = random_summary(rows)
    assert s["worst_excess"] == 0.06 and s["worst"][0] == "b[2]->s[3]"
    assert s["worst_transition_excess"] == 0.09 and s["over"] == 1
    # median of -(0.01, 0.06) over drawn delay checks = -0.035
    assert s["median_slack"] == pytest.approx(-0.035)


@pytest.mark.parametrize("order", ORDERS)
def test_cone_worst_is_the_largest_magnitude(order):
    from evade.check.cone import _worst, within
    pairs = _order([("delay", 100.1, 100.0, "a"), ("delay", 99.6, 100.0, "b"),
                    ("transition", 50.2, 50.0, "c"), ("transition", 49.9, 50.0, "d")], order)
    w = _worst(pairs)
    assert w["delay"][1] == "b" and w["delay"][0] == pytest.approx(-0.004)
    assert w["transition"][1] == "c" and w["transition"][0] == pytest.approx(0.004)
    assert within({"worst": w})
    pairs.append(("delay", 99.4, 100.0, "e"))        # -0.6 %: past the 0.5 % gate
    assert not within({"worst": _worst(_order(pairs, order))})


# ---- the unmet list: the largest of several figures -----------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_unmet_combine_max_and_sum(order):
    from evade.spec import unmet as B
    keys = ["x.a", "x.b", "x.c"]
    figs = dict(zip(keys, _order([0.2, 0.7, 0.4], order)))
    assert B._value(figs, keys, "max") == (0.7, [])
    assert B._value(figs, keys, "sum")[0] == pytest.approx(1.3)

    class Ev:
        def figures(self, source):
            return dict(figs), ""

    def met(**chk):
        row = {"id": "r", "group": "G", "text": "t", "source": "test",
               "check": [dict(figure=keys, **chk)]}
        return B.evaluate(row, Ev()).met
    assert met(max=0.7) and not met(max=0.69)
    # a lower bound holds for every part, not only the largest (0.2 is below 0.3)
    assert not met(min=0.3) and met(min=0.2)
    assert met(combine="sum", max=1.3 + 1e-9) and not met(combine="sum", max=1.29)
