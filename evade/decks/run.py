"""Run the three-path and whole-graph decks of several adders (one session each, pool across)
and assemble rise, fall and average critical-path delays per adder and sizing point."""
from __future__ import annotations

import time
from pathlib import Path

from evade import EvadeError
from evade.decks.build import plan_adder
from evade.sizing.model import CellModels, SizedAdder
from evade.sizing.points import six_points
from evade.spice import default_jobs, run_pool, spiceinit_text

# transient step ceiling: 20 ps. Measured on knowles_w8_fo1_1_1 (min size, 34 vectors, 74
# delays) against tmax = input ramp/10 (6.2 ps): max |difference| 4.2 ps, mean 1.3 ps, at 2x
# less run time; 60 ps gave 25.7 ps max, 11.6 ps mean (not used). See reports/decks.md.
TMAX = 20e-12
OPTIONS = ""

SIXTEEN = ((1, 1, 1, 1), (1, 1, 2, 4), (1, 2, 4, 8))
# whole-graph launch pins: a and b at 8 bits; a only above (run time: each vector slot costs
# as much as a whole 8-bit copy; the three-path routes' own vectors are always added)


def points_of(kit, models, fo):
    sa = SizedAdder(fo, models)
    r = six_points(sa)
    return sa, [(p.name, p.s) for p in r["points"]], r["points"]


def plans(kit, fits, fos, *, paths=(1, 2, 3), whole=True, only_points=None, tmax=TMAX,
          pins=None, workdir: Path | None = None):
    models = CellModels.from_fits(fits, kit)
    out = []
    for fo in fos:
        sa, pts, pinfo = points_of(kit, models, fo)
        if only_points is not None:
            pts = [p for p in pts if p[0] in only_points]
        pl = plan_adder(kit, models, fo, pts, paths=paths, whole=whole, tmax=tmax,
                        options=OPTIONS, size_in=sa.size_in,
                        pins=pins or (("a", "b") if len(fo) <= 3 else ("a",)))
        pl.sized = sa
        pl.points = pts
        pl.point_info = {p.name: p for p in pinfo}
        if workdir is not None:
            pl.set_workdir(Path(workdir))
        out.append(pl)
    return out


def run(kit, plan_list, jobs=None, progress=True, reuse=False):
    """reuse: sessions whose identical deck already ran are read back (counted in
    timing['reused'], and the pool's wall is then no figure of the whole run)."""
    sessions = [s for pl in plan_list for s in pl.sessions]
    for s in sessions:
        if s.workdir == Path("."):
            raise EvadeError(f"{s.name}: no work directory set")
    t0 = time.perf_counter()
    res = run_pool(sessions, spiceinit_text(kit), jobs=jobs, progress=progress, reuse=reuse)
    wall = time.perf_counter() - t0
    back = {k for k, r in res.items() if r.reused}
    reused = len(back)
    out = [assemble(pl, [res[s.name] for s in pl.sessions]) for pl in plan_list]
    # the pool's physical limit: the sessions it ran (read-back ones cost it nothing)
    busy = [r.load_time + r.tran_time for k, r in res.items() if k not in back] or [0.0]
    n_jobs = max(1, min(default_jobs(jobs), len(sessions) - reused or 1))
    limit = max(max(busy), sum(busy) / n_jobs)
    timing = {"wall_s": wall, "limit_s": limit,
              "ratio": wall / limit if limit else float("nan"), "jobs": n_jobs,
              "reused": reused, "sessions": len(sessions)}
    return out, timing


