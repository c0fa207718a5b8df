"""Three-path and whole-carry-graph decks for one adder at its sizing points, in one session.

Set-up (stated once, used by both decks and by the OpenSTA cross-check):
- every primary input is driven from an ideal ramp (Liberty slew INPUT_SLEW of the sizing model)
  through the kit chain inv_1 -> inv_4, one chain per input per copy; delays are measured
  from the adder's input net (after the chain) to the carry-graph output;
- every primary output (s[i], cout) carries the paper's load, 1.5 x C_in of the AOI/OAI
  (a21oi A1 input capacitance from our effort fits);
- the path end is the cout cell after the node (log2 n, n) (evade/knowles/graph.py: cin is
  prefix position 0, cout = g_{n-1} + kbar_{n-1} c_{n-1}): cout itself when that cell's row
  has true polarity, else the input of the cout inverter. Edges are named by that net;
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
# Whole-graph copies per session. A copy's transient here is one launch (~3 s at 16 bits)
# against ~4 s of model load per session, so the load counts: measured on the 16-bit
# (1,2,4,8) adder at its five size vectors, 8 jobs: 1 copy a session 181 sessions, 1550
# core-s, 222 s wall; 2 copies 91 sessions, 1440 core-s, 206 s; 3.5 copies on average (a
# 3500-transistor budget) 52 sessions, 1870 core-s, 291 s; 4 copies held 3.2 GB a session
# and 8 of them were killed for memory (24 GB).
COPIES_PER_SESSION = 2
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
    sessions: list             # [Session]: the copies split by the session budget
    meas: list
    window: float              # s
    vectors: list              # whole-graph vectors
    path_routes: dict = field(default_factory=dict)   # (gi, w) -> [(route, vector)]
    load_ff: float = 0.0
    model_paths: dict = field(default_factory=dict)   # (gi, w) -> effort-model delays

    @property
    def session(self) -> Session:
        """The one session of a plan that fits in one (three-path decks, small adders)."""
        if len(self.sessions) != 1:
            raise EvadeError(f"{self.adder}: {len(self.sessions)} sessions, not one")
        return self.sessions[0]

    def set_workdir(self, workdir: Path) -> None:
        for s in self.sessions:
            s.workdir = Path(workdir) / s.name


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
               window=None, size_in=SIZE_IN, options="", options_reason="", pins=("a", "b"),
               cone: bool = True) -> Plan:
    """points: [(name, s)]. Returns the sessions and their measurement plan.

    Whole graph: each vector is its own copy, every copy toggled at once by one source from
    its DC operating point; cone=True (default) keeps the cone of the launch with the side
    drivers (evade.knowles.cone), cone=False the whole adder (the reference of the cone's
    independent check). Whole-graph copies go COPIES_PER_SESSION to a session; the
    three-path copies, small, share one."""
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
    tstop = T
    if paths or whole:
        lines_src.append(dict(name="LAUNCH", node="src_launch", pwl=" ".join(
            f"{t:.6g} {val * vdd:.6g}" for t, val in
            [(0.0, 0), (t_rise, 0), (t_rise + ramp["rise"], 1), (t_fall, 1),
             (t_fall + ramp["fall"], 0)])))

    # ---------------- whole-graph copies ----------------
    if whole:
        copies_whole = _vector_copies(kit, ads, name, vectors, en, cload, pname_of, cone)
        for c in copies_whole:
            subckts.extend(c.pop("subckt_texts"))
            for args in c.pop("meas"):
                if args[0] == "slew":
                    _, key, label, trig, e_in, _ = args
                    td = t_rise if e_in == "rise" else t_fall
                    lo, hi = cv.slew_thresholds(e_in)
                    vl, vh = (lo * vdd, hi * vdd) if e_in == "rise" else (hi * vdd, lo * vdd)
                    meas.append(Meas(f"m{len(meas)}", label, trig, trig, vl, vh, E[e_in],
                                     E[e_in], td, "slew", key, e_in))
                    saves.add(trig)
                else:
                    kind, key, label, trig, targ, e_in, e_out = args
                    add_meas(kind, key, label, trig, targ, e_in, e_out,
                             t_rise if e_in == "rise" else t_fall)
            copies.append(c)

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
            # every primary output a copy's cell drives carries the load, as in the whole
            # adder (the cout inverter after the path's cout cell, the sum gates)
            for c in sorted(loads):
                for _, dst in g.out_edges(c):
                    if g.nodes[dst]["kind"] == "out":
                        lines.append(f"CL_{tag}_{snet(dst)} {netmap[g.nodes[c]['out_net']]} 0 "
                                     f"{cload}")
            copies.append(dict(nodes={f"{tag}_in"},
                               comment=f"path {w} route {' > '.join(route)}, {vec.describe()}, "
                               f"{len(loads)} cells ({len(loads) - len(members)} side loads), "
                               f"{ties} DC ties, {pname_of(gi)}", lines=lines))
            targ = netmap[en]
            for e_in, td in (("rise", t_rise), ("fall", t_fall)):
                a, b = (v0, v1) if e_in == "rise" else (v1, v0)
                e_out = _edge(a[en], b[en])
                add_meas("path", (gi, w, ri), f"{pname_of(gi)} path {w} route "
                         f"{' > '.join(route)} edge {e_out}", f"{tag}_in", targ, e_in, e_out, td)

    tmax = tmax if tmax is not None else min(ramp.values()) / 10
    parts = _split(copies) if whole else [copies]
    sessions = []
    for k, part in enumerate(parts):
        nodes = {x for c in part for x in c.get("nodes", ())}
        mine = meas if len(parts) == 1 else [m for m in meas if m.trig in nodes]
        sname = name if len(parts) == 1 else f"{name}_s{k}"
        used = {x for c in part for x in c.get("uses", ())}
        deck = render("decks_adder.sp.j2", title=f"{name}, {len(groups)} size vectors" + (
                          f", part {k + 1} of {len(parts)}" if len(parts) > 1 else ""),
                      chain=[kit.full_name(c) for c in CHAIN],
                      model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                      cell_spice=kit.path("cell_spice"), temperature=cv.nom_temperature,
                      vdd=vdd, sources=lines_src, options=options,
                      options_reason=options_reason,
                      subckts=[t for t in subckts if not whole or _subckt_name(t) in used],
                      copies=part, saves=sorted({x for m in mine for x in (m.trig, m.targ)}),
                      tstep=f"{tmax:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}",
                      meas=[dict(id=m.id, trig=m.trig, targ=m.targ, vtrig=f"{m.vtrig:.6g}",
                                 vtarg=f"{m.vtarg:.6g}", etrig=m.etrig, etarg=m.etarg,
                                 td=f"{m.td:.6g}") for m in mine])
        labels = {m.id: m.label for m in mine}
        ntr = sum(c.get("transistors", 0) for c in part)
        cost = tstop / tmax * (ntr or len(part))
        sessions.append(Session(sname, deck, labels, Path("."), cost))
    return Plan(name, tuple(fo), groups, sessions, meas, window, vectors, path_routes, load_ff,
                model_paths)


def _subckt_name(text: str) -> str:
    return re.search(r"^\.subckt\s+(\S+)", text, re.M).group(1)


def _split(copies):
    """Whole-graph copies, COPIES_PER_SESSION to a session; the three-path copies together."""
    k = COPIES_PER_SESSION
    whole = [c for c in copies if c.get("transistors")]
    paths = [c for c in copies if not c.get("transistors")]
    return [whole[i:i + k] for i in range(0, len(whole), k)] + ([paths] if paths else [])


def _vector_copies(kit, ads, name, vectors, en, cload, pname_of, cone=True):
    """One copy per (size vector, whole-graph vector). cone: the launch's cone with its side
    drivers, side inputs from primary inputs through the same kit chain as the launch (held
    at their DC value), other side nets tied inside the cone subckt; else the whole adder
    with every primary input through its chain."""
    from evade.knowles.cone import Subckts, check_static, fanout_cone, whole_adder
    from evade.decks.vectors import net_values
    out = []
    for gi, ad in enumerate(ads):
        v0s, v1s = net_values(ad, vectors, 0), net_values(ad, vectors, 1)
        n = ad.width
        pis = [f"a[{x}]" for x in range(n)] + [f"b[{x}]" for x in range(n)] + ["cin"]
        subs = Subckts(ad, f"{name}_g{gi}_c")
        for v, vec in enumerate(vectors):
            v0 = {k: bool(a[v]) for k, a in v0s.items()}
            v1 = {k: bool(a[v]) for k, a in v1s.items()}
            c = fanout_cone(ad, vec.launch, v0) if cone else whole_adder(ad, vec.launch)
            check_static(ad, c, v0, v1)
            before = len(subs.texts)
            sname = subs.name(c)
            texts = subs.texts[before:]
            tag = f"w{gi}v{v}"
            # primary inputs of every kept cell (cone and side drivers): as in the whole
            # adder, each is held by its own chain (an ideal rail there made b[1] -> cout of
            # (1,1,1) 1.15 % fast through the side driver a222oi, the carry-in cell before
            # issue 19)
            cone_pis = {net for cell in c.kept for p, net in ad.graph.nodes[cell]["pins"].items()
                        if net in pis}
            lines, nodes = [], {}
            for pi in pis:
                node = f"{tag}_{snet(pi)}"
                if pi == vec.launch:
                    lines += _chain_lines(kit, node, "src_launch", node)
                elif pi in cone_pis:     # a real driver holds the side input (Miller bumps)
                    lines += _chain_lines(kit, node, "vdd" if v0[pi] else "0", node)
                else:
                    node = "vdd" if v0[pi] else "0"
                nodes[pi] = node
            outs = {o: f"{tag}_{snet(o)}" for o in c.outputs}
            lines.append(f"X{tag} " + " ".join(
                [nodes[pi] for pi in pis] + [outs.get(o, f"{tag}_{snet(o)}")
                                             for o in [f"s[{x}]" for x in range(n)] + ["cout"]])
                + f" vdd 0 {sname}")
            for o, node in outs.items():
                lines.append(f"CL_{tag}_{snet(o)} {node} 0 {cload}")
            targ = f"{tag}_cout" if en == "cout" else f"x{tag}.{snet(en).lower()}"
            trig = nodes[vec.launch]
            meas = []
            for e_in in ("rise", "fall"):
                a, b = (v0, v1) if e_in == "rise" else (v1, v0)
                e_out = _edge(a[en], b[en])
                meas.append(("whole", (gi, v), f"{pname_of(gi)} whole graph vector {v} "
                             f"{vec.describe()} edge {e_out} at {en}", trig, targ, e_in, e_out))
                if en != "cout":
                    e_c = _edge(a["cout"], b["cout"])
                    meas.append(("cout", (gi, v), f"{pname_of(gi)} whole graph vector {v} "
                                 f"{vec.describe()} edge {e_c} at cout", trig, f"{tag}_cout",
                                 e_in, e_c))
                if gi == 0:
                    meas.append(("slew", (gi, v), f"{pname_of(gi)} input slew of {vec.launch} "
                                 f"vector {v} edge {e_in}", trig, e_in, None))
            ntr = sum(kit.transistor_count(ad.graph.nodes[x]["cell"]) for x in c.kept) + \
                sum(kit.transistor_count(kit.full_name(ch)) for ch in CHAIN) * \
                (1 + len(cone_pis - {vec.launch}))
            out.append(dict(comment=f"whole carry graph, {pname_of(gi)}, vector {v} "
                            f"{vec.describe()}: cone {len(c.cells)} cells + {len(c.drivers)} "
                            f"side drivers", lines=lines, subckt_texts=texts, meas=meas,
                            nodes={trig}, uses={sname}, transistors=ntr))
    return out
