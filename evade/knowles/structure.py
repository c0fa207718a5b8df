"""Second, independent derivation of a Knowles carry graph (no use of Fig. 6).

Knowles' rules (Sec. 2.1): at level j the lateral wires span 2^j bits and each driver feeds
fo(j) adjacent nodes, so bit x (0-based) at level j may take the lateral from bit
    src = (x | (fo(j) - 1)) - 2^j
(fo = 1: x - 2^j, Kogge-Stone; fo = 2^j: top of the lower half block, Ladner-Fischer).
Which of these laterals exist is derived from demand, top-down: every output must cover
bits [0, x]; levels 0..j-1 can span at most 2^j bits, so a node whose demanded range is
wider than 2^j must take its level-j lateral, otherwise it passes through (buffer/inverter).
Cell types then follow from the covered intervals (Fig. 4): 1 complete, no lateral;
2 incomplete, no lateral; 3 lateral from a complete node; 4 lateral from an incomplete node.
"""
from __future__ import annotations

import numpy as np

from evade.knowles.matrices import check_fanout


def derive(fo) -> dict:
    """Return {'T': types (L, n), 'src': {(i, j): source column} (1-based, paper indices),
    'lo': covered low bit per (level, bit), 'ok': every output covers [0, x] contiguously}."""
    fo = tuple(fo)
    n = 2 ** len(fo)
    check_fanout(n, fo)
    L = len(fo)
    INF = n + 1
    lateral = np.zeros((L, n), dtype=bool)
    demand = [0] * n                                  # after level L-1: every carry complete
    for j in range(L - 1, -1, -1):
        below = [INF] * n
        for x in range(n):
            d = demand[x]
            if d >= INF:
                d = x                                 # not demanded: keep its own bit only
            src = (x | (fo[j] - 1)) - 2 ** j
            if x - d + 1 > 2 ** j and src >= 0:
                lateral[j, x] = True
                below[x] = min(below[x], src + 1)
                below[src] = min(below[src], d)
            else:
                below[x] = min(below[x], d)
        demand = below
    # forward pass: covered intervals [lo, x]; position 0 is cin (column 1, complete)
    lo = np.zeros((L + 1, n), dtype=int)
    lo[0] = np.arange(n)
    ok = True
    T = np.zeros((L, n), dtype=int)
    src_of = {}
    for j in range(L):
        for x in range(n):
            if lateral[j, x]:
                s = (x | (fo[j] - 1)) - 2 ** j
                if lo[j, x] > s + 1:                  # gap between the two ranges
                    ok = False
                lo[j + 1, x] = min(lo[j, s], lo[j, x])
                T[j, x] = 3 if lo[j, s] == 0 else 4
                src_of[(j + 1, x + 1)] = s + 1
            else:
                lo[j + 1, x] = lo[j, x]
                T[j, x] = 1 if lo[j, x] == 0 else 2
    ok = ok and bool((lo[L] == 0).all())
    return {"T": T, "src": src_of, "lo": lo, "ok": ok}


def compare(T: np.ndarray, fo) -> list[tuple[int, int, int, int]]:
    """Cells (row i, column j, T value, derived value) where T disagrees with derive(fo)."""
    D = derive(fo)["T"]
    L, n = T.shape
    return [(i + 1, j + 1, int(T[i, j]), int(D[i, j]))
            for i in range(L) for j in range(n) if T[i, j] != D[i, j]]


def check_graph(adder) -> list[str]:
    """Compare the gate netlist with derive(fo): per carry cell (row i, column j) the gates
    present (type 1: inv on g; 2: inv on g and k; 3: AOI/OAI; 4: AOI/OAI + NAND/NOR) and the
    column of the lateral g input (read from the A2 pin's driver in the graph).
    Cells the S matrix removed (repeated inverters) must be derived type 1 or 2."""
    ref = derive(adder.fo)
    g = adder.graph
    L, n = ref["T"].shape
    cells = {}
    for node, d in g.nodes(data=True):
        if d["kind"] == "cell" and 1 <= d["row"] <= L:
            cells.setdefault((d["row"], d["col"]), {})[d["sig"]] = (node, d)
    problems = []
    for i in range(1, L + 1):
        for j in range(1, n + 1):
            want = int(ref["T"][i - 1, j - 1])
            have = cells.get((i, j), {})
            funcs = tuple(sorted(d["func"] for _, d in have.values()))
            if not have:
                if adder.S[i - 1, j - 1] != -1 or want not in (1, 2):
                    problems.append(f"row {i} col {j}: no gates, derived type {want}")
                continue
            exp = {1: ("inv",), 2: ("inv", "inv"),
                   3: (("o21ai",) if i % 2 else ("a21oi",)),
                   4: (("nor2", "o21ai") if i % 2 else ("a21oi", "nand2"))}[want]
            if funcs != exp:
                problems.append(f"row {i} col {j}: gates {funcs}, derived type {want} needs {exp}")
                continue
            if want in (3, 4):
                node, d = have["g"]
                drv = next(u for u, _, e in g.in_edges(node, data=True) if e["pin"] == "A2")
                col = g.nodes[drv]["col"]
                if col != ref["src"][(i, j)]:
                    problems.append(f"row {i} col {j}: lateral from column {col}, "
                                    f"derived {ref['src'][(i, j)]}")
    return problems
