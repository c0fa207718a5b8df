"""Committed reports say what a command that exists writes today (issue 39, case c-3).

1. Every `evade ...` command text in a report names a command of evade/cli.py with options
   and arguments it accepts. The command texts are: in reports/*.md, every inline code span,
   and every line of a fenced or indented code block, that starts with `evade` (or a path
   ending in /evade, e.g. .venv/bin/evade) followed by a space or its end; in
   reports/*.summary.json, the "command" field, which must be there and start so.
   Each is split as a POSIX shell splits it (shlex) and parsed by click's own parser against
   the command tree (`make_context`, so an unknown command, an unknown option, an option
   without its value, a missing required option or argument, an extra argument and a value
   its type refuses all fail). Only a file path's existence is not checked: a report's
   command ran on another machine.

   The rule for placeholders, strict:
   - A summary names the command that ran, literally: no placeholder, no bracket, no
     alternative, no shell syntax (`( ) ; & | < >` unquoted), nothing left out (`...`).
   - A Markdown report may show a synopsis; every part of it is checked:
     * `[ ... ]` (space-delimited, not nested) is an optional part: the command is checked
       without any of them, with each one alone and with all of them;
     * `a|b|c` is a choice: each alternative is checked;
     * a placeholder (an upper-case word such as W, FO or CELLS..., or `...`) stands for
       one value and is replaced by a valid example of the parameter it fills: a Choice's
       first choice, a number range's lower end (else 1), and the placeholder itself for
       text and paths. A placeholder where the command takes no value fails like any
       stray word. Any other shell syntax fails.
   - In a Markdown report, `evade NAME` alone (nothing after the name) refers to the
     command itself: the command must exist. Anything more is a command line, parsed whole.
   A failure names the report (and line) and the command text.

2. The plant section of reports/proof.md says, for every planted fault of the specification
   (spec.toml `plant.*` rows), what was planted, at the factor the specification states, and
   the test that plants it; for the a21oi fault that factor is tests/plants.py's
   A21OI_LENGTH_FACTOR and case c-3's `plant_factor_in_report`. `evade prove` measures no
   plant, so the section shows no measured figure (no decimal number, no percentage).

3. No report shows a plant at a factor other than the one its name and the specification
   state: a line naming a plant that shows a factor (x N, N-fold, doubled, tripled, ...) shows
   the specification's, and a table row for a plant whose specification states a factor
   states it.

The checker is tested on planted command texts (the case's named command, a command that
does not exist, a valid command and the synopsis forms). The case folder is
$EVADE_CASES/c-3 (default ../shared/cases/c-3 beside the repository); a missing case fails.
"""
import ast
import copy
import json
import math
import os
import re
import shlex
import tomllib
from pathlib import Path

import click

import plants as PL
from conftest import ROOT

REPORTS = ROOT / "reports"
CASE_DIR = Path(os.environ.get("EVADE_CASES", ROOT.parent / "shared" / "cases")) / "c-3"

EVADE = re.compile(r"^(?:\S*/)?evade(?=\s|$)")
PLACEHOLDER = re.compile(r"^(?:\.\.\.|[A-Z][A-Z0-9_]*(?:\.\.\.)?)$")
BRACKET = re.compile(r"(?<!\S)\[([^\[\]]+)\](?!\S)")
SHELL = set("();<>&|")


