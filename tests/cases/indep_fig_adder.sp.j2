* Independent adder deck (tests/test_indep_figures.py): {{ title }}
* One ramp per input set-up launches every copy of that set-up; the other inputs sit at a
* rail, directly or through a kit inverter chain as the copy's comment says.
.lib {{ model_lib }} {{ section }}
.include {{ cell_spice }}
.temp {{ temp }}
VDD vdd 0 {{ vdd }}
{% for s in sources %}
V{{ s.node }} {{ s.node }} 0 pwl(0 0 {{ t1 }} 0 {{ t1 + s.ramp }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + s.ramp }} 0)
{% endfor %}
{% for c in copies %}

* {{ c.what }}
{% for ln in c.lines %}
{{ ln }}
{% endfor %}
{% endfor %}
.tran {{ step }} {{ stop }} 0 {{ step }}
{% for m in meas %}
.meas tran {{ m.id }} trig v({{ m.trig }}) val={{ m.v1 }} td={{ m.td }} {{ m.e1 }}=1 targ v({{ m.targ }}) val={{ m.v2 }} td={{ m.td }} {{ m.e2 }}=1
{% endfor %}
.end
