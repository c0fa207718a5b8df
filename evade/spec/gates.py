"""Every check with a bound, its bound written once (issue 18).

A gate is one bound on one side:
  "abs"  a signed error passes when |value| <= bound (over and under alike)
  "max"  value <= bound
  "min"  value >= bound
`passes(value)` is the one function each check calls; a missing or non-finite value never
passes. A fraction gate's bound is a relative error (0.05 = 5 %); the specification (spec.toml)
names a gate (`gate = "unseen_cell"`) and reads its figure in percent.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from evade import EvadeError

SIDES = ("abs", "max", "min")


@dataclass(frozen=True)
class Gate:
    name: str
    bound: float
    side: str
    unit: str                 # fraction, s, lines, count, um, cores, flag
    kinds: tuple[str, ...]    # what it is applied to (delay, transition, ...)
    what: str
    where: str                # the code that checks it
    # an accuracy gate: a model (tables, fits, reduced decks) against transistor-level runs.
    # A model that misses one is not written and stands on the unmet list by name; a figure
    # of this run that misses one fails CI (`evade unmet` exits non-zero), never a listed row
    accuracy: bool = False

    def passes(self, value) -> bool:
        # a figure is a number: text (a parsed field that was never converted) never passes
        if value is None or isinstance(value, (str, bytes)):
            return False
        v = float(value)
        if not math.isfinite(v):
            return False
        if self.side == "abs":
            return abs(v) <= self.bound
        if self.side == "max":
            return v <= self.bound
        return v >= self.bound

    def why(self, value) -> str:
        """'' when value passes, else one phrase saying where it stands."""
        if self.passes(value):
            return ""
        rel = {"abs": "outside +-", "max": "above", "min": "below"}[self.side]
        return f"{self.name}: {value} {rel} {self.bound} {self.unit}"

    def check(self, value, where: str = ""):
        """value, or EvadeError naming the gate and where."""
        if not self.passes(value):
            raise EvadeError((f"{where}: " if where else "") + self.why(value))
        return value

    @property
    def pct(self) -> float:
        if self.unit != "fraction":
            raise EvadeError(f"gate {self.name} is in {self.unit}, not a fraction")
        return round(100 * self.bound, 12)

    def in_spec(self) -> float:
        """The bound in the specification's units: percent for a fraction, else as is."""
        return self.pct if self.unit == "fraction" else self.bound


GATES: dict[str, Gate] = {}


def _gate(name, bound, side, unit, kinds, what, where, accuracy: bool = False) -> Gate:
    if name in GATES:
        raise EvadeError(f"gate {name} defined twice")
    if side not in SIDES:
        raise EvadeError(f"gate {name}: side {side} not one of {SIDES}")
    GATES[name] = g = Gate(name, bound, side, unit, tuple(kinds), what, where, accuracy)
    return g


# ---- the specification's accuracy limits ---------------------------------------------------------
# the specification's accuracy: the worst error against direct transistor-level runs at most
# 5 % over points a model never saw and 10 % over whole timed paths; a wider bound needs a
# measured reason
UNSEEN_CELL = _gate("unseen_cell", 0.05, "abs", "fraction", ("delay", "transition"),
                    "cell tables against ngspice at unseen points, worst per arc; a planted "
                    "cell fault must leave it", "evade/cells/run.py, tests/plants.py",
                    accuracy=True)
UNSEEN_MACRO = _gate("unseen_macro", 0.05, "abs", "fraction", ("delay", "transition"),
                     "macro arcs against direct transistor runs of the whole adder at slew "
                     "and load points the tables never saw (their interpolated value against "
                     "the largest measured over the vectors); a planted path fault must leave "
                     "it", "evade/check/prove.py, tests/test_plants.py", accuracy=True)
TIMED_PATH = _gate("timed_path", 0.10, "abs", "fraction", ("delay",),
                   "whole timed paths: a path's delay against direct transistor runs (three-"
                   "path decks, OpenSTA through a macro against its SPICE tables); a planted "
                   "path fault must leave it", "evade/check/prove.py, tests/plants.py",
                   accuracy=True)
SHIPPED_PLAIN = _gate("shipped_plain", 0.25, "max", "fraction", ("delay", "transition"),
                      "median |error| per arc against the shipped tables, schematic cells",
                      "evade/cells/run.py", accuracy=True)
SHIPPED_EXTRACTED = _gate("shipped_extracted", 0.10, "max", "fraction",
                          ("delay", "transition"),
                          "median |error| per arc against the shipped tables, extracted cells",
                          "spec.toml proof.shipped.extracted", accuracy=True)
CI_TIME = _gate("ci_time", 3600, "max", "s", ("wall",), "CI's wall time (60 min)",
                "spec.toml ci.time")
