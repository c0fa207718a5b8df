"""Step 1: place (bit-sliced, evade/layout/place.py) and route with OpenROAD; OpenRCX SPEF."""
from __future__ import annotations

from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.layout.flow import TCL_DIR, run_step, tool
from evade.layout.netlist import netlist_mismatches, read_def, strip_power_pins
from evade.layout.place import placement_tcl, plan


def place_and_route(kit, adder, top: str, work: Path) -> dict:
    """Run tcl/layout_pnr.tcl on the adder; return the step, the placement and the checks:
    displacement of every logic cell from its planned site (um), netlist mismatches,
    detailed-route DRC count."""
    work = Path(work).resolve()
    pl = plan(kit, adder)
    text = strip_power_pins(adder.verilog()).replace(f"module {adder.name} ", f"module {top} ")
    write_text(work / f"{top}.v", text)
    write_text(work / "placement.tcl", placement_tcl(kit, pl))
    cfg = "\n".join([
        f"set evade_tech_lef {kit.layout_path('tech_lef')}",
        f"set evade_cell_lef {kit.path('lef')}",
        f"set evade_liberty {kit.liberty}",
        f"set evade_verilog {work / (top + '.v')}",
        f"set evade_top {top}",
        f"set evade_rcx_rules {kit.layout_path('rcx_rules')}",
        f"set evade_out_dir {work}",
        f"source {work / 'placement.tcl'}",
        f"source {TCL_DIR / 'layout_pnr.tcl'}", ""])
    write_text(work / "pnr_config.tcl", cfg)
    step = run_step("pnr", [tool("openroad"), "-no_init", "-exit", "pnr_config.tcl"], work)
    if step.facts.get("done") != "1":
        raise EvadeError(f"layout step pnr stopped before its end (log {step.log})")
    if "route_drc" not in step.facts:
        raise EvadeError(f"layout step pnr printed no routing DRC count (log {step.log})")
    comps, nets, dbu = read_def(work / f"{top}.def")
    moved = 0.0
    for name, _cell, x, y in pl.insts:
        c = comps.get(name)
        if c is None:
            continue   # reported by netlist_mismatches
        moved = max(moved, abs(c[1] / dbu - x) + abs(c[2] / dbu - y))
    mism = netlist_mismatches(adder, comps, nets)
    return dict(step=step, placement=pl, displacement_um=moved, mismatches=mism,
                route_drc=int(step.facts["route_drc"]),
                def_path=work / f"{top}.def",
                spef_openrcx=work / f"{top}.openrcx.spef", dbu=dbu, comps=comps, nets=nets)
