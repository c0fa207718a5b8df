"""Deliberate test bugs: edit functions that plant one fault into a COPY of an artifact.

Nothing here is product code. Each function takes an artifact (a deck's text, a size vector,
a Liberty's text, the source of a product module) and returns a faulty copy; tests/test_plants.py
runs the product's own check (evade/check/prove.py) on the clean artifact and on the copy, and
asserts by value that the check leaves its gate on the named arc; the plants of the composed
engine and of the macro Liberty writer are caught by the tests their docstrings name. NAMES
lists every plant; each has a row plant.NAME in spec.toml (tests/test_unmet.py checks that).
"""
from __future__ import annotations

import re

NAMES = ("a21oi-nmos-length", "s-row-factor", "swap-cin-cout", "swap-rise-fall", "unit-1000",
         "wrong-sense", "transistor-length", "compose-switching-loads", "compose-best-vector",
         "compose-ramp-inner", "compose-input-slew", "liberty-transposed",
         "compose-min-for-max", "compose-port-edge-dropped",
         "liberty-sense-inverted", "liberty-sense-one-arc", "liberty-sense-dropped",
         "liberty-macro-tables-shifted")


# ---- transistor netlists ------------------------------------------------------------------
def lengthened_subckt(kit, cell: str, new_name: str, gate_pin: str, kind: str,
                      factor: float) -> str:
    """Deliberate test bug (helper): the kit's subckt of `cell` renamed `new_name`, with the
    channel length of the first `kind` (nfet/pfet) device gated by `gate_pin` multiplied by
    `factor`. Caught by whichever check its caller names."""
    text = kit.subckt_text(cell)
    full = kit.full_name(cell)
    text, n1 = re.subn(rf"(\.subckt\s+){re.escape(full)}\b", rf"\g<1>{new_name}", text,
                       flags=re.I)
    text, n2 = re.subn(rf"(\.ends)\s+{re.escape(full)}\b", rf"\g<1> {new_name}", text,
                       flags=re.I)
    assert n1 == 1, f"no .subckt {full} in the kit netlist"
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "XxMm" and tok[2] == gate_pin and kind in ln:
            m = re.search(r"\bl=([0-9.eE+-]+)", ln)
            assert m, f"{full}: device {tok[0]} has no l="
            lines[k] = ln[:m.start(1)] + f"{float(m.group(1)) * factor:g}" + ln[m.end(1):]
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {kind} gated by {gate_pin} in {full}")


def use_subckt(deck: str, kit, cell: str, sub: str, new_name: str,
               instance: str | None = None) -> str:
    """Deliberate test bug (helper): the deck with the instances of `cell` (only the instance
    INSTANCE, if given: named X<INSTANCE> in a macro deck's copies, ..._<INSTANCE> in a
    three-path deck's routes) pointed at `sub`, added after the deck's includes."""
    full = kit.full_name(cell)
    out, n = [], 0
    for ln in deck.splitlines():
        name = ln.split()[0] if ln.split() else ""
        if ln.startswith(("X", "x")) and ln.split()[-1] == full and \
                (instance is None or name[1:] == instance or name.endswith("_" + instance)):
            ln = ln[: ln.rfind(full)] + new_name
            n += 1
        out.append(ln)
        if ln.startswith(".include"):
            out.append(sub)
    assert n, f"no instance of {full}{' ' + instance if instance else ''} in the deck"
    return "\n".join(out) + "\n"


# The specification's a21oi fault: DOUBLED, never more (a stronger fault to get a catch is not
# allowed; what x2 does is measured and reported, caught or not).
A21OI_LENGTH_FACTOR = 2.0
A21OI_INSTANCE = "C2_4_G"        # the a21oi_1 on Path 1 of the 8-bit (1,2,4) adder
A21OI_PIN = "A2"                 # its lateral (cin-side) input on that path


