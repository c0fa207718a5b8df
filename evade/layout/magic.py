"""Step 2: Magic on the routed DEF (tcl/layout_magic.tcl): DRC, the top's GDS, and extraction
(an LVS netlist, a hierarchical one with wire C, a flat one with R and C)."""
from __future__ import annotations

import re
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.layout.flow import TCL_DIR, Step, run_step, tool

# Magic goes on after a bad LEF/DEF line; these counts decide
_READ_ERRORS = re.compile(r"(LEF|DEF) [Rr]ead: encountered (\d+) errors")


def _run(kit, name: str, action: str, top: str, def_path: Path, work: Path,
         extra: dict | None = None) -> Step:
    work = Path(work).resolve()
    if not Path(def_path).is_file():
        raise EvadeError(f"layout step {name}: no DEF {def_path}")
    sets = {"evade_tech_lef": kit.layout_path("tech_lef"), "evade_gds": kit.layout_path("gds"),
            "evade_def": Path(def_path).resolve(), "evade_top": top,
            "evade_out_dir": work, "evade_action": action,
            "evade_power": kit.layout["power_net"], "evade_ground": kit.layout["ground_net"],
            **(extra or {})}
    cfg = [f"set {k} {{{v}}}" for k, v in sets.items()]
    cfg.append(f"source {{{TCL_DIR / 'layout_magic.tcl'}}}")
    write_text(work / f"{name}_config.tcl", "\n".join(cfg) + "\n")
    # stdin empty: Magic reads commands from it once the script ends
    step = run_step(name, [tool("magic"), "-dnull", "-noconsole", "-rcfile",
                           str(kit.layout_path("magicrc")), f"{name}_config.tcl"], work, stdin="")
    text = step.log.read_text(errors="replace")
    for m in _READ_ERRORS.finditer(text):
        if int(m.group(2)):
            raise EvadeError(f"layout step {name}: {m.group(1)} read had {m.group(2)} errors "
                             f"(log {step.log})")
    if "error" in step.facts or step.facts.get("done") != "1":
        raise EvadeError(f"layout step {name} stopped before its end: "
                         f"{step.facts.get('error', 'no EVADE done line')} (log {step.log})")
    return step


def read_kinds(path: Path) -> dict[str, int]:
    """{rule text: count} from drc_kinds.txt (count<TAB>why per line)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        n, _, why = line.partition("\t")
        if why:
            out[why] = out.get(why, 0) + int(n)
    return out


def rule_names(kinds: dict[str, int]) -> list[str]:
    """Rule ids from Magic's texts: 'Metal1 width < 0.14um (met1.1)' -> 'met1.1'."""
    out = []
    for why in kinds:
        m = re.search(r"\(([^()]+)\)\s*$", why)
        out.append(m.group(1) if m else why)
    return out


def drc(kit, top: str, def_path: Path, work: Path) -> dict:
    """Magic DRC, style drc(full), of the flattened design the DEF at def_path describes:
    errors (Magic's count), kinds {rule text: error boxes}, rules (ids such as met1.1)."""
    work = Path(work)
    step = _run(kit, "drc", "drc", top, def_path, work / "drc")
    kinds = read_kinds(work / "drc" / "drc_kinds.txt")
    errors = int(step.facts["drc_errors"])
    if (errors == 0) != (not kinds):
        raise EvadeError(f"layout step drc: Magic counts {errors} errors but lists "
                         f"{sum(kinds.values())} error boxes (log {step.log})")
    return dict(errors=errors, kinds=kinds, rules=rule_names(kinds), step=step)


def spice_ports(text: str, subckt: str) -> list[str]:
    """Ports of `.subckt subckt` in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b([^\n]*)", text, re.M | re.I)
    if not m:
        raise EvadeError(f"no .subckt {subckt} in the netlist")
    return m.group(1).split()


def substrate_nodes(text: str, subckt: str) -> list[str]:
    """Bulk nodes of nfets that are not ports (a check: with the cells' labels flattened the
    substrate took a cell label's name, e.g. SUM_7.VNB, and the VGND port dangled)."""
    ports = set(spice_ports(text, subckt))
    out = set()
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and "nfet" in tok[5]:
            node = re.sub(r"\.t\d+$", "", tok[4])
            if node not in ports:
                out.add(node)
    return sorted(out)


def netlist_counts(text: str) -> dict:
    """Lines of each kind (X devices/instances, R, C, negative C) of a SPICE text."""
    c = dict(x=0, r=0, c=0, c_neg=0, c_neg_ff=0.0)
    for line in text.splitlines():
        k = line[:1].upper()
        if k == "X":
            c["x"] += 1
        elif k == "R":
            c["r"] += 1
        elif k == "C":
            c["c"] += 1
            tok = line.split()
            if len(tok) >= 4 and tok[3].startswith("-"):
                v = float(tok[3].rstrip("fF") or 0)
                if v < 0:
                    c["c_neg"] += 1
                    c["c_neg_ff"] += v
    return c


def extract(kit, top: str, def_path: Path, work: Path) -> dict:
    """GDS of the top, then extraction: <top>.lvs.spice (devices only, for Netgen),
    <top>.c.spice (hierarchical, wire and coupling C, cthresh 0), <top>.rc.spice (flat, R by
    extresist on signal nets, supplies ideal, and C; its subckt is <top>_flat)."""
    work = Path(work) / "extract"
    step = _run(kit, "extract", "extract", top, def_path, work)
    out = dict(gds=work / f"{top}.gds", lvs_netlist=work / f"{top}.lvs.spice",
               c_netlist=work / f"{top}.c.spice", rc_netlist=work / f"{top}.rc.spice",
               rc_subckt=f"{top}_flat", step=step)
    for k in ("gds", "lvs_netlist", "c_netlist", "rc_netlist"):
        if not out[k].exists() or out[k].stat().st_size == 0:
            raise EvadeError(f"layout step extract wrote no {out[k].name} (log {step.log})")
    rc_text = out["rc_netlist"].read_text()
    stray = substrate_nodes(rc_text, f"{top}_flat")
    if stray:
        raise EvadeError(f"layout step extract: nfet bulks of the flat RC netlist on "
                         f"{', '.join(stray)}, not on a port (log {step.log})")
    out["counts"] = {k: netlist_counts(out[k].read_text())
                     for k in ("lvs_netlist", "c_netlist")}
    out["counts"]["rc_netlist"] = netlist_counts(rc_text)
    return out
