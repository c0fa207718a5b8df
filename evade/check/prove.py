"""Proof of the macros: their NLDM tables at slew/load points the tables never saw, against
direct transistor runs of the whole adder, under the vectors the tables hold and under random
legal sensitising vectors (`evade prove --random N --seed S`)."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.cells.validate import worst_item, worst_of
from evade.nldm import bilinear   # the same lookup the cell proof uses
from evade.spec.gates import GATES, RANDOM_EXCESS, TIMED_PATH, UNSEEN_CELL, UNSEEN_MACRO

# whole-adder copies per session at the unseen points: the worst-over-states tables hold
# several times the classic 34 vectors, and four copies share one model load (~0.4 GB each
# at 8 bits)
UNSEEN_COPIES = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(index) -> list[float]:
    """Geometric midpoints between consecutive indices, rounded to 4 significant digits."""
    return [float(f"{math.sqrt(a * b):.4g}") for a, b in zip(index, index[1:])]


def macro_unseen(kit, fits, width: int, views: Path, workdir: Path, jobs=None, fos=None,
                 progress=True, points=None, reuse=False, pins=None) -> dict:
    """Per macro of the family written by `evade family` (data under VIEWS/data): the worst
    error of its interpolated tables against ngspice at the grid's midpoints. PINS: only the
    arcs launched from these inputs (every vector of each), default all."""
    from evade.views import deck as D
    from evade.views import run as VR
    from evade.views.writers import made_by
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
        vecs = table_vectors(it.adder, c)
        if pins is not None:
            vecs = [v for v in vecs if v.pin in pins]
            if {v.pin for v in vecs} != set(pins):
                raise EvadeError(f"{it.cell}: no vectors from {sorted(set(pins) - {v.pin for v in vecs})}")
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
            engine, kind = made_by(c)
            out[it.cell] = {"points": len(errs), "worst_delay": worst,
                            "worst_transition": worst_t, "made": f"{engine}, {kind}",
                            "vectors": len(table_vectors(it.adder, c)),
                            "median_delay": float(np.median([abs(e[0]) for e in delay])),
                            "shared": len(its) > 1}
    return {"macros": out, "wall_s": wall, "sessions": sessions}


def table_vectors(adder, c: dict) -> list:
    """The vectors a macro's tables hold: those some table point of some arc takes its value
    from (`worst_vector`), of the vectors it recorded. The others were run and lay below every
    table point (a composed macro records every candidate, some 2,000 at 8 bits)."""
    from evade.views import run as VR
    if "vectors" not in c:          # a macro of before the vectors were recorded: the classic
        return VR.classic_vectors(adder)
    held = {(arc.split("->")[0], int(x)) for arc, tabs in c["arcs"].items() for t in TABLES
            for row in tabs["worst_vector"][t] for x in row}
    return [v for v in VR.vectors_of(adder, c["vectors"]) if (v.pin, v.variant) in held]


def macro_within(m: dict) -> bool:
    """A macro's worst signed delay and transition errors at unseen points within the gate
    of macro arcs at points the tables never saw (5 %, not the 10 % of whole timed paths:
    issue 37)."""
    return UNSEEN_MACRO.passes(m["worst_delay"][0]) and \
        UNSEEN_MACRO.passes(m["worst_transition"][0])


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
    # a NaN excess (a failed measurement) is the worst wherever it stands
    worst = worst_item(delay, key=lambda r: r[0])
    return {"checks": len(delay), "drawn": sum(r[7] for r in delay),
            "worst_excess": worst[0], "worst": worst[1:7],
            "median_slack": float(np.median([-r[0] for r in delay if r[7]])),
            "worst_transition_excess": worst_of(r[0] for r in trans),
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


# ---- one point off the grid: the tables' own worst vectors and random legal ones -------------
def point_vectors(adder, data: dict, arcs, n_random: int, seed: int) -> list:
    """Per arc of ARCS, the macro's own vectors its tables hold at some grid point (their
    `worst_vector`) and N_RANDOM legal vectors drawn uniformly over every (a, b, cin) whose
    toggle of the arc's input toggles its output (fixed SEED); each vector once."""
    from evade.views.run import vectors_of
    from evade.views.states import _packed, draw_arc_vectors, make_vector
    rng = np.random.default_rng(seed)
    own = {(v.pin, v.variant): v for v in vectors_of(adder, data["vectors"])}
    out, seen, top = [], set(), {}
    for v in own.values():
        top[v.pin] = max(top.get(v.pin, -1), v.variant)
    for arc in arcs:
        pin, o = arc.split("->")
        worst = {int(x) for t in TABLES for row in data["arcs"][arc]["worst_vector"][t]
                 for x in row}
        chosen = [own[(pin, x)] for x in sorted(worst)]
        for packed in draw_arc_vectors(adder.width, pin, o, n_random, rng):
            top[pin] += 1
            chosen.append(make_vector(adder, pin, top[pin], int(packed)))
        for v in chosen:
            key = (v.pin, _packed(v, adder.width))
            if key not in seen:
                seen.add(key)
                out.append(v)
    return out


