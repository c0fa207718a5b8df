"""OpenSTA cross-check: Yosys maps Adder.verilog() onto the kit cells without restructuring
(tcl/decks_yosys.tcl), OpenSTA times it (tcl/decks_sta.tcl) with the input slews measured in
the SPICE whole-graph deck and the same output load."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from evade import ROOT, EvadeError
from evade.atomic import write_text

TCL = ROOT / "tcl"


def _tool(name):
    exe = shutil.which(name)
    if not exe:
        raise EvadeError(f"{name} not found on PATH")
    return exe


def map_netlist(kit, adder, workdir: Path) -> tuple[Path, int]:
    """Yosys: read, hierarchy, flatten, hilomap, opt_clean, write. Returns the mapped netlist
    and its instance count (raises if it differs from the adder's)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    src = write_text(workdir / f"{adder.name}.v", adder.verilog())
    out = workdir / f"{adder.name}.mapped.v"
    env = dict(os.environ, TMPDIR="/tmp", EVADE_LIB=str(kit.path("liberty")),
               EVADE_NETLIST=str(src), EVADE_TOP=adder.name, EVADE_OUT=str(out),
               EVADE_TIE=kit.full_name("conb_1"))
    p = subprocess.run([_tool("yosys"), "-q", "-c", str(TCL / "decks_yosys.tcl")], env=env,
                       cwd=workdir, capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        tail = (p.stdout + p.stderr).strip().splitlines()[-3:]
        raise EvadeError(f"yosys failed on {adder.name}: {' | '.join(tail)}")
    n = count_instances(out.read_text(), kit.prefix)
    if n != len(adder.cells()):
        raise EvadeError(f"yosys changed {adder.name}: {n} instances after mapping, "
                         f"{len(adder.cells())} in the netlist")
    return out, n


def count_instances(verilog: str, prefix: str) -> int:
    return len(re.findall(rf"^\s*{re.escape(prefix)}\w+\s+\S+\s*\(", verilog, re.M))


def time_netlist(kit, netlist: Path, top: str, slews: dict, load_ff: float, liberty: Path,
                 workdir: Path) -> dict:
    """Worst arrival at cout per edge (ps) and its startpoint. slews: port -> {edge: s}
    (threshold-to-threshold times measured in SPICE; derated here to Liberty slews)."""
    cv = kit.conventions
    workdir, netlist, liberty = Path(workdir).resolve(), Path(netlist).resolve(), Path(liberty)
    if not liberty.exists():
        raise EvadeError(f"Liberty {liberty} not found")
    tu, cu = cv.time_unit, cv.cap_unit
    items = []
    for port, e in sorted(slews.items()):
        if set(e) != {"rise", "fall"}:
            raise EvadeError(f"{top}: input slew of {port} lacks an edge ({sorted(e)})")
        items.append(f"{{{port}}} {e['rise'] / cv.slew_derate / tu:.6g} "
                     f"{e['fall'] / cv.slew_derate / tu:.6g}")
    params = workdir / f"{top}.{Path(liberty).stem}.sta.tcl"
    write_text(params, "\n".join([
        f"set lib {{{liberty}}}", f"set netlist {{{netlist}}}", f"set top {top}",
        f"set load {load_ff * 1e-15 / cu:.6g}", "set slews [list " + " ".join(items) + "]",
        f"source {{{TCL / 'decks_sta.tcl'}}}", ""]))
    p = subprocess.run([_tool("sta"), "-no_init", "-exit", str(params)], cwd=workdir,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    write_text(params.with_suffix(".log"), log)
    if p.returncode != 0:
        raise EvadeError(f"OpenSTA failed on {top} with {liberty}: {log.strip()[-200:]}")
    out = {}
    for edge, body in re.findall(r"^EDGE (\w+)\n(.*?)(?=^EDGE |\Z)", log, re.M | re.S):
        arr = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", body, re.M)
        start = re.search(r"^Startpoint:\s*(\S+)", body, re.M)
        if not arr:
            raise EvadeError(f"OpenSTA gave no arrival at cout ({edge}) for {top} "
                             f"with {liberty}")
        out[edge] = {"ps": float(arr.group(1)) * tu * 1e12,
                     "start": start.group(1) if start else "?"}
    if set(out) != {"rise", "fall"}:
        raise EvadeError(f"OpenSTA report for {top} lacks an edge: {sorted(out)}")
    out["avg"] = 0.5 * (out["rise"]["ps"] + out["fall"]["ps"])
    return out
