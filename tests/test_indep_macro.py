"""Issue 18 part 3: every Liberty entry type of the committed sample macro
(samples/knowles_w8_fo1_2_4_p1.lib: 8-bit Knowles (1,2,4), point p1) against a simulation
that shares no deck builder, measurement or parsing code with evade/. The deck template is
tests/cases/indep_macro.sp.j2 and the .meas lines, Liberty reader and vectors are this
file's. The circuit is the structural Verilog `evade netlist 8 1,2,4 --point p1` writes,
rebuilt here instance by instance from the kit's cell subcircuits: it is the circuit under
test, not the measurement (the sample's .v is behavioural, with no instances). Thresholds,
derate and supply come from the kit's Liberty header, read here."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1"
FITS = CASES / "effort_fits_sky130A_hd_tt.json"
W = 8
INPUTS = [f"a[{i}]" for i in range(W)] + [f"b[{i}]" for i in range(W)] + ["cin"]
OUTPUTS = [f"s[{i}]" for i in range(W)] + ["cout"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Tolerances. Timing 0.5 %: this deck's 5 ps step against 1 ps moved delays by <= 0.03 % and
# transitions by <= 0.27 % (2 copies x 4 grid points, measured); the tables print 6 digits.
TOL_TIME = 0.005
# Pin charge: the 5 ps step moved it by <= 0.07 % against 1 ps (same runs).
TOL_CAP = 0.002
# A legal vector's delay above the delay table (and the table against the worst vector on the
# target arcs) is bounded by the project's bound for that claim, RANDOM_EXCESS (5 %, issue 16),
# not by TOL_TIME: the states method is exact over *logical* state classes, picked within its
# SCREEN_MARGIN (1 %), and vectors of one logical class still differ by the states of static
# cells loading the path and the hold of static side inputs, which its class key leaves out.
# Measured here (same deck, same copies, issue 19's graph): cin -> s[0] cell_fall at 0.5 ns /
# 0.01 pF reads 335.1 ps under cin=1 a=1 b=1 against 324.8 ps under a=b=0 (+3.15 %: column 2's
# o21ai loads cin's inverter with A1=B1=1 against 0); b[3] -> cout cell_rise 547.5 ps under
# a=247 b=0 cin=1 against 542.1 ps under a=7 b=247 (+0.99 %: o21ai C3_5_G's static A2 held low
# by a21oi C2_4_G's series stack alone, b=2, 4 or 6 giving 542.1 again). The 0.5 % figure is
# recorded (indep.macro.*_excess_pct) and bounded in the specification (views.states_excess, unmet);
# transitions stay within TOL_TIME (worst excess 0.36 %) and are held to it.
from evade.spec.gates import RANDOM_EXCESS      # noqa: E402  (a bound, not code under test)


# ---- Liberty text ------------------------------------------------------------------------
def liberty_tree(text: str) -> dict:
    """Liberty -> {'attrs': {name: value}, 'groups': [(kind, name, subtree)]}; complex
    attributes (values, index_1, ...) as their argument string."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{};:()]|[^\s{};:()"]+', text)
    pos = 0

    def group():
        nonlocal pos
        node = {"attrs": {}, "groups": []}
        while pos < len(tokens):
            name = tokens[pos]
            pos += 1
            if name == "}":
                return node
            if tokens[pos] == ":":
                val = []
                pos += 1
                while tokens[pos] != ";":
                    val.append(tokens[pos])
                    pos += 1
                pos += 1
                node["attrs"][name] = " ".join(val).strip('"')
            elif tokens[pos] == "(":
                args = []
                pos += 1
                while tokens[pos] != ")":
                    args.append(tokens[pos])
                    pos += 1
                pos += 1
                arg = " ".join(args)
                if pos < len(tokens) and tokens[pos] == "{":
                    pos += 1
                    node["groups"].append((name, arg.strip('"'), group()))
                else:
                    pos += pos < len(tokens) and tokens[pos] == ";"
                    node["attrs"][name] = arg
            else:
                raise ValueError(f"Liberty: unexpected {tokens[pos]!r} after {name!r}")
        return node
    return group()


def numbers(arg: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", arg.replace('"', " "))]


def macro_cell(lib_path: Path, name: str | None = None) -> dict:
    """The macro cell NAME (default: the library's one cell) read back from the file: area,
    input pin attributes, output pins with their timing groups keyed by related_pin (tables
    as arrays [slew index, load index])."""
    (_, _, lib), = liberty_tree(Path(lib_path).read_text())["groups"]
    tmpl = {n: g for k, n, g in lib["groups"] if k == "lu_table_template"}
    (cell_name, cell), = [(n, g) for k, n, g in lib["groups"] if k == "cell"
                          and (name is None or n == name)]
    return cell_tree(tmpl, cell_name, cell)


def macro_cells(lib_path: Path) -> list[dict]:
    """Every cell of the Liberty LIB_PATH read back, in the file's order (each as
    macro_cell gives it); the file read and parsed once."""
    (_, _, lib), = liberty_tree(Path(lib_path).read_text())["groups"]
    tmpl = {n: g for k, n, g in lib["groups"] if k == "lu_table_template"}
    return [cell_tree(tmpl, n, g) for k, n, g in lib["groups"] if k == "cell"]


def cell_tree(tmpl: dict, cell_name: str, cell: dict) -> dict:
    """One cell group of a parsed Liberty (tmpl: its lu_table_templates) as macro_cell
    gives it."""
    pins = []
    for k, n, g in cell["groups"]:
        if k == "pin":
            pins.append((n, g))
        elif k == "bus":
            pins += [(pn, pg) for pk, pn, pg in g["groups"] if pk == "pin"]
    out = {"name": cell_name, "attrs": cell["attrs"], "inputs": {}, "outputs": {},
           "index": set()}
    for n, g in pins:
        if g["attrs"]["direction"] == "input":
            out["inputs"][n] = g["attrs"]
            continue
        arcs = {}
        for k, _, t in g["groups"]:
            if k != "timing":
                continue
            arc = {"attrs": t["attrs"]}
            for tk, tn, tg in t["groups"]:
                i1, i2 = (tuple(numbers(tmpl[tn]["attrs"][x])) for x in ("index_1", "index_2"))
                assert tmpl[tn]["attrs"]["variable_1"] == "input_net_transition"
                assert tmpl[tn]["attrs"]["variable_2"] == "total_output_net_capacitance"
                arc[tk] = np.array(numbers(tg["attrs"]["values"])).reshape(len(i1), len(i2))
                out["index"].add((i1, i2))
            rel = t["attrs"]["related_pin"]
            assert rel not in arcs, f"{n}: two timing groups related to {rel}"
            arcs[rel] = arc
        out["outputs"][n] = {"attrs": g["attrs"], "timing": arcs}
    return out


def kit_header(lib_path: Path) -> dict:
    """Thresholds (fractions), derate, supply and temperature from the kit Liberty header."""
    head = []
    with open(lib_path) as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    text = "".join(head)

    def num(name):
        m = re.findall(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        assert len(m) == 1, name
        return float(m[0])
    assert re.search(r'time_unit\s*:\s*"1ns"', text), "the deck below is in ns"
    assert re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text), "pF"
    assert re.search(r'voltage_unit\s*:\s*"1V"', text)
    pct = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
           "output_threshold_pct_fall"] + [f"slew_{s}_threshold_pct_{e}" for s in
                                           ("lower", "upper") for e in ("rise", "fall")]
    return {k: num(k) / 100 for k in pct} | {
        "derate": num("slew_derate_from_library"), "vdd": num("nom_voltage"),
        "temp": num("nom_temperature")}


