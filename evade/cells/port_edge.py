"""Port edges (issue 45): the output transition of a cell on a macro port as the cells it
drives read it.

A composed macro times the instances on macro ports with the linear-ramp tables (the decks
drive the ports with ramps) and the instances driven by cells with the driver-waveform library,
whose input edge is the kit's normalised driver waveform stretched to a slew
(evade/cells/waveform.py). A port cell's output is not that shape when its input ramp is slow
against the cell: it leaves its rail slowly while the input still ramps and falls fast after.
Measured on the 8-bit (1,2,4) adder at p1 (a[7] rising from a = 127, b = 127, cin = 1; 0.5 ns,
0.01 pF; its own ngspice runs): nor2_2 L0_K_9's falling output has a 20-80 % time of 66.4 ps,
and the inv_1 it drives switches 45.7 ps after it; the same inv_1 driven by the driver waveform
of 66.4 ps switches 53.0 ps after it, of 48 ps 45.7 ps after. The composition read the 66.4 ps
and wrote a[7]->cout cell_rise 256.6 ps against 241.0 ps at transistor level (+6.5 %); with
48 ps at that one net it read 248.0 ps (+2.9 %).

So the composition hands on, at each port cell's output, its effective transition: per timing
group and table point (ramp slew, load), the slew of the driver waveform that makes a reference
receiver (REF_CELL driving a REF_CELL) switch as long after the edge's delay threshold as the
cell's own output edge does. Two ngspice runs give it: the cell's copies at every table point,
each edge copied by an ideal source to its own receiver; and the receiver driven by the driver
waveform at CAL_POINTS slews, read back by log-linear interpolation of its delay. The delay is
not monotonic in the slew (measured: after a rising edge it peaks at 40.6 ps near 380 ps and
turns negative beyond 1.3 ns), so of the slews giving the delay the one nearest the edge's own
20-80 % time is taken; a delay no calibrated slew gives is an error naming cell, arc and point.
The cell's delay tables stay as measured; no cell on a macro port drives a macro output (an
error otherwise: there the 20-80 % time is the table's).
"""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError
from evade.atomic import write_text
from evade.cells.deck import SETTLED, T1, TMAX_CAP, settle_time
from evade.cells.grid import N_INDEX, cell_index, max_transition
from evade.effort.sweep import STEPS_PER_SLEW, _ports
from evade.kit.arcs import Arc, cell_arcs
from evade.spice import Session, render, run_pool, spiceinit_text
from evade.spice.meas import delay_line

# the reference receiver: the kit's smallest inverter, driving one more of itself (the cells
# port cells drive in a Knowles adder: inv_1, nor2, o21ai, xor2_1; the driver waveform study
# measured inv_1 and nand2_1 receivers)
REF_CELL = "inv_1"
# calibration slews of the driver waveform: geometric, from a quarter of the table's fastest
# edge to four times its slowest, so that every table point's receiver delay falls inside
CAL_POINTS = 32
CAL_SPAN = (0.25, 4.0)
FILE = "port_edge.json"
# s: the largest delay miss of an effective transition (no calibrated slew gives the receiver
# delay exactly past the peak of a rising edge's curve): the specification's 2 ps floor
MISS_LIMIT = 2e-12


@dataclass
class PortEdges:
    """cell (short) -> (pin, when) -> {'rise': [[..]], 'fall': [[..]]}: the reference
    receiver's delay after each output edge of the cell (Liberty time units, [slew index, load
    index], on the cell's own table index); calibration: {'slews': [..], 'delay': {'rise':
    [..], 'fall': [..]}}, the receiver's delay after the driver waveform's edge at each slew.
    with_port_edges turns them into effective transitions."""
    tables: dict
    index: dict            # cell -> (slews, loads)
    summary: dict
    path: Path
    reused: bool = False
    calibration: dict = field(default_factory=dict)


def _ref_ports(kit, in_node: str, out_node: str) -> str:
    info = kit.cell(REF_CELL)
    return _ports(kit, info, cell_arcs(info)[0], in_node, out_node)


def _when(arc: Arc, n_states: int) -> str | None:
    """The `when` the per-state library writes for this state (evade/cells/char.group_arcs)."""
    return "&".join(n if v else f"!{n}" for n, v in arc.side) if n_states > 1 else None


