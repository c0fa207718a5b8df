* EVADE port edge: {{ title }}
* {{ what }}
* Every copy's edge is copied by an ideal voltage-controlled source to the reference
* receiver ({{ ref_cell }} driving a {{ ref_cell }}), so the receiver loads nothing that the
* cell tables did not see.
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
.temp {{ temperature }}
VDD vdd 0 {{ vdd }}
{% if pwl0 %}
VSRC src 0 pwl({{ pwl0 }})
{% endif %}
{% for c in copies %}
* {{ c.comment }}
{% if c.source %}
VCAL{{ c.n }} out{{ c.n }} 0 pwl({{ c.source }})
{% else %}
RSRC{{ c.n }} src in{{ c.n }} 1
VSENSE{{ c.n }} in{{ c.n }} dut_in{{ c.n }} 0
XDUT{{ c.n }} {{ c.ports }} {{ dut_cell }}
CLOAD{{ c.n }} out{{ c.n }} 0 {{ c.load }}
{% endif %}
ECOPY{{ c.n }} rin{{ c.n }} 0 out{{ c.n }} 0 1
XREF{{ c.n }} {{ c.ref_ports }} {{ ref_cell_name }}
XFO{{ c.n }} {{ c.fo_ports }} {{ ref_cell_name }}
{% endfor %}
.control
save{% for c in copies %} out{{ c.n }} rout{{ c.n }}{% endfor %}

rusage all
{% for p in points %}
* {{ p.comment }}
{% if p.pwl %}
alter @vsrc[pwl] = [ {{ p.pwl }} ]
{% endif %}
tran {{ p.tstep }} {{ p.tstop }} 0 {{ p.tstep }}
{% for m in p.meas %}
{{ m.line }}
echo "RES {{ m.id }} $&{{ m.id }}"
{% endfor %}
destroy all
{% endfor %}
rusage trantime
.endc
.end
