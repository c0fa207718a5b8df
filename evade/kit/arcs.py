"""Timing arcs of a cell from its Liberty function: which side-input states sensitise a pin."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from evade import EvadeError


def liberty_function(expr: str):
    """Compile a Liberty boolean function ('!', '&', '|', '^', '*', '+', ' ') to a callable."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    py = py.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", py)) - {"not", "and", "or"})
    code = compile(py, "<liberty function>", "eval")

    def f(values: dict[str, int]) -> int:
        return int(bool(eval(code, {"__builtins__": {}}, {n: bool(values[n]) for n in names})))
    return f


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple[tuple[str, int], ...]   # sensitising values of the other inputs
    positive: bool                      # output follows the input (positive_unate)
    n_states: int                       # how many side states sensitise this pin

    @property
    def timing_sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def key(self) -> str:
        """'A' when one state sensitises the pin, 'B1@A1=0,A2=1' when several do."""
        if self.n_states == 1:
            return self.pin
        return self.pin + "@" + ",".join(f"{n}={v}" for n, v in self.side)

    def out_edge(self, in_edge: str) -> str:
        if self.positive:
            return in_edge
        return "fall" if in_edge == "rise" else "rise"


def cell_arcs(info) -> list[Arc]:
    f = liberty_function(info.output.function)
    arcs = []
    for pin in info.inputs:
        others = [p for p in info.inputs if p != pin]
        states = []
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            lo, hi = f({**side, pin: 0}), f({**side, pin: 1})
            if lo != hi:
                states.append((tuple(side.items()), hi == 1))
        if not states:
            raise EvadeError(f"pin {pin} of {info.name} never reaches the output")
        arcs += [Arc(pin, side, pos, len(states)) for side, pos in states]
    return arcs