def _receiver_edge(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# s, the receiver's switching after the cell's own output settles (an inv_1 driving an inv_1
# follows its input within a few hundred ps even at the slowest table edge; every receiver
# is checked to be at its rail at each window's end)
RECEIVER_SETTLE = 1e-9


def plan_cell(kit, cell: str, workdir: Path, slews, loads, state: int):
    """One session: sensitising state STATE (an index into cell_arcs) of CELL at every
    (slew, load), each output edge copied to its receiver (one session per state: the
    sessions share the pool). Returns (session, meas {id: (arc index, edge, si, j)}, settle
    {id: (label, rail)}, arcs)."""
    conv = kit.conventions
    info = kit.cell(cell)
    arcs = cell_arcs(info)
    short = info.name.removeprefix(kit.prefix)
    tu, cu = conv.time_unit, conv.cap_unit
    vdd = conv.nom_voltage * conv.voltage_unit
    settle_s = settle_time(kit, cell) + RECEIVER_SETTLE
    copies, meas, labels, settle = [], {}, {}, {}
    for i, arc in enumerate(arcs):
        if i != state:
            continue
        for j, c in enumerate(loads):
            n = i * len(loads) + j
            copies.append(dict(n=n, comment=f"arc {arc.key}, load {c:g}", source="",
                               load=f"{c * cu:.6g}",
                               ports=_ports(kit, info, arc, f"dut_in{n}", f"out{n}"),
                               ref_ports=_ref_ports(kit, f"rin{n}", f"rout{n}"),
                               fo_ports=_ref_ports(kit, f"rout{n}", f"fo{n}")))
    points = []
    for si, s in enumerate(slews):
        ramp = conv.ramp_time(s * tu)
        t2 = T1 + ramp + settle_s
        tstop = t2 + ramp + settle_s
        pwl = f"0 0 {T1:.9g} 0 {T1 + ramp:.9g} {vdd:.6g} {t2:.9g} {vdd:.6g} {t2 + ramp:.9g} 0"
        tstep = min(s * tu * conv.slew_derate / STEPS_PER_SLEW, TMAX_CAP)
        pt = dict(comment=f"input slew {s:g}", pwl=pwl, tstep=f"{tstep:.4g}",
                  tstop=f"{tstop:.9g}", meas=[])
        for i, arc in enumerate(arcs):
            if i != state:
                continue
            for j, c in enumerate(loads):
                n = i * len(loads) + j
                for in_edge, end in (("rise", t2), ("fall", tstop)):
                    oe = arc.out_edge(in_edge)
                    re_ = _receiver_edge(oe)
                    where = f"cell {short}, arc {arc.key}, point slew={s:g} load={c:g}"
                    mid = f"r{si}c{n}{oe[0]}"
                    pt["meas"].append(dict(id=mid, line=delay_line(
                        conv, mid, f"v(out{n})", oe, f"v(rout{n})", re_,
                        td=T1 if in_edge == "rise" else t2)))
                    labels[mid] = f"{where}, receiver delay after the {oe} output edge"
                    meas[mid] = (i, oe, si, j)
                    mid = f"v{si}c{n}{oe[0]}"
                    pt["meas"].append(dict(id=mid, line=f"meas tran {mid} find v(rout{n}) "
                                                        f"at={end - 2 * tstep:.9g}"))
                    labels[mid] = f"{where}, receiver settled after the {oe} output edge"
                    settle[mid] = (labels[mid], vdd if re_ == "rise" else 0.0)
        points.append(pt)
    deck = render("cells_port_edge.sp.j2", title=f"{info.name} state {arcs[state].key}",
                  what="each state and load of the cell driven by linear ramps (altered per "
                       "slew), its output edge read by the reference receiver",
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), temperature=conv.nom_temperature,
                  vdd=f"{vdd:.6g}", copies=copies, dut_cell=info.name, points=points,
                  pwl0=points[0]["pwl"], ref_cell=REF_CELL,
                  ref_cell_name=kit.prefix + REF_CELL)
    name = f"{short}_port_edge_{state}"
    steps = sum(float(p["tstop"]) / float(p["tstep"]) for p in points)
    cost = len(copies) * (kit.transistor_count(info.name) + 4) * steps
    return Session(name, deck, labels, Path(workdir) / name, cost), meas, settle, arcs


def calibration_slews(kit) -> np.ndarray:
    """The driver waveform's calibration slews (Liberty time units)."""
    conv = kit.conventions
    lo = cell_index(kit, kit.prefix + REF_CELL)[0][0] * CAL_SPAN[0]
    hi = max_transition(kit) / conv.time_unit * CAL_SPAN[1]
    return np.geomspace(lo, hi, CAL_POINTS)


