"""The composed engine on the committed sample (issue 27): the per-state cell library read
back by the hash of its decks and within its cell gates; the sample composed over it against
the committed SPICE states sample (samples/knowles_w8_fo1_2_4_p1.json, 11,817 core-s of
ngspice) on the fixed arcs at every grid point; and two planted faults, each a patch applied to
a copy of evade/views/compose.py (tests/plants.py), caught on a named arc."""
import json
from pathlib import Path

import pytest

from evade.spec.gates import COMPOSED_REFEREE, COMPOSED_REFEREE_TIGHT

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json"
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


@pytest.fixture(scope="module")
def item(composed_sample):
    return composed_sample[0]


@pytest.fixture(scope="module")
def library(composed_sample):
    return composed_sample[1]


@pytest.fixture(scope="module")
def composed(composed_sample):
    return composed_sample[2]


@pytest.fixture(scope="module")
def driven(composed_sample):
    return composed_sample[3]


@pytest.fixture(scope="module")
def sample():
    return json.loads(SAMPLE.read_text())


def _compose(kit, item, library, folder, module, pins, driven):
    return module.compose(kit, [item], library, folder, "ci", progress=False,
                          pins=pins, driven=driven)[item.cell]


def test_library_read_back_by_deck_hash_within_cell_gates(kit, library, evidence):
    from evade.cells.library import deck_hash, gate_misses
    s = library.summary
    same = deck_hash(kit, s["cells"], s["index_points"], tuple(s["unseen_subset"])) == s["hash"]
    evidence.record("compose.library_hash_matches", int(same))
    evidence.record("compose.library_unseen_worst_pct", 100 * max(e for _, e in s["unseen"]))
    evidence.record("compose.library_shipped_median_max_pct",
                    100 * max(e for _, e in s["shipped"]))
    assert same
    assert gate_misses(s) == []
    # one group per sensitising state: a21oi_1 has five (A1, A2, and B1 in three states)
    lib = Path(library.liberty).read_text()
    body = lib[lib.index('cell ("sky130_fd_sc_hd__a21oi_1")'):]
    body = body[:body.index("\n    cell (") if "\n    cell (" in body else len(body)]
    assert body.count("related_pin") == 5 and body.count("when :") == 3


def test_driver_waveform_library_read_back_by_deck_hash_within_cell_gates(kit, driven,
                                                                        evidence):
    """The driver-waveform library (the cells driven by cells) as the per-state one: read
    back only while its decks' hash is today's, within the same cell gates, every cell
    declaring the waveform its decks drove."""
    from evade.cells.library import deck_hash, gate_misses
    from evade.cells.waveform import kit_waveform
    s = driven.summary
    same = deck_hash(kit, s["cells"], s["index_points"], tuple(s["unseen_subset"]),
                     kit_waveform(kit)) == s["hash"]
    evidence.record("compose.driven_library_hash_matches", int(same))
    evidence.record("compose.driven_library_unseen_worst_pct",
                    100 * max(e for _, e in s["unseen"]))
    evidence.record("compose.driven_library_shipped_median_max_pct",
                    100 * max(e for _, e in s["shipped"]))
    assert same and s["waveform"] == driven.waveform == kit_waveform(kit).name
    assert gate_misses(s) == []
    text = Path(driven.liberty).read_text()
    assert text.count('driver_waveform_rise : "evade_driver_rise"') == len(s["cells"])


def test_library_gate_misses_name_each_group():
    """A summary with one group just past each cell gate, and an empty one, fail naming it."""
    from evade.cells.library import gate_misses
    from evade.spec.gates import SHIPPED_PLAIN, UNSEEN_CELL
    ok = {"unseen": [["a A negative cell_rise", UNSEEN_CELL.bound]],
          "shipped": [["a A negative cell_rise", SHIPPED_PLAIN.bound]]}
    assert gate_misses(ok) == []
    past = {"unseen": [["a A negative cell_rise", UNSEEN_CELL.bound * (1 + 1e-6)],
                       ["b A negative cell_fall", 0.0]],
            "shipped": [["b A negative cell_fall", SHIPPED_PLAIN.bound * (1 + 1e-6)]]}
    miss = gate_misses(past)
    assert len(miss) == 2 and "a A negative cell_rise" in miss[0] and \
        "b A negative cell_fall" in miss[1]
    assert gate_misses({"unseen": [], "shipped": []})


