"""Effort fits against fresh ngspice runs (slow: runs ngspice)."""
import json
import subprocess
import sys

import numpy as np
import pytest

from evade import EvadeError
from evade.effort import fit as F
from evade.effort.sweep import plan_cell
from evade.kit import Kit
from evade.spice import run_pool, run_session, spiceinit_text
from conftest import modified_header

FIT_CELLS = ["inv_1", "nand2_1", "a21oi_1"]
# held-out points: h and slew values the fit never saw, inside the fitted range
HELD_H = (2.5, 5.0)
HELD_SLEWS = (0.08, 0.25)


@pytest.fixture(scope="module")
def fits(main_job):
    """The fits `make run` wrote afresh (the nine default cells, no paper decks)."""
    return json.loads((main_job / "effort_fits.json").read_text())


def test_fit_structure(fits):
    assert set(c.split("__")[-1] for c in fits["cells"]) >= set(FIT_CELLS)
    inv = fits["cells"]["sky130_fd_sc_hd__inv_1"]["A"]["edges"]
    # tau is set by inv_1: its g averages to 1 over the two edges
    assert np.mean([inv[e]["g"] for e in ("rise", "fall")]) == pytest.approx(1.0, abs=1e-6)
    for cell in fits["cells"].values():
        for arc in cell.values():
            for e in arc["edges"].values():
                assert e["points"] >= 20 and len(e["h"]) >= 5 and len(e["slews"]) >= 4


def test_predicts_unseen_points(kit, fits, tmp_path, evidence):
    """Fresh ngspice at held-out (h, slew): the model is within the max residual it reports
    (the effort fits are the model neither OpenSTA nor Yosys reads: played back here)."""
    plans = [plan_cell(kit, c, tmp_path, "sweep", efforts=HELD_H, slews=HELD_SLEWS)
             for c in FIT_CELLS]
    results = run_pool([p.session for p in plans], spiceinit_text(kit), progress=False)
    checked, outside = 0, []
    for p in plans:
        col = F.collect(p, results[p.session.name], kit.conventions.time_unit)
        for arc, a in col.items():
            if arc not in fits["cells"][p.cell]:
                continue  # the fit keeps one state per pin; held-out runs may have more
            for edge, d in a["edges"].items():
                pred = F.predict(fits, p.cell, arc, edge, d["h"], d["slew"])
                bound = fits["cells"][p.cell][arc]["edges"][edge]["residual"]["max_ps"]
                err = np.abs(pred - d["delay_ps"])
                outside += [(p.cell, arc, edge, float(e), bound) for e in err if e > bound]
                checked += len(err)
    evidence.record("effort.heldout_points", checked)
    evidence.record("effort.heldout_outside_residual", len(outside))
    assert not outside, outside
    assert checked >= 3 * 2 * 4


def test_thresholds_from_header_move_numbers(kit, tmp_path):
    """A modified copy of the kit's header must move the measured delays and transitions."""
    hdr = modified_header(kit, "header_thresholds_30_70.toml", tmp_path / "h.lib")
    moved = Kit(liberty_override=hdr)
    vals = {}
    for name, k in (("kit", kit), ("moved", moved)):
        p = plan_cell(k, "inv_1", tmp_path / name, "sweep", efforts=(2.0,), slews=(0.1,))
        r = run_session(p.session, spiceinit_text(k))
        col = F.collect(p, r, k.conventions.time_unit)["A"]["edges"]
        vals[name] = {e: (col[e]["delay_ps"][0], col[e]["transition_ps"][0]) for e in col}
        assert f"val={0.3 * 1.8:.6g}" in p.session.deck if name == "moved" else True
    for e in ("rise", "fall"):
        d0, t0 = vals["kit"][e]
        d1, t1 = vals["moved"][e]
        assert abs(d1 - d0) > 1.0, (e, d0, d1)
        # 30-70% spans 2/3 of the 20-80% span of a near-linear edge
        assert 0.5 < t1 / t0 < 0.85, (e, t0, t1)


def test_failed_measurement_names_point(kit, tmp_path):
    p = plan_cell(kit, "inv_1", tmp_path, "sweep", efforts=(1.0,), slews=(0.05,))
    # an output level the inverter never reaches: ngspice exits 0, the harness must not
    p.session.deck = p.session.deck.replace("targ v(out0) val=0.9 fall=1",
                                            "targ v(out0) val=2.5 fall=1")
    with pytest.raises(EvadeError, match=r"cell inv_1, arc A, point h=1 slew=0.05, cell_fall"):
        run_session(p.session, spiceinit_text(kit))


def test_ngspice_absent(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "/nonexistent/ngspice")
    p = plan_cell(kit, "inv_1", tmp_path, "sweep", efforts=(1.0,), slews=(0.05,))
    with pytest.raises(EvadeError, match="ngspice not found"):
        run_pool([p.session], spiceinit_text(kit), progress=False)


def _cli(args, env=None, cwd=None):
    import os
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "evade.cli", *args], capture_output=True,
                          text=True, env=e, cwd=cwd)


@pytest.mark.parametrize("args,env,message", [
    (["fit", "nand7_9"], {}, "cell 'nand7_9' not in kit"),
    (["fit", "inv_1"], {"PDK_ROOT": "/nonexistent"}, "kit sky130A not found"),
    (["fit", "inv_1"], {"NGSPICE": "/nonexistent/ngspice"}, "ngspice not found"),
])
def test_cli_bad_input(tmp_path, args, env, message):
    out = tmp_path / "out"
    r = _cli(args + ["--out", str(out), "--build", str(tmp_path / "b"), "--no-paper"], env)
    assert r.returncode != 0
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and message in lines[0], r.stderr
    assert not (out / "effort_fits.json").exists()


def test_help_on_every_command():
    for args in (["--help"], ["fit", "--help"]):
        r = _cli(args)
        assert r.returncode == 0 and "Usage" in r.stdout
