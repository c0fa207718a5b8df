"""Macro views (issue 7): Liberty/Verilog/SDF of a characterised 8-bit adder, checked by
OpenSTA, Yosys and Icarus, and a failed measurement named in full.

The macros are the main job's (`make run`, conftest.main_job): the 8-bit (1,2,4) adder's six
points composed over our per-state cell libraries on the 2x2 `ci` grid, each refereed by SPICE
before it was written; these tests read its min-size macro from the family's Liberty. The
committed sample (samples/) is checked by the same readers without ngspice. A missing reader or
simulator fails these tests.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from evade import EvadeError

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
FO, POINT = (1, 2, 4), "p1"
CELL = "knowles_w8_fo1_2_4_p1"



def _adder(c):
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    return build_adder(tuple(c["fo"]), tuple(c["s"]), size_in=SIZE_IN)


@pytest.fixture(scope="module")
def characterised(main_job):
    """The min-size macro as the main job wrote it (`make run`: `evade family`, ci grid)."""
    folder = main_job / "views" / "w8"
    c = json.loads((folder / "data" / f"{CELL}.json").read_text())
    return folder, c


def _family_lib(folder: Path) -> Path:
    """The one Liberty `evade family` writes for the family and corner."""
    from evade.commands.views import _lib_name
    from evade.kit import Kit
    return folder / f"{_lib_name(Kit(), 8)}.lib"


def _sample():
    c = json.loads((SAMPLES / f"{CELL}.json").read_text())
    return SAMPLES, c


def _nominal_from_liberty(lib: Path, cell: str, nominal_slew, nominal_load):
    """{(pin, out): (cell_rise, cell_fall)} at the nominal point, parsed from the file."""
    from liberty.parser import parse_liberty
    L = parse_liberty(lib.read_text())
    grp = [g for g in L.get_groups("cell") if str(g.args[0]).strip('"') == cell][0]
    pins = []
    for b in grp.get_groups("bus"):
        pins += b.get_groups("pin")
    pins += grp.get_groups("pin")
    res = {}
    for p in pins:
        name = str(p.args[0]).strip('"')
        for t in p.get_groups("timing"):
            rel = str(t["related_pin"]).strip('"')
            vals = {}
            for tn in ("cell_rise", "cell_fall"):
                arr = t.get_groups(tn)[0].get_array("values")
                vals[tn] = arr
            res[(rel, name)] = vals
    return res


def _index(lib: Path):
    import re
    text = lib.read_text()
    m = re.search(r'lu_table_template[^{]*\{[^}]*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)',
                  text)
    return ([float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")])


# ---- readers --------------------------------------------------------------------------

def _check_sta(folder, c, lib, tmp_path, evidence, which):
    from evade.views.check import sta_read
    out = sta_read(lib, c, folder / f"{c['cell']}.sdf", tmp_path / "sta")
    evidence.record(f"ci.sta_lines.{which}", len(out.splitlines()))
    assert out == "", out


def _check_yosys(folder, c, lib, tmp_path, evidence, which):
    from evade.views.check import yosys_read
    rc, out = yosys_read(lib, c, tmp_path / "yosys")
    evidence.record(f"ci.yosys_failed.{which}", int(rc != 0 or "warning" in out.lower()))
    assert rc == 0, out[-1500:]
    assert "warning" not in out.lower(), out[-1500:]
    import re
    assert re.search(rf"^\s*1\s+{c['cell']}\s*$", out, re.M), out[-1500:]   # instantiated
    assert re.search(rf"^\s*{3 * c['width'] + 2}\s+port bits", out, re.M), out[-1500:]


def _check_icarus_function(folder, c, tmp_path, evidence):
    from evade.knowles.netlist import verilog_models
    from evade.views.check import icarus
    ad = _adder(c)
    ref = tmp_path / "ref.v"
    ref.write_text(ad.verilog())
    out = icarus(dict(mode="function", cell=c["cell"], ref=ad.name, timescale="1ns",
                      design="evade_top", instance="dut", width=c["width"], settle=10),
                 [folder / f"{c['cell']}.v", ref, *verilog_models()], tmp_path / "ivf",
                 defines=("FUNCTIONAL", "UNIT_DELAY="))
    m = re.search(r"CHECKED (\d+) BAD (\d+)", out)
    evidence.record("views.icarus_function_bad",
                    int(m.group(2)) + (2 ** 17 - int(m.group(1))) if m else 2 ** 17)
    assert f"CHECKED {2 ** 17} BAD 0" in out, out[-1500:]


def _check_icarus_timing(folder, c, lib, tmp_path, evidence):
    """Output change times under the annotated SDF == toggle time + the Liberty's nominal
    cell_rise/cell_fall (read from the .lib file), to 1 ps, for every arc."""
    from evade.views.arcs import outputs
    from evade.views.check import icarus, parse_changes, timing_steps
    ad = _adder(c)
    steps = timing_steps(ad)
    settle = 10
    out = icarus(dict(mode="timing", cell=c["cell"], ref="-", timescale="1ns", design="evade_top",
                      instance="dut", width=c["width"], settle=settle, steps=steps,
                      outputs=outputs(c["width"]),
                      sdf=str(folder / f"{c['cell']}.icarus.sdf")),
                 [folder / f"{c['cell']}.v"], tmp_path / "ivt")
    assert "SDF ERROR" not in out and "SDF WARNING" not in out, out[:1500]
    tabs = _nominal_from_liberty(lib, c["cell"], None, None)
    i1, i2 = _index(lib)
    i, j = i1.index(c["nominal_slew"]), i2.index(c["nominal_load"])
    ch = parse_changes(out)
    checked, off, wrong_outputs = 0, [], []
    for k, st in enumerate(steps):
        for e in (0, 1):
            t0, changes = ch[2 * k + e]
            got = {o: (v, t) for o, v, t in changes if t0 <= t < t0 + settle}
            want = {o for (p, o) in tabs if p == st["pin"]}
            if set(got) != want:
                wrong_outputs.append((st, sorted(got), sorted(want)))
            for o, (v, t) in got.items():
                if (st["pin"], o) not in tabs:
                    continue
                tab = "cell_rise" if v == "1" else "cell_fall"
                exp = tabs[(st["pin"], o)][tab][i][j]
                if abs((t - t0) - exp) > 1e-3:
                    off.append((st["pin"], o, tab, t - t0, exp))
                checked += 1
    evidence.record("views.icarus_arcs_off", len(off) + len(wrong_outputs), keep="sum")
    evidence.record("views.icarus_arcs_checked", checked, keep="sum")
    assert not wrong_outputs, wrong_outputs[:3]
    assert not off, off[:5]
    assert checked == 2 * len(tabs)   # every arc, both input edges


def test_sample_readers(tmp_path, evidence):
    folder, c = _sample()
    lib = folder / f"{c['cell']}.lib"
    _check_sta(folder, c, lib, tmp_path, evidence, "sample")
    _check_yosys(folder, c, lib, tmp_path, evidence, "sample")
    _check_icarus_timing(folder, c, lib, tmp_path, evidence)


def test_sample_function(tmp_path, evidence):
    folder, c = _sample()
    _check_icarus_function(folder, c, tmp_path, evidence)


def test_characterise_readers(characterised, tmp_path, evidence):
    folder, c = characterised
    lib = _family_lib(folder)
    assert len(c["arcs"]) == 97
    _check_sta(folder, c, lib, tmp_path, evidence, "macro")
    _check_yosys(folder, c, lib, tmp_path, evidence, "macro")
    _check_icarus_timing(folder, c, lib, tmp_path, evidence)


def test_bit_blasted_liberty(characterised, tmp_path):
    """The bit-blasted form: a design that connects the a/b/s vectors links in neither
    reader (Yosys `hierarchy -check` fails, OpenSTA: port a not found), which is why `bus`
    is the default."""
    from evade.kit import Kit
    from evade.views.check import sta_read, yosys_read
    from evade.views.writers import liberty_text
    folder, c = characterised
    lib = tmp_path / "bits.lib"
    lib.write_text(liberty_text(Kit(), "bits", [c], False, "test"))
    rc, out = yosys_read(lib, c, tmp_path / "y")
    assert rc != 0, out[-800:]
    out = sta_read(lib, c, None, tmp_path / "s")
    assert "port a not found" in out


def test_senses_and_vectors():
    """cout is positive unate in every input; every sum is non-unate; 97 arcs at 8 bits."""
    from evade.knowles import build_adder
    from evade.views.arcs import timing_senses, vectors
    ad = build_adder(FO)
    s = timing_senses(ad)
    assert len(s) == 97
    assert all(v == "positive_unate" for (p, o), v in s.items() if o == "cout")
    assert all(v == "non_unate" for (p, o), v in s.items() if o != "cout")
    vs = vectors(ad)
    assert len(vs) == 34
    # independent of vectors(): plain integer addition
    for v in vs:
        i = 0 if v.pin == "cin" else int(v.pin[2:-1])
        def tot(level):
            a, b, cin = v.a, v.b, v.cin
            if v.pin == "cin":
                cin = level
            elif v.pin[0] == "a":
                a |= level << i
            else:
                b |= level << i
            return a + b + cin
        flips = tot(0) ^ tot(1)
        assert flips == ((1 << 9) - 1) & ~((1 << i) - 1), (v, bin(flips))


def test_failed_measurement_names_everything(tmp_path):
    """A missing RES value raises EvadeError naming deck, adder, point, arc, grid point."""
    from evade.kit import Kit
    from evade.knowles import build_adder
    from evade.spice.runner import parse_results
    from evade.views.deck import GRIDS, build_plan
    ad = build_adder(FO)
    pl = build_plan(Kit(), ad, CELL, "min size", tmp_path, *GRIDS["ci"])
    mid = next(iter(pl.session.labels))
    log = "\n".join(f"RES {m} 1e-10" for m in pl.session.labels if m != mid)
    with pytest.raises(EvadeError) as e:
        parse_results(log, pl.session.labels, "deck.sp")
    msg = str(e.value)
    for part in (CELL, "knowles_w8_fo1_2_4", "min size", "arc a[0]->s[0]", "grid point (0,0)"):
        assert part in msg, msg
    log2 = log + f"\nmeas tran {mid} trig v(src) ... failed!\n"
    with pytest.raises(EvadeError, match="grid point"):
        parse_results(log2, pl.session.labels, "deck.sp")


@pytest.mark.parametrize("fo", [(1, 2, 4), (1, 2, 4, 8)])
def test_sessions_partition_vectors(fo, tmp_path):
    """Every sensitising vector lands in exactly one session, COPIES_PER_SESSION to a
    session, and each copy (a cone) holds fewer transistors than the whole adder."""
    from types import SimpleNamespace
    from evade.kit import Kit
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    from evade.views import deck as D
    from evade.views.arcs import vectors
    from evade.views.run import plan_circuit
    kit = Kit()
    ad = build_adder(fo, size_in=SIZE_IN)   # as `evade family` builds it
    it = SimpleNamespace(adder=ad, cell=ad.name, point=SimpleNamespace(name="min size"))
    plans = plan_circuit(kit, it, tmp_path, *D.GRIDS["ci"])
    got = sorted((v.pin, v.variant) for pl in plans for v in pl.vectors)
    assert got == sorted((v.pin, v.variant) for v in vectors(ad))
    assert all(len(pl.vectors) <= D.COPIES_PER_SESSION for pl in plans)
    full = D.transistors(kit, ad)
    # measured: cones hold 0.65x (1,2,4) and 0.54x (1,2,4,8) of whole-adder copies
    sizes = [D.copy_transistors(kit, ad, v) for v in vectors(ad)]
    assert all(n <= full for n in sizes) and sum(sizes) < 0.75 * full * len(sizes)


def test_time_step_holds_at_slow_input_fast_output(tmp_path, monkeypatch):
    """At a slow input edge into a small load (0.5 ns, 0.002 pF) the output is fast; the
    deck's step rule must resolve it. Reference: the same deck at a 0.5 ps step. Bounds are
    the macro delay error budget's tenth (1 %) and the cell tables' 5 % for transitions; the
    old rule (ramp/10 = 83 ps here) was off by up to 11.8 % / 232 % on a 16-bit deck."""
    from evade.kit import Kit
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    kit = Kit()
    ad = build_adder(FO, size_in=SIZE_IN)
    # one vector (a[0]'s first classic one: the carry generated at bit 0, every higher bit
    # propagating, nine outputs switching): the rule is the deck's, not the vector's
    plan = lambda d: D.build_plan(kit, ad, CELL, "min size", tmp_path / d, (0.5,), (0.002,),
                                  select=lambda v: v.pin == "a[0]" and v.variant == 0, name=d,
                                  capacitance=False)
    ours = plan("ours")
    monkeypatch.setattr(D, "TMAX_CAP", 0.5e-12)
    ref = plan("fine")
    assert "tran 5e-12" in ours.session.deck and "tran 5e-13" in ref.session.deck
    r = run_pool([ours.session, ref.session], spiceinit_text(kit), 2, progress=False)
    for mid, (pin, var, out, qty, edge, i, j) in ours.meas.items():
        a, b = r["ours"].values[mid], r["fine"].values[mid]
        bound = 0.01 if qty == "delay" else 0.05
        assert abs(a - b) <= bound * abs(b), (pin, var, out, qty, edge, a, b)


def test_readers_check_names_the_macro(tmp_path):
    """The check every written family runs: clean on the sample, and an SDF path to a pin
    the macro lacks makes OpenSTA print, which fails naming the macro's SDF."""
    from evade.views.check import readers_check
    folder, c = _sample()
    assert readers_check(folder / f"{CELL}.lib", [c], folder) == 1
    bad = tmp_path / "bad"
    bad.mkdir()
    shutil.copy(folder / f"{CELL}.lib", bad)
    sdf = (folder / f"{CELL}.sdf").read_text().replace("(IOPATH a[0] s[0]", "(IOPATH a[9] s[0]")
    (bad / f"{CELL}.sdf").write_text(sdf)
    with pytest.raises(EvadeError, match=rf"OpenSTA on {CELL}.lib / {CELL}.sdf printed"):
        readers_check(bad / f"{CELL}.lib", [c], bad)


