"""Proof of the macros: their NLDM tables at slew/load points the tables never saw, against
direct transistor runs of the whole adder, under the vectors the tables were measured on and
under random legal sensitising vectors (`evade prove --random N --seed S`)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.nldm import bilinear   # the same lookup the cell proof uses
from evade.spec.gates import RANDOM_EXCESS, TIMED_PATH

# whole-adder copies per session at the unseen points: the worst-over-states tables hold
# several times the classic 34 vectors, and four copies share one model load (~0.4 GB each
# at 8 bits)
UNSEEN_COPIES = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(index) -> list[float]:
    """Geometric midpoints between consecutive indices, rounded to 4 significant digits."""
    return [float(f"{math.sqrt(a * b):.4g}") for a, b in zip(index, index[1:])]


def macro_unseen(kit, fits, width: int, views: Path, workdir: Path, jobs=None, fos=None,
                 progress=True, points=None, reuse=False) -> dict:
    """Per macro of the family written by `evade family` (data under VIEWS/data): the worst
    error of its interpolated tables against ngspice at the grid's midpoints."""
    from evade.views import deck as D
    from evade.views import run as VR
    items = VR.items_of(VR.family(kit, fits, width, fos), points)
    data = {}
    for it in items:
        p = Path(views) / "data" / f"{it.cell}.json"
        if not p.exists():
            raise EvadeError(f"macro data {p} not found (run `evade family --width {width}`)")
        data[it.cell] = json.loads(p.read_text())

    def plan(it):
        # the whole adder in every copy (cone=False): the proof shares no reduction with the
        # tables it checks (the cone itself is checked by `evade cone-check`)
        c = data[it.cell]
        vecs = VR.vectors_of(it.adder, c["vectors"]) if "vectors" in c else None
        return VR.plan_circuit(kit, it, Path(workdir), midpoints(c["slews"]),
                               midpoints(c["loads"]), "unseen", capacitance=False, cone=False,
                               vecs=vecs, copies=UNSEEN_COPIES)

    circuits, plans, results, wall = VR.run_circuits(kit, items, plan, jobs, progress,
                                                      reuse=reuse)
    sessions = sum(len(p) for p in plans.values())
    out = {}
    for key, its in circuits.items():
        runs = [(pl, results[pl.session.name].values) for pl in plans[key]]
        spice = D.collect(runs, kit)["arcs"]
        ms, ml = plans[key][0].slews, plans[key][0].loads
        for it in its:
            c = data[it.cell]
            errs = []
            for (pin, o), tabs in spice.items():
                arc = c["arcs"][f"{pin}->{o}"]
                for t in TABLES:
                    for i, s in enumerate(ms):
                        for j, l in enumerate(ml):
                            ref = tabs[t][i][j]
                            got = bilinear(c["slews"], c["loads"], arc[t], s, l)
                            errs.append(((got - ref) / ref, f"{pin}->{o}", t, s, l, got, ref))
            delay = [e for e in errs if e[2].startswith("cell_")]
            worst = max(delay, key=lambda e: abs(e[0]))
            worst_t = max((e for e in errs if not e[2].startswith("cell_")),
                          key=lambda e: abs(e[0]))
            out[it.cell] = {"points": len(errs), "worst_delay": worst,
                            "worst_transition": worst_t,
                            "median_delay": float(np.median([abs(e[0]) for e in delay])),
                            "shared": len(its) > 1}
    return {"macros": out, "wall_s": wall, "sessions": sessions}


def macro_within(m: dict) -> bool:
    """A macro's worst signed delay error at unseen points within the timed-path gate."""
    return TIMED_PATH.passes(m["worst_delay"][0])


# ---- random legal sensitising vectors (issue 16) ------------------------------------------
# whole-adder copies per session (~0.4 GB each at 8 bits); every copy of a session runs at the
# session's one (slew, load) point
RANDOM_COPIES = 4


def random_within(m: dict) -> bool:
    """A macro's worst random-vector excess over its tables within the random gate."""
    return RANDOM_EXCESS.passes(m["worst_excess"])


