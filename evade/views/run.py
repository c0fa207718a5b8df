"""Characterise adder-points in ngspice and write their views.

An adder-point is one fan-out vector at one of its six sizing points. Points with the same
size vector are the same circuit: it is simulated once and its tables serve every cell
name that shares it (the cell comment says which).
"""
from __future__ import annotations

import json
import time

import numpy as np
from dataclasses import dataclass
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.views import deck as D
from evade.views.arcs import timing_senses
from evade.views.states import state_vectors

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


# Worst over sensitising states (issue 16). Every input's candidate vectors hold every state
# class of its arcs (evade/views/states.py: 317 copies for the 8-bit (1,2,4) adder against the
# 34 classic ones). All of them run at two screening points of the grid, the fastest input at
# the smallest load and the slowest at the largest; the kept vectors are a greedy cover of the
# screening slots (every table of every arc at both points), each slot held by a vector within
# SCREEN_MARGIN of its largest value. The kept vectors run on the whole grid, and each table
# point holds the largest over them.
# The logical classes leave out the states of the cells loading a switching net and the hold
# of static inputs, and the screening sees two corners only: on the 8-bit (1,2,4) p1 macro
# this lost vectors up to 18 % slower than its tables (a[2] -> s[3] cell_fall 485.9 ps at
# 0.1 ns / 0.01 pF against 537.2 ps for b = 123, cin = 1, a[2] falling to a = 136; issue 36).
# So a second screen joins the first: the composition over our per-state cell library
# (evade/views/compose.py) times every candidate of the electrical classes, unscreened, at
# every grid point, and every vector it finds worst at some (arc, table, point) runs on the
# whole grid too.
SCREEN_POINTS = ((0, 0), (-1, -1))
SCREEN_MARGIN = 0.01
# copies per screening session: two points only, so copies share few small steps; a cone copy
# holds ~0.3 GB (8 sessions x 8 copies in ~20 GB)
SCREEN_COPIES = 8


# states: logical state classes; electrical: those split by loading cells' states and static
# inputs' holds (evade/views/states.py KEYS, ~6x the candidates at 8 bits); classic: two
VECTOR_SETS = ("states", "electrical", "classic")
STATE_KEY = {"states": "logic", "electrical": "electrical"}


