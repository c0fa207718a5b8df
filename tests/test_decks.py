"""Decks: three-path vs whole carry graph (ngspice), OpenSTA vs SPICE, failure naming, Yosys.

One 8-bit adder (Kogge-Stone (1,1,1)) at one sizing point (min size): one ngspice session,
~90 s of transient on one core.
"""
import re
from pathlib import Path

import pytest

from evade import EvadeError

CASES = Path(__file__).parent / "cases"
FO = (1, 1, 1)
POINT = "min size"


@pytest.fixture(scope="module")
def fits():
    from evade.sizing.run import load_fits
    return load_fits(CASES / "effort_fits_sky130A_hd_tt.json")


@pytest.fixture(scope="module")
def measured(kit, fits, tmp_path_factory):
    from evade.decks.run import plans, run
    pl = plans(kit, fits, [FO], only_points=[POINT],
               workdir=tmp_path_factory.mktemp("decks"))
    res, timing = run(kit, pl, progress=False)
    return res[0]


def test_three_path_vs_whole_graph(measured):
    g = measured["groups"][0]
    # The paper (Table 5) saw ~4 % average between its three paths and PathMill on the whole
    # graph; measured here +1.3 % against every launch at bits >= 1. Launches at bit 0/cin pass
    # the a222oi that folds cin into bit 0 (absent from the paper's graph and from its three
    # paths): measured -24.6 %, so that comparison is asserted only as an under-estimate.
    assert abs(g["error_nocin_pct"]) < 4.0, g
    assert g["whole"]["D"] >= g["whole_nocin"]["D"]
    assert g["three"]["D"] < g["whole"]["D"]
    for w in (1, 2, 3):
        p = g["paths"][w]
        assert p["rise"] > 0 and p["fall"] > 0


def test_opensta_vs_spice_whole_graph(kit, measured, tmp_path):
    from evade.decks.report import add_sta
    add_sta(kit, [measured], tmp_path, own_lib=tmp_path / "absent.lib")
    g = measured["groups"][0]
    sta, spice = g["sta"]["kit"], g["cout"]
    # Liberty timing must not be faster than the sensitised SPICE maximum (both at 50 %, the
    # same input slews and output load). Measured +27.9 % on the average (rise +13.7 %, fall
    # +38.8 %): the worst path starts at b[0] through a222oi_1 (pins A2 and C1 both on b[0]),
    # whose Liberty arc gives 360 ps / 326 ps output slew for the pin-alone switching that the
    # SPICE vectors never produce; the bound 35 % sits above that measured excess.
    assert 0.0 <= sta["vs_spice_pct"] < 35.0, (sta, spice)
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
    assert "knowles_w8_fo1_1_1" in msg and "min size" in msg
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
    from evade.decks.vectors import family, net_values, sensitise, verify
    from evade.knowles import build_adder
    ad = build_adder((1, 2, 4, 8), (1, 1, 1), size_in=2.0)
    vecs = family(16, full=False, pins=("a",))
    verify(ad, vecs, "G4_16")
    route = ["a[7]", "L0_K_8", "C1_8_K", "C2_8_G", "C3_8_G", "C4_16_G"]
    vec, v0, v1 = sensitise(ad, route, "test")
    assert all(v0[ad.graph.nodes[c]["out_net"]] != v1[ad.graph.nodes[c]["out_net"]]
               for c in route[1:])
    with pytest.raises(EvadeError, match="no vector"):
        sensitise(ad, ["a[7]", "L0_K_8", "C1_16_G"], "impossible route")
