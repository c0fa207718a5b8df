"""Liberty, Verilog and SDF text of characterised macros, from templates/views_*.j2."""
from __future__ import annotations

import math
import re

from evade import EvadeError
from evade.spice import render
from evade.views.arcs import inputs, outputs

TEMPLATE = "evade_macro_tmpl"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SDF_INSTANCE = "dut"
SDF_DESIGN = "evade_top"


def made_by(c: dict) -> tuple[str, str]:
    """(engine, vector set) of a macro's data dict: the engine defaults to "spice", the
    vector set (states.vectors) to "classic", as macros written before either was recorded
    were made; a pair that names no method is an error naming the macro."""
    from evade.views.run import VECTOR_SETS
    from evade.views.states import KEYS
    engine = c.get("engine", "spice")
    vectors = (c.get("states") or {}).get("vectors", "classic")
    m = re.fullmatch(r"composed \((\w+)\)", vectors)
    if (engine == "spice" and vectors in VECTOR_SETS) or \
            (engine == "composed" and m and m.group(1) in KEYS):
        return engine, vectors
    raise EvadeError(f"macro {c.get('cell', '?')}: engine '{engine}' with vectors "
                     f"'{vectors}' is no method EVADE makes tables by")


def vector_rule(c: dict) -> str:
    """How each table point of the macro `c` (a data dict) was chosen: the one sentence the
    Liberty header and the datasheet both print, for every engine and vector set."""
    from evade.views.run import SCREEN_MARGIN, SCREEN_POINTS
    engine, kind = made_by(c)
    if engine == "composed":
        key = kind[len("composed ("):-1]
        return " ".join(f"""Each table point is the largest over every candidate vector of
        evade/views/states.py (the {key} state classes, no screening), each timed in the
        states it sets (case analysis, each loading pin's state capacitance).""".split())
    if kind == "classic":
        return " ".join("""Each table point is the larger of the two classic sensitising
        vectors of evade/views/arcs.py (the carry generated at the launch bit, or propagated
        through it, every higher bit propagating): not the worst over the arc's sensitising
        states (`--vectors classic`).""".split())
    extra = (", the static inputs of every cell loading a switching net and the hold of each "
             "static input (its driver's conducting paths)" if kind == "electrical" else "")
    first = f"""Each table point is the largest over the vectors run on the whole grid: every
    input's vectors holding every {kind == "electrical" and "electrical" or "logical"} state
    class of its arcs (evade/views/states.py: classes by the static side inputs of the
    switching cells in the output's fan-in{extra}, the switching nets and the output's sense;
    the two classic vectors of evade/views/arcs.py first), screened at grid points
    {list(SCREEN_POINTS)} (index_1, index_2), those within {100 * SCREEN_MARGIN:g} % of the
    worst at either kept"""
    added = (c.get("states") or {}).get("composition_added")
    if added is None:       # tables made before the composition screen (issue 36)
        second = (""". The classes leave out other states (the cells loading a switching
        net, the hold of static inputs) and the screening sees two grid points: a legal
        vector can lie above a table""" if kind != "electrical" else """. The screening sees
        two grid points: a legal vector can lie above a table""")
    else:
        # no count here: one sentence stands for every macro of a library or datasheet
        second = """; and every further vector the composition over EVADE's per-state cell
        library (evade/views/compose.py: every candidate of the electrical state classes,
        unscreened) found worst at some arc, table and grid point. A legal vector outside
        these can still lie above a table"""
    return " ".join((first + second + """. cell_rise and cell_fall of a non_unate arc cover
    both input edges.""").split())


def shared_vector_rule(cells: list[dict], what: str) -> str:
    """vector_rule of every macro of one library or datasheet (`what` names it): macros
    made by different engines or vector sets share no sentence, an error naming them."""
    made: dict = {}
    for c in cells:
        made.setdefault(made_by(c), []).append(c.get("cell", "?"))
    if len(made) != 1:
        raise EvadeError(f"{what} mixes macros made differently: " + "; ".join(
            f"engine {e}, vectors {v}: {', '.join(names)}"
            for (e, v), names in sorted(made.items())))
    return vector_rule(cells[0])