# ---- Liberty boolean functions (precedence: ! ' then ^ then & * space then | +) ----------
def function_eval(expr: str, env: dict):
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'^&*|+()]", expr)
    assert "".join(toks) == re.sub(r"\s+", "", expr), f"unparsed text in {expr!r}"
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def unary():
        if peek() == "!":
            take()
            return ~unary() & 1
        t = take()
        if t == "(":
            v = disj()
            assert take() == ")", expr
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = env[t]
        while peek() == "'":
            take()
            v = ~v & 1
        return v

    def xor():
        v = unary()
        while peek() == "^":
            take()
            v = v ^ unary()
        return v

    def conj():
        v = xor()
        while peek() in ("&", "*") or (peek() is not None and peek() not in "|+)^'"):
            if peek() in ("&", "*"):
                take()
            v = v & xor()           # juxtaposition is AND too
        return v

    def disj():
        v = conj()
        while peek() in ("|", "+"):
            take()
            v = v | conj()
        return v
    v = disj()
    assert pos == len(toks), f"trailing text in {expr!r}"
    return v


# ---- the circuit: structural Verilog -> SPICE instances (kit cells) ----------------------
def structural_verilog(tmp: Path) -> Path:
    r = subprocess.run([str(ROOT / ".venv" / "bin" / "evade"), "netlist", "8", "1,2,4",
                        "--point", "p1", "--fits", str(FITS), "--out", str(tmp)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    (v,) = tmp.glob("*.v")
    return v


def verilog_instances(v: Path) -> list[tuple[str, str, dict]]:
    text = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", " ", v.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [(cell, name, dict(re.findall(r"\.(\w+)\s*\(\s*([^)\s]+)\s*\)", body)))
            for cell, name, body in re.findall(
                r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)]


def spice_net(net: str) -> str:
    return {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}.get(
        net, re.sub(r"\[(\d+)\]", r"_\1", net))


def spice_instances(kit, insts) -> list[str]:
    text = kit.path("cell_spice").read_text()
    lines = []
    for cell, name, pins in insts:
        (ports,) = re.findall(rf"^\.subckt\s+{cell}\s+([^\n]+)$", text, re.M | re.I)
        lines.append(f"x{name} {' '.join(spice_net(pins.get(p, p)) for p in ports.split())}"
                     f" {cell}")
    return lines


def lef_sizes(lef: Path) -> dict[str, float]:
    """MACRO -> SIZE w x h (um^2), from the kit LEF."""
    return {m: float(w) * float(h) for m, w, h in re.findall(
        r"^MACRO\s+(\S+)\s.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(),
        re.M | re.S)}


# ---- logic: integer addition -------------------------------------------------------------
def add(a: int, b: int, cin: int) -> dict[str, int]:
    t = a + b + cin
    return {f"s[{i}]": (t >> i) & 1 for i in range(W)} | {"cout": (t >> W) & 1}


def bit_of(p, a, b, cin):
    return cin if p == "cin" else ((a if p[0] == "a" else b) >> int(p[2:-1])) & 1


def with_pin(pin: str, a: int, b: int, cin: int, v: int) -> tuple[int, int, int]:
    if pin == "cin":
        return a, b, v
    m = 1 << int(pin[2:-1])
    x = (a, b)[pin[0] == "b"]
    x = (x | m) if v else (x & ~m)
    return (x, b, cin) if pin[0] == "a" else (a, x, cin)


def toggled(pin, a, b, cin) -> dict[str, str]:
    """Outputs that switch when `pin` rises, with their edge."""
    lo, hi = add(*with_pin(pin, a, b, cin, 0)), add(*with_pin(pin, a, b, cin, 1))
    return {o: ("rise" if hi[o] else "fall") for o in OUTPUTS if lo[o] != hi[o]}


# ---- sensitising vectors: (toggled pin, a, b, cin), the pin's own bit 0 ------------------
# Classes chosen by reasoning on the prefix graph; integer addition (test_vectors) proves
# each toggles the outputs named. Each copy measures every output it toggles.
VECTORS = {
    # a[0]: how c1 depends on a[0] (b[0] or cin the other 1), then what bits 1-7 do
    ("a[0]", 0, 255, 0): "b0=1 cin=0, bits 1-7 propagate via b: all of s and cout",
    ("a[0]", 0, 254, 1): "b0=0 cin=1, bits 1-7 propagate via b: c1 through cin's route",
    ("a[0]", 0, 0, 0): "c1 stays 0: s[0] only, follows a[0]",
    ("a[0]", 0, 1, 1): "c1 stays 1: s[0] only, follows a[0]",
    ("a[0]", 0, 127, 0): "bits 1-6 propagate, bit 7 kills: s[7] follows a[0]",
    ("a[0]", 0, 1, 0): "bit 1 kills: s[1] follows a[0]",
    # issue 19's graph: b0=0 cin=1 toggles bit 0's kill/propagate (NOR) route into cin's
    # o21ai, slower than the generate (NAND) route; then bits above propagate via a or stop
    ("a[0]", 0, 0, 1): "b0=0 cin=1, bit 1 kills: s[1] through the kill route",
    ("a[0]", 2, 0, 1): "b0=0 cin=1, bit 1 propagates via a, bit 2 kills: s[1], s[2]",
    ("a[0]", 6, 0, 1): "b0=0 cin=1, bits 1-2 propagate via a, bit 3 kills",
    ("a[0]", 126, 0, 1): "b0=0 cin=1, bits 1-6 propagate via a, bit 7 kills: s[7]",
    ("a[0]", 14, 1, 0): "b0=1 cin=0, bits 1-3 propagate via a, bit 4 kills",
    # cin: the four (a[0], b[0]) classes of s[0]; carry chains from each
    ("cin", 0, 0, 0): "bit 0 kills: s[0] only",
    ("cin", 1, 1, 0): "bit 0 generates: s[0] only",
    ("cin", 1, 254, 0): "all propagate, a[0]=1: every output",
    ("cin", 0, 255, 0): "all propagate, b[0]=1: every output",
    ("cin", 1, 0, 0): "bit 1 kills, a[0]=1: s[0], s[1]",
    ("cin", 3, 0, 0): "bits 0-1 propagate via a, bit 2 kills: s[0]-s[2]",
    ("cin", 7, 0, 0): "bits 0-2 propagate via a, bit 3 kills: s[0]-s[3]",
    # b[3] -> cout: generate path (c3=0, a[3]=1) against kill path (c3=1, a[3]=0), c3 made
    # two ways for the kill path; bits 4-7 propagate via a
    ("b[3]", 247, 7, 0): "c3 generated at bits 0-2, kill path",
    ("b[3]", 247, 0, 1): "c3 from cin through bits 0-2, kill path",
    ("b[3]", 248, 0, 0): "c3=0, a[3]=1: generate path",
    ("b[3]", 8, 240, 0): "c3=0, a[3]=1: generate path, bits 4-7 propagate via b",
    ("b[3]", 7, 247, 1): "c3 generated at bits 0-2 and cin=1, kill path, bits 4-7 via b",
}
# Arcs whose every table at every grid point must be within tolerance of the worst vector
# here (the vectors above hold that worst); every other arc a copy toggles is checked only
# for table >= measured.
TARGETS = [("a[0]", "cout"), ("a[0]", "s[0]"), ("a[0]", "s[1]"), ("a[0]", "s[7]"),
           ("cin", "cout"), ("cin", "s[0]"), ("cin", "s[1]"), ("b[3]", "cout")]
CAP_PINS = ("a[0]", "cin", "b[3]")


# ---- deck, run, parse --------------------------------------------------------------------
T1 = 0.1e-9        # the rising input edge starts (s)
STEP = 5e-12       # tran max step (s): see TOL_TIME


