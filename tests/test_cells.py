"""Cell characterisation (issue 3): fresh ngspice runs on two small cells, their library read
by OpenSTA, liberty-parser and Yosys/abc, corrupted copies rejected by the checker."""
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from evade import EvadeError
from evade.cells.check import check_liberty
from evade.cells.grid import N_INDEX
from evade.cells.run import run_cells, shipped_fails, sta_messages, unseen_fails

from conftest import ROOT

# the kit's synthesis cells (kit.synthesis_cells), as `evade cells` adds them to every
# library: ABC maps no design onto a library without a buffer and an inverter
CELLS = ("inv_1", "nand2_1", "buf_1")


@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    """Characterise three cells (default 10x10 tables) plus 3x3 unseen midpoints, one pool."""
    base = tmp_path_factory.mktemp("cells")
    s = run_cells(kit, CELLS, base / "out", base / "build", jobs=None, validate=True,
                  progress=False, unseen_subset=(3, 3))
    return s


@pytest.mark.spice
def test_unseen_points_within_bound(run):
    """Table bilinear lookup vs fresh ngspice runs between the indices."""
    unseen = run["validation"]["unseen"]
    assert len(unseen) == 4 * 4  # inv A, nand2 A, B, buf A x four tables
    bad = [(a["arc"], a["worst"], a["worst_point"]) for a in unseen_fails(unseen)]
    assert not bad, bad


@pytest.mark.spice
def test_shipped_median_within_bound(run):
    shipped = run["validation"]["shipped"]
    bad = [(a["arc"], a["median"]) for a in shipped_fails(shipped)]
    assert not bad, bad


@pytest.mark.spice
def test_readers(run, kit, evidence):
    lib = run["library"]
    msgs = sta_messages(lib)
    evidence.record("ci.sta_lines.cells", len(msgs))
    assert msgs == []          # OpenSTA: zero printed lines
    counts = check_liberty(lib, kit)        # liberty-parser round trip + structure
    assert counts["cells"] == 3 and counts["arcs"] == 4
    from liberty.parser import parse_liberty
    parsed = parse_liberty(open(lib).read())
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                assert t["timing_sense"] and t["related_pin"]
                tables = {g.group_name: np.asarray(g.get_array("values")) for g in t.groups}
                assert sorted(tables) == sorted(["cell_rise", "cell_fall", "rise_transition",
                                                 "fall_transition"])
                n = N_INDEX
                assert all(v.shape == (n, n) for v in tables.values())


def _corrupt(src, dst, pattern, repl, count=1):
    text = open(src).read()
    new, n = re.subn(pattern, repl, text, count=count, flags=re.S)
    assert n == count
    open(dst, "w").write(new)
    return dst


@pytest.mark.spice
def test_checker_rejects_missing_table(run, kit, tmp_path):
    bad = _corrupt(run["library"], tmp_path / "missing.lib",
                   r'(cell \("sky130_fd_sc_hd__nand2_1"\).*?related_pin : "B";.*?)'
                   rf'rise_transition \("delay_{N_INDEX}x{N_INDEX}"\) \{{.*?\}}\n', r"\1")
    with pytest.raises(EvadeError, match=r"nand2_1, arc B->Y .*rise_transition table missing"):
        check_liberty(bad, kit)
    assert sta_messages(run["library"]) == []


