"""Every figure a report states, against an independent computation (issue 18, part 3).

Each check builds its own deck from the kit's files (own template under tests/cases/indep_fig*,
own .meas, own readers of the Liberty header, SPICE ports, CDL and cell functions) and compares
with what EVADE computes in this run. Each is taken at a point where a factor 2, a swapped edge
or min-for-max would fall outside the tolerance, and asserts so.
The design (build_adder), the sizing point, the stimulus vector and the three-path route are
taken from EVADE: they are the point being checked, not the figure. Only the sessions needed
are run (about a minute on two cores, after the main job).
"""
import json
import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
PFX = "sky130_fd_sc_hd__"
FO = (1, 2, 4)                # the main job's adder
H = (1.0, 4.0, 8.0)           # on the fit's own h grid: its data points are there to compare
S0 = 0.05                     # ns: the fit's reference slew, where d = tau (g h + p) exactly
H_POINT = 4.0                 # the effort point: tau g h there is ~4x the fit's max residual


# ---- own readers of the kit's files ------------------------------------------------------
def _lib_header(path: Path) -> dict:
    text = path.read_text(errors="replace")[:20000]

    def num(name):
        return float(re.search(rf"\b{name}\s*:\s*([0-9.eE+-]+)", text).group(1))
    # our decks use one threshold set for both edges: the kit's are equal
    for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct"):
        assert num(f"{k}_rise") == num(f"{k}_fall"), k
    unit = re.search(r'time_unit\s*:\s*"1(\w+)"', text).group(1)
    return {"vdd": num("nom_voltage"), "temp": num("nom_temperature"),
            "vin": num("input_threshold_pct_rise") / 100,
            "vout": num("output_threshold_pct_rise") / 100,
            "lo": num("slew_lower_threshold_pct_rise") / 100,
            "hi": num("slew_upper_threshold_pct_rise") / 100,
            "derate": num("slew_derate_from_library"),
            "tu": {"ns": 1e-9, "ps": 1e-12}[unit]}


def _lib_function(text: str, cell: str) -> str:
    """The output pin's function of one cell (the first `function` in its group)."""
    m = re.search(rf'cell\s*\(\s*"{PFX}{cell}"\s*\)', text)
    return re.search(r'(?<!_)function\s*:\s*"([^"]+)"', text[m.end():]).group(1)


def _evaluator(fn: str):
    py = fn.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return lambda v: bool(eval(py, {}, dict(v)))


def _spice_ports(path: Path) -> dict:
    return {m.group(1): m.group(2).split() for m in
            re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.M | re.I)}


def _cdl_widths(path: Path) -> dict:
    """um of transistor width per subckt: w x m x mult over every M line."""
    widths, cur = {}, None
    for ln in path.read_text().replace("\n+", " ").splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            cur = tok[1]
            widths[cur] = 0.0
        elif tok[0].upper().startswith(".ENDS"):
            cur = None
        elif cur and tok[0][0] in "Mm":
            kv = dict(t.split("=", 1) for t in tok if "=" in t)
            # a few lpflow cells give w in SPICE units: w=790000u is 0.79 um
            w = float(kv["w"][:-1]) * 1e-6 if kv["w"].endswith("u") else float(kv["w"])
            widths[cur] += w * float(kv.get("m", 1)) * float(kv.get("mult", 1))
    return widths


def _ngspice(kit, deck: str, work: Path, names) -> dict:
    """One batch run of a netlist deck; the .meas values (s or C) it prints, by name."""
    work.mkdir(parents=True, exist_ok=True)
    spinit = [ln for ln in kit.path("spinit").read_text().splitlines()
              if ln.strip() and not ln.startswith("*")]
    (work / ".spiceinit").write_text("\n".join(spinit + ["set num_threads=1", ""]))
    (work / "deck.sp").write_text(deck)
    p = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", "deck.sp"], cwd=work,
                       capture_output=True, text=True)
    (work / "deck.log").write_text(p.stdout + p.stderr)
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    missing = [n for n in names if n not in vals]
    assert p.returncode == 0 and not missing, (work, missing, (p.stdout + p.stderr)[-800:])
    return vals


def _render(name: str, **ctx) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return env.get_template(name).render(**ctx)


@pytest.fixture(scope="module")
def kitfacts(kit):
    hdr = _lib_header(kit.path("liberty"))
    return dict(hdr=hdr, ports=_spice_ports(kit.path("cell_spice")),
                lib_text=kit.path("liberty").read_text(errors="replace"),
                common=dict(model_lib=kit.path("model_lib"), section=kit.desc["model_section"],
                            cell_spice=kit.path("cell_spice"), temp=hdr["temp"],
                            vdd=hdr["vdd"]))


@pytest.fixture(scope="module")
def fits(main_job):
    return json.loads((main_job / "effort_fits.json").read_text())


def _ramp(hdr, slew_tu):
    """Full 0-100 % ramp whose threshold-to-threshold time is the Liberty slew."""
    return slew_tu * hdr["tu"] * hdr["derate"] / (hdr["hi"] - hdr["lo"])


