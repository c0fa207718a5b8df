"""`evade fit`: effort sweeps of the kit's cells in a process pool, fits, JSON and report."""
from __future__ import annotations

import json
import time
from pathlib import Path

from evade.effort import fit as F
from evade.effort.sweep import plan_cell
from evade.spice import default_jobs, run_pool, spiceinit_text

DEFAULT_CELLS = ("inv_1", "inv_4", "nand2_1", "nor2_2", "a21oi_1", "a21oi_4", "o21ai_2",
                 "xnor2_1", "xor2_1")


def run_fits(kit, cells=DEFAULT_CELLS, build: Path = Path("build"), jobs=None,
             paper=True, progress=True) -> dict:
    cells = list(dict.fromkeys(cells))
    if F.TAU_CELL not in cells:
        cells.insert(0, F.TAU_CELL)  # tau is set by inv_1
    build = Path(build) / "effort"
    plans = [plan_cell(kit, c, build, "sweep") for c in cells]
    if paper:
        plans += [plan_cell(kit, c, build, "paper") for c in cells]
    t0 = time.perf_counter()
    results = run_pool([p.session for p in plans], spiceinit_text(kit), jobs, progress)
    wall = time.perf_counter() - t0
    tu = kit.conventions.time_unit
    collected = {"sweep": {}, "paper": {}}
    for p in plans:
        collected[p.mode][p.cell] = F.collect(p, results[p.session.name], tu)
    fits = F.fit_cells(collected["sweep"], "sweep")
    if paper:
        fits["paper"] = F.fit_cells(collected["paper"], "paper")
    n_jobs = max(1, min(default_jobs(jobs), len(plans)))
    sessions = {r.name: {"wall_s": r.wall, "load_s": r.load_time, "tran_s": r.tran_time,
                         "cpu_s": r.cpu} for r in results.values()}
    busy = [s["load_s"] + s["tran_s"] for s in sessions.values()]
    # physical limit: each session needs one model load plus its transients; with n_jobs
    # workers the run can't finish before the longest session nor before total/n_jobs
    limit = max(max(busy), sum(busy) / n_jobs)
    # the host-speed yardstick (CI prints it beside its time): the sessions' CPU seconds
    # spread over the jobs, which other work on the cores does not stretch as it does the wall
    cpu_per_job = sum(s["cpu_s"] for s in sessions.values()) / n_jobs
    fits["run"] = {"wall_s": wall, "limit_s": limit, "ratio": wall / limit, "jobs": n_jobs,
                   "cpu_per_job_s": cpu_per_job,
                   "sessions": sessions, "kit": kit.name,
                   "conventions": {k: v for k, v in vars(kit.conventions).items()
                                   if k != "header_text"}}
    return fits


def save_json(fits: dict, path: Path):
    from evade.atomic import write_text
    return write_text(path, json.dumps(fits, indent=1, default=float))
