"""The kit's KLayout DRC deck on a GDS, in batch: a second opinion beside Magic's DRC."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from pathlib import Path

from evade import EvadeError
from evade.layout.flow import run_step, tool

# one thread, as every tool run here (CI has two cores; the 8-bit adder takes ~3 s)
THREADS = 1


def read_lyrdb(path: Path) -> dict[str, int]:
    """{rule: items} of a KLayout report database."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise EvadeError(f"unreadable KLayout report {path}: {e}") from None
    if root.find("items") is None:
        # a database cut off before its items says nothing about errors: not zero of them
        raise EvadeError(f"KLayout report {path} has no <items> section")
    out: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def klayout_drc(kit, gds: Path, top: str, work: Path, threads: int = THREADS) -> dict:
    """Front-end, back-end and grid checks of the kit's deck (klayout_drc) on cell `top`:
    errors, kinds {rule: items}, the report database and the step."""
    work = Path(work).resolve() / "klayout_drc"
    report = work / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [tool("klayout"), "-b", "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={threads}", "-r", str(kit.layout_path("klayout_drc"))]
    step = run_step("klayout_drc", cmd, work)
    if not report.exists():
        raise EvadeError(f"layout step klayout_drc wrote no report (log {step.log})")
    kinds = read_lyrdb(report)
    return dict(errors=sum(kinds.values()), kinds=kinds, report=report, step=step)
