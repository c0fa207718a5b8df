"""Gates at their edges (issue 18): every check with a bound is one gate of
evade/spec/gates.py. Each is tried just past its limit and just inside, on each side (a
signed error over and under where it is two-sided) and through each code site that applies
it to each kind it covers: past must fail, inside must pass. No ngspice."""
from __future__ import annotations

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from evade import EvadeError
from evade.spec import unmet as B
from evade.spec.gates import GATES, SPINE_CHECKS, gate

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
MACRO = "knowles_w8_fo1_2_4_p1"
CELL_SAMPLE = SAMPLES / "sky130_fd_sc_hd_tt_evade_sample.lib"
# a default_wire_load_mode OpenSTA does not know: one warning line, nothing else changed
BOGUS = 'default_wire_load_mode : "bogus_mode";'
INTEGER_UNITS = {"count", "lines", "flag", "cores", "s"}


# ---- the specification's limits ----------------------------------------------------------------

def test_specification_limits():
    """Unseen cell points 5 %, macro arcs at unseen points 5 % (issue 37), whole timed paths
    10 %, composed macros against their referee 5 %, shipped medians 25 % plain and 10 %
    extracted, CI 60 min: read from gates.py, and the specification's rows take them from
    there."""
    assert GATES["unseen_cell"].pct == 5
    assert GATES["unseen_macro"].pct == 5
    assert GATES["timed_path"].pct == 10
    assert GATES["composed_referee"].pct == 5
    assert GATES["shipped_plain"].pct == 25
    assert GATES["shipped_extracted"].pct == 10
    assert GATES["ci_time"].bound == 60 * 60 and GATES["ci_time"].unit == "s"
    named = {r["id"]: {c["figure"] if isinstance(c["figure"], str) else c["figure"][0]:
                       c.get("gate") for c in r["check"]} for r in B.load_spec()}
    assert named["proof.cells.unseen"]["unseen_worst_pct"] == "unseen_cell"
    assert named["proof.macros.w8"]["worst_delay_pct"] == "unseen_macro"
    assert named["proof.shipped.plain"]["shipped_median_max_pct"] == "shipped_plain"
    assert named["proof.shipped.extracted"]["shipped_median_max_pct"] == "shipped_extracted"
    assert named["ci.time"]["elapsed_s"] == "ci_time"


# ---- every gate, bare ----------------------------------------------------------------------

def _step(g) -> float:
    """One step past: a whole unit for counted figures, a millionth of the bound else."""
    if g.unit in INTEGER_UNITS:
        return 1
    return g.bound * 1e-6 if g.bound else 1e-9


def _edges(g):
    """(past, inside) values; signed both ways for a two-sided gate."""
    b, d = g.bound, _step(g)
    if g.side == "abs":
        return ([b + d, -(b + d), math.nextafter(b, math.inf), -math.nextafter(b, math.inf)],
                [b, -b, b - d, -(b - d), 0.0])
    if g.side == "max":
        return [b + d, math.nextafter(b, math.inf)], [b, b - d]
    return [b - d, math.nextafter(b, -math.inf)], [b, b + d]


@pytest.mark.parametrize("name", sorted(GATES))
def test_gate_at_its_edges(name):
    g = GATES[name]
    past, inside = _edges(g)
    for v in past:
        assert not g.passes(v), (name, v)
        assert g.why(v).startswith(name)
        with pytest.raises(EvadeError, match=name):
            g.check(v, "here")
    for v in inside:
        assert g.passes(v), (name, v)
        assert g.why(v) == "" and g.check(v) == v
    for v in (None, math.nan):
        assert not g.passes(v), (name, v)


def test_gate_registry():
    assert all(g.side in ("abs", "max", "min") and g.kinds and g.what for g in GATES.values())
    with pytest.raises(EvadeError, match="unknown gate 'nokit'"):
        gate("nokit")


# ---- each gate through each code site, per kind --------------------------------------------

