"""Read facts from the reference text (Choi & Swartzlander) instead of retyping them."""
from __future__ import annotations

import os
import re
from pathlib import Path

from evade import ROOT, EvadeError

REF_NAME = "000_594efb4ca065e2d2.txt"


def reference_path() -> Path:
    """$EVADE_REFERENCES/<file>, else ../shared/references/<file> next to the repo."""
    base = os.environ.get("EVADE_REFERENCES")
    d = Path(base) if base else ROOT.parent / "shared" / "references"
    return d / REF_NAME


def table1(path: Path | None = None) -> dict[int, int]:
    """Table 1 'Number of Knowles adders': {operand width: count}."""
    path = Path(path) if path else reference_path()
    if not path.is_file():
        raise EvadeError(f"reference text not found: {path} (set EVADE_REFERENCES)")
    text = path.read_text()
    m = re.search(r"Table 1\.\s*Number of Knowles adders\.(.*?)(?:\n\s*\n\(|\nFigure|\Z)", text, re.S)
    if not m:
        raise EvadeError(f"{path}: Table 1 not found")
    rows = re.findall(r"^\s*(\d+)\s+(\d+)\s*$", m.group(1), re.M)
    if not rows:
        raise EvadeError(f"{path}: Table 1 has no rows")
    return {int(w): int(c) for w, c in rows}
