"""The part of an adder that a launch moves: its fan-out cone, the real loads on it, and the
drivers of the side inputs that feed it. Everything else sits at DC and is left out.

A side input tied straight to a rail is held still where its real driver lets it bounce
through the Miller capacitance of the cone cell, which makes the cone fast; the drivers behind
the side inputs are therefore kept, CONE_DEPTH levels deep, and only their inputs are tied.
Checked against whole-adder decks by `evade cone-check` (reports/cone_w8.md, cone_w16.md) and
in CI (tests/test_cone.py).
"""
from __future__ import annotations

from dataclasses import dataclass

import networkx as nx

from evade import EvadeError


# Levels of drivers kept behind the cone's side inputs. Measured on the whole-graph decks of
# the 8-bit (1,1,1) adder at min size (every launch, per-vector copies from the operating
# point, 20 ps step): one level left b[1] -> cout 1.15 % fast (the kept side drivers, their
# inputs on ideal rails, held the side nets too firmly against the cone cells' Miller
# coupling); two levels -0.013 % worst over 132 delays.
CONE_DEPTH = 2


@dataclass
class Cone:
    launch: str                 # the toggled primary input
    cells: list[str]            # the launch's transitive fan-out (every cell loading a cone net)
    drivers: list[str]          # cells driving a side input of the cone, not in it
    cone_nets: set[str]         # nets that follow the launch (the launch net included)
    ties: dict[str, bool]       # every other input net of a kept cell -> its DC value
    outputs: list[str]          # primary outputs in the cone (they carry the output load)

    @property
    def kept(self) -> list[str]:
        return self.cells + self.drivers


def fanout_cone(adder, launch: str, values: dict[str, bool], depth: int = CONE_DEPTH) -> Cone:
    """The cone of `launch` under the DC state `values` ({net: bool} with the launch at
    either level; every net outside the cone must have the same value at both). depth:
    how many levels of drivers behind the side inputs are kept (their last level's inputs
    tied)."""
    g = adder.graph
    if launch not in g or g.nodes[launch]["kind"] != "in":
        raise EvadeError(f"{adder.name}: {launch} is not a primary input")
    reach = nx.descendants(g, launch)
    cells = [n for n, d in adder.cells() if n in reach]
    cone_nets = {launch} | {g.nodes[c]["out_net"] for c in cells}
    driver_of = {d["out_net"]: n for n, d in adder.cells()}
    drivers, ties = [], {}
    front = cells
    for _ in range(depth):
        new = []
        for c in front:
            d = g.nodes[c]
            for p, net in d["pins"].items():
                if p == d["out_pin"] or net in cone_nets:
                    continue
                src = driver_of.get(net)
                if src is not None and src not in drivers and src not in new:
                    new.append(src)
        drivers += new
        front = new
    kept = set(cells) | set(drivers)
    for s in cells + drivers:
        d = g.nodes[s]
        for p, net in d["pins"].items():
            if p != d["out_pin"] and net not in cone_nets and driver_of.get(net) not in kept:
                ties[net] = _value(values, net, adder)   # a primary input or a net left out
    outputs = [n for n, d in g.nodes(data=True) if d["kind"] == "out" and n in reach]
    return Cone(launch, cells, sorted(drivers, key=list(g.nodes).index), cone_nets, ties,
                outputs)


def whole_adder(adder, launch: str) -> Cone:
    """The whole adder as a 'cone' (every cell kept, nothing tied): the reference the cone
    is checked against."""
    g = adder.graph
    cells = [n for n, _ in adder.cells()]
    outputs = [n for n, d in g.nodes(data=True) if d["kind"] == "out"]
    return Cone(launch, cells, [], {g.nodes[c]["out_net"] for c in cells} | {launch}, {},
                outputs)


def _value(values, net, adder) -> bool:
    if net not in values:
        raise EvadeError(f"{adder.name}: no DC value for net {net}")
    return bool(values[net])


def check_static(adder, cone: Cone, v0: dict, v1: dict) -> None:
    """Every net the cone ties or lets a kept driver produce holds its value across the
    launch (a net outside the cone must not move)."""
    g = adder.graph
    nets = set(cone.ties) | {g.nodes[s]["out_net"] for s in cone.drivers}
    moved = sorted(n for n in nets if bool(v0[n]) != bool(v1[n]))
    if moved:
        raise EvadeError(f"{adder.name}: launch {cone.launch} moves nets outside its cone: "
                         f"{', '.join(moved[:4])}")


class Subckts:
    """The .subckt texts of a deck's copies: one per distinct (kept cells, ties), named
    PREFIX0, PREFIX1, ... (copies with the same cone share it)."""

    def __init__(self, adder, prefix: str):
        self.adder, self.prefix = adder, prefix
        self.texts: list[str] = []
        self._names: dict = {}

    def name(self, cone: Cone) -> str:
        key = (tuple(cone.kept), tuple(sorted(cone.ties.items())))
        if key not in self._names:
            self._names[key] = f"{self.prefix}{len(self._names)}"
            left = len(self.adder.cells()) - len(cone.kept)
            note = (f"cone of {cone.launch}: {len(cone.cells)} cells, {len(cone.drivers)} "
                    f"side drivers, the other {left} cells at DC left out") if left else \
                "the whole adder"
            self.texts.append(self.adder.spice(keep=cone.kept, ties=cone.ties,
                                               name=self._names[key], comment=note))
        return self._names[key]
