"""Our SPEF (IEEE 1481-1999) from Magic's extraction, a reader of net totals, the missing-net
check and the per-net comparison against OpenRCX.

Magic has no SPEF writer. We parse its hierarchical ext2spice netlist (ext2spice lvs, then
cthresh 0): the top subcircuit holds the wiring's capacitance (to ground and between nets,
with the wiring-to-cell interactions); the cells' own capacitance stays in their subcircuits
and is the Liberty pin capacitance, so it is left out as OpenRCX leaves it out (PIN_CAP NONE).
That netlist has no resistance: every net is one node (its driver pin) carrying its whole
capacitance, the other pins joined to it by JOIN_OHM. Connections and pin directions come
from the structural Verilog OpenSTA reads and the kit's Liberty; Magic's connections are
only checked against them. Magic needs `def read <def> -labels` to name nets as the DEF."""
from __future__ import annotations

import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from evade import TEMPLATES, EvadeError
from evade.atomic import write_text

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, trim_blocks=True,
                          lstrip_blocks=True, keep_trailing_newline=True)

_UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}
_SPEF_C = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
_DIR = {"input": "I", "output": "O", "inout": "B"}
# resistance joining a net's pins to its one node where Magic gave no R (ohm)
JOIN_OHM = 0.001


# ---------------------------------------------------------------- names

def verilog_net_name(name: str, nets=frozenset()) -> str:
    """A net name as Magic (or a DEF) writes it -> the Verilog netlist's: `a[3]`, `a\\[3\\]`
    and `a_3_` -> `a[3]`. A name already in `nets` is kept (a net may end in `_<n>_`); with
    `nets` given, `x_3_` maps to `x[3]` only where that bit exists."""
    n = name.replace("\\", "")
    if n in nets:
        return n
    m = re.fullmatch(r"(.+?)_(\d+)_", n)
    if m:
        bit = f"{m.group(1)}[{m.group(2)}]"
        if not nets or bit in nets:
            return bit
    return n


def spef_name(name: str) -> str:
    """Escape what SPEF reserves (the divider, delimiter and others) but bus brackets."""
    return re.sub(r"([^A-Za-z0-9_\[\]])", r"\\\1", name)


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix (0.123f, 1.2meg, 3e-15)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fapnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise EvadeError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * _UNITS.get(m.group(2) or "", 1.0)


# ---------------------------------------------------------------- the structural netlist

@dataclass
class Structural:
    top: str
    ports: dict[str, str]                                  # bit name -> input/output/inout
    insts: dict[str, tuple[str, dict[str, str]]]           # inst -> (cell, {pin: net})

    def pins_of(self) -> dict[str, list[tuple[str, str, str]]]:
        """{net: [(inst, pin, cell)]}"""
        out: dict = {}
        for inst, (cell, pins) in self.insts.items():
            for pin, net in pins.items():
                out.setdefault(net, []).append((inst, pin, cell))
        return out

    def nets(self) -> list[str]:
        """Nets with a port or a pin on them, ports first, in netlist order."""
        seen = dict.fromkeys(self.ports)
        for _cell, pins in self.insts.values():
            seen.update(dict.fromkeys(pins.values()))
        return list(seen)


_ID = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"


