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
    # ENGINE=spice: the tests of the macro views, the cone decks and Dask read a macro from
    # ngspice runs of the adder (the reference engine); the composed engine is tested on the
    # same macro by tests/test_compose_sample.py. VECTORS=classic: the two classic vectors per input, not the worst over sensitising
    # states. The states method wrote the committed sample (this macro, 8-bit (1,2,4) p1, ci
    # grid) in 10,660 core-s on an 8-core 2.0 GHz host (317 candidates screened at two
    # corners, 5,900 core-s; 131 kept on the 2x2 grid), 89 min on two cores: more than CI's
    # 60 minutes allow. The 34 classic copies took 2,563 core-s there on the larger 4x4 grid.
    # The states method is proved in CI on that sample (tests/test_prove.py: random legal
    # vectors against its tables).
    return ["make", "-C", str(ROOT), "run", f"OUT={base / 'out'}", f"BUILD={base / 'build'}",
            "ENGINE=spice", "VECTORS=classic"]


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
    """`make run ENGINE=spice VECTORS=classic` as a user runs it, with no references beside
    the repository (a bare clone): returns its OUT folder. Tests of the effort fits and of
    the macro views read what it wrote afresh."""
    _start_main_job(tmp_path_factory)
    base, proc = _MAIN_JOB["base"], _MAIN_JOB["proc"]
    rc = proc.wait()
    _MAIN_JOB["log"].close()
    text = (base / "make_run.log").read_text()
    assert rc == 0, text[-3000:]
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
def composed_sample(kit, tmp_path_factory):
    """The committed sample's macro (8-bit (1,2,4) p1, ci grid) composed over the per-state
    cell library and, for the instances driven by cells, the driver-waveform library (the
    committed ones, read back by their deck hashes): (item, library, data, driven library).
    One composition for every test that reads it."""
    import json
    from evade.cells.library import state_library
    from evade.cells.waveform import kit_waveform
    from evade.sizing.run import load_fits
    from evade.views import run as R
    from evade.views.compose import compose, driven_cells
    sample = json.loads((ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json").read_text())
    fam = R.family(kit, load_fits(CASES / "effort_fits_sky130A_hd_tt.json"), 8,
                   [tuple(sample["fo"])])
    item = R.items_of(fam, ["p1"])[0]
    assert item.cell == sample["cell"] and list(item.point.s) == sample["s"]
    cells = sorted({d["cell"].removeprefix(kit.prefix) for _, d in item.adder.cells()})
    build = tmp_path_factory.mktemp("state_lib")
    lib = state_library(kit, cells, build, progress=False)
    driven = state_library(kit, driven_cells(kit, [item]), build, progress=False,
                           waveform=kit_waveform(kit))
    data = compose(kit, [item], lib, tmp_path_factory.mktemp("compose"), sample["grid"],
                   progress=False, driven=driven)[item.cell]
    return item, lib, data, driven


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