# ---- the command texts ----------------------------------------------------------------------
def markdown_commands(text: str) -> list[tuple[int, str]]:
    """(line, command text) of every `evade ...` in an inline code span (newlines in a span
    are spaces) or a line of a fenced or indented code block (a line ending in a backslash
    continued on the next)."""
    found, para, fence, prev_blank, cont = [], [], None, True, None

    def flush():
        if not para:
            return
        start, body = para[0][0], "\n".join(t for _, t in para)
        for m in re.finditer(r"(?<!`)(`+)(?!`)(.+?)(?<!`)\1(?!`)", body, re.S):
            span = " ".join(m.group(2).split())
            if EVADE.match(span):
                found.append((start + body.count("\n", 0, m.start()), span))
        para.clear()

    def code(n, stripped):
        nonlocal cont
        if cont is not None:
            found[cont] = (found[cont][0], found[cont][1][:-1].rstrip() + " " + stripped)
        elif EVADE.match(stripped.removeprefix("$ ")):
            found.append((n, stripped.removeprefix("$ ")))
            cont = len(found) - 1
        else:
            return
        cont = cont if found[cont][1].endswith("\\") else None

    for n, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if cont is not None and not (fence and stripped.startswith(fence)) and \
                (fence or line.startswith(("    ", "\t"))):
            code(n, stripped)
            continue
        cont = None
        if fence:
            if stripped.startswith(fence):
                fence = None
            else:
                code(n, stripped)
            continue
        if stripped.startswith(("```", "~~~")):
            flush()
            fence = stripped[:3]
            continue
        if not stripped:
            flush()
            prev_blank = True
            continue
        if (line.startswith("    ") or line.startswith("\t")) and prev_blank:
            flush()          # an indented code line (after a blank or another code line)
            code(n, stripped)
            continue
        para.append((n, line))
        prev_blank = False
    flush()
    return found


# ---- the checker ------------------------------------------------------------------------------
def _cli():
    from evade.cli import _register, cli
    _register()
    return cli


def _lex(text: str) -> list[str]:
    """Tokens as a POSIX shell splits them, shell operators (unquoted) as tokens of their own."""
    lx = shlex.shlex(text, posix=True, punctuation_chars=True)
    lx.whitespace_split = True
    return list(lx)


def _example(param, value: str) -> str:
    """A valid value of PARAM for the placeholder VALUE (the module's docstring)."""
    t = param.type if param is not None else None
    if isinstance(t, click.Choice):
        return str(t.choices[0])
    if isinstance(t, (click.IntRange, click.FloatRange)):
        return str(t.min if t.min is not None else t.max if t.max is not None else 1)
    if isinstance(t, (click.types.IntParamType, click.types.FloatParamType)):
        return "1"
    if isinstance(t, click.types.BoolParamType):
        return "true"
    return value


def _option(cmd, name: str):
    return next((p for p in cmd.params if isinstance(p, click.Option)
                 and (name in p.opts or name in p.secondary_opts)), None)


def _fill(tokens: list[str]) -> tuple[list[str], int | None]:
    """The tokens with every placeholder replaced by an example of the parameter it fills,
    and the index of the subcommand's token (the group's first word; None: there is none)."""
    cli = _cli()
    cmd, out, sub, n_args, i = cli, [tokens[0]], None, 0, 1
    while i < len(tokens):
        t = tokens[i]
        if cmd is None:                      # an unknown subcommand: click names it below
            out.append(t)
        elif t.startswith("-") and len(t) > 1 and t != "--":
            name, eq, val = t.partition("=")
            p = _option(cmd, name)
            takes = p is not None and not p.is_flag and not p.count
            if takes and eq:
                out.append(f"{name}={_example(p, val) if PLACEHOLDER.match(val) else val}")
            elif takes and i + 1 < len(tokens):
                v = tokens[i + 1]
                out += [t, _example(p, v) if PLACEHOLDER.match(v) else v]
                i += 1
            else:
                out.append(t)
        elif isinstance(cmd, click.Group):
            sub, cmd, n_args = len(out), cmd.commands.get(t), 0
            out.append(t)
        else:
            args = [p for p in cmd.params if isinstance(p, click.Argument)]
            p = args[min(n_args, len(args) - 1)] if args else None
            out.append(_example(p, t) if p is not None and PLACEHOLDER.match(t) else t)
            n_args += 1
        i += 1
    return out, sub


def _no_exists(cmd):
    """A copy of CMD whose path parameters do not ask for the path to exist."""
    cmd = copy.deepcopy(cmd)
    for p in cmd.params:
        if isinstance(p.type, click.Path):
            p.type.exists = False
    return cmd


