"""Sensitising states of the macro arcs (issue 16): every state class an arc's delay can see,
and the vectors that cover them.

An arc x -> o is sensitised by every (a, b, cin) whose toggle of x toggles o. Its delay
depends on the static side inputs of the cells the toggle passes on its way to o: the other
operand at the launch bit (generate or propagate), the carry from below and how the prefix
cells form it, the side inputs of every AOI/OAI/XOR on the path, and the sum bit's sense. A
*state class* of (x, o) is the set of vectors that agree on all of that:
  - which nets switch, among the cells in o's fan-in;
  - the value of every static input of a switching cell there;
  - the output's edge under a rising x (the sense).
Classes are enumerated over every vector at widths <= EXHAUSTIVE_BITS (2^(2n) per input at
8 bits) and, above it, over SAMPLES_PER_ARC vectors drawn uniformly per arc (a count bound).

That key is *logical* (KEYS[0], the default). Vectors of one logical class still differ in
two electrical side states (measured on issue 19's 8-bit (1,2,4) p1 macro, same deck):
  - a static cell loading a switching net: its other inputs set the net's load (cin -> s[0]
    cell_fall +3.15 % with column 2's o21ai at A1=B1=1 against 0);
  - the hold of a static input of a switching cell: how many of its driver's conducting
    paths are on (b[3] -> cout cell_rise +0.99 % with an o21ai input held low by an a21oi's
    series stack alone).
key="electrical" adds both: every cell with an input on a switching net of o's fan-in (its
static inputs), and per static input of a switching cell the count of its driver's active
prime implicants. On that adder it takes the candidates from 374 to 2294.

One copy of the adder toggles x under one vector and measures every output that switches, so
a greedy set cover picks, per input, vectors until every class of every arc of that input is
in some copy (the characteriser's two classic vectors, evade.views.arcs.vectors, first).
"""
from __future__ import annotations

import itertools
from functools import lru_cache

import numpy as np
import networkx as nx

from evade import EvadeError
from evade.views.arcs import Vector, inputs, outputs, vectors as classic_vectors

EXHAUSTIVE_BITS = 8
SAMPLES_PER_ARC = 512
KEYS = ("logic", "electrical")


def _bitpos(pin: str, n: int) -> int:
    if pin == "cin":
        return 2 * n
    return int(pin[2:-1]) + (n if pin[0] == "b" else 0)


def _split(idx, n):
    """Packed vectors (a | b << n | cin << 2n) -> (a, b, cin) integer arrays."""
    idx = np.asarray(idx, dtype=np.int64)
    return idx & ((1 << n) - 1), (idx >> n) & ((1 << n) - 1), (idx >> (2 * n)) & 1


def add_bits(n: int, a, b, cin):
    """Sum bits s[0..n-1] and cout by integer addition (independent of the gate graph)."""
    total = np.asarray(a, dtype=np.int64) + np.asarray(b, dtype=np.int64) + np.asarray(cin)
    return {o: ((total >> k) & 1).astype(bool) for k, o in enumerate(outputs(n))}


def toggles(n: int, pin: str, packed) -> dict:
    """{output: bool array}: does toggling `pin` from 0 to 1 toggle the output, by integer
    addition; `packed` vectors hold pin at 0."""
    lo = np.asarray(packed, dtype=np.int64)
    hi = lo | (1 << _bitpos(pin, n))
    r0, r1 = add_bits(n, *_split(lo, n)), add_bits(n, *_split(hi, n))
    return {o: r0[o] != r1[o] for o in r0}


def draw_arc_vectors(n: int, pin: str, out: str, count: int, rng) -> np.ndarray:
    """`count` packed vectors (pin at 0), uniform over every (a, b, cin) whose toggle of pin
    toggles out. Bits strictly between the launch and the output must propagate (a ^ b = 1),
    a product set, so they are drawn from it; every other bit is drawn freely and the draw is
    kept only when integer addition says the output toggles (rejection: uniform)."""
    lo_bit = 0 if pin == "cin" else int(pin[2:-1])
    hi_bit = n if out == "cout" else int(out[2:-1])
    got, have = [], 0
    for _ in range(200):
        if have >= count:
            break
        m = max(64, 4 * (count - have))
        a = rng.integers(0, 1 << n, m, dtype=np.int64)
        b = rng.integers(0, 1 << n, m, dtype=np.int64)
        c = rng.integers(0, 2, m, dtype=np.int64)
        for k in range(lo_bit + 1, hi_bit):      # propagate: (a_k, b_k) in {(0,1), (1,0)}
            ak = rng.integers(0, 2, m, dtype=np.int64)
            a = (a & ~(1 << k)) | (ak << k)
            b = (b & ~(1 << k)) | ((1 - ak) << k)
        packed = (a | (b << n) | (c << (2 * n))) & ~np.int64(1 << _bitpos(pin, n))
        keep = packed[toggles(n, pin, packed)[out]]
        got.append(keep)
        have += len(keep)
    if have < count:
        raise EvadeError(f"arc {pin}->{out}: {have} of {count} sensitising vectors in 200 "
                         f"rounds")
    return np.concatenate(got)[:count]


