"""Sensitising states of the macro arcs (issue 16), without ngspice: the classes, their
cover, and the random draw, checked by plain integer addition."""
from __future__ import annotations

import numpy as np

from evade.knowles import build_adder
from evade.views.arcs import vectors
from evade.views.states import (class_labels, cover, draw_arc_vectors, make_vector, pack,
                                state_vectors)


def _toggles(n, pin, a, b, c, out):
    """Does toggling pin toggle out, by integer addition alone."""
    def add(a, b, c):
        t = a + b + c
        return (t >> (n if out == "cout" else int(out[2:-1]))) & 1
    if pin == "cin":
        return add(a, b, 0) != add(a, b, 1)
    bit = 1 << int(pin[2:-1])
    if pin[0] == "a":
        return add(a & ~bit, b, c) != add(a | bit, b, c)
    return add(a, b & ~bit, c) != add(a, b | bit, c)


def test_cover_holds_every_class_and_the_classic_vectors():
    ad = build_adder((1, 2, 4))
    for pin in ("a[3]", "b[6]", "cin"):
        lo, lab, arcs, ncls = class_labels(ad, pin)
        vs, n2 = cover(ad, pin)
        assert n2 == ncls
        classic = [v for v in vectors(ad) if v.pin == pin]
        assert [(v.a, v.b, v.cin) for v in vs[:2]] == [(v.a, v.b, v.cin) for v in classic]
        rows = np.searchsorted(lo, [pack(ad.width, pin, v.a, v.b, v.cin) for v in vs])
        held = set(lab[rows][lab[rows] >= 0].tolist())
        assert held == set(range(ncls))
        # every arc of the input is measured by some copy, in both output senses of an s arc
        for o in arcs:
            senses = {v.inverting[o] for v in vs if o in v.outputs}
            assert senses == ({False} if o == "cout" else {True, False}), (pin, o, senses)
        for v in vs:
            for o in ("s[0]", "s[3]", "s[7]", "cout"):
                assert (o in v.outputs) == _toggles(8, pin, v.a, v.b, v.cin, o)


def test_state_vectors_count_8bit():
    ad = build_adder((1, 2, 4))
    vs, counts = state_vectors(ad)
    assert len(vs) == sum(k for _, k in counts.values())
    assert len({(v.pin, v.variant) for v in vs}) == len(vs)
    # the classes of a[6] -> s[7] (measured: 8 per output edge and input edge)
    assert counts["a[6]"][0] > 2 and counts["cin"][0] > 2


def test_draw_is_uniform_over_toggling_vectors():
    """4-bit adder: every vector that toggles s[3] from a[1] is drawn, about equally often."""
    n, pin, out = 4, "a[1]", "s[3]"
    legal = [(a, b, c) for a in range(16) for b in range(16) for c in (0, 1)
             if not (a >> 1) & 1 and _toggles(n, pin, a, b, c, out)]
    draws = draw_arc_vectors(n, pin, out, 40 * len(legal), np.random.default_rng(7))
    got = {}
    for x in draws.tolist():
        key = (x & 15, (x >> 4) & 15, (x >> 8) & 1)
        assert _toggles(n, pin, *key, out)
        got[key] = got.get(key, 0) + 1
    assert set(got) == set(legal)
    counts = np.array(list(got.values()))
    # 40 expected each: a binomial's 5-sigma band
    assert counts.min() > 40 - 5 * np.sqrt(40) and counts.max() < 40 + 5 * np.sqrt(40)


def test_make_vector_senses_by_integer_addition():
    ad = build_adder((1, 2, 4))
    v = make_vector(ad, "a[6]", 5, pack(8, "a[6]", 0, 1 << 6, 0))   # b6 = 1, p7 = 0
    assert v.outputs == ("s[6]", "s[7]") and v.inverting == {"s[6]": True, "s[7]": False}


def test_cover_slots_holds_every_slot():
    from evade.views.run import cover_slots
    slots = [{("a[0]", 0), ("a[0]", 2)}, {("a[0]", 2)}, {("a[0]", 1)}, {("cin", 0), ("a[0]", 1)}]
    keep = cover_slots(slots)
    assert keep == {("a[0]", 2), ("a[0]", 1)}
    assert all(s & keep for s in slots)


def test_electrical_key_splits_the_measured_pairs():
    """Vectors of one logical class that the independent macro test measured apart (issue 19's
    graph, 8-bit (1,2,4) p1): the logical key holds each pair in one class, the electrical key
    splits it. cin -> s[0] cell_fall at 0.5 ns / 0.01 pF: 335.1 ps under cin=1 a=1 b=1 against
    324.8 ps under a=b=0 (column 2's o21ai loads cin's inverter in two states); b[3] -> cout
    cell_rise at 0.1 ns / 0.01 pF: 547.5 ps under a=247 b=0 cin=1 against 542.1 ps under a=7
    b=247 (an o21ai's static A2 held by one series stack against two paths; a=247 with b=2, 4
    or 6 read 542.1 ps again, and is kept with a=7 b=247)."""
    ad = build_adder((1, 2, 4))
    cases = [("cin", "s[0]", (1, 1, 0), (0, 0, 0), ()),
             ("b[3]", "cout", (247, 0, 1), (7, 247, 1), ((247, 6, 1), (247, 2, 1)))]
    for pin, out, slow, fast, like_fast in cases:
        for key, apart in (("logic", False), ("electrical", True)):
            lo, lab, arcs, _ = class_labels(ad, pin, key=key)
            col = lab[:, arcs.index(out)]
            at = {v: col[np.searchsorted(lo, pack(8, pin, *v))] for v in (slow, fast) + like_fast}
            assert (at[slow] != at[fast]) == apart, (pin, key, at)
            assert all(at[v] == at[fast] for v in like_fast), (pin, key, at)


def test_prime_implicants_of_the_cells():
    from evade.views.states import prime_implicants
    a21oi = prime_implicants("a21oi", ("A1", "A2", "B1"))
    assert sorted(a21oi[False]) == [(("A1", 1), ("A2", 1)), (("B1", 1),)]
    assert sorted(a21oi[True]) == [(("A1", 0), ("B1", 0)), (("A2", 0), ("B1", 0))]
    assert len(prime_implicants("xor2", ("A", "B"))[True]) == 2
    assert prime_implicants("nand2", ("A", "B"))[False] == [(("A", 1), ("B", 1))]