def hold(load_pf):
    """How long the input stays high after its rising ramp before it falls (s): the
    sample's spacing. Liberty leaves an input's history open and it matters: falling from
    a DC-held high, a[0]->cout cell_fall at 0.1 ns / 0.01 pF read 722.5 ps against 705.8
    after 1.25 ns (5 ns: 710.3; 20 ns: 713.7). indep.macro.held_input_excess_pct records it."""
    return 1.0e-9 + 25e3 * load_pf * 1e-12


def settle(load_pf):
    """Window after a ramp for the output's last crossing (s): above the slowest table
    delay plus its 80 % point; `final` checks every output settled inside it."""
    return 1.0e-9 + 30e3 * load_pf * 1e-12


def deck_text(kit, hdr, instances, copies, points, charge_point, held=()):
    """One transient per (slew ns, load pF) point: the input rises from its DC operating
    point and falls after hold(). `held` points: one more transient each, the input falling
    from a DC-held high. meas[name] = (quantity, (copy, output or pin, input edge, slew,
    load, history), output edge)."""
    vdd = hdr["vdd"]
    ports = [spice_net(p) for p in INPUTS + OUTPUTS]
    cps = []
    for n, (pin, a, b, cin) in enumerate(copies):
        nodes = [f"p{n}" if p == pin else f"o{n}_{spice_net(p)}" if p in OUTPUTS
                 else ("vdd" if bit_of(p, a, b, cin) else "0") for p in INPUTS + OUTPUTS]
        cps.append(dict(n=n, nodes=nodes, outs=[spice_net(o) for o in OUTPUTS],
                        note=f"{pin} toggles, a={a} b={b} cin={cin}"))
    meas, runs = {}, []

    def ramp(slew, edge):   # a linear 0-100 % ramp whose threshold-to-threshold time is slew
        lo, hi = (hdr[f"slew_{s}_threshold_pct_{edge}"] for s in ("lower", "upper"))
        return slew * 1e-9 * hdr["derate"] / (hi - lo)

    for (slew, load), history in [(p, "pulse") for p in points] + [(p, "held") for p in held]:
        rr, rf = ramp(slew, "rise"), ramp(slew, "fall")
        if history == "pulse":
            t2 = T1 + rr + hold(load)
            stop = t2 + rf + settle(load)
            pwl = f"0 0 {T1:g} 0 {T1 + rr:g} {vdd} {t2:g} {vdd} {t2 + rf:g} 0"
            edges = (("rise", T1, t2), ("fall", t2, stop))
        else:
            stop = T1 + rf + settle(load)
            pwl = f"0 {vdd} {T1:g} {vdd} {T1 + rf:g} 0"
            edges = (("fall", T1, stop),)
        ms = []
        for n, (pin, a, b, cin) in enumerate(copies):
            for edge, start, end in edges:
                for o, up in toggled(pin, a, b, cin).items():
                    oedge = up if edge == "rise" else {"rise": "fall", "fall": "rise"}[up]
                    node = f"v(o{n}_{spice_net(o)})"
                    vi = hdr[f"input_threshold_pct_{edge}"] * vdd
                    vo = hdr[f"output_threshold_pct_{oedge}"] * vdd
                    lo, hi = (hdr[f"slew_{s}_threshold_pct_{oedge}"] * vdd
                              for s in ("lower", "upper"))
                    first, last = (lo, hi) if oedge == "rise" else (hi, lo)
                    # the LAST crossing inside this edge's window: no glitch read as the edge
                    win = f"td={start:g} to={end:g}"
                    key = (n, o, edge, slew, load, history)
                    for q, spec in (
                            ("delay", f"trig v(drv) val={vi:g} {win} {edge}=1 "
                                      f"targ {node} val={vo:g} {win} {oedge}=LAST"),
                            ("trans", f"trig {node} val={first:g} {win} {oedge}=LAST "
                                      f"targ {node} val={last:g} {win} {oedge}=LAST"),
                            ("final", f"find {node} at={end - 0.02e-9:g}")):
                        meas[f"m{len(meas)}"] = (q, key, oedge)
                        ms.append(dict(name=f"m{len(meas) - 1}", spec=spec))
                if (slew, load) == charge_point and history == "pulse":
                    # charge through the 0 V source over the edge and its settling
                    meas[f"m{len(meas)}"] = ("charge", (n, pin, edge, slew, load, history), None)
                    ms.append(dict(name=f"m{len(meas) - 1}",
                                   spec=f"integ i(vq{n}) from={start:g} to={end - 0.02e-9:g}"))
        runs.append(dict(note=f"slew {slew} ns load {load} pF {history}", pwl=pwl,
                         load=f"{load}p", step=f"{STEP:g}", stop=f"{stop:g}", meas=ms))
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    deck = env.get_template("indep_macro.sp.j2").render(
        model_lib=kit.path("model_lib"), section="tt", cell_spice=kit.path("cell_spice"),
        ports=ports, instances=instances, temp=hdr["temp"], vdd=vdd, copies=cps, runs=runs)
    return deck, meas


NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def run_deck(kit, folder: Path, deck: str, meas: dict) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.path("spinit").read_text() + "\nset num_threads=1\n")
    # the kit's model library trimmed to what the deck reaches (evade/spice/models.py: the
    # same values to the last digit for every adder cell, tests/test_spice.py), 24 loads of
    # 0.14 s instead of 4.5 s; the other independent tests load the kit's library as
    # installed
    from evade.spice.models import trimmed_deck
    (folder / "deck.sp").write_text(trimmed_deck(deck))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(r.stdout + r.stderr)
    got = {x.group(1): float(x.group(2))
           for x in re.finditer(rf"^IM (m\d+) ({NUM})\s*$", r.stdout, re.M)}
    missing = [m for m in meas if m not in got]
    assert r.returncode == 0 and not missing, (
        f"ngspice in {folder}: rc {r.returncode}, {len(missing)} measurements missing "
        f"(first: {meas[missing[0]] if missing else ''}): {r.stderr[-800:]}")
    return got


# ---- fixtures ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lib():
    return macro_cell(SAMPLE.with_suffix(".lib"))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return structural_verilog(tmp_path_factory.mktemp("indep_macro_netlist"))


@pytest.fixture(scope="module")
def measured(kit, lib, netlist, tmp_path_factory):
    """Every vector at every grid point of the sample's tables, in sessions of whole-adder
    copies (one model load each). Returns {'time': {(pin, out, table, i, j): [(value,
    vector, input edge)]}, 'cap': {(pin, edge): [(farads, vector)]}, 'held': {...}}."""
    hdr = kit_header(kit.path("liberty"))
    (index,) = lib["index"]
    slews, loads = index
    points = [(s, c) for s in slews for c in loads]
    nominal = (slews[0], loads[0])      # pin charge at the smallest slew and load
    lines = spice_instances(kit, verilog_instances(netlist))
    vecs = list(VECTORS)
    n = max(1, min(len(os.sched_getaffinity(0)), len(vecs)))
    # one copy a deck: copies in one deck share its time steps. Measured side by side on two
    # cores each of one host: this module took 1,904 core-s (1,036 s wall) with 12 copies a
    # deck and 1,139 core-s (605 s wall) with one (evade/views/deck.py COPIES_PER_SESSION
    # measured the same on the macro decks)
    jobs = [([v], points, ()) for v in vecs]
    jobs.append(([("a[0]", 0, 255, 0)], [], [nominal]))   # input held high, then falling
    base = tmp_path_factory.mktemp("indep_macro_spice")

    def run(k):
        copies, pts, held = jobs[k]
        deck, meas = deck_text(kit, hdr, lines, copies, pts, nominal, held)
        return copies, meas, run_deck(kit, base / f"s{k}", deck, meas)
    with ThreadPoolExecutor(n) as ex:
        results = list(ex.map(run, range(len(jobs))))
    vdd = hdr["vdd"]
    out = {"time": {}, "cap": {}, "held": {}, "hdr": hdr, "index": index}
    for copies, meas, res in results:
        for m, (q, key, oedge) in meas.items():
            v = res[m]
            if q == "charge":
                c, pin, edge = key[:3]
                out["cap"].setdefault((pin, edge), []).append((abs(v) / vdd, copies[c]))
                continue
            c, o, edge, slew, load, history = key
            if q == "final":     # settled at the window's end, on the right rail
                assert abs(v - (vdd if oedge == "rise" else 0)) < 0.1 * vdd, (copies[c], key, v)
                continue
            table = f"cell_{oedge}" if q == "delay" else f"{oedge}_transition"
            val = v * 1e9 / (1 if q == "delay" else hdr["derate"])     # ns
            k = (copies[c][0], o, table, slews.index(slew), loads.index(load))
            out["time" if history == "pulse" else "held"].setdefault(k, []).append(
                (val, copies[c], edge))
    return out