def a21oi_nmos_length_x2(kit, deck: str) -> str:
    """Deliberate test bug: a deck of the 8-bit (1,2,4) adder at minimum size (whole-adder
    macro copies, or a three-path deck) with the a21oi_1 at C2_4_G replaced by a copy whose
    NMOS gated by A2 (the cin-side, lateral input of Path 1) has twice the channel length.
    Check that must catch it: the sample macro's arcs into cout at a slew and load its
    tables never saw against these decks (the gate of macro arcs at unseen points, 5 %),
    evade/check/prove.py point_checks (tests/test_plants.py test_a21oi_nmos_length_x2)."""
    name = kit.full_name("a21oi_1") + "_planted"
    sub = lengthened_subckt(kit, "a21oi_1", name, A21OI_PIN, "nfet", A21OI_LENGTH_FACTOR)
    return use_subckt(deck, kit, "a21oi_1", sub, name, instance=A21OI_INSTANCE)


def inv_pmos_length_x2(kit, deck: str) -> str:
    """Deliberate test bug: an inv_1 cell deck with every inv_1 pointed at a copy whose PMOS
    has twice the channel length. Check that must catch it: our inv_1 tables against
    ngspice at unseen points (unseen-cell gate, 5 %), evade/check/prove.py
    cell_unseen_checks."""
    name = kit.full_name("inv_1") + "_planted"
    sub = lengthened_subckt(kit, "inv_1", name, "A", "pfet", 2.0)
    return use_subckt(deck, kit, "inv_1", sub, name)


# ---- size vectors -------------------------------------------------------------------------
def s_row_factor_one(s: tuple) -> tuple:
    """Deliberate test bug: row 1 of the S matrix gets size factor 1 instead of s(1) (the
    size vector (4, 4) of the 8-bit (1,2,4) adder's minimum-delay point becomes (1, 4)).
    Check that must catch it: the Path 1 three-path delay against the claimed point's
    (timed-path gate, 10 %), evade/check/prove.py path_checks."""
    assert s[0] != 1, f"s(1) is already 1 in {s}: no fault to plant"
    return (1,) + tuple(s[1:])


# ---- macro Liberty ------------------------------------------------------------------------
def _timing_group_span(text: str, frm: str, to: str) -> tuple[int, int]:
    """Character span of the timing group of arc frm -> to (output bus/pin `to`)."""
    base = to.split("[")[0]   # a bus member's timing sits in its bus group
    m = re.search(rf'(bus|pin)\s*\(\s*"?{re.escape(base)}"?\s*\)\s*\{{', text)
    assert m, f"output {to} not in the Liberty"
    for t in re.finditer(r"timing\s*\(\s*\)\s*\{", text[m.end():]):
        start = m.end() + t.start()
        depth, i = 0, m.end() + t.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        if re.search(rf'related_pin\s*:\s*"{re.escape(frm)}"', text[start:i + 1]):
            return start, i + 1
    raise AssertionError(f"no timing group {frm}->{to}")


def swap_rise_fall(lib_text: str, frm: str, to: str) -> str:
    """Deliberate test bug: cell_rise <-> cell_fall and rise_transition <-> fall_transition
    swapped in the timing group frm -> to of a macro Liberty. Check that must catch it:
    OpenSTA on the Liberty against the macro's SPICE table values (timed-path gate, 10 %),
    evade/check/prove.py liberty_sta_checks, where rise and fall differ by more than 10 %."""
    s, e = _timing_group_span(lib_text, frm, to)
    block = lib_text[s:e]
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        block = block.replace(a, "@@").replace(b, a).replace("@@", b)
    assert block != lib_text[s:e], f"nothing swapped in {frm}->{to}"
    return lib_text[:s] + block + lib_text[e:]


