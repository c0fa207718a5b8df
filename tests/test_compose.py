"""The composed engine's own parts (evade/views/compose.py), against states worked out by hand
from the adder's schematic, on state capacitances that all differ (so a wrong state, edge or
pin gives a wrong sum)."""
import itertools

import pytest

from evade import EvadeError

ORDERS = ("ascending", "descending")
NAND, NOR, XOR = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1",
                  "sky130_fd_sc_hd__xor2_1")
O21AI = "sky130_fd_sc_hd__o21ai_1"


def _caps():
    """Every (cell, pin, side state, edge) of the sample adder's cells a value of its own:
    1 fF + 0.01 fF x a running count (pF)."""
    from evade.kit import Kit
    kit = Kit()
    count = itertools.count(1)
    caps = {}
    for cell in (NAND, NOR, XOR, O21AI, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
                 "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nor2_2",
                 "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__xor2_2"):
        ins = kit.cell(cell).inputs
        for p in ins:
            others = [q for q in ins if q != p]
            for vals in itertools.product((0, 1), repeat=len(others)):
                key = ",".join(f"{q}={v}" for q, v in zip(others, vals))
                caps.setdefault(cell, {}).setdefault(p, {})[key] = {
                    e: 0.001 + 1e-5 * next(count) for e in ("rise", "fall")}
    return caps


@pytest.fixture(scope="module")
def sample_adder():
    from evade.knowles import build_adder
    return build_adder((1, 2, 4), (1, 1))


def test_pin_state_cap_takes_the_state_and_edge():
    from evade.views.compose import pin_state_cap
    caps = _caps()
    assert pin_state_cap(caps, O21AI, "B1", {"A1": 0, "A2": 1}, "fall") == \
        caps[O21AI]["B1"]["A1=0,A2=1"]["fall"]
    assert pin_state_cap(caps, O21AI, "B1", {"A1": 0, "A2": 1}, "rise") == \
        caps[O21AI]["B1"]["A1=0,A2=1"]["rise"]


@pytest.mark.parametrize("order", ORDERS)
def test_pin_state_cap_of_a_switching_side_is_the_larger_state(order):
    """A side input that switches too: the larger of its two states, whichever is larger."""
    from evade.views.compose import pin_state_cap
    caps = _caps()
    lo, hi = (0.002, 0.003) if order == "ascending" else (0.003, 0.002)
    caps[O21AI]["B1"]["A1=0,A2=0"]["rise"] = lo
    caps[O21AI]["B1"]["A1=0,A2=1"]["rise"] = hi
    assert pin_state_cap(caps, O21AI, "B1", {"A1": 0, "A2": None}, "rise") == 0.003


def test_pin_state_cap_without_its_cell_pin_or_state_fails():
    from evade.views.compose import pin_state_cap
    caps = _caps()
    with pytest.raises(EvadeError, match="no state capacitance"):
        pin_state_cap(caps, "sky130_fd_sc_hd__buf_1", "A", {}, "rise")
    with pytest.raises(EvadeError, match="no state capacitance"):
        pin_state_cap(caps, O21AI, "C1", {}, "rise")
    del caps[O21AI]["B1"]["A1=0,A2=1"]
    with pytest.raises(EvadeError, match="in state"):
        pin_state_cap(caps, O21AI, "B1", {"A1": 0, "A2": 1}, "rise")


@pytest.mark.parametrize("variant", (0, 1))
def test_vector_loads_by_hand(sample_adder, variant):
    """a[0] of the 8-bit (1,2,4) p1 adder loads nand2_1 A (G0_2), nor2_1 A (K0_2) and
    xor2_1 A (P0), each with b[0] as its side input. Variant 0 (b[0] = 1, cin = 0): the
    nand2 and the xor2 switch, the nor2 is held at 0. Variant 1 (b[0] = 0, cin = 1): the nor2
    and the xor2 switch, the nand2 is held at 1. Under variant 0, G0_2 falls as a[0] rises
    and loads o21ai_1 B1 of C1_2_G, whose A1 = K0_2 = 0 and A2 = G0_1 = !cin = 1."""
    from evade.views.arcs import vectors
    from evade.views.compose import vector_loads
    caps = _caps()
    v = [x for x in vectors(sample_adder) if x.pin == "a[0]" and x.variant == variant][0]
    nets, outs = vector_loads(sample_adder, caps, v)
    b0 = 1 - variant
    for launch in ("rise", "fall"):
        want = sum(caps[c]["A"][f"B={b0}"][launch] for c in (NAND, NOR, XOR))
        assert nets[launch]["a[0]"] == pytest.approx(want, rel=1e-12)
    if variant == 0:
        assert nets["rise"]["G0_2"] == pytest.approx(caps[O21AI]["B1"]["A1=0,A2=1"]["fall"])
        assert nets["fall"]["G0_2"] == pytest.approx(caps[O21AI]["B1"]["A1=0,A2=1"]["rise"])
        assert "K0_2" not in nets["rise"]          # the nor2 is held: K0_2 does not switch
    else:
        assert "G0_2" not in nets["rise"]
    # every sum output inverts and cout follows the input under the classic vectors
    assert outs["rise"]["s[0]"] == "fall" and outs["rise"]["cout"] == "rise"
    assert outs["fall"]["s[0]"] == "rise" and outs["fall"]["cout"] == "fall"


