"""Checks over several items, one item failing and the rest passing (issue 26, item 1d): the
verdict fails and names that item, on each side of the limit and for each term of the verdict.
Three macros read by OpenSTA and Yosys (evade/views/check.py), three libraries read by OpenSTA
(the unmet list's sum), three cells of one library, arcs of the cell gates, the cone's kinds,
the spine's checks, the steps of the point order. No ngspice: the committed samples."""
from __future__ import annotations

import json
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from evade import EvadeError
from evade.spec import unmet as B
from evade.spec.gates import GATES

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
MACRO = "knowles_w8_fo1_2_4_p1"
NAMES = (MACRO, "knowles_w8_fo1_2_4_x2", "knowles_w8_fo1_2_4_x3")
CELL_SAMPLE = SAMPLES / "sky130_fd_sc_hd_tt_evade_sample.lib"
BOGUS = 'default_wire_load_mode : "bogus_mode";'


class _Figures:
    """Evidence for evaluate(): the given figures, whatever the row's source."""
    def __init__(self, figs):
        self.figs = figs

    def figures(self, source):
        return self.figs, ""


# ---- three macros of one library: OpenSTA (readers_silent) and Yosys (yosys_maps) ------------

def _family(folder: Path, sdf=None, lib=None) -> tuple[Path, list[dict]]:
    """The sample macro three times under three names in one library, an SDF each;
    sdf = {name: edit(text)}, lib = {name: edit(cell text)} garble one of them."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (SAMPLES / f"{MACRO}.lib").read_text()
    head, rest = text.split("    /* knowles_w8_fo1_2_4 fo=", 1)
    body = "    /* knowles_w8_fo1_2_4 fo=" + rest.rstrip().rsplit("}", 1)[0]
    cells = []
    for n in NAMES:
        cell = body.replace(f'cell ("{MACRO}")', f'cell ("{n}")')
        cells.append((lib or {}).get(n, lambda t: t)(cell))
    path = folder / "family.lib"
    path.write_text(head + "".join(cells) + "}\n")
    sdf0 = (SAMPLES / f"{MACRO}.sdf").read_text()
    c0 = json.loads((SAMPLES / f"{MACRO}.json").read_text())
    out = []
    for n in NAMES:
        s = sdf0.replace(f'(CELLTYPE "{MACRO}")', f'(CELLTYPE "{n}")')
        (folder / f"{n}.sdf").write_text((sdf or {}).get(n, lambda t: t)(s))
        for ext in ("v",):
            (folder / f"{n}.{ext}").write_text(
                (SAMPLES / f"{MACRO}.{ext}").read_text().replace(MACRO, n))
        out.append(dict(c0, cell=n))
    return path, out


def test_three_clean_macros_pass(tmp_path):
    from evade.views.check import readers_check, written_figures
    lib, cells = _family(tmp_path)
    assert readers_check(lib, cells, tmp_path) == 3
    assert written_figures(lib, cells, tmp_path) == {"liberty": 3, "verilog": 3, "sdf": 3}


@pytest.mark.parametrize("bad", NAMES[1:])
def test_one_sdf_of_three_makes_opensta_print(tmp_path, bad):
    """One line printed (past the readers gate, whose bound is 0) for one macro's SDF: the
    verdict fails naming that SDF, after the macros before it passed."""
    from evade.views.check import readers_check, sta_read
    lib, cells = _family(tmp_path, sdf={bad: lambda t: t.replace("(IOPATH a[0] s[0]",
                                                                   "(IOPATH a[9] s[0]", 1)})
    lines = {c["cell"]: sta_read(lib, c, tmp_path / f"{c['cell']}.sdf", tmp_path / "w")
             for c in cells}
    assert {n: len(o.splitlines()) for n, o in lines.items()} == \
        {n: int(n == bad) for n in NAMES}
    with pytest.raises(EvadeError, match=rf"OpenSTA on family.lib / {bad}.sdf printed: "
                                         r"Warning.*a\[9\]"):
        readers_check(lib, cells, tmp_path)


def test_one_cell_of_three_garbled_fails_naming_the_library_and_line(tmp_path):
    """One macro's cell in the library with a timing_sense OpenSTA does not know: one line,
    naming the file and a line inside that cell."""
    from evade.views.check import readers_check
    lib, cells = _family(tmp_path, lib={NAMES[2]: lambda t: t.replace(
        'timing_sense : "positive_unate";', 'timing_sense : "bogus_unate";', 1)})
    text = lib.read_text().splitlines()
    first = next(k for k, ln in enumerate(text, 1) if f'cell ("{NAMES[2]}")' in ln)
    with pytest.raises(EvadeError, match=r"OpenSTA on family.lib / .*printed: Warning") as e:
        readers_check(lib, cells, tmp_path)
    line = int(re.search(r"family\.lib line (\d+)", str(e.value)).group(1))
    assert line > first, (line, first)


@pytest.mark.parametrize("bad", NAMES)
def test_yosys_failing_one_macro_of_three(tmp_path, monkeypatch, bad):
    """The Yosys term alone: a Yosys that fails on one macro (an error, exit 1), OpenSTA
    clean on all three; the verdict names that macro."""
    from evade.views.check import readers_check
    lib, cells = _family(tmp_path / "v")
    real = shutil.which("yosys")
    fake = tmp_path / "bin" / "yosys"
    fake.parent.mkdir()
    fake.write_text(f'#!/bin/sh\ncase "$*" in *"/{bad}/"*) echo "ERROR: Module \\`{bad}\' '
                    f'referenced in module \\`evade_top\' is not part of the design."; exit 1;;'
                    f'\nesac\nexec {real} "$@"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(EvadeError, match=rf"Yosys could not instantiate {re.escape(bad)} from "
                                         r"family.lib: ERROR"):
        readers_check(lib, cells, tmp_path / "v")


def test_written_views_count_the_one_incomplete_macro(tmp_path):
    """written_figures: one macro of three without an IOPATH, one without a specify path,
    one Liberty arc without its timing_sense: each count drops by exactly one."""
    from evade.views.check import written_figures
    lib, cells = _family(tmp_path, sdf={NAMES[1]: lambda t: re.sub(
        r"\n[^\n]*\(IOPATH [^\n]*", "", t, count=1)}, lib={NAMES[2]: lambda t: t.replace(
            "timing_sense", "xtiming_sense", 1)})
    v = tmp_path / f"{NAMES[0]}.v"
    v.write_text(re.sub(r"\n[^\n]*=>[^\n]*", "", v.read_text(), count=1))
    assert written_figures(lib, cells, tmp_path) == {"liberty": 2, "verilog": 2, "sdf": 2}


# ---- three libraries read by OpenSTA: the unmet list's sum names the one --------------------

def test_one_library_of_three_prints_and_the_row_names_it(tmp_path, evidence):
    """ci.sta_reads sums the lines OpenSTA prints reading three libraries (cells, macro,
    sample): all silent, met; one with a warning, unmet naming that one."""
    from evade.cells.run import sta_messages
    libs = {"cells": tmp_path / "cells.lib", "macro": tmp_path / "macro.lib",
            "sample": tmp_path / "sample.lib"}
    shutil.copy(CELL_SAMPLE, libs["cells"])
    shutil.copy(SAMPLES / f"{MACRO}.lib", libs["macro"])
    shutil.copy(CELL_SAMPLE, libs["sample"])
    row = next(r for r in B.load_spec() if r["id"] == "ci.sta_reads")

    figs = {f"ci.sta_lines.{k}": len(sta_messages(p)) for k, p in libs.items()}
    assert figs == dict.fromkeys(figs, 0) and B.evaluate(row, _Figures(figs)).met
    whys = {}
    for bad in libs:
        text = (CELL_SAMPLE if bad != "macro" else SAMPLES / f"{MACRO}.lib").read_text()
        libs[bad].write_text(re.sub(r'^(\s*)delay_model : "table_lookup";$',
                                    rf"\g<0>\n\g<1>{BOGUS}", text, count=1, flags=re.M))
        figs = {f"ci.sta_lines.{k}": len(sta_messages(p)) for k, p in libs.items()}
        assert figs == {f"ci.sta_lines.{k}": int(k == bad) for k in libs}
        st = B.evaluate(row, _Figures(figs))
        whys[bad] = "" if st.met else st.why
        shutil.copy(CELL_SAMPLE if bad != "macro" else SAMPLES / f"{MACRO}.lib", libs[bad])
    want = {b: f"ci.sta_lines.* above 0 (ci.sta_lines.{b} = 1)" for b in libs}
    evidence.record("one_of_many.sta_library_not_named", sum(whys[b] != want[b] for b in libs))
    assert whys == want


def test_one_library_of_three_yosys_fails():
    row = next(r for r in B.load_spec() if r["id"] == "ci.yosys_maps")

    keys = ["ci.yosys_failed.cells", "ci.yosys_failed.committed", "ci.yosys_failed.macro",
            "ci.yosys_failed.sample"]
    assert B.evaluate(row, _Figures(dict.fromkeys(keys, 0))).met
    for bad in keys:
        st = B.evaluate(row, _Figures({k: int(k == bad) for k in keys}))
        assert not st.met and f"({bad} = 1)" in st.why, st.why


# ---- three cells of one library ------------------------------------------------------------

def test_one_cell_of_three_warned_by_opensta(tmp_path):
    """The cell sample (inv_1, nand2_1, xor2_1) with one timing_sense of xor2_1 garbled: one
    line, inside xor2_1's group; the others untouched read silently."""
    from evade.cells.run import sta_messages, sta_reads_silently
    text = CELL_SAMPLE.read_text()
    at = text.index('cell ("sky130_fd_sc_hd__xor2_1")')
    bad = text[:at] + text[at:].replace('timing_sense : "positive_unate";',
                                        'timing_sense : "bogus_unate";', 1)
    lib = tmp_path / "cells.lib"
    lib.write_text(bad)
    msgs = sta_messages(lib)
    assert len(msgs) == 1 and not sta_reads_silently(lib), msgs
    line = int(re.search(r"line (\d+)", msgs[0]).group(1))
    assert line > text[:at].count("\n") + 1, (line, msgs)