def _cell_ports(kf, cell, pins: dict) -> str:
    power = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    return " ".join(power.get(p) or pins[p] for p in kf["ports"][PFX + cell])


# ---- 1. effort g, p, tau -------------------------------------------------------------------
# (cell, pin, side pins at non-controlling values); every arc here is inverting
ARCS = {"inv_1": ("A", {}), "nand2_1": ("A", {"B": "vdd"}),
        "a21oi_1": ("A1", {"A2": "vdd", "B1": "0"})}


@pytest.fixture(scope="module")
def own_effort(kit, kitfacts, tmp_path_factory):
    """Own Cin (charge over each input edge, output unloaded: the fits' definition of h),
    then delays at h x Cin for inv_1 A and nand2_1 A at slew S0."""
    kf, hdr = kitfacts, kitfacts["hdr"]
    work = tmp_path_factory.mktemp("indep_effort")
    ramp = _ramp(hdr, S0)
    vdd = hdr["vdd"]
    copies = [dict(n=i, what=f"{c} {pin}", cell=PFX + c, load=1e-18,
                   ports=_cell_ports(kf, c, {pin: f"in{i}", "Y": f"out{i}", **side}))
              for i, (c, (pin, side)) in enumerate(ARCS.items())]
    deck = _render("indep_fig_effort.sp.j2", copies=copies, cin=True, t1=0.2e-9, t2=1.5e-9,
                   stop=2.8e-9, ramp=ramp, step=1e-12, vin=0, vout=0, **kf["common"])
    q = _ngspice(kit, deck, work / "cin", [f"q{e}{i}" for e in "rf" for i in range(3)])
    cin = {c: {"rise": q[f"qr{i}"] / vdd, "fall": -q[f"qf{i}"] / vdd}
           for i, c in enumerate(ARCS)}
    copies, key = [], {}
    for c in ("inv_1", "nand2_1"):
        pin, side = ARCS[c]
        for h in H:
            n = len(copies)
            key[(c, h)] = n
            copies.append(dict(n=n, what=f"{c} {pin} h={h:g}", cell=PFX + c,
                               load=h * np.mean(list(cin[c].values())),
                               ports=_cell_ports(kf, c, {pin: f"in{n}", "Y": f"out{n}", **side})))
    # 0.5 ps step: the fits ran at 1 ps, measured there 0.045 ps from 0.33 ps
    deck = _render("indep_fig_effort.sp.j2", copies=copies, cin=False, t1=0.2e-9, t2=1.2e-9,
                   stop=2.2e-9, ramp=ramp, step=0.5e-12, vin=hdr["vin"] * vdd,
                   vout=hdr["vout"] * vdd, **kf["common"])
    d = _ngspice(kit, deck, work / "delay", [f"d{e}{n}" for e in "rf" for n in range(6)])
    delay = {(c, h, e): d[f"d{e[0]}{n}"] * 1e12 for (c, h), n in key.items()
             for e in ("rise", "fall")}
    return {"cin_ff": {c: {e: v * 1e15 for e, v in x.items()} for c, x in cin.items()},
            "delay_ps": delay}


