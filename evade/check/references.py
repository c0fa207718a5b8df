"""Numbers parsed by code from the reference papers in ../shared/references (never retyped)."""
from __future__ import annotations

import os
import re
from pathlib import Path

from evade import ROOT, EvadeError

CHOI = "000_594efb4ca065e2d2.txt"
HUANG = "002_815641604ab9d962.txt"


def references_dir() -> Path:
    d = Path(os.environ.get("EVADE_REFERENCES", ROOT.parent / "shared" / "references"))
    if not d.is_dir():
        raise EvadeError(f"reference folder not found: {d} (set EVADE_REFERENCES)")
    return d


def _text(name: str) -> str:
    p = references_dir() / name
    if not p.exists():
        raise EvadeError(f"reference file missing: {p}")
    return p.read_text()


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
        raise EvadeError(f"could not parse Table 2 of {CHOI} (got {sorted(out)})")
    return out