def _arc(table, errors):
    from evade.cells.run import _arc_json
    from evade.cells.validate import ArcError
    e = np.asarray(errors, dtype=float)
    return _arc_json(ArcError("inv_1", "A", "negative_unate", table, e, (0.1, 0.01, 1, 1), e))


TABLE = {"delay": "cell_rise", "transition": "fall_transition"}


def _unseen(kind):
    from evade.cells.run import unseen_fails
    return lambda v: not unseen_fails([_arc(TABLE[kind], [v, 0.0, -0.001])])


def _shipped(kind, name):
    from evade.cells.run import shipped_fails
    return lambda v: not shipped_fails([_arc(TABLE[kind], [v, v, v])], GATES[name])


def _arc_check(name):
    """An artifact check of evade/check/prove.py (the ones tests/test_plants.py plants
    faults under), its error v."""
    from evade.check.prove import ArcCheck
    return lambda v: ArcCheck("c", "arc", 0.0, v, name, scale=1.0).passes


def _cone(kind):
    from evade.check.cone import within
    return lambda v: within({"worst": {kind: (v, "where")}})


def _spec_row(row_id, figure):
    """The specification's row applied to one figure (percent for a fraction): the check passes."""
    row = next(r for r in B.load_spec() if r["id"] == row_id)
    chk = next(c for c in row["check"] if figure in (c["figure"] if isinstance(c["figure"],
                                                                                  list)
                                                      else [c["figure"]]))
    g = GATES[chk["gate"]]

    class Ev:
        def figures(self, source):
            return {figure: 100 * self.v if g.unit == "fraction" else self.v}, ""
    ev = Ev()

    def run(v):
        ev.v = v
        one = dict(row, check=[dict(chk, figure=figure)], show=[])
        return B.evaluate(one, ev).met
    return run


def _spine(key):
    from evade.layout.spine import failed_checks
    good = {k: g.bound for k, g in SPINE_CHECKS.items()}
    return lambda v: failed_checks(dict(good, **{key: v})) == []


def _order(v):
    from evade.decks.report import unordered
    return unordered([100.0, 100.0 * (1 + v)]) == 0


def _random(v):
    from evade.check.prove import random_summary, random_within
    rows = [(v, "a->s", "cell_rise", 0.1, 0.01, 1.0, 1.0, True),
            (-0.2, "a->s", "rise_transition", 0.1, 0.01, 1.0, 1.0, True)]
    ok = random_within({"worst_excess": v})
    assert (random_summary(rows)["over"] == 0) == ok
    return ok


def _macro(kind):
    """evade/check/prove.py macro_within on a macro whose worst error of KIND is v, the
    other kind exact."""
    from evade.check.prove import macro_within
    other = {"delay": "transition", "transition": "delay"}[kind]
    return lambda v: macro_within({f"worst_{kind}": (v, "a[0]->s[0]", "cell_rise"),
                                   f"worst_{other}": (0.0, "a[0]->s[0]", "rise_transition")})


def _referee(name, table):
    """evade/views/referee.misses on two composed points against SPICE: one at error v, one
    exact; passes when none is outside the gate."""
    from evade.views.referee import RefereeRow, misses
    g = GATES[name]

    def run(v):
        rows = [RefereeRow("a[0]->cout", table, (0, 0), 0.1, 0.01, 0, 1.0 + v, 1.0),
                RefereeRow("a[7]->cout", table, (0, 0), 0.1, 0.01, 1, 1.0, 1.0)]
        return misses(rows, g) == []
    return run


