"""One ngspice session per adder-point: the deck, its measurement labels, and the parse of
its RES values into per-arc NLDM tables and pin capacitances."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.spice import Session, render
from evade.spice.meas import charge_lines, delay_line, transition_line
from evade.views.arcs import Vector, vectors

# Grid (Liberty units: ns, pF). index_1 = input slew, index_2 = output load.
# 3 x 3 by cost (measured per adder copy and load, 8-bit, one core: slew 0.01 ns 6.3 s,
# 0.05 ns 1.6 s, 0.15 ns 1.0 s, 0.5 ns 0.5 s; 34 copies per adder-point); `--grid full`
# runs 5 x 5.
GRIDS = {
    # 4x4: on 3x3 (0.02, 0.1, 0.5) x (0.002, 0.01, 0.05) `evade prove` measured cin->s[0]
    # cell_fall -14.2 % at (0.224 ns, 0.0045 pF) and a dense probe of one adder -14.8 % at
    # (0.332, 0.002); with 0.22 ns and 0.0224 pF added the same probe's worst is -9.5 %
    "default": ((0.02, 0.1, 0.22, 0.5), (0.002, 0.01, 0.0224, 0.05)),
    "full": ((0.01, 0.04, 0.1, 0.4, 1.2), (0.001, 0.004, 0.01, 0.03, 0.08)),
    "ci": ((0.1, 0.5), (0.01, 0.05)),
    # the geometric midpoint of the ci grid: a point its tables never saw (evade prove)
    "ci-unseen": ((0.2236, ), (0.02236, )),
}
SLEWS, LOADS = GRIDS["default"]
NOMINAL_SLEW = 0.1       # ns: the Verilog specify / SDF values and pin capacitances
NOMINAL_LOAD = 0.01      # pF
# One copy (sensitising vector) per ngspice session. Copies in one session share its time
# steps, so every copy takes every other copy's small steps: measured on the 8-bit (1,2,4) p1
# macro, default grid, cone copies, one pool on 8 cores: 2, 4, 7, 13, 24 and 34 sessions for
# the 34 copies took 1890, 1689, 1416, 1056, 948 and 920 core-s (transients 1615 -> 737 s;
# model loads, ~4 s a session, 9 -> 138 s). Memory is then one copy (~0.65 MB a transistor).
COPIES_PER_SESSION = 1
T1 = 0.1e-9              # first input edge (s)
# Window after each input edge: ramp + SETTLE + SETTLE_PER_F x load; a measurement that falls
# outside it fails (and raises), it is not extended silently.
SETTLE = 1.0e-9
SETTLE_PER_F = 25e3      # s/F = 25 ns/pF, > 2.5 x the slowest sum cell's output resistance
# tran tmax = this transient's input ramp / 10, at most TMAX_CAP: a slow input edge still
# gives a fast output at small loads. Measured on the 16-bit (1,2,4,8) p5 deck of a[2] (one
# copy, 16 grid points) against a 3.33 ps cap: ramp/10 alone (83 ps at 0.5 ns) was off by up
# to 11.8 % in delay and 232 % in transition (0.5 ns, 0.002 pF); a 8.3 ps cap 0.16 % / 4.2 %;
# 5 ps 0.04 % / 1.4 % at 1.9x the transient time. At that deck's worst point (0.5 ns,
# 0.002 pF) 3.33 ps was within 0.03 % / 0.6 % of 0.33 ps.
STEPS_PER_RAMP = 10
TMAX_CAP = 5e-12
# gminsteps=0: straight to source stepping when the first Newton solve of the operating
# point fails. Measured on the 16-bit (1,2,4,8) p5 deck of a[2] (2 copies): gmin stepping
# failed twice per grid point (~70 s each, 16 points) before source stepping converged;
# with gminsteps=0 the operating point took 2.9 s. The point it reaches moved first-edge
# delays by up to 1.2 % (2.7 ps) at the 3.33 ps step: stack-node voltages set by leakage.
OPTIONS = "klu gminsteps=0"


def port_name(pin: str) -> str:
    """a[3] -> a_3 (the adder subckt's port names)."""
    return re.sub(r"\[(\d+)\]", r"_\1", pin)


@dataclass
class Plan:
    key: str                 # cell name of the characterised macro
    adder_name: str
    point: str
    sizes: tuple
    slews: tuple
    loads: tuple
    vectors: list[Vector]
    session: Session
    meas: dict = field(default_factory=dict)   # id -> (pin, variant, out, qty, in_edge, i, j)
    nominal: tuple = (0, 0)


def _grid_index(grid, value, what):
    for k, v in enumerate(grid):
        if abs(v - value) < 1e-12:
            return k
    raise EvadeError(f"nominal {what} {value} is not a grid point of {grid}")


def levels(adder, v, launch: int) -> dict[str, bool]:
    """Every net's DC value under vector v with its input at `launch` (0 or 1)."""
    from evade.knowles.graph import evaluate
    a, b, cin = v.a, v.b, v.cin
    if v.pin == "cin":
        cin = launch
    else:
        bit = 1 << int(v.pin[2:-1])
        if v.pin[0] == "a":
            a = (a & ~bit) | (bit if launch else 0)
        else:
            b = (b & ~bit) | (bit if launch else 0)
    return {n: bool(x[0]) for n, x in evaluate(adder.graph, adder.width, a, b, cin).items()}


def copy_cone(adder, v, cone: bool = True):
    """The circuit one sensitising vector's copy holds: its launch's cone, or the whole
    adder (cone=False)."""
    from evade.knowles.cone import CONE_DEPTH, check_static, fanout_cone, whole_adder
    v0, v1 = levels(adder, v, 0), levels(adder, v, 1)
    c = fanout_cone(adder, v.pin, v0, CONE_DEPTH) if cone else whole_adder(adder, v.pin)
    check_static(adder, c, v0, v1)
    return c


def copy_transistors(kit, adder, v, cone: bool = True) -> int:
    g = adder.graph
    return sum(kit.transistor_count(g.nodes[x]["cell"]) for x in copy_cone(adder, v, cone).kept)


def build_plan(kit, adder, cell: str, point: str, workdir: Path, slews=SLEWS,
               loads=LOADS, select=None, name=None, capacitance: bool = True,
               cone: bool = True, vecs=None, only=None, dut=None,
               settle: float = SETTLE, settled: bool = False) -> Plan:
    """vecs: the sensitising vectors, one copy each (default: the classic two per input,
    evade.views.arcs.vectors), select filters them. only: the (slew, load) index pairs to
    run (default the whole grid). capacitance=False: no pin-charge measurement (grids off the
    nominal point, e.g. the unseen points of `evade prove`). cone=False: every copy is the
    whole adder. dut=(subckt name, text): every copy is that subcircuit instead (ports a, b,
    cin, s, cout in bit order, then supply and ground), e.g. a layout-extracted adder.
    settled: each input edge in a transient of its own that starts from the DC operating
    point of the vector with the input at its start level (the condition a table promises),
    not the falling edge after a rising one and a hold (no pin charge then)."""
    conv = kit.conventions
    tu, cu, vdd = conv.time_unit, conv.cap_unit, conv.nom_voltage
    nom = ((_grid_index(slews, NOMINAL_SLEW, "slew"), _grid_index(loads, NOMINAL_LOAD, "load"))
           if capacitance else None)
    vecs = [v for v in (vectors(adder) if vecs is None else vecs)
            if select is None or select(v)]
    only = None if only is None else {(i % len(slews), j % len(loads)) for i, j in only}
    from evade.knowles.cone import Subckts
    subs = Subckts(adder, f"{cell}_c")
    if dut is not None:
        if cone:
            raise EvadeError("a given DUT subcircuit is the whole adder: use cone=False")
        sub_of, sub_texts = [dut[0]] * len(vecs), [dut[1]]
    else:
        sub_of = [subs.name(copy_cone(adder, v, cone)) for v in vecs]
        sub_texts = subs.texts
    ports = ([f"a[{x}]" for x in range(adder.width)] + [f"b[{x}]" for x in range(adder.width)]
             + ["cin"] + [f"s[{x}]" for x in range(adder.width)] + ["cout"])
    copies, caps = [], []
    for n, v in enumerate(vecs):
        nodes = []
        for p in ports:
            if p == v.pin:
                nodes.append(f"in{n}")
            elif p[0] in "ab" and p != "cin":
                bit = int(p[2:-1])
                val = ((v.a if p[0] == "a" else v.b) >> bit) & 1
                nodes.append("vdd" if val else "0")
            elif p == "cin":
                nodes.append("vdd" if v.cin else "0")
            else:
                nodes.append(f"c{n}_{port_name(p)}")
        lds = [port_name(o) for o in v.outputs]
        caps += [f"cl{n}_{o}" for o in lds]
        copies.append(dict(n=n, pin=v.pin, variant=v.variant, a=v.a, b=v.b, cin=v.cin,
                           nodes=nodes, loads=lds, subckt=sub_of[n]))
    labels, meas, points = {}, {}, []
    mid = 0
    where = f"adder {adder.name} point '{point}' (cell {cell})"
    for i, slew in enumerate(slews):
        ramp_r = conv.ramp_time(slew * tu, "rise")
        ramp_f = conv.ramp_time(slew * tu, "fall")
        for j, load in enumerate(loads):
            if only is not None and (i, j) not in only:
                continue
            win = max(ramp_r, ramp_f) + settle + SETTLE_PER_F * load * cu
            t2 = T1 + win
            tstop = t2 + win
            pwl = f"0 0 {T1:.6g} 0 {T1 + ramp_r:.6g} {vdd} {t2:.6g} {vdd} {t2 + ramp_f:.6g} 0"
            grid = f"grid point ({i},{j}) slew {slew} ns load {load} pF"
            # (pwl, tstop, input edges measured with their start time) per transient
            trans = ([(f"0 0 {T1:.6g} 0 {T1 + ramp_r:.6g} {vdd}", t2, (("rise", 0.0),)),
                      (f"0 {vdd} {T1:.6g} {vdd} {T1 + ramp_f:.6g} 0", t2, (("fall", 0.0),))]
                     if settled else [(pwl, tstop, (("rise", 0.0), ("fall", t2)))])
            for pwl, tstop, edges in trans:
              ml = []
              for c, v in zip(copies, vecs):
                for o in v.outputs:
                    node = f"v(c{c['n']}_{port_name(o)})"
                    for in_edge, td in edges:
                        out_edge = ("fall" if in_edge == "rise" else "rise") if v.inverting[o] \
                            else in_edge
                        d_id, t_id = f"m{mid}", f"m{mid + 1}"
                        mid += 2
                        ml.append(dict(id=d_id, line=delay_line(conv, d_id, "v(src)", in_edge,
                                                                node, out_edge, td)))
                        ml.append(dict(id=t_id, line=transition_line(conv, t_id, node, out_edge,
                                                                     td)))
                        arc = f"arc {v.pin}->{o} vector {v.variant} input {in_edge}"
                        labels[d_id] = f"deck {cell}, {where}, {arc}, delay, {grid}"
                        labels[t_id] = f"deck {cell}, {where}, {arc}, transition, {grid}"
                        meas[d_id] = (v.pin, v.variant, o, "delay", out_edge, i, j)
                        meas[t_id] = (v.pin, v.variant, o, "trans", out_edge, i, j)
                if (i, j) == nom and not settled:
                    for in_edge, lo_t, hi_t in (("rise", T1, t2), ("fall", t2, tstop)):
                        q_id = f"m{mid}"
                        mid += 1
                        ml.append(dict(id=q_id, line=charge_lines(
                            conv, q_id, f"vsense{c['n']}", lo_t, hi_t, in_edge)[0]))
                        labels[q_id] = (f"deck {cell}, {where}, pin {v.pin} vector {v.variant} "
                                        f"input {in_edge}, charge, {grid}")
                        meas[q_id] = (v.pin, v.variant, None, "charge", in_edge, i, j)
              tmax = min(min(ramp_r, ramp_f) / STEPS_PER_RAMP, TMAX_CAP)
              points.append(dict(comment=grid + (f", input {edges[0][0]} from its DC operating "
                                                 "point" if settled else ""),
                                 pwl=pwl, load=f"{load * cu:.6g}",
                                 tmax=f"{tmax:.6g}", tstop=f"{tstop:.6g}", meas=ml))
    deck = render("views_deck.sp.j2", title=f"{cell}: {where}",
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), subckts=sub_texts,
                  temperature=conv.nom_temperature, vdd=vdd, options=OPTIONS,
                  pwl0=points[0]["pwl"], copies=copies, caps=caps, cell=cell, points=points,
                  saves=["v(src)"] + [f"v(c{c['n']}_{o})" for c in copies for o in c["loads"]]
                  + [f"i(vsense{c['n']})" for c in copies])
    ntr = sum(copy_transistors(kit, adder, v, cone) for v in vecs)
    cost = ntr * sum(float(p["tstop"]) / float(p["tmax"]) for p in points)
    sess = Session(name or cell, deck, labels, Path(workdir) / (name or cell), cost)
    return Plan(cell, adder.name, point, adder.sizes, tuple(slews), tuple(loads), vecs, sess,
                meas, nom)