def time_unit_1ps(lib_text: str) -> str:
    """Deliberate test bug: time_unit "1ns" written "1ps" (every delay off by 1000). Check
    that must catch it: OpenSTA on the Liberty against the macro's SPICE table values
    (timed-path gate, 10 %), evade/check/prove.py liberty_sta_checks."""
    new, n = re.subn(r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', lib_text)
    assert n == 1, 'time_unit "1ns" not found once'
    return new


def sense_negative(lib_text: str, frm: str, to: str) -> str:
    """Deliberate test bug: timing_sense of frm -> to written negative_unate where it is
    positive_unate. Check that must catch it: OpenSTA on the Liberty against the macro's
    SPICE table values with different rise and fall input slews (timed-path gate, 10 %),
    evade/check/prove.py liberty_sta_checks."""
    s, e = _timing_group_span(lib_text, frm, to)
    block, n = re.subn(r"timing_sense\s*:\s*\"?positive_unate\"?",
                       "timing_sense : negative_unate", lib_text[s:e])
    assert n == 1, f"{frm}->{to} is not positive_unate in this Liberty"
    return lib_text[:s] + block + lib_text[e:]


# ---- the composed engine's code (evade/views/compose.py), patched in a copy ------------------
def _patched_module(source: str, old: str, new: str, name: str):
    """Deliberate test bug (helper): a module made from SOURCE with OLD replaced by NEW once;
    the product's module is not touched."""
    import types
    assert source.count(old) == 1, f"{name}: the line to patch is not in the source once"
    mod = types.ModuleType(name)
    exec(compile(source.replace(old, new), f"<{name}>", "exec"), mod.__dict__)
    return mod


def compose_switching_loads(source: str):
    """Deliberate test bug: a copy of evade/views/compose.py that loads every switching net
    with each loading pin's largest capacitance over its side states (the switching,
    Miller-charged value of the Liberty pin), whatever state the vector holds the loading
    cell in. Caught by the composed sample against the committed SPICE sample."""
    return _patched_module(source, "total += pin_state_cap(caps, cell, p, side, edge)",
                           "total += max(e[edge] for e in caps[cell][p].values())",
                           "compose_switching_loads")


def compose_best_vector(source: str):
    """Deliberate test bug: a copy of evade/views/compose.py whose table points take the
    smallest over the arc's vectors (the best state for the worst). Caught by the composed
    sample against the committed SPICE sample."""
    return _patched_module(source, "arcs[key][t] = stack.max(axis=0).tolist()",
                           "arcs[key][t] = stack.min(axis=0).tolist()", "compose_best_vector")


def compose_ramp_inner(source: str):
    """Deliberate test bug: a copy of evade/views/compose.py that times every instance by the
    linear-ramp cell tables, the instances driven by cells included (their input edges are
    cell edges, which the driver-waveform library stands for). Caught by the composed sample
    against the committed SPICE sample."""
    return _patched_module(source, "inner = driven_instances(adder)", "inner = set()",
                           "compose_ramp_inner")


def compose_input_slew_06(tcl_text: str) -> str:
    """Deliberate test bug: a copy of tcl/views_compose.tcl whose loop over the grid points
    gives each timed input 0.6 times the point's input slew (every composed table timed at
    the wrong slew; at the nominal point the effect is smallest). Caught by the composed
    macro against SPICE of its worst vectors at the grid's last point, slew and load both off
    the nominal (the composed referee's gate, evade/views/referee.py)."""
    old = "      set_input_transition $slew [get_ports $pin]\n"
    assert tcl_text.count(old) == 1, "the grid loop's set_input_transition is not there once"
    return tcl_text.replace(old, "      set_input_transition [expr {0.6 * $slew}] "
                                 "[get_ports $pin]\n")


def compose_min_for_max(tcl_text: str) -> str:
    """Deliberate test bug: a copy of tcl/views_compose.tcl that reads OpenSTA's earliest
    arrival and slew (arrival_min_, slew_min_) wherever it should read the latest
    (arrival_max_, slew_max_): min for max in every composed table (case c-8's plant).
    Caught by the composed sample against the committed SPICE sample at every arc and grid
    point (tests/test_compose_sample.py)."""
    n = tcl_text.count("arrival_max_") + tcl_text.count("slew_max_")
    assert n >= 2, "the latest arrival and slew are not read"
    return tcl_text.replace("arrival_max_", "arrival_min_").replace("slew_max_", "slew_min_")


def compose_port_edge_dropped(source: str):
    """Deliberate test bug: a copy of evade/views/compose.py that hands on the linear-ramp
    tables' 20-80 % output transition at the cells on macro ports instead of their port edges
    (evade/cells/port_edge.py): the composition issue 45 found 6.5 % above transistor level.
    Caught by case c-8's arcs against the committed SPICE sample."""
    return _patched_module(source, "lib_text = with_port_edges(lib_text, driven.port_edges,",
                           "lib_text = (lambda t, *_: t)(lib_text, driven.port_edges,",
                           "compose_port_edge_dropped")


# ---- the macro Liberty writer (evade/views/writers.py), patched in a copy --------------------
def liberty_transposed(source: str):
    """Deliberate test bug: a copy of evade/views/writers.py whose liberty_text writes every
    table with its rows and columns exchanged (load-major, while index_1 still lists the
    slews): at the nominal point the value stays, off it the other corner's value is read.
    Caught by the written Liberty read back against the independent macro simulation at
    every grid point (tests/test_indep_macro.py)."""
    return _patched_module(source, "for row in arc[t]]) for t in TABLES]",
                           "for row in zip(*arc[t])]) for t in TABLES]", "liberty_transposed")


# the line of liberty_text that hands each arc's sense to the template
_SENSE_LINE = 'timing.append(dict(pin=p, sense=arc["sense"], tables=tables))'


def liberty_sense_inverted(source: str):
    """Deliberate test bug: a copy of evade/views/writers.py whose liberty_text writes
    negative_unate where an arc is positive_unate and positive_unate where it is
    negative_unate (case c-9's writer fault: in an adder's macros every arc into cout turns
    negative_unate, the non_unate arcs into s stay). Caught by the timing_sense of every arc
    of the written Liberty, read back, against the adder's function by integer addition
    (tests/test_indep_macro.py)."""
    swapped = ('timing.append(dict(pin=p, sense={"positive_unate": "negative_unate", '
               '"negative_unate": "positive_unate"}.get(arc["sense"], arc["sense"]), '
               'tables=tables))')
    return _patched_module(source, _SENSE_LINE, swapped, "liberty_sense_inverted")


SENSE_ONE_ARC = "a[3]->s[5]"       # non_unate in an 8-bit adder


def liberty_sense_one_arc(source: str):
    """Deliberate test bug: a copy of evade/views/writers.py whose liberty_text writes the
    arc SENSE_ONE_ARC (a[3] -> s[5]) positive_unate in the library's last macro only; every
    other arc of that macro and every arc of the others keeps its sense. Caught by the same
    check as liberty_sense_inverted, which must name the one wrong arc among all."""
    one = ('timing.append(dict(pin=p, sense=("positive_unate" if c is cells[-1] and '
           f'f"{{p}}->{{o}}" == "{SENSE_ONE_ARC}" else arc["sense"]), tables=tables))')
    return _patched_module(source, _SENSE_LINE, one, "liberty_sense_one_arc")


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    """Character span of the group cell (CELL) of a Liberty."""
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    assert m, f"cell {cell} not in the Liberty"
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return m.start(), i + 1
        i += 1


def sense_dropped(lib_text: str, cell: str, frm: str, to: str) -> str:
    """Deliberate test bug: the timing_sense line of the arc frm -> to of the macro CELL
    removed from a copy of a written Liberty (a reader then infers the sense from the
    function, or takes non_unate); the other macros and arcs keep theirs. Caught by the
    timing_sense of every arc of the Liberty read back against the adder's function
    (tests/test_indep_macro.py)."""
    cs, ce = _cell_span(lib_text, cell)
    s, e = _timing_group_span(lib_text[cs:ce], frm, to)
    block, n = re.subn(r"\n[ \t]*timing_sense\s*:[^;]*;", "", lib_text[cs:ce][s:e])
    assert n == 1, f"{cell}: {frm}->{to} has no timing_sense once"
    return lib_text[:cs + s] + block + lib_text[cs + e:]


def liberty_macro_tables_shifted(source: str):
    """Deliberate test bug: a copy of evade/views/writers.py whose liberty_text writes the
    fourth macro of a library (of five or more) with the fifth macro's timing groups (its
    arcs' tables and senses) under the fourth's name, pins and area; every other macro keeps
    its own. In make run's library knowles_w8_fo1_2_4_p4 (sizes (2,2)) then carries the tables
    of knowles_w8_fo1_2_4_p5 (case c-11). Caught by every written macro read back against the
    data its referee judged and that referee's SPICE runs, and by case c-11's own runs of the
    p4 circuit (tests/test_written_macros.py)."""
    return _patched_module(source, 'arc = c["arcs"].get(f"{p}->{o}")',
                           'arc = (cells[4] if len(cells) > 4 and c is cells[3] else c)'
                           '["arcs"].get(f"{p}->{o}")', "liberty_macro_tables_shifted")
