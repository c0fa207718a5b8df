"""Thin ngspice batch harness: render a deck, run one session, read RES lines.

A session prints `RES <id> <value>` after every measurement. ngspice exits 0 even when a
`.meas` fails, so a missing/empty RES value, a `failed!` line or an `Error:` line is turned
into an error that names what the measurement was (cell, arc, edge, point).
"""
from __future__ import annotations

import contextlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from evade import TEMPLATES, EvadeError

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, trim_blocks=True,
                          lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **ctx) -> str:
    return _ENV.get_template(template).render(**ctx)


# Every session ends by ngspice's own counts, never by a clock: the operating point within
# ITL1 Newton iterations (then the decks' gmin/source stepping, a bounded number of steps),
# each transient timepoint within ITL4 iterations (else the step is cut, and a step below
# ngspice's minimum aborts the run with an error). These are ngspice 45's defaults, stated
# here so every deck runs under the same written limits; a slow or busy machine changes no
# count, so no run fails for being slow.
ITERATION_LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10}


def spiceinit_text(kit) -> str:
    """The kit's own spinit settings, one solver thread per session (8 parallel sessions ran
    ~8x slower without it here) and the iteration limits."""
    lines = [ln for ln in kit.path("spinit").read_text().splitlines()
             if ln.strip() and not ln.lstrip().startswith("*")]
    limits = " ".join(f"{k}={v}" for k, v in ITERATION_LIMITS.items())
    return "\n".join(lines + ["set num_threads=1", f"option {limits}", ""])


@dataclass
class Session:
    """One ngspice run. `labels` maps a measurement id to a human-readable description."""
    name: str
    deck: str
    labels: dict[str, str]
    workdir: Path
    cost: float = 0.0   # relative run time estimate, for scheduling only


@dataclass
class SessionResult:
    name: str
    values: dict[str, float]
    wall: float
    load_time: float
    tran_time: float
    log: str = field(repr=False, default="")
    reused: bool = False      # read back from an earlier run's log (reused_result)
    # the ngspice process's own CPU seconds (user + system, from the kernel at its exit):
    # unlike the wall, and ngspice's own analysis times (elapsed, measured: 1.47 s alone and
    # 2.94 s with a second run on the same core), not stretched by other work on the cores
    cpu: float = float("nan")


