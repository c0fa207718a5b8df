"""Delay and Width functions and the six points (no ngspice: uses a fits file we wrote)."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from evade.spec.references import choi_table3, choi_table4
from evade.effort import fit as F
from evade.knowles import build_adder
from evade.sizing.model import INPUT_SLEW, REPRESENTATIVE, SIZE_IN, CellModels, SizedAdder
from evade.sizing.points import six_points

FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


@pytest.fixture(scope="module")
def models(kit):
    return CellModels.from_fits(json.loads(FITS.read_text()), kit)


def _cdl_widths_by_hand(kit):
    """Total W x m per subckt, parsed here from the CDL text independently of evade.kit."""
    text = kit.path("cdl").read_text()
    text = re.sub(r"\n\+", " ", text)
    widths, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"\.SUBCKT\s+(\S+)", line, re.I)
        if m:
            cur = m.group(1)
            widths[cur] = 0.0
        elif cur and line[:1] in "Mm":
            w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            m = re.search(r"\bm=([0-9.]+)", line)
            mult = re.search(r"\bmult=([0-9.]+)", line)
            widths[cur] += w * (float(m.group(1)) if m else 1.0) * \
                (float(mult.group(1)) if mult else 1.0)
        elif re.match(r"\.ENDS", line, re.I):
            cur = None
    return widths


@pytest.mark.parametrize("fo,s", [((1, 2), (2,)), ((1, 1, 2), (4, 2)), ((1, 2, 4), (1, 2))])
def test_width_equals_hand_summed_cdl(kit, models, fo, s, evidence):
    widths = _cdl_widths_by_hand(kit)
    adder = build_adder(fo, s, size_in=SIZE_IN)
    # the carry graph: level-0 gates and rows 1..L, read off the emitted SPICE netlist
    total = 0.0
    for line in adder.spice().splitlines():
        m = re.match(r"X(L0_[GK]_\d+|C\d+_\d+_[GK])\s.*\s(sky130_fd_sc_hd__\w+)\s*$", line)
        if m:
            total += widths[m.group(2)]
    assert total > 0
    sa = SizedAdder(fo, models)
    evidence.record("sizing.width_cdl_diff_um", abs(sa.width_cdl(s) - total), keep="max")
    assert sa.width_cdl(s) == pytest.approx(total, rel=1e-9)


def test_paper_width_function_reproduces_table4_kogge_stone(models):
    """Fig. 10 with Table 3's constants gives Table 4's W for Kogge-Stone (all sizes equal)."""
    t4 = choi_table4()
    c = choi_table3()
    sa = SizedAdder((1, 1, 1, 1, 1), models, size_in=c["size_in"])
    for pt in t4[(1, 1, 1, 1, 1)]:
        s = pt["s"] or (1, 1, 1, 1)
        # the paper prints W rounded down to an integer
        assert int(sa.width_paper(s, c["w_inv"], c["w_ndnr"], c["w_aoai"], c["size_in"])) \
            == pt["W"]


class OneStage(SizedAdder):
    """Path 3 cut to level 0 only: (0, n/2) then the excluded last level and cout tail."""
    def path_nodes(self, which):
        return [(0, self.n // 2), (self.L, self.n)] + self.tail_nodes


def test_one_stage_delay_equals_effort_model(kit, models):
    fits = json.loads(FITS.read_text())
    sa = OneStage((1, 2, 4), models, size_in=2.0)
    got = sa.path_delay(3, (1, 1))
    g = sa.graph
    expect = {}
    for name in ("L0_G_4", "L0_K_4"):
        d = g.nodes[name]
        rep = kit.full_name(REPRESENTATIVE[d["func"]])
        # load from the graph's fan-out, input capacitances from the fits, per unit size
        def cin(func, pin, size):
            r = kit.full_name(REPRESENTATIVE[func])
            drive = float(r.rsplit("_", 1)[1])
            vals = [np.mean(list(a["cin_ff"].values())) for k, a in fits["cells"][r].items()
                    if k.split("@")[0] == pin]
            return float(np.mean(vals)) / drive * size
        load = 0.0
        for _, dst, e in g.out_edges(name, data=True):
            dd = g.nodes[dst]
            # s = (1, 1): every load outside level 0 has size 1
            load += cin(dd["func"], e["pin"], 2.0 if dd["row"] == 0 else 1.0)
        for oe in ("rise", "fall"):
            worst = max(float(F.predict(fits, rep, key, oe, load / cin(d["func"], key.split("@")[0], 2.0),
                                        INPUT_SLEW))
                        for key in fits["cells"][rep] if key.split("@")[0] in ("A", "B"))
            expect[oe] = max(expect.get(oe, 0.0), worst)
    for oe in ("rise", "fall"):
        assert got[oe]["delay_ps"] == pytest.approx(expect[oe], rel=1e-9)


@pytest.mark.parametrize("width", [8, 16])
def test_six_points_ordered(models, width):
    from evade.knowles import fanout_vectors
    for fo in fanout_vectors(width)[:: 1 if width == 8 else 4]:
        r = six_points(SizedAdder(fo, models))
        assert r["ordered"] == [], (fo, r["ordered"])
        ws = [p.W for p in r["points"]]
        ds = [p.D for p in r["points"]]
        assert ws == sorted(ws) and ds == sorted(ds, reverse=True)


def test_size_cli_bad_fanout():
    import subprocess, sys
    r = subprocess.run([sys.executable, "-m", "evade.cli", "size", "8", "1,4,2", "--fits",
                        str(FITS)], capture_output=True, text=True)
    assert r.returncode != 0 and "rule" in r.stderr and len(r.stderr.strip().splitlines()) == 1


# ---- a bad fits file is one line naming the file and the key --------------------------------
def _garble(path: Path, how: str) -> Path:
    """A copy of the committed fits with one fixed fault."""
    doc = json.loads(FITS.read_text())
    inv = doc["cells"]["sky130_fd_sc_hd__inv_1"]["A"]
    if how == "cells_not_object":
        doc = {"cells": 3}
    elif how == "top_list":
        doc = [doc]
    elif how == "g_string":
        inv["edges"]["rise"]["g"] = "0.67"
    elif how == "no_cin":
        del inv["cin_ff"]
    elif how == "slew_term_short":
        del inv["edges"]["fall"]["slew_term"]["k5"]
    elif how == "tau_nan":
        doc["tau_ps"] = float("nan")
    elif how == "truncated":
        path.write_text(FITS.read_text()[:5000])
        return path
    path.write_text(json.dumps(doc))
    return path


@pytest.mark.parametrize("how, key", [
    ("cells_not_object", "tau_ps"), ("top_list", "(top level)"),
    ("g_string", "cells.sky130_fd_sc_hd__inv_1.A.edges.rise.g"),
    ("no_cin", "cells.sky130_fd_sc_hd__inv_1.A.cin_ff"),
    ("slew_term_short", "cells.sky130_fd_sc_hd__inv_1.A.edges.fall.slew_term"),
    ("tau_nan", "tau_ps"), ("truncated", "malformed")])
def test_bad_fits_is_one_line(tmp_path, capsys, how, key):
    from evade.cli import main
    bad = _garble(tmp_path / "fits.json", how)
    with pytest.raises(SystemExit) as e:
        main(["size", "8", "1,2,4", "--fits", str(bad)])
    err = capsys.readouterr().err.strip().splitlines()
    assert e.value.code == 1
    assert len(err) == 1 and err[0].startswith("error: ") and str(bad) in err[0], err
    assert key in err[0], err


def test_committed_fits_pass_the_shape_check():
    from evade.sizing.run import load_fits
    assert len(load_fits(FITS)["cells"]) == 9