# ---- tests -------------------------------------------------------------------------------
def test_vectors_sensitise_their_arcs():
    """The vectors (all entry types below rest on them): each toggles its pin's targets."""
    for (pin, a, b, cin), why in VECTORS.items():
        assert bit_of(pin, a, b, cin) == 0, (pin, a, b, cin)
        assert toggled(pin, a, b, cin), (pin, a, b, cin, why)
    for pin, o in TARGETS:
        assert any(p == pin and o in toggled(p, a, b, cin) for p, a, b, cin in VECTORS), (pin, o)


def test_area(kit, lib, netlist, evidence):
    """Entry type `area`: the macro claims the sum of its kit cells' areas (its header:
    "Area: sum of the kit's cell areas"), so the hand sum of LEF SIZE w x h over every
    instance of the structural netlist (65 cells), not a placed die."""
    insts = verilog_instances(netlist)
    sizes = lef_sizes(kit.path("lef"))
    total = sum(sizes[c] for c, _, _ in insts)
    area = float(lib["attrs"]["area"])
    err = 100 * (area / total - 1)
    evidence.record("indep.macro.area_err_pct", err)
    assert len(insts) == 65
    assert abs(area - total) <= 0.0005, (area, total)     # the .lib prints 3 decimals


def truth_tables():
    """Every (a, b, cin): the 17 input bits and 9 output bits by integer addition."""
    x = np.arange(1 << (2 * W + 1), dtype=np.int64)
    a, b, cin = x & 0xFF, (x >> W) & 0xFF, x >> (2 * W)
    t = a + b + cin
    env = ({f"a[{i}]": (a >> i) & 1 for i in range(W)} | {f"b[{i}]": (b >> i) & 1
           for i in range(W)} | {"cin": cin})
    outs = {f"s[{i}]": (t >> i) & 1 for i in range(W)} | {"cout": (t >> W) & 1}
    return env, outs


def test_related_pin_and_timing_sense(lib, evidence):
    """Entry types `related_pin`, `timing_sense` (and `timing_type`): the arcs are exactly the
    (input, output) pairs where flipping the input can flip the output over all 2^17 input
    vectors; positive_unate where it only ever moves the output the same way, negative_unate
    the other way, non_unate both (a[i]/b[i]/cin -> cout positive, -> s non_unate)."""
    want = function_senses(W)       # case c-9's section below
    have = {(p, o): t["attrs"].get("timing_sense") for o, g in lib["outputs"].items()
            for p, t in g["timing"].items()}
    pin_err = set(want) ^ set(have)
    sense_err = [k for k in want if k in have and have[k] != want[k]]
    evidence.record("indep.macro.related_pin_err_pct", 100 * len(pin_err) / len(want))
    evidence.record("indep.macro.timing_sense_err_pct", 100 * len(sense_err) / len(want))
    assert len(want) == 97 and not pin_err, sorted(pin_err)
    assert not sense_err, [(k, have[k], want[k]) for k in sense_err]
    assert {want[(p, "cout")] for p in INPUTS} == {"positive_unate"}
    assert {want[(p, o)] for p, o in want if o != "cout"} == {"non_unate"}
    assert {t["attrs"].get("timing_type") for g in lib["outputs"].values()
            for t in g["timing"].values()} == {"combinational"}
    assert set(lib["inputs"]) == set(INPUTS) and set(lib["outputs"]) == set(OUTPUTS)


def test_function(lib, evidence):
    """Entry type `function`: each output pin's Liberty function of a, b, cin, evaluated for
    all 2^17 inputs against integer addition."""
    env, outs = truth_tables()
    missing = [o for o in OUTPUTS if "function" not in lib["outputs"][o]["attrs"]]
    wrong = 0
    for o in OUTPUTS:
        if o in missing:
            wrong += outs[o].size
            continue
        got = function_eval(lib["outputs"][o]["attrs"]["function"], env)
        wrong += int(np.count_nonzero(np.broadcast_to(got, outs[o].shape) != outs[o]))
    evidence.record("indep.macro.function_err_pct", 100 * wrong / (len(OUTPUTS) << 17))
    assert not missing, f"no `function` on output pins {missing}"
    assert wrong == 0


def cap_rows(lib, measured, edge_attr):
    """(pin, table, worst, best, rise/fall - 1) per pin of CAP_PINS."""
    rows = []
    for pin in CAP_PINS:
        edges = ("rise", "fall") if edge_attr == "capacitance" else (edge_attr.split("_")[0],)
        vals = [c * 1e12 for e in edges for c, _ in measured["cap"][(pin, e)]]   # pF
        rise, fall = (max(c for c, _ in measured["cap"][(pin, e)]) for e in ("rise", "fall"))
        rows.append((pin, float(lib["inputs"][pin][edge_attr]), max(vals), min(vals),
                     rise / fall - 1))
    return rows


def cap_failures(lib, measured, edge_attr) -> list:
    out = []
    for pin, table, worst, best, rf in cap_rows(lib, measured, edge_attr):
        if abs(table / worst - 1) > TOL_CAP:
            out.append((pin, edge_attr, table, worst))
    return out


@pytest.mark.parametrize("edge_attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_capacitance(lib, measured, edge_attr, evidence):
    """Entry types `capacitance`, `rise_capacitance`, `fall_capacitance` of a[0], cin, b[3]:
    charge through a 0 V source in series with the pin over one input edge and its settling,
    / vdd, at the smallest slew and load; the table is the largest over vectors (capacitance:
    over both edges). The vectors' spread (Miller charge of the cells the pin drives) must
    exceed the tolerance on a[0] and b[3], so a best-vector value fails; rise and fall must
    differ by more than it on a[0], so a swapped pair fails (b[3]'s differ by 0.2 %, cin's by
    0.009 %: not claimed)."""
    rows = cap_rows(lib, measured, edge_attr)
    evidence.record(f"indep.macro.{edge_attr}_err_pct",
                    max((100 * (t / w - 1) for _, t, w, _, _ in rows), key=abs))
    for pin, table, worst, best, rf in rows:
        # cin drives one cell, the level-0 cin inverter (issue 19): neither the vector nor the
        # edge moves its charge past the tolerance (spread 0.13 %, 4.1139 against 4.1087 fF;
        # rise against fall 0.009 %), so neither best-for-worst nor a swap is claimed on cin
        # (a[0] holds both)
        if pin != "cin":
            assert worst / best - 1 > TOL_CAP, (pin, edge_attr, worst, best)
        if pin == "a[0]":
            assert abs(rf) > TOL_CAP, (pin, rf)
    assert cap_failures(lib, measured, edge_attr) == []


TWIN = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
        "rise_transition": "fall_transition", "fall_transition": "rise_transition"}


