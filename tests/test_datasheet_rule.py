"""Case c-4 (issue 40): a datasheet says how its table points were chosen in the same sentence
as the Liberty header of the same run, for every engine and vector set that writes a
datasheet. No ngspice: the macros are the committed data of the sample macro (8-bit (1,2,4)
p1), samples/knowles_w8_fo1_2_4_p1.json (SPICE engine, states vectors) and
tests/cases/sample_w8_fo1_2_4_p1_classic.json (SPICE engine, classic vectors); each sentence
is read back from the files as written to disk."""
from __future__ import annotations

import json
import os
import re
import tomllib
from pathlib import Path

import jinja2
import pytest

ROOT = Path(__file__).resolve().parent.parent
STATES_SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json"
CLASSIC_SAMPLE = ROOT / "tests" / "cases" / "sample_w8_fo1_2_4_p1_classic.json"
CASE = "c-4"
FO = (1, 2, 4)
# what `make run` writes (README "Where results land": out/ is not committed); a case input
# there is checked by the main-job test, every other input is a committed pair
RUN_OUTPUT = "out/"

# each file's line holding the sentence, as the two templates write it
DATASHEET_RULE = re.compile(r"^Sensitising vectors: (.+)$", re.M)
LIBERTY_RULE = re.compile(r"^ \* Sensitising vectors: (.+)$", re.M)
LIBERTY_NAMED = re.compile(r"read from this adder's Liberty macros \(([^)]+)\)")


def made_kinds() -> list[tuple[str, str]]:
    """(engine, states.vectors) of every way a datasheet's macros are made: the composed
    engine with its state key (evade/views/compose.py compose()), the SPICE engine with each
    vector set of `--vectors`."""
    from evade.views.compose import VECTOR_KEY
    from evade.views.run import VECTOR_SETS
    return [("composed", f"composed ({VECTOR_KEY})")] + [("spice", v) for v in VECTOR_SETS]


KINDS = made_kinds()


def _kind_id(kind) -> str:
    return f"{kind[0]}-{kind[1]}".replace(" ", "").replace("(", "_").replace(")", "")


def macro(kind) -> dict:
    """The sample macro's data as `kind` writes it. spice/states: the committed sample as is;
    spice/classic: the committed classic tables, no `states` (as that file was written), the
    rest of the sample's fields beside them (the classic file holds tables only); the other
    kinds: the sample with its `engine` and `states.vectors` set as compose() and
    characterise() set them, without the sample's counts of its own vectors (the tables are
    the sample's: the sentence depends on these two fields only)."""
    engine, vectors = kind
    c = json.loads(STATES_SAMPLE.read_text())
    if vectors == "classic":
        c.update(json.loads(CLASSIC_SAMPLE.read_text()))
        c.pop("states")
    elif vectors != "states":
        c["states"] = {"vectors": vectors}
    if engine != "spice":
        c["engine"] = engine
    return c


def six_points(c: dict) -> dict:
    """{cell: data}: copies of one macro's data under the six point names (and their cell
    names), the adder write_datasheet needs; a copy of one macro stands for the six since the
    datasheet's sentence depends on how the macros were made, not on their numbers."""
    from evade.views.run import POINT_SLUG
    out = {}
    for point, slug in POINT_SLUG.items():
        cell = f"{c['adder']}_{slug}"
        out[cell] = dict(c, point=point, cell=cell, shared_with=[])
    return out


def write_pair(kit, cells: dict, folder: Path) -> tuple[Path, Path]:
    """The datasheet and the Liberty of `cells`, written as `evade family` writes them."""
    from evade.atomic import write_text
    from evade.views.datasheet import write_datasheet
    from evade.views.writers import liberty_text
    folder.mkdir(parents=True, exist_ok=True)
    name = f"evade_knowles_w8_{kit.name}"
    order = sorted(cells.values(), key=lambda c: c["cell"])
    lib = write_text(folder / f"{name}.lib", liberty_text(kit, name, order, True, "family"))
    sheet = write_datasheet(kit, cells, FO, folder, lib.name, "family")
    return sheet, lib


def _one(pattern: re.Pattern, text: str, what: Path) -> str:
    found = pattern.findall(text)
    assert len(found) == 1, (f"{what}: {len(found)} sentences on how table points were chosen "
                             f"(a line matching {pattern.pattern!r}), want 1")
    return found[0].strip()


def check_pair(datasheet: Path, liberty: Path) -> str:
    """The datasheet names the Liberty file it was read from, and its sentence on how table
    points were chosen is the Liberty header's; returns the sentence. The main-job test calls
    it on what `make run` wrote (case c-4's first input)."""
    for p in (datasheet, liberty):
        assert Path(p).is_file(), f"case {CASE}: {p} does not exist"
    sheet = Path(datasheet).read_text()
    lib = Path(liberty).read_text()
    named = LIBERTY_NAMED.findall(sheet)
    assert named == [Path(liberty).name], \
        f"{datasheet} names the Liberty {named}, not {Path(liberty).name}"
    head = lib[:re.search(r"^library \(", lib, re.M).start()]      # the header comment
    says = _one(DATASHEET_RULE, sheet, datasheet)
    header = _one(LIBERTY_RULE, head, liberty)
    assert says == header, (f"the datasheet and the Liberty disagree on how table points were "
                            f"chosen:\n{datasheet}: {says}\n{liberty}: {header}")
    return says


