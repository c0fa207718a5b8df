"""Numbers parsed by code from the reference papers in ../shared/references (never retyped).

Each paper is found by its title; errors and docs cite it by title and section."""
from __future__ import annotations

import os
import re
from pathlib import Path

from evade import ROOT, EvadeError

# each paper by its title line: the folder's file names are not part of the reference
CHOI = "Parallel Prefix Adder Design with Matrix Representation"
HUANG = "Effect of Wire Delay on the Design of Prefix Adders in Deep-Submicron Technology"
# a title stands within the first lines of its paper, before the authors and the abstract
TITLE_LINES = 10


def references_dir() -> Path:
    d = Path(os.environ.get("EVADE_REFERENCES", ROOT.parent / "shared" / "references"))
    if not d.is_dir():
        raise EvadeError(f"reference folder not found: {d} (set EVADE_REFERENCES)")
    return d


def _title_of(text: str) -> str:
    """The first non-empty line, without Markdown's heading marks."""
    for line in text.splitlines()[:TITLE_LINES]:
        line = line.strip().lstrip("#").strip()
        if line:
            return line
    return ""


def find_paper(title: str, folder: Path | None = None) -> Path:
    """The file in the references folder whose title line is TITLE (case and spacing aside);
    none or several is a one-line error naming the title."""
    want = " ".join(title.split()).casefold()
    d = folder or references_dir()
    hits = [p for p in sorted(d.iterdir()) if p.is_file() and p.suffix in (".txt", ".md")
            and " ".join(_title_of(p.read_text(errors="replace")).split()).casefold() == want]
    if len(hits) != 1:
        raise EvadeError(f"paper \"{title}\" {'not found' if not hits else 'found twice'} "
                         f"in {d}")
    return hits[0]


def _text(title: str) -> str:
    return find_paper(title).read_text()


def choi_table1() -> dict[int, int]:
    """Table 1 'Number of Knowles adders': {operand width: count}."""
    text = _text(CHOI)
    m = re.search(r"Table 1\.\s*Number of Knowles adders\.(.*?)(?:\n\s*\n\(|\nFigure|\Z)",
                  text, re.S)
    rows = re.findall(r"^\s*(\d+)\s+(\d+)\s*$", m.group(1), re.M) if m else []
    if not rows:
        raise EvadeError(f"could not parse Table 1 of '{CHOI}'")
    return {int(w): int(c) for w, c in rows}


def choi_table2() -> dict[str, dict[str, float]]:
    """Table 2 (0.18 um effort models): {'Inv': {'tau_g': 14.43, 'tau_p': 29.97}, ...}."""
    text = _text(CHOI)
    start = text.index("Table 2.")
    block = text[start:start + 1200]
    out: dict[str, dict[str, float]] = {}
    header: list[str] = []
    for line in block.splitlines():
        cells = [c.strip() for c in line.split("\t") if c.strip()]
        if not cells:
            continue
        if re.search(r"\\tau\s*g", line) and header:
            for name, v in zip(header, cells[1:]):
                out.setdefault(name, {})["tau_g"] = float(v)
        elif re.search(r"\\tau\s*p", line) and header:
            for name, v in zip(header, cells[1:]):
                out.setdefault(name, {})["tau_p"] = float(v)
        elif all(re.fullmatch(r"[A-Za-z]+(\(<i>\w+</i>\))?", c) for c in cells):
            header = [re.sub(r"</?i>", "", c) for c in cells]
        if len(out) >= 7 and all(len(v) == 2 for v in out.values()):
            break
    if len(out) != 7:
        raise EvadeError(f"could not parse Table 2 of '{CHOI}' (got {sorted(out)})")
    return out


def choi_table3() -> dict[str, float]:
    """Table 3 width parameters: {'w_inv': 3, 'w_ndnr': 9, 'w_aoai': 16.5, 'size_in': 2}."""
    text = _text(CHOI)
    start = text.index("Table 3.")
    lines = [ln for ln in text[start:start + 600].splitlines() if "\t" in ln]
    names = [re.sub(r"[${}\\]", "", c).strip() for c in lines[0].split("\t") if c.strip()]
    values = [float(c) for c in lines[1].split("\t") if c.strip()]
    out = dict(zip(names, values))
    if set(out) != {"w_inv", "w_ndnr", "w_aoai", "size_in"}:
        raise EvadeError(f"could not parse Table 3 of '{CHOI}' (got {out})")
    return out


def choi_table4() -> dict[tuple, list[dict]]:
    """Table 4 (32-bit): fan-out vector -> six points [{'s': (..)|None, 'W': .., 'D': ..}]."""
    text = _text(CHOI)
    start = text.index("Table 4.")
    out: dict[tuple, list[dict]] = {}
    for line in text[start:].splitlines():
        if not line.startswith("("):
            if out and line.strip() and not line.startswith("Fan-out"):
                break
            continue
        groups = re.findall(r"\(([^()]*)\)", line)
        fo = tuple(int(v) for v in groups[0].split(","))
        rest = groups[1:]
        pts = [{"s": None, "W": float(rest[0].split(",")[0]), "D": float(rest[0].split(",")[1])}]
        for k in range(1, len(rest), 2):
            s = tuple(int(v) for v in rest[k].split(","))
            w, d = (float(v) for v in rest[k + 1].split(","))
            pts.append({"s": s, "W": w, "D": d})
        out[fo] = pts
    if len(out) != 42 or any(len(v) != 6 for v in out.values()):
        raise EvadeError(f"could not parse Table 4 of '{CHOI}' ({len(out)} rows)")
    return out


def choi_out_load_aoai() -> float:
    """Sec. 5: the last level's output load for simulation, in units of C_in of the AOI/OAI."""
    m = re.search(r"last level.*?assumed to be of \$([0-9.]+)\s*\\times\s*C_\{in_\{aoai\}\}\$",
                  _text(CHOI), re.S)
    if not m:
        raise EvadeError(f"could not find the last level's output load in '{CHOI}'")
    return float(m.group(1))


def paper_value(ref: str) -> float:
    """A method parameter's paper value by its reference in evade/sizing/method.toml:
    'choi_table3:size_in' or 'choi_out_load_aoai'."""
    fn, _, key = ref.partition(":")
    table = {"choi_table3": choi_table3, "choi_out_load_aoai": choi_out_load_aoai}
    if fn not in table:
        raise EvadeError(f"unknown paper reference {ref!r}")
    v = table[fn]()
    return float(v[key]) if key else float(v)
