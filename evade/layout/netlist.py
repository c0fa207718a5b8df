"""The adder's structural netlist as the layout tools read it, and the checks that the layout
kept it: the same instances, cells and connections."""
from __future__ import annotations

import re
from pathlib import Path

from evade import EvadeError

POWER_BLOCK = re.compile(r"^[ \t]*`ifdef\s+USE_POWER_PINS\b.*?^[ \t]*`endif[^\n]*\n", re.S | re.M)


def strip_power_pins(verilog: str) -> str:
    """Remove every `ifdef USE_POWER_PINS ... `endif block, those inside instances too.
    OpenROAD's read_verilog ignores `ifdef without a warning: VPWR/VGND become signal ports
    and global placement crashed in a trial run."""
    out = POWER_BLOCK.sub("", verilog)
    if re.search(r"`ifdef\s+USE_POWER_PINS", out):
        raise EvadeError("a USE_POWER_PINS block without its `endif")
    return out


def connections(adder) -> dict[str, tuple[str, dict[str, str]]]:
    """{instance: (cell, {pin: net})} as the generator built it (bus bits as `a[3]`)."""
    return {n: (d["cell"], dict(d["pins"])) for n, d in adder.cells()}


def _def_net_name(name: str) -> str:
    return name.replace("\\", "")


def read_def(path: Path) -> tuple[dict, dict, dict]:
    """(components {name: (cell, x, y, orient, status)} in DEF units, nets {net: [(inst, pin)]},
    units per um) from a DEF file."""
    text = Path(path).read_text()
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not m:
        raise EvadeError(f"{path}: no UNITS DISTANCE MICRONS")
    dbu = int(m.group(1))
    comps = {}
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise EvadeError(f"{path}: no COMPONENTS section")
    for cm in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", sec.group(1), re.S):
        name, cell, rest = cm.groups()
        pm = re.search(r"\+\s+(PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                       rest)
        if not pm:
            raise EvadeError(f"{path}: component {name} is not placed")
        comps[_def_net_name(name)] = (cell, int(pm.group(2)), int(pm.group(3)), pm.group(4),
                                      pm.group(1))
    nets = {}
    sec = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.S | re.M)
    if not sec:
        raise EvadeError(f"{path}: no NETS section")
    for nm in re.finditer(r"-\s+(\S+)(.*?);", sec.group(1), re.S):
        name, body = nm.groups()
        head = body.split("+")[0]
        nets[_def_net_name(name)] = [(_def_net_name(i), p)
                                     for i, p in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)]
    return comps, nets, dbu


def netlist_mismatches(adder, comps: dict, nets: dict) -> list[str]:
    """Every difference between the generator's instances/connections and the DEF's (physical
    cells, taps and fills, aside)."""
    want = connections(adder)
    out = []
    logic = {n for n in comps if n in want}
    for n in sorted(set(want) - logic):
        out.append(f"instance {n} missing from the layout")
    for n, (cell, *_rest) in comps.items():
        if n in want and cell != want[n][0]:
            out.append(f"instance {n} is {cell}, netlist says {want[n][0]}")
    got: dict = {}
    for net, pins in nets.items():
        for inst, pin in pins:
            if inst == "PIN":
                continue
            if inst in want:
                got[(inst, pin)] = net
    for n, (_, pins) in want.items():
        for pin, net in pins.items():
            have = got.get((n, pin))
            if have != net:
                out.append(f"{n}.{pin} on net {have}, netlist says {net}")
    return out
