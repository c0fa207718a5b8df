"""docs/measurements.md "Results so far" says what each committed report holds (issue 46,
case c-10): a line that disagrees with its report fails CI.

The rule, checked on the section's text against the reports themselves (the independent
reference; nothing here is typed from a report):

1. The section is there and holds at least one list item (a line starting "- ", with the
   indented lines after it). An empty or missing section fails.
2. Each item names its reports as code spans `reports/NAME` (one or more); each named
   report is a Markdown (.md) or JSON (.json) file that exists.
3. Each item names, as a code span starting `evade `, a command that every report it names
   names (so a report written again by another command leaves its line behind).
4. Every double-quoted passage of an item is found verbatim in one of the item's reports.
   Verbatim after this normalisation of both sides, and nothing more: runs of white space
   (line wrapping) are one space, and the Markdown marks `*` and backtick are dropped (a
   code span inside a quotation is read as its text). A quotation is not empty and the
   quotation marks pair up.
5. Every other code span of an item (a macro, a cell, a commit, a command) is found verbatim,
   the same way, in one of the item's reports.
6. No figure stands outside a quotation or a code span: no digit, and no number written as a
   word (one, two, ..., twenty, thirty, ..., hundred, thousand, million, dozen). Text of the
   section outside its items (a paragraph) follows this rule too and may hold no quotation.
7. Every Markdown report in reports/ is named by an item (the section is what each
   committed report holds).

A failure names the report (or the item, when it names none) and why. The checker is run on
the committed section (which must pass) and on copies of it with deliberate test bugs
planted: case c-10's two stale lines, and the cases just past each rule.
"""
from __future__ import annotations

import re
from pathlib import Path

from conftest import ROOT, shared_case

DOCS = ROOT / "docs" / "measurements.md"
TITLE = "Results so far"

NUMBER_WORDS = re.compile(
    r"\b(zero|one|two|three|four|five|six|seven|eight|nine|ten|eleven|twelve|thirteen|"
    r"fourteen|fifteen|sixteen|seventeen|eighteen|nineteen|twenty|thirty|forty|fifty|sixty|"
    r"seventy|eighty|ninety)\b|\b(hundred|thousand|million|dozen)s?\b", re.I)
CODE = re.compile(r"(?<!`)(`+)(?!`)(.+?)(?<!`)\1(?!`)", re.S)
MARK = "\ue000"           # stands for a code span while quotations are read (no digit in it)


# ---- the checker ------------------------------------------------------------------------------
def norm(text: str) -> str:
    """TEXT with white space runs as one space and the Markdown marks * and ` dropped."""
    return " ".join(text.replace("*", "").replace("`", "").split())


def section(doc: str, title: str = TITLE) -> str | None:
    """The body of the level-2 section TITLE of the Markdown DOC (None: there is none)."""
    m = re.search(rf"^## {re.escape(title)}[ \t]*\n(.*?)(?=^## |\Z)", doc, re.M | re.S)
    return m.group(1) if m else None


def blocks(body: str) -> list[tuple[bool, str]]:
    """(is a list item, text) of every item and paragraph of a section body."""
    out: list[list] = []
    for line in body.splitlines():
        if not line.strip():
            if out and not out[-1][0]:
                out.append([False, ""])           # a blank line ends a paragraph
            continue
        if re.match(r"[-*] ", line):
            out.append([True, line[2:]])
        elif out and (out[-1][0] and line[:1].isspace() or not out[-1][0] and out[-1][1]):
            out[-1][1] += "\n" + line
        else:
            out.append([False, line])
    return [(item, text) for item, text in out if text.strip()]


def _label(text: str) -> str:
    return " ".join(text.split())[:60]