def _parse(tokens: list[str]) -> str:
    """'' when click accepts the command line TOKENS (tokens[0] is evade), else why not."""
    cli = _cli()
    tokens, k = _fill(tokens)
    try:
        if k is None:
            # the group alone: only its --help names something that exists
            if not {"--help", "-h"} & set(tokens):
                return "names no evade command"
            cli.make_context("evade", tokens[1:])
            return "names no evade command"
        ctx = cli.make_context("evade", tokens[1:k + 1])
        _, sub, _ = cli.resolve_command(ctx, [tokens[k]])
        _no_exists(sub).make_context(tokens[k], tokens[k + 1:], parent=ctx)
    except click.exceptions.Exit as e:
        return "" if e.exit_code == 0 else f"exits {e.exit_code}"
    except click.ClickException as e:
        return e.format_message() if k is not None else "names no evade command"
    return ""


def _alternatives(tokens: list[str]) -> list[list[str]]:
    """Token lists with each `a|b|c` (an unquoted | between words) at each alternative in
    turn, the others at their first."""
    groups, i = [], 0
    while i < len(tokens):
        g = [tokens[i]]
        while i + 2 < len(tokens) and tokens[i + 1] == "|" and tokens[i + 2] not in SHELL:
            g.append(tokens[i + 2])
            i += 2
        groups.append(g)
        i += 1
    out = [[g[0] for g in groups]]
    for k, g in enumerate(groups):
        for alt in g[1:]:
            out.append([x[0] if j != k else alt for j, x in enumerate(groups)])
    return out


def command_problems(text: str, synopsis: bool = True) -> list[str]:
    """Why the command text TEXT is not a command evade accepts (empty: it is). SYNOPSIS:
    a Markdown report's text (placeholders, [optional] parts and a|b choices allowed and
    each checked); else a summary's, the command that ran, taken literally."""
    if not EVADE.match(text.strip()):
        return [f"'{text}' is not an evade command"]
    words = text.split()
    if synopsis and len(words) == 2 and not words[1].startswith("-"):
        # `evade NAME` alone in prose names the command: it must exist
        return [] if words[1] in _cli().commands else [f"no command '{words[1]}'"]
    groups = BRACKET.findall(text)
    base = BRACKET.sub(" ", text)
    if not synopsis and groups:
        return [f"a synopsis part [{groups[0]}] in a command that ran"]
    variants = [base] + [f"{base} {g}" for g in groups]
    if len(groups) > 1:
        variants.append(f"{base} {' '.join(groups)}")
    problems = []
    for v in variants:
        try:
            tokens = _lex(v)
        except ValueError as e:
            problems.append(f"'{v.strip()}': {e}")
            continue
        if any(t.startswith("[") or t.endswith("]") for t in tokens
               if not re.search(r"\w\[", t)):
            problems.append(f"'{v.strip()}': a bracket that is not an optional part")
            continue
        if not synopsis:
            bad = [t for t in tokens if (t and all(c in SHELL for c in t))
                   or PLACEHOLDER.match(t)]
            if bad:
                problems.append(f"'{v.strip()}': '{bad[0]}' is not part of a command that ran "
                                "(a placeholder or shell syntax)")
                continue
            lists = [tokens]
        else:
            lists = _alternatives(tokens)
        for toks in lists:
            bad = [t for t in toks if t and all(c in SHELL for c in t)]
            if bad:
                problems.append(f"'{' '.join(toks)}': shell syntax '{bad[0]}'")
                continue
            why = _parse(toks)
            if why:
                problems.append(f"'{' '.join(toks)}': {why}")
    return sorted(set(problems))


def report_problems(path: Path) -> list[str]:
    """'REPORT:LINE: `COMMAND`: why' for every command text of a report or summary that
    evade does not accept."""
    rel = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if path.name.endswith(".summary.json"):
        doc = json.loads(path.read_text())
        cmd = doc.get("command") if isinstance(doc, dict) else None
        if not isinstance(cmd, str):
            return [f"{rel}: no \"command\" naming the command that wrote it"]
        return [f"{rel}: `{cmd}`: {why}" for why in command_problems(cmd, synopsis=False)]
    return [f"{rel}:{n}: `{cmd}`: {why}"
            for n, cmd in markdown_commands(path.read_text())
            for why in command_problems(cmd)]


