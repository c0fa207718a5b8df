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
def item(kit):
    from evade.sizing.run import load_fits
    from evade.views import run as R
    items = R.items_of(R.family(kit, load_fits(FITS), 8, [(1, 2, 4)]), ["p1"])
    return items[0]


@pytest.fixture(scope="module")
def library(kit, item, tmp_path_factory):
    from evade.cells.library import state_library
    cells = sorted({d["cell"].removeprefix(kit.prefix) for _, d in item.adder.cells()})
    return state_library(kit, cells, tmp_path_factory.mktemp("state_lib"), progress=False)


@pytest.fixture(scope="module")
def sample():
    return json.loads(SAMPLE.read_text())


def _compose(kit, item, library, folder, module=None):
    from evade.views import compose as C
    return (module or C).compose(kit, [item], library, folder, "ci", progress=False)[item.cell]


@pytest.fixture(scope="module")
def composed(kit, item, library, tmp_path_factory):
    return _compose(kit, item, library, tmp_path_factory.mktemp("compose"))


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
    rows = _against(composed, sample)
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record("compose.sample_worst_pct", 100 * worst.error)
    evidence.record("compose.sample_outside_5",
                    sum(not COMPOSED_REFEREE_TIGHT.passes(r.error) for r in rows))
    assert len(rows) == 10 * 4 * 4          # the fixed arcs, four tables, the 2x2 grid
    assert COMPOSED_REFEREE.passes(worst.error), (worst.arc, worst.table, worst.point,
                                                  worst.error)
    # the pin capacitances: the largest over the vectors of the loading pins' state values
    for pin in ("a[0]", "cin", "b[4]"):
        for e in ("rise", "fall"):
            x, ref = composed["caps"][pin][e], sample["caps"][pin][e]
            assert abs(x - ref) <= COMPOSED_REFEREE.bound * ref, (pin, e, x, ref)


@pytest.mark.parametrize("plant, arc, table", [
    ("compose-switching-loads", "a[2]->s[3]", "cell_fall"),
    ("compose-best-vector", "a[0]->cout", "cell_rise")])
def test_planted_composition_is_caught(kit, item, library, sample, composed, tmp_path,
                                       evidence, plant, arc, table):
    import plants
    from evade.views import compose as C
    from evade.views.referee import against_tables
    mod = {"compose-switching-loads": plants.compose_switching_loads,
           "compose-best-vector": plants.compose_best_vector}[plant](Path(C.__file__).read_text())
    bad = _compose(kit, item, library, tmp_path, mod)
    rows = [r for r in against_tables(bad, sample, arcs=[arc]) if r.table == table]
    clean = [r for r in against_tables(composed, sample, arcs=[arc]) if r.table == table]
    worst = max(rows, key=lambda r: abs(r.error))
    evidence.record(f"plant.{plant}.error_pct", 100 * worst.error)
    caught = not COMPOSED_REFEREE.passes(worst.error)
    evidence.record(f"plant.{plant}.caught", int(caught))
    assert all(COMPOSED_REFEREE.passes(r.error) for r in clean), clean
    assert caught, (arc, table, [round(r.error, 4) for r in rows])