# (gate, kind) -> [(site, passes(value))]; every kind a gate names has its sites here
SITES = {
    ("unseen_cell", "delay"): [("cells unseen", _unseen("delay")),
                               ("cell check", _arc_check("unseen_cell")),
                               ("spec", _spec_row("proof.cells.unseen", "unseen_worst_pct"))],
    ("unseen_cell", "transition"): [("cells unseen", _unseen("transition")),
                                    ("cell check", _arc_check("unseen_cell"))],
    ("unseen_macro", "delay"): [("macro proof", _macro("delay")),
                                ("plant check", _arc_check("unseen_macro")),
                                ("spec", _spec_row("proof.macros.w8", "worst_delay_pct"))],
    ("unseen_macro", "transition"): [("macro proof", _macro("transition")),
                                     ("spec", _spec_row("proof.macros.w8",
                                                        "worst_transition_pct"))],
    ("timed_path", "delay"): [("path check", _arc_check("timed_path"))],
    ("shipped_plain", "delay"): [("cells shipped", _shipped("delay", "shipped_plain")),
                                 ("spec", _spec_row("proof.shipped.plain",
                                                      "shipped_median_max_pct"))],
    ("shipped_plain", "transition"): [("cells shipped",
                                       _shipped("transition", "shipped_plain"))],
    ("shipped_extracted", "delay"): [("cells shipped",
                                      _shipped("delay", "shipped_extracted")),
                                     ("spec", _spec_row("proof.shipped.extracted",
                                                          "shipped_median_max_pct"))],
    ("shipped_extracted", "transition"): [("cells shipped",
                                           _shipped("transition", "shipped_extracted"))],
    ("ci_time", "wall"): [("spec", _spec_row("ci.time", "elapsed_s"))],
    ("ci_cores", "cores"): [("spec", _spec_row("ci.time", "cores"))],
    ("random_excess", "delay"): [("random proof", _random),
                                 ("spec", _spec_row("proof.random.w8",
                                                      "random_worst_excess_pct")),
                                 ("spec", _spec_row("views.states_sample_holds",
                                                      "compose.sample_spice_excess_pct"))],
    ("cone_delay", "delay"): [("cone", _cone("delay")),
                              ("spec", _spec_row("cost.cone.ci",
                                                   "cone.macro_delay_worst_pct"))],
    ("cone_transition", "transition"): [("cone", _cone("transition")),
                                        ("spec", _spec_row("cost.cone.w8",
                                                             "transition_worst_pct"))],
    ("cone_transition", "capacitance"): [("cone", _cone("capacitance"))],
    ("three_path_mean", "mean"): [("spec", _spec_row("proof.three_path",
                                                       "three_path_vs_whole_mean_abs_pct"))],
    ("three_path_worst", "worst"): [("spec", _spec_row("proof.three_path",
                                                         "three_path_vs_whole_worst_abs_pct"))],
    ("point_order", "delay"): [("decks order", _order)],
    ("readers_silent", "liberty"): [("spec", _spec_row("ci.sta_reads",
                                                         "ci.sta_lines.cells"))],
    ("readers_silent", "sdf"): [("spec", _spec_row("ci.sta_reads", "ci.sta_lines.macro"))],
    ("readers_silent", "spef"): [("spine", _spine("spef_read_lines")),
                                 ("spec", _spec_row("ci.sta_reads_spef",
                                                      "ci.sta_lines.spef.magic"))],
    ("yosys_maps", "liberty"): [("spec", _spec_row("ci.yosys_maps",
                                                     "ci.yosys_failed.cells"))],
    ("composed_referee", "delay"): [("referee", _referee("composed_referee", "cell_fall")),
                                    ("spec", _spec_row("compose.referee.ci",
                                                         "compose.referee_worst_pct")),
                                    ("spec", _spec_row("compose.sample",
                                                         "w8_fo1_2_4_p1.referee.worst_pct"))],
    ("composed_referee", "transition"): [("referee", _referee("composed_referee",
                                                              "fall_transition")),
                                         ("spec", _spec_row("compose.driver",
                                                            "compose.driver_indep_worst_pct"))],
}
SITES.update({(k, "layout"): [("spine", _spine(k))] for k in SPINE_CHECKS
              if k != "spef_read_lines"})
