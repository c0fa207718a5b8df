"""Garbled inputs of the proof's and the cone check's worst (evade/check/prove.py, cone.py)
and of the layout readers (evade/layout/pnr.py, kdrc.py, lvs.py), issue 26 item 1a. Each case
calls the product only; each must fail (an error, or a verdict that does not pass). Each
passed before its fix (at c9a9ed0)."""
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
    """random_summary: a NaN excess is the worst wherever it stands (a plain max keeps it
    only when first, and random_within would pass on the finite worst)."""
    from evade.check.prove import random_summary, random_within
    s = random_summary(_rows(at))
    assert s["over"] == 1
    assert not random_within(s), s["worst_excess"]


@pytest.mark.parametrize("at", [0, 1, 2])
def test_cone_check_with_a_nan_point_fails(at):
    """cone._worst: a NaN point anywhere in the list reaches the gate (abs(e) > abs(worst)
    alone is never true for a NaN, which would be dropped after the first point)."""
    from evade.check.cone import _worst, within
    pairs = [("delay", 100.1, 100.0, "a"), ("delay", 100.2, 100.0, "b")]
    pairs.insert(at, ("delay", NAN, 100.0, "nan point"))
    assert not within({"worst": _worst(pairs)})


def test_cone_check_of_nothing_fails():
    """A cone check that compared no point (both decks without results) does not pass
    (all([]) would)."""
    from evade.check.cone import _worst, within
    assert not within({"worst": _worst([])})


def test_route_drc_missing_from_openroad_is_no_pass(tmp_path, monkeypatch):
    """pnr.place_and_route with OpenROAD's log lacking the routing DRC count: an error or a
    failed check, never the -1 that would pass route_drc (max 0)."""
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
    <items> section is an error, never 0 errors (which would pass klayout_drc_errors)."""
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
    """parse_netgen: a report cut right after 'Final result:' gives no verdict (None), which
    netgen() reports as 'no final result', never an empty verdict."""
    from evade.layout.lvs import parse_netgen
    good = parse_netgen("Circuit 1 contains 10 devices, Circuit 2 contains 10 devices.\n"
                        "Final result: \nCircuits match uniquely.\n.\n")
    assert good["match"] and good["result"] == "Circuits match uniquely."
    cut = parse_netgen("Circuit 1 contains 10 devices, Circuit 2 contains 10 devices.\n"
                       "Final result: \n")
    assert cut["result"] is None, cut
