* tests/test_indep_macro.py: whole-adder copies built from the structural Verilog, one
* shared input source; one transient per (slew, load, input edge), each from its own
* operating point, so every measurement takes the LAST crossing (no glitch read as the edge).
.lib {{ model_lib }} {{ section }}
.include {{ cell_spice }}
.subckt indep_adder {{ ports|join(' ') }} vdd vss
{% for x in instances %}
{{ x }}
{% endfor %}
.ends
.temp {{ temp }}
vsupply vdd 0 {{ vdd }}
vdrive drv 0 pwl(0 0 1 0)
{% for c in copies %}
* copy {{ c.n }}: {{ c.note }}
vq{{ c.n }} drv p{{ c.n }} 0
xa{{ c.n }} {{ c.nodes|join(' ') }} vdd 0 indep_adder
{% for o in c.outs %}
cload{{ c.n }}_{{ o }} o{{ c.n }}_{{ o }} 0 1f
{% endfor %}
{% endfor %}
.control
save v(drv) {% for c in copies %}i(vq{{ c.n }}) {% for o in c.outs %}v(o{{ c.n }}_{{ o }}) {% endfor %}{% endfor %}

{% for r in runs %}
* {{ r.note }}
{% if not loop.first %}
reset
{% endif %}
alter @vdrive[pwl] = [ {{ r.pwl }} ]
{% for c in copies %}{% for o in c.outs %}
alter cload{{ c.n }}_{{ o }} = {{ r.load }}
{% endfor %}{% endfor %}
tran {{ r.step }} {{ r.stop }} 0 {{ r.step }}
{% for m in r.meas %}
meas tran {{ m.name }} {{ m.spec }}
echo "IM {{ m.name }} $&{{ m.name }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
