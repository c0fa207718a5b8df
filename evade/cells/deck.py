"""One ngspice session per cell: every sensitising state of every arc at every (slew, load).

Copy n of the cell = (arc state i, load j), all driven by one source through a 1 ohm
resistor and a 0 V sense source; one transient per input slew measures the input rise and
the input fall of every copy. Extra unloaded copies (one per arc state) give the pin
capacitance from the charge through their sense source.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.kit.arcs import Arc, cell_arcs
from evade.effort.sweep import STEPS_PER_SLEW, _ports
from evade.spice import Session, render
from evade.spice.meas import charge_lines, delay_line, transition_line

T1 = 0.2e-9          # s, first input edge
# s, settle time after each full input ramp, for stacks of up to SETTLE_STACK transistors in
# series. Slowest measured 2-stack output (nor2_1 rise at its 0.1 pF corner, 1.5 ns input)
# settles within ~3 ns. A deeper stack scales it by depth / SETTLE_STACK: a222oi_1 (3 hvt
# PMOS in series) was at 1.778 V of 1.8 V 8 ns after its input at 0.1 pF. Every copy's
# output is checked to be within SETTLED of its rail before the next edge and at the end
# (else EvadeError).
SETTLE = 8e-9
SETTLE_STACK = 2
SETTLED = 0.01       # fraction of vdd: "at the rail"
# s, largest time step even for slow input edges: a slow input still gives a fast output at
# small loads. Measured on inv_1: a 10 ps cap moved transitions by up to 1.9 ps (5% of a
# 40 ps value) against 1 ps; 1 ps vs 0.33 ps moved every table value by < 0.04 ps.
TMAX_CAP = 1e-12
# the pin capacitance is measured in the transient of the slew index nearest this edge (a
# typical edge inside a design), output unloaded
CIN_SLEW = 50e-12


def cin_slew_index(slews_s) -> int:
    """Index of the slew (seconds) nearest CIN_SLEW on a log scale."""
    return int(np.argmin(np.abs(np.log(np.asarray(slews_s, float) / CIN_SLEW))))


def settle_time(kit, cell: str) -> float:
    """Settle window after an input ramp (s), from the cell's deepest series stack."""
    return SETTLE * max(1.0, kit.stack_depth(cell) / SETTLE_STACK)


def _waveform_pwl(conv, waveform, thr_time: float, vdd: float,
                  settle_s: float) -> tuple[str, float, float]:
    """(pwl text, fall start, tstop) of one transient: the rising edge from T1, the falling
    edge a settle window after the rising edge ends, the stop a settle window after that."""
    rise = waveform.pwl("rise", T1, thr_time, vdd, *conv.slew_thresholds("rise"))
    t2 = rise[-1][0] + settle_s
    fall = waveform.pwl("fall", t2, thr_time, vdd, *conv.slew_thresholds("fall"))
    tstop = fall[-1][0] + settle_s
    pts = [(0.0, 0.0)] + rise + fall
    # nine digits: the falling edge sits ~10 ns in, where six would round a 10 ps edge's
    # points to 10 fs (0.03 % of its slew, measured)
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts), t2, tstop


@dataclass
class CellPlan:
    cell: str
    short: str
    arcs: list[Arc]
    slews: np.ndarray
    loads: np.ndarray
    session: Session
    # measurement id -> (arc index, quantity, out edge, slew index, load index)
    meas: dict[str, tuple] = field(default_factory=dict)
    settle: dict[str, tuple] = field(default_factory=dict)  # id -> (copy label, rail volts)
    points: int = 0   # (arc state x slew x load) points measured
    # side-input states that hold the output while the pin toggles (plan_cell held=True):
    # capacitance copies only, measured as "held_capacitance" with their index here
    held: list[Arc] = field(default_factory=list)