def characterise(kit, items: list[Item], workdir: Path, grid: str = "default",
                 jobs: int | None = None, progress: bool = True, reuse: bool = False,
                 vectors: str = "states", build: Path | None = None) -> dict:
    """{cell: data dict}; one group of ngspice sessions per distinct circuit. With reuse, a
    session whose identical deck already ran to the end in workdir is read back.
    vectors='classic': only the two classic vectors per input (no screening; tables that
    are not the worst over sensitising states, for runs that only need readable views).
    build: where the composition screen's per-state cell libraries are read back or built
    (default WORKDIR/build)."""
    if grid not in D.GRIDS:
        raise EvadeError(f"unknown grid '{grid}' (have {', '.join(D.GRIDS)})")
    if vectors not in VECTOR_SETS:
        raise EvadeError(f"unknown vector set '{vectors}' (have {', '.join(VECTOR_SETS)})")
    slews, loads = D.GRIDS[grid]
    cands = {}

    def screen(it):
        if it.fo not in cands:
            cands[it.fo] = (state_vectors(it.adder, key=STATE_KEY[vectors])
                            if vectors != "classic" else
                            (classic_vectors(it.adder), {}))
        if vectors == "classic":
            return []
        vecs = cands[it.fo][0]
        k = SCREEN_COPIES
        return [D.build_plan(kit, it.adder, it.cell, it.point.name, workdir, slews, loads,
                             vecs=vecs[i:i + k], name=f"{it.cell}_screen{i // k}",
                             capacitance=False, only=SCREEN_POINTS)
                for i in range(0, len(vecs), k)]

    circuits, splans, sres, elapsed1 = run_circuits(kit, items, screen, jobs, progress, reuse)
    kept = {key: (select_vectors([(pl, sres[pl.session.name].values) for pl in splans[key]],
                                 kit, cands[key[0]][0]) if vectors != "classic"
                  else cands[key[0]][0])
            for key in circuits}
    added = {}
    if vectors != "classic":
        worst = composition_screen(kit, items, Path(build or Path(workdir) / "build"), grid,
                                   jobs, progress)
        for key, its in circuits.items():
            kept[key], added[key] = join_vectors(its[0].adder, kept[key], cands[key[0]][0],
                                                 worst[key])
    circuits, plans, results, elapsed2 = run_circuits(
        kit, items, lambda it: plan_circuit(kit, it, workdir, slews, loads,
                                            vecs=kept[(it.fo, it.point.s)]),
        jobs, progress, reuse)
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
        walls = ([results[pl.session.name].wall for pl in plans[key]]
                 + [sres[pl.session.name].wall for pl in splans[key]])
        area = sum(kit.cell(d["cell"]).area for _, d in its[0].adder.cells())
        vecs, counts = cands[key[0]]
        states = dict(vectors=vectors, classes=sum(c for c, _ in counts.values()),
                      candidates=len(vecs),
                      kept=len(kept[key]), screen_points=[list(p) for p in SCREEN_POINTS],
                      screen_margin=SCREEN_MARGIN, composition_added=added[key],
                      screen_sessions=len(splans[key]),
                      screen_core_seconds=sum(sres[pl.session.name].wall
                                              for pl in splans[key]))
        if vectors == "classic":
            states = dict(vectors=vectors, kept=len(vecs))
        for it in its:
            out[it.cell] = dict(
                cell=it.cell, adder=it.adder.name, fo=list(it.fo), point=it.point.name,
                s=list(it.point.s), width=it.adder.width, W=it.width_cdl, D_model=it.point.D,
                area=area, cells=len(it.adder.cells()), slews=list(slews),
                loads=list(loads),
                nominal=list(plans[key][0].nominal), nominal_slew=D.NOMINAL_SLEW,
                nominal_load=D.NOMINAL_LOAD, grid=grid, arcs=arcs, caps=data["caps"],
                vectors=vector_rows(kept[key]), states=states,
                shared_with=[x.cell for x in its if x is not it],
                sessions=len(walls), core_seconds=sum(walls), session_wall_max=max(walls))
    for c in out.values():
        c["pool_elapsed"] = elapsed1 + elapsed2
    return out


def composition_screen(kit, items: list[Item], build: Path, grid: str, jobs=None,
                       progress: bool = True) -> dict:
    """{(fo, s): {(pin, packed vector)}}: per distinct circuit, every vector the composition
    over our per-state cell library found worst at some arc, table and grid point (the
    electrical state classes of evade/views/states.py, every candidate, unscreened)."""
    from evade.views.compose import cell_libraries, compose
    from evade.views.states import pack
    lib, driven = cell_libraries(kit, items, build, jobs, progress,
                                 echo=print if progress else None)
    data = compose(kit, items, lib, Path(build) / "composition_screen", grid,
                   progress=progress, driven=driven, jobs=jobs)
    out = {}
    for it in items:
        d = data[it.cell]
        rows = {(pin, var): (a, b, c) for pin, rs in d["vectors"].items()
                for var, a, b, c in rs}
        found = set()
        for arc, tabs in d["arcs"].items():
            pin = arc.split("->")[0]
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for row in tabs["worst_vector"][t]:
                    found |= {(pin, pack(it.adder.width, pin, *rows[(pin, int(v))]))
                              for v in row}
        out[(it.fo, it.point.s)] = found
    return out


