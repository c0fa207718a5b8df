"""Proof of the macros: their NLDM tables at slew/load points the tables never saw, against
direct transistor runs of the whole adder, under the vectors the tables were measured on and
under random legal sensitising vectors (`evade prove --random N --seed S`)."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.cells.validate import worst_item, worst_of
from evade.nldm import bilinear   # the same lookup the cell proof uses
from evade.spec.gates import GATES, RANDOM_EXCESS, TIMED_PATH, UNSEEN_CELL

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
        vecs = VR.vectors_of(it.adder, c["vectors"]) if "vectors" in c else \
            VR.classic_vectors(it.adder)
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


# -- three-path SPICE decks: path delays and one cell's stage on the path ----------------------
@dataclass
class Stage:
    """One cell instance on a three-path route, measured inside the same deck."""
    instance: str       # graph node, e.g. C2_4_G
    cell: str           # full cell name
    pin: str            # input pin the route enters by
    in_net: str         # deck nodes
    out_net: str
    edges: dict         # launch edge -> (input edge, output edge)
    loads: list         # [(full cell name, pin)] on the output net inside the adder
    out_load_ff: float  # primary-output load capacitors on the output net (fF)
    ids: dict           # (launch edge, "delay" | "slew" | "transition") -> measurement id
    point: str


def three_path_plan(kit, fits, fo, point: tuple, workdir: Path, path: int = 1,
                    stages=()):
    """The three-path deck of adder `fo` at one sizing point (name, s), Path `path` only, with
    the stage delay, input slew and output transition of each named cell instance on the
    route measured in the same transient. Returns (plan, {instance: Stage})."""
    from evade.decks.build import plan_adder, snet
    from evade.decks.vectors import sensitise
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN, CellModels
    from evade.spice.meas import delay_line, transition_line
    models = CellModels.from_fits(fits, kit)
    pl = plan_adder(kit, models, fo, [point], paths=(path,), whole=False)
    pl.set_workdir(Path(workdir))
    out = {}
    if not stages:
        return pl, out
    conv = kit.conventions
    (gi, w), routes = next(iter(pl.path_routes.items()))
    if len(routes) != 1:
        raise EvadeError(f"{pl.adder} path {path}: {len(routes)} routes; a stage needs one")
    route, _ = routes[0]
    tag = f"p{gi}_{w}_0"
    ad = build_adder(fo, point[1], size_in=SIZE_IN)
    g = ad.graph
    _, v0, v1 = sensitise(ad, route, f"{pl.adder} path {path}")
    deck = pl.session.deck
    lines, saves = [], set()
    where = f"{pl.adder} point {point[0]} s=({','.join(map(str, point[1]))}) path {path}"
    for inst in stages:
        if inst not in route[1:]:
            raise EvadeError(f"{where}: {inst} is not on the route {' > '.join(route)}")
        prev = route[route.index(inst) - 1]
        d = g.nodes[inst]
        prev_net = prev if g.nodes[prev]["kind"] == "in" else g.nodes[prev]["out_net"]
        pins = [p for p, n in d["pins"].items() if n == prev_net and p != d["out_pin"]]
        if len(pins) != 1:
            raise EvadeError(f"{where}: {inst} takes {prev_net} on pins {pins}, not one")
        in_net = f"{tag}_in" if g.nodes[prev]["kind"] == "in" else f"{tag}_{snet(prev_net)}"
        out_net = f"{tag}_{snet(d['out_net'])}"
        loads, out_ff = [], 0.0
        for _, dst in g.out_edges(inst):
            dd = g.nodes[dst]
            if dd["kind"] == "cell":
                if f"X{tag}_{dst} " not in deck:
                    raise EvadeError(f"{where}: load {dst} of {inst} not in the deck")
                loads += [(dd["cell"], p) for p, n in dd["pins"].items()
                          if n == d["out_net"] and p != dd["out_pin"]]
            elif dd["kind"] == "out":
                out_ff += pl.load_ff
        ids, edges = {}, {}
        for launch, td in (("rise", pl.window), ("fall", 2 * pl.window)):
            a, b = (v0, v1) if launch == "rise" else (v1, v0)
            ei = "rise" if b[prev_net] else "fall"
            eo = "rise" if b[d["out_net"]] else "fall"
            if a[prev_net] == b[prev_net] or a[d["out_net"]] == b[d["out_net"]]:
                raise EvadeError(f"{where}: {inst} does not toggle on launch {launch}")
            edges[launch] = (ei, eo)
            at = f"{where}, stage {inst} {pins[0]}->{d['out_pin']} launch {launch}"
            for q, line, label in (
                    ("delay", lambda m: delay_line(conv, m, f"v({in_net})", ei, f"v({out_net})",
                                                   eo, td), f"delay {ei}->{eo}"),
                    ("slew", lambda m: transition_line(conv, m, f"v({in_net})", ei, td),
                     f"input {ei}_transition"),
                    ("transition", lambda m: transition_line(conv, m, f"v({out_net})", eo, td),
                     f"output {eo}_transition")):
                mid = f"st{len(pl.session.labels)}"
                pl.session.labels[mid] = f"{at}, {label}"
                ids[(launch, q)] = mid
                lines += [line(mid), f'echo "RES {mid} $&{mid}"']
        saves.update((in_net, out_net))
        out[inst] = Stage(inst, d["cell"], pins[0], in_net, out_net, edges, loads, out_ff, ids,
                          where)
    # the stage measurements go after the path ones, every measured node saved
    deck = deck.replace("\nrusage trantime\n", "\n" + "\n".join(lines) + "\nrusage trantime\n",
                        1)
    m = re.search(r"^save (.*)$", deck, re.M)
    deck = deck[:m.start(1)] + " ".join(sorted(set(m.group(1).split()) | saves)) + \
        deck[m.end(1):]
    pl.session.deck = deck
    return pl, out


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


def liberty_pin_cap(kit, lib: Path, cell: str, pin: str, edge: str) -> float:
    """A pin's {edge}_capacitance (else capacitance) from a Liberty, its units."""
    grp = kit.liberty_cell(cell, Path(lib))
    for p in grp.get_groups("pin"):
        if str(p.args[0]).strip('"') == pin:
            v = p.get(f"{edge}_capacitance", p.get("capacitance"))
            if v is None:
                break
            return float(v)
    raise EvadeError(f"{lib}: no capacitance for {cell} pin {pin}")


