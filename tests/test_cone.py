"""Cone-reduced decks (issue 15) against the full-adder decks, on the 8-bit (1,2,4) adder at
its minimum-size point: the macro's tables at every point of the 2x2 `ci` grid (the cone side
is the main job's own characterisation) and every whole-graph delay; and a Dask distributed
run of that macro (a LocalCluster of 2 workers on loopback) giving the same tables as the
local pool."""
import json
from pathlib import Path

import pytest

from evade.check import cone as CC

CELL = "knowles_w8_fo1_2_4_p1"
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _macro(main_job):
    return json.loads((main_job / "views" / "w8" / "data" / f"{CELL}.json").read_text())


def _adder(c):
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    return build_adder(tuple(c["fo"]), tuple(c["s"]), size_in=SIZE_IN)


def test_cone_macro_equals_full_adder_at_every_grid_point(kit, main_job, tmp_path, evidence):
    """The full-adder deck (every copy the whole adder) against the tables the main job
    wrote from cone decks: every arc, table and grid point, and the pin capacitances."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    from evade.views.run import plan_circuit
    from types import SimpleNamespace
    c = _macro(main_job)
    ad = _adder(c)
    it = SimpleNamespace(adder=ad, cell=CELL, point=SimpleNamespace(name=c["point"]))
    plans = plan_circuit(kit, it, tmp_path, c["slews"], c["loads"], part="full", cone=False)
    res = run_pool([p.session for p in plans], spiceinit_text(kit), progress=False)
    full = D.collect([(p, res[p.session.name].values) for p in plans], kit)
    pairs = []
    for (pin, out), tabs in full["arcs"].items():
        for t in TABLES:
            for i, row in enumerate(tabs[t]):
                for j, ref in enumerate(row):
                    pairs.append(("delay" if t.startswith("cell") else "transition",
                                  c["arcs"][f"{pin}->{out}"][t][i][j], ref,
                                  f"{pin}->{out} {t} ({i},{j})"))
    for pin, caps in full["caps"].items():
        for e, ref in caps.items():
            pairs.append(("capacitance", c["caps"][pin][e], ref, f"{pin} {e}"))
    worst = CC._worst(pairs)
    evidence.record("cone.macro_delay_worst_pct", 100 * abs(worst["delay"][0]))
    evidence.record("cone.macro_transition_worst_pct", 100 * abs(worst["transition"][0]))
    assert len(pairs) == 97 * 4 * 4 + 17 * 2
    assert CC.within({"worst": worst}), worst


def test_cone_whole_graph_equals_full_adder(kit, tmp_path, evidence):
    from evade.sizing.run import load_fits
    r = CC.whole_graph(kit, load_fits(FITS), (1, 2, 4), "min size", tmp_path)
    evidence.record("cone.whole_delay_worst_pct", 100 * abs(r["worst"]["delay"][0]))
    evidence.record("cone.whole_transition_worst_pct", 100 * abs(r["worst"]["transition"][0]))
    assert r["points"] > 100
    assert CC.within(r), r["worst"]


@pytest.fixture
def local_cluster():
    """Dask's own scheduler and two single-threaded worker processes on loopback, no
    dashboard; closed after the test."""
    from distributed import LocalCluster
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster:
        yield cluster.scheduler_address


def test_dask_run_gives_the_local_pool_tables(kit, main_job, tmp_path, local_cluster,
                                              evidence, monkeypatch):
    """`evade --scheduler ADDRESS` sets EVADE_SCHEDULER; every pool then runs on Dask."""
    from evade.views import run as VR
    from evade.views.deck import GRIDS
    from evade.sizing.run import load_fits
    c = _macro(main_job)
    fits = load_fits(main_job / "effort_fits.json")
    items = VR.items_of(VR.family(kit, fits, 8, [tuple(c["fo"])]), ["p1"])
    assert [it.cell for it in items] == [CELL]
    monkeypatch.setenv("EVADE_SCHEDULER", local_cluster)
    # the main job's vector set (make run VECTORS=classic in CI): the same decks, on Dask
    got = VR.characterise(kit, items, tmp_path, "ci", progress=False,
                          vectors=c["states"]["vectors"])[CELL]
    assert [got["slews"], got["loads"]] == [c["slews"], c["loads"]] == \
        [list(x) for x in GRIDS["ci"]]
    diff = max(abs(got["arcs"][a][t][i][j] - c["arcs"][a][t][i][j]) /
               abs(c["arcs"][a][t][i][j]) for a in c["arcs"] for t in TABLES
               for i in range(2) for j in range(2))
    evidence.record("dask.table_diff_pct", 100 * diff)
    assert diff == 0.0
    assert got["caps"] == c["caps"]
