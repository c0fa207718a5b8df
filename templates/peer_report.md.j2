# Peer characteriser: CharLib vs our tables (issue 3, part 3)

Written by `evade cells-peer` (evade/cells/peer.py). CharLib {{ s.versions.charlib }} with PySpice {{ s.versions.PySpice }} (`simulator: {{ s.simulator }}`, ngspice 45's libngspice), installed only in `build/peer-venv`; cells {{ cell_names }}, {{ s.n_points }} x {{ s.n_points }} (slew, load) points each, inside our index range (our 10-point index positions {{ s.cells[0].slews | map('string') | join(', ') }} ns x {{ s.cells[0].loads | map('string') | join(', ') }} pF for {{ s.cells[0].cell }}).

**Method.** CharLib runs one subprocess per cell (at most two at a time, bounded by the points of its config, never by a clock) on the kit's own netlist and models (`.lib {{ model_lib }} {{ section }}`, {{ s.timestep_ns }} ns time step), through:

- a wrapper subckt (`templates/peer_wrapper.sp.j2`) that ties VPB->VPWR and VNB->VGND around the kit cell: CharLib wires every port it does not know to one floating node;
- a YAML config (`templates/peer_charlib.yaml.j2`) with the kit header's thresholds ({{ '%g' | format(100 * lo) }}/{{ '%g' | format(100 * hi) }} slew, {{ '%g' | format(100 * conv.input_threshold_rise) }}/{{ '%g' | format(100 * conv.output_threshold_rise) }} delay). CharLib drives a 0-100% linear ramp, so its slews are the Liberty slews x derate ({{ '%g' | format(derate) }}) / {{ '%g' | format(hi - lo) }}, and its index_1 is mapped back the same way;
- a launcher (`templates/peer_launch.py.j2`) with two shims around the registry's PySpice: the `.measure` values ngspice prints are handed to PySpice's Analysis (CharLib's README asks for a modified PySpice from git for that), and each simulation runs in a fresh forked ngspice (with ngspice 45's shared library each circuit load got slower than the one before in the same process: 8.3, 20.5, 45.7 s for the first three loads of one inv_1 deck, which is what stalled the earlier attempt). CharLib's decks, measurements and table writer are unchanged.

Ours: `plan_cell` + `run_pool` + `collect`, a fresh ngspice session per cell at exactly CharLib's (slew, load) points (no interpolation). CharLib keeps, per input pin and output edge, the sensitising state with the largest mean delay; that rule picks our state where a pin has several (xor2_1). Error = (ours - CharLib) / |CharLib|, for a delay over max(|delay|, CharLib's transition of that edge), as in `evade/cells/validate.py`.

## Error per arc (ours vs CharLib)

| arc | worst | median | worst plain | worst at (slew ns, load pF): ours / CharLib |
|---|---:|---:|---:|---|
{% for a in s.arcs %}
| {{ a.arc }} | {{ '%.2f' | format(100 * a.worst) }}% | {{ '%.2f' | format(100 * a.median) }}% | {{ '%.2f' | format(100 * a.worst_plain) }}% | ({{ '%g' | format(a.worst_point[0]) }}, {{ '%g' | format(a.worst_point[1]) }}): {{ '%.5f' | format(a.worst_point[2]) }} / {{ '%.5f' | format(a.worst_point[3]) }} |
{% endfor %}

Worst per cell: {% for c, w in per_cell.items() %}{{ c }} {{ '%.2f' | format(100 * w) }}%{% if not loop.last %}, {% endif %}{% endfor %}; largest {{ worst.arc }}, {{ '%.2f' | format(100 * worst.worst) }}%. Where one cell differs more than another the cause was not measured here. One difference between the set-ups: CharLib starts every simulation from a DC operating point, ours measures the falling input edge after a rising one and a settle window (`evade/cells/deck.py`), which can matter for internal nodes that float in a side-input state.

![errors]({{ png }})

## Time per point

A point is one (cell, slew, load): CharLib runs one transient per sensitising input edge there (plus an AC run per pin for capacitance); ours measures every state and both edges in one transient per slew, one session per cell. Machine shared with other ngspice runs (about 8 processes on 8 cores).

| cell | points | CharLib s | CharLib sims | CharLib s/sim | CharLib s/point | ours s | ours s/point |
|---|---:|---:|---:|---:|---:|---:|---:|
{% for c in s.cells %}
| {{ c.cell }} | {{ c.points }} | {{ '%.0f' | format(c.charlib_s) }} | {{ c.charlib_sims }} | {{ '%.1f' | format(c.charlib_s_per_sim) }} | {{ '%.1f' | format(c.charlib_s_per_point) }} | {{ '%.1f' | format(c.ours_s) }} | {{ '%.2f' | format(c.ours_s_per_point) }} |
{% endfor %}

CharLib wall for all cells ({{ s.cells | length }} processes, {{ s.charlib_jobs | default(2) }} at a time): {{ '%.0f' | format(s.charlib_wall_s) }} s.