SITES[("drc_errors", "layout")].append(("spec", _spec_row("layout.ci", "layout.drc_errors")))
SITES[("lvs_match", "layout")].append(("spec", _spec_row("layout.ci", "layout.lvs_match")))
# the plants are tests (tests/test_layout.py), not spine checks: their gates' sites are the rows
SITES[("drc_plant_errors", "layout")] = [
    ("spec", _spec_row("layout.ci", "layout.plant.drc_errors"))]
SITES[("lvs_miswire_match", "layout")] = [
    ("spec", _spec_row("layout.ci", "layout.plant.lvs_match"))]
SITES[("spef_plant_named", "layout")] = [
    ("spec", _spec_row("layout.ci", "layout.plant.spef_named")),
    ("spec", _spec_row("ci.sta_reads_spef", "ci.sta_cut_named.magic"))]


def test_every_kind_of_every_gate_has_a_site():
    assert set(SITES) == {(n, k) for n, g in GATES.items() for k in g.kinds}


def _margin(g):
    """Site values: a relative margin, so a site's own arithmetic (a division, a percent)
    cannot round across the edge; counted figures a whole unit."""
    b = g.bound
    if g.unit in INTEGER_UNITS:
        d = 1
        return (([b + d, -(b + d)], [b, -b]) if g.side == "abs" else
                ([b + d], [b]) if g.side == "max" else ([b - d], [b]))
    d = b * 1e-6 if b else 1e-9
    if g.side == "abs":
        return [b + d, -(b + d)], [b - d, -(b - d)]
    return ([b + d], [b - d]) if g.side == "max" else ([b - d], [b + d])


@pytest.mark.parametrize("key", sorted(SITES), ids=lambda k: f"{k[0]}-{k[1]}")
def test_gate_at_its_edges_through_each_site(key):
    g = GATES[key[0]]
    past, inside = _margin(g)
    for site, passes in SITES[key]:
        for v in past:
            assert not passes(v), (key, site, v)
        for v in inside:
            assert passes(v), (key, site, v)


def test_worst_against_median():
    """The unseen gate reads an arc's worst error, the shipped gate its median: one wild
    point fails the first and not the second."""
    from evade.cells.run import shipped_fails, unseen_fails
    a = _arc("cell_rise", [0.01, 0.01, 0.01, 0.30])
    assert unseen_fails([a]) == [a] and shipped_fails([a]) == []
    a = _arc("cell_rise", [0.26, 0.26, 0.26, 0.0])
    assert shipped_fails([a]) == [a]


def test_cell_against_path():
    """The same 7 % error leaves a cell check's gate and stays inside a path check's."""
    from evade.check.prove import ArcCheck
    for v in (0.07, -0.07):
        assert ArcCheck("c", "arc", 0.0, v, "unseen_cell", scale=1.0).outside
        assert not ArcCheck("c", "arc", 0.0, v, "timed_path", scale=1.0).outside
    # a failed run is neither within its gate nor outside it by value (never a catch)
    nan = ArcCheck("c", "arc", 1.0, math.nan, "unseen_cell")
    assert not nan.passes and not nan.outside


def test_every_gate_is_used():
    """A gate no code and no specification row applies is a bound written for nothing."""
    import evade.spec.gates as G
    text = (ROOT / "spec.toml").read_text()
    in_spec = set(re.findall(r'gate = "(\w+)"', text))
    consts = {id(v): k for k, v in vars(G).items() if isinstance(v, G.Gate)}
    code = "".join(p.read_text() for p in (ROOT / "evade").rglob("*.py")
                   if p.name != "gates.py")
    used = {n for n, g in GATES.items() if n in in_spec or
            g in SPINE_CHECKS.values() or
            (id(g) in consts and re.search(rf"\b{consts[id(g)]}\b", code))}
    assert used == set(GATES), sorted(set(GATES) - used)
    assert in_spec <= set(GATES)