def test_effort_g_p_tau_against_own_deck(fits, own_effort, evidence):
    """nand2_1 A and inv_1 A at slew S0, h = 1, 4, 8: own delays against the fit's own ngspice
    points, then g, p and tau derived here against the fitted ones (in ps: tau g, tau p)."""
    tau = fits["tau_ps"]
    assert fits["ref_slew"] == S0
    mine = own_effort["delay_ps"]
    raw_err, cin_err = 0.0, 0.0
    for c, (pin, _) in ARCS.items():
        fc = fits["cells"][PFX + c][pin]
        for e in ("rise", "fall"):
            cin_err = max(cin_err, abs(own_effort["cin_ff"][c][e] / fc["cin_ff"][e] - 1) * 100)
            if c == "a21oi_1":
                continue
            data = fc["edges"][e]["data"]
            ref = {h: d for h, s, d in zip(data["h"], data["slew"], data["delay_ps"]) if s == S0}
            for h in H:
                raw_err = max(raw_err, abs(mine[(c, h, e)] / ref[h] - 1) * 100)
    evidence.record("indep.figures.effort_cin_err_pct", cin_err)
    evidence.record("indep.figures.effort_raw_delay_err_pct", raw_err)

    # the line through our lowest and highest h: slope tau g, value at h = 0 tau p
    lo, hi = H[0], H[-1]
    line = {}
    for c in ("inv_1", "nand2_1"):
        for e in ("rise", "fall"):
            b = (mine[(c, hi, e)] - mine[(c, lo, e)]) / (hi - lo)
            line[(c, e)] = (b, mine[(c, lo, e)] - b * lo)
    tau_mine = np.mean([line[("inv_1", e)][0] for e in ("rise", "fall")])
    other = {"rise": "fall", "fall": "rise"}
    errs, bad = {}, []
    for c in ("inv_1", "nand2_1"):
        arc = fits["cells"][PFX + c]["A"]["edges"]
        for e in ("rise", "fall"):
            # the fit claims each of its points within its max residual R; a line within R
            # at lo and hi has its slope within 2R/(hi-lo), its h = 0 value within
            # R (hi+lo)/(hi-lo); d = tau (g h + p) at H_POINT within R itself
            g, p, R = arc[e]["g"], arc[e]["p"], arc[e]["residual"]["max_ps"]
            b, a = line[(c, e)]
            d_own = mine[(c, H_POINT, e)]
            fit = {"d": lambda x: tau * (x["g"] * H_POINT + x["p"]),
                   "g": lambda x: tau * x["g"], "p": lambda x: tau * x["p"]}
            own = {"d": d_own, "g": b, "p": a}
            bound = {"d": R, "g": 2 * R / (hi - lo), "p": R * (hi + lo) / (hi - lo)}
            doubled = {"d": [dict(g=2 * g, p=p), dict(g=g, p=2 * p)], "g": [dict(g=2 * g, p=p)],
                       "p": [dict(g=g, p=2 * p)]}
            errs[("d", c, e)] = abs(fit["d"](arc[e]) - d_own) / d_own * 100
            errs[("g", c, e)] = abs(b / tau_mine - g) / g * 100
            errs[("p", c, e)] = abs(a / tau_mine - p) / p * 100
            for k in ("d", "g", "p"):
                if abs(fit[k](arc[e]) - own[k]) > bound[k]:
                    bad.append((c, e, k, fit[k](arc[e]), own[k], bound[k]))
                # a factor 2 on g or p is outside the bound
                for x in doubled[k]:
                    if abs(fit[k](x) - own[k]) <= bound[k]:
                        bad.append((c, e, k, "factor 2 inside", x))
                # so is the other edge's fit, for d and g (p's bound is too wide for that)
                if k != "p" and abs(fit[k](arc[other[e]]) - own[k]) <= bound[k]:
                    bad.append((c, e, k, "swapped edge inside"))
    inv = fits["cells"][PFX + "inv_1"]["A"]["edges"]
    # tau is the mean of inv_1's two slopes: within the mean of their 2R/(hi-lo) bounds
    r_tau = sum(inv[e]["residual"]["max_ps"] for e in ("rise", "fall")) / (hi - lo)
    evidence.record("indep.figures.effort_tau_err_pct", abs(tau_mine / tau - 1) * 100)
    for k in ("d", "g", "p"):
        evidence.record(f"indep.figures.effort_{k}_err_pct",
                        max(v for kk, v in errs.items() if kk[0] == k))
    # same definition, own deck: Cin measured 0.06 % (the fall charge is integrated to another
    # end time: leakage); delays 0.03 %: the fits' 1 ps step moves a delay up to 0.045 ps
    # (evade/effort/sweep.py), 0.16 % of the shortest one here (28 ps)
    assert cin_err < 0.2 and raw_err < 0.2
    assert not bad, bad
    assert abs(tau_mine - tau) <= r_tau < abs(tau_mine - 2 * tau)


# ---- 2. W against a hand sum from the CDL -------------------------------------------------
@pytest.fixture(scope="module")
def points(kit, fits):
    """The six points of the main job's adder as EVADE computes them from this run's fits."""
    from evade.sizing.model import CellModels, SizedAdder
    from evade.sizing.points import six_points
    sa = SizedAdder(FO, CellModels.from_fits(fits, kit))
    return {p.name: p for p in six_points(sa)["points"]}


def _spice_widths(path: Path) -> dict:
    """um of transistor width per subckt of the kit's SPICE cells (w=650000u is 0.65 um)."""
    widths, cur = {}, None
    for ln in path.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
            widths[cur] = 0.0
        elif tok and tok[0].lower() == ".ends":
            cur = None
        elif cur and tok and tok[0][0] in "Xx" and "fet" in ln:
            widths[cur] += float(re.search(r"\bw=([0-9.eE+-]+)u", ln).group(1)) * 1e-6
    return widths


CARRY_GRAPH = re.compile(r"L0_[GK]_\d+|C\d+_\d+_[GK]")   # level 0 and rows 1..L