@pytest.mark.parametrize("cell", ["inv_1", "nand2_1", "xor2_1"])
def test_one_cell_of_three_implausible_in_the_checker(tmp_path, kit, cell):
    """A pin capacitance 1000x (1 pF unit read as fF would be the other way) in one cell: the
    checker names that cell only."""
    from evade.cells.check import check_liberty
    text = CELL_SAMPLE.read_text()
    at = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    rest = re.sub(r"(\n\s*capacitance : )([0-9.eE+-]+);", lambda m: f"{m.group(1)}"
                  f"{float(m.group(2)) * 1e4:g};", text[at:], count=1)
    (tmp_path / "x.lib").write_text(text[:at] + rest)
    assert check_liberty(CELL_SAMPLE, kit)["cells"] == 4      # and the synthesis cell buf_1
    with pytest.raises(EvadeError) as e:
        check_liberty(tmp_path / "x.lib", kit)
    named = set(re.findall(r"cell sky130_fd_sc_hd__(\w+)", str(e.value)))
    assert named == {cell}, str(e.value)


# ---- the cell gates over arcs: one arc past each side --------------------------------------

def _arc(cell, worst=0.0, median=0.0):
    return {"arc": f"{cell} A negative cell_rise", "cell": cell, "table": "cell_rise",
            "worst": worst, "median": median, "worst_point": [0.1, 0.01, 1.0, 1.0]}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("at", [0, 1, 2])