@pytest.mark.spice
def test_checker_rejects_unit_off_by_1000(run, kit, tmp_path):
    # declared unit differs from the kit header (and the values become implausible)
    bad = _corrupt(run["library"], tmp_path / "ff.lib", r'capacitive_load_unit \(1.0, "pf"\)',
                   'capacitive_load_unit (1.0, "ff")')
    with pytest.raises(EvadeError, match=r"capacitive_load_unit"):
        check_liberty(bad, kit)
    # without the kit, plausibility alone names the arc
    with pytest.raises(EvadeError, match=r"cell sky130_fd_sc_hd__inv_1, (pin A|arc A->Y)"):
        check_liberty(bad)
    bad = _corrupt(run["library"], tmp_path / "ps.lib", r'time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(EvadeError, match=r"arc A->Y \(negative_unate\).*implausible"):
        check_liberty(bad)


# ---- case c-5 (issue 38): Yosys maps a small design onto every cell library --------------
# the shared cases folder beside the repository (EVADE_CASES elsewhere)
SHARED_CASES = Path(os.environ.get("EVADE_CASES", ROOT.parent / "shared" / "cases"))
YOSYS_CASE = SHARED_CASES / "c-5"
# a Yosys internal gate ($_AND_, $_NOT_, $_MUX_, $_DFF_P_, ...): one abc left unmapped
INTERNAL_GATE = re.compile(r"\$_\w*_")


def _yosys_case():
    """Case c-5: its design, its script (LIB stands for the library) and the committed cell
    libraries it names. A missing folder or file fails, naming it."""
    assert SHARED_CASES.is_dir(), f"cases folder {SHARED_CASES} missing (EVADE_CASES)"
    toml = YOSYS_CASE / "case.toml"
    assert toml.is_file(), f"case file {toml} missing"
    case = tomllib.loads(toml.read_text())
    design = YOSYS_CASE / case["input"]["design"]
    assert design.is_file(), f"case design {design} missing"
    named = [ROOT / lib for lib in case["input"]["libraries"] if lib.endswith(".lib")]
    return design, case["input"]["script"], named, case["expected"]


def _cell_names(lib: Path) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', lib.read_text(errors="replace"),
                      re.M)


def committed_cell_libraries(kit) -> list[Path]:
    """Every committed Liberty under libraries/, samples/ and tests/ that is a cell library:
    all its cells are kit cells (a macro library holds knowles_* cells)."""
    return [lib for folder in ("libraries", "samples", "tests")
            for lib in sorted((ROOT / folder).rglob("*.lib"))
            if _cell_names(lib) and all(n.startswith(kit.prefix) for n in _cell_names(lib))]


def yosys_maps(lib: Path, kit) -> tuple[bool, str]:
    """Case c-5's script on LIB, in a fresh short folder holding a copy of the design: (mapped,
    what Yosys did). Mapped: the case's exit status, no internal gate left in the script's last
    `stat`, and some kit cell in it."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys not on PATH"
    design, script, _, expected = _yosys_case()
    work = Path(tempfile.mkdtemp(prefix="ey", dir="/tmp"))   # abc hangs with a long TMPDIR
    try:
        shutil.copy(design, work / design.name)
        (work / "t").mkdir()
        p = subprocess.run([yosys, "-p", script.replace("LIB", str(Path(lib).resolve()))],
                           cwd=work, capture_output=True, text=True,
                           env={**os.environ, "TMPDIR": str(work / "t")})
    finally:
        shutil.rmtree(work, ignore_errors=True)
    log = p.stdout + p.stderr
    # the script's own `stat` is the log's last statistics once the script ran to its end
    # (synth prints one before abc)
    stat = log.rsplit("Printing statistics.", 1)[1] \
        if p.returncode == 0 and "Printing statistics." in log else ""
    internal = sum(int(n) for n, _ in re.findall(r"^\s*(\d+)\s+.*?(\$_\w*_)\s*$", stat, re.M))
    gates = sorted(set(INTERNAL_GATE.findall(stat)))
    ours = re.findall(rf"^\s*\d+\s+(?:\S+\s+)?{re.escape(kit.prefix)}\w+\s*$", stat, re.M)
    mapped = (p.returncode == expected["exit_status"] and bool(stat) and bool(ours)
              and internal == expected["unmapped_internal_gates"] and not gates)
    what = (f"{lib}: exit {p.returncode}, " + (
        f"internal gates {internal} {gates}, {len(ours)} kit cell kinds\n{stat}" if stat
        else f"no stat of the script\n{log[-1500:]}"))
    return mapped, what


def test_case_c5_maps_committed_cell_libraries(kit, evidence):
    """Case c-5 (issue 38) on every committed cell library, found by content (the libraries
    the case names among them): Yosys maps the case's design onto each."""
    _, _, named, _ = _yosys_case()
    libs = committed_cell_libraries(kit)
    results = {lib: yosys_maps(lib, kit) for lib in libs}
    failed = [what for ok, what in results.values() if not ok]
    evidence.record("ci.yosys_failed.committed", len(failed))
    assert set(named) <= set(libs), (named, libs)
    assert not failed, "\n\n".join(failed)