def _against(data, sample):
    from evade.views.referee import FIXED_ARCS, against_tables
    return against_tables(data, sample, arcs=[a for a in FIXED_ARCS if a in data["arcs"]])


def test_composed_sample_against_the_spice_sample(composed, sample, evidence):
    """The composed sample against the committed SPICE states sample, table by table on the
    fixed arcs at every grid point. The composed sample is a model no command writes until
    its SPICE referee passes: its worst error is a figure of the unmet list (row
    compose.sample.ci), not a gate here. What is asserted: every point compared, every one a
    number, and the pin capacitances (the largest over the vectors of the loading pins' state
    values) within the bound of the SPICE sample's charge measurement."""
    import math
    rows = _against(composed, sample)
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record("compose.sample_worst_pct", 100 * worst.error)
    evidence.record("compose.sample_outside_5",
                    sum(not COMPOSED_REFEREE_TIGHT.passes(r.error) for r in rows))
    evidence.record("compose.sample_outside_10",
                    sum(not COMPOSED_REFEREE.passes(r.error) for r in rows))
    assert len(rows) == 10 * 4 * 4          # the fixed arcs, four tables, the 2x2 grid
    assert all(math.isfinite(r.error) and r.composed > 0 for r in rows)
    for pin in ("a[0]", "cin", "b[4]"):
        for e in ("rise", "fall"):
            x, ref = composed["caps"][pin][e], sample["caps"][pin][e]
            assert abs(x - ref) <= COMPOSED_REFEREE_TIGHT.bound * ref, (pin, e, x, ref)


@pytest.mark.parametrize("plant, arc, table", [
    ("compose-switching-loads", "a[2]->s[3]", "cell_fall"),
    ("compose-best-vector", "a[0]->cout", "cell_rise"),
    ("compose-ramp-inner", "a[0]->cout", "fall_transition")])
def test_planted_composition_is_caught(kit, item, library, driven, sample, composed, tmp_path,
                                       evidence, plant, arc, table):
    """Each planted composition (a patch on a copy of evade/views/compose.py) on its named
    arc and table, against the committed SPICE sample at every grid point, beside the clean
    composition; whether it is caught is a figure of the unmet list (rows plant.NAME)."""
    import plants
    from evade.views import compose as C
    from evade.views.referee import against_tables
    mod = {"compose-switching-loads": plants.compose_switching_loads,
           "compose-best-vector": plants.compose_best_vector,
           "compose-ramp-inner": plants.compose_ramp_inner}[plant](Path(C.__file__).read_text())
    mod._FOUND = C._FOUND               # the same candidate vectors (found once per process)
    bad = _compose(kit, item, library, tmp_path, mod, [arc.split("->")[0]], driven)
    rows = [r for r in against_tables(bad, sample, arcs=[arc]) if r.table == table]
    clean = [r for r in against_tables(composed, sample, arcs=[arc]) if r.table == table]
    import math
    worst = max(rows, key=lambda r: abs(r.error))
    clean_worst = max(clean, key=lambda r: abs(r.error))
    evidence.record(f"plant.{plant}.error_pct", 100 * worst.error)
    evidence.record(f"plant.{plant}.clean_error_pct", 100 * clean_worst.error)
    # caught: the planted composition leaves the bound on the arc where the clean one stays
    # inside it. Where the clean composition is already outside (the committed SPICE sample
    # below its own worst vector there, as its referee shows), the plant cannot be told from
    # it: not caught, and the unmet list holds the plant's row with both errors
    caught = not COMPOSED_REFEREE.passes(worst.error) and all(
        COMPOSED_REFEREE.passes(r.error) for r in clean)
    evidence.record(f"plant.{plant}.caught", int(caught))
    assert len(rows) == len(clean) == 4          # every point of the 2x2 grid compared
    assert all(math.isfinite(r.error) and r.composed > 0 for r in rows + clean)


