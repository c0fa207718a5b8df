"""Issue 18 part 3, the cell library: every Liberty entry type of the committed sample
(samples/sky130_fd_sc_hd_tt_evade_sample.lib: inv_1, nand2_1, xor2_1 and the kit's synthesis
cell buf_1, the one positive-unate single-input cell) against one ngspice run
of this file's own deck (tests/cases/indep_cell.sp.j2), its own .meas lines and parsing.
evade is used only to locate kit files; thresholds, derate and units are read here from the
kit's Liberty header, areas from the kit's LEF.

Every table is checked at table indices (no interpolation) chosen so that the rise and fall
values, and the values of the other input and of the other side state, differ there in this
simulation by more than twice the tolerance (asserted): a factor of 2, a swapped rise/fall,
a swapped related_pin or `when`, or the best state for the worst fails the check.
"""
import itertools
import re
import shutil
import subprocess

import jinja2
import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT

SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd_tt_evade_sample.lib"
PREFIX = "sky130_fd_sc_hd__"
CELLS = ("buf_1", "inv_1", "nand2_1", "xor2_1")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise",
        "fall_transition": "fall"}
# (slew index, load index) per cell and table: where, in this deck, rise and fall and every
# pair of sensitising states differ most (>= 11%, scanned over slew indices 0 2 4 6 7 x load
# indices 0 3 6 8); small loads, where the side state matters most. buf_1 (the synthesis
# cell, issue 38) at inv_1's points, not scanned: its rise and fall differ there by more than
# twice the tolerance too (asserted below)
POINTS = {
    "buf_1": {"cell_rise": (7, 3), "cell_fall": (7, 3), "rise_transition": (2, 3),
              "fall_transition": (2, 3)},
    "inv_1": {"cell_rise": (7, 3), "cell_fall": (7, 3), "rise_transition": (2, 3),
              "fall_transition": (2, 3)},
    "nand2_1": {"cell_rise": (7, 0), "cell_fall": (7, 0), "rise_transition": (2, 0),
                "fall_transition": (4, 0)},
    "xor2_1": {"cell_rise": (7, 0), "cell_fall": (2, 0), "rise_transition": (6, 0),
               "fall_transition": (7, 0)},
}
CIN_SLEW = 4        # index_1[4] = 0.0577606, the slew the sample's header gives for pin charge
T1 = 0.1e-9         # s, every input rises here
SETTLE = 8e-9       # s, after each ramp before the next edge
TMAX = 1e-12        # s, largest time step
RAIL = 0.01         # fraction of vdd: a settled output is this near a rail
# Tolerances, relative. Measured here: sample vs this deck at every arc and table over the
# 20-point scan, worst 0.15% (a 6.6 ps fall_transition), 0.065% at POINTS; a 0.25 ps step
# instead of 1 ps moved table values by up to 0.22% (11 ps transitions), pin charges by up
# to 0.035%; pin capacitances vs the sample, worst 0.09% (nand2_1 B fall).
TOL_TIME = 0.005    # 0.15% + 0.22%, rounded up
TOL_CAP = 0.002     # 0.09% + 0.035%, rounded up


# ---- kit files, read here --------------------------------------------------------------
def kit_header(path):
    """Thresholds (fractions), derate, units (SI) of a Liberty header, read by regex."""
    text = path.read_text(errors="replace")
    text = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    attr = {m[1]: m[2].strip().strip('"') for m in
            re.finditer(r"^\s*(\w+)\s*:\s*([^;]+);", text, re.M)}
    scale = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15, "v": 1.0, "mv": 1e-3}

    def unit(s):
        m = re.fullmatch(r"([0-9.]*)\s*([a-zA-Z]+)", s.strip().strip('"'))
        return float(m[1] or 1) * scale[m[2].lower()]
    cap = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    h = {k: float(attr[k]) / 100 for k in attr if k.endswith(("_pct_rise", "_pct_fall"))}
    h.update(derate=float(attr["slew_derate_from_library"]), tu=unit(attr["time_unit"]),
             vu=unit(attr["voltage_unit"]), cu=float(cap[1]) * scale[cap[2].lower()],
             vdd=float(attr["nom_voltage"]) * unit(attr["voltage_unit"]),
             temp=float(attr["nom_temperature"]))
    return h


