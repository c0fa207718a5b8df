* EVADE decks: {{ title }}
* Every copy is independent and starts from the operating point: whole carry graph, one copy
* per (sizing point, sensitising vector), the cone of its launch (evade/knowles/cone.py) with
* its side inputs held at the vector's DC values; three-path, the path cells with every gate
* that loads a path node. All are launched at once by one ideal source through their own kit
* inverter chains ({{ chain|join(' -> ') }}), so one transient measures every copy.
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
.temp {{ temperature }}
{% if options %}
* {{ options_reason }}
.options {{ options }}
{% endif %}
VDD vdd 0 {{ vdd }}
{% for s in sources %}
V{{ s.name }} {{ s.node }} 0 pwl({{ s.pwl }})
{% endfor %}
{% for sub in subckts %}

{{ sub }}
{% endfor %}
{% for c in copies %}

* {{ c.comment }}
{% for line in c.lines %}
{{ line }}
{% endfor %}
{% endfor %}
.control
rusage all
save {{ saves|join(' ') }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for m in meas %}
meas tran {{ m.id }} TRIG v({{ m.trig }}) VAL={{ m.vtrig }} TD={{ m.td }} {{ m.etrig }}=1 TARG v({{ m.targ }}) VAL={{ m.vtarg }} TD={{ m.td }} {{ m.etarg }}=1
echo "RES {{ m.id }} $&{{ m.id }}"
{% endfor %}
rusage trantime
.endc
.end
