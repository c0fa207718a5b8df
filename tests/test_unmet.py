"""The unmet list (spec.toml, `evade unmet`), the release guard, and the project's rules that
a test can hold: nothing skipped, CI's installs and its last word."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path


from evade.spec import unmet as B
from evade.spec.evidence import git_state

ROOT = Path(__file__).resolve().parent.parent


def _unmet(*args):
    return subprocess.run([sys.executable, "-m", "evade.cli", "unmet", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# ---- nothing skipped ---------------------------------------------------------------------

def test_no_test_can_skip():
    """An unbuilt figure is a row of the unmet list, never a skipped test; a missing tool
    fails its test."""
    words = re.compile(r"pytest\.skip|skipif|xfail|importorskip|mark\.skip")
    hits = []
    for path in sorted((ROOT / "tests").glob("*.py")):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if path.name == Path(__file__).name and "re.compile" in line:
                continue        # the pattern above
            if words.search(line.split("#", 1)[0]):
                hits.append(f"{path.name}:{n}: {line.strip()}")
    assert not hits, hits


# ---- the specification ---------------------------------------------------------------------------

def test_spec_covers_the_whole_specification():
    rows = B.load_spec()
    groups = {r["group"] for r in rows}
    assert {"Effort fits", "Generator", "Sizing", "Decks", "Views", "Proof", "Planted faults",
            "CI", "Next release", "Beyond"} <= groups
    ids = {r["id"] for r in rows}
    from plants import NAMES       # tests/plants.py, the deliberate test bugs
    assert {f"plant.{p}" for p in NAMES} <= ids           # a new plant needs its row
    for w in (8, 16, 32):
        assert {f"sizing.w{w}", f"views.w{w}.liberty", f"views.w{w}.verilog",
                f"views.w{w}.sdf", f"views.w{w}.datasheet", f"decks.w{w}"} <= ids
    assert {"next.w32", "next.magic", "next.wire_share", "next.sg13g2", "beyond.sky130.ss",
            "beyond.sky130.ff", "beyond.sg13g2.slow", "beyond.sg13g2.fast"} <= ids
    # the specification's limits, where the specification gives one
    bound = {r["id"]: {c["figure"] if isinstance(c["figure"], str) else c["figure"][0]:
                       c.get("max", c.get("min")) for c in r["check"]} for r in rows}
    assert bound["proof.cells.unseen"]["unseen_worst_pct"] == 5.0
    assert bound["proof.macros.w8"]["worst_delay_pct"] == 5.0    # issue 37: not the 10 % of paths
    assert bound["proof.shipped.plain"]["shipped_median_max_pct"] == 25.0
    assert bound["proof.shipped.extracted"]["shipped_median_max_pct"] == 10.0
    assert bound["ci.time"]["elapsed_s"] == 3600 and bound["ci.time"]["cores"] == 2


def _write_spec(path: Path, rows: list[dict]) -> Path:
    def val(v):
        if isinstance(v, str):
            return json.dumps(v)
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, list):
            return "[" + ", ".join(val(x) for x in v) + "]"
        if isinstance(v, dict):
            return "{ " + ", ".join(f"{k} = {val(x)}" for k, x in v.items()) + " }"
        return repr(v)
    text = "".join("[[row]]\n" + "".join(f"{k} = {val(v)}\n" for k, v in r.items()) + "\n"
                   for r in rows)
    path.write_text(text)
    tomllib.loads(text)
    return path


def _row(id_, source, check, **kw):
    return dict(id=id_, group="G", text=f"row {id_}", source=source, check=check, **kw)


def test_unmet_rows_and_their_figures(tmp_path):
    """Each way a row is unmet (figure past either bound, missing, not built, a summary of
    uncommitted code or of a commit outside this history, test figures of another commit)
    and a met row, with the figures printed and the count last."""
    head = git_state()["commit"]
    reports = tmp_path / "reports"
    reports.mkdir()

    def summary(name, figures, commit=head, dirty=False):
        (reports / f"{name}.summary.json").write_text(json.dumps(
            {"commit": commit, "code_dirty": dirty, "figures": figures}))
    summary("good", {"worst_pct": 9.99, "n": 30})
    summary("over", {"worst_pct": 10.01, "n": 30})
    summary("under", {"worst_pct": 1.0, "n": 29})
    summary("dirty", {"worst_pct": 1.0, "n": 30}, dirty=True)
    summary("alien", {"worst_pct": 1.0, "n": 30}, commit="0" * 40)
    tests_json = tmp_path / "tests.json"
    tests_json.write_text(json.dumps({"commit": head, "figures": {
        "t.a": {"value": 0}, "t.b.w8": {"value": 2}, "t.b.w16": {"value": 3}}}))
    chk = [{"figure": "worst_pct", "max": 10.0}, {"figure": "n", "min": 30}]
    rows = [_row("met", "report:good", chk),
            _row("over", "report:over", chk),
            _row("under", "report:under", chk),
            _row("dirty", "report:dirty", chk),
            _row("alien", "report:alien", chk),
            _row("absent", "report:absent", chk),
            _row("unbuilt", "report:absent", chk, built=False),
            _row("test_met", "test", [{"figure": "t.a", "max": 0}]),
            _row("test_sum", "test", [{"figure": ["t.b.w8", "t.b.w16"], "combine": "sum",
                                       "max": 4}]),
            _row("test_missing", "test", [{"figure": "t.c", "max": 0}]),
            _row("comparison", "report:good", [{"figure": "worst_pct"}])]
    spec = _write_spec(tmp_path / "spec.toml", rows)
    ev = B.Evidence(tests_json, tmp_path / "ci.json", reports)
    st = {s.id: s for s in B.statuses(spec, ev)}
    assert {k for k, s in st.items() if s.met} == {"met", "test_met", "comparison"}
    assert "worst_pct above 10.0" in st["over"].why and "worst_pct = 10.01" in st["over"].figures
    assert "n below 30" in st["under"].why
    assert "uncommitted" in st["dirty"].why
    assert "not in this history" in st["alien"].why
    assert "no " in st["absent"].why and st["unbuilt"].why.startswith("not built")
    assert "t.b.* = 5" in st["test_sum"].figures and "above 4" in st["test_sum"].why
    assert "no figure t.c" in st["test_missing"].why
    # `since`: a report measured before the design change the row depends on is no evidence
    parent = subprocess.run(["git", "rev-parse", "HEAD~1"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    summary("old", {"worst_pct": 1.0, "n": 30}, commit=parent)
    since = [_row("since_old", "report:old", chk, since=head, since_why="the change"),
             _row("since_new", "report:good", chk, since=parent),
             _row("since_same", "report:good", chk, since=head)]
    st2 = {s.id: s for s in B.statuses(_write_spec(tmp_path / "since.toml", since), ev)}
    assert not st2["since_old"].met and "before" in st2["since_old"].why \
        and "the change" in st2["since_old"].why
    assert st2["since_new"].met and st2["since_same"].met
    # test figures from another commit are not this run's
    tests_json.write_text(json.dumps({"commit": "1" * 40, "figures": {"t.a": {"value": 0}}}))
    st = {s.id: s for s in B.statuses(spec, B.Evidence(tests_json, None, reports))}
    assert not st["test_met"].met and "not HEAD" in st["test_met"].why
    # the command: exit 0, every row printed, the count last; --strict refuses
    tests_json.write_text(json.dumps({"commit": head, "figures": {"t.a": {"value": 0}}}))
    met_only = _write_spec(tmp_path / "met.toml", [rows[0]])
    r = subprocess.run([sys.executable, "-c", (
        "import sys; from evade.spec import evidence as E; "
        f"E.REPORTS = __import__('pathlib').Path({str(reports)!r}); "
        "from evade.cli import main; main(sys.argv[1:])"), "unmet", "--spec", str(spec),
        "--tests", str(tests_json)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert lines[-1] == f"unmet: 8 of {len(rows)} rows"
    assert any(ln.split()[:2] == ["met", "met"] for ln in lines)
    assert sum(ln.lstrip().startswith("UNMET") for ln in lines) == 8
    r = _unmet("--spec", spec, "--tests", tests_json, "--strict")
    assert r.returncode == 1 and "no release" in r.stderr
    del met_only


def test_accuracy_gates_fail_ci(tmp_path):
    """Issue 35: a figure of this run judged by an accuracy gate (evade/spec/gates.py
    `accuracy`) that misses it, or is missing, makes `evade unmet` (the last step of
    .ci/run) exit non-zero, naming the row; one such row among rows that pass is enough, on
    each side of a two-sided gate and for a one-sided one. Rows that are only unmet (a report's
    figure, a bound of its own, a miss a check must catch, a row not built) leave it at 0."""
    from conftest import shared_case
    assert shared_case("c-6")["expected"]["accuracy_rows_fail_ci"] is True
    head = git_state()["commit"]
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "long.summary.json").write_text(json.dumps(
        {"commit": head, "code_dirty": False, "figures": {"w_pct": 6.0}}))
    tests_json = tmp_path / "tests.json"
    figs = {"in_pct": 4.99, "over_pct": 5.01, "under_pct": -5.01, "excess_pct": 5.01,
            "count": 1, "caught_pct": 4.0}
    tests_json.write_text(json.dumps({"commit": head, "figures": {
        k: {"value": v} for k, v in figs.items()}}))
    ok = [_row("inside", "test", [{"figure": "in_pct", "gate": "unseen_macro"}]),
          _row("report", "report:long", [{"figure": "w_pct", "gate": "unseen_macro"}]),
          _row("own_bound", "test", [{"figure": "count", "max": 0}]),
          _row("past", "test", [{"figure": "caught_pct", "gate": "random_excess",
                                 "past": True}]),
          _row("unbuilt", "report:absent", [{"figure": "w_pct", "gate": "unseen_cell"}],
               built=False)]
    bad = {"over": [{"figure": "over_pct", "gate": "unseen_macro"}],
           "under": [{"figure": "under_pct", "gate": "composed_referee"}],
           "excess": [{"figure": "excess_pct", "gate": "random_excess"}],
           "missing": [{"figure": "nowhere_pct", "gate": "unseen_cell"}]}

    def run(rows):
        spec = _write_spec(tmp_path / "spec.toml", rows)
        return subprocess.run([sys.executable, "-c", (
            "import sys; from evade.spec import evidence as E; "
            f"E.REPORTS = __import__('pathlib').Path({str(reports)!r}); "
            "from evade.cli import main; main(sys.argv[1:])"), "unmet", "--spec", str(spec),
            "--tests", str(tests_json)], capture_output=True, text=True, cwd=ROOT)
    r = run(ok)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unmet: 4 of 5 rows" in r.stdout and "MISSED" not in r.stdout
    for name, chk in bad.items():
        r = run(ok + [_row(name, "test", chk)])
        assert r.returncode != 0, (name, r.stdout)
        assert f"accuracy gate(s) missed by this run: {name}" in r.stderr, r.stderr
        assert any(ln.split()[:2] == ["MISSED", name] for ln in r.stdout.splitlines())


# ---- the release guard -------------------------------------------------------------------

def _release_repo(tmp_path: Path) -> Path:
    repo = tmp_path / "repo"
    repo.mkdir()
    for f in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / f, repo / f)
    (repo / "stamp").write_text("")      # newer than pyproject.toml: no venv is built here
    git = ["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    subprocess.run([*git, "add", "Makefile", "pyproject.toml"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "base"], check=True)
    return repo


def _make_release(repo: Path, flags: str):
    env = {"PATH": subprocess.os.environ["PATH"], "HOME": str(repo),
           "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", **{k: v for k, v in subprocess.os.environ.items()
                                            if k in ("PDK_ROOT", "LANG")}}
    return subprocess.run(["make", "-C", str(repo), "release", "VERSION=9.9.9",
                           f"BIN={ROOT / '.venv' / 'bin'}", "STAMP=stamp",
                           f"UNMET_FLAGS={flags}"], capture_output=True, text=True, env=env)


def _version(repo: Path) -> str:
    return tomllib.loads((repo / "pyproject.toml").read_text())["project"]["version"]


def test_release_refused_while_a_row_is_unmet(tmp_path):
    spec = _write_spec(tmp_path / "spec.toml", [
        _row("open", "report:absent", [{"figure": "x", "max": 0}])])
    repo = _release_repo(tmp_path)
    before = _version(repo)
    r = _make_release(repo, f"--spec {spec} --tests {tmp_path / 'none.json'}")
    assert r.returncode != 0, r.stdout + r.stderr
    assert "no release" in r.stdout + r.stderr
    assert _version(repo) == before
    assert subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True,
                          text=True).stdout.strip() == ""
    # with every row met the same target bumps the version and tags
    tests_json = tmp_path / "tests.json"
    tests_json.write_text(json.dumps({"commit": git_state()["commit"],
                                      "figures": {"x": {"value": 0}}}))
    spec = _write_spec(tmp_path / "met.toml", [_row("done", "test", [{"figure": "x",
                                                                        "max": 0}])])
    r = _make_release(repo, f"--spec {spec} --tests {tests_json}")
    assert r.returncode == 0, r.stdout + r.stderr
    assert _version(repo) == "9.9.9"
    assert subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True,
                          text=True).stdout.split() == ["v9.9.9"]


def test_no_version_bump_while_the_list_holds_rows():
    """While rows are unbuilt (the list cannot be empty), the version is the one of the last
    release tag, or of the first commit when there is none."""
    assert any(r.get("built") is False for r in B.load_spec())
    tags = subprocess.run(["git", "-C", str(ROOT), "tag", "-l", "v*", "--sort=-v:refname"],
                          capture_output=True, text=True).stdout.split()
    ref = tags[0] if tags else subprocess.run(
        ["git", "-C", str(ROOT), "rev-list", "--max-parents=0", "HEAD"], capture_output=True,
        text=True).stdout.split()[-1]
    then = subprocess.run(["git", "-C", str(ROOT), "show", f"{ref}:pyproject.toml"],
                          capture_output=True, text=True)
    assert then.returncode == 0, then.stderr
    assert tomllib.loads(then.stdout)["project"]["version"] == \
        tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]


# ---- CI ----------------------------------------------------------------------------------

def test_ci_installs_what_it_uses_and_ends_with_the_list():
    text = (ROOT / ".ci" / "run").read_text()
    for pkg in ("ngspice", "iverilog", "yosys", "netgen-lvs", "klayout", "python3-venv"):
        assert re.search(rf":{re.escape(pkg)}\b", text), pkg
    for tool in ("sta", "magic"):
        assert re.search(rf"command -v {tool} .*\|\| \{{ echo \"error:", text), tool
    assert text.index("make test") < text.index("evade unmet")
    ignored = (ROOT / ".gitignore").read_text().split()
    assert {"*.spef", "*.def", "*.log", "build/", "out/"} <= set(ignored)