def _lo_vectors(adder, pin: str, rng) -> np.ndarray:
    """Packed vectors with pin at 0 over which classes are enumerated."""
    n = adder.width
    if n <= EXHAUSTIVE_BITS:
        idx = np.arange(1 << (2 * n + 1), dtype=np.int64)
        return idx[(idx & (1 << _bitpos(pin, n))) == 0]
    drawn = [draw_arc_vectors(n, pin, o, SAMPLES_PER_ARC, rng) for o in outputs(n)
             if _reaches(n, pin, o)]
    return np.unique(np.concatenate(drawn))


def _reaches(n, pin, o) -> bool:
    lo = 0 if pin == "cin" else int(pin[2:-1])
    return o == "cout" or int(o[2:-1]) >= lo


def _evaluate(adder, packed):
    from evade.knowles.graph import evaluate
    a, b, c = _split(packed, adder.width)
    return evaluate(adder.graph, adder.width, a.tolist(), b.tolist(), c.tolist())


@lru_cache(maxsize=None)
def prime_implicants(func: str, pins: tuple[str, ...]) -> dict:
    """{output value: [cube, ...]}: the prime implicants of a cell function and of its
    complement, each cube a tuple of (pin, value); from the graph's own cell functions."""
    from evade.knowles.graph import _EVAL
    rows = list(itertools.product((0, 1), repeat=len(pins)))
    val = {r: bool(_EVAL[func]({p: np.array([bool(x)]) for p, x in zip(pins, r)})[0])
           for r in rows}
    out = {}
    for want in (True, False):
        cubes = [tuple(zip((pins[i] for i in sub), vals))
                 for k in range(1, len(pins) + 1)
                 for sub in itertools.combinations(range(len(pins)), k)
                 for vals in itertools.product((0, 1), repeat=k)
                 if all(val[r] == want for r in rows
                        if all(r[i] == v for i, v in zip(sub, vals)))]
        out[want] = [c for c in cubes
                     if not any(d != c and set(d) <= set(c) for d in cubes)]
    return out


def _holds(d, v0, mask) -> list:
    """Columns: the number of the driver's conducting paths (active prime implicants of its
    output value), as thresholds, where mask holds."""
    ins = tuple(sorted(p for p in d["pins"] if p != d["out_pin"]))
    y = v0[d["out_net"]]
    cols = []
    for want, cubes in prime_implicants(d["func"], ins).items():
        on = sum(np.logical_and.reduce([v0[d["pins"][p]] == bool(v) for p, v in cube])
                 for cube in cubes)
        cols += [mask & (y == want) & (on >= k) for k in range(1, len(cubes) + 1)]
    return cols


