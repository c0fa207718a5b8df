"""Planted faults: each must push a checked delay outside its tolerance on its arc.

A plant changes one artifact (a transistor netlist, a size vector, a Liberty table), the
matching proof check is run on the planted artifact against the clean reference, and the
result says on which arc/edge the error left the tolerance. Detection is by value only: a
simulator error or crash is a failure of the plant, never a catch.

Registered like CharLib's procedures: `@plant(name, tolerance, doc)`; each yields a
PlantResult.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from evade import EvadeError

PATH_TOLERANCE = 0.10   # whole timed paths (mission: 10 %)
CELL_TOLERANCE = 0.05   # cell tables at unseen points (mission: 5 %)

PLANTS: dict = {}


@dataclass
class PlantResult:
    name: str
    arc: str
    clean: float
    planted: float
    tolerance: float

    @property
    def error(self) -> float:
        return (self.planted - self.clean) / abs(self.clean)

    @property
    def caught(self) -> bool:
        return abs(self.error) > self.tolerance

    def line(self) -> str:
        return (f"{self.name:<18} {self.arc:<58} clean {self.clean:9.1f} planted "
                f"{self.planted:9.1f} error {100 * self.error:+7.1f}% tol "
                f"{100 * self.tolerance:.0f}% {'CAUGHT' if self.caught else 'MISSED'}")


def plant(name: str, tolerance: float, doc: str):
    def deco(fn):
        PLANTS[name] = {"run": fn, "tolerance": tolerance, "doc": doc}
        return fn
    return deco


def planted_subckt(kit, cell: str, new_name: str, gate_pin: str, kind: str = "nfet",
                   factor: float = 2.0) -> str:
    """The kit's subckt of `cell` renamed, with the channel length of the `kind` transistor
    gated by `gate_pin` multiplied by `factor` (first such device)."""
    text = kit.subckt_text(cell)
    full = kit.full_name(cell)
    text = re.sub(rf"(\.subckt\s+){re.escape(full)}\b", rf"\g<1>{new_name}", text, flags=re.I)
    text = re.sub(rf"(\.ends)\s+{re.escape(full)}", rf"\g<1> {new_name}", text, flags=re.I)
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "XxMm" and tok[2] == gate_pin and kind in ln:
            m = re.search(r"\bl=([0-9.eE+-]+)(u?)", ln)
            if not m:
                continue
            lines[k] = ln[:m.start(1)] + f"{float(m.group(1)) * factor:g}" + ln[m.end(1):]
            return "\n".join(lines) + "\n"
    raise EvadeError(f"plant: no {kind} gated by {gate_pin} in {full}")


def _fits(fits_path):
    from evade.sizing.run import load_fits
    return load_fits(fits_path)


def _path_delays(kit, fits, fo, points, workdir, deck_edit=None, paths=(1,)):
    """Three-path SPICE delays (ps) per (point, path, edge) from evade.decks."""
    from evade.check.references import choi_table3
    from evade.decks.build import plan_adder
    from evade.sizing.model import CellModels
    from evade.spice import run_pool, spiceinit_text
    models = CellModels.from_fits(fits, kit)
    pl = plan_adder(kit, models, fo, points, paths=paths, whole=False,
                    size_in=choi_table3()["size_in"])
    pl.session.workdir = Path(workdir) / pl.adder
    if deck_edit:
        pl.session.deck = deck_edit(pl.session.deck)
    res = run_pool([pl.session], spiceinit_text(kit), jobs=1, progress=False)
    vals = res[pl.adder].values
    out = {}
    for m in pl.meas:
        if m.kind == "path":
            out[(m.key[1], m.edge)] = max(out.get((m.key[1], m.edge), 0.0), vals[m.id] * 1e12)
    return out


PLANT1_FO = (1, 2, 4)       # 8-bit Ladner-Fischer: Path 1 runs through C2_4_G, an a21oi
PLANT1_CELL = "C2_4_G"


@plant("a21oi-nmos-length", PATH_TOLERANCE,
       "doubled channel length on the cin-side NMOS (lateral input A2) of the a21oi_1 on "
       "Path 1 of the 8-bit (1,2,4) adder at minimum size")
def plant_a21oi_length(kit, fits, workdir):
    pts = [("min size", (1, 1))]
    clean = _path_delays(kit, fits, PLANT1_FO, pts, Path(workdir) / "clean")
    planted_name = kit.full_name("a21oi_1") + "_planted"
    sub = planted_subckt(kit, "a21oi_1", planted_name, "A2", "nfet")

    def edit(deck):
        out, done = [], False
        for ln in deck.splitlines():
            if re.match(rf"^X\S*_{PLANT1_CELL}\s", ln) and kit.full_name("a21oi_1") in ln:
                ln = ln.replace(kit.full_name("a21oi_1"), planted_name)
                done = True
            out.append(ln)
            if ln.startswith(".include"):
                out.append(sub)
        if not done:
            raise EvadeError(f"plant: {PLANT1_CELL} not in the Path 1 deck")
        return "\n".join(out) + "\n"
    planted = _path_delays(kit, fits, PLANT1_FO, pts, Path(workdir) / "planted", edit)
    return [PlantResult("a21oi-nmos-length", f"Path 1 a[1]->cout (via {PLANT1_CELL}) {e}",
                        clean[(1, e)], planted[(1, e)], PATH_TOLERANCE)
            for e in ("rise", "fall")]


@plant("s-row-factor", PATH_TOLERANCE,
       "row 1 of the S matrix receives size factor 1 instead of s(1) = 4 for the 8-bit "
       "(1,2,4) adder at its minimum-delay point s = (4, 4)")
def plant_s_row(kit, fits, workdir):
    claimed = ("min delay", (4, 4))
    wrong = ("min delay", (1, 4))
    clean = _path_delays(kit, fits, PLANT1_FO, [claimed], Path(workdir) / "clean")
    planted = _path_delays(kit, fits, PLANT1_FO, [wrong], Path(workdir) / "planted")
    return [PlantResult("s-row-factor", f"Path 1 a[1]->cout, point min delay {e}",
                        clean[(1, e)], planted[(1, e)], PATH_TOLERANCE)
            for e in ("rise", "fall")]


def run_plant(name, kit, fits_path, workdir) -> list[PlantResult]:
    if name not in PLANTS:
        raise EvadeError(f"unknown plant '{name}' (have: {', '.join(PLANTS)})")
    return PLANTS[name]["run"](kit, _fits(fits_path), workdir)