def transistors(kit, adder) -> int:
    return sum(kit.transistor_count(d["cell"]) for _, d in adder.cells())


def measured(runs, kit) -> tuple[dict, dict]:
    """RES values in Liberty units: ({(pin, out): {table: {variant: array [slew, load]}}}
    with NaN where a vector was not run, {(pin, input edge): {variant: capacitance}})."""
    conv = kit.conventions
    tu, cu, vdd = conv.time_unit, conv.cap_unit, conv.nom_voltage
    plan = runs[0][0]
    ns, nl = len(plan.slews), len(plan.loads)
    raw: dict = {}
    charge: dict = {}
    items = [(p, values, mid, m) for p, values in runs for mid, m in p.meas.items()]
    for plan, values, mid, (pin, var, out, qty, edge, i, j) in items:
        val = values[mid]
        if qty == "charge":
            cap = abs(val) / vdd / cu
            if not (np.isfinite(cap) and cap > 0):   # no charge is no pin, not a 0 pF pin
                raise EvadeError(f"pin capacitance {cap} in deck {plan.key}: "
                                 f"{plan.session.labels[mid]}")
            charge.setdefault((pin, edge), {})[var] = cap
            continue
        if qty == "delay":
            name = f"cell_{edge}"
            v = val / tu
        else:
            name = f"{edge}_transition"
            v = val / conv.slew_derate / tu
        if not np.isfinite(v) or v <= 0:
            raise EvadeError(f"non-positive {qty} {v} in deck {plan.key}: "
                             f"{plan.session.labels[mid]}")
        t = raw.setdefault((pin, out), {}).setdefault(name, {}).setdefault(
            var, np.full((ns, nl), np.nan))
        t[i, j] = v
    return raw, charge


def collect(runs, kit) -> dict:
    """RES values -> {'arcs': {(pin, out): {cell_rise, cell_fall, rise_transition,
    fall_transition: 2-D lists in Liberty units, 'worst_vector': {table: [variant at each
    point]}}}, 'caps': ...}. Each table point holds the largest value over every vector that
    makes that output edge (either input edge)."""
    raw, charge = measured(runs, kit)
    plan = runs[0][0]
    arcs = {}
    for key, tabs in raw.items():
        arcs[key] = {}
        for name, per in tabs.items():
            var = sorted(per)
            t = np.stack([per[v] for v in var])
            if np.isnan(t).any():
                raise EvadeError(f"deck {plan.key}: table {name} of arc {key[0]}->{key[1]} "
                                 f"incomplete")
            arcs[key][name] = t.max(axis=0).tolist()
            arcs[key].setdefault("worst_vector", {})[name] = np.array(var)[
                t.argmax(axis=0)].tolist()
    caps = {}
    for (pin, edge), d in charge.items():
        caps.setdefault(pin, {})[edge] = max(d.values())
    return {"arcs": arcs, "caps": caps}