def lef_macros(path, cells):
    """{cell: (width, height, {pin: direction})} from the kit's LEF."""
    text = path.read_text()
    out = {}
    for c in cells:
        body = re.search(rf"^MACRO {PREFIX}{c}\s*$(.*?)^END {PREFIX}{c}\s*$", text,
                         re.M | re.S)[1]
        w, h = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", body).groups()
        pins = dict(re.findall(r"PIN (\w+)\s.*?DIRECTION (\w+)", body, re.S))
        out[c] = (float(w), float(h), {p: d.lower() for p, d in pins.items()})
    return out


def subckt_ports(path, cell):
    m = re.search(rf"^\.subckt\s+{PREFIX}{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    return m[1].split()


# ---- the sample, read with liberty-parser -----------------------------------------------
def _s(v):
    return None if v is None else str(v).strip('"')


def read_sample(path=SAMPLE):
    lib = parse_liberty(path.read_text())
    cells = {}
    for c in lib.get_groups("cell"):
        pins, arcs = {}, []
        for p in c.get_groups("pin"):
            name = _s(p.args[0])
            pins[name] = {k: (float(p[k]) if p[k] is not None else None) for k in
                          ("capacitance", "rise_capacitance", "fall_capacitance")}
            pins[name].update(direction=_s(p["direction"]), function=_s(p["function"]))
            for t in p.get_groups("timing"):
                arcs.append({"out": name, "related_pin": _s(t["related_pin"]),
                             "timing_sense": _s(t["timing_sense"]), "when": _s(t["when"]),
                             "tables": {g.group_name: (np.ravel(g.get_array("index_1")),
                                                       np.ravel(g.get_array("index_2")),
                                                       np.asarray(g.get_array("values")))
                                        for g in t.groups}})
        cells[_s(c.args[0]).removeprefix(PREFIX)] = {"area": float(c["area"]), "pins": pins,
                                                     "arcs": arcs}
    return lib, cells


# ---- Boolean expressions (function, when), evaluated here -------------------------------
def boolean(expr, values):
    """Liberty function syntax: ! and postfix ', ^, & * or juxtaposition, | +; 0 1."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!'^&*|+()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            assert take() == ")", expr
        elif t in "01":
            v = t == "1"
        else:
            v = bool(values[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def xor():
        v = atom()
        while peek() == "^":
            take()
            v = v != atom()
        return v

    def andx():
        v = xor()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            v = xor() and v
        return v

    def orx():
        v = andx()
        while peek() in ("|", "+"):
            take()
            v = andx() or v
        return v
    v = orx()
    assert pos == len(toks), expr
    return v


# ---- the deck, run and read here --------------------------------------------------------
def side_states(inputs, pin):
    others = [p for p in inputs if p != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def plan_copies(sample, lef, points):
    """Every (input, side state) of each cell at each of its points, loaded, plus one
    unloaded copy per (input, side state) at index_1[CIN_SLEW] for the pin charge."""
    copies = []
    for cell in CELLS:
        inputs = sorted(p for p, d in lef[cell][2].items() if d == "input")
        idx1, idx2, _ = sample[cell]["arcs"][0]["tables"]["cell_rise"]
        for pin in inputs:
            for side in side_states(inputs, pin):
                for si, li in sorted(points.get(cell, ())):
                    copies.append({"cell": cell, "pin": pin, "side": side, "at": (si, li),
                                   "slew": idx1[si], "load": idx2[li]})
                copies.append({"cell": cell, "pin": pin, "side": side, "at": "cin",
                               "slew": idx1[CIN_SLEW], "load": None})
    return copies


def simulate(kit, hdr, sample, lef, points, workdir, tmax=TMAX):
    vdd, tu, cu = hdr["vdd"], hdr["tu"], hdr["cu"]
    rail = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    copies = plan_copies(sample, lef, points)

    def ramp(slew, edge):   # full 0-100% ramp whose threshold-to-threshold time = slew x derate
        lo = hdr[f"slew_lower_threshold_pct_{edge}"]
        hi = hdr[f"slew_upper_threshold_pct_{edge}"]
        return slew * tu * hdr["derate"] / (hi - lo)
    t2 = T1 + max(ramp(c["slew"], "rise") for c in copies) + SETTLE
    tstop = t2 + max(ramp(c["slew"], "fall") for c in copies) + SETTLE
    levels = sorted({hdr[k] for k in hdr if k.startswith(("output_threshold", "slew_"))})
    meas = []
    for n, c in enumerate(copies):
        c["n"], c["tr"], c["tf"] = n, ramp(c["slew"], "rise"), ramp(c["slew"], "fall")
        c["pw"] = f"{t2 - T1 - c['tr']:.6g}"
        ports = []
        for p in subckt_ports(kit.path("cell_spice"), c["cell"]):
            d = lef[c["cell"]][2].get(p)
            ports.append(rail[p] if p in rail else f"in{n}" if p == c["pin"] else
                         f"y{n}" if d == "output" else ("vdd" if c["side"][p] else "0"))
        c["ports"] = " ".join(ports)
        c["cell_name"] = PREFIX + c["cell"]
        c["note"] = f"{c['cell']} {c['pin']} side {c['side']} at {c['at']}"
        meas += [(f"la{n}", f"find v(y{n}) at={T1 / 2:.6g}"),
                 (f"lb{n}", f"find v(y{n}) at={t2:.6g}"),
                 (f"lc{n}", f"find v(y{n}) at={tstop - 2 * tmax:.6g}")]
        if c["load"] is None:
            meas += [(f"qr{n}", f"integ i(vq{n}) from={T1:.6g} to={t2:.6g}"),
                     (f"qf{n}", f"integ i(vq{n}) from={t2:.6g} to={tstop:.6g}")]
            continue
        meas += [(f"tir{n}", f"when v(in{n})={hdr['input_threshold_pct_rise'] * vdd:.6g} rise=1"),
                 (f"tif{n}", f"when v(in{n})={hdr['input_threshold_pct_fall'] * vdd:.6g} fall=1")]
        for e, td in (("r", T1), ("f", t2)):
            meas += [(f"o{e}{k}x{n}", f"when v(y{n})={lv * vdd:.6g} cross=1 td={td:.6g}")
                     for k, lv in enumerate(levels)]
    for c in copies:
        c["tr"], c["tf"], c["load"] = (f"{c['tr']:.6g}", f"{c['tf']:.6g}",
                                       c["load"] and f"{c['load'] * cu:.6g}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    deck = env.get_template("indep_cell.sp.j2").render(
        model_lib=kit.path("model_lib"), section=kit.desc["model_section"],
        cell_spice=kit.path("cell_spice"), temp=f"{hdr['temp']:g}", vdd=f"{vdd:g}",
        t1=f"{T1:.6g}", tmax=f"{tmax:.6g}", tstop=f"{tstop:.6g}",
        copies=[dict(c, cell=c["cell_name"]) for c in copies],
        meas=[{"name": a, "spec": b} for a, b in meas])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "indep_cell.sp").write_text(deck)
    # the kit's spinit settings, and one solver thread
    init = [ln for ln in kit.path("spinit").read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith("*")]
    (workdir / ".spiceinit").write_text("\n".join(init + ["set num_threads=1", ""]))
    r = subprocess.run([shutil.which("ngspice"), "-b", "indep_cell.sp"], cwd=workdir,
                       capture_output=True, text=True)
    (workdir / "indep_cell.log").write_text(r.stdout + r.stderr)
    assert r.returncode == 0, (r.stdout + r.stderr)[-2000:]
    got = {}
    for m in re.finditer(r"^IND (\w+) (\S+)\s*$", r.stdout, re.M):
        try:
            got[m[1]] = float(m[2])
        except ValueError:
            pass                        # a crossing that never came: no value
    return [read_copy(c, got, hdr, levels) for c in copies]


def read_copy(c, got, hdr, levels):
    """Settled output bits, and per output edge the delay, transition (Liberty units), the
    input edge that caused it; or the rise/fall pin capacitance of an unloaded copy."""
    n, vdd, tu = c["n"], hdr["vdd"], hdr["tu"]
    bits = []
    for k in ("la", "lb", "lc"):
        v = got[f"{k}{n}"] / vdd
        assert min(abs(v), abs(v - 1)) < RAIL, f"{c['note']}: output {v:.3f} vdd not settled"
        bits.append(round(v))
    r = {k: c[k] for k in ("cell", "pin", "side", "at", "slew", "load")}
    r.update(bits=bits, toggles=bits[0] != bits[1], out_edge={}, delay={}, transition={})
    if r["toggles"]:
        assert bits[2] == bits[0], f"{c['note']}: output did not return"
        for e, in_edge, after in (("r", "rise", bits[1]), ("f", "fall", bits[2])):
            oe = "rise" if after else "fall"
            r["out_edge"][in_edge] = oe
            if c["load"] is None:
                continue

            def t(frac):
                return got[f"o{e}{levels.index(frac)}x{n}"]
            t_in = got[f"ti{e}{n}"]
            r["delay"][oe] = (t(hdr[f"output_threshold_pct_{oe}"]) - t_in) / tu
            lo = t(hdr[f"slew_lower_threshold_pct_{oe}"])
            hi = t(hdr[f"slew_upper_threshold_pct_{oe}"])
            r["transition"][oe] = abs(hi - lo) / hdr["derate"] / tu
    if c["load"] is None:
        r["cap_rise"] = got[f"qr{n}"] / vdd / hdr["cu"]
        r["cap_fall"] = -got[f"qf{n}"] / vdd / hdr["cu"]
    return r


# ---- checks: (worst |error| %, failures), on any library read by read_sample -----------
def _states(sim, cell, pin, when, at):
    """Sensitising copies of `pin` at `at` whose side state satisfies `when`."""
    return [r for r in sim if r["cell"] == cell and r["pin"] == pin and r["at"] == at
            and r["toggles"] and (not when or boolean(when, r["side"]))]


def _sim_table(sim, cell, pin, when, table, at):
    """Worst (largest) value over the selected states, Liberty units."""
    q = "delay" if table.startswith("cell") else "transition"
    vals = [r[q][EDGE[table]] for r in _states(sim, cell, pin, when, at)]
    return max(vals) if vals else None


def _rel(a, b):
    return abs(a - b) / max(abs(a), abs(b))


def check_table(sample, sim, table, when_only=False):
    worst, fails = 0.0, []
    for cell, d in sample.items():
        at = POINTS[cell][table]
        for arc in d["arcs"]:
            if when_only and not arc["when"]:
                continue
            where = f"{cell} {arc['related_pin']} when {arc['when']} {table} at {at}"
            if table not in arc["tables"]:
                fails.append(f"{where}: missing")
                continue
            i1, i2, vals = arc["tables"][table]
            try:
                exp = _sim_table(sim, cell, arc["related_pin"], arc["when"], table, at)
            except KeyError as e:
                fails.append(f"{where}: when names {e}, not a side input")
                continue
            if exp is None:
                fails.append(f"{where}: selects no sensitising state")
                continue
            err = (vals[at] - exp) / exp
            worst = max(worst, abs(err) * 100)
            if abs(err) > TOL_TIME:
                fails.append(f"{where}: library {vals[at]:.6g}, ngspice {exp:.6g} "
                             f"({err:+.2%})")
    return worst, fails


def discrimination(sim, cell, table):
    """Smallest relative difference, at the table's point, between its value and the
    opposite edge's (same state), and between any two sensitising states."""
    at = POINTS[cell][table]
    q = "delay" if table.startswith("cell") else "transition"
    rows = [r for r in sim if r["cell"] == cell and r["at"] == at and r["toggles"]]
    diffs = [_rel(r[q]["rise"], r[q]["fall"]) for r in rows]
    diffs += [_rel(a[q][EDGE[table]], b[q][EDGE[table]]) for a, b in
              itertools.combinations(rows, 2)]
    return min(diffs)


def sim_caps(sim, cell, pin):
    """Rise and fall pin capacitance, worst over the pin's sensitising states; the pin's
    non-sensitising states' values apart."""
    rows = [r for r in sim if r["cell"] == cell and r["pin"] == pin and r["at"] == "cin"]
    sens = [r for r in rows if r["toggles"]]
    return ({e: max(r[f"cap_{e}"] for r in sens) for e in ("rise", "fall")},
            {e: min(r[f"cap_{e}"] for r in sens) for e in ("rise", "fall")},
            [r for r in rows if not r["toggles"]])


def check_cap(sample, sim, entry):
    """capacitance against the mean of the rise and fall values (the one value nearest
    both); rise_/fall_capacitance against the worst sensitising state's charge / vdd."""
    worst, fails = 0.0, []
    for cell, d in sample.items():
        for pin, p in d["pins"].items():
            if p["direction"] != "input":
                continue
            hi, _, _ = sim_caps(sim, cell, pin)
            exp = ((hi["rise"] + hi["fall"]) / 2 if entry == "capacitance"
                   else hi[entry.split("_")[0]])
            if p[entry] is None:
                fails.append(f"{cell} {pin} {entry}: missing")
                continue
            err = (p[entry] - exp) / exp
            worst = max(worst, abs(err) * 100)
            if abs(err) > TOL_CAP:
                fails.append(f"{cell} {pin} {entry}: library {p[entry]:.6g}, ngspice "
                             f"{exp:.6g} ({err:+.2%})")
    return worst, fails


def _sense(rows):
    senses = {"positive_unate" if r["out_edge"]["rise"] == "rise" else "negative_unate"
              for r in rows}
    return senses.pop() if len(senses) == 1 else "non_unate"


def check_sense(sample, sim):
    """timing_sense of each group against the output direction, in this simulation, when
    its related pin rises in the side states its `when` selects."""
    n, fails = 0, []
    for cell, d in sample.items():
        for arc in d["arcs"]:
            n += 1
            try:
                rows = _states(sim, cell, arc["related_pin"], arc["when"], "cin")
            except KeyError as e:
                fails.append(f"{cell} {arc['related_pin']}: when names {e}")
                continue
            got = _sense(rows) if rows else None
            if got != arc["timing_sense"]:
                fails.append(f"{cell} {arc['related_pin']} when {arc['when']}: "
                             f"{arc['timing_sense']}, ngspice {got}")
    return 100 * len(fails) / n, fails


def check_related_pin(sample, sim):
    """Per output, the related pins are exactly the inputs that move it in some side
    state here; every sensitising state of each is claimed by exactly one of its groups."""
    n, fails = 0, []
    for cell, d in sample.items():
        moving = {r["pin"] for r in sim if r["cell"] == cell and r["toggles"]}
        related = {a["related_pin"] for a in d["arcs"]}
        n += len(moving | related)
        fails += [f"{cell}: related_pin {p} does not move the output" for p in related - moving]
        fails += [f"{cell}: input {p} moves the output, no group" for p in moving - related]
        for pin in moving & related:
            for r in sim:
                if r["cell"] == cell and r["pin"] == pin and r["at"] == "cin" and r["toggles"]:
                    try:
                        k = sum(1 for a in d["arcs"] if a["related_pin"] == pin and
                                (not a["when"] or boolean(a["when"], r["side"])))
                    except KeyError as e:
                        k = f"a when naming {e}"
                    if k != 1:
                        fails.append(f"{cell} {pin} side {r['side']}: {k} groups")
    return 100 * len(fails) / n, fails


def check_when(sample, sim):
    """Each `when` selects side states of one sense here (it splits a non-unate pin by
    state), and the group's four tables match those states at their points."""
    worst, fails = 0.0, []
    for cell, d in sample.items():
        for arc in d["arcs"]:
            if not arc["when"]:
                continue
            try:
                rows = _states(sim, cell, arc["related_pin"], arc["when"], "cin")
            except KeyError as e:
                fails.append(f"{cell} {arc['related_pin']}: when names {e}")
                continue
            if not rows or _sense(rows) == "non_unate":
                fails.append(f"{cell} {arc['related_pin']} when {arc['when']}: selects "
                             f"{[r['side'] for r in rows]}")
    for table in TABLES:
        w, f = check_table(sample, sim, table, when_only=True)
        worst, fails = max(worst, w), fails + f
    return worst, fails


def truth_table(sim, cell):
    """{input values: output bit} from the settled levels of every copy."""
    rows = {}
    for r in sim:
        if r["cell"] == cell:
            for v, bit in ((0, r["bits"][0]), (1, r["bits"][1])):
                key = tuple(sorted({**r["side"], r["pin"]: v}.items()))
                assert rows.setdefault(key, bit) == bit, f"{cell} {key}: two outputs"
    return rows


def check_function(sample, sim):
    n, fails = 0, []
    for cell, d in sample.items():
        rows = truth_table(sim, cell)
        inputs = [p for p, v in d["pins"].items() if v["direction"] == "input"]
        assert len(rows) == 2 ** len(inputs), f"{cell}: truth table incomplete"
        for pin, p in d["pins"].items():
            if p["direction"] != "output":
                continue
            for key, bit in rows.items():
                n += 1
                if boolean(p["function"], dict(key)) != bool(bit):
                    fails.append(f"{cell} {pin} = {p['function']} at {dict(key)}: ngspice {bit}")
    return 100 * len(fails) / n, fails


def check_area(sample, lef):
    worst, fails = 0.0, []
    for cell, d in sample.items():
        w, h, _ = lef[cell]
        err = (d["area"] - w * h) / (w * h)
        worst = max(worst, abs(err) * 100)
        if abs(err) > 1e-5:     # the sample prints 6 significant digits
            fails.append(f"{cell}: area {d['area']}, LEF {w} x {h} = {w * h:.6g}")
    return worst, fails


# ---- tests -------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    """One ngspice session: 35 copies (26 loaded at POINTS, 9 unloaded for pin charge)."""
    hdr = kit_header(kit.path("liberty"))
    _, sample = read_sample()
    lef = lef_macros(kit.path("lef"), CELLS)
    assert sorted(sample) == sorted(CELLS)
    for cell, d in sample.items():      # one (slew, load) index pair means one point
        first = d["arcs"][0]["tables"]["cell_rise"]
        for arc in d["arcs"]:
            for i1, i2, _ in arc["tables"].values():
                assert np.array_equal(i1, first[0]) and np.array_equal(i2, first[1])
    points = {c: set(t.values()) for c, t in POINTS.items()}
    sim = simulate(kit, hdr, sample, lef, points, tmp_path_factory.mktemp("indep_cells"))
    return hdr, sample, lef, sim


@pytest.mark.spice
def test_header_thresholds_are_the_kits(run):
    """The sample's delay/slew thresholds, slew derate, units and nominal corner are the
    kit header's (read here by regex), which this deck measures with."""
    hdr = run[0]
    ours = kit_header(SAMPLE)
    assert ours == hdr


@pytest.mark.spice
def test_area(run, evidence):
    """area: against the kit LEF's SIZE width x height."""
    worst, fails = check_area(run[1], run[2])
    evidence.record("indep.cells.area_err_pct", worst)
    assert not fails, fails


@pytest.mark.spice
def test_function(run, evidence):
    """function: against the truth table of this deck's settled outputs (every input
    combination appears as a copy's level before or after its input edge)."""
    err, fails = check_function(run[1], run[3])
    evidence.record("indep.cells.function_err_pct", err)
    assert not fails, fails


@pytest.mark.spice
def test_timing_sense(run, evidence):
    """timing_sense: against the output direction when the related pin rises here."""
    err, fails = check_sense(run[1], run[3])
    evidence.record("indep.cells.timing_sense_err_pct", err)
    assert not fails, fails


@pytest.mark.spice
def test_related_pin(run, evidence):
    """related_pin: the inputs that move the output here, each state in one group; the
    tables' match to their own pin and not the other is in test_table."""
    err, fails = check_related_pin(run[1], run[3])
    evidence.record("indep.cells.related_pin_err_pct", err)
    assert not fails, fails


@pytest.mark.spice
def test_when(run, evidence):
    """when (xor2_1's state-dependent groups): each selects side states of one sense
    here, and its tables match those states, not the other state's."""
    sim = run[3]
    for table in TABLES:        # the other state differs by more than twice the tolerance
        assert discrimination(sim, "xor2_1", table) > 2 * TOL_TIME, table
    worst, fails = check_when(run[1], sim)
    evidence.record("indep.cells.when_err_pct", worst)
    assert not fails, fails


@pytest.mark.spice
@pytest.mark.parametrize("table", TABLES)
def test_table(run, table, evidence):
    """cell_rise, cell_fall, rise_transition, fall_transition: each group's value at its
    POINTS index against the worst selected state here. At that point this deck's rise and
    fall values, and every two sensitising states (other pin, other `when`), differ by more
    than twice TOL_TIME (asserted), so a swapped edge, pin or state cannot pass."""
    sim = run[3]
    for cell in CELLS:
        assert discrimination(sim, cell, table) > 2 * TOL_TIME, (cell, table)
    worst, fails = check_table(run[1], sim, table)
    evidence.record(f"indep.cells.{table}_err_pct", worst)
    assert not fails, fails


# pins whose rise and fall charge differ here (a slow internal stack node); the others are
# equal by charge conservation over a settled up-down cycle, where a swap changes nothing
CAP_EDGES_DIFFER = {("nand2_1", "B"), ("xor2_1", "A"), ("xor2_1", "B")}


@pytest.mark.spice
@pytest.mark.parametrize("entry", ("capacitance", "rise_capacitance", "fall_capacitance"))
def test_capacitance(run, entry, evidence):
    """capacitance, rise_capacitance, fall_capacitance: input charge through VQ over the
    edge / vdd, unloaded, at index_1[CIN_SLEW], worst over the sensitising states. Asserted
    here: two sensitising states (xor2_1) and a non-sensitising one (nand2_1) differ by more
    than twice TOL_CAP, as do rise and fall on CAP_EDGES_DIFFER."""
    sample, sim = run[1], run[3]
    stated = float(re.search(r"at input slew ([0-9.e-]+)", SAMPLE.read_text())[1])
    for cell, d in sample.items():
        assert d["arcs"][0]["tables"]["cell_rise"][0][CIN_SLEW] == stated
        for pin, p in d["pins"].items():
            if p["direction"] != "input":
                continue
            hi, lo, off = sim_caps(sim, cell, pin)
            edges = _rel(hi["rise"], hi["fall"])
            assert (edges > 2 * TOL_CAP) if (cell, pin) in CAP_EDGES_DIFFER else \
                (edges < TOL_CAP), (cell, pin, edges)
            for e in ("rise", "fall"):
                if lo[e] != hi[e]:
                    assert _rel(lo[e], hi[e]) > 2 * TOL_CAP, (cell, pin, e)
                for r in off:
                    assert _rel(r[f"cap_{e}"], hi[e]) > 2 * TOL_CAP, (cell, pin, e)
    assert any(lo != hi for lo, hi in ((sim_caps(sim, "xor2_1", p)[1],
                                        sim_caps(sim, "xor2_1", p)[0]) for p in "AB"))
    worst, fails = check_cap(sample, sim, entry)
    evidence.record(f"indep.cells.{entry}_err_pct", worst)
    assert not fails, fails


def _planted(sample, how):
    """A copy of the sample with one plant applied to every cell."""
    import copy
    s = copy.deepcopy(sample)
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
            "non_unate": "positive_unate"}
    for cell, d in s.items():
        ins = [p for p, v in d["pins"].items() if v["direction"] == "input"]
        for arc in d["arcs"]:
            t = arc["tables"]
            if how[3:] in TABLES:
                i1, i2, v = t[how[3:]]
                t[how[3:]] = (i1, i2, 2 * v)
            elif how == "swap_edges":
                arc["tables"] = {swap[k]: v for k, v in t.items()}
            elif how == "swap_sense":
                arc["timing_sense"] = flip[arc["timing_sense"]]
            elif how == "swap_related_pin" and len(ins) > 1:
                arc["related_pin"] = ins[1 - ins.index(arc["related_pin"])]
        for p in d["pins"].values():
            if how == "x2:capacitance" and p["capacitance"] is not None:
                p["capacitance"] *= 2
            if how == "swap_cap_edges" and p["rise_capacitance"] is not None:
                p["rise_capacitance"], p["fall_capacitance"] = (p["fall_capacitance"],
                                                                p["rise_capacitance"])
        if how == "x2:area":
            d["area"] *= 2
    return s