def table_rows(lib, measured, table):
    """((pin, out, i, j), table value, worst vector, best vector, the other edge's value)."""
    rows = []
    for (pin, o, t, i, j), vals in sorted(measured["time"].items()):
        if t == table:
            arc = lib["outputs"][o]["timing"][pin]
            rows.append(((pin, o, i, j), arc[table][i, j], max(vals), min(vals),
                         arc[TWIN[table]][i, j]))
    return rows


def excess_tolerance(table) -> float:
    """Delay tables: RANDOM_EXCESS (see its note above); transitions: TOL_TIME."""
    return RANDOM_EXCESS.bound if table.startswith("cell_") else TOL_TIME


def table_failures(lib, measured, table) -> list:
    """Every measured vector <= the table (+ tolerance); on the target arcs the table within
    tolerance of the worst vector."""
    out = []
    tol = excess_tolerance(table)
    for key, tv, worst, best, other in table_rows(lib, measured, table):
        if worst[0] > tv * (1 + tol):
            out.append((table, key, "below a vector", tv, worst))
        if key[:2] in TARGETS and abs(tv / worst[0] - 1) > tol:
            out.append((table, key, "not the worst", tv, worst))
    return out


@pytest.mark.parametrize("table", TABLES)
def test_timing_tables(lib, measured, table, evidence):
    """Entry types `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` at every
    index point of the sample's 2x2 grid (no interpolation): every measured vector of every
    arc is <= the table (+ tolerance); on the target arcs the table is within tolerance of
    the worst vector, the best vector sits more than the tolerance below it (a table of
    best states fails), and the rise and fall tables differ by more than the tolerance (a
    swapped pair fails). A table off by 2x fails all of these."""
    rows = table_rows(lib, measured, table)
    target = [r for r in rows if r[0][:2] in TARGETS]
    evidence.record(f"indep.macro.{table}_err_pct",
                    max((100 * (tv / w[0] - 1) for _, tv, w, _, _ in target), key=abs))
    evidence.record(f"indep.macro.{table}_excess_pct",
                    max(100 * (w[0] / tv - 1) for _, tv, w, _, _ in rows))
    if table == "cell_fall":
        # the same vector falling from a DC-held high (no rise before it): Liberty leaves the
        # input's history open; recorded, not bounded (see hold())
        evidence.record("indep.macro.held_input_excess_pct", max(
            100 * (max(vals)[0] / lib["outputs"][o]["timing"][p]["cell_fall"][i, j] - 1)
            for (p, o, t, i, j), vals in measured["held"].items() if t == "cell_fall"))
    assert {r[0][:2] for r in target} == set(TARGETS) and len(target) == 4 * len(TARGETS)
    for key, tv, worst, best, other in target:
        # cout's transitions are its last cell's alone: no vector moves them past the
        # tolerance (spread measured 0.01-0.11 %), so best-for-worst is not claimed there;
        # nor on cin -> cout: every vector toggling it has each bit propagate, and a/b only
        # pick which static NAND/NOR input is high (636.066 against 636.059 ps, issue 19)
        # and cin -> s[0]: cin's inverter and column 1's into the sum XOR, the vectors only
        # set p0, the XOR's sense (spread 0.31 % at cell_rise (0, 1))
        if not (key[1] == "cout" and ("transition" in table or key[0] == "cin")) \
                and not (key[:2] == ("cin", "s[0]") and table.startswith("cell")):
            assert worst[0] / best[0] - 1 > TOL_TIME, (table, key, worst, best)
        assert abs(other / tv - 1) > TOL_TIME, (table, key, tv, other)
    assert table_failures(lib, measured, table) == []


def _planted(lib, how, measured):
    """A copy of the sample's tables with one plant on every arc (or pin)."""
    import copy
    out = copy.deepcopy(lib)
    for o, g in out["outputs"].items():
        for pin, arc in g["timing"].items():
            if how.startswith("x2:") and how[3:] in TABLES:
                arc[how[3:]] = 2 * arc[how[3:]]
            elif how == "swap_edges":
                for t in ("cell_rise", "rise_transition"):
                    arc[t], arc[TWIN[t]] = arc[TWIN[t]], arc[t]
            elif how.startswith("best:") and how[5:] in TABLES:
                t = how[5:]
                for (p, oo, tt, i, j), vals in measured["time"].items():
                    if (p, oo, tt) == (pin, o, t):
                        arc[t][i, j] = min(vals)[0]
    for pin, attrs in out["inputs"].items():
        if how == "x2:capacitance":
            attrs["capacitance"] = 2 * float(attrs["capacitance"])
        if how == "best:capacitance" and pin in CAP_PINS:
            attrs["capacitance"] = min(c for e in ("rise", "fall")
                                       for c, _ in measured["cap"][(pin, e)]) * 1e12
    return out


def test_plants_fail_the_checks(lib, measured, evidence):
    """The table and capacitance checks above, on planted copies of the sample against the
    same simulation: a factor of 2 on every table and on capacitance, rise and fall swapped,
    and min for max (the best vector's value in place of the table) must each fail."""
    plants = {f"x2:{t}": ("time", t) for t in TABLES}
    plants.update({f"best:{t}": ("time", t) for t in TABLES})
    plants.update({"swap_edges": ("time", "cell_rise"), "x2:capacitance": ("cap", "capacitance"),
                   "best:capacitance": ("cap", "capacitance")})
    missed = []
    for how, (kind, what) in plants.items():
        bad = _planted(lib, how, measured)
        fails = (table_failures(bad, measured, what) if kind == "time"
                 else cap_failures(bad, measured, what))
        if not fails:
            missed.append(how)
    evidence.record("indep.macro.plants_missed", len(missed))
    assert missed == []


# ---- the Liberty files CI writes, read back (case c-7) ----------------------------------------
# Every Liberty the main job (`make run`) writes holds the composed macros; their tables are
# held to the composed referee's gate (COMPOSED_REFEREE, 5 %) against this file's own
# transistor-level runs: on the target arcs (whose worst vector is among VECTORS) the table
# within it of the worst measured vector on both sides, on every other arc no measured
# vector above the table by more than RANDOM_EXCESS (a table may hold a worse vector than
# this file's).
from evade.spec.gates import COMPOSED_REFEREE  # noqa: E402  (a bound, not code under test)


def written_failures(lib, measured) -> list:
    """(arc, table, grid point, table value, worst measured, why) where the Liberty read back
    disagrees with the runs; every table type at every grid point of the target arcs."""
    out = []
    for (pin, o, t, i, j), vals in sorted(measured["time"].items()):
        tv = lib["outputs"][o]["timing"][pin][t][i, j]
        worst = max(vals)[0]
        where = (f"{pin}->{o}", t, (i, j), tv, worst)
        if (pin, o) in TARGETS and not COMPOSED_REFEREE.passes((tv - worst) / worst):
            out.append(where + ("not the worst measured",))
        elif not RANDOM_EXCESS.passes((worst - tv) / tv):
            out.append(where + ("below a measured vector",))
    return out


def _main_liberty(main_job) -> Path:
    from evade.commands.views import _lib_name
    from evade.kit import Kit
    return main_job / "views" / "w8" / f"{_lib_name(Kit(), 8)}.lib"


