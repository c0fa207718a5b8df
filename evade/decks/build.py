"""Three-path and whole-carry-graph decks for one adder at its sizing points, in one session.

Set-up (stated once, used by both decks and by the OpenSTA cross-check):
- every primary input is driven from an ideal ramp (Liberty slew INPUT_SLEW of the sizing model)
  through the kit chain inv_1 -> inv_4, one chain per input per copy; delays are measured
  from the adder's input net (after the chain) to the carry-graph output;
- every primary output (s[i], cout) carries the paper's load, 1.5 x C_in of the AOI/OAI
  (a21oi A1 input capacitance from our effort fits);
- the path end is the node (log2 n, n): the net driving cout (cout itself when the top row
  has true polarity, else the input of the cout inverter). Edges are named by that net;
- three-path deck: the cells at the path's (row, col) nodes (G and K) plus every gate that
  loads one of their outputs or the launch input, with their real drives; inputs not driven
  inside the copy are tied to the DC values the sensitising vector gives them (derived by
  evaluating the cell functions); the route is the effort model's worst route per edge
  (SizedAdder.path_delay), a copy per distinct route;
- whole-graph deck: the emitted SPICE subcircuit (Adder.spice()), one per distinct size
  vector, with the vector family of evade.decks.vectors applied slot by slot.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from evade import EvadeError
from evade.decks.vectors import Vector, family, net_values, sensitise, verify
from evade.knowles import build_adder
from evade.knowles.netlist import spice_pin_order
from evade.sizing.model import INPUT_SLEW, OUT_LOAD_AOAI, SIZE_IN, SizedAdder
from evade.spice import Session, render

CHAIN = ("inv_1", "inv_4")
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def snet(net: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", net)


def end_net(adder) -> str:
    g = adder.graph
    if "COUT_INV" in g.nodes:
        return g.nodes["COUT_INV"]["pins"]["A"]
    return "cout"


@dataclass
class Meas:
    id: str
    label: str
    trig: str
    targ: str
    vtrig: float
    vtarg: float
    etrig: str
    etarg: str
    td: float
    kind: str                  # 'path', 'whole', 'cout', 'slew'
    key: tuple                 # (group index, path/vector index, ...) for assembly
    edge: str                  # edge of the measured output net (or of the input for 'slew')


@dataclass
class Plan:
    adder: str
    fo: tuple
    groups: list               # [(s, [point names])]
    session: Session
    meas: list
    window: float              # s
    vectors: list              # whole-graph vectors
    path_routes: dict = field(default_factory=dict)   # (gi, w) -> [(route, vector)]
    load_ff: float = 0.0
    model_paths: dict = field(default_factory=dict)   # (gi, w) -> effort-model delays


def _edge(v0: bool, v1: bool) -> str:
    return "rise" if (not v0 and v1) else "fall"


def _chain_lines(kit, tag, src, dst):
    """Two inverters src -> mid -> dst (non-inverting overall)."""
    order = spice_pin_order()
    lines, a = [], src
    for k, c in enumerate(CHAIN):
        full = kit.full_name(c)
        y = dst if k == len(CHAIN) - 1 else f"{tag}_m{k}"
        nets = {"A": a, "Y": y}
        lines.append(f"XD{tag}_{k} " + " ".join(POWER.get(p, nets.get(p)) for p in order[full])
                     + f" {full}")
        a = y
    return lines


def _flat_cell(name, d, netmap):
    order = spice_pin_order()
    if d["cell"] not in order:
        raise EvadeError(f"cell {d['cell']} not found in the kit SPICE library")
    return f"X{name} " + " ".join(POWER[p] if p in POWER else netmap[d["pins"][p]]
                                  for p in order[d["cell"]]) + f" {d['cell']}"


def plan_adder(kit, models, fo, points, *, paths=(1, 2, 3), whole=True, tmax=None,
               window=None, size_in=SIZE_IN, options="", options_reason="", pins=("a", "b")) -> Plan:
    """points: [(name, s)]. Returns the session and its measurement plan."""
    cv = kit.conventions
    vdd = cv.nom_voltage
    tu = cv.time_unit
    sa = SizedAdder(fo, models, size_in=size_in)
    name = sa.adder.name
    load_ff = OUT_LOAD_AOAI * sa.aoai_cin
    cload = f"{load_ff * 1e-15:.6g}"
    groups = []
    for pname, s in points:
        s = tuple(int(v) for v in s)
        for g in groups:
            if g[0] == s:
                g[1].append(pname)
                break
        else:
            groups.append((s, [pname]))
    ramp = {e: cv.ramp_time(INPUT_SLEW, e) * tu for e in ("rise", "fall")}
    model_paths = {}
    worst = 0.0
    for gi, (s, _) in enumerate(groups):
        for w in (1, 2, 3):
            r = sa.path_delay(w, s, include_last=True)
            model_paths[(gi, w)] = r
            worst = max(worst, r["rise"]["delay_ps"], r["fall"]["delay_ps"])
    if window is None:   # 2.5x the slowest model path delay, 0.1 ns steps; every measured
        # delay is checked to be shorter than the window (evade.decks.run.assemble)
        window = 0.1e-9 * -(-2.5 * worst * 1e-12 // 0.1e-9)
    T = 3 * window
    meas: list[Meas] = []
    lines_src, copies, subckts, saves = [], [], [], set()
    vin = {e: cv.delay_threshold(e, "input") * vdd for e in ("rise", "fall")}
    vout = {e: cv.delay_threshold(e, "output") * vdd for e in ("rise", "fall")}
    E = {"rise": "RISE", "fall": "FALL"}

    def add_meas(kind, key, label, trig, targ, e_in, e_out, td):
        mid = f"m{len(meas)}"
        meas.append(Meas(mid, label, trig, targ, vin[e_in], vout[e_out], E[e_in], E[e_out],
                         td, kind, key, e_out))
        saves.update((trig, targ))

    def pname_of(gi):
        s, names = groups[gi]
        return f"{name} point {'/'.join(names)} s=({','.join(map(str, s))})"

    # ---------------- whole-graph vectors (verified before use) ----------------
    vectors: list[Vector] = []
    path_routes = {}
    ads = [build_adder(fo, s, size_in=size_in) for s, _ in groups]
    en = end_net(ads[0])
    for gi, ad in enumerate(ads):
        for w in (paths or ()):
            routes = []
            for e in ("rise", "fall"):
                route = model_paths[(gi, w)][e]["cells"]
                last = ad.graph.nodes[route[-1]]["out_net"]
                if last != en:
                    raise EvadeError(f"{pname_of(gi)} path {w} edge {e}: route ends at {last}, "
                                     f"not at the carry-graph output {en}")
                if route not in [r for r, _ in routes]:
                    vec, _, _ = sensitise(ad, route, f"{pname_of(gi)} path {w} edge {e}")
                    routes.append((route, vec))
            path_routes[(gi, w)] = routes
    if whole:
        vectors = family(ads[0].width, full=False, pins=pins)
        for routes in path_routes.values():
            for _, vec in routes:
                if vec not in vectors:
                    vectors.append(vec)
        for ad in ads:
            verify(ad, vectors, en)
    # ---------------- sources ----------------
    t_rise, t_fall = window, 2 * window          # launch edges within a slot
    if whole:
        inputs = [f"a[{x}]" for x in range(ads[0].width)] + \
                 [f"b[{x}]" for x in range(ads[0].width)] + ["cin"]
        for p in inputs:
            pts, cur = [], vectors[0].values[p]
            pts.append((0.0, cur))
            for v, vec in enumerate(vectors):
                t0 = v * T
                new = vec.values[p]
                if v > 0 and new != cur:
                    pts += [(t0, cur), (t0 + ramp["rise" if new else "fall"], new)]
                    cur = new
                if p == vec.launch:
                    pts += [(t0 + t_rise, 0), (t0 + t_rise + ramp["rise"], 1),
                            (t0 + t_fall, 1), (t0 + t_fall + ramp["fall"], 0)]
            pwl = " ".join(f"{t:.6g} {val * vdd:.6g}" for t, val in pts)
            lines_src.append(dict(name=f"S_{snet(p)}", node=f"src_{snet(p)}", pwl=pwl))
        tstop = len(vectors) * T
    else:
        tstop = T
    if paths:
        lines_src.append(dict(name="LAUNCH", node="src_launch", pwl=" ".join(
            f"{t:.6g} {val * vdd:.6g}" for t, val in
            [(0.0, 0), (t_rise, 0), (t_rise + ramp["rise"], 1), (t_fall, 1),
             (t_fall + ramp["fall"], 0)])))

    # ---------------- whole-graph copies ----------------
    if whole:
        for gi, ad in enumerate(ads):
            sub = ad.spice()
            sname = f"{name}_g{gi}"
            sub = re.sub(rf"\b{re.escape(name)}\b", sname, sub)
            subckts.append(sub)
            n = ad.width
            ports = ([f"a_{x}" for x in range(n)] + [f"b_{x}" for x in range(n)] + ["cin"]
                     + [f"s_{x}" for x in range(n)] + ["cout"])
            lines = []
            for p in ports[:2 * n + 1]:
                lines += _chain_lines(kit, f"w{gi}_{p}", f"src_{p}", f"w{gi}_{p}")
            lines.append(f"Xw{gi} " + " ".join(f"w{gi}_{p}" for p in ports) + f" vdd 0 {sname}")
            for p in ports[2 * n + 1:]:
                lines.append(f"CL_w{gi}_{p} w{gi}_{p} 0 {cload}")
            copies.append(dict(comment=f"whole carry graph, {pname_of(gi)}", lines=lines))
            targ = f"w{gi}_cout" if en == "cout" else f"xw{gi}.{snet(en).lower()}"
            v0, v1 = net_values(ad, vectors, 0), net_values(ad, vectors, 1)
            for v, vec in enumerate(vectors):
                t0 = v * T
                trig = f"w{gi}_{snet(vec.launch)}"
                for e_in, td in (("rise", t0 + t_rise), ("fall", t0 + t_fall)):
                    a, b = (v0, v1) if e_in == "rise" else (v1, v0)
                    e_out = _edge(a[en][v], b[en][v])
                    add_meas("whole", (gi, v), f"{pname_of(gi)} whole graph vector {v} "
                             f"{vec.describe()} edge {e_out} at {en}", trig, targ, e_in, e_out, td)
                    if en != "cout":
                        e_c = _edge(a["cout"][v], b["cout"][v])
                        add_meas("cout", (gi, v), f"{pname_of(gi)} whole graph vector {v} "
                                 f"{vec.describe()} edge {e_c} at cout", trig, f"w{gi}_cout",
                                 e_in, e_c, td)
                    if gi == 0:   # input slew at the adder pin (level 0 is the same at all points)
                        lo, hi = cv.slew_thresholds(e_in)
                        mid = f"m{len(meas)}"
                        vl, vh = (lo * vdd, hi * vdd) if e_in == "rise" else (hi * vdd, lo * vdd)
                        meas.append(Meas(mid, f"{pname_of(gi)} input slew of {vec.launch} "
                                         f"vector {v} edge {e_in}", trig, trig, vl, vh,
                                         E[e_in], E[e_in], td, "slew", (gi, v), e_in))

    # ---------------- three-path copies ----------------
    for (gi, w), routes in path_routes.items():
        ad = ads[gi]
        g = ad.graph
        allowed = set(sa.path_nodes(w))
        members = [c for c, d in ad.cells() if (d["row"], d["col"]) in allowed
                   and d.get("sig") in ("g", "k")]
        for ri, (route, vec) in enumerate(routes):
            tag = f"p{gi}_{w}_{ri}"
            launch = route[0]
            loads = set(members)
            for net_src in members + [launch]:
                for _, dst in g.out_edges(net_src):
                    if g.nodes[dst]["kind"] == "cell":
                        loads.add(dst)
            _, v0, v1 = sensitise(ad, route, f"{pname_of(gi)} path {w}")
            netmap, lines, ties = {launch: f"{tag}_in"}, [], 0
            for c in loads:
                netmap[g.nodes[c]["out_net"]] = f"{tag}_{snet(g.nodes[c]['out_net'])}"
            for c in sorted(loads):
                for net in g.nodes[c]["pins"].values():
                    if net not in netmap:
                        netmap[net] = "vdd" if v0[net] else "0"
                        ties += 1
            lines += _chain_lines(kit, tag, "src_launch", f"{tag}_in")
            for c in sorted(loads):
                lines.append(_flat_cell(f"{tag}_{c}", g.nodes[c], netmap))
            for c in members:
                for _, dst in g.out_edges(c):
                    if g.nodes[dst]["kind"] == "out":
                        lines.append(f"CL_{tag}_{dst} {netmap[g.nodes[c]['out_net']]} 0 {cload}")
            copies.append(dict(comment=f"path {w} route {' > '.join(route)}, {vec.describe()}, "
                               f"{len(loads)} cells ({len(loads) - len(members)} side loads), "
                               f"{ties} DC ties, {pname_of(gi)}", lines=lines))
            targ = netmap[en]
            for e_in, td in (("rise", t_rise), ("fall", t_fall)):
                a, b = (v0, v1) if e_in == "rise" else (v1, v0)
                e_out = _edge(a[en], b[en])
                add_meas("path", (gi, w, ri), f"{pname_of(gi)} path {w} route "
                         f"{' > '.join(route)} edge {e_out}", f"{tag}_in", targ, e_in, e_out, td)

    tmax = tmax if tmax is not None else min(ramp.values()) / 10
    deck = render("decks_adder.sp.j2", title=f"{name}, {len(groups)} size vectors",
                  chain=[kit.full_name(c) for c in CHAIN],
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), temperature=cv.nom_temperature, vdd=vdd,
                  sources=lines_src, options=options, options_reason=options_reason, subckts=subckts, copies=copies, saves=sorted(saves),
                  tstep=f"{tmax:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}",
                  meas=[dict(id=m.id, trig=m.trig, targ=m.targ, vtrig=f"{m.vtrig:.6g}",
                             vtarg=f"{m.vtarg:.6g}", etrig=m.etrig, etarg=m.etarg,
                             td=f"{m.td:.6g}") for m in meas])
    labels = {m.id: m.label for m in meas}
    cost = tstop / tmax * (len(ads) * len(ads[0].cells()) if whole else 1)
    sess = Session(name, deck, labels, Path("."), cost)
    return Plan(name, tuple(fo), groups, sess, meas, window, vectors, path_routes, load_ff,
                model_paths)
