import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    from evade.kit import Kit
    return Kit()


# `make run` starts in the background as soon as the tests are collected, when one of them
# needs it: the main job runs beside the tests before its first reader instead of in front of
# it (CI's two cores are otherwise idle between and inside most tests). It runs exactly as a
# user runs it; only its start moves.
_MAIN_JOB: dict = {}


def _main_job_command(base: Path) -> list[str]:
    # `make run` exactly as the README gives it: the composed engine, the 8-bit (1,2,4)
    # adder's six points, each macro refereed by SPICE on the fixed arcs at the grid's first
    # and last points (slew and load both off the nominal at the last) and written only within
    # the referee's bound, with the adder's datasheet. The tests of the cone decks and Dask run
    # the SPICE engine's cone decks themselves (tests/test_cone.py); no test reads a macro of
    # the classic vectors, whose tables sit up to 40 % below a legal vector (issue 36)
    return ["make", "-C", str(ROOT), "run", f"OUT={base / 'out'}", f"BUILD={base / 'build'}"]


def _start_main_job(factory) -> None:
    if _MAIN_JOB:
        return
    base = factory.mktemp("main_job")
    env = dict(os.environ, EVADE_REFERENCES=str(base / "no-references-here"))
    log = open(base / "make_run.log", "w")
    _MAIN_JOB.update(base=base, log=log, proc=subprocess.Popen(
        _main_job_command(base), stdout=log, stderr=subprocess.STDOUT, text=True, env=env))


# Tests that keep one core busy for long (measured on two cores at dd76a73: the layout spine
# 92 s, the independent cell check's session 23 s, the macro deck's time-step and grid-point
# checks 35 s and 27 s at about 1.3 cores, the trimmed-library comparison 12 s) and read
# nothing of the main job: they run first, beside it, so that its two ngspice pools and
# these fill both cores. The order of the other tests is pytest's.
BESIDE_MAIN_JOB = ("tests/test_layout.py::", "tests/test_indep_cells.py::",
                   "tests/test_views.py::test_time_step_holds_at_slow_input_fast_output",
                   "tests/test_views.py::test_grid_point_does_not_depend_on_the_points_before",
                   "tests/test_spice.py::test_trimmed_model_library_gives_the_kits_values",
                   "tests/test_states.py::test_state_vectors_count_8bit")


def pytest_collection_modifyitems(config, items):
    first = [it for it in items if it.nodeid.startswith(BESIDE_MAIN_JOB)]
    items[:] = first + [it for it in items if not it.nodeid.startswith(BESIDE_MAIN_JOB)]


def pytest_collection_finish(session):
    if any("main_job" in getattr(it, "fixturenames", ()) for it in session.items):
        _start_main_job(session.config._tmp_path_factory)


def pytest_sessionfinish(session, exitstatus):
    proc = _MAIN_JOB.get("proc")
    if proc is not None and proc.poll() is None:    # no test waited for it (a failure, -x)
        proc.kill()
        proc.wait()
    if _FIGURES is not None:
        _FIGURES.write()


@pytest.fixture(scope="session")
def main_job(tmp_path_factory):
    """`make run` as a user runs it, with no references beside the repository (a bare
    clone): returns its OUT folder. Tests of the effort fits, the composed macros and their
    views read what it wrote afresh."""
    _start_main_job(tmp_path_factory)
    base, proc = _MAIN_JOB["base"], _MAIN_JOB["proc"]
    rc = proc.wait()
    _MAIN_JOB["log"].close()
    text = (base / "make_run.log").read_text()
    # `make run` fails when a composed macro misses its SPICE referee: that macro is left out
    # of the written views (named in not_written.json, its data and referee rows kept beside
    # them) and stands on the unmet list by name (row compose.make_run_written); the others
    # are written and tested. Any other failure fails every test that reads the main job.
    import json
    left = base / "out" / "views" / "w8" / "not_written.json"
    missed = json.loads(left.read_text()) if left.exists() else None
    last = [ln for ln in text.splitlines() if ln.strip()][-3:]
    referee_miss = missed and any(
        ln.startswith(f"error: {len(missed)} macro(s) not written, outside the referee's "
                      f"bound") for ln in last)
    _figure_log().record("compose.not_written", len(missed) if missed is not None else None,
                         "main_job")
    _figure_log().record("compose.not_written_cells",
                         "; ".join(f"{c}: {w}" for c, w in (missed or {}).items()) or "none",
                         "main_job")
    assert rc == 0 or referee_miss, text[-3000:]
    assert missed is not None, f"make run wrote no not_written.json: {text[-2000:]}"
    # the host-speed yardstick CI prints beside its wall time: `evade fit`'s sessions' CPU
    # seconds (from the kernel) spread over its jobs, which the tests running beside it do
    # not stretch as they stretch its wall; the wall is kept beside it
    import json
    run = json.loads((base / "out" / "effort_fits.json").read_text())["run"]
    _figure_log().record("ci.yardstick.fit_cpu_s", run["cpu_per_job_s"], "main_job")
    _figure_log().record("ci.yardstick.fit_wall_s", run["wall_s"], "main_job")
    _figure_log().record("ci.yardstick.fit_jobs", run["jobs"], "main_job")
    return base / "out"