def block_problems(text: str, is_item: bool, root: Path) -> tuple[list[str], set[str]]:
    """Why the item (or paragraph) TEXT breaks the rule, and the reports it names."""
    spans = [" ".join(m.group(2).split()) for m in CODE.finditer(text)]
    bare = CODE.sub(MARK, text)
    named = [s for s in spans if s.startswith("reports/")]
    who = ", ".join(named) if named else f"item '{_label(text)}'"
    problems: list[str] = []
    reports: dict[str, str] = {}
    for rel in named:
        path = root / rel
        if path.suffix not in (".md", ".json"):
            problems.append(f"{rel}: not a Markdown or JSON report")
        elif not path.is_file():
            problems.append(f"{rel}: the report named is missing")
        else:
            reports[rel] = norm(path.read_text())
    if is_item and not named:
        problems.append(f"{who}: names no report (a code span `reports/NAME`)")
    if not is_item and named:
        problems.append(f"{who}: a paragraph naming a report (each report has its list item)")

    def found(passage: str) -> bool:
        return any(norm(passage) in t for t in reports.values())

    # quotations (a code span inside one is read as its text); an unpaired mark's text
    # is read as outside any quotation
    parts = bare.split('"')
    if len(parts) % 2 == 0:
        problems.append(f"{who}: quotation marks that do not pair up")
        parts = parts[:-2] + [parts[-2] + parts[-1]]
    k = iter(spans)
    outside, loose = "", []
    for i, part in enumerate(parts):
        inner = [next(k) for _ in range(part.count(MARK))]
        if i % 2 == 0:
            outside += part
            loose += inner
            continue
        quote = part
        for t in inner:
            quote = quote.replace(MARK, t, 1)
        if not norm(quote):
            problems.append(f"{who}: an empty quotation")
        elif not is_item:
            problems.append(f"{who}: a quotation outside an item naming its report: "
                            f"\"{norm(quote)}\"")
        elif reports and not found(quote):
            problems.append(f"{who}: \"{norm(quote)}\" is not in the report")
    # code spans outside quotations
    for s in loose:
        if s.startswith("reports/"):
            continue
        if not is_item:
            if re.search(r"\d", s) or NUMBER_WORDS.search(s):
                problems.append(f"{who}: a figure in a code span outside an item: `{s}`")
        elif reports and not found(s):
            problems.append(f"{who}: `{s}` is not in the report")
    # the command that wrote it
    if is_item:
        commands = [s for s in spans if re.match(r"(?:\S*/)?evade\s", s)]
        for rel, t in reports.items():
            if not any(norm(c) in t for c in commands):
                problems.append(f"{rel}: the item names no command the report names "
                                f"(a code span `evade ...` found in it)")
    # figures outside quotations and code spans
    for m in re.finditer(r"\S*\d\S*", outside):
        problems.append(f"{who}: a figure outside any quotation: '{m.group(0)}'")
    for m in NUMBER_WORDS.finditer(outside):
        problems.append(f"{who}: a number outside any quotation: '{m.group(0)}'")
    return problems, set(named)


def section_problems(doc: str, root: Path = ROOT, every_report: bool = True) -> list[str]:
    """Why the "Results so far" section of the Markdown DOC disagrees with the reports under
    ROOT (empty: it agrees). EVERY_REPORT: each reports/*.md must be named (rule 7)."""
    body = section(doc)
    if body is None:
        return [f"no section \"{TITLE}\""]
    found = blocks(body)
    if not any(item for item, _ in found):
        return [f"section \"{TITLE}\" holds no item naming a report"]
    problems, named = [], set()
    for item, text in found:
        p, n = block_problems(text, item, root)
        problems += p
        named |= n
    if every_report:
        for path in sorted((root / "reports").glob("*.md")):
            rel = path.relative_to(root).as_posix()
            if rel not in named:
                problems.append(f"{rel}: a committed report no item of \"{TITLE}\" names")
    return problems


# ---- deliberate test bugs (each on a copy of the section's text) -------------------------------
def item_of(doc: str, report: str) -> str:
    """The text of the item of DOC's section whose first named report is REPORT."""
    for item, text in blocks(section(doc) or ""):
        spans = [m.group(2) for m in CODE.finditer(text)]
        if item and spans and spans[0] == report:
            return text
    raise AssertionError(f"no item of \"{TITLE}\" starts with `{report}`")


def with_item(doc: str, report: str, new: str) -> str:
    """Deliberate test bug (helper): a copy of DOC whose item for REPORT reads NEW."""
    old = item_of(doc, report)
    body = section(doc)
    assert body.count(old) == 1
    return doc.replace(body, body.replace(old, new), 1)


