"""Normalised driver waveforms (Liberty's `normalized_driver_waveform`): the input edge a cell
table is measured with when the cell is driven by another cell rather than by a linear ramp.

A waveform is one shape per edge, t' = (t - t50) / (t_hi - t_lo) at a list of normalised
voltage levels (a falling edge read as 1 - v/vdd), stretched per table slew so that its
threshold-to-threshold time equals the slew times the kit's slew derate (the same meaning a
ramp's slew has). Why: a cell edge is not a ramp. Measured in the driver waveform study
(EVADE measurements and history, "Composed macros (issue 27)"): a cell driven by a linear
ramp of the in-circuit slew misses its in-circuit transition by up to 16.7 % (rms 6.0 %), with
the mean rise and fall shapes within 5.5 % (rms 1.2 %).

The shapes are a kit-corner's measured data (`libraries/<kit>/driver_waveform.json`).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    levels: tuple            # normalised voltages, increasing, inside (0, 1)
    rise: tuple              # t' at each level, rising edge
    fall: tuple              # t' at each level of 1 - v/vdd, falling edge
    source: str              # where the shapes were measured

    def shape(self, edge: str, lo: float, hi: float) -> tuple[np.ndarray, np.ndarray]:
        """(levels, t') of EDGE from level 0 to level 1, renormalised so that the kit's slew
        thresholds LO and HI (fractions of vdd, for this edge) are one unit apart and the
        50 % level is at 0. The ends are the first and last segments extended to 0 and 1."""
        lv = np.asarray(self.levels, float)
        t = np.asarray(self.rise if edge == "rise" else self.fall, float)
        if edge == "fall":
            # thresholds of a falling edge as fractions of the swing it has made
            lo, hi = 1.0 - hi, 1.0 - lo
        t0 = t[0] - (t[1] - t[0]) * lv[0] / (lv[1] - lv[0])
        t1 = t[-1] + (t[-1] - t[-2]) * (1.0 - lv[-1]) / (lv[-1] - lv[-2])
        lv = np.concatenate([[0.0], lv, [1.0]])
        t = np.concatenate([[t0], t, [t1]])
        span = np.interp(hi, lv, t) - np.interp(lo, lv, t)
        return lv, (t - np.interp(0.5, lv, t)) / span

    def span(self, edge: str, lo: float, hi: float) -> tuple[float, float]:
        """(lead, length): t' of the edge's start before its 50 % time, and its whole
        length, in units of the threshold-to-threshold time."""
        _, t = self.shape(edge, lo, hi)
        return -t[0], t[-1] - t[0]

    def pwl(self, edge: str, start: float, thr_time: float, vdd: float, lo: float,
            hi: float) -> list[tuple[float, float]]:
        """[(t, v)] of EDGE starting at START (s), threshold-to-threshold time THR_TIME (s)."""
        lv, t = self.shape(edge, lo, hi)
        ts = start + (t - t[0]) * thr_time
        vs = lv * vdd if edge == "rise" else (1.0 - lv) * vdd
        return list(zip(ts, vs))


def load(path: Path) -> DriverWaveform:
    """A waveform file: {"name", "levels", "rise", "fall", "source"}."""
    path = Path(path)
    if not path.exists():
        raise EvadeError(f"driver waveform {path} not found")
    try:
        d = json.loads(path.read_text())
        w = DriverWaveform(d["name"], tuple(d["levels"]), tuple(d["rise"]), tuple(d["fall"]),
                           d["source"])
    except (ValueError, KeyError, TypeError) as e:
        raise EvadeError(f"driver waveform {path}: unreadable ({e})") from None
    lv = np.asarray(w.levels, float)
    if len(lv) < 3 or len(w.rise) != len(lv) or len(w.fall) != len(lv):
        raise EvadeError(f"driver waveform {path}: levels, rise and fall differ in length")
    if not (np.all(np.diff(lv) > 0) and lv[0] > 0 and lv[-1] < 1):
        raise EvadeError(f"driver waveform {path}: levels must rise strictly inside (0, 1)")
    for e in ("rise", "fall"):
        if not np.all(np.diff(np.asarray(getattr(w, e), float)) > 0):
            raise EvadeError(f"driver waveform {path}: {e} times must increase")
    return w


def kit_waveform(kit) -> DriverWaveform:
    """The kit-corner's measured waveform (libraries/<kit>/driver_waveform.json)."""
    return load(ROOT / "libraries" / kit.name / "driver_waveform.json")


def liberty_groups(kit, w: DriverWaveform, slews) -> str:
    """The library-level `normalized_driver_waveform` groups (one per edge) and their
    template, for the table slews SLEWS (library time units): time from the edge's start at
    each normalised voltage, as the decks drive it."""
    conv = kit.conventions
    lines = [f'    lu_table_template ("{w.name}_template") {{',
             '        variable_1 : "input_net_transition";',
             '        variable_2 : "normalized_voltage";',
             "    }"]
    for edge in ("rise", "fall"):
        lo, hi = conv.slew_thresholds(edge)
        lv, t = w.shape(edge, lo, hi)
        rows = []
        for s in slews:
            thr = s * conv.slew_derate          # library time units
            rows.append(", ".join(f"{(x - t[0]) * thr:.6g}" for x in t))
        lines += [f'    normalized_driver_waveform ("{w.name}_template") {{',
                  f'        driver_waveform_name : "{w.name}_{edge}";',
                  '        index_1 ("' + ", ".join(f"{s:.6g}" for s in slews) + '");',
                  '        index_2 ("' + ", ".join(f"{x:.6g}" for x in lv) + '");',
                  "        values (" + ", \\\n            ".join(f'"{r}"' for r in rows)
                  + ");", "    }"]
    return "\n".join(lines) + "\n"
