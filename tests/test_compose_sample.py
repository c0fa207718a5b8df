"""The composed engine on the committed sample (issue 27): the per-state cell library read
back by the hash of its decks and within its cell gates; the sample composed over it against
the committed SPICE states sample (samples/knowles_w8_fo1_2_4_p1.json) on the fixed arcs at
every grid point; the main job's composed macros (`make run`) against their SPICE referee,
and the SPICE sample against the same runs; and planted faults, each a patch applied to a copy
of evade/views/compose.py or tcl/views_compose.tcl (tests/plants.py), caught on a named arc."""
import json
from pathlib import Path

import pytest

from evade.spec.gates import COMPOSED_REFEREE, RANDOM_EXCESS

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
    from evade.views.referee import against_tables
    return against_tables(data, sample)


def test_composed_sample_against_the_spice_sample(composed, sample, evidence):
    """The composed sample (the main job's min-size macro, as `make run` writes it) against
    the committed SPICE states sample, table by table on every arc at every grid point: the
    composed referee's gate (5 %, either side; issue 45: a[7]->cout cell_rise stood 6.4 %
    above at (0.5 ns, 0.01 pF), a point the referee did not run). The SPICE sample's table
    is, point by point, the worst of its vectors at transistor level, and it holds every
    vector an earlier composition found worst (row views.states_sample_holds). Also the pin
    capacitances (the largest over the vectors of the loading pins' state values) within the
    same bound of the SPICE sample's charge measurement."""
    import math
    rows = _against(composed, sample)
    worst = max(rows, key=lambda r: abs(r.error))
    outside = [r for r in rows if not COMPOSED_REFEREE.passes(r.error)]
    evidence.record("compose.sample_worst_pct", 100 * worst.error)
    evidence.record("compose.sample_outside", len(outside))
    assert len(rows) == 97 * 4 * 4          # every arc, four tables, the 2x2 grid
    assert all(math.isfinite(r.error) and r.composed > 0 for r in rows)
    for pin in ("a[0]", "cin", "b[4]"):
        for e in ("rise", "fall"):
            x, ref = composed["caps"][pin][e], sample["caps"][pin][e]
            assert abs(x - ref) <= COMPOSED_REFEREE.bound * ref, (pin, e, x, ref)
    assert not outside, [(r.arc, r.table, r.point, round(r.composed, 4), round(r.spice, 4),
                          f"{r.error:+.1%}") for r in sorted(outside, key=lambda r: -abs(r.error))[:5]]


def test_case_c8_composed_arcs_within_the_spice_sample(composed, sample, evidence):
    """Case c-8: the arcs and point it names, in the macro `make run` writes (its data, the
    table the Liberty holds), against the SPICE sample and the case's own transistor-level
    values: within the composed referee's gate of both."""
    from conftest import shared_case
    case = shared_case("c-8")
    assert case["input"]["cell"] == composed["cell"] == sample["cell"]
    i = composed["slews"].index(case["input"]["point"]["slew_ns"])
    j = composed["loads"].index(case["input"]["point"]["load_pf"])
    errs = []
    for e in case["expected"]:
        tv = 1e3 * composed["arcs"][e["arc"]][e["table"]][i][j]
        ref = 1e3 * sample["arcs"][e["arc"]][e["table"]][i][j]
        # the SPICE sample and the case's own decks agree on this point (two decks, one circuit)
        assert abs(ref / e["spice_ps"] - 1) <= 0.005, (e["arc"], ref, e["spice_ps"])
        errs.append((e["arc"], tv, e["spice_ps"], tv / e["spice_ps"] - 1))
    worst = max(errs, key=lambda x: abs(x[3]))
    evidence.record("case.c8.worst_pct", 100 * worst[3])
    assert all(COMPOSED_REFEREE.passes(x[3]) for x in errs), errs


@pytest.mark.parametrize("plant, arc, table", [
    ("compose-switching-loads", "a[2]->s[3]", "cell_fall"),
    ("compose-best-vector", "a[0]->cout", "cell_rise"),
    ("compose-ramp-inner", "a[0]->cout", "fall_transition"),
    ("compose-port-edge-dropped", "a[7]->cout", "cell_rise")])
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
           "compose-ramp-inner": plants.compose_ramp_inner,
           "compose-port-edge-dropped": plants.compose_port_edge_dropped,
           }[plant](Path(C.__file__).read_text())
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