@pytest.fixture(scope="session")
def composed_sample(kit, main_job, tmp_path_factory):
    """The committed sample's macro (8-bit (1,2,4) p1, ci grid) composed over the per-state
    cell library and, for the instances driven by cells, the driver-waveform library (the
    committed ones, read back by their deck hashes): (item, library, data, driven library).
    The composition is the main job's own (`make run` composes that circuit, p1 at the
    method's sizes, on the same libraries and grid; asserted here), not run twice."""
    import json
    from evade.sizing.run import load_fits
    from evade.views import run as R
    from evade.views.compose import cell_libraries
    sample = json.loads((ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json").read_text())
    fam = R.family(kit, load_fits(CASES / "effort_fits_sky130A_hd_tt.json"), 8,
                   [tuple(sample["fo"])])
    item = R.items_of(fam, ["p1"])[0]
    assert item.cell == sample["cell"] and list(item.point.s) == sample["s"]
    lib, driven = cell_libraries(kit, [item], tmp_path_factory.mktemp("state_lib"),
                                 progress=False)
    data = json.loads((main_job / "views" / "w8" / "data" / f"{item.cell}.json").read_text())
    assert data["engine"] == "composed" and data["s"] == sample["s"]
    assert (data["library_hash"], data["driven_library_hash"]) == \
        (lib.summary["hash"], driven.summary["hash"])
    assert [data["slews"], data["loads"]] == [sample["slews"], sample["loads"]]
    return item, lib, data, driven


def shared_cases() -> Path:
    """The folder of the cases the issues name (../shared/cases beside the repository, or
    EVADE_CASES): a missing folder fails the test that reads it, naming it."""
    d = Path(os.environ.get("EVADE_CASES", ROOT.parent / "shared" / "cases"))
    assert d.is_dir(), f"the shared cases folder {d} is missing (set EVADE_CASES)"
    return d


def shared_case(name: str) -> dict:
    """Case NAME's case.toml (e.g. 'c-2'), read from the shared cases folder."""
    path = shared_cases() / name / "case.toml"
    assert path.is_file(), f"case {name}: {path} is missing"
    return tomllib.loads(path.read_text())


def modified_header(kit, case: str, dest: Path) -> Path:
    """Write the kit's Liberty header with the case's attribute substitutions."""
    from evade.kit.kit import _header_text
    text = _header_text(kit.liberty)
    subs = tomllib.loads((CASES / case).read_text())["substitute"]
    for name, value in subs.items():
        text, n = re.subn(rf"(\b{name}\s*:\s*)[^;]+;", rf"\g<1>{value};", text)
        assert n == 1, f"{name} not found once in the kit header"
    dest.write_text(text)
    return dest


# ---- figures for the unmet list (spec.toml rows with source = "test") ------------------
_FIGURES = None


def _figure_log():
    global _FIGURES
    if _FIGURES is None:
        from evade.spec.evidence import FigureLog
        _FIGURES = FigureLog()
    return _FIGURES


@pytest.fixture
def evidence(request):
    """`evidence.record(key, value)`: a figure this test measured, for `evade unmet`. Record
    before asserting, so a failing figure is listed with its value."""
    log = _figure_log()

    class _Recorder:
        def record(self, key, value, keep="last"):
            log.record(key, value, request.node.nodeid, keep)
    return _Recorder()