def test_written_liberty_at_every_grid_point(lib, measured, main_job, evidence):
    """Case c-7: the Liberty `make run` wrote, read back from the file (its min-size macro,
    the circuit of this file's runs), against the independent runs at every grid point of
    every target arc, all four table types."""
    from conftest import shared_case
    case = shared_case("c-7")
    path = _main_liberty(main_job)
    assert path.name in case["input"]["liberty"] and case["input"]["cell"] == lib["name"]
    written = macro_cell(path, lib["name"])
    assert written["index"] == lib["index"]
    fails = written_failures(written, measured)
    checked = {(t, i, j) for (pin, o, t, i, j) in measured["time"] if (pin, o) in TARGETS}
    evidence.record("indep.macro.written_points", len(checked))
    evidence.record("indep.macro.written_failures", len(fails))
    assert checked == {(t, i, j) for t in TABLES for i in range(2) for j in range(2)}
    assert not fails, fails[:5]
    # the case's known answers (the checker's own transistor runs) on the arcs measured here:
    # this file's worst vector within the composed referee's gate of each
    (slews, loads), = lib["index"]
    known = 0
    for e in case["expected"]:
        pin, o = e["arc"].split("->")
        for pt in e["points"]:
            key = (pin, o, e["table"], slews.index(pt["slew_ns"]), loads.index(pt["load_pf"]))
            if key in measured["time"]:
                ours = 1e3 * max(measured["time"][key])[0]
                assert COMPOSED_REFEREE.passes(ours / pt["spice_ps"] - 1), (key, ours, pt)
                known += 1
    assert known >= 2, "no known answer of the case on an arc measured here"


def test_liberty_transposed_is_caught(lib, measured, main_job, tmp_path, evidence):
    """Case c-7's plant: a copy of evade/views/writers.py that writes every table transposed
    (tests/plants.py liberty_transposed) writes the main job's min-size macro again; read back,
    the same check fails it by value on a named arc and grid point. Fails when it passes."""
    import json
    import plants
    from evade.kit import Kit
    from evade.views import writers as W
    c = json.loads((main_job / "views" / "w8" / "data" / f"{lib['name']}.json").read_text())
    bad = plants.liberty_transposed(Path(W.__file__).read_text())
    path = tmp_path / "transposed.lib"
    path.write_text(bad.liberty_text(Kit(), "transposed", [c], True, "test"))
    fails = written_failures(macro_cell(path, lib["name"]), measured)
    worst = max(fails, key=lambda f: abs(f[3] / f[4] - 1), default=None)
    evidence.record("plant.liberty-transposed.caught", int(bool(fails)))
    evidence.record("plant.liberty-transposed.error_pct",
                    100 * (worst[3] / worst[4] - 1) if worst else float("nan"))
    assert fails, "a transposed Liberty passed the check"
    # off the diagonal: the nominal point (0, 0) and (1, 1) read the same either way
    assert {f[2] for f in fails} <= {(0, 1), (1, 0)}


# ---- case c-1: a legal vector the states method lost -------------------------------------------
def _libraries_with(cell: str, main_job) -> list[Path]:
    """Every committed Liberty holding the macro CELL, and the main job's."""
    out = [_main_liberty(main_job)]
    for p in sorted(ROOT.glob("samples/**/*.lib")):
        if f'cell ("{cell}")' in p.read_text():
            out.append(p)
    return out


def test_case_c1_legal_vector_holds(kit, netlist, main_job, tmp_path, evidence):
    """Case c-1: its legal vector (a[2] falls 1 -> 0 from a DC-held high, the other inputs as
    the case gives them) in this file's own deck at the case's points, s[3]'s fall delay
    against the a[2] -> s[3] cell_fall table, bilinear, of every Liberty with the cell: the
    committed sample and every library the run writes. Each table at least the case's bound
    and no more than RANDOM_EXCESS below this run; this run within 2 % of the case's own
    transistor-level value (two independent decks of one vector)."""
    from conftest import shared_case
    from evade.nldm import bilinear
    case = shared_case("c-1")
    inp = case["input"]
    pin, out = inp["related_pin"], inp["pin"]
    bit = 1 << int(pin[2:-1])
    assert inp["a_before"] == inp["a_after"] | bit and not inp["a_after"] & bit
    vec = (pin, inp["a_after"], inp["b"], inp["cin"])
    assert toggled(*vec)[out] == "rise"          # s[3] rises with a[2]: it falls as a[2] falls
    hdr = kit_header(kit.path("liberty"))
    pts = [(e["slew_ns"], e["load_pf"]) for e in case["expected"]]
    deck, meas = deck_text(kit, hdr, spice_instances(kit, verilog_instances(netlist)), [vec],
                           [], None, pts)
    got = run_deck(kit, tmp_path, deck, meas)
    spice = {}
    for m, (q, key, oedge) in meas.items():
        n, o, edge, slew, load, history = key
        if q == "delay" and o == out and edge == "fall":
            spice[(slew, load)] = got[m] * 1e12         # ps
    libs = _libraries_with(inp["cell"], main_job)
    assert any(p.name == Path(inp["library"]).name for p in libs), libs
    rows = []
    for p in libs:
        arc = macro_cell(p, inp["cell"])["outputs"][out]["timing"][pin]
        sl, ld = next(iter(macro_cell(p, inp["cell"])["index"]))
        for e in case["expected"]:
            tv = 1e3 * bilinear(list(sl), list(ld), arc[inp["table"]], e["slew_ns"],
                                e["load_pf"])
            ours = spice[(e["slew_ns"], e["load_pf"])]
            rows.append((p.name, (e["slew_ns"], e["load_pf"]), tv, ours, e))
    worst = max((ours - tv) / tv for _, _, tv, ours, _ in rows)
    evidence.record("case.c1.worst_excess_pct", 100 * worst)
    for (slew, load), ours in spice.items():
        e = next(x for x in case["expected"] if (x["slew_ns"], x["load_pf"]) == (slew, load))
        assert abs(ours / e["spice_ps"] - 1) <= 0.02, (slew, load, ours, e["spice_ps"])
    bad = [r for r in rows if r[2] < r[4]["table_at_least_ps"]
           or not RANDOM_EXCESS.passes((r[3] - r[2]) / r[2])]
    assert not bad, [(n, pt, round(tv, 1), round(ours, 1)) for n, pt, tv, ours, _ in bad]


# ---- case c-8: composed cout arcs at a grid point the old referee never ran ----------------------
def test_case_c8_written_liberty_against_own_runs(kit, lib, netlist, measured, main_job,
                                                  tmp_path, evidence):
    """Case c-8: the Liberty `make run` wrote, read back from the file, at the case's point
    (0.5 ns, 0.01 pF), for each arc the case names: this file's own deck of the case's vector
    (and every vector of VECTORS toggling that arc's output edge, from `measured`) against the
    table; the table within the composed referee's gate (5 % either side, or 2 ps) of the
    largest, and this run within 1 % of the case's own transistor-level value."""
    from conftest import shared_case
    case = shared_case("c-8")
    inp = case["input"]
    path = _main_liberty(main_job)
    assert path.name in inp["liberty"] and inp["cell"] == lib["name"]
    written = macro_cell(path, inp["cell"])
    (slews, loads), = written["index"]
    pt = (inp["point"]["slew_ns"], inp["point"]["load_pf"])
    i, j = slews.index(pt[0]), loads.index(pt[1])
    hdr = kit_header(kit.path("liberty"))
    vecs = []
    for e in case["expected"]:
        m = re.match(r"(\w\[\d\]) rises 0 -> 1 from a = (\d+), b = (\d+), cin = (\d)", e["vector"])
        pin, a, b, cin = m.group(1), *map(int, m.groups()[1:])
        vecs.append((pin, *with_pin(pin, a, b, cin, 0)))
    deck, meas = deck_text(kit, hdr, spice_instances(kit, verilog_instances(netlist)), vecs,
                           [pt], None)
    got = run_deck(kit, tmp_path, deck, meas)
    rows = []
    for n, e in enumerate(case["expected"]):
        pin, out = e["arc"].split("->")
        edge = e["table"].removeprefix("cell_")
        ours = [1e12 * got[m] for m, (q, key, oe) in meas.items()
                if q == "delay" and key[0] == n and key[1] == out and key[2] == "rise"
                and oe == edge]
        assert len(ours) == 1, (e["arc"], ours)
        assert abs(ours[0] / e["spice_ps"] - 1) <= 0.01, (e["arc"], ours[0], e["spice_ps"])
        more = [1e3 * v for v, _vec, _edge in measured["time"].get((pin, out, e["table"], i, j),
                                                                   [])]
        worst = max(ours + more)
        tv = 1e3 * written["outputs"][out]["timing"][pin][e["table"]][i, j]
        rows.append((e["arc"], e["table"], tv, worst))
    errs = [(tv - w) / w for _, _, tv, w in rows]
    evidence.record("case.c8.written_worst_pct", 100 * max(errs, key=abs))
    bad = [r for r, x in zip(rows, errs) if not (COMPOSED_REFEREE.passes(x)
                                                 or abs(r[2] - r[3]) <= 2.0)]
    assert not bad, [(a, t, round(tv, 1), round(w, 1)) for a, t, tv, w in bad]


