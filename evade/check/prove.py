"""Proof of the macros: their NLDM tables at slew/load points the tables never saw, against
direct transistor runs of the whole adder (the same sensitising vectors as the tables)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.cells.validate import bilinear   # the same lookup the cell proof uses

MACRO_TOLERANCE = 0.10   # whole timed paths (mission: 10 %)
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
        return VR.plan_circuit(kit, it, Path(workdir), midpoints(c["slews"]),
                               midpoints(c["loads"]), "unseen", capacitance=False, cone=False)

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
