"""Garbled inputs that pass today in code this task may not edit (issue 26, item 1a): the
proof's and the cone check's worst (evade/check/prove.py, cone.py), the layout readers
(evade/layout/pnr.py, kdrc.py, lvs.py). Each
case calls the product only; each must fail (an error, or a verdict that does not pass).
The fixes belong to those files' owners (see the issue's report)."""
from __future__ import annotations

import math

import pytest

from evade import EvadeError

NAN, INF = math.nan, math.inf


def _rows(excess_nan_at):
    rows = [(0.01, "a[0]->s[0]", "cell_rise", 0.2, 0.02, 1.01, 1.0, True),
            (0.02, "a[1]->s[1]", "cell_fall", 0.2, 0.02, 1.02, 1.0, True),
            (0.03, "a[0]->s[0]", "rise_transition", 0.2, 0.02, 1.03, 1.0, True)]
    rows.insert(excess_nan_at, (NAN, "b[2]->s[3]", "cell_rise", 0.2, 0.02, NAN, 1.0, True))
    return rows


@pytest.mark.parametrize("at", [0, 1, 2])
def test_random_proof_with_a_nan_check_fails(at):
    """random_summary takes max(rows, key=excess): a NaN row is the worst only when first,
    and random_within then passes on the finite worst (while `over` counts the NaN)."""
    from evade.check.prove import random_summary, random_within
    s = random_summary(_rows(at))
    assert s["over"] == 1
    assert not random_within(s), s["worst_excess"]


@pytest.mark.parametrize("at", [0, 1, 2])
def test_cone_check_with_a_nan_point_fails(at):
    """cone._worst keeps a pair when abs(e) > abs(worst): never true for a NaN, so a NaN
    point after the first is dropped and the cone check passes."""
    from evade.check.cone import _worst, within
    pairs = [("delay", 100.1, 100.0, "a"), ("delay", 100.2, 100.0, "b")]
    pairs.insert(at, ("delay", NAN, 100.0, "nan point"))
    assert not within({"worst": _worst(pairs)})


def test_cone_check_of_nothing_fails():
    """A cone check that compared no point (both decks without results) passes: all([])."""
    from evade.check.cone import _worst, within
    assert not within({"worst": _worst([])})


def test_route_drc_missing_from_openroad_is_no_pass(tmp_path, monkeypatch):
    """pnr.place_and_route reads the routing DRC count as -1 when OpenROAD's log lacks it:
    -1 passes route_drc (max 0). A missing count must be an error or fail the check."""
    from evade.knowles import build_adder
    from evade.kit import Kit
    from evade.layout import pnr
    from evade.layout.flow import Step
    from evade.layout.spine import failed_checks, CHECKS
    monkeypatch.setattr(pnr, "run_step", lambda name, cmd, cwd, stdin=None: Step(
        name, 0.0, tmp_path / "pnr.log", {"done": "1"}))       # no route_drc fact
    monkeypatch.setattr(pnr, "read_def", lambda path: ({}, {}, 1000))
    monkeypatch.setattr(pnr, "netlist_mismatches", lambda adder, comps, nets: [])
    try:
        r = pnr.place_and_route(Kit(), build_adder((1, 2, 4)), "top", tmp_path)
    except EvadeError:
        return
    good = {k: g.bound for k, g in CHECKS.items()}
    assert "route_drc" in " ".join(failed_checks(dict(good, route_drc=r["route_drc"]))), \
        r["route_drc"]


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>sky130 DRC</description>
 <categories>
  <category><name>'m1.1'</name></category>
 </categories>
 <cells><cell><name>top</name></cell></cells>
{items}</report-database>
"""
ITEM = " <item><category>'m1.1'</category><cell>top</cell><values/></item>\n"


def test_klayout_report_without_its_items_fails(tmp_path):
    """read_lyrdb: two items count 2, an empty <items/> 0 (clean); a report without its
    <items> section also counts 0 errors (passes klayout_drc_errors) where it must fail."""
    from evade.layout.kdrc import read_lyrdb
    p = tmp_path / "r.lyrdb"
    p.write_text(LYRDB.format(items=" <items>\n" + ITEM * 2 + " </items>\n"))
    assert read_lyrdb(p) == {"m1.1": 2}
    p.write_text(LYRDB.format(items=" <items/>\n"))
    assert read_lyrdb(p) == {}
    p.write_text(LYRDB.format(items=""))
    with pytest.raises(EvadeError):
        read_lyrdb(p)


def test_netgen_report_cut_after_final_result_gives_no_verdict():
    """parse_netgen: a report cut right after 'Final result:' gives result '' (not None), so
    netgen() takes it as a verdict (a mismatch) instead of 'no final result'."""
    from evade.layout.lvs import parse_netgen
    good = parse_netgen("Circuit 1 contains 10 devices, Circuit 2 contains 10 devices.\n"
                        "Final result: \nCircuits match uniquely.\n.\n")
    assert good["match"] and good["result"] == "Circuits match uniquely."
    cut = parse_netgen("Circuit 1 contains 10 devices, Circuit 2 contains 10 devices.\n"
                       "Final result: \n")
    assert cut["result"] is None, cut