def test_written_figures_read_the_files_back(tmp_path):
    """The counts behind the views rows of the unmet list come from the written files: a
    Liberty arc without its timing_sense, a specify path or an IOPATH removed, each drops
    its macro from its count."""
    from evade.views.check import written_figures
    folder, c = _sample()
    assert written_figures(folder / f"{CELL}.lib", [c], folder) == \
        {"liberty": 1, "verilog": 1, "sdf": 1}
    for f in (f"{CELL}.lib", f"{CELL}.v", f"{CELL}.sdf"):
        shutil.copy(folder / f, tmp_path / f)
    lib = (tmp_path / f"{CELL}.lib").read_text()
    (tmp_path / f"{CELL}.lib").write_text(lib.replace("timing_sense", "xtiming_sense", 1))
    v = (tmp_path / f"{CELL}.v").read_text()
    (tmp_path / f"{CELL}.v").write_text(re.sub(r"\n[^\n]*=>[^\n]*", "", v, count=1))
    sdf = (tmp_path / f"{CELL}.sdf").read_text()
    (tmp_path / f"{CELL}.sdf").write_text(re.sub(r"\n[^\n]*\(IOPATH [^\n]*", "", sdf, count=1))
    assert written_figures(tmp_path / f"{CELL}.lib", [c], tmp_path) == \
        {"liberty": 0, "verilog": 0, "sdf": 0}