@pytest.mark.spice
def test_case_c5_maps_written_cell_library(run, kit, evidence):
    """Case c-5 on the cell library this run wrote: it holds the kit's synthesis cells, and
    Yosys maps the case's design onto it, no internal gate left."""
    lib = run["library"]
    mapped, what = yosys_maps(lib, kit)
    evidence.record("ci.yosys_failed.cells", int(not mapped))
    assert {kit.full_name(c) for c in kit.synthesis_cells} <= set(_cell_names(Path(lib)))
    assert mapped, what


def test_case_c5_fails_without_a_buffer(kit, tmp_path):
    """Planted: the committed sample cell library maps; a copy with its buffer cell removed
    fails the same check (ABC finds no buffer gate), so the check can fail."""
    sample = ROOT / "samples" / "sky130_fd_sc_hd_tt_evade_sample.lib"
    buf = kit.full_name("buf_1")
    assert buf in _cell_names(sample), f"{sample} holds no {buf}"
    mapped, what = yosys_maps(sample, kit)
    assert mapped, what
    planted = tmp_path / "no_buffer.lib"
    planted.write_text(sample.read_text().replace(kit.liberty_cell_text("buf_1", sample), "", 1))
    assert buf not in _cell_names(planted)
    mapped, what = yosys_maps(planted, kit)
    assert not mapped, what


def test_cells_command_adds_the_synthesis_cells(kit, capsys, tmp_path):
    """Every library `evade cells` writes (plain, --states, --states --driver-waveform) holds
    the kit's synthesis cells: the command adds them to CELLS, sorted and once, and says so
    (here before it stops on a cell the kit lacks, so no ngspice runs)."""
    from evade.cli import main
    from evade.cells.liberty import library_cells
    assert kit.synthesis_cells == ("buf_1", "inv_1", "nand2_1")
    assert library_cells(kit, ["xor2_1", "inv_1", "sky130_fd_sc_hd__inv_1"]) == \
        ["buf_1", "inv_1", "nand2_1", "xor2_1"]
    for flags in ([], ["--states"], ["--states", "--driver-waveform"]):
        capsys.readouterr()
        with pytest.raises(SystemExit) as e:
            main(["cells", *flags, "nosuch_1", "inv_1", "--out", str(tmp_path / "out"),
                  "--build", str(tmp_path / "build")])
        out, err = capsys.readouterr()
        assert e.value.code == 1 and "nosuch_1" in err, (flags, err)
        assert out.splitlines()[0] == (
            "cells: buf_1 inv_1 nand2_1 nosuch_1 (added the kit's synthesis cells buf_1, "
            "nand2_1: Yosys/ABC maps no design onto a library without a buffer and an "
            "inverter)"), (flags, out)


def test_committed_sample_reads_clean(kit):
    """The committed sample (the sample cells and the kit's synthesis cells): checker, OpenSTA
    zero messages (no ngspice)."""
    from evade import ROOT
    sample = ROOT / "samples" / "sky130_fd_sc_hd_tt_evade_sample.lib"
    from evade.cells.liberty import sample_cells
    counts = check_liberty(sample, kit)
    assert _cell_names(sample) == [kit.full_name(c) for c in sample_cells(kit)]
    assert counts["cells"] == len(sample_cells(kit))
    assert sta_messages(sample) == []