def _fmt(v: float) -> str:
    if not math.isfinite(v):
        raise EvadeError(f"Liberty/SDF value {v} is not a number")
    return f"{v:.6g}"


def _header_attr(header: str, name: str) -> str:
    m = re.search(rf"^\s*{name}\s*:\s*([^;]+);", header, re.M)
    if not m:
        raise EvadeError(f"kit Liberty header lacks '{name}'")
    return m.group(1).strip()


def _units(kit) -> dict:
    h = kit.conventions.header_text
    u = {k: _header_attr(h, k) for k in ("time_unit", "voltage_unit", "current_unit",
                                         "pulling_resistance_unit", "leakage_power_unit")}
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", h)
    if not m:
        raise EvadeError("kit Liberty header lacks 'capacitive_load_unit'")
    u["cap_value"], u["cap_name"] = m.group(1), m.group(2)
    return u


def _thresholds(conv) -> dict:
    names = ("input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    out = {}
    for n in names:
        edge = n.rsplit("_", 1)[1]
        if n.startswith("slew"):
            lo, hi = conv.slew_thresholds(edge)
            v = lo if "lower" in n else hi
        else:
            v = conv.delay_threshold(edge, n.split("_")[0])
        out[n] = f"{100 * v:.6g}"
    return out


def sum_functions(width: int) -> dict[str, str]:
    """{output pin: Liberty function} of a width-bit adder over a, b, cin: s[i] = a[i] ^ b[i]
    ^ c(i), c(i+1) = a[i] b[i] | (a[i] | b[i]) c(i), c(0) = cin, cout = c(width); the carries
    nested, so the longest string grows linearly with the width."""
    carry, out = "cin", {}
    for i in range(width):
        a, b = f"a[{i}]", f"b[{i}]"
        out[f"s[{i}]"] = f"({a} ^ {b} ^ {carry})" if i else f"({a} ^ {b} ^ cin)"
        carry = f"(({a} & {b}) | (({a} | {b}) & {carry}))"
    out["cout"] = carry
    return out


def liberty_text(kit, name: str, cells: list[dict], bus: bool, command: str) -> str:
    """cells: characterised data dicts (see evade.views.run.characterise)."""
    conv = kit.conventions
    first = cells[0]
    width = first["width"]
    for c in cells:
        if (c["slews"], c["loads"], c["width"]) != (first["slews"], first["loads"], width):
            raise EvadeError(f"library {name}: cell {c['cell']} has a different grid or width")
    out_cells = []
    functions = sum_functions(width)
    for c in cells:
        in_groups, out_groups = [], []
        for base in ("a", "b", "cin"):
            pins = [f"{base}[{i}]" for i in range(width)] if base != "cin" else ["cin"]
            plist = []
            for p in pins:
                cap = c["caps"][p]
                plist.append(dict(name=p, capacitance=_fmt(max(cap["rise"], cap["fall"])),
                                  rise=_fmt(cap["rise"]), fall=_fmt(cap["fall"])))
            in_groups.append(dict(name=base, pins=plist, bus=bus and base != "cin",
                                  indent="    " if bus and base != "cin" else ""))
        for base in ("s", "cout"):
            pins = [f"s[{i}]" for i in range(width)] if base == "s" else ["cout"]
            plist = []
            for o in pins:
                timing = []
                for p in inputs(width):
                    arc = c["arcs"].get(f"{p}->{o}")
                    if arc is None:
                        continue
                    tables = [dict(name=t, rows=[", ".join(_fmt(v) for v in row)
                                                 for row in arc[t]]) for t in TABLES]
                    timing.append(dict(pin=p, sense=arc["sense"], tables=tables))
                plist.append(dict(name=o, timing=timing, function=functions[o]))
            out_groups.append(dict(name=base, pins=plist, bus=bus and base != "cout",
                                   indent="    " if bus and base != "cout" else ""))
        out_cells.append(dict(name=c["cell"], area=_fmt(c["area"]), in_groups=in_groups,
                              out_groups=out_groups,
                              comment=(f"{c['adder']} fo=({','.join(map(str, c['fo']))}) "
                                       f"point '{c['point']}' s=({','.join(map(str, c['s']))}), "
                                       f"{len(c['arcs'])} arcs, {c['cells']} kit cells")))
    text = render("views_liberty.lib.j2", name=name, command=command, kit=kit.name,
                  model_lib=kit.desc["model_lib"], model_section=kit.desc["model_section"],
                  kit_liberty=kit.desc["liberty"], temperature=_fmt(conv.nom_temperature),
                  voltage=_fmt(conv.nom_voltage), units=_units(kit), th=_thresholds(conv),
                  slew_derate=_fmt(conv.slew_derate),
                  op_name=_header_attr(conv.header_text, "default_operating_conditions").strip('"'),
                  lut_template=TEMPLATE, index_1=", ".join(_fmt(v) for v in first["slews"]),
                  index_2=", ".join(_fmt(v) for v in first["loads"]),
                  time_unit=_units(kit)["time_unit"].strip('"'),
                  cap_name=_units(kit)["cap_name"],
                  vector_rule=shared_vector_rule(cells, f"library {name}"),
                  nominal_slew=first["nominal_slew"], nominal_load=first["nominal_load"],
                  bus=bus, bus_type=f"evade_bus{width}", width=width, cells=out_cells,
                  # the design-rule limits a macro was characterised for: its tables end
                  # at the last slew and load indices, and OpenSTA extrapolates past them
                  # silently unless the pins state them
                  max_transition=_fmt(max(first["slews"])),
                  max_capacitance=_fmt(max(first["loads"])),
                  composed=made_by(first)[0] == "composed")
    return text


def nominal_paths(c: dict) -> list[dict]:
    """(src, dst, rise, fall) at the nominal grid point, in time units, per arc."""
    i, j = c["nominal"]
    out = []
    for key, arc in c["arcs"].items():
        src, dst = key.split("->")
        rise, fall = arc["cell_rise"][i][j], arc["cell_fall"][i][j]
        _fmt(rise), _fmt(fall)        # a NaN is never written into a specify block or an SDF
        out.append(dict(src=src, dst=dst, rise=f"{rise:.4f}", fall=f"{fall:.4f}"))
    order = {p: k for k, p in enumerate(inputs(c["width"]) + outputs(c["width"]))}
    out.sort(key=lambda p: (order[p["src"]], order[p["dst"]]))
    return out


def verilog_text(kit, c: dict, liberty_name: str) -> str:
    ts = _header_attr(kit.conventions.header_text, "time_unit").strip('"')
    w = c["width"]

    def esc(p):
        return f"\\{p} " if "[" in p else p

    def bits(base):
        return [esc(f"{base}[{i}]") for i in reversed(range(w))]

    return render("views_verilog.v.j2", timescale=ts, esc=esc, bits=bits, name=c["cell"], width=c["width"],
                  comment=f"fo=({','.join(map(str, c['fo']))}) point '{c['point']}'",
                  nominal_slew=c["nominal_slew"], nominal_load=c["nominal_load"],
                  liberty=liberty_name, paths=nominal_paths(c))


def sdf_text(kit, c: dict, icarus: bool = False) -> str:
    """Plain IOPATH rise/fall per arc. OpenSTA wants bus bits (a[3]); Icarus's SDF reader
    rejects bit selects, so its copy names the model's escaped scalars (a\\[3\\])."""
    conv = kit.conventions
    ts = _header_attr(conv.header_text, "time_unit").strip('"')
    return render("views_sdf.sdf.j2", design=SDF_DESIGN, cell=c["cell"], instance=SDF_INSTANCE,
                  voltage=_fmt(conv.nom_voltage), temperature=_fmt(conv.nom_temperature),
                  timescale=ts, paths=_esc_paths(nominal_paths(c)) if icarus else nominal_paths(c))


def _esc_paths(paths):
    def e(p):
        return p.replace("[", "\\[").replace("]", "\\]")
    return [dict(p, src=e(p["src"]), dst=e(p["dst"])) for p in paths]


def top_text(c: dict) -> str:
    """One-instance wrapper design (for OpenSTA/Yosys and the SDF's INSTANCE)."""
    return render("views_top.v.j2", design=SDF_DESIGN, instance=SDF_INSTANCE, cell=c["cell"],
                  width=c["width"])
