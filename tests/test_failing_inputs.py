"""Inputs removed or garbled at each gate's sites must fail (issue 26, item 1a): an error, or
a verdict that does not pass; never a pass, never a zero count. A missing file, a summary
without its figures, an ngspice log without its results or with a value that is no number,
an OpenSTA or Yosys read that crashes or prints a line it should not, a NaN or None figure.
No ngspice: a saved log (tests/cases/ngspice_rc_failed_meas.log, ngspice 45 on
tests/cases/ngspice_rc.sp), the committed samples, stand-in tools that crash or print."""
from __future__ import annotations

import json
import math
import os
import shutil
import stat
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest

from evade import EvadeError
from evade.spec import unmet as B
from evade.spec.gates import GATES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLES = ROOT / "samples"
MACRO = "knowles_w8_fo1_2_4_p1"
CELL_SAMPLE = SAMPLES / "sky130_fd_sc_hd_tt_evade_sample.lib"
NAN, INF = math.nan, math.inf
GARBLED = {"missing": "missing", "None": None, "NaN": NAN, "+inf": INF, "-inf": -INF}


# ---- ngspice logs (evade/spice/runner.py parse_results) ------------------------------------

LOG = (CASES / "ngspice_rc_failed_meas.log").read_text()
LABELS = {"m0": "rc, delay src rise -> out rise at 0.9 V",
          "m1": "rc, delay src rise -> out rise at 1.9 V"}
GOOD = "RES m0 6.93567E-10\nRES m1 1.5e-09\n"


def _parse(log, labels=LABELS):
    from evade.spice.runner import parse_results
    return parse_results(log, labels, "rc.sp")


def test_clean_results_read():
    assert _parse(GOOD) == {"m0": 6.93567e-10, "m1": 1.5e-09}


def test_failed_measurement_in_a_real_log_names_it():
    """ngspice 45 exits 0 with m1 failed (its log says 'failed!' and prints 'RES m1' empty)."""
    with pytest.raises(EvadeError, match="measurement failed.*at 1.9 V"):
        _parse(LOG)
    # without the failed! and Error: lines, the empty RES value alone still fails
    bare = "\n".join(ln for ln in LOG.splitlines()
                     if "failed!" not in ln and not ln.startswith("Error:"))
    with pytest.raises(EvadeError, match="gave no value.*at 1.9 V"):
        _parse(bare)


@pytest.mark.parametrize("log,what", [
    ("", "missing"),                                                # no results at all
    (LOG.split("RES m0")[0], "missing"),                            # truncated before them
    ("RES m0 6.93567E-10\n", "missing.*1.9 V"),                     # one result removed
    ("RES m0 6.93567E-10\nRES m1 = 1.5e-09\n", "missing.*1.9 V"),   # one unparsed line
    ("RES m0 6.93567E-10\nRES m1 1.5e-09 1.6e-09\n", "missing.*1.9 V"),
    ("RES m0 6.93567E-10\nRES m1 1.5e-09ps\n", "no value.*1.9 V"),
    ("RES m0 nan\nRES m1 1.5e-09\n", "nan.*0.9 V"),
    ("RES m0 6.93567E-10\nRES m1 inf\n", "inf.*1.9 V"),
    ("RES m0 -inf\nRES m1 1.5e-09\n", "inf.*0.9 V"),
    ("RES m0 NaN\nRES m1 1.5e-09\n", "NaN.*0.9 V"),
    (GOOD + "RES m1 1.6e-09\n", "twice.*1.9 V"),                    # printed twice
    (GOOD + "Error: no such vector v(out2)\n", "ngspice error"),
])
def test_garbled_log_is_an_error(log, what):
    with pytest.raises(EvadeError, match=what):
        _parse(log)


