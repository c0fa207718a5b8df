"""Issue 48 (case c-11): every macro of every Liberty `make run` writes, read back from the
file, not only the first one.

Before this file the Liberty the main job writes was read back for its min-size macro alone
(tests/test_indep_macro.py, case c-7), and make run's referee judges each macro's data before
the writer sees it: a writer that put one macro's tables under another macro's name passed CI.
Here

  * every macro of every Liberty under OUT/views/ is read back from the file (the Liberty
    reader of tests/test_indep_macro.py, no code of evade/) and every table point of every
    arc compared with the data its referee judged (OUT/views/w<W>/data/<macro>.json), exact
    to the digits the file prints; and the written tables at the referee's points against the
    referee's transistor-level runs of that macro's own circuit (data["referee"]["rows"])
    within the composed referee's gate (COMPOSED_REFEREE, 5 %);
  * case c-11: the circuit of knowles_w8_fo1_2_4_p4 (`evade netlist 8 1,2,4 --point p4`,
    rebuilt instance by instance from the kit's cell subcircuits) in this suite's own ngspice
    deck (tests/cases/indep_macro.sp.j2, the deck, .meas lines and vectors of
    tests/test_indep_macro.py) at the case's vectors and point, against the written p4 tables;
  * the plant liberty-macro-tables-shifted (tests/plants.py): a copy of the writer that gives
    the fourth macro of a library the fifth macro's timing groups writes the main job's six
    macros again, and both checks must fail on that macro alone.
"""
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from test_indep_macro import (ROOT, TABLES, deck_text, kit_header, macro_cells, run_deck,
                              spice_instances, toggled, verilog_instances, with_pin)
from evade.spec.gates import COMPOSED_REFEREE  # a bound, not code under test

# the digits a Liberty value is printed with: 6 significant (a written value and the data's
# value agree when they differ by no more than half a unit in the data value's 6th digit)
DIGITS = 6
# case c-11's own runs against the case's transistor-level values: two independent decks of
# one vector (as case c-1, tests/test_indep_macro.py test_case_c1_legal_vector_holds)
CASE_TOL = 0.02
# case c-11's tolerance, table against the largest measured vector: 5 % or 2 ps, the larger
CASE_FLOOR_PS = 2.0


# ---- every written macro against its data and its referee's SPICE -------------------
def printed_equal(written: float, value: float) -> bool:
    if value == 0:
        return written == 0
    unit = 10.0 ** (math.floor(math.log10(abs(value))) - (DIGITS - 1))
    return abs(written - value) <= 0.5 * unit * (1 + 1e-9)


def macro_libraries(out: Path) -> list[Path]:
    """The Liberty files of the macros a run wrote: OUT/views/w<W>/*.lib."""
    return sorted(out.glob("views/w*/*.lib"))


def _where(lib, cell, arc, table, ij, d):
    if ij is None:
        return f"{lib}: {cell} {arc} {table}"
    i, j = ij
    return (f"{lib}: {cell} {arc} {table} at grid point ({i}, {j}) (slew {d['slews'][i]:g}, "
            f"load {d['loads'][j]:g})")


