# Proof runs (`evade prove`)

Written by `evade prove` from this project's ngspice runs: 8 bits, one section per width, each naming the command that writes it.
What these runs check, each against its gate of `evade/spec/gates.py`:

- `unseen_macro` (5 %, the specification's bound for points a model never saw):
  every arc of every macro proved, all four tables (delay and transition), at the midpoints between neighbouring
  indices of its slew and load axes, against transistor runs of the whole adder.

Nothing else runs here: cell tables, three-path decks and planted faults have their own
commands and tests (the last two sections).

## Macro arcs at points the tables never saw (8-bit, 1 adders)

Run: `evade prove --width 8 --fos "1,2,4" --points p1`.
Every macro whose data `evade family --width 8` or `evade characterise` wrote to `out/views/w8/data`, every arc and all four tables, at the
geometric midpoints between neighbouring indices of its slew and load axes, against direct transistor runs of the
whole adder under the vectors its tables hold (each vector some table point takes its value from; 53 ngspice sessions, 337 s wall;
sizing points: p1).
Error = (bilinear interpolation of the table - ngspice) / ngspice. Macros sharing a circuit
share the runs.

| macro | made by (engine, vectors) | vectors run | points | median delay err % | worst delay err % | worst delay arc (table) | worst transition err % | within 5 % |
|---|---|---:|---:|---:|---:|---|---:|---|
| knowles_w8_fo1_2_4_p1 | spice, states | 210 | 388 | 1.0 | -3.1 | b[7]->cout (cell_fall) | +1.1 | yes |

Worst delay error over the 8-bit macros: **3.1 %** (1 of 1 macros within 5 %).

## Planted faults

Not part of this run: `evade prove` plants no fault and measures none. Each planted fault of
the specification (its `plant.*` rows in spec.toml) is planted by the test named beside it, in
CI, into a copy of an artifact (a deck, a size vector, a Liberty, the composed engine's code),
never into the product; whether the check that must catch it does is that test's figure, which
`evade unmet` lists under the row.

| plant | what is planted (the specification's words) | factor | test that plants it |
|---|---|---|---|
| a21oi-nmos-length | the channel length of the NMOS gated by A2 of the a21oi_1 at C2_4_G, doubled, in a copy of every whole-adder deck of the check | x 2 | `tests/test_plants.py::test_a21oi_nmos_length_x2` |
| s-row-factor | row 1 of the S matrix at size factor 1 instead of s(1) at the 8-bit (1,2,4) adder's minimum-delay point, in a copy of its size vector | none stated | `tests/test_plants.py::test_s_row_factor_is_caught` |
| swap-cin-cout | cell_rise with cell_fall and rise_transition with fall_transition swapped on cin -> cout, in a copy of the sample macro's Liberty | none stated | `tests/test_plants.py::test_liberty_plant_is_caught[swap-cin-cout]` |
| swap-rise-fall | cell_rise with cell_fall and rise_transition with fall_transition swapped on the a/b -> cout arc whose rise and fall differ most, in a copy of the sample macro's Liberty | none stated | `tests/test_plants.py::test_liberty_plant_is_caught[swap-rise-fall]` |
| unit-1000 | time_unit written 1ps where it is 1ns, in a copy of the sample macro's Liberty | none stated | `tests/test_plants.py::test_liberty_plant_is_caught[unit-1000]` |
| wrong-sense | the timing_sense of cin -> cout written negative_unate where it is positive_unate, in a copy of the sample macro's Liberty | none stated | `tests/test_plants.py::test_liberty_plant_is_caught[wrong-sense]` |
| transistor-length | the channel length of inv_1's PMOS, doubled, in a copy of its cell decks | x 2 | `tests/test_plants.py::test_transistor_length_is_caught` |
| compose-switching-loads | a copy of evade/views/compose.py that loads every switching net with each loading pin's largest capacitance over its side states, whatever state the vector holds the loading cell in | none stated | `tests/test_compose_sample.py::test_planted_composition_is_caught[compose-switching-loads-a[2]->s[3]-cell_fall]` |
| compose-best-vector | a copy of evade/views/compose.py whose table points take the smallest over the arc's vectors (the best state for the worst) | none stated | `tests/test_compose_sample.py::test_planted_composition_is_caught[compose-best-vector-a[0]->cout-cell_rise]` |
| compose-ramp-inner | a copy of evade/views/compose.py that times every instance by the linear-ramp cell tables, the instances driven by cells included | none stated | `tests/test_compose_sample.py::test_planted_composition_is_caught[compose-ramp-inner-a[0]->cout-fall_transition]` |
| compose-input-slew | a copy of tcl/views_compose.tcl whose loop over the grid points sets each timed input's transition to six tenths of the point's slew | none stated | `tests/test_compose_sample.py::test_compose_input_slew_is_caught` |
| liberty-transposed | a copy of evade/views/writers.py whose liberty_text writes each table with rows and columns exchanged, used to write the main job's macro again | none stated | `tests/test_indep_macro.py::test_liberty_transposed_is_caught` |
| compose-min-for-max | a copy of tcl/views_compose.tcl reading arrival_min_ and slew_min_ wherever it reads arrival_max_ and slew_max_ | none stated | `tests/test_compose_sample.py::test_compose_min_for_max_is_caught` |
| compose-port-edge-dropped | a copy of evade/views/compose.py that leaves the port cells' transition tables as the linear-ramp library has them | none stated | `tests/test_compose_sample.py::test_planted_composition_is_caught[compose-port-edge-dropped-a[7]->cout-cell_rise]` |
| liberty-sense-inverted | a copy of evade/views/writers.py whose liberty_text writes negative_unate where an arc is positive_unate and the reverse, used to write the main job's macros again | none stated | `tests/test_indep_macro.py::test_liberty_sense_plant_is_caught[liberty-sense-inverted]` |
| liberty-sense-one-arc | a copy of evade/views/writers.py whose liberty_text writes a[3] -> s[5] positive_unate in the library's last macro only, used to write the main job's macros again | none stated | `tests/test_indep_macro.py::test_liberty_sense_plant_is_caught[liberty-sense-one-arc]` |
| liberty-sense-dropped | the timing_sense line of b[7] -> cout removed from the middle macro of a copy of the main job's macro Liberty | none stated | `tests/test_indep_macro.py::test_liberty_sense_plant_is_caught[liberty-sense-dropped]` |
| liberty-macro-tables-shifted | a copy of evade/views/writers.py whose liberty_text writes the fourth macro of a library with the fifth macro's timing groups, used to write the main job's six macros again in make run's order | none stated | `tests/test_written_macros.py::test_liberty_macro_tables_shifted_is_caught` |

## Other proof results (their own commands and reports)

- Cell tables: `evade cells --validate` has not been run here (no summary found).
- Three-path decks: `evade paths-report` has not been run here (no results found).
- Effort-model delays and the paper's 32-bit pairs (comparisons, not pass marks):
  `reports/sizing.md`, `reports/effort_fits.md`.
- Icarus with -gspecify and the SDF annotated: tested in CI by tests/test_views.py on the main
  job's 8-bit macro (function on all 2^17 inputs, every annotated output change within 1 ps of
  its table), not part of this run.