# ---- the case ---------------------------------------------------------------------------------
def _case() -> dict:
    path = CASE_DIR / "case.toml"
    assert CASE_DIR.is_dir(), f"case folder {CASE_DIR} not found (EVADE_CASES)"
    assert path.is_file(), f"{path} not found"
    return tomllib.loads(path.read_text())


def test_case_c3_checker_refuses_the_named_command():
    """The case's named command and other planted command texts fail the checker, each for
    its own reason; valid ones pass."""
    case = _case()
    named = case["input"]["named_command"]
    why = command_problems(named)
    assert why and any("--plant" in w for w in why), (named, why)
    assert command_problems(named, synopsis=False), named
    planted = {
        "evade no-such-command --width 8": "no-such-command",
        "evade no-such-command": "no-such-command",                   # a reference, too
        "evade prove [--plant all]": "--plant",                       # optional parts checked
        "evade prove --width": "--width",                             # value missing
        "evade prove --width eight": "eight",                         # value of the wrong type
        "evade characterise --fo 1,2,4 --point p1": "--width",        # required option missing
        "evade characterise --width 8 --fo 1,2,4 --grid default|full|huge": "huge",
        "evade unmet extra": "extra",                                 # no arguments taken
        "evade unmet --strict W": "W",                                # placeholder, no value
        "evade": "no evade command",
        # issue 36: no command writes macros of the classic vectors any more
        ".venv/bin/evade family --width 8 --jobs 6 --vectors classic": "classic",
    }
    for text, word in planted.items():
        why = command_problems(text)
        assert why and any(word in w for w in why), (text, why)
    for text in ("evade cells --validate --index-points 10 (20 cells)",
                 "evade layout --width 8 --fo 1,2,4 --point p1 --own-liberty ...",
                 "evade family --width W", "evade prove --width 8 [--width 16]",
                 "evade prove --width 8 | tee log"):
        assert command_problems(text, synopsis=False), text     # a summary names what ran
    for text in ("evade prove --width 8", "evade prove --width 8 --random 20 --seed 1",
                 "evade --scheduler tcp://HOST:PORT family --width 8",
                 "evade characterise --width W --fo FO --point P [--grid default|full|ci] "
                 "[--pins bus|bits]",
                 "evade cells --states [--driver-waveform] CELLS...",
                 ".venv/bin/evade family --width 8 --jobs 6 --vectors electrical",
                 "evade prove --help", "evade family"):
        assert not command_problems(text), (text, command_problems(text))
    assert not command_problems("evade prove --width 8 --random 20 --seed 1", synopsis=False)
    assert command_problems("evade family", synopsis=False)     # what ran, without --width


def test_case_c3_report_names_commands_that_exist():
    """The case's report names only commands evade accepts (`command_exists`)."""
    case = _case()
    report = ROOT / case["input"]["report"]
    assert report.is_file(), f"{report} not found"
    assert case["expected"]["command_exists"] is True
    problems = report_problems(report)
    assert not problems, "\n".join(problems)


def test_markdown_commands_found_in_spans_and_code():
    text = ("Made by `evade prove\n--width 8` and `evade/cells/grid.py`, not `evade_driver`.\n\n"
            "    .venv/bin/evade family --width 8\n\n```sh\n$ evade unmet\n"
            "evade cells --states \\\n    inv_1 nand2_1\nmake run\n```\n")
    assert markdown_commands(text) == [
        (1, "evade prove --width 8"), (4, ".venv/bin/evade family --width 8"),
        (7, "evade unmet"), (8, "evade cells --states inv_1 nand2_1")]


# ---- every report -----------------------------------------------------------------------------
def _reports(pattern: str) -> list[Path]:
    paths = sorted(REPORTS.glob(pattern))
    assert paths, f"no {pattern} under {REPORTS}"
    return paths