def case() -> dict:
    folder = Path(os.environ.get("EVADE_CASES", ROOT.parent / "shared" / "cases")) / CASE
    path = folder / "case.toml"
    assert path.is_file(), f"case {CASE}: {path} does not exist (EVADE_CASES names the folder)"
    return tomllib.loads(path.read_text())


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory) -> dict:
    """{kind: (datasheet, Liberty)} of the six-point adder of each kind, on disk."""
    base = tmp_path_factory.mktemp("datasheet_rule")
    return {kind: write_pair(kit, six_points(macro(kind)), base / _kind_id(kind))
            for kind in KINDS}


@pytest.mark.parametrize("kind", KINDS, ids=_kind_id)
def test_datasheet_says_what_its_liberty_says(written, kind):
    """Case c-4 generalised: the datasheet and the Liberty of the same macros give one
    sentence on how table points were chosen, for each engine and vector set."""
    assert case()["expected"]["datasheet_agrees_with_liberty"] is True
    check_pair(*written[kind])


def test_each_kind_has_its_own_sentence(written):
    """The sentence follows how the macros were made: no two kinds print the same one (one
    sentence printed for every kind would agree and still be wrong)."""
    said = {kind: check_pair(*written[kind]) for kind in KINDS}
    assert len(set(said.values())) == len(KINDS), said


@pytest.mark.parametrize("kind", KINDS, ids=_kind_id)
def test_planted_datasheet_sentence_of_another_kind_fails(kit, tmp_path, monkeypatch, kind):
    """Planted: a copy of the datasheet template whose sentence is another kind's (issue 40's
    fault: the classic sentence printed for every run) makes the check fail."""
    from evade import TEMPLATES
    from evade.spice.runner import _ENV
    from evade.views import datasheet
    from evade.views.writers import vector_rule
    other = KINDS[(KINDS.index(kind) + 1) % len(KINDS)]
    name = "views_datasheet.md.j2"
    text = (TEMPLATES / name).read_text()
    assert "{{ vector_rule }}" in text, f"templates/{name} prints no vector_rule"
    planted = tmp_path / "templates"
    planted.mkdir()
    (planted / name).write_text(text.replace("{{ vector_rule }}", vector_rule(macro(other))))
    env = _ENV.overlay(loader=jinja2.FileSystemLoader([str(planted), str(TEMPLATES)]))
    monkeypatch.setattr(datasheet, "render",
                        lambda template, **ctx: env.get_template(template).render(**ctx))
    sheet, lib = write_pair(kit, six_points(macro(kind)), tmp_path / "out")
    with pytest.raises(AssertionError, match="disagree on how table points were chosen"):
        check_pair(sheet, lib)


def test_macros_made_differently_are_an_error_naming_them(kit, tmp_path):
    """One datasheet or library of macros made by different engines or vector sets has no
    one sentence: an error naming the kinds and their macros."""
    from evade import EvadeError
    from evade.views.datasheet import write_datasheet
    from evade.views.writers import liberty_text
    cells = six_points(macro(KINDS[1]))
    odd = sorted(cells)[-1]
    cells[odd] = dict(macro(KINDS[0]), **{k: cells[odd][k] for k in ("cell", "point")},
                      shared_with=[])
    with pytest.raises(EvadeError, match=rf"datasheet .* mixes .*{re.escape(odd)}"):
        write_datasheet(kit, cells, FO, tmp_path, "lib.lib", "family")
    with pytest.raises(EvadeError, match=rf"library lib mixes .*{re.escape(odd)}"):
        liberty_text(kit, "lib", list(cells.values()), True, "family")


def test_case_c4_committed_pairs_agree(kit):
    """Case c-4's committed inputs (samples/): each committed datasheet says how its tables
    were made in the words of the committed Liberty the case pairs it with. A datasheet is
    written by `evade family` for an adder's six points and names the family's Liberty (six
    macros, too large to commit); the committed one is the (1,2,4) family's on the SPICE engine
    with the states vectors, its min-size macro the committed sample
    (samples/knowles_w8_fo1_2_4_p1.lib, `evade characterise` over the same sessions): so the
    sample's Liberty is of the same run, and the datasheet's p1 row reads the sample's worst
    delay. The inputs `make run` writes (out/) are the main-job test's, through check_pair."""
    import json
    from evade.views.run import worst_delay
    c = case()
    assert c["expected"]["datasheet_agrees_with_liberty"] is True
    committed = [i for i in c["input"] if not i["datasheet"].startswith(RUN_OUTPUT)]
    assert committed, f"case {CASE} has no committed input"
    for i in committed:
        sheet, lib = ROOT / i["datasheet"], ROOT / i["liberty"]
        assert sheet.is_file() and lib.is_file(), (sheet, lib)
        text = sheet.read_text()
        says = _one(DATASHEET_RULE, text, sheet)
        head = lib.read_text()[:re.search(r"^library \(", lib.read_text(), re.M).start()]
        assert says == _one(LIBERTY_RULE, head, lib), (sheet, lib)
        named = LIBERTY_NAMED.findall(text)
        assert len(named) == 1, (sheet, named)
        if (sheet.parent / named[0]).is_file():
            check_pair(sheet, sheet.parent / named[0])
        data = json.loads(lib.with_suffix(".json").read_text())
        d = worst_delay(data)[0] * kit.conventions.time_unit / 1e-12
        row = re.search(rf"`{data['cell']}` \| [^|]+\| [^|]+\| [^|]+\| ([0-9.]+) \|", text)
        assert row and float(row.group(1)) == round(d, 1), (sheet, data["cell"], d)
