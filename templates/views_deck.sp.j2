* EVADE macro characterisation: {{ title }}
* Every sensitising vector (input x variant) is its own copy: the cone of its input with the
* side drivers (evade/knowles/cone.py), the rest of the adder at DC left out; all copies are
* toggled by one shared source: one transient per (slew, load) grid point measures every
* switching output of every arc, both input edges.
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
{% for sub in subckts %}
{{ sub }}
{% endfor %}
.temp {{ temperature }}
.options {{ options }}
VDD vdd 0 {{ vdd }}
* input rises at t1, falls at t2; the ramp and edge times are altered per grid point
VSRC src 0 pwl({{ pwl0 }})
{% for c in copies %}
* copy {{ c.n }}: toggles {{ c.pin }} (variant {{ c.variant }}), a={{ c.a }} b={{ c.b }} cin={{ c.cin }}
VSENSE{{ c.n }} src in{{ c.n }} 0
XDUT{{ c.n }} {{ c.nodes|join(' ') }} vdd 0 {{ c.subckt }}
{% for o in c.loads %}
CL{{ c.n }}_{{ o }} c{{ c.n }}_{{ o }} 0 1e-15
{% endfor %}
{% endfor %}
.control
* keep only the measured vectors: saving every internal node took ~2 GB per 6-copy session
save {{ saves|join(' ') }}
rusage all
{% for p in points %}
* {{ p.comment }}
{% if not loop.first %}
* a fresh operating point: started from the last transient's state it moved a 16-bit delay 1 %
* (reset also zeroes ngspice's transient time, so it is printed first and the log's are summed)
rusage trantime
reset
{% endif %}
alter @vsrc[pwl] = [ {{ p.pwl }} ]
let cl = {{ p.load }}
{% for cap in caps %}
alter {{ cap }} = cl
{% endfor %}
tran {{ p.tmax }} {{ p.tstop }} 0 {{ p.tmax }}
{% for m in p.meas %}
{{ m.line }}
echo "RES {{ m.id }} $&{{ m.id }}"
{% endfor %}
destroy all
{% endfor %}
rusage trantime
.endc
.end