def macro_failures(lib_name: str, cell: dict, d: dict) -> tuple[list, dict]:
    """A macro read back (tests/test_indep_macro.py macro_cell) against its data dict D:
    every table point of every arc printed-equal to the data, the arc set, each arc's sense,
    the pins' capacitances and the area; the written table at each of the referee's points
    within COMPOSED_REFEREE of the referee's SPICE value. Returns (failures, counts); each
    failure (file, macro, arc, table, grid point, written, expected, why, message)."""
    name = cell["name"]
    fails = []

    def fail(arc, table, ij, w, e, why, msg=None):
        msg = msg or f"written {w}, {why} {e}"
        fails.append((lib_name, name, arc, table, ij, w, e, why,
                      f"{_where(lib_name, name, arc, table, ij, d)}: {msg}"))

    grid = (tuple(d["slews"]), tuple(d["loads"]))
    if len(cell["index"]) != 1 or not all(
            len(a) == len(b) and all(printed_equal(x, y) for x, y in zip(a, b))
            for a, b in zip(next(iter(cell["index"])), grid)):
        fail(None, "index", None, sorted(cell["index"]), grid, "data grid")
    written = {f"{p}->{o}": t for o, g in cell["outputs"].items()
               for p, t in g["timing"].items()}
    for arc in sorted(set(written) ^ set(d["arcs"])):
        fail(arc, "timing", None, arc in written, arc in d["arcs"], "arc set",
             "arc written but not in the data" if arc in written else
             "arc of the data not written")
    points = 0
    for arc in sorted(set(written) & set(d["arcs"])):
        w, e = written[arc], d["arcs"][arc]
        if w["attrs"].get("timing_sense") != e["sense"]:
            fail(arc, "timing_sense", None, w["attrs"].get("timing_sense"), e["sense"],
                 "data")
        for t in TABLES:
            ew = e[t]
            if t not in w or w[t].shape != (len(ew), len(ew[0])):
                fail(arc, t, None, None if t not in w else w[t].shape,
                     (len(ew), len(ew[0])), "data shape")
                continue
            for i, row in enumerate(ew):
                for j, v in enumerate(row):
                    points += 1
                    if not printed_equal(float(w[t][i, j]), v):
                        fail(arc, t, (i, j), float(w[t][i, j]), v,
                             "not the table its referee judged: data")
    for pin, cap in d["caps"].items():
        attrs = cell["inputs"].get(pin, {})
        for attr, v in (("rise_capacitance", cap["rise"]), ("fall_capacitance", cap["fall"]),
                        ("capacitance", max(cap["rise"], cap["fall"]))):
            if attr not in attrs or not printed_equal(float(attrs[attr]), v):
                fail(pin, attr, None, attrs.get(attr), v, "data")
    if not printed_equal(float(cell["attrs"].get("area", "nan")), d["area"]):
        fail(None, "area", None, cell["attrs"].get("area"), d["area"], "data")
    # the referee's SPICE runs of this macro's circuit (each the vector the composition found
    # worst at that arc, table and grid point)
    ref_rows, worst = 0, None
    rows = (d.get("referee") or {}).get("rows")
    if d.get("engine") == "composed" and not rows:
        fail(None, "referee", None, None, None, "referee", "composed, with no referee rows")
    for arc, t, (i, j), variant, composed, spice in rows or []:
        if arc not in d["arcs"]:
            fail(arc, t, None, None, None, "referee", "its referee judged an arc the data "
                 "lacks")
            continue
        if not printed_equal(d["arcs"][arc][t][i][j], composed):
            fail(arc, t, (i, j), d["arcs"][arc][t][i][j], composed,
                 "data is not what its referee judged:")
        if arc not in written or t not in written[arc]:
            continue        # named above as a missing arc
        w = float(written[arc][t][i, j])
        err = (w - spice) / spice
        ref_rows += 1
        worst = err if worst is None or abs(err) > abs(worst) else worst
        if not COMPOSED_REFEREE.passes(err):
            fail(arc, t, (i, j), w, f"{spice:.6g} ({100 * err:+.2f} %, its referee's vector "
                 f"{variant})", f"outside {COMPOSED_REFEREE.pct:g} % of SPICE of its own "
                 "circuit:")
    return fails, {"points": points, "referee_points": ref_rows, "referee_worst": worst}


def written_macro_failures(lib: Path, data_dir: Path) -> tuple[list, dict]:
    """Every macro of the Liberty LIB read back against DATA_DIR/<macro>.json; every data
    file there a macro of LIB. Returns (failures, {macro: counts})."""
    fails, counts = [], {}
    cells = macro_cells(lib)
    names = [c["name"] for c in cells]
    for n in sorted({n for n in names if names.count(n) > 1}):
        fails.append((lib.name, n, None, "cell", None, names.count(n), 1, "times, once in",
                      f"{lib.name}: macro {n} written {names.count(n)} times"))
    for cell in cells:
        f = data_dir / f"{cell['name']}.json"
        if not f.is_file():
            fails.append((lib.name, cell["name"], None, "data", None, None, str(f),
                          "no data", f"{lib.name}: {cell['name']} has no data {f}"))
            continue
        bad, counts[cell["name"]] = macro_failures(lib.name, cell, json.loads(f.read_text()))
        fails += bad
    for f in sorted(data_dir.glob("*.json")):
        if f.stem not in names:
            fails.append((lib.name, f.stem, None, "cell", None, None, str(f), "not written",
                          f"{lib.name}: macro {f.stem} of {f.name} is not in the file"))
    return fails, counts


