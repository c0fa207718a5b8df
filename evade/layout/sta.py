"""OpenSTA reads a SPEF onto the structural netlist (tcl/layout_sta.tcl): it must read it
silently and annotate every driver."""
from __future__ import annotations

import re
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.layout.flow import TCL_DIR, run_step, tool


def _tcl_word(v) -> str:
    return "{" + str(v) + "}"


def read_spef_check(kit, verilog: Path, top: str, spef: Path, work: Path, tag: str = "spef",
                    liberty: Path | None = None, outputs=(), slew: float = 0.0,
                    load: float = 0.0) -> dict:
    """dict(lines_printed = lines read_spef printed, unannotated = drivers OpenSTA reports
    unannotated or partially so, unannotated_nets, arrivals {(port, edge): (arrival in
    Liberty time units, startpoint)} for `outputs`, step). slew/load in Liberty units."""
    work = Path(work).resolve()
    libs = [kit.liberty] if liberty is None else (
        list(liberty) if isinstance(liberty, (list, tuple)) else [liberty])
    params = work / f"sta_{tag}.tcl"
    write_text(params, "\n".join([
        "set libs [list " + " ".join(_tcl_word(Path(x).resolve()) for x in libs) + "]",
        f"set netlist {_tcl_word(Path(verilog).resolve())}",
        f"set top {top}",
        f"set spef {_tcl_word(Path(spef).resolve()) if spef else '{}'}",
        "set outputs {" + " ".join(_tcl_word(o) for o in outputs) + "}",
        f"set slew {slew:.6g}", f"set load {load:.6g}",
        f"source {_tcl_word(TCL_DIR / 'layout_sta.tcl')}", ""]))
    step = run_step(f"sta_{tag}", [tool("sta"), "-no_init", "-no_splash", "-exit",
                                   params.name], work)
    log = step.log.read_text(errors="replace")
    m = re.search(r"^EVADE_SPEF_BEGIN\n(.*?)^EVADE_SPEF_END$", log, re.M | re.S)
    if not m or "unannotated" not in step.facts:
        raise EvadeError(f"layout step {step.name} stopped before its end (log {step.log})")
    printed = [ln for ln in m.group(1).splitlines() if ln.strip()]
    nets = sorted({n for _k, n, _d in re.findall(r"^UNANNOTATED (\S+) (\S+) (\S+)", log, re.M)})
    arrivals = {(p, e): (float(a), s) for p, e, a, s in
                re.findall(r"^ARRIVAL (\S+) (rise|fall) (\S+) (\S+)", log, re.M)}
    return dict(lines_printed=len(printed), printed=printed,
                unannotated=(None if step.facts["unannotated"] == "none"
                             else int(step.facts["unannotated"])), unannotated_nets=nets,
                arrivals=arrivals, step=step)


def spef_check(kit, verilog: Path, top: str, spef: Path, work: Path, tag: str = "spef") -> dict:
    """read_spef_check that fails unless read_spef is silent and every net annotated; the
    error names the unannotated nets."""
    r = read_spef_check(kit, verilog, top, spef, work, tag)
    if r["lines_printed"]:
        raise EvadeError(f"OpenSTA read_spef of {spef} printed {r['lines_printed']} lines "
                         f"(log {r['step'].log}): {r['printed'][0]}")
    if r["unannotated"]:
        raise EvadeError(f"SPEF {spef} leaves {r['unannotated']} nets unannotated: "
                         f"{', '.join(r['unannotated_nets'])} (log {r['step'].log})")
    return r
