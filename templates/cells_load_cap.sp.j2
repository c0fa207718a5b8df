* EVADE load capacitance: {{ title }}
* Every (pin, side state) has its own copy, its output loaded by a {{ ref_cell }}; one source
* drives every copy through a 1 ohm resistor and a 0 V sense source with the driver waveform
* {{ waveform }} at {{ slew }} s (rise, then fall). The charge through each sense source from
* an edge's start to its delay-threshold crossing, over the swing to that threshold, is the
* load the pin presents up to the driver's delay threshold.
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
.temp {{ temperature }}
VDD vdd 0 {{ vdd }}
VSRC src 0 pwl({{ pwl }})
{% for c in copies %}
* {{ c.comment }}
RSRC{{ c.n }} src in{{ c.n }} 1
VSENSE{{ c.n }} in{{ c.n }} dut_in{{ c.n }} 0
XDUT{{ c.n }} {{ c.ports }} {{ dut_cell }}
XFO{{ c.n }} {{ c.fo_ports }} {{ ref_cell }}
{% endfor %}
.control
save src{% for c in copies %} vsense{{ c.n }}#branch{% endfor %}

rusage all
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
{% for c in copies %}
{% for m in c.meas %}
{{ m.line }}
{{ m.post }}
echo "RES {{ m.id }} $&{{ m.id }}"
{% endfor %}
{% endfor %}
rusage trantime
.endc
.end
