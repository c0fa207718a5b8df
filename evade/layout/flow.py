"""The layout spine of one adder-point: OpenROAD placement and routing, Magic DRC and
extraction, Netgen LVS, SPEF (ours from Magic, OpenRCX's), STA against extracted SPICE.
Each step runs a tool in its own folder with its own log and is timed; a step that fails
raises an error naming it and its log."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from evade import EvadeError

TCL_DIR = Path(__file__).resolve().parents[2] / "tcl"


@dataclass
class Step:
    name: str
    seconds: float
    log: Path
    facts: dict = field(default_factory=dict)


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise EvadeError(f"{name} not found on PATH (the layout spine needs it)")
    return path


def run_step(name: str, cmd: list[str], cwd: Path, stdin: str | None = None) -> Step:
    """Run one tool; its stdout+stderr go to cwd/<name>.log. Lines 'EVADE key value' are
    facts. A non-zero exit is an error naming the step and the log."""
    cwd.mkdir(parents=True, exist_ok=True)
    log = cwd / f"{name}.log"
    t0 = time.perf_counter()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, text=True,
                           input=stdin, env={**os.environ, "OMP_NUM_THREADS": "1"})
    secs = time.perf_counter() - t0
    facts = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("EVADE "):
            parts = line.split(None, 2)
            if len(parts) == 3:
                facts[parts[1]] = parts[2].strip()
    if p.returncode != 0:
        tail = "; ".join(log.read_text(errors="replace").strip().splitlines()[-3:])
        raise EvadeError(f"layout step {name} failed (exit {p.returncode}, log {log}): {tail}")
    return Step(name, secs, log, facts)

