"""Planted faults: each deliberate test bug of tests/plants.py, applied to a COPY of an
artifact, must make the product's own check (evade/check/prove.py) leave its gate by value on
the named arc, while the same check on the clean artifact stays within it. A failed run is an
error (the harness names deck, arc and point), never a catch.

A catch is one checked arc that is within its gate on the clean artifact and outside it on
the planted copy. Figures for the specification (spec.toml plant.NAME): plant.NAME.caught,
the number of such arcs, and plant.NAME.error_pct, the largest planted |error| among them
(else, for a miss, among the arcs whose check the clean artifact passes)."""
import json
import math
import re
import shutil
from pathlib import Path

import pytest

import plants as PL
from conftest import CASES, ROOT
from evade.check import prove as P

FITS = CASES / "effort_fits_sky130A_hd_tt.json"
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1"


def _pairs(clean, planted):
    """(clean, planted) checks of the same check and arc; every arc checked on both."""
    by = {(c.check, c.arc): c for c in clean}
    assert len(by) == len(clean) and {(p.check, p.arc) for p in planted} == set(by), \
        _lines(clean, planted)
    return [(by[(p.check, p.arc)], p) for p in planted]


def _caught(clean, planted):
    """Planted checks outside their gate by value whose clean check is within it."""
    return [p for c, p in _pairs(clean, planted) if c.passes and p.outside]


def _record(evidence, name, clean, planted):
    got = _caught(clean, planted)
    usable = got or [p for c, p in _pairs(clean, planted) if c.passes]
    evidence.record(f"plant.{name}.caught", len(got))
    evidence.record(f"plant.{name}.error_pct",
                    100 * max((abs(p.error) for p in usable if math.isfinite(p.error)),
                              default=math.nan))
    return got


def _lines(*groups):
    return "\n".join(c.line() for g in groups for c in g)


def _assert_clean(checks):
    assert checks and all(c.passes for c in checks), _lines(checks)


def _assert_caught(clean, planted):
    """Some arc within its gate on the clean artifact and outside it on the planted copy,
    by value: both values finite and different."""
    got = _caught(clean, planted)
    assert got, _lines(clean, planted)
    for p in got:
        assert math.isfinite(p.reference) and math.isfinite(p.measured)
        assert p.reference != p.measured and abs(p.error) > p.tolerance
    return got


# ---- macro Liberty: OpenSTA on a copy of the sample's Liberty vs its SPICE tables ---------
def _asym(data):
    return P.most_asymmetric_arc(data)


LIBERTY_PLANTS = {
    "swap-cin-cout": (lambda t, d: PL.swap_rise_fall(t, "cin", "cout"),
                      lambda d: ("cin", "cout")),
    "swap-rise-fall": (lambda t, d: PL.swap_rise_fall(t, *_asym(d)), _asym),
    "unit-1000": (lambda t, d: PL.time_unit_1ps(t), lambda d: ("cin", "cout")),
    "wrong-sense": (lambda t, d: PL.sense_negative(t, "cin", "cout"),
                    lambda d: ("cin", "cout")),
}


@pytest.mark.parametrize("name", sorted(LIBERTY_PLANTS))
def test_liberty_plant_is_caught(tmp_path, name, evidence):
    edit, arc = LIBERTY_PLANTS[name]
    data = json.loads(SAMPLE.with_suffix(".json").read_text())
    frm, to = arc(data)
    clean_lib = tmp_path / "clean.lib"
    shutil.copy(SAMPLE.with_suffix(".lib"), clean_lib)
    planted_lib = tmp_path / "planted.lib"
    planted_lib.write_text(edit(clean_lib.read_text(), data))
    clean = P.liberty_sta_checks(clean_lib, data, frm, to, tmp_path / "sta_clean")
    planted = P.liberty_sta_checks(planted_lib, data, frm, to, tmp_path / "sta_planted")
    print(_lines(clean, planted))
    _record(evidence, name, clean, planted)
    _assert_clean(clean)
    _assert_caught(clean, planted)