# ---- case c-9: the timing_sense of every arc of every macro Liberty the run writes ------------
# The senses are checked on the files as written: every adder macro of every Liberty the main
# job (`make run`) writes and of every committed sample, read back by this file's reader,
# against the adder's function by integer addition over all 2^(2W+1) inputs (W: the macro's
# bus width, read from its pins). Nothing of evade/ computes the answer.
import plants  # noqa: E402  (tests/plants.py: deliberate test bugs, applied to copies)

MACRO_PIN = re.compile(r"(a|b|s)(\[\d+\])?|cin|cout")
SENSES = {(True, False): "positive_unate", (False, True): "negative_unate",
          (True, True): "non_unate"}
MAX_EXHAUSTIVE_BITS = 21        # 2^21 input combinations: a 10-bit adder


def function_senses(width: int) -> dict[tuple[str, str], str]:
    """{(input, output): timing_sense} of a WIDTH-bit adder a + b + cin, from every input
    combination: each combination holding the input at 0 paired with its twin holding it at
    1 (integer addition of both); an input that moves an output only up is positive_unate,
    only down negative_unate, both ways non_unate; one that never moves it makes no arc."""
    n = 2 * width + 1
    assert n <= MAX_EXHAUSTIVE_BITS, \
        f"a {width}-bit macro needs 2^{n} input combinations; this check runs up to " \
        f"2^{MAX_EXHAUSTIVE_BITS}"
    x = np.arange(1 << n, dtype=np.int64)
    mask = (1 << width) - 1

    def total(v):
        return (v & mask) + ((v >> width) & mask) + (v >> (2 * width))
    ins = [f"a[{i}]" for i in range(width)] + [f"b[{i}]" for i in range(width)] + ["cin"]
    outs = [f"s[{i}]" for i in range(width)] + ["cout"]     # bit i of the sum; cout bit W
    want = {}
    for k, p in enumerate(ins):                             # p is bit k of x
        lo = x[((x >> k) & 1) == 0]
        t0, t1 = total(lo), total(lo | (1 << k))
        for q, o in enumerate(outs):
            f0, f1 = (t0 >> q) & 1, (t1 >> q) & 1
            up, down = bool(np.any(f1 > f0)), bool(np.any(f1 < f0))
            if up or down:
                want[(p, o)] = SENSES[(up, down)]
    return want


def liberty_macros(path: Path) -> dict[str, dict]:
    """Every adder macro of the Liberty at PATH, read back from the file: the cells with a pin
    or bus of the adder's names (a, b, s, their bits, cin, cout). {cell: {'inputs': [pin],
    'outputs': {pin: [(related_pin, timing_sense or None)]}}}, one entry per related pin of
    each timing group, all kept (two groups of one arc are both listed)."""
    out = {}
    for _, _, lib in liberty_tree(Path(path).read_text())["groups"]:
        for kind, name, cell in lib["groups"]:
            if kind != "cell":
                continue
            pins, names = [], set()
            for k, n, g in cell["groups"]:
                if k == "pin":
                    pins.append((n, g))
                elif k == "bus":
                    names.add(n)
                    pins += [(pn, pg) for pk, pn, pg in g["groups"] if pk == "pin"]
            names |= {n for n, _ in pins}
            if not any(MACRO_PIN.fullmatch(n) for n in names):
                continue
            macro = {"inputs": [], "outputs": {}}
            for n, g in pins:
                if g["attrs"].get("direction") == "input":
                    macro["inputs"].append(n)
                    continue
                arcs = macro["outputs"].setdefault(n, [])
                for k, _, t in g["groups"]:
                    if k == "timing":
                        for rel in (t["attrs"].get("related_pin") or "?").split():
                            arcs.append((rel, t["attrs"].get("timing_sense")))
            out[name] = macro
    return out


def sense_failures(where: str, macros: dict[str, dict]) -> list[tuple]:
    """(file, macro, arc, written timing_sense, the function's) for every arc of MACROS (read
    from the file WHERE) whose written sense is not the function's, every arc of the function
    not written, every arc written that the function has not, and every pin missing or extra;
    `none` where no sense or no arc is."""
    out = []
    for cell, m in sorted(macros.items()):
        width = sum(bool(re.fullmatch(r"a\[\d+\]", p)) for p in m["inputs"])
        ins = {f"a[{i}]" for i in range(width)} | {f"b[{i}]" for i in range(width)} | {"cin"}
        outs = {f"s[{i}]" for i in range(width)} | {"cout"}
        for p in sorted(set(m["inputs"]) ^ ins) + sorted(set(m["outputs"]) ^ outs):
            out.append((where, cell, f"pin {p}", "written" if p in m["inputs"] or
                        p in m["outputs"] else "none", "an adder pin" if p in ins | outs
                        else "none"))
        want = function_senses(width)
        seen = set()
        for o, arcs in sorted(m["outputs"].items()):
            for rel, sense in arcs:
                arc = f"{rel}->{o}"
                if (rel, o) in seen:
                    out.append((where, cell, arc, f"a second timing group ({sense})",
                                want.get((rel, o), "none")))
                    continue
                seen.add((rel, o))
                if sense != want.get((rel, o)):
                    out.append((where, cell, arc, sense or "none", want.get((rel, o), "none")))
        for rel, o in sorted(set(want) - seen):
            if o in m["outputs"]:
                out.append((where, cell, f"{rel}->{o}", "none", want[(rel, o)]))
    return out


def sense_line(f: tuple) -> str:
    file, cell, arc, written, want = f
    return f"{file}: macro {cell}: {arc}: timing_sense {written}, the function's {want}"


def written_libraries(main_job) -> dict[Path, dict]:
    """Every Liberty under the main job's OUT folder and every committed one under samples/
    that holds an adder macro: {path: liberty_macros(path)}."""
    paths = sorted(Path(main_job).rglob("*.lib")) + sorted(ROOT.glob("samples/**/*.lib"))
    libs = {p: liberty_macros(p) for p in paths}
    return {p: m for p, m in libs.items() if m}