def point_plans(kit, adder, cell: str, point: str, vecs, slew: float, load: float,
                workdir: Path, part: str = "point") -> list:
    """Whole-adder copies of VECS at one (slew, load) point, RANDOM_COPIES to a session, each
    input edge from the vector's DC operating point (as a table promises an edge)."""
    from evade.views import deck as D
    return [D.build_plan(kit, adder, cell, point, workdir, (slew,), (load,),
                         vecs=vecs[i:i + RANDOM_COPIES], name=f"{cell}_{part}{i // RANDOM_COPIES}",
                         capacitance=False, cone=False, settled=True)
            for i in range(0, len(vecs), RANDOM_COPIES)]


def point_checks(kit, data: dict, plans, results, arcs) -> list:
    """Per arc of ARCS and table, the macro's table interpolated (bilinear, evade/nldm.py) at
    the plans' one point against the largest ngspice value over the vectors that switch it
    there: one ArcCheck each, the gate of macro arcs at points the tables never saw. A table
    no vector measured is an error naming it."""
    from evade.views import deck as D
    raw, _ = D.measured([(pl, results[pl.session.name].values) for pl in plans], kit)
    slew, load = plans[0].slews[0], plans[0].loads[0]
    ps = kit.conventions.time_unit * 1e12
    out = []
    for arc in arcs:
        pin, o = arc.split("->")
        for t in TABLES:
            per = raw.get((pin, o), {}).get(t, {})
            vals = [float(x[0, 0]) for x in per.values()]
            if not vals or not all(math.isfinite(x) for x in vals):
                raise EvadeError(f"{data['cell']} {arc} {t} at slew {slew:g}, load {load:g}: "
                                 f"not measured")
            table = bilinear(data["slews"], data["loads"], data["arcs"][arc][t], slew, load)
            out.append(ArcCheck("macro at unseen point", f"{data['cell']} {arc} {t}",
                                max(vals) * ps, table * ps, UNSEEN_MACRO.name,
                                where=f"slew {slew:g}, load {load:g}, {len(vals)} vectors"))
    return out


# ---- checks of one artifact against its reference --------------------------------------------
# Each returns ArcCheck rows: a value an artifact gives on one arc against the reference it must
# reproduce, judged by one gate of evade/spec/gates.py. tests/test_plants.py runs them on clean
# artifacts (every row within its gate) and on copies with deliberate faults planted into them
# (some row outside its gate, by value).