# ---- the specification names gates -----------------------------------------------------------------

def _check(figure, **kw):
    chk = dict(figure=figure, **kw)
    B._resolve_gate("r", chk)
    return chk


def test_spec_gate_resolution():
    assert _check("x_pct", gate="unseen_cell") == dict(figure="x_pct", gate="unseen_cell",
                                                      min=-5.0, max=5.0)
    assert _check("n", gate="lvs_match")["min"] == 1
    assert _check("x_pct", gate="random_excess", past=True)["above"] == 5.0
    with pytest.raises(EvadeError, match="unknown gate 'nokit'"):
        _check("x_pct", gate="nokit")
    with pytest.raises(EvadeError, match="a bound of its own"):
        _check("x_pct", gate="timed_path", max=10.0)
    with pytest.raises(EvadeError, match="percentage"):
        _check("x", gate="timed_path")
    with pytest.raises(EvadeError, match="two-sided"):
        _check("x_pct", gate="timed_path", past=True)


def test_spec_past_a_gate():
    """The classic vectors must exceed their tables by more than 5 %: 5 % is not past."""
    run = _spec_row("proof.random.ci", "random.classic_worst_excess_pct")
    assert not run(0.05) and run(0.05 * (1 + 1e-6))


def test_ci_time_gate(tmp_path):
    """CI within 60 min on 2 cores: 3600 s met, 3601 s not, read from CI's own figure."""
    row = next(r for r in B.load_spec() if r["id"] == "ci.time")
    ci = tmp_path / "ci.json"
    for elapsed, cores, why in ((3600, 2, ""), (3601, 2, "elapsed_s above 3600"),
                                (3600, 3, "cores above 2")):
        ci.write_text(json.dumps({"elapsed_s": elapsed, "cores": cores}))
        st = B.evaluate(row, B.Evidence(tmp_path / "none.json", ci, tmp_path))
        assert (st.met, st.why) == (not why, why), (elapsed, cores)


def test_drc_and_lvs_gates():
    """DRC 0 passes and 1 fails; an LVS match passes and a mismatch fails; the plants (tests
    on copies, not spine checks) the other way round."""
    from evade.layout.spine import failed_checks
    good = {k: g.bound for k, g in SPINE_CHECKS.items()}
    for key, bad in (("drc_errors", 1), ("klayout_drc_errors", 1), ("route_drc", 1),
                     ("lvs_match", 0)):
        assert [x.split(" = ")[0] for x in failed_checks(dict(good, **{key: bad}))] == [key]
    assert not {"drc_plant_errors", "lvs_miswire_match", "spef_plant_named"} & set(SPINE_CHECKS)
    for key, caught, missed in (("drc_plant_errors", 1, 0), ("lvs_miswire_match", 0, 1),
                                ("spef_plant_named", 1, 0)):
        assert GATES[key].passes(caught) and not GATES[key].passes(missed), key
    assert failed_checks(good) == []
    assert [x.split(" = ")[0] for x in failed_checks({k: v for k, v in good.items()
                                                      if k != "lvs_match"})] == ["lvs_match"]


# ---- a reader that prints one warning line -------------------------------------------------

def _one_warning(src: Path, dest: Path) -> Path:
    text = src.read_text()
    new, n = re.subn(r'^(\s*)delay_model : "table_lookup";$', rf"\g<0>\n\g<1>{BOGUS}", text,
                     flags=re.M)
    assert n == 1
    dest.write_text(new)
    return dest


def test_cell_library_with_one_warning_fails():
    """OpenSTA reading the cell sample prints nothing (passes); the same library with one
    attribute it warns about prints one line (fails)."""
    import tempfile
    from evade.cells.run import sta_messages, sta_reads_silently
    assert sta_messages(CELL_SAMPLE) == [] and sta_reads_silently(CELL_SAMPLE)
    with tempfile.TemporaryDirectory() as tmp:
        bad = _one_warning(CELL_SAMPLE, Path(tmp) / CELL_SAMPLE.name)
        msgs = sta_messages(bad)
        assert len(msgs) == 1 and msgs[0].startswith("Warning"), msgs
        assert not sta_reads_silently(bad)