def test_written_senses_are_the_functions(main_job, evidence):
    """Case c-9: the timing_sense of every arc of every macro in every Liberty `make run`
    writes (and every committed sample's), read back from the file, equal to the adder's
    function by integer addition over all 2^(2W+1) inputs; no arc missing or extra. An 8-bit
    macro holds the case's counts: 17 arcs into cout positive_unate, 80 into s non_unate."""
    import json
    from conftest import shared_case
    case = shared_case("c-9")
    main = _main_liberty(main_job)
    assert main.name == Path(case["input"]["liberty"].split()[0]).name, (main, case["input"])
    libs = written_libraries(main_job)
    # every macro the run characterised and kept is in its Liberty, and the sample is read
    made = {json.loads(p.read_text())["cell"]
            for p in (main_job / "views" / "w8" / "data").glob("*.json")}
    assert main in libs and made and set(libs[main]) == made, (sorted(made), list(libs))
    assert ROOT / "samples" / "knowles_w8_fo1_2_4_p1.lib" in libs, list(libs)
    # the function's own counts at 8 bits are the case's
    exp = case["expected"]
    want8 = function_senses(8)
    for to, key in (("cout", "into_cout"), ("s", "into_s")):
        got = [s for (p, o), s in want8.items() if o.split("[")[0] == to]
        assert (len(got), set(got)) == (exp[key]["count"], {exp[key]["timing_sense"]}), to
    assert len(want8) == exp["arcs_per_macro"]
    fails, arcs, counts = [], 0, []
    for path, macros in libs.items():
        where = str(path.relative_to(main_job) if path.is_relative_to(main_job)
                    else path.relative_to(ROOT))
        fails += sense_failures(where, macros)
        for cell, m in macros.items():
            written = [(rel, o, s) for o, g in m["outputs"].items() for rel, s in g]
            arcs += len(written)
            if sum(bool(re.fullmatch(r"a\[\d+\]", p)) for p in m["inputs"]) == 8:
                counts.append((where, cell, len(written),
                               sum(o == "cout" and s == exp["into_cout"]["timing_sense"]
                                   for _, o, s in written),
                               sum(o.startswith("s[") and s == exp["into_s"]["timing_sense"]
                                   for _, o, s in written)))
    evidence.record("views.written_senses.wrong", len(fails))
    evidence.record("views.written_senses.arcs", arcs)
    evidence.record("views.written_senses.macros", sum(len(m) for m in libs.values()))
    evidence.record("views.written_senses.files", len(libs))
    assert not fails, "\n".join(sense_line(f) for f in fails[:20]) + \
        f"\n({len(fails)} arcs or pins not the function's)"
    want_counts = (exp["arcs_per_macro"], exp["into_cout"]["count"], exp["into_s"]["count"])
    bad = [c for c in counts if c[2:] != want_counts]
    assert counts and not bad, bad


def _sense_plant_dropped(text: str, cells: list[dict]) -> str:
    """The dropped-sense plant on an arc into cout of the library's middle macro."""
    return plants.sense_dropped(text, cells[len(cells) // 2]["cell"], "b[7]", "cout")


# plant name -> (a planted copy of evade/views/writers.py, or None; an edit of the written
# text, or None)
SENSE_PLANTS = {
    "liberty-sense-inverted": (plants.liberty_sense_inverted, None),
    "liberty-sense-one-arc": (plants.liberty_sense_one_arc, None),
    "liberty-sense-dropped": (None, _sense_plant_dropped),
}


def _sta_a0_to_cout(lib: Path, cell: str, folder: Path) -> tuple[str, float]:
    """Case c-9's OpenSTA effect: (cout's edge, arrival in ns) of a[0] rising to cout on one
    instance of CELL, every input at 0.5 ns transition, cout loaded by 0.01 pF."""
    import shutil
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(
        "module top(input [7:0] a, input [7:0] b, input cin, output [7:0] s, output cout);\n"
        f"  {cell} u0 (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));\nendmodule\n")
    (folder / "run.tcl").write_text(
        f"read_liberty {lib}\nset_cmd_units -time ns -capacitance pF\nread_verilog top.v\n"
        "link_design top\nset_input_transition 0.5 [all_inputs]\n"
        "set_load 0.01 [get_ports cout]\n"
        "report_checks -unconstrained -rise_from [get_ports {a[0]}] -to [get_ports cout] "
        "-digits 4\nexit\n")
    exe = shutil.which("sta")
    assert exe, "OpenSTA 'sta' not found on PATH"
    r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                       capture_output=True, text=True)
    m = re.search(r"^\s*[-0-9.]+\s+([-0-9.]+)\s+([\^v])\s+cout \(out\)", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    return {"^": "rise", "v": "fall"}[m.group(2)], float(m.group(1))


@pytest.mark.parametrize("name", sorted(SENSE_PLANTS))
def test_liberty_sense_plant_is_caught(name, main_job, tmp_path, evidence):
    """Case c-9's plants: the main job's six macros (their data as `make run` kept them)
    written again through the product's writer (the clean copy: the main job's Liberty byte
    for byte) and through a planted copy of evade/views/writers.py, or the written text
    edited; the sense check above, on the planted file read back, names every arc the plant
    changed (macro, arc, written and function's sense) and nothing else. Fails when it
    passes. For the inverted writer, OpenSTA on the macro of the case times a[0] rising to
    cout rising on the clean file and falling on the planted one."""
    import json
    from evade.kit import Kit
    from evade.views import writers as WR
    writer, edit = SENSE_PLANTS[name]
    main = _main_liberty(main_job)
    cells = sorted((json.loads(p.read_text())
                    for p in (main_job / "views" / "w8" / "data").glob("*.json")),
                   key=lambda c: c["cell"])
    args = (Kit(), main.stem, cells, True, "family")
    clean = WR.liberty_text(*args)
    assert clean == main.read_text(), "the writer does not give the main job's Liberty again"
    text = writer(Path(WR.__file__).read_text()).liberty_text(*args) if writer else clean
    text = edit(text, cells) if edit else text
    path = tmp_path / main.name
    path.write_text(text)
    assert not sense_failures("clean", liberty_macros(main))
    fails = sense_failures(path.name, liberty_macros(path))
    # the arcs the plant changed, by the two files read back
    senses = {}
    for tag, p in (("clean", main), ("planted", path)):
        for cell, m in liberty_macros(p).items():
            for o, g in m["outputs"].items():
                for rel, s in g:
                    senses.setdefault((cell, f"{rel}->{o}"), {})[tag] = s
    changed = {k for k, v in senses.items() if v.get("clean") != v.get("planted")}
    named = {(f[1], f[2]) for f in fails}
    print("\n".join(sense_line(f) for f in fails[:10]))
    evidence.record(f"plant.{name}.caught", len(named & changed))
    evidence.record(f"plant.{name}.missed", len(changed - named))
    evidence.record(f"plant.{name}.planted_arcs", len(changed))
    assert fails and changed, f"the planted Liberty ({name}) passed the sense check"
    assert named == changed, (sorted(changed - named)[:5], sorted(named - changed)[:5])
    for f in fails:         # each names its macro, arc, the sense written and the function's
        assert f[1] in {c["cell"] for c in cells} and "->" in f[2] and f[3] != f[4], f
    if name == "liberty-sense-inverted":
        # case c-9's fault: all 17 cout arcs of each of the six macros
        assert len(changed) == 17 * len(cells) and all(
            f[2].endswith("->cout") and (f[3], f[4]) == ("negative_unate", "positive_unate")
            for f in fails), fails[:3]
        cell = cells[0]["cell"]
        edges = {tag: _sta_a0_to_cout(p, cell, tmp_path / f"sta_{tag}")
                 for tag, p in (("clean", main), ("planted", path))}
        evidence.record("case.c9.sta_clean_ps", 1e3 * edges["clean"][1])
        evidence.record("case.c9.sta_planted_ps", 1e3 * edges["planted"][1])
        assert (edges["clean"][0], edges["planted"][0]) == ("rise", "fall"), edges
    else:
        assert len(changed) == 1, sorted(changed)
