"""PNG of a Knowles prefix graph (MSB left, level 0 at the bottom, as in Fig. 1): the paper's n
columns (column 1 is cin, column j >= 2 is bit j-2: evade/knowles/graph.py), then bit n-1's
column with the cout cell at level log2 n + 1."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")  # headless: files only
import matplotlib.pyplot as plt  # noqa: E402

from evade.knowles.matrices import lateral_source, s_matrix, t_matrix  # noqa: E402


def plot_prefix(fo, out: Path) -> Path:
    fo = tuple(fo)
    T = t_matrix(fo)
    S = s_matrix(T, fo)
    L, n = T.shape
    fig, ax = plt.subplots(figsize=(max(4, (n + 1) * 0.35), 1.6 + L * 0.9))
    X = lambda j: n + 1 - j  # noqa: E731  column 1 (cin) at the right
    for j in range(1, n + 2):
        ax.plot([X(j), X(j)], [0, (L if j <= n else L + 1) + 0.4], color="0.75", lw=0.8,
                zorder=0)
        ax.text(X(j), -0.5, "cin" if j == 1 else str(j - 2), ha="center", va="top",
                fontsize=7)
    # cout = g_{n-1} + kbar_{n-1} c_{n-1}: column n+1 takes column n at level L
    ax.plot([X(n), X(n + 1)], [L, L + 1], color="k", lw=0.8, zorder=1)
    ax.scatter([X(n + 1)], [0], marker="s", s=25, c="w", edgecolors="k", zorder=2)
    ax.scatter([X(n + 1)], [L + 1], marker="o", s=45, c="0.6", edgecolors="k", zorder=3)
    ax.text(X(n + 1), L + 1.25, "cout", ha="center", va="bottom", fontsize=7)
    for i in range(1, L + 1):
        for j in range(1, n + 1):
            t = T[i - 1, j - 1]
            if t in (3, 4):
                s = lateral_source(i, j, fo)
                ax.plot([X(s), X(j)], [i - 1, i], color="k", lw=0.8, zorder=1)
    ax.scatter([X(j) for j in range(1, n + 1)], [0] * n, marker="s", s=25, c="w",
               edgecolors="k", zorder=2)
    style = {1: ("o", "w", 12), 2: ("o", "w", 25), 3: ("o", "0.6", 45), 4: ("o", "k", 45)}
    for i in range(1, L + 1):
        for j in range(1, n + 1):
            t = T[i - 1, j - 1]
            m, c, sz = style[t]
            if S[i - 1, j - 1] == -1:
                m, c, sz = "x", "0.5", 15
            ax.scatter([X(j)], [i], marker=m, s=sz, c=c, edgecolors="k" if m != "x" else None,
                       zorder=3)
    ax.set_yticks(range(L + 2))
    ax.set_ylabel("level i")
    ax.set_xticks([])
    # two lines: on one, the key ran past a narrow (8-bit) figure's edge and was cut
    ax.set_title(f"{n}-bit Knowles {fo}\nT: black=4 gray=3 white=2 small=1, x=removed",
                 fontsize=8)
    ax.set_xlim(-1, n + 1)
    ax.set_ylim(-1.2, L + 1.8)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"knowles_w{n}_fo{'_'.join(map(str, fo))}.png"
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path
