"""Step 3: Netgen LVS (tcl/layout_lvs.tcl) of Magic's extracted netlist against the adder's
own SPICE, its nets renamed by rule to the layout's names (buses a_3 -> a[3], supplies by the
kit's power pins)."""
from __future__ import annotations

import re
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.layout.flow import TCL_DIR, run_step, tool
from evade.layout.magic import spice_ports

_BIT = re.compile(r"^(.+)\[(\d+)\]$")


def bus_names(ports) -> set[str]:
    """Buses among a netlist's ports: {'a'} from 'a[0]', 'a[1]', ..."""
    return {m.group(1) for p in ports if (m := _BIT.match(p))}


def layout_name(net: str, buses: set[str], supplies: dict[str, str]) -> str:
    """The layout's name of a schematic net: a supply by `supplies`, bit i of a layout bus
    (`a_3` -> `a[3]`), else unchanged (internal nets such as G0_1 are no bus bits)."""
    if net in supplies:
        return supplies[net]
    m = re.fullmatch(r"(.+)_(\d+)", net)
    if m and m.group(1) in buses:
        return f"{m.group(1)}[{m.group(2)}]"
    return net


def supply_map(kit, ports) -> dict[str, str]:
    """{schematic supply port: layout supply net}: ports named as a cell supply pin map by the
    pin's kind (vdd/gnd) to the layout's power/ground net."""
    by_kind = {"vdd": kit.layout["power_net"], "gnd": kit.layout["ground_net"]}
    out = {}
    for p in ports:
        kind = kit.power_pins.get(p)
        if kind:
            if kind not in by_kind:
                raise EvadeError(f"supply pin {p} of kind '{kind}' has no layout net")
            out[p] = by_kind[kind]
    return out


def _join(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def rename_nets(text: str, subckt: str, rename) -> str:
    """`subckt`'s port list and its instances' nets renamed by rename(net) (other subckts and
    comments untouched; continuation lines joined)."""
    out, inside = [], False
    for line in _join(text).splitlines():
        tok = line.split()
        low = tok[0].lower() if tok else ""
        if low == ".subckt" and len(tok) > 1 and tok[1] == subckt:
            inside = True
            line = " ".join(tok[:2] + [rename(t) for t in tok[2:]])
        elif low == ".ends":
            inside = False
        elif inside and low.startswith("x") and len(tok) > 2:
            line = " ".join([tok[0]] + [rename(t) for t in tok[1:-1]] + [tok[-1]])
        out.append(line)
    return "\n".join(out) + "\n"


def parse_netgen(text: str) -> dict:
    """Netgen's verdict from its report or log: match only for 'Circuits match uniquely.'
    with no property errors; result is the text after the last 'Final result:'; devices and
    nets are (layout, schematic) counts of the last circuit compared (the top)."""
    pos = text.rfind("Final result:")
    if pos < 0:
        return dict(match=False, result=None, devices=None, nets=None)
    lines = []
    for line in text[pos + len("Final result:"):].splitlines():
        s = line.strip()
        if s == "." or (not s and lines) or s.startswith(("Logging to file", "LVS Done")):
            break
        if s:
            lines.append(s)
    # a report cut off after 'Final result:' gives no verdict, not an empty one
    result = " ".join(lines) or None
    match = bool(result) and result.startswith("Circuits match uniquely.") \
        and "rror" not in result
    # the log says 'Circuit 1 contains N devices, ...', the report 'Number of devices: N |...'
    dev = re.findall(r"(?:Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices"
                     r"|Number of devices: (\d+)\s*\|Number of devices: (\d+))", text)
    nets = re.findall(r"(?:Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets"
                      r"|Number of nets: (\d+)\s*\|Number of nets: (\d+))", text)
    dev = [tuple(int(x) for x in t if x) for t in dev]
    nets = [tuple(int(x) for x in t if x) for t in nets]
    return dict(match=match, result=result,
                devices=dev[-1] if dev else None, nets=nets[-1] if nets else None)


def schematic(kit, adder, top: str, layout_ports) -> str:
    """The adder's SPICE as `top`, with the kit's cell subckts included and nets in the
    layout's names."""
    text = adder.spice(name=top)
    ports = spice_ports(text, top)
    buses, supplies = bus_names(layout_ports), supply_map(kit, ports)
    text = rename_nets(text, top, lambda n: layout_name(n, buses, supplies))
    got, want = set(spice_ports(text, top)), set(layout_ports)
    if got != want:
        raise EvadeError(f"schematic ports {sorted(got - want)} not in the layout, layout "
                         f"ports {sorted(want - got)} not in the schematic")
    return f".include {kit.path('cell_spice')}\n" + text


def netgen(kit, top: str, layout_netlist: Path, schematic_path: Path, work: Path,
           name: str = "lvs") -> dict:
    """Netgen LVS of the layout netlist against the schematic netlist at schematic_path (both
    with subckt `top`): match, result, devices and nets (layout, schematic), the step and
    the report."""
    work = Path(work).resolve()
    layout_netlist, schematic_path = Path(layout_netlist).resolve(), Path(schematic_path).resolve()
    for p in (layout_netlist, schematic_path):
        if not p.is_file():
            raise EvadeError(f"layout step {name}: no netlist {p}")
    report = work / f"{name}.report"
    sets = {"evade_layout": layout_netlist, "evade_schematic": schematic_path,
            "evade_top": top, "evade_setup": kit.layout_path("netgen_setup"),
            "evade_report": report}
    cfg = [f"set {k} {{{v}}}" for k, v in sets.items()]
    cfg.append(f"source {{{TCL_DIR / 'layout_lvs.tcl'}}}")
    write_text(work / f"{name}_config.tcl", "\n".join(cfg) + "\n")
    report.unlink(missing_ok=True)
    step = run_step(name, [tool("netgen"), "-batch", "source", f"{name}_config.tcl"], work,
                    stdin="")
    if step.facts.get("done") != "1" or not report.exists():
        raise EvadeError(f"layout step {name} stopped before its end: "
                         f"{step.facts.get('error', 'no report')} (log {step.log})")
    verdict = parse_netgen(report.read_text(errors="replace"))
    if verdict["result"] is None:
        raise EvadeError(f"layout step {name}: no final result in {report} (log {step.log})")
    step.facts["lvs_match"] = int(verdict["match"])
    return dict(match=verdict["match"], result=verdict["result"], devices=verdict["devices"],
                nets=verdict["nets"], step=step, report=report)


def lvs(kit, adder, top: str, layout_netlist: Path, work: Path) -> dict:
    """Netgen LVS of Magic's LVS netlist (subckt `top`) against the adder's schematic,
    written to work/lvs/<top>.schematic.spice: netgen's dict and the schematic's path."""
    work = Path(work).resolve() / "lvs"
    layout_netlist = Path(layout_netlist).resolve()
    ports = spice_ports(layout_netlist.read_text(), top)
    sch = write_text(work / f"{top}.schematic.spice", schematic(kit, adder, top, ports))
    return dict(netgen(kit, top, layout_netlist, sch, work), schematic=sch)