def test_every_written_macro_is_its_own(main_job, evidence):
    """Case c-11, all macros: every macro of every Liberty the main job writes, read back from
    the file, every table point of every arc against the data its referee judged (exact to
    the printed digits), its arcs, senses, pin capacitances and area; and at each of its
    referee's points (the fixed arcs at the grid's first and last points) within the composed
    referee's 5 % of that referee's SPICE run of the macro's own circuit. A failure names the
    file, macro, arc, table, grid point and both values."""
    libs = macro_libraries(main_job)
    fails, counts = [], {}
    for lib in libs:
        f, c = written_macro_failures(lib, lib.parent / "data")
        fails += f
        counts.update({(lib.name, k): v for k, v in c.items()})
    worst = max((v["referee_worst"] for v in counts.values()
                 if v["referee_worst"] is not None), key=abs, default=float("nan"))
    evidence.record("written.libraries", len(libs))
    evidence.record("written.macros", len(counts))
    evidence.record("written.points", sum(v["points"] for v in counts.values()))
    evidence.record("written.referee_points", sum(v["referee_points"] for v in counts.values()))
    evidence.record("written.referee_worst_pct", 100 * worst)
    evidence.record("written.failures", len(fails))
    assert libs, f"no Liberty under {main_job / 'views'}"
    assert not fails, [f[-1] for f in fails[:10]]
    # make run: the 8-bit (1,2,4) adder's six points, each with its referee's rows, written
    # or left out (outside its referee, named in not_written.json: none of them in a file)
    left = json.loads((main_job / "views" / "w8" / "not_written.json").read_text())
    assert not {c for _, c in counts} & set(left), left
    assert len(counts) + len(left) == 6 and all(v["referee_points"] > 0
                                                 for v in counts.values()), counts


# ---- case c-11: the p4 circuit in this suite's own deck ----------------------------------------
def case_vectors(e: dict) -> list[tuple[str, int, int, int]]:
    """(toggled pin, a, b, cin) of a case row's `vector` text, the pin's own bit 0."""
    pin = e["arc"].split("->")[0]
    vecs = []
    for a, b, cin in re.findall(r"a = (\d+), b = (\d+)(?:, cin = (\d+))?", e["vector"]):
        vecs.append((pin, *with_pin(pin, int(a), int(b), int(cin or 0), 0)))
    assert vecs, e
    return vecs


def at_point(table, slews, loads, slew, load) -> float:
    """TABLE [slew index, load index] at (slew, load), bilinear inside the grid."""
    def side(xs, x):
        assert xs[0] <= x <= xs[-1], (x, xs)
        k = max(i for i in range(len(xs) - 1) if xs[i] <= x) if len(xs) > 1 else 0
        return k, (x - xs[k]) / (xs[k + 1] - xs[k]) if len(xs) > 1 else 0.0
    (i, u), (j, v) = side(list(slews), slew), side(list(loads), load)
    i1, j1 = min(i + 1, len(slews) - 1), min(j + 1, len(loads) - 1)
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i1, j]
                 + (1 - u) * v * table[i, j1] + u * v * table[i1, j1])