def plan_calibration(kit, waveform, workdir: Path):
    """One session: the receiver driven by WAVEFORM at every calibration slew, both edges
    (each copy its own source). Returns (session, meas {id: (k, input edge)}, settle)."""
    conv = kit.conventions
    tu = conv.time_unit
    vdd = conv.nom_voltage * conv.voltage_unit
    slews = calibration_slews(kit)
    settle_s = settle_time(kit, kit.prefix + REF_CELL) + RECEIVER_SETTLE
    lead_end = max(waveform.span(e, *conv.slew_thresholds(e))[1] for e in ("rise", "fall"))
    longest = lead_end * slews[-1] * tu * conv.slew_derate
    t2 = T1 + longest + settle_s
    tstop = t2 + longest + settle_s
    tstep = min(slews[0] * tu * conv.slew_derate / STEPS_PER_SLEW, TMAX_CAP)
    copies, meas, labels, settle, pt = [], {}, {}, {}, dict(
        comment="every calibration slew at once", pwl="", tstep=f"{tstep:.4g}",
        tstop=f"{tstop:.9g}", meas=[])
    for k, s in enumerate(slews):
        thr = s * tu * conv.slew_derate
        rise = waveform.pwl("rise", T1, thr, vdd, *conv.slew_thresholds("rise"))
        fall = waveform.pwl("fall", t2, thr, vdd, *conv.slew_thresholds("fall"))
        src = " ".join(f"{t:.9g} {v:.6g}" for t, v in [(0.0, 0.0)] + rise + fall)
        copies.append(dict(n=k, comment=f"driver waveform {waveform.name}, slew {s:.6g}",
                           source=src, load="", ports="",
                           ref_ports=_ref_ports(kit, f"rin{k}", f"rout{k}"),
                           fo_ports=_ref_ports(kit, f"rout{k}", f"fo{k}")))
        for edge, td, end in (("rise", T1, t2), ("fall", t2, tstop)):
            re_ = _receiver_edge(edge)
            mid = f"k{k}{edge[0]}"
            pt["meas"].append(dict(id=mid, line=delay_line(conv, mid, f"v(out{k})", edge,
                                                           f"v(rout{k})", re_, td=td)))
            labels[mid] = f"reference receiver, driver waveform slew {s:.6g}, input {edge}"
            meas[mid] = (k, edge)
            mid = f"w{k}{edge[0]}"
            pt["meas"].append(dict(id=mid, line=f"meas tran {mid} find v(rout{k}) "
                                                f"at={end - 2 * tstep:.9g}"))
            labels[mid] = f"reference receiver settled, slew {s:.6g}, input {edge}"
            settle[mid] = (labels[mid], vdd if re_ == "rise" else 0.0)
    deck = render("cells_port_edge.sp.j2", title=f"calibration of {REF_CELL}",
                  what=f"the reference receiver driven by the driver waveform {waveform.name}",
                  model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
                  cell_spice=kit.path("cell_spice"), temperature=conv.nom_temperature,
                  vdd=f"{vdd:.6g}", copies=copies, dut_cell="", points=[pt], pwl0="",
                  ref_cell=REF_CELL, ref_cell_name=kit.prefix + REF_CELL)
    name = f"{REF_CELL}_port_edge_calibration"
    return (Session(name, deck, labels, Path(workdir) / name, len(copies) * 8 *
                    tstop / tstep), meas, settle, slews)


def effective_slew(delay: float, cal_delays, cal_slews, near: float, limit: float,
                   where: str) -> float:
    """The calibration slew whose receiver delay is nearest DELAY, log-linear between
    calibration points. The receiver's delay is not monotonic in the slew (a rising input
    edge into an inverter switching below the delay threshold: it rises to a peak, then
    falls, negative at the slowest edges), so several slews can give DELAY: the one nearest
    NEAR (on a log scale; the edge's own 20-80 % time) is taken. Where no slew gives it (a
    heavily loaded edge just past the peak), the nearest delay's slew; a miss by more than
    LIMIT (time units), or a calibration with a missing value, is an error naming WHERE."""
    d = np.asarray(cal_delays, float)
    s = np.log(np.asarray(cal_slews, float))
    if not (np.all(np.isfinite(d)) and np.all(np.diff(s) > 0)):
        raise EvadeError(f"port edge calibration: a missing delay or unordered slews ({where})")
    if not (np.isfinite(delay) and near > 0):
        raise EvadeError(f"port edge {where}: receiver delay {delay} or 20-80 % time {near} "
                         f"is no number")
    cands = []                      # (miss, log slew)
    for k in range(len(d) - 1):
        lo, hi = sorted((d[k], d[k + 1]))
        if lo <= delay <= hi:
            f = 0.0 if d[k + 1] == d[k] else (delay - d[k]) / (d[k + 1] - d[k])
            cands.append((0.0, s[k] + f * (s[k + 1] - s[k])))
    if not cands:
        cands = [(abs(x - delay), y) for x, y in zip(d, s)]
    miss = min(m for m, _ in cands)
    if miss > limit:
        raise EvadeError(f"port edge {where}: receiver delay {delay:.4g} outside the "
                         f"calibrated {d.min():.4g}..{d.max():.4g} by {miss:.3g} (limit "
                         f"{limit:g})")
    best = min((y for m, y in cands if m == miss), key=lambda y: abs(y - np.log(near)))
    return float(np.exp(best))


