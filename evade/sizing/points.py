"""The six characteristic points of Sec. 4.2.

Search: the sizes the kit can deliver for AOI/OAI (the variable-size cells) are _1, _2, _4
(sky130_fd_sc_hd has no larger a21oi/o21ai), so each s(i) ranges over {1, 2, 4}.
- continuous optimum: scipy Powell over s in [1, 4]^(L-1) on the continuous-size model,
  reported for reference;
- delivered optimum: exhaustive search of {1, 2, 4}^(L-1) (3^(L-1) points: 81 at 32 bits),
  exact for what is built; ties go to the smaller width.
- intermediate points (the paper: arithmetic averages): int 1 = mean(min size, min DW),
  int 2/3 = min DW + 1/3, 2/3 of (min delay - min DW), each mapped to the nearest drive in
  log2 distance (ties to the larger).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from evade.knowles import quantise_drive
from evade.sizing.model import SizedAdder

DRIVES = (1, 2, 4)
NAMES = ("min size", "intermediate 1", "min delay-width", "intermediate 2", "intermediate 3",
         "min delay")


@dataclass
class Point:
    name: str
    s: tuple
    D: float              # effort-model delay (ps), last level excluded
    critical: int         # which of Paths 1-3
    W: float              # CDL width of the delivered cells (um)
    W_paper: float | None  # Fig. 10 with the paper's Table 3 constants (w_min units), a
                           # comparison: only when those constants are given


def _q(v) -> tuple:
    return tuple(quantise_drive(float(x), "a21oi") for x in v)


def six_points(sa: SizedAdder, paper_consts: dict | None = None) -> dict:
    L1 = sa.L - 1
    cache = {}

    def evaluate(s):
        s = tuple(float(x) for x in s)
        if s not in cache:
            D, crit, _ = sa.delay(s)
            cache[s] = (D, crit, sa.width_cdl(s))
        return cache[s]

    lattice = list(itertools.product(DRIVES, repeat=L1))
    scored = [(s, *evaluate(s)) for s in lattice]
    s_md = min(scored, key=lambda r: (round(r[1], 6), r[3]))[0]
    s_dw = min(scored, key=lambda r: (r[1] * r[3], r[3]))[0]
    s_min = (1,) * L1
    cont = {}
    for name, f in (("min delay", lambda x: sa.delay(x)[0]),
                    ("min delay-width", lambda x: sa.delay(x)[0] * sa.width_cdl(x, False))):
        best = None
        for x0 in (np.ones(L1), np.full(L1, 2.0), np.full(L1, 4.0)):
            r = minimize(f, x0, method="Powell", bounds=[(1.0, 4.0)] * L1,
                         options={"xtol": 1e-3, "ftol": 1e-6})
            if best is None or r.fun < best.fun:
                best = r
        cont[name] = {"s": tuple(round(float(v), 3) for v in best.x), "value": float(best.fun)}
    a, b, c = (np.array(v, float) for v in (s_min, s_dw, s_md))
    vecs = [s_min, _q((a + b) / 2), s_dw, _q(b + (c - b) / 3), _q(b + 2 * (c - b) / 3), s_md]
    pts = []
    for name, s in zip(NAMES, vecs):
        D, crit, W = evaluate(s)
        Wp = None if paper_consts is None else sa.width_paper(
            s, paper_consts["w_inv"], paper_consts["w_ndnr"], paper_consts["w_aoai"],
            paper_consts["size_in"])
        pts.append(Point(name, tuple(int(v) for v in s), D, crit, W, Wp))
    return {"points": pts, "continuous": cont, "lattice": len(lattice),
            "ordered": ordering(pts)}


def ordering(pts) -> list[str]:
    """Where W decreases or D increases walking from min size to min delay."""
    notes = []
    for p, q in zip(pts, pts[1:]):
        if q.W < p.W - 1e-9:
            notes.append(f"W falls from {p.name} ({p.W:.1f}) to {q.name} ({q.W:.1f})")
        if q.D > p.D + 1e-9:
            notes.append(f"D rises from {p.name} ({p.D:.1f}) to {q.name} ({q.D:.1f})")
    return notes
