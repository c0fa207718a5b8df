"""Characterisation: run the per-cell sessions, turn measurements into tables, pick the
worst sensitising state per timing group."""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.cells.deck import SETTLED, CellPlan, plan_cell
from evade.cells.grid import N_INDEX, cell_index, midpoints
from evade.kit.arcs import cell_arcs
from evade.spice import run_pool, spiceinit_text

DEFAULT_CELLS = tuple(f"{c}_{d}" for c in ("inv", "nand2", "nor2", "a21oi", "o21ai")
                      for d in (1, 2, 4)) + ("xor2_1", "xnor2_1", "buf_1", "xor2_2")
# xor2_2 (the p bits at level 0's size): the generator maps to it, so a cell-level STA of the
# adders needs it. (a222oi_1 left with issue 19's carry-in; the characteriser still takes it
# by name: tests/test_cells.py runs its deep stack.)
# buf_1: ABC's mapper (Yosys `abc -liberty`) needs a buffer gate in the library; without one
# it stops ("genlib library reader cannot detect the buffer gate", ABC status B)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcData:
    """Tables of one sensitising state, Liberty units, [slew index, load index]."""
    key: str
    pin: str
    side: tuple
    positive: bool
    tables: dict[str, np.ndarray]


@dataclass
class TimingGroup:
    """One Liberty timing group: a pin and a sense, worst over its sensitising states."""
    pin: str
    positive: bool
    states: list[ArcData]
    tables: dict[str, np.ndarray]
    worst_of: dict[str, dict[str, int]]  # table -> {state key: points where it was worst}
    when: str | None = None
    per_state: bool = False   # one sensitising state (group_arcs per_state)

    @property
    def label(self) -> str:
        """The pin, or for a per-state group its state ('B1@A1=0,A2=1')."""
        return self.states[0].key if self.per_state else self.pin

    @property
    def match(self) -> tuple:
        return (self.pin, self.positive, tuple(s.key for s in self.states))

    @property
    def timing_sense(self):
        return "positive_unate" if self.positive else "negative_unate"


@dataclass
class CellData:
    cell: str
    short: str
    area: float
    function: str
    output: str
    inputs: list[str]
    slews: np.ndarray
    loads: np.ndarray
    arcs: list[ArcData]
    caps: dict[str, dict[str, float]] = field(default_factory=dict)  # pin -> rise/fall/capacitance
    groups: list[TimingGroup] = field(default_factory=list)
    wall: float = 0.0
    points: int = 0
    # pin -> side-input state ('A2=0,B1=1') -> {rise, fall}: every state measured, the
    # sensitising ones and (with held copies) those that hold the output
    state_caps: dict[str, dict[str, dict[str, float]]] = field(default_factory=dict)


def collect(plan: CellPlan, result, conv) -> list[ArcData]:
    """Measurements of one session -> per-state tables. Raises on an unsettled output."""
    v = result.values
    for mid, (label, rail) in plan.settle.items():
        vdd = conv.nom_voltage * conv.voltage_unit
        if not abs(v[mid] - rail) <= SETTLED * vdd:     # a NaN never settles
            raise EvadeError(f"deck {plan.session.workdir / plan.session.name}.sp: {label}: "
                             f"output at {v[mid]:.4g} V, not within {SETTLED:.0%} of its rail "
                             f"(settle window too short)")
    shape = (len(plan.slews), len(plan.loads))
    arcs = [ArcData(a.key, a.pin, a.side, a.positive,
                    {t: np.full(shape, np.nan) for t in TABLES}) for a in plan.arcs]
    for mid, (i, q, edge, si, lj) in plan.meas.items():
        if q in ("capacitance", "held_capacitance"):
            continue
        name = f"cell_{edge}" if q == "cell" else f"{edge}_transition"
        arcs[i].tables[name][si, lj] = v[mid] / conv.time_unit
    for a in arcs:
        for t, tab in a.tables.items():
            if np.isnan(tab).any():  # every point was labelled, so this is a planning bug
                raise EvadeError(f"cell {plan.short}, arc {a.key}: {t} has unmeasured points")
            if not np.isfinite(tab).all():
                raise EvadeError(f"cell {plan.short}, arc {a.key}: {t} has non-finite values")
    return arcs


