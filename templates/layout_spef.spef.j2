*SPEF "IEEE 1481-1999"
*DESIGN "{{ design }}"
*DATE "{{ date }}"
*VENDOR "EVADE"
*PROGRAM "{{ program }}"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

{% for n in nets %}
*D_NET {{ n.name }} {{ n.total }}
*CONN
{% for c in n.conns %}
*{{ c.kind }} {{ c.name }} {{ c.dir }}{% if c.cell %} *D {{ c.cell }}{% endif %}

{% endfor %}
*CAP
{% for c in n.caps %}
{{ c.i }} {{ c.node }}{% if c.other %} {{ c.other }}{% endif %} {{ c.value }}
{% endfor %}
{% if n.res %}
*RES
{% for r in n.res %}
{{ r.i }} {{ r.a }} {{ r.b }} {{ r.value }}
{% endfor %}
{% endif %}
*END

{% endfor %}
