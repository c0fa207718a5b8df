* EVADE cell characterisation: {{ title }}
* One session per cell: the model library loads once. Every (arc state, load) has its own
* copy of the cell, all driven from one source through a 0 V sense source, so one transient
* per input slew measures every arc at every load (plus unloaded copies for pin capacitance).
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
.temp {{ temperature }}
VDD vdd 0 {{ vdd }}
{% if pwl0 %}
* input rises at t1 and falls a window later, each edge the normalised driver waveform
* {{ waveform }} stretched to the slew; the waveform is altered per slew
VSRC src 0 pwl({{ pwl0 }})
{% else %}
* input rises at t1, falls a window later; the ramp is altered per slew
VSRC src 0 pulse(0 {{ vdd }} {{ t1 }} {{ ramp0 }} {{ ramp0 }} {{ window0 }} 1)
{% endif %}
{% for c in copies %}
* {{ c.comment }}
RSRC{{ c.n }} src in{{ c.n }} 1
VSENSE{{ c.n }} in{{ c.n }} dut_in{{ c.n }} 0
XDUT{{ c.n }} {{ c.ports }} {{ dut_cell }}
CLOAD{{ c.n }} out{{ c.n }} 0 {{ c.load }}
{% endfor %}
.control
* keep only the probed vectors, and drop each slew's plot once measured: memory stays flat
save src{% for c in copies %} dut_in{{ c.n }} out{{ c.n }} vsense{{ c.n }}#branch{% endfor %}

rusage all
{% for p in points %}
* {{ p.comment }}
{% if p.pwl %}
alter @vsrc[pwl] = [ {{ p.pwl }} ]
{% else %}
alter @vsrc[pulse] = [ 0 {{ vdd }} {{ t1 }} {{ p.ramp }} {{ p.ramp }} {{ p.window }} 1 ]
{% endif %}
tran {{ p.tstep }} {{ p.tstop }} 0 {{ p.tstep }}
{% for m in p.meas %}
{{ m.line }}
{% for post in m.post %}
{{ post }}
{% endfor %}
echo "RES {{ m.id }} $&{{ m.out }}"
{% endfor %}
destroy all
{% endfor %}
rusage trantime
.endc
.end