def _check_settled(settle: dict, values: dict, vdd: float, deck: str) -> None:
    for mid, (label, rail) in settle.items():
        if not abs(values.get(mid, float("nan")) - rail) <= SETTLED * vdd:
            raise EvadeError(f"deck {deck}: {label}: at {values.get(mid)} V, not within "
                             f"{SETTLED:.0%} of its rail")


def deck_hash(kit, cells, waveform) -> str:
    h = hashlib.sha256()
    probe = Path("/nonexistent")
    for c in sorted(cells):
        for s, *_ in _plans(kit, c, probe):
            h.update(s.name.encode() + b"\0" + s.deck.encode() + b"\0")
    s = plan_calibration(kit, waveform, probe)[0]
    h.update(s.name.encode() + b"\0" + s.deck.encode())
    return h.hexdigest()[:16]


def _plans(kit, cell: str, folder: Path) -> list:
    """Every state's session of CELL (name after the kit prefix)."""
    full = kit.prefix + cell
    return [plan_cell(kit, full, folder, *cell_index(kit, full), k)
            for k in range(len(cell_arcs(kit.cell(full))))]


def port_edges(kit, cells, waveform, build: Path, jobs=None, progress: bool = True,
               fresh: bool = False) -> PortEdges:
    """The receiver delays of CELLS (names after the kit prefix) and the calibration: the kit's committed
    file (libraries/<kit>/port_edge.json) when it holds them and was made by today's decks,
    else run under BUILD/cells/port_edge/<hash>/."""
    cells = sorted(dict.fromkeys(cells))
    key = deck_hash(kit, cells, waveform)
    committed = ROOT / "libraries" / kit.name / FILE
    if not fresh and committed.exists():
        d = json.loads(committed.read_text())
        if set(cells) <= set(d["cells"]) and d["hash"] == deck_hash(kit, d["cells"], waveform):
            return _from_json(d, committed, True)
    folder = Path(build) / "cells" / "port_edge" / key
    path = folder / FILE
    if path.exists() and not fresh:
        return _from_json(json.loads(path.read_text()), path, True)
    conv = kit.conventions
    vdd = conv.nom_voltage * conv.voltage_unit
    plans = {c: _plans(kit, c, folder) for c in cells}
    cal, cal_meas, cal_settle, cal_slews = plan_calibration(kit, waveform, folder)
    res = run_pool([p[0] for ps in plans.values() for p in ps] + [cal], spiceinit_text(kit),
                   jobs, progress, reuse=True)
    _check_settled(cal_settle, res[cal.name].values, vdd, f"{folder / cal.name}.sp")
    cal_d = {e: np.full(len(cal_slews), np.nan) for e in ("rise", "fall")}
    for mid, (k, edge) in cal_meas.items():
        cal_d[edge][k] = res[cal.name].values[mid] / conv.time_unit
    tables, index = {}, {}
    for c, states in plans.items():
        slews, loads = cell_index(kit, kit.prefix + c)
        out = {}
        for session, meas, settle, arcs in states:
            v = res[session.name].values
            _check_settled(settle, v, vdd, f"{folder / session.name}.sp")
            n = {}
            for a in arcs:
                n[a.pin] = n.get(a.pin, 0) + 1
            for mid, (i, oe, si, j) in meas.items():
                a = arcs[i]
                tab = out.setdefault(f"{a.pin}|{_when(a, n[a.pin]) or ''}", {}).setdefault(
                    oe, np.full((len(slews), len(loads)), np.nan))
                tab[si, j] = v[mid] / conv.time_unit
        for k, x in out.items():
            for e, t in x.items():
                if np.isnan(t).any():
                    raise EvadeError(f"port edges of {c} {k}: {e} has unmeasured points")
        tables[c] = {k: {e: t.tolist() for e, t in x.items()} for k, x in out.items()}
        index[c] = (slews.tolist(), loads.tolist())
    d = dict(hash=key, cells=cells, waveform=waveform.name, ref_cell=REF_CELL,
             calibration=dict(slews=cal_slews.tolist(),
                              delay={e: x.tolist() for e, x in cal_d.items()},
                              limit=MISS_LIMIT / conv.time_unit),
             index=index, tables=tables,
             core_s=sum(r.wall for r in res.values()))
    write_text(path, json.dumps(d, indent=1))
    return _from_json(d, path, False)