def test_clean_macro_liberty_matches_spice_in_sta(tmp_path):
    """The check the Liberty plants rely on reproduces the SPICE values on more arcs of the
    clean sample than the planted ones (so a catch is the plant's doing)."""
    data = json.loads(SAMPLE.with_suffix(".json").read_text())
    for frm, to in (("cin", "cout"), ("a[3]", "cout"), ("b[7]", "cout")):
        sta = P.sta_arrival(SAMPLE.with_suffix(".lib"), data, frm, to, tmp_path / frm)
        ref = P.spice_arrival(data, frm, to)
        for e in ("rise", "fall"):
            assert sta[e] == pytest.approx(ref[e], rel=2e-5), (frm, to, e)


# ---- three-path decks ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def fits():
    from evade.sizing.run import load_fits
    return load_fits(FITS)


def _three_path(kit, fits, point, workdir):
    plan = P.three_path_plan(kit, fits, PL_FO, point, workdir)
    return P.path_delays(plan, P.run_three_path(kit, plan))


PL_FO = (1, 2, 4)        # the 8-bit Ladner-Fischer adder: Path 1 runs through C2_4_G


def test_s_row_factor_is_caught(kit, fits, tmp_path, evidence):
    """The minimum-delay point's size vector with row 1 of S at 1 instead of s(1): its Path 1
    three-path delay against the claimed point's."""
    claimed = ("min delay", (4, 4))
    wrong = (claimed[0], PL.s_row_factor_one(claimed[1]))
    ref = _three_path(kit, fits, claimed, tmp_path / "claimed")
    got = _three_path(kit, fits, wrong, tmp_path / "planted")
    # the clean artifact is the reference itself here (error 0 by construction); the planted
    # one claims the same point
    what = "8-bit (1,2,4) point min delay s=(4,4)"
    clean = P.path_checks(ref, ref, what)
    planted = P.path_checks(ref, got, what)
    print(_lines(clean, planted))
    _record(evidence, "s-row-factor", clean, planted)
    _assert_clean(clean)
    _assert_caught(clean, planted)


# the random legal vectors per arc of the a21oi check: case c-2's count, a fixed seed
A21OI_RANDOM, A21OI_SEED = 4, 2


def test_a21oi_nmos_length_x2(kit, tmp_path, evidence):
    """The specification's a21oi fault, as case c-2 runs it: the A2 (cin-side) NMOS of the
    a21oi_1 at C2_4_G on Path 1 of the 8-bit (1,2,4) adder at minimum size with DOUBLED
    channel length (tests/plants.py a21oi_nmos_length_x2, on a copy of every deck). The check
    is the product's for macro arcs at a point their tables never saw (evade/check/prove.py
    point_checks, the 5 % gate of issue 37): the committed sample macro's arcs of the case,
    bilinear at the case's slew and load, against the largest of whole-adder transistor runs
    (each input edge from its DC operating point) under the sample's own worst vectors of
    those arcs and A21OI_RANDOM random legal vectors per arc, the same vectors for the clean
    and the planted netlist. The clean netlist within the gate on every arc and table, the
    planted one outside it on one of the case's arcs; fails when the fault passes."""
    from conftest import shared_case
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    from evade.spice import run_pool, spiceinit_text
    case = shared_case("c-2")
    data = json.loads(SAMPLE.with_suffix(".json").read_text())
    assert case["input"]["instance"] == "X" + PL.A21OI_INSTANCE
    assert Path(case["input"]["library"]).stem == SAMPLE.name == case["input"]["cell"]
    adder = build_adder(tuple(data["fo"]), tuple(data["s"]), size_in=SIZE_IN)
    arcs = sorted({e["arc"] for e in case["expected"]})
    slew, load = case["input"]["slew_ns"], case["input"]["load_pf"]
    # a point the tables never saw: strictly inside the grid on both axes
    assert data["slews"][0] < slew < data["slews"][-1] and data["loads"][0] < load < \
        data["loads"][-1]
    vecs = P.point_vectors(adder, data, arcs, A21OI_RANDOM, A21OI_SEED)
    plans = {tag: P.point_plans(kit, adder, data["cell"], data["point"], vecs, slew, load,
                                tmp_path / tag, part=tag) for tag in ("clean", "planted")}
    for pl in plans["planted"]:
        pl.session.deck = PL.a21oi_nmos_length_x2(kit, pl.session.deck)
    res = run_pool([pl.session for ps in plans.values() for pl in ps], spiceinit_text(kit),
                   progress=False)
    clean, planted = (P.point_checks(kit, data, plans[tag], res, arcs)
                      for tag in ("clean", "planted"))
    print(_lines(clean, planted))
    got = _record(evidence, "a21oi-nmos-length", clean, planted)
    evidence.record("plant.a21oi-nmos-length.clean_error_pct",
                    100 * max((c.error for c in clean), key=abs))
    assert all(math.isfinite(c.reference) and math.isfinite(c.measured)
               for c in clean + planted), _lines(clean, planted)
    # the case's arcs and tables are among the checks, both netlists
    named = {(e["arc"], e["table"]) for e in case["expected"]}
    assert named <= {tuple(c.arc.split(" ")[1:]) for c in clean}
    _assert_clean(clean)
    _assert_caught(clean, planted)
    # the plant took effect where it must: a case arc's delay slower on the planted netlist
    assert any(tuple(p.arc.split(" ")[1:]) in named for p in got), _lines(clean, planted)