def test_one_arc_of_three_past_the_unseen_gate(side, at):
    from evade.cells.run import unseen_fails
    b = GATES["unseen_cell"].bound
    arcs = [_arc(c, side * b * (1 - 1e-6)) for c in ("inv_1", "nand2_1", "xor2_1")]
    assert unseen_fails(arcs) == []
    arcs[at]["worst"] = side * b * (1 + 1e-6)
    assert [a["cell"] for a in unseen_fails(arcs)] == [arcs[at]["cell"]]


@pytest.mark.parametrize("gate", ["shipped_plain", "shipped_extracted"])
@pytest.mark.parametrize("at", [0, 2])
def test_one_arc_of_three_past_the_shipped_gate(gate, at):
    from evade.cells.run import shipped_fails
    b = GATES[gate].bound
    arcs = [_arc(c, median=b) for c in ("inv_1", "nand2_1", "xor2_1")]
    assert shipped_fails(arcs, GATES[gate]) == []
    arcs[at]["median"] = b * (1 + 1e-6)
    assert [a["cell"] for a in shipped_fails(arcs, GATES[gate])] == [arcs[at]["cell"]]


# ---- the proofs, the cone, the spine, the point order ---------------------------------------

def test_one_random_check_of_three_over():
    from evade.check.prove import random_summary, random_within
    b = GATES["random_excess"].bound
    rows = [(b * (1 - 1e-6), f"a[{k}]->s[{k}]", "cell_rise", 0.2, 0.02, 1.0, 1.0, True)
            for k in range(3)]
    rows.append((0.2, "a[0]->s[0]", "rise_transition", 0.2, 0.02, 1.2, 1.0, True))
    s = random_summary(rows)
    assert s["over"] == 0 and random_within(s)
    rows[1] = (b * (1 + 1e-6),) + rows[1][1:]
    s = random_summary(rows)
    assert s["over"] == 1 and s["worst"][0] == "a[1]->s[1]" and not random_within(s)