_RES = re.compile(r"^RES\s+(\S+)\s*(\S*)\s*$", re.M)
_FAILED = re.compile(r"meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)


def ngspice_binary() -> str:
    exe = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if not exe:
        raise EvadeError("ngspice not found on PATH (set NGSPICE or install ngspice)")
    return exe


def default_jobs(jobs: int | None = None) -> int:
    """JOBS, else EVADE_JOBS, else the cores this process may run on (taskset and cgroup
    cpusets count: os.cpu_count() gave 8 under `taskset -c 0,1`, and 8 macro sessions of
    2.2 GB on a machine meant for 2)."""
    return jobs or int(os.environ.get("EVADE_JOBS", 0)) or len(os.sched_getaffinity(0)) or 1


def disk_deck(session: Session) -> str:
    """The deck ngspice reads: the session's deck with its model library trimmed to the
    subcircuits it reaches (evade/spice/models.py; the same values, a 30x faster load)."""
    from evade.spice.models import trimmed_deck
    return trimmed_deck(session.deck)


def run_session(session: Session, spiceinit: str) -> SessionResult:
    session.workdir.mkdir(parents=True, exist_ok=True)
    (session.workdir / ".spiceinit").write_text(spiceinit)
    deck = session.workdir / f"{session.name}.sp"
    # an earlier run's log beside this deck would be read back as this deck's result if this
    # run were killed before writing its own
    (session.workdir / f"{session.name}.log").unlink(missing_ok=True)
    deck.write_text(disk_deck(session))
    t0 = time.perf_counter()
    returncode, log, cpu = _run_ngspice(deck)
    wall = time.perf_counter() - t0
    # the wall time goes into the log too, so a report read back from logs keeps it; only a
    # clean exit gets the wall line that --reuse-logs reads as "ran to the end" (a session
    # killed by the OOM killer, exit -9, once had it and was read back as finished)
    end = (f"EVADE wall {wall:.3f} s" if returncode == 0
           else f"EVADE failed: exit {returncode} after {wall:.3f} s")
    (session.workdir / f"{session.name}.log").write_text(log + f"\n{end}\n")
    if returncode != 0:
        tail = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["(no output)"]
        raise EvadeError(f"ngspice failed on deck {deck} (exit {returncode}): {tail[0]}")
    r = result_from_log(session.name, log, session.labels, deck, wall)
    r.cpu = cpu
    return r


def _run_ngspice(deck: Path) -> tuple[int, str, float]:
    """(exit code, stdout then stderr, CPU seconds) of `ngspice -b DECK` in its folder. The
    child is reaped by os.wait4, which gives its own resource use (a process-wide
    RUSAGE_CHILDREN would mix in the children of other threads, e.g. a Dask worker's)."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        proc = subprocess.Popen([ngspice_binary(), "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=err, stdin=subprocess.DEVNULL, text=True)
        try:
            _, status, ru = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return proc.returncode, out.read() + err.read(), ru.ru_utime + ru.ru_stime


def result_from_log(name: str, log: str, labels: dict[str, str], deck, wall: float
                    ) -> SessionResult:
    """Measurements and ngspice's own load/transient times from one session log. The
    transient time is the sum of every `rusage trantime` the deck printed: each is the time
    since the start or the last `reset` (macro decks reset before every grid point), and the
    `rusage all` at the start prints 0."""
    values = parse_results(log, labels, deck)
    load = re.search(r"Netlist loading time\s*=\s*([0-9.eE+-]+)", log)
    trans = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    return SessionResult(name, values, wall,
                         float(load.group(1)) if load else float("nan"),
                         sum(float(t) for t in trans) if trans else float("nan"), log)


def logged_wall(log: str) -> float:
    """Wall time run_session wrote at the end of a session log (nan if absent)."""
    m = re.search(r"^EVADE wall ([0-9.]+) s$", log, re.M)
    return float(m.group(1)) if m else float("nan")


def parse_results(log: str, labels: dict[str, str], deck) -> dict[str, float]:
    for m in _FAILED.finditer(log):
        mid = m.group(1)
        raise EvadeError(f"measurement failed in deck {deck}: {labels.get(mid, mid)}")
    err = re.search(r"^Error:.*$", log, re.M)
    if err:  # ngspice keeps going after most errors; a result next to one is not trusted
        before = _RES.findall(log[:err.start()])
        where = f" (after {labels.get(before[-1][0], before[-1][0])})" if before else ""
        raise EvadeError(f"ngspice error in deck {deck}: {err.group(0).strip()}{where}")
    values: dict[str, float] = {}
    for mid, val in _RES.findall(log):
        try:
            x = float(val)
        except ValueError:
            raise EvadeError(f"measurement gave no value in deck {deck}: "
                             f"{labels.get(mid, mid)}") from None
        if not math.isfinite(x):      # float() reads 'nan' and 'inf' as numbers
            raise EvadeError(f"measurement gave {val} in deck {deck}: {labels.get(mid, mid)}")
        if mid in values:             # every measurement is printed once; two are not one
            raise EvadeError(f"measurement printed twice in deck {deck}: "
                             f"{labels.get(mid, mid)}")
        values[mid] = x
    missing = [m for m in labels if m not in values]
    if missing:
        err = re.search(r"^Error:.*$", log, re.M)
        raise EvadeError(f"measurement missing in deck {deck}: {labels[missing[0]]}"
                         + (f" ({err.group(0)})" if err else ""))
    return values


def reused_result(session: Session) -> SessionResult | None:
    """The result of an earlier run of exactly this deck, read back from its log (None if the
    deck text differs or the log is missing or incomplete)."""
    deck = session.workdir / f"{session.name}.sp"
    log_path = session.workdir / f"{session.name}.log"
    if not (deck.exists() and log_path.exists() and deck.read_text() == disk_deck(session)):
        return None
    log = log_path.read_text()
    wall = logged_wall(log)
    if wall != wall:   # no wall line: the run did not finish
        return None
    r = result_from_log(session.name, log, session.labels, deck, wall)
    r.reused = True
    return r


@contextlib.contextmanager
def executor(jobs: int, scheduler: str | None = None):
    """A concurrent.futures executor: the local process pool, or, when a Dask scheduler is
    named (`evade --scheduler tcp://host:port ...`, EVADE_SCHEDULER), Dask distributed's
    executor on it. Dask's workers need the same paths (a shared file system), ngspice and
    $PDK_ROOT; each session still writes its own folder and log, and a session lost with its
    worker is run again by Dask, never read back half-done (its log has no wall line)."""
    scheduler = scheduler or os.environ.get("EVADE_SCHEDULER")
    if not scheduler:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            yield pool
        return
    try:
        from distributed import Client
    except ImportError:
        raise EvadeError("--scheduler needs Dask distributed (pip install distributed)") \
            from None
    try:
        client = Client(scheduler)
    except OSError as e:
        raise EvadeError(f"Dask scheduler {scheduler}: {e}") from None
    try:
        # pure=False: two sessions are never one task, whatever their arguments hash to
        yield client.get_executor(pure=False)
    finally:
        client.close()


def run_pool(sessions: list[Session], spiceinit: str, jobs: int | None = None,
             progress: bool = True, reuse: bool = False,
             scheduler: str | None = None) -> dict[str, SessionResult]:
    """Pool over sessions, one ngspice process each (local processes, or Dask workers when a
    scheduler is named). With reuse, a session whose identical deck already ran to
    completion is read back from its log instead."""
    from tqdm import tqdm
    jobs = default_jobs(jobs)
    jobs = max(1, min(jobs, len(sessions)))
    ngspice_binary()
    results: dict[str, SessionResult] = {}
    if reuse:
        for s in list(sessions):
            r = reused_result(s)
            if r is not None:
                results[s.name] = r
        sessions = [s for s in sessions if s.name not in results]
        if not sessions:
            return results
        jobs = max(1, min(jobs, len(sessions)))
    # longest decks first so the slowest session doesn't start last
    order = sorted(sessions, key=lambda s: -s.cost)
    with executor(jobs, scheduler) as pool:
        futs = {pool.submit(run_session, s, spiceinit): s for s in order}
        bar = tqdm(total=len(sessions), desc="ngspice sessions", unit="deck",
                   disable=not progress, leave=False)
        try:
            for fut in as_completed(futs):
                r = fut.result()
                results[r.name] = r
                bar.update(1)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
        finally:
            bar.close()
    return results


def scratch_dir(base: Path | None, name: str) -> Path:
    base = Path(base) if base else Path(tempfile.mkdtemp(prefix="evade-"))
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d