def random_vectors(adder, arcs, n: int, seed: int, slews, loads):
    """[(Vector, slew, load, arc drawn for)]: per arc, n vectors drawn uniformly over every
    (a, b, cin) whose toggle of the arc's input toggles its output (integer addition), each
    at a (slew, load) drawn from the geometric midpoints of the table indices."""
    from evade.views.states import draw_arc_vectors, make_vector
    rng = np.random.default_rng(seed)
    ms, ml = midpoints(slews), midpoints(loads)
    out, count = [], {}
    for arc in arcs:
        pin, o = arc.split("->")
        for packed in draw_arc_vectors(adder.width, pin, o, n, rng):
            var = count[pin] = count.get(pin, -1) + 1
            v = make_vector(adder, pin, var, int(packed))
            out.append((v, ms[int(rng.integers(len(ms)))], ml[int(rng.integers(len(ml)))], arc))
    return out


def random_plans(kit, adder, cell, point, draws, workdir: Path, part: str = "random"):
    """One session per RANDOM_COPIES draws at the same (slew, load); whole-adder copies."""
    from evade.views import deck as D
    by_point: dict = {}
    for v, s, l, _ in draws:
        by_point.setdefault((s, l), []).append(v)
    plans = []
    for (s, l), vecs in sorted(by_point.items()):
        for i in range(0, len(vecs), RANDOM_COPIES):
            plans.append(D.build_plan(kit, adder, cell, point, workdir, (s,), (l,),
                                      vecs=vecs[i:i + RANDOM_COPIES],
                                      name=f"{cell}_{part}{len(plans)}", capacitance=False,
                                      cone=False))
    return plans


def random_errors(kit, plans, results, data: dict, draws) -> list:
    """Every measured (arc, table, vector) against the table interpolated at its point:
    [(excess = (measured - table) / table, arc, table, slew, load, measured, table, drawn)],
    drawn True where the vector was drawn for that arc."""
    from evade.views import deck as D
    drawn = {(v.pin, v.variant): arc for v, _, _, arc in draws}
    rows = []
    for pl in plans:
        raw, _ = D.measured([(pl, results[pl.session.name].values)], kit)
        s, l = pl.slews[0], pl.loads[0]
        for (pin, o), tabs in raw.items():
            arc = f"{pin}->{o}"
            for t, per in tabs.items():
                table = bilinear(data["slews"], data["loads"], data["arcs"][arc][t], s, l)
                for var, val in per.items():
                    got = float(val[0, 0])
                    rows.append(((got - table) / table, arc, t, s, l, got, table,
                                 drawn.get((pin, var)) == arc))
    return rows


def random_summary(rows) -> dict:
    """Worst delay excess over every check, and the slack the tables hold over the median
    drawn vector (median of (table - measured) / table)."""
    delay = [r for r in rows if r[2].startswith("cell_")]
    trans = [r for r in rows if not r[2].startswith("cell_")]
    worst = max(delay, key=lambda r: r[0])
    return {"checks": len(delay), "drawn": sum(r[7] for r in delay),
            "worst_excess": worst[0], "worst": worst[1:7],
            "median_slack": float(np.median([-r[0] for r in delay if r[7]])),
            "worst_transition_excess": max(r[0] for r in trans),
            "over": sum(not RANDOM_EXCESS.passes(r[0]) for r in delay)}


def macro_random(kit, fits, width: int, views: Path, workdir: Path, n: int, seed: int,
                 jobs=None, fos=None, progress=True, points=None, reuse=False) -> dict:
    """Per macro: n random legal vectors per arc at unseen points against its tables."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import run as VR
    import time
    items = VR.items_of(VR.family(kit, fits, width, fos), points)
    circuits: dict = {}
    for it in items:
        circuits.setdefault((it.fo, it.point.s), []).append(it)
    work, sessions = {}, []
    for key, its in circuits.items():
        it = its[0]
        p = Path(views) / "data" / f"{it.cell}.json"
        if not p.exists():
            raise EvadeError(f"macro data {p} not found (run `evade family --width {width}`)")
        data = json.loads(p.read_text())
        draws = random_vectors(it.adder, sorted(data["arcs"]), n, seed, data["slews"],
                               data["loads"])
        plans = random_plans(kit, it.adder, it.cell, it.point.name, draws, Path(workdir))
        work[key] = (its, data, draws, plans)
        sessions += [pl.session for pl in plans]
    t0 = time.perf_counter()
    results = run_pool(sessions, spiceinit_text(kit), jobs, progress, reuse=reuse)
    wall = time.perf_counter() - t0
    out = {}
    for key, (its, data, draws, plans) in work.items():
        summ = random_summary(random_errors(kit, plans, results, data, draws))
        for it in its:
            out[it.cell] = dict(summ, shared=len(its) > 1)
    return {"macros": out, "wall_s": wall, "sessions": len(sessions), "n": n, "seed": seed}