def class_labels(adder, pin: str, seed: int = 1, key: str = "logic"):
    """(lo vectors, labels [vector, arc] with -1 where the arc does not switch, arcs,
    class count). Labels of different arcs never collide. key: see KEYS and the module
    note."""
    if key not in KEYS:
        raise EvadeError(f"unknown state key '{key}' (have {', '.join(KEYS)})")
    g, n = adder.graph, adder.width
    rng = np.random.default_rng(seed)
    classic = [_packed(v, n) for v in classic_vectors(adder) if v.pin == pin]
    lo = np.union1d(_lo_vectors(adder, pin, rng), np.array(classic, dtype=np.int64))
    hi = lo | (1 << _bitpos(pin, n))
    v0, v1 = _evaluate(adder, lo), _evaluate(adder, hi)
    want = toggles(n, pin, lo)
    sw = {net: v0[net] != v1[net] for net in v0}
    cells = adder.cells()
    driver = {d["out_net"]: c for c, d in cells}
    cells_by = dict(cells)
    arcs, labels, ncls = [], [], 0
    for o in outputs(n):
        if not np.array_equal(sw[o], want[o]):
            raise EvadeError(f"adder {adder.name}: {pin}->{o} toggles differ between the gates "
                             f"and integer addition")
        if not sw[o].any():
            continue
        fanin = nx.ancestors(g, driver[o]) | {driver[o]}
        nets = {cells_by[c]["out_net"] for c in fanin if c in cells_by} | {pin}
        cols = []
        for c, d in cells:
            ins = {p: net for p, net in d["pins"].items() if p != d["out_pin"]}
            s_out = sw[d["out_net"]] if c in fanin else np.zeros(len(lo), dtype=bool)
            m = s_out
            if key == "electrical":          # a cell loading a switching net of the cone
                m = m | np.logical_or.reduce([sw[net] for net in ins.values() if net in nets]
                                             + [np.zeros(len(lo), dtype=bool)])
            elif c not in fanin:
                continue
            cols.append(s_out)
            for p, net in sorted(ins.items()):
                cols.append(m & ~sw[net] & v0[net])
                cols.append(m & sw[net])
                if key == "electrical" and net in driver:
                    cols += _holds(cells_by[driver[net]], v0, s_out & ~sw[net])
        cols.append(v1[o])                           # the output's edge under a rising input
        rows = np.nonzero(sw[o])[0]
        # rows first: stacking every column over all 2^(2n) vectors took 24 of 64 s
        M = np.ascontiguousarray(np.packbits(np.stack([c[rows] for c in cols], axis=1),
                                             axis=1))
        _, inv = np.unique(M.view(np.dtype((np.void, M.shape[1]))).ravel(),
                           return_inverse=True)
        lab = np.full(len(lo), -1, dtype=np.int64)
        lab[rows] = inv.ravel() + ncls
        ncls = int(lab.max()) + 1
        arcs.append(o)
        labels.append(lab)
    return lo, np.stack(labels, axis=1), arcs, ncls


def make_vector(adder, pin: str, variant: int, packed: int) -> Vector:
    """A Vector toggling pin under the packed state (pin at 0), its switching outputs and
    their senses from integer addition, checked against the gate graph."""
    n = adder.width
    a, b, c = (int(x[0]) for x in _split([packed], n))
    lo = int(packed)
    hi = lo | (1 << _bitpos(pin, n))
    r0 = add_bits(n, *_split([lo], n))
    r1 = add_bits(n, *_split([hi], n))
    sw = tuple(o for o in outputs(n) if r0[o][0] != r1[o][0])
    for x, r in ((lo, r0), (hi, r1)):
        xa, xb, xc = (int(v[0]) for v in _split([x], n))
        got = adder.simulate([xa], [xb], [xc])[0]
        want = sum(int(r[o][0]) << k for k, o in enumerate(outputs(n)))
        if got != want:
            raise EvadeError(f"adder {adder.name}: {xa}+{xb}+{xc} gives {got:#x}, "
                             f"integer addition {want:#x}")
    inv = {o: not bool(r1[o][0]) for o in sw}
    return Vector(pin, variant, a, b, c, sw, inv)


def pack(n: int, pin: str, a: int, b: int, cin: int) -> int:
    """(a, b, cin) as one integer a | b << n | cin << 2n, with pin cleared."""
    x = a | (b << n) | (cin << (2 * n))
    return x & ~(1 << _bitpos(pin, n))


def _packed(v: Vector, n: int) -> int:
    return pack(n, v.pin, v.a, v.b, v.cin)


def cover(adder, pin: str, seed: int = 1, key: str = "logic") -> tuple[list[Vector], int]:
    """Vectors of `pin` whose copies hold every state class of every arc of pin: the classic
    two first, then greedily the vector holding the most classes not yet held.
    Returns (vectors, class count)."""
    n = adder.width
    lo, lab, _, ncls = class_labels(adder, pin, seed, key)
    pos = {int(x): k for k, x in enumerate(lo)}
    held = np.zeros(ncls, dtype=bool)
    chosen = []
    for v in classic_vectors(adder):
        if v.pin != pin:
            continue
        k = pos[_packed(v, n)]
        chosen.append(k)
        held[lab[k][lab[k] >= 0]] = True
    valid = lab >= 0
    while not held.all():
        gain = (valid & ~held[np.where(valid, lab, 0)]).sum(axis=1)
        k = int(gain.argmax())
        chosen.append(k)
        held[lab[k][lab[k] >= 0]] = True
    return [make_vector(adder, pin, var, int(lo[k])) for var, k in enumerate(chosen)], ncls


def state_vectors(adder, seed: int = 1, key: str = "logic") -> tuple[list[Vector], dict]:
    """Every input's covering vectors; and {pin: (classes, vectors)}."""
    out, counts = [], {}
    for pin in inputs(adder.width):
        vs, ncls = cover(adder, pin, seed, key)
        out += vs
        counts[pin] = (ncls, len(vs))
    return out, counts