def liberty_table(kit, lib: Path, cell: str, out_pin: str, pin: str, table: str):
    """(index_1, index_2, values) of one table of the timing group pin -> out_pin; a pin
    with several groups for it (both senses) is an error here."""
    found = kit.liberty_tables(cell, pin, table, Path(lib), out_pin=out_pin)
    if len(found) != 1:
        raise EvadeError(f"{lib}: {len(found)} {table} tables for {cell} {pin}->{out_pin}")
    return found[0]


def stage_checks(kit, stage: Stage, values: dict, lib: Path) -> list[ArcCheck]:
    """One cell on a timed path against the cell library `lib`: its stage delay in the
    three-path deck (input 50 % to output 50 %, the kit header's thresholds) against the
    library's table looked up bilinearly (evade/nldm.py) at the measured input slew (slew
    thresholds, over the header's derate) and the stage's load (the library's pin
    capacitances of every pin on the output net, by the output edge, plus any primary-output
    load), unseen-cell gate, error over max(|delay|, output transition) as the cell tables'
    own unseen-point check. One row per output edge."""
    conv = kit.conventions
    tu, cu = conv.time_unit, conv.cap_unit
    out = []
    out_pin = kit.cell(stage.cell).output.name
    for launch, (ei, eo) in stage.edges.items():
        delay = values[stage.ids[(launch, "delay")]] / tu
        slew = values[stage.ids[(launch, "slew")]] / conv.slew_derate / tu
        # the output transition as the tables hold it (evade/cells/char.py collect)
        trans = values[stage.ids[(launch, "transition")]] / tu
        load = sum(liberty_pin_cap(kit, lib, c, p, eo) for c, p in stage.loads) + \
            stage.out_load_ff * 1e-15 / cu
        i1, i2, tab = liberty_table(kit, lib, stage.cell, out_pin, stage.pin, f"cell_{eo}")
        got = bilinear(i1, i2, tab, slew, load)
        ps = tu * 1e12
        out.append(ArcCheck("stage vs cell table", f"{stage.point} {stage.instance} "
                            f"({stage.cell.removeprefix(kit.prefix)}) {stage.pin} {ei} -> "
                            f"{out_pin} {eo}", delay * ps, got * ps, UNSEEN_CELL.name,
                            scale=max(abs(delay), trans) * ps,
                            where=f"slew {slew:.4g}, load {load:.4g}"))
    return out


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
