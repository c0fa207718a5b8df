"""Structural and unit check of a characterised Liberty library (liberty-parser round trip).

Rejects, naming the cell/pin/arc: a missing timing_sense/related_pin, a missing table or one
whose size differs from its indices or its template, declared units differing from the kit
header, and values implausible for the declared units (a unit off by 1000).

Plausibility bounds are physical, for a standard-cell library (in SI units after applying the
declared unit): pin capacitance 0.01 fF..1 pF; load index 0.01 fF..100 pF; delays and
transitions up to 100 ns with the largest transition at least 1 ps; and the slope of a
transition table along load, time/capacitance = the output's effective resistance, between
10 ohm and 1 Mohm (an inv_1 measures ~10 kohm, a _4 cell a few kohm).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.kit.kit import _UNIT_SCALE, _unit

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PIN_CAP = (0.01e-15, 1e-12)
LOAD = (0.01e-15, 100e-12)
TIME_MAX = 100e-9
TRANSITION_MIN = 1e-12
R_EFF = (10.0, 1e6)


def _floats(text) -> np.ndarray:
    s = str(text).replace('"', " ").replace("\\", " ")
    return np.array([float(x) for x in re.split(r"[,\s]+", s.strip()) if x])


def _q(x) -> str:
    return str(x).strip().strip('"')


def _attr_all(group, name):
    return [a.value for a in group.attributes if a.name == name]


def _index(group, name):
    v = group.get(name)
    if v is None:
        return None
    try:
        return np.asarray(group.get_array(name), float).ravel()
    except Exception:
        return _floats(v)


def _units(lib) -> dict[str, float]:
    out = {}
    for name in ("time_unit", "voltage_unit"):
        v = lib.get(name)
        if v is None:
            raise EvadeError(f"library lacks {name}")
        out[name] = _unit(_q(v))
    for a in lib.attributes:
        if a.name == "capacitive_load_unit":
            val, unit = a.value
            out["capacitive_load_unit"] = float(val) * _UNIT_SCALE[_q(unit).lower()]
    if "capacitive_load_unit" not in out:
        raise EvadeError("library lacks capacitive_load_unit")
    return out


def check_liberty(path, kit=None) -> dict:
    """Parse `path` and check it; returns counts. Raises EvadeError listing the problems."""
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:
        raise EvadeError(f"{path}: liberty-parser cannot read it: {str(e).splitlines()[0][:160]}") from None
    problems: list[str] = []
    u = _units(lib)
    if kit is not None:
        conv = kit.conventions
        for name, want in (("time_unit", conv.time_unit), ("voltage_unit", conv.voltage_unit),
                           ("capacitive_load_unit", conv.cap_unit)):
            if abs(u[name] / want - 1) > 1e-9:
                problems.append(f"library: {name} {u[name]:g} differs from the kit header's {want:g}")
        for attr in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                     "output_threshold_pct_rise", "output_threshold_pct_fall",
                     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
            key = attr.replace("_pct", "").replace("slew_lower_threshold", "slew_lower") \
                      .replace("slew_upper_threshold", "slew_upper")
            want = getattr(conv, key) * 100
            got = lib.get(attr)
            if got is None or abs(float(got) - want) > 1e-9:
                problems.append(f"library: {attr} {got} differs from the kit header's {want:g}")
        got = lib.get("slew_derate_from_library")
        if got is None or abs(float(got) - conv.slew_derate) > 1e-12:
            problems.append(f"library: slew_derate_from_library {got} differs from the kit "
                            f"header's {conv.slew_derate:g}")
    tu, cu = u["time_unit"], u["capacitive_load_unit"]
    templates = {_q(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    n_cells = n_arcs = 0
    for cell in lib.get_groups("cell"):
        cname = _q(cell.args[0])
        n_cells += 1
        if cell.get("area") is None:
            problems.append(f"cell {cname}: no area")
        pins = {_q(p.args[0]): p for p in cell.get_groups("pin")}
        caps = []
        for pname, p in pins.items():
            if _q(p.get("direction")) != "input":
                continue
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                v = p.get(attr)
                if v is None:
                    problems.append(f"cell {cname}, pin {pname}: no {attr}")
                    continue
                c = float(v) * cu
                caps.append(c)
                if not PIN_CAP[0] <= c <= PIN_CAP[1]:
                    problems.append(f"cell {cname}, pin {pname}: {attr} {float(v):g} x "
                                    f"{cu:g} F = {c:.3g} F is implausible for a pin "
                                    f"(declared capacitive_load_unit)")
        outs = [p for p in pins.values() if _q(p.get("direction")) == "output"]
        if not outs:
            problems.append(f"cell {cname}: no output pin")
        for op in outs:
            oname = _q(op.args[0])
            if op.get("function") is None:
                problems.append(f"cell {cname}, pin {oname}: no function")
            timings = op.get_groups("timing")
            if not timings:
                problems.append(f"cell {cname}, pin {oname}: no timing group")
            for k, t in enumerate(timings):
                n_arcs += 1
                rp, ts = t.get("related_pin"), t.get("timing_sense")
                arc = (f"cell {cname}, arc {_q(rp) if rp is not None else '?'}->{oname}"
                       f" ({_q(ts) if ts is not None else f'timing group {k + 1}'})")
                if rp is None:
                    problems.append(f"{arc}: no related_pin")
                elif _q(rp) not in pins:
                    problems.append(f"{arc}: related_pin {_q(rp)} is not a pin of the cell")
                if ts is None:
                    problems.append(f"{arc}: no timing_sense")
                found = {_q(g.group_name): g for g in t.groups}
                for name in TABLES:
                    g = found.get(name)
                    if g is None:
                        problems.append(f"{arc}: {name} table missing")
                        continue
                    problems += _check_table(arc, name, g, templates, tu, cu)
    if n_arcs == 0:
        problems.append("library has no timing arcs")
    if problems:
        more = f" (+{len(problems) - 5} more)" if len(problems) > 5 else ""
        raise EvadeError(f"{path}: " + "; ".join(problems[:5]) + more)
    return {"cells": n_cells, "arcs": n_arcs, "units": u}


def _check_table(arc, name, g, templates, tu, cu) -> list[str]:
    out = []
    tname = _q(g.args[0]) if g.args else ""
    tmpl = templates.get(tname)
    if tmpl is None:
        return [f"{arc}: {name} uses undeclared template '{tname}'"]
    i1 = _index(g, "index_1")
    i2 = _index(g, "index_2")
    t1, t2 = _index(tmpl, "index_1"), _index(tmpl, "index_2")
    i1 = i1 if i1 is not None else t1
    i2 = i2 if i2 is not None else t2
    if i1 is None or i2 is None:
        return [f"{arc}: {name} has no index_1/index_2"]
    if t1 is not None and len(i1) != len(t1) or t2 is not None and len(i2) != len(t2):
        out.append(f"{arc}: {name} indices {len(i1)}x{len(i2)} differ from template "
                   f"{tname} {len(t1)}x{len(t2)}")
    try:
        vals = np.asarray(g.get_array("values"), float)
    except Exception:
        return out + [f"{arc}: {name} has no readable values"]
    if vals.shape != (len(i1), len(i2)):
        return out + [f"{arc}: {name} values {vals.shape} do not match indices "
                      f"{len(i1)}x{len(i2)}"]
    if not np.all(np.isfinite(vals)):
        return out + [f"{arc}: {name} has non-finite values"]
    loads = i2 * cu
    if not (LOAD[0] <= loads.min() and loads.max() <= LOAD[1]):
        out.append(f"{arc}: {name} load index up to {i2.max():g} x {cu:g} F is implausible "
                   f"(declared capacitive_load_unit)")
    if np.abs(vals).max() * tu > TIME_MAX or (name.endswith("transition")
                                              and vals.max() * tu < TRANSITION_MIN):
        out.append(f"{arc}: {name} values up to {np.abs(vals).max():g} x {tu:g} s are "
                   f"implausible (declared time_unit)")
    if name.endswith("transition") and len(i2) > 1:
        r = (vals[0, -1] - vals[0, 0]) * tu / ((i2[-1] - i2[0]) * cu)
        if not R_EFF[0] <= r <= R_EFF[1]:
            out.append(f"{arc}: {name} slope along load {r:.3g} ohm is implausible for the "
                       f"declared time_unit/capacitive_load_unit")
    return out
