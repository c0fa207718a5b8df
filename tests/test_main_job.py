"""`make run`, the README's main job, in CI: it runs to the end with nothing beside the
repository but $PDK_ROOT (the references folder is pointed at nothing), and writes the models
afresh: effort fits from ngspice, the six composed macros' Liberty (each refereed by SPICE
before it was written), Verilog and SDF, and the adder's datasheet."""
import json

import pytest

from evade import EvadeError
from evade.spec.references import choi_table3
from evade.effort.report import fit_figures
from evade.effort.run import DEFAULT_CELLS

CELL = "knowles_w8_fo1_2_4_p1"


def test_main_job_writes_models_afresh(main_job, evidence):
    fits = json.loads((main_job / "effort_fits.json").read_text())
    f = fit_figures(fits, DEFAULT_CELLS)
    evidence.record("effort.cells_fitted", f["cells_fitted"])
    evidence.record("effort.tau_ps", f["tau_ps"])
    evidence.record("effort.worst_residual_pct", f["worst_residual_pct"])
    from evade.commands.views import _lib_name
    from evade.kit import Kit
    views = main_job / "views" / "w8"
    written = [main_job / "effort_fits.json", views / f"{_lib_name(Kit(), 8)}.lib",
               views / f"{CELL}.v", views / f"{CELL}.sdf"]
    # the datasheet needs all six points: none is written while a macro is left out
    # (test_main_job_datasheet_says_what_its_liberty_says records that for the unmet list)
    if not json.loads((views / "not_written.json").read_text()):
        written.append(views / "knowles_w8_fo1_2_4.md")
    # each written in this run: the referee's decks' logs beside them are this run's ngspice
    # sessions (the composition's OpenSTA logs sit in spice/compose)
    logs = list((views / "spice" / "referee").rglob("*.log"))
    evidence.record("ci.models_written", sum(p.is_file() and p.stat().st_size > 0
                                             for p in written) if logs else 0)
    assert f["cells_fitted"] == len(DEFAULT_CELLS), f
    assert all(p.is_file() for p in written), written
    assert logs and all("EVADE wall" in p.read_text() for p in logs)
    assert list(main_job.glob("*.png")), "the prefix-graph picture of `evade show`"


def test_main_job_reads_no_references(main_job, monkeypatch):
    """The fixture ran with EVADE_REFERENCES at a missing folder: any read of the papers
    would have failed the job. Make sure that is what the reader does."""
    monkeypatch.setenv("EVADE_REFERENCES", str(main_job / "nothing"))
    with pytest.raises(EvadeError, match="reference folder not found"):
        choi_table3()


def test_main_job_datasheet_says_what_its_liberty_says(main_job, evidence):
    """Case c-4, its first input: the datasheet `make run` writes names the Liberty of the
    same run and says how table points were chosen in the words of that Liberty's header
    (the composed engine's, tests/test_datasheet_rule.py check_pair)."""
    from conftest import shared_case
    from test_datasheet_rule import check_pair
    case = shared_case("c-4")
    (made,) = [i for i in case["input"] if i["run"] == "make run"]
    sheet, lib = (main_job.parent / made[k] for k in ("datasheet", "liberty"))
    # a datasheet needs all six points written: with a macro left out (outside its referee,
    # named in not_written.json) the run writes none, and the case's first input stands on
    # the unmet list (row views.case_c4_make_run) until every macro is written
    left = json.loads((main_job / "views" / "w8" / "not_written.json").read_text())
    evidence.record("case.c4.make_run_datasheet", int(sheet.exists()))
    if left:
        assert not sheet.exists(), f"a datasheet written with {sorted(left)} left out"
        return
    says = check_pair(sheet, lib)
    assert "electrical state classes, no screening" in says
