"""Fan-out vectors, T and S matrices after Choi & Swartzlander (Sec. 2-3, Fig. 6/7).

Matrices are numpy arrays M of shape (L, n) with M[i-1, j-1] == paper's M(i, j):
row i = 1..L (L = log2 n) counted from the bottom, column j = 1..n.
Column j carries c_j, the carry out of bit j-1 (column 1 = bit 0, with cin folded in).
"""
from __future__ import annotations

import math

import numpy as np

from evade import EvadeError

MIN_WIDTH, MAX_WIDTH = 4, 256


def levels(width: int) -> int:
    check_width(width)
    return width.bit_length() - 1


def check_width(width) -> None:
    if not isinstance(width, int) or isinstance(width, bool):
        raise EvadeError(f"width {width!r}: must be an integer power of two in [{MIN_WIDTH}, {MAX_WIDTH}]")
    if width < MIN_WIDTH or width > MAX_WIDTH or width & (width - 1):
        raise EvadeError(f"width {width}: must be a power of two in [{MIN_WIDTH}, {MAX_WIDTH}]")


def check_fanout(width: int, fo) -> tuple[int, ...]:
    """Validate fo against the three construction rules of Sec. 2.1."""
    L = levels(width)
    fo = tuple(fo)
    if len(fo) != L:
        raise EvadeError(f"fan-out vector {fo}: needs log2({width}) = {L} entries, one per level")
    for j, f in enumerate(fo):
        if not isinstance(f, (int, np.integer)) or f < 1 or f & (f - 1):
            raise EvadeError(f"fan-out vector {fo}: fo({j}) = {f} is not a power of two (rule 2)")
        if f > 2 ** j:
            raise EvadeError(f"fan-out vector {fo}: fo({j}) = {f} exceeds 2^{j} = {2 ** j} (rule 2)")
        if j and f < fo[j - 1]:
            raise EvadeError(f"fan-out vector {fo}: fo({j - 1}) = {fo[j - 1]} > fo({j}) = {f}, "
                             "fan-out must not decrease with level (rule 3)")
    return tuple(int(f) for f in fo)


def parse_fanout(text: str) -> tuple[int, ...]:
    try:
        return tuple(int(t) for t in text.replace("(", "").replace(")", "").split(",") if t.strip())
    except ValueError:
        raise EvadeError(f"fan-out vector {text!r}: expected comma-separated integers like 1,2,4") from None


def fanout_vectors(width: int) -> list[tuple[int, ...]]:
    """All Knowles fan-out vectors for `width`, KS (1,...,1) first, LF (1,2,..,n/2) last."""
    L = levels(width)
    out: list[tuple[int, ...]] = []

    def rec(prefix, lo):
        j = len(prefix)
        if j == L:
            out.append(tuple(prefix))
            return
        f = lo
        while f <= 2 ** j:
            rec(prefix + [f], f)
            f *= 2

    rec([], 1)
    return out