def c11_runs(kit, out: Path, tmp: Path) -> tuple[dict, dict]:
    """Case c-11's vectors on the circuit of its macro (the sizing points of the run in OUT,
    the circuit `evade netlist --point` writes for it) at the case's point in the deck of
    tests/test_indep_macro.py, each input edge from the vector's DC operating point (a rising
    edge at the start of a pulse, a falling edge from a DC-held high). Returns (case,
    {(arc, table): [(ps, vector, input edge)]})."""
    from conftest import shared_case
    case = shared_case("c-11")
    cell = case["input"]["cell"]
    # the deck above is the 8-bit adder's (tests/test_indep_macro.py W)
    fo, point = re.fullmatch(r"knowles_w8_fo([0-9_]+)_(p\d)", cell).groups()
    (tmp / "netlist").mkdir(parents=True)
    r = subprocess.run([str(ROOT / ".venv" / "bin" / "evade"), "netlist", "8",
                        fo.replace("_", ","), "--point", point,
                        "--fits", str(out / "effort_fits.json"), "--out", str(tmp / "netlist")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    (v,) = (tmp / "netlist").glob("*.v")
    assert v.stem == cell, v
    # the macro's data as the run kept it: beside its views, or apart when the run left it
    # out (outside its referee, not_written.json)
    kept = [out / "views" / "w8" / d / f"{cell}.json" for d in ("data", "not_written/data")]
    (found,) = [p for p in kept if p.is_file()]
    data = json.loads(found.read_text())
    sizes = re.search(r"s = ([0-9.,]+),", r.stdout).group(1)
    assert [float(x) for x in sizes.split(",")] == [float(x) for x in data["s"]], \
        (r.stdout, data["s"])          # the circuit the macro characterised
    hdr = kit_header(kit.path("liberty"))
    lines = spice_instances(kit, verilog_instances(v))
    pt = (case["input"]["point"]["slew_ns"], case["input"]["point"]["load_pf"])
    jobs = [(e, vec) for e in case["expected"] for vec in case_vectors(e)]

    def run(k):
        e, vec = jobs[k]
        deck, meas = deck_text(kit, hdr, lines, [vec], [pt], None, [pt])
        return meas, run_deck(kit, tmp / f"s{k}", deck, meas)
    with ThreadPoolExecutor(len(jobs)) as ex:
        results = list(ex.map(run, range(len(jobs))))
    measured = {}
    for (e, vec), (meas, got) in zip(jobs, results):
        pin, o = e["arc"].split("->")
        assert o in toggled(*vec), (e, vec)
        for m, (q, key, oedge) in meas.items():
            n, oo, edge, slew, load, history = key
            from_dc = (edge, history) in (("rise", "pulse"), ("fall", "held"))
            if q == "delay" and oo == o and f"cell_{oedge}" == e["table"] and from_dc:
                measured.setdefault((e["arc"], e["table"]), []).append(
                    (got[m] * 1e12, vec, edge))
    assert set(measured) == {(e["arc"], e["table"]) for e in case["expected"]}, measured
    return case, measured


@pytest.fixture(scope="module")
def c11(kit, main_job, tmp_path_factory):
    """c11_runs on the main job's sizing points."""
    return c11_runs(kit, main_job, tmp_path_factory.mktemp("c11"))


def c11_failures(cell: dict, case: dict, measured: dict) -> tuple[list, list]:
    """The written macro CELL at case c-11's point against the largest measured vector of
    each case row: (failures, rows); a row (arc, table, point, table ps, largest ps, error,
    within)."""
    pt = case["input"]["point"]
    rows = []
    for e in case["expected"]:
        pin, o = e["arc"].split("->")
        (slews, loads), = cell["index"]
        tv = 1e3 * at_point(cell["outputs"][o]["timing"][pin][e["table"]], slews, loads,
                            pt["slew_ns"], pt["load_pf"])
        worst = max(ps for ps, _, _ in measured[(e["arc"], e["table"])])
        ok = abs(tv - worst) <= max(COMPOSED_REFEREE.bound * worst, CASE_FLOOR_PS)
        rows.append((e["arc"], e["table"], (pt["slew_ns"], pt["load_pf"]), tv, worst,
                     tv / worst - 1, ok))
    return [r for r in rows if not r[-1]], rows


def _main_liberty_cell(main_job, case, kit=None, tmp=None) -> tuple[dict, bool]:
    """(the case's macro read back from the Liberty `make run` wrote, True); where the run
    left it out (outside its referee, not_written.json), the same macro written from its
    kept data by the product's writer into TMP and read back, and False."""
    libs = [p for p in macro_libraries(main_job) if p.name in case["input"]["liberty"]]
    assert len(libs) == 1, (libs, case["input"]["liberty"])
    cells = [c for c in macro_cells(libs[0]) if c["name"] == case["input"]["cell"]]
    if cells:
        return cells[0], True
    from evade.views import writers as W
    name = case["input"]["cell"]
    left = json.loads((libs[0].parent / "not_written.json").read_text())
    assert name in left, f"{name} neither written nor left out"
    data = json.loads((libs[0].parent / "not_written" / "data" / f"{name}.json").read_text())
    path = Path(tmp) / libs[0].name
    header = re.search(r'library \("(\w+)"\)', libs[0].read_text()).group(1)
    path.write_text(W.liberty_text(kit, header, [data], True, "family"))
    (cell,) = macro_cells(path)
    return cell, False


def test_case_c11_written_macro_against_own_runs(kit, main_job, c11, tmp_path, evidence):
    """Case c-11: the case's vectors (cin falling with a = 0, b = 255; b[4] toggling from
    a = 111, b = 41, cin = 0 and a = 239, b = 1, cin = 0) on the circuit of
    knowles_w8_fo1_2_4_p4 in this suite's own deck at 0.1 ns / 0.01 pF: the largest within
    2 % of the case's transistor-level value, and the p4 macro of the Liberty `make run`
    writes, read back from the file, within 5 % (or 2 ps) of it on either side."""
    case, measured = c11
    own = []
    for e in case["expected"]:
        worst = max(ps for ps, _, _ in measured[(e["arc"], e["table"])])
        own.append((e["arc"], e["table"], worst, e["spice_ps"], worst / e["spice_ps"] - 1))
    cell, written = _main_liberty_cell(main_job, case, kit, tmp_path)
    fails, rows = c11_failures(cell, case, measured)
    # p4 left out of make run's Liberty (outside its referee): the case is checked on the
    # tables the run kept for it, and its row (views.case_c11) stands unmet until it is written
    evidence.record("case.c11.written", int(written))
    evidence.record("case.c11.own_err_pct", 100 * max(abs(r[-1]) for r in own))
    evidence.record("case.c11.table_err_pct", 100 * max((r[5] for r in rows), key=abs))
    assert all(abs(r[-1]) <= CASE_TOL for r in own), own
    assert not fails, [f"{a} {t} at {p}: table {tv:.1f} ps, largest measured {w:.1f} ps "
                       f"({100 * err:+.1f} %)" for a, t, p, tv, w, err, _ in fails]


# ---- the plant: the fourth macro of a library written with the fifth's tables -----------------
PLANT = "liberty-macro-tables-shifted"


def test_liberty_macro_tables_shifted_is_caught(kit, main_job, c11, tmp_path, evidence):
    """Case c-11's plant: a copy of evade/views/writers.py whose liberty_text writes the
    fourth macro of a library with the fifth macro's timing groups (tests/plants.py
    liberty_macro_tables_shifted) writes the main job's six macros again, in the order make
    run writes them (evade/commands/views.py write_views: by cell name; asserted against the
    order of the main job's file). Read back, the check of every written macro fails on
    knowles_w8_fo1_2_4_p4 alone, naming arcs and grid points, by the data and by its
    referee's SPICE rows, while the other five macros pass; case c-11's check fails on it by
    value. The unpatched writer on the same data passes the first. Fails when the plant
    passes."""
    import plants
    from evade.views import writers as W
    case, measured = c11
    (main_lib,) = [p for p in macro_libraries(main_job) if p.name in case["input"]["liberty"]]
    # the six macros' data, written or left out (outside their referee: kept beside the
    # views), all six written again here in make run's order
    data_dir = tmp_path / "data"
    data_dir.mkdir()
    for f in [*(main_lib.parent / "data").glob("*.json"),
              *(main_lib.parent / "not_written" / "data").glob("*.json")]:
        (data_dir / f.name).write_text(f.read_text())
    order = sorted((json.loads(f.read_text()) for f in data_dir.glob("*.json")),
                   key=lambda c: c["cell"])
    names = [c["cell"] for c in order]
    assert len(names) == 6, names
    assert [n for n in names if n in {c["name"] for c in macro_cells(main_lib)}] == \
        [c["name"] for c in macro_cells(main_lib)], names
    assert names.index(case["input"]["cell"]) == 3, names        # the fourth macro
    header = re.search(r'library \("(\w+)"\)', main_lib.read_text()).group(1)
    written = {}
    for how, mod in (("clean", W), ("planted", plants.liberty_macro_tables_shifted(
            Path(W.__file__).read_text()))):
        path = tmp_path / how / main_lib.name
        path.parent.mkdir()
        path.write_text(mod.liberty_text(kit, header, order, True, "family"))
        written[how] = path
    clean, _ = written_macro_failures(written["clean"], data_dir)
    bad, _ = written_macro_failures(written["planted"], data_dir)
    # a macro make run left out misses its referee in the clean text too (that is why it was
    # left out): those rows are the same in both and are not the plant's
    left = set(json.loads((main_lib.parent / "not_written.json").read_text()))
    known = [f for f in clean if f[1] in left and "SPICE of its own circuit" in f[7]]
    clean = [f for f in clean if f not in known]
    bad = [f for f in bad if f not in known]
    failed = sorted({f[1] for f in bad})
    by_referee = [f for f in bad if "SPICE of its own circuit" in f[7]]
    cell = next(c for c in macro_cells(written["planted"]) if c["name"] == case["input"]["cell"])
    c11_bad, c11_rows = c11_failures(cell, case, measured)
    caught = (failed == [case["input"]["cell"]] and bool(by_referee) and bool(c11_bad)
              and all(f[2] and f[4] for f in bad if f[3] in TABLES))
    evidence.record(f"plant.{PLANT}.caught", int(caught and not clean))
    evidence.record(f"plant.{PLANT}.macros_failed", len(failed))
    evidence.record(f"plant.{PLANT}.error_pct", 100 * max((r[5] for r in c11_rows), key=abs))
    print("\n".join(f[-1] for f in bad[:5] + by_referee[:3]))
    assert not clean, [f[-1] for f in clean[:5]]
    assert failed == [case["input"]["cell"]], failed        # one macro fails, five pass
    assert by_referee, "the planted p4 passed its referee's SPICE rows"
    assert all(f[2] and f[4] for f in bad if f[3] in TABLES), bad[:3]   # arc and grid point
    assert c11_bad, c11_rows
