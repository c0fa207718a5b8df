"""Cone-reduced decks (issue 15) against the full-adder decks, on the 8-bit (1,2,4) adder at
its minimum-size point: the SPICE engine's tables of a fixed list of launches at every point of
the 2x2 `ci` grid (the cone side run here by the engine's own planner, evade/views/run.py
plan_circuit, the classic vectors of those launches) and every whole-graph delay; and a Dask
distributed run of the same cone decks (a LocalCluster of 2 workers on loopback) giving the
same tables as the local pool.

Every arc of every macro is compared by `evade cone-check` (reports/cone_w8.md); CI runs the
fixed launches below, one ngspice session per vector, so that the full-adder decks (about a
minute a session on a slow host) stay within CI's hour."""
from pathlib import Path

import pytest

from evade.check import cone as CC

CELL = "knowles_w8_fo1_2_4_p1"
POINT = "p1"
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# fixed launches: a[0] (the longest cone, the cut keeps most of the adder), cin (prefix
# position 0), b[4] (mid-word, through both prefix trees), a[7] (the top bit, the cut
# removes most of the adder); both classic vectors of each
LAUNCHES = ("a[0]", "cin", "b[4]", "a[7]")


@pytest.fixture(scope="module")
def item(kit):
    from evade.sizing.run import load_fits
    from evade.views import run as VR
    (it,) = VR.items_of(VR.family(kit, load_fits(FITS), 8, [(1, 2, 4)]), [POINT])
    assert it.cell == CELL
    return it


def _launch_vectors(adder):
    """The classic vectors of LAUNCHES (both of each)."""
    from evade.views.arcs import vectors
    vecs = [v for v in vectors(adder) if v.pin in LAUNCHES]
    assert sorted({v.pin for v in vecs}) == sorted(LAUNCHES) and len(vecs) == 2 * len(LAUNCHES)
    return vecs


def _cone_plans(kit, item, workdir):
    """The SPICE engine's sessions of LAUNCHES as `evade characterise` plans them: one cone
    copy per session, every grid point of the ci grid, the pin charge at the nominal point."""
    from evade.views import run as VR
    from evade.views.deck import GRIDS
    return VR.plan_circuit(kit, item, workdir, *GRIDS["ci"], vecs=_launch_vectors(item.adder))


@pytest.fixture(scope="module")
def cone_tables(kit, item, tmp_path_factory):
    """The cone decks' tables from the local pool: {arcs, caps} as evade/views/deck.py
    collect gives them."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    plans = _cone_plans(kit, item, tmp_path_factory.mktemp("cone_local"))
    res = run_pool([p.session for p in plans], spiceinit_text(kit), progress=False)
    return D.collect([(p, res[p.session.name].values) for p in plans], kit)


def test_cone_macro_equals_full_adder_at_every_grid_point(kit, item, cone_tables, tmp_path,
                                                          evidence):
    """The full-adder deck (every copy the whole adder) against the cone decks' tables:
    every arc of the fixed launches, every table and grid point, and those inputs' pin
    capacitances."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    from evade.views.deck import GRIDS
    from evade.views.run import plan_circuit
    c = {"arcs": {f"{p}->{o}": t for (p, o), t in cone_tables["arcs"].items()},
         "caps": cone_tables["caps"]}
    plans = plan_circuit(kit, item, tmp_path, *GRIDS["ci"], part="full", cone=False,
                         vecs=_launch_vectors(item.adder))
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
    # every arc from the launches: a[0] and cin reach all nine outputs, b[4] s[4..7] and
    # cout, a[7] s[7] and cout (the function's arcs, evade/views/arcs.py)
    from evade.views.arcs import timing_senses
    arcs = [f"{p}->{o}" for p, o in timing_senses(item.adder) if p in LAUNCHES]
    assert sorted(f"{p}->{o}" for p, o in full["arcs"]) == sorted(arcs) == sorted(c["arcs"])
    assert len(pairs) == len(arcs) * 4 * 4 + len(LAUNCHES) * 2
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


def test_dask_run_gives_the_local_pool_tables(kit, item, cone_tables, tmp_path, local_cluster,
                                              evidence, monkeypatch):
    """`evade --scheduler ADDRESS` sets EVADE_SCHEDULER; every pool then runs on Dask. The
    same cone decks of the fixed launches (one session per vector) on Dask give the local
    pool's tables to the last digit."""
    from evade.spice import run_pool, spiceinit_text
    from evade.views import deck as D
    # the sessions of a[0] (its two vectors, the longest cones): two sessions on the two
    # workers, every arc of a[0] compared with the local pool's; the scheduler, not the
    # vectors, is under test
    plans = [p for p in _cone_plans(kit, item, tmp_path) if p.vectors[0].pin == "a[0]"]
    monkeypatch.setenv("EVADE_SCHEDULER", local_cluster)
    res = run_pool([p.session for p in plans], spiceinit_text(kit), progress=False)
    got = D.collect([(p, res[p.session.name].values) for p in plans], kit)
    arcs = sorted(a for a in cone_tables["arcs"] if a[0] == "a[0]")
    assert len(plans) == 2 and sorted(got["arcs"]) == arcs and len(arcs) == 9
    diff = max(abs(got["arcs"][a][t][i][j] - cone_tables["arcs"][a][t][i][j]) /
               abs(cone_tables["arcs"][a][t][i][j]) for a in arcs for t in TABLES
               for i in range(2) for j in range(2))
    evidence.record("dask.table_diff_pct", 100 * diff)
    assert diff == 0.0
    assert got["caps"] == {"a[0]": cone_tables["caps"]["a[0]"]}
