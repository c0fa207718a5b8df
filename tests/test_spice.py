"""The ngspice harness: a session that did not exit cleanly is never read back as finished."""
from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from evade import EvadeError
from evade.spice.runner import Session, run_pool


def _fake_ngspice(path: Path, value: str, code: int) -> str:
    """A stand-in for ngspice that prints one RES line and exits with CODE."""
    path.write_text(f"#!/bin/sh\necho 'RES m0 {value}'\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_killed_session_is_not_reused(tmp_path, monkeypatch):
    s = Session("deck", "* deck\n.end\n", {"m0": "deck, arc x, point y"}, tmp_path / "w")
    # killed after printing its measurement (the OOM killer's exit -9 shows as 137 from sh)
    monkeypatch.setenv("NGSPICE", _fake_ngspice(tmp_path / "killed", "1e-10", 137))
    with pytest.raises(EvadeError, match="exit 137"):
        run_pool([s], "", 1, progress=False)
    # the rerun must run again, not read back the killed log's value
    monkeypatch.setenv("NGSPICE", _fake_ngspice(tmp_path / "clean", "2e-10", 0))
    r = run_pool([s], "", 1, progress=False, reuse=True)
    assert r["deck"].values["m0"] == pytest.approx(2e-10) and not r["deck"].reused
    # a clean log is read back: a failing binary is never started
    monkeypatch.setenv("NGSPICE", _fake_ngspice(tmp_path / "broken", "3e-10", 1))
    r = run_pool([s], "", 1, progress=False, reuse=True)
    assert r["deck"].values["m0"] == pytest.approx(2e-10) and r["deck"].reused


def test_log_of_an_earlier_deck_is_not_reused(tmp_path, monkeypatch):
    """A run of a new deck that is killed leaves no earlier deck's log behind it."""
    old = Session("deck", "* old deck\n.end\n", {"m0": "m0"}, tmp_path / "w")
    monkeypatch.setenv("NGSPICE", _fake_ngspice(tmp_path / "clean", "1e-10", 0))
    run_pool([old], "", 1, progress=False)
    new = Session("deck", "* new deck\n.end\n", {"m0": "m0"}, tmp_path / "w")
    # killed before it could print anything
    dies = tmp_path / "dies"
    dies.write_text("#!/bin/sh\nkill -9 $$\n")
    dies.chmod(dies.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("NGSPICE", str(dies))
    with pytest.raises(EvadeError, match="ngspice failed on deck"):
        run_pool([new], "", 1, progress=False)
    monkeypatch.setenv("NGSPICE", _fake_ngspice(tmp_path / "clean3", "3e-10", 0))
    assert run_pool([new], "", 1, progress=False, reuse=True)["deck"].values["m0"] == \
        pytest.approx(3e-10)


def test_default_jobs_follow_the_cores_this_process_may_use(monkeypatch):
    """Under `taskset -c 0,1` (CI's two cores) the pool must not size itself from the
    machine's core count."""
    from evade.spice import default_jobs
    monkeypatch.delenv("EVADE_JOBS", raising=False)
    allowed = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, {min(allowed)})
        assert default_jobs() == 1
        monkeypatch.setenv("EVADE_JOBS", "3")
        assert default_jobs() == 3
        assert default_jobs(2) == 2
    finally:
        os.sched_setaffinity(0, allowed)


def test_sessions_run_under_stated_iteration_limits(kit, tmp_path):
    """A session ends by ngspice's own counts (ITERATION_LIMITS), never by a clock: the
    limits reach ngspice through .spiceinit, as a real session reports them."""
    from evade.spice.runner import ITERATION_LIMITS, spiceinit_text
    deck = "* limits\nv1 a 0 1\nr1 a 0 1k\n.control\nop\noption\n.endc\n.end\n"
    s = Session("limits", deck, {}, tmp_path / "w")
    r = run_pool([s], spiceinit_text(kit), 1, progress=False)
    for name, value in ITERATION_LIMITS.items():
        assert f"{name} (" in r["limits"].log and \
            any(ln.split("=")[-1].strip() == str(value)
                for ln in r["limits"].log.splitlines() if ln.startswith(f"{name} (")), name


def test_no_clock_limits_in_the_code():
    """Limits are counts: no subprocess timeout and no seconds-based guard in evade/ or
    tests/ (a slow or busy machine fails nothing)."""
    import re
    root = Path(__file__).resolve().parent.parent
    hits = []
    for path in list((root / "evade").rglob("*.py")) + list((root / "tests").glob("*.py")):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#", 1)[0]
            if re.search(r"\btimeout\s*=|TIMEOUT|TimeoutExpired", code) and \
                    "re.search" not in code:
                hits.append(f"{path.relative_to(root)}:{n}")
    assert not hits, hits