def held_states(info, pins=None) -> list[Arc]:
    """Per input pin, every side-input state under which the pin does NOT reach the output
    (an AOI/OAI input with its output held by the other inputs): as Arcs with n_states=0."""
    from evade.kit.arcs import liberty_function
    import itertools
    f = liberty_function(info.output.function)
    out = []
    for pin in info.inputs:
        if pins is not None and pin not in pins:
            continue
        others = [p for p in info.inputs if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            if f({**side, pin: 0}) == f({**side, pin: 1}):
                out.append(Arc(pin, tuple(side.items()), True, 0))
    return out


def plan_cell(kit, cell: str, workdir: Path, slews, loads, tag: str = "table",
              capacitance: bool = True, pin: str | None = None,
              held: bool = False, waveform=None) -> CellPlan:
    """pin: only that input's arc states (a session of their own, see char.SPLIT_STATES).
    held: also an unloaded copy per side-input state that holds the output (held_states),
    for the pin capacitance a loading cell presents in that state (no Miller charge of a
    switching output); the composed macros read them (evade/cells/library.py).
    waveform: each input edge the normalised driver waveform (evade/cells/waveform.py)
    stretched to the slew, instead of a linear ramp; the edge starts at T1 (rise) and one
    settle window after the rising edge's end (fall)."""
    conv = kit.conventions
    info = kit.cell(cell)
    arcs = [a for a in cell_arcs(info) if pin is None or a.pin == pin]
    short = info.name.removeprefix(kit.prefix)
    if not arcs:
        raise EvadeError(f"cell {short}: no arc from pin {pin}")
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    cin_si = cin_slew_index(slews * conv.time_unit)
    tu, cu = conv.time_unit, conv.cap_unit
    vdd = conv.nom_voltage * conv.voltage_unit
    copies, meas, labels, settle = [], {}, {}, {}
    settle_s = settle_time(kit, cell)

    def copy_n(i, j):
        return i * len(loads) + j

    for i, arc in enumerate(arcs):
        for j, c in enumerate(loads):
            copies.append({"n": copy_n(i, j), "comment": f"arc {arc.key}, load {c:g}",
                           "load": f"{c * cu:.6g}",
                           "ports": _ports(kit, info, arc, f"dut_in{copy_n(i, j)}",
                                           f"out{copy_n(i, j)}")})
    cin_copy, held_copy = {}, {}
    holds = held_states(info, {a.pin for a in arcs}) if (held and capacitance) else []
    if capacitance:
        base = len(arcs) * len(loads)
        for i, arc in enumerate(arcs):
            n = base + i
            cin_copy[i] = n
            copies.append({"n": n, "comment": f"arc {arc.key}, unloaded (pin capacitance)",
                           "load": "1e-18",
                           "ports": _ports(kit, info, arc, f"dut_in{n}", f"out{n}")})
        for k, h in enumerate(holds):
            n = base + len(arcs) + k
            held_copy[k] = n
            copies.append({"n": n, "comment": f"pin {h.pin} with the output held by "
                           + ",".join(f"{a}={v}" for a, v in h.side)
                           + ", unloaded (pin capacitance)", "load": "1e-18",
                           "ports": _ports(kit, info, h, f"dut_in{n}", f"out{n}")})

    points = []
    for si, s in enumerate(slews):
        ramp = conv.ramp_time(s * tu)
        window = ramp + settle_s
        t2 = T1 + ramp + window
        tstop = t2 + ramp + window
        pwl = ""
        if waveform is not None:
            pwl, t2, tstop = _waveform_pwl(conv, waveform, s * tu * conv.slew_derate, vdd,
                                           settle_s)
        tstep = min(s * tu * conv.slew_derate / STEPS_PER_SLEW, TMAX_CAP)
        pt = {"ramp": f"{ramp:.6g}", "window": f"{window:.6g}", "tstep": f"{tstep:.4g}",
              "tstop": f"{tstop:.6g}", "comment": f"input slew {s:g}", "meas": [],
              "pwl": pwl}
        points.append(pt)

        def add(mid, line, label, key, post=()):
            pt["meas"].append({"id": mid, "out": mid if not post else mid + "c",
                               "line": line, "post": list(post)})
            labels[mid] = f"cell {short}, {label}"
            if key is not None:
                meas[mid] = key

        for i, arc in enumerate(arcs):
            for j, c in enumerate(loads):
                n = copy_n(i, j)
                where = f"arc {arc.key}, point slew={s:g} load={c:g}"
                for in_edge in ("rise", "fall"):
                    oe = arc.out_edge(in_edge)
                    mid = f"d{si}c{n}{oe[0]}"
                    add(mid, delay_line(conv, mid, f"v(dut_in{n})", in_edge, f"v(out{n})", oe),
                        f"{where}, cell_{oe} (input {in_edge})", (i, "cell", oe, si, j))
                    mid = f"t{si}c{n}{oe[0]}"
                    add(mid, transition_line(conv, mid, f"v(out{n})", oe),
                        f"{where}, {oe}_transition (input {in_edge})",
                        (i, "transition", oe, si, j))
                    # the output must have settled before the next edge / the end
                    at = (t2 if in_edge == "rise" else float(pt["tstop"])) - 2 * tstep
                    mid = f"v{si}c{n}{oe[0]}"
                    add(mid, f"meas tran {mid} find v(out{n}) at={at:.9g}",
                        f"{where}, output settled after input {in_edge}", None)
                    settle[mid] = (labels[mid], vdd if oe == "rise" else 0.0)
            if capacitance and si == cin_si:
                n = cin_copy[i]
                for edge, lo_t, hi_t in (("rise", T1, t2), ("fall", t2, tstop)):
                    mid = f"q{i}{edge[0]}"
                    line, post, _ = charge_lines(conv, mid, f"vsense{n}", lo_t, hi_t, edge)
                    add(mid, line,
                        f"arc {arc.key}, pin {arc.pin} {edge}_capacitance at slew {s:g}",
                        (i, "capacitance", edge, si, None), post=post)
        if si == cin_si:
            for k, h in enumerate(holds):
                n = held_copy[k]
                state = ",".join(f"{a}={v}" for a, v in h.side)
                for edge, lo_t, hi_t in (("rise", T1, t2), ("fall", t2, tstop)):
                    mid = f"h{k}{edge[0]}"
                    line, post, _ = charge_lines(conv, mid, f"vsense{n}", lo_t, hi_t, edge)
                    add(mid, line, f"pin {h.pin} held by {state}, {edge}_capacitance at "
                        f"slew {s:g}", (k, "held_capacitance", edge, si, None), post=post)
    ramp0 = conv.ramp_time(slews[0] * tu)
    deck = render("cells_deck.sp.j2", title=f"{info.name} ({tag})",
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), temperature=conv.nom_temperature,
                  vdd=f"{vdd:.6g}", t1=f"{T1:.6g}", ramp0=f"{ramp0:.6g}",
                  window0=f"{ramp0 + settle_s:.6g}", copies=copies, dut_cell=info.name,
                  points=points, pwl0=points[0]["pwl"],
                  waveform=waveform.name if waveform is not None else "")
    name = f"{short}_{tag}" + (f"_{pin}" if pin else "")
    steps = sum(float(p["tstop"]) / float(p["tstep"]) for p in points)
    cost = len(copies) * kit.transistor_count(info.name) * steps
    return CellPlan(info.name, short, arcs, slews, loads,
                    Session(name, deck, labels, Path(workdir) / name, cost), meas, settle,
                    len(arcs) * len(slews) * len(loads), holds)
