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


# ---- the trimmed model library (evade/spice/models.py) -----------------------------------

def _every_adder_cell_deck(kit) -> tuple[str, list, int]:
    """One transient: every cell the adder generator may use (each drive of the kit's
    [adder.cells]), all inputs on one pulse, each output on 5 fF; measured: each output at
    four instants and the supply's average current."""
    from evade.kit.kit import adder_cells
    vdd = kit.conventions.nom_voltage * kit.conventions.voltage_unit
    lines = ["* every adder cell, full against trimmed model library",
             f".lib {kit.path('model_lib')} {kit.desc['model_section']}",
             f".include {kit.path('cell_spice')}", f"VDD vdd 0 {vdd}",
             f"VIN in 0 pulse(0 {vdd} 0.1n 50p 50p 1n 2.2n)"]
    meas, n = [], 0
    for c in adder_cells(kit.name).values():
        for d in c["drives"]:
            cell = f"{c['stem']}_{d}"
            info = kit.cell(cell)
            nets = []
            for port in kit.subckt_ports(cell):
                if port == info.output.name:
                    nets.append(f"o{n}")
                elif port in kit.power_pins:
                    nets.append("vdd" if kit.power_pins[port] == "vdd" else "0")
                else:
                    nets.append("in")
            lines += [f"X{n} {' '.join(nets)} {cell}", f"C{n} o{n} 0 5f"]
            meas += [f"meas tran m{n}t{k} find v(o{n}) at={t}n" for k, t in
                     enumerate((0.12, 0.16, 1.14, 1.2))]
            n += 1
    meas.append("meas tran iavg avg i(VDD) from=0 to=2.4n")
    ids = [m.split()[2] for m in meas]
    lines += [".control", "tran 1p 2.4n"] + meas + [f'echo "RES {i} $&{i}"' for i in ids] \
        + [".endc", ".end"]
    return "\n".join(lines) + "\n", ids, n


def test_trimmed_model_library_gives_the_kits_values(kit, tmp_path):
    """Every adder cell under the trimmed library (what run_session gives ngspice) against
    the kit's library as installed (a direct ngspice run of the untrimmed deck): every
    measured value identical to the last printed digit."""
    import re
    import shutil
    import subprocess
    from evade.spice.runner import spiceinit_text
    deck, ids, n = _every_adder_cell_deck(kit)
    assert n >= 9
    r = run_pool([Session("trimmed", deck, {i: i for i in ids}, tmp_path / "t")],
                 spiceinit_text(kit), 1, progress=False)["trimmed"]
    on_disk = (tmp_path / "t" / "trimmed.sp").read_text()
    assert f"* models trimmed by evade/spice/models.py from: .lib {kit.path('model_lib')}" \
        in on_disk
    lib_line = [ln for ln in on_disk.splitlines() if ln.startswith(".lib ")]
    assert len(lib_line) == 1 and str(kit.path("model_lib")) not in lib_line[0]
    full = tmp_path / "f"
    full.mkdir()
    (full / ".spiceinit").write_text(spiceinit_text(kit))
    (full / "deck.sp").write_text(deck)
    p = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=full,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:]
    printed = dict(re.findall(r"^RES (\S+) (\S+)$", p.stdout, re.M))
    got = dict(re.findall(r"^RES (\S+) (\S+)$", r.log, re.M))
    assert set(printed) == set(got) == set(ids)
    assert got == printed
    # the outputs moved: the comparison is of waveforms, not of rails
    assert len({round(float(v), 3) for k, v in got.items() if k != "iavg"}) > 2


_LIB_TEXT = """* a small library
.lib tt
.param p1=1
.include "sub.spice"
.subckt top a b
xl a b leaf
.ends top
.subckt other a b
r1 a b 1
.ends other
.endl tt
"""


def _small_library(tmp_path, text=_LIB_TEXT, sub=".subckt leaf a b\nr1 a b {p1}\n.ends leaf\n"):
    (tmp_path / "sub.spice").write_text(sub)
    lib = tmp_path / "small.lib"
    lib.write_text(text)
    return lib


def test_trimming_keeps_what_a_deck_reaches(tmp_path, monkeypatch):
    """A deck instancing `top` keeps top and, through its body, leaf (from an included
    file), and every line outside a subcircuit; `other` goes."""
    from evade.spice.models import trimmed_deck
    monkeypatch.setenv("EVADE_MODEL_CACHE", str(tmp_path / "cache"))
    lib = _small_library(tmp_path)
    out = trimmed_deck(f"* d\n.lib {lib} tt\nx1 n1 0 top\n.end\n")
    path = out.splitlines()[2].split()[1]
    text = Path(path).read_text()
    assert ".subckt top" in text and ".subckt leaf" in text and ".param p1=1" in text
    assert ".subckt other" not in text and Path(path).parent == tmp_path / "cache"
    # a deck instancing only `other` keeps it and neither of the others
    text2 = Path(trimmed_deck(f".lib {lib} tt\nx1 n1 0 other\n").splitlines()[1]
                 .split()[1]).read_text()
    assert ".subckt other" in text2 and ".subckt top" not in text2


@pytest.mark.parametrize("case, text, sub, match", [
    ("no such section", _LIB_TEXT.replace(".lib tt", ".lib ss").replace(".endl tt", ".endl ss"),
     None, "no section 'tt'"),
    ("missing include", _LIB_TEXT.replace("sub.spice", "gone.spice"), None, "not found"),
    ("subckt without ends", _LIB_TEXT.replace(".ends other\n", ""), None, "has no .ends"),
])
def test_garbled_model_library_is_an_error(tmp_path, monkeypatch, case, text, sub, match):
    from evade.spice.models import trimmed_deck
    monkeypatch.setenv("EVADE_MODEL_CACHE", str(tmp_path / "cache"))
    lib = _small_library(tmp_path, text, *([sub] if sub else []))
    with pytest.raises(EvadeError, match=match):
        trimmed_deck(f".lib {lib} tt\nx1 n1 0 top\n")
    with pytest.raises(EvadeError, match="not found"):
        trimmed_deck(f".lib {tmp_path / 'nolib'} tt\nx1 n1 0 top\n")


def test_session_cpu_seconds_are_its_ngspice_process(tmp_path):
    """The CPU seconds a session reports (the unit of CI's host-speed yardstick) are its
    ngspice process's own: equal to this process's children's user + system time across the
    run (the run's only child), and above zero."""
    import resource
    from evade.spice.runner import _run_ngspice
    deck = tmp_path / "rc.sp"
    deck.write_text("* an RC network, a long transient\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n"
                    "R1 a b 1k\nC1 b 0 1p\n.tran 1p 0.3u\n"
                    ".meas tran vb find v(b) at=0.2u\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rc, log, cpu = _run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    child = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert rc == 0, log[-500:]
    assert cpu > 0.05 and abs(cpu - child) <= 0.01 * child + 0.01, (cpu, child)