def join_vectors(adder, kept: list, candidates: list, found: set) -> tuple[list, int]:
    """KEPT with every vector of FOUND ({(pin, packed)}) it does not hold already, each
    numbered after the largest variant of its pin among CANDIDATES (variants stay unique per
    pin). Returns (vectors, how many were added)."""
    from evade.views.states import _packed, make_vector
    have = {(v.pin, _packed(v, adder.width)) for v in kept}
    top: dict = {}
    for v in candidates:
        top[v.pin] = max(top.get(v.pin, -1), v.variant)
    out = list(kept)
    for pin, packed in sorted(found - have):
        top[pin] = top.get(pin, -1) + 1
        out.append(make_vector(adder, pin, top[pin], packed))
    return out, len(out) - len(kept)


def select_vectors(runs, kit, vecs, margin: float = SCREEN_MARGIN) -> list:
    """The screened vectors worth the whole grid: a greedy cover of the screening slots (arc,
    table, screening point), each held by a kept vector within `margin` of the slot's largest
    value. Measured on the 4-bit (1,2) p1 macro (73 candidates, ci grid): keeping every vector
    within 2 % of a slot's largest kept all 73, the slots' argmax alone 66, this cover 43 at
    1 % (40 at 2 %)."""
    raw, _ = D.measured(runs, kit)
    slots = []
    for (pin, _o), tabs in raw.items():
        for per in tabs.values():
            first = next(iter(per.values()))
            for i, j in zip(*np.nonzero(~np.isnan(first))):
                vals = {v: t[i, j] for v, t in per.items()}
                if any(np.isnan(x) for x in vals.values()):
                    raise EvadeError(f"screening of {pin}: a vector misses point ({i},{j})")
                top = max(vals.values())
                slots.append({(pin, v) for v, x in vals.items() if x >= top * (1 - margin)})
    keep = cover_slots(slots)
    return [v for v in vecs if (v.pin, v.variant) in keep]


def cover_slots(slots) -> set:
    """Greedy set cover: members until every slot (a set of acceptable members) holds one,
    each time the member in the most slots not yet held (ties to the smallest member)."""
    keep: set = set()
    left = [s for s in slots]
    if any(not s for s in left):
        raise EvadeError("a screening slot with no acceptable vector")
    while left:
        count: dict = {}
        for slot in left:
            for x in slot:
                count[x] = count.get(x, 0) + 1
        best = max(sorted(count), key=count.get)
        keep.add(best)
        left = [slot for slot in left if best not in slot]
    return keep


def vector_rows(vecs) -> dict:
    """{pin: [[variant, a, b, cin], ...]}: the vectors a macro's tables were measured on."""
    out: dict = {}
    for v in vecs:
        out.setdefault(v.pin, []).append([v.variant, v.a, v.b, v.cin])
    return out


def vectors_of(adder, rows: dict) -> list:
    """vector_rows back to Vectors (outputs and senses by integer addition)."""
    from evade.views.states import make_vector, pack
    return [make_vector(adder, pin, var, pack(adder.width, pin, a, b, c))
            for pin, rs in rows.items() for var, a, b, c in rs]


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
                 capacitance: bool = True, cone: bool = True, vecs=None,
                 copies: int | None = None) -> list:
    """The ngspice sessions of one distinct circuit: its sensitising vectors (default the
    classic two per input) in order, `copies` (default D.COPIES_PER_SESSION) copies (a cone
    each, or the whole adder) per session."""
    vecs = sorted(classic_vectors(it.adder) if vecs is None else vecs,
                  key=lambda v: (_pin_order(v.pin), v.variant))
    k = copies or D.COPIES_PER_SESSION
    chunks = [vecs[i:i + k] for i in range(0, len(vecs), k)]
    return [D.build_plan(kit, it.adder, it.cell, it.point.name, workdir, slews, loads,
                         vecs=chunk, name=f"{it.cell}_{part}{n}", capacitance=capacitance,
                         cone=cone)
            for n, chunk in enumerate(chunks)]


def classic_vectors(adder):
    """The two classic sensitising vectors of every input."""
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
            if not np.isfinite(v):      # `v > best` never holds for a NaN: it would be skipped
                raise EvadeError(f"macro {c['cell']}: {key} {t} at the nominal point is {v}")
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