@pytest.mark.spice
def test_plants_fail_the_checks(run, evidence):
    """Every entry type's check, run on a planted copy of the sample against the same
    simulation, fails: a factor of 2 on each table, the capacitance and the area, rise and
    fall swapped (tables, pin capacitance), the sense swapped, the related pins swapped, and
    min for max: xor2_1's rise_capacitance taken from its best sensitising state."""
    import copy
    sample, sim = run[1], run[3]
    checks = {f"x2:{t}": lambda s, t=t: check_table(s, sim, t) for t in TABLES}
    checks.update({
        "x2:capacitance": lambda s: check_cap(s, sim, "capacitance"),
        "x2:area": lambda s: check_area(s, run[2]),
        "swap_edges": lambda s: check_table(s, sim, "cell_rise"),
        "swap_cap_edges": lambda s: check_cap(s, sim, "rise_capacitance"),
        "swap_sense": lambda s: check_sense(s, sim),
        "swap_related_pin": lambda s: check_related_pin(s, sim)})
    missed = [how for how, check in checks.items() if not check(_planted(sample, how))[1]]
    lo = copy.deepcopy(sample)
    for pin in "AB":
        lo["xor2_1"]["pins"][pin]["rise_capacitance"] = sim_caps(sim, "xor2_1", pin)[1]["rise"]
    if not check_cap(lo, sim, "rise_capacitance")[1]:
        missed.append("min_for_max:rise_capacitance")
    evidence.record("indep.cells.plants_missed", len(missed))
    assert missed == []
