"""Gate-level Knowles adder as one networkx DiGraph, built from T, S and fo.

Signal convention (Sec. 2.1): g = a&b, kbar = a|b ("not kill"), p = a^b.
Row i of the carry graph outputs (G, K) = (g, kbar) of its covered range, true polarity on odd
rows and inverted on even rows (level 0 NAND/NOR give inverted outputs, every stage inverts).

Carry-in (issue 19): cin is the generate of prefix position 0, as in the paper's Eq. (8)
((1, c0) o (kbar_0, g_0) o ...). The paper's n-column graph (T, S, Fig. 6/7) runs over the
positions cin, bit 0, ..., bit n-2: column 1 is cin (level 0 an inverter, complete, no K) and
column j >= 2 is bit j-2 (level 0 NAND/NOR), so column j at row log2 n is the carry c_{j-1}
and every launch, cin and bit 0 included, enters at level 0 through the paper's cells and
rows. Bit n-1 needs no prefix column: cout = g_{n-1} + kbar_{n-1} c_{n-1}, one AOI/OAI at row
log2 n + 1 of column n+1 (its G/K brought to row log2 n's polarity by inverters where the
parity needs them), then an inverter where that row's polarity is inverted.
The cells are the kit file's ([adder.cells]: evade/kit/kit.py adder_cells).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import networkx as nx
import numpy as np

from evade import EvadeError
from evade.knowles.matrices import (check_fanout, lateral_source, removed_inverters,
                                    s_matrix, t_matrix)

DRIVES = (1, 2, 4)


def _cells():
    from evade.kit.kit import adder_cells
    return adder_cells()


# drives the kit offers per function (the kit file's [adder.cells])
AVAILABLE = {f: c["drives"] for f, c in _cells().items()}
OUT_PIN = {f: c["out"] for f, c in _cells().items()}


def quantise_drive(size: float, func: str) -> int:
    """Nearest available drive to `size` in log2 distance; ties go to the larger drive."""
    if func not in AVAILABLE:
        raise EvadeError(f"function {func}: the kit file names no cell for it ([adder.cells])")
    opts = AVAILABLE[func]
    if size <= 0 or not math.isfinite(size):
        raise EvadeError(f"size {size}: must be a positive finite number")
    return min(opts, key=lambda d: (abs(math.log2(d) - math.log2(size)), -d))


def row_true(i: int) -> bool:
    """Polarity of row i outputs: level 0 inverted, then alternating."""
    return i % 2 == 1


@dataclass
class Adder:
    width: int
    fo: tuple
    T: np.ndarray
    S: np.ndarray
    sizes: tuple
    graph: nx.DiGraph = field(repr=False)

    @property
    def name(self) -> str:
        return f"knowles_w{self.width}_fo" + "_".join(map(str, self.fo))

    def cells(self):
        """(instance, attrs) of every standard-cell instance, in a stable order."""
        return [(n, d) for n, d in self.graph.nodes(data=True) if d["kind"] == "cell"]

    def verilog(self) -> str:
        from evade.knowles.netlist import to_verilog
        return to_verilog(self)

    def spice(self, **kw) -> str:
        """The .subckt; keep/ties/name select a cone (evade.knowles.netlist.to_spice)."""
        from evade.knowles.netlist import to_spice
        return to_spice(self, **kw)

    def simulate(self, a, b, cin):
        return simulate(self.graph, self.width, a, b, cin)


def build_adder(fo, sizes=None, size_in: float = 1.0, bracket: str = "ceil",
                step11: str = "paper") -> Adder:
    """Build the adder for fan-out vector `fo`; `sizes` is the paper's s = (s(1)..s(L-1))."""
    fo = tuple(int(f) for f in fo)
    n = 2 ** len(fo)
    check_fanout(n, fo)
    L = len(fo)
    sizes = tuple(float(v) for v in (sizes if sizes is not None else [1.0] * (L - 1)))
    if len(sizes) != L - 1:
        raise EvadeError(f"size vector {sizes}: needs log2({n}) - 1 = {L - 1} entries")
    T = t_matrix(fo, bracket)
    S = s_matrix(T, fo, step11=step11)
    rem = removed_inverters(T, fo)
    lower, upper = set(rem[0::2]), set(rem[1::2])

    g = nx.DiGraph(width=n, fo=fo)
    for x in range(n):
        g.add_node(f"a[{x}]", kind="in")
        g.add_node(f"b[{x}]", kind="in")
        g.add_node(f"s[{x}]", kind="out")
    g.add_node("cin", kind="in")
    g.add_node("cout", kind="out")

    def cell(name, func, pins, out, size=1.0, **attrs):
        drive = quantise_drive(size, func)
        pins = dict(pins)
        op = OUT_PIN[func]
        pins[op] = out
        g.add_node(name, kind="cell", func=func, cell=f"{_cells()[func]['stem']}_{drive}",
                   drive=drive,
                   size_req=size, pins=pins, out_pin=op, out_net=out, **attrs)

    G, K = {}, {}
    # level 0 (row 0): column 1 is cin (an inverter: inverted polarity, complete, no K);
    # column j >= 2 is bit j-2 (NAND/NOR); bit n-1 has column n+1 (cout only); XOR for p
    cell("L0_G_1", "inv", {"A": "cin"}, "G0_1", size_in, row=0, col=1, ctype=None, sig="g",
         polarity=False)
    G[(0, 1)] = "G0_1"
    for j in range(2, n + 2):
        x = j - 2
        cell(f"L0_G_{j}", "nand2", {"A": f"a[{x}]", "B": f"b[{x}]"}, f"G0_{j}", size_in,
             row=0, col=j, ctype=None, sig="g", polarity=False)
        cell(f"L0_K_{j}", "nor2", {"A": f"a[{x}]", "B": f"b[{x}]"}, f"K0_{j}", size_in,
             row=0, col=j, ctype=None, sig="k", polarity=False)
        G[(0, j)], K[(0, j)] = f"G0_{j}", f"K0_{j}"
    for x in range(n):
        cell(f"P_{x}", "xor2", {"A": f"a[{x}]", "B": f"b[{x}]"}, f"P{x}", size_in,
             row=0, col=x + 2, ctype=None, sig="p", polarity=True)

    # carry rows 1..L
    for i in range(1, L + 1):
        pol = row_true(i)
        fg, fk = ("o21ai", "nor2") if not row_true(i - 1) else ("a21oi", "nand2")
        for j in range(1, n + 1):
            t = int(T[i - 1, j - 1])
            if (i, j) in lower:
                continue                              # output unused (checked in removed_inverters)
            if (i, j) in upper:                       # pair cancels: same net as two rows down
                G[(i, j)] = G[(i - 2, j)]
                if (i - 2, j) in K:
                    K[(i, j)] = K[(i - 2, j)]
                continue
            size = sizes[i - 1] if (i < L and S[i - 1, j - 1] == i) else 1.0
            common = dict(row=i, col=j, ctype=t, polarity=pol)
            gv = G[(i - 1, j)]
            if t == 1:
                cell(f"C{i}_{j}_G", "inv", {"A": gv}, f"G{i}_{j}", size, sig="g", **common)
            elif t == 2:
                cell(f"C{i}_{j}_G", "inv", {"A": gv}, f"G{i}_{j}", size, sig="g", **common)
                cell(f"C{i}_{j}_K", "inv", {"A": K[(i - 1, j)]}, f"K{i}_{j}", size, sig="k",
                     **common)
            else:
                src = lateral_source(i, j, fo)
                kv, gl = K[(i - 1, j)], G[(i - 1, src)]
                cell(f"C{i}_{j}_G", fg, {"A1": kv, "A2": gl, "B1": gv}, f"G{i}_{j}", size,
                     sig="g", src=src, lateral_pins=("A2",), **common)
                if t == 4:
                    cell(f"C{i}_{j}_K", fk, {"A": kv, "B": K[(i - 1, src)]}, f"K{i}_{j}", size,
                         sig="k", src=src, lateral_pins=("B",), **common)
            G[(i, j)] = f"G{i}_{j}"
            if t in (2, 4):
                K[(i, j)] = f"K{i}_{j}"

    # cout = g_{n-1} + kbar_{n-1} c_{n-1}: column n+1 at row L+1 takes column n laterally;
    # bit n-1's level-0 G/K pass up to row L's polarity (inverters only where it differs)
    top = row_true(L)
    m = n + 1
    gm, km = G[(0, m)], K[(0, m)]
    if top:
        common = dict(row=L, col=m, ctype=2, polarity=True)
        cell(f"C{L}_{m}_G", "inv", {"A": gm}, f"G{L}_{m}", sig="g", **common)
        cell(f"C{L}_{m}_K", "inv", {"A": km}, f"K{L}_{m}", sig="k", **common)
        gm, km = f"G{L}_{m}", f"K{L}_{m}"
    fg = "a21oi" if top else "o21ai"
    cout_net = f"G{L + 1}_{m}" if top else "cout"
    cell(f"C{L + 1}_{m}_G", fg, {"A1": km, "A2": G[(L, n)], "B1": gm}, cout_net, sig="g",
         src=n, lateral_pins=("A2",), row=L + 1, col=m, ctype=3, polarity=not top)
    if top:
        cell("COUT_INV", "inv", {"A": cout_net}, "cout", row=L + 2, col=m, ctype=None,
             sig="cout", polarity=True)

    # sum: s_x = p_x ^ c_x, c_x = column x+1 at row L; XNOR absorbs an inverted carry
    for x in range(n):
        cell(f"SUM_{x}", "xor2" if top else "xnor2", {"A": f"P{x}", "B": G[(L, x + 1)]},
             f"s[{x}]", row=L + 1, col=x + 2, ctype=None, sig="sum", polarity=True)

    _wire(g)
    return Adder(width=n, fo=fo, T=T, S=S, sizes=sizes, graph=g)


