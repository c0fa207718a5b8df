"""Planted faults: each must push a checked delay outside its tolerance on its arc.

A plant changes one artifact (a transistor netlist, a size vector, a Liberty table), the
matching proof check is run on the planted artifact against the clean reference, and the
result says on which arc/edge the error left the tolerance. Detection is by value only: a
simulator error or crash is a failure of the plant, never a catch.

Registered like CharLib's procedures: `@plant(name, gate, doc)` (a gate of
evade/spec/gates.py); each yields a PlantResult.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import EvadeError
from evade.spec.gates import GATES, TIMED_PATH, UNSEEN_CELL

PLANTS: dict = {}


@dataclass
class PlantResult:
    name: str
    arc: str
    clean: float
    planted: float
    gate: str      # name of the gate (evade/spec/gates.py) the error must leave
    # denominator of the error; default |clean|. The cell-table check divides a delay by
    # max(|delay|, transition) because a delay crosses zero at slow input edges.
    scale: float | None = None

    @property
    def error(self) -> float:
        return (self.planted - self.clean) / (self.scale or abs(self.clean))

    @property
    def tolerance(self) -> float:
        return GATES[self.gate].bound

    @property
    def caught(self) -> bool:
        # a NaN is a failed run, never a catch
        e = self.error
        return not math.isnan(e) and not GATES[self.gate].passes(e)

    @classmethod
    def from_row(cls, row: dict) -> "PlantResult":
        """From a kept JSON row; a row written before gates names its tolerance instead."""
        row = dict(row)
        tol = row.pop("tolerance", None)
        if "gate" not in row:
            row["gate"] = (UNSEEN_CELL if tol == UNSEEN_CELL.bound else TIMED_PATH).name
        return cls(**row)

    def line(self) -> str:
        return (f"{self.name:<18} {self.arc:<58} reference {self.clean:9.1f} planted "
                f"{self.planted:9.1f} error {100 * self.error:+7.1f}% tol "
                f"{100 * self.tolerance:.0f}% {'CAUGHT' if self.caught else 'MISSED'}")


def plant(name: str, gate, doc: str):
    def deco(fn):
        PLANTS[name] = {"run": fn, "gate": gate, "tolerance": gate.bound, "doc": doc}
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
    from evade.decks.build import plan_adder
    from evade.sizing.model import CellModels
    from evade.spice import run_pool, spiceinit_text
    models = CellModels.from_fits(fits, kit)
    pl = plan_adder(kit, models, fo, points, paths=paths, whole=False)
    pl.set_workdir(Path(workdir))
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


# x3: on issue 19's carry graph (Path 1 one cell longer, to the cout cell) a doubled length
# moved Path 1 by +2.0 % rise / +8.9 % fall, inside the 10 % gate: not a fault to catch
PLANT1_LENGTH = 3.0


@plant("a21oi-nmos-length", TIMED_PATH,
       "tripled channel length on the cin-side NMOS (lateral input A2) of the a21oi_1 on "
       "Path 1 of the 8-bit (1,2,4) adder at minimum size")
def plant_a21oi_length(kit, fits, workdir):
    pts = [("min size", (1, 1))]
    clean = _path_delays(kit, fits, PLANT1_FO, pts, Path(workdir) / "clean")
    planted_name = kit.full_name("a21oi_1") + "_planted"
    sub = planted_subckt(kit, "a21oi_1", planted_name, "A2", "nfet", factor=PLANT1_LENGTH)

    def edit(deck):
        return _use_planted(deck, kit, "a21oi_1", sub, planted_name, instance=PLANT1_CELL)
    planted = _path_delays(kit, fits, PLANT1_FO, pts, Path(workdir) / "planted", edit)
    return [PlantResult("a21oi-nmos-length", f"Path 1 a[0]->cout (via {PLANT1_CELL}) {e}",
                        clean[(1, e)], planted[(1, e)], TIMED_PATH.name)
            for e in ("rise", "fall")]


@plant("s-row-factor", TIMED_PATH,
       "row 1 of the S matrix receives size factor 1 instead of s(1) = 4 for the 8-bit "
       "(1,2,4) adder at its minimum-delay point s = (4, 4)")
def plant_s_row(kit, fits, workdir):
    claimed = ("min delay", (4, 4))
    wrong = ("min delay", (1, 4))
    clean = _path_delays(kit, fits, PLANT1_FO, [claimed], Path(workdir) / "clean")
    planted = _path_delays(kit, fits, PLANT1_FO, [wrong], Path(workdir) / "planted")
    return [PlantResult("s-row-factor", f"Path 1 a[0]->cout, point min delay {e}",
                        clean[(1, e)], planted[(1, e)], TIMED_PATH.name)
            for e in ("rise", "fall")]


def run_plant(name, kit, fits_path, workdir) -> list[PlantResult]:
    if name not in PLANTS:
        raise EvadeError(f"unknown plant '{name}' (have: {', '.join(PLANTS)})")
    return PLANTS[name]["run"](kit, _fits(fits_path), workdir)


# ---- Liberty plants on a macro: OpenSTA on the (planted) Liberty vs the SPICE tables ------
SAMPLE = Path(__file__).resolve().parents[2] / "samples" / "knowles_w8_fo1_2_4_p1"


def _sta_arc(lib: Path, data: dict, frm: str, to: str, workdir: Path) -> dict:
    """OpenSTA arrival (ns) at `to` per output edge; rise slew = first index, fall slew =
    last index of the table, load = first index."""
    import os
    import subprocess
    from evade import ROOT
    from evade.atomic import write_text
    from evade.spice import render
    workdir = Path(workdir).resolve()
    lib = Path(lib).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    top_v = write_text(workdir / "top.v", render("prove_top.v.j2", top="prove_top",
                                                 cell=data["cell"], width=data["width"]))
    env = dict(os.environ, LIB=str(lib), TOP_V=str(top_v), TOP="prove_top", FROM=frm, TO=to,
               RISE_SLEW=str(data["slews"][0]), FALL_SLEW=str(data["slews"][-1]),
               LOAD=str(data["loads"][0]))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                        str(ROOT / "tcl" / "prove_arc.tcl")], capture_output=True, text=True,
                       env=env, cwd=workdir)
    out, edge = {}, None
    for ln in r.stdout.splitlines():
        if ln.startswith("EDGE "):
            edge = ln.split()[1]
        elif "data arrival time" in ln and edge:
            out[edge] = float(ln.split()[0])
    if set(out) != {"rise", "fall"}:
        raise EvadeError(f"OpenSTA gave no arrival for {frm}->{to} on {lib}: "
                         f"{(r.stdout + r.stderr).strip().splitlines()[-1:]}")
    return out


def _spice_arc(data: dict, frm: str, to: str) -> dict:
    """The SPICE value OpenSTA must reproduce, by the measured (function-derived) sense."""
    a = data["arcs"][f"{frm}->{to}"]
    rise_i, fall_i = 0, len(data["slews"]) - 1
    out = {}
    for oe, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        t = a[table]
        if a["sense"] == "positive_unate":
            out[oe] = t[rise_i if oe == "rise" else fall_i][0]
        elif a["sense"] == "negative_unate":
            out[oe] = t[fall_i if oe == "rise" else rise_i][0]
        else:
            out[oe] = max(t[rise_i][0], t[fall_i][0])
    return out


def _timing_group_span(text: str, frm: str, to: str) -> tuple[int, int]:
    """Character span of the timing group of arc frm->to (output bus/pin `to`)."""
    base = to.split("[")[0]   # a bus member's timing sits in its bus group (pins to cout only)
    m = re.search(rf'(bus|pin)\s*\(\s*"?{re.escape(base)}"?\s*\)\s*\{{', text)
    if not m:
        raise EvadeError(f"plant: output {to} not in the Liberty")
    for t in re.finditer(r"timing\s*\(\s*\)\s*\{", text[m.end():]):
        start = m.end() + t.start()
        depth, i = 0, m.end() + t.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        block = text[start:i + 1]
        if re.search(rf'related_pin\s*:\s*"{re.escape(frm)}"', block):
            return start, i + 1
    raise EvadeError(f"plant: no timing group {frm}->{to}")


def _macro_plant(name, edit, frm, to, workdir):
    data = __import__("json").loads(SAMPLE.with_suffix(".json").read_text())
    clean_lib = SAMPLE.with_suffix(".lib")
    text = clean_lib.read_text()
    planted = Path(workdir) / "planted.lib"
    planted.parent.mkdir(parents=True, exist_ok=True)
    planted.write_text(edit(text))
    ref = _spice_arc(data, frm, to)
    sta = _sta_arc(planted, data, frm, to, Path(workdir))
    return [PlantResult(name, f"{data['cell']} {frm}->{to} {e} (STA vs SPICE)", ref[e] * 1e3,
                        sta[e] * 1e3, TIMED_PATH.name) for e in ("rise", "fall")]


def _swap_tables(text, frm, to):
    s, e = _timing_group_span(text, frm, to)
    block = text[s:e]
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        block = block.replace(a, "@@").replace(b, a).replace("@@", b)
    return text[:s] + block + text[e:]


@plant("swap-cin-cout", TIMED_PATH,
       "cell_rise/cell_fall (and transitions) swapped on cin -> cout of the sample macro")
def plant_swap_cin_cout(kit, fits, workdir):
    return _macro_plant("swap-cin-cout", lambda t: _swap_tables(t, "cin", "cout"), "cin",
                        "cout", workdir)


def _most_asymmetric_arc(data) -> tuple[str, str]:
    """The bus-free arc (to cout) whose rise and fall differ most at the checked points."""
    best = None
    for key, a in data["arcs"].items():
        frm, to = key.split("->")
        if to != "cout" or frm == "cin":
            continue
        r = _spice_arc(data, frm, to)
        d = abs(r["rise"] - r["fall"]) / min(r["rise"], r["fall"])
        if best is None or d > best[0]:
            best = (d, frm, to)
    return best[1], best[2]


@plant("swap-rise-fall", TIMED_PATH,
       "rise and fall swapped on the a/b -> cout arc of the sample macro where they differ most")
def plant_swap_rise_fall(kit, fits, workdir):
    data = __import__("json").loads(SAMPLE.with_suffix(".json").read_text())
    frm, to = _most_asymmetric_arc(data)
    return _macro_plant("swap-rise-fall", lambda t: _swap_tables(t, frm, to), frm, to, workdir)


@plant("unit-1000", TIMED_PATH,
       "time_unit of the sample macro's Liberty off by 1000 (1ns -> 1ps)")
def plant_unit(kit, fits, workdir):
    def edit(t):
        new, n = re.subn(r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', t)
        if n != 1:
            raise EvadeError("plant: time_unit \"1ns\" not found once")
        return new
    return _macro_plant("unit-1000", edit, "cin", "cout", workdir)


@plant("wrong-sense", TIMED_PATH,
       "timing_sense of cin -> cout written negative_unate instead of positive_unate")
def plant_sense(kit, fits, workdir):
    def edit(t):
        s, e = _timing_group_span(t, "cin", "cout")
        block, n = re.subn(r"timing_sense\s*:\s*\"?positive_unate\"?",
                           "timing_sense : negative_unate", t[s:e])
        if n != 1:
            raise EvadeError("plant: cin->cout is not positive_unate in the sample")
        return t[:s] + block + t[e:]
    return _macro_plant("wrong-sense", edit, "cin", "cout", workdir)


# ---- cell level: our NLDM tables vs ngspice at unseen points on a planted netlist ---------
PLANT7_CELL = "inv_1"


def _use_planted(deck: str, kit, cell: str, sub: str, new_name: str,
                 instance: str | None = None) -> str:
    """Point the instances of `cell` (only those named *_INSTANCE if given) at the planted
    subckt `sub`, which is added after the kit's cell include."""
    full = kit.full_name(cell)
    out, n = [], 0
    for ln in deck.splitlines():
        if ln.startswith(("X", "x")) and ln.split()[-1] == full and \
                (instance is None or ln.split()[0].endswith("_" + instance)):
            ln = ln[: ln.rfind(full)] + new_name
            n += 1
        out.append(ln)
        if ln.startswith(".include"):
            out.append(sub)
    if not n:
        raise EvadeError(f"plant: no instance of {full}{' ' + instance if instance else ''} in deck")
    return "\n".join(out) + "\n"