def _bracket(kind):
    # The extracted text prints Fig. 6's rounding brackets as "[x]"; floor and ceil both read.
    if kind == "floor":
        return lambda num, den: num // den
    if kind == "ceil":
        return lambda num, den: -(-num // den)
    raise ValueError(kind)


def t_matrix(fo, bracket: str = "ceil") -> np.ndarray:
    """Fig. 6 line by line. `bracket` selects how "[x]" in line 7 is read.

    "ceil" gives the 1-based block index of a 1-based column and matches Knowles' graph;
    "floor" is the other literal reading (kept for the report; it misplaces buffers).
    """
    fo = tuple(fo)
    n = 2 ** len(fo)
    check_fanout(n, fo)
    L = len(fo)
    br = _bracket(bracket)
    T = np.full((L, n), 4, dtype=int)                      # line 1
    for i in range(1, L + 1):                              # line 2
        T[i - 1, 0:2 ** (i - 1)] = 1                       # line 3
        T[i - 1, 2 ** (i - 1):2 ** i] = 3                  # line 4
        f = fo[i - 1]
        for k in range(2 ** i // f + 1, (n - 2 ** (i - 1)) // f + 1):   # line 5
            for m in range(i, L):                          # line 6
                if fo[m] == 2 ** m and br(k * f, 2 ** m) != br(k * f - 2 ** (i - 1), 2 ** m):  # line 7
                    T[i - 1, f * (k - 1):f * k] = 2        # j = 1..fo(i-1)
    return T


def lateral_source(i: int, j: int, fo) -> int:
    """1-based column whose row i-1 output feeds the lateral input of cell (i, j).

    Groups of fo(i-1) adjacent columns share one driver 2^(i-1) columns below the group top
    (the same index Fig. 7 lines 3-7 use: fo(i-1)*k - 2^(i-1)).
    """
    f = fo[i - 1]
    return f * -(-j // f) - 2 ** (i - 1)


def lateral_loads(T: np.ndarray, fo) -> dict[tuple[int, int], list[tuple[int, int]]]:
    """(row, col) of each driver at rows 0..L-1 -> the cells (row+1, col') taking it laterally."""
    L, n = T.shape
    loads: dict[tuple[int, int], list[tuple[int, int]]] = {}
    for i in range(1, L + 1):
        for j in range(1, n + 1):
            if T[i - 1, j - 1] in (3, 4):
                loads.setdefault((i - 1, lateral_source(i, j, fo)), []).append((i, j))
    return loads


def s_matrix(T: np.ndarray, fo, step11: str = "paper", remove_inverters: bool = True) -> np.ndarray:
    """Fig. 7. Values: -1 removed (empty), 0 minimum size, i variable size (row i).

    step11="paper" marks S(i-1, j-2^(i-1)) literally (the Kogge-Stone lateral source);
    step11="fanout" marks the driver the fan-out vector really connects (see lateral_source).
    """
    fo = tuple(fo)
    L, n = T.shape
    S = np.zeros((L, n), dtype=int)                        # line 1
    i = L                                                  # line 2
    f = fo[i - 1]
    for k in range(2 ** (i - 1) // f + 1, n // f + 1):     # line 3
        if f > 1:                                          # line 4
            S[i - 2, f * k - 2 ** (i - 1) - 1] = i - 1
    for i in range(L - 1, 1, -1):                          # line 5
        f = fo[i - 1]
        for k in range(2 ** (i - 1) // f + 1, n // f + 1):  # line 6
            if f > 1 and T[i - 1, f * k - 1] in (3, 4):    # line 7
                S[i - 2, f * k - 2 ** (i - 1) - 1] = i - 1
        for j in range(1, n + 1):                          # line 8
            if S[i - 1, j - 1] == i:                       # line 9
                S[i - 2, j - 1] = i - 1                    # line 10
                if step11 == "paper":
                    if j - 2 ** (i - 1) > 0:               # line 11
                        S[i - 2, j - 2 ** (i - 1) - 1] = i - 1
                elif step11 == "fanout":
                    if T[i - 1, j - 1] in (3, 4):          # only cells that have a lateral input
                        S[i - 2, lateral_source(i, j, fo) - 1] = i - 1
                else:
                    raise ValueError(step11)
    if remove_inverters:                                   # line 12
        for (i, j) in removed_inverters(T, fo):
            S[i - 1, j - 1] = -1
    return S


def removed_inverters(T: np.ndarray, fo) -> list[tuple[int, int]]:
    """Fig. 7 line 12 "remove repeated inverters" (Sec. 2.2 / 3.2), as read here:

    two vertically adjacent inverter cells of the same kind (type 1 on g, or type 2 on g and k)
    cancel and are removed together, so every surviving net keeps its row's polarity; a pair is
    kept if the lower cell's output also feeds a lateral input (it cannot vanish), or if the lower
    cell is the output inverter of a gate with multiple lateral fan-out (the paper's exception).
    Pairs are taken greedily bottom-up in each column.
    """
    L, n = T.shape
    loads = lateral_loads(T, fo)
    out = []
    for j in range(1, n + 1):
        gone: set[int] = set()
        i = 1
        while i < L:
            t = T[i - 1, j - 1]
            if t in (1, 2) and T[i, j - 1] == t:
                d = i - 1
                while d in gone:                          # skip pairs already removed below
                    d -= 1
                feeds_lateral = (i, j) in loads
                driver_multi = len(loads.get((d, j), ())) > 1
                if not feeds_lateral and not driver_multi:
                    out += [(i, j), (i + 1, j)]
                    gone |= {i, i + 1}
                    i += 2
                    continue
            i += 1
    return out


def paper_rows(M: np.ndarray) -> str:
    """Matrix as printed in the paper: top line is row L, bottom row 1, columns 1..n."""
    L, n = M.shape
    w = max(len(str(n)), max(len(str(v)) for v in M.flat)) + 1
    lines = ["i\\j".rjust(4) + " " + "".join(f"{j:>{w}}" for j in range(1, n + 1))]
    for i in range(L, 0, -1):
        lines.append(f"{i:>4} " + "".join(f"{v:>{w}}" for v in M[i - 1]))
    return "\n".join(lines)


def catalan(L: int) -> int:
    # Number of Knowles adders for 2^L bits; used only as a sanity aid in reports.
    return math.comb(2 * L, L) // (L + 1)
