"""`evade layout`: one adder-point through placement and routing (OpenROAD), DRC, extraction
and GDS (Magic), LVS (Netgen), SPEF (ours from Magic, OpenRCX's), STA with each SPEF against
ngspice on the extracted netlists. Every step has a check; a failed check is an error naming
it, after the report is written (so the miss is on record)."""
from __future__ import annotations

import time
from pathlib import Path

from evade import EvadeError
from evade.spec.gates import SPINE_CHECKS


def adder_point(kit, fits, width: int, fo: tuple, point: str):
    from evade.views import run as R
    items = R.items_of(R.family(kit, fits, width, [fo]), [point])
    if not items:
        raise EvadeError(f"unknown point '{point}' (use p1..p6)")
    return items[0]


def run_spine(kit, it, work: Path, jobs=None, own_liberty=None,
              progress: bool = True, spice_launches: str = "all") -> dict:
    """Every step on one adder-point; returns the facts and the checks. spice_launches:
    'all' runs the classic vectors of every input in SPICE; 'sta' only those of the inputs
    where OpenSTA's worst paths start (CI: one session per netlist instead of nine)."""
    if spice_launches not in ("all", "sta"):
        raise EvadeError(f"spice_launches must be 'all' or 'sta', not {spice_launches!r}")
    from evade.layout import lvs as LVS
    from evade.layout import magic as MAG
    from evade.layout import sta as STA
    from evade.layout import spef as SPEF
    from evade.layout.picture import png
    from evade.layout.pnr import place_and_route
    from evade.layout.timing import dut_wrapper, spice_arrivals, sta_arrivals
    from evade.layout.wires import by_level, fit_per_pitch
    work = Path(work).resolve()
    top = it.cell
    t_all = time.perf_counter()
    say = print if progress else (lambda *a, **k: None)
    steps, checks = {}, {}

    say(f"[1/7] place and route {top} (OpenROAD)")
    pr = place_and_route(kit, it.adder, top, work)
    steps["place_route"] = pr["step"].seconds
    checks["displacement_um"] = pr["displacement_um"]
    checks["netlist_mismatches"] = len(pr["mismatches"])
    checks["route_drc"] = pr["route_drc"]

    say("[2/7] DRC (Magic, drc(full))")
    drc = MAG.drc(kit, top, pr["def_path"], work / "drc")
    steps["drc"] = drc["step"].seconds
    checks["drc_errors"] = drc["errors"]

    say("[3/7] extraction and GDS (Magic); the kit's KLayout DRC deck on the GDS")
    ex = MAG.extract(kit, top, pr["def_path"], work / "extract")
    steps["extract"] = ex["step"].seconds

    from evade.layout.kdrc import klayout_drc
    kd = klayout_drc(kit, ex["gds"], top, work / "klayout")
    steps["klayout_drc"] = kd["step"].seconds
    checks["klayout_drc_errors"] = kd["errors"]

    say("[4/7] LVS (Netgen)")
    lv = LVS.lvs(kit, it.adder, top, ex["lvs_netlist"], work / "lvs")
    steps["lvs"] = lv["step"].seconds
    checks["lvs_match"] = int(lv["match"])

    say("[5/7] SPEF (ours from Magic; OpenRCX) and OpenSTA reading them")
    t0 = time.perf_counter()
    verilog = work / f"{top}.v"
    spef_magic = work / f"{top}.magic.spef"
    spef_facts = SPEF.write_spef_from_magic(kit, ex["c_netlist"], verilog, top, spef_magic)
    steps["spef_write"] = time.perf_counter() - t0
    # every SPEF written (ours, OpenRCX's), each read by OpenSTA
    spefs = {"magic": spef_magic, "openrcx": pr["spef_openrcx"]}
    reads = {tag: STA.read_spef_check(kit, verilog, top, path, work / f"read_{tag}")
             for tag, path in spefs.items()}
    checks["spef_read_lines"] = sum(r["lines_printed"] for r in reads.values())
    checks["spef_unannotated"] = sum(r["unannotated"] for r in reads.values())
    caps_m, caps_r = SPEF.read_spef_caps(spef_magic), SPEF.read_spef_caps(pr["spef_openrcx"])
    cap_rows, cap_median = SPEF.compare_caps(spef_magic, pr["spef_openrcx"])

    say("[6/7] STA with each SPEF against ngspice on the extracted netlists")
    t0 = time.perf_counter()
    libs = {"kit": kit.liberty}
    if own_liberty:
        libs["ours"] = [Path(x) for x in own_liberty]
    sta = {}
    for lname, lib in libs.items():
        for sname, sp in (("none", None), *spefs.items()):
            sta[(lname, sname)] = sta_arrivals(kit, verilog, top, lib, sp, work / "sta",
                                               f"{lname}_{sname}")
    steps["sta"] = time.perf_counter() - t0
    t0 = time.perf_counter()
    launches = None
    if spice_launches == "sta":
        launches = sorted({start for arr in sta.values() for _, start in arr.values()})
    spice = {"schematic": spice_arrivals(kit, it.adder, top, work / "spice_schematic",
                                         jobs=jobs, tag="schematic", launches=launches)}
    # the cells as laid out without the wires' C, then with it, then with R as well
    for tag, key, sub, wires in (("cells_extracted", "c_netlist", top, False),
                                 ("extracted_c", "c_netlist", top, True),
                                 ("extracted_rc", "rc_netlist", ex["rc_subckt"], True)):
        dut = dut_wrapper(ex[key], sub, it.adder.width, kit.power_pins, wires=wires)
        spice[tag] = spice_arrivals(kit, it.adder, top, work / f"spice_{tag}", dut=dut,
                                    jobs=jobs, tag=tag, launches=launches)
    steps["spice"] = time.perf_counter() - t0

    say("[7/7] picture and wires")
    picture = work / f"{top}.png"
    steps["picture"] = png(ex["gds"], top, picture, kit=kit).seconds
    wires_m = by_level(it.adder, caps_m)
    wires_r = by_level(it.adder, caps_r)
    fit_m = fit_per_pitch([(w["span"], w["cap_ff"]) for w in wires_m if w["level"] >= 1])
    fit_r = fit_per_pitch([(w["span"], w["cap_ff"]) for w in wires_r if w["level"] >= 1])
    steps["all"] = time.perf_counter() - t_all
    return dict(top=top, adder=it.adder.name, spice_launches=launches or "all",
                point=it.point.name, placement=pr["placement"],
                steps=steps, checks=checks, drc_kinds=drc["kinds"], reads=reads,
                cap_rows=cap_rows, cap_median=cap_median, spef_facts=spef_facts,
                sta=sta, spice=spice, picture=picture,
                wires_magic=wires_m, wires_openrcx=wires_r, fit_magic=fit_m,
                fit_openrcx=fit_r, facts=dict(pnr=pr["step"].facts),
                # the artifacts each check read (tests check copies of them)
                artifacts=dict(def_path=pr["def_path"], lvs_netlist=ex["lvs_netlist"],
                               schematic=lv["schematic"], verilog=verilog, spefs=spefs,
                               work=work))


# the spine's checks, figure -> gate
CHECKS = SPINE_CHECKS


def failed_checks(checks: dict) -> list[str]:
    out = []
    for k, g in CHECKS.items():
        v = checks.get(k)
        if not g.passes(v):
            out.append(f"{k} = {v} ({g.side} {g.bound})")
    return out