def test_width_against_cdl_hand_sum(kit, points, evidence):
    """W of this run's sizing points against the CDL widths summed here over the instances of
    the emitted Verilog. tests/test_sizing.py::test_width_equals_hand_summed_cdl already sums
    the CDL (its own parser) over the emitted SPICE, at fixed size vectors and committed fits;
    this adds the points EVADE chose in this run, another netlist view, and the CDL widths
    checked against the kit's SPICE cells."""
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    cdl, spw = _cdl_widths(kit.path("cdl")), _spice_widths(kit.path("cell_spice"))
    hand, worst, used = {}, 0.0, set()
    for name in ("min size", "min delay"):
        text = build_adder(FO, points[name].s, size_in=SIZE_IN).verilog()
        cells = [c for c, inst in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(",
                                             text, re.M) if CARRY_GRAPH.fullmatch(inst)]
        used |= set(cells)
        hand[name] = sum(cdl[c] for c in cells)
        worst = max(worst, abs(points[name].W - hand[name]) / hand[name] * 100)
    evidence.record("indep.figures.width_err_pct", worst)
    assert len(used) > 3
    # the kit's two netlists agree on every cell used
    assert all(abs(cdl[c] - spw[c]) < 1e-9 for c in used), {c: (cdl[c], spw[c]) for c in used}
    # the same widths summed in another order: float rounding only
    assert worst < 1e-9
    assert points["min delay"].s != points["min size"].s
    # min size for min delay (or a factor 2) is far outside that
    assert abs(hand["min delay"] - hand["min size"]) / hand["min size"] > 0.1


# ---- 3, 4. whole-graph and three-path D; STA against SPICE -------------------------------
POINT = "min size"
# the vector the decks report names worst for this adder and point (reports/decks.md)
WORST = "launch a[0] (not-kill toggles, cin=1 propagated)"
PATH = 1                      # the critical one of Paths 1-3 there
LAYOUT_POINT = "p1"           # the layout spine's adder-point (make layout, tests/test_layout.py)
# Our decks run at a 5 ps step. The decks' 20 ps step moved a delay by up to 4.2 ps
# (evade/decks/run.py), 0.95 % of the shortest delay compared here (441 ps); their cone cut
# moved whole-graph D by up to 0.48 % (reports/decks.md). Measured here 0.08-0.71 %; our own
# deck at 20 ps moved by up to 0.8 % with nothing but the second edge's time changed.
TOL_DECKS_PCT = 1.5
# The layout spine's schematic decks run at 5 ps too, but reach their operating point by
# source stepping, which moved first-edge delays by up to 1.2 % (evade/views/deck.py).
# Measured here 0.08 %.
TOL_LAYOUT_PCT = 1.2
# OpenSTA prints arrivals to 4 digits in ns
STA_RES_PS = 0.1


@pytest.fixture(scope="module")
def project_decks(kit, fits, tmp_path_factory):
    """evade.decks at the point: only the sessions holding WORST, Path PATH's own vector and
    the three-path copies; then its OpenSTA cross-check."""
    from evade.decks.report import add_sta
    from evade.decks.run import plans, run
    work = tmp_path_factory.mktemp("indep_project_decks")
    pl = plans(kit, fits, [FO], only_points=[POINT], workdir=work)[0]
    route, vec = pl.path_routes[(0, PATH)][0]
    keep = {k for k, v in enumerate(pl.vectors) if v.describe() in (WORST, vec.describe())}
    ids = {m.id for m in pl.meas if m.kind == "path" or m.key[1] in keep}
    pl.sessions = [s for s in pl.sessions if ids & set(s.labels)]
    pl.meas = [m for m in pl.meas if any(m.id in s.labels for s in pl.sessions)]
    r = run(kit, [pl], progress=False)[0][0]
    add_sta(kit, [r], work / "sta", own_lib=work / "no-own-library.lib")
    return dict(plan=pl, result=r, group=r["groups"][0], route=route, vector=vec)


@pytest.fixture(scope="module")
def project_layout(kit, fits, tmp_path_factory):
    """The layout spine's STA-against-SPICE figure on the schematic (evade.layout.timing):
    OpenSTA without SPEF on the mapped netlist (placement adds no timing without a SPEF; the
    spine checks the netlist kept) and ngspice for the inputs its worst paths start at."""
    from evade.decks.sta import map_netlist
    from evade.layout.spine import adder_point
    from evade.layout.timing import spice_arrivals, sta_arrivals
    work = tmp_path_factory.mktemp("indep_project_layout")
    it = adder_point(kit, fits, 8, FO, LAYOUT_POINT)
    net, _ = map_netlist(kit, it.adder, work / "map")
    sta = sta_arrivals(kit, net, it.adder.name, kit.liberty, None, work / "sta", "kit_none",
                       outputs=("cout",))
    spice = spice_arrivals(kit, it.adder, it.cell, work / "spice", outputs=("cout",),
                           launches=sorted({s for _, s in sta.values()}))
    return dict(item=it, sta=sta, spice=spice)


def _nets(adder, fns, pis: dict) -> dict:
    """Every net's value from the primary inputs, by the kit's Liberty functions."""
    val, todo = dict(pis), adder.cells()
    while todo:
        rest = []
        for inst, d in todo:
            ins = {p: n for p, n in d["pins"].items() if p != d["out_pin"]}
            if all(n in val for n in ins.values()):
                val[d["out_net"]] = fns[d["cell"]]({p: val[n] for p, n in ins.items()})
            else:
                rest.append((inst, d))
        assert len(rest) < len(todo), "combinational loop"
        todo = rest
    return val


def _node(tag, net):
    return f"{tag}_" + net.replace("[", "_").replace("]", "")


