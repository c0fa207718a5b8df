"""Knowles generator: counts vs the paper's Table 1, structure vs an independent derivation,
function vs Icarus Verilog running the kit's own cell models."""
import os
import re
import shutil

import numpy as np
import pytest

from evade.knowles.graph import build_adder, quantise_drive
from evade.knowles.matrices import fanout_vectors, s_matrix, t_matrix
from evade.knowles.netlist import spice_pin_order
from evade.knowles.paper import reference_path, table1
from evade.knowles.structure import check_graph, compare, derive
from evade.knowles.verify import corner_vectors, random_vectors, run_icarus

need_pdk = pytest.mark.skipif(
    not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")), reason="no sky130A kit")
need_iverilog = pytest.mark.skipif(not shutil.which("iverilog"), reason="no iverilog")
slow = pytest.mark.skipif(not os.environ.get("EVADE_SLOW"), reason="set EVADE_SLOW=1")


@pytest.mark.skipif(not reference_path().is_file(), reason="reference text not available")
def test_counts_match_table1():
    t1 = table1()  # parsed by regex from the reference text
    assert set(t1) >= {4, 8, 16, 32, 64}
    for w, c in t1.items():
        assert len(fanout_vectors(w)) == c, w


def test_enumeration_rules_and_extremes():
    for w in (8, 64):
        vs = fanout_vectors(w)
        L = w.bit_length() - 1
        assert vs[0] == (1,) * L                              # Kogge-Stone
        assert vs[-1] == tuple(2 ** j for j in range(L))       # Ladner-Fischer
        assert len(set(vs)) == len(vs)
        for fo in vs:
            assert all(f & (f - 1) == 0 and f <= 2 ** j for j, f in enumerate(fo))
            assert list(fo) == sorted(fo)


def test_t_matrix_ks_lf_by_hand():
    # Kogge-Stone never lacks a lateral: no type 2 anywhere
    assert not (t_matrix((1, 1, 1, 1)) == 2).any()
    # Ladner-Fischer 8 bit: bits 2,4,6 pass through at level 0; bits 4,5 at level 1
    T = t_matrix((1, 2, 4))
    assert [j + 1 for j in np.flatnonzero(T[0] == 2)] == [3, 5, 7]
    assert [j + 1 for j in np.flatnonzero(T[1] == 2)] == [5, 6]


@pytest.mark.parametrize("w", [4, 8, 16, 32, 64])
def test_t_matrix_matches_independent_derivation(w):
    for fo in fanout_vectors(w):
        d = derive(fo)
        assert d["ok"], fo
        assert compare(t_matrix(fo), fo) == [], fo


def test_floor_reading_of_fig6_is_caught():
    # The other reading of Fig. 6's brackets; the check must notice it (not vacuous).
    assert compare(t_matrix((1, 2), "floor"), (1, 2)) == [(1, 3, 4, 2)]
    assert check_graph(build_adder((1, 2, 2, 2), bracket="floor"))


@pytest.mark.parametrize("w", [4, 8, 16, 32])
def test_netlist_structure_matches_derivation(w):
    for fo in fanout_vectors(w):
        assert check_graph(build_adder(fo)) == [], fo


def test_s_matrix_lf16():
    fo = (1, 2, 4, 8)
    S = s_matrix(t_matrix(fo), fo, remove_inverters=False)
    # multiple-lateral-fan-out drivers are variable size in their own row
    assert S[2, 7] == 3 and S[1, 3] == 2 and S[0, 1] == 1
    assert (S[3] == 0).all()                                   # last level minimum size
    S = s_matrix(t_matrix(fo), fo)
    # column 1 is four inverters with no multi-fan-out driver: both pairs removed
    assert (S[:, 0] == -1).all()
    # bit 1's gray cell drives two laterals: its output inverter stays, the next pair goes
    assert list(S[:, 1]) == [1, 0, -1, -1]
    assert (s_matrix(t_matrix((1, 1, 1, 1)), (1, 1, 1, 1)) == 0).all()  # KS keeps everything


def test_python_graph_eval_wide():
    # Python integer addition as reference for widths Icarus is not run on in CI
    for fo in [(1,) * 7, tuple(2 ** j for j in range(7)), (1, 1, 2, 2, 4, 16, 16),
               (1, 2, 2, 8, 8, 8, 8, 128)]:
        ad = build_adder(fo)
        w = ad.width
        vs = corner_vectors(w) + random_vectors(w, 200, seed=3)
        a, b, c = zip(*vs)
        assert ad.simulate(a, b, c) == [x + y + z for x, y, z in vs], fo


def test_drive_quantisation():
    assert [quantise_drive(s, "inv") for s in (0.3, 1.0, 1.4, 2 ** 0.5, 2.0, 2.8, 2.9, 9)] == \
        [1, 1, 1, 2, 2, 2, 4, 4]
    assert quantise_drive(4, "a222oi") == 1
    ad = build_adder((1, 2, 4, 8), sizes=(1.5, 3.0, 6.0))
    g = ad.graph
    assert g.nodes["C3_8_G"]["size_req"] == 6.0 and g.nodes["C3_8_G"]["cell"].endswith("__o21ai_4")
    assert g.nodes["C2_4_G"]["size_req"] == 3.0 and g.nodes["C2_4_G"]["drive"] == 4
    assert g.nodes["C4_16_G"]["drive"] == 1


@need_pdk
def test_spice_netlist_against_kit():
    order = spice_pin_order()
    ad = build_adder((1, 1, 2, 4), sizes=(2, 2, 4))
    text = ad.spice()
    xs = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(xs) == len(ad.cells())
    for parts in xs:
        cell, nets = parts[-1], parts[1:-1]
        assert cell in order and len(nets) == len(order[cell])
        pins = dict(zip(order[cell], nets))
        assert pins["VPWR"] == pins["VPB"] == "VPWR" and pins["VGND"] == pins["VNB"] == "VGND"
    head = next(ln for ln in text.splitlines() if ln.startswith(".subckt"))
    assert "a_15" in head and "cout" in head and head.endswith("VPWR VGND")


@need_pdk
@need_iverilog
@pytest.mark.parametrize("w", [4, 8])
def test_icarus_exhaustive_all_small(w):
    ads = [build_adder(fo) for fo in fanout_vectors(w)]
    res = run_icarus(ads)
    for ad in ads:
        r = res[ad.name]
        assert r["vectors"] == 2 ** (2 * w + 1)
        assert r["errors"] == 0, r["first"]


@need_pdk
@need_iverilog
@pytest.mark.parametrize("w", [16, 32, 64])
def test_icarus_wide_sample(w):
    vs = fanout_vectors(w)
    pick = [vs[0], vs[len(vs) // 2], vs[-1]]
    ads = [build_adder(fo, sizes=[2.0] * (len(fo) - 1)) for fo in pick]
    vec = corner_vectors(w) + random_vectors(w, 300)
    res = run_icarus(ads, vec)
    for ad in ads:
        assert res[ad.name] == {"vectors": len(vec), "errors": 0, "first": None}


@need_pdk
@need_iverilog
def test_icarus_power_pins_and_broken_netlist_detected():
    ad = build_adder((1, 2, 2))
    assert run_icarus([ad], power_pins=True)[ad.name]["errors"] == 0
    bad = build_adder((1, 2, 2))
    bad.graph.nodes["C2_8_G"]["pins"]["A2"] = "G1_7"       # wrong lateral source
    assert run_icarus([bad])[bad.name]["errors"] > 0


def _cli(capsys, *args):
    """Run evade.cli.main in-process; returns (exit code, stdout, stderr)."""
    from evade.cli import main
    capsys.readouterr()
    try:
        main(list(args))
        rc = 0
    except SystemExit as e:
        rc = e.code if isinstance(e.code, int) else (0 if e.code is None else 1)
    out, err = capsys.readouterr()
    return rc, out, err


def test_cli_enumerate_count(capsys):
    rc, out, _ = _cli(capsys, "enumerate", "32", "--count")
    assert rc == 0
    assert int(re.findall(r"\d+", out.strip().splitlines()[-1])[-1]) == 42
    rc, out, _ = _cli(capsys, "enumerate", "8")
    assert out.split() == ["1,1,1", "1,1,2", "1,1,4", "1,2,2", "1,2,4"]


def test_cli_show(tmp_path, capsys):
    rc, out, err = _cli(capsys, "show", "8", "1,2,4", "--out", str(tmp_path / "o"))
    assert rc == 0, err
    lines = out.splitlines()
    i = lines.index(next(ln for ln in lines if ln.startswith("T matrix")))
    assert lines[i + 2].split() == ["3", "1", "1", "1", "1", "3", "3", "3", "3"]  # top row i=3
    assert lines[i + 4].split() == ["1", "1", "3", "2", "4", "2", "4", "2", "4"]  # bottom row i=1
    assert list((tmp_path / "o").glob("*.png"))


@pytest.mark.parametrize("args,word", [
    (("enumerate", "12"), "power of two"),
    (("enumerate", "2"), "power of two"),
    (("enumerate", "512"), "power of two"),
    (("show", "8", "1,2"), "3 entries"),
    (("show", "8", "1,2,3"), "not a power of two"),
    (("show", "8", "1,4,4"), "exceeds 2^1"),
    (("show", "8", "1,2,1"), "must not decrease"),
    (("show", "8", "2,2,2"), "exceeds 2^0"),
    (("show", "8", "x"), "comma-separated"),
])
def test_cli_bad_input(args, word, capsys):
    rc, out, err = _cli(capsys, *args)
    assert rc == 1
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:") and word in lines[0]


@pytest.mark.parametrize("cmd", ["enumerate", "show", "netlist", "verify"])
def test_cli_help(cmd, capsys):
    rc, out, _ = _cli(capsys, cmd, "--help")
    assert rc == 0 and "Usage" in out


@slow
@need_pdk
@need_iverilog
def test_full_sweep_slow():
    from evade.knowles.report import simulate_width
    for w in (16, 32, 64):
        ads, res, _ = simulate_width(w, 10000, jobs=4)
        assert len(res) == len(ads)
        assert all(r["errors"] == 0 and r["vectors"] >= 10000 for r in res.values())
    for w in (128, 256):
        for fo in fanout_vectors(w):
            assert derive(fo)["ok"] and compare(t_matrix(fo), fo) == []