def _wire(g):
    """Edges driver -> load, one per (net, load pin); ports are nodes named like their net."""
    driver = {n: n for n, d in g.nodes(data=True) if d["kind"] == "in"}
    for n, d in g.nodes(data=True):
        if d["kind"] == "cell":
            if d["out_net"] in driver:
                raise AssertionError(f"net {d['out_net']} has two drivers")
            driver[d["out_net"]] = n
    for n, d in list(g.nodes(data=True)):
        if d["kind"] != "cell":
            continue
        for p, net in d["pins"].items():
            if p == d["out_pin"]:
                continue
            src = driver[net]
            g.add_edge(src, n, net=net, pin=p, lateral=p in d.get("lateral_pins", ()))
    for n, d in g.nodes(data=True):
        if d["kind"] == "out":
            g.add_edge(driver[n], n, net=n, pin=None, lateral=False)


_EVAL = {
    "inv": lambda p: ~p["A"],
    "nand2": lambda p: ~(p["A"] & p["B"]),
    "nor2": lambda p: ~(p["A"] | p["B"]),
    "xor2": lambda p: p["A"] ^ p["B"],
    "xnor2": lambda p: ~(p["A"] ^ p["B"]),
    "a21oi": lambda p: ~((p["A1"] & p["A2"]) | p["B1"]),
    "o21ai": lambda p: ~((p["A1"] | p["A2"]) & p["B1"]),
}