def test_every_report_names_commands_that_exist():
    problems = [p for path in _reports("*.md") for p in report_problems(path)]
    assert not problems, "commands the reports name that evade does not accept:\n" + \
        "\n".join(problems)


def test_every_summary_names_the_command_that_wrote_it():
    problems = [p for path in _reports("*.summary.json") for p in report_problems(path)]
    assert not problems, "summaries whose command evade does not accept as typed:\n" + \
        "\n".join(problems)


# ---- planted faults: what was planted, at which factor, by which test -----------------------
WORDS = {"halved": 0.5, "doubled": 2.0, "tripled": 3.0, "quadrupled": 4.0}
FACTOR = re.compile(r"(?<![\w.])(?:x|×)\s?(\d+(?:\.\d+)?)\b|\b(\d+(?:\.\d+)?)-?fold\b|"
                    r"\bfactor\s+(\d+(?:\.\d+)?)\b|\b(" + "|".join(WORDS) + r")\b", re.I)


def _factors(text: str) -> list[float]:
    out = []
    for m in FACTOR.finditer(text):
        num = next((g for g in m.groups()[:3] if g), None)
        out.append(float(num) if num else WORDS[m.group(4).lower()])
    return out


def _plant_rows() -> list[dict]:
    from evade.spec.unmet import load_spec
    return [r for r in load_spec() if r["id"].startswith("plant.")]


def _names_plant(text: str, name: str) -> bool:
    return re.search(rf"(?<![\w-]){re.escape(name)}(?![\w-])", text) is not None


def _test_exists(node: str, name: str) -> str:
    """'' when the pytest node id NODE (tests/FILE::FUNCTION or ...::FUNCTION[ID]) names a
    test function of a file under tests/ that plants NAME: the function's name names it
    (with - for _), or its parameter id starts with it and the file holds it as a string."""
    file, _, rest = node.partition("::")
    func, _, param = rest.partition("[")
    path = ROOT / file
    if not (file.startswith("tests/") and path.is_file()):
        return f"{file}: no such test file"
    src = path.read_text()
    funcs = {n.name for n in ast.walk(ast.parse(src)) if isinstance(n, ast.FunctionDef)}
    if not func.startswith("test_") or func not in funcs:
        return f"{file}: no test function {func}"
    if param:
        if not (param.endswith("]") and param.startswith(name) and f'"{name}"' in src):
            return f"{node}: its parameter does not name {name}"
    elif name not in func.replace("_", "-"):
        return f"{node}: the test's name does not name {name}"
    return ""


def test_specification_states_every_plant():
    """Each plant.* row says what it plants (`planted`, no measured figure) and which test
    plants it (`test`, an existing test whose name or parameter names the plant), and the
    factor it states (`factor`) agrees with its own words and its test's name (_xN)."""
    rows = _plant_rows()
    assert {r["id"].removeprefix("plant.") for r in rows} == set(PL.NAMES)
    problems = []
    for r in rows:
        name = r["id"].removeprefix("plant.")
        planted, test, factor = r.get("planted"), r.get("test"), r.get("factor")
        if not isinstance(planted, str) or not planted.strip():
            problems.append(f"{r['id']}: no `planted`")
        elif re.search(r"\d\.\d|%", planted) or "|" in planted:
            problems.append(f"{r['id']}: `planted` holds a figure or a '|': {planted}")
        if not isinstance(test, str) or not test.strip():
            problems.append(f"{r['id']}: no `test`")
        else:
            why = _test_exists(test, name)
            if why:
                problems.append(f"{r['id']}: {why}")
            m = re.search(r"_x(\d+(?:\.\d+)?)(?:\[|$)", test)
            if m and float(m.group(1)) != factor:
                problems.append(f"{r['id']}: test {test} says x{m.group(1)}, factor {factor}")
        if factor is not None:
            for where in ("planted", "text"):
                said = _factors(str(r.get(where, "")))
                if not said or any(f != factor for f in said):
                    problems.append(f"{r['id']}: `{where}` states {said or 'no factor'}, "
                                    f"`factor` {factor}")
    a21 = next(r for r in rows if r["id"] == "plant.a21oi-nmos-length")
    if a21.get("factor") != PL.A21OI_LENGTH_FACTOR:
        problems.append(f"plant.a21oi-nmos-length: factor {a21.get('factor')}, tests/plants.py "
                        f"A21OI_LENGTH_FACTOR {PL.A21OI_LENGTH_FACTOR}")
    assert not problems, "\n".join(problems)