@pytest.mark.parametrize("kind", ["delay", "transition", "capacitance"])
@pytest.mark.parametrize("side", [1, -1])
def test_one_cone_kind_of_three_out(kind, side):
    from evade.check.cone import GATE_OF, within
    inside = {k: (side * GATE_OF[k].bound * (1 - 1e-6), k) for k in GATE_OF}
    assert within({"worst": inside})
    past = dict(inside, **{kind: (side * GATE_OF[kind].bound * (1 + 1e-6), kind)})
    assert not within({"worst": past})
    assert [k for k, (e, _) in past.items() if not GATE_OF[k].passes(e)] == [kind]


def test_one_spine_check_past_its_side():
    from evade.layout.spine import CHECKS, failed_checks
    good = {k: g.bound for k, g in CHECKS.items()}
    for key, g in CHECKS.items():
        step = 1 if g.unit in ("count", "flag", "lines") else max(g.bound * 1e-6, 1e-9)
        bad = g.bound + step if g.side == "max" else g.bound - step
        assert [x.split(" = ")[0] for x in failed_checks(dict(good, **{key: bad}))] == [key]


@pytest.mark.parametrize("at", [0, 1, 2])
def test_one_step_of_three_out_of_order(at):
    """Four points, three steps: one step rising 1 % and a millionth past the gate is the
    one counted and named; 1 % less a millionth is not."""
    from evade.decks.report import out_of_order, unordered
    g = GATES["point_order"].bound
    for rise, count in ((g * (1 - 1e-6), 0), (g * (1 + 1e-6), 1)):
        ds = [400.0, 390.0, 380.0, 370.0]
        ds[at + 1] = ds[at] * (1 + rise)
        named = [(f"p{k + 1}", d) for k, d in enumerate(ds)]
        assert unordered(ds) == count
        over = out_of_order(named)
        assert [(a, b) for a, b, _ in over] == ([(f"p{at + 1}", f"p{at + 2}")] if count else [])
