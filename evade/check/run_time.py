"""`evade time-run`: `make run` as a new user runs it, timed (issue 27, item 4): a bare clone of
the committed code in a temporary folder, an empty HOME, only the kit's variables, pinned to
the given cores -> reports/make_run.md and reports/make_run.summary.json.

The figures: the wall of `make run` (install included), what it wrote (the macros, their
referee lines, the datasheet), and the host-speed yardstick beside it (`evade fit`'s ngspice
CPU seconds per job in that run): hosts here differ about 3x per core.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

from evade import ROOT, EvadeError
from evade.atomic import write_text

REPORT = ROOT / "reports" / "make_run.md"
# the variables a run may see besides PATH and LANG (as ../shared/tools/ci-fresh passes them)
PASSED = ("PDK_ROOT", "PDK", "FLOW_HOME", "PYTHON_EXE")


def run_clone(cores: str, make_args=(), echo=print) -> dict:
    """Clone HEAD, `make run` there under `taskset -c CORES`; returns the figures. Raises
    naming the log when make fails or writes no datasheet."""
    from evade.spec.evidence import git_state
    state = git_state()
    if state["code_dirty"]:
        raise EvadeError("the code has uncommitted changes: `evade time-run` times a clone of "
                         "HEAD, so commit first")
    work = Path(tempfile.mkdtemp(prefix="evade-time-run-"))
    subprocess.run(["git", "clone", "-q", str(ROOT), str(work / "main")], check=True)
    (work / "home").mkdir()
    env = {"PATH": os.environ["PATH"], "HOME": str(work / "home"),
           "LANG": os.environ.get("LANG", "C.UTF-8"),
           **{k: os.environ[k] for k in PASSED if k in os.environ}}
    cmd = ["taskset", "-c", cores, "make", "run", *make_args]
    echo(f"{' '.join(cmd)} in {work / 'main'}")
    t0 = time.perf_counter()
    with open(work / "make_run.log", "w") as log:
        p = subprocess.run(cmd, cwd=work / "main", env=env, stdout=log,
                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.perf_counter() - t0
    text = (work / "make_run.log").read_text()
    if p.returncode != 0:
        raise EvadeError(f"make run failed (exit {p.returncode}) after {wall:.0f} s; log "
                         f"{work / 'make_run.log'}")
    out = work / "main" / "out"
    sheets = sorted(out.glob("views/w8/knowles_w8_*.md"))
    if not sheets:
        raise EvadeError(f"make run wrote no datasheet; log {work / 'make_run.log'}")
    run = json.loads((out / "effort_fits.json").read_text())["run"]
    macros = sorted(p.stem for p in out.glob("views/w8/knowles_w8_*_p?.v"))
    referee = [ln.strip() for ln in text.splitlines()
               if re.match(r"\s+knowles_w8_\S+: \d+ table points, worst", ln)]
    return {"make_run_s": wall, "cores": len(cores.split(",")), "cores_list": cores,
            "yardstick_fit_cpu_s": run["cpu_per_job_s"], "yardstick_fit_jobs": run["jobs"],
            "fit_wall_s": run["wall_s"], "macros": len(macros), "datasheets": len(sheets),
            "referee_lines": referee, "log": str(work / "make_run.log"),
            "commit": state["commit"], "make_args": list(make_args)}


def write_report(f: dict, command: str) -> Path:
    from evade.spec.evidence import write_summary
    L = ["# `make run` timed", "",
         f"Made by `{command}` at {f['commit'][:7]}: a bare clone of that commit, an empty "
         f"HOME, `taskset -c {f['cores_list']}` ({f['cores']} cores), "
         "`" + " ".join(["make run", *f["make_args"]]) + "` as the README gives it.", "",
         f"- Wall, install included: **{f['make_run_s']:.0f} s** "
         f"({f['make_run_s'] / 60:.1f} min).",
         f"- Host-speed yardstick: `evade fit` {f['yardstick_fit_cpu_s']:.0f} s of ngspice CPU "
         f"per job on {f['yardstick_fit_jobs']} jobs (its wall {f['fit_wall_s']:.0f} s).",
         f"- Wrote {f['macros']} macros (Liberty, Verilog, SDF) and {f['datasheets']} "
         "datasheet(s); SPICE referee of each macro:", ""]
    L += [f"  - {x}" for x in f["referee_lines"]] or ["  - (none printed)"]
    write_text(REPORT, "\n".join(L) + "\n")
    figs = {k: f[k] for k in ("make_run_s", "cores", "yardstick_fit_cpu_s",
                              "yardstick_fit_jobs", "fit_wall_s", "macros", "datasheets")}
    return write_summary(REPORT, figs, command, {"commit": f["commit"], "code_dirty": False},
                         name="make_run")