@dataclass
class ArcCheck:
    check: str          # which check (e.g. "STA vs SPICE")
    arc: str            # the arc and edge (with the circuit and point where they are fixed)
    reference: float    # the value to reproduce (ps unless the check says otherwise)
    measured: float     # the artifact's value
    gate: str           # name of the gate (evade/spec/gates.py) the error is judged by
    # denominator of the error; default |reference|. The cell-table checks divide a delay by
    # max(|delay|, transition) as evade/cells/validate.py does (a delay crosses zero at slow
    # input edges)
    scale: float | None = None
    where: str = ""     # the point of the arc the values were taken at, if it varies

    @property
    def error(self) -> float:
        return (self.measured - self.reference) / (self.scale or abs(self.reference))

    @property
    def tolerance(self) -> float:
        return GATES[self.gate].bound

    @property
    def passes(self) -> bool:
        return GATES[self.gate].passes(self.error)

    @property
    def outside(self) -> bool:
        """Outside its gate by value: a finite error past the bound (a NaN is a failed run,
        never outside)."""
        e = self.error
        return math.isfinite(e) and not GATES[self.gate].passes(e)

    def line(self) -> str:
        arc = f"{self.arc} ({self.where})" if self.where else self.arc
        return (f"{self.check:<20} {arc:<70} reference {self.reference:9.2f} measured "
                f"{self.measured:9.2f} error {100 * self.error:+7.2f}% tol "
                f"{100 * self.tolerance:.0f}% {'within' if self.passes else 'OUTSIDE'}")


# -- a macro Liberty read by OpenSTA against the SPICE values of its tables -------------------
def sta_arrival(lib: Path, data: dict, frm: str, to: str, workdir: Path) -> dict:
    """OpenSTA arrival (Liberty time units) at `to` per output edge on one instance of the
    macro `data['cell']`; input rise slew = first slew index, fall slew = last, load = first
    load index (different rise and fall slews, so the timing sense decides which one a table
    is looked up at)."""
    import os
    import shutil
    import subprocess
    from evade import ROOT
    from evade.atomic import write_text
    from evade.spice import render
    exe = shutil.which("sta")
    if not exe:
        raise EvadeError("OpenSTA 'sta' not found on PATH")
    workdir = Path(workdir).resolve()
    lib = Path(lib).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    top_v = write_text(workdir / "top.v", render("prove_top.v.j2", top="prove_top",
                                                 cell=data["cell"], width=data["width"]))
    env = dict(os.environ, LIB=str(lib), TOP_V=str(top_v), TOP="prove_top", FROM=frm, TO=to,
               RISE_SLEW=str(data["slews"][0]), FALL_SLEW=str(data["slews"][-1]),
               LOAD=str(data["loads"][0]))
    r = subprocess.run([exe, "-no_init", "-no_splash", "-exit",
                        str(ROOT / "tcl" / "prove_arc.tcl")], capture_output=True, text=True,
                       env=env, cwd=workdir)
    out, edge = {}, None
    for ln in r.stdout.splitlines():
        if ln.startswith("EDGE "):
            edge = ln.split()[1]
        elif "data arrival time" in ln and edge:
            out[edge] = float(ln.split()[0])
    if set(out) != {"rise", "fall"}:
        raise EvadeError(f"OpenSTA gave no arrival for {frm}->{to} on {lib}: "
                         f"{(r.stdout + r.stderr).strip().splitlines()[-1:]}")
    return out


def spice_arrival(data: dict, frm: str, to: str) -> dict:
    """The SPICE table value (Liberty time units) OpenSTA must reproduce at the points
    sta_arrival sets, per output edge, by the arc's measured (function-derived) sense."""
    a = data["arcs"][f"{frm}->{to}"]
    rise_i, fall_i = 0, len(data["slews"]) - 1
    out = {}
    for oe, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        t = a[table]
        if a["sense"] == "positive_unate":
            out[oe] = t[rise_i if oe == "rise" else fall_i][0]
        elif a["sense"] == "negative_unate":
            out[oe] = t[fall_i if oe == "rise" else rise_i][0]
        else:
            out[oe] = max(t[rise_i][0], t[fall_i][0])
    return out