class _Vec:
    """A launch input and the other inputs' values (the launch at 0)."""

    def __init__(self, launch, base: dict):
        assert base[launch] == 0
        self.launch, self.base = launch, tuple(sorted(base.items()))


def _classic(adder, label):
    """evade.views' classic vector named 'b[0] v1' as a _Vec."""
    from evade.views.arcs import vectors
    pin, var = label.split()
    v = next(x for x in vectors(adder) if x.pin == pin and x.variant == int(var[1:]))
    n = adder.width
    base = {f"a[{x}]": (v.a >> x) & 1 for x in range(n)}
    base.update({f"b[{x}]": (v.b >> x) & 1 for x in range(n)})
    base["cin"] = v.cin
    return _Vec(pin, base)


class OwnAdderDeck:
    """Copies of adders (whole, or a three-path cut) in one deck of our own."""
    # 4 ns between the edges: with 1.5 ns the second (fall) edge came out up to 0.5 % faster
    # here (stack nodes still settling); the layout decks settle 3 ns (evade/layout/timing.py)
    t1, t2, stop = 0.3e-9, 4.3e-9, 5.8e-9

    def __init__(self, kf):
        self.kf, self.copies, self.meas, self.sources = kf, [], [], {}

    def values(self, adder, vec, launch_value):
        fns = {d["cell"]: _evaluator(_lib_function(self.kf["lib_text"], d["cell"][len(PFX):]))
               for _, d in adder.cells()}
        v = {k: bool(x) for k, x in vec.base}
        v[vec.launch] = bool(launch_value)
        return _nets(adder, fns, v)

    def _chain(self, tag, src, dst):
        mid = dst + "_m"
        return [f"X{tag}_{c} " + _cell_ports(self.kf, c, {"A": a, "Y": y}) + f" {PFX}{c}"
                for c, a, y in (("inv_1", src, mid), ("inv_4", mid, dst))]

    def add(self, tag, adder, vec, what, load_f, slew_tu, chain=True, keep=None):
        """chain: every input through inv_1 -> inv_4 (the decks' set-up), else straight from
        the ramp or a rail (the layout spine's). keep: the cells of a three-path cut, the nets
        they don't drive tied to the vector's launch = 0 values."""
        n = adder.width
        pis = [f"a[{x}]" for x in range(n)] + [f"b[{x}]" for x in range(n)] + ["cin"]
        pos = [f"s[{x}]" for x in range(n)] + ["cout"]
        inv = [d for inst, d in adder.cells() if inst == "COUT_INV"]
        end = inv[0]["pins"]["A"] if inv else "cout"   # the cout cell's output net
        src = f"ramp{len(self.sources)}"
        src = self.sources.setdefault(slew_tu, src)
        v0, v1 = self.values(adder, vec, 0), self.values(adder, vec, 1)
        cells = [(i, d) for i, d in adder.cells() if keep is None or i in keep]
        lines, node = [], {}
        for pi in pis:
            rail = "vdd" if v0[pi] else "0"
            if not chain:
                node[pi] = src if pi == vec.launch else rail
            elif keep is None or pi == vec.launch:
                node[pi] = _node(tag, pi)
                lines += self._chain(f"{tag}_{_node('', pi)}", src if pi == vec.launch else rail,
                                     node[pi])
        driven = {d["out_net"] for _, d in cells}
        for inst, d in cells:
            pins = {p: node.get(x) or (_node(tag, x) if x in driven else
                                        ("vdd" if v0[x] else "0")) for p, x in d["pins"].items()}
            lines.append(f"X{tag}_{inst} " + _cell_ports(self.kf, d["cell"][len(PFX):], pins)
                         + f" {d['cell']}")
        lines += [f"CL{tag}{_node('', o)} {_node(tag, o)} 0 {load_f:.6g}" for o in pos
                  if o in driven]
        self.copies.append(dict(what=what, lines=lines))
        hdr = self.kf["hdr"]
        vm, lo, hi = (hdr[k] * hdr["vdd"] for k in ("vin", "lo", "hi"))
        trig = node[vec.launch]
        for e_in, td in (("rise", 0.0), ("fall", self.t2 - 0.01e-9)):
            # d_: at the path end (the cout cell's output); c_: at cout, a copy that drives it
            for kind, net in (("d", end), ("c", "cout")):
                if net not in driven:
                    continue
                e_out = "rise" if (v1 if e_in == "rise" else v0)[net] else "fall"
                self.meas.append(dict(id=f"{kind}_{tag}_{e_out}", trig=trig,
                                      targ=_node(tag, net), v1=vm, v2=vm, e1=e_in, e2=e_out,
                                      td=td))
            a, b = (lo, hi) if e_in == "rise" else (hi, lo)
            self.meas.append(dict(id=f"s_{tag}_{e_in}", trig=trig, targ=trig, v1=a * 1.0,
                                  v2=b * 1.0, e1=e_in, e2=e_in, td=td))
        return v0, v1

    def run(self, kit, work, step):
        hdr = self.kf["hdr"]
        deck = _render("indep_fig_adder.sp.j2", title="indep figures", copies=self.copies,
                       meas=self.meas, t1=self.t1, t2=self.t2, stop=self.stop, step=step,
                       sources=[dict(node=nd, ramp=_ramp(hdr, s))
                                for s, nd in self.sources.items()],
                       **self.kf["common"])
        vals = _ngspice(kit, deck, work, [m["id"].lower() for m in self.meas])
        return {m["id"]: vals[m["id"].lower()] * 1e12 for m in self.meas}


