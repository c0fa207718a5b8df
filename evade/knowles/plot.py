"""PNG of a Knowles prefix graph (MSB left, level 0 at the bottom, as in Fig. 1)."""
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
    fig, ax = plt.subplots(figsize=(max(4, n * 0.35), 1.2 + L * 0.9))
    X = lambda j: n - j  # noqa: E731  column 1 (bit 0) at the right
    for j in range(1, n + 1):
        ax.plot([X(j), X(j)], [0, L + 0.4], color="0.75", lw=0.8, zorder=0)
        ax.text(X(j), -0.5, str(j - 1), ha="center", va="top", fontsize=7)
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
    ax.set_yticks(range(L + 1))
    ax.set_ylabel("level i")
    ax.set_xticks([])
    ax.set_title(f"{n}-bit Knowles {fo}: black=4 gray=3 white=2 small=1 x=removed",
                 fontsize=8)
    ax.set_xlim(-1, n)
    ax.set_ylim(-1.2, L + 0.6)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"knowles_w{n}_fo{'_'.join(map(str, fo))}.png"
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path