@pytest.mark.parametrize("order", ORDERS)
def test_tables_take_the_largest_vector_and_pin_cap(order):
    """Each table point the largest over vectors (and that vector's variant); each pin
    capacitance the largest over vectors, on unequal inputs in both orders."""
    import numpy as np
    from evade.views.compose import tables_of
    lo = np.array([[1.0, 4.0], [2.0, 3.0]])
    hi = np.array([[2.0, 3.0], [1.0, 5.0]])
    a, b = (lo, hi) if order == "ascending" else (hi, lo)
    raw = {("a[0]", "cout"): {"cell_rise": {0: a, 1: b}}}
    pcaps = {("a[0]", "rise"): {0: 0.002 if order == "ascending" else 0.003,
                                1: 0.003 if order == "ascending" else 0.002}}
    arcs, caps = tables_of(raw, pcaps, [], "x")
    assert arcs[("a[0]", "cout")]["cell_rise"] == [[2.0, 4.0], [2.0, 5.0]]
    want = [[1, 0], [0, 1]] if order == "ascending" else [[0, 1], [1, 0]]
    assert arcs[("a[0]", "cout")]["worst_vector"]["cell_rise"] == want
    assert caps["a[0]"]["rise"] == 0.003


@pytest.mark.parametrize("order", ORDERS)
def test_referee_worst_and_misses_by_magnitude(order):
    """referee.worst_row and misses: the largest |error| whatever its sign, in both orders;
    a point just inside the bound is no miss."""
    from evade.spec.gates import COMPOSED_REFEREE
    from evade.views.referee import RefereeRow, misses, worst_row
    b = COMPOSED_REFEREE.bound
    rows = [RefereeRow("a[0]->cout", "cell_fall", (0, 0), 0.1, 0.01, 0, 1.0 - 2 * b, 1.0),
            RefereeRow("a[7]->cout", "cell_rise", (0, 0), 0.1, 0.01, 1, 1.0 + 1.5 * b, 1.0),
            RefereeRow("cin->s[7]", "cell_rise", (0, 0), 0.1, 0.01, 2, 1.0 + 0.5 * b, 1.0)]
    rows = rows if order == "ascending" else rows[::-1]
    assert worst_row(rows).arc == "a[0]->cout"
    assert [r.arc for r in misses(rows)] == ["a[0]->cout", "a[7]->cout"]


def test_against_tables_pairs_the_same_point():
    """against_tables: composed and reference taken at the same arc, table and grid point; a
    grid or arc set that differs is an error."""
    from evade.views.referee import TABLES, against_tables
    mk = lambda base: {"cell": "m", "slews": [0.1, 0.5], "loads": [0.01, 0.05],
                       "arcs": {"a[0]->cout": {t: [[base + 1, base + 2], [base + 3, base + 4]]
                                               for t in TABLES}}}
    rows = against_tables(mk(0.0), mk(10.0))
    assert len(rows) == 16
    r = [x for x in rows if x.table == "cell_rise" and x.point == (1, 0)][0]
    assert (r.composed, r.spice, r.slew, r.load) == (3.0, 13.0, 0.5, 0.01)
    bad = mk(10.0)
    bad["loads"] = [0.01, 0.06]
    with pytest.raises(EvadeError, match="differ in loads"):
        against_tables(mk(0.0), bad)
    bad = mk(10.0)
    bad["arcs"]["a[1]->cout"] = bad["arcs"]["a[0]->cout"]
    with pytest.raises(EvadeError, match="differ in arcs"):
        against_tables(mk(0.0), bad)


def _log_case():
    from evade.views.arcs import Vector
    v = Vector("a[0]", 0, 0, 255, 0, ("cout",), {"cout": False})
    lines = [f"R 0 {e} 0 0 cout {e} 0.5 0.1" for e in ("rise", "fall")]
    return [v], lines


def test_parse_log_reads_every_line():
    from evade.views.compose import parse_log
    vecs, lines = _log_case()
    raw = parse_log("\n".join(lines + ["evade: compose done"]), vecs, 1, 1, 1, "here")
    assert raw[("a[0]", "cout")]["cell_rise"][0][0, 0] == 0.5
    assert raw[("a[0]", "cout")]["fall_transition"][0][0, 0] == 0.1


@pytest.mark.parametrize("garble", ["no end", "unparsed", "short line", "text number", "inf",
                                    "zero", "missing line", "out of range", "empty"])
def test_parse_log_fails_on_garbled_input(garble):
    """An OpenSTA log cut before its end line, with a line it cannot read, a value that is
    not a positive number, or fewer lines than asked, fails naming where; never a zero."""
    from evade.views.compose import parse_log
    vecs, lines = _log_case()
    end = ["evade: compose done"]
    log = {"no end": lines,
           "unparsed": lines + ["Warning: something"] + end,
           "short line": [lines[0], "R 0 fall 0 0 cout fall 0.5"] + end,
           "text number": [lines[0], "R 0 fall 0 0 cout fall abc 0.1"] + end,
           "inf": [lines[0], "R 0 fall 0 0 cout fall INF 0.1"] + end,
           "zero": [lines[0], "R 0 fall 0 0 cout fall 0.0 0.1"] + end,
           "missing line": lines[:1] + end,
           "out of range": [lines[0], "R 0 fall 3 0 cout fall 0.5 0.1"] + end,
           "empty": []}[garble]
    with pytest.raises(EvadeError, match="here"):
        parse_log("\n".join(log), vecs, 1, 1, 1, "here")
