{% set macro_gate = gates["unseen_macro"] %}
{% set excess = gates["random_excess"] %}
{% set unseen = gates["unseen_cell"] %}
{% set randoms = sections|selectattr("random")|list %}
# Proof runs (`evade prove`)

Written by `evade prove` from this project's ngspice runs{% if sections %}: {{ sections|map(attribute="width")|join(" and ") }} bits, one section per width, each naming the command that writes it{% else %}; no width has been proved yet{% endif %}.
What these runs check, each against its gate of `evade/spec/gates.py`:

- `{{ macro_gate.name }}` ({{ "%g"|format(macro_gate.pct) }} %, the specification's bound for points a model never saw):
  every arc of every macro proved, all four tables (delay and transition), at the midpoints between neighbouring
  indices of its slew and load axes, against transistor runs of the whole adder.
{% if randoms %}
- `{{ excess.name }}` ({{ "%g"|format(excess.pct) }} %, the project's own bound): random legal sensitising
  vectors per arc ({{ randoms|map(attribute="width")|join(" and ") }} bits): no delay more than this above its table.
{% endif %}

Nothing else runs here: cell tables, three-path decks and planted faults have their own
commands and tests (the last two sections).
{% for sec in sections %}

## Macro arcs at points the tables never saw ({{ sec.width }}-bit, {{ sec.adders }} adders)

Run: `evade prove --width {{ sec.width }}{% if sec.get("fos") %} --fos "{{ sec.fos }}"{% endif %}{% if sec.points != "all six" %} --points {{ sec.points }}{% endif %}{% if sec.random %} --random {{ sec.random.n }} --seed {{ sec.random.seed }}{% endif %}`.
Every macro whose data `evade family --width {{ sec.width }}` or `evade characterise` wrote to `out/views/w{{ sec.width }}/data`, every arc and all four tables, at the
geometric midpoints between neighbouring indices of its slew and load axes, against direct transistor runs of the
whole adder under the vectors its tables hold (each vector some table point takes its value from; {{ sec.sessions }} ngspice sessions, {{ "%.0f"|format(sec.wall) }} s wall;
sizing points: {{ sec.points or "all six" }}).
Error = (bilinear interpolation of the table - ngspice) / ngspice. Macros sharing a circuit
share the runs.

| macro | made by (engine, vectors) | vectors run | points | median delay err % | worst delay err % | worst delay arc (table) | worst transition err % | within {{ "%g"|format(macro_gate.pct) }} % |
|---|---|---:|---:|---:|---:|---|---:|---|
{% for name, m in sec.macros %}
| {{ name }} | {{ m.get("made", "not recorded") }} | {{ m.get("vectors", "not recorded") }} | {{ m.points }} | {{ "%.1f"|format(100 * m.median_delay) }} | {{ "%+.1f"|format(100 * m.worst_delay[0]) }} | {{ m.worst_delay[1] }} ({{ m.worst_delay[2] }}) | {{ "%+.1f"|format(100 * m.worst_transition[0]) }} | {{ "yes" if macro_gate.passes(m.worst_delay[0]) and macro_gate.passes(m.worst_transition[0]) else "**no**" }} |
{% endfor %}

Worst delay error over the {{ sec.width }}-bit macros: **{{ "%.1f"|format(100 * sec.worst) }} %** ({{ sec.n_ok }} of {{ sec.macros|length }} macros within {{ "%g"|format(macro_gate.pct) }} %).
{% if sec.random %}

### Random legal sensitising vectors ({{ sec.width }}-bit, `--random {{ sec.random.n }} --seed {{ sec.random.seed }}`)

Per arc of every macro, {{ sec.random.n }} vectors drawn uniformly over every (a, b, cin) whose toggle of the
arc's input toggles its output (checked by integer addition), each at a slew/load midpoint drawn
with the same seed, whole-adder copies ({{ sec.random.sessions }} ngspice sessions, {{ "%.0f"|format(sec.random.wall) }} s wall). Every output a
copy switches is checked against its table, the drawn arc among them. Excess = (ngspice - table)
/ table: a positive excess is a table below a delay the macro can show. Slack = the median over
the drawn vectors of (table - ngspice) / table.

| macro | delay checks | worst excess % | worst arc (table, slew ns, load pF) | median slack % | worst transition excess % | within {{ "%g"|format(100 * sec.random.tol) }} % |
|---|---:|---:|---|---:|---:|---|
{% for name, m in sec.random.macros %}
| {{ name }} | {{ m.checks }} | {{ "%+.1f"|format(100 * m.worst_excess) }} | {{ m.worst[0] }} ({{ m.worst[1] }}, {{ m.worst[2] }}, {{ m.worst[3] }}) | {{ "%.1f"|format(100 * m.median_slack) }} | {{ "%+.1f"|format(100 * m.worst_transition_excess) }} | {{ "yes" if m.worst_excess <= sec.random.tol else "**no**" }} |
{% endfor %}

Worst excess: **{{ "%+.1f"|format(100 * sec.random.worst) }} %** ({{ sec.random.n_ok }} of {{ sec.random.macros|length }} macros within {{ "%g"|format(100 * sec.random.tol) }} %).
{% endif %}
{% endfor %}

## Planted faults

Not part of this run: `evade prove` plants no fault and measures none. Each planted fault of
the specification (its `plant.*` rows in spec.toml) is planted by the test named beside it, in
CI, into a copy of an artifact (a deck, a size vector, a Liberty, the composed engine's code),
never into the product; whether the check that must catch it does is that test's figure, which
`evade unmet` lists under the row.

| plant | what is planted (the specification's words) | factor | test that plants it |
|---|---|---|---|
{% for p in plants %}
| {{ p.name }} | {{ p.planted or "**not stated by the specification**" }} | {{ ("x %g"|format(p.factor)) if p.factor is not none else "none stated" }} | {{ ("`" ~ p.test ~ "`") if p.test else "**not named by the specification**" }} |
{% endfor %}

## Other proof results (their own commands and reports)

{% if cells %}
- **Cell tables** (`evade cells --validate`, `reports/cells.md`, histograms
  `reports/cells_unseen.png`, `reports/cells_shipped.png`): at unseen points the worst error
  over {{ cells.tables }} tables is {{ "%.1f"|format(100 * cells.unseen_worst) }} % ({{ cells.unseen_arc }}),
  {{ cells.unseen_over }} tables over {{ "%g"|format(unseen.pct) }} % (`{{ unseen.name }}`). Against the kit's shipped tt tables, median of the
  per-arc medians / largest per-arc median:
  {% for t, m in cells.shipped.items() %}{{ t }} {{ "%.1f"|format(100 * m[0]) }} / {{ "%.1f"|format(100 * m[1]) }} %{{ "; " if not loop.last else "." }}{% endfor %}

  OpenSTA printed {{ cells.sta_messages }} lines reading the library.
{% else %}
- Cell tables: `evade cells --validate` has not been run here (no summary found).
{% endif %}
{% if peer %}
- **Peer characteriser** (`evade cells-peer`, `reports/cells_peer.md`, histogram
  `reports/cells_peer.png`): CharLib {{ peer.version }} on {{ peer.cells|join(", ") }}, {{ peer.n }} x {{ peer.n }} points each,
  worst error per cell {% for c, w in peer.worst.items() %}{{ c }} {{ "%.2f"|format(100 * w) }} %{{ ", " if not loop.last else "" }}{% endfor %};
  CharLib {{ "%.1f"|format(peer.charlib_s_per_point) }} s per point against ours {{ "%.2f"|format(peer.ours_s_per_point) }} s.
{% endif %}
{% if decks %}
- **Three-path vs whole graph** (`evade paths-report`, `reports/decks.md`, {{ decks.adders }} adders,
  {{ decks.widths|map("string")|join(" and ") }} bits, {{ decks.rows }} adder-points): mean {{ "%+.2f"|format(decks.mean) }} %,
  max |.| {{ "%.2f"|format(decks.max_abs) }} %, over every launch (each a and b bit and cin).
  OpenSTA on the Yosys-mapped netlist vs whole-graph SPICE at cout: kit Liberty mean
  {{ "%+.1f"|format(decks.sta_kit_mean) }} % (max |.| {{ "%.1f"|format(decks.sta_kit_max) }} %){% if decks.sta_own_mean is not none %}; our cell library mean {{ "%+.1f"|format(decks.sta_own_mean) }} % (max |.| {{ "%.1f"|format(decks.sta_own_max) }} %){% endif %}.
{% else %}
- Three-path decks: `evade paths-report` has not been run here (no results found).
{% endif %}
- Effort-model delays and the paper's 32-bit pairs (comparisons, not pass marks):
  `reports/sizing.md`, `reports/effort_fits.md`.
- Icarus with -gspecify and the SDF annotated: tested in CI by tests/test_views.py on the main
  job's 8-bit macro (function on all 2^17 inputs, every annotated output change within 1 ps of
  its table), not part of this run.
