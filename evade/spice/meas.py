"""`.meas` lines for delay, transition and pin charge, with the kit header's thresholds.

Every deck family (effort sweep, cell tables, macro views) measures the same three things;
the thresholds come from `kit.conventions` so a header with other thresholds moves them all.
"""
from __future__ import annotations


def _td(td: float) -> str:
    return f" td={td:.6g}" if td else ""


def delay_line(conv, mid: str, trig: str, in_edge: str, targ: str, out_edge: str,
               td: float = 0.0) -> str:
    """Input delay threshold on `trig` to output delay threshold on `targ` (node names as
    ngspice vectors, e.g. 'v(out3)')."""
    vdd = conv.nom_voltage * conv.voltage_unit
    vin = conv.delay_threshold(in_edge, "input") * vdd
    vout = conv.delay_threshold(out_edge, "output") * vdd
    return (f"meas tran {mid} trig {trig} val={vin:.6g}{_td(td)} {in_edge}=1 "
            f"targ {targ} val={vout:.6g}{_td(td)} {out_edge}=1")


def transition_line(conv, mid: str, node: str, edge: str, td: float = 0.0) -> str:
    """Slew threshold to slew threshold of one edge on `node` (not derated)."""
    vdd = conv.nom_voltage * conv.voltage_unit
    lo, hi = conv.slew_thresholds(edge)
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    return (f"meas tran {mid} trig {node} val={a * vdd:.6g}{_td(td)} {edge}=1 "
            f"targ {node} val={b * vdd:.6g}{_td(td)} {edge}=1")


def charge_lines(conv, mid: str, vsense: str, t_from: float, t_to: float,
                 edge: str) -> tuple[str, list[str], str]:
    """Charge through a 0 V sense source over one input edge, divided by vdd: the pin
    capacitance. Returns (meas line, post lines, name of the vector holding farads)."""
    vdd = conv.nom_voltage * conv.voltage_unit
    sign = "" if edge == "rise" else "-"
    return (f"meas tran {mid} integ i({vsense}) from={t_from:.6g} to={t_to:.6g}",
            [f"let {mid}c = {sign}{mid}/{vdd:.6g}"], f"{mid}c")