def test_a222oi_sessions_split_per_pin(kit, tmp_path):
    """a222oi_1 (Y = !(A1&A2 | B1&B2 | C1&C2)): a pin is sensitised when its partner is 1 and
    neither other pair is 11, i.e. 3 x 3 = 9 side states per pin, 54 in all; with more states
    than SPLIT_STATES the cell runs as one session per pin, each holding that pin's 9 states."""
    from evade.cells.char import SPLIT_STATES, plan_tables
    plans = plan_tables(kit, ["a222oi_1"], tmp_path, index_points=7)
    assert 54 > SPLIT_STATES
    assert sorted(p.session.name for p in plans) == sorted(
        f"a222oi_1_table_{p}" for p in ("A1", "A2", "B1", "B2", "C1", "C2"))
    for p in plans:
        assert len(p.arcs) == 9 and {a.pin for a in p.arcs} == {p.session.name.rsplit("_", 1)[1]}
        for a in p.arcs:
            side = dict(a.side)
            pairs = [("A1", "A2"), ("B1", "B2"), ("C1", "C2")]
            own = next(q for q in pairs if a.pin in q)
            assert side[own[1 - own.index(a.pin)]] == 1
            assert not any(side[x] and side[y] for x, y in pairs if (x, y) != own)


def test_index_study_measures_bilinear_error():
    """The index study's lookup error: zero on a function bilinear in (slew, load), and on
    |slew - load|-like ridge exactly the analytic midpoint error of linear interpolation."""
    from evade.cells.index_study import DENSE, Study
    x = np.geomspace(0.01, 1.5, DENSE)
    y = np.geomspace(0.0005, 0.1, DENSE)
    flat = 1.0 + np.outer(x, np.ones(DENSE)) * 2.0 + np.outer(np.ones(DENSE), y) * 3.0
    data = {"c": {"slews": x.tolist(), "loads": y.tolist(), "groups": {"A": {
        t: flat.tolist() for t in ("cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition")}}}}
    ends = (0, DENSE - 1)
    assert Study(data).errors(ends, ends).max() < 1e-12
    # quadratic in slew only: the lookup between two indices errs by (x-a)(b-x) at x
    quad = np.outer(x ** 2, np.ones(DENSE)) + 10.0
    data["c"]["groups"]["A"] = {t: quad.tolist() for t in data["c"]["groups"]["A"]}
    e = Study(data).errors(ends, ends).max()
    expect = max((xi - x[0]) * (x[-1] - xi) / (xi ** 2 + 10.0) for xi in x)
    assert e == pytest.approx(expect, rel=1e-9)


def test_stack_depth_from_subckt(kit):
    """Series transistors between a rail and the output, read from the kit's subckts, match
    each cell's logic: an inverter 1, two-input NAND/NOR and AOI21 2, AOI222 3 (its three
    PMOS in series). The settle window grows only past 2."""
    from evade.cells.deck import SETTLE, settle_time
    expect = {"inv_1": 1, "buf_1": 1, "nand2_4": 2, "nor2_1": 2, "a21oi_1": 2, "o21ai_4": 2,
              "a222oi_1": 3}
    assert {c: kit.stack_depth(c) for c in expect} == expect
    assert settle_time(kit, "nor2_1") == SETTLE
    assert settle_time(kit, "a222oi_1") == pytest.approx(1.5 * SETTLE)


@pytest.mark.spice
def test_a222oi_settles_at_its_largest_load(kit, tmp_path):
    """a222oi_1 pin A1, all 9 side states, at the table's largest load and slowest slew (where
    the 8 ns window left the output at 1.778 V): fresh ngspice, every output within 1 % of its
    rail before the next edge and at the end, else collect() raises naming deck and arc."""
    from evade.cells.char import collect
    from evade.cells.deck import plan_cell
    from evade.cells.grid import cell_index
    from evade.spice import run_pool, spiceinit_text
    slews, loads = cell_index(kit, "a222oi_1")
    plan = plan_cell(kit, "a222oi_1", tmp_path, slews[[0, -1]], loads[-1:], "settle",
                     capacitance=False, pin="A1")
    res = run_pool([plan.session], spiceinit_text(kit), 1, progress=False)
    arcs = collect(plan, res[plan.session.name], kit.conventions)
    assert len(arcs) == 9
    # the slow pull-up at 0.1 pF: a rise transition of nanoseconds, and positive
    rise = np.array([a.tables["rise_transition"] for a in arcs])
    assert (rise > 0).all() and rise.max() * kit.conventions.time_unit > 1e-9