def _instances(text: str, subckt_prefix: str = "") -> dict:
    """{instance: (cell, [nets])} of the X lines of every .subckt in a SPICE text."""
    out, inside = {}, False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1].startswith(subckt_prefix)
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Xx":
            out.setdefault(w[0], []).append((w[-1], w[1:-1]))
    return out


def _verilog_instances(text: str) -> dict:
    """{instance: (cell, {pin: net})} of a structural Verilog (power pins left out)."""
    text = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", " ", text, flags=re.S)
    return {name: (cell, dict(re.findall(r"\.(\w+)\s*\(\s*([^)\s]+)\s*\)", body)))
            for cell, name, body in re.findall(r"^\s*(\w+__\w+)\s+(\w+)\s*\((.*?)\);",
                                                text, re.M | re.S)}


def test_netlist_point_is_the_characterised_circuit(characterised, main_job, tmp_path,
                                                     evidence):
    """`evade netlist 8 1,2,4 --point p1` writes the circuit the macro was made from: the
    Verilog its composition timed (OpenSTA over the whole netlist) has every instance of it,
    and no other, with the same cell (a driver-waveform cell, named with
    evade/views/compose.py DRIVEN_SUFFIX, stands for its kit cell) and the same nets; and
    every instance of every SPICE deck its referee ran (cone copies) is in it with the same
    cell and nets (a deck may tie a net outside its cone to a rail)."""
    import subprocess
    from evade.views.compose import DRIVEN_SUFFIX
    folder, c = characterised
    r = subprocess.run([str(ROOT / ".venv" / "bin" / "evade"), "netlist", "8", "1,2,4",
                        "--point", POINT, "--fits", str(main_job / "effort_fits.json"),
                        "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    bad = []
    ours = _verilog_instances((tmp_path / f"{CELL}.v").read_text())
    (timed,) = (folder / "spice" / "compose" / CELL).glob("*.v")
    got = {k: (cell.removesuffix(DRIVEN_SUFFIX), pins)
           for k, (cell, pins) in _verilog_instances(timed.read_text()).items()}
    bad += [f"{k}: netlist {ours.get(k)}, composition {got.get(k)}"
            for k in sorted(set(ours) | set(got)) if ours.get(k) != got.get(k)]
    net = {k: v[0] for k, v in _instances((tmp_path / f"{CELL}.sp").read_text()).items()}
    decks = sorted((folder / "spice" / "referee").glob(f"{CELL}_*/*.sp"))
    assert decks and len(ours) == 65
    for deck in decks:
        for inst, copies in _instances(deck.read_text(), f"{CELL}_c").items():
            if inst not in net:
                bad.append(f"{deck.name}: {inst} is not in the netlist")
                continue
            cell, nets = net[inst]
            for got_cell, got_nets in copies:
                if got_cell != cell or len(got_nets) != len(nets) or any(
                        a != b and a not in ("VPWR", "VGND") for a, b in zip(got_nets, nets)):
                    bad.append(f"{deck.name}: {inst} {got_cell} {got_nets}, netlist {cell} "
                               f"{nets}")
    evidence.record("netlist.point_mismatches", len(bad))
    assert not bad, bad[:5]
    # level 0 at the method's size_in: the kit's _2 cells, not the _1 of build_adder's default
    assert net["XP_3"][0].endswith("xor2_2") and net["XL0_G_4"][0].endswith("nand2_2")


def test_grid_point_does_not_depend_on_the_points_before(tmp_path):
    """Every grid point of a macro deck starts from its own operating point (`reset` before
    it). Without it, ngspice started the operating point of a later point from the last
    transient's state: on the 16-bit (1,2,4,8) p1 whole-adder copy of b[8] (ci grid) the
    b[8] -> s[9] cell_fall at (0.5 ns, 0.01 pF) read 276.8 ps after the 0.1 ns points and
    279.6 ps alone (-1.0 %; this test without the reset), which failed the 16-bit cone check
    (0.5 %). The deck's cone copy read 279.6 ps either way."""
    from evade.kit import Kit
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    kit = Kit()
    ad = build_adder((1, 2, 4, 8), (1, 1, 1), size_in=SIZE_IN)
    slews, loads = D.GRIDS["ci"]
    pick = lambda v: v.pin == "b[8]" and v.variant == 0   # noqa: E731
    plans = {tag: D.build_plan(kit, ad, "w16", "min size", tmp_path, slews, loads,
                               select=pick, name=f"w16_{tag}", capacitance=False, only=only,
                               cone=False)
             for tag, only in (("all", None), ("alone", [(1, 0)]))}
    res = run_pool([p.session for p in plans.values()], spiceinit_text(kit), None, False)
    got = {k: D.measured([(p, res[p.session.name].values)], kit)[0][("b[8]", "s[9]")]
           ["cell_fall"][0][1, 0] for k, p in plans.items()}
    assert abs(got["all"] - got["alone"]) / got["alone"] < 5e-4, got


# just past and just inside each limit: 1 % of the 0.5 ns slew; 4 % (2 fF) of the 0.05 pF
# load, since OpenSTA's violator list compares capacitances to about 1 fF (measured: 0.5 fF
# past the limit was listed by `-verbose` with slack -0.00 and not by `-violators`)
@pytest.mark.parametrize("limit, factor", [("max_capacitance", 1.04), ("max_capacitance", 0.96),
                                           ("max_transition", 1.01), ("max_transition", 0.99)])
def test_opensta_checks_the_characterised_limits(characterised, tmp_path, limit, factor):
    """The macro's pins state the range its tables cover: max_transition on every input (the
    last slew index) and max_capacitance on every output (the last load index), read here from
    the written file. OpenSTA, with every input driven at FACTOR x the last slew (or every
    output loaded with FACTOR x the last load, the other at its nominal value), reports that
    check violated just past the limit and nothing just inside it."""
    import subprocess
    from evade.views.check import top_text
    from evade.views.writers import SDF_DESIGN
    from evade.views.compose import cell_blocks
    folder, c = characterised
    lib = _family_lib(folder)
    a, b = cell_blocks(lib.read_text())[CELL]
    text = lib.read_text()[a:b]         # this macro's cell group of the family's Liberty
    stated = {k: {float(v) for v in re.findall(rf"\b{k} : ([0-9.eE+-]+);", text)}
              for k in ("max_transition", "max_capacitance")}
    assert stated == {"max_transition": {max(c["slews"])},
                      "max_capacitance": {max(c["loads"])}}, stated
    assert text.count("max_transition :") == 2 * c["width"] + 1
    assert text.count("max_capacitance :") == c["width"] + 1
    slew = max(c["slews"]) * factor if limit == "max_transition" else c["nominal_slew"]
    load = max(c["loads"]) * factor if limit == "max_capacitance" else c["nominal_load"]
    (tmp_path / "top.v").write_text(top_text(c))
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {lib}", "read_verilog top.v", f"link_design {SDF_DESIGN}",
        f"set_input_transition {slew:.6g} [all_inputs]", f"set_load {load:.6g} [all_outputs]",
        "report_check_types -max_slew -max_capacitance -violators", ""]))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    violated = [ln for ln in out.splitlines() if "VIOLATED" in ln]
    if factor > 1:
        kind = "slew" if limit == "max_transition" else "capacitance"
        assert violated and re.search(rf"max {kind}", out, re.I), out
    else:
        assert not violated, out