@plant("transistor-length", UNSEEN_CELL,
       "one transistor's channel length doubled (the PMOS of inv_1) under the cell tables' "
       "unseen-point check")
def plant_transistor_length(kit, fits, workdir):
    from evade.cells import validate as V
    from evade.cells.char import characterise, plan_unseen
    new_name = kit.full_name(PLANT7_CELL) + "_planted"
    sub = planted_subckt(kit, PLANT7_CELL, new_name, "A", "pfet")
    unseen = plan_unseen(kit, [PLANT7_CELL], Path(workdir) / "planted")
    for p in unseen:
        p.session.deck = _use_planted(p.session.deck, kit, PLANT7_CELL, sub, new_name)
    data, extra = characterise(kit, [PLANT7_CELL], Path(workdir) / "clean", progress=False,
                               extra_plans=unseen)
    errs = V.unseen_errors(kit, data, {k: v for k, v in extra.items() if not k.startswith("_")})
    out = []
    for a in errs:
        slew, load, ours, ref = a.worst_point
        signed = a.errors[int(np.argmax(np.abs(a.errors)))]
        # checked value: our clean table (ps); measured: ngspice on the planted netlist; the
        # error on the validation's own scale
        out.append(PlantResult("transistor-length", f"{a.name} at slew {slew:.3g}, load {load:.3g}",
                               ours * 1e3, ref * 1e3, UNSEEN_CELL.name,
                               scale=abs((ours - ref) / signed) * 1e3 if signed else None))
    return out
