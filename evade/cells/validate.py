"""Validation of the characterised tables.

1. unseen points: fresh ngspice runs at the geometric midpoints between table indices vs the
   table's bilinear interpolation (as an STA tool looks it up);
2. the kit's shipped Liberty (read only to compare): its table, looked up bilinearly at our
   grid points, vs our ngspice values there.
Errors are relative to the reference: (ours - reference) / |reference|. For a delay the
denominator is max(|delay|, the reference's output transition at that point): with slow
input edges and small loads the delay crosses zero (measured -56..+35 ps at 1.5 ns input
slew), where a plain relative error is undefined; an STA error there is judged against the
edge it times. The plain relative error is kept beside it (`plain`) and reported too.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from evade import EvadeError
from evade.cells.char import TABLES, collect, group_arcs
from evade.nldm import bilinear


@dataclass
class ArcError:
    cell: str
    pin: str
    sense: str
    table: str
    errors: np.ndarray     # relative errors over the compared points (see module doc)
    worst_point: tuple     # (slew, load, ours, reference)
    plain: np.ndarray = None  # plain (ours - ref) / |ref|

    @property
    def name(self):
        return f"{self.cell} {self.pin} {self.sense.split('_')[0]} {self.table}"

    @property
    def worst(self):
        return float(np.abs(self.errors).max())

    @property
    def worst_plain(self):
        return float(np.abs(self.plain).max())

    @property
    def median(self):
        return float(np.median(np.abs(self.errors)))


def worst_of(values) -> float:
    """The largest of VALUES, NaN when any is NaN (Python's max keeps a NaN only when it
    comes first); an empty list is an error."""
    vals = np.asarray(list(values), dtype=float)
    if vals.size == 0:
        raise EvadeError("no values to take the worst of")
    return float(np.max(vals))


def worst_item(items, key):
    """The item with the largest key; an item whose key is NaN comes first."""
    items = list(items)
    if not items:
        raise EvadeError("no items to take the worst of")
    return max(items, key=lambda a: (bool(np.isnan(key(a))), key(a)))


def unseen_errors(kit, cells, unseen) -> list[ArcError]:
    """cells: CellData list; unseen: {session name: (plan, result)} of the midpoint runs."""
    conv = kit.conventions
    out = []
    by_cell = {cd.short: cd for cd in cells}
    for name, pr in unseen.items():
        if name.startswith("_"):
            continue
        plan, res = pr
        cd = by_cell[plan.short]
        arcs = collect(plan, res, conv)
        groups = {g.match: g for per in (False, True) for g in group_arcs(arcs, per)}
        for g in cd.groups:
            if g.match not in groups:  # another session of this cell has it
                continue
            ref = groups[g.match]
            for t in TABLES:
                errs, plain, worst = [], [], None
                for si, s in enumerate(plan.slews):
                    for lj, c in enumerate(plan.loads):
                        spice = ref.tables[t][si, lj]
                        tab = bilinear(cd.slews, cd.loads, g.tables[t], s, c)
                        e = (tab - spice) / _scale(ref.tables, t, si, lj)
                        errs.append(e)
                        plain.append((tab - spice) / abs(spice))
                        if worst is None or abs(e) > abs(worst[0]):
                            worst = (e, (s, c, tab, spice))
                out.append(ArcError(cd.short, g.label, g.timing_sense, t, np.array(errs),
                                    worst[1], np.array(plain)))
    seen = {(a.cell, a.pin, a.sense) for a in out}
    for cd in cells:
        for g in cd.groups:
            if (cd.short, g.label, g.timing_sense) not in seen:
                raise EvadeError(f"cell {cd.short} pin {g.label} {g.timing_sense}: no "
                                 f"unseen-point session measured it")
    return out


def _scale(tables, t, si, lj) -> float:
    """|value|, or for a delay max(|delay|, output transition of the same edge)."""
    v = abs(tables[t][si, lj])
    if t.startswith("cell_"):
        v = max(v, tables[f"{t.split('_')[1]}_transition"][si, lj])
    return v


def shipped_tables(kit, cell: str, pin: str, sense: str, table: str):
    """[(index_1, index_2, values)] of the shipped timing groups matching pin and sense."""
    out = kit.liberty_tables(cell, pin, table, kit.path("liberty"), sense=sense)
    if not out:
        raise EvadeError(f"shipped Liberty has no {table} for {cell} {pin} {sense}")
    return out


def shipped_errors(kit, cells) -> list[ArcError]:
    """Our grid values vs the shipped table looked up at the same (slew, load); where the
    shipped file has several groups for one pin and sense, the largest (as ours)."""
    out = []
    for cd in cells:
        for g in cd.groups:
            for t in TABLES:
                ship = shipped_tables(kit, cd.cell, g.pin, g.timing_sense, t)
                edge = t.split("_")[1] if t.startswith("cell") else None
                tship = (shipped_tables(kit, cd.cell, g.pin, g.timing_sense,
                                        f"{edge}_transition") if edge else None)
                errs, plain, worst = [], [], None
                for si, s in enumerate(cd.slews):
                    for lj, c in enumerate(cd.loads):
                        ref = max(bilinear(a, b, v, s, c) for a, b, v in ship)
                        ours = g.tables[t][si, lj]
                        scale = abs(ref)
                        if tship:
                            scale = max(scale, max(bilinear(a, b, v, s, c) for a, b, v in tship))
                        e = (ours - ref) / scale
                        errs.append(e)
                        plain.append((ours - ref) / abs(ref))
                        if worst is None or abs(e) > abs(worst[0]):
                            worst = (e, (s, c, ours, ref))
                out.append(ArcError(cd.short, g.label, g.timing_sense, t, np.array(errs),
                                    worst[1], np.array(plain)))
    return out


def histogram_png(errors: list[ArcError], path, title: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from evade.atomic import savefig
    fig, axes = plt.subplots(1, len(TABLES), figsize=(13, 2.8), sharey=False)
    for ax, t in zip(axes, TABLES):
        e = np.concatenate([a.errors for a in errors if a.table == t]) * 100
        ax.hist(np.clip(e, -50, 50), bins=40, color="tab:blue")
        ax.set_title(f"{t} (n={e.size})", fontsize=9)
        ax.set_xlabel("error % (clipped to +-50)", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=10)
    savefig(fig, path)
    plt.close(fig)
    return path