REFEREE_CI_ARCS = ("a[0]->cout", "a[6]->s[7]", "b[2]->s[3]")


def test_spice_referee_of_the_composed_sample(kit, item, composed, sample, tmp_path,
                                              evidence):
    """SPICE referees the composed sample on three of the fixed arcs at the nominal point:
    per arc and table the vector the composition found worst, in its own cone deck, each
    input edge from the vector's DC operating point. Its worst error is a figure of the
    unmet list (row compose.referee.ci): the macro is written only within the bound (the next
    test checks that decision). The same SPICE values against the committed SPICE states
    sample's tables: a legal vector above them is the sample's own miss (row
    views.states_sample_holds)."""
    import math
    from evade.views.referee import misses, run_referee
    rows, wall, core = run_referee(kit, item.adder, composed, tmp_path, arcs=REFEREE_CI_ARCS,
                                   points=("nominal",), progress=False)
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record("compose.referee_worst_pct", 100 * worst.error)
    evidence.record("compose.referee_outside_5", len(misses(rows, COMPOSED_REFEREE_TIGHT)))
    excess = [(r.spice - sample["arcs"][r.arc][r.table][r.point[0]][r.point[1]])
              / sample["arcs"][r.arc][r.table][r.point[0]][r.point[1]] for r in rows]
    evidence.record("compose.sample_spice_excess_pct", 100 * max(excess))
    assert len(rows) == len(REFEREE_CI_ARCS) * 4
    assert all(math.isfinite(r.error) and r.spice > 0 for r in rows)


@pytest.mark.parametrize("error", (0.0, COMPOSED_REFEREE.bound * (1 + 1e-6),
                                   -COMPOSED_REFEREE.bound * (1 + 1e-6),
                                   COMPOSED_REFEREE.bound * (1 - 1e-6)))
def test_referee_decides_what_is_written(kit, item, composed, tmp_path, monkeypatch, error):
    """referee_all writes a macro only when every refereed point is within the bound: SPICE
    stood in by values equal to the composed tables, one arc's cell_fall off by ERROR (just
    past the bound on each side, and just inside); the miss names that arc."""
    import evade.spice as S
    from evade.views.referee import referee_all
    tu, der = kit.conventions.time_unit, kit.conventions.slew_derate
    bad_arc = "b[2]->s[3]"

    plans_seen = {}
    import evade.views.referee as RF
    real_plan = RF.plan_referee

    def plan(kit_, adder, data, workdir, arcs=None, points=RF.REFEREE_POINTS):
        plans, want = real_plan(kit_, adder, data, workdir, arcs, ("nominal",))
        for p in plans:
            plans_seen[p.session.name] = p
        return plans, want

    def pool(sessions, spiceinit, jobs=None, progress=True, **kw):
        out = {}
        for s in sessions:
            p = plans_seen[s.name]
            vals = {}
            for mid, (pin, var, o, qty, edge, i, j) in p.meas.items():
                t = f"cell_{edge}" if qty == "delay" else f"{edge}_transition"
                v = composed["arcs"][f"{pin}->{o}"][t][i][j]
                if f"{pin}->{o}" == bad_arc and t == "cell_fall":
                    v = v / (1 + error)          # composed = SPICE x (1 + error)
                vals[mid] = v * tu if qty == "delay" else v * der * tu
            out[s.name] = type("R", (), {"values": vals, "wall": 1.0})()
        return out
    monkeypatch.setattr(RF, "plan_referee", plan)
    monkeypatch.setattr(S, "run_pool", pool)
    ok, missed = referee_all(kit, [item], {item.cell: composed}, tmp_path,
                             arcs=[bad_arc, "a[0]->cout"],
                             echo=lambda *a: None)
    if COMPOSED_REFEREE.passes(error):
        assert item.cell in ok and not missed
    else:
        assert not ok and bad_arc in missed[item.cell] and "cell_fall" in missed[item.cell]
