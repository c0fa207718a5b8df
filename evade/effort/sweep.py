"""Effort sweeps: one ngspice session per cell, every arc x (h, slew) point inside it.

Load = h x the cell's own input capacitance on that pin and state, measured first in the
same session (charge through a 0 V sense source over each input edge, output unloaded).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from evade import EvadeError
from evade.kit.arcs import Arc, cell_arcs
from evade.spice import Session, render
from evade.spice.meas import charge_lines, delay_line, transition_line

# input slews in Liberty time units (ns): at least 4, from a fast edge to ~1 ns
SLEWS = (0.01, 0.05, 0.15, 0.4, 1.0)
EFFORTS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
# the paper's way (Sec. 5): gate size 3, FO3 input (target + 2 dummies), h = 1, 3, 6
PAPER_EFFORTS = (1.0, 3.0, 6.0)
PAPER_SIZE = 3
PAPER_DUMMIES = 2
PAPER_DRIVER = "inv_1"
CIN_SLEW = 0.05      # input slew (Liberty units) for the capacitance measurement
T1 = 0.2e-9          # first input edge (s)
SETTLE = 1.2e-9      # settle time after each full input ramp (s); slowest arc measured ~0.5 ns
# Maximum time step = fastest input slew in the session / 10. .meas interpolates linearly;
# measured on nand2_1 against a 0.33 ps step: 1 ps -> 0.045 ps worst delay change,
# 2 ps -> 0.16 ps, 5 ps -> 0.58 ps; 1 ps runs 3x faster than 0.33 ps.
STEPS_PER_SLEW = 10


@dataclass
class CellPlan:
    cell: str
    mode: str
    arcs: list[Arc]
    session: Session
    # measurement id -> (arc key, quantity, edge, h, slew in Liberty units)
    meas: dict[str, tuple] = field(default_factory=dict)
    derate: float = 1.0


def _supply(kit, port):
    return "vdd" if kit.power_pins[port] == "vdd" else "0"


def _ports(kit, info, arc: Arc, pin_node: str, out_node: str) -> str:
    side = dict(arc.side)
    nodes = []
    for port in info.subckt_ports:
        if port == arc.pin:
            nodes.append(pin_node)
        elif port in side:
            nodes.append("vdd" if side[port] else "0")
        elif port == info.output.name:
            nodes.append(out_node)
        elif port in kit.power_pins:
            nodes.append(_supply(kit, port))
        else:
            raise EvadeError(f"{info.name}: subckt port {port} is neither a Liberty pin "
                             f"nor a supply of the kit description")
    return " ".join(nodes)


def _driver(kit, index: int) -> dict:
    inv = kit.cell(PAPER_DRIVER)
    nodes = []
    for port in inv.subckt_ports:
        if port == inv.inputs[0]:
            nodes.append("src")
        elif port == inv.output.name:
            nodes.append(f"in{index}")
        else:
            nodes.append(_supply(kit, port))
    return {"cell": inv.name, "m": PAPER_SIZE, "ports": " ".join(nodes)}


def fit_arcs(arcs: list[Arc]) -> list[Arc]:
    """One sensitising state per pin and timing sense for the effort fits.

    Where several side states sensitise a pin with the same sense (a21oi/o21ai B1), keep the
    one whose side inputs are all equal (both parallel devices off/on), else the first; the
    per-state worst case is the cell library's job. xor/xnor keep both senses.
    """
    chosen: dict[tuple, Arc] = {}
    for a in arcs:
        k = (a.pin, a.positive)
        uniform = len({v for _, v in a.side}) <= 1
        if k not in chosen or (uniform and len({v for _, v in chosen[k].side}) > 1):
            chosen[k] = a
    return list(chosen.values())


def plan_cell(kit, cell: str, workdir: Path, mode: str = "sweep",
              efforts=None, slews=None, arc_keys=None, tmax=None) -> CellPlan:
    """The one-session deck for a cell. mode 'paper' adds the size-3 FO3 input driver."""
    if mode not in ("sweep", "paper"):
        raise EvadeError(f"unknown sweep mode '{mode}'")
    conv = kit.conventions
    info = kit.cell(cell)
    arcs = cell_arcs(info) if arc_keys else fit_arcs(cell_arcs(info))
    if arc_keys:
        arcs = [a for a in arcs if a.key in arc_keys or a.pin in arc_keys]
        if not arcs:
            raise EvadeError(f"no arc of {info.name} matches {', '.join(arc_keys)}")
    efforts = tuple(efforts or (PAPER_EFFORTS if mode == "paper" else EFFORTS))
    slews = tuple(slews or (SLEWS if mode == "sweep" else (CIN_SLEW,)))
    tu = conv.time_unit
    vdd = conv.nom_voltage * conv.voltage_unit
    short = info.name.removeprefix(kit.prefix)
    ramp_cin = conv.ramp_time(CIN_SLEW * tu)
    tmax = tmax or min(s * tu * conv.slew_derate for s in slews + (CIN_SLEW,)) / STEPS_PER_SLEW
    meas: dict[str, tuple] = {}
    labels: dict[str, str] = {}
    points = []

    def add_point(ramp, loads, comment):
        window = ramp + SETTLE
        t2 = T1 + ramp + window
        pt = {"ramp": f"{ramp:.6g}", "loads": loads, "meas": [], "window": f"{window:.6g}",
              "tstep": f"{tmax:.4g}", "tstop": f"{t2 + ramp + window:.6g}",
              "comment": comment, "_t2": t2}
        points.append(pt)
        return pt

    # one copy of the cell per (arc, h); copy n = i * len(efforts) + j
    copies = []
    for i, arc in enumerate(arcs):
        for j, h in enumerate(efforts):
            n = i * len(efforts) + j
            c = {"n": n, "comment": f"arc {arc.key}, h={h:g}", "driver": None, "dummies": [],
                 "ports": _ports(kit, info, arc, f"dut_in{n}", f"out{n}")}
            if mode == "paper":
                c["driver"] = _driver(kit, n)
                c["dummies"] = [_ports(kit, info, arc, f"in{n}", f"dum{n}_{d}")
                                for d in range(PAPER_DUMMIES)]
            copies.append(c)

    def copy_of(i, j):
        return i * len(efforts) + j

    # 1. input capacitance of every arc's pin in its state, both input edges, all unloaded
    pt = add_point(ramp_cin, [], "input capacitance, outputs unloaded")
    for i, arc in enumerate(arcs):
        qids = []
        n = copy_of(i, 0)
        for edge, lo, hi in (("rise", T1, pt["_t2"]), ("fall", pt["_t2"], float(pt["tstop"]))):
            mid = f"q{i}{edge[0]}"
            qids.append(mid)
            line, post, out = charge_lines(conv, mid, f"vsense{n}", lo, hi, edge)
            pt["meas"].append({"id": mid, "out": out, "line": line, "post": post})
            labels[mid] = f"cell {short}, arc {arc.key}, {edge}_capacitance"
            meas[mid] = (arc.key, "capacitance", edge, None, None)
        pt["meas"][-1]["post"] += [f"let cin{i} = ({qids[0]}c + {qids[1]}c)/2",
                                   f"set cin{i} = $&cin{i}"]
    # 2. one transient per input slew; every (arc, h) copy loaded with h x its own Cin
    loads = [{"n": copy_of(i, j), "expr": f"{h:g} * $cin{i}"}
             for i in range(len(arcs)) for j, h in enumerate(efforts)]
    for si, s in enumerate(slews):
        pt = add_point(conv.ramp_time(s * tu), loads if si == 0 else [], f"slew={s:g}")
        for i, arc in enumerate(arcs):
            for j, h in enumerate(efforts):
                n = copy_of(i, j)
                where = f"cell {short}, arc {arc.key}, point h={h:g} slew={s:g}"
                for in_edge in ("rise", "fall"):
                    oe = arc.out_edge(in_edge)
                    mid = f"d{si}c{n}{oe[0]}"
                    pt["meas"].append({"id": mid, "out": mid, "post": [], "line": delay_line(
                        conv, mid, f"v(dut_in{n})", in_edge, f"v(out{n})", oe)})
                    labels[mid] = f"{where}, cell_{oe} (input {in_edge})"
                    meas[mid] = (arc.key, "delay", oe, h, s)
                    mid = f"t{si}c{n}{oe[0]}"
                    pt["meas"].append({"id": mid, "out": mid, "post": [],
                                       "line": transition_line(conv, mid, f"v(out{n})", oe)})
                    labels[mid] = f"{where}, {oe}_transition (input {in_edge})"
                    meas[mid] = (arc.key, "transition", oe, h, s)
    # the paper's driver inverts: the source starts high so the cell input rises first
    deck = render("effort_cell.sp.j2", title=f"{info.name} ({mode})",
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), temperature=conv.nom_temperature,
                  vdd=f"{vdd:.6g}", ramp0=f"{ramp_cin:.6g}", t1=f"{T1:.6g}",
                  window=f"{ramp_cin + SETTLE:.6g}",
                  v_start=f"{vdd:.6g}" if mode == "paper" else "0",
                  v_end="0" if mode == "paper" else f"{vdd:.6g}",
                  copies=copies, dut_cell=info.name,
                  dut_m=PAPER_SIZE if mode == "paper" else 1,
                  points=points, tmax=f"{tmax:.4g}")
    name = f"{short}_{mode}"
    # cost ~ transistors x time points
    devices = len(copies) * (1 + (PAPER_DUMMIES if mode == "paper" else 0)) * \
        kit.transistor_count(info.name)
    steps = sum(float(p["tstop"]) for p in points) / tmax
    return CellPlan(info.name, mode, arcs, Session(name, deck, labels, Path(workdir) / name,
                                                   devices * steps), meas, conv.slew_derate)
