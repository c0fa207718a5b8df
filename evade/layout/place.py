"""Bit-sliced floorplan of a Knowles adder, as both papers assume: each graph column is one
slice (cin in column 1, bit i in column i + 2, cout's cell in the last) and prefix level j has
its own band of rows, so a lateral wire at level j spans 2^j bit pitches.

Every column is one bit pitch wide: a tap cell, then the widest cell of the adder. The cells of
one (level, column) fill the rows of the level's band first-fit in netlist order; a band is as
tall as its fullest column. Inputs a/b/cin enter at the bottom edge and s/cout leave at the
top, each over its own column."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from evade import EvadeError

# supply straps and pins need room between the die edge and the core (um)
MARGIN_X_SITES = 4
MARGIN_Y_ROWS = 1
TAP_SITES = 1


@lru_cache(maxsize=None)
def lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """{MACRO or SITE name: (width, height)} in um from a LEF file."""
    out, name = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*(MACRO|SITE)\s+(\S+)\s*$", line)
        if m:
            name = m.group(2)
            continue
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and name:
            out[name] = (float(m.group(1)), float(m.group(2)))
            name = None
    return out


@dataclass
class Placement:
    site: str
    site_w: float
    row_h: float
    pitch_sites: int
    columns: int
    rows: int
    bands: dict[int, tuple[int, int]]          # level -> (first row, rows)
    die: tuple[float, float, float, float]
    core: tuple[float, float, float, float]
    insts: list[tuple[str, str, float, float]] = field(default_factory=list)  # name, cell, x, y
    taps: list[tuple[str, float, float]] = field(default_factory=list)
    pins: list[tuple[str, str, float, float]] = field(default_factory=list)   # name, side, x, y

    @property
    def pitch(self) -> float:
        return self.pitch_sites * self.site_w

    def where(self) -> dict[str, tuple[float, float]]:
        return {n: (x, y) for n, _, x, y in self.insts}


def _snap(v: float) -> float:
    return round(v, 3)


def plan(kit, adder) -> Placement:
    """The floorplan of `adder` on the kit's site: column of every cell from its bit, row band
    from its prefix level."""
    lay = kit.layout
    sizes = {**lef_sizes(kit.layout_path("tech_lef")), **lef_sizes(kit.path("lef"))}
    if lay["site"] not in sizes:
        raise EvadeError(f"site {lay['site']} not in the kit's tech LEF")
    site_w, row_h = sizes[lay["site"]]
    cells = adder.cells()

    def sites(cell):
        if cell not in sizes:
            raise EvadeError(f"cell {cell} not in the kit's LEF")
        return round(sizes[cell][0] / site_w)

    widest = max(sites(d["cell"]) for _, d in cells)
    pitch_sites = widest + TAP_SITES
    cols = sorted({d["col"] for _, d in cells})
    col0 = cols[0]
    ncols = cols[-1] - col0 + 1
    # first-fit of each (level, column) into the level's rows
    slots: dict = {}
    for name, d in cells:
        level, col = d["row"], d["col"]
        rows = slots.setdefault((level, col), [])
        w = sites(d["cell"])
        for r in rows:
            if r["used"] + w <= widest:
                r["cells"].append((name, d["cell"], r["used"]))
                r["used"] += w
                break
        else:
            rows.append({"used": w, "cells": [(name, d["cell"], 0)]})
    levels = sorted({lv for lv, _ in slots})
    bands, first = {}, 0
    for lv in levels:
        n = max(len(rows) for (l2, _), rows in slots.items() if l2 == lv)
        bands[lv] = (first, n)
        first += n
    nrows = first
    mx, my = MARGIN_X_SITES * site_w, MARGIN_Y_ROWS * row_h
    core = (mx, my, mx + ncols * pitch_sites * site_w, my + nrows * row_h)
    die = (0.0, 0.0, core[2] + mx, core[3] + my)
    pl = Placement(lay["site"], site_w, row_h, pitch_sites, ncols, nrows, bands,
                   tuple(_snap(v) for v in die), tuple(_snap(v) for v in core))
    for (lv, col), rows in sorted(slots.items()):
        x0 = core[0] + (col - col0) * pitch_sites * site_w
        for k, r in enumerate(rows):
            y = core[1] + (bands[lv][0] + k) * row_h
            for name, cell, off in r["cells"]:
                pl.insts.append((name, cell, _snap(x0 + (TAP_SITES + off) * site_w), _snap(y)))
    tap = kit.full_name(lay["tap_cell"])
    for r in range(nrows):
        for c in range(ncols):
            pl.taps.append((f"TAP_{r}_{c}", _snap(core[0] + c * pitch_sites * site_w),
                            _snap(core[1] + r * row_h)))
    # pins over their bit's column on the vertical pin layer's tracks (die x = 0 is a site
    # edge, tracks sit half a site in)
    def px(col, k):
        return _snap(core[0] + ((col - col0) * pitch_sites + k) * site_w + site_w / 2)
    def col_of(port):    # the column of the cells the port enters or leaves
        return min(d["col"] for _, d in cells if port in d["pins"].values())

    w = adder.width
    for i in range(w):
        pl.pins.append((f"a[{i}]", "bottom", px(col_of(f"a[{i}]"), 2), die[1]))
        pl.pins.append((f"b[{i}]", "bottom", px(col_of(f"b[{i}]"), 2 + pitch_sites // 2),
                        die[1]))
        pl.pins.append((f"s[{i}]", "top", px(col_of(f"s[{i}]"), pitch_sites // 2), die[3]))
    pl.pins.append(("cin", "bottom", px(col_of("cin"), pitch_sites - 2), die[1]))
    pl.pins.append(("cout", "top", px(col_of("cout"), pitch_sites - 2), die[3]))
    return pl


def placement_tcl(kit, pl: Placement) -> str:
    """Tcl lists the OpenROAD script reads (tcl/layout_pnr.tcl)."""
    lay = kit.layout
    lines = [f"set evade_site {pl.site}",
             f"set evade_die {{{' '.join(f'{v:g}' for v in pl.die)}}}",
             f"set evade_core {{{' '.join(f'{v:g}' for v in pl.core)}}}",
             f"set evade_tap_master {kit.full_name(lay['tap_cell'])}",
             f"set evade_fill_masters {{{' '.join(kit.full_name(c) for c in lay['fill_cells'])}}}",
             f"set evade_power {lay['power_net']}", f"set evade_ground {lay['ground_net']}",
             f"set evade_route_layers {lay['route_layers']}",
             f"set evade_pin_layer_in {lay['pin_layer_inputs']}",
             f"set evade_pin_layer_out {lay['pin_layer_outputs']}",
             f"set evade_rail_width {lay['pdn_rail_width']}",
             f"set evade_strap_layer {lay['pdn_strap_layer']}",
             f"set evade_strap_width {lay['pdn_strap_width']}",
             f"set evade_strap_pitch {pl.pitch * 4:g}",
             f"set evade_strap_offset {pl.pitch / 2:g}",
             "set evade_insts {"]
    lines += [f"  {{{n} {x:g} {y:g}}}" for n, _, x, y in pl.insts]
    lines += ["}", "set evade_taps {"]
    lines += [f"  {{{n} {x:g} {y:g}}}" for n, x, y in pl.taps]
    lines += ["}", "set evade_pins {"]
    lines += [f"  {{{n} {side} {x:g} {y:g}}}" for n, side, x, y in pl.pins]
    lines += ["}", ""]
    return "\n".join(lines)