def _tool(folder: Path, name: str, body: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    return p


@pytest.mark.parametrize("body", ["exit 0", "echo 'RES m0 nan'; exit 0",
                                  "echo 'RES m0 1e-10'; kill -SEGV $$"])
def test_session_without_its_results_fails(tmp_path, monkeypatch, body):
    """A session that prints nothing, a NaN, or crashes after its value is never read."""
    from evade.spice.runner import Session, run_pool
    monkeypatch.setenv("NGSPICE", str(_tool(tmp_path / "bin", "ngspice", body)))
    s = Session("deck", "* deck\n.end\n", {"m0": "deck m0"}, tmp_path / "w")
    with pytest.raises(EvadeError, match="deck"):
        run_pool([s], "", 1, progress=False)


# ---- readers_silent on the cell library (evade/cells/run.py) --------------------------------

def _variants(src: Path, dest: Path) -> dict:
    """The file missing, empty, cut in half (a truncated write)."""
    dest.mkdir(parents=True, exist_ok=True)
    text = src.read_text()
    (dest / "empty.lib").write_text("")
    (dest / "truncated.lib").write_text(text[:len(text) // 2])
    return {"missing": dest / "missing.lib", "empty": dest / "empty.lib",
            "truncated": dest / "truncated.lib"}


def test_cell_library_unreadable_fails_the_readers(tmp_path):
    from evade.cells.check import check_liberty
    from evade.cells.run import sta_messages, sta_reads_silently
    for what, lib in _variants(CELL_SAMPLE, tmp_path).items():
        msgs = sta_messages(lib)
        assert len(msgs) >= 1 and not sta_reads_silently(lib), (what, msgs)
        with pytest.raises((EvadeError, OSError)):
            check_liberty(lib)
    # a library of no cells reads silently in OpenSTA, but the checker refuses it
    head = CELL_SAMPLE.read_text().split("    cell (", 1)[0] + "}\n"
    (tmp_path / "nocells.lib").write_text(head)
    with pytest.raises(EvadeError, match="no timing arcs"):
        check_liberty(tmp_path / "nocells.lib")


@pytest.mark.parametrize("body,what", [
    ("kill -SEGV $$", "crash"),
    ("exit 3", "exit"),
    ("echo 'Warning: line 1, something unexpected.'; exit 0", "unexpected line"),
    ("exit 0", "silent stop"),
    ("echo 'evade: read done'; echo 'Warning: after the end.'", "line after done")])
def test_opensta_crash_or_stray_line_fails_the_cell_reader(tmp_path, monkeypatch, body, what):
    """A fake sta: crashing, exiting non-zero, printing a stray line, or stopping silently
    before the script's last line (evade/readers.py DONE) is never a clean read."""
    from evade.cells.run import sta_messages, sta_reads_silently
    _tool(tmp_path / "bin", "sta", body)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    assert len(sta_messages(CELL_SAMPLE)) >= 1, what
    assert not sta_reads_silently(CELL_SAMPLE), what


# ---- readers_silent and yosys_maps on the macro views (evade/views/check.py) ----------------

@pytest.fixture(scope="module")
def macro():
    return json.loads((SAMPLES / f"{MACRO}.json").read_text())


def _views(tmp_path: Path, lib_text=None, sdf_text=None) -> Path:
    folder = tmp_path / "views"
    folder.mkdir(parents=True, exist_ok=True)
    for ext, text in (("lib", lib_text), ("sdf", sdf_text)):
        if text is not False:
            (folder / f"{MACRO}.{ext}").write_text(
                text if text is not None else (SAMPLES / f"{MACRO}.{ext}").read_text())
    return folder


def _lib():
    return (SAMPLES / f"{MACRO}.lib").read_text()


def _sdf():
    return (SAMPLES / f"{MACRO}.sdf").read_text()


@pytest.mark.parametrize("case", ["no Liberty", "empty Liberty", "truncated Liberty",
                                  "Liberty without the macro", "no SDF", "empty SDF",
                                  "truncated SDF", "SDF of another macro"])
def test_macro_views_removed_or_garbled_fail(tmp_path, macro, case):
    from evade.views.check import readers_check
    lib, sdf = None, None
    if case == "no Liberty":
        lib = False
    elif case == "empty Liberty":
        lib = ""
    elif case == "truncated Liberty":
        lib = _lib()[:len(_lib()) // 2]
    elif case == "Liberty without the macro":
        lib = _lib().replace(f'cell ("{MACRO}")', 'cell ("another_macro")')
    elif case == "no SDF":
        sdf = False
    elif case == "empty SDF":
        sdf = ""
    elif case == "truncated SDF":
        sdf = _sdf()[:len(_sdf()) // 2]
    elif case == "SDF of another macro":
        sdf = _sdf().replace(f'(CELLTYPE "{MACRO}")', '(CELLTYPE "another_macro")')
    folder = _views(tmp_path, lib, sdf)
    with pytest.raises(EvadeError, match=rf"{MACRO}"):
        readers_check(folder / f"{MACRO}.lib", [macro], folder)


def test_no_macros_is_not_a_pass(tmp_path):
    """Reading no macro checks nothing: an error, not 'read 0 SDF files printing nothing'."""
    from evade.views.check import readers_check
    folder = _views(tmp_path)
    with pytest.raises(EvadeError, match="no macros"):
        readers_check(folder / f"{MACRO}.lib", [], folder)


@pytest.mark.parametrize("tool,body,what", [
    ("sta", "kill -SEGV $$", r"OpenSTA .*stopped before the end .*\(sta exited -11\)"),
    ("sta", "exit 2", r"OpenSTA .*\(sta exited 2\)"),
    ("sta", "exit 0", r"OpenSTA .*stopped before the end"),     # silent, but not to the end
    ("sta", "echo 'Warning: an unexpected line'; exit 0", "OpenSTA .*unexpected line"),
    ("yosys", "kill -SEGV $$", "Yosys could not"),
    ("yosys", "exit 0", "Yosys could not"),                    # printed nothing: no stat
    ("yosys", 'REAL "$@"; rc=$?; echo "Warning: an unexpected line"; exit $rc',
     "Yosys could not .*unexpected line"),
    ("yosys", 'REAL "$@" | grep -v "^ *1 *knowles"', "Yosys could not")])   # no instance
def test_reader_that_crashes_or_prints_fails(tmp_path, monkeypatch, macro, tool, body, what):
    from evade.views.check import readers_check
    real = shutil.which(tool)
    _tool(tmp_path / "bin", tool, body.replace("REAL", real))
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    folder = _views(tmp_path)
    with pytest.raises(EvadeError, match=what):
        readers_check(folder / f"{MACRO}.lib", [macro], folder)


# ---- the cell gates: unseen_cell, shipped_plain/extracted (evade/cells/run.py) ------------

def _arc_error(errors, cell="inv_1"):
    from evade.cells.validate import ArcError
    e = np.asarray(errors, dtype=float)
    return ArcError(cell, "A", "negative_unate", "cell_rise", e, (0.1, 0.01, 1, 1), e)


def _arc(errors, cell="inv_1"):
    from evade.cells.run import _arc_json
    return _arc_json(_arc_error(errors, cell))


@pytest.mark.parametrize("errors", [[0.01, NAN], [NAN, 0.01], [INF, 0.0], [NAN] * 3])
def test_cell_arc_with_a_nan_error_fails_both_cell_gates(errors):
    from evade.cells.run import shipped_fails, unseen_fails
    a = _arc(errors)
    assert unseen_fails([a]) == [a]
    assert shipped_fails([a]) == [a]          # the median of [inf, 0] is inf, of [nan, x] nan
    for name in ("shipped_plain", "shipped_extracted"):
        assert shipped_fails([_arc([NAN, NAN, 0.0])], GATES[name]) != []


def test_cell_arc_without_errors_or_figures_fails():
    from evade.cells.run import shipped_fails, unseen_fails
    with pytest.raises(ValueError):
        _arc([])                          # no compared points: no worst
    good = _arc([0.01, -0.01])
    for key in ("worst", "median"):
        for v in ("missing", None, NAN):
            a = {k: x for k, x in good.items() if not (k == key and v == "missing")}
            if v != "missing":
                a[key] = v
            fails = unseen_fails if key == "worst" else shipped_fails
            if v == "missing":
                with pytest.raises(KeyError):
                    fails([a])
            else:
                assert fails([a]) == [a], (key, v)


@pytest.mark.parametrize("where", ["first", "last"])
def test_cells_summary_keeps_a_nan_worst(where):
    """The cells report's summary: a NaN arc makes the worst figure NaN wherever it comes
    (max() over a generator kept it only when first), and the unmet row fails."""
    from evade.cells.run import validation_figures
    arcs = [_arc_error([0.01]), _arc_error([0.02])]
    arcs.insert(0 if where == "first" else 2, _arc_error([NAN]))
    f = validation_figures(20, arcs, arcs, [], 10, 1.0)
    assert math.isnan(f["unseen_worst_pct"]) and math.isnan(f["shipped_median_max_pct"])
    assert f["unseen_tables_over_bound"] == 1
    for row_id in ("proof.cells.unseen", "proof.shipped.plain"):
        assert not _evaluate(row_id, f).met
    with pytest.raises(EvadeError):
        validation_figures(20, [], arcs, [], 10, 1.0)


# ---- timed_path, random_excess (evade/check/prove.py), the plants ---------------------------

@pytest.mark.parametrize("v", ["missing", None, NAN, INF])
def test_macro_and_random_proof_without_a_number_fail(v):
    from evade.check.prove import macro_within, random_within
    if v == "missing":
        with pytest.raises(KeyError):
            macro_within({})
        with pytest.raises(KeyError):
            random_within({})
        return
    assert not macro_within({"worst_delay": (v, "a[0]->s[0]", "cell_rise")})
    assert not random_within({"worst_excess": v})


def test_random_summary_of_nothing_is_an_error():
    from evade.check.prove import random_summary
    with pytest.raises(EvadeError, match="no items"):
        random_summary([])
    rows = [(0.01, "a->s", "rise_transition", 0.1, 0.01, 1.0, 1.0, True)]
    with pytest.raises(EvadeError, match="no items"):   # transitions only: no delay to judge
        random_summary(rows)


@pytest.mark.parametrize("gate", ["unseen_cell", "timed_path"])
def test_artifact_check_without_a_number_never_passes_nor_catches(gate):
    """evade/check/prove.py ArcCheck (the checks the plants run under): a NaN or infinite
    value neither passes its gate nor counts as a value outside it (a failed run is no
    catch); a missing value or a zero reference is an error."""
    from evade.check.prove import ArcCheck
    for ref, got in ((1.0, NAN), (NAN, 2.0), (NAN, NAN), (1.0, INF), (1.0, -INF)):
        c = ArcCheck("c", "arc", ref, got, gate)
        assert not c.passes and not c.outside, (ref, got)
    with pytest.raises(TypeError):
        ArcCheck("c", "arc", 1.0, None, gate).passes
    with pytest.raises(ZeroDivisionError):
        ArcCheck("c", "arc", 0.0, 1.0, gate).passes


# ---- cone_delay, cone_transition (evade/check/cone.py) --------------------------------------

@pytest.mark.parametrize("kind", ["delay", "transition", "capacitance"])
def test_cone_result_without_a_number_fails(kind):
    from evade.check.cone import _worst, within
    ok = {"delay": (0.001, "a"), "transition": (0.002, "b"), "capacitance": (0.0, "c")}
    assert within({"worst": ok})
    for v in (NAN, INF, None):
        assert not within({"worst": dict(ok, **{kind: (v, "x")})}), (kind, v)
    with pytest.raises(KeyError):
        within({})
    with pytest.raises(EvadeError, match="zero reference"):
        _worst([(kind, 1.0, 0.0, "here")])


# ---- point_order (evade/decks/report.py, the datasheet) --------------------------------------

@pytest.mark.parametrize("seq", [[100.0, NAN], [NAN, 100.0], [100.0, INF], [100.0, 101.0, NAN]])
def test_point_order_with_a_nan_counts(seq):
    from evade.decks.report import unordered
    assert unordered(seq) >= 1


def test_point_order_without_a_number_is_an_error():
    from evade.decks.report import out_of_order, worst_edge
    with pytest.raises(TypeError):
        out_of_order([("p1", 100.0), ("p2", None)])
    with pytest.raises(ZeroDivisionError):
        out_of_order([("p1", 0.0), ("p2", 100.0)])
    for whole in ({"rise": 500.0, "fall": NAN}, {"rise": NAN, "fall": 500.0},
                  {"rise": INF, "fall": 500.0}):
        with pytest.raises(EvadeError, match="no number"):
            worst_edge(whole)
    with pytest.raises(KeyError):
        worst_edge({"rise": 500.0})


def test_datasheet_worst_delay_without_a_number_is_an_error():
    from evade.views.run import worst_delay
    for first in (True, False):
        arcs = {"a[0]->s[0]": {"cell_rise": [[0.3]], "cell_fall": [[0.2]]},
                "b[0]->s[0]": {"cell_rise": [[NAN]], "cell_fall": [[0.25]]}}
        if not first:
            arcs = dict(reversed(list(arcs.items())))
        with pytest.raises(EvadeError, match="b\\[0\\]->s\\[0\\] cell_rise"):
            worst_delay({"cell": "m", "nominal": [0, 0], "arcs": arcs})


@pytest.mark.parametrize("at", [0, 1, 2])
def test_three_path_figures_keep_a_nan(at):
    """decks_figures: a point whose three-path error is NaN makes the mean and worst NaN
    wherever it stands; the specification's three-path row is then unmet."""
    from test_worst_order import _results
    from evade.decks.report import decks_figures
    errs = [("min size", 1.0), ("min delay", -2.0)]
    errs.insert(at, ("intermediate 1", NAN))
    f = decks_figures(_results(errs, "as given"))
    assert math.isnan(f["three_path_vs_whole_mean_abs_pct"])
    assert math.isnan(f["three_path_vs_whole_worst_abs_pct"])
    assert not _evaluate("proof.three_path", f).met


@pytest.mark.parametrize("at", [0, 1])
def test_effort_worst_residual_keeps_a_nan(at):
    from evade.effort.report import fit_figures
    res = [{"max_pct": 3.0, "max_ps": 1.0}]
    res.insert(at, {"max_pct": NAN, "max_ps": NAN})
    cells = {"sky130_fd_sc_hd__inv_1": {"A": {"edges": {
        e: {"g": 1.0, "p": 1.0, "residual": r} for e, r in zip(("rise", "fall"), res)}}}}
    f = fit_figures({"cells": cells, "tau_ps": 5.0}, cells=["inv_1"])
    assert math.isnan(f["worst_residual_pct"]) and math.isnan(f["worst_residual_ps"])


def test_decks_assembly_without_a_number_is_an_error():
    """A whole-graph delay or an input slew that is no number (or was not measured)."""
    from test_worst_order import _deck_plan
    from evade.decks.run import assemble
    for kind in ("whole", "path", "slew"):
        for v in (NAN, 0.0, -1e-12, "missing"):
            pl, res = _deck_plan("as given")
            m = next(m for m in pl.meas if m.kind == kind)
            if v == "missing":
                del res[0].values[m.id]
                with pytest.raises(KeyError):
                    assemble(pl, res)
            else:
                res[0].values[m.id] = v
                with pytest.raises(EvadeError, match=kind):
                    assemble(pl, res)


# ---- the values behind the macro tables and the written Liberty ------------------------------

CONV = NS(time_unit=1e-9, cap_unit=1e-12, nom_voltage=1.8, voltage_unit=1.0, slew_derate=1.0)


@pytest.mark.parametrize("qty", ["delay", "trans", "charge"])
@pytest.mark.parametrize("v", [NAN, INF, 0.0, -1e-10])
def test_macro_measurement_without_a_number_is_an_error(qty, v):
    """views/deck.measured: a delay, transition or pin charge that is no number, zero or
    (delays, transitions) negative never becomes a table point or a 0 pF pin."""
    from test_worst_order import _macro_runs
    from evade.views.deck import collect
    runs = _macro_runs("as given")
    plan, values = runs[0]
    mid = next(k for k, m in plan.meas.items() if m[3] == qty)
    values[mid] = v
    if qty == "charge" and v == -1e-10:
        # a falling input's charge is negative: its size is the capacitance
        assert collect(runs, NS(conventions=CONV))["caps"]["a[0]"]["rise"] > 0
        return
    with pytest.raises(EvadeError):
        collect(runs, NS(conventions=CONV))


def test_macro_liberty_and_sdf_never_print_a_nan(macro):
    from evade.kit import Kit
    from evade.views.writers import liberty_text, sdf_text, verilog_text
    kit = Kit()
    for where in ("table", "cap", "nominal"):
        c = json.loads(json.dumps(macro))
        arc = c["arcs"]["a[0]->s[0]"]
        if where == "table":
            arc["fall_transition"][1][1] = NAN
        elif where == "cap":
            c["caps"]["b[3]"]["fall"] = NAN
        else:
            i, j = c["nominal"]
            arc["cell_rise"][i][j] = NAN
        with pytest.raises(EvadeError, match="not a number"):
            liberty_text(kit, "lib", [c], True, "test")
        if where == "nominal":
            for write in (lambda: sdf_text(kit, c), lambda: verilog_text(kit, c, "lib")):
                with pytest.raises(EvadeError, match="not a number"):
                    write()


def test_cell_measurements_without_a_number_are_errors():
    """cells/char: an unsettled (NaN) output, a NaN or infinite table value, a NaN pin
    capacitance; the cell Liberty never prints a NaN."""
    from evade.cells.char import collect, pin_caps
    from evade.cells.liberty import fmt
    labels = {"s0": "settle", "d0": "delay", "c0": "cap"}
    arcs = [NS(key="A", pin="A", side=(), positive=False)]
    for bad in ("settle", "delay", "cap"):
        for v in (NAN, INF):
            values = {"s0": 1.8, "d0": 1e-10, "c0": 2e-15}
            values[{"settle": "s0", "delay": "d0", "cap": "c0"}[bad]] = v
            plan = NS(settle={"s0": ("settle", 1.8)}, slews=(0.1,), loads=(0.01,),
                      arcs=arcs, short="inv_1",
                      meas={"d0": (0, "cell", "rise", 0, 0), "d1": (0, "cell", "fall", 0, 0),
                            "t0": (0, "transition", "rise", 0, 0),
                            "t1": (0, "transition", "fall", 0, 0),
                            "c0": (0, "capacitance", "rise", 0, 0)},
                      session=NS(labels=labels, workdir=Path("w"), name="inv_1"))
            values.update(d1=1e-10, t0=1e-10, t1=1e-10)
            conv = NS(time_unit=1e-9, cap_unit=1e-12, nom_voltage=1.8, voltage_unit=1.0)
            run = (lambda: pin_caps(plan, NS(values=values), conv)) if bad == "cap" else \
                (lambda: collect(plan, NS(values=values), conv))
            with pytest.raises(EvadeError):
                run()
    for v in (NAN, INF, -INF):
        with pytest.raises(EvadeError, match="not a number"):
            fmt(v)


# ---- the layout spine's checks (evade/layout/spine.py failed_checks) --------------------------

def test_spine_check_without_a_number_fails():
    from evade.layout.spine import CHECKS, failed_checks
    good = {k: g.bound for k, g in CHECKS.items()}
    assert failed_checks(good) == []
    for key in CHECKS:
        for what, v in GARBLED.items():
            checks = dict(good)
            if what == "missing":
                del checks[key]
            else:
                checks[key] = v
            assert [x.split(" = ")[0] for x in failed_checks(checks)] == [key], (key, what)


# ---- the unmet list (evade/spec/unmet.py) -----------------------------------------------------

def _inside(chk) -> float:
    """A figure inside the check's bounds (a comparison with no bound: any number)."""
    lo, hi, over, under = (chk.get(k) for k in ("min", "max", "above", "below"))
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    for v, d in ((hi, 0), (lo, 0), (over, 1), (under, -1)):
        if v is not None:
            return v + d
    return 1.0


def _good_figures(row) -> dict:
    figs = {}
    for chk in row["check"]:
        keys = chk["figure"] if isinstance(chk["figure"], list) else [chk["figure"]]
        v = _inside(chk)
        for k in keys:
            figs[k] = v / len(keys) if chk.get("combine") == "sum" else v
    return figs


class _Ev:
    def __init__(self, figs):
        self.figs = figs

    def figures(self, source):
        return dict(self.figs), ""


def _evaluate(row_id, figs):
    row = next(r for r in B.load_spec() if r["id"] == row_id)
    return B.evaluate(row, _Ev(figs))


ROWS = [r for r in B.load_spec() if r["check"]]


@pytest.mark.parametrize("row", ROWS, ids=[r["id"] for r in ROWS])
def test_every_spec_figure_removed_or_garbled_is_unmet(row, evidence):
    """Each figure of each row of spec.toml, the gates' rows among them: with every figure
    inside its bounds the row is met; with one figure missing, None, NaN or infinite it is
    unmet and says why, whatever else holds (and wherever the figure stands in a list)."""
    good = _good_figures(row)
    assert B.evaluate(row, _Ev(good)).met, B.evaluate(row, _Ev(good)).why
    met = []
    for k in good:
        for what, v in GARBLED.items():
            figs = dict(good)
            if what == "missing":
                del figs[k]
            else:
                figs[k] = v
            st = B.evaluate(row, _Ev(figs))
            if st.met or not st.why:
                met.append((k, what))
    evidence.record("failing_inputs.spec_garbled_met", len(met), keep="sum")
    assert met == []


@pytest.mark.parametrize("where", [0, 1, 2])
def test_nan_among_several_figures_is_unmet(where):
    """combine = max over several figures: a NaN anywhere among them (max() kept it only in
    first place); a figure past the bound anywhere."""
    keys = ["indep.macro.cell_rise_excess_pct", "indep.macro.cell_fall_excess_pct",
            "indep.macro.rise_transition_excess_pct",
            "indep.macro.fall_transition_excess_pct"]
    for bad in (NAN, 0.6):
        figs = dict.fromkeys(keys, 0.1)
        figs[keys[where]] = bad
        st = _evaluate("views.states_excess", figs)
        assert not st.met, (where, bad)


def _head():
    from evade.spec.evidence import git_state
    return git_state()["commit"]


def _spec(tmp_path, source):
    text = (f'[[row]]\nid = "r"\ngroup = "G"\ntext = "t"\nsource = "{source}"\n'
            f'check = [{{ figure = "x", max = 1 }}]\n')
    p = tmp_path / "spec.toml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("source", ["report:s", "test", "ci"])
def test_evidence_file_removed_or_garbled(tmp_path, source):
    """The evidence file of each source missing (unmet), not JSON, not an object, without
    its figures or with figures that are no object: an error naming the file."""
    reports = tmp_path / "reports"
    reports.mkdir()
    path = {"report:s": reports / "s.summary.json", "test": tmp_path / "tests.json",
            "ci": tmp_path / "ci.json"}[source]
    ev = lambda: B.Evidence(tmp_path / "tests.json", tmp_path / "ci.json", reports)  # noqa
    spec = _spec(tmp_path, source)
    head = {"commit": _head(), "code_dirty": False}
    good = {"report:s": dict(head, figures={"x": 1}), "test": dict(head, figures={
        "x": {"value": 1}}), "ci": {"x": 1}}[source]
    path.write_text(json.dumps(good))
    assert B.statuses(spec, ev())[0].met
    path.unlink()
    st = B.statuses(spec, ev())[0]
    assert not st.met and st.why
    bad = ["{", "[1, 2]", "null", '"figures"']
    if source != "ci":
        bad += [json.dumps(head), json.dumps(dict(head, figures=[1])),
                json.dumps(dict(head, figures=None))]
    if source == "test":
        bad += [json.dumps(dict(head, figures={"x": 1})),
                json.dumps(dict(head, figures={"x": {"val": 1}}))]
    for text in bad:
        path.write_text(text)
        with pytest.raises(EvadeError, match=path.name):
            B.statuses(spec, ev())
    # a figure that is no number
    for v in (None, "NaN", [1]):
        path.write_text(json.dumps({**good, "figures": {"x": {"value": v} if source == "test"
                                                       else v}} if source != "ci"
                                   else {"x": v}))
        try:
            st = B.statuses(spec, ev())[0]
        except (EvadeError, TypeError):
            continue
        assert not st.met, v
    path.write_text(json.dumps(good).replace("1}", "NaN}"))
    assert not B.statuses(spec, ev())[0].met