def _section(text: str, title: str) -> str:
    m = re.search(rf"^## {re.escape(title)}\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    return m.group(1) if m else ""


def plant_section_problems(text: str, where: str) -> list[str]:
    """Why the proof report TEXT's "Planted faults" section does not say, for every plant of
    the specification, what was planted at its factor and the test that plants it, or shows
    a measured figure."""
    sec = _section(text, "Planted faults")
    if not sec.strip():
        return [f"{where}: no section \"Planted faults\""]
    rows = {}
    for line in sec.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")] \
            if line.strip().startswith("|") else []
        if cells and cells[0] and not set(cells[0]) <= set("-: "):
            rows.setdefault(cells[0], []).append(cells)
    problems = []
    rest = sec
    for r in _plant_rows():
        name = r["id"].removeprefix("plant.")
        got = rows.get(name)
        if not got or len(got) != 1 or len(got[0]) != 4:
            problems.append(f"{where}: plant {name}: not one row of plant | planted | factor "
                            f"| test ({len(got or [])} rows)")
            continue
        _, planted, factor, test = got[0]
        if not r.get("planted") or planted != r["planted"]:
            problems.append(f"{where}: plant {name}: planted '{planted}', the specification "
                            f"'{r.get('planted')}'")
        want = r.get("factor")
        shown = _factors(factor)
        if (want is None and shown) or (want is not None and shown != [want]):
            problems.append(f"{where}: plant {name}: factor '{factor}', the specification's "
                            f"{'x %g' % want if want is not None else 'none'}")
        if not r.get("test") or test != f"`{r['test']}`":
            problems.append(f"{where}: plant {name}: test {test}, the specification's "
                            f"{r.get('test')}")
        for s in (r.get("planted"), r.get("test"), factor):
            rest = rest.replace(s, "") if s else rest
    figures = re.findall(r"[-+]?\d+\.\d+|\d+(?:\.\d+)?\s*%", rest)
    if figures:
        problems.append(f"{where}: measured figures in the plant section, which `evade prove` "
                        f"does not measure: {figures[:6]}")
    return problems


def test_proof_report_states_each_plant_its_factor_and_test():
    """The committed reports/proof.md (case c-3's report) says what was planted at the
    specification's factor and which test plants it; the a21oi fault at A21OI_LENGTH_FACTOR,
    the case's `plant_factor_in_report`. Fails on a report made at another factor until
    `evade prove` (or `evade prove-report`) writes it again."""
    case = _case()
    want = case["expected"]["plant_factor_in_report"]
    assert want == PL.A21OI_LENGTH_FACTOR, (want, PL.A21OI_LENGTH_FACTOR)
    report = ROOT / case["input"]["report"]
    assert report.is_file(), f"{report} not found"
    text = report.read_text()
    problems = plant_section_problems(text, case["input"]["report"])
    row = [ln for ln in _section(text, "Planted faults").splitlines()
           if ln.strip().startswith("| a21oi-nmos-length |")]
    if not (len(row) == 1 and _factors(row[0].split("|")[3]) == [want]
            and "tests/test_plants.py::test_a21oi_nmos_length_x2" in row[0]):
        problems.append(f"{case['input']['report']}: the a21oi-nmos-length row does not say "
                        f"x {want:g} and tests/test_plants.py::test_a21oi_nmos_length_x2: {row}")
    assert not problems, "\n".join(problems)


def test_no_report_shows_a_plant_at_another_factor():
    """Every line of a report naming a plant that shows a factor shows the specification's;
    every table row for a plant whose specification states a factor states it."""
    spec = _plant_rows()
    rows = {r["id"].removeprefix("plant."): r.get("factor") for r in spec}
    words = [r["planted"] for r in spec if r.get("planted")]     # the specification's own
    problems = []
    for path in _reports("*.md"):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            for w in words:
                line = line.replace(w, "")
            for name, factor in rows.items():
                if not _names_plant(line, name):
                    continue
                where = f"{path.relative_to(ROOT)}:{n}: {name}"
                shown = _factors(line)
                if shown and (factor is None or any(f != factor for f in shown)):
                    problems.append(f"{where} shown at {shown}, the specification's "
                                    f"{'x %g' % factor if factor is not None else 'none'}")
                first = line.strip().strip("|").split("|")[0].strip()
                if line.strip().startswith("|") and first == name and factor is not None \
                        and not shown:
                    problems.append(f"{where}: a row that does not state its factor "
                                    f"(the specification's x {factor:g})")
    assert not problems, "\n".join(problems)


# ---- the template itself ----------------------------------------------------------------------
def _nan_section(width, fos=None, points="all six", random=False):
    """A proof section whose every figure is NaN (no number typed here): the template's
    words and commands are what is tested."""
    nan = math.nan
    m = {"points": nan, "median_delay": nan, "worst_delay": [nan, "a->b", "cell_rise"],
         "worst_transition": [nan, "a->b", "rise_transition"]}
    rnd = {"n": 2, "seed": 3, "sessions": nan, "wall": nan, "tol": nan, "worst": nan,
           "n_ok": 0, "macros": [["m", {"checks": nan, "worst_excess": nan,
                                        "worst": ["a->b", "cell_rise", nan, nan],
                                        "median_slack": nan,
                                        "worst_transition_excess": nan}]]} if random else None
    return {"width": width, "sessions": nan, "wall": nan, "macros": [["m", m]], "worst": nan,
            "n_ok": 0, "adders": 1, "points": points, "fos": fos, "random": rnd}


def test_proof_template_says_what_ran(tmp_path):
    """`evade prove` and `evade prove-report` render through evade/commands/check.py
    render_proof: its header names the widths and the gates of evade/spec/gates.py the run
    checks (with their values), each section names a command evade accepts, and the plant
    section passes the checks above."""
    from evade.commands.check import render_proof
    from evade.spec.gates import GATES
    none = tmp_path / "absent.json"
    for sections in ([], [_nan_section(8)],
                     [_nan_section(8, points="p1,p6", random=True),
                      _nan_section(16, fos="1,1,1,1;1,2,4,8")]):
        text = render_proof(sections, none, none)
        head = text.split("\n## ", 1)[0]
        named = re.findall(r"`([a-z_]+)` \((\S+) %", head)
        ran = {"unseen_macro"} | ({"random_excess"} if any(s["random"] for s in sections)
                                else set())
        assert {g for g, _ in named} == ran, head
        for g, pct in named:
            assert float(pct) == GATES[g].pct, (g, pct)
        for s in sections:
            assert f"{s['width']}" in head
        for g in set(GATES) - ran:
            assert f"`{g}`" not in head, g
        # every bound the header states is the value of a gate this run checks
        assert {float(x) for x in re.findall(r"(\d+(?:\.\d+)?) %", head)} <= \
            {GATES[g].pct for g in ran}, head
        problems = [f"{n}: `{c}`: {w}" for n, c in markdown_commands(text)
                    for w in command_problems(c)]
        assert not problems, "\n".join(problems)
        runs = [c for _, c in markdown_commands(text) if c.startswith("evade prove --width")]
        assert len(runs) == len(sections), runs
        for c, s in zip(runs, sections):
            assert not command_problems(c, synopsis=False), c
            assert ("--random" in c) == bool(s["random"]), c
            assert (s["fos"] or "") in c and ("--points" in c) == (s["points"] != "all six")
        assert not plant_section_problems(text, "rendered proof.md"), \
            "\n".join(plant_section_problems(text, "rendered proof.md"))
