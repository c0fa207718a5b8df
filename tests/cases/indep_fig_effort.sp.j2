* Independent effort deck (tests/test_indep_figures.py): one copy per (cell arc, h), each
* driven straight from its own ideal ramp through a 0 V sense source; .meas in the netlist.
.lib {{ model_lib }} {{ section }}
.include {{ cell_spice }}
.temp {{ temp }}
VDD vdd 0 {{ vdd }}
{% for c in copies %}
* {{ c.what }}
VIN{{ c.n }} src{{ c.n }} 0 pwl(0 0 {{ t1 }} 0 {{ t1 + ramp }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + ramp }} 0)
VQ{{ c.n }} src{{ c.n }} in{{ c.n }} 0
X{{ c.n }} {{ c.ports }} {{ c.cell }}
CL{{ c.n }} out{{ c.n }} 0 {{ c.load }}
{% endfor %}
.tran {{ step }} {{ stop }} 0 {{ step }}
{% for c in copies %}
{% if cin %}
* pin charge over each input edge, output unloaded: C = Q / vdd
.meas tran qr{{ c.n }} integ i(VQ{{ c.n }}) from={{ t1 - 0.05e-9 }} to={{ t2 - 0.05e-9 }}
.meas tran qf{{ c.n }} integ i(VQ{{ c.n }}) from={{ t2 - 0.05e-9 }} to={{ stop }}
{% else %}
.meas tran dr{{ c.n }} trig v(in{{ c.n }}) val={{ vin }} fall=1 targ v(out{{ c.n }}) val={{ vout }} rise=1
.meas tran df{{ c.n }} trig v(in{{ c.n }}) val={{ vin }} rise=1 targ v(out{{ c.n }}) val={{ vout }} fall=1
{% endif %}
{% endfor %}
.end
