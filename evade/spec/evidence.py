"""Evidence for the unmet list (spec.toml): figures that tests measured in this run, and the
JSON summaries that long-run commands write beside their reports.

A summary names the commit whose code measured it and whether that code (evade/, templates/,
tcl/, pyproject.toml) had uncommitted changes; `evade unmet` takes only summaries measured on
committed code that is an ancestor of HEAD.
"""
from __future__ import annotations

import datetime
import json
import os
import subprocess
from pathlib import Path

from evade import ROOT

REPORTS = ROOT / "reports"
# figures recorded by the test suite in this run (conftest.py writes it at session end)
TEST_EVIDENCE = ROOT / "build" / "evidence" / "tests.json"
# CI's own wall time and cores (.ci/run writes it after the tests)
CI_EVIDENCE = ROOT / "build" / "evidence" / "ci.json"
CODE_PATHS = ("evade", "templates", "tcl", "pyproject.toml")


def _git(*args) -> str | None:
    try:
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return None
    return r.stdout.strip() if r.returncode == 0 else None


def git_state() -> dict:
    """The commit of the code that is measuring now, and whether that code is dirty."""
    commit = _git("rev-parse", "HEAD")
    dirty = _git("status", "--porcelain", "--", *CODE_PATHS)
    return {"commit": commit or "unknown", "code_dirty": bool(dirty) if dirty is not None
            else True}


def is_ancestor(commit: str, of: str = "HEAD") -> bool:
    """`commit` is `of` or one of its ancestors."""
    if not commit or commit == "unknown":
        return False
    try:
        r = subprocess.run(["git", "merge-base", "--is-ancestor", commit, of], cwd=ROOT,
                           capture_output=True, text=True)
    except FileNotFoundError:
        return False
    return r.returncode == 0


def summary_path(name: str, reports: Path | None = None) -> Path:
    return Path(reports or REPORTS) / f"{name}.summary.json"


def write_summary(report, figures: dict, command: str, state: dict | None = None,
                  name: str | None = None) -> Path:
    """REPORT's JSON summary beside it (reports/NAME.md -> reports/NAME.summary.json): the
    figures a long-run command measured, with the commit of the code that measured them.
    STATE: the git_state() taken when the run started (default: now)."""
    from evade.atomic import write_text
    path = Path(report).parent / f"{name or Path(report).stem}.summary.json"
    doc = {"report": Path(report).name, "command": command, **(state or git_state()),
           "date": datetime.date.today().isoformat(), "figures": figures}
    return write_text(path, json.dumps(doc, indent=1, sort_keys=True, default=_plain) + "\n")


def _plain(v):
    if hasattr(v, "item"):      # numpy scalars
        return v.item()
    if isinstance(v, (set, tuple)):
        return list(v)
    raise TypeError(f"not JSON: {type(v).__name__}")


class FigureLog:
    """Figures recorded by tests (`evidence.record(key, value)`), written once at the end."""

    def __init__(self, path: Path | None = None):
        self.path = Path(path or os.environ.get("EVADE_EVIDENCE", TEST_EVIDENCE))
        self.figures: dict[str, dict] = {}

    def record(self, key: str, value, test: str = "", keep: str = "last") -> None:
        """keep: 'last', or 'max' / 'sum' over every record of KEY in this run (several
        parametrised cases feeding one figure)."""
        if hasattr(value, "item"):
            value = value.item()
        old = self.figures.get(key)
        if old is not None and keep == "max":
            value = max(old["value"], value)
        elif old is not None and keep == "sum":
            value = old["value"] + value
        tests = (old["test"].split(" ") if old and keep != "last" else []) + [test]
        self.figures[key] = {"value": value, "test": " ".join(t for t in tests if t)}

    def write(self) -> Path | None:
        if not self.figures:
            return None
        from evade.atomic import write_text
        doc = {**git_state(), "date": datetime.date.today().isoformat(),
               "figures": self.figures}
        return write_text(self.path, json.dumps(doc, indent=1, sort_keys=True,
                                                default=_plain) + "\n")