def pin_caps(plan: CellPlan, result, conv) -> dict[str, dict[str, float]]:
    """Per pin: rise/fall capacitance = largest over the pin's sensitising states."""
    caps: dict[str, dict[str, float]] = {}
    for mid, (i, q, edge, si, lj) in plan.meas.items():
        if q != "capacitance":
            continue
        pin = plan.arcs[i].pin
        c = result.values[mid] / conv.cap_unit
        if not (np.isfinite(c) and c > 0):
            raise EvadeError(f"cell {plan.short}: {plan.session.labels[mid]} measured {c:g}")
        d = caps.setdefault(pin, {})
        d[edge] = max(d.get(edge, 0.0), c)
    for d in caps.values():
        d["capacitance"] = (d["rise"] + d["fall"]) / 2
    return caps


def state_key(side) -> str:
    """A side-input state as 'A2=0,B1=1' (the cell's input order)."""
    return ",".join(f"{n}={v}" for n, v in side)


def state_caps(plan: CellPlan, result, conv) -> dict[str, dict[str, dict[str, float]]]:
    """Per pin and side-input state: rise/fall capacitance of that one state (sensitising
    states from the arc copies, holding states from the held copies)."""
    out: dict = {}
    for mid, (i, q, edge, si, lj) in plan.meas.items():
        if q not in ("capacitance", "held_capacitance"):
            continue
        arc = plan.arcs[i] if q == "capacitance" else plan.held[i]
        c = result.values[mid] / conv.cap_unit
        if not (np.isfinite(c) and c > 0):
            raise EvadeError(f"cell {plan.short}: {plan.session.labels[mid]} measured {c:g}")
        out.setdefault(arc.pin, {}).setdefault(state_key(arc.side), {})[edge] = c
    for pin, d in out.items():
        for k, e in d.items():
            if set(e) != {"rise", "fall"}:
                raise EvadeError(f"cell {plan.short}: pin {pin} state {k} lacks an edge "
                                 f"({sorted(e)})")
    return out


def _when(side) -> str:
    return "&".join(n if v else f"!{n}" for n, v in side)


def group_arcs(arcs: list[ArcData], per_state: bool = False) -> list[TimingGroup]:
    """One timing group per pin and sense, point by point the worst over its states; with
    per_state, one group per sensitising state, each with its `when` where the pin has
    several (the library the composed macros read: OpenSTA selects the group under case
    analysis, and takes the largest of them where the side inputs are not constant)."""
    if per_state:
        n = {}
        for a in arcs:
            n[a.pin] = n.get(a.pin, 0) + 1
        return [TimingGroup(a.pin, a.positive, [a], dict(a.tables),
                            {t: {a.key: int(a.tables[t].size)} for t in TABLES},
                            _when(a.side) if n[a.pin] > 1 else None, True) for a in arcs]
    groups: dict[tuple, list[ArcData]] = {}
    for a in arcs:
        groups.setdefault((a.pin, a.positive), []).append(a)
    senses = {}
    for pin, pos in groups:
        senses.setdefault(pin, set()).add(pos)
    out = []
    for (pin, pos), states in groups.items():
        tables, worst = {}, {}
        for t in TABLES:
            stack = np.stack([s.tables[t] for s in states])
            tables[t] = stack.max(axis=0)
            idx = stack.argmax(axis=0)
            worst[t] = {s.key: int((idx == k).sum()) for k, s in enumerate(states)
                        if (idx == k).any()}
        # a pin with both senses (xor/xnor): one group per sense, each with its state's `when`
        when = _when(states[0].side) if len(senses[pin]) > 1 and len(states) == 1 else None
        out.append(TimingGroup(pin, pos, states, tables, worst, when))
    return out


