"""Knowles generator: counts vs the paper's Table 1, structure vs an independent derivation,
function vs Icarus Verilog running the kit's own cell models. The full sweep (every adder to
64 bits, structure to 256) is the long-run command `evade verify` (reports/knowles.json)."""
import re

import numpy as np
import pytest

from evade import EvadeError
from evade.spec.references import choi_table1
from evade.knowles.graph import build_adder, quantise_drive
from evade.knowles.matrices import fanout_vectors, s_matrix, t_matrix
from evade.knowles.netlist import spice_pin_order
from evade.knowles.structure import check_graph, compare, derive
from evade.knowles.verify import corner_vectors, random_vectors, run_icarus


def test_counts_match_table1(evidence):
    t1 = choi_table1()  # parsed by regex from the reference text
    widths = (4, 8, 16, 32, 64)
    matched = [w for w in widths if w in t1 and len(fanout_vectors(w)) == t1[w]]
    evidence.record("generator.table1_widths_matched", len(matched))
    assert matched == list(widths)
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
def test_t_matrix_matches_independent_derivation(w, evidence):
    bad = {fo: compare(t_matrix(fo), fo) for fo in fanout_vectors(w)}
    not_ok = [fo for fo in bad if not derive(fo)["ok"]]
    evidence.record(f"generator.t_cells_differing.w{w}",
                    sum(len(v) for v in bad.values()) + len(not_ok))
    assert not not_ok, not_ok
    assert not any(bad.values()), {fo: v for fo, v in bad.items() if v}


def test_floor_reading_of_fig6_is_caught():
    # The other reading of Fig. 6's brackets; the check must notice it (not vacuous).
    assert compare(t_matrix((1, 2), "floor"), (1, 2)) == [(1, 3, 4, 2)]
    assert check_graph(build_adder((1, 2, 2, 2), bracket="floor"))


@pytest.mark.parametrize("w", [4, 8, 16, 32])
def test_netlist_structure_matches_derivation(w):
    for fo in fanout_vectors(w):
        assert check_graph(build_adder(fo)) == [], fo


def test_s_matrix_lf16(evidence):
    fo = (1, 2, 4, 8)
    S0 = s_matrix(t_matrix(fo), fo, remove_inverters=False)
    S = s_matrix(t_matrix(fo), fo)
    KS = s_matrix(t_matrix((1, 1, 1, 1)), (1, 1, 1, 1))
    # (matrix, entry, expected), worked by hand from Fig. 7's words
    cases = [
        # multiple-lateral-fan-out drivers are variable size in their own row
        (S0, (2, 7), 3), (S0, (1, 3), 2), (S0, (0, 1), 1),
        # last level minimum size
        *[(S0, (3, j), 0) for j in range(S0.shape[1])],
        # column 1 is four inverters with no multi-fan-out driver: both pairs removed
        *[(S, (i, 0), -1) for i in range(4)],
        # bit 1's gray cell drives two laterals: its output inverter stays, the next pair goes
        *[(S, (i, 1), v) for i, v in enumerate((1, 0, -1, -1))],
        # Kogge-Stone keeps everything
        *[(KS, (i, j), 0) for i in range(KS.shape[0]) for j in range(KS.shape[1])],
    ]
    wrong = [(e, int(m[e]), v) for m, e, v in cases if m[e] != v]
    evidence.record("generator.s_entries_differing", len(wrong))
    assert not wrong, wrong


def test_python_graph_eval_wide():
    # Python integer addition as reference for widths Icarus is not run on in CI
    for fo in [(1,) * 7, tuple(2 ** j for j in range(7)), (1, 1, 2, 2, 4, 16, 16),
               (1, 2, 2, 8, 8, 8, 8, 128)]:
        ad = build_adder(fo)
        w = ad.width
        vs = corner_vectors(w) + random_vectors(w, 200, seed=3)
        a, b, c = zip(*vs)
        assert ad.simulate(a, b, c) == [x + y + z for x, y, z in vs], fo


def test_drive_quantisation(evidence):
    sizes = (0.3, 1.0, 1.4, 2 ** 0.5, 2.0, 2.8, 2.9, 9)
    cases = [(f"inv {s:.3g}", quantise_drive(s, "inv"), d)
             for s, d in zip(sizes, (1, 1, 1, 2, 2, 2, 4, 4))]
    # a function the kit file names no cell for is an error naming it
    with pytest.raises(EvadeError, match="function a222oi: the kit file names no cell"):
        quantise_drive(4, "a222oi")
    g = build_adder((1, 2, 4, 8), sizes=(1.5, 3.0, 6.0)).graph
    cases += [("C3_8_G size_req", g.nodes["C3_8_G"]["size_req"], 6.0),
              ("C3_8_G cell", g.nodes["C3_8_G"]["cell"].rsplit("__", 1)[1], "o21ai_4"),
              ("C2_4_G size_req", g.nodes["C2_4_G"]["size_req"], 3.0),
              ("C2_4_G drive", g.nodes["C2_4_G"]["drive"], 4),
              ("C4_16_G drive", g.nodes["C4_16_G"]["drive"], 1)]
    wrong = [c for c in cases if c[1] != c[2]]
    evidence.record("generator.drive_cases_wrong", len(wrong))
    assert not wrong, wrong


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


@pytest.mark.parametrize("w", [4, 8])
def test_icarus_exhaustive_all_small(w, evidence):
    ads = [build_adder(fo) for fo in fanout_vectors(w)]
    res = run_icarus(ads)
    evidence.record(f"generator.icarus_errors.w{w}",
                    sum(r["errors"] + (r["vectors"] != 2 ** (2 * w + 1)) for r in res.values())
                    + len(ads) - len(res))
    for ad in ads:
        r = res[ad.name]
        assert r["vectors"] == 2 ** (2 * w + 1)
        assert r["errors"] == 0, r["first"]


@pytest.mark.parametrize("w", [16, 32, 64])
def test_icarus_wide_sample(w, evidence):
    vs = fanout_vectors(w)
    pick = [vs[0], vs[len(vs) // 2], vs[-1]]
    ads = [build_adder(fo, sizes=[2.0] * (len(fo) - 1)) for fo in pick]
    vec = corner_vectors(w) + random_vectors(w, 300)
    res = run_icarus(ads, vec)
    evidence.record(f"generator.icarus_errors.w{w}",
                    sum(r["errors"] + (r["vectors"] != len(vec)) for r in res.values())
                    + len(ads) - len(res))
    for ad in ads:
        assert res[ad.name] == {"vectors": len(vec), "errors": 0, "first": None}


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
