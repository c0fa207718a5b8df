"""`make run`, the README's main job, in CI: it runs to the end with nothing beside the
repository but $PDK_ROOT (the references folder is pointed at nothing), and writes the models
afresh from ngspice: effort fits, the macro's Liberty, Verilog and SDF."""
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
    views = main_job / "views" / "w8"
    written = [main_job / "effort_fits.json", views / f"{CELL}.lib", views / f"{CELL}.v",
               views / f"{CELL}.sdf"]
    # each written in this run: the decks' logs beside them are this run's ngspice sessions
    logs = list((views / "spice").rglob("*.log"))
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
