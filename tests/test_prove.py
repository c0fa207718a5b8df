"""The committed sample macro's tables at a slew/load point they never saw, against a fresh
transistor-level run of the whole adder (runs ngspice).

CI proves the arcs of a fixed list of launches, under every vector of each that some table
point of the sample takes its value from (evade/check/prove.py table_vectors; the whole
sample under every kept vector, 97 arcs over 131 whole-adder copies, took 1,204 s of CI's two
cores at 17f1814, a third of its hour); `evade prove` proves every arc of a family
(reports/proof.md)."""
import json
import shutil
from pathlib import Path

from evade.check.prove import macro_unseen, macro_within

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json"
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


# a[0] (the longest paths), cin (prefix position 0), b[4] (mid-word), a[7] (the top bit)
LAUNCHES = ("a[0]", "cin", "b[4]", "a[7]")


def test_sample_macro_at_unseen_point(kit, tmp_path, evidence):
    views = tmp_path / "views"
    (views / "data").mkdir(parents=True)
    shutil.copy(SAMPLE, views / "data" / SAMPLE.name)
    fits = json.loads(FITS.read_text())
    data = json.loads(SAMPLE.read_text())
    arcs = [k for k in data["arcs"] if k.split("->")[0] in LAUNCHES]
    r = macro_unseen(kit, fits, 8, views, tmp_path / "spice", fos=[(1, 2, 4)], points=["p1"],
                     progress=False, pins=LAUNCHES)
    m = r["macros"]["knowles_w8_fo1_2_4_p1"]
    evidence.record("proof.sample.unseen_worst_delay_pct", 100 * abs(m["worst_delay"][0]))
    evidence.record("proof.sample.unseen_arcs", len(arcs))
    assert len(arcs) == 25                 # a[0], cin: nine outputs; b[4]: five; a[7]: two
    assert m["points"] == len(arcs) * 4    # every arc of them, four tables, one unseen point
    assert macro_within(m), m["worst_delay"]


CLASSIC = Path(__file__).parent / "cases" / "sample_w8_fo1_2_4_p1_classic.json"
RANDOM_ARCS = ("a[6]->s[7]", "a[3]->cout")   # one s arc, one cout arc
RANDOM_N, RANDOM_SEED = 20, 16


def test_random_vectors_against_the_sample(kit, tmp_path, evidence, composed_sample):
    """Random legal sensitising vectors (uniform over every (a, b, cin) that toggles the
    output, by integer addition; seed fixed) at the ci grid's unseen midpoint, whole-adder
    copies: no delay above the committed sample's tables by more than 5 %. The same runs
    against the sample's tables before issue 16 (the two classic vectors per input,
    tests/cases/sample_w8_fo1_2_4_p1_classic.json) must exceed them by more than 5 %."""
    from evade.check.prove import (random_errors, random_plans, random_summary,
                                   random_vectors, random_within)
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    from evade.spice import run_pool, spiceinit_text
    data = json.loads(SAMPLE.read_text())
    classic = json.loads(CLASSIC.read_text())
    assert (classic["slews"], classic["loads"]) == (data["slews"], data["loads"])
    adder = build_adder(tuple(data["fo"]), tuple(data["s"]), size_in=SIZE_IN)
    draws = random_vectors(adder, RANDOM_ARCS, RANDOM_N, RANDOM_SEED, data["slews"],
                           data["loads"])
    assert len(draws) == RANDOM_N * len(RANDOM_ARCS)
    plans = random_plans(kit, adder, data["cell"], data["point"], draws, tmp_path)
    results = run_pool([p.session for p in plans], spiceinit_text(kit), None, False)
    now = random_summary(random_errors(kit, plans, results, data, draws))
    before = random_summary(random_errors(kit, plans, results, classic, draws))
    evidence.record("random.sample_worst_excess_pct", 100 * now["worst_excess"])
    evidence.record("random.classic_worst_excess_pct", 100 * before["worst_excess"])
    # the same runs against the sample composed over the per-state cell library (issue 27)
    composed = random_summary(random_errors(kit, plans, results, composed_sample[2], draws))
    evidence.record("random.composed_worst_excess_pct", 100 * composed["worst_excess"])
    assert now["drawn"] >= RANDOM_N * len(RANDOM_ARCS)
    assert not random_within(before), before
    assert random_within(now), now
    # the composed tables are a model no command writes until its referee passes (issue 27):
    # their figure stands on the unmet list (row compose.sample.ci), it does not gate here
    assert composed["drawn"] == now["drawn"]