def _bits(rng: str | None, name: str) -> list[str]:
    if not rng:
        return [name]
    hi, lo = (int(v) for v in re.fullmatch(r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]", rng).groups())
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def read_structural(path: Path) -> Structural:
    """The one module of a flat structural Verilog netlist: ANSI or old-style port
    declarations, named pin connections to scalar nets or bus bits."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"`[^\n]*", " ", text)
    m = re.search(r"\bmodule\s+(" + _ID + r")\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise EvadeError(f"{path}: no module")
    top, head, body = m.group(1).strip().lstrip("\\"), m.group(2) or "", m.group(3)
    ports: dict[str, str] = {}
    decl = re.compile(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\[[^\]]+\])?\s*(" + _ID
                      + r"(?:\s*,\s*(?!input|output|inout)" + _ID + r")*)")
    for src in (head, body):
        for d in decl.finditer(src):
            for nm in d.group(3).split(","):
                for b in _bits(d.group(2), nm.strip().lstrip("\\")):
                    ports[b] = d.group(1)
    insts: dict = {}
    for im in re.finditer(r"(" + _ID + r")\s+(" + _ID + r")\s*\((\s*\..*?)\)\s*;", body, re.S):
        cell, inst = im.group(1).strip(), im.group(2).strip().lstrip("\\")
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?=,|$)", im.group(3).strip(), re.S):
            net = pm.group(2).strip()
            if not net:
                continue
            if not re.fullmatch(r"\\?\S+?(\s*\[\d+\])?", net) or "{" in net or "'" in net:
                raise EvadeError(f"{path}: {inst}.{pm.group(1)} is tied to '{net}' "
                                 "(only nets and bus bits are read)")
            pins[pm.group(1)] = re.sub(r"\s+", "", net.lstrip("\\"))
        insts[inst] = (cell, pins)
    if not insts:
        raise EvadeError(f"{path}: module {top} has no instances")
    return Structural(top, ports, insts)


def pin_directions(kit, cells) -> dict[str, dict[str, str]]:
    """{cell: {pin: I/O/B}} from the kit's Liberty."""
    out = {}
    for c in sorted(set(cells)):
        out[c] = {p.name: _DIR.get(p.direction, "B") for p in kit.cell(c).pins}
    return out


# ---------------------------------------------------------------- Magic's netlist

@dataclass
class MagicTop:
    top: str
    ports: list[str]
    insts: list[tuple[str, str, list[str]]]                # (inst, cell, nodes)
    subckt_ports: dict[str, list[str]]
    caps: list[tuple[str, str, float]] = field(default_factory=list)   # farads
    res: list[tuple[str, str, float]] = field(default_factory=list)    # ohms


def read_magic_spice(path: Path, top: str) -> MagicTop:
    """Subcircuit `top` of an ext2spice netlist: ports, subcircuit calls, C and R."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subckts, cur, body = {}, None, {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            subckts[cur] = [t for t in tok[2:] if "=" not in t]
            body[cur] = []
        elif key == ".ends":
            cur = None
        elif cur is not None:
            body[cur].append(tok)
    if top not in subckts:
        raise EvadeError(f"{path}: no .subckt {top}")
    mt = MagicTop(top, subckts[top], [], subckts)
    for tok in body[top]:
        k = tok[0][0].upper()
        if k == "X":
            args = [t for t in tok[1:] if "=" not in t]
            mt.insts.append((tok[0][1:], args[-1], args[:-1]))
        elif k == "C" and len(tok) >= 4:
            mt.caps.append((tok[1], tok[2], spice_value(tok[3])))
        elif k == "R" and len(tok) >= 4:
            mt.res.append((tok[1], tok[2], spice_value(tok[3])))
    return mt


def connection_mismatches(mt: MagicTop, st: Structural) -> list[str]:
    """Every instance pin whose Magic node is not the Verilog net (names mapped by rule)."""
    nets = set(st.nets())
    out = []
    seen = set()
    for inst, cell, nodes in mt.insts:
        name = inst if inst in st.insts else inst[1:] if inst[1:] in st.insts else None
        if name is None:
            continue          # taps, fills
        seen.add(name)
        vcell, vpins = st.insts[name]
        if cell != vcell:
            out.append(f"instance {name} is {cell} in the layout, {vcell} in the netlist")
            continue
        for port, node in zip(mt.subckt_ports.get(cell, []), nodes):
            if port in vpins and verilog_net_name(node, nets) != vpins[port]:
                out.append(f"{name}.{port} on {node}, netlist says {vpins[port]}")
    for name in sorted(set(st.insts) - seen):
        out.append(f"instance {name} missing from the extraction")
    return out


def magic_parasitics(mt: MagicTop, nets, supplies) -> tuple[dict, dict, dict]:
    """(ground {net: F}, coupling {(net, net): F}, facts). A cap to a supply, a cell's inner
    node or another unnamed node is to ground; between two signal nets it is coupling,
    unless negative (Magic's hierarchical corrections): that goes to both nets' ground, so
    each total keeps it without a negative coupling cap."""
    nets = set(nets)
    supplies = set(supplies)
    ground = dict.fromkeys(nets, 0.0)
    coupling: dict = {}
    facts = dict(caps=len(mt.caps), negative=0, negative_ff=0.0, inner_ff=0.0, foreign=set())

    def sig(node):
        n = verilog_net_name(node, nets)
        if n in nets and n not in supplies:
            return n
        if n not in supplies and "/" not in n:
            facts["foreign"].add(node)
        return None

    for a, b, c in mt.caps:
        na, nb = sig(a), sig(b)
        if not (na or nb):
            continue          # supply to supply, inside cells
        if c < 0:
            facts["negative"] += 1
            facts["negative_ff"] += c * 1e15
        if na and nb and na != nb and c > 0:
            key = tuple(sorted((na, nb)))
            coupling[key] = coupling.get(key, 0.0) + c
            continue
        for n in {na, nb} - {None}:
            ground[n] += c
        if "/" in (b if na else a):
            facts["inner_ff"] += c * 1e15
    low = {n: c for n, c in ground.items() if c < 0}
    if low:
        raise EvadeError(f"negative capacitance to ground on nets {sorted(low)[:6]}")
    present = {verilog_net_name(n, nets) for n in mt.ports}
    for _i, _c, nodes in mt.insts:
        present.update(verilog_net_name(n, nets) for n in nodes)
    absent = sorted(nets - present - supplies)
    if absent:
        raise EvadeError(f"nets not in Magic's netlist (names mapped by rule): {absent[:6]}"
                         f"{' ...' if len(absent) > 6 else ''}")
    facts["foreign"] = sorted(facts["foreign"])
    return ground, coupling, facts


# ---------------------------------------------------------------- writing

def _fmt(v: float) -> str:
    return f"{v:.6g}"


def spef_nets(st: Structural, directions: dict, ground: dict, coupling: dict,
              supplies=(), join_ohm: float = JOIN_OHM) -> list[dict]:
    """Template records of every signal net: ports, pins, caps (fF) on one node per net (its
    driver), the other pins joined to it by join_ohm."""
    pins = st.pins_of()
    supplies = set(supplies)
    node, recs = {}, []
    for net in st.nets():
        if net in supplies:
            continue
        conns = []
        if net in st.ports:
            conns.append(dict(kind="P", name=spef_name(net),
                              dir=_DIR.get(st.ports[net], "B"), cell=None))
        for inst, pin, cell in pins.get(net, []):
            d = directions.get(cell, {}).get(pin)
            if d is None:
                raise EvadeError(f"pin {pin} of {cell} ({inst}) not in the Liberty")
            conns.append(dict(kind="I", name=f"{spef_name(inst)}:{pin}", dir=d, cell=cell))
        # the net's one node: its driver (an input port or an output pin)
        drv = [c for c in conns if (c["kind"] == "P") == (c["dir"] == "I") and c["dir"] != "B"]
        node[net] = (drv or conns)[0]["name"]
        recs.append(dict(name=spef_name(net), net=net, conns=conns))
    for r in recs:
        n = r["net"]
        caps = [(node[n], None, ground.get(n, 0.0))]
        for (a, b), c in sorted(coupling.items()):
            if n in (a, b):
                other = b if n == a else a
                if other in node:
                    caps.append((node[n], node[other], c))
        total = sum(c for _, _, c in caps)
        r["total"] = _fmt(total * 1e15)
        r["caps"] = [dict(i=k + 1, node=a, other=b, value=_fmt(c * 1e15))
                     for k, (a, b, c) in enumerate(caps)]
        # no extracted R: the pins join the node by JOIN_OHM, else OpenSTA's reduction
        # from the driver reaches no load and drops the net's caps (trial run)
        r["res"] = [dict(i=k + 1, a=node[n], b=c["name"], value=_fmt(join_ohm))
                    for k, c in enumerate(x for x in r["conns"] if x["name"] != node[n])]
    return recs


def render_spef(design: str, nets: list[dict], program: str = "evade layout spef",
                date: str = "") -> str:
    return _ENV.get_template("layout_spef.spef.j2").render(
        design=design, nets=nets, program=program, date=date)


def write_spef_from_magic(kit, spice: Path, verilog: Path, top: str, out: Path,
                          magic_top: str | None = None) -> dict:
    """Our SPEF of `top` from Magic's hierarchical ext2spice netlist (C only); returns facts
    (nets, sum of net totals and coupling in fF, negative caps folded to ground). Magic's
    connections must agree with the netlist's."""
    st = read_structural(verilog)
    mt = read_magic_spice(spice, magic_top or top)
    if mt.res:
        # extresist splits nets into nodes we could not place on the pins
        raise EvadeError(f"{spice} has resistors: give the C-only hierarchical netlist")
    lay = kit.layout
    supplies = set(kit.power_pins) | {lay["power_net"], lay["ground_net"]}
    mism = connection_mismatches(mt, st)
    if mism:
        raise EvadeError(f"Magic's netlist {spice} disagrees with {verilog} (DEF read "
                         f"with -labels?): {'; '.join(mism[:4])}")
    nets = [n for n in st.nets() if n not in supplies]
    ground, coupling, facts = magic_parasitics(mt, nets, supplies)
    if facts["foreign"]:
        raise EvadeError(f"{spice}: nodes named as no net of {verilog} (was the DEF read "
                         f"with -labels?): {facts['foreign'][:6]}")
    dirs = pin_directions(kit, {c for c, _ in st.insts.values()})
    recs = spef_nets(st, dirs, ground, coupling, supplies)
    write_text(out, render_spef(top, recs))
    facts.update(nets=len(recs), total_ff=sum(float(r["total"]) for r in recs),
                 coupling_ff=sum(coupling.values()) * 1e15, path=Path(out))
    return facts


# ---------------------------------------------------------------- reading and checks

def read_spef_caps(path: Path) -> dict[str, float]:
    """{net: total capacitance in fF} from the *D_NET lines (name map and C unit applied)."""
    text = Path(path).read_text()
    m = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not m or m.group(2).upper() not in _SPEF_C:
        raise EvadeError(f"{path}: no *C_UNIT")
    scale = float(m.group(1)) * _SPEF_C[m.group(2).upper()] * 1e15
    names = {}
    nm = re.search(r"^\*NAME_MAP\s*$(.*?)(?=^\*(?!\d))", text, re.M | re.S)
    if nm:
        for idx, name in re.findall(r"^\*(\d+)\s+(\S+)", nm.group(1), re.M):
            names[f"*{idx}"] = name
    out = {}
    for name, cap in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        out[_unescape(names.get(name, name))] = float(cap) * scale
    return out


def spef_missing_nets(spef: Path, verilog: Path, supplies=()) -> list[str]:
    """Signal nets of the netlist (a port or a pin on them) without a *D_NET in the SPEF."""
    have = set(read_spef_caps(spef))
    supplies = set(supplies)
    return [n for n in read_structural(verilog).nets() if n not in have and n not in supplies]


def compare_caps(spef_magic: Path, spef_rcx: Path) -> tuple[list[tuple], float]:
    """Rows (net, c_magic_fF, c_rcx_fF, rcx/magic) over the nets of both, and the median
    ratio. A net in one SPEF only is an error."""
    a, b = read_spef_caps(spef_magic), read_spef_caps(spef_rcx)
    if set(a) != set(b):
        only = sorted(set(a) ^ set(b))
        raise EvadeError(f"the SPEFs have different nets: {only[:6]}")
    rows = [(n, a[n], b[n], b[n] / a[n] if a[n] > 0 else float("nan")) for n in sorted(a)]
    ratios = [r[3] for r in rows if r[3] == r[3]]
    if not ratios:
        raise EvadeError("no net with capacitance to compare")
    return rows, statistics.median(ratios)