def _path_nodes(L, which):
    """(row, col) of Paths 1-3 (Choi & Swartzlander Sec. 4.1), the node (L, n), then the cout
    cell the carry-in structure adds at (L + 1, n + 1) (issue 19)."""
    n = 2 ** L
    seq = {1: [(0, 2), (1, 2)] + [(i, 2 ** i) for i in range(2, L)],
           2: [(0, 4), (1, 4), (2, 4)] + [(i, 2 ** i) for i in range(3, L)],
           3: [(i, n // 2) for i in range(L)]}[which]
    return seq + [(L, n), (L + 1, n + 1)]


@pytest.fixture(scope="module")
def own_decks(kit, kitfacts, own_effort, project_decks, project_layout, points,
              tmp_path_factory):
    """One deck of ours: the whole adder at WORST and our cut of Path PATH (decks' set-up,
    outputs loaded with 1.5 x our own a21oi_1 A1 input capacitance), and the whole adder at
    the layout timing's worst classic vector of each cout edge (its set-up)."""
    from evade.knowles import build_adder
    from evade.layout.timing import LOAD_PF, SLEW_NS
    from evade.sizing.model import INPUT_SLEW, SIZE_IN
    adder = build_adder(FO, points[POINT].s, size_in=SIZE_IN)
    load = 1.5 * np.mean(list(own_effort["cin_ff"]["a21oi_1"].values())) * 1e-15
    deck = OwnAdderDeck(kitfacts)
    pl = project_decks["plan"]
    worst = next(v for v in pl.vectors if v.describe() == WORST)
    deck.add("w", adder, worst, f"whole adder, {WORST}", load, INPUT_SLEW)
    # the cut: the path's G/K cells, and every cell loading them or the launch input
    nodes = set(_path_nodes(len(FO), PATH))
    members = {i for i, d in adder.cells() if (d["row"], d["col"]) in nodes
               and d.get("sig") in ("g", "k")}
    route, vec = project_decks["route"], project_decks["vector"]
    nets = {d["out_net"] for i, d in adder.cells() if i in members} | {route[0]}
    keep = members | {i for i, d in adder.cells()
                      if any(x in nets for p, x in d["pins"].items() if p != d["out_pin"])}
    p0, p1 = deck.add("p", adder, vec, f"path {PATH} cut, route {route}", load, INPUT_SLEW,
                      keep=keep)
    out_net = {i: d["out_net"] for i, d in adder.cells()}
    # the route toggles under its vector (our own cell functions)
    assert all(p0[out_net[c]] != p1[out_net[c]] for c in route[1:]), route
    lay = project_layout["item"].adder
    tags = {}
    for e in ("rise", "fall"):
        label = project_layout["spice"][("cout", e)][1]
        if label not in tags:
            tags[label] = f"l{len(tags)}"
            deck.add(tags[label], lay, _classic(lay, label), f"layout set-up, {label}",
                     LOAD_PF * 1e-12, SLEW_NS, chain=False)
    vals = deck.run(kit, tmp_path_factory.mktemp("indep_adder"), 5e-12)
    return dict(vals=vals, adder=adder, layout_adder=lay, layout_tags=tags, load_f=load,
                deck=deck)


def _verilog(adder) -> str:
    """Structural Verilog of the adder's cells, written here (no Yosys)."""
    n, cells = adder.width, adder.cells()
    ports = {f"{p}[{x}]" for p in "abs" for x in range(n)} | {"cin", "cout"}
    wires = sorted({d["out_net"] for _, d in cells} - ports)
    out = [f"module {adder.name} (a, b, cin, s, cout);",
           f"  input [{n - 1}:0] a;", f"  input [{n - 1}:0] b;", "  input cin;",
           f"  output [{n - 1}:0] s;", "  output cout;"] + [f"  wire {w};" for w in wires]
    for inst, d in cells:
        pins = ", ".join(f".{p}({net})" for p, net in sorted(d["pins"].items()))
        out.append(f"  {d['cell']} {inst} ({pins});")
    return "\n".join(out + ["endmodule", ""])


def _own_sta(kit, adder, work: Path, slews_s: dict, load_f: float) -> dict:
    """{(edge, 'max'|'min'): (arrival ps, [(instance or port, pin)...])} at cout, our tcl.
    slews_s: port -> {edge: threshold-to-threshold time, s}."""
    hdr = _lib_header(kit.path("liberty"))
    work.mkdir(parents=True, exist_ok=True)
    (work / "adder.v").write_text(_verilog(adder))
    cap = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)',
                    kit.path("liberty").read_text(errors="replace")[:20000])
    cap_f = float(cap.group(1)) * {"pf": 1e-12, "ff": 1e-15}[cap.group(2).lower()]
    items = " ".join(f"{{{p}}} {e['rise'] / hdr['derate'] / hdr['tu']:.6g} "
                     f"{e['fall'] / hdr['derate'] / hdr['tu']:.6g}" for p, e in slews_s.items())
    (work / "run.tcl").write_text("\n".join([
        f"set lib {{{kit.path('liberty')}}}", "set netlist adder.v", f"set top {adder.name}",
        f"set slews [list {items}]", f"set load {load_f / cap_f:.6g}",
        f"source {{{CASES / 'indep_fig_sta.tcl'}}}", ""]))
    p = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=work, capture_output=True,
                       text=True)
    (work / "sta.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, p.stderr[-500:]
    out = {}
    for edge, kind, body in re.findall(r"^INDEP (\w+) (\w+)\n(.*?)(?=^INDEP |\Z)", p.stdout,
                                       re.M | re.S):
        arr = float(re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", body, re.M).group(1))
        pins = [tuple(x.split("/")) if "/" in x else (x, None)
                for x in re.findall(r" [\^v] (\S+) \(", body)]
        out[(edge, kind)] = (arr * hdr["tu"] * 1e12, pins)
    assert len(out) == 4, p.stdout[-500:]
    return out


def _sensitises(deck, adder, vec, pins) -> bool:
    """Every pin of an OpenSTA path toggles under the vector, and each path cell's other
    inputs hold still (bar pins on the same net as the path's)."""
    v0, v1 = deck.values(adder, vec, 0), deck.values(adder, vec, 1)
    cells = dict(adder.cells())
    if pins[0][0] != vec.launch:
        return False
    for inst, pin in pins[1:-1]:
        d = cells[inst]
        net = d["pins"][pin]
        if v0[net] == v1[net]:
            return False
        if pin != d["out_pin"] and any(v0[x] != v1[x] for p, x in d["pins"].items()
                                       if p != d["out_pin"] and x != net):
            return False
    return True


def _pct_bound(sta_ps, spice_ps, tol_pct):
    """Widest move of 100 (A / S - 1) when S moves by tol_pct and A by STA_RES_PS."""
    return 100 * (sta_ps + STA_RES_PS) / spice_ps / (1 - tol_pct / 100) - 100 * sta_ps / spice_ps


def _edges(v, tag, at="d"):
    """Rise, fall and their average at the path end (at="d") or at cout (at="c")."""
    d = {e: v[f"{at}_{tag}_{e}"] for e in ("rise", "fall")}
    return dict(d, avg=(d["rise"] + d["fall"]) / 2)


def _apart_pct(x):
    return abs(x["rise"] - x["fall"]) / min(x["rise"], x["fall"]) * 100


def test_whole_graph_D_against_own_deck(project_decks, own_decks, evidence):
    """The decks' whole-graph D of the 8-bit (1,2,4) adder at min size (its worst vector)
    against our whole adder at that vector."""
    g = project_decks["group"]
    proj, mine = g["whole"]["per_vector"][WORST], _edges(own_decks["vals"], "w")
    err = {k: (proj[k] - mine[k]) / mine[k] * 100 for k in ("rise", "fall", "avg")}
    load_err = abs(project_decks["plan"].load_ff * 1e-15 / own_decks["load_f"] - 1) * 100
    evidence.record("indep.figures.whole_graph_D_err_pct", abs(err["avg"]))
    evidence.record("indep.figures.whole_graph_edge_err_pct",
                    max(abs(err["rise"]), abs(err["fall"])))
    evidence.record("indep.figures.decks_load_err_pct", load_err)
    # the output load is 1.5 x a21oi_1 A1's input capacitance: as the effort check's Cin
    assert load_err < 0.2
    assert g["whole"]["vector"] == WORST and g["whole"]["D"] == proj["avg"]
    assert all(abs(x) < TOL_DECKS_PCT for x in err.values()), err
    # a swapped edge is far outside; so is the next vector (the max taken as a min)
    assert _apart_pct(mine) > TOL_DECKS_PCT
    nxt = max(d["avg"] for k, d in g["whole"]["per_vector"].items() if k != WORST)
    assert (proj["avg"] - nxt) / nxt * 100 > TOL_DECKS_PCT


def test_three_path_D_against_own_cut(project_decks, own_decks, evidence):
    """The decks' three-path D there (Path PATH, the critical one) against our own cut: the
    path's G/K cells and every cell loading them, the rest tied to the route's vector."""
    g = project_decks["group"]
    proj, mine = g["paths"][PATH], _edges(own_decks["vals"], "p")
    err = {k: (proj[k] - mine[k]) / mine[k] * 100 for k in ("rise", "fall", "avg")}
    evidence.record("indep.figures.three_path_D_err_pct", abs(err["avg"]))
    evidence.record("indep.figures.three_path_edge_err_pct",
                    max(abs(err["rise"]), abs(err["fall"])))
    assert g["three"]["critical"] == PATH and g["three"]["D"] == proj["avg"]
    assert all(abs(x) < TOL_DECKS_PCT for x in err.values()), err
    assert _apart_pct(mine) > TOL_DECKS_PCT
    nxt = max(p["avg"] for w, p in g["paths"].items() if w != PATH)
    assert (proj["avg"] - nxt) / nxt * 100 > TOL_DECKS_PCT


def test_opensta_vs_spice_decks(kit, project_decks, own_decks, tmp_path, evidence):
    """The decks' OpenSTA-vs-SPICE figure: our OpenSTA run (our netlist and script, the
    decks' input slews and load) finds the same worst path and arrival; our SPICE arrival
    for that path (our whole adder at a vector we check sensitises it) against the decks'
    SPICE; then the excess."""
    r, g = project_decks["result"], project_decks["group"]
    proj_sta, mine = g["sta"]["kit"], _edges(own_decks["vals"], "w", at="c")
    sta = _own_sta(kit, own_decks["adder"], tmp_path, r["slews_s"], r["load_ff"] * 1e-15)
    worst = next(x for x in project_decks["plan"].vectors if x.describe() == WORST)
    own_sta = {e: sta[(e, "max")][0] for e in ("rise", "fall")}
    err = {e: (g["cout"][e] - mine[e]) / mine[e] * 100 for e in ("rise", "fall")}
    a, s = (own_sta["rise"] + own_sta["fall"]) / 2, mine["avg"]
    pct = 100 * (a - s) / s
    evidence.record("indep.figures.sta_decks_spice_err_pct", max(map(abs, err.values())))
    evidence.record("indep.figures.sta_decks_excess_err_pct", abs(pct - proj_sta["vs_spice_pct"]))
    for e in ("rise", "fall"):
        pins = sta[(e, "max")][1]
        assert pins[0][0] == proj_sta[e]["start"], (e, pins)
        assert abs(own_sta[e] - proj_sta[e]["ps"]) <= STA_RES_PS, (e, own_sta, proj_sta)
        assert _sensitises(own_decks["deck"], own_decks["adder"], worst, pins), pins
        # min for max: OpenSTA's shortest path is far from the worst
        assert sta[(e, "min")][0] < 0.5 * own_sta[e]
    assert all(abs(x) < TOL_DECKS_PCT for x in err.values()), err
    assert abs(pct - proj_sta["vs_spice_pct"]) <= _pct_bound(a, s, TOL_DECKS_PCT)
    assert _apart_pct(mine) > TOL_DECKS_PCT and _apart_pct(own_sta) > TOL_DECKS_PCT


def test_opensta_vs_spice_layout_timing(kit, project_layout, own_decks, tmp_path, evidence):
    """The layout spine's STA-against-schematic-SPICE figure (evade.layout.timing) at cout:
    our OpenSTA run at its slew and load, and our whole adder at its worst classic vector
    per edge (every input straight from an ideal ramp or rail)."""
    from evade.layout.timing import LOAD_PF, SLEW_NS
    lay, v, tags = own_decks["layout_adder"], own_decks["vals"], own_decks["layout_tags"]
    n = lay.width
    ports = [f"a[{x}]" for x in range(n)] + [f"b[{x}]" for x in range(n)] + ["cin"]
    t = SLEW_NS * 1e-9 * _lib_header(kit.path("liberty"))["derate"]
    sta = _own_sta(kit, lay, tmp_path, {p: {"rise": t, "fall": t} for p in ports},
                   LOAD_PF * 1e-12)
    proj, mine, err, diff, bound = {}, {}, {}, {}, {}
    for e in ("rise", "fall"):
        p_sta, _ = project_layout["sta"][("cout", e)]
        p_spice, label = project_layout["spice"][("cout", e)]
        ps, mine[e] = sta[(e, "max")][0], v[f"c_{tags[label]}_{e}"]
        err[e] = (p_spice - mine[e]) / mine[e] * 100
        diff[e] = abs(100 * (ps - mine[e]) / mine[e] - 100 * (p_sta - p_spice) / p_spice)
        bound[e] = _pct_bound(ps, mine[e], TOL_LAYOUT_PCT)
    evidence.record("indep.figures.sta_layout_spice_err_pct", max(map(abs, err.values())))
    evidence.record("indep.figures.sta_layout_excess_err_pct", max(diff.values()))
    for e in ("rise", "fall"):
        p_sta, start = project_layout["sta"][("cout", e)]
        ps, pins = sta[(e, "max")]
        assert pins[0][0] == start and abs(ps - p_sta) <= STA_RES_PS, (e, ps, p_sta)
        assert sta[(e, "min")][0] < 0.5 * ps
        assert abs(err[e]) < TOL_LAYOUT_PCT and diff[e] <= bound[e], (e, err, diff, bound)
    assert _apart_pct(mine) > TOL_LAYOUT_PCT
