"""SPICE as the referee of a composed macro (issue 27): per arc and table, the vector the
composition found worst, run in ngspice at a fixed list of grid points (its own copy of the
adder's cone, each input edge from the vector's DC operating point), against the composed
table point.

Bound: every compared point within COMPOSED_REFEREE (5 %: no table of a composed macro saw a
transistor-level run of the adder, the specification's bound for points a model never saw).
A macro with a point outside is not written.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.spec.gates import COMPOSED_REFEREE
from evade.views import deck as D

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# grid index pairs the referee runs: every point of the grid ("all"). Issue 45: with the
# first and last points alone (and the nominal) the referee passed macros whose cout arcs
# stood 6.5 % above transistor level at (0.5 ns, 0.01 pF), a written point it never ran.
# A pair (i, j) or "nominal" names one point (the checks that referee a part of a grid)
REFEREE_POINTS = ("all",)
# the arcs `--referee fixed` runs (make run, CI): the longest carry and sum arcs from each
# operand's lowest and highest bits and the carry-in, the arcs issue 27 traced as the
# worst composed entries (a[0]->s[4], a[2]->s[3], b[2]->s[3]) and those issue 45 traced
# (a[1]->cout, b[1]->cout: +6.3 % and +5.0 % at (0.5 ns, 0.01 pF)); kept when the macro
# has them
FIXED_ARCS = ("a[0]->cout", "cin->s[7]", "b[4]->s[7]", "a[7]->cout", "a[0]->s[4]",
              "a[2]->s[3]", "b[2]->s[3]", "a[3]->cout", "a[6]->s[7]", "b[0]->s[0]",
              "a[1]->cout", "b[1]->cout")


@dataclass
class RefereeRow:
    arc: str
    table: str
    point: tuple          # (i, j)
    slew: float
    load: float
    variant: int
    composed: float
    spice: float

    @property
    def error(self) -> float:
        return (self.composed - self.spice) / abs(self.spice)


def referee_points(data: dict, points=REFEREE_POINTS) -> list[tuple[int, int]]:
    ns, nl = len(data["slews"]), len(data["loads"])
    out = []
    for p in points:
        if p == "all":
            pts = [(i, j) for i in range(ns) for j in range(nl)]
        else:
            pts = [tuple(data["nominal"]) if p == "nominal" else (p[0] % ns, p[1] % nl)]
        out += [x for x in pts if x not in out]
    return out


def referee_vectors(adder, data: dict, arcs=None, points=REFEREE_POINTS):
    """The vectors the composition found worst at the referee points, per arc and table:
    ([Vector], {(arc, table, (i, j)): variant})."""
    from evade.views.run import vectors_of
    pts = referee_points(data, points)
    want: dict = {}
    for arc, tabs in data["arcs"].items():
        if arcs is not None and arc not in arcs:
            continue
        for t in TABLES:
            for i, j in pts:
                want[(arc, t, (i, j))] = int(tabs["worst_vector"][t][i][j])
    if arcs is not None:
        unknown = set(arcs) - set(data["arcs"])
        if unknown:
            raise EvadeError(f"macro {data['cell']}: no arc {sorted(unknown)[0]}")
    keep = {(a.split("->")[0], v) for (a, _t, _p), v in want.items()}
    vecs = [v for v in vectors_of(adder, data["vectors"]) if (v.pin, v.variant) in keep]
    if len(vecs) != len(keep):
        raise EvadeError(f"macro {data['cell']}: {len(keep) - len(vecs)} worst vectors are not "
                         f"among its recorded vectors")
    return vecs, want


def plan_referee(kit, adder, data: dict, workdir: Path, arcs=None, points=REFEREE_POINTS,
                 known=None):
    """One session per worst vector, run at the grid points where it is the worst of some arc
    and table (a point it is worst at nowhere would be compared with nothing). known: {(arc,
    table, (i, j), variant): value} a referee of the same circuit measured already; those
    are not run again."""
    vecs, want = referee_vectors(adder, data, arcs, points)
    at: dict = {}
    for (arc, t, ij), var in want.items():
        if (arc, t, ij, var) not in (known or {}):
            at.setdefault((arc.split("->")[0], var), set()).add(ij)
    vecs = [v for v in vecs if (v.pin, v.variant) in at]
    plans = [D.build_plan(kit, adder, data["cell"], data["point"], workdir, data["slews"],
                          data["loads"], vecs=[v], name=f"{data['cell']}_ref_{_slug(v)}",
                          capacitance=False, only=sorted(at[(v.pin, v.variant)]),
                          settled=True)
             for v in vecs]
    return plans, want


def _slug(v) -> str:
    return f"{D.port_name(v.pin)}_v{v.variant}"


def judge(data: dict, runs, kit, want: dict, known=None) -> list[RefereeRow]:
    """Composed table point against SPICE of the same vector at the same point (from KNOWN
    where plan_referee left it out)."""
    raw, _ = D.measured(runs, kit) if runs else ({}, {})
    rows = []
    for (arc, t, (i, j)), var in sorted(want.items()):
        pin, out = arc.split("->")
        per = raw.get((pin, out), {}).get(t, {})
        if (arc, t, (i, j), var) in (known or {}):
            spice = known[(arc, t, (i, j), var)]
        elif var in per and np.isfinite(per[var][i, j]):
            spice = per[var][i, j]
        else:
            raise EvadeError(f"referee of {data['cell']}: arc {arc} {t} vector {var} at grid "
                             f"point ({i},{j}) was not measured")
        rows.append(RefereeRow(arc, t, (i, j), data["slews"][i], data["loads"][j], var,
                               float(data["arcs"][arc][t][i][j]), float(spice)))
    return rows


def known_values(data: dict) -> dict:
    """{(arc, table, (i, j), variant): SPICE value} of a refereed macro's rows, for a referee
    of another composition of the same circuit (plan_referee known)."""
    return {(a, t, tuple(ij), var): spice for a, t, ij, var, _c, spice
            in data["referee"]["rows"]}


def run_referee(kit, adder, data: dict, workdir: Path, arcs=None, points=REFEREE_POINTS,
                jobs=None, progress=True, known=None) -> tuple[list[RefereeRow], float, float]:
    """(rows, pool wall s, core s). known: see plan_referee."""
    import time
    from evade.spice import run_pool, spiceinit_text
    plans, want = plan_referee(kit, adder, data, workdir, arcs, points, known)
    t0 = time.perf_counter()
    res = run_pool([p.session for p in plans], spiceinit_text(kit), jobs, progress) \
        if plans else {}
    wall = time.perf_counter() - t0
    rows = judge(data, [(p, res[p.session.name].values) for p in plans], kit, want, known)
    return rows, wall, sum(res[p.session.name].wall for p in plans)


def misses(rows: list[RefereeRow], gate=COMPOSED_REFEREE) -> list[RefereeRow]:
    """Rows outside the bound, worst first."""
    bad = [r for r in rows if not gate.passes(r.error)]
    return sorted(bad, key=lambda r: -abs(r.error))


def worst_row(rows: list[RefereeRow]) -> RefereeRow:
    if not rows:
        raise EvadeError("no referee rows to judge")
    return max(rows, key=lambda r: (not np.isfinite(r.error), abs(r.error)))


def summary(rows: list[RefereeRow]) -> dict:
    """Per table: count, median, 90th percentile of |error|, worst (signed), within the
    bound."""
    out = {}
    for t in TABLES:
        e = np.array([r.error for r in rows if r.table == t])
        if e.size == 0:
            continue
        w = worst_row([r for r in rows if r.table == t])
        out[t] = dict(n=int(e.size), median=float(np.median(e)),
                      p90=float(np.percentile(np.abs(e), 90)), worst=w.error,
                      worst_arc=w.arc, worst_point=list(w.point),
                      within=int(sum(COMPOSED_REFEREE.passes(x) for x in e)))
    return out


def referee_all(kit, items, data: dict, workdir: Path, arcs=None, jobs=None, echo=print,
                left=None):
    """Referee every distinct circuit's composed macro in one ngspice pool. Returns ({cell:
    data} within the bound, each with its referee rows and summary, {cell: why} outside).
    left: a dict that receives {cell: data with its referee rows} of every macro outside."""
    import time
    from evade.spice import run_pool, spiceinit_text
    circuits: dict = {}
    for it in items:
        circuits.setdefault((it.fo, it.point.s), []).append(it)
    planned = {}
    for key, its in circuits.items():
        d = data[its[0].cell]
        chosen = None if arcs is None else [a for a in arcs if a in d["arcs"]]
        if chosen is not None and not chosen:
            raise EvadeError(f"macro {d['cell']}: none of the referee's arcs {arcs}")
        planned[key] = (*plan_referee(kit, its[0].adder, d, workdir, chosen), chosen)
    sessions = [p.session for pl, _w, _c in planned.values() for p in pl]
    echo(f"SPICE referee: {len(sessions)} sessions (one worst vector each) over "
         f"{len(circuits)} macros")
    t0 = time.perf_counter()
    res = run_pool(sessions, spiceinit_text(kit), jobs)
    wall = time.perf_counter() - t0
    ok, missed = {}, {}
    for key, (plans, want, chosen) in planned.items():
        its = circuits[key]
        d = data[its[0].cell]
        rows = judge(d, [(p, res[p.session.name].values) for p in plans], kit, want)
        core = sum(res[p.session.name].wall for p in plans)
        w = worst_row(rows)
        bad = misses(rows)
        ref = dict(arcs="all" if chosen is None else chosen, points=referee_points(d),
                   rows=[[r.arc, r.table, list(r.point), r.variant, r.composed, r.spice]
                         for r in rows],
                   summary=summary(rows), worst=[w.arc, w.table, list(w.point), w.error],
                   misses=len(bad), sessions=len(plans), core_seconds=core,
                   pool_wall=wall, bound=COMPOSED_REFEREE.bound)
        echo(f"  {d['cell']}: {len(rows)} table points, worst {w.error:+.1%} ({w.arc} "
             f"{w.table} at {tuple(w.point)}), {len(bad)} outside "
             f"{COMPOSED_REFEREE.pct:g} %, {core:.0f} core-s")
        for it in its:
            c = dict(data[it.cell], referee=ref)
            if bad:
                b = bad[0]
                missed[it.cell] = (f"{len(bad)} referee points outside {COMPOSED_REFEREE.pct:g} "
                                   f"%, worst {b.arc} {b.table} at grid point {b.point}: "
                                   f"composed {b.composed:.4g}, SPICE {b.spice:.4g} "
                                   f"({b.error:+.1%})")
                if left is not None:
                    left[it.cell] = c
            else:
                ok[it.cell] = c
    return ok, missed


def against_tables(data: dict, ref: dict, arcs=None, points=None) -> list[RefereeRow]:
    """A composed macro's table points against another characterisation of the same macro on
    the same grid (the committed SPICE states sample), table by table; variant -1."""
    for k in ("slews", "loads"):
        if [round(x, 12) for x in data[k]] != [round(x, 12) for x in ref[k]]:
            raise EvadeError(f"{data['cell']} and its reference differ in {k}: {data[k]} "
                             f"against {ref[k]}")
    missing = (set(ref["arcs"]) ^ set(data["arcs"]) if arcs is None else
               {a for a in arcs if a not in ref["arcs"] or a not in data["arcs"]})
    if missing:
        raise EvadeError(f"{data['cell']} and its reference differ in arcs, e.g. "
                         f"{sorted(missing)[0]}")
    ns, nl = len(data["slews"]), len(data["loads"])
    pts = [(i, j) for i in range(ns) for j in range(nl)] if points is None else \
        [(i % ns, j % nl) for i, j in points]
    rows = []
    for arc in sorted(data["arcs"]) if arcs is None else arcs:
        for t in TABLES:
            for i, j in pts:
                rows.append(RefereeRow(arc, t, (i, j), data["slews"][i], data["loads"][j], -1,
                                       float(data["arcs"][arc][t][i][j]),
                                       float(ref["arcs"][arc][t][i][j])))
    return rows