def stale_claim(doc: str, report: str, says: str, how: str) -> str:
    """Deliberate test bug: a copy of DOC whose item for REPORT keeps its report and command
    and says SAYS instead of what it says now. HOW: "as written"; "one quotation" (SAYS in
    quotation marks); "each figure quoted" (every stretch of SAYS between brackets, commas
    and semicolons that holds a digit in quotation marks of its own)."""
    spans = [m.group(2) for m in CODE.finditer(item_of(doc, report))]
    cmd = next(s for s in spans if s.startswith("evade"))
    if how == "one quotation":
        says = f'"{says}"'
    elif how == "each figure quoted":
        says = re.sub(r"[^(),;]*\d[^(),;]*",
                      lambda m: re.sub(r"^(\s*)(.*?)(\s*)$", r'\1"\2"\3', m.group(0)), says)
    else:
        assert how == "as written", how
    return with_item(doc, report, f"`{report}` (`{cmd}`): {says}.")


def quotations(text: str) -> list[re.Match]:
    """The double-quoted passages of an item's TEXT outside its code spans (group 1: the
    passage), in order."""
    masked = CODE.sub(lambda m: MARK * len(m.group(0)), text)
    return list(re.finditer(r'"([^"]*)"', masked))


def changed_digit(text: str, report: str) -> str:
    """Deliberate test bug: TEXT with one digit of a quotation changed by one (9 becomes 8),
    the first such change whose passage the normalised REPORT text does not hold."""
    for q in quotations(text):
        for d in re.finditer(r"\d", q.group(1)):
            k = q.start(1) + d.start()
            n = int(text[k])
            new = text[:k] + str(n + 1 if n < 9 else n - 1) + text[k + 1:]
            if norm(new[q.start(1):q.end(1)]) not in report:
                return new
    raise AssertionError(f"no quoted figure to change in: {text}")


# ---- the tests --------------------------------------------------------------------------------
def test_results_so_far_agrees_with_every_report():
    """The committed section: every item names existing reports and a command of each, every
    quotation and code span is in its report, no figure outside them, every report named."""
    problems = section_problems(DOCS.read_text())
    assert not problems, "\n".join(problems)


def test_case_c10_stale_lines_fail_naming_their_report():
    """Case c-10: each stale line of the case (`docs_says`), planted into a copy of the
    section in place of what it says of its report, fails the check naming that report:
    as written (its figures outside any quotation), as one quotation and with each stretch
    holding a figure quoted (not in the report);
    the committed section no longer says it, and says what the case finds the report holds."""
    case = shared_case("c-10")
    doc = DOCS.read_text()
    assert not section_problems(doc)
    expected = case["expected"]
    assert {e["report"] for e in expected} == {"reports/proof.md", "reports/views.md"}
    for e in expected:
        report, says = e["report"], e["docs_says"]
        assert (ROOT / report).is_file(), report
        assert norm(says) not in norm(section(doc)), f"the section still says: {says}"
        for how in ("as written", "one quotation", "each figure quoted"):
            planted = stale_claim(doc, report, says, how)
            assert planted != doc and says.split()[-1] in planted
            problems = section_problems(planted)
            assert problems and all(p.startswith(report) for p in problems), \
                (report, how, problems)
        # what the case finds the report holds, read from the report: its names (a macro, an
        # arc, a commit) and its passages in single quotes are in the report and in the line
        holds = e["report_holds"]
        names = re.findall(r"[\w\[\]>-]*[A-Za-z][\w\[\]>-]*\d[\w\[\]>-]*", holds)
        passages = re.findall(r"'([^']+)'", holds)
        assert names, holds
        text, line = norm((ROOT / report).read_text()), norm(item_of(doc, report))
        for s in names + passages:
            assert s in text, f"case c-10: '{s}' is not in {report}"
            assert s in line, f"the section's line for {report} does not say '{s}'"


