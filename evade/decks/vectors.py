"""Stimulus vectors that launch one transition down a carry path, derived from the cell functions.

A vector holds every primary input (a[x], b[x], cin) at a DC value except one launch input,
which toggles 0 -> 1 -> 0. The family, for a launch at bit x:
- bits above x propagate (a=1, b=0), so the carry into the top column follows bit x;
- bit x: the launch input toggles, the other input of bit x is 1 (generate toggles, c_x must be 0)
  or 0 (kill/not-kill toggles, c_x must be 1);
- bits below x set c_x: all kill (c_x = 0), a generate at bit y < x with propagate between,
  or cin = 1 with every bit below propagating.
A launch at cin has every bit propagating.
Every vector is checked with Adder.simulate (sum and carry against integer addition) and by
evaluating each net (the graph's own cell functions) in both launch states.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from evade import EvadeError


@dataclass(frozen=True)
class Vector:
    launch: str                 # primary input net that toggles: a[x], b[x] or cin
    base: tuple                 # ((net, value), ...) for every primary input, launch at 0
    mode: str                   # how the carry into the launch bit is set

    @property
    def values(self) -> dict:
        return dict(self.base)

    def ints(self, width: int, launch_value: int):
        v = self.values
        v[self.launch] = launch_value
        a = sum(v[f"a[{x}]"] << x for x in range(width))
        b = sum(v[f"b[{x}]"] << x for x in range(width))
        return a, b, v["cin"]

    def describe(self) -> str:
        return f"launch {self.launch} ({self.mode})"


def _make(width, launch, x, other, below, y=None):
    v = {"cin": 0}
    for k in range(width):
        if x is not None and k == x:
            a, b = (0, other) if launch.startswith("a") else (other, 0)
        elif x is None or k > x:
            a, b = 1, 0                          # propagate
        elif below == "kill" or (below == "gen" and k < y):
            a, b = 0, 0
        elif below == "gen" and k == y:
            a, b = 1, 1
        else:                                    # between y and x, or all below with cin=1
            a, b = 1, 0
        v[f"a[{k}]"], v[f"b[{k}]"] = a, b
    if below == "cin" or x is None:
        v["cin"] = 0 if x is None else 1
    mode = {"kill": "generate toggles, below kill", "gen": f"not-kill toggles, generate at bit {y}",
            "cin": "not-kill toggles, cin=1 propagated"}.get(below, "all bits propagate")
    return Vector(launch, tuple(sorted(v.items())), mode)


def family(width: int, bits=None, full: bool = True, pins=("a", "b")) -> list[Vector]:
    """The vector family; full=False keeps per bit only 'below kill' and 'generate at x-1'."""
    out = []
    for x in (range(width) if bits is None else bits):
        for pin in pins:
            launch = f"{pin}[{x}]"
            out.append(_make(width, launch, x, 1, "kill"))
            ys = range(x - 1, -1, -1) if full else range(x - 1, max(x - 2, -1), -1)
            for y in ys:
                out.append(_make(width, launch, x, 0, "gen", y))
            if full or x == 0:
                out.append(_make(width, launch, x, 0, "cin"))
    if bits is None:
        out.append(_make(width, "cin", None, None, "prop"))
    return out


def net_values(adder, vectors: list[Vector], launch_value: int) -> dict[str, np.ndarray]:
    """Every net's value for each vector with the launch input at `launch_value`."""
    from evade.knowles.graph import evaluate
    cols = [vec.ints(adder.width, launch_value) for vec in vectors]
    return evaluate(adder.graph, adder.width, [c[0] for c in cols], [c[1] for c in cols],
                    [c[2] for c in cols])


def verify(adder, vectors: list[Vector], end_net: str) -> None:
    """Adder.simulate must give a+b+cin in both launch states, and the carry out must toggle
    with the launch; the path end net must toggle."""
    n = adder.width
    for lv in (0, 1):
        ints = [vec.ints(n, lv) for vec in vectors]
        got = adder.simulate([i[0] for i in ints], [i[1] for i in ints], [i[2] for i in ints])
        for vec, (a, b, c), s in zip(vectors, ints, got):
            if s != a + b + c:
                raise EvadeError(f"{adder.name}: vector {vec.describe()} with launch={lv} "
                                 f"gives {s}, expected {a + b + c}")
    ends = {lv: net_values(adder, vectors, lv) for lv in (0, 1)}
    for k, vec in enumerate(vectors):
        c0 = ((vec.ints(n, 0)[0] + vec.ints(n, 0)[1] + vec.ints(n, 0)[2]) >> n) & 1
        c1 = ((vec.ints(n, 1)[0] + vec.ints(n, 1)[1] + vec.ints(n, 1)[2]) >> n) & 1
        if c0 == c1 or ends[0][end_net][k] == ends[1][end_net][k]:
            raise EvadeError(f"{adder.name}: vector {vec.describe()} does not toggle the carry "
                             f"out / {end_net}")


def sensitise(adder, route: list[str], what: str) -> tuple[Vector, dict, dict]:
    """A vector that toggles every net of `route` (primary input, then cells), preferring one
    where each route cell sees a single toggling input (a clean, non-reconvergent launch).
    Returns (vector, nets at launch=0, nets at launch=1) as {net: bool}."""
    g = adder.graph
    launch = route[0]
    if launch == "cin":
        cands = [v for v in family(adder.width) if v.launch == "cin"]
    else:
        x = int(launch.split("[")[1].rstrip("]"))
        cands = [v for v in family(adder.width, bits=[x]) if v.launch == launch]
    v0, v1 = net_values(adder, cands, 0), net_values(adder, cands, 1)
    nets = [g.nodes[c]["out_net"] for c in route[1:]]
    best = None
    for k, vec in enumerate(cands):
        if not all(v0[n][k] != v1[n][k] for n in nets):
            continue
        extra = 0
        for prev, c in zip(route, route[1:]):
            d = g.nodes[c]
            prev_net = prev if g.nodes[prev]["kind"] == "in" else g.nodes[prev]["out_net"]
            extra += sum(1 for p, net in d["pins"].items() if p != d["out_pin"]
                         and net != prev_net and v0[net][k] != v1[net][k])
        if best is None or extra < best[0]:
            best = (extra, k)
    if best is None:
        raise EvadeError(f"{what}: no vector of the family toggles every net of route "
                         f"{' > '.join(route)}")
    k = best[1]
    vec = cands[k]
    return vec, {n: bool(a[k]) for n, a in v0.items()}, {n: bool(a[k]) for n, a in v1.items()}
