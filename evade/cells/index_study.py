"""Where to put the table indices: the measurement behind grid.POSITIONS.

Dense ngspice tables (DENSE x DENSE, geometric over the same slew and load ranges as the
library) stand in for the truth. A candidate index is a subset of the dense points with both
ends kept; its bilinear lookup is compared with every dense point between its indices (not
only the midpoints), relative to the value, for delays to max(|delay|, transition) as in
validate.py. Positions are searched one axis at a time over every subset (coordinate descent,
two rounds), starting from even spacing.
"""
from __future__ import annotations

import itertools
import json
import time
from pathlib import Path

import numpy as np

from evade.cells.char import TABLES, collect, group_arcs
from evade.cells.deck import plan_cell
from evade.cells.grid import LOAD_MAX_PER_DRIVE, LOAD_MIN, SLEW_MIN, drive_of, max_transition
from evade.spice import run_pool, spiceinit_text

DENSE = 21           # dense points per axis: positions come out in twentieths of the range
STUDY_CELLS = ("inv_1", "inv_4", "nand2_4", "nor2_4", "xor2_1", "buf_1")


def dense_tables(kit, cells, build: Path, jobs=None) -> dict:
    """{cell: stacked tables} from one dense session per cell."""
    conv = kit.conventions
    plans = []
    for c in cells:
        slews = np.geomspace(SLEW_MIN, max_transition(kit), DENSE) / conv.time_unit
        loads = np.geomspace(LOAD_MIN, LOAD_MAX_PER_DRIVE * drive_of(c), DENSE) / conv.cap_unit
        plans.append(plan_cell(kit, c, Path(build) / "index_study", slews, loads,
                               f"dense{DENSE}", capacitance=False))
    res = run_pool([p.session for p in plans], spiceinit_text(kit), jobs)
    out = {}
    for p in plans:
        groups = group_arcs(collect(p, res[p.session.name], conv))
        out[p.short] = {"slews": p.slews.tolist(), "loads": p.loads.tolist(), "wall_s": res[p.session.name].wall,
                        "groups": {f"{g.pin} {g.timing_sense}": {t: g.tables[t].tolist()
                                                                 for t in TABLES}
                                   for g in groups}}
    return out


class Study:
    def __init__(self, data: dict):
        # tables grouped by their cell's load axis (geometric, span set by the drive)
        self.keys, self.parts = [], []
        by_axis: dict[tuple, list] = {}
        for c, d in data.items():
            axis = tuple(np.round(np.array(d["loads"]) / d["loads"][0], 9))
            for g, t in d["groups"].items():
                for name in TABLES:
                    v = np.array(t[name])
                    sc = np.abs(v)
                    if name.startswith("cell_"):
                        sc = np.maximum(sc, np.array(t[f"{name.split('_')[1]}_transition"]))
                    by_axis.setdefault(axis, []).append(((c, g, name), v, sc))
        for axis, items in by_axis.items():
            self.keys += [k for k, _, _ in items]
            self.parts.append((np.array(axis), np.array([v for _, v, _ in items]),
                               np.array([sc for _, _, sc in items])))
        self.x_slew = np.array(next(iter(data.values()))["slews"])

    @staticmethod
    def weights(x, idx) -> np.ndarray:
        xi = x[list(idx)]
        a = np.zeros((len(x), len(idx)))
        for r, v in enumerate(x):
            k = min(max(np.searchsorted(xi, v) - 1, 0), len(xi) - 2)
            u = (v - xi[k]) / (xi[k + 1] - xi[k])
            a[r, k], a[r, k + 1] = 1 - u, u
        return a

    def errors(self, idx_s, idx_l) -> np.ndarray:
        ws = self.weights(self.x_slew, idx_s)
        out = []
        for x_load, tables, scales in self.parts:
            wl = self.weights(x_load, idx_l)
            sub = tables[:, list(idx_s)][:, :, list(idx_l)]
            look = np.einsum("ij,njk,lk->nil", ws, sub, wl)
            out.append((np.abs(look - tables) / scales).max(axis=(1, 2)))
        return np.concatenate(out)

    def search(self, n: int, rounds: int = 2):
        even = tuple(round(i * (DENSE - 1) / (n - 1)) for i in range(n))
        best = [even, even]
        start = float(self.errors(*best).max())
        for _ in range(rounds):
            for axis in (0, 1):
                cands = [(0, *m, DENSE - 1) for m in
                         itertools.combinations(range(1, DENSE - 1), n - 2)]
                scores = [float(self.errors(*(c if a == axis else best[a]
                                              for a in (0, 1))).max()) for c in cands]
                best[axis] = cands[int(np.argmin(scores))]
        worst = self.errors(*best)
        k = int(np.argmax(worst))
        return {"points": n, "even": even, "even_worst": start, "slew": best[0],
                "load": best[1], "worst": float(worst[k]), "worst_table": self.keys[k]}


def run_study(kit, build: Path, cells=STUDY_CELLS, sizes=(7, 10), jobs=None) -> dict:
    t0 = time.perf_counter()
    data = dense_tables(kit, cells, build, jobs)
    study = Study(data)
    out = {"cells": list(cells), "dense": DENSE, "sim_wall_s": time.perf_counter() - t0,
           "results": [study.search(n) for n in sizes]}
    (Path(build) / "index_study.json").write_text(json.dumps(out, indent=1))
    return out