# ---- cell tables: ours against ngspice at unseen points on a planted inv_1 ----------------
def test_transistor_length_is_caught(kit, tmp_path, evidence):
    """inv_1's PMOS with doubled channel length: our inv_1 tables (characterised on the clean
    netlist) against ngspice at the unseen midpoints, on the clean and the planted netlist."""
    from evade.cells.char import characterise, plan_unseen
    clean_u = plan_unseen(kit, ["inv_1"], tmp_path / "clean")
    planted_u = plan_unseen(kit, ["inv_1"], tmp_path / "planted")
    for p in planted_u:
        p.session.deck = PL.inv_pmos_length_x2(kit, p.session.deck)
        p.session.name += "_planted"
    data, extra = characterise(kit, ["inv_1"], tmp_path / "tables", progress=False,
                               extra_plans=clean_u + planted_u)
    names_c = {p.session.name for p in clean_u}
    clean = P.cell_unseen_checks(kit, data, {k: v for k, v in extra.items() if k in names_c})
    planted = P.cell_unseen_checks(kit, data, {k: v for k, v in extra.items()
                                               if k.endswith("_planted")})
    print(_lines(clean, planted))
    _record(evidence, "transistor-length", clean, planted)
    _assert_clean(clean)
    _assert_caught(clean, planted)


def test_every_plant_has_a_test():
    """NAMES (tests/plants.py) lists every plant the specification names (rows plant.*), and
    each row's `test` is a test function of its file that applies a deliberate test bug of
    tests/plants.py (a function of that module the test calls)."""
    import ast
    from evade.spec.unmet import load_spec
    rows = {r["id"].removeprefix("plant."): r for r in load_spec() if r["id"].startswith("plant.")}
    assert set(rows) == set(PL.NAMES)
    bugs = {n for n, f in vars(PL).items() if callable(f) and (f.__doc__ or "").startswith(
        "Deliberate test bug:")}
    for name, r in rows.items():
        file, _, func = r["test"].partition("::")
        func = func.split("[")[0]
        src = (ROOT / file).read_text()
        tree = ast.parse(src)
        (fn,) = [n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef) and n.name == func]
        used = {n.id for n in ast.walk(fn) if isinstance(n, ast.Name)}
        # the function's own text, and the module-level tables it reads (LIBERTY_PLANTS)
        text = ast.get_source_segment(src, fn) + "".join(
            ast.get_source_segment(src, n) for n in tree.body if isinstance(n, ast.Assign)
            and any(isinstance(x, ast.Name) and x.id in used for x in n.targets))
        assert any(re.search(rf"\b(PL|plants)\.{b}\b", text) for b in bugs), (name, r["test"])
