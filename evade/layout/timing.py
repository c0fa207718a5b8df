"""Step 6: worst arrival at chosen outputs, OpenSTA on the routed netlist (kit's or our cell
Liberty, with or without a SPEF) against ngspice on the schematic and on Magic-extracted
netlists (whole adder per copy, the classic sensitising vectors of every input).

Both sides use one set-up: every input an ideal ramp of Liberty slew SLEW_NS (the kit's
thresholds and derate turn it into the ramp), every output loaded with LOAD_PF, delays from
the input's to the output's delay threshold."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.layout.spef import verilog_net_name
from evade.views.deck import NOMINAL_LOAD, NOMINAL_SLEW

# the macros' nominal point
SLEW_NS, LOAD_PF = NOMINAL_SLEW, NOMINAL_LOAD
OUTPUTS = ("cout", "s[7]")
# whole-adder copies per SPICE session (extracted copies carry their parasitics)
COPIES = 4
# window after each edge: the macro decks' 1 ns left s[4] of the extracted 8-bit (1,2,4) p1
# adder still moving at the second edge (its first edge took 1.32 ns)
SETTLE_S = 3e-9


def sta_arrivals(kit, verilog: Path, top: str, liberty: Path, spef: Path | None, work: Path,
                 tag: str, outputs=OUTPUTS, slew_ns=SLEW_NS, load_pf=LOAD_PF) -> dict:
    """{(output, edge): (arrival ps, startpoint)}: OpenSTA's worst path to each output edge
    (tcl/layout_sta.tcl); a SPEF that read_spef complains about or leaves a net unannotated
    is an error."""
    from evade.layout.sta import read_spef_check
    cv = kit.conventions
    r = read_spef_check(kit, verilog, top, spef, work, tag=tag, liberty=liberty,
                        outputs=outputs, slew=slew_ns * 1e-9 / cv.time_unit,
                        load=load_pf * 1e-12 / cv.cap_unit)
    if spef and (r["lines_printed"] or r["unannotated"]):
        raise EvadeError(f"OpenSTA ({tag}) on {spef}: {r['lines_printed']} lines printed, "
                         f"{r['unannotated']} nets unannotated (log {r['step'].log})")
    out = {k: (a * cv.time_unit * 1e12, s) for k, (a, s) in r["arrivals"].items()}
    want = {(o, e) for o in outputs for e in ("rise", "fall")}
    if set(out) != want:
        raise EvadeError(f"OpenSTA arrivals ({tag}): got {sorted(out)}, want {sorted(want)}")
    return out


def spice_arrivals(kit, adder, cell: str, work: Path, dut=None, outputs=OUTPUTS,
                   slew_ns=SLEW_NS, load_pf=LOAD_PF, jobs=None, tag: str = "schematic",
                   progress: bool = False, launches=None) -> dict:
    """{(output, edge): (worst delay ps, 'pin variant')} over the classic vectors of every
    input that switch the output; dut=(name, subckt text) replaces the generator's netlist
    (evade/views/deck.py build_plan). launches: only these inputs' vectors."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    from evade.views.arcs import vectors
    cv = kit.conventions
    vecs = [v for v in vectors(adder) if set(outputs) & set(v.outputs)
            and (launches is None or v.pin in launches)]
    if not vecs:
        raise EvadeError(f"SPICE arrivals ({tag}): no classic vector of {launches} reaches "
                         f"{outputs}")
    plans = [D.build_plan(kit, adder, cell, "layout", Path(work), (slew_ns,), (load_pf,),
                          vecs=vecs[i:i + COPIES], name=f"{tag}{i // COPIES}",
                          capacitance=False, cone=False, dut=dut, settle=SETTLE_S)
             for i in range(0, len(vecs), COPIES)]
    res = run_pool([p.session for p in plans], spiceinit_text(kit), jobs, progress)
    raw, _ = D.measured([(p, res[p.session.name].values) for p in plans], kit)
    out = {}
    for (pin, o), tabs in raw.items():
        if o not in outputs:
            continue
        for edge in ("rise", "fall"):
            for var, t in tabs.get(f"cell_{edge}", {}).items():
                ps = float(np.nanmax(t)) * cv.time_unit * 1e12
                if ps > out.get((o, edge), (-1.0, ""))[0]:
                    out[(o, edge)] = (ps, f"{pin} v{var}")
    want = {(o, e) for o in outputs for e in ("rise", "fall")}
    if set(out) != want:
        raise EvadeError(f"SPICE arrivals ({tag}): got {sorted(out)}, want {sorted(want)}")
    return out