def _main_job_macros(main_job) -> dict:
    """{cell: data} of every macro `make run` wrote (its data beside its views)."""
    return {p.stem: json.loads(p.read_text())
            for p in sorted((main_job / "views" / "w8" / "data").glob("*.json"))}


def _main_job_left_out(main_job) -> tuple[dict, dict]:
    """({cell: why}, {cell: data}) of the macros `make run` left out (outside the referee)."""
    folder = main_job / "views" / "w8"
    why = json.loads((folder / "not_written.json").read_text())
    data = {p.stem: json.loads(p.read_text())
            for p in sorted((folder / "not_written" / "data").glob("*.json"))}
    return why, data


def test_main_job_macros_within_their_referee(main_job, evidence):
    """`make run` composes the (1,2,4) adder's six points and writes a macro only within its
    SPICE referee (evade/views/referee.py: per arc and table the vector the composition
    found worst, in its own cone deck, each input edge from the vector's DC operating point):
    the fixed arcs at every grid point (issue 45). Every written macro's referee rows within
    the bound (the figure of this run, row compose.referee.ci); every one of the six either
    written or left out, a left-out one with a referee row outside the bound that its entry
    in not_written.json names (row compose.make_run_written lists them)."""
    import math
    from evade.views.referee import FIXED_ARCS
    macros = _main_job_macros(main_job)
    why, left = _main_job_left_out(main_job)
    assert sorted(list(macros) + list(left)) == [f"knowles_w8_fo1_2_4_p{k}"
                                                 for k in range(1, 7)]
    assert set(why) == set(left) and not set(why) & set(macros), (why, list(macros))
    rows = [(cell, r) for cell, c in macros.items() for r in c["referee"]["rows"]]
    errors = [(r[4] - r[5]) / abs(r[5]) for _, r in rows]
    worst = max(errors, key=abs) if errors else float("nan")
    evidence.record("compose.referee_worst_pct", 100 * worst)
    evidence.record("compose.referee_points", len(rows))
    off = {tuple(r[2]) for _, r in rows} - {tuple(c["nominal"]) for c in macros.values()}
    evidence.record("compose.referee_offnominal_points", len(off))
    for cell, c in list(macros.items()) + list(left.items()):
        ns, nl = len(c["slews"]), len(c["loads"])
        assert c["engine"] == "composed" and c["referee"]["arcs"] == list(FIXED_ARCS), cell
        # every fixed arc, four tables, at every grid point
        every = {(i, j) for i in range(ns) for j in range(nl)}
        assert {tuple(r[2]) for r in c["referee"]["rows"]} == every
        assert len(c["referee"]["rows"]) == len(FIXED_ARCS) * 4 * len(every)
    assert macros, "make run wrote no macro"
    assert all(math.isfinite(e) for e in errors)
    assert all(COMPOSED_REFEREE.passes(e) for e in errors), [
        (cell, r) for (cell, r), e in zip(rows, errors) if not COMPOSED_REFEREE.passes(e)]
    for cell, c in left.items():
        out = [r for r in c["referee"]["rows"]
               if not COMPOSED_REFEREE.passes((r[4] - r[5]) / abs(r[5]))]
        assert out, f"{cell} left out with every referee row within the bound"
        w = max(out, key=lambda r: abs((r[4] - r[5]) / r[5]))
        assert w[0] in why[cell] and w[1] in why[cell], (cell, w, why[cell])


def test_spice_sample_holds_the_composed_worst_vectors(main_job, sample, evidence):
    """The committed SPICE states sample against the SPICE runs of the main job's referee on
    its min-size macro (the same circuit: the vectors the composition found worst, each in
    its own deck, from its DC operating point): no such legal vector more than RANDOM_EXCESS
    above the sample's table at its grid point (row views.states_sample_holds; issue 36's
    a[2] -> s[3] cell_fall among them)."""
    c = _main_job_macros(main_job)[sample["cell"]]
    assert c["s"] == sample["s"] and c["fo"] == sample["fo"]
    assert [c["slews"], c["loads"]] == [sample["slews"], sample["loads"]]
    excess = [((spice - sample["arcs"][arc][t][i][j]) / sample["arcs"][arc][t][i][j],
               arc, t, (i, j), spice) for arc, t, (i, j), _v, _comp, spice
              in c["referee"]["rows"] if t.startswith("cell_")]
    worst = max(excess)
    evidence.record("compose.sample_spice_excess_pct", 100 * worst[0])
    assert any(a == "a[2]->s[3]" and t == "cell_fall" for _, a, t, _, _ in excess)
    assert RANDOM_EXCESS.passes(worst[0]), worst


