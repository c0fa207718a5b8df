"""The kit's model library, trimmed to the subcircuits a deck reaches, for ngspice to load.

ngspice parses every model of a `.lib` section whether the deck uses it or not: the sky130
`tt` section (FETs of every voltage class, bipolars, diodes, resistors, capacitors, SONOS)
took 3.8 s to load of a 4.9 s netlist load per session (AMD EPYC host, 2026-12-18), about a
third of CI's ngspice core-seconds over some 400 sessions. Each session loads it afresh.

`trimmed_deck` rewrites a deck's `.lib FILE SECTION` line to a copy of that section with every
`.include` expanded in place and only the `.subckt` blocks the deck reaches kept (the
subcircuits its instances name, in the deck and in the netlists it includes, and those their
bodies name, transitively). Every line outside a subcircuit (parameters, top-level models) is
kept as is. Measured on a cell deck (buf_1, 602 measurements): every value identical to the
last digit, load 4.49 s -> 0.14 s; tests/test_spice.py checks that on a deck of every cell an
adder uses. The copy is written once per content (its name is the hash of the text it holds)
under EVADE_MODEL_CACHE or the system's temporary folder, outside the repository.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import tempfile
from pathlib import Path

from evade import EvadeError
from evade.atomic import write_text

_LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I | re.M)
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
# where a deck names the library it was trimmed from (the line ngspice then reads follows)
MARK = "* models trimmed by evade/spice/models.py from:"


def _expand(line: str, base: Path, where: Path) -> list[str]:
    """LINE, or the lines of the file it includes (relative to BASE), expanded."""
    m = _INCLUDE.match(line)
    if not m:
        return [line]
    inc = (base / m.group(1)).resolve()
    if not inc.is_file():
        raise EvadeError(f"model library {where}: included file {inc} not found")
    return _lines(inc)


def _lines(path: Path) -> list[str]:
    """PATH's lines with every .include expanded in place (paths relative to each file)."""
    out = []
    for ln in path.read_text(errors="replace").splitlines():
        out.extend(_expand(ln, path.parent, path))
    return out


def _statements(lines: list[str]) -> list[str]:
    """Lines joined with their '+' continuations (one statement each, newlines kept)."""
    out: list[str] = []
    for ln in lines:
        if ln.startswith("+") and out:
            out[-1] += "\n" + ln
        else:
            out.append(ln)
    return out


@functools.lru_cache(maxsize=8)
def _section(lib: str, section: str, mtime: float):
    """(top-level statements and subcircuit slots in order, {name: [blocks]}) of one .lib
    section of LIB, includes expanded."""
    path = Path(lib)
    body, inside = [], False
    for ln in path.read_text(errors="replace").splitlines():
        words = ln.split()
        low = [w.lower() for w in words]
        if low[:1] == [".lib"] and len(low) == 2 and low[1] == section.lower():
            inside = True
            continue
        if inside and low[:1] == [".endl"]:
            break
        if inside:
            body.extend(_expand(ln, path.parent, path))
    if not inside:
        raise EvadeError(f"model library {lib}: no section '{section}'")
    order, blocks, cur, name = [], {}, None, None
    for st in _statements(body):
        low = st.strip().lower()
        if cur is None and low.startswith(".subckt"):
            cur, name = [st], low.split()[1]
            continue
        if cur is not None:
            cur.append(st)
            if low.startswith(".ends"):
                blocks.setdefault(name, []).append(cur)
                order.append((name, len(blocks[name]) - 1))
                cur = None
            continue
        order.append(st)
    if cur is not None:
        raise EvadeError(f"model library {lib} section {section}: .subckt {name} has no .ends")
    return order, blocks


def _instance_names(statements) -> set[str]:
    """Every word of an X (subcircuit instance) statement but its first and its params."""
    names = set()
    for st in statements:
        words = st.replace("\n+", " ").split()
        if words and words[0][:1].lower() == "x":
            names.update(w.lower() for w in words[1:] if "=" not in w)
    return names


@functools.lru_cache(maxsize=32)
def _netlist_names(path: str, mtime: float) -> frozenset:
    return frozenset(_instance_names(_statements(_lines(Path(path)))))


def reached(deck: str, blocks: dict) -> set[str]:
    """The library's subcircuits DECK reaches: named by its instances or by those of the
    netlists it includes, and, transitively, by the bodies of those reached."""
    lines = deck.splitlines()
    names = _instance_names(_statements(lines))
    for ln in lines:
        m = _INCLUDE.match(ln)
        if m:
            p = Path(m.group(1))
            if not p.is_file():
                raise EvadeError(f"deck includes {p}, which is not a file")
            names |= _netlist_names(str(p), p.stat().st_mtime)
    need = {n for n in names if n in blocks}
    todo = list(need)
    while todo:
        for block in blocks[todo.pop()]:
            for n in _instance_names(block[1:]):
                if n in blocks and n not in need:
                    need.add(n)
                    todo.append(n)
    return need


def cache_dir() -> Path:
    return Path(os.environ.get("EVADE_MODEL_CACHE")
                or Path(tempfile.gettempdir()) / "evade-models")


def trimmed_library(lib: str, section: str, deck: str) -> Path:
    """A file holding SECTION of LIB with only the subcircuits DECK reaches (see the module
    note), written once per content."""
    p = Path(lib)
    if not p.is_file():
        raise EvadeError(f"model library {lib} not found")
    st = p.stat()
    order, blocks = _section(str(p), section, st.st_mtime)
    need = reached(deck, blocks)
    # the copy is a function of the library's text, the section and the subcircuits kept:
    # named by those, it is built only when missing (not hashed afresh each session)
    key = "\0".join([str(p.resolve()), str(st.st_mtime_ns), str(st.st_size), section,
                     *sorted(need)])
    dest = cache_dir() / f"{hashlib.sha256(key.encode()).hexdigest()[:20]}.lib.spice"
    if dest.exists():
        return dest
    out = [f"* {section} of {lib}, trimmed to the subcircuits: {' '.join(sorted(need))}",
           f".lib {section}"]
    for item in order:
        if isinstance(item, tuple):
            if item[0] in need:
                out.extend(blocks[item[0]][item[1]])
        else:
            out.append(item)
    out.append(f".endl {section}")
    dest.parent.mkdir(parents=True, exist_ok=True)
    return write_text(dest, "\n".join(out) + "\n")


def trimmed_deck(deck: str) -> str:
    """DECK with each `.lib FILE SECTION` line naming a trimmed copy (trimmed_library); the
    line it replaces stays above it as a comment."""
    def sub(m):
        path = trimmed_library(m.group(1), m.group(2), deck)
        return f"{MARK} {m.group(0)}\n.lib {path} {m.group(2)}"
    return _LIB.sub(sub, deck)
