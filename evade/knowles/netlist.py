"""Structural Verilog and SPICE text for an Adder, rendered through templates/adder_*.j2."""
from __future__ import annotations

import functools
import re
from pathlib import Path

import jinja2

from evade import TEMPLATES, EvadeError

@functools.lru_cache(maxsize=None)
def _kit():
    from evade.kit import Kit
    return Kit()


def verilog_models() -> list[Path]:
    """Kit cell models for Icarus: UDPs first, then the cells (use -DFUNCTIONAL)."""
    v = _kit().path("verilog")
    return [v / "primitives.v", v / f"{_kit().desc['library']}.v"]


@functools.lru_cache(maxsize=None)
def spice_pin_order() -> dict[str, list[str]]:
    """Pin order of every .subckt in the kit's cell SPICE file."""
    text = _kit().path("cell_spice").read_text()
    order = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I):
        order[m.group(1)] = m.group(2).split()
    return order


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _vnet(net: str) -> str:
    return net  # a[3] etc. are already Verilog bit selects; internal nets are plain identifiers


def _snet(net: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", net)


def _context(adder):
    cells = []
    for inst, d in sorted(adder.cells(), key=lambda c: (c[1]["row"], c[1]["col"], c[0])):
        cells.append(dict(inst=inst, **{k: d[k] for k in ("cell", "row", "col", "ctype", "drive",
                                                            "size_req", "pins", "out_pin")}))
    ports = {f"{p}[{x}]" for p in "abs" for x in range(adder.width)} | {"cin", "cout"}
    wires = sorted({c["pins"][c["out_pin"]] for c in cells} - ports)
    return dict(name=adder.name, fo=adder.fo, sizes=adder.sizes, width=adder.width,
                lib=_kit().desc['library'], cells=cells, wires=wires)


def to_verilog(adder) -> str:
    ctx = _context(adder)
    for c in ctx["cells"]:
        c["pins"] = [(p, _vnet(n)) for p, n in sorted(c["pins"].items())]
    return _env().get_template("adder_verilog.j2").render(**ctx)


def to_spice(adder, keep=None, ties=None, name=None, comment="") -> str:
    """The adder as a .subckt. keep: only these cell instances (a cone, evade.knowles.cone);
    ties: {internal net: bool} tied to VPWR/VGND inside (ports keep their names: the deck
    drives them as it does for the whole adder)."""
    ctx = _context(adder)
    order = spice_pin_order()
    power = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}
    ports = {f"{p}[{x}]" for p in "abs" for x in range(adder.width)} | {"cin", "cout"}
    tied = {n: ("VPWR" if v else "VGND") for n, v in (ties or {}).items() if n not in ports}
    if keep is not None:
        keep = set(keep)
        ctx["cells"] = [c for c in ctx["cells"] if c["inst"] in keep]
    for c in ctx["cells"]:
        if c["cell"] not in order:
            raise EvadeError(f"cell {c['cell']} not found in the kit SPICE library")
        c["nets"] = [power[p] if p in power else tied.get(c["pins"][p], _snet(c["pins"][p]))
                     for p in order[c["cell"]]]
    if name:
        ctx["name"] = name
    ctx["comment"] = comment
    w = adder.width
    ctx["ports"] = ([f"a_{x}" for x in range(w)] + [f"b_{x}" for x in range(w)] + ["cin"]
                    + [f"s_{x}" for x in range(w)] + ["cout"])
    return _env().get_template("adder_spice.j2").render(**ctx)
