"""Delay and Width functions of Choi & Swartzlander Sec. 4.1 (Fig. 9, Fig. 10) on our own fits.

Sizes are continuous here, as in the paper: a cell of size s has s x the input capacitance of
its function's unit cell and the same g, p (the effort model's premise; sky130's _2/_4 netlists
are parallel copies of _1, and their fits agree to 4 digits, see reports/effort_fits.md).
The discrete _1/_2/_4 mapping is applied only when a netlist is built.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.effort import fit as F
from evade.kit.arcs import cell_arcs
from evade.kit.kit import DEFAULT_KIT, adder_cells
from evade.knowles import build_adder


def representatives(kit_name: str = DEFAULT_KIT) -> dict[str, str]:
    """function -> the fitted cell (name after the kit's prefix) whose model and per-unit input
    capacitance stand for it: the kit file's [adder.cells] `fit` drive."""
    return {f: f"{c['name']}_{c['fit']}" for f, c in adder_cells(kit_name).items()}


REPRESENTATIVE = representatives()
# the method's parameters, each with its source: evade/sizing/method.toml
METHOD = {k: v["value"] for k, v in tomllib.loads(
    (Path(__file__).with_name("method.toml")).read_text()).items()}
SIZE_IN = METHOD["size_in"]              # level-0 size factor
INPUT_SLEW = METHOD["input_slew"]        # slew (Liberty units) of the adder's primary inputs
OUT_LOAD_AOAI = METHOD["out_load_aoai"]  # last level's load, x C_in of the AOI/OAI
EDGES = ("rise", "fall")


@dataclass
class ArcModel:
    positive: bool
    cell: str          # fitted cell full name
    key: str           # arc key in the fits


@dataclass
class CellModels:
    """Per function: unit input capacitance per pin (fF) and the effort arcs per pin."""
    fits: dict
    kit: object
    cin_unit: dict = field(default_factory=dict)     # (func, pin) -> fF per unit size
    arcs: dict = field(default_factory=dict)         # (func, pin) -> [ArcModel]

    @classmethod
    def from_fits(cls, fits, kit):
        cm = cls(fits, kit)
        for func, rep in representatives(kit.name).items():
            full = kit.full_name(rep)
            if full not in fits["cells"]:
                continue
            drive = float(rep.rsplit("_", 1)[1])
            senses = {a.key: a.positive for a in cell_arcs(kit.cell(full))}
            for key, a in fits["cells"][full].items():
                pin = key.split("@")[0]
                c = float(np.mean(list(a["cin_ff"].values()))) / drive
                cm.cin_unit.setdefault((func, pin), []).append(c)
                cm.arcs.setdefault((func, pin), []).append(ArcModel(senses[key], full, key))
        cm.cin_unit = {k: float(np.mean(v)) for k, v in cm.cin_unit.items()}
        return cm

    def cin(self, func, pin, size) -> float:
        try:
            return self.cin_unit[(func, pin)] * size
        except KeyError:
            raise EvadeError(f"no fitted input capacitance for {func} pin {pin}: "
                             f"fit {REPRESENTATIVE.get(func, func)} first (evade fit)") from None

    def _fast(self, func, pin, out_edge):
        """Cached scalar evaluators of the fitted delay and transition of each arc."""
        key = (func, pin, out_edge)
        cache = self.__dict__.setdefault("_fast_cache", {})
        if key not in cache:
            ev = []
            tau, ref = self.fits["tau_ps"], self.fits["ref_slew"]
            tu = 1e-12 / self.kit.conventions.time_unit
            for am in self.arcs[(func, pin)]:
                e = self.fits["cells"][am.cell][am.key]["edges"][out_edge]
                g, p = e["g"], e["p"]
                k = [e["slew_term"][n] for n in F.SLEW_TERMS] if e["model"] == "effort+slew" \
                    else [0.0] * 5
                c = e["transition"]["coef_ps"] + [0.0] * (7 - len(e["transition"]["coef_ps"]))

                def delay(h, s, g=g, p=p, k=k):
                    rs, rr, rh = math.sqrt(s), math.sqrt(ref), math.sqrt(h)
                    return (tau * (g * h + p) + k[0] * (s - ref) + k[1] * (s - ref) * h
                            + k[2] * (rs - rr) + k[3] * (rs - rr) * rh + k[4] * (s - ref) * rh)

                def trans(h, s, c=c):
                    rs, rh = math.sqrt(s), math.sqrt(h)
                    return (c[0] + c[1] * h + c[2] * s + c[3] * s * h + c[4] * rs
                            + c[5] * rs * rh + c[6] * s * rh) * tu
                in_edge = out_edge if am.positive else ("fall" if out_edge == "rise" else "rise")
                ev.append((in_edge, delay, trans))
            cache[key] = ev
        return cache[key]

    def stage(self, func, pin, out_edge, h, slew_of):
        """Worst arc of `pin` for `out_edge`: (delay ps, output slew, input edge).
        slew_of(input_edge) gives the input slew (Liberty units) arriving on that edge."""
        best = None
        for in_edge, delay, trans in self._fast(func, pin, out_edge):
            s_in = slew_of(in_edge)
            d = delay(h, s_in)
            t = trans(h, s_in)
            if best is None or d > best[0]:
                best = (d, t, in_edge)
        if best is None:
            raise EvadeError(f"no fitted arc for {func} pin {pin}")
        return best


class SizedAdder:
    """One adder's graph with sizes as a function of the size vector s."""

    def __init__(self, fo, models: CellModels, size_in: float = SIZE_IN):
        self.adder = build_adder(fo, None, size_in=size_in)
        self.fo = tuple(fo)
        self.L = len(fo)
        self.n = 2 ** self.L
        self.models = models
        self.size_in = size_in
        g = self.adder.graph
        S = self.adder.S
        self.cells = {}
        for name, d in self.adder.cells():
            row = d["row"]
            if row == 0:
                var = "in"
            elif row <= self.L - 1 and d["col"] <= self.n and S[row - 1, d["col"] - 1] == row:
                var = row          # variable size cell of row `row`: size s(row)
            else:
                var = None         # minimum size
            self.cells[name] = {"func": d["func"], "row": row, "col": d["col"], "var": var,
                                "pins": d["pins"], "out_pin": d["out_pin"], "sig": d.get("sig")}
        self.graph = g
        self.aoai_cin = models.cin("a21oi", "A1", 1.0)

    def size_of(self, name, s) -> float:
        var = self.cells[name]["var"]
        if var == "in":
            return self.size_in
        if var is None:
            return 1.0
        return float(s[var - 1])

    def load(self, name, s) -> float:
        """Capacitive load (fF) on a cell's output: the pins it drives, plus the paper's
        1.5 x C_in(AOI/OAI) on primary outputs."""
        c = 0.0
        for _, dst, e in self.graph.out_edges(name, data=True):
            dd = self.graph.nodes[dst]
            if dd["kind"] == "out":
                c += OUT_LOAD_AOAI * self.aoai_cin
            else:
                c += self.models.cin(dd["func"], e["pin"], self.size_of(dst, s))
        return c

    def path_nodes(self, which: int) -> list[tuple[int, int]]:
        """(row, col) sequence of Path-1/2/3 (Sec. 4.1), from level 0 to (log2 n, n), then the
        tail the carry-in structure adds (evade/knowles/graph.py): the cout cell at
        (log2 n + 1, n + 1), which takes (log2 n, n) laterally. Column 1 is cin, so Path 1
        starts at bit 0 and cin enters it at (1, 2)."""
        n, L = self.n, self.L
        if which == 1:
            seq = [(0, 2), (1, 2)] + [(i, 2 ** i) for i in range(2, L)]
        elif which == 2:
            seq = [(0, 4), (1, 4), (2, 4)] + [(i, 2 ** i) for i in range(3, L)]
        elif which == 3:
            seq = [(i, n // 2) for i in range(0, L)]
        else:
            raise ValueError(which)
        return seq + [(L, n)] + self.tail_nodes

    @property
    def tail_nodes(self) -> list[tuple[int, int]]:
        return [(self.L + 1, self.n + 1)]

    def _path_plan(self, which, include_last):
        """Static part of a path: its cells in topological order with input sources.
        include_last=False drops the last level (log2 n, n) and the tail after it, as Fig. 9
        does: min-size cells into a fixed load, the same at every size vector."""
        key = (which, include_last)
        cache = self.__dict__.setdefault("_plans", {})
        if key not in cache:
            import networkx as nx
            nodes = self.path_nodes(which)
            allowed = set(nodes if include_last else nodes[: -(1 + len(self.tail_nodes))])
            members = {nm for nm, c in self.cells.items() if (c["row"], c["col"]) in allowed
                       and c["sig"] in ("g", "k")}
            plan = []
            for nm in nx.topological_sort(self.graph):
                if nm not in members:
                    continue
                ins = [(e["pin"], u) for u, _, e in self.graph.in_edges(nm, data=True)]
                plan.append((nm, ins))
            cache[key] = plan
        return cache[key]

    def path_delay(self, which: int, s, include_last: bool = False) -> dict:
        """Worst arrival (ps) per output edge at the path end, through the cells at the path's
        (row, col) nodes; every G/K route between consecutive nodes is considered."""
        arr: dict = {}
        for nm, ins in self._path_plan(which, include_last):
            c = self.cells[nm]
            size = self.size_of(nm, s)
            cl = self.load(nm, s)
            res = {}
            for pin, src in ins:
                if self.graph.nodes[src]["kind"] == "in":
                    if c["row"] != 0:
                        continue
                    src_arr = {e: (0.0, INPUT_SLEW, [src]) for e in EDGES}
                elif src in arr:
                    src_arr = arr[src]
                else:
                    continue       # input from outside the path
                h = cl / self.models.cin(c["func"], pin, size)
                for oe in EDGES:
                    d, t, ie = self.models.stage(c["func"], pin, oe, h,
                                                 lambda e, a=src_arr: a[e][1])
                    cand = (src_arr[ie][0] + d, t, src_arr[ie][2] + [nm])
                    if oe not in res or cand[0] > res[oe][0]:
                        res[oe] = cand
            if res:
                arr[nm] = res
        if not arr:
            raise EvadeError(f"path {which} of fo={self.fo}: no cell reached")
        # the path ends at its highest surviving cell (a removed inverter pair may skip a row)
        end_row = max(self.cells[nm]["row"] for nm in arr)
        ends = [nm for nm in arr if self.cells[nm]["row"] == end_row]
        out = {}
        for oe in EDGES:
            best = max((arr[nm][oe] for nm in ends if oe in arr[nm]), key=lambda x: x[0])
            out[oe] = {"delay_ps": best[0], "slew": best[1], "cells": best[2]}
        out["avg_ps"] = 0.5 * (out["rise"]["delay_ps"] + out["fall"]["delay_ps"])
        return out

    def delay(self, s, include_last: bool = False) -> tuple[float, int, dict]:
        """Fig. 9: D = max over Paths 1-3 (average of rise and fall), last level excluded."""
        paths = {w: self.path_delay(w, s, include_last) for w in (1, 2, 3)}
        crit = max(paths, key=lambda w: paths[w]["avg_ps"])
        return paths[crit]["avg_ps"], crit, paths

    # ---- width -------------------------------------------------------------------------
    def width_cdl(self, s, delivered: bool = True) -> float:
        """Total transistor width (um) of the carry graph (level 0 + rows 1..L), from the
        kit's CDL: of the delivered _1/_2/_4 cell, or s x the unit cell (continuous)."""
        from evade.knowles import quantise_drive
        kit = self.models.kit
        w = 0.0
        for nm, c in self.cells.items():
            if c["sig"] not in ("g", "k"):
                continue
            size = self.size_of(nm, s)
            func = c["func"]
            if delivered:
                w += kit.cdl_width(f"{func}_{quantise_drive(size, func)}")
            else:
                w += size * kit.cdl_width(f"{func}_1")
        return w

    def width_paper(self, s, w_inv, w_ndnr, w_aoai, size_in) -> float:
        """Fig. 10 literally, with the paper's constants (Table 3, in w_min units)."""
        return width_fig10(self.adder.T, self.adder.S, s, {"w_inv": w_inv, "w_ndnr": w_ndnr,
                                                           "w_aoai": w_aoai, "size_in": size_in})


def width_fig10(T, S, s, c) -> float:
    """Fig. 10 on given T, S (paper constants c from Table 3)."""
    L, n = T.shape
    sv = list(s) + [1.0]
    wt = {1: c["w_inv"], 2: 2 * c["w_inv"], 3: c["w_aoai"], 4: c["w_aoai"] + c["w_ndnr"]}
    W = c["w_ndnr"] * (2 * n - 1) * c["size_in"]
    for i in range(1, L + 1):
        for j in range(1, n + 1):
            v = S[i - 1, j - 1]
            if v != -1:
                W += wt[int(T[i - 1, j - 1])] * (1.0 if v == 0 else sv[i - 1])
    return W