def _from_json(d: dict, path: Path, reused: bool) -> PortEdges:
    return PortEdges({c: {tuple(k.split("|")): v for k, v in t.items()}
                      for c, t in d["tables"].items()},
                     {c: tuple(x) for c, x in d["index"].items()},
                     {k: d[k] for k in ("hash", "cells", "waveform", "ref_cell", "core_s")},
                     path, reused, d["calibration"])


def _values_text(table) -> str:
    rows = ['"' + ", ".join(f"{x:.6g}" for x in row) + '"' for row in table]
    return "values (" + ", \\\n".join(rows) + ");"


def with_port_edges(lib_text: str, edges: PortEdges, cells) -> str:
    """LIB_TEXT with the rise_transition and fall_transition of every timing group of CELLS
    (full names, the cells of the instances on macro ports) replaced by their effective
    transitions. Each group must have its table, on the same index."""
    from evade.cells.liberty import cell_blocks
    blocks = cell_blocks(lib_text)
    out, pos = [], 0
    for name in sorted(cells, key=lambda c: blocks[c][0] if c in blocks else -1):
        if name not in blocks:
            raise EvadeError(f"port edges: the library has no cell {name}")
        short = re.sub(r"^.*?__", "", name)
        if short not in edges.tables:
            raise EvadeError(f"port edges: no effective transitions of {short}")
        a, b = blocks[name]
        text = lib_text[a:b]
        slews, loads = edges.index[short]

        def group(m):
            body = m.group(0)
            rel = re.search(r'related_pin : "([^"]+)"', body).group(1)
            w = re.search(r'\bwhen : "([^"]+)"', body)
            key = (rel, w.group(1) if w else "")
            if key not in edges.tables[short]:
                raise EvadeError(f"port edges: no effective transition of {short} pin {rel} "
                                 f"when {key[1] or '(one state)'}")

            def table(t):
                e = t.group(1)
                i1 = [float(x) for x in t.group(2).split(",")]
                i2 = [float(x) for x in t.group(3).split(",")]
                if not (np.allclose(i1, slews, rtol=1e-6) and np.allclose(i2, loads, rtol=1e-6)):
                    raise EvadeError(f"port edges of {short}: index differs from the "
                                     f"library's")
                own = [[float(x) for x in row.split(",")]
                       for row in re.findall(r'"([^"]+)"', t.group(4))]
                delay = edges.tables[short][key][e]
                eff = [[effective_slew(delay[i][j], edges.calibration["delay"][e],
                                       edges.calibration["slews"], own[i][j],
                                       edges.calibration["limit"],
                                       f"{short} pin {rel} when {key[1] or '-'} {e} at slew "
                                       f"{slews[i]:g}, load {loads[j]:g}")
                        for j in range(len(loads))] for i in range(len(slews))]
                return t.group(0)[:t.start(4) - t.start(0)] + _values_text(eff)
            new, k = re.subn(r'(rise|fall)_transition \("[^"]+"\) \{\n\s*index_1 \("([^"]+)"\);'
                             r'\n\s*index_2 \("([^"]+)"\);\n\s*(values \(.*?\);)', table, body,
                             flags=re.S)
            if k != 2:
                raise EvadeError(f"port edges: {short} pin {rel}: {k} transition tables, not 2")
            return new
        text, k = re.subn(r'^ {12}timing \(\) \{\n.*?^ {12}\}\n', group, text,
                          flags=re.M | re.S)
        if k == 0:
            raise EvadeError(f"port edges: {short} has no timing group")
        out.append(lib_text[pos:a] + text)
        pos = b
    return "".join(out) + lib_text[pos:]
