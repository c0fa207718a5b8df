"""Composed macros (issue 27): every arc's NLDM tables from OpenSTA over our own per-state cell
library (evade/cells/library.py), each table point the worst over the arc's sensitising
vectors, each vector timed in the states it sets.

Per vector and launch edge (tcl/views_compose.tcl):
  - every other input is held by `set_case_analysis` at the vector's value: OpenSTA selects
    each multi-input cell's `when` group of the side state the vector gives it, and prunes the
    arcs the vector does not sensitise;
  - every switching net carries the capacitance its loading pins present in the vector's
    state (`set_load -subtract_pin_load`): per loading pin, the capacitance measured for the
    side-input state its cell is in (a cell whose output is held presents no Miller charge),
    for the edge the net makes;
  - the launching input gets the grid point's transition, every output the grid point's load
    (as the decks load them); the arrival and slew at every output the vector switches are
    read for the edge it makes.
The macro's pin capacitance is, per edge, the largest over the pin's vectors of the sum of its
loading pins' state capacitances.

Vectors: every candidate of evade/views/states.py (the state classes of each arc, enumerated
exhaustively up to EXHAUSTIVE_BITS and over SAMPLES_PER_ARC draws per arc above: a count
bound), all of them, unscreened: composition costs milliseconds per vector.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError
from evade.atomic import write_text
from evade.cells.liberty import cell_blocks
from evade.views import deck as D
from evade.views.arcs import inputs, outputs, timing_senses

TCL = ROOT / "tcl" / "views_compose.tcl"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# the name suffix of a driver-waveform cell in the merged library a composition reads
DRIVEN_SUFFIX = "__dw"


def driven_instances(adder) -> set[str]:
    """Instances whose inputs are all driven by cells (none by a macro port). With a
    driver-waveform library they are timed by its tables: their input edges are cell edges,
    where the instances on macro ports see the decks' linear ramps. An instance with inputs
    of both kinds is an error (one library per instance; a Knowles adder has none)."""
    ports = set(inputs(adder.width))
    out = set()
    for inst, d in adder.cells():
        nets = [n for p, n in d["pins"].items() if p != d["out_pin"]]
        on_ports = sum(n in ports for n in nets)
        if on_ports == 0:
            out.add(inst)
        elif on_ports < len(nets):
            raise EvadeError(f"{adder.name}: instance {inst} has inputs on macro ports and on "
                             f"cell outputs; a driver-waveform library takes whole instances")
    return out


def driven_cells(kit, items) -> list[str]:
    """The cells (names after the kit's prefix) of every driven instance of ITEMS' adders:
    the cells the driver-waveform library must hold."""
    out = set()
    for it in items:
        inner = driven_instances(it.adder)
        out |= {kit.cell(d["cell"]).name.removeprefix(kit.prefix)
                for inst, d in it.adder.cells() if inst in inner}
    return sorted(out)


def port_cells(kit, items) -> list[str]:
    """The cells (names after the kit's prefix) of every instance on a macro port of ITEMS'
    adders: the cells whose output edges the port edges (evade/cells/port_edge.py) hand on."""
    out = set()
    for it in items:
        inner = driven_instances(it.adder)
        out |= {kit.cell(d["cell"]).name.removeprefix(kit.prefix)
                for inst, d in it.adder.cells() if inst not in inner}
    return sorted(out)


def cell_libraries(kit, items, build: Path, jobs=None, progress: bool = True, echo=None):
    """(per-state library, driver-waveform library) a composition of ITEMS reads: the first
    of every cell of their adders, the second of the cells driven by cells (their input edges
    are cell edges, the kit's normalised driver waveform, not linear ramps); each the kit's
    committed library when it holds them and its decks are today's, else built under BUILD.
    The driver-waveform library carries the port edges of the cells on macro ports
    (`port_edges`: their output transitions as the driver-waveform tables read them).
    echo: where to say which (None: silent)."""
    from evade.cells.library import state_library
    from evade.cells.waveform import kit_waveform
    cells = sorted({kit.cell(d["cell"]).name.removeprefix(kit.prefix)
                    for it in items for _, d in it.adder.cells()})
    inner = driven_cells(kit, items)
    out = []
    for what, names, wave in (("per-state", cells, None),
                              ("driver-waveform", inner, kit_waveform(kit))):
        if echo:
            echo(f"{what} cell library of {len(names)} cells ({', '.join(names)})")
        lib = state_library(kit, names, build, jobs, progress=progress, waveform=wave)
        if echo:
            echo(f"  {'read back' if lib.reused else 'built'} {lib.liberty} "
                 f"({lib.summary['groups']} timing groups, {lib.summary['core_s']:.0f} core-s)")
        out.append(lib)
    from evade.cells.port_edge import port_edges
    ports = port_cells(kit, items)
    pe = port_edges(kit, ports, kit_waveform(kit), build, jobs, progress)
    if echo:
        echo(f"port edges of {len(ports)} cells ({', '.join(ports)}): "
             f"{'read back' if pe.reused else 'measured'} {pe.path} "
             f"({pe.summary['core_s']:.0f} core-s)")
    out[1].port_edges = pe
    return tuple(out)


def _header(lib_text: str) -> str:
    """The library text from `library (` to its first template: units and thresholds."""
    a = lib_text.index("library (")
    return lib_text[a:lib_text.index("lu_table_template", a)]


def merged_library(lib_text: str, driven_text: str, cells) -> str:
    """LIB_TEXT with the driver-waveform library's CELLS appended as <cell>DRIVEN_SUFFIX,
    and that library's waveform groups (its templates after the table template). The two
    must share their header (units, thresholds, derate)."""
    if _header(lib_text) != _header(driven_text):
        raise EvadeError("the driver-waveform library's header differs from the cell "
                         "library's (units, thresholds or derate): one kit-corner per macro")
    blocks = cell_blocks(driven_text)
    first = min(a for a, _ in blocks.values()) if blocks else len(driven_text)
    m = re.search(r'^    lu_table_template \("[^"]+"\) \{\n\s*variable_1 : "input_net_transition";'
                  r'\n\s*variable_2 : "normalized_voltage";', driven_text, re.M)
    if m is None or "normalized_driver_waveform" not in driven_text[m.start():first]:
        raise EvadeError("the driver-waveform library has no normalized_driver_waveform "
                         "groups (a library of linear ramps?)")
    groups = driven_text[m.start():first].rstrip() + "\n"
    extra = []
    for c in cells:
        if c not in blocks:
            raise EvadeError(f"the driver-waveform library has no cell {c}")
        a, b = blocks[c]
        extra.append(driven_text[a:b].replace(f'cell ("{c}")',
                                              f'cell ("{c}{DRIVEN_SUFFIX}")', 1))
    first_ours = min(a for a, _ in cell_blocks(lib_text).values())
    end = lib_text.rstrip().rfind("}")
    return lib_text[:first_ours] + groups + "\n" + lib_text[first_ours:end] + \
        "\n".join(extra) + "}\n"


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def loading_pins(adder) -> dict[str, list[tuple[str, str, str]]]:
    """net -> [(instance, kit cell, input pin)] of every cell input on it."""
    out: dict = {}
    for inst, d in adder.cells():
        for p, net in d["pins"].items():
            if p != d["out_pin"]:
                out.setdefault(net, []).append((inst, d["cell"], p))
    return out


def pin_state_cap(caps: dict, cell: str, pin: str, side: dict, edge: str) -> float:
    """The capacitance of `pin` of `cell` with its other inputs at `side` ({pin: 0/1, or None
    where that input switches too: the largest over both values)."""
    per = caps.get(cell, {}).get(pin)
    if not per:
        raise EvadeError(f"cell library has no state capacitance of {cell} pin {pin}")
    best = None
    for key, e in per.items():
        vals = dict(kv.split("=") for kv in key.split(",")) if key else {}
        if all(side[n] is None or int(vals[n]) == side[n] for n in vals):
            best = e[edge] if best is None else max(best, e[edge])
    if best is None:
        raise EvadeError(f"cell library has no capacitance of {cell} pin {pin} in state "
                         f"{side}")
    return best


def all_levels(adder, vecs) -> tuple[dict, dict]:
    """Every net's value under every vector with its input at 0 and at 1: two {net: bool
    array over vecs} (one evaluation of the graph each, as views.deck.levels per vector)."""
    from evade.knowles.graph import evaluate
    rows = {0: ([], [], []), 1: ([], [], [])}
    for v in vecs:
        for launch in (0, 1):
            a, b, cin = v.a, v.b, v.cin
            if v.pin == "cin":
                cin = launch
            else:
                bit = 1 << int(v.pin[2:-1])
                if v.pin[0] == "a":
                    a = (a & ~bit) | (bit if launch else 0)
                else:
                    b = (b & ~bit) | (bit if launch else 0)
            for lst, x in zip(rows[launch], (a, b, cin)):
                lst.append(x)
    return tuple(evaluate(adder.graph, adder.width, *rows[k]) for k in (0, 1))


def vector_loads(adder, caps: dict, v, load_pins=None, levels=None) -> dict:
    """{launch edge: {net: capacitance}} of every switching net the vector drives (the
    launching input's net among them), and {launch edge: {output: output edge}}.
    levels: (v0, v1) {net: bool} of the vector with its input at 0 and at 1."""
    v0, v1 = levels or (D.levels(adder, v, 0), D.levels(adder, v, 1))
    load_pins = load_pins or loading_pins(adder)
    cells = dict(adder.cells())
    nets: dict = {"rise": {}, "fall": {}}
    for net, pins in load_pins.items():
        if v0[net] == v1[net]:
            continue
        for launch in ("rise", "fall"):
            edge = "rise" if (v1[net] if launch == "rise" else v0[net]) else "fall"
            total = 0.0
            for inst, cell, p in pins:
                d = cells[inst]
                side = {q: (None if v0[n] != v1[n] else int(v0[n]))
                        for q, n in d["pins"].items() if q not in (p, d["out_pin"])}
                total += pin_state_cap(caps, cell, p, side, edge)
            nets[launch][net] = total
    outs = {launch: {o: ((_other(launch) if v.inverting[o] else launch))
                     for o in v.outputs} for launch in ("rise", "fall")}
    return nets, outs


# ---- state variants: one library cell per (cell, which inputs switch, the others' values) ----
# OpenSTA selects a `when` group for the arrival under case analysis, but merges the slew at a
# cell output over every timing group into it (measured on the sample: SUM_4 (xor2_1) fell
# with 0.0888 ns, the negative-unate group's transition, on a path through its positive-unate
# group, whose table gives 0.0569 ns; SPICE 0.0573 ns). So each vector instantiates, per
# multi-group cell, a variant holding only the groups its state enables (replace_cell): the
# groups of its switching inputs whose `when` agrees with its constant inputs.

def timing_groups(cell_text: str) -> list[tuple[int, int, str, str | None]]:
    """[(start, end, related pin, condition)] of every timing group of one cell's text, its
    comment line included. The condition is the group's `when`, or for a pin with a single
    sensitising state (written without `when`) that state, from the cell's function."""
    import itertools
    from evade.kit.arcs import liberty_function
    fn = re.search(r'\bfunction : "([^"]+)"', cell_text)
    ins = re.findall(r'pin \("([^"]+)"\) \{\n\s*direction : "input"', cell_text)
    f = liberty_function(fn.group(1)) if fn else None
    out = []
    for m in re.finditer(r'^( {12}/\*[^\n]*\*/\n)? {12}timing \(\) \{\n.*?^ {12}\}\n',
                         cell_text, re.M | re.S):
        body = m.group(0)
        rel = re.search(r'related_pin : "([^"]+)"', body).group(1)
        w = re.search(r'\bwhen : "([^"]+)"', body)
        cond = w.group(1) if w else None
        if cond is None and f is not None:
            positive = '"positive_unate"' in body
            others = [q for q in ins if q != rel]
            states = []
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = f({**side, rel: 0}), f({**side, rel: 1})
                if lo != hi and (hi == 1) == positive:
                    states.append(side)
            if len(states) == 1 and others:
                cond = "&".join(q if v else f"!{q}" for q, v in states[0].items())
        out.append((m.start(), m.end(), rel, cond))
    return out


def _when_agrees(when: str | None, state: dict) -> bool:
    """A `when` ('A1&!A2') agrees with state ({pin: '0', '1' or 'x'}): no constant pin
    contradicts one of its literals ('x' pins agree with both)."""
    if when is None:
        return True
    for lit in when.split("&"):
        pin, want = (lit[1:], "0") if lit.startswith("!") else (lit, "1")
        if state.get(pin, "x") not in ("x", want):
            return False
    return True


def variant_name(cell: str, state: dict) -> str:
    return cell + "__" + "_".join(f"{p}{v}" for p, v in sorted(state.items()))


def multi_group_cells(lib_text: str) -> dict[str, list[tuple[str, str | None]]]:
    """{cell: [(related pin, when)]} of the cells with a pin of several timing groups (the
    ones whose variants matter)."""
    out = {}
    for name, (a, b) in cell_blocks(lib_text).items():
        groups = [(g[2], g[3]) for g in timing_groups(lib_text[a:b])]
        pins = [g[0] for g in groups]
        if len(pins) != len(set(pins)):
            out[name] = groups
    return out


def variant_library(lib_text: str, needed: set) -> str:
    """The library with a variant cell per (cell, state) in NEEDED: the cell's text renamed,
    keeping only the timing groups of its switching ('x') inputs that the state enables;
    and, where two or more inputs switch, every resolved variant (resolved_variants)."""
    blocks = cell_blocks(lib_text)
    extra = []

    def variant(cell, name, keep_groups):
        a, b = blocks[cell]
        text = lib_text[a:b]
        out, pos = [], 0
        for g in timing_groups(text):
            out.append(text[pos:g[0]])
            if (g[2], g[3]) in keep_groups:
                out.append(text[g[0]:g[1]])
            pos = g[1]
        out.append(text[pos:])
        extra.append("".join(out).replace(f'cell ("{cell}")', f'cell ("{name}")', 1))

    for cell, items in sorted(needed):
        state = dict(items)
        a, b = blocks[cell]
        groups = [(g[2], g[3]) for g in timing_groups(lib_text[a:b])]
        keep = [(p, w) for p, w in groups if state[p] == "x" and _when_agrees(w, state)]
        if not keep:
            raise EvadeError(f"cell {cell} in state {state}: no timing group enabled")
        variant(cell, variant_name(cell, state), keep)
        if sum(v == "x" for v in state.values()) > 1:
            for name, kept in resolved_variants(cell, state, groups):
                variant(cell, name, kept)
    end = lib_text.rstrip().rfind("}")
    return lib_text[:end] + "\n".join(extra) + "}\n"


def resolved_name(cell: str, pin: str, view: dict) -> str:
    """The variant of a cell with several switching inputs that keeps only PIN's groups in
    the state VIEW ({other input: '0'/'1'}); tcl/views_compose.tcl builds the same name."""
    return cell + "__r_" + pin + "".join(q + v for q, v in sorted(view.items()))


def resolved_variants(cell: str, state: dict, groups) -> list[tuple[str, list]]:
    """Every single-pin variant of a cell state with two or more switching inputs: per
    switching input p and each value the others can hold, p's groups that state enables
    (only those that enable one: a variant exists exactly where p switches the output).
    [(name, [(pin, when)])]."""
    import itertools
    xs = sorted(q for q, v in state.items() if v == "x")
    out = []
    for p in xs:
        others = [q for q in xs if q != p]
        for bits in itertools.product("01", repeat=len(others)):
            view = {q: v for q, v in state.items() if q != p}
            view.update(zip(others, bits))
            keep = [(g, w) for g, w in groups if g == p and _when_agrees(w, view)]
            if keep:
                out.append((resolved_name(cell, p, view), keep))
    return out


def instance_states(adder, multi: dict, v0: dict, v1: dict, cell_of=None) -> dict:
    """{instance: (cell, state)} of every multi-group instance with a switching input whose
    state enables a timing group under the vector (state: {input pin: '0', '1' or 'x'});
    an instance whose constant inputs hold its output keeps its own cell (OpenSTA's constant
    propagation disables its arcs). cell_of: {instance: library cell} where it differs from
    the netlist's (a driver-waveform cell)."""
    out = {}
    for inst, d in adder.cells():
        cell = (cell_of or {}).get(inst, d["cell"])
        if cell not in multi:
            continue
        state = {p: ("x" if v0[n] != v1[n] else str(int(v0[n])))
                 for p, n in d["pins"].items() if p != d["out_pin"]}
        if any(state[p] == "x" and _when_agrees(w, state) for p, w in multi[cell]):
            out[inst] = (cell, state)
    return out


# rounds of arrival-order resolution per vector and launch edge (a count; a vector whose
# variants still change after them fails, naming it)
RESOLVE_ROUNDS = 6


def refpoint(slews, loads) -> tuple[float, float]:
    """Where the arrival order of a cell's switching inputs is read: the nominal point when
    the grid has it, else its first point."""
    s = D.NOMINAL_SLEW if any(abs(x - D.NOMINAL_SLEW) < 1e-12 for x in slews) else slews[0]
    c = D.NOMINAL_LOAD if any(abs(x - D.NOMINAL_LOAD) < 1e-12 for x in loads) else loads[0]
    return s, c


def _tcl_list(items) -> str:
    return "{" + " ".join(str(x) for x in items) + "}"


def compose_tables(kit, adder, lib, vecs, slews, loads, workdir: Path, name: str,
                   driven=None) -> dict:
    """Run OpenSTA once over every vector and grid point. Returns {(pin, out): {table:
    {variant: array [slew, load]}}}, {(pin, edge): {variant: cap}} (Liberty units), wall s.
    driven: the driver-waveform library (a StateLibrary) that times the instances driven by
    cells (driven_instances); LIB times those on macro ports."""
    exe = shutil.which("sta")
    if not exe:
        raise EvadeError("OpenSTA 'sta' not found on PATH")
    workdir = Path(workdir).resolve()
    # without the power pins (our library has no pg_pins; OpenSTA's reader does not take
    # `ifdef` and warned of every VPWR/VGND connection)
    verilog = re.sub(r"`ifdef USE_POWER_PINS.*?`endif\n", "", adder.verilog(), flags=re.S)
    lib_text = Path(lib.liberty).read_text()
    cell_of = {inst: d["cell"] for inst, d in adder.cells()}
    if driven is not None:
        inner = driven_instances(adder)
        outs_set = set(outputs(adder.width))
        port_nets = set(inputs(adder.width))
        on_ports = {inst: d for inst, d in adder.cells()
                    if any(n in port_nets for q, n in d["pins"].items() if q != d["out_pin"])}
        drive_out = [i for i, d in on_ports.items() if d["out_net"] in outs_set]
        if drive_out:
            raise EvadeError(f"{adder.name}: instance {drive_out[0]} on a macro port drives a "
                             f"macro output; its port edge is no output transition")
        from evade.cells.port_edge import with_port_edges
        lib_text = with_port_edges(lib_text, driven.port_edges,
                                   {cell_of[i] for i in on_ports})
        lib_text = merged_library(lib_text, Path(driven.liberty).read_text(),
                                  sorted({cell_of[i] for i in inner}))
        for inst in sorted(inner):
            new = cell_of[inst] + DRIVEN_SUFFIX
            verilog, n = re.subn(rf"^(\s+){re.escape(cell_of[inst])} {re.escape(inst)} \(",
                                 rf"\g<1>{new} {inst} (", verilog, flags=re.M)
            if n != 1:
                raise EvadeError(f"{adder.name}: instance {inst} not found once in its netlist")
            cell_of[inst] = new
    netlist = write_text(workdir / f"{adder.name}.v", verilog)
    lp = loading_pins(adder)
    drivers = {d["out_net"]: f"{inst}/{d['out_pin']}" for inst, d in adder.cells()}
    ins, outs_all = inputs(adder.width), outputs(adder.width)
    points = [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    vec_items, pin_caps = [], {}
    lv0, lv1 = all_levels(adder, vecs)
    cells = dict(adder.cells())
    ref = refpoint(slews, loads)
    multi = multi_group_cells(lib_text)
    needed: set = set()
    for k, v in enumerate(vecs):
        l0 = {n: bool(x[k]) for n, x in lv0.items()}
        l1 = {n: bool(x[k]) for n, x in lv1.items()}
        nets, outs = vector_loads(adder, lib.caps, v, lp, (l0, l1))
        states = instance_states(adder, multi, l0, l1, cell_of)
        needed |= {(c, tuple(sorted(st.items()))) for c, st in states.values()}
        cells_of = [x for inst, (c, st) in sorted(states.items())
                    for x in (inst, variant_name(c, st))]
        # instances with two or more switching inputs: each input's view of the others
        # resolved in Tcl by arrival order (inst cell {q kind v0 v1 ...})
        resolve = []
        for inst, (c, st) in sorted(states.items()):
            if sum(x == "x" for x in st.values()) < 2:
                continue
            d = cells[inst]
            ent = []
            for q in sorted(st):
                if st[q] == "x":
                    n = d["pins"][q]
                    ent += [q, "x", int(l0[n]), int(l1[n])]
                else:
                    ent += [q, "c", st[q], st[q]]
            o = d["out_net"]
            resolve += [inst, c, d["out_pin"], int(l0[o]), int(l1[o]), _tcl_list(ent)]
        for launch in ("rise", "fall"):
            if v.pin not in nets[launch]:
                raise EvadeError(f"{adder.name}: input {v.pin} loads no cell input")
            pin_caps.setdefault((v.pin, launch), {})[k] = nets[launch].pop(v.pin)
        case = []
        for p in ins:
            if p == v.pin:
                continue
            val = ((v.a if p[0] == "a" else v.b) >> int(p[2:-1])) & 1 if p != "cin" else v.cin
            case += [f"{{{p}}}", int(val)]
        cu_nets = {e: [x for n, c in sorted(nets[e].items()) for x in (f"{{{n}}}", f"{c:.6g}")]
                   for e in ("rise", "fall")}
        cu_outs = {e: [x for o, oe in outs[e].items()
                       for x in (f"{{{o}}}", f"{{{drivers[o]}}}", oe)] for e in ("rise", "fall")}
        vec_items.append(" ".join([str(k), f"{{{v.pin}}}", _tcl_list(case),
                                   _tcl_list(cu_nets["rise"]), _tcl_list(cu_nets["fall"]),
                                   _tcl_list(cu_outs["rise"]), _tcl_list(cu_outs["fall"]),
                                   _tcl_list(cells_of), _tcl_list(resolve)]))
    vlib = variant_library(lib_text, needed)
    variants = write_text(workdir / f"{name}.variants.lib", vlib)
    available = sorted(cell_blocks(vlib))
    params = workdir / f"{name}.compose.tcl"
    write_text(params, "\n".join([
        f"set lib {{{variants}}}", f"set netlist {{{netlist}}}",
        "set originals {" + " ".join(f"{inst} {cell_of[inst]}" for inst, _ in adder.cells()
                                     if cell_of[inst] in multi) + "}",
        f"set top {adder.name}", "set inputs {" + " ".join(f"{{{p}}}" for p in ins) + "}",
        "set outputs {" + " ".join(f"{{{p}}}" for p in outs_all) + "}",
        "set points {" + " ".join(f"{i} {j} {s:g} {c:g}" for i, j, s, c in points) + "}",
        f"set refpoint {{{ref[0]:g} {ref[1]:g}}}", f"set resolve_rounds {RESOLVE_ROUNDS}",
        "set available {" + " ".join(available) + "}",
        "set vectors {\n" + "\n".join(vec_items) + "\n}",
        f"source {{{TCL}}}", ""]))
    t0 = time.perf_counter()
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(params)], cwd=workdir,
                       capture_output=True, text=True)
    wall = time.perf_counter() - t0
    log = p.stdout + p.stderr
    write_text(params.with_suffix(".log"), log)
    if p.returncode != 0:
        raise EvadeError(f"OpenSTA composition of {adder.name} failed (exit {p.returncode}): "
                         f"{log.strip()[-300:]}")
    raw = parse_log(log, vecs, len(slews), len(loads), len(points),
                    f"OpenSTA composition of {adder.name} ({params.with_suffix('.log')})")
    return raw, pin_caps, wall


def parse_log(log: str, vecs, ns: int, nl: int, npoints: int, where: str) -> dict:
    """The R lines of tcl/views_compose.tcl -> {(pin, out): {table: {variant: array}}}, each
    point the value of the launch edge that makes that output edge. An unparsed line, a
    missing end line, a missing or non-positive value, or fewer lines than the vectors and
    points ask for is an error naming WHERE."""
    if "evade: compose done" not in log:
        raise EvadeError(f"{where}: the run did not reach its end line")
    raw: dict = {}
    seen = 0
    for line in log.splitlines():
        if line.startswith("evade: unsettled"):
            k, edge = line.split()[2:4]
            v = vecs[int(k)]
            raise EvadeError(f"{where}: vector {v.pin} variant {v.variant} input {edge}: the "
                             f"arrival order of its cells' switching inputs did not settle in "
                             f"{RESOLVE_ROUNDS} rounds")
        if not line.startswith("R "):
            if line.strip() and not line.startswith("evade:"):
                raise EvadeError(f"{where}: unparsed line '{line.strip()[:120]}'")
            continue
        f = line.split()
        if len(f) != 9:
            raise EvadeError(f"{where}: bad line '{line}'")
        try:
            k, i, j = int(f[1]), int(f[3]), int(f[4])
            arr, slew = float(f[7]), float(f[8])
        except ValueError:
            raise EvadeError(f"{where}: bad number in '{line}'") from None
        launch, o, oe = f[2], f[5], f[6]
        if not (0 <= k < len(vecs) and 0 <= i < ns and 0 <= j < nl and
                launch in ("rise", "fall") and oe in ("rise", "fall")):
            raise EvadeError(f"{where}: line out of range '{line}'")
        v = vecs[k]
        if not (np.isfinite(arr) and np.isfinite(slew) and arr > 0 and slew > 0):
            raise EvadeError(f"{where}: arc {v.pin}->{o} vector {v.variant} input {launch}, "
                             f"grid point ({i},{j}): arrival {arr}, slew {slew} (the vector "
                             f"does not reach the output)")
        for t, val in ((f"cell_{oe}", arr), (f"{oe}_transition", slew)):
            tab = raw.setdefault((v.pin, o), {}).setdefault(t, {}).setdefault(
                v.variant, np.full((ns, nl), np.nan))
            tab[i, j] = max(val, tab[i, j]) if np.isfinite(tab[i, j]) else val
        seen += 1
    want = sum(len(v.outputs) for v in vecs) * 2 * npoints
    if seen != want:
        raise EvadeError(f"{where}: {seen} of {want} arrivals read")
    return raw


def tables_of(raw: dict, pin_caps: dict, vecs, name: str) -> tuple[dict, dict]:
    """Point by point the largest over vectors (and which vector), as views/deck.collect."""
    arcs = {}
    for key, tabs in raw.items():
        arcs[key] = {}
        for t, per in tabs.items():
            var = sorted(per)
            stack = np.stack([per[v] for v in var])
            if np.isnan(stack).any():
                raise EvadeError(f"composed {name}: table {t} of {key[0]}->{key[1]} incomplete")
            arcs[key][t] = stack.max(axis=0).tolist()
            arcs[key].setdefault("worst_vector", {})[t] = np.array(var)[
                stack.argmax(axis=0)].tolist()
    caps = {}
    for (pin, edge), per in pin_caps.items():
        caps.setdefault(pin, {})[edge] = max(per.values())
    return arcs, caps


# the state key of the candidate vectors (evade/views/states.py KEYS): the electrical one,
# whose classes also split by the states of the cells loading a switching net and by the
# holds of static inputs (2,294 candidates against 374 logical ones for the 8-bit (1,2,4)
# adder), since every vector costs milliseconds here
VECTOR_KEY = "electrical"
# the candidate vectors of a fan-out vector, key and input, found once per process: they
# depend on the prefix graph's logic only, not on the sizes (72 s for every input of the 8-bit
# (1,2,4) adder here); a partial macro (pins) finds only its inputs'
_FOUND: dict = {}


def compose(kit, items, lib, workdir: Path, grid: str = "default", key: str = VECTOR_KEY,
            progress: bool = True, pins=None, driven=None, jobs=None) -> dict:
    """{cell: data dict} as views.run.characterise gives, composed; one OpenSTA run per
    distinct circuit (the candidate vectors found once per fan-out vector). pins: only the
    arcs from these inputs (a partial macro, for checks; an arc's tables depend on its own
    input's vectors only). driven: the driver-waveform library of the instances driven by
    cells (compose_tables). jobs: OpenSTA runs at a time (default: the cores)."""
    from evade.views.run import vector_rows
    from evade.views.states import cover
    if grid not in D.GRIDS:
        raise EvadeError(f"unknown grid '{grid}' (have {', '.join(D.GRIDS)})")
    slews, loads = D.GRIDS[grid]
    circuits: dict = {}
    for it in items:
        circuits.setdefault((it.fo, it.point.s), []).append(it)
    out, found = {}, _FOUND
    t_all = time.perf_counter()

    def candidates(it) -> tuple[list, dict]:
        """The candidate vectors of IT's inputs (PINS, else all) and {pin: (classes, n)}."""
        vecs, counts = [], {}
        for pin in (inputs(it.adder.width) if pins is None else
                    [p for p in inputs(it.adder.width) if p in pins]):
            fkey = (tuple(it.fo), it.adder.width, key, pin)
            if fkey not in found:
                found[fkey] = cover(it.adder, pin, key=key)
            vs, ncls = found[fkey]
            vecs += vs
            counts[pin] = (ncls, len(vs))
        return vecs, counts
    cands = {(its[0].fo, its[0].point.s): candidates(its[0]) for its in circuits.values()}

    def one(it):
        vecs = cands[(it.fo, it.point.s)][0]
        return vecs, compose_tables(kit, it.adder, lib, vecs, slews, loads,
                                    Path(workdir) / it.cell, it.cell, driven)
    # one OpenSTA process per circuit, as many at a time as the pool's jobs
    from concurrent.futures import ThreadPoolExecutor
    from evade.spice import default_jobs
    firsts = [its[0] for its in circuits.values()]
    with ThreadPoolExecutor(max(1, min(default_jobs(jobs), len(firsts)))) as ex:
        composed = list(ex.map(one, firsts))
    for n, (its, (vecs, (raw, pcaps, wall))) in enumerate(zip(circuits.values(), composed)):
        it = its[0]
        counts = cands[(it.fo, it.point.s)][1]
        arcs_t, caps = tables_of(raw, pcaps, vecs, it.cell)
        senses = timing_senses(it.adder)
        arcs = {}
        for (pin, o), tabs in arcs_t.items():
            if (pin, o) not in senses:
                raise EvadeError(f"composed {it.adder.name}: {pin}->{o} is no arc")
            arcs[f"{pin}->{o}"] = dict(tabs, sense=senses[(pin, o)])
        missing = [k for k in senses if f"{k[0]}->{k[1]}" not in arcs
                   and (pins is None or k[0] in pins)]
        if missing:
            raise EvadeError(f"composed {it.adder.name}: arcs {missing[:3]} not timed")
        area = sum(kit.cell(d["cell"]).area for _, d in it.adder.cells())
        nominal = (D._grid_index(slews, D.NOMINAL_SLEW, "slew"),
                   D._grid_index(loads, D.NOMINAL_LOAD, "load"))
        if progress:
            print(f"composed {it.cell}: {len(vecs)} vectors, {len(arcs)} arcs, "
                  f"{len(slews)}x{len(loads)} points in {wall:.1f} s "
                  f"({n + 1}/{len(circuits)})", flush=True)
        for x in its:
            out[x.cell] = dict(
                cell=x.cell, adder=x.adder.name, fo=list(x.fo), point=x.point.name,
                s=list(x.point.s), width=x.adder.width, W=x.width_cdl, D_model=x.point.D,
                area=area, cells=len(x.adder.cells()), slews=list(slews), loads=list(loads),
                nominal=list(nominal), nominal_slew=D.NOMINAL_SLEW,
                nominal_load=D.NOMINAL_LOAD, grid=grid, arcs=arcs, caps=caps,
                vectors=vector_rows(vecs),
                states=dict(vectors=f"composed ({key})", candidates=len(vecs),
                            classes=sum(c for c, _ in counts.values()), kept=len(vecs)),
                engine="composed", library=str(lib.liberty), library_hash=lib.summary["hash"],
                driven_library=str(driven.liberty) if driven is not None else "",
                driven_library_hash=driven.summary["hash"] if driven is not None else "",
                port_edges_hash=(driven.port_edges.summary["hash"] if driven is not None
                                 else ""),
                shared_with=[y.cell for y in its if y is not x],
                sessions=1, core_seconds=wall, session_wall_max=wall)
    for c in out.values():
        c["pool_elapsed"] = time.perf_counter() - t_all
    return out
