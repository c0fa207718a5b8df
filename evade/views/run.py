"""Characterise adder-points in ngspice and write their views.

An adder-point is one fan-out vector at one of its six sizing points. Points with the same
size vector are the same circuit: it is simulated once and its tables serve every cell
name that shares it (the cell comment says which).
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.views import deck as D
from evade.views.arcs import timing_senses

POINT_SLUG = {"min size": "p1", "intermediate 1": "p2", "min delay-width": "p3",
              "intermediate 2": "p4", "intermediate 3": "p5", "min delay": "p6"}


@dataclass
class Item:
    fo: tuple
    point: object        # evade.sizing.points.Point
    cell: str
    adder: object        # evade.knowles.Adder with the point's sizes
    width_cdl: float


def family(kit, fits, width: int, fos=None):
    """[(fo, six_points result, SizedAdder)] for every fan-out vector (or those given)."""
    from evade.knowles import fanout_vectors
    from evade.sizing.model import CellModels, SizedAdder
    from evade.sizing.points import six_points
    cm = CellModels.from_fits(fits, kit)
    out = []
    for fo in (fos or fanout_vectors(width)):
        sa = SizedAdder(fo, cm)
        out.append((tuple(fo), six_points(sa), sa))
    return out


def items_of(fam, points=None) -> list[Item]:
    from evade.knowles import build_adder
    items = []
    for fo, res, sa in fam:
        for p in res["points"]:
            slug = POINT_SLUG[p.name]
            if points and slug not in points and p.name not in points:
                continue
            ad = build_adder(fo, p.s, size_in=sa.size_in)
            items.append(Item(fo, p, f"{ad.name}_{slug}", ad, sa.width_cdl(p.s)))
    return items


def characterise(kit, items: list[Item], workdir: Path, grid: str = "default",
                 jobs: int | None = None, progress: bool = True, reuse: bool = False) -> dict:
    """{cell: data dict}; one group of ngspice sessions per distinct circuit. With reuse, a
    session whose identical deck already ran to the end in workdir is read back."""
    if grid not in D.GRIDS:
        raise EvadeError(f"unknown grid '{grid}' (have {', '.join(D.GRIDS)})")
    slews, loads = D.GRIDS[grid]
    circuits, plans, results, elapsed = run_circuits(
        kit, items, lambda it: plan_circuit(kit, it, workdir, slews, loads), jobs, progress,
        reuse)
    out = {}
    for key, its in circuits.items():
        data = D.collect([(pl, results[pl.session.name].values) for pl in plans[key]], kit)
        senses = timing_senses(its[0].adder)
        arcs = {}
        for (pin, o), tabs in data["arcs"].items():
            if (pin, o) not in senses:
                raise EvadeError(f"adder {its[0].adder.name}: measured {pin}->{o}, which the "
                                 f"function says is no arc")
            arcs[f"{pin}->{o}"] = dict(tabs, sense=senses[(pin, o)])
        missing = [k for k in senses if f"{k[0]}->{k[1]}" not in arcs]
        if missing:
            raise EvadeError(f"adder {its[0].adder.name}: arcs {missing[:3]} not measured")
        walls = [results[pl.session.name].wall for pl in plans[key]]
        area = sum(kit.cell(d["cell"]).area for _, d in its[0].adder.cells())
        for it in its:
            out[it.cell] = dict(
                cell=it.cell, adder=it.adder.name, fo=list(it.fo), point=it.point.name,
                s=list(it.point.s), width=it.adder.width, W=it.width_cdl, D_model=it.point.D,
                area=area, cells=len(it.adder.cells()), slews=list(slews), loads=list(loads),
                nominal=list(plans[key][0].nominal), nominal_slew=D.NOMINAL_SLEW,
                nominal_load=D.NOMINAL_LOAD, grid=grid, arcs=arcs, caps=data["caps"],
                shared_with=[x.cell for x in its if x is not it],
                sessions=len(walls), core_seconds=sum(walls), session_wall_max=max(walls))
    for c in out.values():
        c["pool_elapsed"] = elapsed
    return out


def run_circuits(kit, items: list[Item], plan, jobs=None, progress=True, reuse=False):
    """Group items into distinct circuits (same fan-out vector and sizes), plan each once
    with plan(item) -> [session plans], and run every session in one pool.
    Returns (circuits {key: items}, plans {key: [plan]}, results, pool seconds)."""
    from evade.spice import run_pool, spiceinit_text
    circuits: dict = {}
    for it in items:
        circuits.setdefault((it.fo, it.point.s), []).append(it)
    plans = {key: plan(its[0]) for key, its in circuits.items()}
    t0 = time.perf_counter()
    results = run_pool([pl.session for key in plans for pl in plans[key]],
                       spiceinit_text(kit), jobs, progress, reuse=reuse)
    return circuits, plans, results, time.perf_counter() - t0


def plan_circuit(kit, it, workdir, slews, loads, part: str = "part",
                 capacitance: bool = True, cone: bool = True) -> list:
    """The ngspice sessions of one distinct circuit: its sensitising vectors in order,
    D.COPIES_PER_SESSION copies (a cone each, or the whole adder) per session."""
    vecs = sorted(_vectors(it.adder), key=lambda v: (_pin_order(v.pin), v.variant))
    k = D.COPIES_PER_SESSION
    chunks = [[(v.pin, v.variant) for v in vecs[i:i + k]] for i in range(0, len(vecs), k)]
    return [D.build_plan(kit, it.adder, it.cell, it.point.name, workdir, slews, loads,
                         select=lambda v, c=set(chunk): (v.pin, v.variant) in c,
                         name=f"{it.cell}_{part}{n}", capacitance=capacitance, cone=cone)
            for n, chunk in enumerate(chunks)]


def _vectors(adder):
    from evade.views.arcs import vectors
    return vectors(adder)


def _pin_order(p: str):
    return (p[0] != "a", p[0] != "b", int(p[2:-1]) if "[" in p else 0)


def worst_delay(c: dict) -> tuple[float, str, str]:
    """Largest cell_rise/cell_fall at the nominal point over every arc: (value, arc, table)."""
    i, j = c["nominal"]
    best = None
    for key, arc in c["arcs"].items():
        for t in ("cell_rise", "cell_fall"):
            v = arc[t][i][j]
            if best is None or v > best[0]:
                best = (v, key, t)
    return best


def save(cells: dict, folder: Path) -> None:
    for name, c in cells.items():
        write_text(Path(folder) / "data" / f"{name}.json", json.dumps(c, indent=1))


def load(folder: Path, names) -> dict:
    out = {}
    for n in names:
        p = Path(folder) / "data" / f"{n}.json"
        if not p.exists():
            raise EvadeError(f"no characterisation data {p}")
        out[n] = json.loads(p.read_text())
    return out
