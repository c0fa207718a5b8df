* Independent cell check (tests/test_indep_cells.py), written apart from evade's decks.
* One copy of the cell per (input, side state, slew, load), each with its own ideal source
* and a 0 V source VQ in series with the input (its current is the pin charge). All sources
* rise at t1 and fall at t2, so one transient measures every copy.
.lib {{ model_lib }} {{ section }}
.include {{ cell_spice }}
.temp {{ temp }}
VDD vdd 0 {{ vdd }}
{% for c in copies %}
* {{ c.note }}
VIN{{ c.n }} src{{ c.n }} 0 pulse(0 {{ vdd }} {{ t1 }} {{ c.tr }} {{ c.tf }} {{ c.pw }} 1)
VQ{{ c.n }} src{{ c.n }} in{{ c.n }} 0
X{{ c.n }} {{ c.ports }} {{ c.cell }}
{% if c.load %}
CL{{ c.n }} y{{ c.n }} 0 {{ c.load }}
{% endif %}
{% endfor %}
.control
tran {{ tmax }} {{ tstop }} 0 {{ tmax }}
{% for m in meas %}
meas tran {{ m.name }} {{ m.spec }}
echo "IND {{ m.name }} $&{{ m.name }}"
{% endfor %}
.endc
.end