def evaluate(g: nx.DiGraph, width: int, a, b, cin) -> dict[str, np.ndarray]:
    """Every net's value (a bool array over the vectors) under integer inputs a, b, cin."""
    # plain Python ints: numpy would turn 64-bit operands into floats
    a = [int(v) for v in a] if hasattr(a, "__len__") else [int(a)]
    b = [int(v) for v in b] if hasattr(b, "__len__") else [int(b)]
    cin = [int(v) for v in cin] if hasattr(cin, "__len__") else [int(cin)] * len(a)
    val = {"cin": np.array(cin, dtype=bool)}
    for x in range(width):
        val[f"a[{x}]"] = np.array([(v >> x) & 1 for v in a], dtype=bool)
        val[f"b[{x}]"] = np.array([(v >> x) & 1 for v in b], dtype=bool)
    for n in nx.topological_sort(g):
        d = g.nodes[n]
        if d["kind"] == "cell":
            ins = {p: val[net] for p, net in d["pins"].items() if p != d["out_pin"]}
            val[d["out_net"]] = _EVAL[d["func"]](ins)
    return val


def simulate(g: nx.DiGraph, width: int, a, b, cin):
    """Evaluate the graph's cell functions on integer vectors; returns the sums (with cout)."""
    a = [int(v) for v in a] if hasattr(a, "__len__") else [int(a)]
    val = evaluate(g, width, a, b, cin)
    out = []
    for k in range(len(a)):
        v = sum(int(val[f"s[{x}]"][k]) << x for x in range(width))
        out.append(v | (int(val["cout"][k]) << width))
    return out
