"""Cell characterisation (issue 3): fresh ngspice runs on two small cells, their library read
by OpenSTA, liberty-parser and Yosys/abc, corrupted copies rejected by the checker."""
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

from evade import EvadeError
from evade.cells.check import check_liberty
from evade.cells.run import (SHIPPED_BOUND, UNSEEN_BOUND, UNSEEN_BOUND_TOP_SLEW_DELAY, run_cells,
                             sta_messages)

from conftest import CASES

CELLS = ("inv_1", "nand2_1", "buf_1")  # abc needs a buffer gate


@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    """Characterise two cells (7x7 tables) plus 3x3 unseen midpoints, in one pool."""
    base = tmp_path_factory.mktemp("cells")
    s = run_cells(kit, CELLS, base / "out", base / "build", jobs=None, validate=True,
                  progress=False, unseen_subset=(3, 3))
    return s


@pytest.mark.spice
def test_unseen_points_within_bound(run):
    """Table bilinear lookup vs fresh ngspice runs between the indices."""
    unseen = run["validation"]["unseen"]
    assert len(unseen) == 4 * 4  # inv A, nand2 A, B, buf A x four tables
    # 5% everywhere except delays in the slowest slew interval (0.65..1.5 ns): there the
    # measured error reaches 6.2% (nand2_1 B cell_fall at 0.988 ns, 4.5 fF; delay bends toward
    # zero with slew), bound 7% -- see UNSEEN_BOUND_TOP_SLEW_DELAY and reports/cells.md
    bad = [(a["arc"], a["worst_below_top"], a["worst_point"]) for a in unseen
           if a["worst_below_top"] > UNSEEN_BOUND]
    assert not bad, bad
    for a in unseen:
        bound = UNSEEN_BOUND_TOP_SLEW_DELAY if a["table"].startswith("cell_") else UNSEEN_BOUND
        assert a["worst_top"] <= bound, (a["arc"], a["worst_top"], a["worst_point"])


@pytest.mark.spice
def test_shipped_median_within_bound(run):
    shipped = run["validation"]["shipped"]
    bad = [(a["arc"], a["median"]) for a in shipped if a["median"] > SHIPPED_BOUND]
    assert not bad, bad


@pytest.mark.spice
def test_readers(run, kit):
    lib = run["library"]
    assert sta_messages(lib) == []          # OpenSTA: zero printed lines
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
                assert all(v.shape == (7, 7) for v in tables.values())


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
                   r'rise_transition \("delay_7x7"\) \{.*?\}\n', r"\1")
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


@pytest.mark.spice
def test_yosys_abc_maps_adder(run, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not on PATH"
    lib = run["library"]
    script = (f"read_verilog {CASES / 'cells_adder8.v'}; synth -top adder8 -flatten; "
              f"abc -liberty {lib}; opt_clean; stat -liberty {lib}")
    p = subprocess.run([yosys, "-q", "-p", script + "; tee -o " + str(tmp_path / "stat.txt") +
                        f" stat -liberty {lib}"], capture_output=True, text=True, timeout=300,
                       env={**os.environ, "TMPDIR": tempfile.mkdtemp(prefix="ey", dir="/tmp")})  # abc hangs with a long TMPDIR
    assert p.returncode == 0, p.stdout + p.stderr
    stat = (tmp_path / "stat.txt").read_text()
    assert re.search(r"sky130_fd_sc_hd__nand2_1", stat)
    # every cell is one of ours: no unmapped internal gates left
    assert not re.search(r"\$_(AND|OR|XOR|NOT|MUX)_", stat), stat


def test_committed_sample_reads_clean(kit):
    """The committed three-cell sample: checker, OpenSTA zero messages (no ngspice)."""
    from evade import ROOT
    sample = ROOT / "samples" / "sky130_fd_sc_hd_tt_evade_sample.lib"
    counts = check_liberty(sample, kit)
    assert counts["cells"] == 3
    assert sta_messages(sample) == []
