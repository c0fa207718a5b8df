"""The cell library the composed macros read (issue 27): the adder's cells with one timing
group per sensitising side-input state (`when`) and every state's pin capacitance, built once
per kit-corner and cell list and read back by the hash of its decks.

Why per state: a multi-input cell's delay depends on its side inputs (measured at 16 bits: an
a21oi_1 B1 stage 59.9 ps with A1=0, A2=1 against 79.1 ps in the worst state the classic
library keeps), and a loading cell's input capacitance depends on whether its output switches
(an o21ai A2 held by A1=B1=1 presents less than the Miller-charged switching value). OpenSTA
selects a `when` group under case analysis; the capacitances go to the composition as
per-net loads (evade/views/compose.py).

Before any macro reads it, the library passes the cell gates: every group's bilinear lookup
against fresh ngspice runs at unseen points (midpoints between the indices, UNSEEN_CELL), and
every pin's worst over its states (what the shipped group, which has no `when`, stands for)
by its median against the kit's shipped tables (SHIPPED_PLAIN); each state's own median is
kept beside it.
"""
from __future__ import annotations

import hashlib
import json
import time
from dataclasses import dataclass
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text
from evade.cells.char import characterise, plan_tables, plan_unseen
from evade.cells.grid import N_INDEX
from evade.cells.liberty import LIB_NAME, write_library
from evade.spec.gates import SHIPPED_PLAIN, UNSEEN_CELL

STATE_LIB_NAME = LIB_NAME + "_states"
# unseen midpoints per axis the library's gate runs (a fixed subset of the 9 x 9 midpoints
# between 10 indices, spread over the range: evade/cells/char.plan_unseen)
UNSEEN_SUBSET = (3, 3)


@dataclass
class StateLibrary:
    liberty: Path
    caps: dict          # cell -> pin -> side state -> {rise, fall} (Liberty cap units)
    summary: dict
    folder: Path
    reused: bool
    waveform: str = ""  # the normalised driver waveform of its input edges ("": ramps)
    # a driver-waveform library's port edges (evade/cells/port_edge.py), set by
    # evade/views/compose.cell_libraries
    port_edges: object = None


# the committed library of a driver waveform sits in this subfolder of the kit's
DRIVER_FOLDER = "driver"


def deck_hash(kit, cells, index_points: int = N_INDEX, unseen=UNSEEN_SUBSET,
              waveform=None) -> str:
    """Hash of every deck the library runs (tables with held copies, and its unseen points):
    the same decks give the same library."""
    h = hashlib.sha256()
    probe = Path("/nonexistent")        # decks do not name their folder
    plans = plan_tables(kit, cells, probe, index_points, held=True, waveform=waveform)
    plans += plan_unseen(kit, cells, probe, *unseen, index_points=index_points,
                         waveform=waveform)
    for p in sorted(plans, key=lambda p: p.session.name):
        h.update(p.session.name.encode() + b"\0" + p.session.deck.encode() + b"\0")
    h.update(json.dumps([UNSEEN_CELL.bound, SHIPPED_PLAIN.bound]).encode())
    return h.hexdigest()[:16]


