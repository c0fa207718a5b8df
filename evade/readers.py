"""What OpenSTA printed while reading our files, judged the same way everywhere.

Each reading script (tcl/*_read.tcl) prints DONE as its last act; OpenSTA prints nothing else
when every file is clean. A read that stops early (a crash, an error that ends the script)
lacks DONE, and that is a printed line too: silence is never taken for a clean read.
"""
from __future__ import annotations

DONE = "evade: read done"


def sta_lines(returncode: int, text: str) -> list[str]:
    """The lines that count against a clean read: every printed line but the last DONE, plus
    one for a missing DONE and one for a non-zero exit."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if lines and lines[-1].strip() == DONE:
        lines.pop()
    else:
        lines.append("(OpenSTA stopped before the end of its reading script)")
    if returncode:
        lines.append(f"(sta exited {returncode})")
    return lines