# A cell with more sensitising states than this gets one session per input pin: a222oi_1
# has 54 states (9 per pin), and one session would hold 54 x 7 copies in one matrix and run
# on one core; per pin, six sessions share the pool. Pins never share a timing group, so the
# worst-of-states and the tables are the same either way.
SPLIT_STATES = 8


def _sessions(kit, cell, build: Path, slews, loads, tag, **kw) -> list[CellPlan]:
    arcs = cell_arcs(kit.cell(cell))
    pins = list(dict.fromkeys(a.pin for a in arcs)) if len(arcs) > SPLIT_STATES else [None]
    return [plan_cell(kit, cell, Path(build) / "cells", slews, loads, tag, pin=p, **kw)
            for p in pins]


def plan_tables(kit, cells, build: Path, index_points: int = N_INDEX,
                held: bool = False, waveform=None) -> list[CellPlan]:
    plans = []
    for c in cells:
        slews, loads = cell_index(kit, c, index_points)
        plans += _sessions(kit, c, build, slews, loads, "table", held=held, waveform=waveform)
    return plans


def plan_unseen(kit, cells, build: Path, n_slew=None, n_load=None,
                index_points: int = N_INDEX, waveform=None) -> list[CellPlan]:
    """Sessions at the geometric midpoints between table indices (optionally a subset)."""
    plans = []
    for c in cells:
        slews, loads = cell_index(kit, c, index_points)
        ms, ml = midpoints(slews), midpoints(loads)
        if n_slew:
            ms = ms[np.linspace(0, len(ms) - 1, n_slew).round().astype(int)]
        if n_load:
            ml = ml[np.linspace(0, len(ml) - 1, n_load).round().astype(int)]
        plans += _sessions(kit, c, build, ms, ml, "unseen", capacitance=False,
                           waveform=waveform)
    return plans


def characterise(kit, cells=DEFAULT_CELLS, build: Path = Path("build"), jobs=None,
                 progress=True, extra_plans=(), index_points: int = N_INDEX,
                 reuse: bool = False, per_state: bool = False,
                 waveform=None) -> tuple[list[CellData], dict]:
    """Run table sessions (plus any extra plans in the same pool). per_state: one timing
    group per sensitising state (group_arcs) and the held-output pin capacitances.
    waveform: input edges of that normalised driver waveform (evade/cells/deck.plan_cell).

    Returns (cell data, {session name: (plan, result)} for the extra plans)."""
    cells = list(dict.fromkeys(cells))
    conv = kit.conventions
    plans = plan_tables(kit, cells, build, index_points, held=per_state, waveform=waveform)
    t0 = time.perf_counter()
    results = run_pool([p.session for p in plans + list(extra_plans)], spiceinit_text(kit),
                       jobs, progress, reuse=reuse)
    wall = time.perf_counter() - t0
    by_cell: dict[str, list[CellPlan]] = {}
    for p in plans:
        by_cell.setdefault(p.cell, []).append(p)
    data = []
    for cell, ps in by_cell.items():
        info = kit.cell(cell)
        arcs, caps, scaps = [], {}, {}
        for p in ps:
            arcs += collect(p, results[p.session.name], conv)
            caps.update(pin_caps(p, results[p.session.name], conv))
            scaps.update(state_caps(p, results[p.session.name], conv))
        p = ps[0]
        data.append(CellData(p.cell, p.short, info.area, info.output.function, info.output.name,
                             info.inputs, p.slews, p.loads, arcs, caps,
                             group_arcs(arcs, per_state),
                             sum(results[q.session.name].wall for q in ps),
                             sum(q.points for q in ps), scaps))
    extra = {p.session.name: (p, results[p.session.name]) for p in extra_plans}
    extra["_wall"] = wall
    return data, extra
