"""Load capacitances (issue 45): what a cell input presents to the cell driving it over the
edge's transition, per side-input state and edge. Measured and committed, NOT read by the
composition: composed with them the min-size macro stood within -4.2 % to +2.4 % of the SPICE
sample at the grid points, but a random legal vector stood 5.37 % above its tables at the
unseen midpoint (CI at 44078ce, row compose.sample.ci missed); without them the tables lean
high (+4.8 %, and p2 to p6 +5.2 % against their referee, left out by `make run`).

The per-state library's pin capacitance is the whole charge of an input edge and its settling
through the pin, divided by the supply, with the cell's output unloaded (evade/cells/deck.py:
Liberty's meaning of a pin capacitance; the macro's own pins are written with it). A loaded
cell whose output switches draws its Miller charge late, after its input has passed the
threshold, so as a load on the driver's delay it counts less. Measured on the 8-bit (1,2,4) p1
adder (a[1] rising from a = 1, b = 253, cin = 1, 0.5 ns / 0.01 pF; own decks): a21oi_1
C2_4_G driving an inv_1 and four o21ai_1 A2 pins (each switching, A1 = 0, B1 = 1, 3.3 fF on
its output) falls 91.1 ps after its input in the adder and 92.1 ps after the driver waveform
of the same 67.5 ps, against 103.5 ps into the 10.07 fF the pin capacitances sum to (8.1 fF
gives 91.5 ps); the composition read 103.1 ps there and wrote a[1]->cout cell_rise 4.7 %
above the SPICE sample.

The measure (what a composition would load each switching net with): per cell, pin, side state (those that
pass the pin's edge to the output and those that hold it) and edge, the charge drawn through
the pin from the start of its edge until the edge crosses its upper slew threshold (the end of
its transition), divided by the swing to that threshold. The edge is the kit's driver waveform
at LOAD_SLEW (the nets a composition loads are driven by cells), the output loaded by
REF_LOAD_CELL's input (one more cell, as in a circuit). One ngspice session per cell.

Three measures were composed for the min-size macro and compared with the committed SPICE
sample on every arc and point (f6c2336 and after, one-off runs of the composition): the
whole-edge charge, cell_rise worst +4.8 % (median +0.3 %) and p2 to p6 of the same adder at
+5.2 % against their referee; the charge to the delay threshold, cell_fall worst -7.2 %
(median -3.2 %, 87 points outside 5 %); the charge over the transition (this one), cell_fall
worst -4.2 %, cell_rise -3.8 % (medians -1.5 % and -1.3 %), none outside 5 %.
"""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError
from evade.atomic import write_text
from evade.cells.char import state_key
from evade.cells.deck import T1, TMAX_CAP, held_states, settle_time
from evade.effort.sweep import STEPS_PER_SLEW, _ports
from evade.kit.arcs import Arc, cell_arcs
from evade.spice import Session, render, run_pool, spiceinit_text

# the input edge (s, its 20-80 % time): the pin capacitance's own (evade/cells/deck.py
# CIN_SLEW), a typical edge inside a design
LOAD_SLEW = 50e-12
# the load on the measured cell's output: the input of one inv_1
REF_LOAD_CELL = "inv_1"
FILE = "load_caps.json"


def _states(kit, cell: str) -> list:
    """Every (pin, side) of CELL: sensitising states and those that hold the output."""
    info = kit.cell(cell)
    return [(a.pin, a.side) for a in cell_arcs(info)] + \
        [(h.pin, h.side) for h in held_states(info)]


