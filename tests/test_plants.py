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
import shutil
from pathlib import Path

import pytest

import plants as PL
from conftest import CASES, ROOT
from evade.check import prove as P

FITS = CASES / "effort_fits_sky130A_hd_tt.json"
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1"
# written by `evade cells a21oi_1 inv_1 o21ai_1` (10x10 tables) and committed: its a21oi_1 and
# o21ai_1 sessions took 978 s and 967 s here (tests/cases/plants/README.md)
CELL_LIB = CASES / "plants" / "sky130_fd_sc_hd_tt_evade_a21oi.lib"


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


def _three_path(kit, fits, point, workdir, stages=(), edit=None):
    plan, st = P.three_path_plan(kit, fits, PL_FO, point, workdir, stages=stages)
    if edit:
        plan.session.deck = edit(plan.session.deck)
    values = P.run_three_path(kit, plan)
    return P.path_delays(plan, values), st, values


PL_FO = (1, 2, 4)        # the 8-bit Ladner-Fischer adder: Path 1 runs through C2_4_G


def test_s_row_factor_is_caught(kit, fits, tmp_path, evidence):
    """The minimum-delay point's size vector with row 1 of S at 1 instead of s(1): its Path 1
    three-path delay against the claimed point's."""
    claimed = ("min delay", (4, 4))
    wrong = (claimed[0], PL.s_row_factor_one(claimed[1]))
    ref, _, _ = _three_path(kit, fits, claimed, tmp_path / "claimed")
    got, _, _ = _three_path(kit, fits, wrong, tmp_path / "planted")
    # the clean artifact is the reference itself here (error 0 by construction); the planted
    # one claims the same point
    what = "8-bit (1,2,4) point min delay s=(4,4)"
    clean = P.path_checks(ref, ref, what)
    planted = P.path_checks(ref, got, what)
    print(_lines(clean, planted))
    _record(evidence, "s-row-factor", clean, planted)
    _assert_clean(clean)
    _assert_caught(clean, planted)


def test_a21oi_nmos_length_x2(kit, fits, tmp_path, evidence):
    """The specification's a21oi fault: the A2 (cin-side) NMOS of the a21oi_1 at C2_4_G on
    Path 1 of the 8-bit (1,2,4) adder at minimum size with DOUBLED channel length. Checked
    two ways in the same three-path deck: the Path 1 delay against the clean deck's
    (timed-path gate, 10 %), and C2_4_G's own stage delay against our cell library's
    a21oi_1 A2 table at the measured input slew and the stage's load (unseen-cell gate, 5 %).

    A LISTED MISS (spec row plant.a21oi-nmos-length stays unmet): no check catches x2, so
    this test records caught = 0 and does not fail on it. Measured (ngspice 45, 2026-12-18):
    - Path 1: fall 540.7 -> 588.9 ps (+8.9 %), rise 586.0 -> 597.5 ps (+2.0 %): inside 10 %.
    - Stage C2_4_G against the a21oi_1 table (tests/cases/plants/): on the CLEAN circuit
      Y fall 118.74 ps in the deck against 126.99 ps from the table at slew 0.1716 ns, load
      0.01007 pF (+6.95 %, outside 5 %), Y rise 239.49 against 233.92 ps (-2.09 %). The check
      fails the clean circuit on the edge the fault slows, so it cannot tell the fault
      apart: planted Y fall 146.58 against 130.02 ps (-11.30 %), Y rise 246.99 against
      235.73 ps (-4.23 %). Not interpolation: a21oi_1 alone in the cell deck at exactly
      (0.1716 ns, 0.01007 pF) gives 127.97 ps (table -0.8 %); the in-deck stage, driven by
      the o21ai_1 edge and loading real gate inputs, is 7.2 % faster than the ramp into a
      lumped capacitor the table is measured with.
    """
    point = ("min size", (1, 1))
    inst = PL.A21OI_INSTANCE
    ref, st_c, val_c = _three_path(kit, fits, point, tmp_path / "clean", stages=(inst,))
    got, st_p, val_p = _three_path(kit, fits, point, tmp_path / "planted", stages=(inst,),
                                   edit=lambda d: PL.a21oi_nmos_length_x2(kit, d))
    assert st_c[inst].pin == PL.A21OI_PIN
    what = "8-bit (1,2,4) point min size s=(1,1)"
    path_clean = P.path_checks(ref, ref, what)     # the reference itself (error 0)
    path_planted = P.path_checks(ref, got, what)
    stage_clean = P.stage_checks(kit, st_c[inst], val_c, CELL_LIB)
    stage_planted = P.stage_checks(kit, st_p[inst], val_p, CELL_LIB)
    print(_lines(path_clean, path_planted, stage_clean, stage_planted))
    clean, planted = path_clean + stage_clean, path_planted + stage_planted
    _record(evidence, "a21oi-nmos-length", clean, planted)
    for key, checks in (("stage_clean", stage_clean), ("stage_planted", stage_planted)):
        worst = max(checks, key=lambda c: abs(c.error))
        evidence.record(f"plant.a21oi-nmos-length.{key}_error_pct", 100 * worst.error)
    # every run gave values (a failed run raises, naming deck, arc and point)
    assert all(math.isfinite(c.reference) and math.isfinite(c.measured)
               for c in clean + planted), _lines(clean, planted)
    _assert_clean(path_clean)
    # the plant took effect: the stage's pull-down (Y fall, through the A2 NMOS) is slower
    fall = [(c, p) for c, p in _pairs(stage_clean, stage_planted) if c.arc.endswith("Y fall")]
    assert len(fall) == 1 and fall[0][1].reference > fall[0][0].reference, \
        _lines(stage_clean, stage_planted)
    # caught or not is recorded above, not asserted: x2 is a listed miss (docstring)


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
    """NAMES (tests/plants.py) lists every plant this file or the composed sample's tests
    (tests/test_compose_sample.py, read for its plant names) test, and no other."""
    tested = set(LIBERTY_PLANTS) | {"s-row-factor", "a21oi-nmos-length", "transistor-length"}
    compose_text = (Path(__file__).parent / "test_compose_sample.py").read_text()
    composed = {n for n in PL.NAMES if n.startswith("compose-")}
    assert composed and all(f'("{n}", ' in compose_text for n in composed), composed
    assert tested | composed == set(PL.NAMES)