def _rename_subckts(text: str, prefix: str) -> str:
    """Prefix every subcircuit the netlist defines, and its instances: Magic's cell subckts
    keep the kit's names but gain ports, and the deck also includes the kit's own."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    lines = []
    for ln in re.sub(r"\n\+", " ", text).splitlines():   # continuation lines joined
        m = re.match(r"^(\.subckt|\.ends)(\s+)(\S+)(.*)$", ln, re.I)
        if m and m.group(3) in defined:
            ln = f"{m.group(1)}{m.group(2)}{prefix}{m.group(3)}{m.group(4)}"
        elif ln[:1] in "Xx":
            toks = ln.split()
            k = next((i for i, t in enumerate(toks) if "=" in t), len(toks)) - 1
            if k > 0 and toks[k] in defined:
                toks[k] = prefix + toks[k]
                ln = " ".join(toks)
        lines.append(ln)
    return "\n".join(lines)


def _drop_top_caps(text: str, top: str) -> str:
    """The netlist without the capacitors of subckt `top` (its wires); the cells' own
    subckts keep theirs."""
    out, inside = [], False
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        low = ln.lower()
        if low.startswith(".subckt") and ln.split()[1] == top:
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and ln[:1] in "Cc":
            continue
        out.append(ln)
    return "\n".join(out)


def dut_wrapper(netlist: Path, top: str, width: int, supplies: dict[str, str],
                name: str = "evade_layout_dut", prefix: str = "evx_",
                wires: bool = True) -> tuple:
    """(name, text): the extracted netlist's subcircuits (renamed with prefix) and a wrapper
    with the macro deck's port order (a, b, cin, s, cout in bit order, supply, ground), ports
    matched by name (bus bits as spef.verilog_net_name maps them; supply pins by `supplies`,
    the kit's power_pins: pin -> 'vdd' or 'gnd'). wires=False drops the top's capacitors (the cells as laid out, no
    wiring) from a hierarchical netlist."""
    text = Path(netlist).read_text()
    if not wires:
        text = _drop_top_caps(text, top)
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*?)$((?:\n\+.*$)*)", text,
                  re.M | re.I)
    if not m:
        raise EvadeError(f"{netlist}: no .subckt {top}")
    ports = (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()
    order = ([f"a[{i}]" for i in range(width)] + [f"b[{i}]" for i in range(width)] + ["cin"]
             + [f"s[{i}]" for i in range(width)] + ["cout", "vdd", "gnd"])
    keys = [supplies.get(p) or verilog_net_name(p, frozenset(order)) for p in ports]
    missing = [k for k in order if k not in keys]
    if missing:
        raise EvadeError(f"{netlist}: subckt {top} lacks ports {missing[:4]}")
    extra = [p for p, k in zip(ports, keys) if k not in order]
    if extra:
        raise EvadeError(f"{netlist}: subckt {top} has ports {extra[:4]} the adder lacks")
    pos = {k: i for i, k in enumerate(order)}
    conn = " ".join(f"p{pos[k]}" for k in keys)
    wrapper = (f".subckt {name} {' '.join(f'p{i}' for i in range(len(order)))}\n"
               f"XLAYOUT {conn} {prefix}{top}\n.ends {name}")
    body = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I)
    return name, _rename_subckts(body, prefix) + "\n" + wrapper
