"""Write the characterised cells as one Liberty library (templates/cells_library.lib.j2)."""
from __future__ import annotations

import math
import re
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.cells.deck import cin_slew_index
from evade.cells.waveform import liberty_groups
from evade.cells.grid import LOAD_MAX_PER_DRIVE, LOAD_MIN, POSITIONS, SLEW_MIN, max_transition
from evade.spice import render

LIB_NAME = "sky130_fd_sc_hd_tt_evade"

_TIME = {1e-15: "1fs", 1e-12: "1ps", 1e-9: "1ns", 1e-6: "1us", 1e-3: "1ms", 1.0: "1s"}
_VOLT = {1e-3: "1mV", 1.0: "1V"}
_CAP = {1e-15: "ff", 1e-12: "pf", 1e-9: "nf", 1e-6: "uf"}


def _name(table: dict, value: float, what: str) -> str:
    for k, v in table.items():
        if abs(value / k - 1) < 1e-9:
            return v
    raise EvadeError(f"kit header {what} {value:g} has no Liberty spelling here")


def units(conv) -> dict:
    return {"time": _name(_TIME, conv.time_unit, "time_unit"),
            "voltage": _name(_VOLT, conv.voltage_unit, "voltage_unit"),
            "cap_value": "1.0", "cap_name": _name(_CAP, conv.cap_unit, "capacitive_load_unit")}


def fmt(x: float) -> str:
    if not math.isfinite(x):
        raise EvadeError(f"Liberty value {x} is not a number")
    return f"{x:.7g}" if abs(x) >= 1e-4 or x == 0 else f"{x:.6e}"


def _row(values) -> str:
    return ", ".join(fmt(v) for v in values)


def render_library(kit, cells, name: str = LIB_NAME, waveform=None) -> str:
    """waveform: the normalised driver waveform the tables were measured with (its
    `normalized_driver_waveform` groups and each cell's driver_waveform_rise/fall)."""
    conv = kit.conventions
    th = {f"{side}_threshold_pct_{e}": f"{getattr(conv, f'{side}_threshold_{e}') * 100:g}"
          for side in ("input", "output") for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        lo, hi = conv.slew_thresholds(e)
        th[f"slew_lower_threshold_pct_{e}"] = f"{lo * 100:g}"
        th[f"slew_upper_threshold_pct_{e}"] = f"{hi * 100:g}"
    cells_ctx = []
    n_points = None
    for cd in cells:
        n_points = cd.slews.size * cd.loads.size
        groups = []
        for g in cd.groups:
            if len(g.states) > 1:
                worst = "; ".join(f"{t}: " + ", ".join(f"{k} at {n}" for k, n in w.items())
                                  for t, w in g.worst_of.items())
                comment = (f"{g.pin} {g.timing_sense}: worst of {len(g.states)} states "
                           f"({', '.join(s.key for s in g.states)}); {worst}")
            else:
                comment = f"{g.pin} {g.timing_sense}: state {g.states[0].key}" + (
                    f" ({g.when})" if g.when else "")
            groups.append({"pin": g.pin, "sense": g.timing_sense, "when": g.when,
                           "comment": comment,
                           "tables": [{"name": t, "rows": [_row(r) for r in g.tables[t]]}
                                      for t in ("cell_rise", "rise_transition",
                                                "cell_fall", "fall_transition")]})
        cells_ctx.append({
            "name": cd.cell, "area": fmt(cd.area), "output": cd.output, "function": cd.function,
            "inputs": [{"name": p, "capacitance": fmt(cd.caps[p]["capacitance"]),
                        "rise": fmt(cd.caps[p]["rise"]), "fall": fmt(cd.caps[p]["fall"])}
                       for p in cd.inputs],
            "groups": groups, "index_1": _row(cd.slews), "index_2": _row(cd.loads)})
    tu, cu = conv.time_unit, conv.cap_unit
    slews0 = cells[0].slews if cells else None
    n = len(slews0) if cells else 0
    return render(
        "cells_library.lib.j2", name=name, kit=kit.name, model_lib=kit.desc["model_lib"],
        model_section=kit.desc["model_section"], temperature=f"{conv.nom_temperature:g}",
        voltage=f"{conv.nom_voltage:g}", units=units(conv), th=th,
        slew_derate=f"{conv.slew_derate:g}", max_transition=fmt(max_transition(kit) / tu),
        op_name=f"{kit.desc['corner']}_{conv.nom_temperature:g}C_{conv.nom_voltage:g}V".replace(".", "v"),
        table_template=f"delay_{n}x{n}", template_index=", ".join(str(i + 1) for i in range(n)),
        slew_rule=f"{n} points from {fmt(SLEW_MIN / tu)} to the header's "
                  f"default_max_transition {fmt(max_transition(kit) / tu)}, at "
                  f"{POSITIONS[n]['slew']} twentieths of the log range",
        load_rule=f"{n} points from {fmt(LOAD_MIN / cu)} to drive x "
                  f"{fmt(LOAD_MAX_PER_DRIVE / cu)} (drive = the _N suffix), at "
                  f"{POSITIONS[n]['load']} twentieths of the log range",
        cin_slew=fmt(slews0[cin_slew_index(slews0 * tu)]) if slews0 is not None else "-",
        n_points=n_points or 0, cells=cells_ctx,
        per_state=any(g.per_state for cd in cells for g in cd.groups),
        driver=waveform.name if waveform is not None else "",
        driver_groups=liberty_groups(kit, waveform, slews0) if waveform is not None else "")


def write_library(kit, cells, path: Path, name: str = LIB_NAME, waveform=None) -> Path:
    return write_text(path, render_library(kit, cells, name, waveform))


def library_cells(kit, cells) -> list[str]:
    """CELLS (names after the kit's prefix) with the kit's synthesis cells, sorted, each once:
    what every cell library we write holds, so that Yosys/ABC maps a design onto it."""
    return sorted({kit.full_name(c).removeprefix(kit.prefix) for c in cells}
                  | set(kit.synthesis_cells))


# the committed sample's cells beside the kit's synthesis cells (library_cells)
SAMPLE_CELLS = ("inv_1", "nand2_1", "xor2_1")


def sample_cells(kit) -> list[str]:
    """The cells of the committed sample: SAMPLE_CELLS and the kit's synthesis cells, so the
    sample is a library Yosys maps onto, as every library we write."""
    return library_cells(kit, SAMPLE_CELLS)


def write_sample(kit, library: Path, path: Path, cells=None) -> Path:
    """A few cells of a written library, its header kept: the committed sample (default:
    sample_cells)."""
    from evade.kit.kit import _header_text
    cells = sample_cells(kit) if cells is None else cells
    head = _header_text(library).rstrip() + "\n"
    body = "\n".join(kit.liberty_cell_text(c, Path(library)) for c in cells)
    return write_text(path, head + body + "\n}\n")


def cell_blocks(lib_text: str) -> dict[str, tuple[int, int]]:
    """{cell name: (start, end)} of every cell group of a library written by
    evade/cells/liberty.py (four-space indented `cell ("X") {` ... `    }`)."""
    out = {}
    for m in re.finditer(r'^    cell \("([^"]+)"\) \{\n.*?^    \}\n', lib_text, re.M | re.S):
        out[m.group(1)] = (m.start(), m.end())
    return out