def test_planted_lines_just_past_the_rule():
    """Each rule on a copy of the committed section: the exact line passes, the line past the
    rule by the least fails, naming the report."""
    doc = DOCS.read_text()
    assert not section_problems(doc)

    def fails(planted: str, word: str, who: str):
        problems = section_problems(planted)
        assert any(p.startswith(who) and word in p for p in problems), (who, word, problems)

    # every item: a quoted figure changed by one digit fails, naming the item's report
    items = [t for item, t in blocks(section(doc)) if item]
    assert items
    for line in items:
        reps = [m.group(2) for m in CODE.finditer(line) if m.group(2).startswith("reports/")]
        assert not section_problems(with_item(doc, reps[0], line))
        text = "\n".join(norm((ROOT / r).read_text()) for r in reps)
        fails(with_item(doc, reps[0], changed_digit(line, text)), "is not in the report",
              reps[0])

    rep = "reports/proof.md"
    line, text = item_of(doc, rep), norm((ROOT / rep).read_text())
    quotes = [q for q in quotations(line) if re.search(r"\d", q.group(1))]
    assert len(quotes) > 1, line
    q = quotes[0]
    # line wrapping is not a difference; a word left out is
    assert " " in q.group(1)
    rewrapped = line[:q.start(1)] + q.group(1).replace(" ", "\n  ", 1) + line[q.end(1):]
    assert not section_problems(with_item(doc, rep, rewrapped))
    words = q.group(1).split()
    shorter = " ".join(words[:1] + words[2:])
    assert norm(shorter) not in text
    fails(with_item(doc, rep, line[:q.start(1)] + shorter + line[q.end(1):]),
          "is not in the report", rep)
    # a figure out of its quotation fails; the same passage quoted passes; a number in words
    assert not section_problems(with_item(doc, rep, f'{line} ("{q.group(1)}")'))
    fails(with_item(doc, rep, f"{line} ({q.group(1)})"), "a figure outside any quotation", rep)
    fails(with_item(doc, rep, line + " (thirty macros)"), "a number outside any quotation", rep)
    # a code span that is in the report passes; the same with a digit changed fails
    span = next(s for s in (m.group(2) for m in CODE.finditer(line))
                if re.search(r"\d", s) and not s.startswith(("reports/", "evade")))
    assert norm(span) in text
    assert not section_problems(with_item(doc, rep, f"{line} (`{span}`)"))
    other = next(v for n in "0123456789" for v in [re.sub(r"\d", n, span, count=1)]
                 if norm(v) not in text)
    fails(with_item(doc, rep, f"{line} (`{other}`)"), f"`{other}` is not in the report", rep)
    # a report that is not there fails; a second, existing one passes only with its command
    missing = "reports/proof_w8.md"
    assert not (ROOT / missing).exists()
    fails(with_item(doc, rep, line.replace(rep, missing, 1)), "the report named is missing",
          missing)
    cells = "reports/cells.md"
    both = line.replace(f"`{rep}`", f"`{rep}`, `{cells}`", 1)
    fails(with_item(doc, rep, both), "names no command the report names", cells)
    cmd = next(m.group(2) for m in CODE.finditer(item_of(doc, cells))
               if m.group(2).startswith("evade"))
    assert not section_problems(with_item(doc, rep, f"{both} (`{cmd}`)"))
    # an item naming no report fails; so does one whose command its report does not name
    fails(with_item(doc, rep, line.replace(f"`{rep}`", "the proof report", 1)),
          "names no report", "item")
    assert "evade prove --width 16" not in text
    fails(with_item(doc, rep, re.sub(r"`evade prove[^`]*`", "`evade prove --width 16`", line)),
          "names no command", rep)
    # unpaired or empty quotation marks
    fails(with_item(doc, rep, line + ' "'), "do not pair up", rep)
    fails(with_item(doc, rep, line + ' ""'), "an empty quotation", rep)
    # a paragraph in the section may hold no figure and no quotation
    body = section(doc)
    para = doc.replace(body, body + "\nThe reports hold 30 macros.\n\n", 1)
    assert any("a figure outside any quotation: '30'" in p for p in section_problems(para))
    para = doc.replace(body, body + '\nThe reports hold "spice, states".\n\n', 1)
    assert any("a quotation outside an item" in p for p in section_problems(para))
    # a report no item names fails, naming it
    fails(doc.replace(body, body.replace(line, "", 1), 1), "no item", rep)


def test_empty_or_missing_section_fails():
    """An empty section, one with only a paragraph, and a document without it all fail."""
    doc = DOCS.read_text()
    body = section(doc)
    assert body is not None and body.strip()
    for planted in (doc.replace(body, "\n", 1),
                    doc.replace(body, "\nEach report is described elsewhere.\n\n", 1),
                    doc.replace(f"## {TITLE}\n", "## Results\n", 1),
                    ""):
        problems = section_problems(planted)
        assert problems and TITLE in problems[0], problems
    assert section_problems(doc.replace(body, "\n", 1), every_report=False)
