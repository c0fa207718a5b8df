"""The cone-reduced decks against the full-adder decks they replace: the same sensitising
vectors, grid points and measurements, once with each copy cut to its launch's cone
(evade.knowles.cone) and once with the whole adder in every copy."""
from __future__ import annotations

import math
import time
from pathlib import Path
from types import SimpleNamespace

from evade import EvadeError
from evade.spec.gates import CONE_DELAY, CONE_TRANSITION

# issue 15's bounds, per kind of measurement
GATE_OF = {"delay": CONE_DELAY, "transition": CONE_TRANSITION, "capacitance": CONE_TRANSITION}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _worst(pairs):
    """pairs: [(kind, got, ref, where)] -> {kind: (relative error, where)} of the largest."""
    out = {}
    for kind, got, ref, where in pairs:
        if ref == 0:
            raise EvadeError(f"cone check: zero reference at {where}")
        e = (got - ref) / abs(ref)
        # a NaN (a failed measurement) is the worst of all: it must reach the gate, which
        # fails it, whatever its place in the list
        old = out.get(kind)
        if old is None or (math.isnan(e) and not math.isnan(old[0])) or abs(e) > abs(old[0]):
            out[kind] = (e, where)
    return out


def macro(kit, adder, cell: str, grid: str, workdir: Path, jobs=None, progress=False,
          reuse: bool = False) -> dict:
    """Every arc's four tables and the pin capacitances of one macro, cone vs whole adder."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    from evade.views.run import plan_circuit
    it = SimpleNamespace(adder=adder, cell=cell, point=SimpleNamespace(name=cell))
    slews, loads = D.GRIDS[grid]
    plans = {mode: plan_circuit(kit, it, Path(workdir) / mode, slews, loads, part=mode,
                                cone=(mode == "cone")) for mode in ("full", "cone")}
    t0 = time.perf_counter()
    res = run_pool([p.session for ps in plans.values() for p in ps], spiceinit_text(kit), jobs,
                   progress, reuse=reuse)
    wall = time.perf_counter() - t0
    data = {m: D.collect([(p, res[p.session.name].values) for p in ps], kit)
            for m, ps in plans.items()}
    pairs = []
    for arc, tabs in data["full"]["arcs"].items():
        for t in TABLES:
            for i, row in enumerate(tabs[t]):
                for j, ref in enumerate(row):
                    where = f"{arc[0]}->{arc[1]} {t} slew {slews[i]} load {loads[j]}"
                    pairs.append(("delay" if t.startswith("cell") else "transition",
                                  data["cone"]["arcs"][arc][t][i][j], ref, where))
    for pin, caps in data["full"]["caps"].items():
        for e, ref in caps.items():
            pairs.append(("capacitance", data["cone"]["caps"][pin][e], ref, f"{pin} {e}"))
    cost = {m: {"sessions": len(ps),
                "core_s": sum(res[p.session.name].wall for p in ps),
                "tran_s": sum(res[p.session.name].tran_time for p in ps),
                "transistors": sum(D.copy_transistors(kit, adder, v, m == "cone")
                                   for p in ps for v in p.vectors)}
            for m, ps in plans.items()}
    return {"kind": "macro", "what": f"{cell} on the {grid} grid ({len(slews)}x{len(loads)})",
            "worst": _worst(pairs), "points": len(pairs), "cost": cost, "wall_s": wall}


def whole_graph(kit, fits, fo, point: str, workdir: Path, jobs=None, progress=False,
                reuse: bool = False) -> dict:
    """Every whole-graph delay and input slew of one adder at one sizing point."""
    from evade.decks.build import plan_adder
    from evade.decks.run import OPTIONS, TMAX, points_of
    from evade.sizing.model import CellModels
    from evade.spice import run_pool, spiceinit_text
    models = CellModels.from_fits(fits, kit)
    sa, pts, _ = points_of(kit, models, fo)
    pts = [p for p in pts if p[0] == point]
    if not pts:
        raise EvadeError(f"no sizing point '{point}'")
    pins = ("a", "b") if len(fo) <= 3 else ("a",)
    plans = {}
    for mode in ("full", "cone"):
        pl = plan_adder(kit, models, fo, pts, paths=(), tmax=TMAX, options=OPTIONS,
                        size_in=sa.size_in, pins=pins, cone=(mode == "cone"))
        for s in pl.sessions:
            s.name = f"{mode}_{s.name}"
        pl.set_workdir(Path(workdir) / mode)
        plans[mode] = pl
    t0 = time.perf_counter()
    res = run_pool([s for pl in plans.values() for s in pl.sessions], spiceinit_text(kit),
                   jobs, progress, reuse=reuse)
    wall = time.perf_counter() - t0
    vals = {m: {k: v for s in pl.sessions for k, v in res[s.name].values.items()}
            for m, pl in plans.items()}
    cone_id = {m.label: m.id for m in plans["cone"].meas}
    pairs = []
    for m in plans["full"].meas:
        if m.label not in cone_id:
            raise EvadeError(f"cone check: the cone deck lacks {m.label}")
        kind = "transition" if m.kind == "slew" else "delay"
        pairs.append((kind, vals["cone"][cone_id[m.label]], vals["full"][m.id], m.label))
    cost = {m: {"sessions": len(pl.sessions),
                "core_s": sum(res[s.name].wall for s in pl.sessions),
                "tran_s": sum(res[s.name].tran_time for s in pl.sessions)}
            for m, pl in plans.items()}
    return {"kind": "whole graph", "what": f"{plans['full'].adder} at {point} (every launch)",
            "worst": _worst(pairs), "points": len(pairs), "cost": cost, "wall_s": wall}


def within(result: dict) -> bool:
    """Every kind compared passes its gate; a check that compared nothing does not pass."""
    worst = result["worst"]
    return bool(worst) and all(GATE_OF[k].passes(e) for k, (e, _) in worst.items())
