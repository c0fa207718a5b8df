"""The unmet list: every row of spec.toml whose evidence is missing or outside its bound."""
from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from evade import ROOT, EvadeError
from evade.spec import evidence as E

SPEC = ROOT / "spec.toml"
SOURCES = ("test", "ci", "report")
# a report's commit rides with its figures, for rows that say `since` (evaluate)
COMMIT_KEY = "__commit__"


@dataclass
class Status:
    id: str
    group: str
    text: str
    met: bool
    figures: list[str] = field(default_factory=list)   # "name = value" per check and shown
    why: str = ""                                      # why unmet, one phrase
    # a row of this run's figures (source test or ci) judged by an accuracy gate
    # (evade/spec/gates.py): unmet, it fails CI instead of standing on the list
    accuracy: bool = False


def load_spec(path: Path = SPEC) -> list[dict]:
    try:
        rows = tomllib.loads(Path(path).read_text())["row"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise EvadeError(f"specification {path} unreadable: {e}") from None
    ids = set()
    for r in rows:
        for k in ("id", "group", "text", "source", "check"):
            if k not in r:
                raise EvadeError(f"specification row {r.get('id', '?')}: no '{k}'")
        if r["id"] in ids:
            raise EvadeError(f"specification row {r['id']} appears twice")
        ids.add(r["id"])
        if r["source"].split(":")[0] not in SOURCES:
            raise EvadeError(f"specification row {r['id']}: unknown source {r['source']}")
        for chk in r["check"]:
            if "gate" in chk:
                _resolve_gate(r["id"], chk)
    return rows


def _resolve_gate(row_id: str, chk: dict) -> None:
    """A check naming a gate takes its bound from evade/spec/gates.py (in percent for a
    fraction); `past = true` asks for the figure beyond it (a miss the check must catch)."""
    from evade.spec.gates import gate
    try:
        g = gate(chk["gate"])
    except EvadeError as e:
        raise EvadeError(f"specification row {row_id}: {e}") from None
    if any(k in chk for k in ("min", "max", "above", "below")):
        raise EvadeError(f"specification row {row_id}: gate {g.name} and a bound of its own")
    keys = chk["figure"] if isinstance(chk["figure"], list) else [chk["figure"]]
    if g.unit == "fraction" and not all(k.endswith("_pct") for k in keys):
        raise EvadeError(f"specification row {row_id}: gate {g.name} is a fraction; its figure "
                         f"must be a percentage (*_pct), not {', '.join(keys)}")
    b = g.in_spec()
    if chk.get("past"):
        if g.side == "abs":
            raise EvadeError(f"specification row {row_id}: past a two-sided gate ({g.name})")
        chk["above" if g.side == "max" else "below"] = b
    elif g.side == "abs":
        chk["min"], chk["max"] = -b, b
    else:
        chk[g.side] = b


def _read(path: Path) -> dict | None:
    try:
        doc = json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None
    except json.JSONDecodeError as e:
        raise EvadeError(f"evidence {path} is not JSON: {e}") from None
    if not isinstance(doc, dict):
        raise EvadeError(f"evidence {path} is not a JSON object")
    return doc


def _figures(doc: dict, path: Path, values: bool = False) -> dict:
    """The document's figures: an object, of {"value": ...} entries in the tests' file."""
    figs = doc.get("figures")
    if not isinstance(figs, dict) or (values and not all(
            isinstance(v, dict) and "value" in v for v in figs.values())):
        raise EvadeError(f"evidence {path} has no figures object"
                         + (" of values" if values else ""))
    return {k: v["value"] for k, v in figs.items()} if values else figs


class Evidence:
    """Where each source's figures come from, read once."""

    def __init__(self, tests: Path | None = None, ci: Path | None = None,
                 reports: Path | None = None):
        self.tests_path = Path(tests or E.TEST_EVIDENCE)
        self.ci_path = Path(ci or E.CI_EVIDENCE)
        self.reports = Path(reports or E.REPORTS)
        self._cache: dict[str, tuple[dict | None, str]] = {}

    def figures(self, source: str) -> tuple[dict | None, str]:
        """(figures, '') or (None, why there are none)."""
        if source not in self._cache:
            self._cache[source] = self._load(source)
        return self._cache[source]

    def _load(self, source: str):
        kind, _, name = source.partition(":")
        if kind == "test":
            doc = _read(self.tests_path)
            if doc is None:
                return None, "no test figures from this run"
            head = E.git_state()["commit"]
            if doc.get("commit") != head:
                return None, f"test figures are from commit {str(doc.get('commit'))[:10]}, not HEAD"
            return _figures(doc, self.tests_path, values=True), ""
        if kind == "ci":
            doc = _read(self.ci_path)
            return (doc, "") if doc is not None else (None, "no CI timing from this run")
        path = E.summary_path(name, self.reports)
        doc = _read(path)
        if doc is None:
            return None, f"no {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"
        c = str(doc.get("commit", ""))
        if doc.get("code_dirty", True):
            return None, f"{path.name} measured on uncommitted code (base {c[:10]})"
        if not E.is_ancestor(c):
            return None, f"{path.name} names commit {c[:10]}, not in this history"
        return dict(_figures(doc, path), **{COMMIT_KEY: c}), ""


def _nonfinite(v) -> bool:
    return isinstance(v, (int, float)) and not math.isfinite(v)


def _value(figs: dict, key, combine: str):
    """(figure, missing keys): one figure, or several summed or their largest. A non-finite
    part is the figure (Python's max keeps a NaN only when it comes first)."""
    keys = key if isinstance(key, list) else [key]
    vals = [figs.get(k) for k in keys]
    missing = [k for k, v in zip(keys, vals) if v is None]
    if missing:
        return None, missing
    if len(vals) == 1:
        return vals[0], []
    bad = [v for v in vals if _nonfinite(v)]
    if bad:
        return bad[0], []
    return (sum(vals) if combine == "sum" else max(vals)), []


def _parts(figs: dict, key, combine: str, name: str) -> list:
    """[(name, value)] each checked against the bounds: the figure itself, or for the largest
    of several every part (a lower bound holds for each, not only for the largest)."""
    if isinstance(key, list) and len(key) > 1 and combine != "sum":
        return [(k, figs[k]) for k in key]
    return [(name, _value(figs, key, combine)[0])]


def _culprits(figs: dict, key, combine: str) -> str:
    """' (a = 1)': for a sum of several figures, the parts that are not zero."""
    if not (isinstance(key, list) and len(key) > 1 and combine == "sum"):
        return ""
    parts = [(k, figs[k]) for k in key if figs[k] != 0] or [(k, figs[k]) for k in key]
    return " (" + ", ".join(f"{k} = {_fmt(v)}" for k, v in parts) + ")"


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def _name(key, combine: str = "max") -> str:
    """KEY, or for several: 'prefix.*' when they differ in their last part only, else
    'max(a, b)' / 'sum(a, b)'."""
    if not isinstance(key, list):
        return key
    heads = {k.rsplit(".", 1)[0] for k in key}
    if len(heads) == 1 and "." in next(iter(heads)):
        return heads.pop() + ".*"
    return f"{combine}({', '.join(key)})"


def accuracy_row(row: dict) -> bool:
    """A row made by the run that is gated (source test or ci) with a check judged by an
    accuracy gate (not `past` one: a miss a check must catch is no accuracy claim)."""
    from evade.spec.gates import gate
    return row["source"].split(":")[0] in ("test", "ci") and any(
        "gate" in c and gate(c["gate"]).accuracy and not c.get("past") for c in row["check"])


def evaluate(row: dict, ev: Evidence) -> Status:
    st = Status(row["id"], row["group"], row["text"], True, accuracy=accuracy_row(row))
    figs, why = ev.figures(row["source"])
    if figs is not None and row.get("since") and COMMIT_KEY in figs \
            and not E.is_ancestor(row["since"], figs[COMMIT_KEY]):
        # evidence of the design before a change the row's figures depend on
        figs, why = None, (f"measured at {figs[COMMIT_KEY][:10]}, before "
                           f"{row['since'][:10]} ({row.get('since_why', 'a later design')})")
    if figs is None:
        st.met = False
        st.why = ("not built" + (f" ({why})" if why else "")) if row.get("built") is False else why
        return st
    for chk in row["check"]:
        v, missing = _value(figs, chk["figure"], chk.get("combine", "max"))
        name = _name(chk["figure"], chk.get("combine", "max"))
        if v is None:
            st.met = False
            st.why = st.why or ("not built" if row.get("built") is False else
                                f"no figure {', '.join(missing)}")
            continue
        st.figures.append(f"{name} = {_fmt(v)}")
        lo, hi = chk.get("min"), chk.get("max")
        over, under = chk.get("above"), chk.get("below")     # strict: past a gate
        if _nonfinite(v):        # a figure that is no number is never met, bound or not
            st.met, st.why = False, st.why or f"{name} is {v}"
            continue
        more = _culprits(figs, chk["figure"], chk.get("combine", "max"))
        for who, x in _parts(figs, chk["figure"], chk.get("combine", "max"), name):
            if lo is not None and not x >= lo:
                st.met, st.why = False, st.why or f"{who} below {lo}{more}"
            if hi is not None and not x <= hi:
                st.met, st.why = False, st.why or f"{who} above {hi}{more}"
            if over is not None and not x > over:
                st.met, st.why = False, st.why or f"{who} not above {over}{more}"
            if under is not None and not x < under:
                st.met, st.why = False, st.why or f"{who} not below {under}{more}"
    for key in row.get("show", []):
        if figs.get(key) is not None:
            st.figures.append(f"{key} = {_fmt(figs[key])}")
    return st


def statuses(spec: Path = SPEC, ev: Evidence | None = None) -> list[Status]:
    ev = ev or Evidence()
    return [evaluate(r, ev) for r in load_spec(spec)]


def listing(done: list[Status], show_met: bool = True) -> str:
    """Rows by group, met ones with their figures, unmet ones with why and the row's text;
    the count last."""
    lines, group = [], None
    for s in done:
        if s.met and not show_met:
            continue
        if s.group != group:
            group = s.group
            lines.append(f"{group}")
        figs = "; ".join(s.figures)
        if s.met:
            lines.append(f"  met    {s.id:<24} {figs}")
        else:
            tag = "MISSED" if s.accuracy else "UNMET "
            lines.append(f"  {tag} {s.id:<24} {s.why}" + (f" [{figs}]" if figs else ""))
            lines.append(f"         {s.text}")
    n = sum(not s.met for s in done)
    lines.append(f"unmet: {n} of {len(done)} rows")
    missed = accuracy_missed(done)
    if missed:
        lines.append(f"accuracy gates missed by this run (CI fails): {len(missed)} "
                     f"({', '.join(s.id for s in missed)})")
    return "\n".join(lines)


def accuracy_missed(done: list[Status]) -> list[Status]:
    """Rows of this run's figures whose accuracy gate is missed, or whose figure is missing
    (a check that could not run is no pass): each fails CI."""
    return [s for s in done if s.accuracy and not s.met]