def test_compose_input_slew_is_caught(kit, item, library, driven, main_job, tmp_path,
                                      evidence, monkeypatch):
    """Case c-6, input 2: a copy of tcl/views_compose.tcl that times every input at six
    tenths of the grid point's slew (tests/plants.py compose_input_slew_06) composes the
    sample's arcs of three fixed launches; SPICE referees the planted composition at the
    grid's last point (slew and load both off the nominal) as it referees the main job's.
    Caught: a planted row outside the referee's bound while the main job's clean rows of the
    same arcs and point are within it. Fails when the fault passes."""
    import plants
    from conftest import shared_case
    from evade.views import compose as C
    from evade.views.referee import known_values, run_referee
    case = shared_case("c-6")
    fault = case["input"][1]["what"]
    assert "0.6 x" in fault and "tcl/views_compose.tcl" in fault, fault
    assert case["expected"]["gating_figures_made_by_the_gated_run"] is True
    arcs = ("a[0]->cout", "a[6]->s[7]", "b[2]->s[3]")
    tcl = tmp_path / "views_compose.tcl"
    tcl.write_text(plants.compose_input_slew_06(C.TCL.read_text()))
    monkeypatch.setattr(C, "TCL", tcl)
    bad = C.compose(kit, [item], library, tmp_path / "compose", "ci", progress=False,
                    pins=sorted({a.split("->")[0] for a in arcs}), driven=driven)[item.cell]
    # the worst vectors the planted composition shares with the clean one were run by the
    # main job's referee of the same circuit, deck for deck: read, not run again
    made = _main_job_macros(main_job)[item.cell]
    rows, _, _ = run_referee(kit, item.adder, bad, tmp_path / "referee", arcs=arcs,
                             points=((-1, -1),), progress=False, known=known_values(made))
    clean = [r for r in made["referee"]["rows"] if r[0] in arcs and tuple(r[2]) == (1, 1)]
    clean_err = [(r[4] - r[5]) / abs(r[5]) for r in clean]
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record("plant.compose-input-slew.error_pct", 100 * worst.error)
    evidence.record("plant.compose-input-slew.clean_error_pct",
                    100 * max(clean_err, key=abs))
    caught = not COMPOSED_REFEREE.passes(worst.error) and all(
        COMPOSED_REFEREE.passes(e) for e in clean_err)
    evidence.record("plant.compose-input-slew.caught", int(caught))
    assert len(rows) == len(clean) == len(arcs) * 4
    assert caught, (worst, clean_err)


def test_compose_min_for_max_is_caught(kit, item, library, driven, sample, composed,
                                       tmp_path, evidence, monkeypatch):
    """Case c-8's plant: a copy of tcl/views_compose.tcl that reads OpenSTA's earliest arrival
    and slew for the latest (tests/plants.py compose_min_for_max) composes the arcs of a[7]
    and b[7]; against the committed SPICE sample at every grid point (the gate of
    test_composed_sample_against_the_spice_sample) it must leave the bound on a named arc and
    point where the clean composition stays inside. Fails when it passes."""
    import plants
    from conftest import shared_case
    from evade.views import compose as C
    from evade.views.referee import against_tables
    assert "arrival_min_" in shared_case("c-8")["planted"]["fault"]
    tcl = tmp_path / "views_compose.tcl"
    tcl.write_text(plants.compose_min_for_max(C.TCL.read_text()))
    monkeypatch.setattr(C, "TCL", tcl)
    arcs = ["a[7]->cout", "b[7]->cout", "a[7]->s[7]", "b[7]->s[7]"]
    bad = C.compose(kit, [item], library, tmp_path / "compose", "ci", progress=False,
                    pins=["a[7]", "b[7]"], driven=driven)[item.cell]
    rows = against_tables(bad, sample, arcs=arcs)
    clean = against_tables(composed, sample, arcs=arcs)
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record("plant.compose-min-for-max.error_pct", 100 * worst.error)
    evidence.record("plant.compose-min-for-max.clean_error_pct",
                    100 * max(clean, key=lambda r: abs(r.error)).error)
    caught = not COMPOSED_REFEREE.passes(worst.error) and all(
        COMPOSED_REFEREE.passes(r.error) for r in clean)
    evidence.record("plant.compose-min-for-max.caught", int(caught))
    assert len(rows) == len(clean) == len(arcs) * 4 * 4
    assert caught, (worst.arc, worst.table, worst.point, f"{worst.error:+.1%}")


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
