"""Decks: three-path vs whole carry graph (ngspice), OpenSTA vs SPICE, failure naming, Yosys.

One 8-bit adder (Ladner-Fischer (1,2,4)) at its six sizing points, three distinct size vectors
((1,1), (2,2), (4,4)): whole-graph copies of every launch (each a and b bit and cin) and the
three-path copies, 945 core-s measured on 8 jobs (2026-12-17).
"""
import re
from pathlib import Path

import pytest

from evade import EvadeError

CASES = Path(__file__).parent / "cases"
FO = (1, 2, 4)
POINT = "min size"


@pytest.fixture(scope="module")
def fits():
    from evade.sizing.run import load_fits
    return load_fits(CASES / "effort_fits_sky130A_hd_tt.json")


@pytest.fixture(scope="module")
def measured(kit, fits, tmp_path_factory):
    from evade.decks.run import plans, run
    pl = plans(kit, fits, [FO], workdir=tmp_path_factory.mktemp("decks"))
    res, timing = run(kit, pl, progress=False)
    return res[0]


def _point_groups(measured):
    """[(point name, group)] in the order min size ... min delay."""
    return [(name, measured["groups"][gi]) for name, gi in measured["points"]]


def test_three_path_vs_whole_graph(measured, evidence):
    """Issue 19: cin is prefix position 0, so the paper's three paths (with the cout cell)
    cover every launch: the whole-graph D is the worst over each a and b bit and cin."""
    from evade.spec.gates import THREE_PATH_MEAN, THREE_PATH_WORST
    errs = []
    for gi, g in measured["groups"].items():
        launches = {v.split(" (")[0] for v in g["whole"]["per_vector"]}
        assert launches == ({f"launch {p}[{x}]" for p in "ab" for x in range(8)}
                            | {"launch cin"}), launches
        errs.append(abs(g["error_pct"]))
        # the carry-in's own launches are among those covered, none past the worst
        assert g["whole_low"]["D"] <= g["whole"]["D"]
        for w in (1, 2, 3):
            p = g["paths"][w]
            assert p["rise"] > 0 and p["fall"] > 0
    evidence.record("decks.ci.three_path_worst_abs_pct", max(errs))
    # The paper (Table 5): ~4 % average between its three paths and PathMill, up to 14.7 %;
    # the specification's limits: THREE_PATH_MEAN (4 %) and THREE_PATH_WORST (10 %), every launch
    THREE_PATH_WORST.check(max(errs) / 100, f"three-path vs whole graph, {FO}")
    THREE_PATH_MEAN.check(sum(errs) / len(errs) / 100, f"three-path vs whole graph, {FO}")


def test_six_points_ordered_in_spice(measured, evidence):
    """Issue 19: walking min size -> min delay, the whole-graph D at a point is at most
    POINT_ORDER (1 %) above the point before it, on an adder whose points differ."""
    from evade.decks.report import unordered
    pts = _point_groups(measured)
    assert len({tuple(g["s"]) for _, g in pts}) >= 3, [g["s"] for _, g in pts]
    ds = [g["whole"]["D"] for _, g in pts]
    n = unordered(ds)
    evidence.record("decks.ci.points_unordered_spice", n)
    assert n == 0, list(zip([p for p, _ in pts], ds))
    # and the sizing buys speed here: min delay well under min size
    assert ds[-1] < 0.9 * ds[0], ds


def test_opensta_vs_spice_whole_graph(kit, measured, tmp_path):
    from evade.decks.report import add_sta
    add_sta(kit, [measured], tmp_path, own_lib=tmp_path / "absent.lib")
    g = dict(_point_groups(measured))[POINT]
    sta, spice = g["sta"]["kit"], g["cout"]
    # Liberty timing must not be faster than the sensitised SPICE maximum (both at 50 %, the
    # same input slews and output load), and stays within the specification's limit against the
    # kit's tables (SHIPPED_PLAIN, 25 %). Measured +20.4 % on the average at this point (rise
    # +14.3 %, fall +26.3 %; reports/decks.md at 4af71e3: +25.1 % mean over 48 adder-points).
    # The kit's tables hold the cells' own layout parasitics that the schematic cell netlists
    # of our decks lack: the laid-out cells alone add +25 % / +30 % at cout
    # (reports/layout.md); our own library reads +5 % (reports/decks.md before issue 19).
    from evade.spec.gates import SHIPPED_PLAIN
    assert sta["vs_spice_pct"] >= 0.0, (sta, spice)
    SHIPPED_PLAIN.check(sta["vs_spice_pct"] / 100, f"OpenSTA kit Liberty vs SPICE, {FO} {POINT}")
    assert sta["rise"]["ps"] >= spice["rise"] and sta["fall"]["ps"] >= spice["fall"]


def test_impossible_measurement_names_adder_point_path_edge(kit, fits, tmp_path):
    from evade.decks.run import plans, run
    pl = plans(kit, fits, [FO], only_points=[POINT], whole=False, workdir=tmp_path)[0]
    vdd = kit.conventions.nom_voltage
    # the output can never reach twice the supply
    lines = pl.session.deck.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("meas tran m0 "))
    lines[k] = re.sub(r"(TARG v\(\S+\) VAL=)\S+", rf"\g<1>{2 * vdd}", lines[k])
    pl.session.deck = "\n".join(lines) + "\n"
    with pytest.raises(EvadeError) as e:
        run(kit, [pl], jobs=1, progress=False)
    msg = str(e.value)
    assert "knowles_w8_fo1_2_4" in msg and "min size" in msg
    assert "path 1" in msg and re.search(r"edge (rise|fall)", msg), msg


def test_yosys_mapping_keeps_every_instance(kit, tmp_path):
    from evade.decks.sta import map_netlist
    from evade.knowles import build_adder
    ad = build_adder((1, 2, 4), (2, 2), size_in=2.0)
    net, n = map_netlist(kit, ad, tmp_path)
    assert n == len(ad.cells())
    text = net.read_text()
    for inst, d in ad.cells():
        assert re.search(rf"{d['cell']}\s+{re.escape(inst)}\s*\(", text), inst


def test_vectors_verified_and_sensitising(fits, kit):
    from evade.decks.build import end_net
    from evade.decks.vectors import family, net_values, sensitise, verify
    from evade.knowles import build_adder
    ad = build_adder((1, 2, 4, 8), (1, 1, 1), size_in=2.0)
    vecs = family(16, full=False, pins=("a",))
    # the path end: the cout cell (row 5 of column 17, true polarity at 16 bits) drives cout
    assert end_net(ad) == "cout" and ad.graph.nodes["C5_17_G"]["out_net"] == "cout"
    verify(ad, vecs, end_net(ad))
    # bit 6 is column 8 (column 1 is cin)
    route = ["a[6]", "L0_K_8", "C1_8_K", "C2_8_G", "C3_8_G", "C4_16_G", "C5_17_G"]
    vec, v0, v1 = sensitise(ad, route, "test")
    assert all(v0[ad.graph.nodes[c]["out_net"]] != v1[ad.graph.nodes[c]["out_net"]]
               for c in route[1:])
    with pytest.raises(EvadeError, match="no vector"):
        sensitise(ad, ["a[6]", "L0_K_8", "C1_16_G"], "impossible route")