def assemble(pl, results) -> dict:
    """Per point: three-path (per path rise/fall/avg, max) and whole graph (per vector, max).
    results: the SessionResult of each of the plan's sessions."""
    v = {k: x for r in results for k, x in r.values.items()}
    win = pl.window
    for m in pl.meas:
        d = v[m.id]
        if m.kind != "slew" and not (0 < d < win):
            raise EvadeError(f"measurement out of its window (0, {win * 1e12:.0f} ps): "
                             f"{m.label}: {d * 1e12:.1f} ps")
    per_group = {}
    for gi, (s, names) in enumerate(pl.groups):
        paths = {}
        for m in pl.meas:
            if m.kind == "path" and m.key[0] == gi:
                w = m.key[1]
                e = paths.setdefault(w, {"rise": 0.0, "fall": 0.0})
                e[m.edge] = max(e[m.edge], v[m.id] * 1e12)
        for w, e in paths.items():
            e["avg"] = 0.5 * (e["rise"] + e["fall"])
        vecs, cout = {}, {}
        for m in pl.meas:
            if m.kind in ("whole", "cout") and m.key[0] == gi:
                tgt = vecs if m.kind == "whole" else cout
                tgt.setdefault(m.key[1], {})[m.edge] = v[m.id] * 1e12
        if not cout:
            cout = vecs
        g = {"s": s, "names": names, "paths": paths}
        if paths:
            crit = max(paths, key=lambda w: paths[w]["avg"])
            g["three"] = {"D": paths[crit]["avg"], "critical": crit,
                          "rise": max(p["rise"] for p in paths.values()),
                          "fall": max(p["fall"] for p in paths.values())}
        if vecs:
            for d in vecs.values():
                d["avg"] = 0.5 * (d["rise"] + d["fall"])
            worst = max(vecs, key=lambda k: vecs[k]["avg"])
            g["whole"] = {"D": vecs[worst]["avg"], "vector": pl.vectors[worst].describe(),
                          "rise": max(d["rise"] for d in vecs.values()),
                          "fall": max(d["fall"] for d in vecs.values()),
                          "per_vector": {pl.vectors[k].describe(): d for k, d in vecs.items()}}
            # the carry-in's own launches (cin, a[0], b[0]): column 1 and Path 1's start
            sub = [k for k in vecs if pl.vectors[k].launch in ("cin", "a[0]", "b[0]")]
            w2 = max(sub, key=lambda k: vecs[k]["avg"])
            g["whole_low"] = {"D": vecs[w2]["avg"], "vector": pl.vectors[w2].describe()}
            g["cout"] = {"rise": max(d["rise"] for d in cout.values()),
                         "fall": max(d["fall"] for d in cout.values())}
            g["cout"]["avg"] = 0.5 * (g["cout"]["rise"] + g["cout"]["fall"])
        if paths and vecs:
            g["error_pct"] = 100.0 * (g["three"]["D"] - g["whole"]["D"]) / g["whole"]["D"]
        per_group[gi] = g
    slews = {}
    for m in pl.meas:
        if m.kind == "slew":
            port = pl.vectors[m.key[1]].launch
            val = v[m.id]            # threshold-to-threshold time (s), not yet derated
            if not val > 0:          # max(0.0, nan) is 0.0: a lost slew would time as 0
                raise EvadeError(f"input slew {val} s: {m.label}")
            e = slews.setdefault(port, {})
            e[m.edge] = max(e.get(m.edge, 0.0), val)
    points = []
    for name, s in pl.points:
        gi = next(i for i, (gs, _) in enumerate(pl.groups) if gs == tuple(int(x) for x in s))
        points.append((name, gi))
    return {"adder": pl.adder, "fo": pl.fo, "groups": per_group, "points": points,
            "size_in": pl.sized.size_in,
            "W": {n: pl.sized.width_cdl(s) for n, s in pl.points},
            "D_model": {n: pl.point_info[n].D for n, _ in pl.points},
            "D_model_full": {n: pl.sized.delay(s, include_last=True)[0] for n, s in pl.points},
            "slews_s": slews, "load_ff": pl.load_ff, "window_ps": win * 1e12,
            "time": {"wall": max(r.wall for r in results),
                     "load": sum(r.load_time for r in results),
                     "tran": sum(r.tran_time for r in results),
                     "sessions": len(results), "core_s": sum(r.wall for r in results)},
            "n_meas": len(pl.meas), "n_vectors": len(pl.vectors)}


