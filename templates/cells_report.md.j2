# Cell characterisation (`evade cells`, issue 3)

Kit `{{ kit }}`; {{ cells | length }} cells: {{ cells | join(", ") }}.
Library `{{ s.library }}` ({{ s.check.cells }} cells, {{ s.check.arcs }} timing groups, {{ n }}x{{ n }} tables);
liberty-parser round trip and `check_liberty` pass; OpenSTA printed {{ v.sta_messages | length }} lines reading it.
All numbers below are from this project's ngspice runs; the kit's shipped Liberty is only read to compare.

Reproduce: `evade cells --validate --report reports/cells.md` (tables and unseen points in one pool; session wall times in the last table, each with model load included).

**Index rule** (`evade/cells/grid.py`). Input slew: {{ n }} points from 10 ps to the kit header's `default_max_transition`, at {{ positions.slew|join(", ") }} twentieths of the log range.
Load: {{ n }} points from 0.5 fF to drive x 0.1 pF (drive = the `_N` suffix), at {{ positions.load|join(", ") }} twentieths of the log range.
The positions and the size were measured (`evade cells-index`): on dense 21x21 ngspice tables of inv_1, inv_4, nand2_4, nor2_4, xor2_1 and buf_1, comparing every dense point between the indices with the bilinear lookup, the best 7-point positions still leave {{ "%.1f"|format(100 * study[7]) }} % worst error (even geometric spacing {{ "%.1f"|format(100 * study_even[7]) }} %), the chosen 10-point positions {{ "%.1f"|format(100 * study[10]) }} % (even spacing {{ "%.1f"|format(100 * study_even[10]) }} %): the output transition and delay bend along a ridge that runs diagonally through (slew, load), where the output stops following the input edge and starts following the load, and a 7x7 grid cannot hold 5 % across it. The library is therefore 10x10 by default; `--index-points 7` writes the 7x7 form.
Multi-state arcs (a21oi/o21ai B1, ...): every sensitising side state is simulated; the table is the point-by-point worst, the Liberty comment says which state was worst where.
xor2/xnor2: like the shipped library, two timing groups per pin (positive_unate and negative_unate), each with the `when` of its side state; OpenSTA reads them without messages.

**Error measure.** (ours - reference)/|reference|; for a delay the denominator is max(|delay|, the reference output transition at that point), because at slow input and small load the delay crosses zero (measured down to -56 ps at 1.5 ns input slew) and a plain relative error is undefined there. The plain relative error is listed too.

## 1. Unseen points (bound {{ "%.0f" | format(unseen_bound * 100) }}% worst per arc)

ngspice at the {{ n - 1 }}x{{ n - 1 }} geometric midpoints between the indices vs bilinear lookup of the table.
{% if unseen_fail %}**{{ unseen_fail | length }} arc tables exceed the bound** (see below).{% else %}Every arc table is within the bound.{% endif %}

![unseen](cells_unseen.png)

Worst error per timing group and table (plain relative error in brackets where it differs; bold > bound):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
{% for g, row in unseen_rows %}
| {{ g }} |{% for a in row %} {% if a.worst > unseen_bound %}**{{ "%.1f" | format(a.worst * 100) }}**{% else %}{{ "%.1f" | format(a.worst * 100) }}{% endif %}{% if (a.worst_plain - a.worst) > 0.001 %} ({{ "%.0f" | format(a.worst_plain * 100) }}){% endif %} |{% endfor %}

{% endfor %}

{{ unseen_note }}

## 2. Against the kit's shipped tt Liberty (bound {{ "%.0f" | format(shipped_bound * 100) }}% median per arc)

Our 49 grid values vs the shipped table looked up bilinearly at the same points (linear extrapolation where our load index passes the shipped one, as OpenSTA does); where the shipped file has several groups for one pin and sense, their largest.
{% if shipped_fail %}**{{ shipped_fail | length }} arc tables exceed the bound.**{% else %}Every arc table's median is within the bound.{% endif %}

![shipped](cells_shipped.png)

| table type | median of per-arc medians | largest per-arc median |
|---|---:|---:|
{% for t, m in by_type.items() %}
| {{ t }} | {{ "%.1f" | format(m[0] * 100) }}% | {{ "%.1f" | format(m[1] * 100) }}% |
{% endfor %}

Median error per timing group and table, % (plain relative median in brackets where it differs):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
{% for g, row in shipped_rows %}
| {{ g }} |{% for a in row %} {{ "%.1f" | format(a.median * 100) }}{% if (a.median_plain - a.median) > 0.001 %} ({{ "%.0f" | format(a.median_plain * 100) }}){% endif %} |{% endfor %}

{% endfor %}

## 3. Peer characteriser

{% if peer %}{{ peer.text }}{% else %}No peer result (build/peer/peer.json absent).{% endif %}

## Run time

{{ points }} table points (arc states x {{ n * n }}) in {{ s.cells | length }} sessions: {{ "%.3f" | format(s_per_point) }} s of session wall per point (one ngspice process, model load included).

| cell | states | points | session s | s/point |
|---|---:|---:|---:|---:|
{% for c in s.cells %}
| {{ c.cell }} | {{ c.states }} | {{ c.points }} | {{ "%.1f" | format(c.session_s) }} | {{ "%.3f" | format(c.s_per_point) }} |
{% endfor %}

{{ runtime_note }}