def test_macro_views_with_one_warning_fail(tmp_path):
    """readers_check on the macro sample passes; the Liberty with one warning fails naming
    it, and so does the SDF with one IOPATH to a pin the macro lacks."""
    from evade.views.check import readers_check, sta_read
    c = json.loads((SAMPLES / f"{MACRO}.json").read_text())
    assert readers_check(SAMPLES / f"{MACRO}.lib", [c], SAMPLES) == 1
    lib_bad = tmp_path / "lib"
    lib_bad.mkdir()
    shutil.copy(SAMPLES / f"{MACRO}.sdf", lib_bad)
    _one_warning(SAMPLES / f"{MACRO}.lib", lib_bad / f"{MACRO}.lib")
    sdf_bad = tmp_path / "sdf"
    sdf_bad.mkdir()
    shutil.copy(SAMPLES / f"{MACRO}.lib", sdf_bad)
    (sdf_bad / f"{MACRO}.sdf").write_text((SAMPLES / f"{MACRO}.sdf").read_text().replace(
        "(IOPATH a[0] s[0]", "(IOPATH a[9] s[0]", 1))
    for folder, what in ((lib_bad, "default_wire_load_mode"), (sdf_bad, r"port a\[9\]")):
        out = sta_read(folder / f"{MACRO}.lib", c, folder / f"{MACRO}.sdf", tmp_path / "w")
        assert len(out.splitlines()) == 1, out
        with pytest.raises(EvadeError, match=rf"printed: Warning .*{what}"):
            readers_check(folder / f"{MACRO}.lib", [c], folder)


# ---- coverage: every gate and every Liberty entry type has its test (specification row gates.edges)
CELL_ENTRIES = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_rise",
                "cell_fall", "rise_transition", "fall_transition", "timing_sense",
                "related_pin", "function", "when", "area")
MACRO_ENTRIES = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_rise",
                 "cell_fall", "rise_transition", "fall_transition", "timing_sense",
                 "related_pin", "function", "area")


def _entries_written(lib_text: str) -> set:
    return set(re.findall(r"^\s*([a-z_]+)\s*[:(]", lib_text, re.M))


def test_every_gate_and_entry_type_has_its_test(evidence):
    """Every gate is fed past and inside its limit above (the parametrised edge tests run
    over GATES), and every entry type the two libraries write has an independent-simulation
    test recording its error (tests/test_indep_cells.py, tests/test_indep_macro.py): the
    figure is the number without one."""
    here = Path(__file__).parent
    samples = here.parent / "samples"
    cells_lib = (samples / "sky130_fd_sc_hd_tt_evade_sample.lib").read_text()
    macro_lib = (samples / "knowles_w8_fo1_2_4_p1.lib").read_text()
    # the lists above hold every entry type the libraries write (a new one must be added)
    assert set(CELL_ENTRIES) <= _entries_written(cells_lib) | {"when"}
    assert set(MACRO_ENTRIES) <= _entries_written(macro_lib)
    untested = []
    for lib, entries, path in (("cells", CELL_ENTRIES, "test_indep_cells.py"),
                               ("macro", MACRO_ENTRIES, "test_indep_macro.py")):
        text = (here / path).read_text()
        for e in entries:
            if not re.search(rf'indep\.{lib}\.(\{{\w+\}}|{e})_err_pct', text) or e not in text:
                untested.append(f"{lib}.{e}")
    # the edge tests above are parametrised over the whole registry
    if '@pytest.mark.parametrize("name", sorted(GATES))' not in (here / "test_gates.py").read_text():
        untested += [f"gate.{g}" for g in GATES]
    evidence.record("gates.untested", len(untested))
    assert untested == []