CI_CORES = _gate("ci_cores", 2, "max", "cores", ("cores",), "cores CI may use",
                 "spec.toml ci.time")

# ---- the project's own bounds --------------------------------------------------------------
RANDOM_EXCESS = _gate("random_excess", 0.05, "max", "fraction", ("delay",),
                      "a legal vector's delay above its table (issue 16: the specification's "
                      "5 % for points a model never saw, on the side that makes a table "
                      "optimistic)", "evade/check/prove.py", accuracy=True)
CONE_DELAY = _gate("cone_delay", 0.005, "abs", "fraction", ("delay",),
                   "cone-reduced deck against the full adder (issue 15)", "evade/check/cone.py",
                   accuracy=True)
CONE_TRANSITION = _gate("cone_transition", 0.01, "abs", "fraction",
                        ("transition", "capacitance"),
                        "cone-reduced deck against the full adder (issue 15)",
                        "evade/check/cone.py", accuracy=True)
THREE_PATH_MEAN = _gate("three_path_mean", 0.04, "max", "fraction", ("mean",),
                        "three-path against whole-graph delay, mean |error| (the paper's 4 %)",
                        "spec.toml proof.three_path", accuracy=True)
THREE_PATH_WORST = _gate("three_path_worst", 0.10, "max", "fraction", ("worst",),
                         "three-path against whole-graph delay, worst |error|",
                         "spec.toml proof.three_path", accuracy=True)
COMPOSED_REFEREE = _gate("composed_referee", 0.05, "abs", "fraction", ("delay", "transition"),
                         "a composed macro's table point against SPICE of the vector the "
                         "composition found worst: no table of a composed macro saw a "
                         "transistor-level run of the adder, so every point is one the model "
                         "never saw (the specification's 5 %; issue 37)",
                         "evade/views/referee.py", accuracy=True)
POINT_ORDER = _gate("point_order", 0.01, "max", "fraction", ("delay",),
                    "D at a point over D at the point before it (issue 19)",
                    "evade/decks/report.py")

# ---- readers: a clean file makes them print nothing ----------------------------------------
READERS_SILENT = _gate("readers_silent", 0, "max", "lines", ("liberty", "sdf", "spef"),
                       "lines OpenSTA prints reading what we wrote",
                       "evade/views/check.py, evade/cells/run.py, evade/layout/spine.py")
YOSYS_MAPS = _gate("yosys_maps", 0, "max", "count", ("liberty",),
                   "libraries Yosys fails to instantiate a design from",
                   "evade/views/check.py")

# ---- the layout spine (issue 17); each planted miss (tests/test_layout.py, on a copy of the
# spine's artifact) must be caught --------------------------------------------------------------
_SPINE, _PLANTS = "evade/layout/spine.py", "tests/test_layout.py"
_PLANTED = {"drc_plant_errors", "lvs_miswire_match", "spef_plant_named"}
for _n, _b, _s, _u, _w in (
        ("displacement_um", 0.0, "max", "um", "largest cell move from the bit-sliced plan"),
        ("netlist_mismatches", 0, "max", "count", "instances routed unlike the netlist"),
        ("route_drc", 0, "max", "count", "OpenROAD's routing DRC violations"),
        ("drc_errors", 0, "max", "count", "Magic DRC errors"),
        ("drc_plant_errors", 1, "min", "count", "Magic DRC errors on the planted sliver"),
        ("klayout_drc_errors", 0, "max", "count", "the kit's KLayout DRC errors"),
        ("lvs_match", 1, "min", "flag", "Netgen LVS match"),
        ("lvs_miswire_match", 0, "max", "flag", "Netgen LVS match on the miswired schematic"),
        ("spef_unannotated", 0, "max", "count", "nets OpenSTA leaves unannotated by a SPEF"),
        ("spef_plant_named", 1, "min", "flag", "the missing-net check names the cut net")):
    _gate(_n, _b, _s, _u, ("layout",), _w, _PLANTS if _n in _PLANTED else _SPINE)

# the spine's checks, figure -> gate (a SPEF read is a reader's read); the plants' gates are
# the tests'
SPINE_CHECKS = {k: GATES[k] for k in ("displacement_um", "netlist_mismatches", "route_drc",
                                      "drc_errors", "klayout_drc_errors", "lvs_match")}
SPINE_CHECKS["spef_read_lines"] = READERS_SILENT
SPINE_CHECKS["spef_unannotated"] = GATES["spef_unannotated"]


def gate(name: str) -> Gate:
    if name not in GATES:
        raise EvadeError(f"unknown gate '{name}' (have: {', '.join(GATES)})")
    return GATES[name]