def plan_cell(kit, cell: str, waveform, workdir: Path):
    """One session: a copy of CELL per (pin, side state), each input driven through a 0 V sense
    source by the driver waveform at LOAD_SLEW, each output loaded by REF_LOAD_CELL. Returns
    (session, meas {id: (pin, state key, edge)})."""
    conv = kit.conventions
    info = kit.cell(cell)
    short = info.name.removeprefix(kit.prefix)
    vdd = conv.nom_voltage * conv.voltage_unit
    thr = LOAD_SLEW * conv.slew_derate
    settle_s = settle_time(kit, cell)
    rise = waveform.pwl("rise", T1, thr, vdd, *conv.slew_thresholds("rise"))
    t2 = rise[-1][0] + settle_s
    fall = waveform.pwl("fall", t2, thr, vdd, *conv.slew_thresholds("fall"))
    tstop = fall[-1][0] + settle_s
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in [(0.0, 0.0)] + rise + fall)
    # the input's crossing of its upper slew threshold (the end of its transition) on each
    # edge, from the waveform itself
    t50 = {}
    for edge, pts in (("rise", rise), ("fall", fall)):
        lo, hi = conv.slew_thresholds(edge)
        v = (hi if edge == "rise" else lo) * vdd
        ts, vs = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
        t50[edge] = float(np.interp(v, vs if edge == "rise" else vs[::-1],
                                    ts if edge == "rise" else ts[::-1]))
    start = {"rise": rise[0][0], "fall": fall[0][0]}
    ref = kit.cell(kit.prefix + REF_LOAD_CELL)
    copies, meas, labels = [], {}, {}
    for n, (pin, side) in enumerate(_states(kit, info.name)):
        arc = Arc(pin, side, True, 1)
        copies.append(dict(n=n, comment=f"pin {pin} with {state_key(side) or 'no side input'}",
                           ports=_ports(kit, info, arc, f"dut_in{n}", f"out{n}"),
                           fo_ports=_ports(kit, ref, cell_arcs(ref)[0], f"out{n}", f"fo{n}")))
        for edge in ("rise", "fall"):
            mid = f"q{n}{edge[0]}"
            sign = "" if edge == "rise" else "-"
            lo, hi = conv.slew_thresholds(edge)
            swing = (hi if edge == "rise" else 1 - lo) * vdd
            line = (f"meas tran {mid}r integ i(vsense{n}) from={start[edge]:.9g} "
                    f"to={t50[edge]:.9g}")
            meas[mid] = (pin, state_key(side), edge)
            labels[mid] = f"cell {short}, pin {pin} {state_key(side)}, {edge} load charge"
            copies[-1].setdefault("meas", []).append(dict(
                id=mid, line=line, post=f"let {mid} = {sign}{mid}r/{swing:.6g}"))
    tstep = min(thr / STEPS_PER_SLEW, TMAX_CAP)
    deck = render("cells_load_cap.sp.j2", title=info.name, model_lib=kit.path("model_lib"),
                  model_section=kit.desc["model_section"], cell_spice=kit.path("cell_spice"),
                  temperature=conv.nom_temperature, vdd=f"{vdd:.6g}", pwl=pwl, copies=copies,
                  dut_cell=info.name, ref_cell=ref.name, tstep=f"{tstep:.4g}",
                  tstop=f"{tstop:.9g}", waveform=waveform.name, slew=f"{LOAD_SLEW:g}")
    name = f"{short}_load_cap"
    return Session(name, deck, labels, Path(workdir) / name,
                   len(copies) * kit.transistor_count(info.name) * tstop / tstep), meas


def deck_hash(kit, cells, waveform) -> str:
    h = hashlib.sha256()
    for c in sorted(cells):
        s = plan_cell(kit, kit.prefix + c, waveform, Path("/nonexistent"))[0]
        h.update(s.name.encode() + b"\0" + s.deck.encode() + b"\0")
    return h.hexdigest()[:16]


def load_caps(kit, cells, waveform, build: Path, jobs=None, progress: bool = True,
              fresh: bool = False) -> dict:
    """{'caps': {full cell: {pin: {state key: {rise, fall}}}} (Liberty cap units), 'hash',
    'path', 'reused'} of CELLS (names after the kit prefix): the kit's committed file when it
    holds them and was made by today's decks, else run under BUILD/cells/load_cap/<hash>/."""
    cells = sorted(dict.fromkeys(cells))
    committed = ROOT / "libraries" / kit.name / FILE
    if not fresh and committed.exists():
        d = json.loads(committed.read_text())
        if set(cells) <= set(d["cells"]) and d["hash"] == deck_hash(kit, d["cells"], waveform):
            return dict(d, path=str(committed), reused=True)
    key = deck_hash(kit, cells, waveform)
    folder = Path(build) / "cells" / "load_cap" / key
    path = folder / FILE
    if path.exists() and not fresh:
        return dict(json.loads(path.read_text()), path=str(path), reused=True)
    conv = kit.conventions
    plans = {c: plan_cell(kit, kit.prefix + c, waveform, folder) for c in cells}
    res = run_pool([s for s, _ in plans.values()], spiceinit_text(kit), jobs, progress,
                   reuse=True)
    caps = {}
    for c, (session, meas) in plans.items():
        v = res[session.name].values
        for mid, (pin, state, edge) in meas.items():
            x = v.get(mid, float("nan")) / conv.cap_unit
            if not (np.isfinite(x) and x > 0):
                raise EvadeError(f"deck {folder / session.name}.sp: "
                                 f"{session.labels[mid]}: {x:g}")
            caps.setdefault(kit.prefix + c, {}).setdefault(pin, {}).setdefault(
                state, {})[edge] = x
    d = dict(hash=key, cells=cells, waveform=waveform.name, slew_s=LOAD_SLEW,
             ref_load_cell=REF_LOAD_CELL, caps=caps,
             core_s=sum(r.wall for r in res.values()))
    write_text(path, json.dumps(d, indent=1))
    return dict(d, path=str(path), reused=False)
