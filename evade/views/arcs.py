"""Macro timing arcs of an n-bit adder: which input reaches which output, its timing sense
(by exhaustive function evaluation), and the sensitising vectors used in SPICE.

Sensitising rule (worst case of two): an input x of bit i (a_i or b_i) is toggled with the
carry into bit i+1 following x, and every higher bit propagating (p_k = a_k ^ b_k = 1 with
a_k = 0, b_k = 1 for k > i), so the carry ripples through every higher bit and every s_j
(j >= i) and cout switch. The carry into bit i+1 follows x in exactly two ways, and both are
simulated; each table point holds the larger (slower) of the two:
  variant 0: the other operand of bit i is 1 and c_i = 0 (a_k = b_k = 0 for k < i, cin = 0)
             -> the carry is *generated* at bit i;
  variant 1: the other operand of bit i is 0 and c_i = 1 (a_k = b_k = 1 for k < i, cin = 1)
             -> the incoming carry is *propagated* through bit i.
cin is toggled with p_k = 1 for every k: variant 0 a_0 = 0, b_0 = 1; variant 1 a_0 = 1,
b_0 = 0; a_k = 0, b_k = 1 above.
Under these vectors every sum output is inverted and cout follows the input.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from evade import EvadeError


@dataclass(frozen=True)
class Vector:
    pin: str          # toggled input: a[i], b[i] or cin
    variant: int
    a: int
    b: int
    cin: int
    outputs: tuple    # outputs that switch: s[j]..., cout
    inverting: dict   # output -> True when it moves opposite to the input


def inputs(width: int) -> list[str]:
    return [f"a[{i}]" for i in range(width)] + [f"b[{i}]" for i in range(width)] + ["cin"]


def outputs(width: int) -> list[str]:
    return [f"s[{i}]" for i in range(width)] + ["cout"]


def _bit(pin: str) -> int:
    return int(pin[2:-1])


def _bits_of(width, vals):
    """Adder.simulate result -> {output: 0/1}."""
    return {o: (vals >> k) & 1 for k, o in enumerate(outputs(width))}


def vectors(adder) -> list[Vector]:
    """Both sensitising vectors of every input, checked on the adder's own gates."""
    n = adder.width
    top = (1 << n) - 1
    out = []
    for pin in inputs(n):
        for v in (0, 1):
            if pin == "cin":
                a = v                      # a_0 = v, a_k = 0 above
                b = (top & ~1) | (1 - v)   # b_0 = 1 - v, b_k = 1 above
                cin_fixed = None
                i = 0
            else:
                i = _bit(pin)
                low = (1 << i) - 1
                high = top & ~((1 << (i + 1)) - 1)
                other = (1 - v) << i
                base_a = (low if v else 0)
                base_b = (low if v else 0) | high
                if pin[0] == "a":
                    a, b = base_a, base_b | other
                else:
                    a, b = base_a | other, base_b
                cin_fixed = v
            outs_lo, outs_hi = [], []
            for level in (0, 1):
                if pin == "cin":
                    r = adder.simulate([a], [b], [level])[0]
                elif pin[0] == "a":
                    r = adder.simulate([a | (level << i)], [b], [cin_fixed])[0]
                else:
                    r = adder.simulate([a], [b | (level << i)], [cin_fixed])[0]
                (outs_lo if level == 0 else outs_hi).append(_bits_of(n, r))
            lo, hi = outs_lo[0], outs_hi[0]
            sw = tuple(o for o in outputs(n) if lo[o] != hi[o])
            first = 0 if pin == "cin" else i
            want = tuple(f"s[{j}]" for j in range(first, n)) + ("cout",)
            if sw != want:
                raise EvadeError(f"adder {adder.name}: sensitising vector {v} of {pin} switches "
                                 f"{sw}, expected {want}")
            inv = {o: hi[o] == 0 for o in sw}
            if any(inv[o] != (o != "cout") for o in sw):
                raise EvadeError(f"adder {adder.name}: vector {v} of {pin} gives polarities {inv}")
            out.append(Vector(pin, v, a, b, 0 if pin == "cin" else cin_fixed, sw, inv))
    return out


def timing_senses(adder) -> dict[tuple[str, str], str]:
    """(input, output) -> Liberty timing_sense, from every input vector (2^(2n+1)); only
    pairs where the input can change the output are arcs."""
    n = adder.width
    if 2 * n + 1 > 20:
        raise EvadeError(f"timing sense by exhaustive evaluation needs 2^{2 * n + 1} vectors; "
                         f"use the structural rule for widths above 8")
    idx = np.arange(1 << (2 * n + 1), dtype=np.int64)
    a = idx & ((1 << n) - 1)
    b = (idx >> n) & ((1 << n) - 1)
    c = (idx >> (2 * n)) & 1
    base = np.array(adder.simulate(a.tolist(), b.tolist(), c.tolist()), dtype=np.int64)
    senses = {}
    for k, pin in enumerate(inputs(n)):
        bitpos = k if k < 2 * n else 2 * n
        mask = 1 << bitpos
        lo = idx[(idx & mask) == 0]
        hi = lo | mask
        r_lo, r_hi = base[lo], base[hi]
        for q, o in enumerate(outputs(n)):
            y0, y1 = (r_lo >> q) & 1, (r_hi >> q) & 1
            rises = bool(np.any((y0 == 0) & (y1 == 1)))
            falls = bool(np.any((y0 == 1) & (y1 == 0)))
            if rises and falls:
                senses[(pin, o)] = "non_unate"
            elif rises:
                senses[(pin, o)] = "positive_unate"
            elif falls:
                senses[(pin, o)] = "negative_unate"
    return senses