def state_library(kit, cells, build: Path, jobs=None, progress: bool = True,
                  index_points: int = N_INDEX, unseen=UNSEEN_SUBSET,
                  fresh: bool = False, waveform=None) -> StateLibrary:
    """The per-state library of CELLS: the kit's committed one when it holds them and was
    built from today's decks (unless fresh), else built (or read back) under
    BUILD/cells/state/<hash>/. Raises, naming the group and its error, when the library
    misses a cell gate. waveform: every input edge that normalised driver waveform
    (evade/cells/waveform.py) instead of a linear ramp."""
    cells = sorted(dict.fromkeys(cells))
    committed = None if fresh else committed_library(kit, cells, index_points, unseen,
                                                     waveform)
    if committed is not None:
        return committed
    key = deck_hash(kit, cells, index_points, unseen, waveform)
    wname = waveform.name if waveform is not None else ""
    folder = Path(build) / "cells" / "state" / key
    lib = folder / f"{STATE_LIB_NAME}.lib"
    caps_file, summary_file = folder / "caps.json", folder / "summary.json"
    if lib.exists() and caps_file.exists() and summary_file.exists():
        summary = json.loads(summary_file.read_text())
        _judge(summary)
        return StateLibrary(lib, json.loads(caps_file.read_text()), summary, folder, True,
                            wname)
    from evade.cells import validate as V
    # every cell's sessions in one folder (one per waveform: the session names are the
    # same), read back when their deck is unchanged: a library of other cells reuses the
    # cells it shares
    sessions = Path(build) / "cells" / "state" / ("sessions" + (f"_{wname}" if wname else ""))
    extra = plan_unseen(kit, cells, sessions, *unseen, index_points=index_points,
                        waveform=waveform)
    t0 = time.perf_counter()
    data, extra_res = characterise(kit, cells, sessions, jobs, progress, extra, index_points,
                                   reuse=True, per_state=True, waveform=waveform)
    wall = time.perf_counter() - t0
    unseen_err = V.unseen_errors(kit, data, {k: v for k, v in extra_res.items()
                                             if not k.startswith("_")})
    # The shipped library has one timing group per pin and sense, without `when`, so it
    # stands for every side state: the comparable table of ours is the worst over the states
    # (group_arcs without per_state, the classic library's group). Each state's own median
    # against it is kept beside it, not judged: the states differ by design (measured here:
    # o21ai_1 B1 with A1=A2=1 falls 30 % faster than the shipped table, its worst state
    # within 25 %).
    from dataclasses import replace
    from evade.cells.char import group_arcs
    shipped_err = V.shipped_errors(kit, [replace(cd, groups=group_arcs(cd.arcs))
                                         for cd in data])
    shipped_states = V.shipped_errors(kit, data)
    caps = {cd.cell: cd.state_caps for cd in data}
    summary = {
        "cells": cells, "hash": key, "index_points": index_points, "unseen_subset": unseen,
        "waveform": wname,
        "groups": sum(len(cd.groups) for cd in data),
        "wall_s": wall, "core_s": sum(cd.wall for cd in data)
        + sum(v[1].wall for k, v in extra_res.items() if not k.startswith("_")),
        "cell_core_s": {cd.short: cd.wall for cd in data},
        "unseen": [[a.name, a.worst] for a in unseen_err],
        "shipped": [[a.name, a.median] for a in shipped_err],
        "shipped_states": [[a.name, a.median] for a in shipped_states]}
    write_library(kit, data, lib, STATE_LIB_NAME, waveform)
    write_text(caps_file, json.dumps(caps, indent=1))
    write_text(summary_file, json.dumps(summary, indent=1))
    _judge(summary)
    return StateLibrary(lib, caps, summary, folder, False, wname)


def committed_library(kit, cells, index_points: int = N_INDEX, unseen=UNSEEN_SUBSET,
                      waveform=None):
    """The kit's committed per-state library (libraries/<kit>/, or its DRIVER_FOLDER for a
    driver waveform), when it holds every cell asked for and was built from exactly today's
    decks (its recorded hash equals the hash of the decks its cells would run now); else
    None."""
    from evade import ROOT
    folder = ROOT / "libraries" / kit.name
    if waveform is not None:
        folder = folder / DRIVER_FOLDER
    summary_file = folder / "summary.json"
    if not summary_file.exists():
        return None
    summary = json.loads(summary_file.read_text())
    if not set(cells) <= set(summary["cells"]):
        return None
    if summary["index_points"] != index_points or list(summary["unseen_subset"]) != \
            list(unseen):
        return None
    if deck_hash(kit, summary["cells"], index_points, unseen, waveform) != summary["hash"]:
        raise EvadeError(f"the committed library {folder} was built from other decks than "
                         f"today's (hash {summary['hash']}): rebuild it with `evade cells "
                         f"--states` and commit it")
    _judge(summary)
    return StateLibrary(folder / f"{STATE_LIB_NAME}.lib",
                        json.loads((folder / "caps.json").read_text()), summary, folder, True,
                        waveform.name if waveform is not None else "")


def gate_misses(summary: dict) -> list[str]:
    """Every group table that misses a cell gate, as 'name: error (gate)'."""
    out = [f"{n}: worst unseen-point error {e:.1%} (limit {UNSEEN_CELL.pct:g} %)"
           for n, e in summary["unseen"] if not UNSEEN_CELL.passes(e)]
    out += [f"{n}: median error against the shipped table {e:.1%} (limit "
            f"{SHIPPED_PLAIN.pct:g} %)" for n, e in summary["shipped"]
            if not SHIPPED_PLAIN.passes(e)]
    if not summary["unseen"] or not summary["shipped"]:
        out.append("no group was compared (an empty validation is no pass)")
    return out


def _judge(summary: dict) -> None:
    miss = gate_misses(summary)
    if miss:
        raise EvadeError(f"the per-state cell library misses its cell gates in {len(miss)} "
                         f"tables, first {miss[0]}; no macro is composed over it")
