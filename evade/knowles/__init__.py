"""Knowles prefix adder generator after Choi & Swartzlander's matrix representation."""
from evade.knowles.graph import Adder, build_adder, quantise_drive, simulate
from evade.knowles.matrices import (check_fanout, fanout_vectors, lateral_source, paper_rows,
                                    removed_inverters, s_matrix, t_matrix)
from evade.knowles.structure import check_graph, derive

__all__ = ["Adder", "build_adder", "quantise_drive", "simulate", "check_fanout",
           "fanout_vectors", "lateral_source", "paper_rows", "removed_inverters", "s_matrix",
           "t_matrix", "check_graph", "derive"]
