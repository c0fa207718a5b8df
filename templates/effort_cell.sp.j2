* EVADE effort sweep: {{ title }}
* One session per cell: the model library loads once. Every (arc, h) has its own copy of
* the cell, all driven from one source, so one transient per input slew measures every
* arc at every h (each analysis start costs ~0.5 s of model set-up here; points don't).
.lib {{ model_lib }} {{ model_section }}
.include {{ cell_spice }}
.temp {{ temperature }}
.param vdd={{ vdd }}
VDD vdd 0 {vdd}
* one input edge at t1, the opposite edge a window later; the ramp is altered per slew
VSRC src 0 pulse({{ v_start }} {{ v_end }} {{ t1 }} {{ ramp0 }} {{ ramp0 }} {{ window }} 1)
{% for c in copies %}
* {{ c.comment }}
{% if c.driver %}
XDRV{{ c.n }} {{ c.driver.ports }} {{ c.driver.cell }} m={{ c.driver.m }}
{% for d in c.dummies %}
XDUM{{ c.n }}_{{ loop.index0 }} {{ d }} {{ dut_cell }} m={{ dut_m }}
{% endfor %}
{% else %}
RSRC{{ c.n }} src in{{ c.n }} 1
{% endif %}
* 0 V sense source: the charge into the pin gives its input capacitance
VSENSE{{ c.n }} in{{ c.n }} dut_in{{ c.n }} 0
XDUT{{ c.n }} {{ c.ports }} {{ dut_cell }} m={{ dut_m }}
CLOAD{{ c.n }} out{{ c.n }} 0 1e-18
{% endfor %}
.control
rusage all
{% for p in points %}
* {{ p.comment }}
alter @vsrc[pulse] = [ {{ v_start }} {{ v_end }} {{ t1 }} {{ p.ramp }} {{ p.ramp }} {{ p.window }} 1 ]
{% for c in p.loads %}
let cl = {{ c.expr }}
alter cload{{ c.n }} = cl
{% endfor %}
tran {{ p.tstep }} {{ p.tstop }} 0 {{ tmax }}
{% for m in p.meas %}
{{ m.line }}
{% for post in m.post %}
{{ post }}
{% endfor %}
echo "RES {{ m.id }} $&{{ m.out }}"
{% endfor %}
{% endfor %}
rusage trantime
.endc
.end