def liberty_sta_checks(lib: Path, data: dict, frm: str, to: str, workdir: Path,
                       time_unit_ps: float = 1e3) -> list[ArcCheck]:
    """A macro Liberty `lib` (written from `data`, the macro's measured tables) read by
    OpenSTA: arrival at `to` against the SPICE table value, per output edge, timed-path
    gate. time_unit_ps: picoseconds per unit of `data`'s tables and of OpenSTA's report
    (the kit's 1 ns; tcl/prove_arc.tcl sets the command units to ns)."""
    ref = spice_arrival(data, frm, to)
    sta = sta_arrival(lib, data, frm, to, workdir)
    return [ArcCheck("STA vs SPICE", f"{data['cell']} {frm}->{to} {e}", ref[e] * time_unit_ps,
                     sta[e] * time_unit_ps, TIMED_PATH.name) for e in ("rise", "fall")]


def most_asymmetric_arc(data: dict) -> tuple[str, str]:
    """The a/b -> cout arc of a macro whose SPICE rise and fall differ most (relative) at the
    points liberty_sta_checks uses."""
    best = None
    for key in data["arcs"]:
        frm, to = key.split("->")
        if to != "cout" or frm == "cin":
            continue
        r = spice_arrival(data, frm, to)
        d = abs(r["rise"] - r["fall"]) / min(r["rise"], r["fall"])
        if best is None or d > best[0]:
            best = (d, frm, to)
    if best is None:
        raise EvadeError(f"{data['cell']}: no a/b -> cout arc")
    return best[1], best[2]


# -- three-path SPICE decks: path delays ---------------------------------------------------------
def three_path_plan(kit, fits, fo, point: tuple, workdir: Path, path: int = 1):
    """The three-path deck of adder `fo` at one sizing point (name, s), Path `path` only."""
    from evade.decks.build import plan_adder
    from evade.sizing.model import CellModels
    models = CellModels.from_fits(fits, kit)
    pl = plan_adder(kit, models, fo, [point], paths=(path,), whole=False)
    pl.set_workdir(Path(workdir))
    return pl


def run_three_path(kit, plan) -> dict:
    """Run the plan's one session; {measurement id: value (s)}."""
    from evade.spice import run_pool, spiceinit_text
    res = run_pool([plan.session], spiceinit_text(kit), jobs=1, progress=False)
    return res[plan.session.name].values


def path_delays(plan, values) -> dict:
    """{(path, edge): delay ps} of a three-path run (the slowest route per edge)."""
    routes: dict = {}
    for m in plan.meas:
        if m.kind == "path":
            routes.setdefault((m.key[1], m.edge), []).append(values[m.id] * 1e12)
    return {k: worst_of(v) for k, v in routes.items()}


def path_checks(reference: dict, measured: dict, what: str) -> list[ArcCheck]:
    """Three-path delays of an artifact against the reference delays of the circuit it
    claims to be, per (path, edge), timed-path gate."""
    if set(reference) != set(measured):
        raise EvadeError(f"{what}: paths/edges {sorted(measured)} against {sorted(reference)}")
    return [ArcCheck("three-path delay", f"{what} Path {p} {e}", reference[(p, e)],
                     measured[(p, e)], TIMED_PATH.name) for p, e in sorted(reference)]


# -- cell tables against ngspice at unseen points ---------------------------------------------
def cell_unseen_checks(kit, cells, unseen: dict) -> list[ArcCheck]:
    """Per arc table of `cells` (CellData from evade.cells.char.characterise), its worst
    point among the unseen-point runs `unseen` ({session: (plan, result)}): the table's
    bilinear value against ngspice there, unseen-cell gate, the validation's own error."""
    from evade.cells import validate as V
    out = []
    for a in V.unseen_errors(kit, cells, unseen):
        slew, load, ours, ref = a.worst_point
        signed = float(a.errors[int(np.argmax(np.abs(a.errors)))])
        tu = kit.conventions.time_unit * 1e12
        # error = (ours - ref) / scale = signed  =>  scale = (ours - ref) / signed
        scale = abs((ours - ref) / signed) * tu if signed else None
        out.append(ArcCheck("cell table at unseen", a.name, ref * tu, ours * tu,
                            UNSEEN_CELL.name, scale=scale,
                            where=f"worst at slew {slew:.3g}, load {load:.3g}"))
    return out
